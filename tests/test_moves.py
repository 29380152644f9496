import csv
from pathlib import Path

import pytest

from umpire_sheets import cli, moves

CASES = Path(__file__).parent / "cases" / "moves"
OLD, NEW, REGRID = (str(CASES / f"{name}.lib") for name in ("old", "new", "regrid"))
CELL = "DLLx1_ASAP7_75t_R"
DELAY = "Q/CLK/falling_edge/cell_rise"
SLEW = "Q/CLK/falling_edge/rise_transition"
HOLD = "D/CLK/hold_rising/rise_constraint"


def by_class(rows):
    return {(row["class"], row["unit"]): row for row in rows}


def one_error(capsys, argv):
    assert cli.main(["moves", *argv]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    return lines[0]


# new less old: delays +1.5, -0.5, +3, +0.5 ps, slews +0.2, -0.1, +0.6, -1 ps, holds -0.5, -4, +2, +0.25 ps
@pytest.mark.parametrize("first, second, sign", [(OLD, NEW, 1), (NEW, OLD, -1)])
def test_largest_move_by_magnitude_keeps_its_sign(first, second, sign):
    found = by_class(moves.rows_of(moves.compare(first, second)))
    assert set(found) == {("delay", "ps"), ("delay", "%"), ("slew", "ps"), ("slew", "%"), ("hold", "ps")}

    delay, slew, hold = found["delay", "ps"], found["slew", "ps"], found["hold", "ps"]
    assert (delay["largest"], delay["table"], delay["point"]) == (pytest.approx(3.0 * sign), DELAY, "10,0.72")
    assert (slew["largest"], slew["table"], slew["point"]) == (pytest.approx(-1.0 * sign), SLEW, "10,1.44")
    assert (hold["largest"], hold["table"], hold["point"]) == (pytest.approx(-4.0 * sign), HOLD, "5,10")
    assert hold["entries"] == 4 and hold["median"] == pytest.approx(-0.125 * sign)
    upward, downward = (2.0, -4.0) if sign > 0 else (4.0, -2.0)
    assert (hold["upward"], hold["downward"]) == (pytest.approx(upward), pytest.approx(downward))

    # in per cent of the old value the largest delay move is the first point's
    relative = found["delay", "%"]
    assert relative["point"] == "5,0.72"
    assert relative["largest"] == pytest.approx(15.0 if sign > 0 else -1.5 / 11.5 * 100)


def test_rows_printed_and_written(tmp_path, capsys):
    out = tmp_path / "moves.csv"
    assert cli.main(["moves", OLD, NEW, "--out", str(out)]) == 0
    shown = capsys.readouterr().out
    assert f"{CELL}, {OLD} to {NEW}: 3 tables compared" in shown
    assert f"hold         ps         4    -0.125    -4.000    +2.000    -4.000  {HOLD} at 5,10" in shown
    rows = list(csv.DictReader(open(out)))
    assert [(row["class"], row["unit"]) for row in rows] == [("delay", "ps"), ("delay", "%"), ("slew", "ps"),
                                                             ("slew", "%"), ("hold", "ps")]


def test_tables_not_compared_are_listed(capsys):
    pair = moves.compare(OLD, REGRID)
    assert pair.compared == 0 and not pair.moves
    assert [moves.table_name(key) for key in pair.only_old] == [HOLD, SLEW]
    assert [moves.table_name(key) for key in pair.only_new] == ["D/CLK/hold_rising/fall_constraint"]
    assert [moves.table_name(key) for key in pair.regridded] == [DELAY]

    assert moves.main([OLD, NEW, OLD, REGRID]) == 0
    shown = capsys.readouterr().out
    assert "0 tables compared, 2 only in the old file, 1 only in the new, 1 on another index" in shown
    assert f"  on another index: {DELAY}\n" in shown and f"  only in the old file: {SLEW}\n" in shown


def test_nothing_in_common_exits_3(capsys):
    assert moves.main([OLD, REGRID]) == 3
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines == ["moves: nothing compared, no table is held by both files on the same index "
                     "(3 only in one file, 1 on another index, 0 without an arc class)"]


@pytest.mark.parametrize("text", [None, ""])
def test_missing_or_empty_file(tmp_path, capsys, text):
    path = tmp_path / "none.lib"
    if text is not None:
        path.write_text(text)
    assert str(path) in one_error(capsys, [OLD, str(path)])


def test_garbled_file(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(Path(NEW).read_text()[:900])
    line = one_error(capsys, [OLD, str(garbled)])
    assert str(garbled) in line and "cannot be parsed" in line


@pytest.mark.parametrize("text, refusal", [
    (lambda text: text.replace(CELL, "DHLx1_ASAP7_75t_R"), "so the two cannot be compared"),
    (lambda text: text.replace("  }\n}", "  }\n  cell (nokit_cell) {\n  }\n}"), "holds 2 cells"),
])
def test_one_cell_each_and_the_same(tmp_path, capsys, text, refusal):
    other = tmp_path / "other.lib"
    other.write_text(text(Path(NEW).read_text()))
    assert refusal in one_error(capsys, [OLD, str(other)])


def test_files_in_pairs(capsys):
    with pytest.raises(SystemExit) as stopped:
        moves.main([OLD, NEW, OLD])
    assert stopped.value.code == 2
    assert "not pairs" in capsys.readouterr().err
