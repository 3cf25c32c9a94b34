import ctypes
import json
import math
import os
import re
import resource
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from .cache import Cache, deck_key

DECKS = Path(__file__).parent / "decks"
SPICEINIT = "set num_threads=1\n"
RESULT = re.compile(r"^ulv\s+(\S+)\s+(.*)$")
ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# every line of an ngspice log is a result line or one of these, or the run fails
BENIGN = (
    (r"^\s*$", "blank", ""),
    (r"^Circuit: .*$", "the deck's title echoed", "Circuit: * inv_2 A rise"),
    (rf"^Doing analysis at TEMP = {NUMBER} and TNOM = {NUMBER}$", "the temperatures of an analysis",
     "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"),
    (r"^Using SPARSE 1\.3 as Direct Linear Solver$", "the matrix solver, the default one",
     "Using SPARSE 1.3 as Direct Linear Solver"),
    (r"^Using KLU as Direct Linear Solver$", "the matrix solver that the Monte Carlo decks ask for",
     "Using KLU as Direct Linear Solver"),
    (r"^Note: Starting dynamic gmin stepping$", "an operating point that KLU reaches through gmin stepping, which "
     "some Monte Carlo decks need", "Note: Starting dynamic gmin stepping"),
    (r"^Note: Dynamic gmin stepping completed$", "the end of that stepping, with the operating point found",
     "Note: Dynamic gmin stepping completed"),
    (r"^Warning: Dynamic gmin stepping failed$", "the dynamic stepping gave up and true gmin stepping follows; if that "
     "fails too, ngspice prints another warning, which fails the run", "Warning: Dynamic gmin stepping failed"),
    (r"^Note: Starting true gmin stepping$", "the second stepping", "Note: Starting true gmin stepping"),
    (r"^Note: True gmin stepping completed$", "the end of the second stepping, with the operating point found",
     "Note: True gmin stepping completed"),
    (r"^Initial Transient Solution$", "heading of the operating point before a transient",
     "Initial Transient Solution"),
    (r"^-+(\s+-+)?$", "rules under that heading", "----                                   -------"),
    (r"^Node\s+Voltage$", "column names under that heading", "Node                                   Voltage"),
    (rf"^\S+\s+{NUMBER}$", "one node or branch of that operating point", "vpwr#branch              -7.59156e-05"),
    (r"^No\. of Data Rows : \d+$", "the points a transient kept", "No. of Data Rows : 312"),
    (rf"^\s*Reference value :\s+{NUMBER}$", "progress of a long transient", " Reference value :  2.25256e-10"),
    (rf"^\s*\w+\s*=\s*{NUMBER}(\s+(targ|trig|from|to)=\s*{NUMBER})*\s*$", "a measurement that succeeded",
     "delay               =  7.344779e-10 targ=  1.234478e-09 trig=  5.000000e-10"),
    (r"^Note: Simulation executed from \.control section\s*$", "the run ends as the deck asks",
     "Note: Simulation executed from .control section "),
    (r"^Note: No compatibility mode selected!$", "the kit's models need no compatibility mode",
     "Note: No compatibility mode selected!"),
)
BENIGN_LINES = [re.compile(pattern) for pattern, _, _ in BENIGN]


class SimulationError(RuntimeError):
    pass


def build_dir():
    return Path(os.environ.get("ULV_BUILD", "build")).resolve()


def jobs():
    text = os.environ.get("ULV_JOBS")
    if text is None:
        return len(os.sched_getaffinity(0))
    # digits alone: int() would also take "1_0", " 2" and other scripts' digits
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise ValueError(f"ULV_JOBS must be a positive whole number, not {text!r}")
    return int(text)


def source_commit():
    """The commit of the working tree, marked when tracked files hold changes, or None outside a checkout."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return f"commit {commit.stdout.strip()}" + (" with uncommitted changes" if status.stdout.strip() else "")


def write_atomic(path, data):
    """Write a file under a temporary name and rename it into place, so no reader sees half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.part")
    if isinstance(data, bytes):
        partial.write_bytes(data)
    else:
        partial.write_text(data)
    partial.replace(path)
    return path


