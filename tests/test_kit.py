import dataclasses
import re
from pathlib import Path

import pytest

from umpire_sheets.kit import netlist, paths
from umpire_sheets.kit.corners import CORNERS, NETLIST, check_operating_conditions, corner
from umpire_sheets.kit.description import Arc, KitError
from umpire_sheets.kit.liberty import read_library

CASES = Path(__file__).parent / "cases" / "kit"
DFF = "DFFASRHQNx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def tt_library():
    return read_library(paths.liberty_path("TT"), [DFF])


@pytest.fixture(scope="module")
def kit_netlist():
    return paths.netlist_path().read_text()


# corner table

def test_corner_table():
    assert [(item.name, item.process, item.vdd, item.temp, item.characterised)
            for item in CORNERS.values()] == [
        ("TT", "tt", 0.7, 25.0, True),
        ("SS", "ss", 0.63, 100.0, False),
        ("FF", "ff", 0.77, 0.0, False),
    ]
    assert CORNERS["SS"].models == "$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm"
    assert CORNERS["FF"].liberty == (
        "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib")


def test_corner_lookup():
    assert corner("tt") is CORNERS["TT"]
    assert corner("FF") is CORNERS["FF"]
    with pytest.raises(KitError, match="nokit"):
        corner("nokit")


@pytest.mark.parametrize("name", ["TT", "SS", "FF"])
def test_operating_conditions_match(name):
    library = read_library(paths.liberty_path(name), cells=[])
    check_operating_conditions(CORNERS[name], library)
    assert library.cells == {}


@pytest.mark.parametrize("change", [
    {"vdd": 0.7 + 1e-6}, {"vdd": 0.7 - 1e-6},
    {"temp": 25.001}, {"temp": 24.999},
])
def test_operating_conditions_mismatch(change):
    library = read_library(paths.liberty_path("TT"), cells=[])
    with pytest.raises(KitError, match="PVT_0P7V_25C"):
        check_operating_conditions(dataclasses.replace(CORNERS["TT"], **change), library)


def shifted_conditions(name, key, delta):
    library = read_library(paths.liberty_path(name), cells=[])
    conditions = dict(library.operating_conditions)
    conditions[key] += delta
    return dataclasses.replace(library, operating_conditions=conditions)


# the tolerance is the larger of 1e-9 and 1e-9 of the value (1e-9 V at 0.7 V, 2.5e-8 C at 25 C, 1e-9 C at 0 C)
@pytest.mark.parametrize("name, key, delta", [
    ("TT", "voltage", 0.9e-9), ("TT", "voltage", -0.9e-9),
    ("TT", "temperature", 2.4e-8), ("TT", "temperature", -2.4e-8),
    ("FF", "temperature", 0.9e-9), ("FF", "temperature", -0.9e-9),
])
def test_kit_conditions_within_tolerance(name, key, delta):
    check_operating_conditions(CORNERS[name], shifted_conditions(name, key, delta))


@pytest.mark.parametrize("name, key, delta", [
    ("TT", "voltage", 1.1e-9), ("TT", "voltage", -1.1e-9),
    ("TT", "temperature", 2.6e-8), ("TT", "temperature", -2.6e-8),
    ("FF", "temperature", 1.1e-9), ("FF", "temperature", -1.1e-9),
])
def test_kit_conditions_past_tolerance(name, key, delta):
    library = shifted_conditions(name, key, delta)
    with pytest.raises(KitError) as raised:
        check_operating_conditions(CORNERS[name], library)
    assert str(raised.value).endswith(f"has {key} {library.operating_conditions[key]:.12g}")


@pytest.mark.parametrize("key", ["voltage", "temperature"])
def test_kit_conditions_without_a_value(key):
    library = read_library(paths.liberty_path("TT"), cells=[])
    conditions = {name: value for name, value in library.operating_conditions.items() if name != key}
    with pytest.raises(KitError, match=f"gives no {key}"):
        check_operating_conditions(CORNERS["TT"], dataclasses.replace(library, operating_conditions=conditions))


# kit paths

def test_kit_paths_exist():
    for item in CORNERS.values():
        assert paths.models_path(item).is_file()
        assert paths.liberty_path(item).is_file()
    assert paths.netlist_path().name == "asap7sc7p5t_28_R.sp"
    assert paths.osdi_path().name == "bsimcmg.osdi"
    assert paths.shown(paths.netlist_path()) == NETLIST


