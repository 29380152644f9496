import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.measure import jobs
from umpire_sheets.options import InputError


def test_last_step_failure_is_recognised_only_at_the_stop_time():
    message = 'stderr doAnalyses: TRAN:  Timestep too small; time = 1.578e-09, timestep = 6.25e-25: trouble with node "vclk#branch"'
    assert jobs._last_step(message, 1578)
    assert not jobs._last_step(message, 1579)
    assert not jobs._last_step(message.replace("1.578e-09", "1.2e-09"), 1578)
    assert not jobs._last_step("stderr Error: no such vector", 1578)
    assert not jobs._last_step(None, 1578)


def test_prediction_follows_the_table_order():
    index = ((5.0, 10.0, 20.0), (5.0, 10.0, 20.0))
    done = np.full((3, 3), np.nan)
    assert jobs._predict(done, index, (0, 0)) is None
    done[0, 0], done[1, 0] = -10.0, -12.0
    assert jobs._predict(done, index, (1, 0)) == -10.0
    assert jobs._predict(done, index, (2, 0)) == pytest.approx(-16.0)
    done[2, 0] = -16.0
    assert jobs._predict(done, index, (0, 1)) == -10.0
    done[0, 1] = -11.0
    assert jobs._predict(done, index, (1, 1)) == pytest.approx(-13.0)
    assert [at for at in jobs._order(index)][:4] == [(0, 0), (1, 0), (2, 0), (0, 1)]


def test_run_id_ignores_order_and_changes_with_any_input():
    parts = {"models": "a", "netlist": "b", "arcs": ""}
    assert char.run_id(parts) == char.run_id(dict(reversed(list(parts.items()))))
    assert char.run_id(parts) != char.run_id(parts | {"netlist": "c"})
    assert len(char.run_id(parts)) == 12


def test_select_keeps_capacitances_and_refuses_an_empty_choice():
    class Job:
        def __init__(self, ident, kind):
            self.ident, self.kind = ident, kind

    found = [Job("CLK/QN/rising_edge/cell_fall/x", "delay"), Job("D/capacitance", "capacitance")]
    assert [job.ident for job in char.select(found, ["CLK/QN/*"])] == ["CLK/QN/rising_edge/cell_fall/x", "D/capacitance"]
    with pytest.raises(InputError, match="NOKIT"):
        char.select(found, ["NOKIT/*"])


def test_arcs_pattern_cannot_close_the_header_comment():
    from umpire_sheets.kit.corners import corner

    lines = char.header_lines(char.SAMPLE_CELL, corner("TT"), "0" * 12, True, ["*/QN/*", "RESETN/*"], "ngspice-45")
    assert not any("*/" in line for line in lines)
    assert "--arcs *[/]QN/*,RESETN/*" in lines[0]
    assert char.select([type("Job", (), {"ident": "RESETN/QN/preset/cell_rise/x", "kind": "delay"})()], ["*[/]QN/*"])