class CheckRecordError(ValueError):
    pass


def check_path(name, folder=None):
    return Path(folder or build_dir()) / "checks" / f"{name}.json"


def write_check(name, records, failure=None, describe=None, folder=None):
    """A check's records as build/checks/NAME.json: {"check": NAME, "commit": ..., "records": [...]}, with the
    reason that stopped it when it could not run. Each record past its limit carries its description as "text"."""
    records = [dict(record) for record in records]
    if describe is not None:
        for record in records:
            if not record.get("pass", True) and record.get("judged", True):
                record["text"] = describe(record)
    data = {"check": name, "commit": source_commit(), "records": records}
    if failure is not None:
        data["failure"] = failure
    return write_atomic(check_path(name, folder), json.dumps(data, indent=1))


@contextmanager
def check_records(name, describe=None, folder=None):
    """The list that a check fills with its records, written when the check ends; a check that stops on an error
    is written with that error as its failure and the records it had gathered."""
    records = []
    try:
        yield records
    except BaseException as error:
        stopped = f"{type(error).__name__}: {error}" if isinstance(error, Exception) else "stopped before its end"
        write_check(name, records, failure=stopped, folder=folder)
        raise
    write_check(name, records, describe=describe, folder=folder)


def read_check(name, folder=None):
    """A check's written records; a missing, unreadable or garbled file raises CheckRecordError with its path."""
    path = check_path(name, folder)
    if not path.is_file():
        raise CheckRecordError(f"{path} missing: run ulv-netdelay check {name}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CheckRecordError(f"{path}: not a check result ({error}); run ulv-netdelay check {name} again") from None
    if (not isinstance(data, dict) or data.get("check") != name or not isinstance(data.get("records"), list)
            or not all(isinstance(record, dict) for record in data["records"])):
        raise CheckRecordError(f"{path}: not the records of check {name}; run ulv-netdelay check {name} again")
    return data


def load_pyplot():
    """matplotlib's pyplot on the file-only backend."""
    # matplotlib is loaded here alone, because only the figure steps draw
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as loaded  # after the backend is chosen

    return loaded


def save_figure(pyplot, figure, path, dpi):
    """Lay a figure out, write it to path and free it."""
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=dpi)
    pyplot.close(figure)
    return path


def template(file_name):
    return (DECKS / file_name).read_text()


def fill(file_name, **values):
    return template(file_name).format(**values)


def known(line):
    return any(pattern.match(line) for pattern in BENIGN_LINES)


def first_unknown(log):
    """The first line of a log that is neither a result line nor a known benign message, or None."""
    for line in log.splitlines():
        if not RESULT.match(line) and not known(line):
            return line
    return None


def parse_results(log, deck_path):
    """Result lines 'ulv KEY v1 v2 ...' as numbers; any other line that is not a known benign message raises."""
    results = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if not match:
            if not known(line):
                raise SimulationError(f"{deck_path}: ngspice printed: {line.strip()}")
            continue
        key, fields = match.group(1), match.group(2).split()
        if key in results:
            raise SimulationError(f"{deck_path}: result {key} printed twice")
        if fields == ["unsettled"]:
            results[key] = "unsettled"
            continue
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise SimulationError(f"{deck_path}: unparsed result line: {line.strip()}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{deck_path}: result {key} is not finite: {line.strip()}")
            values.append(value)
        if not values:
            raise SimulationError(f"{deck_path}: empty result line: {line.strip()}")
        results[key] = values
    if not results:
        raise SimulationError(f"{deck_path}: no result lines")
    return results


