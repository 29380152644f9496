from pathlib import Path

import numpy as np
import pytest
from kinds import KINDS, library_name
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from umpire_sheets.kit.description import Pin
from umpire_sheets.liberty.tables import PinCapacitance
from umpire_sheets.liberty.writer import render_library

ICG = "ICGx2_ASAP7_75t_R"
TABLE = "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"


def render(kinds_kit, kinds_templates, entry):
    return render_library(kinds_kit, library_name(entry.cell.name), [entry], [], kinds_templates)


def parsed(path, cell):
    return select_cell(parse_liberty(Path(path).read_text()), cell)


# groups read back

@pytest.mark.parametrize("cell", KINDS)
def test_every_timing_group_written(kinds_libraries, kinds_kit, cell):
    written = parsed(kinds_libraries[cell], cell)
    found = [(pin_name, group["related_pin"].value, group["timing_type"], getattr(group["when"], "value", None))
             for pin in written.get_groups("pin") for pin_name in map(str, pin.args)
             for group in pin.get_groups("timing")]
    assert found == [(arc.pin, arc.related_pin, arc.timing_type, arc.when) for arc in kinds_kit.cells[cell].arcs]


def test_made_up_values_read_back(kinds_libraries, made_up):
    entry = made_up(ICG)
    [falling, *_] = entry.timing["GCLK"]
    [group, *_] = [group for group in select_pin(parsed(kinds_libraries[ICG], ICG), "GCLK").get_groups("timing")
                   if group["timing_type"] == "combinational_fall"]
    expected = falling.tables["cell_fall"].values
    assert len(np.unique(expected)) == expected.size
    assert np.array_equal(group.get_group("cell_fall").get_array("values"), expected)


def test_clock_gate_kept(kinds_libraries):
    text = kinds_libraries[ICG].read_text()
    for line in ("clock_gating_integrated_cell : latch_posedge_precontrol;",
                 'statetable ("CLK ENA SE", "IQ") {', f'table : "{TABLE}";',
                 'state_function : "CLK & IQ";', 'internal_node : "IQ";',
                 "clock_gate_out_pin : true;", "clock_gate_clock_pin : true;",
                 "clock_gate_enable_pin : true;", "clock_gate_test_pin : true;"):
        assert text.count(line) == 1, line

    cell = parsed(kinds_libraries[ICG], ICG)
    internal = select_pin(cell, "IQ")
    assert internal["direction"] == "internal"
    assert internal["capacitance"] is None
    assert select_pin(cell, "SE")["clock_gate_test_pin"] == "true"
    assert cell.get_group("statetable")["table"].value == TABLE


@pytest.mark.parametrize("cell, enable", [("DHLx1_ASAP7_75t_R", "CLK"), ("DLLx1_ASAP7_75t_R", "!CLK")])
def test_latch_group(kinds_libraries, cell, enable):
    latch = parsed(kinds_libraries[cell], cell).get_group("latch")
    assert [str(name) for name in latch.args] == ["IQ", "IQN"]
    assert latch["data_in"].value == "D"
    assert latch["enable"].value == enable


# refused input

@pytest.mark.parametrize("table, pattern", [
    ("L L L : - : L , \\\n    H - - : - : N", "row 2 has 4 input values for CLK ENA SE"),
    ("L L L : - : L, H - \\ : - : N", r"row 2 has input value '\\\\'"),
    ('L L L : - : L, H - - : - : "N"', "next state value '\"N\"'"),
    ("L L : - : L, H - - : - : N", "row 1 has 2 input values for CLK ENA SE"),
    ("L L L L : - : L, H - - : - : N", "row 1 has 4 input values"),
    ("L L L : - - : L", "row 1 has 2 state values for IQ"),
    ("L L L : - : Q", "next state value 'Q'"),
    ("L L L : L", "not inputs : state : next state"),
    ("", "row 1"),
])
def test_garbled_statetable(kinds_kit, kinds_templates, made_up, table, pattern):
    entry = made_up(ICG)
    entry.cell.sequential["table"] = table
    with pytest.raises(ValueError, match=pattern):
        render(kinds_kit, kinds_templates, entry)


def test_statetable_without_table(kinds_kit, kinds_templates, made_up):
    entry = made_up(ICG)
    del entry.cell.sequential["table"]
    with pytest.raises(ValueError, match="table"):
        render(kinds_kit, kinds_templates, entry)


