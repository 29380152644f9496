import os
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from umpire_sheets.kit.description import Template
from umpire_sheets.kit.liberty import read_library
from umpire_sheets.liberty.tables import CellTables, PinCapacitance, Table, TimingGroup
from umpire_sheets.liberty.writer import measured, render_library

KIT = "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
CELL = "DFFASRHQNx1_ASAP7_75t_R"
NAME = "umpire_test_lib"
DELAY_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@pytest.fixture(scope="module")
def kit():
    return read_library(Path(os.environ["FLOW_HOME"]) / KIT, cells=[CELL])


def made_up(template, offset, scale):
    # unequal in every entry and not symmetric, so a transposed table shows
    rows, columns = (len(axis) for axis in template.index)
    row, column = np.meshgrid(np.arange(rows), np.arange(columns), indexing="ij")
    return offset + scale * (1.37 * row + 0.113 * column**2 + row * column / 7.0)


def table(kit, name, offset, scale=1.0):
    template = kit.templates[name]
    if len(template.index) == 1:
        values = offset + scale * np.sqrt(np.array(template.index[0])) / 3.0
    else:
        values = made_up(template, offset, scale)
    return Table(name, template.index, values)


def cell_tables(kit, templates=None):
    templates = templates or kit.templates
    delay = "delay_template_7x7"
    constraint = "constraint_template_7x7"
    pulse = "mpw_constraint_template_7x7"
    clock_to_output = TimingGroup("CLK", "rising_edge", "non_unate", None, None, {
        group: table(kit, delay, 11.0 + 2 * number) for number, group in enumerate(DELAY_GROUPS)})
    preset = TimingGroup("RESETN", "preset", "negative_unate", "(CLK * SETN)", "(CLK & SETN)", {
        "cell_rise": table(kit, delay, 9.5), "rise_transition": table(kit, delay, 6.25)})
    clear = TimingGroup("SETN", "clear", "positive_unate", None, None, {
        "cell_fall": table(kit, delay, 8.75), "fall_transition": table(kit, delay, 5.5)})
    recovery = TimingGroup("CLK", "recovery_rising", None, "(D * SETN)", "adacond1", {
        "rise_constraint": table(kit, constraint, -7.0, 0.9)})
    removal = TimingGroup("CLK", "removal_rising", None, None, None, {
        "rise_constraint": table(kit, constraint, 3.0, -1.3)})
    width = TimingGroup("CLK", "min_pulse_width", None, "(D * RESETN * SETN)", "adacond7", {
        "rise_constraint": table(kit, pulse, 21.0), "fall_constraint": table(kit, pulse, 24.0)})
    return CellTables(
        cell=kit.cells[CELL],
        capacitance={"CLK": PinCapacitance((0.33596, 0.46291), (0.33386, 0.46107)),
                     "D": PinCapacitance((0.49639, 0.55873), (0.48387, 0.56171)),
                     "RESETN": PinCapacitance((0.6305, 0.73981), (0.59413, 0.73729)),
                     "SETN": PinCapacitance((0.81908, 1.0772), (0.80716, 1.0795))},
        timing={"QN": [clock_to_output, preset, clear], "RESETN": [recovery, removal], "CLK": [width]},
    )


def render(kit, entry=None, templates=None, comment=("made-up values for the writer tests",)):
    entry = entry or cell_tables(kit)
    return render_library(kit, NAME, [entry], list(comment), templates or kit.templates)


# values read back

def parsed_cell(text):
    return select_cell(parse_liberty(text), CELL)


def timing_of(pin, timing_type):
    return [group for group in pin.get_groups("timing") if group["timing_type"] == timing_type]


def rounded(values):
    return np.vectorize(lambda value: float(f"{value:.5g}"))(values)


def test_constraint_values_read_back(kit):
    entry = cell_tables(kit)
    cell = parsed_cell(render(kit, entry))
    recovery, removal = entry.timing["RESETN"]
    pin = select_pin(cell, "RESETN")
    for given, timing_type in ((recovery, "recovery_rising"), (removal, "removal_rising")):
        [group] = timing_of(pin, timing_type)
        expected = given.tables["rise_constraint"]
        table_group = group.get_group("rise_constraint")
        assert table_group.args[0] == "constraint_template_7x7"
        assert np.array_equal(table_group.get_array("values"), rounded(expected.values))
        assert np.array_equal(table_group.get_array("index_1")[0], expected.index[0])
    assert (recovery.tables["rise_constraint"].values < 0).any()


def test_delay_and_width_values_read_back(kit):
    entry = cell_tables(kit)
    cell = parsed_cell(render(kit, entry))
    [arc] = timing_of(select_pin(cell, "QN"), "rising_edge")
    given = entry.timing["QN"][0].tables
    for group in DELAY_GROUPS:
        assert np.array_equal(arc.get_group(group).get_array("values"), rounded(given[group].values))
    assert np.array_equal(arc.get_group("cell_rise").get_array("index_2")[0],
                          kit.templates["delay_template_7x7"].index[1])

    [width] = timing_of(select_pin(cell, "CLK"), "min_pulse_width")
    for group in ("rise_constraint", "fall_constraint"):
        expected = entry.timing["CLK"][0].tables[group].values
        assert np.array_equal(width.get_group(group).get_array("values")[0], rounded(expected))


