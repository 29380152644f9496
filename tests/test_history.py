import dataclasses

import numpy as np
import pytest

from umpire_sheets.kit.description import KitError
from umpire_sheets.kit.storage import Loop
from umpire_sheets.measure import history
from umpire_sheets.measure.history import HistoryError, Series, direction, next_history, rule
from umpire_sheets.measure.plan import Flop, Gate, Job, Latch, with_history, PlanError
from umpire_sheets.measure.runner import RunFailed, Runner, start, stored_state
from umpire_sheets.measure.stimulus import Edge, Prelude
from umpire_sheets.spice.cache import run_key
from umpire_sheets.spice.decks import Setup
from umpire_sheets.spice.session import Run

VDD = 0.7
FLOP = Flop("CLK", "D", "QN", None, None, ("CLK", "D"), "D", "IQN", ("IQ", "IQN"))
LATCH = Latch("CLK", "D", "Q", 1, "IQ", ("IQ", "IQN"), ("CLK", "D"))
GATE = Gate("CLK", "GCLK", ("ENA", "SE"), ((("L", "L", "L"), "L"),), ("CLK", "ENA", "SE"), ("CLK", "ENA", "SE"))
FLOP_LOOPS = (Loop("master", ("N_M3_d", "N_M6_d"), "N_M3_d"), Loop("slave", ("N_M7_d", "N_M10_d"), "N_M10_d"))
LATCH_LOOPS = (Loop("latch", ("N_M3_d", "N_M6_d"), "N_M6_d"),)


# the rule on made-up responses

def test_an_entry_that_settles_at_300_ps_adopts_it():
    # the operating point lies below the settled value, so it is not the most restrictive
    entry = Series({50.0: 4.8, 300.0: 11.97, 1000.0: 12.04}, dc=11.9)
    assert entry.settled() == 300.0 and next_history(entry) is None
    found = rule([entry])
    assert (found.history, found.direction, found.settled) == (300.0, "grows", 300.0)


def test_an_entry_still_moving_0_11_ps_doubles_on():
    entry = Series({50.0: 30.57, 300.0: 31.07, 1000.0: 31.18}, dc=31.3)
    assert entry.settled() is None and next_history(entry) == 2000.0


def test_a_move_of_exactly_0_1_ps_is_settled():
    assert Series({50.0: 1.0, 300.0: 2.0, 1000.0: 2.1}, dc=2.1).settled() == 300.0


def test_an_entry_that_never_settles_stops_after_its_doublings_and_fails_a_growing_class():
    values = {50.0: 0.0, 300.0: 1.0, 1000.0: 2.0, 2000.0: 3.0, 4000.0: 4.0, 8000.0: 5.0}
    assert next_history(Series(values, dc=0.0)) == 16000.0
    unsettled = Series(values | {16000.0: 6.0}, dc=0.0)
    assert next_history(unsettled) is None
    with pytest.raises(HistoryError, match="1 of 2 entries have not settled, one still moving by [+]1.000 ps between "
                                           "8000 and 16000 ps after 4 doublings, and the operating point lies "
                                           "-6.000 ps from a longest history"):
        rule([Series({50.0: 1.0, 300.0: 1.0}, dc=1.0), unsettled])


def test_a_class_that_falls_needs_no_settled_history():
    # DFFHQNx2's toggling D hold at (320, 320) ps falls towards its operating point by about 0.13 ps a doubling
    falling = Series({50.0: -4.64, 300.0: -4.81, 1000.0: -4.99, 2000.0: -5.12, 4000.0: -5.25, 8000.0: -5.37,
                      16000.0: -5.48}, dc=-5.92)
    assert next_history(falling) is None
    found = rule([falling, Series({50.0: 1.0, 300.0: 1.0}, dc=1.0)])
    assert (found.history, found.direction, found.settled) == (50.0, "falls", None)


