import argparse
import json
import os
import shutil
from pathlib import Path

import pytest

from umpire_sheets import char, cli, floating, solver, study
from umpire_sheets.gates import sweep, timed_paths, unseen
from umpire_sheets.options import jobs
from umpire_sheets.liberty.grids import load as load_grids
from umpire_sheets.spice.cache import Cache, CacheError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SAMPLE = str(ROOT / "lib" / "TT" / "DFFASRHQNx1_ASAP7_75t_R.sample.lib")
TRUNCATED = str(CASES / "liberty" / "truncated.lib")
CORES = len(os.sched_getaffinity(0))
PATH_LIBS = [str(ROOT / "lib" / "TT" / f"{cell}_ASAP7_75t_R.lib") for cell in ("DHLx1", "ICGx2")]
SIMULATING = [["char"], ["unseen", SAMPLE], ["sweep", SAMPLE], ["paths", SAMPLE, *PATH_LIBS], ["tmax"], ["abstol"],
              ["floating"]]


def one_error(capsys, argv):
    """Runs the command, which must stop with exit 2 and one stderr line; returns that line."""
    assert cli.main(argv) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("umpire-sheets: ")
    return lines[0]


# cells file

def test_missing_cells_file(tmp_path, capsys):
    path = tmp_path / "none.txt"
    line = one_error(capsys, ["char", "--cells", str(path), "--out", str(tmp_path / "out")])
    assert str(path) in line


@pytest.mark.parametrize("text", ["", "\n\n", "# DFFASRHQNx1\n  # only comments\n\n"])
def test_cells_file_without_a_cell(tmp_path, capsys, text):
    path = tmp_path / "cells.txt"
    path.write_text(text)
    line = one_error(capsys, ["char", "--cells", str(path), "--out", str(tmp_path / "out")])
    assert str(path) in line and "no cell" in line
    assert not (tmp_path / "out").exists()


