import json
import multiprocessing
import operator
import os
import shutil
import signal
import sqlite3
import subprocess
import sys
import time
from pathlib import Path

import pytest

from umpire_sheets import workers
from umpire_sheets.spice.cache import Cache

ROOT = Path(__file__).parents[1]
GRIDS = Path(__file__).parent / "cases" / "interrupt" / "grids.toml"
# one recovery entry (a search of 14 runs with its reference) and the 20 capacitance runs of CLK, two tables for
# the two workers
ARCS = "RESETN/recovery_rising/(D * SETN),CLK/capacitance"
# fewer runs than either of the first two tables holds, so the interrupt cuts both short
INTERRUPT_AT = 12
HANG_GUARD_S = 900
GONE_GUARD_S = 60
PR_GET_PDEATHSIG = 2


def folder(tmp_path, name):
    found = tmp_path / name
    (found / "lib").mkdir(parents=True)
    (found / "signoff").mkdir()
    shutil.copy(GRIDS, found / "lib" / "grids.toml")
    shutil.copy(ROOT / "lib" / "storage_nodes.toml", found / "lib" / "storage_nodes.toml")
    shutil.copy(ROOT / "lib" / "history.toml", found / "lib" / "history.toml")
    shutil.copy(ROOT / "lib" / "clock.toml", found / "lib" / "clock.toml")
    shutil.copy(ROOT / "signoff" / "pending", found / "signoff" / "pending")
    return found


def command():
    return [sys.executable, "-m", "umpire_sheets.cli", "char", "--sample", "--jobs", "2", "--arcs", ARCS]


def environment():
    return os.environ | {"PYTHONPATH": str(ROOT / "src")}


def default_interrupt():
    # a shell without job control starts background commands with SIGINT ignored, and the build would inherit that
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def start(cwd):
    with open(cwd / "stdout", "w") as out, open(cwd / "stderr", "w") as err:
        return subprocess.Popen(command(), cwd=cwd, env=environment(), stdout=out, stderr=err, preexec_fn=default_interrupt)


def build(cwd):
    done = subprocess.run(command(), cwd=cwd, env=environment(), capture_output=True, text=True, timeout=HANG_GUARD_S,
                          preexec_fn=default_interrupt)
    assert done.returncode == 0, done.stderr
    return done


def cached(cwd):
    try:
        with sqlite3.connect(f"file:{cwd / 'build' / 'cache.sqlite'}?mode=ro", uri=True) as db:
            return db.execute("select count(*) from runs").fetchone()[0]
    except sqlite3.OperationalError as error:
        if "unable to open" in str(error) or "no such table" in str(error):
            return 0
        raise


def wait_for_runs(process, cwd, count):
    deadline = time.monotonic() + HANG_GUARD_S
    while cached(cwd) < count:
        assert process.poll() is None, f"the build ended with {process.returncode} before {count} runs were cached"
        assert time.monotonic() < deadline, "hang guard"
        time.sleep(0.1)


def children(pid):
    """(pid, start time, command line) of every process whose parent is pid."""
    found = []
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            stat = Path(f"/proc/{entry}/stat").read_text()
            line = Path(f"/proc/{entry}/cmdline").read_bytes().replace(b"\0", b" ").decode()
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        if int(fields[1]) == pid:
            found.append((int(entry), fields[19], line))
    return found


def running(process):
    pid, started, _ = process
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    fields = stat[stat.rindex(")") + 2:].split()
    # a killed orphan stays a zombie until the init process reaps it, and a new process may reuse the pid
    return fields[0] not in "ZX" and fields[19] == started


def wait_gone(processes):
    deadline = time.monotonic() + GONE_GUARD_S
    while any(running(process) for process in processes):
        assert time.monotonic() < deadline, f"still running: {[process for process in processes if running(process)]}"
        time.sleep(0.1)


def spawned(processes):
    return [process for process in processes if "multiprocessing.spawn" in process[2]]


def only(folder, pattern):
    found = sorted((folder / "build" / "lib" / "TT").glob(pattern))
    assert len(found) == 1, found
    return found[0]


