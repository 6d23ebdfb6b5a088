"""ngspice raw file reader"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"vector {name!r} is not in plot {self.name!r}")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors

    @property
    def time(self):
        return self["time"]


def read_raw(path, plot="Transient Analysis"):
    """Return the named real plot of an ngspice raw file, binary or ASCII."""
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        parsed, position = _read_plot(data, position, path)
        plots.append(parsed)

    matches = [each for each in plots if each.name.lower() == plot.lower()]
    if not matches:
        found = ", ".join(repr(each.name) for each in plots) or "none"
        raise RawFileError(f"{path}: no plot {plot!r} (found {found})")
    if len(matches) > 1:
        raise RawFileError(f"{path}: {len(matches)} plots are named {plot!r}")
    return matches[0]


def _read_plot(data, position, path):
    header = {}
    names = []

    # read header lines up to the data marker
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            names, position = _read_names(data, position, header, path)
            continue
        if not line.strip():
            continue
        if not colon:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        header[key] = value.strip()

    # check the header
    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"{path}: header has no {required!r} line")
    if "complex" in header["flags"].lower() or "real" not in header["flags"].lower():
        raise RawFileError(f"{path}: plot flags {header['flags']!r} are not real")
    if not names:
        raise RawFileError(f"{path}: header lists no variables")
    points = _count(header["no. points"], "no. points", path)

    # read the values
    if key == "binary":
        table, position = _read_binary(data, position, points, len(names), path)
    else:
        table, position = _read_ascii(data, position, points, len(names), path)

    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    plot = Plot(header.get("title", ""), header["plotname"], header["flags"], vectors)
    return plot, position


def _count(text, label, path):
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{path}: {label} {text!r} is not a count") from None
    if value < 1:
        raise RawFileError(f"{path}: {label} is {value}")
    return value


def _read_names(data, position, header, path):
    if "no. variables" not in header:
        raise RawFileError(f"{path}: variable list comes before its count")
    count = _count(header["no. variables"], "no. variables", path)
    names = []
    for index in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: variable list ends early")
        fields = data[position:end].decode("ascii", errors="replace").split()
        position = end + 1
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: variable line {index} reads {fields!r}")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: variable names repeat")
    return names, position


def _read_binary(data, position, points, columns, path):
    size = points * columns * 8
    if len(data) - position < size:
        raise RawFileError(
            f"{path}: truncated, {len(data) - position} bytes of data for {points} points"
        )
    table = np.frombuffer(data, dtype="<f8", count=points * columns, offset=position)
    table = table.reshape(points, columns)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds non-finite values")
    return table, position + size


def _read_ascii(data, position, points, columns, path):
    # stop at the next plot, if any
    following = data.find(b"Title:", position)
    end = len(data) if following < 0 else following
    tokens = data[position:end].decode("latin-1").split()

    # split each point into its index and one value per variable
    width = 1 + columns
    if len(tokens) != points * width:
        raise RawFileError(
            f"{path}: {len(tokens)} fields of values where {points} points need {points * width}"
        )
    rows = np.array(tokens, dtype=object).reshape(points, width)
    if list(rows[:, 0]) != [str(point) for point in range(points)]:
        raise RawFileError(f"{path}: point labels are out of sequence")
    try:
        table = rows[:, 1:].astype(float)
    except ValueError:
        raise RawFileError(f"{path}: values hold a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds non-finite values")
    return table, end
