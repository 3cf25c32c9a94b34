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


HANGING = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi
# a run that never returns and leaves interrupts to the step
trap '' INT
echo $$ >> "{marks}/started"
exec sleep 600
"""

COUNTING = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi
touch "{marks}/running.$$"
ls "{marks}" | grep -c '^running' >> "{marks}/counts"
sleep 0.3
rm "{marks}/running.$$"
echo "ulv a 1"
"""


def fake_ngspice(tmp_path, text):
    folder, marks = tmp_path / "bin", tmp_path / "marks"
    folder.mkdir()
    marks.mkdir()
    script = folder / "ngspice"
    script.write_text(text.format(marks=marks))
    script.chmod(0o755)
    return folder, marks


def alive(pid):
    return Path(f"/proc/{pid}").exists()


@pytest.mark.parametrize("jobs", ["1", "2"])
@pytest.mark.parametrize("how", ["SIGINT", "SIGTERM", "group SIGINT"])
def test_hanging_ngspice_ends_with_the_step(tmp_path, jobs, how):
    folder, marks = fake_ngspice(tmp_path, HANGING)
    environment = dict(os.environ, ULV_BUILD=str(tmp_path / "build"), ULV_JOBS=jobs,
                       PATH=f"{folder}:{os.environ['PATH']}")
    run = subprocess.Popen([sys.executable, "-m", "ulv_netdelay.cli", "characterise", "--corner", "tt_025C_1v80",
                            "inv_2", "nand3_1"], cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True, start_new_session=True)
    started = marks / "started"
    for _ in range(1200):
        if started.is_file() and started.read_text().strip():
            break
        time.sleep(0.05)
    else:
        pytest.fail("the fake ngspice never started")
    signum = signal.SIGTERM if how == "SIGTERM" else signal.SIGINT
    if how.startswith("group"):
        os.killpg(run.pid, signum)
    else:
        run.send_signal(signum)
    out, err = finish(run, 30)
    assert run.returncode == 128 + signum, err
    assert err.strip().splitlines()[-1].startswith(f"ulv-netdelay characterise: stopped by {signum.name}; ")
    pids = [int(pid) for pid in started.read_text().split()]
    for _ in range(200):
        if not any(alive(pid) for pid in pids):
            break
        time.sleep(0.05)
    assert not any(alive(pid) for pid in pids)


def test_one_job_runs_one_ngspice_at_a_time(tmp_path):
    """Two threads that each ask for three decks, as two cells of one corner do, with ULV_JOBS=1."""
    folder, marks = fake_ngspice(tmp_path, COUNTING)
    script = ("import threading\n"
              "from ulv_netdelay.runner import simulate_many, start_pool\n"
              "start_pool()\n"
              "def run(number):\n"
              "    simulate_many([(f'* deck {number} {part}\\n.end\\n', ['a']) for part in range(3)])\n"
              "threads = [threading.Thread(target=run, args=(number,)) for number in range(2)]\n"
              "for thread in threads:\n    thread.start()\n"
              "for thread in threads:\n    thread.join()\n")
    environment = dict(os.environ, ULV_BUILD=str(tmp_path / "build"), ULV_JOBS="1",
                       PATH=f"{folder}:{os.environ['PATH']}")
    subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, check=True, timeout=120)
    counts = (marks / "counts").read_text().split()
    assert counts == ["1"] * 6