def test_an_undecided_history_counts_towards_the_doublings_and_the_shortest_decided_one_rules():
    entry = Series({300.0: 4.0, 1000.0: 4.05}, dc=3.0, undecided=(50.0,))
    assert entry.settled() == 300.0 and rule([entry]).history == 300.0
    assert next_history(Series({1000.0: 4.0}, dc=9.0, undecided=(50.0, 300.0))) == 2000.0
    assert next_history(Series({1000.0: 4.0}, dc=9.0, undecided=(50.0, 300.0, 2000.0, 4000.0, 8000.0, 16000.0))) is None
    with pytest.raises(HistoryError, match="fewer than two decided histories"):
        rule([Series({1000.0: 4.0}, dc=9.0, undecided=(50.0, 300.0))])
    falls = Series({300.0: 6.0, 1000.0: 2.0, 2000.0: 2.05}, dc=2.0, undecided=(50.0,))
    assert rule([falls]).history == 300.0
    # a history that one entry could not decide is never the class's
    decided = Series({50.0: 7.0, 300.0: 6.0, 1000.0: 2.0, 2000.0: 2.05}, dc=2.0)
    assert rule([decided, falls]).history == 300.0 and rule([falls, decided]).history == 300.0


def test_values_that_fall_with_the_history_build_at_the_shortest():
    found = rule([Series({50.0: 6.0, 300.0: 2.0, 1000.0: 2.05}, dc=2.0)])
    assert (found.history, found.direction) == (50.0, "falls")


def test_the_operating_point_is_adopted_where_it_agrees_with_the_longest_history():
    entries = [Series({50.0: 0.05, 300.0: 1.6, 1000.0: 1.68}, dc=1.76),
               Series({50.0: 9.8, 300.0: 9.82, 1000.0: 9.82}, dc=9.72)]
    assert rule(entries).history is None
    # one entry whose operating point lies 0.11 ps below its longest history keeps the transient
    entries[1] = Series({50.0: 9.8, 300.0: 9.82, 1000.0: 9.82}, dc=9.71)
    assert rule(entries).history == 300.0 and rule(entries[::-1]).history == 300.0


def test_the_operating_point_above_an_unsettled_growing_entry_is_adopted():
    # SDFHx1's SE rise setup under (D * !SI) at (5, 5) ps grows by about 0.35 ps a doubling towards 26.61 ps
    growing = Series({50.0: 22.31, 300.0: 23.38, 1000.0: 23.93, 2000.0: 24.27, 4000.0: 24.62, 8000.0: 24.97,
                      16000.0: 25.30}, dc=26.61)
    found = rule([growing])
    assert (found.history, found.direction, found.settled) == (None, "grows", None)


def test_the_settled_history_of_a_class_is_the_longest_of_its_entries():
    entries = [Series({50.0: 1.0, 300.0: 1.05, 1000.0: 1.1}, dc=0.0),
               Series({50.0: 1.0, 300.0: 3.0, 1000.0: 4.0, 2000.0: 4.05}, dc=0.0)]
    assert rule(entries).history == 1000.0
    assert rule(entries[::-1]).history == 1000.0


def test_a_flat_class_starts_from_the_operating_point_when_it_agrees():
    found = rule([Series({50.0: 2.0, 300.0: 2.02, 1000.0: 2.01}, dc=2.05)])
    assert (found.history, found.direction) == (None, "flat")


@pytest.mark.parametrize("moves, expected", [([0.3, -0.05], "grows"), ([-0.3, 0.05], "falls"), ([0.1, -0.1], "flat"),
                                             ([0.11, -0.11], "mixed"), ([-0.11, 0.11], "mixed")])
def test_direction_in_both_orders(moves, expected):
    assert direction(moves) == expected and direction(moves[::-1]) == expected


