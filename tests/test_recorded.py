import numpy as np
import pytest

from umpire_sheets.measure.criteria import Reference, band_entry, captured, kept

CASES = "tests/cases/measure"
VDD = 0.7
PS = 1e-12
NODES = ("N_M3_d", "N_M6_d")


def read(name):
    return np.genfromtxt(f"{CASES}/{name}.csv", delimiter=",", names=True, skip_header=3)


# DHLx1 D hold_falling rise at (5, 5) ps, D rising 2.5 ps after the clock falls: Q stays still, N_M3_d dips;
# each node is recorded beside the parked run's prediction for it
HOLD = read("dhlx1_hold")
HOLD_FROM, WINDOW = 10 * PS, (12.5 * PS, 372.5 * PS)
PREDICTED = {name: HOLD[f"{name}_predicted"] for name in NODES}


def judge_hold(nodes, predicted=None):
    return kept(HOLD["time"] * PS, HOLD["output"], VDD, HOLD_FROM, 0, nodes, predicted or PREDICTED, WINDOW)


def departures():
    return {name: HOLD[name] - PREDICTED[name] for name in NODES}


def test_recorded_hold_fails_on_its_storage_node():
    verdict = judge_hold({name: HOLD[name] for name in NODES})
    assert not verdict.passed
    assert verdict.reason == "N_M3_d moves 60.9 % of the supply"


@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
def test_recorded_departure_scaled_to_each_side_of_the_band(share, passed):
    moved = departures()
    window = HOLD["time"] * PS >= WINDOW[0]
    scale = share * VDD / max(np.max(np.abs(moved[name][window])) for name in NODES)
    verdict = judge_hold({name: PREDICTED[name] + scale * moved[name] for name in NODES})
    assert verdict.passed is passed
    assert verdict.margin == pytest.approx((0.1 - share) * VDD, abs=1e-6)


def test_recorded_hold_judged_on_the_other_node_alone():
    verdict = judge_hold({name: HOLD[name] for name in NODES}, {"N_M6_d": PREDICTED["N_M6_d"]})
    assert verdict.reason == "N_M6_d moves 10.8 % of the supply"


@pytest.mark.parametrize("order", [NODES, NODES[::-1]])
def test_recorded_larger_departure_is_named_in_either_order(order):
    # the two recorded departures swapped between the nodes: the larger is named wherever it stands
    moved = departures()
    nodes = {order[0]: PREDICTED[order[0]] + moved["N_M3_d"], order[1]: PREDICTED[order[1]] + moved["N_M6_d"]}
    assert judge_hold(nodes).reason == f"{order[0]} moves 60.9 % of the supply"


# DFFHQNx2 CLK high pulse of 50.24 ps at 10 ps slew with D high: QN crosses 50 % in time and then hangs
PULSE = read("dffhqnx2_high_pulse")
EDGE, DELAY, BAND = 185 * PS, 62.1267 * PS, 73.7171 * PS


def test_recorded_hanging_output_crosses_in_time_and_enters_its_band_late():
    verdict = captured(PULSE["time"] * PS, PULSE["output"], VDD, EDGE, False, Reference(DELAY, BAND))
    assert verdict.delay < 1.1 * DELAY
    assert not verdict.passed
    assert verdict.reason == "enters its band 73.3 % late"


@pytest.mark.parametrize("late, passed", [(1.099, True), (1.101, False)])
def test_recorded_band_entry_on_each_side_of_the_limit(late, passed):
    entered = band_entry(PULSE["time"] * PS, PULSE["output"], VDD, EDGE, False) - EDGE
    verdict = captured(PULSE["time"] * PS, PULSE["output"], VDD, EDGE, False, Reference(DELAY, entered / late))
    assert verdict.passed is passed
