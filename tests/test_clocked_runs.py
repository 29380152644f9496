import os

import pytest

from umpire_sheets.gates import clocked, verdict


def test_setups_after_a_clock_capture_agree_with_the_committed_liberty_within_2_ps():
    rows = clocked.check(workers=min(4, len(os.sched_getaffinity(0))))
    assert len(rows) == len(clocked.ENTRIES)
    missed = [(row["cell"], row["table"], row["point"], row["direct_ps"], row["liberty_ps"]) for row in rows
              if row["outcome"] != verdict.WITHIN]
    assert not missed