def test_a_mixed_class_follows_the_largest_move_in_either_order():
    grows = Series({50.0: 1.0, 300.0: 4.0, 1000.0: 4.0}, dc=0.0)
    falls = Series({50.0: 5.0, 300.0: 4.0, 1000.0: 4.0}, dc=0.0)
    assert rule([grows, falls]).history == 300.0 and rule([falls, grows]).history == 300.0
    assert rule([Series({50.0: 1.0, 300.0: 1.5, 1000.0: 1.5}, dc=0.0), falls]).history == 50.0


def test_no_entry_is_refused():
    with pytest.raises(HistoryError, match="no entry"):
        rule([])


# the rule file

def test_the_rule_file_reads_back(tmp_path):
    rules = {"CELL": {"setup": rule([Series({50.0: 1.0, 300.0: 3.0, 1000.0: 3.0}, dc=2.0)]),
                      "hold": rule([Series({50.0: 1.0, 300.0: 1.0}, dc=1.0)])}}
    path = tmp_path / "history.toml"
    path.write_text(history.render(rules))
    assert history.load(path, "CELL") == {"setup": 300.0, "hold": None}


@pytest.mark.parametrize("text, pattern", [
    ('[CELL]\nsetup = "soon"\n', "neither"),
    ("[CELL]\nsetup = -50\n", "neither"),
    ("[CELL]\nsetup = true\n", "neither"),
    ("[CELL\nsetup = 50\n", "history.toml"),
    ("[OTHER]\nsetup = 50\n", "no history rule for CELL"),
])
def test_a_garbled_rule_file_fails_in_one_line(tmp_path, text, pattern):
    path = tmp_path / "history.toml"
    path.write_text(text)
    with pytest.raises(KitError, match=pattern) as raised:
        history.load(path, "CELL")
    assert "\n" not in str(raised.value)


def test_a_missing_rule_file_fails(tmp_path):
    with pytest.raises(KitError, match="`umpire-sheets history` writes it"):
        history.load(tmp_path / "history.toml", "CELL")


def test_every_check_takes_its_class_history_and_a_missing_class_is_refused():
    jobs = [Job("a", "setup", "D", "CLK", "setup_rising", "rise_constraint", None, None, (), "t", (), check="setup"),
            Job("b", "delay", "QN", "CLK", "rising_edge", "cell_rise", None, None, (), "t", ())]
    found = with_history(jobs, {"setup": 300.0})
    assert found[0].history == 300.0 and found[1].history is None
    assert with_history(jobs, None)[0].history is None
    with pytest.raises(PlanError, match="no history for the setup checks"):
        with_history(jobs, {"hold": None})


# the stored state of a start from the operating point

def test_a_toggling_hold_sets_the_slave_and_leaves_its_open_master_to_d():
    # CLK low, D at the old level 0 (which the master follows), the slave storing the other value
    pairs, shows = stored_state(FLOP, FLOP_LOOPS, {"CLK": 0, "D": 0}, 0)
    assert dict(pairs) == {"N_M7_d": 1, "N_M10_d": 0} and shows == 0


def test_with_the_clock_high_both_loops_are_set():
    pairs, shows = stored_state(FLOP, FLOP_LOOPS, {"CLK": 1, "D": 0}, 1)
    assert dict(pairs) == {"N_M3_d": 1, "N_M6_d": 0, "N_M7_d": 0, "N_M10_d": 1} and shows == 1


def test_a_latch_is_set_only_while_closed():
    assert stored_state(LATCH, LATCH_LOOPS, {"CLK": 1, "D": 0}, 1) == ((), None)
    assert stored_state(LATCH, LATCH_LOOPS, {"CLK": 0, "D": 0}, 1) == ((("N_M3_d", 0), ("N_M6_d", 1)), 1)


def test_a_clock_gate_shows_its_latch_only_with_the_clock_high():
    assert stored_state(GATE, LATCH_LOOPS, {"CLK": 0, "ENA": 1, "SE": 0}, 0) == ((), None)
    assert stored_state(GATE, LATCH_LOOPS, {"CLK": 1, "ENA": 1, "SE": 0}, 0) == ((("N_M3_d", 1), ("N_M6_d", 0)), 0)


