import re

import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.kit import paths
from umpire_sheets.kit.description import Arc
from umpire_sheets.kit.liberty import read_library
from umpire_sheets.liberty import grids as grid_file
from umpire_sheets.liberty.coverage import CoverageError
from umpire_sheets.liberty.tables import CellTables, TimingGroup
from umpire_sheets.measure.runner import Outcome
from umpire_sheets.measure import plan
from umpire_sheets.measure.plan import Job, sample_jobs

DFF = "DFFASRHQNx1_ASAP7_75t_R"
ICG = "ICGx2_ASAP7_75t_R"
INDEX = ((5.0, 10.0), (0.72, 1.44))
PRESET = Arc("QN", "RESETN", "preset", "negative_unate", "(CLK * SETN)", "(CLK & SETN)",
             {"cell_rise": "delay_template_7x7", "rise_transition": "delay_template_7x7"})


def delay_job(clock, data, delay, slew):
    state = (("CLK", clock), ("D", data), ("SETN", 1))
    job = Job(f"RESETN/QN/preset/cell_rise/CLK{clock}D{data}SETN1", "delay", "QN", "RESETN", "preset", "cell_rise",
              None, None, state, "delay_template_7x7", INDEX)
    return job, Outcome(job.ident, np.array(delay, dtype=float), np.array(slew, dtype=float), [])


@pytest.fixture(scope="module")
def kit_cell():
    return read_library(paths.liberty_path("TT"), cells=[DFF]).cells[DFF]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_when_takes_the_slowest_state_it_allows(order):
    states = [delay_job(1, 0, [[60, 61], [62, 63]], [[10, 11], [12, 13]]),
              delay_job(1, 1, [[64, 59], [62.5, 70]], [[20, 21], [22, 23]]),
              # CLK low is outside the when and slower still, so it must not be picked
              delay_job(0, 0, [[90, 90], [90, 90]], [[30, 31], [32, 33]])]
    chosen = [states[at][0] for at in order]
    outcomes = {job.ident: outcome for job, outcome in states}
    group, sources = char.delay_group(PRESET, PRESET.when, PRESET.sdf_cond, chosen, outcomes)
    assert np.array_equal(group.tables["cell_rise"].values, [[64, 61], [62.5, 70]])
    assert np.array_equal(group.tables["rise_transition"].values, [[20, 11], [22, 23]])
    assert (group.when, group.sdf_cond) == ("(CLK * SETN)", "(CLK & SETN)")
    assert sorted(sources["cell_rise"]) == [states[0][0].ident, states[1][0].ident]

    everything, _ = char.delay_group(PRESET, None, None, chosen, outcomes)
    assert np.array_equal(everything.tables["cell_rise"].values, np.full((2, 2), 90.0))


def test_a_when_that_allows_no_measured_state_writes_nothing():
    job, outcome = delay_job(0, 0, [[1, 1], [1, 1]], [[1, 1], [1, 1]])
    assert char.delay_group(PRESET, PRESET.when, PRESET.sdf_cond, [job], {job.ident: outcome}) is None


def test_own_minterm_conditions():
    assert char.minterm_conditions((("CLK", 0), ("D", 1), ("SETN", 1))) == ("(!CLK * D * SETN)", "(~CLK & D & SETN)")


def written_groups(kit_cell, leave_out=()):
    timing = {}
    for arc in kit_cell.arcs:
        if (arc.pin, arc.related_pin, arc.timing_type, arc.when) not in leave_out:
            timing.setdefault(arc.pin, []).append(TimingGroup(arc.related_pin, arc.timing_type, arc.timing_sense,
                                                              arc.when, arc.sdf_cond, {}))
    return CellTables(kit_cell, {}, timing)


def non_sequential(kit_cell):
    return [(arc.pin, arc.related_pin, arc.timing_type, arc.when) for arc in kit_cell.arcs if arc.timing_type.startswith("non_seq")]


def test_sample_names_what_it_leaves_out(kit_cell):
    grids = {name: template.index for name, template in read_library(paths.liberty_path("TT"), cells=[DFF]).templates.items()}
    planned = sample_jobs(kit_cell, grids)
    setup_hold = [(arc.pin, arc.related_pin, arc.timing_type, arc.when) for arc in kit_cell.arcs
                  if arc.timing_type in ("setup_rising", "hold_rising")]
    tables = written_groups(kit_cell, leave_out=setup_hold + non_sequential(kit_cell))
    pending = char.coverage.read_pending("signoff/pending")
    lines, complete = char.coverage_lines(kit_cell, tables, planned, True, None, pending)
    assert sum(line.startswith("  project:arc:") for line in lines) == len(setup_hold) + 12
    assert "Kit timing groups left out of the sample on purpose:" in lines
    assert not complete

    # a whole build plans setup and hold, so without --sample their absence must stand on signoff/pending
    with pytest.raises(CoverageError, match="setup_rising"):
        char.coverage_lines(kit_cell, tables, planned, False, None, pending)


