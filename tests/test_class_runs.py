import concurrent.futures
import dataclasses
import multiprocessing
import os

import pytest

from umpire_sheets import char
from umpire_sheets.measure import checks
from umpire_sheets.measure.runner import Runner
from umpire_sheets.spice.session import Session

FLAVOUR = "_ASAP7_75t_R"


def _runner(short):
    cell = short + FLAVOUR
    setting = char.Setting("TT", [cell], cache_path="build/no-cache.sqlite")
    context = setting.context(cell)
    session = Session(context.osdi, f"build/run/class-check-{short}-{os.getpid()}")
    return setting, Runner(context, session, None)


def _job(setting, short, ident):
    return next(job for job in setting.jobs(short + FLAVOUR) if job.ident == ident)


def _trials(short, ident, cases):
    setting, runner = _runner(short)
    test = checks.TESTS[_job(setting, short, ident).kind](runner, _job(setting, short, ident))
    return [test.trial(*case)[0].passed for case in cases]


def _entry(short, ident, constrained, related):
    setting, runner = _runner(short)
    job = _job(setting, short, ident)
    job = dataclasses.replace(job, index=((constrained,), (related,)))
    values, _, trace = checks.TESTS[job.kind](runner, job).table()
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
    """The written hold, and the output's largest move from ground (a share of the supply) in a run that
    much earlier."""
    setting, runner = _runner(short)
    job = dataclasses.replace(_job(setting, short, ident), index=((constrained,), (related,)))
    test = checks.TESTS[job.kind](runner, job)
    value = float(test.table()[0][0, 0])
    _, drive, waves = test.trial(value - earlier, constrained, related)
    time, output = runner.output(waves)
    kept = test.window(drive, time)
    return value, float(output[kept].max()) / runner.context.vdd


def _kept_entry(short, ident, constrained, related):
    """The written value of one kept-value entry, and the largest departure of a storage node from the parked
    run's prediction there over the check's window, a share of the supply, taken from the waveforms."""
    setting, runner = _runner(short)
    job = dataclasses.replace(_job(setting, short, ident), index=((constrained,), (related,)))
    test = checks.TESTS[job.kind](runner, job)
    value = float(test.table()[0][0, 0])
    _, drive, waves = test.trial(value, constrained, related)
    time = waves["time"]
    change_s, clock_s = test.own_edge(drive).start * 1e-12, test.related_s(drive)
    start = change_s if job.kind == "hold" else clock_s + 1.1 * test.enabled(related) * 1e-12
    predicted, end = checks._predicted(test.kept_reference(constrained, related), time, clock_s, change_s, start)
    inside = (time >= start) & (time <= end) & test.window(drive, time)
    nodes = runner.nodes(test.setup, waves)
    return value, max(float(abs(nodes[name][inside] - predicted[name][inside]).max()) for name in nodes) / runner.context.vdd


# the kept values once written at a full upset, with the offset at which the cell was upset and the kit's value
@pytest.mark.parametrize("short, ident, slews, upset_ps, kit_ps", [
    ("ICGx2", "ENA/hold_rising/!SE/rise_constraint", (10.0, 10.0), -32.45, -16.53),
    ("ICGx2", "ENA/setup_rising/!SE/fall_constraint", (10.0, 10.0), 33.00, 33.11),
    ("DHLx1", "D/hold_falling/rise_constraint", (5.0, 5.0), 0.90, 6.08),
])
def test_kept_values_leave_the_storage_nodes_within_the_band(short, ident, slews, upset_ps, kit_ps):
    value, moved = in_child(_kept_entry, short, ident, *slews)
    assert moved <= 0.1
    assert value > upset_ps + 1.0
    # the kit's value is the order of magnitude, not a bound
    assert abs(value - kit_ps) < 10.0


