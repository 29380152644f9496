import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from umpire_sheets.gates import timed_paths
from umpire_sheets.gates.timed_paths import GateError, arrival, compare, parse_report, rows, sta_arrivals
from umpire_sheets.kit.paths import liberty_path

CASES = Path(__file__).parent / "cases" / "timed_paths"
REPORT = (CASES / "sta_report.txt").read_text()
CLK_FALL = ("CLK->QN", "fall", "max")
CLK_RISE = ("CLK->QN", "rise", "max")
RESET_MAX = ("RESETN->QN", "rise", "max")
RESET_MIN = ("RESETN->QN", "rise", "min")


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
    assert [row["ok"] for row in table] == [True, False, True, False]
    assert table[1]["sta_ps"] is None and "no path" in table[1]["note"]
    assert "no ngspice number" in table[3]["note"]
    assert [row["delay"] for row in table] == ["max", "max", "max", "min"]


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
    assert [row["ok"] for row in rows(values, {key: 60.0 for key in values})] == [True, True, False, False]


def test_missing_min_path_fails_the_min_row():
    max_only = REPORT[:REPORT.rindex("Startpoint: rstn")] + "No paths found.\n"
    values = sta_arrivals(max_only)
    assert values[RESET_MAX] == pytest.approx(67.488)
    assert isinstance(values[RESET_MIN], GateError)
    spice = {CLK_FALL: 57.483, CLK_RISE: 56.109, RESET_MAX: 65.294, RESET_MIN: 51.976}
    table = rows(values, spice)
    assert [row["ok"] for row in table] == [True, True, True, False]
    assert table[3]["sta_ps"] is None and "min path" in table[3]["note"]


def test_warning_fails():
    with pytest.raises(GateError, match="Warning 366"):
        sta_arrivals((CASES / "sta_report_warning.txt").read_text())


# transistor-level measurement

def test_missing_crossing_fails():
    time = np.linspace(0, timed_paths.STOP_PS * 1e-12, int(timed_paths.STOP_PS) + 1)
    clock = np.where((time > 300e-12) & (time < 550e-12), 0.7, 0.0)
    waves = {"time": time, "v(clk)": clock, "v(rstn)": np.full_like(time, 0.7), "v(ff2d)": np.full_like(time, 0.7)}
    values = timed_paths.measure(waves, 0.7, 20.0)
    assert all(isinstance(value, GateError) for value in values.values())


def clock_to_d(delay_ps):
    """A clock rise through 50 % at 300 ps and ff2/D falling through 50 % delay_ps later."""
    time = np.linspace(0, timed_paths.STOP_PS * 1e-12, 10 * int(timed_paths.STOP_PS) + 1)
    clock = np.interp(time, [290e-12, 310e-12], [0.0, 0.7])
    middle = (300.0 + delay_ps) * 1e-12
    data = np.interp(time, [middle - 1e-12, middle + 1e-12], [0.7, 0.0])
    return {"time": time, "v(clk)": clock, "v(rstn)": np.full_like(time, 0.7), "v(ff2d)": data}


def test_crossing_inside_window_is_measured():
    values = timed_paths.measure(clock_to_d(199.0), 0.7, 20.0)
    assert values[CLK_FALL] == pytest.approx(199.0, abs=1e-6)


def test_crossing_past_window_fails():
    values = timed_paths.measure(clock_to_d(201.0), 0.7, 20.0)
    assert isinstance(values[CLK_FALL], GateError)


@pytest.mark.parametrize("ports", [["VSS", "VDD", "CLK", "D", "RESETN", "SETN", "Q"],
                                   ["VSS", "VDD", "CLK", "D", "RESETN", "QN"]])
def test_deck_refuses_other_ports(ports):
    with pytest.raises(GateError, match="has ports"):
        timed_paths.deck("cell.sp", ports, 0.7, 25, "models.pm", {}, 2.0)


def test_deck_follows_subckt_order():
    ports = ["QN", "VSS", "VDD", "CLK", "D", "RESETN", "SETN"]
    text = timed_paths.deck("cell.sp", ports, 0.7, 25, "models.pm", {}, 2.0)
    assert f"xff1 ff2d 0 vdd clk d rstn setn {timed_paths.CELL}" in text
    assert f"xff2 q 0 vdd clk ff2d rstn2 setn {timed_paths.CELL}" in text


# stimulus limits

@pytest.mark.parametrize("slew_ps", [0.0, timed_paths.MAX_SLEW_PS + 0.1])
def test_slew_past_limit_fails(tmp_path, slew_ps):
    with pytest.raises(GateError, match="slew"):
        timed_paths.check(liberty_path("TT"), tmp_path, slew_ps=slew_ps)


def test_slew_at_limit_is_accepted(tmp_path):
    # the guard lets it through, so the missing Liberty is what stops it
    with pytest.raises(GateError, match="no such file"):
        timed_paths.check(tmp_path / "none.lib", tmp_path, slew_ps=timed_paths.MAX_SLEW_PS)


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
        timed_paths.check(tmp_path / "none.lib", tmp_path, slew_ps=slew_ps, load_ff=load_ff)


@pytest.mark.parametrize("slew_ps, load_ff, reason", [(-0.1, 2.0, "slew"), (0.0, 2.0, "slew"), (80.1, 2.0, "slew"),
                                                      (20.0, -0.1, "load")])
def test_stimulus_past_limits_is_refused(tmp_path, no_opensta, slew_ps, load_ff, reason):
    with pytest.raises(GateError, match=reason):
        timed_paths.check(tmp_path / "none.lib", tmp_path, slew_ps=slew_ps, load_ff=load_ff)


def test_largest_slew_keeps_clock_ramps_clear_of_data_ramps():
    # at 80 ps a ramp takes 100 ps, so a clock ramp ends 25 ps before the next D ramp starts
    edges = timed_paths.stimulus(timed_paths.MAX_SLEW_PS).edges
    clocks = [edge for edge in edges if edge.pin == "clk"]
    gaps = [edge.start - max(clock.end for clock in clocks if clock.at_ps < edge.at_ps)
            for edge in edges if edge.pin == "d"]
    assert min(gaps) == pytest.approx(25.0)
    for pin in timed_paths.INITIAL:
        timed_paths.stimulus(timed_paths.MAX_SLEW_PS).pwl(pin, 0.7)


# real runs

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit) as raised:
        timed_paths.main([str(tmp_path / "none.lib"), "--out-dir", str(tmp_path)])
    assert raised.value.code == 1


def test_kit_liberty_through_opensta():
    values = sta_arrivals(timed_paths.run_sta(liberty_path("TT"), 20.0, 2.0))
    assert all(isinstance(value, float) for value in values.values())


def test_gate_on_kit_liberty(tmp_path):
    # a separate process, because libngspice allows one session per process
    done = subprocess.run([sys.executable, "-m", "umpire_sheets.gates.timed_paths", str(liberty_path("TT")),
                           "--out-dir", str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    with open(tmp_path / "timed_paths.csv") as handle:
        table = list(csv.DictReader(handle))
    assert [(row["path"], row["edge"], row["delay"]) for row in table] == [m.key for m in timed_paths.MEASURED]
    assert all(row["ok"] == "True" for row in table)


def test_unconstrained_report_of_a_library_without_setup_is_read():
    from umpire_sheets.gates.timed_paths import arrival, parse_report

    paths = parse_report((CASES / "sta_report_unconstrained.txt").read_text())
    assert arrival(paths, "clk", "ff2/D", "rise") == pytest.approx(57.537)
    assert arrival(paths, "rstn", "ff2/D", "rise") == pytest.approx(67.462)
