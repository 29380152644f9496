from types import SimpleNamespace

import numpy as np
import pytest

from umpire_sheets.char import assemble, slowest, worst
from umpire_sheets.kit.description import Arc
from umpire_sheets.liberty.tables import PinCapacitance
from umpire_sheets.measure.runner import Outcome
from umpire_sheets.measure.plan import Job

FIRST = np.array([[1.0, 5.0], [3.0, 2.0]])
SECOND = np.array([[4.0, 2.0], [3.5, 6.0]])
LARGEST = np.array([[4.0, 5.0], [3.5, 6.0]])


def test_worst_either_order():
    assert np.array_equal(worst([FIRST, SECOND]), LARGEST)
    assert np.array_equal(worst([SECOND, FIRST]), LARGEST)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_keeps_slew_of_state(order):
    delays = [FIRST, SECOND]
    slews = [FIRST + 10.0, SECOND + 20.0]
    delay, slew, which = slowest([delays[at] for at in order], [slews[at] for at in order])
    assert np.array_equal(delay, LARGEST)
    assert np.array_equal(slew, [[24.0, 15.0], [23.5, 26.0]])
    assert np.array_equal(np.array(order)[which], [[1, 0], [1, 1]])


def test_unequal_shapes():
    with pytest.raises(ValueError):
        worst([FIRST, SECOND[:1]])
    with pytest.raises(ValueError):
        slowest([FIRST, SECOND[:1]], [FIRST, SECOND[:1]])
    with pytest.raises(ValueError):
        slowest([FIRST, SECOND], [FIRST, SECOND[:, :1]])


@pytest.mark.parametrize("slews", [[FIRST], [FIRST, SECOND, SECOND]], ids=["fewer", "more"])
def test_slews_count_must_match(slews):
    with pytest.raises(ValueError):
        slowest([FIRST, SECOND], slews)


def test_empty():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        slowest([], [])


# picks in assembly

def cell_of(arcs, inputs=()):
    return SimpleNamespace(arcs=list(arcs), pins={pin: SimpleNamespace(direction="input") for pin in inputs})


def built(cell, found):
    """assemble over (job, values) pairs in the order given."""
    outcomes = {job.ident: Outcome(job.ident, np.array(values, dtype=float), None, []) for job, values in found}
    return assemble(cell, [job for job, _ in found], outcomes, {}, {})


@pytest.mark.parametrize("reverse", [False, True])
def test_capacitance_least_and_largest_either_order(reverse):
    rise, fall = [0.52, 0.47, 0.55, 0.49], [0.44, 0.61, 0.5, 0.58]
    if reverse:
        rise, fall = rise[::-1], fall[::-1]
    job = Job("D/capacitance", "capacitance", "D", "", "", "capacitance", None, None, (), "", ())
    capacitance = built(cell_of([], ["D"]), [(job, [rise, fall])]).cell_tables.capacitance["D"]
    assert capacitance == PinCapacitance((0.47, 0.55), (0.44, 0.61))


RECOVERY_WHENS = ("(D * SETN)", "(!D * SETN)")


def recovery(when, values):
    job = Job(f"RESETN/recovery_rising/{when}", "recovery", "RESETN", "CLK", "recovery_rising", "rise_constraint",
              when, when, (), "constraint_template_2x2", ((5.0, 10.0), (5.0, 10.0)))
    return job, values


@pytest.mark.parametrize("reverse", [False, True])
def test_unconditional_recovery_is_the_worst_when_either_order(reverse):
    arcs = [Arc("RESETN", "CLK", "recovery_rising", None, when, when, {"rise_constraint": "constraint_template_2x2"})
            for when in RECOVERY_WHENS + (None,)]
    found = [recovery(RECOVERY_WHENS[0], [[-10.0, 4.0], [2.0, -3.0]]), recovery(RECOVERY_WHENS[1], [[-6.0, 1.0], [5.0, -8.0]])]
    if reverse:
        arcs, found = arcs[::-1], found[::-1]
    groups = {group.when: group for group in built(cell_of(arcs), found).cell_tables.timing["RESETN"]}
    assert np.array_equal(groups[None].tables["rise_constraint"].values, [[-6.0, 4.0], [5.0, -3.0]])
    assert np.array_equal(groups["(D * SETN)"].tables["rise_constraint"].values, [[-10.0, 4.0], [2.0, -3.0]])
    assert np.array_equal(groups["(!D * SETN)"].tables["rise_constraint"].values, [[-6.0, 1.0], [5.0, -8.0]])


PULSE_WHENS = ("(D * RESETN * SETN)", "(!D * RESETN * SETN)")


def pulse(when, group, values):
    job = Job(f"CLK/min_pulse_width/{group}/{when}", "pulse", "CLK", "CLK", "min_pulse_width", group, when, when, (),
              "mpw_constraint_template_3", ((5.0, 10.0, 20.0),))
    return job, values


@pytest.mark.parametrize("reverse", [False, True])
def test_unconditional_pulse_width_is_the_worst_when_either_order(reverse):
    tables = {"rise_constraint": "mpw_constraint_template_3", "fall_constraint": "mpw_constraint_template_3"}
    arcs = [Arc("CLK", "CLK", "min_pulse_width", None, when, when, tables) for when in PULSE_WHENS]
    found = [pulse(PULSE_WHENS[0], "rise_constraint", [30.0, 22.0, 41.0]),
             pulse(PULSE_WHENS[0], "fall_constraint", [18.0, 25.0, 40.0]),
             pulse(PULSE_WHENS[1], "rise_constraint", [28.0, 24.0, 40.5]),
             pulse(PULSE_WHENS[1], "fall_constraint", [19.0, 23.0, 42.0])]
    if reverse:
        arcs, found = arcs[::-1], found[::-1]
    groups = {group.when: group for group in built(cell_of(arcs), found).cell_tables.timing["CLK"]}
    assert np.array_equal(groups[None].tables["rise_constraint"].values, [30.0, 24.0, 41.0])
    assert np.array_equal(groups[None].tables["fall_constraint"].values, [19.0, 25.0, 42.0])


def flop_hold(variant, values):
    job = Job(f"D/hold_rising/rise_constraint/{variant}", "hold", "D", "CLK", "hold_rising", "rise_constraint", None,
              None, (), "constraint_template_2x2", ((5.0, 10.0), (5.0, 10.0)), stored=int(variant == "static"))
    return job, values


@pytest.mark.parametrize("reverse", [False, True])
def test_flop_hold_is_the_larger_of_its_static_and_toggling_states_either_order(reverse):
    # the static state on QN alone lies above the toggling capture at two entries and below it at the others
    arcs = [Arc("D", "CLK", "hold_rising", None, None, None, {"rise_constraint": "constraint_template_2x2"})]
    found = [flop_hold("static", [[-8.8, 12.2], [1.5, -9.0]]), flop_hold("toggle", [[-4.2, 9.5], [3.0, -9.5]])]
    if reverse:
        found = found[::-1]
    group = built(cell_of(arcs), found).cell_tables.timing["D"][0]
    assert np.array_equal(group.tables["rise_constraint"].values, [[-4.2, 12.2], [3.0, -9.0]])
