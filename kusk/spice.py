"""Runs the project's own ngspice decks for the command benches and reads what they wrote.

A deck body is written to a run folder with the corner's model header and the cells' netlist
included in front of it. Under the sign-off command both come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; nothing here makes a header of its own, so a missing one is an error.
Every failure (a missing file, a non-zero exit, an ngspice error line, a measure that failed,
a missing output vector) raises SimError: a run that could not be read is never a result.

A Sim made with a cache folder (the model's block runs, which the lane and model benches both
make) stores every run that passed there, keyed by what ngspice reads: the deck with every
included file's contents in place of its path (comment lines left out), the start-up file and
its device models, and ngspice's version. An equal run later is copied from there at no CPU
cost, and a lock per key keeps two benches from running one deck at once. KUSK_SPICE_CACHE=off
turns the cache off.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "spice_cache"

# ngspice's own words for a run whose results can't be trusted.
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|Too (few|many) parameters for subcircuit|"
                    r"could not find a valid modelname|unknown subckt", re.I | re.M)
_FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
_INCLUDE = re.compile(r"""^\s*\.(?P<card>include|inc|lib)\s+(?P<q>["']?)(?P<path>[^"'\s]+)(?P=q)(?P<rest>.*)$""", re.I)
# control commands that read a file the key would not see
_READS = re.compile(r"^\s*(source|load|codemodel|pre_osdi|osdi)\s", re.I | re.M)


class SimError(RuntimeError):
    """A simulation that failed or could not be read."""


class Sim:
    """One corner's header and netlist, and a run folder of its own."""

    def __init__(self, header, netlist, folder, cache=None):
        self.header, self.netlist = Path(header), Path(netlist)
        self.folder = Path(folder)
        for what, path in (("model header", self.header), ("cell netlist", self.netlist)):
            if not path.is_file():
                raise SimError(f"the {what} {path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        off = os.environ.get("KUSK_SPICE_CACHE", "").lower() in ("off", "0", "no")
        self.cache = None if cache is None or off else Path(cache)
        self.cpu = {}
        self.hits = []

    @classmethod
    def from_env(cls, sub="", cache=None):
        """The sign-off command's header, netlist and run folder."""
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimError(f"{', '.join(missing)} not set: run this bench through 'signoff sim' or 'signoff run'")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]) / sub,
                   cache)

    def deck_text(self, title, body, includes=()):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / inc}"' for inc in includes]
        return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"

    def start(self, name, body, includes=()):
        """Write the deck and start its run (from the cache or in ngspice); see finish."""
        text = self.deck_text(name, body, includes)
        (self.folder / f"{name}.sp").write_text(text)
        key = None
        if self.cache is not None and not _READS.search(text):
            key = run_key(text, self.folder)
        run = SimRun(self, name, text, key)
        run.poll()
        return run

    def finish(self, run):
        """Wait for a run started by start; returns its printed values (checked). The run's CPU
        seconds (0 for a run copied from the cache) go to run.cpu and to self.cpu under its name.
        Only a run that passed is stored in the cache."""
        try:
            run.wait()
            self.cpu[run.name] = self.cpu.get(run.name, 0.0) + run.cpu
            values = check_log((self.folder / f"{run.name}.log").read_text(errors="replace"), run.code, run.name)
            if run.cached:
                self.hits.append(run.name)
            elif run.key is not None:
                run.store()
            return values
        finally:
            run.release()

    def run(self, name, body, includes=()):
        return self.finish(self.start(name, body, includes))


