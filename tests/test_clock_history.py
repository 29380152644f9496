import json

import pytest

from umpire_sheets import char, clock_study
from umpire_sheets.kit.description import KitError
from umpire_sheets.kit.storage import Loop
from umpire_sheets.measure import history
from umpire_sheets.measure.history import HistoryError, clock_rule
from umpire_sheets.measure.plan import (Clocked, Flop, Gate, Job, Latch, PlanError, clock_prelude, initial_clock,
                                        with_history)
from umpire_sheets.measure.runner import start
from umpire_sheets.measure.stimulus import Edge, Prelude, place, ramp, PRELUDE_SLEW_PS

# QN shows the inverse of the captured D
FLOP = Flop("CLK", "D", "QN", None, None, ("CLK", "D"), "D", "IQN", ("IQ", "IQN"))
ASYNC = Flop("CLK", "D", "QN", None, '"(!RESETN)"', ("CLK", "D", "RESETN"), "D", "IQN", ("IQ", "IQN"), {"RESETN": 1})
LATCH = Latch("CLK", "D", "Q", 1, "IQ", ("IQ", "IQN"), ("CLK", "D"))
GATE = Gate("CLK", "GCLK", ("ENA", "SE"), ((("L", "L", "L"), "L"), (("L", "H", "-"), "H"), (("L", "-", "H"), "H")),
            ("CLK", "ENA", "SE"), ("CLK", "ENA", "SE"))
FLOP_LOOPS = (Loop("master", ("N_M3_d", "N_M6_d"), "N_M3_d"), Loop("slave", ("N_M7_d", "N_M10_d"), "N_M10_d"))


def job(kind, pin, group, timing_type="setup_rising", levels=(), stored=None, related="CLK"):
    return Job("t", kind, pin, related, timing_type, group, None, None, levels, "t", ((5.0,), (5.0,)), stored=stored,
               check="c")


# the clock history's prelude, by class

def test_a_flip_flop_setup_rests_with_its_clock_high_and_its_stored_value_on_both_loops():
    setup = job("setup", "D", "fall_constraint", stored=0)
    assert initial_clock(FLOP, setup) == 0
    assert clock_prelude(FLOP, setup, 0) == Prelude((("CLK", 1),), held=0)


def test_a_toggling_hold_keeps_the_data_where_the_clocks_return_captures_nothing():
    # D falls after the clock, so D is 1 before it and captures QN = 0; the toggling state stores the other 1
    hold = job("hold", "D", "fall_constraint", timing_type="hold_rising", stored=1)
    assert clock_prelude(FLOP, hold, 0) == Prelude((("CLK", 1),), held=1)


def test_a_low_clock_pulse_rests_low_and_its_rising_return_captures_the_stored_value_from_moved_data():
    pulse = job("pulse", "CLK", "fall_constraint", timing_type="min_pulse_width", levels=(("D", 1),), stored=1, related="")
    assert initial_clock(FLOP, pulse) == 1
    # D at 1 would capture QN = 0, so D moves to 0 for the return and back after it
    assert clock_prelude(FLOP, pulse, 1) == Prelude((("CLK", 0), ("D", 0)), held=1)


def test_a_recovery_rests_released_with_the_clocks_capture_and_asserts_its_pin_last():
    recovery = job("recovery", "RESETN", "rise_constraint", timing_type="recovery_rising", levels=(("D", 1),), stored=1)
    # D at 1 captures QN = 0, which the asserted RESETN turns to 1
    assert clock_prelude(ASYNC, recovery, initial_clock(ASYNC, recovery)) == Prelude((("CLK", 1), ("RESETN", 1)), held=0)
    drive, _ = place([Edge("RESETN", 0.0, True, 20.0), Edge("CLK", 10.0, True, 20.0)], {"CLK": 0, "D": 1, "RESETN": 0},
                     clock_prelude(ASYNC, recovery, 0), 300.0)
    assert [(edge.pin, edge.rising) for edge in drive.edges[:2]] == [("CLK", False), ("RESETN", False)]


def test_a_latch_rests_closed_and_its_clock_opens_it_before_the_check():
    setup = job("setup", "D", "fall_constraint", timing_type="setup_falling")
    assert initial_clock(LATCH, setup) == 1
    # D at 1 before it falls, which the latch passes
    assert clock_prelude(LATCH, setup, 1) == Prelude((("CLK", 0),), held=1)


