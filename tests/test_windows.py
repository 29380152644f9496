import concurrent.futures
import dataclasses
import multiprocessing
import os

import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.measure import checks, measured, plan
from umpire_sheets.measure.runner import RunFailed, Runner
from umpire_sheets.measure.measured import delay_window, settled, windowed
from umpire_sheets.spice.session import Session

VDD = 0.7
CELL = "DFFASRHQNx1_ASAP7_75t_R"


def stub(settles_ps):
    """A run whose output is in its band from settles_ps on, and the stops it was given."""
    stops = []

    def run(stop):
        stops.append(stop)
        return f"key{len(stops)}", {"stop": stop}
    return run, stops, lambda waves: waves["stop"] >= settles_ps


@pytest.mark.parametrize("settles_ps, stops", [
    (300.0, [300.0]),                  # in the band exactly at the end of the window
    (301.0, [300.0, 500.0]),           # a step past it: the window doubles
    (900.0, [300.0, 500.0, 900.0]),    # and doubles again
])
def test_the_window_doubles_while_the_output_has_not_settled(settles_ps, stops):
    run, found, done = stub(settles_ps)
    keys, waves = windowed(run, 100.0, 200.0, done)
    assert found == stops and keys == [f"key{at + 1}" for at in range(len(stops))]


def test_a_third_miss_fails_the_run():
    run, found, done = stub(901.0)
    with pytest.raises(RunFailed, match="not in its final band 800 ps after the input edge"):
        windowed(run, 100.0, 200.0, done)
    assert found == [300.0, 500.0, 900.0]


@pytest.mark.parametrize("rising, last, done", [
    (True, 0.631, True), (True, 0.629, False), (False, 0.069, True), (False, 0.071, False)])
def test_the_final_band_on_both_edges(rising, last, done):
    assert settled(np.array([0.0, 1.0]), np.array([0.35, last]), VDD, rising) is done


def test_no_waveform_has_not_settled():
    assert settled(np.array([]), np.array([]), VDD, True) is False


def test_the_window_of_an_entry_comes_from_the_finished_ones():
    index = ((5.0, 10.0, 20.0), (1.0, 2.0))
    delays, slews = np.full((3, 2), np.nan), np.full((3, 2), np.nan)
    # the first entry has nothing before it: the long window of two watch times and the tail
    assert delay_window(delays, slews, index, (0, 0), 1.0, 5.0) == 2 * (100.0 + 15.0 + 5.0) + 100.0
    delays[:, 0], slews[:, 0] = (20.0, 23.0, 29.0), (10.0, 11.0, 14.0)
    delays[0, 1], slews[0, 1] = 30.0, 16.0
    # (1, 1): 23 + 30 - 20 = 33 ps and 11 + 16 - 10 = 17 ps, so 1.5 times 50 ps and 50 ps
    assert delay_window(delays, slews, index, (1, 1), 2.0, 10.0) == pytest.approx(125.0)


def _slowest(window):
    setting = char.Setting("TT", [CELL], cache_path="build/no-cache.sqlite")
    context = setting.context(CELL)
    runner = Runner(context, Session(context.osdi, f"build/run/window-check-{os.getpid()}"), None)
    job = next(job for job in plan.sample_jobs(setting.library.cells[CELL], setting.grids)
               if job.ident == "CLK/QN/rising_edge/cell_rise/D0RESETN1SETN1")
    slews, loads = job.index
    job = dataclasses.replace(job, index=((slews[-1],), (loads[-1],)))
    long = 2 * checks._watch_ps(loads[-1], slews[-1]) + checks.TAIL_PS
    delays, transitions, trace = measured.delay(runner, job, windows=np.array([[long]]))
    short = measured.WINDOW_SHARE * (delays[0, 0] + transitions[0, 0]) + measured.WINDOW_MARGIN_PS
    again, again_transitions, again_trace = measured.delay(runner, job, windows=np.array([[short]]))
    return long, short, (delays[0, 0], transitions[0, 0]), (again[0, 0], again_transitions[0, 0]), again_trace


def test_a_short_window_gives_the_long_window_values_on_the_slowest_entry():
    # libngspice allows one session per process
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        long, short, found, again, trace = pool.submit(_slowest, None).result()
    assert short < 0.6 * long
    assert len(trace[0]["runs"]) == 1
    assert again == pytest.approx(found, abs=0.001)
