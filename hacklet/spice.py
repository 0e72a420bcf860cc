"""ngspice runs on the ASAP7 kit"""

import fcntl
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hacklet.limits.toml"
CROSSINGS = ROOT / "benches" / "crossed_corners.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# In batch mode ngspice writes the analysis' reference value, the time in a transient, to stderr every
# quarter second of CPU time, each ended by a carriage return.
REFERENCE_VALUE = re.compile(r"Reference value\s*:\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I)
TRANSIENT = re.compile(r"^\s*\.tran\s+\S+\s+(\S+)", re.I | re.M)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# Lines that mean a run did not finish, even where ngspice exits with 0
FATAL = [
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"^\s*error\s*(:|on\b|in\b)", re.I | re.M),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"unable to find definition", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"fatal", re.I),
    re.compile(r"solution failed", re.I),
    re.compile(r"iteration limit reached", re.I),
]


# Every ngspice run on the machine takes a slot of one pool, one a core, so that benches started side by
# side never run more simulators than there are cores. Waiters are served in the order of their bench's
# rank, the longest chain first, then in the order they came.
SLOTS_FOLDER = "HACKLET_SLOTS"
SLOTS_COUNT = "HACKLET_SLOT_COUNT"
RANKS = {"lane": 0, "clock": 1, "feedthrough": 2, "model": 3, "phase": 4, "driver": 5}
POLL_SECONDS = 0.2
TICKET = re.compile(r"wait-(\d+)-(\d+)-(\d+)-(\d+)")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "asap7"
    if not kit.is_dir():
        raise SimulationError(f"no asap7 kit under {root}")
    return kit


