import dataclasses

import pytest

from umpire_sheets.kit import paths
from umpire_sheets.kit.description import KitError
from umpire_sheets.kit.liberty import read_library
from umpire_sheets.liberty import grids as grid_file
from umpire_sheets.measure import plan
from umpire_sheets.measure.stimulus import LEAD_PS, PRELUDE_SLEW_PS, SETTLE_PS, Edge, Prelude, place, ramp

NAMES = {short: short + "_ASAP7_75t_R" for short in ("DFFASRHQNx1", "DFFHQNx2", "SDFHx1", "DHLx1", "DLLx1", "ICGx2")}


@pytest.fixture(scope="module")
def cells():
    return read_library(paths.liberty_path("TT"), cells=list(NAMES.values())).cells


@pytest.fixture(scope="module")
def grids():
    return grid_file.load("lib/grids.toml", "TT")


def jobs_of(cells, grids, short, kind=None):
    found = plan.cell_jobs(cells[NAMES[short]], grids)
    return [job for job in found if kind is None or job.kind == kind]


# statetable

TABLE = 'L L L : - : L , \\\n   L L H : - : H ,\\\n   L H L : - : H ,\\\n   L H H : - : H ,\\\n   H - - : - : N '


def test_statetable_rows():
    rows = plan.statetable_rows(TABLE)
    assert rows[0] == (("L", "L", "L"), "L")
    assert rows[-1] == (("H", "-", "-"), "N")
    assert len(rows) == 5


@pytest.mark.parametrize("garbled", ["L L L : L , H - - : - : N", "L L L : - : , H - - : - : N", ""])
def test_garbled_statetable_fails(garbled):
    with pytest.raises(ValueError, match="statetable row"):
        plan.statetable_rows(garbled)


def test_gate_enable_is_ena_or_se(cells):
    gate = plan.gate_of(cells[NAMES["ICGx2"]])
    assert (gate.clock, gate.output, gate.enables) == ("CLK", "GCLK", ("ENA", "SE"))
    for ena in (0, 1):
        for se in (0, 1):
            assert gate.enable({"CLK": 0, "ENA": ena, "SE": se}) == int(ena or se)


def test_gate_that_does_not_hold_while_high_is_refused(cells):
    cell = cells[NAMES["ICGx2"]]
    sequential = dict(cell.sequential, table=TABLE.replace("H - - : - : N", "H - - : - : L"))
    with pytest.raises(ValueError, match="does not hold its state"):
        plan.gate_of(dataclasses.replace(cell, sequential=sequential))


def test_latches(cells):
    high, low = plan.latch_of(cells[NAMES["DHLx1"]]), plan.latch_of(cells[NAMES["DLLx1"]])
    assert (high.clock, high.data, high.output, high.open_level) == ("CLK", "D", "Q", 1)
    assert low.open_level == 0
    assert [high.shown(stored) for stored in (0, 1)] == [0, 1]


def test_latch_enable_that_is_no_pin_is_refused(cells):
    cell = cells[NAMES["DHLx1"]]
    with pytest.raises(ValueError, match="not a clock pin"):
        plan.latch_of(dataclasses.replace(cell, sequential=dict(cell.sequential, enable='"CLK * D"')))


# preludes

def test_clocked_prelude_captures_then_returns():
    events = [Edge("CLK", 0.0, True, 20.0)]
    drive, _ = place(events, {"CLK": 0, "D": 1}, Prelude((("D", 0),), ("CLK", "CLK")))
    assert drive.initial == {"CLK": 0, "D": 0}
    found = [(edge.pin, edge.rising) for edge in drive.edges]
    assert found == [("CLK", True), ("CLK", False), ("D", True), ("CLK", True)]
    first = drive.edges[0]
    assert first.start == pytest.approx(LEAD_PS)
    assert drive.edges[1].start == pytest.approx(first.end + SETTLE_PS)
    assert drive.edges[3].start == pytest.approx(drive.edges[2].end + SETTLE_PS)
    for pin in ("CLK", "D"):
        drive.pwl(pin, 0.7)


def test_latch_prelude_closes_before_data_returns():
    drive, _ = place([Edge("CLK", 0.0, True, 10.0)], {"CLK": 0, "D": 1}, Prelude((("CLK", 1), ("D", 0))))
    assert [(edge.pin, edge.rising) for edge in drive.edges] == [("CLK", False), ("D", True), ("CLK", True)]
    assert drive.edges[0].slew_ps == PRELUDE_SLEW_PS