class SimRun:
    """One run of a Sim. ngspice runs in a folder of its own beside the deck, so that every
    file it writes is known; those files then move up into the Sim's folder."""

    def __init__(self, sim, name, text, key):
        self.sim, self.name, self.text, self.key = sim, name, text, key
        self.work = sim.folder / f"{name}.run"
        self.proc, self.log, self.lock = None, None, None
        self.code, self.cpu, self.cached = None, 0.0, False
        self.outputs = []

    def poll(self):
        """True once the run has ended. A run whose key another process holds waits here
        without starting, and is copied from the cache once that run has passed."""
        if self.code is not None:
            return True
        if self.proc is None:
            if not self._acquire():
                return False
            if self._restore():
                return True
            self._launch()
        pid, status, usage = os.wait4(self.proc.pid, os.WNOHANG)
        if pid == 0:
            return False
        self._ended(status, usage)
        return True

    def wait(self):
        while not self.poll():
            if self.proc is None:
                time.sleep(0.5)
            else:
                _, status, usage = os.wait4(self.proc.pid, 0)
                self._ended(status, usage)

    def kill(self):
        if self.proc is not None and self.code is None:
            self.proc.kill()
            self.wait()
        self.release()

    def release(self):
        if self.log is not None:
            self.log.close()
            self.log = None
        if self.lock is not None:
            fcntl.flock(self.lock, fcntl.LOCK_UN)
            self.lock.close()
            self.lock = None

    def store(self):
        """Copies the deck's log and output files into the cache under the run's key."""
        entry = self.sim.cache / self.key
        temporary = self.sim.cache / f"{self.key}.{os.getpid()}.tmp"
        shutil.rmtree(temporary, ignore_errors=True)
        temporary.mkdir(parents=True)
        for name in self.outputs + [f"{self.name}.log"]:
            shutil.copy2(self.sim.folder / name, temporary / name)
        (temporary / "outputs").write_text("\n".join(self.outputs) + "\n")
        shutil.rmtree(entry, ignore_errors=True)
        temporary.rename(entry)

    # STEPS

    def _acquire(self):
        if self.key is None or self.lock is not None:
            return True
        locks = self.sim.cache / "locks"
        locks.mkdir(parents=True, exist_ok=True)
        handle = open(locks / f"{self.key}.lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return False
        self.lock = handle
        return True

    def _restore(self):
        """Copies a stored run into the Sim's folder; False when there is none."""
        if self.key is None:
            return False
        entry = self.sim.cache / self.key
        listing = entry / "outputs"
        if not listing.is_file():
            return False
        outputs = [line for line in listing.read_text().splitlines() if line]
        for name in outputs + [f"{self.name}.log"]:
            if not (entry / name).is_file():
                return False
        for name in outputs + [f"{self.name}.log"]:
            shutil.copy2(entry / name, self.sim.folder / name)
        self.outputs, self.code, self.cpu, self.cached = outputs, 0, 0.0, True
        print(f"ngspice run {self.name}: cache hit, not run again (key {self.key[:12]})", file=sys.stderr)
        return True

    def _launch(self):
        shutil.rmtree(self.work, ignore_errors=True)
        self.work.mkdir(parents=True)
        (self.work / f"{self.name}.sp").write_text(self.text)
        self.log = open(self.sim.folder / f"{self.name}.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-b", f"{self.name}.sp"], cwd=self.work,
                                     stdout=self.log, stderr=subprocess.STDOUT)

    def _ended(self, status, usage):
        self.code = os.waitstatus_to_exitcode(status)
        self.proc.returncode = self.code
        self.cpu = usage.ru_utime + usage.ru_stime
        self.log.close()
        self.log = None
        self.outputs = sorted(p.name for p in self.work.iterdir() if p.name != f"{self.name}.sp")
        for name in self.outputs:
            os.replace(self.work / name, self.sim.folder / name)
        shutil.rmtree(self.work, ignore_errors=True)


# CACHE KEY

def run_key(text, folder):
    """Hex key of a deck: its lines with every included file's digest in place of its path,
    and the ngspice that runs it. Full-line comments are left out, so that two benches' copies
    of one netlist, which differ in their title comment, give one key."""
    digest = hashlib.sha256(_environment())
    for line in _lines(text):
        digest.update(_keyed_line(line, [Path(folder), ROOT]).encode() + b"\n")
    return digest.hexdigest()


def _lines(text):
    return [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def _keyed_line(line, bases):
    found = _INCLUDE.match(line)
    if not found:
        return line
    path = _resolve(found["path"], bases)
    what = f"missing {found['path']}" if path is None else file_digest(path)
    return f".{found['card'].lower()} {what}{found['rest']}"


def _resolve(name, bases):
    path = Path(name)
    if path.is_absolute():
        return path if path.is_file() else None
    for base in bases:
        if (base / path).is_file():
            return (base / path).resolve()
    return None


_DIGESTS = {}


def file_digest(path):
    """Digest of an included file's lines (comments left out), with the files it includes in
    turn in place of their paths."""
    path = Path(path).resolve()
    stat = path.stat()
    mark = (str(path), stat.st_mtime_ns, stat.st_size)
    if mark not in _DIGESTS:
        _DIGESTS[mark] = None   # a file that includes itself is taken once
        digest = hashlib.sha256()
        for line in _lines(path.read_text(errors="replace")):
            digest.update(_keyed_line(line, [path.parent, ROOT]).encode() + b"\n")
        _DIGESTS[mark] = digest.hexdigest()
    return _DIGESTS[mark] or "self"


_ENVIRONMENT = []


def _environment():
    """ngspice's version, its start-up files and the device models they load."""
    if not _ENVIRONMENT:
        digest = hashlib.sha256()
        try:
            version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
        except (OSError, subprocess.SubprocessError) as error:
            raise SimError(f"ngspice can't be started: {error}") from None
        digest.update(version.encode())
        inits = [Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit", Path.home() / ".spiceinit"]
        for init in inits:
            if not init.is_file():
                continue
            text = init.read_text(errors="replace")
            digest.update(text.encode())
            for found in re.finditer(r"^\s*osdi\s+['\"]?([^'\"\s]+)", text, re.M):
                model = Path(found[1])
                if model.is_file():
                    digest.update(hashlib.sha256(model.read_bytes()).digest())
        _ENVIRONMENT.append(digest.digest())
    return _ENVIRONMENT[0]


# PROCESSES AND LOGS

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
