from types import SimpleNamespace

import numpy as np
import pytest

from umpire_sheets.measure.checks import BeforeRest, ClockedTest, Parked, _in_prelude, _predicted, _steady
from umpire_sheets.measure.stimulus import Edge, Stimulus
from umpire_sheets.measure.search import Probe

PS = 1e-12
TIME = np.arange(0.0, 1000.5) * PS


def kick(at_ps, height):
    return np.interp(TIME, np.array([at_ps, at_ps + 5, at_ps + 30]) * PS, [0.0, height, 0.0])


# parked run: clock at 300 ps with a 50 mV kick, its own edge starting at 600 ps with a 60 mV kick, at rest from 100 ps
PARKED = Parked(TIME, {"n_a": 0.7 - kick(300, 0.05) - kick(600, 0.06)}, 300 * PS, 600 * PS, 100 * PS, 1000 * PS, "parked",
                100 * PS)


def test_a_hold_is_predicted_from_both_of_its_edges():
    # the run's clock at 400 ps and its own edge 10 ps later: the two kicks overlap
    predicted, end = _predicted(PARKED, TIME, 400 * PS, 410 * PS, 410 * PS)
    expected = 0.7 - kick(400, 0.05) - kick(410, 0.06)
    assert np.max(np.abs(predicted["n_a"] - expected)) < 1e-9
    # the parked run ends 400 ps after its own edge, sooner than 600 ps after its clock
    assert end == pytest.approx(810 * PS)


def test_a_setup_is_predicted_from_the_clock_alone():
    parked = Parked(TIME, {"n_a": 0.7 - kick(300, 0.05) - kick(200, 0.06)}, 300 * PS, 200 * PS, 100 * PS, 1000 * PS, "parked")
    predicted, end = _predicted(parked, TIME, 400 * PS, 380 * PS, 430 * PS)
    assert np.max(np.abs(predicted["n_a"] - (0.7 - kick(400, 0.05) - kick(300, 0.06)))) < 1e-9
    assert end == pytest.approx(1100 * PS)


@pytest.mark.parametrize("start_ps, fails", [(199.0, True), (201.0, False)])
def test_the_window_must_start_where_the_parked_run_rests(start_ps, fails):
    # the parked run's prelude ends 200 ps before its clock edge
    if fails:
        with pytest.raises(ValueError, match="rests only from -200 ps"):
            _predicted(PARKED, TIME, 400 * PS, start_ps * PS, start_ps * PS)
    else:
        _predicted(PARKED, TIME, 400 * PS, start_ps * PS, start_ps * PS)


def test_the_prediction_ends_at_the_parked_runs_next_event():
    # a clock gate's parked run has its falling clock edge at 800 ps, 200 ps after its own edge
    parked = Parked(PARKED.time, PARKED.nodes, 300 * PS, 600 * PS, 100 * PS, 800 * PS, "parked")
    _, end = _predicted(parked, TIME, 400 * PS, 410 * PS, 410 * PS)
    assert end == pytest.approx(610 * PS)


def test_a_node_that_changes_level_in_the_parked_run_is_not_judged():
    # n_b falls through half the supply at 350 ps, after the clock and before the run's own edge
    flips = np.interp(TIME, np.array([340, 360]) * PS, [0.7, 0.0])
    parked = Parked(TIME, PARKED.nodes | {"n_b": flips, "n_c": 0.34 + 0 * TIME}, 300 * PS, 600 * PS, 100 * PS,
                    1000 * PS, "parked")
    assert _steady(parked, 100 * PS, 0.7) == ["n_a", "n_c"]
    # from 400 ps on, n_b rests too
    assert _steady(parked, 400 * PS, 0.7) == ["n_a", "n_b", "n_c"]


@pytest.mark.parametrize("level, steady", [(0.349, True), (0.351, False)])
def test_half_the_supply_on_both_sides(level, steady):
    # a bump from 0.33 V up to level: it crosses 0.35 V only past it
    bumped = 0.33 + kick(500, level - 0.33)
    parked = Parked(TIME, {"n_a": bumped}, 300 * PS, 600 * PS, 100 * PS, 1000 * PS, "parked")
    assert (_steady(parked, 100 * PS, 0.7) == ["n_a"]) is steady


def test_a_parked_run_from_the_operating_point_predicts_any_time_before_its_first_event():
    parked = Parked(PARKED.time, PARKED.nodes, 300 * PS, 600 * PS, 100 * PS, 1000 * PS, "parked")
    predicted, _ = _predicted(parked, TIME, 400 * PS, 150 * PS, 150 * PS)
    assert predicted["n_a"][0] == pytest.approx(0.7)


class _Kept(ClockedTest):
    """A kept value whose runs before a boundary fail, and before a prelude's end fail unjudged."""

    def __init__(self, boundary, rest):
        self.job = SimpleNamespace(index=((40.0,), (40.0,)), hint=0.0, width=0.5, history=50.0)
        self.runner = SimpleNamespace(entries=None)
        self.before_rest, self.boundary, self.rest = set(), boundary, rest

    def trial(self, offset, constrained, related, setup=None):
        if offset < self.rest:
            self.before_rest.add(offset)
            return Probe(offset, False, None, "k" * 64), None, None
        return Probe(offset, offset >= self.boundary, None, "k" * 64), None, None

    def reference_run(self, constrained, related):
        return "r" * 64


def test_a_kept_search_that_passes_before_rest_on_its_way_keeps_its_boundary():
    values, _, trace = _Kept(boundary=11.0, rest=-45.0).table()
    assert 11.0 <= values[0, 0] < 11.5


def test_a_kept_search_whose_boundary_lies_before_the_prelude_ends_cannot_be_decided():
    with pytest.raises(BeforeRest, match="before the prelude of the 50 ps history ends"):
        _Kept(boundary=-67.0, rest=-45.0).table()


def drive_with_prelude(prelude_end_ps):
    """Two check events after a prelude whose last edge ends at prelude_end_ps (a 5 ps ramp is 6.25 ps long)."""
    prelude = [Edge("SETN", prelude_end_ps - 3.125, True, 5.0)] if prelude_end_ps is not None else []
    return Stimulus({"CLK": 0, "SETN": 0}, prelude + [Edge("CLK", 400.0, True, 5.0), Edge("SETN", 420.0, True, 5.0)])


@pytest.mark.parametrize("prelude_end_ps, inside", [(300.01, True), (299.99, False), (None, False)])
def test_a_change_judged_on_the_output_alone_must_start_after_the_prelude(prelude_end_ps, inside):
    # the change starts at 300 ps
    drive = drive_with_prelude(prelude_end_ps)
    assert _in_prelude(drive, 2, 300.0) is inside
