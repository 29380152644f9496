import re
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.measure import checks
from umpire_sheets.measure.stimulus import Stimulus
from umpire_sheets.measure.runner import LONGER_PS, RunFailed, Runner, _last_step
from umpire_sheets.options import InputError
from umpire_sheets.spice.session import Run, Session


def test_last_step_failure_is_recognised_only_at_the_stop_time():
    message = 'stderr doAnalyses: TRAN:  Timestep too small; time = 1.578e-09, timestep = 6.25e-25: trouble with node "vclk#branch"'
    assert _last_step(message, 1578)
    assert not _last_step(message, 1579)
    assert not _last_step(message.replace("1.578e-09", "1.2e-09"), 1578)
    assert not _last_step("stderr Error: no such vector", 1578)
    assert not _last_step(None, 1578)


def last_step_message(time_s):
    return f'stderr doAnalyses: TRAN:  Timestep too small; time = {time_s!r}, timestep = 6.25e-25: trouble with node "vclk#branch"'


@pytest.mark.parametrize("away_s", [0.0, 0.9e-15, -0.9e-15])
def test_last_step_within_a_femtosecond_of_the_stop(away_s):
    assert _last_step(last_step_message(1578e-12 + away_s), 1578)


@pytest.mark.parametrize("away_s", [1.1e-15, -1.1e-15])
def test_last_step_beyond_a_femtosecond_of_the_stop(away_s):
    assert not _last_step(last_step_message(1578e-12 + away_s), 1578)


@dataclass
class FakeSetup:
    inputs, outputs = (), ("QN",)
    tmax_ps: float = 1.0

    def render(self, canonical=False, stimulus=None, nodeset=(), save_all=False):
        return f"deck at tmax {self.tmax_ps:g}p" + (" op" if save_all else "") + "".join(f" {node}={volts}" for node, volts in nodeset)

    def point_commands(self, levels, load_ff, stored=False):
        return ["op"]

    def stored_lines(self, stimulus):
        return []

    def commands(self, stimulus, load_ff, stop_ps):
        return [f"tran 1p {stop_ps:.6g}p"]

    def vectors(self):
        return ["v(qn)"]


class FakeSession:
    """Answers each run with the next of its results and keeps the stop times it was asked for."""

    def __init__(self, *results):
        self.results, self.stops = list(results), []

    def operating_point(self, deck, commands, stepped=False):
        return Run(True, "", {"qn": np.array([0.7])})

    def run(self, deck, commands, stop_s, vectors):
        self.stops.append(stop_s)
        self.decks = getattr(self, "decks", []) + [deck]
        return self.results.pop(0)


def run_waves(session, stop_ps):
    runner = Runner(SimpleNamespace(hashes=(), vdd=0.7), session, None)
    return runner.waves(FakeSetup(), Stimulus({}), 1.44, stop_ps)


WAVES = {"time": np.array([0.0, 1.0]), "v(qn)": np.array([0.0, 0.7])}


@pytest.mark.parametrize("stop_ps", [1578.0, 1577.2])
def test_last_step_failure_is_run_once_more_a_little_longer(stop_ps):
    session = FakeSession(Run(False, last_step_message(1578e-12)), Run(True, "", WAVES))
    _, waves = run_waves(session, stop_ps)
    assert waves is WAVES
    assert session.stops == pytest.approx([1578e-12, (1578 + LONGER_PS) * 1e-12], rel=1e-12)


@pytest.mark.parametrize("at_s", [1578e-12 - 1.1e-15, 461e-12])
def test_failure_inside_the_window_is_run_once_more_with_half_the_largest_step(at_s):
    session = FakeSession(Run(False, last_step_message(at_s)), Run(True, "", WAVES))
    _, waves = run_waves(session, 1578.0)
    assert waves is WAVES
    assert session.stops == pytest.approx([1578e-12, 1578e-12], rel=1e-12)
    assert session.decks[0].startswith("deck at tmax 1p") and session.decks[1].startswith("deck at tmax 0.5p")


