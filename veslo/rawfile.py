# ---------------------------------------------------------------------------
# rawfile.py   ngspice raw file reader, binary and ascii
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from veslo import GROUND, MeasurementError


class Plot:
    """The vectors of one analysis, keyed by lower-case name."""

    def __init__(self, vectors, source="plot"):
        self.vectors = {name.lower(): values for name, values in vectors.items()}
        self.source = source
        if "time" not in self.vectors:
            raise MeasurementError(f"{source} has no time vector")

        time = self.vectors["time"]
        if len(time) < 2:
            raise MeasurementError(f"{source} holds fewer than two points")
        if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
            raise MeasurementError(f"{source} has a garbled time vector")

    @property
    def time(self):
        return self.vectors["time"]

    def vector(self, name):
        values = self.vectors.get(name.lower())
        if values is None:
            raise MeasurementError(f"{self.source} has no vector {name}")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{self.source} holds non-finite values in {name}")
        return values

    def voltage(self, node):
        if node.lower() in GROUND:
            return np.zeros_like(self.time)
        return self.vector(f"v({node})")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_raw(path):
    """Return the transient plot of an ngspice raw file."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not content.strip():
        raise MeasurementError(f"{path} is empty")

    plots = []
    offset = 0
    while offset < len(content):
        plotname, vectors, offset = _read_plot(content, offset, path)
        plots.append((plotname, vectors))

    transients = [vectors for plotname, vectors in plots
                  if plotname.lower().startswith("transient")]
    if len(transients) != 1:
        raise MeasurementError(f"{path} holds {len(transients)} transient plots, not one")
    return Plot(transients[0], source=str(path))


def _read_plot(content, offset, path):
    header = {}
    names = []
    while True:
        line, offset = _next_line(content, offset, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasurementError(f"{path} has a garbled header line: {line[:60]!r}")

        if key == "variables":
            count = _header_count(header, "no. variables", path)
            for index in range(count):
                line, offset = _next_line(content, offset, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise MeasurementError(f"{path} has a garbled variable line: {line[:60]!r}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
        else:
            header[key] = value.strip()

    for required in ("title", "plotname", "flags"):
        if required not in header:
            raise MeasurementError(f"{path} has no '{required}' header line")
    flags = header["flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise MeasurementError(f"{path} is not a real-valued plot (flags: {' '.join(flags)})")
    if not names:
        raise MeasurementError(f"{path} has no variable list")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} names a vector twice")

    points = _header_count(header, "no. points", path)
    if key == "binary":
        rows, offset = _binary_rows(content, offset, points, len(names), path)
    else:
        rows, offset = _ascii_rows(content, offset, points, len(names), path)

    vectors = {name: rows[:, column].copy() for column, name in enumerate(names)}
    return header["plotname"], vectors, offset


def _next_line(content, offset, path):
    end = content.find(b"\n", offset)
    if end < 0:
        raise MeasurementError(f"{path} ends inside its header")
    try:
        line = content[offset:end].decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} has a garbled header") from None
    return line.rstrip("\r"), end + 1


def _header_count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} has no valid '{key}' header line") from None


def _binary_rows(content, offset, points, columns, path):
    size = points * columns * 8
    if len(content) - offset < size:
        held = (len(content) - offset) // (columns * 8)
        raise MeasurementError(f"{path} is truncated: {held} of {points} points")
    rows = np.frombuffer(content, dtype="<f8", count=points * columns, offset=offset)
    return rows.reshape(points, columns), offset + size


def _ascii_rows(content, offset, points, columns, path):
    end = content.find(b"\nTitle:", offset)
    end = len(content) if end < 0 else end + 1
    tokens = content[offset:end].split()
    if len(tokens) != points * (columns + 1):
        raise MeasurementError(f"{path} holds {len(tokens)} values where {points} points "
                               f"of {columns} vectors need {points * (columns + 1)}")

    table = np.array(tokens, dtype=object).reshape(points, columns + 1)
    if _numbers(table[:, 0], int, path) != list(range(points)):
        raise MeasurementError(f"{path} has its points out of order")
    rows = np.array(_numbers(table[:, 1:].ravel(), float, path)).reshape(points, columns)
    return rows, end


def _numbers(tokens, kind, path):
    try:
        return [kind(token) for token in tokens]
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