def test_asynchronous_prelude_is_unchanged():
    drive, shift = place([Edge("CLK", 0.0, True, 10.0)], {"CLK": 0, "RESETN": 1}, ("RESETN", 0))
    release = drive.edges[0]
    assert (release.pin, release.rising, release.start) == ("RESETN", True, LEAD_PS)
    assert drive.edges[1].start == pytest.approx(release.end + SETTLE_PS)
    assert shift == pytest.approx(release.end + SETTLE_PS + ramp(10.0) / 2)


# jobs per class

def test_every_class_is_planned(cells):
    for name in NAMES.values():
        assert plan.check_class(cells[name]) == plan.cell_class(cells[name])


def test_flop_hold_is_searched_in_both_stored_states(cells, grids):
    holds = jobs_of(cells, grids, "DFFHQNx2", "hold")
    for group in ("rise_constraint", "fall_constraint"):
        found = {job.ident.rsplit("/", 1)[1]: job for job in holds if job.group == group}
        assert set(found) == {"static", "toggle"}
        assert found["static"].stored + found["toggle"].stored == 1
    flop = plan.flop_of(cells[NAMES["DFFHQNx2"]])
    # holding D low after the clock keeps QN high (next_state !D)
    static = next(job for job in holds if job.group == "rise_constraint" and job.ident.endswith("static"))
    assert static.stored == flop.captured({"D": 0}) == 1


def test_flop_setup_starts_from_the_other_state(cells, grids):
    flop = plan.flop_of(cells[NAMES["DFFHQNx2"]])
    setups = jobs_of(cells, grids, "DFFHQNx2", "setup")
    assert sorted(job.group for job in setups) == ["fall_constraint", "rise_constraint"]
    for job in setups:
        new = int(job.group == "rise_constraint")
        assert job.stored == 1 - flop.captured({"D": new})
        assert isinstance(job.prelude, Prelude) and job.prelude.toggles == ("CLK", "CLK")


def test_scan_flop_follows_the_kit_when_list(cells, grids):
    setups = jobs_of(cells, grids, "SDFHx1", "setup")
    found = sorted({(job.pin, job.when, job.state) for job in setups})
    assert found == [
        ("D", "(!SE * !SI)", (("SE", 0), ("SI", 0))), ("D", "(!SE * SI)", (("SE", 0), ("SI", 1))),
        ("SE", "(!D * SI)", (("D", 0), ("SI", 1))), ("SE", "(D * !SI)", (("D", 1), ("SI", 0))),
        ("SI", "(!D * SE)", (("D", 0), ("SE", 1))), ("SI", "(D * SE)", (("D", 1), ("SE", 1))),
    ]
    assert len(jobs_of(cells, grids, "SDFHx1", "hold")) == 2 * len(setups)


def test_latch_and_gate_checks_start_open_and_a_transient_history_moves_their_pin_last(cells, grids):
    for short, edge in (("DHLx1", "falling"), ("DLLx1", "rising"), ("ICGx2", "rising")):
        found = [job for job in jobs_of(cells, grids, short) if job.kind in ("setup", "hold")]
        assert len(found) == (4 if short != "ICGx2" else 8)
        assert all(job.timing_type.endswith(edge) and job.stored is None for job in found)
        # the pin starts at its new level and returns to the old one
        assert all(job.prelude == Prelude(((job.pin, int(job.group == "rise_constraint")),)) for job in found)


def test_gate_delays(cells, grids):
    delays = jobs_of(cells, grids, "ICGx2", "delay")
    assert {job.timing_type for job in delays} == {"combinational"}
    rises = sorted(job.state for job in delays if job.group == "cell_rise")
    assert rises == [(("ENA", 0), ("SE", 1)), (("ENA", 1), ("SE", 0)), (("ENA", 1), ("SE", 1))]
    falls = [job for job in delays if job.group == "cell_fall"]
    assert len(falls) == 4 and all(job.prelude.start[0] == ("CLK", 0) for job in falls)


def test_latch_delays(cells, grids):
    found = {(job.related_pin, job.timing_type, job.group): job for job in jobs_of(cells, grids, "DLLx1", "delay")}
    assert set(found) == {("CLK", "falling_edge", "cell_rise"), ("CLK", "falling_edge", "cell_fall"),
                          ("D", "combinational", "cell_rise"), ("D", "combinational", "cell_fall")}
    opening = found[("CLK", "falling_edge", "cell_rise")]
    assert opening.related_rising is False and opening.levels == {"D": 1}
    assert opening.prelude == Prelude((("CLK", 0), ("D", 0)))
    assert found[("D", "combinational", "cell_fall")].levels == {"CLK": 0}


