"""Reader for ngspice raw files, binary or ASCII, real or complex."""

import numpy as np


class Plot(dict):
    """Vectors of one plot, keyed by lower-case name, with the plot's name and flags."""

    def __init__(self, name, flags, path=None):
        super().__init__()
        self.name = name
        self.flags = flags
        self.path = path

    def require(self, names):
        """Fails unless every named vector is in the plot."""
        missing = [name for name in names if name not in self]
        if missing:
            raise ValueError(f"{self.path or 'record'} lacks {', '.join(missing)}")


def _header(blob, start):
    fields = {}
    names = []
    position = start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise ValueError("raw file ends inside a header")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, names, key, position
        if key == "variables":
            count = int(fields.get("no. variables", "-1"))
            if count <= 0:
                raise ValueError("raw file has no variable count before its variable list")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise ValueError("raw file ends inside its variable list")
                parts = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3:
                    raise ValueError(f"garbled variable line: {parts!r}")
                names.append(parts[1].lower())
            continue
        if not line.strip():
            continue
        if not separator or key not in ("title", "date", "plotname", "flags", "no. variables", "no. points",
                                "command", "option", "offset"):
            raise ValueError(f"garbled raw header line: {line!r}")
        fields[key] = value.strip()


def _binary(blob, position, count, points, complex_values):
    width = 16 if complex_values else 8
    size = count * points * width
    if len(blob) - position < size:
        raise ValueError(f"raw file truncated: {len(blob) - position} of {size} data bytes")
    data = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
    if complex_values:
        data = data[0::2] + 1j * data[1::2]
    return data.reshape(points, count).T, position + size


def _ascii(blob, position, count, points, complex_values):
    lines = blob[position:].decode("latin-1").split("\n")
    values = np.empty((count, points), dtype=complex if complex_values else float)
    index = 0
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise ValueError(f"raw file truncated at point {point} of {points}")
            parts = lines[index].split()
            index += 1
            text = parts[-1] if variable else (parts[1] if len(parts) > 1 else "")
            if variable == 0 and (not parts or int(parts[0]) != point):
                raise ValueError(f"garbled ASCII point line: {lines[index - 1]!r}")
            try:
                if complex_values:
                    real, imaginary = text.split(",")
                    values[variable, point] = complex(float(real), float(imaginary))
                else:
                    values[variable, point] = float(text)
            except ValueError as error:
                raise ValueError(f"garbled ASCII value: {lines[index - 1]!r}") from error
    consumed = len("\n".join(lines[:index]).encode("latin-1")) + 1
    return values, position + consumed


def read_plots(path):
    """Every plot in the file, in order."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise ValueError(f"{path}: empty raw file")
    plots = []
    position = 0
    while position < len(blob) and blob[position:].strip():
        fields, names, kind, position = _header(blob, position)
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}: raw header lacks its counts") from error
        if count != len(names) or points <= 0:
            raise ValueError(f"{path}: {count} variables declared, {len(names)} listed, {points} points")
        complex_values = "complex" in fields.get("flags", "").lower()
        reader = _binary if kind == "binary" else _ascii
        values, position = reader(blob, position, count, points, complex_values)
        finite = np.isfinite(values)
        if not np.all(finite):
            variable, point = (int(index[0]) for index in np.nonzero(~finite))
            raise ValueError(f"{path}: non-finite value of {names[variable]} at point {point}")
        plot = Plot(fields.get("plotname", ""), fields.get("flags", ""), path)
        for name, vector in zip(names, values):
            plot[name] = vector if complex_values else np.real(vector)
        plots.append(plot)
    if not plots:
        raise ValueError(f"{path}: no plot in raw file")
    return plots


def read(path):
    """The first plot in the file."""
    return read_plots(path)[0]