def test_gate_disabled_hold_keeps_a_picosecond_of_margin():
    # row R9: judged on the latch's own nodes, the written hold keeps GCLK low 1 ps short of it
    value, peak = in_child(_hold_margin, "ICGx2", "ENA/hold_rising/!SE/rise_constraint", 10.0, 10.0, 1.0)
    assert peak < 0.1, f"written {value:.3f} ps, and GCLK reaches {100 * peak:.1f} % of the supply at {value - 1.0:.3f} ps"



def _gate_setup_long_before(short, ident, offset, constrained, related):
    """Whether a clock-gate trial passes, where the check's window ends against the clock's falling ramp, and
    the largest departure of a storage node from the parked run's prediction over the first half of that ramp,
    a share of the supply."""
    setting, runner = _runner(short)
    job = dataclasses.replace(_job(setting, short, ident), index=((constrained,), (related,)))
    test = checks.TESTS[job.kind](runner, job)
    probe, drive, waves = test.trial(offset, constrained, related)
    time = waves["time"]
    closing = next(edge for edge in drive.edges[-test.events:] if edge.pin == "CLK" and not edge.rising)
    clock_s = test.related_s(drive)
    start = clock_s + 1.1 * test.enabled(related) * 1e-12
    predicted, _ = checks._predicted(test.kept_reference(constrained, related), time, clock_s,
                                   test.own_edge(drive).start * 1e-12, start)
    ramp = (time > closing.start * 1e-12) & (time <= closing.at_ps * 1e-12)
    nodes = runner.nodes(test.setup, waves)
    kick = max(float(abs(nodes[name][ramp] - predicted[name][ramp]).max()) for name in nodes) / runner.context.vdd
    last = float(time[test.window(drive, time)][-1])
    return probe.passed, kick, last, closing.start * 1e-12


def test_gate_disabled_setup_is_judged_before_the_clock_falls():
    # row R61: with the window up to the falling clock's 50 % crossing, this setup failed at every offset up to
    # 99 ns on n_m3_d's 10.5 % kick from that ramp, and the refinement search stepped outward to offsets of 100 ns
    passed, kick, last, closing = in_child(_gate_setup_long_before, "ICGx2", "SE/setup_rising/!ENA/fall_constraint",
                                           200.0, 120.0, 7.5)
    assert last <= closing
    assert kick > 0.1, f"the falling clock moves a latch node {100 * kick:.1f} % of the supply before its 50 % crossing"
    assert passed


# listed misses: each fails today and is named in doc/design_review.rst


@pytest.mark.xfail(strict=True, reason="listed miss R10: the clock-gate high pulse is judged up to the clock's falling "
                                       "edge, which fails a full-rail 18 ps GCLK pulse")
def test_gate_high_pulse_of_a_full_rail_gclk_passes():
    assert in_child(_trials, "ICGx2", "CLK/min_pulse_width/rise_constraint/(ENA) + (!ENA * SE)/ENA1SE0", [(18.0, 10.0)]) == [True]


def _written_setup(short, ident, constrained, related):
    """The committed setup at one grid point, and whether the search's own trial passes there and 0.5 ps short."""
    from umpire_sheets.liberty.reader import read_tables

    setting, runner = _runner(short)
    job = _job(setting, short, ident)
    tables = read_tables(f"lib/TT/{short}{FLAVOUR}.lib", short + FLAVOUR)
    table = tables[(job.pin, job.related_pin, job.timing_type, job.when, job.group)]
    value = float(table.values[table.index[0].index(constrained), table.index[1].index(related)])
    test = checks.TESTS[job.kind](runner, job)
    return value, [test.trial(offset, constrained, related)[0].passed for offset in (value, value - 0.5)]


def test_scan_flop_setup_with_a_slow_d_is_the_ten_percent_pushout():
    # the entry that signoff failed by its own 1 % push-out until version 0.6.0 built it from the operating point;
    # the written value is the passing end of the specification's 10 % and half a picosecond less fails it
    value, passed = in_child(_written_setup, "SDFHx1", "D/setup_rising/(!SE * !SI)/fall_constraint", 160.0, 5.0)
    assert passed == [True, False], f"written {value:.3f} ps"
