import csv
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from umpire_sheets.gates import timed_paths, verdict
from umpire_sheets.gates.timed_paths import GateError, arrival, compare, parse_report, rows, sta_arrivals
from umpire_sheets.kit.paths import liberty_path

CASES = Path(__file__).parent / "cases" / "timed_paths"
REPORT = (CASES / "sta_report.txt").read_text()
CLK_FALL = ("CLK->QN", "fall", "max")
CLK_RISE = ("CLK->QN", "rise", "max")
RESET_MAX = ("RESETN->QN", "rise", "max")
RESET_MIN = ("RESETN->QN", "rise", "min")
FLOP_KEYS = (CLK_FALL, CLK_RISE, RESET_MAX, RESET_MIN)
GATED_FALL = ("CLK->GCLK->QN", "fall", "max")
GATED_RISE = ("CLK->GCLK->QN", "rise", "max")
OPENING_RISE = ("CLK->Q", "rise", "max")
OPENING_FALL = ("CLK->Q", "fall", "max")
TRANSPARENT_FALL = ("D->Q", "fall", "max")
TRANSPARENT_RISE = ("D->Q", "rise", "max")
NEW_KEYS = (GATED_FALL, GATED_RISE, OPENING_RISE, OPENING_FALL, TRANSPARENT_FALL, TRANSPARENT_RISE)
CELLS_REPORT = (CASES / "sta_report_cells.txt").read_text()
STUBS = [CASES / name for name in ("flop_only.lib", "latch_only.lib", "clock_gate_only.lib")]


# comparison at the limit

@pytest.mark.parametrize("sta_ps, ok", [(109.9, True), (110.1, False), (90.1, True), (89.9, False)])
def test_compare_limit(sta_ps, ok):
    error_pct, passed = compare(sta_ps, 100.0)
    assert passed is ok
    assert error_pct == pytest.approx(sta_ps - 100.0)


def test_compare_missing_number():
    assert compare(None, 50.0) == (None, False)
    assert compare(50.0, None) == (None, False)


@pytest.mark.parametrize("spice_ps", [0.0, -1.0])
def test_compare_needs_a_positive_spice_delay(spice_ps):
    assert compare(spice_ps, spice_ps) == (None, False)


def test_compare_takes_any_positive_spice_delay():
    assert compare(0.001, 0.001) == (0.0, True)


def test_rows_fail_on_missing_numbers():
    sta = {CLK_FALL: 56.0, CLK_RISE: GateError("no path"), RESET_MAX: 65.0, RESET_MIN: 51.0}
    spice = {CLK_FALL: 57.0, CLK_RISE: 56.0, RESET_MAX: 64.0}
    table = rows(sta, spice)
    assert [row["ok"] for row in table[:4]] == [True, False, True, False]
    assert table[1]["sta_ps"] is None and "no path" in table[1]["note"]
    assert "no ngspice number" in table[3]["note"]
    assert [row["delay"] for row in table[:4]] == ["max", "max", "max", "min"]
    assert not any(row["ok"] for row in table[4:])
    assert all("no OpenSTA number" in row["note"] for row in table[4:])


@pytest.mark.parametrize("key", NEW_KEYS)
@pytest.mark.parametrize("sta_ps, ok", [(109.99, True), (110.01, False), (90.01, True), (89.99, False)])
def test_new_rows_at_the_limit(key, sta_ps, ok):
    sta = {other: 100.0 for other in FLOP_KEYS + NEW_KEYS} | {key: sta_ps}
    spice = {other: 100.0 for other in FLOP_KEYS + NEW_KEYS}
    table = rows(sta, spice)
    row = next(row for row in table if (row["path"], row["edge"], row["delay"]) == key)
    assert row["ok"] is ok
    assert ("beyond 10 %" in row["note"]) is not ok
    assert sum(not other["ok"] for other in table) == (0 if ok else 1)


def test_rows_carry_their_group():
    table = rows({}, {})
    assert [row["group"] for row in table] == ["flop"] * 4 + ["clock gate"] * 2 + ["latch"] * 4