def test_interrupted_build_resumes_from_its_runs(tmp_path):
    interrupted = folder(tmp_path, "interrupted")
    process = start(interrupted)
    wait_for_runs(process, interrupted, INTERRUPT_AT)
    pool = children(process.pid)
    assert len(spawned(pool)) == 2, pool
    process.send_signal(signal.SIGINT)
    assert process.wait(timeout=HANG_GUARD_S) == 130
    wait_gone(pool)

    kept = cached(interrupted)
    assert kept >= INTERRUPT_AT
    lines = (interrupted / "stderr").read_text().splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("umpire-sheets: interrupted; ")
    assert f" {kept} runs and operating points " in lines[0] and "build/cache.sqlite" in lines[0]

    build(interrupted)
    resumed = json.loads(only(interrupted, "*.summary.json").read_text())

    whole = folder(tmp_path, "whole")
    build(whole)
    total = cached(whole)
    summary = json.loads(only(whole, "*.summary.json").read_text())
    assert summary["simulated"] + summary["operating_points"] == total
    assert cached(interrupted) == total
    assert resumed["simulated"] + resumed["operating_points"] == total - kept
    for pattern in ("*.lib", "*.trace.json"):
        assert only(interrupted, pattern).name == only(whole, pattern).name
        assert only(interrupted, pattern).read_bytes() == only(whole, pattern).read_bytes()


def test_workers_die_with_their_parent(tmp_path):
    killed = folder(tmp_path, "killed")
    process = start(killed)
    wait_for_runs(process, killed, 2)
    pool = children(process.pid)
    assert len(spawned(pool)) == 2, pool
    process.kill()
    assert process.wait(timeout=HANG_GUARD_S) == -signal.SIGKILL
    wait_gone(pool)

    # the cache opens after the kill and every run in it reads back
    cache = Cache(str(killed / "build" / "cache.sqlite"), writer=False)
    assert cache.db.execute("pragma integrity_check").fetchall() == [("ok",)]
    keys = [key for key, in cache.db.execute("select key from runs")]
    assert len(keys) >= 2
    assert all(cache.get(key) is not None for key in keys)
    cache.close()


PDEATHSIG = """
import ctypes, os, signal
from umpire_sheets.workers import start_worker
start_worker(os.getppid())
found = ctypes.c_int()
ctypes.CDLL(None).prctl({get}, ctypes.byref(found), 0, 0, 0)
print(signal.getsignal(signal.SIGINT) is signal.SIG_IGN, found.value)
""".format(get=PR_GET_PDEATHSIG)

# the worker waits for its parent to end, then starts as if the parent had died just before the prctl call
ORPHAN = """
import os, sys, time
from umpire_sheets.workers import start_worker
parent = int(sys.argv[1])
while os.getppid() == parent:
    time.sleep(0.01)
start_worker(parent)
print("still running")
"""
SPAWN_AND_LEAVE = "import os, subprocess, sys; subprocess.Popen([sys.executable, '-c', sys.argv[1], str(os.getpid())])"


def test_worker_start_ignores_interrupts_and_follows_its_parent():
    done = subprocess.run([sys.executable, "-c", PDEATHSIG], env=environment(), capture_output=True, text=True,
                          timeout=HANG_GUARD_S, preexec_fn=default_interrupt)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["True", str(int(signal.SIGKILL))]


def test_worker_start_ends_a_worker_whose_parent_is_gone():
    done = subprocess.run([sys.executable, "-c", SPAWN_AND_LEAVE, ORPHAN], env=environment(), capture_output=True,
                          text=True, timeout=HANG_GUARD_S)
    assert done.returncode == 0, done.stderr
    assert (done.stdout, done.stderr) == ("", "")


def test_results_in_task_order():
    tasks = [(time.sleep, (1.0,)), (operator.add, (1, 2)), (operator.mul, (3, 4)), (divmod, (7, 2))]
    expected = [None, 3, 12, (3, 1)]
    finished = []
    assert workers.run(tasks, 2, lambda index, result: finished.append((index, result))) == expected
    assert sorted(index for index, _ in finished) == [0, 1, 2, 3]
    assert dict(finished) == dict(enumerate(expected))


def test_task_error_propagates():
    tasks = [(operator.truediv, (1, 0)), (time.sleep, (60,)), (time.sleep, (60,)), (time.sleep, (60,))]
    with pytest.raises(ZeroDivisionError):
        workers.run(tasks, 2)
    assert multiprocessing.active_children() == []


def test_keyboard_interrupt_ends_the_workers():
    pool = []

    def interrupt(index, result):
        pool.extend(multiprocessing.active_children())
        raise KeyboardInterrupt

    tasks = [(operator.add, (1, 2)), (time.sleep, (60,)), (time.sleep, (60,)), (time.sleep, (60,))]
    with pytest.raises(workers.Interrupted, match=r"^1 of 4 tasks finished$"):
        workers.run(tasks, 2, interrupt)
    assert len(pool) == 2
    assert not any(process.is_alive() for process in pool)