def _worker_folder():
    folder = build_dir() / "run" / f"worker{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def simulate(text, expect=()):
    """One deck: cached results, or one single-threaded ngspice run in the worker's folder."""
    folder = _worker_folder()
    key = deck_key(text, folder, SPICEINIT)
    cache = Cache(build_dir() / "cache")
    hit = cache.get(key)
    if hit is not None:
        return hit

    deck_path = build_dir() / "decks" / f"{key[:16]}.sp"
    deck_path.parent.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.perf_counter()
    process = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, env=environment,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL, preexec_fn=_ngspice_start)
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = process.stdout + process.stderr
    deck_path.with_suffix(".log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {process.returncode}: "
                              f"{(first_unknown(log) or 'no message').strip()}")
    results = parse_results(log, deck_path)
    missing = [name for name in expect if name not in results]
    if missing:
        raise SimulationError(f"{deck_path}: results missing: {' '.join(missing)}")
    rows = [int(value) for value in ROWS.findall(log)]
    results["_stats"] = {"cpu": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
                         "wall": wall, "transients": len(rows), "rows": sum(rows)}
    cache.put(key, results)
    results["_stats"] = dict(results["_stats"], fresh=True)
    return results


def _simulate_job(job):
    return simulate(*job)


PR_SET_PDEATHSIG = 1


def die_with_parent(signum):
    """Linux: this process receives signum when the thread that started it ends."""
    if ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, int(signum), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")


def _ngspice_start():
    die_with_parent(signal.SIGKILL)


def _worker_start():
    # a worker ends with its parent, and leaves interrupts to it: the parent stops the pool itself
    die_with_parent(signal.SIGKILL)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    if os.getppid() == 1:
        os._exit(1)


_pool = None
_pool_lock = threading.Lock()
STATS = []


def _shared_pool():
    global _pool
    with _pool_lock:
        if _pool is None:
            _pool = ProcessPoolExecutor(max_workers=jobs(), initializer=_worker_start)
        return _pool


def start_pool():
    """Start the workers from the calling thread, which must be the main one: a worker is killed when the thread
    that forked it ends, and the pool forks every worker at its first job."""
    _shared_pool().submit(os.getpid).result()


def close_pool():
    """Let the workers finish and end, so the next job forks fresh ones with the environment of that moment."""
    global _pool
    with _pool_lock:
        if _pool is not None:
            _pool.shutdown(wait=True)
            _pool = None


def stop_pool():
    """Kill every worker at once; their ngspice runs die with them. Safe in a signal handler: it takes no lock."""
    pool = _pool
    if pool is None:
        return
    for process in list(getattr(pool, "_processes", {}).values()):
        try:
            process.kill()
        except (OSError, ValueError):
            pass


PROGRESS_EVERY = 100


class Progress:
    """Decks asked for and done over the whole process, whatever thread asks; every PROGRESS_EVERY decks done it
    gives one line. A step asks for its decks in rounds, so the decks to go are those asked for so far."""

    def __init__(self, every=PROGRESS_EVERY, out=None):
        self.every, self.out = every, out
        self.asked = self.done = 0
        self.lock = threading.Lock()

    def ask(self, count):
        with self.lock:
            self.asked += count

    def finished(self, *_):
        with self.lock:
            self.done += 1
            if self.done % self.every:
                return None
            line = f"ngspice: {self.done} decks done, {self.asked - self.done} to go"
            print(line, file=self.out or sys.stderr, flush=True)
            return line


PROGRESS = Progress()


def simulate_many(decks):
    """Decks as (text, expected keys); results in the same order. Every deck of the process runs in the one pool of
    ULV_JOBS workers, whatever thread asks, so ULV_JOBS bounds the ngspice runs of the whole command, and an
    interrupt that kills the workers ends every run at once."""
    decks = list(decks)
    pool = _shared_pool()
    PROGRESS.ask(len(decks))
    futures = [pool.submit(_simulate_job, job) for job in decks]
    for future in futures:
        future.add_done_callback(PROGRESS.finished)
    outputs = [future.result() for future in futures]
    STATS.extend(output["_stats"] for output in outputs)
    return outputs
