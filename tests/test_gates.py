import numpy as np
import pytest

from umpire_sheets.gates import sweep, unseen
from umpire_sheets.liberty.grids import load
from umpire_sheets.liberty.reader import LibertyError, read_tables
from umpire_sheets.liberty.tables import Table
from umpire_sheets.measure.search import Probe, search

SAMPLE = "lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib"
CELL = "DFFASRHQNx1_ASAP7_75t_R"


@pytest.mark.parametrize("error, ok", [(1.99, True), (-1.99, True), (2.01, False), (-2.01, False)])
def test_unseen_limit_in_both_directions(error, ok):
    assert unseen.compare(10.0, 10.0 + error)[0] is ok


def test_sweep_boundary_is_the_first_pass_after_the_last_fail():
    points = [(1.0, False), (1.25, False), (1.5, True), (1.75, True)]
    assert sweep.boundary(points) == 1.5
    assert sweep.boundary(list(reversed(points))) == 1.5
    assert sweep.boundary([(1.0, False), (1.25, True), (1.5, False), (1.75, True)]) == 1.75


@pytest.mark.parametrize("points", [[], [(1.0, True), (2.0, True)], [(1.0, False), (2.0, False)], [(1.0, True), (2.0, False)]])
def test_an_undecided_sweep_is_an_error(points):
    with pytest.raises(sweep.SweepError):
        sweep.boundary(points)


def test_sweep_tolerance_covers_a_search_and_a_sweep_of_the_same_root():
    # the characteriser's search and the sweep's grid of probes, on one made-up cell that passes from its root
    worst = 0.0
    steps = int(sweep.SPAN_PS / sweep.STEP_PS)
    for root in np.arange(10.0, 12.0, 0.0173):
        for predicted in (root - 3.1, root - 0.2, root, root + 0.37, root + 2.9):
            written = search(lambda offset: Probe(offset, offset >= root, None, ""), predicted).value
            first = round(written / sweep.STEP_PS) - steps
            probes = [(index * sweep.STEP_PS, index * sweep.STEP_PS >= root) for index in range(first, first + 2 * steps + 1)]
            found = sweep.boundary(probes)
            assert sweep.agrees(written, found)
            assert not sweep.agrees(found + sweep.TOLERANCE_PS + 0.01, found)
            worst = max(worst, abs(written - found))
    assert 0.2 < worst < sweep.TOLERANCE_PS


def test_committed_sample_reads_back_with_rows_on_index_1():
    tables = read_tables(SAMPLE, CELL)
    recovery = tables[("RESETN", "CLK", "recovery_rising", "(D * SETN)", "rise_constraint")]
    assert recovery.values.shape == (7, 7)
    removal = tables[("RESETN", "CLK", "removal_rising", "(D * SETN)", "rise_constraint")]
    assert recovery.index[0] == (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
    # release may follow the clock at recovery, and must follow it by a margin at removal
    assert recovery.values[0, 0] < 0 < removal.values[0, 0]
    # a slower clock edge moves recovery further negative along index 2
    assert recovery.values[0, 6] < recovery.values[0, 0]


def test_unseen_points_lie_off_the_grid_and_one_in_the_last_interval():
    grids = load("lib/grids.toml", "TT")
    constraint, pulse = grids["constraint_template_7x7"], grids["mpw_constraint_template_7x7"][0]
    for point in unseen.POINTS_2D:
        assert all(value not in axis for value, axis in zip(point, constraint))
    assert all(axis[-2] < value < axis[-1] for value, axis in zip(unseen.POINTS_2D[-1], constraint))
    assert not [point for point in unseen.POINTS_1D if point[0] in pulse]
    assert pulse[-2] < unseen.POINTS_1D[-1][0] < pulse[-1]


def test_unseen_pulse_points_below_and_at_the_floor_interval():
    pulse = load("lib/grids.toml", "TT")["mpw_constraint_template_7x7"][0]
    slews = [point[0] for point in unseen.POINTS_1D]
    # the lowest floored entry of the sample is at 40 ps, so 15 ps is measured, never floored
    assert slews[0] < 40.0
    # 45, 52.5, 56.25 and 58.75 ps are the centres of the grid's intervals from 40 to 60 ps
    centres = {(low + high) / 2 for low, high in zip(pulse, pulse[1:]) if 40.0 <= low < 60.0}
    assert centres == {45.0, 52.5, 56.25, 58.75} <= set(slews)


@pytest.mark.parametrize("path, cell", [("tests/cases/reader/missing.lib", CELL), ("tests/cases/reader/truncated.lib", CELL),
                                        (SAMPLE, "NOKIT_ASAP7_75t_R")])
def test_missing_garbled_or_wrong_cell_fails(path, cell):
    with pytest.raises(LibertyError):
        read_tables(path, cell)


@pytest.mark.parametrize("values, centres", [
    # measured below 40 ps, floored from 40 ps on
    ([11.0, 16.0, 27.0, 40.0, 50.0, 55.0, 60.0, 80.0, 160.0, 320.0], [(30.0,), (240.0,)]),
    # measured up to 55 ps, floored at 60 ps and above
    ([11.0, 16.0, 27.0, 46.0, 51.0, 55.7, 60.0, 80.0, 160.0, 320.0], [(57.5,), (240.0,)]),
    # never floored: only the last interval
    ([11.0, 16.0, 27.0, 46.0, 51.0, 55.7, 60.5, 80.5, 160.5, 320.5], [(240.0,)]),
])
def test_unseen_gains_the_floor_interval_and_the_last_one(values, centres):
    slews = (5.0, 10.0, 20.0, 40.0, 50.0, 55.0, 60.0, 80.0, 160.0, 320.0)
    assert unseen.floor_points(Table("mpw_constraint_template_7x7", (slews,), values)) == centres