def corner_table(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corners():
    return corner_table(LIMITS)


def corner(name):
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; the limits give {sorted(table)}")
    return table[name]


def crossings():
    return corner_table(CROSSINGS)


def setting(name):
    """A locked corner or a crossed corner of the block benches, by name."""
    locked = corners()
    if name in locked:
        return locked[name]
    crossed = crossings()
    if name in crossed:
        return crossed[name]
    raise SimulationError(f"unknown corner {name!r}; the limits give {sorted(locked)} "
                          f"and the crossed corners {sorted(crossed)}")


def header_text(name):
    entry = setting(name)
    models = pdk_root() / "models" / "ngspice" / MODEL_FILES[entry["process"]]
    lines = [f"* {name}", f".include {models}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def prepare(folder, corner_name=None):
    """Make a run folder with .spiceinit and, outside signoff, the corner's header."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hs\nset wr_singlescale\nset wr_vecnames\nosdi {osdi}\n")
    if corner_name is not None:
        (folder / "header.spice").write_text(header_text(corner_name))
    return folder


def check_log(text, where="ngspice"):
    for pattern in FATAL:
        match = pattern.search(text)
        if match:
            line = text[max(0, text.rfind("\n", 0, match.start()) + 1):text.find("\n", match.end())]
            raise SimulationError(f"{where}: {line.strip()}")


def slots_folder():
    folder = Path(os.environ.get(SLOTS_FOLDER) or Path(tempfile.gettempdir()) / f"hacklet-slots-{os.getuid()}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def slot_count():
    text = os.environ.get(SLOTS_COUNT)
    if not text:
        return len(os.sched_getaffinity(0))
    try:
        count = int(text)
    except ValueError:
        raise SimulationError(f"{SLOTS_COUNT} must be a whole number, got {text!r}") from None
    if count < 1:
        raise SimulationError(f"{SLOTS_COUNT} must be at least 1, got {count}")
    return count


def bench_rank(program=None):
    """Rank of the running bench in the pool's queue: its place in RANKS, or after them all."""
    name = Path(program or sys.argv[0]).stem
    return RANKS.get(name, len(RANKS))


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def waiting(folder):
    """Tickets of the waiters whose process still runs, as (rank, arrival, path), first in line first."""
    tickets = []
    for path in Path(folder).glob("wait-*"):
        match = TICKET.fullmatch(path.name)
        if match is None:
            raise SimulationError(f"{path}: not a waiter's ticket")
        rank, arrival, pid = (int(match.group(k)) for k in (1, 2, 3))
        if not alive(pid):
            path.unlink(missing_ok=True)
            continue
        tickets.append((rank, arrival, path))
    return sorted(tickets)


class Slot:
    """One of the machine's simulator slots, held for the length of a with block."""

    def __init__(self, rank=None, folder=None, count=None):
        self.rank = bench_rank() if rank is None else rank
        self.folder = Path(folder) if folder is not None else slots_folder()
        self.count = count or slot_count()
        self.handle = None

    def __enter__(self):
        ticket = self.folder / f"wait-{self.rank}-{time.time_ns()}-{os.getpid()}-{threading.get_ident()}"
        ticket.touch()
        try:
            while self.handle is None:
                line = waiting(self.folder)
                if line and line[0][2] == ticket:
                    self.handle = self.take()
                if self.handle is None:
                    time.sleep(POLL_SECONDS)
        finally:
            ticket.unlink(missing_ok=True)
        return self

    def take(self):
        for index in range(self.count):
            handle = os.open(self.folder / f"slot-{index}", os.O_CREAT | os.O_RDWR, 0o600)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(handle)
                continue
            return handle
        return None

    def __exit__(self, *exc):
        os.close(self.handle)
        self.handle = None
        return False


def run(deck, folder, timeout=3600, echo=False):
    """Run one deck in batch mode in folder and return its log; raise on any failure.

    timeout is in CPU seconds of the ngspice process, not in seconds of the clock on the wall: the analog
    benches run at the lowest priority beside the flow, so a deck's wall time says little of its work.
    The run waits for a slot of the machine's pool first. The output is read as it comes, and a
    transient prints the simulated time each time it passes a whole nanosecond.
    """
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    log = folder / (Path(deck).stem + ".log")
    try:
        progress = Progress(Path(deck).name, transient_stop(Path(deck).read_text()))
    except OSError as error:
        raise SimulationError(f"{deck}: no deck to run ({error})") from error
    limit = max(1, math.ceil(timeout))
    with Slot():
        process = subprocess.Popen(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, errors="replace")
        lines = []
        try:
            # limit the run's CPU time from here, since a function run in the child is unsafe beside the workers' threads
            # The kernel sends SIGXCPU at the soft limit and SIGKILL at the hard one.
            try:
                resource.prlimit(process.pid, resource.RLIMIT_CPU, (limit, limit + 2))
            except OSError as error:
                raise SimulationError(f"{deck}: cannot limit the run's CPU time ({error})") from error
            for line in process.stdout:
                lines.append(line)
                progress.read(line)
            process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
            process.stdout.close()
    text = "".join(lines)
    log.write_text(text)
    if process.returncode == -signal.SIGXCPU:
        raise SimulationError(f"{deck}: no result after {limit} CPU s")
    if echo:
        sys.stdout.write(text)
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {process.returncode}; see {log}")
    check_log(text, str(deck))
    return text


def transient_stop(text):
    """Stop time in seconds of a deck's .tran line, or None where it has none."""
    match = TRANSIENT.search(text)
    if match is None:
        return None
    number = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", match.group(1), re.I)
    if number is None:
        return None
    return float(number.group(1)) * SCALES[number.group(2).lower()]


class Progress:
    """Prints a transient's simulated time from ngspice's reference values, once a nanosecond."""

    def __init__(self, name, stop, every=1e-9):
        self.name, self.stop, self.every = name, stop, every
        self.reported = 0

    def read(self, line):
        if self.stop is None:
            return
        for match in REFERENCE_VALUE.finditer(line):
            reached = float(match.group(1))
            count = int(reached / self.every + 1e-9)
            if count > self.reported:
                self.reported = count
                print(f"{self.name}: {reached * 1e9:.2f} of {self.stop * 1e9:.2f} ns", flush=True)


def cpu_seconds(log_text):
    """CPU time that ngspice reports at the end of a batch run."""
    found = re.findall(r"Total elapsed time.*?=\s*([0-9.]+)|Total CPU time.*?:\s*([0-9.]+)", log_text)
    values = [float(a or b) for a, b in found]
    return sum(values)


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: header and columns disagree or no data")
    return {name: data[:, index] for index, name in enumerate(names)}


def measures(log_text):
    """Values of .meas and print lines in a log, as name = number."""
    values = {}
    for name, number in re.findall(r"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*([-+0-9.eE]+)", log_text, re.M):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            continue
    return values