def test_capacitance_states_per_class(cells):
    gate = plan.gate_of(cells[NAMES["ICGx2"]])
    states = plan.capacitance_states(gate, "ENA")
    # with CLK high the latch holds either value; with CLK low it is open
    assert len(states) == 4 * 2 + 4
    latch = plan.latch_of(cells[NAMES["DHLx1"]])
    assert len(plan.capacitance_states(latch, "D")) == 2 + 2 * 2
    flop = plan.flop_of(cells[NAMES["SDFHx1"]])
    assert len(plan.capacitance_states(flop, "SE")) == 8 * 2 * 2


def test_sample_is_unchanged_by_the_whole_library(cells, grids):
    sample = plan.cell_jobs(cells[NAMES["DFFASRHQNx1"]], grids, sample=True)
    whole = plan.cell_jobs(cells[NAMES["DFFASRHQNx1"]], grids)
    assert {job.ident for job in sample} < {job.ident for job in whole}
    assert {job.kind for job in whole} - {job.kind for job in sample} == {"setup", "hold"}


def test_a_loaded_prelude_waits_longer():
    events = [Edge("CLK", 0.0, True, 20.0)]
    short, _ = place(events, {"CLK": 0, "D": 1}, Prelude((("D", 0),), ("CLK", "CLK")))
    long, _ = place(events, {"CLK": 0, "D": 1}, Prelude((("D", 0),), ("CLK", "CLK")), settle_ps=200.0)
    assert long.edges[-1].start - long.edges[-2].end == pytest.approx(200.0)
    assert short.edges[-1].start - short.edges[-2].end == pytest.approx(SETTLE_PS)
    assert [edge.at_ps for edge in long.edges[:-1]] == [edge.at_ps for edge in short.edges[:-1]]


# index values of a cell's own

def test_x2_cells_take_the_kit_load_index(cells):
    assert grid_file.cell_indexes(cells[NAMES["DFFHQNx2"]])["delay_template_7x7"][1][-1] == 92.16
    assert grid_file.cell_indexes(cells[NAMES["DHLx1"]]) == {}
    found = grid_file.load("lib/grids.toml", "TT", NAMES["ICGx2"])
    assert found["delay_template_7x7"][1] == (1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16)
    assert grid_file.load("lib/grids.toml", "TT", NAMES["DHLx1"]) == grid_file.load("lib/grids.toml", "TT")


def test_delay_jobs_of_an_x2_cell_reach_its_max_capacitance(cells):
    grids = grid_file.load("lib/grids.toml", "TT", NAMES["DFFHQNx2"])
    delays = jobs_of(cells, grids, "DFFHQNx2", "delay")
    assert len(delays) == 2
    assert all(job.index[1][-1] == cells[NAMES["DFFHQNx2"]].pins["QN"].max_capacitance for job in delays)


@pytest.mark.parametrize("section, message", [
    ("[TT.cells.X.delay_template_7x7]\nindex_1 = [5, 10]\n", "has 1 axes"),
    ("[TT.cells.X.nokit_template]\nindex_1 = [5, 10]\nindex_2 = [1, 2]\n", "names template nokit_template"),
    ("[TT.cells.X.delay_template_7x7]\nindex_1 = [5, 10]\nindex_2 = [1, 2]\nrefined = [0, 0]\n", "refined with its template"),
    ("[TT.cells.X.delay_template_7x7]\nindex_1 = [10, 5]\nindex_2 = [1, 2]\n", "does not increase"),
])
def test_garbled_cell_section_fails(tmp_path, section, message):
    path = tmp_path / "grids.toml"
    path.write_text(open("lib/grids.toml").read() + "\n" + section)
    with pytest.raises(KitError, match=message):
        grid_file.load(path, "TT", "X")


def test_a_cell_with_two_load_indexes_for_one_template_fails(cells):
    cell = cells[NAMES["DFFHQNx2"]]
    arcs = list(cell.arcs)
    first = next(at for at, arc in enumerate(arcs) if arc.indexes)
    index = arcs[first].indexes["cell_rise"]
    arcs[first] = dataclasses.replace(arcs[first], indexes=arcs[first].indexes | {"cell_rise": (index[0], index[1][:-1] + (100.0,))})
    with pytest.raises(KitError, match="two sets of index values"):
        grid_file.cell_indexes(dataclasses.replace(cell, arcs=arcs))