def test_conditions_and_ff_read_back(kit):
    cell = parsed_cell(render(kit))
    [preset] = timing_of(select_pin(cell, "QN"), "preset")
    assert preset["related_pin"].value == "RESETN"
    assert preset["when"].value == "(CLK * SETN)"
    assert preset["sdf_cond"].value == "(CLK & SETN)"
    assert preset["timing_sense"] == "negative_unate"

    ff = cell.get_group("ff")
    assert [str(name) for name in ff.args] == ["IQN", "IQNN"]
    assert ff["clocked_on"].value == "CLK"
    assert ff["next_state"].value == "!D"
    assert ff["preset"].value == "!RESETN"
    assert ff["clear"].value == "!SETN"
    assert ff["clear_preset_var1"] == "L" and ff["clear_preset_var2"] == "L"
    assert select_pin(cell, "QN")["function"].value == "IQN"
    assert select_pin(cell, "CLK")["clock"] == "true"


def test_capacitance_is_the_larger(kit):
    cell = parsed_cell(render(kit))
    # rise is the larger on CLK and RESETN, fall on D and SETN
    for name, larger in (("CLK", 0.46291), ("RESETN", 0.73981), ("D", 0.56171), ("SETN", 1.0795)):
        assert select_pin(cell, name)["capacitance"] == pytest.approx(larger, abs=0)
    assert select_pin(cell, "D")["rise_capacitance"] == pytest.approx(0.55873, abs=0)


def test_capacitance_ranges_least_then_largest(kit):
    cell = parsed_cell(render(kit))
    assert [float(value) for value in select_pin(cell, "D")["rise_capacitance_range"]] == [0.49639, 0.55873]
    assert [float(value) for value in select_pin(cell, "SETN")["fall_capacitance_range"]] == [0.80716, 1.0795]


@pytest.mark.parametrize("rise, fall", [((0.5, 0.4), (0.3, 0.4)), ((0.3, 0.4), (0.5, 0.4))])
def test_unordered_capacitance_range(rise, fall):
    with pytest.raises(ValueError, match="not ordered"):
        PinCapacitance(rise, fall)


@pytest.mark.parametrize("rise, fall, larger", [((0.1, 0.5), (0.1, 0.4), 0.5), ((0.1, 0.4), (0.1, 0.5), 0.5)])
def test_larger_edge_either_way(rise, fall, larger):
    assert PinCapacitance(rise, fall).largest == larger


# layout

def test_header_order(kit):
    text = render(kit)
    marks = ["library (umpire_test_lib) {\n  /*", "made-up values", "*/", "delay_model : table_lookup;",
             'time_unit : "1ps";', 'voltage_unit : "1V";', "capacitive_load_unit (1,ff);",
             "voltage_map (VDD, 0.7);", "slew_upper_threshold_pct_rise : 90;",
             "operating_conditions (PVT_0P7V_25C) {", "default_operating_conditions : PVT_0P7V_25C;",
             "lu_table_template (", "input_voltage (default_VDD_VSS_input)",
             "output_voltage (default_VDD_VSS_output)", f"cell ({CELL})", "pg_pin (VDD)",
             "pin (QN)", "pin (CLK)", "pin (D)", "pin (RESETN)", "pin (SETN)", "ff (IQN,IQNN)"]
    places = [text.index(mark) for mark in marks]
    assert places == sorted(places)
    assert text.endswith("  }\n}\n")


def test_only_used_templates(kit):
    templates = dict(kit.templates, spare_template_3=Template("spare_template_3", ("input_net_transition",),
                                                              ((1.0, 2.0, 3.0),)))
    text = render(kit, templates=templates)
    assert "spare_template_3" not in text
    assert text.count("lu_table_template (") == 3


def test_no_power_data(kit):
    text = render(kit)
    for word in ("internal_power", "leakage_power (", " cell_leakage_power", "driver_waveform",
                 "rise_power", "fall_power"):
        assert word not in text


def test_same_bytes_twice(kit):
    assert render(kit) == render(kit)
    assert render(kit, cell_tables(kit)) == render(kit, cell_tables(kit))


def test_numbers():
    assert measured(12.345678) == "12.346"
    assert measured(-7.0) == "-7"
    assert measured(1.234567e-5) == "0.000012346"
    assert measured(123456.7) == "123460"
    assert measured(-0.0) == "0"
    with pytest.raises(ValueError):
        measured(float("nan"))


# refused input

def test_unknown_template(kit):
    entry = cell_tables(kit)
    entry.timing["CLK"][0].tables["rise_constraint"].template = "nokit_template"
    with pytest.raises(ValueError, match="nokit_template"):
        render(kit, entry)


def test_template_of_other_dimension(kit):
    entry = cell_tables(kit)
    recovery = entry.timing["RESETN"][0].tables["rise_constraint"]
    recovery.template = "mpw_constraint_template_7x7"
    with pytest.raises(ValueError):
        render(kit, entry)


def test_missing_capacitance(kit):
    entry = cell_tables(kit)
    del entry.capacitance["SETN"]
    with pytest.raises(ValueError, match="SETN"):
        render(kit, entry)


def test_capacitance_on_output(kit):
    entry = cell_tables(kit)
    entry.capacitance["QN"] = PinCapacitance((1.0, 1.0), (1.0, 1.0))
    with pytest.raises(ValueError, match="QN"):
        render(kit, entry)


def test_nan_value(kit):
    entry = cell_tables(kit)
    entry.timing["QN"][0].tables["cell_fall"].values[3, 4] = np.nan
    with pytest.raises(ValueError):
        render(kit, entry)


def test_unknown_related_pin(kit):
    entry = cell_tables(kit)
    entry.timing["RESETN"][0].related_pin = "CK"
    with pytest.raises(ValueError, match="related pin"):
        render(kit, entry)


def test_unknown_table_group(kit):
    entry = cell_tables(kit)
    tables = entry.timing["CLK"][0].tables
    tables["rise_constrain"] = tables.pop("rise_constraint")
    with pytest.raises(ValueError, match="rise_constrain"):
        render(kit, entry)


def test_comment_cannot_close_itself(kit):
    with pytest.raises(ValueError):
        render(kit, comment=["values */ cell (X) {"])