def test_a_latch_pulse_rests_open_and_its_closing_return_stores_from_moved_data():
    pulse = job("pulse", "CLK", "rise_constraint", timing_type="min_pulse_width", levels=(("D", 1),), stored=0, related="")
    assert clock_prelude(LATCH, pulse, 0) == Prelude((("CLK", 1), ("D", 0)), held=0)


@pytest.mark.parametrize("enables, moved", [(("ENA", "SE"), ("SE", 1)), (("SE", "ENA"), ("ENA", 1))])
def test_a_gate_moves_the_fewest_enable_pins_the_first_such_in_its_pin_order(enables, moved):
    gate = Gate("CLK", "GCLK", enables, GATE.rows, GATE.columns, GATE.inputs)
    pulse = job("pulse", "CLK", "fall_constraint", timing_type="min_pulse_width", levels=(("ENA", 0), ("SE", 0)),
                stored=1, related="")
    # both enables at 1 also latch 1, with two moves
    assert clock_prelude(gate, pulse, 1) == Prelude((("CLK", 0), moved), held=1)


def test_a_stored_value_no_data_level_can_store_is_refused():
    pulse = job("pulse", "CLK", "fall_constraint", timing_type="min_pulse_width", levels=(("D", 1),), stored=7, related="")
    with pytest.raises(PlanError, match="no level of D stores 7"):
        clock_prelude(FLOP, pulse, 1)


def test_a_clock_history_starts_from_its_held_operating_point_and_the_check_comes_that_long_after_the_return():
    setup = job("setup", "D", "fall_constraint", levels=(), stored=0)
    clocked, = with_history([setup], {"c": Clocked(300.0)}, FLOP)
    assert clocked.history == 300.0 and clocked.prelude == Prelude((("CLK", 1),), held=0)
    drive = start(FLOP, FLOP_LOOPS, clocked, [Edge("D", -5.0, False, 20.0), Edge("CLK", 0.0, True, 20.0)],
                  {"CLK": 0, "D": 1})
    assert drive.initial["CLK"] == 1 and drive.edges[0].pin == "CLK" and not drive.edges[0].rising
    assert min(edge.start for edge in drive.edges[1:]) == pytest.approx(drive.edges[0].end + 300.0)
    # both loops are closed with the clock high, and hold QN = 0
    assert dict(drive.stored) == {"N_M3_d": 0, "N_M6_d": 1, "N_M7_d": 1, "N_M10_d": 0} and drive.shows == 0
    with pytest.raises(PlanError, match="needs the cell's logic"):
        with_history([setup], {"c": Clocked(300.0)})


def test_a_prelude_sets_its_own_gap_between_edges():
    drive, _ = place([Edge("D", 0.0, True, 20.0)], {"CLK": 0, "D": 0}, Prelude((), ("CLK", "CLK"), gap_ps=150.0), 1000.0)
    first, second = drive.edges[:2]
    assert second.start - first.end == pytest.approx(150.0) and second.end - first.end == pytest.approx(150.0 + ramp(PRELUDE_SLEW_PS))
    assert drive.edges[2].start == pytest.approx(second.end + 1000.0)


# the rule on made-up values

def test_the_clock_history_is_the_shortest_whose_mean_lies_within_0_1_ps_of_the_largest():
    found = clock_rule([1.0], [{50.0: 3.0, 300.0: 3.55, 1000.0: 3.65}])
    assert found.history == 300.0 and found.clock_mean == pytest.approx(3.55)
    assert clock_rule([1.0], [{50.0: 3.0, 300.0: 3.5499, 1000.0: 3.65}]).history == 1000.0
    # the largest at the shortest history, and at the longest
    assert clock_rule([1.0], [{50.0: 3.7, 300.0: 3.5, 1000.0: 3.2}]).history == 50.0
    assert clock_rule([1.0], [{50.0: 3.2, 300.0: 3.5, 1000.0: 3.7}]).history == 1000.0


def test_a_class_is_clocked_only_past_0_1_ps_above_its_own_history_on_average():
    assert clock_rule([3.0, 1.0], [{50.0: 3.05}, {50.0: 1.15}]).clocked is False
    assert clock_rule([3.0, 1.0], [{50.0: 3.05}, {50.0: 1.1502}]).clocked is True
    # own values above the clock's are never clocked
    assert clock_rule([5.0], [{50.0: 3.0}]).clocked is False


