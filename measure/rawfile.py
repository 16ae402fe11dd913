"""Reader of ngspice's ASCII raw files, as the write command leaves them with filetype=ascii."""

from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure.waveform import MeasureError, NUMBER


class Plot(NamedTuple):
    path: Path
    name: str
    vectors: dict

    def vector(self, name):
        if name not in self.vectors:
            raise MeasureError(f"{self.path}: no vector {name!r}")
        return self.vectors[name]

    def value(self, name):
        """The one point of a vector, which must be finite."""
        values = self.vector(name)
        if values.size != 1:
            raise MeasureError(f"{self.path}: {name} has {values.size} points, not one")
        value = values[0]
        if not np.isfinite(value):
            raise MeasureError(f"{self.path}: {name} is {value}")
        return value


def read_raw(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    header, found, body = text.partition("\nValues:\n")
    if not found:
        raise MeasureError(f"{path}: no 'Values:' line, so not an ASCII raw file")
    fields = {}
    lines = header.splitlines()
    for index, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key == "Variables":
            variables = lines[index + 1:]
            break
        if colon:
            fields[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no 'Variables:' line")

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header lacks a whole 'No. Variables' or 'No. Points'") from None
    complex_values = "complex" in fields.get("Flags", "")

    names = []
    for position, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(position):
            raise MeasureError(f"{path}: variable line {position} reads {line!r}")
        names.append(words[1])
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, the header says {count}")
    if len(set(names)) != count:
        raise MeasureError(f"{path}: a variable is listed twice")

    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers where {points} points of {count} variables "
                           f"need {points * (count + 1)}, so the file is truncated")
    table = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        start = point * (count + 1)
        if tokens[start] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered {tokens[start]!r}")
        for column, token in enumerate(tokens[start + 1:start + count + 1]):
            table[point, column] = _number(token, complex_values, path, names[column])
    return Plot(path, fields.get("Plotname", ""), {name: table[:, column] for column, name in enumerate(names)})


def _number(token, complex_values, path, name):
    parts = token.split(",")
    if len(parts) != (2 if complex_values else 1):
        raise MeasureError(f"{path}: {name} has the value {token!r}")
    for part in parts:
        if not NUMBER.fullmatch(part) and part.lower() not in ("nan", "-nan", "inf", "-inf"):
            raise MeasureError(f"{path}: {name} has the value {token!r}, not a number")
    if complex_values:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])
