from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from babuwb import MeasurementError

# spicelib 1.6.4 was tried first and is not used. It reads an empty file as
# no plots, and it ignores data past the declared point count (an extra ASCII
# point, or a kilobyte of junk after a binary plot), so a wrong byte count
# would pass. The reader below accepts exactly what ngspice's write command
# produces: one or more plots, ASCII or binary, real or complex, padded.

HEADER_KEYS = {"title", "date", "command", "option", "plotname", "flags",
               "no. variables", "no. points"}
FLAGS = {"real", "complex", "padded"}


class RawFileError(MeasurementError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    is_complex: bool
    vectors: dict = field(default_factory=dict)  # lowercase name to array

    def vector(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            known = ", ".join(self.vectors)
            raise RawFileError(f"plot '{self.name}' has no vector {name} "
                               f"(it holds {known})") from None


class _Cursor:
    def __init__(self, data, path):
        self.data = data
        self.path = path
        self.position = 0

    def at_end(self):
        return self.position >= len(self.data)

    def line(self):
        if self.at_end():
            raise RawFileError(f"{self.path}: file ends inside a plot")
        end = self.data.find(b"\n", self.position)
        if end < 0:
            end = len(self.data)
        text = self.data[self.position:end]
        self.position = end + 1
        try:
            return text.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{self.path}: binary data where a text line "
                               f"was expected") from None

    def skip_blank_lines(self):
        while not self.at_end():
            end = self.data.find(b"\n", self.position)
            end = len(self.data) if end < 0 else end
            if self.data[self.position:end].strip():
                return
            self.position = end + 1

    def fail(self, message):
        raise RawFileError(f"{self.path}: {message}")


# HEADER

def _read_header(cursor):
    header = {}
    while True:
        line = cursor.line()
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS | {"variables"}:
            cursor.fail(f"bad header line '{line}'")
        if key == "variables":
            break
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            cursor.fail(f"header has no '{key}' line")
    flags = set(header["flags"].lower().split())
    if not flags <= FLAGS or len(flags & {"real", "complex"}) != 1:
        cursor.fail(f"unsupported flags '{header['flags']}'")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        cursor.fail("variable or point count is not an integer")
    if count < 1 or points < 0:
        cursor.fail(f"{count} variables and {points} points")

    names = []
    for index in range(count):
        line = cursor.line()
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            cursor.fail(f"bad variable line '{line}'")
        names.append(fields[1].lower())
    if len(set(names)) != count:
        cursor.fail(f"repeated variable names in {names}")

    section = cursor.line().strip().lower()
    if section not in ("values:", "binary:"):
        cursor.fail(f"expected 'Values:' or 'Binary:', found '{section}'")
    return header, "complex" in flags, names, points, section == "binary:"


# DATA

def _read_binary(cursor, count, points, is_complex):
    width = 16 if is_complex else 8
    size = count * points * width
    chunk = cursor.data[cursor.position:cursor.position + size]
    if len(chunk) != size:
        cursor.fail(f"binary section holds {len(chunk)} bytes, "
                    f"{count} variables of {points} points need {size}")
    cursor.position += size
    values = np.frombuffer(chunk, dtype="<f8").reshape(points, count, -1)
    if is_complex:
        return values[..., 0] + 1j * values[..., 1]
    return values[..., 0].copy()


def _number(cursor, text, is_complex):
    try:
        if is_complex:
            real, comma, imag = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        cursor.fail(f"bad value '{text}'")


def _read_ascii(cursor, count, points, is_complex):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            cursor.skip_blank_lines()
            fields = cursor.line().split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    cursor.fail(f"point {point} does not start with its index")
                fields = fields[1:]
            if len(fields) != 1:
                cursor.fail(f"point {point} has a malformed value line")
            values[point, index] = _number(cursor, fields[0], is_complex)
    return values


# FILE

def read_raw(path):
    """Every plot of an ngspice raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    cursor = _Cursor(path.read_bytes(), path)

    plots = []
    cursor.skip_blank_lines()
    while not cursor.at_end():
        header, is_complex, names, points, binary = _read_header(cursor)
        read = _read_binary if binary else _read_ascii
        values = read(cursor, len(names), points, is_complex)
        if not np.all(np.isfinite(values)):
            cursor.fail(f"plot '{header['plotname']}' holds a value that is not finite")
        plot = Plot(header.get("title", ""), header["plotname"], is_complex)
        for index, name in enumerate(names):
            plot.vectors[name] = values[:, index]
        plots.append(plot)
        cursor.skip_blank_lines()

    if not plots:
        raise RawFileError(f"{path}: no plot in file")
    return plots


def read_plot(path, names):
    """The one plot of the file that holds every vector in names."""
    plots = read_raw(path)
    wanted = [name.lower() for name in names]
    matches = [plot for plot in plots if all(name in plot.vectors for name in wanted)]
    if len(matches) == 1:
        return matches[0]
    if not matches:
        held = "; ".join(f"'{plot.name}': {', '.join(plot.vectors)}" for plot in plots)
        raise RawFileError(f"{path}: no plot holds {', '.join(names)} ({held})")
    raise RawFileError(f"{path}: {len(matches)} plots hold {', '.join(names)}")