# printed summary

def summary_of(failing=()):
    keys = FLOP_KEYS + NEW_KEYS
    sta = {key: (128.0 if key in failing else 100.0) for key in keys}
    return timed_paths.summary(rows(sta, {key: 100.0 for key in keys}))


def fault_says():
    return [fault["says"] for fault in tomllib.loads(Path("signoff/umpire.toml").read_text())["fault"]
            if fault["name"] == "fastest_state_dropped"]


def test_summary_counts_the_flop_rows_apart():
    # signoff's fastest_state_dropped fault is caught by the flop line: its min row fails by +28 %
    lines = summary_of([RESET_MIN])
    assert lines == ["flop paths: 3 of 4 within 10 %, 1 measured past it", "clock gate paths: 2 of 2 within 10 %",
                     "latch paths: 4 of 4 within 10 %", "timed paths: 9 of 10 paths within 10 %",
                     "timed paths: FAIL, 1 of 10 paths measured past 10 %"]
    assert fault_says() == [lines[0]]


def test_summary_without_a_fault():
    lines = summary_of()
    assert lines[0] == "flop paths: 4 of 4 within 10 %"
    assert lines[-1] == "timed paths: PASS"
    assert not any(says in line for line in lines for says in fault_says())


def test_summary_of_a_failing_latch_row_leaves_the_flop_line():
    lines = summary_of([TRANSPARENT_RISE])
    assert lines[0] == "flop paths: 4 of 4 within 10 %"
    assert lines[2] == "latch paths: 3 of 4 within 10 %, 1 measured past it"
    assert lines[-1] == "timed paths: FAIL, 1 of 10 paths measured past 10 %"


@pytest.mark.parametrize("missing", ["sta", "spice"])
def test_a_missing_number_is_undecided_and_no_fault_catch(missing):
    keys = FLOP_KEYS + NEW_KEYS
    numbers = {"sta": {key: 100.0 for key in keys}, "spice": {key: 100.0 for key in keys}}
    del numbers[missing][RESET_MIN]
    lines = timed_paths.summary(rows(numbers["sta"], numbers["spice"]))
    assert lines[0] == "flop paths: 3 of 4 within 10 %, 1 undecided"
    assert lines[-1] == "timed paths: FAIL, 1 of 10 paths undecided"
    assert not any(says in line for line in lines for says in fault_says())
    assert verdict.exit_status([row["outcome"] for row in rows(numbers["sta"], numbers["spice"])]) == 3


def test_a_zero_spice_number_is_undecided():
    keys = FLOP_KEYS + NEW_KEYS
    table = rows({key: 100.0 for key in keys}, {key: 100.0 for key in keys} | {RESET_MIN: 0.0})
    row = next(row for row in table if (row["path"], row["edge"], row["delay"]) == RESET_MIN)
    assert row["outcome"] == verdict.UNDECIDED and "no relative error" in row["note"]


def test_an_empty_table_has_nothing_to_judge():
    assert timed_paths.summary([])[-1] == "timed paths: FAIL, nothing to judge"


# recorded OpenSTA output

def test_parse_recorded_report():
    values = sta_arrivals(REPORT)
    assert values[CLK_RISE] == pytest.approx(57.566)
    assert values[CLK_FALL] == pytest.approx(59.211)
    assert values[RESET_MAX] == pytest.approx(67.488)
    assert values[RESET_MIN] == pytest.approx(52.968)


def test_min_row_reads_the_min_path():
    # with both paths labelled max, neither row may pick one
    relabelled = REPORT.replace("Path Type: min", "Path Type: max")
    values = sta_arrivals(relabelled)
    assert isinstance(values[RESET_MAX], GateError)
    assert isinstance(values[RESET_MIN], GateError)


def test_constrained_report_with_hold_check_is_read():
    values = sta_arrivals((CASES / "sta_report_constrained.txt").read_text())
    assert values[CLK_RISE] == pytest.approx(55.222)
    assert values[CLK_FALL] == pytest.approx(56.079)
    assert values[RESET_MAX] == pytest.approx(64.826)
    assert values[RESET_MIN] == pytest.approx(51.907)


