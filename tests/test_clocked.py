import shutil

import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.gates import clocked, verdict
from umpire_sheets.liberty.reader import LibertyError
from umpire_sheets.measure.plan import Flop, Job, Latch
from umpire_sheets.measure.runner import Outcome
from umpire_sheets.options import InputError

FLOP = Flop("CLK", "D", "QN", None, None, ("CLK", "D"), "D", "IQN", ("IQ", "IQN"))
LATCH = Latch("CLK", "D", "Q", 0, "IQ", ("IQ", "IQN"), ("CLK", "D"))
CELL = "DFFASRHQNx1_ASAP7_75t_R"
ENTRY = (CELL, "D/setup_rising/(RESETN * SETN)/fall_constraint", (20.0, 20.0))


def setup_job(stored, group="fall_constraint", kind="setup"):
    return Job("D/setup_rising/fall_constraint", kind, "D", "CLK", f"{kind}_rising", group, None, None, (), "t",
               ((5.0,), (5.0,)), stored=stored)


def test_a_flip_flops_value_is_captured_by_one_clock_pulse_at_the_checks_own_levels():
    # D falls in the check, so D is 1 before it and the pulse captures QN = 0
    job = clocked.captured(FLOP, setup_job(0))
    assert job.prelude.start == () and job.prelude.toggles == ("CLK", "CLK")
    assert job.prelude.held == 0 and job.prelude.gap_ps == clocked.PULSE_GAP_PS
    assert job.history == clocked.CAPTURED_PS


def test_a_latch_is_closed_and_opened_again_by_its_clock_with_d_at_its_old_level():
    job = clocked.captured(LATCH, setup_job(None, group="rise_constraint"))
    assert job.prelude.toggles == ("CLK", "CLK") and job.prelude.held == 0


def test_a_hold_and_a_stored_value_that_the_levels_cannot_capture_are_refused():
    with pytest.raises(InputError, match="searches setups"):
        clocked.captured(FLOP, setup_job(0, kind="hold"))
    # D at 1 captures QN = 0, never the stored 1
    with pytest.raises(InputError, match="capture 0, not the stored 1"):
        clocked.captured(FLOP, setup_job(1))


def outcome(value, error=None):
    trace = [{"bracket": (value - 0.1, value), "runs": [(value, True, 0.0, "a" * 64)]}]
    return Outcome("x", np.array([value]), None, [] if error else trace, error=error)


@pytest.mark.parametrize("direct, liberty, wanted", [
    (3.0, 1.0, verdict.WITHIN), (3.001, 1.0, verdict.PAST),
    (1.0, 3.0, verdict.WITHIN), (1.0, 3.001, verdict.PAST),
])
def test_a_row_is_within_at_the_limit_and_past_just_beyond_it_on_either_side(direct, liberty, wanted):
    found = clocked.row(CELL, ENTRY[1], ENTRY[2], outcome(direct), liberty)
    assert found["outcome"] == wanted and found["error_ps"] == pytest.approx(liberty - direct)
    assert found["run"] == "a" * 12


def test_a_failed_search_is_undecided_never_a_pass():
    found = clocked.row(CELL, ENTRY[1], ENTRY[2], outcome(0.0, error="no offset passes"), 1.0)
    assert found["outcome"] == verdict.UNDECIDED and found["direct_ps"] is None
    assert verdict.status([verdict.WITHIN, found["outcome"]]) == verdict.UNDECIDED


@pytest.fixture(scope="module")
def setting():
    return char.Setting("TT", [CELL])


def test_the_whole_library_is_read_before_the_partial_one_and_a_missing_one_is_refused(tmp_path):
    (tmp_path / f"{CELL}.partial.lib").write_text("")
    assert clocked.release_path(tmp_path, CELL).name == f"{CELL}.partial.lib"
    (tmp_path / f"{CELL}.lib").write_text("")
    assert clocked.release_path(tmp_path, CELL).name == f"{CELL}.lib"
    with pytest.raises(InputError, match="no DFFHQNx2"):
        clocked.release_path(tmp_path, "DFFHQNx2_ASAP7_75t_R")


def test_a_library_without_the_table_and_a_garbled_one_fail(setting, tmp_path):
    # the sample holds no setup
    shutil.copy(f"lib/TT/{CELL}.sample.lib", tmp_path / f"{CELL}.lib")
    with pytest.raises(LibertyError, match="no table for D/setup_rising"):
        clocked.searches(setting, [ENTRY], tmp_path)
    (tmp_path / f"{CELL}.lib").write_text("library (x) { cell (")
    with pytest.raises(LibertyError):
        clocked.searches(setting, [ENTRY], tmp_path)
    with pytest.raises(InputError, match="no planned table"):
        clocked.searches(setting, [(CELL, "D/setup_rising/nowhen/fall_constraint", (20.0, 20.0))], "lib/TT")


def test_each_entry_is_hinted_and_looked_up_at_its_own_point(setting):
    (cell, ident, point, job, liberty), = clocked.searches(setting, [ENTRY], "lib/TT")
    assert job.index == ((20.0,), (20.0,)) and job.hint == liberty and job.width == clocked.WIDTH_PS
    assert job.ident.endswith("@20,20@captured") and job.history == clocked.CAPTURED_PS
