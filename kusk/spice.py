"""Runs the project's own ngspice decks for the command benches and reads what they wrote.

A deck body is written to a run folder with the corner's model header and the cells' netlist
included in front of it. Under the sign-off command both come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; nothing here makes a header of its own, so a missing one is an error.
Every failure (a missing file, a non-zero exit, an ngspice error line, a measure that failed,
a missing output vector) raises SimError: a run that could not be read is never a result.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ngspice's own words for a run whose results can't be trusted.
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|Too (few|many) parameters for subcircuit|"
                    r"could not find a valid modelname|unknown subckt", re.I | re.M)
_FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimError(RuntimeError):
    """A simulation that failed or could not be read."""


class Sim:
    """One corner's header and netlist, and a run folder of its own."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist = Path(header), Path(netlist)
        self.folder = Path(folder)
        for what, path in (("model header", self.header), ("cell netlist", self.netlist)):
            if not path.is_file():
                raise SimError(f"the {what} {path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    @classmethod
    def from_env(cls, sub=""):
        """The sign-off command's header, netlist and run folder."""
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimError(f"{', '.join(missing)} not set: run this bench through 'signoff sim' or 'signoff run'")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]) / sub)

    def deck_text(self, title, body, includes=()):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / inc}"' for inc in includes]
        return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"

    def start(self, name, body, includes=()):
        """Write the deck and start ngspice; returns the process (see finish)."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck_text(name, body, includes))
        log = open(self.folder / f"{name}.log", "w")
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        proc.kusk_name, proc.kusk_log = name, log
        return proc

    def finish(self, proc):
        """Wait for a run started by start; returns its printed values (checked). The run's CPU
        seconds go to proc.kusk_cpu and to self.cpu under its name."""
        code = wait_cpu(proc)
        proc.kusk_log.close()
        self.cpu[proc.kusk_name] = self.cpu.get(proc.kusk_name, 0.0) + proc.kusk_cpu
        return check_log((self.folder / f"{proc.kusk_name}.log").read_text(errors="replace"), code, proc.kusk_name)

    def run(self, name, body, includes=()):
        return self.finish(self.start(name, body, includes))


def wait_cpu(proc):
    """Waits for a child process; returns its exit code and leaves its CPU seconds (its own and
    its waited-for children's) in proc.kusk_cpu. A process already reaped elsewhere keeps the
    kusk_cpu it was given there, or 0."""
    if proc.returncode is None:
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        proc.kusk_cpu = usage.ru_utime + usage.ru_stime
    if not hasattr(proc, "kusk_cpu"):
        proc.kusk_cpu = 0.0
    return proc.returncode


def check_log(text, code, name="run"):
    """The values 'name = number' that a run printed; raises SimError on any sign of failure."""
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    failed = [m[1] or m[2] for m in _FAILED_MEASURE.finditer(text)]
    if code != 0 or errors or failed:
        why = errors[:2] or [f"measure {', '.join(failed)} failed"] if (errors or failed) else [f"exit code {code}"]
        raise SimError(f"ngspice run {name} failed: {'; '.join(why)}")
    return {m[1].lower(): float(m[2]) for m in _VALUE.finditer(text)}


def read_wrdata(path, names):
    """Columns written by ngspice's wrdata with wr_singlescale and wr_vecnames: {'time': t, name: v}."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise SimError(f"waveform file {path} is empty")
    head = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimError(f"waveform file {path} has an unreadable line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise SimError(f"waveform file {path} has {data.shape} values for {len(head)} names")
    out = {"time": data[:, 0]}
    for name in names:
        if name not in head:
            raise SimError(f"waveform file {path} has no vector {name} (it has {', '.join(head)})")
        out[name] = data[:, head.index(name)]
    return out