def test_garbled_number_fails():
    with pytest.raises(GateError, match="not understood"):
        parse_report((CASES / "sta_report_garbled.txt").read_text())


@pytest.mark.parametrize("time", ["57.565", "57.567"])
def test_point_time_within_sum_tolerance(time):
    changed = REPORT.replace("0.563   18.099   57.566   57.566", f"0.563   18.099   57.566   {time}", 1)
    assert changed != REPORT
    assert sta_arrivals(changed)[CLK_RISE] == pytest.approx(57.566)


@pytest.mark.parametrize("time", ["57.563", "57.569", "57.666"])
def test_point_time_past_sum_tolerance(time):
    changed = REPORT.replace("0.563   18.099   57.566   57.566", f"0.563   18.099   57.566   {time}", 1)
    assert changed != REPORT
    with pytest.raises(GateError, match="is not"):
        parse_report(changed)


@pytest.mark.parametrize("time", ["57.565", "57.567"])
def test_arrival_within_sum_tolerance(time):
    changed = REPORT.replace("57.566   data arrival time", f"{time}   data arrival time", 1)
    assert changed != REPORT
    assert parse_report(changed)[0].arrival == float(time)


@pytest.mark.parametrize("time", ["57.563", "57.569"])
def test_arrival_past_sum_tolerance(time):
    changed = REPORT.replace("57.566   data arrival time", f"{time}   data arrival time", 1)
    with pytest.raises(GateError, match="does not match"):
        parse_report(changed)


def test_paths_in_either_order_give_the_same_arrivals():
    paths = parse_report(REPORT)
    for order in (paths, paths[::-1]):
        assert arrival(order, "clk", "ff2/D", "rise") == pytest.approx(57.566)
        assert arrival(order, "clk", "ff2/D", "fall") == pytest.approx(59.211)
        assert arrival(order, "rstn", "ff2/D", "rise", "max") == pytest.approx(67.488)
        assert arrival(order, "rstn", "ff2/D", "rise", "min") == pytest.approx(52.968)


