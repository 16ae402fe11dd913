"""signoff sim calls of the recorded sweeps, a few at a time, each on one core."""

import os
import shlex
import subprocess
import tomllib
from pathlib import Path


def corners_of(config):
    """{name: corner table} from the configuration's included limits."""
    limits = tomllib.loads(Path(tomllib.loads(Path(config).read_text())["include"]).read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


class Call:
    """One signoff sim call, its output in its own log; name says which in the progress lines."""

    def __init__(self, name, command, log):
        self.name, self.command, self.log = name, command, log
        self.process = None
        self.cpu_minutes = None
        self.exit_code = None

    def start(self, prefix):
        print(f"{prefix}:", shlex.join(self.command), flush=True)
        with open(self.log, "w") as output:
            self.process = subprocess.Popen(self.command, stdout=output, stderr=subprocess.STDOUT,
                                            stdin=subprocess.DEVNULL)

    def finish(self, status, usage):
        # signoff waits for its ngspice runs, so their CPU time is in its own rusage
        self.process.returncode = self.exit_code = os.waitstatus_to_exitcode(status)
        self.cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60


def run_all(calls, cores, prefix):
    waiting, running = list(calls), {}
    while waiting or running:
        while waiting and len(running) < cores:
            call = waiting.pop(0)
            call.start(prefix)
            running[call.process.pid] = call
        pid, status, usage = os.wait4(-1, 0)
        call = running.pop(pid, None)
        if call is None:
            continue
        call.finish(status, usage)
        print(f"{prefix}: {call.name} done, {call.cpu_minutes:.2f} CPU minutes, exit {call.exit_code}", flush=True)
