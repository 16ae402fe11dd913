"""Shared readers for ngspice wrdata tables and printed figures."""

import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PRINTED = re.compile(r"\s*([A-Za-z_][\w.\[\]]*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(r"\s*(?:error:\s*measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+)\s.*\bfailed!)", re.IGNORECASE)


def fail(program, error):
    print(f"{program}: error: {error}", file=sys.stderr)
    return 1


def figure(value):
    return f"{value:.7g}"


# wrdata tables

class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def column(self, name):
        found = [index for index, each in enumerate(self.names) if each == name]
        if not found:
            raise MeasureError(f"{self.path}: no column {name!r}; the header has {' '.join(self.names)}")
        if len(found) > 1:
            raise MeasureError(f"{self.path}: column {name!r} appears {len(found)} times in the header")
        return self.data[:, found[0]]


def read_table(path, scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    lines = text.splitlines()
    names = lines[0].split()
    if names[0] != scale:
        raise MeasureError(f"{path}: the header starts with {names[0]!r}, not {scale!r} "
                           "(write it with wr_singlescale and wr_vecnames set)")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the last row has no line end, so the file is truncated")

    if not any(line.strip() for line in lines[1:]):
        raise MeasureError(f"{path}: a header and no data rows")

    # Parse in bulk and only scan line by line to name a fault.
    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        raise MeasureError(_first_bad_row(path, lines, len(names)))
    if len(data) < 2:
        raise MeasureError(f"{path}: {len(data)} data rows, at least 2 are needed")

    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise MeasureError(f"{path}: data row {row + 1}, column {names[column]!r} is {float(data[row, column])}")

    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: {scale} does not increase at data row {row + 1} "
                           f"({data[row, 0]:.9g} after {data[row - 1, 0]:.9g})")
    return Table(path, names, data)


def _first_bad_row(path, lines, width):
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            where = "the last row" if number == len(lines) else f"line {number}"
            return f"{path}: {where} has {len(fields)} fields, the header has {width}"
        for field in fields:
            if not NUMBER.fullmatch(field) and field.lower() not in ("nan", "-nan", "inf", "-inf"):
                return f"{path}: line {number} has {field!r}, which is not a number"
    return f"{path}: the rows cannot be parsed as numbers"


# windows on the piecewise-linear waveform

def window(table, values, start, stop):
    time = table.time
    span = stop - start
    if not span > 0:
        raise MeasureError(f"the window start {start:.9g} s is not before its stop {stop:.9g} s")
    slack = 1e-6 * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"{table.path}: data cover {float(time[0]):.9g} to {float(time[-1]):.9g} s, "
                           f"not the window {start:.9g} to {stop:.9g} s")

    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def whole_periods(span, period, tolerance, what):
    if not span > 0:
        raise MeasureError(f"the window of {span:.9g} s is empty, so its start is not before its stop")
    count = round(span / period)
    if count < 1 or abs(span - count * period) > tolerance:
        raise MeasureError(f"the window of {span:.9g} s holds {span / period:.6f} periods of the {what}, "
                           "not a whole number")
    return count


def mean(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def tone(time, values, frequency):
    """Complex peak amplitude at one frequency, integrated exactly over the piecewise-linear samples."""
    omega = 2 * math.pi * frequency
    offset = time - time[0]
    step = np.diff(offset)
    constant, ramp = _segment_kernels(omega * step)
    phase = np.exp(-1j * omega * offset[:-1])
    integral = np.sum(step * phase * (values[:-1] * (constant - ramp) + values[1:] * ramp))
    return 2 * integral / offset[-1]


def _segment_kernels(theta):
    """Integrals of exp(-j theta u) and u exp(-j theta u) over u from 0 to 1."""
    constant = np.empty(theta.shape, dtype=complex)
    ramp = np.empty(theta.shape, dtype=complex)

    # The closed forms cancel badly on short steps, so those take the series.
    short = theta < 0.5
    term = np.ones(np.count_nonzero(short), dtype=complex)
    series = np.zeros((2, term.size), dtype=complex)
    for n in range(16):
        series[0] += term / (n + 1)
        series[1] += term / (n + 2)
        term = term * (-1j * theta[short]) / (n + 1)
    constant[short], ramp[short] = series

    large = theta[~short]
    turn = np.exp(-1j * large)
    constant[~short] = (1 - turn) / (1j * large)
    ramp[~short] = (turn * (1 + 1j * large) - 1) / large**2
    return constant, ramp


# figures printed in a log

def read_text(path):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None


def printed(text, source, accept):
    """Every 'name = number' line whose name passes accept, as (name, value) in log order."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        failed = FAILED_MEASURE.match(line)
        if failed and accept(failed[1] or failed[2]):
            raise MeasureError(f"{source}: line {number}: measure {failed[1] or failed[2]} failed")
        match = PRINTED.match(line)
        if not match or not accept(match[1]):
            continue
        if not NUMBER.fullmatch(match[2]):
            raise MeasureError(f"{source}: line {number}: {match[1]} is {match[2]!r}, not a number")
        found.append((match[1], float(match[2])))
    return found


def printed_value(text, source, name):
    values = {value for _, value in printed(text, source, lambda each: each == name)}
    if not values:
        raise MeasureError(f"{source}: no line '{name} = number'")
    if len(values) > 1:
        raise MeasureError(f"{source}: {name} is printed with different values {sorted(values)}")
    return values.pop()
