from pathlib import Path

import pytest

from umpire_sheets.gates import yosys_map
from umpire_sheets.gates.yosys_map import CELL, MappingError, cell_counts, check_counts, check_messages
from umpire_sheets.kit.paths import liberty_path

CASES = Path(__file__).parent / "cases" / "yosys"
STAT = (CASES / "stat.json").read_text()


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
    counts = cell_counts(STAT)
    assert counts[CELL] == 1
    check_counts(counts)


def test_garbled_stat_fails():
    with pytest.raises(MappingError, match="cannot be read"):
        cell_counts(STAT.replace('"num_cells_by_type": {', '"num_cells_by_type": [', 1))


def test_missing_module_fails():
    with pytest.raises(MappingError, match="cannot be read"):
        cell_counts(STAT.replace('"\\\\flops"', '"\\\\other"'))


def test_missing_cell_fails():
    with pytest.raises(MappingError, match="missing"):
        check_counts({"$_NOT_": 2, "DFFHQNx1_ASAP7_75t_R": 2})


def test_unmapped_flop_fails():
    with pytest.raises(MappingError, match="unmapped"):
        check_counts({CELL: 1, "$_DFFSR_PNN_": 1})


# real runs

def test_kit_liberty_maps(tmp_path):
    yosys_map.check(liberty_path("TT"), tmp_path)
    assert CELL in (tmp_path / "flops_mapped.v").read_text()


def test_liberty_without_the_cell_fails(tmp_path):
    with pytest.raises(MappingError, match="cannot be legalized"):
        yosys_map.check(CASES / "inverter_only.lib", tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="no such file"):
        yosys_map.check(tmp_path / "none.lib", tmp_path)
