"""ngspice raw file reader."""

import math
import sys
from array import array
from dataclasses import dataclass, field
from pathlib import Path


class RawError(Exception):
    """The file is missing, cut short or not an ngspice raw file."""


@dataclass
class Plot:
    name: str
    names: list
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"plot '{self.name}' has no vector {name}") from None

    @property
    def points(self):
        return len(next(iter(self.vectors.values()), []))


def _header(data, start):
    """Read header lines up to 'Binary:' or 'Values:'; return (fields, variables, offset after it)."""
    fields, variables, position = {}, [], start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("the header ends before its data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            return fields, variables, position, line == "Binary:"
        if line.startswith("\t"):
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise RawError(f"garbled variable line: {line!r}")
            variables.append(words[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
        elif line.strip():
            raise RawError(f"garbled header line: {line!r}")


def _count(fields, key):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"the header lacks a valid '{key}'") from None


def read(path):
    """Every plot of a raw file, binary or ASCII, real or complex."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    data, position, plots = path.read_bytes(), 0, []
    while position < len(data) and data[position:].strip():
        fields, variables, position, binary = _header(data, position)
        count, points = _count(fields, "no. variables"), _count(fields, "no. points")
        if count != len(variables) or count == 0:
            raise RawError(f"plot '{fields.get('plotname', '?')}' lists {len(variables)} variables, not {count}")
        complex_values = "complex" in fields.get("flags", "")
        plot = Plot(fields.get("plotname", ""), variables)
        if binary:
            width = 16 if complex_values else 8
            size = count * points * width
            if position + size > len(data):
                raise RawError(f"plot '{plot.name}' is cut short")
            # Keep real columns as arrays of doubles, because a fine-step transient holds millions of values
            numbers = array("d")
            numbers.frombytes(memoryview(data)[position:position + size])
            if sys.byteorder != "little":
                numbers.byteswap()
            position += size
            step = width // 8
            for index, name in enumerate(variables):
                column = numbers[index * step::count * step]
                if complex_values:
                    imaginary = numbers[index * step + 1::count * step]
                    plot.vectors[name] = [complex(real, imag) for real, imag in zip(column, imaginary)]
                else:
                    plot.vectors[name] = column
            del numbers
        else:
            position = _ascii_values(data, position, plot, count, points, complex_values)
        for name, values in plot.vectors.items():
            if not all(map(math.isfinite, map(abs, values))):
                raise RawError(f"plot '{plot.name}' holds a value of {name} that is not finite")
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _ascii_values(data, position, plot, count, points, complex_values):
    """Parse the ASCII 'Values:' block; return the offset after it."""
    columns = [[] for _ in range(count)]
    lines = data[position:].decode("ascii", "replace").split("\n")
    used = 0
    for point in range(points):
        for index in range(count):
            while used < len(lines) and not lines[used].strip():
                used += 1
            if used >= len(lines):
                raise RawError(f"plot '{plot.name}' is cut short")
            words = lines[used].split()
            used += 1
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"garbled value line: {lines[used - 1]!r}")
                words = words[1:]
            try:
                if complex_values:
                    real, imag = words[0].split(",")
                    columns[index].append(complex(float(real), float(imag)))
                else:
                    columns[index].append(float(words[0]))
            except ValueError:
                raise RawError(f"garbled value line: {lines[used - 1]!r}") from None
    plot.vectors = dict(zip(plot.names, columns))
    consumed = len("\n".join(lines[:used])) + 1
    return position + consumed
