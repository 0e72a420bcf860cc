"""ngspice runs on the ASAP7 kit"""

import contextlib
import fcntl
import hashlib
import json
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
RANKS = {"lane": 0, "clock": 1, "feedthrough": 2, "model": 3, "phase": 4, "driver": 5, "bringup": 6}
POLL_SECONDS = 0.2
TICKET = re.compile(r"wait-(\d+)-(\d+)-(\d+)-(\d+)")


# Runs that two benches share
# The lane bench makes the model bench's transistor runs again at the same corner. Inside shared(), a
# deck whose text and every file that it and its .spiceinit name are the same as those of a run already
# made from this tree is taken from that run. A lock for each deck lets one bench make it while the
# other waits, and a bench that takes a run counts its CPU time as its own as well.
SHARED_FOLDER = ROOT / "build" / "shared-runs"
NAMED_FILE = re.compile(r"^\s*(?:\.include|\.lib|osdi)\s+(\S+)", re.I | re.M)
RUN_RECORD = "run.json"
_sharing = {"depth": 0, "taken": 0.0}
_sharing_lock = threading.Lock()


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


@contextlib.contextmanager
def shared():
    """Let the runs made inside the block be taken from, and left for, another bench's identical runs."""
    with _sharing_lock:
        _sharing["depth"] += 1
    try:
        yield
    finally:
        with _sharing_lock:
            _sharing["depth"] -= 1


def taken_cpu():
    """CPU seconds of the runs that this process took from shared runs."""
    with _sharing_lock:
        return _sharing["taken"]


def run_key(deck, folder):
    """Digest of a deck's text with each file that it names, and those files name, replaced by its digest."""
    folder = Path(folder)
    digests = {}

    def digest(path):
        path = (folder / path).resolve()
        if path not in digests:
            digests[path] = None
            try:
                data = path.read_bytes()
            except OSError as error:
                raise SimulationError(f"{path}: a file that a shared run names cannot be read ({error})") from error
            if path.suffix == ".osdi":
                digests[path] = hashlib.sha256(data).hexdigest()
            else:
                digests[path] = hashlib.sha256(named_digests(data.decode("utf-8", "replace")).encode()).hexdigest()
        if digests[path] is None:
            raise SimulationError(f"{path}: names itself")
        return digests[path]

    # leave out comment lines, since signoff names its bench in the title of the cells it writes
    def named_digests(text):
        text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
        return NAMED_FILE.sub(lambda match: match.group(0).replace(match.group(1), digest(match.group(1))), text)

    try:
        deck_text = Path(deck).read_text()
        spiceinit = (folder / ".spiceinit").read_text() if (folder / ".spiceinit").is_file() else ""
    except OSError as error:
        raise SimulationError(f"{deck}: no deck to run ({error})") from error
    whole = named_digests(deck_text) + "\n.spiceinit\n" + named_digests(spiceinit)
    return hashlib.sha256(whole.encode()).hexdigest()


def folder_files(folder):
    return {path.name: path.stat().st_mtime_ns for path in Path(folder).iterdir() if path.is_file()}


def run(deck, folder, timeout=3600, echo=False):
    """Run one deck in folder, or inside shared() take an identical run already made, and return its log."""
    if not _sharing["depth"]:
        return run_here(deck, folder, timeout, echo)[0]
    folder = Path(folder)
    key = run_key(deck, folder)
    entry = Path(SHARED_FOLDER) / key
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.parent / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = entry / RUN_RECORD
        if record.is_file():
            try:
                found = json.loads(record.read_text())
                for name in found["files"]:
                    shutil.copy2(entry / name, folder / name)
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise SimulationError(f"{entry}: the shared run of {Path(deck).name} is incomplete ({error})") from error
            with _sharing_lock:
                _sharing["taken"] += found["cpu"]
            print(f"{Path(deck).name}: taken from the same run of {found['bench']} ({found['cpu']:.0f} CPU s)",
                  flush=True)
            text = (folder / found["log"]).read_text()
            if echo:
                sys.stdout.write(text)
            return text

        # make the run and leave its files for the other bench
        before = folder_files(folder)
        text, cpu = run_here(deck, folder, timeout, echo)
        written = [name for name, stamp in folder_files(folder).items()
                   if before.get(name) != stamp and name != Path(deck).name]
        staging = Path(tempfile.mkdtemp(dir=entry.parent))
        for name in written:
            shutil.copy2(folder / name, staging / name)
        (staging / RUN_RECORD).write_text(json.dumps({
            "bench": Path(sys.argv[0]).stem, "cpu": cpu, "files": written, "log": Path(deck).stem + ".log"}))
        staging.rename(entry)
        return text


def run_here(deck, folder, timeout=3600, echo=False):
    """Run one deck in batch mode in folder and return its log and CPU seconds; raise on any failure.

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

            # reap the run with its own CPU time
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            cpu = usage.ru_utime + usage.ru_stime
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
    return text, cpu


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
