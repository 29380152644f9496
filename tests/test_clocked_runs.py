import os

import pytest

from umpire_sheets.gates import clocked, verdict

# SDFHx1's SE fall setup under (!D * SI), which the committed Liberty builds from the operating point
SCAN_SE_FALL = ("SDFHx1_ASAP7_75t_R", "SE/setup_rising/(!D * SI)/fall_constraint", (20.0, 20.0))


def _missed(entries):
    rows = clocked.check(workers=min(4, len(os.sched_getaffinity(0)), len(entries)), entries=entries)
    assert len(rows) == len(entries)
    return [(row["cell"], row["table"], row["point"], row["direct_ps"], row["liberty_ps"]) for row in rows
            if row["outcome"] != verdict.WITHIN]


def test_setups_after_a_clock_capture_agree_with_the_committed_liberty_within_2_ps():
    assert SCAN_SE_FALL in clocked.ENTRIES
    assert not _missed(tuple(entry for entry in clocked.ENTRIES if entry != SCAN_SE_FALL))


@pytest.mark.xfail(strict=True, reason="listed miss R76: SDFHx1's SE fall setup under (!D * SI) at (20, 20) ps is "
                                        "10.83 ps after a clock capture against 8.21 ps in version 0.6.2")
def test_the_scan_flops_se_fall_setup_under_its_second_state_agrees_after_a_clock_capture():
    assert not _missed((SCAN_SE_FALL,))
