import pytest

from umpire_sheets.gates import verdict
from umpire_sheets.gates.verdict import PAST, UNDECIDED, WITHIN


@pytest.mark.parametrize("outcomes, found", [
    ([WITHIN, WITHIN], WITHIN), ([WITHIN, PAST], PAST), ([PAST, WITHIN], PAST),
    ([PAST, UNDECIDED], UNDECIDED), ([UNDECIDED, PAST], UNDECIDED), ([WITHIN, UNDECIDED], UNDECIDED),
    ([], UNDECIDED),
])
def test_the_gate_takes_its_worst_item_in_either_order(outcomes, found):
    assert verdict.status(outcomes) == found
    assert verdict.exit_status(outcomes) == {WITHIN: 0, PAST: 1, UNDECIDED: 3}[found]


def test_an_unknown_outcome_is_refused():
    with pytest.raises(ValueError, match="not an outcome"):
        verdict.status([WITHIN, True])


def test_lines_of_each_outcome():
    def shown(outcomes):
        return verdict.lines("sweep", outcomes, "entries", "0.75 ps", "measured past 0.75 ps")

    assert shown([WITHIN]) == ["sweep: 1 of 1 entries within 0.75 ps", "sweep: PASS"]
    assert shown([WITHIN, PAST]) == ["sweep: 1 of 2 entries within 0.75 ps", "sweep: FAIL, 1 of 2 entries measured past 0.75 ps"]
    assert shown([UNDECIDED, WITHIN]) == ["sweep: 1 of 2 entries within 0.75 ps", "sweep: FAIL, 1 of 2 entries undecided"]
    assert shown([]) == ["sweep: FAIL, nothing to judge"]
    # the measured-miss text appears only with a measured miss
    assert not [line for line in shown([UNDECIDED, UNDECIDED]) if "measured past" in line]


def test_a_gate_outside_the_list_has_no_lines():
    with pytest.raises(KeyError):
        verdict.lines("nokit", [WITHIN], "entries", "1 ps", "measured past 1 ps")


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("key, gate", [
    ("project:check:unseen", "unseen"), ("project:check:unseen:RESETN/recovery", "unseen"),
    ("project:check:sweep", "sweep"), ("project:check:timed-paths", "paths"), ("project:check:paths:flop", "paths"),
    ("umpire:reference", "kit"), ("umpire:reference:tt/plain", "kit"), ("project:check:kit-median", "kit"),
])
def test_an_accuracy_gate_on_the_list_fails(tmp_path, capsys, key, gate):
    path = pending(tmp_path, "project:command:emit    not built", f"{key}    a reason")
    assert verdict.accuracy_rows(path) == [(4, key, gate)]
    assert verdict.guard([str(path)]) == 1
    assert f"puts the accuracy gate {gate} on the list" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["project:check:unseenish", "umpire:references", "umpire:arcs:DHLx1/tt/hold",
                                 "project:check:linearity", "project:case:sweep"])
def test_other_rows_pass(tmp_path, key):
    assert verdict.guard([str(pending(tmp_path, f"{key}    a reason"))]) == 0


def test_the_committed_list_holds_no_accuracy_gate():
    assert verdict.accuracy_rows("signoff/pending") == []


@pytest.mark.parametrize("text", ["    project:check:unseen  indented\n", "nokit  a row with no key\n", b"\xff\xfe\n"])
def test_a_garbled_list_is_refused(tmp_path, capsys, text):
    path = tmp_path / "pending"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    assert verdict.guard([str(path)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_a_missing_list_is_refused(tmp_path):
    assert verdict.guard([str(tmp_path / "pending")]) == 2
