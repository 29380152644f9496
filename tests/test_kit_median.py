import csv
import hashlib
import json

import pytest

from umpire_sheets.gates import kit_median
from umpire_sheets.options import InputError

SAMPLE = "lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib"
CELL = "DFFASRHQNx1_ASAP7_75t_R"
HEADER = ",".join(kit_median.COLUMNS)
# own and kit values of a made-up reference table: delays 10 % fast and 5 % and 20 % slow, holds 3 ps and 1 ps
# over the kit and 4 ps under it, one recovery at the kit's value
ROWS = [
    f"{CELL},CLK-QN,rising_edge,cell_fall,0 0,45.0,50.0",
    f"{CELL},CLK-QN,rising_edge,cell_rise,0 1,21.0,20.0",
    f"{CELL},RESETN-QN,preset,cell_rise,1 1,12.0,10.0",
    f"{CELL},CLK-D,hold_rising,rise_constraint,0 0,1.0,-2.0",
    f"{CELL},CLK-D,hold_rising,fall_constraint,0 1,-7.0,-3.0",
    f"{CELL},CLK-D,hold_rising,rise_constraint,2 3,5.5,4.5",
    f"{CELL},CLK-RESETN,recovery_rising,rise_constraint,0 0,-12.0,-12.0",
    "NOKIT_ASAP7_75t_R,CLK-QN,rising_edge,cell_fall,0 0,45.0,50.0",
]


def signoff_run(tmp_path, rows=ROWS, liberty=SAMPLE, **changes):
    folder = tmp_path / "signoff"
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "reference.tt.csv").write_text("\n".join([HEADER] + rows) + "\n")
    digest = hashlib.sha256(open(liberty, "rb").read()).hexdigest()
    report = {"version": "1.6c", "name": "umpire", "verdict": "OPEN", "inputs": {liberty: digest},
              "checks": {"reference": {"status": "pass", "items": []}}} | changes
    (folder / "report.json").write_text(json.dumps(report))
    return folder / "report.json"


def run(tmp_path, report, *liberty):
    return kit_median.main([*(liberty or [SAMPLE]), "--report", str(report), "--out", str(tmp_path / "out")])


@pytest.mark.parametrize("timing_type, group, kind", [
    ("rising_edge", "cell_rise", "delay"), ("preset", "fall_transition", "slew"),
    ("combinational", "cell_fall", "delay"), ("setup_falling", "rise_constraint", "setup"),
    ("hold_rising", "fall_constraint", "hold"), ("recovery_rising", "rise_constraint", "recovery"),
    ("removal_rising", "rise_constraint", "removal"), ("min_pulse_width", "fall_constraint", "pulse width"),
    ("non_seq_setup_rising", "rise_constraint", None),
])
def test_arc_class(timing_type, group, kind):
    assert kit_median.arc_class(timing_type, group) == kind


def test_figures_by_class_from_the_signoff_run(tmp_path, capsys):
    assert run(tmp_path, signoff_run(tmp_path)) == 0
    shown = capsys.readouterr().out
    # delays -10, +5, +20 %: median |error| 10 %, median error +5 %; holds +3, -4, +1 ps: 3 ps and +1 ps
    assert "delay              3        10.00 %       +5.00 %" in shown
    assert "hold               3         3.00 ps      +1.00 ps" in shown
    assert "recovery           1         0.00 ps      +0.00 ps" in shown
    assert "signoff 1.6c run umpire" in shown and "OPEN" in shown
    rows = list(csv.DictReader(open(tmp_path / "out" / "kit_median.csv")))
    # the other cell of the run is left out
    assert len(rows) == 7 and {row["cell"] for row in rows} == {CELL}
    assert [float(row["error"]) for row in rows[:3]] == pytest.approx([-10.0, 5.0, 20.0])


@pytest.mark.parametrize("order", [1, -1])
def test_medians_in_either_order(order):
    entries = [("hold", CELL, "a", "hold_rising", "rise_constraint", "0 0", own, kit)
               for own, kit in ((1.0, 2.0), (5.0, 1.0), (-3.0, 0.0))][::order]
    entries += [("delay", CELL, "a", "rising_edge", "cell_rise", "0 0", own, kit)
                for own, kit in ((11.0, 10.0), (18.0, 20.0), (30.0, 30.0))][::order]
    found = kit_median.summary(entries)
    assert found["hold"][:4] == (3, 3.0, -1.0, "ps")
    count, magnitude, signed, unit, _ = found["delay"]
    assert (count, unit) == (3, "%")
    assert magnitude == pytest.approx(10.0) and signed == pytest.approx(0.0)


def test_histogram_bins_take_their_lower_edge():
    edges = kit_median.EDGES
    counts = kit_median.histogram([-20.01, -20.0, -2.01, -2.0, 1.99, 2.0, 19.99, 20.0], edges)
    assert counts == [1, 1, 0, 1, 2, 1, 0, 1, 1]
    assert len(kit_median.bins(edges)) == len(counts)


def test_a_liberty_the_run_did_not_judge_is_refused(tmp_path):
    changed = tmp_path / "changed.sample.lib"
    changed.write_text(open(SAMPLE).read() + "\n")
    with pytest.raises(InputError, match="not the Liberty that the signoff run"):
        run(tmp_path, signoff_run(tmp_path), str(changed))


@pytest.mark.parametrize("change, pattern", [
    (lambda report, table: report.unlink(), "not a signoff report"),
    (lambda report, table: report.write_text("{"), "not a signoff report"),
    (lambda report, table: report.write_text(json.dumps({"inputs": {}})), "no inputs or checks"),
    (lambda report, table: report.write_text(json.dumps({"inputs": {}, "checks": {"arcs": {}}})), "no reference check"),
    (lambda report, table: table.unlink(), "cannot be read"),
    (lambda report, table: table.write_text("cell,arc\n"), "header"),
    (lambda report, table: table.write_text(table.read_text() + f"{CELL},CLK-QN,rising_edge,cell_fall,0 0,4x,5\n"), "not a number"),
    (lambda report, table: table.write_text(table.read_text() + f"{CELL},CLK-QN,rising_edge\n"), "fields"),
    (lambda report, table: table.write_text(table.read_text() + f"{CELL},CLK-QN,rising_edge,cell_fall,0 0,4,0\n"), "no relative error"),
    (lambda report, table: table.write_text(table.read_text() + f"{CELL},CLK-QN,wobble,wobble,0 0,4,5\n"), "no arc class"),
    (lambda report, table: table.write_text(HEADER + "\n" + ROWS[-1] + "\n"), f"no entry of {CELL}"),
])
def test_missing_or_garbled_run_is_refused(tmp_path, change, pattern):
    report = signoff_run(tmp_path)
    change(report, report.parent / "models" / "reference.tt.csv")
    with pytest.raises(InputError, match=pattern):
        run(tmp_path, report)