def test_nothing_stored_sets_nothing():
    assert stored_state(FLOP, FLOP_LOOPS, {"CLK": 0, "D": 0}, None) == ((), None)


def test_a_closed_loop_that_is_not_listed_fails():
    with pytest.raises(RunFailed, match="no slave loop is listed"):
        stored_state(FLOP, FLOP_LOOPS[:1], {"CLK": 0, "D": 0}, 1)
    with pytest.raises(RunFailed, match="no single other node"):
        stored_state(FLOP, (Loop("slave", ("a", "b", "c"), "a"),), {"CLK": 0, "D": 0}, 1)


def test_a_transient_history_places_the_prelude_that_long_before_the_check():
    job = Job("a", "setup", "D", "CLK", "setup_rising", "rise_constraint", None, None, (("D", 0),), "t", (),
              Prelude((("D", 1),), ("CLK", "CLK")), stored=1, check="setup", history=300.0)
    events = [Edge("CLK", 0.0, True, 20.0), Edge("D", -10.0, True, 20.0)]
    drive = start(FLOP, FLOP_LOOPS, job, events, {"CLK": 0, "D": 0})
    last = max(edge.end for edge in drive.edges[:-2])
    assert min(edge.start for edge in drive.edges[-2:]) == pytest.approx(last + 300.0)
    assert drive.stored == () and drive.shows is None
    dc = start(FLOP, FLOP_LOOPS, job.__class__(**{**job.__dict__, "history": None}), events, {"CLK": 0, "D": 0})
    assert len(dc.edges) == 2 and dict(dc.stored) == {"N_M7_d": 0, "N_M10_d": 1} and dc.shows == 1


SETUP = Setup("setup", "CELL", "TT", VDD, 25.0, "models", "netlist", ("VSS", "VDD", "CLK", "D", "QN"), ("CLK", "D"),
              ("QN",), "D", "CLK")


def test_a_run_with_and_without_the_history_differs_in_its_cache_key():
    job = Job("a", "setup", "D", "CLK", "setup_rising", "rise_constraint", None, None, (("D", 0),), "t", (),
              Prelude((("D", 1),), ("CLK", "CLK")), stored=1, check="setup")
    events = [Edge("CLK", 0.0, True, 20.0), Edge("D", -10.0, True, 20.0)]
    keys = set()
    for history_ps in (None, 50.0, 300.0):
        drive = start(FLOP, FLOP_LOOPS, job.__class__(**{**job.__dict__, "history": history_ps}), events, {"CLK": 0, "D": 0})
        keys.add(run_key(SETUP.render(canonical=True, stimulus=drive), SETUP.commands(drive, 1.44, 400.0), {}))
    assert len(keys) == 3


def test_the_stored_state_is_written_into_the_deck_and_the_point_is_a_transient_one():
    drive = start(FLOP, FLOP_LOOPS, Job("a", "setup", "D", "CLK", "setup_rising", "rise_constraint", None, None,
                                        (("D", 0),), "t", (), stored=0, check="setup"),
                  [Edge("CLK", 0.0, True, 20.0)], {"CLK": 0, "D": 0})
    deck = SETUP.render(stimulus=drive)
    assert ".ic v(xdut.n_m7_d)=0.7" in deck and ".ic v(xdut.n_m10_d)=0" in deck
    assert SETUP.point_commands({"CLK": 0, "D": 0}, 1.44, True)[-1].startswith("tran 1p 1p")
    assert SETUP.point_commands({"CLK": 0, "D": 0}, 1.44)[-1] == "op"


class _Context:
    vdd = VDD
    hashes = ()


