"""Helpers shared by the measurement tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, columns):
    """Write {name: values} as ngspice wrdata does with wr_singlescale and wr_vecnames, time first."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as output:
        output.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(output, data, fmt="% .8e", delimiter=" ", newline=" \n")
    return path


def uneven_grid(stop, shortest, longest, seed):
    """Time points from 0 to stop with random steps, as a transient leaves them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / (shortest + longest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def run_module(module, *arguments, env=None):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", **(env or {}))
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def figures(stdout):
    """{name: value} of the 'name = number' lines."""
    found = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=", 1)
            found[name.strip()] = float(value)
    return found
