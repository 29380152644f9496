import concurrent.futures
import dataclasses
import multiprocessing
import os

import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.measure import checks, plan
from umpire_sheets.measure.runner import RunFailed, Runner, kept_nodes
from umpire_sheets.measure.stimulus import Stimulus
from umpire_sheets.spice.decks import Setup
from umpire_sheets.spice.session import Session

CELL = "DFFASRHQNx1_ASAP7_75t_R"
VDD = 0.7
SETUP = Setup("recovery", CELL, "TT", VDD, 25.0, "models", "netlist", ("VSS", "VDD", "CLK", "QN"), ("CLK",), ("QN",), "CLK")


def point(clk=0.0, **more):
    waves = {"clk": np.array([clk]), "qn": np.array([0.7]), "vdd": np.array([0.7]), "xdut.n_m3_d": np.array([0.01])}
    return True, "", waves | {name: np.array(values) for name, values in more.items()}


def test_the_kept_nodes_are_the_cells_and_its_outputs():
    assert kept_nodes("k" * 64, point(), SETUP, {"CLK": 0}, VDD) == (("qn", "0.7"), ("xdut.n_m3_d", "0.01"))


def test_a_point_solved_at_other_levels_is_not_reused():
    # the clock held high at time zero leaves the flop in its other state
    with pytest.raises(RunFailed, match="holds CLK at 0.7 V, not at the run's level"):
        kept_nodes("k" * 64, point(clk=0.7), SETUP, {"CLK": 0}, VDD)
    assert kept_nodes("k" * 64, point(clk=0.7), SETUP, {"CLK": 1}, VDD)


@pytest.mark.parametrize("found, pattern", [
    ((False, "stderr Error: op failed", {}), "failed: stderr Error: op failed"),
    ((True, "", {"qn": np.array([0.7])}), "cannot be read"),
    ((True, "", {"clk": np.array([])}), "cannot be read"),
    ((True, "", {"clk": np.array([0.0]), "qn": np.array([np.nan])}), "no finite node voltage"),
    ((True, "", {"clk": np.array([0.0])}), "no finite node voltage"),
    (None, "cannot be read"),
    ((True, ""), "cannot be read"),
])
def test_a_missing_or_garbled_point_fails_with_one_line(found, pattern):
    with pytest.raises(RunFailed, match=pattern) as raised:
        kept_nodes("k" * 64, found, SETUP, {"CLK": 0}, VDD)
    assert "\n" not in str(raised.value)


def test_the_kept_point_is_part_of_the_run_deck():
    first = SETUP.render(nodeset=(("qn", "0.7"),))
    assert ".nodeset v(qn)=0.7" in first
    assert first != SETUP.render(nodeset=(("qn", "1e-07"),)) and ".nodeset" not in SETUP.render()
    assert ".save" not in SETUP.render(save_all=True) and ".save v(qn)" in SETUP.render()


def _with_and_without():
    setting = char.Setting("TT", [CELL], cache_path="build/no-cache.sqlite")
    context = setting.context(CELL)
    runner = Runner(context, Session(context.osdi, f"build/run/kept-check-{os.getpid()}"), None)
    job = dataclasses.replace(next(job for job in setting.jobs(CELL, sample=True) if job.kind == "recovery"), history=None)
    test = checks.TESTS["recovery"](runner, job)
    found = {}
    for name, offset in (("near", 0.0), ("far", 30.0)):
        drive = test.stimulus(offset, 20.0, 20.0)
        setup = test.setup
        nodeset = runner.kept_point(setup, drive, plan.CONSTRAINT_LOAD_FF)
        stop = drive.last_end() + 300.0
        commands = setup.commands(drive, plan.CONSTRAINT_LOAD_FF, stop)
        kept = runner.session.run(setup.render(nodeset=nodeset), commands, stop * 1e-12, setup.vectors())
        cold = runner.session.run(setup.render(), commands, stop * 1e-12, setup.vectors())
        found[name] = [(run.ok, run.waves["time"], run.waves["v(qn)"]) for run in (kept, cold)]
    return found, runner.points


def test_a_run_reaches_the_same_state_with_and_without_the_kept_point():
    # libngspice allows one session per process
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        found, points = pool.submit(_with_and_without).result()
    # both runs of the table start from the stored state's point, solved once from the levels' cold point
    assert points == 2
    for (kept_ok, kept_time, kept_qn), (cold_ok, cold_time, cold_qn) in found.values():
        assert kept_ok and cold_ok
        assert abs(kept_qn[0] - cold_qn[0]) < 2e-7
        assert abs(kept_qn[-1] - cold_qn[-1]) < 1e-3
        assert np.max(np.abs(np.interp(cold_time, kept_time, kept_qn) - cold_qn)) < 0.01 * VDD
