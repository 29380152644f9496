import concurrent.futures
import dataclasses
import multiprocessing
import os

import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.gates.sweep import Batch, Entry
from umpire_sheets.measure import checks, plan
from umpire_sheets.measure.runner import Runner
from umpire_sheets.spice.session import Session

FLAVOUR = "_ASAP7_75t_R"
# the longest history the history study simulated for SDFHx1's setup class (doc/history.rst)
SCAN_SETUP_LONGEST_PS = 16000.0


def _in_child(function, *arguments):
    # libngspice allows one session per process
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(function, *arguments).result()


def _setting(short, clock_path=char.CLOCK_HISTORY):
    cell = short + FLAVOUR
    setting = char.Setting("TT", [cell], cache_path="build/no-cache.sqlite", clock_path=clock_path)
    return cell, setting, setting.context(cell)


def _toggling_hold_start():
    cell, setting, context = _setting("DFFHQNx2")
    runner = Runner(context, Session(context.osdi, f"build/run/history-toggle-{os.getpid()}"), None)
    job = next(job for job in setting.jobs(cell) if job.ident == "D/hold_rising/rise_constraint/toggle")
    job = dataclasses.replace(job, history=None)
    test = checks.TESTS["hold"](runner, job)
    drive = test.stimulus(5.0, 20.0, 20.0)
    point = {node: float(volts) for node, volts in runner.kept_point(test.setup, drive, plan.CONSTRAINT_LOAD_FF)}
    key, waves = runner.waves(test.setup, drive, plan.CONSTRAINT_LOAD_FF, drive.last_end() + 100.0)
    return job.stored, dict(drive.stored), point, runner.output(waves)


def test_a_toggling_hold_starts_with_its_master_following_d_and_its_slave_holding_the_other_value():
    stored, held, point, (time, output) = _in_child(_toggling_hold_start)
    # D rises after the clock, so the old D is 0, which captures QN high; the slave stores QN low
    assert stored == 0 and held == {"N_M7_d": 1, "N_M10_d": 0}
    # the open master follows D at 0 and is not held, and QN shows the slave at 1 ps
    assert point["xdut.n_m3_d"] == pytest.approx(0.7, abs=0.01) and point["xdut.n_m6_d"] == pytest.approx(0.0, abs=0.01)
    assert "xdut.n_m7_d" not in point and "xdut.n_m10_d" not in point
    assert np.interp(1e-12, time, output) < 0.07


def _reset_pulse_batch(folder):
    cell, setting, context = _setting("DFFASRHQNx1")
    job = next(job for job in setting.jobs(cell, sample=True) if job.ident == "RESETN/min_pulse_width/fall_constraint/(CLK * SETN)")
    job = dataclasses.replace(job, history=None)
    entry = Entry(context, job, Batch(context.osdi, folder))
    drive, _ = entry.test.stimulus(40.0, 20.0)
    deck = entry.deck(drive, drive.last_end() + 100.0)
    found = entry.batch.run(deck, {"start": "find v(qn) at=1p", "before": "find v(qn) at=20p"}, drive.last_end() + 100.0)
    return job.stored, deck, found


def test_the_sweeps_batch_deck_of_the_reset_pulse_starts_in_the_stored_state(tmp_path):
    stored, deck, found = _in_child(_reset_pulse_batch, str(tmp_path))
    # the pulse must clear the flop, which shows QN high, so QN starts low, held on the slave and, with CLK high,
    # on the master too
    assert stored == 0
    assert ".ic v(xdut.n_m14_d)=0\n" in deck and ".ic v(xdut.n_m9_d)=0.7" in deck and ".ic v(xdut.n_m3_d)=0\n" in deck
    assert found["start"] < 0.07 and found["before"] < 0.07


def _scan_setup(history_ps):
    # the rule of the history study alone, which R70 is about; lib/clock.toml builds the class at a clock history
    cell, setting, context = _setting("SDFHx1", clock_path=None)
    runner = Runner(context, Session(context.osdi, f"build/run/history-scan-{os.getpid()}"), None)
    job = next(job for job in setting.jobs(cell) if job.ident == "SE/setup_rising/(D * !SI)/rise_constraint")
    if history_ps != "rule":
        job = dataclasses.replace(job, history=history_ps)
    job = dataclasses.replace(job, index=((20.0,), (20.0,)), width=0.05)
    values, _, trace = checks.TESTS[job.kind](runner, job).table()
    return job.history, float(values[0, 0])


@pytest.mark.xfail(strict=True, reason="review row R70: the entry has not settled at 16,000 ps, 1.24 ps below its "
                                        "operating point, which the history study's rule gives it")
def test_the_scan_flop_se_rise_setup_by_the_rule_agrees_with_its_longest_settled_history():
    ruled, by_rule = _in_child(_scan_setup, "rule")
    _, longest = _in_child(_scan_setup, SCAN_SETUP_LONGEST_PS)
    assert abs(by_rule - longest) <= 0.1, (ruled, by_rule, longest)