def test_a_second_failure_inside_the_window_fails():
    session = FakeSession(Run(False, last_step_message(461e-12)), Run(False, last_step_message(462e-12)),
                          Run(True, "", WAVES))
    with pytest.raises(RunFailed, match="Timestep too small; time = 4.62e-10"):
        run_waves(session, 1578.0)
    assert len(session.stops) == 2


@pytest.mark.parametrize("second_s", [1578e-12, (1578 + LONGER_PS) * 1e-12])
def test_second_last_step_failure_fails(second_s):
    session = FakeSession(Run(False, last_step_message(1578e-12)), Run(False, last_step_message(second_s)),
                          Run(True, "", WAVES))
    with pytest.raises(RunFailed, match="Timestep too small"):
        run_waves(session, 1578.0)
    assert len(session.stops) == 2


def test_other_failure_is_not_run_again():
    session = FakeSession(Run(False, "stderr Error: no such vector"), Run(True, "", WAVES))
    with pytest.raises(RunFailed, match="no such vector"):
        run_waves(session, 1578.0)
    assert len(session.stops) == 1


def unloaded_session(last_s):
    """A Session that never loads libngspice, whose transient ends at last_s."""
    session = Session.__new__(Session)
    session.lines = []
    session.load = lambda deck_text: None
    session.command = lambda text: 0
    session.vector = {"time": np.array([0.0, last_s]), "v(qn)": np.array([0.0, 0.7])}.get
    return session


@pytest.mark.parametrize("short", [0.0, 0.9e-9])
def test_transient_ending_at_the_stop_is_kept(short):
    run = unloaded_session(1578e-12 * (1 - short)).run("deck", ["tran"], 1578e-12, ["v(qn)"])
    assert run.ok, run.message


def test_transient_ending_short_of_the_stop_fails():
    run = unloaded_session(1578e-12 * (1 - 1.1e-9)).run("deck", ["tran"], 1578e-12, ["v(qn)"])
    assert not run.ok
    assert run.message.startswith("the transient stopped at")


def test_prediction_follows_the_table_order():
    index = ((5.0, 10.0, 20.0), (5.0, 10.0, 20.0))
    done = np.full((3, 3), np.nan)
    assert checks._predict(done, index, (0, 0)) is None
    done[0, 0], done[1, 0] = -10.0, -12.0
    assert checks._predict(done, index, (1, 0)) == -10.0
    assert checks._predict(done, index, (2, 0)) == pytest.approx(-16.0)
    done[2, 0] = -16.0
    assert checks._predict(done, index, (0, 1)) == -10.0
    done[0, 1] = -11.0
    assert checks._predict(done, index, (1, 1)) == pytest.approx(-13.0)
    assert [at for at in checks._order(index)][:4] == [(0, 0), (1, 0), (2, 0), (0, 1)]


def test_run_id_ignores_order_and_changes_with_any_input():
    parts = {"models": "a", "netlist": "b", "arcs": ""}
    assert char.run_id(parts) == char.run_id(dict(reversed(list(parts.items()))))
    assert char.run_id(parts) != char.run_id(parts | {"netlist": "c"})
    assert len(char.run_id(parts)) == 12


def test_select_takes_only_what_it_names_and_refuses_an_empty_choice():
    class Job:
        def __init__(self, ident, kind):
            self.ident, self.kind = ident, kind

    found = [Job("CLK/QN/rising_edge/cell_fall/x", "delay"), Job("D/capacitance", "capacitance")]
    assert [job.ident for job in char.select(found, ["CLK/QN/*"])] == ["CLK/QN/rising_edge/cell_fall/x"]
    assert [job.ident for job in char.select(found, ["CLK/QN/*", "D/capacitance"])] == [job.ident for job in found]
    with pytest.raises(InputError, match="NOKIT"):
        char.select(found, ["NOKIT/*"])