def test_kit_path_unset_variable(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(KitError, match="FLOW_HOME"):
        paths.liberty_path("TT")


def test_kit_path_missing_file(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    with pytest.raises(KitError, match="asap7sc7p5t_28_R.sp"):
        paths.netlist_path()


# kit liberty, real library

def test_library_header(tt_library):
    assert tt_library.name == "asap7sc7p5t_SEQ_RVT_TT_nldm_220123"
    assert tt_library.units == {
        "time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA",
        "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1pW",
        "capacitive_load_unit": "1,ff",
    }
    assert tt_library.attributes["delay_model"] == "table_lookup"
    assert tt_library.attributes["input_threshold_pct_rise"] == "50"
    assert tt_library.attributes["slew_upper_threshold_pct_fall"] == "90"
    assert tt_library.attributes["nom_voltage"] == "0.7"
    assert tt_library.attributes["in_place_swap_mode"] == "match_footprint"
    assert not {"comment", "date", "revision"} & set(tt_library.attributes)
    assert tt_library.voltage_map == [("VDD", 0.7), ("VSS", 0.0), ("GND", 0.0)]
    assert tt_library.operating_conditions_name == "PVT_0P7V_25C"
    assert tt_library.operating_conditions == {"process": 1.0, "temperature": 25.0, "voltage": 0.7}
    assert tt_library.voltage_groups["default_VDD_VSS_input"] == (
        "input_voltage", {"vil": 0.0, "vih": 0.7, "vimin": 0.0, "vimax": 0.7})
    assert tt_library.voltage_groups["default_VDD_VSS_output"][0] == "output_voltage"


def test_library_templates(tt_library):
    slews = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
    constraint = tt_library.templates["constraint_template_7x7"]
    assert constraint.variables == ("constrained_pin_transition", "related_pin_transition")
    assert constraint.index == (slews, slews)
    delay = tt_library.templates["delay_template_7x7"]
    assert delay.index[1] == (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)
    assert tt_library.templates["mpw_constraint_template_7x7"].index == (slews,)
    assert set(tt_library.templates) == {
        "constraint_template_7x7", "delay_template_7x7", "mpw_constraint_template_7x7"}


def test_library_cell(tt_library):
    assert list(tt_library.cells) == [DFF]
    cell = tt_library.cells[DFF]
    assert cell.area == 0.37908
    assert cell.pg_pins == [("VDD", "primary_power", "VDD"), ("VSS", "primary_ground", "VSS")]
    assert cell.sequential_kind == "ff"
    assert cell.sequential_names == ("IQN", "IQNN")
    assert cell.sequential == {
        "clear": "!SETN", "clear_preset_var1": "L", "clear_preset_var2": "L",
        "clocked_on": "CLK", "next_state": "!D", "preset": "!RESETN",
    }
    assert cell.pins["CLK"].clock and not cell.pins["D"].clock
    assert cell.pins["QN"].direction == "output"
    assert cell.pins["QN"].function == "IQN"
    assert cell.pins["QN"].max_capacitance == 46.08
    assert cell.pins["RESETN"].max_transition == 320.0
    assert cell.pins["RESETN"].attributes == {
        "related_power_pin": "VDD", "related_ground_pin": "VSS",
        "input_voltage": "default_VDD_VSS_input"}
    assert cell.pins["QN"].attributes["power_down_function"] == "(!VDD) + (VSS)"


def test_library_arcs(tt_library):
    cell = tt_library.cells[DFF]
    for timing_type in ("recovery_rising", "removal_rising"):
        arcs = cell.arcs_of(timing_type, pin="RESETN", related_pin="CLK")
        assert [arc.when for arc in arcs] == ["(D * SETN)", None]
        assert arcs[0].sdf_cond == "adacond1"
        assert all(arc.tables == {"rise_constraint": "constraint_template_7x7"} for arc in arcs)
    pulses = cell.arcs_of("min_pulse_width", pin="CLK")
    assert [arc.when for arc in pulses] == ["(D * RESETN * SETN)", "(!D * RESETN * SETN)"]
    assert pulses[0].tables == {"rise_constraint": "mpw_constraint_template_7x7",
                                "fall_constraint": "mpw_constraint_template_7x7"}
    delay = cell.arcs_of("rising_edge", pin="QN")
    assert len(delay) == 1 and delay[0].timing_sense == "non_unate"


def test_library_holds_no_table_values(tt_library):
    fields = {item.name for item in dataclasses.fields(Arc)}
    assert fields == {"pin", "related_pin", "timing_type", "timing_sense", "when", "sdf_cond", "tables", "indexes"}
    for arc in tt_library.cells[DFF].arcs:
        assert all(isinstance(template, str) and template in tt_library.templates
                   for template in arc.tables.values())
        # index values only, and only where a table gives its own
        for group, index in arc.indexes.items():
            assert len(index) == len(tt_library.templates[arc.tables[group]].index)
        for value in (arc.when, arc.sdf_cond, arc.timing_sense):
            assert value is None or isinstance(value, str)


def test_library_cut_matches_whole_read(tt_library):
    whole = read_library(paths.liberty_path("TT"))
    assert len(whole.cells) == 33
    assert whole.cells[DFF] == tt_library.cells[DFF]
    assert whole.templates == tt_library.templates
    assert whole.attributes == tt_library.attributes


@pytest.mark.parametrize("cells", [["SDFLx2_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"],
                                   ["DFFHQNx2_ASAP7_75t_R", "SDFLx2_ASAP7_75t_R"]])
def test_library_cut_header_ends_at_the_first_cell(cells):
    library = read_library(paths.liberty_path("TT"), cells)
    assert sorted(library.cells) == sorted(cells)


def test_library_small_case():
    library = read_library(CASES / "small.lib")
    cell = library.cells["DFFTEST_ASAP7_75t_R"]
    assert cell.arcs == [Arc("D", "CLK", "setup_rising", None, None, None,
                             {"rise_constraint": "constraint_template_2x2"})]
    assert cell.pins["D"].max_transition is None
    assert library.templates["constraint_template_2x2"].index == ((5.0, 10.0), (5.0, 10.0))


def test_library_clock_gate_and_latches():
    library = read_library(paths.liberty_path("TT"), ["ICGx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"])
    gate = library.cells["ICGx2_ASAP7_75t_R"]
    assert gate.clock_gating == "latch_posedge_precontrol"
    assert gate.sequential_kind == "statetable"
    assert gate.sequential_names == ("CLK ENA SE", "IQ")
    assert gate.sequential == {"table": "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"}
    assert gate.pins["IQ"].direction == "internal"
    assert gate.pins["IQ"].attributes == {"internal_node": "IQ"}
    assert gate.pins["GCLK"].function is None
    assert gate.pins["GCLK"].attributes["state_function"] == "CLK & IQ"
    for pin, flag in (("GCLK", "clock_gate_out_pin"), ("CLK", "clock_gate_clock_pin"),
                      ("ENA", "clock_gate_enable_pin"), ("SE", "clock_gate_test_pin")):
        assert gate.pins[pin].attributes[flag] == "true"
    assert library.cells["DHLx1_ASAP7_75t_R"].sequential == {"data_in": "D", "enable": "CLK"}
    assert library.cells["DLLx1_ASAP7_75t_R"].sequential == {"data_in": "D", "enable": "!CLK"}
    assert library.cells["DLLx1_ASAP7_75t_R"].clock_gating is None


def test_library_statetable_continuation_lines():
    cell = read_library(CASES / "clock_gate.lib").cells["ICGTEST_ASAP7_75t_R"]
    assert cell.sequential == {"table": "L L : - : L, L H : - : H, H - : - : N"}
    assert cell.pins["EN"].attributes == {"clock_gate_enable_pin": "true"}


# kit liberty, failures

def test_library_missing_file():
    with pytest.raises(KitError, match="absent.lib"):
        read_library(CASES / "absent.lib")


def test_library_unknown_cell():
    with pytest.raises(KitError, match=r"asap7sc7p5t_SEQ_RVT_TT_nldm_220123\.lib.*NOKIT_ASAP7_75t_R"):
        read_library(paths.liberty_path("TT"), ["NOKIT_ASAP7_75t_R"])


@pytest.mark.parametrize("cells", [None, ["DFFTEST_ASAP7_75t_R"]])
def test_library_truncated(cells):
    with pytest.raises(KitError, match=r"truncated\.lib \(line \d+\)"):
        read_library(CASES / "truncated.lib", cells)


@pytest.mark.parametrize("name, pattern", [
    ("no_operating_conditions.lib", r"no_operating_conditions\.lib: library has no operating_conditions"),
    ("unknown_template.lib", r"unknown_template\.lib \(line 46\): .*constraint_template_9x9"),
    ("no_area.lib", r"no_area\.lib \(line 30\): cell DFFTEST_ASAP7_75t_R has no area"),
    ("no_direction.lib", r"no_direction\.lib \(line 41\): .*pin \(D\) has no direction"),
    ("no_ff.lib", r"no_ff\.lib \(line 30\): .*0 ff/latch/statetable"),
    ("bad_number.lib", r"bad_number\.lib \(line 30\): cell DFFTEST_ASAP7_75t_R area is 'wide', not a number"),
])
def test_library_missing_group(name, pattern):
    for cells in (None, ["DFFTEST_ASAP7_75t_R"]):
        with pytest.raises(KitError, match=pattern):
            read_library(CASES / name, cells)


def test_library_short_statetable_row():
    pattern = r"short_statetable_row\.lib \(line 30\): cell ICGTEST_ASAP7_75t_R statetable row 2 has 1 input values"
    for cells in (None, ["ICGTEST_ASAP7_75t_R"]):
        with pytest.raises(KitError, match=pattern):
            read_library(CASES / "short_statetable_row.lib", cells)


# netlist preparation

def test_netlist_cell(kit_netlist, tmp_path):
    source = paths.shown(paths.netlist_path())
    cut = netlist.cut(kit_netlist, DFF, source).splitlines()
    path = netlist.prepare(DFF, paths.netlist_path(), tmp_path)
    assert path == tmp_path / f"{DFF}.sp"
    lines = path.read_text().splitlines()

    assert lines[0] == f"* {DFF} from $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"
    assert len(lines) == len(cut) + 1
    devices = [line.split()[0] for line in lines if line.startswith("NM")]
    assert devices == [f"NM{number}" for number in range(33)]
    assert not any(line.startswith("M") for line in lines)
    assert not any(re.search(r"\sW=", line) for line in lines)
    for before, after in zip(cut, lines[1:]):
        if not before.startswith("M"):
            assert after == before

    kit_pm = re.findall(rf"^\.subckt (PM_{DFF}%\S+)", kit_netlist, re.M)
    ours = re.findall(r"^\.subckt (\S+)", "\n".join(lines), re.M)
    assert len(kit_pm) == 21
    assert ours == kit_pm + [DFF]


def test_netlist_continuation_line():
    text = (CASES / "small.sp").read_text()
    prepared = netlist.prepare_text(text, "INVTEST_ASAP7_75t_R", "small.sp").splitlines()
    assert prepared == [
        "* INVTEST_ASAP7_75t_R from small.sp",
        ".subckt PM_INVTEST_ASAP7_75t_R%A vss 2 1",
        "c1 1 vss 0.001f $X=0.081 $Y=0.135",
        "r1 2 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1",
        ".ends",
        ".subckt INVTEST_ASAP7_75t_R VSS VDD A Y",
        "* M0 stays a comment",
        "NM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2 $X=0.071 $Y=0.027",
        "NM1 Y N_M1_g VDD VDD pmos_rvt L=2e-08",
        "+ nfin=2 $X=0.071",
        "+ $Y=0.189",
        "x_PM_INVTEST_ASAP7_75t_R%A vss A N_M0_g",
        "+ PM_INVTEST_ASAP7_75t_R%A",
        ".ends",
    ]


def test_netlist_unknown_cell(kit_netlist):
    with pytest.raises(KitError, match=r"asap7sc7p5t_28_R\.sp: no \.subckt NOKIT_ASAP7_75t_R"):
        netlist.prepare_text(kit_netlist, "NOKIT_ASAP7_75t_R", NETLIST)


def test_netlist_missing_file(tmp_path):
    with pytest.raises(KitError, match=r"absent\.sp.*INVTEST_ASAP7_75t_R"):
        netlist.prepare("INVTEST_ASAP7_75t_R", CASES / "absent.sp", tmp_path)
    assert not (tmp_path / "INVTEST_ASAP7_75t_R.sp").exists()


def test_netlist_unclosed_subckt():
    text = (CASES / "unclosed.sp").read_text()
    with pytest.raises(KitError, match=r"unclosed\.sp \(line 8\): \.subckt INVTEST_ASAP7_75t_R .*no \.ends"):
        netlist.prepare_text(text, "INVTEST_ASAP7_75t_R", "unclosed.sp")


def test_netlist_undefined_instance():
    text = (CASES / "small.sp").read_text().replace(
        "+ PM_INVTEST_ASAP7_75t_R%A", "+ PM_INVTEST_ASAP7_75t_R%B")
    with pytest.raises(KitError, match=r"small\.sp: .*instantiates PM_INVTEST_ASAP7_75t_R%B"):
        netlist.prepare_text(text, "INVTEST_ASAP7_75t_R", "small.sp")
