from types import SimpleNamespace

import numpy as np
import pytest

from umpire_sheets.kept_study import Search, fixed_levels, rows, short_of_flip, sides_of
from umpire_sheets.measure.checks import Parked

VDD = 0.7
TIME = np.linspace(0.0, 100e-12, 101)


def flat(level):
    return np.full(len(TIME), level * VDD)


def bump(base, peak):
    """A node at base that passes through peak (both in parts of the supply) at 50 ps."""
    values = flat(base)
    values[50] = peak * VDD
    return values


def judged(node, side):
    return fixed_levels(TIME, flat(0.0), VDD, 0.0, 0, {"n": node}, {"n": side}, (0.0, 100e-12))


@pytest.mark.parametrize("side, base, outside, inside", [(0, 0.0, 0.41, 0.39), (1, 1.0, 0.59, 0.61)])
def test_fixed_levels_hold_a_node_on_its_side_of_40_or_60_percent(side, base, outside, inside):
    assert not judged(bump(base, outside), side).passed
    assert judged(bump(base, inside), side).passed


def test_fixed_levels_still_judge_the_output():
    verdict = fixed_levels(TIME, bump(0.0, 0.11), VDD, 0.0, 0, {"n": flat(0.0)}, {"n": 0}, (0.0, 100e-12))
    assert not verdict.passed and "the output" in verdict.reason


def test_fixed_levels_without_a_judged_or_saved_node_fail():
    with pytest.raises(ValueError, match="none is judged"):
        fixed_levels(TIME, flat(0.0), VDD, 0.0, 0, {"n": flat(0.0)}, {}, (0.0, 100e-12))
    with pytest.raises(ValueError, match="no waveform of m"):
        fixed_levels(TIME, flat(0.0), VDD, 0.0, 0, {"n": flat(0.0)}, {"n": 0, "m": 1}, (0.0, 100e-12))


@pytest.mark.parametrize("old", [0, 1])
def test_the_flip_is_the_far_band(old):
    far = (lambda part: 1 - part) if old else (lambda part: part)
    assert not short_of_flip(TIME, bump(old, far(0.91)), VDD, 0.0, old).passed
    assert short_of_flip(TIME, bump(old, far(0.89)), VDD, 0.0, old).passed


def parked(nodes):
    return Parked(TIME, nodes, 0.0, 0.0, 0.0, 100e-12, "k")


def test_sides_come_from_the_parked_run_and_a_crossing_node_is_left_out():
    assert sides_of(parked({"low": flat(0.1), "high": flat(0.9), "moves": bump(0.0, 0.8)}), 0.0, VDD) == \
        {"low": 0, "high": 1}


def test_a_parked_run_with_no_steady_node_fails_the_rule():
    sides = sides_of(parked({"moves": bump(0.0, 0.8)}), 0.0, VDD)
    with pytest.raises(ValueError, match="none is judged"):
        fixed_levels(TIME, flat(0.0), VDD, 0.0, 0, {"moves": bump(0.0, 0.8)}, sides, (0.0, 100e-12))


def outcome(value, key, error=None):
    runs = [[value - 0.05, False, -0.1, "f" * 64], [value, True, 0.1, key]]
    return SimpleNamespace(ident="x", error=error, trace=[{"bracket": [value - 0.05, value], "runs": runs}])


def test_rows_name_each_search_and_trace_its_passing_run():
    table = "D/hold_rising/rise_constraint"
    static = Search("DFFHQNx2", table, "written", (5.0, 5.0), job=f"{table}/static")
    toggle = Search("DFFHQNx2", table, "written", (5.0, 5.0), job=f"{table}/toggle")
    flip = Search("DFFHQNx2", table, "flip", (5.0, 5.0), job=f"{table}/static")
    failed = Search("DFFHQNx2", table, "old", (5.0, 5.0), job=f"{table}/static")
    outcomes = {static: outcome(3.0, "a" * 64), toggle: outcome(4.0, "b" * 64), flip: outcome(1.0, "c" * 64),
                failed: outcome(0.0, "", "SearchError: not monotonic")}
    found = rows(outcomes, dict.fromkeys(outcomes, 2.5))
    by_rule = {(row["rule"], row["job"]): row for row in found}
    assert by_rule["written", "static"]["cell"] == "DFFHQNx2_ASAP7_75t_R"
    assert (by_rule["written", "static"]["value_ps"], by_rule["written", "static"]["run"]) == ("3.000", "a" * 12)
    assert by_rule["written", "toggle"]["run"] == "b" * 12
    assert (by_rule["written - flip", "static"]["value_ps"], by_rule["written - flip", "static"]["run"]) == \
        ("2.000", f"{'a' * 12} {'c' * 12}")
    assert (by_rule["written hold", ""]["value_ps"], by_rule["written hold", ""]["run"]) == ("4.000", "b" * 12)
    assert by_rule["old", "static"]["value_ps"] == "undecided"
    assert by_rule["old", "static"]["error"] == "SearchError: not monotonic"
    assert all(row["kit_ps"] == "2.500" and row["table"] == table for row in found)

