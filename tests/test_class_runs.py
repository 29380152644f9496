import concurrent.futures
import dataclasses
import multiprocessing

import pytest

from umpire_sheets import char
from umpire_sheets.measure import jobs, plan
from umpire_sheets.spice.session import Session

FLAVOUR = "_ASAP7_75t_R"


def _runner(short):
    cell = short + FLAVOUR
    setting = char.Setting("TT", [cell], cache_path="build/no-cache.sqlite")
    context = setting.context(cell)
    session = Session(context.osdi, f"build/run/class-check-{short}")
    return setting, jobs.Runner(context, session, None)


def _job(setting, short, ident):
    return next(job for job in plan.cell_jobs(setting.library.cells[short + FLAVOUR], setting.grids) if job.ident == ident)


def _trials(short, ident, cases):
    setting, runner = _runner(short)
    test = jobs.TESTS[_job(setting, short, ident).kind](runner, _job(setting, short, ident))
    return [test.trial(*case)[0].passed for case in cases]


def _entry(short, ident, constrained, related):
    setting, runner = _runner(short)
    job = _job(setting, short, ident)
    job = dataclasses.replace(job, index=((constrained,), (related,)))
    values, _, trace = jobs.TESTS[job.kind](runner, job).table()
    return float(values[0, 0]), len(trace[0]["runs"])


def in_child(function, *arguments):
    # libngspice allows one session per process
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(function, *arguments).result()


# a passing and a failing offset per class, each far from the boundary that the tables put near zero
CASES = {
    "latch closing edge, setup": ("DHLx1", "D/setup_falling/rise_constraint", [(40.0, 10.0, 10.0), (-30.0, 10.0, 10.0)]),
    "latch closing edge, hold": ("DHLx1", "D/hold_falling/rise_constraint", [(40.0, 10.0, 10.0), (-40.0, 10.0, 10.0)]),
    "clock gate enabled": ("ICGx2", "ENA/setup_rising/!SE/rise_constraint", [(90.0, 10.0, 10.0), (-40.0, 10.0, 10.0)]),
    "clock gate disabled": ("ICGx2", "ENA/setup_rising/!SE/fall_constraint", [(90.0, 10.0, 10.0), (-40.0, 10.0, 10.0)]),
    "scan select": ("SDFHx1", "SE/setup_rising/(D * !SI)/rise_constraint", [(90.0, 10.0, 10.0), (-40.0, 10.0, 10.0)]),
    "clock gate high pulse": ("ICGx2", "CLK/min_pulse_width/rise_constraint/(ENA) + (!ENA * SE)/ENA1SE0",
                              [(60.0, 10.0), (8.0, 10.0)]),
    "clock gate low pulse": ("ICGx2", "CLK/min_pulse_width/fall_constraint/(ENA) + (!ENA * SE)/ENA1SE0",
                             [(60.0, 10.0), (15.0, 10.0)]),
    "clock gate low pulse, disabled": ("ICGx2", "CLK/min_pulse_width/fall_constraint/(!ENA * !SE)", [(60.0, 10.0), (12.0, 10.0)]),
}


@pytest.mark.parametrize("case", CASES)
def test_each_class_passes_and_fails(case):
    short, ident, cases = CASES[case]
    assert in_child(_trials, short, ident, cases) == [True, False]


@pytest.mark.parametrize("short, ident, kit_ps", [
    ("SDFHx1", "SE/hold_rising/(D * !SI)/fall_constraint/static", -24.956),
    ("ICGx2", "SE/hold_rising/!ENA/fall_constraint", -17.128),
])
def test_negative_holds_build(short, ident, kit_ps):
    value, _ = in_child(_entry, short, ident, 5.0, 5.0)
    # the kit's value at (5 ps, 5 ps) is the order of magnitude, not a bound
    assert value < -5.0
    assert abs(value - kit_ps) < 15.0


def _hold_margin(short, ident, constrained, related, earlier):
    value, _ = _entry(short, ident, constrained, related)
    return value, _trials(short, ident, [(value - earlier, constrained, related)])[0]


# listed misses: each fails today and is named in doc/design_review.rst


@pytest.mark.xfail(strict=True, reason="listed miss R9: the clock-gate disabled hold sits on the latch's cliff, so 1 ps "
                                       "short of the written value GCLK makes a full pulse")
def test_gate_disabled_hold_keeps_a_picosecond_of_margin():
    value, passed = in_child(_hold_margin, "ICGx2", "ENA/hold_rising/!SE/rise_constraint", 10.0, 10.0, 1.0)
    assert passed, f"written {value:.3f} ps, and GCLK pulses at {value - 1.0:.3f} ps"


@pytest.mark.xfail(strict=True, reason="listed miss R10: the clock-gate high pulse is judged up to the clock's falling "
                                       "edge, which fails a full-rail 18 ps GCLK pulse")
def test_gate_high_pulse_of_a_full_rail_gclk_passes():
    assert in_child(_trials, "ICGx2", "CLK/min_pulse_width/rise_constraint/(ENA) + (!ENA * SE)/ENA1SE0", [(18.0, 10.0)]) == [True]
