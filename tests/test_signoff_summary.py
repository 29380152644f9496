import json

import pytest

from umpire_sheets import signoff_summary

SAMPLE = "lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib"
COMMAND = "signoff run signoff/umpire.toml"


def report(tmp_path, verdict="OPEN", **changes):
    found = {"version": "1.6c", "verdict": verdict, "not_run": [], "figures": {"kit_median_error_tt_pct": 4.2},
             "checks": {"arcs": {"status": "fail", "seconds": 12.0, "items": [
                 {"name": "DHLx1/tt/hold", "status": "pending", "text": "works | disturbed"},
                 {"name": "DHLx1/tt/setup", "status": "pass", "text": ""}]}}} | changes
    path = tmp_path / "report.json"
    path.write_text(json.dumps(found))
    return path


def arguments(path, out):
    return [str(path), "--lib", SAMPLE, "--command", COMMAND, "--out", str(out)]


def test_open_run_is_summarised_with_its_run_ids(tmp_path):
    out = tmp_path / "reports" / "signoff.md"
    assert signoff_summary.main(arguments(report(tmp_path), out)) == 0
    text = out.read_text()
    assert "Verdict: SIGNOFF OPEN" in text
    assert f"| `{SAMPLE}` | {signoff_summary.run_id(SAMPLE)} |" in text
    assert "| arcs | fail | 1 of 2 | 12 |" in text
    assert "| arcs | DHLx1/tt/hold | pending | works / disturbed |" in text
    assert "kit_median_error_tt_pct" in text


def test_failed_run_is_written_and_fails(tmp_path):
    out = tmp_path / "signoff.md"
    assert signoff_summary.main(arguments(report(tmp_path, "FAIL"), out)) == 1
    assert "SIGNOFF FAIL" in out.read_text()


@pytest.mark.parametrize("text", ["", "{", json.dumps({"verdict": "OPEN"}), json.dumps(
    {"verdict": "OPEN", "checks": {}, "figures": {}, "not_run": []})])
def test_garbled_report_fails(tmp_path, text, capsys):
    path = tmp_path / "report.json"
    path.write_text(text)
    assert signoff_summary.main(arguments(path, tmp_path / "out.md")) == 1
    assert "FAIL" in capsys.readouterr().out
    assert not (tmp_path / "out.md").exists()


def test_missing_report_and_liberty_without_run_id_fail(tmp_path, capsys):
    assert signoff_summary.main(arguments(tmp_path / "none.json", tmp_path / "out.md")) == 1
    liberty = tmp_path / "plain.lib"
    liberty.write_text("library (plain) { }\n")
    assert signoff_summary.main([str(report(tmp_path)), "--lib", str(liberty), "--command", COMMAND,
                                 "--out", str(tmp_path / "out.md")]) == 1
    assert "no run id" in capsys.readouterr().out


def test_failing_items_of_an_open_check_are_marked_pending(tmp_path):
    path = report(tmp_path, checks={"liberty": {"status": "open", "seconds": 1.0, "items": [
        {"name": "ss/present", "status": "fail", "text": "corner ss has no lib"}]}})
    out = tmp_path / "signoff.md"
    assert signoff_summary.main(arguments(path, out)) == 0
    assert "| liberty | ss/present | fail, on signoff/pending | corner ss has no lib |" in out.read_text()



def test_a_check_with_no_items_is_shown_as_judging_nothing(tmp_path):
    path = report(tmp_path, checks={"spec": {"status": "n/a", "seconds": 0.0, "items": [],
                                             "notes": ["no [[spec]] row"]}})
    out = tmp_path / "signoff.md"
    signoff_summary.main(arguments(path, out))
    text = out.read_text()
    assert "| spec | n/a | none judged (no [[spec]] row) | 0 |" in text
    assert "0 of 0" not in text
