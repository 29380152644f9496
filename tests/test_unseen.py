import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.gates import unseen
from umpire_sheets.liberty.interpolate import lookup
from umpire_sheets.liberty.reader import read_tables
from umpire_sheets.liberty.tables import Table
from umpire_sheets.measure.jobs import Outcome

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


def fake_execute(context, jobs, cache, workers):
    # every direct search lands on the Liberty's own value, so only a missing table can fail
    tables = read_tables(SAMPLE, CELL)
    outcomes = {}
    for job in jobs:
        key = (job.pin, job.related_pin, job.timing_type, job.when, job.group)
        point = tuple(axis[0] for axis in job.index)
        outcomes[job.ident] = Outcome(job.ident, np.array([lookup(tables[key], *point)]), None, [])
    return outcomes, 0.0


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


def test_one_table_deleted_fails_by_name(setting, tmp_path, monkeypatch, capsys):
    liberty = tmp_path / "one_deleted.sample.lib"
    liberty.write_text(without_group(open(SAMPLE).read(), "recovery_rising", "(D * SETN)"))
    assert RECOVERY not in read_tables(liberty, CELL)
    monkeypatch.setattr(char, "execute", fake_execute)

    status = unseen.main([str(liberty), "--out", str(tmp_path)])
    shown = capsys.readouterr().out
    assert status == 1
    assert "MISS RESETN/CLK/recovery_rising/(D * SETN)/rise_constraint" in shown
    assert "1 failed" in shown


def test_full_sample_passes_with_equal_values(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(char, "execute", fake_execute)
    assert unseen.main([SAMPLE, "--out", str(tmp_path)]) == 0
    assert "0 failed" in capsys.readouterr().out


@pytest.mark.parametrize("values", [[-24.0, -21.0], [-21.0, -24.0]])
def test_unconditional_row_takes_the_largest_state_either_way(values):
    key = ("RESETN", "CLK", "recovery_rising", None, "rise_constraint")
    table = Table("constraint_template_7x7", ((10.0, 20.0), (10.0, 20.0)), np.full((2, 2), -21.5))
    row = unseen.largest_row(key, (15.0, 15.0), values, table)
    assert row["direct_ps"] == -21.0
    assert row["error_ps"] == pytest.approx(-0.5)