def test_every_minterm_of_a_pulse_when_gets_a_job(cells, grids):
    pulses = jobs_of(cells, grids, "SDFHx1", "pulse")
    for group in ("rise_constraint", "fall_constraint"):
        found = sorted(job.when for job in pulses if job.group == group)
        assert found.count("(D * SE * SI) + (D * !SE) + (!D * SE * SI)") == 4
        assert found.count("(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)") == 4
    gate = jobs_of(cells, grids, "ICGx2", "pulse")
    assert len(gate) == 3 + 3 + 1
    # a when of one minterm keeps its plain name
    names = {job.ident for job in jobs_of(cells, grids, "DFFASRHQNx1", "pulse")}
    assert "CLK/min_pulse_width/rise_constraint/(D * RESETN * SETN)" in names


def test_gate_low_pulse_starts_from_the_other_enable(cells, grids):
    gate = plan.gate_of(cells[NAMES["ICGx2"]])
    pulses = jobs_of(cells, grids, "ICGx2", "pulse")
    assert (len(pulses), sum(job.group == "rise_constraint" for job in pulses)) == (7, 3)
    for job in pulses:
        start = dict(job.prelude.start)
        assert gate.enable(start) == 1 - gate.enable(job.levels | {"CLK": 0})
        if job.group == "rise_constraint":
            # before a high pulse the latch is open, so only a transient history moves the enable pins
            assert job.stored is None
            continue
        assert job.stored == 1 - gate.enable(job.levels | {"CLK": 0})
        assert start["CLK"] == 0 and job.prelude.start[0] == ("CLK", 0)
        assert gate.enable(start) == 1 - gate.enable(job.levels | {"CLK": 0})


# a check class split by its states

def _state_job(ident, state, check="setup_SE_fall"):
    return plan.Job(ident, "setup", "SE", "CLK", "setup_rising", "fall_constraint", None, None, state, "t", (),
                    check=check)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_class_of_two_states_is_named_by_the_levels_in_which_they_differ_in_either_order(order):
    states = [(("D", 1), ("SI", 0), ("X", 1)), (("D", 0), ("SI", 1), ("X", 1))]
    jobs = [_state_job(f"j{index}", states[index]) for index in order]
    found = {job.ident: job.check for job in plan.by_state(jobs)}
    assert found == {"j0": "setup_SE_fall_D1SI0", "j1": "setup_SE_fall_D0SI1"}


def test_a_class_of_one_state_keeps_its_name_and_a_job_without_a_class_is_left_alone():
    one = _state_job("a", (("D", 1),), check="setup_D_fall")
    bare = plan.Job("b", "delay", "QN", "CLK", "rising_edge", "cell_rise", None, None, (("D", 0),), "t", ())
    assert plan.by_state([one, bare]) == [one, bare]


def test_the_scan_flops_se_fall_setup_states_are_classes_of_their_own(cells, grids):
    found = {job.ident: job.check for job in jobs_of(cells, grids, "SDFHx1", "setup") if job.pin == "SE"}
    assert found["SE/setup_rising/(D * !SI)/fall_constraint"] == "setup_SE_fall_D1SI0"
    assert found["SE/setup_rising/(!D * SI)/fall_constraint"] == "setup_SE_fall_D0SI1"
    # every job of the scan flop's pulses is a class of its own, named by its D, SE and SI levels
    pulses = [job for job in jobs_of(cells, grids, "SDFHx1", "pulse")]
    assert len({job.check for job in pulses}) == len(pulses) == 16
    assert {job.check for job in jobs_of(cells, grids, "DLLx1", "pulse")} == {"CLK_pulse_low_D0", "CLK_pulse_low_D1"}


def test_the_samples_classes_are_named_as_in_the_whole_library(cells, grids):
    cell = cells[NAMES["DFFASRHQNx1"]]
    whole = {job.ident: job.check for job in plan.cell_jobs(cell, grids) if job.check}
    sample = {job.ident: job.check for job in plan.cell_jobs(cell, grids, sample=True) if job.check}
    assert sample and all(whole[ident] == check for ident, check in sample.items())
    assert sample["RESETN/min_pulse_width/fall_constraint/(CLK * SETN)"] == "RESETN_pulse_low_CLK1"
