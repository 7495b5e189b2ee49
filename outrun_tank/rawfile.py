from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError


class RawFileError(MeasurementError):
    pass


@dataclass
class RawFile:
    path: Path
    plotname: str
    vectors: dict

    def vector(self, name):
        if name not in self.vectors:
            present = ", ".join(self.vectors)
            raise RawFileError(f"{self.path}: no vector {name!r} (present: {present})")
        return self.vectors[name]

    @property
    def time(self):
        return self.vector("time")


def read_raw(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None

    marker = b"\nBinary:\n"
    split = content.find(marker)
    if split < 0:
        raise RawFileError(f"{path}: no 'Binary:' line, not an ngspice binary raw file")
    try:
        header = content[:split].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header is not plain text") from None
    plotname, names, points = _parse_header(path, header.split("\n"))
    values = _parse_values(path, content[split + len(marker):], points, len(names))

    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    _check_time(path, vectors[names[0]])
    return RawFile(path, plotname, vectors)


def _parse_header(path, lines):
    fields = {}
    position = 0
    while position < len(lines) and lines[position] != "Variables:":
        key, colon, value = lines[position].partition(":")
        if not colon or not key.strip():
            raise RawFileError(f"{path}: garbled header line {position + 1}: {lines[position]!r}")
        fields[key.strip()] = value.strip()
        position += 1
    if position == len(lines):
        raise RawFileError(f"{path}: no 'Variables:' line in the header")

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}:' line")
    if fields["Flags"] != "real":
        raise RawFileError(f"{path}: flags {fields['Flags']!r}, only 'real' data can be read")
    count = _parse_count(path, fields, "No. Variables", minimum=2)
    points = _parse_count(path, fields, "No. Points", minimum=2)

    listing = lines[position + 1:]
    if len(listing) != count:
        raise RawFileError(f"{path}: header announces {count} variables but lists {len(listing)}")
    names = []
    for index, line in enumerate(listing):
        columns = line.split()
        if len(columns) < 3 or columns[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {index}: {line!r}")
        names.append(columns[1])
    if names[0] != "time":
        raise RawFileError(f"{path}: first variable is {names[0]!r}, expected a transient record with 'time'")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a variable name is listed twice")
    return fields["Plotname"], names, points


def _parse_count(path, fields, key, minimum):
    text = fields[key]
    if not (text.isascii() and text.isdigit()) or int(text) < minimum:
        raise RawFileError(f"{path}: '{key}: {text}' is not a count of at least {minimum}")
    return int(text)


def _parse_values(path, data, points, count):
    expected = points * count * 8
    if len(data) < expected:
        raise RawFileError(
            f"{path}: truncated, {len(data)} bytes of data where {points} points of {count} "
            f"variables need {expected}"
        )
    # a second plot may follow the first one; anything else after the data is damage
    trailing = data[expected:]
    if trailing and not trailing.startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(trailing)} unexpected bytes after the data")

    values = np.frombuffer(data, dtype="<f8", count=points * count).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    return values


def _check_time(path, time):
    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0)) + 1
        raise RawFileError(f"{path}: time runs backwards at point {index} ({time[index]:.6g} s)")
    if time[-1] <= time[0]:
        raise RawFileError(f"{path}: time vector spans no interval")