def test_a_run_whose_output_is_not_at_the_stored_level_1_ps_in_fails_in_one_line():
    runner = Runner(_Context(), None, None)
    time = np.array([0.0, 1e-12, 2e-12])
    runner.started("k" * 64, 1, time, np.array([0.7, 0.64, 0.7]))
    with pytest.raises(RunFailed, match="shows 0.62 V on its output at 1 ps, not the stored level 0.7 V") as raised:
        runner.started("k" * 64, 1, time, np.array([0.7, 0.62, 0.7]))
    assert "\n" not in str(raised.value)
    with pytest.raises(RunFailed, match="not the stored level 0 V"):
        runner.started("k" * 64, 0, time, np.array([0.0, 0.08, 0.0]))


def test_the_study_reads_a_pulse_at_its_tolerance_not_its_floor():
    from types import SimpleNamespace

    from umpire_sheets.history_study import passing_run
    entry = {"value": 40.0, "tolerance": 39.0, "floor": 40.0, "bracket": [38.5, 39.0],
             "runs": [[39.6, True, 0.1, "a" * 64], [39.0, True, 0.02, "b" * 64], [38.5, False, -0.03, "c" * 64]]}
    assert passing_run(SimpleNamespace(trace=[entry])) == (39.0, "b" * 64)
    with pytest.raises(HistoryError, match="no passing run at the passing end 39.000 ps"):
        passing_run(SimpleNamespace(ident="pulse", trace=[entry | {"runs": entry["runs"][::2]}]))


def test_the_study_takes_every_table_of_a_check_and_refuses_two_tables_of_one_class():
    from umpire_sheets.history_study import studied
    first = Job("a", "setup", "SE", "CLK", "setup_rising", "fall_constraint", None, None, (("D", 1),), "t", (),
                check="setup_SE_fall_D1")
    second = Job("b", "setup", "SE", "CLK", "setup_rising", "fall_constraint", None, None, (("D", 0),), "t", (),
                 check="setup_SE_fall_D0")
    delay = Job("c", "delay", "QN", "CLK", "rising_edge", "cell_rise", None, None, (), "t", ())
    assert studied([first, delay, second]) == [first, second]
    with pytest.raises(HistoryError, match="more than one table of the setup_SE_fall_D1 checks"):
        studied([first, dataclasses.replace(second, check="setup_SE_fall_D1")])


class _Session:
    """Answers the operating points and runs of one check, keeping every deck it loads."""

    def __init__(self):
        self.decks = []

    def operating_point(self, deck, commands, stepped=False):
        self.decks.append(deck)
        levels = {"clk": 0.0, "d": 0.0, "qn": 0.0, "xdut.n_m7_d": 0.7, "xdut.n_m10_d": 0.0, "xdut.n_m3_d": 0.0}
        return Run(True, "", {name: np.array([volts]) for name, volts in levels.items()})

    def run(self, deck, commands, stop_s, vectors):
        self.decks.append(deck)
        return Run(True, "", {"time": np.array([0.0, 2e-12]), "v(qn)": np.array([0.0, 0.0])})


def test_every_run_of_a_start_from_the_operating_point_writes_its_stored_state():
    from types import SimpleNamespace
    context = SimpleNamespace(vdd=VDD, hashes=(), cell=SimpleNamespace(pins={"QN": SimpleNamespace(direction="output")}))
    session = _Session()
    job = Job("a", "setup", "D", "CLK", "setup_rising", "rise_constraint", None, None, (("D", 0),), "t", (), stored=0,
              check="setup")
    drive = start(FLOP, FLOP_LOOPS, job, [Edge("CLK", 0.0, True, 20.0)], {"CLK": 0, "D": 0})
    Runner(context, session, None).waves(SETUP, drive, 1.44, 100.0)
    cold, point, run = session.decks
    assert ".ic" not in cold
    for deck in (point, run):
        assert ".ic v(xdut.n_m7_d)=0.7" in deck and ".ic v(xdut.n_m10_d)=0" in deck
    # the held nodes are left to their .ic lines, every other node starts from the stored state's point
    assert ".nodeset v(xdut.n_m3_d)=0" in run and ".nodeset v(xdut.n_m7_d)" not in run