def test_latch_without_enable(kinds_kit, kinds_templates, made_up):
    entry = made_up("DHLx1_ASAP7_75t_R")
    del entry.cell.sequential["enable"]
    with pytest.raises(ValueError, match="latch group has no enable"):
        render(kinds_kit, kinds_templates, entry)


def test_capacitance_on_internal_pin(kinds_kit, kinds_templates, made_up):
    entry = made_up(ICG)
    entry.capacitance["IQ"] = PinCapacitance((0.1, 0.2), (0.1, 0.2))
    with pytest.raises(ValueError, match="IQ"):
        render(kinds_kit, kinds_templates, entry)


def test_unknown_direction(kinds_kit, kinds_templates, made_up):
    entry = made_up(ICG)
    entry.cell.pins["IQ"].direction = "hidden"
    with pytest.raises(ValueError, match="direction hidden"):
        render(kinds_kit, kinds_templates, entry)


@pytest.mark.parametrize("change, pattern", [
    (lambda cell: cell.pins["ENA"].attributes.pop("clock_gate_enable_pin"), "one clock_gate_enable_pin, has 0"),
    (lambda cell: cell.pins["SE"].attributes.update(clock_gate_enable_pin="true"),
     "one clock_gate_enable_pin, has 2"),
    (lambda cell: cell.pins["GCLK"].attributes.update(clock_gate_out_pin="yes"), "clock_gate_out_pin yes"),
    (lambda cell: setattr(cell, "clock_gating", "latch_sideways"), "latch_sideways"),
])
def test_garbled_clock_gate(kinds_kit, kinds_templates, made_up, change, pattern):
    entry = made_up(ICG)
    change(entry.cell)
    with pytest.raises(ValueError, match=pattern):
        render(kinds_kit, kinds_templates, entry)


def test_clock_gate_flags_on_a_flop_are_checked(kinds_kit, kinds_templates, made_up):
    entry = made_up("DFFHQNx2_ASAP7_75t_R")
    entry.cell.pins["CLK"].attributes["clock_gate_clock_pin"] = "maybe"
    with pytest.raises(ValueError, match="clock_gate_clock_pin maybe"):
        render(kinds_kit, kinds_templates, entry)


@pytest.mark.parametrize("cell, pin, timing_type, kind, pattern", [
    (ICG, "GCLK", "combinational_fall", "cell_rise", "cell_rise does not belong to a combinational_fall"),
    ("DLLx1_ASAP7_75t_R", "Q", "falling_edge", "rise_constraint", "rise_constraint does not belong"),
    ("DHLx1_ASAP7_75t_R", "D", "setup_falling", "cell_fall", "cell_fall does not belong to a setup_falling"),
])
def test_table_of_another_timing_type(kinds_kit, kinds_templates, made_up, cell, pin, timing_type, kind, pattern):
    entry = made_up(cell)
    group = next(group for group in entry.timing[pin] if group.timing_type == timing_type)
    group.tables[kind] = next(iter(group.tables.values()))
    with pytest.raises(ValueError, match=pattern):
        render(kinds_kit, kinds_templates, entry)


@pytest.mark.parametrize("timing_type", ["setup_sideways", "combinational_both", "min_pulse"])
def test_unknown_timing_type(kinds_kit, kinds_templates, made_up, timing_type):
    entry = made_up("DHLx1_ASAP7_75t_R")
    entry.timing["Q"][1].timing_type = timing_type
    with pytest.raises(ValueError, match="unknown timing type"):
        render(kinds_kit, kinds_templates, entry)


def test_internal_pin_needs_no_capacitance(kinds_kit, kinds_templates, made_up):
    entry = made_up(ICG)
    entry.cell.pins["IQ2"] = Pin("IQ2", "internal", attributes={"internal_node": "IQ2"})
    assert 'pin (IQ2) {\n      direction : internal;\n      internal_node : "IQ2";\n    }' in render(
        kinds_kit, kinds_templates, entry)


@pytest.mark.parametrize("names", [("CLK ENA SE",), ("CLK ENA SE", "IQ", "IQN")])
def test_statetable_name_lists(kinds_kit, kinds_templates, made_up, names):
    entry = made_up(ICG)
    entry.cell.sequential_names = names
    with pytest.raises(ValueError, match="input and node names"):
        render(kinds_kit, kinds_templates, entry)
