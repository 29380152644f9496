import dataclasses

import pytest

from umpire_sheets.kit import paths
from umpire_sheets.kit.description import KitError
from umpire_sheets.kit.liberty import read_library
from umpire_sheets.measure.plan import (PLANNED, PlanError, capacitance_states, cell_class, check_class, flop_of, sample_jobs,
                                       side_states)

DFF = "DFFASRHQNx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def library():
    return read_library(paths.liberty_path("TT"), cells=[DFF])


@pytest.fixture(scope="module")
def jobs(library):
    grids = {name: template.index for name, template in library.templates.items()}
    return sample_jobs(library.cells[DFF], grids)


def picked(jobs, kind):
    return [job for job in jobs if job.kind == kind]


def test_flop(library):
    flop = flop_of(library.cells[DFF])
    assert (flop.clock, flop.data, flop.output) == ("CLK", "D", "QN")
    assert flop.asserted == {"RESETN": 1, "SETN": 0}


def test_recovery_and_removal(jobs):
    found = {(job.kind, job.pin, job.related_pin, job.state) for job in jobs if job.kind in ("recovery", "removal")}
    assert found == {
        (kind, "RESETN", "CLK", (("D", 1), ("SETN", 1))) for kind in ("recovery", "removal")
    } | {
        (kind, "SETN", "CLK", (("D", 0), ("RESETN", 1))) for kind in ("recovery", "removal")
    }


def test_pulses(jobs):
    found = sorted((job.pin, job.group, job.when) for job in picked(jobs, "pulse"))
    assert found == sorted(
        [("CLK", group, when) for group in ("rise_constraint", "fall_constraint")
         for when in ("(D * RESETN * SETN)", "(!D * RESETN * SETN)")]
        + [("RESETN", "fall_constraint", when) for when in ("(CLK * SETN)", "(!CLK * SETN)")]
        + [("SETN", "fall_constraint", when) for when in ("(CLK * RESETN)", "(!CLK * RESETN)")])


def test_delays(jobs):
    delays = picked(jobs, "delay")
    clocked = {(job.group, job.levels["D"]) for job in delays if job.related_pin == "CLK"}
    assert clocked == {("cell_rise", 0), ("cell_fall", 1)}

    found = {}
    for job in delays:
        if job.related_pin != "CLK":
            found.setdefault((job.related_pin, job.timing_type, job.group, job.related_rising), []).append(
                (job.state, job.prelude))
    both = [(clock, data) for clock in (0, 1) for data in (0, 1)]
    assert found == {
        ("RESETN", "preset", "cell_rise", False): [((("CLK", clock), ("D", data), ("SETN", 1)), ("SETN", 0)) for clock, data in both],
        ("SETN", "clear", "cell_fall", False): [((("CLK", clock), ("D", data), ("RESETN", reset)), ("RESETN", 0) if reset else None)
                                                for clock, data in both for reset in (0, 1)],
        ("SETN", "preset", "cell_rise", True): [((("CLK", clock), ("D", data), ("RESETN", 0)), None) for clock, data in both],
    }


def test_own_side_states_without_kit_whens(library):
    flop = flop_of(library.cells[DFF])
    arcs = [arc for arc in library.cells[DFF].arcs if arc.related_pin == "RESETN" and arc.timing_type == "preset"]
    unconditional = [arc for arc in arcs if not arc.when]
    # the kit's when list and the own minterms with SETN released give the same four states here
    assert side_states(flop, unconditional, "RESETN") == side_states(flop, arcs, "RESETN")
    assert len(side_states(flop, arcs, "RESETN")) == 4


def test_capacitance_states(library):
    flop = flop_of(library.cells[DFF])
    states = capacitance_states(flop, "RESETN")
    # start low holds RESETN asserted; start high with SETN released needs both stored states
    assert sum(1 for levels, start, prelude in states if prelude) == 8
    assert all(prelude is None for levels, start, prelude in states if start == 0 or levels["SETN"] == 0)
    assert len(states) == 20
    assert {prelude for _, _, prelude in states if prelude} == {("SETN", 0), ("RESETN", 0)}


def test_capacitance(jobs):
    assert sorted(job.pin for job in picked(jobs, "capacitance")) == ["CLK", "D", "RESETN", "SETN"]


def test_grids_follow_templates(library, jobs):
    for job in jobs:
        if job.template:
            assert job.index == library.templates[job.template].index


def test_wrong_kit_cell():
    with pytest.raises(KitError, match="NOKIT_ASAP7_75t_R"):
        read_library(paths.liberty_path("TT"), cells=["NOKIT_ASAP7_75t_R"])


# cell classes

KIT_CLASSES = {
    "DFFASRHQNx1": "asynchronous flip-flop",
    "DFFHQNx2": "flip-flop",
    "SDFHx1": "flip-flop",
    "DHLx1": "latch",
    "DLLx1": "latch",
    "ICGx2": "clock gate",
    "DFFLQNx1": "falling-edge flip-flop",
}


@pytest.fixture(scope="module")
def kit_cells():
    names = [name + "_ASAP7_75t_R" for name in KIT_CLASSES]
    return read_library(paths.liberty_path("TT"), cells=names).cells


@pytest.mark.parametrize("short, expected", KIT_CLASSES.items())
def test_kit_cell_classes(kit_cells, short, expected):
    cell = kit_cells[short + "_ASAP7_75t_R"]
    assert cell_class(cell) == expected
    if expected in PLANNED:
        assert check_class(cell) == expected
    else:
        with pytest.raises(PlanError) as raised:
            check_class(cell)
        assert str(raised.value) == f"{cell.name}: a {expected}; the {expected} class is not built yet"


@pytest.mark.parametrize("kept", ["clear", "preset"])
def test_one_asynchronous_pin_is_enough(kit_cells, kept):
    cell = kit_cells[DFF]
    sequential = {key: value for key, value in cell.sequential.items() if key not in ("clear", "preset") or key == kept}
    assert cell_class(dataclasses.replace(cell, sequential=sequential)) == "asynchronous flip-flop"


@pytest.mark.parametrize("short", ["DHLx1", "DFFHQNx2"])
def test_clock_gating_attribute_wins_over_the_storage_group(kit_cells, short):
    cell = dataclasses.replace(kit_cells[short + "_ASAP7_75t_R"], clock_gating="latch_posedge_precontrol")
    assert cell_class(cell) == "clock gate"


def test_kit_clock_gate_carries_its_attribute(kit_cells):
    assert kit_cells["ICGx2_ASAP7_75t_R"].clock_gating == "latch_posedge_precontrol"
    assert kit_cells["DHLx1_ASAP7_75t_R"].clock_gating is None
