import pytest

from umpire_sheets.kit import paths
from umpire_sheets.kit.description import KitError
from umpire_sheets.kit.liberty import read_library
from umpire_sheets.measure.plan import flop_of, sample_jobs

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

    for pin, timing_type, group, other in (("RESETN", "preset", "cell_rise", "SETN"),
                                           ("SETN", "clear", "cell_fall", "RESETN")):
        arcs = [job for job in delays if job.related_pin == pin]
        assert {(job.pin, job.timing_type, job.group) for job in arcs} == {("QN", timing_type, group)}
        assert sorted(job.state for job in arcs) == [
            (("CLK", clock), ("D", data), (other, 1)) for clock in (0, 1) for data in (0, 1)]


def test_capacitance(jobs):
    assert sorted(job.pin for job in picked(jobs, "capacitance")) == ["CLK", "D", "RESETN", "SETN"]


def test_grids_follow_templates(library, jobs):
    for job in jobs:
        if job.template:
            assert job.index == library.templates[job.template].index


def test_wrong_kit_cell():
    with pytest.raises(KitError, match="NOKIT_ASAP7_75t_R"):
        read_library(paths.liberty_path("TT"), cells=["NOKIT_ASAP7_75t_R"])
