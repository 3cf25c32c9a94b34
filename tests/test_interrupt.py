import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def processes_naming(text):
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                if text in (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace"):
                    found.append(int(entry.name))
            except OSError:
                continue
    return found


def characterise(build, **options):
    environment = dict(os.environ, ULV_BUILD=str(build), ULV_JOBS="2")
    return subprocess.Popen([sys.executable, "-m", "ulv_netdelay.cli", "characterise", "--corner", "tt_025C_1v80",
                             "inv_2"], cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, **options)


def library(build):
    return (build / "lib" / "ulv_netdelay_tt_025C_1v80.lib").read_text()


def wait_for_ngspice(build):
    for _ in range(1200):
        if processes_naming(f"ngspice -b {build}"):
            return
        time.sleep(0.05)
    pytest.fail("no ngspice run started")


def gone(build):
    """Polled rather than slept on, so a loaded machine only makes the wait longer."""
    for _ in range(200):
        if not processes_naming(str(build)):
            return True
        time.sleep(0.05)
    return False


def finish(run, seconds):
    try:
        return run.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        # the child and its ngspice runs would otherwise load the rest of the suite
        run.kill()
        run.communicate()
        raise


def interrupt(build, signum):
    run = characterise(build)
    wait_for_ngspice(build)
    run.send_signal(signum)
    out, err = finish(run, 30)
    assert run.returncode == 128 + signum
    assert "Traceback" not in err
    assert err.strip().splitlines()[-1].startswith(f"ulv-netdelay characterise: stopped by {signum.name}; ")
    assert gone(build), processes_naming(str(build))


def test_terminate_stops_every_run(tmp_path):
    interrupt(tmp_path / "terminated", signal.SIGTERM)


def test_interrupt_stops_every_run_and_a_rerun_matches(tmp_path):
    build = tmp_path / "interrupted"
    interrupt(build, signal.SIGINT)
    rerun = characterise(build)
    finish(rerun, 600)
    assert rerun.returncode == 0
    fresh = characterise(tmp_path / "fresh")
    finish(fresh, 600)
    assert fresh.returncode == 0
    assert library(build) == library(tmp_path / "fresh")


def test_workers_and_runs_die_with_a_killed_parent(tmp_path):
    build = tmp_path / "killed"
    run = characterise(build)
    wait_for_ngspice(build)
    run.kill()
    finish(run, 30)
    assert gone(build), processes_naming(str(build))