def test_truncated_report_fails():
    with pytest.raises(GateError, match="ends inside a path"):
        parse_report(REPORT[:len(REPORT) // 2])


def test_missing_path_leaves_no_number():
    first_two = REPORT[:REPORT.index("Startpoint: rstn")] + "No paths found.\n"
    values = sta_arrivals(first_two)
    assert isinstance(values[RESET_MAX], GateError)
    assert isinstance(values[RESET_MIN], GateError)
    assert [row["ok"] for row in rows(values, {key: 60.0 for key in values})][:4] == [True, True, False, False]


def test_missing_min_path_fails_the_min_row():
    max_only = REPORT[:REPORT.rindex("Startpoint: rstn")] + "No paths found.\n"
    values = sta_arrivals(max_only)
    assert values[RESET_MAX] == pytest.approx(67.488)
    assert isinstance(values[RESET_MIN], GateError)
    spice = {CLK_FALL: 57.483, CLK_RISE: 56.109, RESET_MAX: 65.294, RESET_MIN: 51.976}
    table = rows(values, spice)
    assert [row["ok"] for row in table][:4] == [True, True, True, False]
    assert table[3]["sta_ps"] is None and "min path" in table[3]["note"]


def test_warning_fails():
    with pytest.raises(GateError, match="Warning 366"):
        sta_arrivals((CASES / "sta_report_warning.txt").read_text())


# recorded OpenSTA output with the clock gate and the latch

def test_parse_clock_gate_and_latch_rows():
    values = sta_arrivals(CELLS_REPORT)
    assert all(isinstance(values[key], float) for key in FLOP_KEYS + NEW_KEYS)
    assert values[GATED_RISE] == pytest.approx(80.421)
    assert values[GATED_FALL] == pytest.approx(83.403)
    assert values[OPENING_RISE] == pytest.approx(47.858)
    assert values[OPENING_FALL] == pytest.approx(45.178)
    assert values[TRANSPARENT_RISE] == pytest.approx(32.180)
    assert values[TRANSPARENT_FALL] == pytest.approx(35.405)


def test_d_to_q_is_read_from_latch_d_past_the_time_given():
    paths = parse_report(CELLS_REPORT)
    latch_d = [path for path in paths if any(point.pin == "latch/D" for point in path.points)]
    assert len(latch_d) == 2
    for path in latch_d:
        assert [point.pin for point in path.points] == ["clk", "latch/CLK", "latch/D", "latch/Q", "lq"]
        assert path.points[2].time == pytest.approx(125.0)


def test_latch_paths_in_one_report_are_told_apart():
    values = sta_arrivals((CASES / "sta_report_latch_both.txt").read_text())
    assert values[OPENING_RISE] == pytest.approx(47.858)
    assert values[TRANSPARENT_RISE] == pytest.approx(32.180)


def test_clock_path_through_another_cell_is_not_taken():
    rerouted = CELLS_REPORT.replace("icg/GCLK (ICGx2_ASAP7_75t_R)", "buf/Y (BUFx2_ASAP7_75t_R)")
    assert rerouted != CELLS_REPORT
    values = sta_arrivals(rerouted)
    assert isinstance(values[GATED_RISE], GateError)
    assert "along clk icg/GCLK ff3/CLK ff3/QN gq" in str(values[GATED_RISE])
    assert isinstance(values[OPENING_RISE], float)


@pytest.mark.parametrize("cut", ["Startpoint: ff3", "Startpoint: latch"])
def test_missing_new_row_fails(cut):
    # everything from the first path of the cut onwards is gone
    shortened = CELLS_REPORT[:CELLS_REPORT.index(cut)]
    values = sta_arrivals(shortened)
    table = rows(values, {key: values[key] if isinstance(values[key], float) else 50.0 for key in values})
    failed = [(row["path"], row["edge"], row["delay"]) for row in table if not row["ok"]]
    lost = NEW_KEYS if cut.endswith("ff3") else NEW_KEYS[2:]
    assert failed == list(lost)
    assert all("0 max path(s)" in row["note"] for row in table if not row["ok"])


def test_garbled_time_given_fails():
    changed = CELLS_REPORT.replace("125.000  125.000   time given to startpoint", "125.000   time given to startpoint", 1)
    assert changed != CELLS_REPORT
    with pytest.raises(GateError, match="2 number"):
        parse_report(changed)


def test_time_borrowed_at_a_latch_endpoint_is_not_understood():
    with pytest.raises(GateError, match="not understood: 125.000  125.000   time borrowed from endpoint"):
        parse_report((CASES / "sta_report_borrowing.txt").read_text())


# Liberty files for the netlist

def test_top_matches_the_deck():
    found = timed_paths.design_instances(timed_paths.DESIGN.read_text())
    assert found == {name: (cell, connections) for name, (cell, connections) in timed_paths.INSTANCES.items()}


def test_each_cell_is_found_in_its_own_file():
    held = timed_paths.liberty_cells(STUBS)
    assert held == {timed_paths.CELL: STUBS[0], timed_paths.LATCH: STUBS[1], timed_paths.CLOCK_GATE: STUBS[2]}


@pytest.mark.parametrize("left_out, cell", [(0, "DFFASRHQNx1_ASAP7_75t_R"), (1, "DHLx1_ASAP7_75t_R"),
                                            (2, "ICGx2_ASAP7_75t_R")])
def test_cell_in_no_liberty_fails(left_out, cell):
    given = [path for index, path in enumerate(STUBS) if index != left_out]
    with pytest.raises(GateError, match=f"^{cell} of the netlist is in none of the given Liberty files$"):
        timed_paths.liberty_cells(given)


def test_cell_in_two_liberty_files_fails():
    with pytest.raises(GateError, match="DHLx1_ASAP7_75t_R is in both"):
        timed_paths.liberty_cells(STUBS + [CASES / "latch_only.lib"])


def test_liberty_with_no_netlist_cell_fails():
    with pytest.raises(GateError, match="other_cell.lib: holds none of"):
        timed_paths.liberty_cells(STUBS + [CASES / "other_cell.lib"])


def test_missing_one_of_several_liberty_files_fails(tmp_path):
    with pytest.raises(GateError, match="none.lib: no such file"):
        timed_paths.liberty_cells(STUBS[:2] + [tmp_path / "none.lib"])


def test_cell_in_no_liberty_stops_the_command(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        timed_paths.main([str(STUBS[0]), str(STUBS[1]), "--out-dir", str(tmp_path)])
    assert raised.value.code == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.splitlines() == ["timed paths: ICGx2_ASAP7_75t_R of the netlist is in none of the given Liberty files"]
    assert not (tmp_path / "timed_paths.csv").exists()


# transistor-level measurement

def still(time, nodes):
    return {f"v({node})": np.full_like(time, 0.7) for node in nodes}


def test_missing_crossing_fails():
    time = np.linspace(0, timed_paths.STOP_PS * 1e-12, int(timed_paths.STOP_PS) + 1)
    clock = np.where((time > 300e-12) & (time < 550e-12), 0.7, 0.0)
    waves = {"time": time, **still(time, ["rstn", "ff2d", "ld", "gq", "lq"]), "v(clk)": clock}
    values = timed_paths.measure(waves, 0.7, 20.0)
    assert all(isinstance(value, GateError) for value in values.values())


def clock_to(node, delay_ps):
    """A clock rise through 50 % at 300 ps and the node falling through 50 % delay_ps later."""
    time = np.linspace(0, timed_paths.STOP_PS * 1e-12, 10 * int(timed_paths.STOP_PS) + 1)
    clock = np.interp(time, [290e-12, 310e-12], [0.0, 0.7])
    middle = (300.0 + delay_ps) * 1e-12
    falling = np.interp(time, [middle - 1e-12, middle + 1e-12], [0.7, 0.0])
    return {"time": time, **still(time, ["rstn", "ff2d", "ld", "gq", "lq"]), "v(clk)": clock, f"v({node})": falling}


@pytest.mark.parametrize("node, key", [("ff2d", CLK_FALL), ("gq", GATED_FALL)])
def test_crossing_inside_window_is_measured(node, key):
    values = timed_paths.measure(clock_to(node, 199.0), 0.7, 20.0)
    assert values[key] == pytest.approx(199.0, abs=1e-6)


@pytest.mark.parametrize("node, key", [("ff2d", CLK_FALL), ("gq", GATED_FALL)])
def test_crossing_past_window_fails(node, key):
    values = timed_paths.measure(clock_to(node, 201.0), 0.7, 20.0)
    assert isinstance(values[key], GateError)


def test_latch_d_to_q_is_timed_from_ld():
    time = np.linspace(0, timed_paths.STOP_PS * 1e-12, 10 * int(timed_paths.STOP_PS) + 1)
    data = np.interp(time, [415e-12, 435e-12], [0.7, 0.0])
    latch_q = np.interp(time, [459e-12, 461e-12], [0.7, 0.0])
    waves = {"time": time, **still(time, ["clk", "rstn", "ff2d", "gq"]), "v(ld)": data, "v(lq)": latch_q}
    values = timed_paths.measure(waves, 0.7, 20.0)
    assert values[TRANSPARENT_FALL] == pytest.approx(35.0, abs=1e-6)


def subckt_ports(**changed):
    ports = {timed_paths.CELL: ["VSS", "VDD", "CLK", "D", "RESETN", "SETN", "QN"],
             timed_paths.LATCH: ["VSS", "VDD", "CLK", "D", "Q"],
             timed_paths.CLOCK_GATE: ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"]}
    return ports | changed


NETLISTS = {cell: f"{cell}.sp" for cell in timed_paths.CELLS}


@pytest.mark.parametrize("cell, ports", [
    (timed_paths.CELL, ["VSS", "VDD", "CLK", "D", "RESETN", "SETN", "Q"]),
    (timed_paths.CELL, ["VSS", "VDD", "CLK", "D", "RESETN", "QN"]),
    (timed_paths.LATCH, ["VSS", "VDD", "CLK", "D", "QN"]),
    (timed_paths.CLOCK_GATE, ["VSS", "VDD", "ENA", "CLK", "GCLK"]),
])
def test_deck_refuses_other_ports(cell, ports):
    with pytest.raises(GateError, match=f"{cell} has ports"):
        timed_paths.deck(NETLISTS, subckt_ports(**{cell: ports}), 0.7, 25, "models.pm", {}, 2.0)


def test_deck_follows_subckt_order():
    ports = subckt_ports(**{timed_paths.CELL: ["QN", "VSS", "VDD", "CLK", "D", "RESETN", "SETN"],
                            timed_paths.CLOCK_GATE: ["GCLK", "CLK", "SE", "ENA", "VDD", "VSS"]})
    text = timed_paths.deck(NETLISTS, ports, 0.7, 25, "models.pm", {}, 2.0)
    assert f"xff1 ff2d 0 vdd clk d rstn setn {timed_paths.CELL}" in text
    assert f"xff2 q 0 vdd clk ff2d rstn2 setn {timed_paths.CELL}" in text
    assert f"xff3 gq 0 vdd gclk d rstn setn {timed_paths.CELL}" in text
    assert f"xicg gclk clk se en vdd 0 {timed_paths.CLOCK_GATE}" in text
    assert f"xlatch 0 vdd clk ld lq {timed_paths.LATCH}" in text
    for line in ("ven en 0 0.7", "vse se 0 0", "cq q 0 2f", "cgq gq 0 2f", "clq lq 0 2f"):
        assert line in text.splitlines()
    assert all(f".include {cell}.sp" in text for cell in timed_paths.CELLS)


# stimulus limits

@pytest.mark.parametrize("slew_ps", [0.0, timed_paths.MAX_SLEW_PS + 0.1])
def test_slew_past_limit_fails(tmp_path, slew_ps):
    with pytest.raises(GateError, match="slew"):
        timed_paths.check([liberty_path("TT")], tmp_path, slew_ps=slew_ps)


def test_slew_at_limit_is_accepted(tmp_path):
    # the guard lets it through, so the missing Liberty is what stops it
    with pytest.raises(GateError, match="no such file"):
        timed_paths.check([tmp_path / "none.lib"], tmp_path, slew_ps=timed_paths.MAX_SLEW_PS)


class Reached(Exception):
    pass


@pytest.fixture
def no_opensta(monkeypatch):
    def refuse(*args):
        raise Reached(args)
    monkeypatch.setattr(timed_paths, "run_sta", refuse)


@pytest.mark.parametrize("slew_ps, load_ff", [(0.1, 2.0), (79.9, 2.0), (80.0, 2.0), (20.0, 0.0)])
def test_stimulus_inside_limits_reaches_opensta(tmp_path, no_opensta, slew_ps, load_ff):
    with pytest.raises(Reached):
        timed_paths.check([tmp_path / "none.lib"], tmp_path, slew_ps=slew_ps, load_ff=load_ff)


@pytest.mark.parametrize("slew_ps, load_ff, reason", [(-0.1, 2.0, "slew"), (0.0, 2.0, "slew"), (80.1, 2.0, "slew"),
                                                      (20.0, -0.1, "load")])
def test_stimulus_past_limits_is_refused(tmp_path, no_opensta, slew_ps, load_ff, reason):
    with pytest.raises(GateError, match=reason):
        timed_paths.check([tmp_path / "none.lib"], tmp_path, slew_ps=slew_ps, load_ff=load_ff)


@pytest.mark.parametrize("pin", ["d", "ld"])
def test_largest_slew_keeps_clock_ramps_clear_of_data_ramps(pin):
    # at 80 ps a ramp takes 100 ps, so a clock ramp ends 25 ps before the next D ramp starts
    edges = timed_paths.stimulus(timed_paths.MAX_SLEW_PS).edges
    clocks = [edge for edge in edges if edge.pin == "clk"]
    gaps = [edge.start - max(clock.end for clock in clocks if clock.at_ps < edge.at_ps)
            for edge in edges if edge.pin == pin]
    assert min(gaps) == pytest.approx(25.0)
    after = [min(clock.start for clock in clocks if clock.at_ps > edge.at_ps) - edge.end
             for edge in edges if edge.pin == pin]
    assert min(after) == pytest.approx(25.0)
    for pin in timed_paths.INITIAL:
        timed_paths.stimulus(timed_paths.MAX_SLEW_PS).pwl(pin, 0.7)


# real runs

def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(SystemExit) as raised:
        timed_paths.main([str(tmp_path / "none.lib"), "--out-dir", str(tmp_path)])
    assert raised.value.code == 2


def test_kit_liberty_through_opensta():
    # the kit's ICGx2 rises on GCLK only through its unconditional arc, which the enable's case analysis turns off
    values = sta_arrivals(timed_paths.run_sta([liberty_path("TT")], 20.0, 2.0))
    assert all(isinstance(values[key], float) for key in FLOP_KEYS + NEW_KEYS[2:])
    assert all("0 max path(s)" in str(values[key]) for key in NEW_KEYS[:2])


def test_gate_on_kit_liberty(tmp_path):
    # a separate process, because libngspice allows one session per process
    done = subprocess.run([sys.executable, "-m", "umpire_sheets.gates.timed_paths", str(liberty_path("TT")),
                           "--out-dir", str(tmp_path)], capture_output=True, text=True, timeout=180)
    # OpenSTA times no path through the kit's clock gate, so its two rows are undecided
    assert done.returncode == 3, done.stdout + done.stderr
    with open(tmp_path / "timed_paths.csv") as handle:
        table = list(csv.DictReader(handle))
    assert [(row["path"], row["edge"], row["delay"]) for row in table] == [m.key for m in timed_paths.MEASURED]
    assert [row["ok"] for row in table] == ["True"] * 4 + ["False"] * 2 + ["True"] * 4
    assert all(float(row["spice_ps"]) > 0 for row in table)
    lines = done.stdout.splitlines()
    assert lines[-5:] == ["flop paths: 4 of 4 within 10 %", "clock gate paths: 0 of 2 within 10 %, 2 undecided",
                          "latch paths: 4 of 4 within 10 %", "timed paths: 8 of 10 paths within 10 %",
                          "timed paths: FAIL, 2 of 10 paths undecided"]


def test_unconstrained_report_of_a_library_without_setup_is_read():
    from umpire_sheets.gates.timed_paths import arrival, parse_report

    paths = parse_report((CASES / "sta_report_unconstrained.txt").read_text())
    assert arrival(paths, "clk", "ff2/D", "rise") == pytest.approx(57.537)
    assert arrival(paths, "rstn", "ff2/D", "rise") == pytest.approx(67.462)


def without_cell(text, cell):
    """The Liberty text with one cell group cut out, braces counted from its opening line."""
    start = text.index(f"cell ({cell})")
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[:start] + text[index + 1:]
    raise AssertionError(f"{cell} has no closing brace")


def test_sample_and_kit_liberty_read_together(tmp_path):
    kit = tmp_path / "kit_without_flop.lib"
    kit.write_text(without_cell(Path(liberty_path("TT")).read_text(), timed_paths.CELL))
    sample = Path(timed_paths.ROOT) / "lib" / "TT" / "DFFASRHQNx1_ASAP7_75t_R.sample.lib"
    assert timed_paths.liberty_cells([sample, kit])[timed_paths.CELL] == sample
    values = sta_arrivals(timed_paths.run_sta([sample, kit], 20.0, 2.0))
    assert all(isinstance(values[key], float) for key in FLOP_KEYS + NEW_KEYS[2:])


def test_opensta_missing_fails(monkeypatch):
    monkeypatch.setattr(timed_paths.shutil, "which", lambda name: None)
    with pytest.raises(GateError, match="not on PATH"):
        timed_paths.run_sta(STUBS, 20.0, 2.0)
