import numpy as np
import pytest

from umpire_sheets.measure.criteria import Reference, band_entry, captured, held, kept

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


# DFFASRHQNx1 RESETN removal_rising (D * SETN) at (40, 40) ps, released 37.9 ps after the clock, its written
# value: QN keeps within 8.1 % of its asserted rail while the slave node N_M9_d, in contention with the reset,
# rises to half the supply
REMOVAL = read("dffasrhqnx1_removal")
REMOVAL_FROM = 372.5 * PS


def test_recorded_removal_passes_on_qn_while_its_slave_node_leaves_its_rail():
    assert REMOVAL["N_M9_d"].max() >= 0.45 * VDD
    verdict = held(REMOVAL["time"] * PS, REMOVAL["output"], VDD, REMOVAL_FROM, 1)
    assert verdict.passed
    assert verdict.margin == pytest.approx((0.1 - 0.0806) * VDD, abs=1e-4)


@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
def test_recorded_removal_qn_scaled_to_each_side_of_the_band(share, passed):
    after = REMOVAL["time"] * PS >= REMOVAL_FROM
    moved = REMOVAL["output"] - VDD
    output = VDD + moved * share * VDD / np.max(np.abs(moved[after]))
    assert held(REMOVAL["time"] * PS, output, VDD, REMOVAL_FROM, 1).passed is passed


# DFFHQNx2 D hold_rising rise with QN static at (40, 40) ps, D rising 8.5 ps before the clock: the open master
# follows D, so the storage-node rule of version 0.6.0 failed it, while QN moves 1.1 % of the supply
STATIC = read("dffhqnx2_static_hold")
FLOP_NODES = ("N_M3_d", "N_M6_d", "N_M7_d", "N_M10_d")


def test_recorded_static_flop_hold_failed_by_the_node_rule_passes_on_qn():
    time = STATIC["time"] * PS
    old = kept(time, STATIC["output"], VDD, 10 * PS, 1, {name: STATIC[name] for name in FLOP_NODES},
               {name: STATIC[f"{name}_predicted"] for name in FLOP_NODES}, (10 * PS, 484 * PS))
    assert not old.passed
    assert old.reason == "N_M3_d moves 80.2 % of the supply"
    assert held(time, STATIC["output"], VDD, 10 * PS, 1).passed


def test_recorded_latch_hold_with_no_node_judged_fails():
    with pytest.raises(ValueError, match="none is judged"):
        kept(HOLD["time"] * PS, HOLD["output"], VDD, HOLD_FROM, 0, {name: HOLD[name] for name in NODES}, {}, WINDOW)
