"""Runs of template decks under the corner's models and cells, each in a folder of its own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from measure.waveform import MeasureError, read_text

END = re.compile(r"\s*\.end\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"""^(\s*\.include\s+)["']?([^"'\s]+)["']?\s*$""", re.IGNORECASE)
LOG_FAULT = re.compile(r"^\s*(?:error|fatal)\b(?!\s*=)|Timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def deck_body(path):
    lines = read_text(path).splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty deck")
    body = [_absolute_include(line, Path(path).resolve().parent) for line in lines[1:]]
    ends = [index for index, line in enumerate(body) if END.match(line)]
    return "\n".join(body[:ends[-1]] if ends else body)


def _absolute_include(line, folder):
    """Each run sits in a folder of its own, so a relative .include is read from the template's folder."""
    match = INCLUDE.match(line)
    if not match or Path(match[2]).is_absolute():
        return line
    target = folder / match[2]
    if not target.is_file():
        raise MeasureError(f"{line.strip()}: no file {target}")
    return f'{match[1]}"{target}"'


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


class Runner:
    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR")).resolve()
        self.header = Path(environment("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        self.corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        self.ngspice = shutil.which("ngspice")
        if self.ngspice is None:
            raise MeasureError("ngspice is not on the PATH")

    def folder_for(self, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def run(self, folder, title, body, params):
        """Runs body under the header and netlist with params set last, and returns the log's text."""
        settings = "".join(f".param {name}={value:.9g}\n" for name, value in params.items())
        (folder / "run.sp").write_text(
            f"* {title}, corner {self.corner}\n"
            f".include \"{self.header}\"\n"
            f".include \"{self.netlist}\"\n"
            f"{body}\n"
            f"{settings}"
            ".end\n")

        # Line-buffer ngspice, or a message on stderr can land inside a printed number.
        command = [self.ngspice, "-b", "run.sp"]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        log = folder / "run.log"
        with log.open("w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        text = read_text(log)
        if done.returncode != 0:
            raise MeasureError(f"ngspice exited with {done.returncode}; see {log}")
        for line in text.splitlines():
            if LOG_FAULT.search(line):
                raise MeasureError(f"{log}: {line.strip()[:200]}")
        return text
