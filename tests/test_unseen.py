import csv

import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.gates import unseen
from umpire_sheets.liberty.interpolate import lookup
from umpire_sheets.liberty.reader import read_tables
from umpire_sheets.liberty.tables import Table
from umpire_sheets.measure.runner import Outcome

SAMPLE = "lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib"
CELL = "DFFASRHQNx1_ASAP7_75t_R"
RECOVERY = ("RESETN", "CLK", "recovery_rising", "(D * SETN)", "rise_constraint")


def without_group(text, timing_type, when):
    """The Liberty text less the first timing group of a type and when."""
    at = 0
    while True:
        start = text.index("timing () {", at)
        depth, end = 0, start
        for end in range(start, len(text)):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            if depth == 0 and text[end] == "}":
                break
        block = text[start:end + 1]
        if f"timing_type : {timing_type};" in block and f'when : "{when}";' in block:
            return text[:start] + text[end + 1:]
        at = end


@pytest.fixture(scope="module")
def setting():
    return char.Setting("TT", [CELL])


def direct_search(shift_ps=0.0, error=None):
    """A stand-in for the direct searches: each lands shift_ps below the Liberty's value, or fails."""
    tables = read_tables(SAMPLE, CELL)

    def execute(context, jobs, cache, workers):
        outcomes = {}
        for job in jobs:
            key = (job.pin, job.related_pin, job.timing_type, job.when, job.group)
            point = tuple(axis[0] for axis in job.index)
            value = lookup(tables[key], *point) - shift_ps
            outcomes[job.ident] = Outcome(job.ident, np.array([value]), None, [], error=error)
        return outcomes, 0.0
    return execute


def test_committed_sample_holds_every_planned_table(setting):
    searches, compared, missing = unseen.direct_jobs(setting.library.cells[CELL], setting.grids, read_tables(SAMPLE, CELL))
    assert missing == []
    # 4 recovery and removal tables at 2 points, and 8 pulse tables at the 6 fixed points and at the centres of
    # the intervals of each table that holds them where the floor begins
    tables = read_tables(SAMPLE, CELL)
    pulse_jobs = {job.ident for key, (jobs, _) in compared.items() if key[2] == "min_pulse_width" for job in jobs}
    assert len(pulse_jobs) == 8
    wanted = {(job.ident, point) for key, (jobs, _) in compared.items() if key[2] == "min_pulse_width" for job in jobs
              for point in set(unseen.POINTS_1D) | set(unseen.floor_points(tables[key]))}
    assert {(ident, point) for ident, point in searches if ident in pulse_jobs} == wanted
    assert len(wanted) > 8 * 6
    assert len(searches) == 4 * 2 + len(wanted)
    # and their 3 unconditional tables (recovery and removal of RESETN and SETN, pulses of CLK, RESETN and SETN)
    assert len(compared) == 4 + 8 + 4 + 4


def test_whole_library_plans_setup_and_hold_in_both_stored_states(setting):
    planned = unseen.planned_tables(setting.library.cells[CELL], setting.grids, sample=False)
    hold = planned[("D", "CLK", "hold_rising", "(RESETN * SETN)", "rise_constraint")]
    assert sorted(job.ident.rsplit("/", 1)[1] for job in hold) == ["static", "toggle"]
    assert len(planned[("D", "CLK", "hold_rising", None, "rise_constraint")]) == 2


def test_one_table_deleted_is_undecided_by_name(setting, tmp_path, monkeypatch, capsys):
    liberty = tmp_path / "one_deleted.sample.lib"
    liberty.write_text(without_group(open(SAMPLE).read(), "recovery_rising", "(D * SETN)"))
    assert RECOVERY not in read_tables(liberty, CELL)
    monkeypatch.setattr(char, "execute", direct_search(1.3))

    status = unseen.main([str(liberty), "--out", str(tmp_path)])
    shown = capsys.readouterr().out
    assert status == 3
    assert "UNDECIDED RESETN/CLK/recovery_rising/(D * SETN)/rise_constraint" in shown
    assert "unseen points: FAIL, 1 of" in shown and "points undecided" in shown


@pytest.mark.parametrize("shift_ps, status", [(1.99, 0), (-1.99, 0), (2.01, 1), (-2.01, 1)])
def test_direct_values_the_liberty_does_not_hold(tmp_path, monkeypatch, capsys, shift_ps, status):
    monkeypatch.setattr(char, "execute", direct_search(shift_ps))
    assert unseen.main([SAMPLE, "--out", str(tmp_path)]) == status
    shown = capsys.readouterr().out
    rows = list(csv.DictReader(open(tmp_path / "unseen.csv")))
    assert len(rows) > 8 * 6
    assert {round(float(row["error_ps"]), 6) for row in rows} == {shift_ps}
    assert ("unseen points: PASS" in shown) is (status == 0)
    assert ("measured more than 2 ps from a direct search" in shown) is (status == 1)


def test_a_failed_direct_search_is_undecided(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(char, "execute", direct_search(error="ngspice stopped: timestep too small"))
    assert unseen.main([SAMPLE, "--out", str(tmp_path)]) == 3
    shown = capsys.readouterr().out
    assert "UNDECIDED" in shown and "measured more than" not in shown


def test_nothing_to_judge_fails_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(unseen, "planned_tables", lambda cell, grids, sample=True, histories=None: {})
    assert unseen.main([SAMPLE, "--out", str(tmp_path)]) == 3
    assert capsys.readouterr().out.strip().splitlines() == ["unseen points: FAIL, nothing to judge"]


@pytest.mark.parametrize("values", [[-24.0, -21.0], [-21.0, -24.0]])
def test_unconditional_row_takes_the_largest_state_either_way(values):
    key = ("RESETN", "CLK", "recovery_rising", None, "rise_constraint")
    table = Table("constraint_template_7x7", ((10.0, 20.0), (10.0, 20.0)), np.full((2, 2), -21.5))
    row = unseen.largest_row(key, (15.0, 15.0), values, table)
    assert row["direct_ps"] == -21.0
    assert row["error_ps"] == pytest.approx(-0.5)
