import math
import os
import re
import resource
import subprocess
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .cache import Cache, deck_key

DECKS = Path(__file__).parent / "decks"
SPICEINIT = "set num_threads=1\n"
RESULT = re.compile(r"^ulv\s+(\S+)\s+(.*)$")
ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)", re.M)
ERROR = re.compile(r"^\s*(error|fatal|warning)\b|\bfailed!|no such (variable|vector)|singular matrix|"
                   r"timestep too small|not a valid|ignored|unknown (model|subckt|device)|could not find", re.I)


class SimulationError(RuntimeError):
    pass


def build_dir():
    return Path(os.environ.get("ULV_BUILD", "build")).resolve()


def jobs():
    return int(os.environ.get("ULV_JOBS", len(os.sched_getaffinity(0))))


def template(file_name):
    return (DECKS / file_name).read_text()


def fill(file_name, **values):
    return template(file_name).format(**values)


def parse_results(log, deck_path):
    """Result lines 'ulv KEY v1 v2 ...' as numbers; anything doubtful raises."""
    results = {}
    for line in log.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"{deck_path}: ngspice reported: {line.strip()}")
        match = RESULT.match(line)
        if not match:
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
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = process.stdout + process.stderr
    deck_path.with_suffix(".log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {process.returncode}")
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


_pool = None
_pool_lock = threading.Lock()
STATS = []


def _shared_pool():
    global _pool
    with _pool_lock:
        if _pool is None:
            _pool = ProcessPoolExecutor(max_workers=jobs())
        return _pool


def simulate_many(decks):
    """Decks as (text, expected keys); results in the same order, one worker a deck."""
    decks = list(decks)
    if jobs() <= 1:
        outputs = [simulate(*job) for job in decks]
    else:
        pool = _shared_pool()
        outputs = [future.result() for future in [pool.submit(_simulate_job, job) for job in decks]]
    STATS.extend(output["_stats"] for output in outputs)
    return outputs