def test_a_kit_group_without_a_pending_row_fails(kit_cell):
    tables = written_groups(kit_cell, leave_out=non_sequential(kit_cell))
    pending = char.coverage.read_pending("signoff/pending")
    dropped = "project:arc:DFFASRHQNx1_ASAP7_75t_R/SETN/non_seq_hold_rising/RESETN@!CLK"
    with pytest.raises(CoverageError, match=r"non_seq_hold_rising/RESETN@!CLK"):
        char.coverage_lines(kit_cell, tables, [], False, None, pending - {dropped})
    assert char.coverage_lines(kit_cell, tables, [], False, None, pending)[0][0].startswith("Kit timing groups not built")


def test_a_written_when_in_another_order_covers_the_kit_group(kit_cell):
    tables = written_groups(kit_cell, leave_out=non_sequential(kit_cell))
    preset = next(group for group in tables.timing["QN"] if group.when == "(!CLK * D * SETN)")
    preset.when = "SETN & D & !CLK"
    lines, _ = char.coverage_lines(kit_cell, tables, [], False, None, char.coverage.read_pending("signoff/pending"))
    assert not any("preset" in line for line in lines)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(CoverageError, match="pending"):
        char.characterise("TT", [DFF], tmp_path, 1, sample=True, pending_path=str(tmp_path / "pending"))


def test_own_minterms_where_the_kit_lists_no_when(kit_cell):
    import dataclasses

    # the kit cell with the conditional RESETN to QN arcs taken away
    arcs = [arc for arc in kit_cell.arcs if not (arc.related_pin == "RESETN" and arc.timing_type == "preset" and arc.when)]
    cell = dataclasses.replace(kit_cell, arcs=arcs)
    states = [delay_job(clock, data, [[50 + 10 * clock + data, 51], [52, 53]], [[15, 16], [17, 18]])
              for clock in (0, 1) for data in (0, 1)]
    capacitances = [Job(f"{pin}/capacitance", "capacitance", pin, "", "", "capacitance", None, None, (), "", ())
                    for pin in ("CLK", "D", "RESETN", "SETN")]
    outcomes = {job.ident: outcome for job, outcome in states}
    outcomes |= {job.ident: Outcome(job.ident, np.array([[0.4, 0.5], [0.4, 0.45]]), None, []) for job in capacitances}
    built = char.assemble(cell, [job for job, _ in states] + capacitances, outcomes, {}, {})
    groups = [group for group in built.cell_tables.timing["QN"] if group.related_pin == "RESETN"]
    assert sorted(group.when for group in groups if group.when) == [
        "(!CLK * !D * SETN)", "(!CLK * D * SETN)", "(CLK * !D * SETN)", "(CLK * D * SETN)"]
    slowest = next(group for group in groups if group.when is None)
    assert slowest.tables["cell_rise"].values[0, 0] == 61
    assert built.cell_tables.capacitance["D"].rise == (0.4, 0.5)


def test_a_narrowed_build_names_an_unselected_one_edge_combinational_group_as_unselected():
    # ICGx2's CLK to GCLK fall groups are combinational_fall in the kit and measured as the combinational arc
    gate = read_library(paths.liberty_path("TT"), cells=[ICG]).cells[ICG]
    planned = plan.cell_jobs(gate, grid_file.load(char.GRIDS, "TT", ICG), False)
    tables = CellTables(ICG, {}, {})
    lines, complete = char.coverage_lines(gate, tables, planned, False, ["ENA/capacitance"], set())
    unselected = lines[lines.index("Kit timing groups not selected by --arcs:") + 1:]
    assert any("/GCLK/combinational_fall/CLK" in line for line in unselected) and not complete


def test_a_library_with_every_kit_group_is_complete(kit_cell):
    lines, complete = char.coverage_lines(kit_cell, written_groups(kit_cell), [], False, None, set())
    assert complete and lines == []


@pytest.mark.parametrize("sample, arcs, complete, name", [
    (False, None, True, "CELL.lib"),
    (False, None, False, "CELL.partial.lib"),
    (True, None, False, "CELL.sample.lib"),
    (True, ["CLK/QN/*"], False, "CELL.sample.arcs.lib"),
    (False, ["CLK/QN/*"], False, "CELL.arcs.lib"),
    (False, ["*"], True, "CELL.arcs.lib"),
])
def test_only_a_complete_unnarrowed_build_carries_the_full_name(sample, arcs, complete, name):
    assert ".".join(["CELL", *char.liberty_parts(sample, arcs, complete), "lib"]) == name


