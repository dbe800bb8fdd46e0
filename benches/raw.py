"""Reader of ngspice binary raw files with any number of plots."""

import math
import struct
from dataclasses import dataclass
from pathlib import Path


class RawError(RuntimeError):
    pass


@dataclass
class Plot:
    name: str
    vectors: dict

    def vector(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            known = ", ".join(self.vectors)
            raise RawError(f"plot {self.name!r} has no vector {name} (it has {known})") from None


def _header(data, start):
    """The header fields of the plot starting at start, and the offset of its data."""
    fields, names = {}, []
    position = start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("the file ends inside a plot header")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"cannot parse header line {line!r}")
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError("a plot header lacks its variable or point count") from None
    if count < 1 or points < 0:
        raise RawError(f"a plot header gives {count} variables and {points} points")
    for _ in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("the file ends inside a variable list")
        parts = data[position:end].decode("ascii", errors="replace").split()
        position = end + 1
        if len(parts) < 3:
            raise RawError(f"cannot parse variable line {' '.join(parts)!r}")
        names.append(parts[1].lower())
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError("the file ends before the data")
    mark = data[position:end].decode("ascii", errors="replace").strip()
    if mark != "Binary:":
        raise RawError(f"expected Binary:, found {mark!r} (only binary raw files are read)")
    if "flags" not in fields:
        raise RawError("a plot header lacks its Flags line")
    flags = fields["flags"].lower().split()
    if "real" not in flags:
        raise RawError(f"only real plots are read, this one is {' '.join(flags)}")
    return fields.get("plotname", ""), names, points, end + 1


def _binary(data, position, names, points):
    size = 8 * len(names) * points
    if position + size > len(data):
        raise RawError(f"the data of a plot is cut short ({len(data) - position} of {size} bytes)")
    values = struct.unpack_from(f"<{len(names) * points}d", data, position)
    columns = [values[index::len(names)] for index in range(len(names))]
    return dict(zip(names, columns)), position + size


def read(path):
    """Every plot of the raw file at path, in the order written."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    plots, position = [], 0
    while position < len(data):
        if not data[position:].strip():
            break
        if not data.startswith(b"Title:", position):
            raise RawError(f"{path}: expected a plot at byte {position}")
        name, names, points, position = _header(data, position)
        vectors, position = _binary(data, position, names, points)
        for key, column in vectors.items():
            if not all(math.isfinite(value) for value in column):
                raise RawError(f"{path}: vector {key} holds a value that is not finite")
        plots.append(Plot(name, vectors))
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots
