import os

import pytest

from umpire_sheets.gates import clocked, verdict


@pytest.mark.xfail(strict=True, reason="listed miss R75: the committed setups were built from histories that no clock "
                   "edge sets, and lie 2.34 to 4.41 ps below a search after a clock capture at the check's own levels")
def test_setups_after_a_clock_capture_agree_with_the_committed_liberty_within_2_ps():
    rows = clocked.check(workers=min(4, len(os.sched_getaffinity(0))))
    assert len(rows) == len(clocked.ENTRIES)
    missed = [(row["cell"], row["table"], row["point"], row["direct_ps"], row["liberty_ps"]) for row in rows
              if row["outcome"] != verdict.WITHIN]
    assert not missed
