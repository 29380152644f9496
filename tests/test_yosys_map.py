from pathlib import Path

import pytest
from kinds import KINDS

from umpire_sheets import cli
from umpire_sheets.gates import yosys_map
from umpire_sheets.gates.yosys_map import (CELLS, FLOP_CELLS, NAMED_CELLS, MappingError, cell_counts, check_counts,
                                           check_messages, held_cells, runs)
from umpire_sheets.kit.paths import liberty_path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "yosys"
STAT = (CASES / "stat.json").read_text()
SAMPLE = ROOT / "lib" / "TT" / "DFFASRHQNx1_ASAP7_75t_R.sample.lib"
ASYNC, PLAIN = FLOP_CELLS


# messages

def test_expected_warning_passes():
    check_messages("Warning: Complex async reset for dff `\\q_async'.\n")


def test_other_warning_fails():
    with pytest.raises(MappingError, match="warning"):
        check_messages("Warning: Complex async reset for dff `\\q_async'.\n"
                       "Warning: Found unsupported expression 'IQN ^ D' in pin attribute of cell\n")


def test_error_fails():
    with pytest.raises(MappingError, match="Syntax error in liberty file"):
        check_messages("ERROR: Syntax error in liberty file on line 376.\n")


# stat report

def test_recorded_stat():
    counts = cell_counts(STAT, "flops")
    assert counts[ASYNC] == 1
    check_counts(counts, [ASYNC])


def test_garbled_stat_fails():
    with pytest.raises(MappingError, match="cannot be read"):
        cell_counts(STAT.replace('"num_cells_by_type": {', '"num_cells_by_type": [', 1), "flops")


def test_missing_module_fails():
    with pytest.raises(MappingError, match="cannot be read"):
        cell_counts(STAT, "named")


def test_missing_cell_fails():
    with pytest.raises(MappingError, match=f"^{PLAIN} missing"):
        check_counts(cell_counts(STAT, "flops"), FLOP_CELLS)


def test_one_of_the_named_cells_missing_fails():
    counts = {cell: 1 for cell in NAMED_CELLS[1:]}
    check_counts(counts, NAMED_CELLS[1:])
    with pytest.raises(MappingError, match=f"^{NAMED_CELLS[0]} missing"):
        check_counts(counts, NAMED_CELLS)


def test_unmapped_flop_fails():
    with pytest.raises(MappingError, match="unmapped"):
        check_counts({ASYNC: 1, "$_DFFSR_PNN_": 1}, [ASYNC])


# libraries and runs

def test_kit_holds_every_cell():
    assert held_cells(liberty_path("TT")) == list(CELLS)


def test_library_without_the_cells_fails():
    with pytest.raises(MappingError, match="inverter_only.lib: holds none of"):
        held_cells(CASES / "inverter_only.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="no such file"):
        held_cells(tmp_path / "none.lib")


def test_runs_by_library(kinds_libraries):
    assert runs([SAMPLE]) == [("flops", [SAMPLE], [ASYNC])]
    latches = [kinds_libraries[cell] for cell in ("DLLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R")]
    assert runs(latches) == [("named", latches, ["DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"])]
    every = [kinds_libraries[cell] for cell in KINDS]
    assert runs(every) == [("flops", every[:2], list(FLOP_CELLS)), ("named", every[2:], list(NAMED_CELLS))]


def test_one_library_without_the_cells_fails(kinds_libraries):
    with pytest.raises(MappingError, match="inverter_only.lib"):
        runs([kinds_libraries[ASYNC], CASES / "inverter_only.lib"])


# real runs

def test_sample_maps(tmp_path):
    assert yosys_map.check([SAMPLE], tmp_path) == [ASYNC]
    assert ASYNC in (tmp_path / "flops_mapped.v").read_text()
    assert not (tmp_path / "named_mapped.v").exists()


def test_every_kind_maps(kinds_libraries, tmp_path):
    assert yosys_map.check([SAMPLE, *kinds_libraries.values()], tmp_path) == list(CELLS)
    flops = (tmp_path / "flops_mapped.v").read_text()
    assert all(cell in flops for cell in FLOP_CELLS)
    named = (tmp_path / "named_mapped.v").read_text()
    assert all(cell in named for cell in NAMED_CELLS)


def test_plain_flop_alone_maps(kinds_libraries, tmp_path):
    assert yosys_map.check([kinds_libraries[PLAIN]], tmp_path) == [PLAIN]


def test_kit_maps_the_plain_flop_elsewhere(tmp_path):
    # the kit has other plain flops, and dfflibmap takes one with a Q output
    with pytest.raises(MappingError, match=f"^{PLAIN} missing from the mapped netlist"):
        yosys_map.check([liberty_path("TT")], tmp_path)


def test_unreadable_library_fails(kinds_libraries, tmp_path):
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(kinds_libraries["DHLx1_ASAP7_75t_R"].read_text()[:-4])
    with pytest.raises(MappingError, match="yosys error"):
        yosys_map.check([truncated], tmp_path)


def test_renamed_pin_fails(kinds_libraries, tmp_path):
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(kinds_libraries["ICGx2_ASAP7_75t_R"].read_text().replace("pin (ENA)", "pin (EN)"))
    with pytest.raises(MappingError, match="does not have a port named 'ENA'"):
        yosys_map.check([renamed], tmp_path)


# command

def test_a_library_without_the_cells_is_refused_in_one_line(capsys, tmp_path):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["yosys", str(SAMPLE), str(CASES / "inverter_only.lib"), "--out-dir", str(tmp_path)])
    assert stopped.value.code == 2
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err.count("\n") == 1 and printed.err.startswith("yosys map: ")
    assert not list(tmp_path.iterdir())


def test_a_failed_mapping_fails_in_one_line(capsys, tmp_path, monkeypatch):
    def unmapped(*arguments):
        raise yosys_map.MappingError("flip-flops left unmapped after dfflibmap: $_DFF_P_")

    monkeypatch.setattr(yosys_map, "run_yosys", unmapped)
    with pytest.raises(SystemExit) as stopped:
        cli.main(["yosys", str(SAMPLE), "--out-dir", str(tmp_path)])
    assert stopped.value.code == 1
    assert capsys.readouterr().out == "yosys map: FAIL: flip-flops left unmapped after dfflibmap: $_DFF_P_\n"


def test_command_passes(capsys, kinds_libraries, tmp_path):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["yosys", str(SAMPLE), str(kinds_libraries["ICGx2_ASAP7_75t_R"]), "--out-dir", str(tmp_path)])
    assert stopped.value.code == 0
    assert capsys.readouterr().out == f"yosys map: pass ({ASYNC}, ICGx2_ASAP7_75t_R in the netlists)\n"
