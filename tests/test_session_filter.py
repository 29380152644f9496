import concurrent.futures
import multiprocessing
import re
from pathlib import Path

import pytest

from umpire_sheets.kit.paths import osdi_path
from umpire_sheets.spice.session import LINE_PATTERNS, Session, SpiceError, failure, failures, line_pattern

CASES = Path(__file__).parent / "cases" / "spice"
NAMES = {pattern.name: pattern for pattern in LINE_PATTERNS}
ROW = re.compile(r"(\S+) (.*)")

# ngspice-45 has no "not converge" text, and no small deck made it print its convergence messages, so these lines
# are written from its sources: the errMsg of niiter.c behind the doAnalyses prefix of the recorded lines, and a
# warning format string of libngspice.so with a node filled in
SOURCE_LINES = [
    ("no_convergence", "stderr doAnalyses: Too many iterations without convergence"),
    ("no_convergence", "stderr Warning: non-convergence, node xdut.n_m2_g is nan"),
]


def read_recorded():
    rows, unparsed = [], []
    for text in (CASES / "ngspice_lines.txt").read_text().splitlines():
        if not text or text.startswith("#"):
            continue
        found = ROW.fullmatch(text)
        if found and (found.group(1) in NAMES or found.group(1) == "none"):
            rows.append((found.group(1), found.group(2)))
        else:
            unparsed.append(text)
    return rows, unparsed


RECORDED, UNPARSED = read_recorded()


def outcome(name):
    return name != "none" and NAMES[name].fails


def test_the_recorded_file_is_read_completely():
    assert RECORDED
    assert not UNPARSED, UNPARSED


@pytest.mark.parametrize("at", range(len(RECORDED + SOURCE_LINES)))
def test_each_line_hits_its_pattern(at):
    # a recorded line is judged with the recorded lines after it
    name, line = (RECORDED + SOURCE_LINES)[at]
    later = [text for _, text in RECORDED[at + 1:]]
    pattern = line_pattern(line)
    assert (pattern.name if pattern else "none") == name
    assert (failure(line, later) is not None) is outcome(name)


@pytest.mark.parametrize("name", NAMES)
def test_every_pattern_has_a_line(name):
    lines = [line for named, line in RECORDED + SOURCE_LINES if named == name]
    assert lines
    assert (failure(lines[0], COMPLETED) == lines[0].strip()) is NAMES[name].fails


def test_a_singular_matrix_warning_fails():
    line = "stderr Warning: singular matrix:  check node b"
    assert failure(line) == line


COMPLETED = ["stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"]


def test_the_harmless_singular_nodes_are_only_those_of_icgx2():
    assert failure("stderr Warning: singular matrix:  check node n.xdut.nm8#t", COMPLETED) is None
    assert failure("stderr Warning: singular matrix:  check node n.xdut.nm9#t", COMPLETED)
    assert failure("stderr Warning: singular matrix:  check node xdut.n_se_3 and more", COMPLETED)


@pytest.mark.parametrize("before, after, failed", [
    ([], COMPLETED, False),
    ([], COMPLETED[:1], True),
    (COMPLETED, [], True),
    ([], COMPLETED[:1] + ["stderr Warning: Dynamic gmin stepping failed"], True),
])
def test_the_icgx2_singular_start_passes_only_when_gmin_stepping_then_completes(before, after, failed):
    line = "stderr Warning: singular matrix:  check node n.xdut.nm8#t"
    assert (failures(before + [line] + after) == [line]) is failed


@pytest.mark.parametrize("line", ["stderr Warning: Model issue on line 99 :", "stderr Warning: unrecognized option",
                                  "stdout Note: some note"])
def test_a_warning_without_a_failure_word_passes(line):
    assert failure(line) is None


@pytest.mark.parametrize("line", ["", "\n", "stderr ", "\ufffd\ufffd\x01", "stdout ?? \ufffd!"])
def test_a_garbled_or_empty_line_passes(line):
    assert failure(line) is None


def floating_run(workdir):
    session = Session(str(osdi_path()), workdir)
    deck = (CASES / "floating_node.sp").read_text()
    run = session.run(deck, ["tran 1p 100p"], 100e-12, ["v(b)"])
    try:
        session.load((CASES / "missing_subckt.sp").read_text())
        loaded = ""
    except SpiceError as error:
        loaded = str(error)
    return run.ok, run.message, loaded


def test_a_floating_node_fails_the_run_and_an_undefined_subckt_the_load(tmp_path):
    # libngspice allows one session per process
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        ok, message, loaded = pool.submit(floating_run, str(tmp_path)).result()
    # ngspice finishes this transient after its transient op, so only the singular matrix lines fail it
    assert not ok
    assert message == "stderr Warning: singular matrix:  check node b"
    assert loaded == "the deck did not load: stderr Error: unknown subckt: x1 a 0 nokitcell"


SOURCE = ["stderr Warning: Dynamic gmin stepping failed", "stderr Note: Starting source stepping",
          "stderr Note: Source stepping completed"]


@pytest.mark.parametrize("after, stepped, failed", [
    (COMPLETED, True, False),
    (SOURCE, True, False),
    (COMPLETED, False, True),
    (COMPLETED[:1], True, True),
    (["stderr Warning: Dynamic gmin stepping failed"], True, True),
    ([], True, True),
])
def test_a_held_stored_state_passes_a_singular_step_only_when_stepping_completes_it(after, stepped, failed):
    line = "stderr Warning: singular matrix:  check node n.xdut.nm6#di"
    assert (failures([line] + after, stepped) == [line]) is failed