def test_cells_file_names_read(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# list\nDFFASRHQNx1  # sample\n\nDHLx1_ASAP7_75t_R\n")
    assert char.read_cells(path) == ["DFFASRHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]


# cell classes without a planner

@pytest.mark.parametrize("short, kind", [("DFFLQNx1", "falling-edge flip-flop"), ("DFFLQNx2", "falling-edge flip-flop")])
def test_cell_without_a_planner_is_refused(tmp_path, capsys, short, kind):
    # the sample cell comes first, so the refusal must come before any cell is simulated
    path = tmp_path / "cells.txt"
    path.write_text(f"DFFASRHQNx1\n{short}\n")
    line = one_error(capsys, ["char", "--cells", str(path), "--out", str(tmp_path / "out"), "--jobs", "1"])
    assert line == f"umpire-sheets: {short}_ASAP7_75t_R: a {kind}; the {kind} class is not built yet"


def test_arcs_selecting_nothing_stops_before_any_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(char, "execute", lambda *args: pytest.fail("simulated"))
    line = one_error(capsys, ["char", "--sample", "--arcs", "NOKIT/*", "--out", str(tmp_path / "out"), "--jobs", "1"])
    assert "--arcs NOKIT/* selects no table" in line


def test_grid_without_a_kit_template_stops_before_any_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(char, "execute", lambda *args: pytest.fail("simulated"))
    grids = tmp_path / "grids.toml"
    text = (ROOT / "lib" / "grids.toml").read_text()
    grids.write_text(text.replace("[TT.constraint_template_7x7]", "[TT.renamed_template]"))
    with pytest.raises(char.InputError, match="constraint_template_7x7"):
        char.characterise("TT", [char.SAMPLE_CELL], tmp_path / "out", 1, sample=True, grids_path=str(grids),
                          cache_path=str(tmp_path / "cache.sqlite"))


# grids corners

@pytest.mark.parametrize("corners", ["nokit", "TT,nokit", "TT,"])
def test_grids_unknown_corner(tmp_path, capsys, corners):
    out = tmp_path / "grids.toml"
    line = one_error(capsys, ["grids", "--corners", corners, "--out", str(out)])
    assert "unknown corner" in line and repr(corners.split(",")[-1]) in line
    assert not out.exists()


def test_grids_corner_names_as_char_takes_them(tmp_path):
    written = {}
    for corners in ("TT", "tt"):
        out = tmp_path / f"{corners}.toml"
        assert cli.main(["grids", "--corners", corners, "--out", str(out)]) == 0
        written[corners] = out.read_text()
    assert written["tt"] == written["TT"]
    assert "[TT.constraint_template_7x7]" in written["tt"]


def test_grids_unwritable_output(tmp_path, capsys):
    out = tmp_path / "none" / "grids.toml"
    assert str(out) in one_error(capsys, ["grids", "--corners", "TT", "--out", str(out)])


# gates

@pytest.mark.parametrize("gate", ["unseen", "sweep"])
@pytest.mark.parametrize("case", ["missing", "empty", "truncated"])
def test_gate_on_bad_liberty(tmp_path, capsys, gate, case):
    path = {"missing": str(tmp_path / "none.lib"), "empty": str(tmp_path / "empty.lib"), "truncated": TRUNCATED}[case]
    (tmp_path / "empty.lib").write_text("")
    line = one_error(capsys, [gate, path, "--jobs", "1", "--out", str(tmp_path / "gates")])
    assert path in line
    assert not (tmp_path / "gates").exists()


@pytest.mark.parametrize("gate", ["unseen", "sweep"])
@pytest.mark.parametrize("option, value, shown", [("--corner", "nokit", "'nokit'"), ("--cell", "NOKIT", "NOKIT_ASAP7_75t_R")])
def test_gate_on_bad_corner_or_cell(tmp_path, capsys, gate, option, value, shown):
    line = one_error(capsys, [gate, SAMPLE, option, value, "--jobs", "1", "--out", str(tmp_path)])
    assert shown in line


@pytest.mark.parametrize("gate", ["unseen", "sweep"])
def test_gate_without_flow_home(tmp_path, capsys, monkeypatch, gate):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    line = one_error(capsys, [gate, SAMPLE, "--jobs", "1", "--out", str(tmp_path)])
    assert "FLOW_HOME is not set" in line


@pytest.mark.parametrize("gate", ["unseen", "sweep"])
def test_gate_refuses_cell_without_a_planner(tmp_path, capsys, gate):
    line = one_error(capsys, [gate, SAMPLE, "--cell", "DFFLQNx1", "--jobs", "1", "--out", str(tmp_path)])
    assert line.endswith("DFFLQNx1_ASAP7_75t_R: a falling-edge flip-flop; the falling-edge flip-flop class is not built yet")


def test_sweep_only_without_an_entry(tmp_path, capsys):
    assert "--only nokit" in one_error(capsys, ["sweep", SAMPLE, "--only", "nokit", "--out", str(tmp_path)])


def test_sweep_liberty_without_a_swept_table(tmp_path, capsys):
    # a Liberty that holds the cell with none of the swept tables stops before the first run
    line = one_error(capsys, ["sweep", str(CASES / "liberty" / "made_up_dffasrhqn.lib"), "--jobs", "1",
                              "--out", str(tmp_path)])
    assert "made_up_dffasrhqn.lib" in line


def test_unexpected_error_keeps_its_traceback(monkeypatch, tmp_path):
    def broken(*arguments, **keywords):
        raise RuntimeError("not an input error")

    monkeypatch.setattr(unseen, "check", broken)
    with pytest.raises(RuntimeError):
        cli.main(["unseen", SAMPLE, "--out", str(tmp_path)])
    monkeypatch.setattr(cli, "command_trace", broken)
    with pytest.raises(RuntimeError):
        cli.main(["trace", "x", "--out", str(tmp_path)])


def test_interrupt_outside_a_pool_is_one_line(monkeypatch, tmp_path, capsys):
    def interrupted(*arguments, **keywords):
        raise KeyboardInterrupt

    monkeypatch.setattr(timed_paths, "check", interrupted)
    assert cli.main(["paths", SAMPLE, *PATH_LIBS, "--out-dir", str(tmp_path)]) == 130
    assert capsys.readouterr().err == "umpire-sheets: interrupted\n"


# output folder

@pytest.mark.parametrize("below", ["", "sub"])
def test_output_under_a_file(tmp_path, capsys, below):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    out = blocker / below if below else blocker
    line = one_error(capsys, ["char", "--out", str(out), "--jobs", "1"])
    assert f"{blocker} is a file" in line


@pytest.mark.parametrize("made", [False, True])
def test_output_folder_is_checked_and_not_made(tmp_path, made):
    if made:
        (tmp_path / "out" / "TT").mkdir(parents=True)
    assert cli.output_folder(tmp_path / "out", "tt") == tmp_path / "out" / "TT"
    assert (tmp_path / "out").exists() == made


def test_refused_run_leaves_no_output_folder(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("DFFLQNx1\n")
    one_error(capsys, ["char", "--cells", str(cells), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


# --jobs

@pytest.mark.parametrize("text, value", [("1", 1), ("2", 2), ("16", 16)])
def test_jobs_accepts_a_positive_count(text, value):
    assert jobs(text) == value


@pytest.mark.parametrize("text", ["0", "-1", "three", "2.5", ""])
def test_jobs_refuses_anything_else(text):
    with pytest.raises(argparse.ArgumentTypeError):
        jobs(text)


@pytest.mark.parametrize("argv", SIMULATING, ids=lambda argv: argv[0])
@pytest.mark.parametrize("value", ["0", "three"])
def test_every_simulating_command_refuses_bad_jobs(capsys, argv, value):
    with pytest.raises(SystemExit) as raised:
        cli.main(argv + ["--jobs", value])
    assert raised.value.code == 2
    assert "argument --jobs" in capsys.readouterr().err.strip().splitlines()[-1]


@pytest.fixture
def workers(monkeypatch):
    """The worker count each command hands on, with its simulation replaced by a stub."""
    found = {}
    row = {"ok": True, "outcome": "within", "note": ""}

    def characterise(corner, cells, out, count, *rest, **options):
        found["char"] = count

    def unseen_check(liberty, corner, cell, count, out):
        found["unseen"] = count
        return [row | {"table": "t", "point": (1.0,), "direct_ps": 1.0, "liberty_ps": 1.0, "error_ps": 0.0}]

    def sweep_check(liberty, corner, cell, count, entries, out, gate):
        found["sweep"] = count
        return [row | {"kind": "pulse", "cell": cell, "table": "t", "at": (1.0,), "liberty_ps": 1.0, "sweep_ps": 1.0,
                       "reference_ps": 50.0, "reference_band_ps": 60.0, "largest_readback_shift_ps": 0.0, "runs": 1}]

    def study_run(corner, count):
        found["tmax"] = count
        return [{"tmax_ps": 1.0, "quantity": "q", "value_ps": 1.0, "reference_ps": 1.0, "error_ps": 0.0}]

    def abstol_run(corner, count, cells):
        found["abstol"] = count
        return [{"cell": "c", "kind": "delay", "quantity": "q", "default_ps": 1.0, "chosen_ps": 1.0, "difference_ps": 0.0,
                 "limit_ps": 0.01, "ok": True, "note": ""}]

    def floating_run(corner, count, candidates, out, abstol):
        found["floating"] = count
        summary = {"floating_ff": 0.0, "runs": 1, "failed_runs": 0, "failed_jobs": 0, "cpu_s_capacitance": 1.0,
                   "cpu_s_delay": 1.0, "iterations_per_point": 2.0, "wall_s": 1.0, "workers": count, "errors": "",
                   "failures": "", "delay_change_ps": None, "capacitance_change_ff": None}
        row = {"floating_ff": 0.0, "quantity": "q", "converged": True, "value": 1.0, "next_ff": None, "change": None}
        return [summary], [row], [{"floating_ff": 0.0, "job": "j", "key": "k", "ok": True}]

    def paths_check(liberty, out_dir, slew_ps, load_ff):
        found["paths"] = None
        raise timed_paths.GateError("stub")

    monkeypatch.setattr(char, "characterise", characterise)
    monkeypatch.setattr(unseen, "check", unseen_check)
    monkeypatch.setattr(sweep, "check", sweep_check)
    monkeypatch.setattr(study, "run", study_run)
    monkeypatch.setattr(solver, "run", abstol_run)
    monkeypatch.setattr(floating, "run", floating_run)
    monkeypatch.setattr(timed_paths, "check", paths_check)
    return found


@pytest.mark.parametrize("given, expected", [([], CORES), (["--jobs", "1"], 1), (["--jobs", "3"], 3)])
def test_jobs_reach_the_workers(tmp_path, workers, given, expected):
    for argv in SIMULATING:
        out = ["--out-dir" if argv[0] == "paths" else "--out", str(tmp_path / argv[0])]
        try:
            assert cli.main(argv + out + given) == 0
        except SystemExit as stopped:
            # the paths stub stops the gate, undecided, after the options are read
            assert argv[0] == "paths" and stopped.code == 3
    assert workers == {"char": expected, "unseen": expected, "sweep": expected, "tmax": expected, "abstol": expected,
                       "floating": expected, "paths": None}


# trace

def trace_folder(tmp_path, content):
    (tmp_path / "TT").mkdir()
    path = tmp_path / "TT" / "CELL.trace.json"
    path.write_text(content)
    return path


GOOD = {"jobs": {"RESETN/recovery_rising": [
    {"at": [20.0, 20.0], "value": 12.5, "bracket": [12.0, 12.5], "root": 12.2, "reference": "a" * 64,
     "runs": [[12.0, False, -0.1, "b" * 64], [12.5, True, 0.1, "c" * 64]]}],
    "CLK/capacitance": [{"at": "CLK", "value": [0.5, 0.6], "runs": ["d" * 64]}]}}


@pytest.mark.parametrize("pattern", ["RESETN/recovery_rising", "*/recovery_*"])
def test_trace_prints_a_good_file(tmp_path, capsys, pattern):
    path = trace_folder(tmp_path, json.dumps(GOOD))
    assert cli.main(["trace", pattern, "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == f"{path}: RESETN/recovery_rising"
    assert printed[1] == "  at [20.0, 20.0]: 12.500 ps, bracket [12.000, 12.500], root 12.200, 2 runs, reference aaaaaaaaaaaa"
    assert len(printed) == 4


def test_trace_names_a_removal_judged_on_its_output_alone(tmp_path):
    removal = {"jobs": {"RESETN/removal_rising": [dict(GOOD["jobs"]["RESETN/recovery_rising"][0], reference="")]}}
    path = trace_folder(tmp_path, json.dumps(removal))
    assert cli.trace_lines(path, "RESETN/removal_rising")[1].endswith("2 runs, judged on the output alone")


def test_trace_matches_a_table_name_whole(tmp_path):
    found = {"SETN/capacitance": [{"at": "SETN", "value": [0.5, 0.6], "runs": ["d" * 64]}],
             "RESETN/capacitance": [{"at": "RESETN", "value": [0.5, 0.6], "runs": ["e" * 64]}],
             "RESETN/recovery_rising": [GOOD["jobs"]["RESETN/recovery_rising"][0] | {"bracket": [34.495000000000005, 34.99]}]}
    path = tmp_path / "CELL.trace.json"
    path.write_text(json.dumps({"jobs": found}))
    assert [line for line in cli.trace_lines(path, "SETN/capacitance") if line.startswith(str(path))] == [f"{path}: SETN/capacitance"]
    assert "bracket [34.495, 34.990]" in cli.trace_lines(path, "RESETN/recovery_rising")[1]
    assert cli.trace_lines(path, "recovery") == []


@pytest.mark.parametrize("content", [
    json.dumps(GOOD)[:-10],
    "",
    "[]",
    json.dumps({"jobs": []}),
    json.dumps({"runs": {}}),
    json.dumps({"jobs": {"RESETN/recovery_rising": "abc"}}),
    json.dumps({"jobs": {"RESETN/recovery_rising": [{"at": 1, "value": 1}]}}),
    json.dumps({"jobs": {"RESETN/recovery_rising": [GOOD["jobs"]["RESETN/recovery_rising"][0] | {"root": "x"}]}}),
    json.dumps({"jobs": {"RESETN/recovery_rising": [GOOD["jobs"]["RESETN/recovery_rising"][0] | {"runs": [[1.0]]}]}}),
], ids=["truncated", "empty", "list", "jobs-list", "no-jobs", "entries-text", "no-runs", "root-text", "short-run"])
def test_trace_on_a_bad_file(tmp_path, capsys, content):
    path = trace_folder(tmp_path, content)
    assert str(path) in one_error(capsys, ["trace", "*recovery*", "--out", str(tmp_path)])


def test_trace_without_a_match(tmp_path, capsys):
    trace_folder(tmp_path, json.dumps(GOOD))
    assert "nokit" in one_error(capsys, ["trace", "nokit", "--out", str(tmp_path)])


# cache

def test_malformed_cache_names_the_file(tmp_path):
    path = tmp_path / "cache.sqlite"
    shutil.copy(CASES / "measure" / "not_a_cache.sqlite", path)
    with pytest.raises(CacheError) as raised:
        Cache(str(path))
    assert str(path) in str(raised.value) and "delete" in str(raised.value)


def test_malformed_cache_stops_a_gate_in_one_line(tmp_path, capsys, monkeypatch):
    # the cache and grid paths are relative to the working folder
    (tmp_path / "lib").mkdir()
    shutil.copy(ROOT / "lib" / "grids.toml", tmp_path / "lib" / "grids.toml")
    shutil.copy(ROOT / "lib" / "storage_nodes.toml", tmp_path / "lib" / "storage_nodes.toml")
    shutil.copy(ROOT / "lib" / "history.toml", tmp_path / "lib" / "history.toml")
    shutil.copy(ROOT / "lib" / "clock.toml", tmp_path / "lib" / "clock.toml")
    (tmp_path / "build").mkdir()
    shutil.copy(CASES / "measure" / "not_a_cache.sqlite", tmp_path / "build" / "cache.sqlite")
    monkeypatch.chdir(tmp_path)
    line = one_error(capsys, ["unseen", SAMPLE, "--jobs", "1", "--out", str(tmp_path / "gates")])
    assert "build/cache.sqlite" in line and "delete" in line


@pytest.mark.parametrize("cell, kind", [("DHLx1", "latch"), ("ICGx2", "clock gate"), ("DFFHQNx2", "flip-flop")])
def test_sweep_refuses_a_cell_of_another_class(tmp_path, capsys, cell, kind):
    liberty = str(ROOT / "lib" / "TT" / f"{cell}_ASAP7_75t_R.lib")
    line = one_error(capsys, ["sweep", liberty, "--cell", cell, "--jobs", "1", "--out", str(tmp_path / "out")])
    assert line.endswith(f"{cell}_ASAP7_75t_R: the sweep judges the recovery, removal and pulses of an asynchronous "
                         f"flip-flop, and this cell is a {kind}")
    assert not (tmp_path / "out").exists()


# an output folder under a file is refused before any run, by the option parser

@pytest.mark.parametrize("argv, option", [
    (["unseen", SAMPLE], "--out"), (["sweep", SAMPLE], "--out"), (["paths", SAMPLE, *PATH_LIBS], "--out-dir"),
    (["yosys", SAMPLE], "--out-dir"), (["kit", SAMPLE], "--out"), (["tmax"], "--out"), (["abstol"], "--out"),
    (["floating"], "--out"),
])
def test_an_output_folder_under_a_file_is_refused(tmp_path, capsys, monkeypatch, argv, option):
    def no_run(*arguments, **keywords):
        raise AssertionError("a run started")

    for module, name in ((unseen, "check"), (sweep, "check"), (timed_paths, "check")):
        monkeypatch.setattr(module, name, no_run)
    (tmp_path / "file").write_text("")
    with pytest.raises(SystemExit) as stopped:
        cli.main([*argv, option, str(tmp_path / "file" / "out")])
    assert stopped.value.code == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    lines = printed.err.strip().splitlines()
    assert len(lines) == 1 and "is a file, so the folder cannot be made" in lines[0]
    assert lines[0].startswith(f"umpire-sheets {argv[0]}: ")


def test_a_bad_option_is_one_line(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["char", "--jobs", "none"])
    assert stopped.value.code == 2
    printed = capsys.readouterr()
    assert printed.out == "" and len(printed.err.strip().splitlines()) == 1


def test_trace_of_a_committed_sample_entry_rebuilds_its_table(tmp_path, capsys):
    table = "SETN/min_pulse_width/fall_constraint/(CLK * RESETN)"
    committed = tmp_path / "lib" / "TT" / Path(SAMPLE).name
    committed.parent.mkdir(parents=True)
    shutil.copy(SAMPLE, committed)
    argv = ["trace", table, "--out", str(tmp_path / "lib"), "--rebuild", str(tmp_path / "rebuilt"),
            "--cache", str(tmp_path / "cache.sqlite"), "--jobs", "1"]
    assert cli.main(argv) == 0
    shown = capsys.readouterr().out.splitlines()
    assert f"{tmp_path / 'rebuilt' / 'TT' / 'DFFASRHQNx1_ASAP7_75t_R.sample.arcs.trace.json'}: {table}" in shown
    # one traced entry for each slew of the committed pulse grid
    slews = load_grids("lib/grids.toml", "TT")["mpw_constraint_template_7x7"][0]
    assert len(slews) == 13
    assert sum(line.startswith("  at [") and "bracket [" in line for line in shown) == len(slews)
    assert shown[-1] == f"trace: the rebuilt tables equal {committed}"

    # a committed value the rebuild does not give fails
    text = committed.read_text()
    start = text.index('when : "(CLK * RESETN)";', text.index("pin (SETN)"))
    values = text.index("values (", start)
    first = text[values:].split('"')[1].split(",")[0].strip()
    committed.write_text(text[:values] + text[values:].replace(first, f"{float(first) + 1.0:.5g}", 1))
    assert cli.main(argv) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"trace: FAIL, the rebuilt {table} differs from {committed}"