def test_a_history_undecided_at_an_entry_is_never_the_classes_and_none_decided_fails():
    assert clock_rule([1.0, 1.0], [{50.0: None, 300.0: 2.0}, {50.0: 9.0, 300.0: 2.0}]).history == 300.0
    with pytest.raises(HistoryError, match="no clock history was decided at every entry"):
        clock_rule([1.0, 1.0], [{50.0: None, 300.0: 2.0}, {50.0: 9.0, 300.0: None}])
    with pytest.raises(HistoryError, match="another count"):
        clock_rule([1.0], [{50.0: 1.0}, {50.0: 1.0}])


def test_the_rule_file_lists_the_clocked_classes_and_names_the_others_in_comments(tmp_path):
    rules = {"CELL": {"setup_D_fall": clock_rule([0.02], [{50.0: 3.45, 300.0: 3.60, 1000.0: 3.66}]),
                      "setup_D_rise": clock_rule([14.74], [{50.0: 14.70, 300.0: 14.71, 1000.0: 14.72}])},
             "OTHER": {}}
    text = history.render_clock(rules)
    assert "setup_D_fall = 300  # clock means 3.45, 3.60, 3.66 ps at 50, 300, 1000 ps; own history mean 0.02 ps" in text
    assert "# setup_D_rise keeps its own history" in text
    path = tmp_path / "clock.toml"
    path.write_text(text)
    assert history.load_clock(path, "CELL") == {"setup_D_fall": 300.0}
    assert history.load_clock(path, "OTHER") == {}
    with pytest.raises(KitError, match="no clock history section for NONE"):
        history.load_clock(path, "NONE")
    path.write_text('[CELL]\nsetup_D_fall = "dc"\n')
    with pytest.raises(KitError, match="is not a clock history in ps above zero"):
        history.load_clock(path, "CELL")
    path.write_text("[CELL\n")
    with pytest.raises(KitError):
        history.load_clock(path, "CELL")
    with pytest.raises(KitError, match="no clock history file"):
        history.load_clock(tmp_path / "none.toml", "CELL")


def test_a_clocked_class_replaces_its_history_and_an_unknown_one_fails():
    merged = history.merged({"setup_D_fall": None, "hold_D_rise": 50.0}, {"setup_D_fall": 300.0})
    assert merged == {"setup_D_fall": Clocked(300.0), "hold_D_rise": 50.0}
    with pytest.raises(KitError, match="names setup_X"):
        history.merged({"setup_D_fall": None}, {"setup_X": 300.0})


def test_a_build_names_a_clock_history_in_its_header_and_its_provenance():
    jobs = [Job("t", "setup", "D", "CLK", "setup_rising", "fall_constraint", None, None, (), "t", (), check=name)
            for name in ("setup_D_fall", "setup_D_rise")]
    lines = char.history_lines({"setup_D_fall": Clocked(300.0), "setup_D_rise": None}, jobs)
    assert lines[-1] == "  setup_D_fall clock 300 ps, setup_D_rise operating point."
    assert json.loads(json.dumps(char._histories({"a": Clocked(300.0), "b": None, "c": 50.0}))) == {
        "a": {"clock": 300.0}, "b": None, "c": 50.0}


def test_the_study_rules_each_class_on_its_own_entries_and_writes_a_row_for_every_search():
    setup = Job("D/setup", "setup", "D", "CLK", "setup_rising", "fall_constraint", None, None, (), "t", (),
                check="setup_D_fall", history=None)
    tables = {("CELL", "D/setup", (5.0, 5.0)): (setup, None), ("CELL", "D/setup", (40.0, 40.0)): (setup, None)}
    own = {key: 1.0 for key in tables}
    clocks = {key: {50.0: 2.0, 300.0: None if key[2] == (5.0, 5.0) else 9.0, 1000.0: 2.05} for key in tables}
    runs = {(key, at): ("b" * 64 if at != 300.0 or key[2] != (5.0, 5.0) else "no offset passes")
            for key in tables for at in (None, 50.0, 300.0, 1000.0)}
    ruled = clock_study.rules(tables, own, clocks)["CELL"]["setup_D_fall"]
    assert ruled.history == 50.0 and ruled.clocked
    rows = clock_study.rows(tables, own, clocks, runs)
    assert len(rows) == 8 and rows[0]["history"] == "dc" and rows[2] == {
        "cell": "CELL", "class": "setup_D_fall", "table": "D/setup", "point": "5/5", "history": "clock 300",
        "value_ps": "undecided", "run": "no offset passes"}
