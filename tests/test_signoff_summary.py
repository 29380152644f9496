import json
import os
import subprocess

import pytest

from umpire_sheets import cli, signoff_summary

SAMPLE = "lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib"
COMMAND = "signoff run signoff/umpire.toml"


def report(tmp_path, verdict="OPEN", **changes):
    found = {"version": "1.6c", "verdict": verdict, "not_run": [], "figures": {"kit_median_error_tt_pct": 4.2},
             "checks": {"arcs": {"status": "open", "seconds": 12.0, "items": [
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
    assert "| arcs | open | 1 of 2 | 12 |" in text
    assert "| arcs | DHLx1/tt/hold | pending | works / disturbed |" in text
    assert "kit_median_error_tt_pct" in text


def test_failed_run_is_written_and_fails(tmp_path):
    out = tmp_path / "signoff.md"
    path = report(tmp_path, "FAIL", checks={"arcs": {"status": "fail", "seconds": 1.0, "items": []}})
    assert signoff_summary.main(arguments(path, out)) == 1
    assert "SIGNOFF FAIL" in out.read_text()


def refused(capsys, argv):
    assert cli.main(["signoff-summary", *argv]) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and len(printed.err.strip().splitlines()) == 1
    return printed.err


@pytest.mark.parametrize("text", ["", "{", json.dumps({"verdict": "OPEN"}), json.dumps(
    {"verdict": "OPEN", "checks": {}, "figures": {}, "not_run": []}), json.dumps(
    {"verdict": "OPEN", "checks": {"arcs": "open"}, "figures": {}, "not_run": []}), json.dumps(
    {"verdict": "OPEN", "checks": {"arcs": {"status": "open", "items": ["x"]}}, "figures": {}, "not_run": []})])
def test_garbled_report_is_refused(tmp_path, text, capsys):
    path = tmp_path / "report.json"
    path.write_text(text)
    refused(capsys, arguments(path, tmp_path / "out.md"))
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("verdict, statuses", [
    ("PASS", ["pass", "fail"]), ("PASS", ["pass", "open"]), ("OPEN", ["pass", "error"]), ("OPEN", ["pass", "pass"]),
    ("FAIL", ["pass", "open"]), ("MAYBE", ["pass"]),
])
def test_a_verdict_its_checks_do_not_give_is_refused(tmp_path, capsys, verdict, statuses):
    path = report(tmp_path, verdict, checks={f"c{at}": {"status": status, "items": []} for at, status in enumerate(statuses)})
    assert "disagrees with its checks" in refused(capsys, arguments(path, tmp_path / "out.md")) or verdict == "MAYBE"
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("verdict, statuses", [("PASS", ["pass", "n/a"]), ("OPEN", ["pass", "open"]), ("FAIL", ["open", "fail"])])
def test_a_verdict_its_checks_give_is_taken(tmp_path, verdict, statuses):
    path = report(tmp_path, verdict, checks={f"c{at}": {"status": status, "items": []} for at, status in enumerate(statuses)})
    assert signoff_summary.main(arguments(path, tmp_path / "out.md")) == (1 if verdict == "FAIL" else 0)


def test_missing_report_garbled_liberty_and_liberty_without_run_id_are_refused(tmp_path, capsys):
    refused(capsys, arguments(tmp_path / "none.json", tmp_path / "out.md"))
    liberty = tmp_path / "plain.lib"
    liberty.write_text("library (plain) { }\n")
    assert "no run id" in refused(capsys, [str(report(tmp_path)), "--lib", str(liberty), "--command", COMMAND,
                                           "--out", str(tmp_path / "out.md")])
    liberty.write_bytes(b"\xff\xfe garbled")
    assert "cannot be read" in refused(capsys, [str(report(tmp_path)), "--lib", str(liberty), "--command", COMMAND,
                                                "--out", str(tmp_path / "out.md")])


def test_an_output_under_a_file_is_refused(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    assert "--out" in refused(capsys, arguments(report(tmp_path), tmp_path / "file" / "out.md"))


def test_failing_items_of_an_open_check_are_marked_pending(tmp_path):
    path = report(tmp_path, checks={"liberty": {"status": "open", "seconds": 1.0, "items": [
        {"name": "ss/present", "status": "fail", "text": "corner ss has no lib"}]}})
    out = tmp_path / "signoff.md"
    assert signoff_summary.main(arguments(path, out)) == 0
    assert "| liberty | ss/present | fail, on signoff/pending | corner ss has no lib |" in out.read_text()



def test_a_check_with_no_items_is_shown_as_judging_nothing(tmp_path):
    path = report(tmp_path, "PASS", checks={"spec": {"status": "n/a", "seconds": 0.0, "items": [],
                                             "notes": ["no [[spec]] row"]}})
    out = tmp_path / "signoff.md"
    signoff_summary.main(arguments(path, out))
    text = out.read_text()
    assert "| spec | n/a | none judged (no [[spec]] row) | 0 |" in text
    assert "0 of 0" not in text


def test_the_release_stops_when_signoff_cannot_run_and_leaves_no_summary(tmp_path):
    # an old report that says PASS, and no signoff on PATH
    old = tmp_path / "report.json"
    old.write_text(json.dumps({"verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": []}}, "figures": {},
                               "not_run": []}))
    summary = tmp_path / "signoff-release.md"
    done = subprocess.run(["make", "--no-print-directory", "release-signoff", f"SIGNOFF_REPORT={old}",
                           f"RELEASE_LOG={tmp_path / 'log'}", f"RELEASE_SUMMARY={summary}"],
                          env=os.environ | {"PATH": "/usr/bin:/bin"}, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no PASS or OPEN" in done.stderr
    assert not old.exists() and not summary.exists()