def fake_execute(context, chosen, cache, workers):
    outcomes = {}
    for job in chosen:
        shape = tuple(len(axis) for axis in job.index)
        if job.kind == "capacitance":
            outcomes[job.ident] = Outcome(job.ident, np.ones((2, 20)), None, [])
        else:
            outcomes[job.ident] = Outcome(job.ident, np.full(shape, 30.0), np.full(shape, 20.0), [])
    return outcomes, 0.0


def test_a_build_without_sample_is_written_as_partial(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "execute", fake_execute)
    char.characterise("TT", [DFF], tmp_path, 1, cache_path=str(tmp_path / "cache.sqlite"))
    written = sorted(path.name for path in (tmp_path / "TT").glob("*.lib"))
    assert written == [f"{DFF}.partial.lib"]
    header = (tmp_path / "TT" / f"{DFF}.partial.lib").read_text().split("*/")[0]
    assert "Kit timing groups not built, each on signoff/pending:" in header and "non_seq_setup_rising" in header
    assert "setup_rising (" not in header.replace("non_seq_setup_rising", "")


def test_a_narrowed_build_leaves_the_sample_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "execute", fake_execute)
    sample = tmp_path / "TT" / f"{DFF}.sample.lib"
    sample.parent.mkdir()
    sample.write_text("the whole sample\n")
    char.characterise("TT", [DFF], tmp_path, 1, sample=True, arcs=["CLK/QN/*"], cache_path=str(tmp_path / "cache.sqlite"))
    assert sample.read_text() == "the whole sample\n"
    assert (tmp_path / "TT" / f"{DFF}.sample.arcs.lib").exists()
    assert (tmp_path / "TT" / f"{DFF}.sample.arcs.trace.json").exists()


def test_a_narrowed_build_simulates_and_writes_only_the_capacitance_it_selects(tmp_path, monkeypatch):
    simulated = []

    def execute(context, chosen, cache, workers):
        simulated.extend(job.ident for job in chosen)
        return fake_execute(context, chosen, cache, workers)

    monkeypatch.setattr(char, "execute", execute)
    char.characterise("TT", [DFF], tmp_path, 1, sample=True, arcs=["CLK/QN/*", "D/capacitance"],
                      cache_path=str(tmp_path / "cache.sqlite"))
    assert [ident for ident in simulated if ident.endswith("/capacitance")] == ["D/capacitance"]
    text = (tmp_path / "TT" / f"{DFF}.sample.arcs.lib").read_text()
    assert "Pin capacitance not selected by --arcs, so not written: CLK, RESETN, SETN" in text.split("*/")[0]
    pins = {name: block for name, block in re.findall(r"pin \((\w+)\) \{(.*?)\n    \}", text, re.S)}
    assert "rise_capacitance" in pins["D"]
    assert not [name for name in ("CLK", "RESETN", "SETN") if "capacitance :" in pins[name]]


@pytest.mark.parametrize("arcs, whole", [
    (["SETN/min_pulse_width/fall_constraint/(CLK [*] RESETN)"], False),
    (["SETN/min_pulse_width/*"], True),
    (["RESETN/QN/preset/cell_rise/CLK1D1SETN1"], False),
    (["RESETN/QN/*"], True),
])
def test_a_narrowed_build_writes_an_unconditional_group_only_with_all_its_states(tmp_path, monkeypatch, arcs, whole):
    monkeypatch.setattr(char, "execute", fake_execute)
    char.characterise("TT", [DFF], tmp_path, 1, sample=True, arcs=arcs, cache_path=str(tmp_path / "cache.sqlite"))
    text = (tmp_path / "TT" / f"{DFF}.sample.arcs.lib").read_text()
    header, body = text.split("*/", 1)
    pin, timing_type, related = ("SETN", "min_pulse_width", "SETN") if arcs[0].startswith("SETN") else ("QN", "preset", "RESETN")
    groups = re.findall(r'timing \(\) \{\n\s*related_pin : "(\w+)";\n(?:\s*timing_sense : \w+;\n)?\s*timing_type : (\w+);\n(\s*when : [^\n]*\n)?', body)
    unconditional = [group for group in groups if group[:2] == (related, timing_type) and not group[2]]
    conditional = [group for group in groups if group[:2] == (related, timing_type) and group[2]]
    assert conditional
    assert bool(unconditional) is whole
    assert ("Unconditional groups left out" in header) is not whole
    if not whole:
        assert f"  {pin} {timing_type} from {related}" in header