def test_arcs_pattern_cannot_close_the_header_comment():
    from umpire_sheets.kit.corners import corner

    lines = char.header_lines(char.SAMPLE_CELL, corner("TT"), "0" * 12, True, ["*/QN/*", "RESETN/*"], "ngspice-45")
    assert not any("*/" in line for line in lines)
    assert "--arcs '*[/]QN/*,RESETN/*'" in lines[0]
    assert char.select([type("Job", (), {"ident": "RESETN/QN/preset/cell_rise/x", "kind": "delay"})()], ["*[/]QN/*"])


@pytest.mark.parametrize("name, sample, arcs, cells_file", [
    (char.SAMPLE_CELL, True, None, None),
    (char.SAMPLE_CELL, True, ["RESETN/min_pulse_width/fall_constraint/(CLK [*] SETN)", "*/QN/*"], None),
    ("DHLx1_ASAP7_75t_R", False, None, "lib/cells.txt"),
    ("DHLx1_ASAP7_75t_R", False, ["D/setup_falling/*"], "lib/cells.txt"),
])
def test_the_header_command_runs_as_written(name, sample, arcs, cells_file):
    import shlex

    from umpire_sheets import cli
    from umpire_sheets.kit.corners import corner

    line = char.header_lines(name, corner("TT"), "0" * 12, sample, arcs, "ngspice-45", cells_file=cells_file)[0]
    command = re.search(r"\((umpire-sheets char .*)\); do not edit\.$", line).group(1)
    argv = shlex.split(command)
    assert argv[:2] == ["umpire-sheets", "char"]
    options = cli.command_parser().parse_args(argv[1:])
    assert options.sample is sample and options.corner == "TT"
    assert (options.cells is None and name == char.SAMPLE_CELL) or name in char.read_cells(options.cells)
    chosen = [part for part in options.arcs.split(",")] if options.arcs else None
    assert chosen == ([pattern.replace("*/", "*[/]") for pattern in arcs] if arcs else None)


def test_a_build_of_the_package_interface_names_no_command():
    from umpire_sheets.kit.corners import corner

    line = char.header_lines("DHLx1_ASAP7_75t_R", corner("TT"), "0" * 12, False, None, "ngspice-45")[0]
    assert "built through the package interface for DHLx1_ASAP7_75t_R" in line and "umpire-sheets char" not in line


@pytest.mark.parametrize("runs, lines", [(9, 0), (10, 1), (21, 2)])
def test_a_progress_line_every_ten_runs_of_a_table(capsys, runs, lines):
    session = FakeSession(*[Run(True, "", WAVES)] * runs)
    runner = Runner(SimpleNamespace(hashes=(), vdd=0.7), session, None)
    runner.label, runner.entries = "RESETN/recovery_rising/(D * SETN)", (3, 49)
    for stop_ps in range(runs):
        runner.waves(FakeSetup(), Stimulus({}), 1.44, 100.0 + stop_ps)
    shown = capsys.readouterr().out.splitlines()
    assert len(shown) == lines
    if lines:
        assert shown[0] == "  RESETN/recovery_rising/(D * SETN): 10 runs, 0 of them from the cache; entry 4 of 49, 46 left"


@pytest.mark.parametrize("liberty", sorted(str(path) for path in Path("lib/TT").glob("*.lib")))
def test_every_committed_header_names_a_command_that_runs(liberty):
    import shlex

    from umpire_sheets import cli

    line = Path(liberty).read_text().split("\n", 3)[2]
    command = re.search(r"\((umpire-sheets char .*)\); do not edit\.$", line).group(1)
    options = cli.command_parser().parse_args(shlex.split(command)[1:])
    cell = Path(liberty).name.split(".")[0]
    assert options.sample is (".sample." in liberty)
    assert (options.cells is None and cell == char.SAMPLE_CELL) or cell in char.read_cells(options.cells)
