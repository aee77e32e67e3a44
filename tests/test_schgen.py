import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import schgen  # noqa: E402


def test_single_finger_junctions():
    source_area, drain_area, source_perimeter, drain_perimeter = schgen.junctions(4e-6, 1)
    assert source_area == pytest.approx(1.36e-12)
    assert drain_area == pytest.approx(1.36e-12)
    assert source_perimeter == pytest.approx(8.68e-6)
    assert drain_perimeter == pytest.approx(8.68e-6)


def test_two_fingers_share_the_drain():
    source_area, drain_area, _, _ = schgen.junctions(4e-6, 2)
    assert drain_area == pytest.approx(0.68e-12)
    assert source_area == pytest.approx(1.36e-12)


@pytest.mark.parametrize("cell", sorted((ROOT / "xschem").glob("*.cell")), ids=lambda path: path.stem)
def test_committed_schematic_is_current(cell, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    fresh = tmp_path / "fresh.sch"
    schgen.write_schematic(str(cell.relative_to(ROOT)), str(fresh))
    assert fresh.read_text() == cell.with_suffix(".sch").read_text()


def test_missing_net_fails(tmp_path):
    bad = tmp_path / "bad.cell"
    bad.write_text("pins A B\nnmos M1 A B VSS w=1u l=0.13u\n")
    with pytest.raises(ValueError):
        schgen.read_cell(str(bad))


def test_unknown_device_fails(tmp_path):
    bad = tmp_path / "bad.cell"
    bad.write_text("pins A B\nresistor R1 A B w=1u\n")
    with pytest.raises(ValueError):
        schgen.read_cell(str(bad))
