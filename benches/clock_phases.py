import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from texladq import edges, rawfile

PERIOD = 39.0625e-9
FIRST_RISE = 200e-9
STEADY_PERIODS = range(2, 10)
RSTN_FALL = 595.675e-9
RSTN_RISE = 673.8e-9
TEST_RISE = 732.39e-9
TEST_FALL = 849.58e-9
OUTPUTS = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2d", "p2db", "latch", "ps", "psb"]


def window(plot, start, stop):
    inside = (plot["time"] >= start) & (plot["time"] <= stop)
    return {name: vector[inside] for name, vector in plot.items()}


def steady_cycle(plot, supply, period):
    """Edge intervals of one period, from its rising clock edge to the next one."""
    rise = FIRST_RISE + period * PERIOD
    fall = rise + PERIOD / 2
    part = window(plot, rise - 2e-9, rise + PERIOD + 3e-9)
    found = {name: edges.transitions(part["time"], part[f"v({name})"], supply) for name in OUTPUTS}

    def edge(name, rising, after):
        return edges.first_after(edges.edge_times(found[name], rising), after, 6e-9)

    # a transmission gate is open once both of its gates are off and closed once either is on
    p1_close = min(edge("p1", True, rise), edge("p1b", False, rise))
    p1e_close = min(edge("p1e", True, rise), edge("p1eb", False, rise))
    p2_open = max(edge("p2", False, rise), edge("p2b", True, rise))
    p1e_open = max(edge("p1e", False, fall), edge("p1eb", True, fall))
    p1_open = max(edge("p1", False, fall), edge("p1b", True, fall))
    ps_open = max(edge("ps", False, fall), edge("psb", True, fall))
    p2_close = min(edge("p2", True, fall), edge("p2b", False, fall))

    latch_edge = edge("p1e", False, fall)
    p2d_rise = edges.first_after(edges.edge_times(found["p2d"], True), latch_edge, 10e-9)
    latch_rise = edge("latch", True, fall)
    latch_fall = edges.first_after(edges.edge_times(found["latch"], False), p2d_rise, 6e-9)
    next_rise = rise + PERIOD
    p2_end = min(edge("p2", False, next_rise), edge("p2d", False, next_rise))
    p2d_fall = edge("p2d", False, next_rise)
    ps_close = min(edge("ps", True, next_rise), edge("psb", False, next_rise))
    next_p1_close = min(edge("p1", True, next_rise), edge("p1b", False, next_rise))

    return {
        "gap_p1_p2_ns": p2_close - p1_open,
        "gap_p2_p1_ns": p1_close - p2_open,
        "gap_p2_p1e_ns": p1e_close - p2_open,
        "gap_ps_p2_ns": p2_close - ps_open,
        "early_lead_ns": edge("p1", False, fall) - latch_edge,
        "early_lead_pair_ns": p1_open - p1e_open,
        "latch_rise_ns": latch_rise - latch_edge,
        "latch_to_p2d_ns": p2d_rise - latch_edge,
        "latch_after_p2d_ns": latch_fall - p2d_rise,
        "latch_before_p2d_fall_ns": p2d_fall - latch_fall,
        "p2d_window_ns": p2_end - p2d_rise,
        "gap_p2d_ps_ns": ps_close - p2d_fall,
        "gap_p2d_p1_ns": next_p1_close - p2d_fall,
        "edges": found,
    }


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.read(run / "clock_phases.raw")
    plot.require(["time", "i(vdd)", "v(clk)", "v(rstn)", "v(test)"] + [f"v({n})" for n in OUTPUTS])
    if plot["time"][-1] < TEST_FALL + PERIOD:
        raise SystemExit("clock_phases.raw ends before the test-mode stretch")

    cycles = [steady_cycle(plot, supply, period) for period in STEADY_PERIODS]
    # lower bounds take the least of the cycles, the P2D delay and the gap spread the greatest
    lowest = ["gap_p1_p2_ns", "gap_p2_p1_ns", "gap_p2_p1e_ns", "gap_ps_p2_ns", "early_lead_ns",
              "early_lead_pair_ns", "latch_after_p2d_ns", "latch_before_p2d_fall_ns", "p2d_window_ns",
              "gap_p2d_ps_ns", "gap_p2d_p1_ns"]
    highest = ["latch_rise_ns", "latch_to_p2d_ns"]
    for name in lowest:
        print(f"{name} = {min(cycle[name] for cycle in cycles) * 1e9:.3f}")
    for name in highest:
        print(f"{name} = {max(cycle[name] for cycle in cycles) * 1e9:.3f}")
    gaps = [cycle[name] for cycle in cycles for name in ("gap_p1_p2_ns", "gap_p2_p1_ns", "gap_p2_p1e_ns")]
    print(f"gap_max_ns = {max(gaps) * 1e9:.3f}")
    closing = ["gap_p1_p2_ns", "gap_p2_p1_ns", "gap_p2_p1e_ns", "gap_ps_p2_ns", "gap_p2d_ps_ns", "gap_p2d_p1_ns"]
    print(f"gap_min_ns = {min(cycle[name] for cycle in cycles for name in closing) * 1e9:.3f}")
    print(f"early_lead_max_ns = {max(cycle['early_lead_ns'] for cycle in cycles) * 1e9:.3f}")

    # 10 to 90% transition times, worst of each output over the steady periods
    worst = {}
    for cycle in cycles:
        for name, found in cycle["edges"].items():
            worst[name] = max([worst.get(name, 0.0)] + [edge.duration for edge in found])
    for name in OUTPUTS:
        print(f"edge_{name}_ps = {worst[name] * 1e12:.0f}")

    # integrator reset follows RSTN and TEST without a clock
    part = window(plot, RSTN_FALL - 5e-9, TEST_FALL + 5e-9)
    times = part["time"]
    rstn_fall = edges.first_after(edges.crossings(times, part["v(rstn)"], supply / 2, False), RSTN_FALL - 1e-9, 2e-9)
    rstn_rise = edges.first_after(edges.crossings(times, part["v(rstn)"], supply / 2, True), RSTN_RISE - 1e-9, 2e-9)
    test_rise = edges.first_after(edges.crossings(times, part["v(test)"], supply / 2, True), TEST_RISE - 1e-9, 2e-9)
    rst_up = edges.crossings(times, part["v(rst)"], supply / 2, True)
    rst_down = edges.crossings(times, part["v(rst)"], supply / 2, False)
    rstb_up = edges.crossings(times, part["v(rstb)"], supply / 2, True)
    rstb_down = edges.crossings(times, part["v(rstb)"], supply / 2, False)
    assert_delay = max(edges.first_after(rst_up, rstn_fall, 5e-9), edges.first_after(rstb_down, rstn_fall, 5e-9))
    release_delay = max(edges.first_after(rst_down, rstn_rise, 5e-9), edges.first_after(rstb_up, rstn_rise, 5e-9))
    test_delay = max(edges.first_after(rst_up, test_rise, 5e-9), edges.first_after(rstb_down, test_rise, 5e-9))
    for name in ("rst", "rstb"):
        found = edges.transitions(times, part[f"v({name})"], supply)
        worst[name] = max(edge.duration for edge in found)
        print(f"edge_{name}_ps = {worst[name] * 1e12:.0f}")
    print(f"edge_max_ps = {max(worst.values()) * 1e12:.0f}")
    print(f"rst_delay_ns = {(assert_delay - rstn_fall) * 1e9:.3f}")
    print(f"rst_release_ns = {(release_delay - rstn_rise) * 1e9:.3f}")
    print(f"rst_test_delay_ns = {(test_delay - test_rise) * 1e9:.3f}")

    # test mode: PS held off and RST held on while the phases keep running
    held = (times > TEST_RISE + 2e-9) & (times < TEST_FALL)
    if np.count_nonzero(held) < 100:
        raise SystemExit("test-mode stretch holds too few points")
    p1_edges = edges.crossings(times[held], part["v(p1)"][held], supply / 2, False)
    if len(p1_edges) < 2:
        raise SystemExit("P1 stops in test mode")
    print(f"test_ps_max_v = {np.max(part['v(ps)'][held]):.3f}")
    print(f"test_psb_min_v = {np.min(part['v(psb)'][held]):.3f}")
    print(f"test_rst_min_v = {np.min(part['v(rst)'][held]):.3f}")

    # clock power and simulator cost over the steady periods
    start = FIRST_RISE + STEADY_PERIODS[0] * PERIOD
    stop = FIRST_RISE + (STEADY_PERIODS[-1] + 1) * PERIOD
    power = edges.mean_power(plot["time"], -plot["i(vdd)"], supply, start, stop)
    steps = np.count_nonzero((plot["time"] >= start) & (plot["time"] < stop)) / len(STEADY_PERIODS)
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"steps_per_period = {steps:.0f}")


if __name__ == "__main__":
    main()
