import numpy as np
import pytest

from umpire_sheets.measure.stimulus import ANCHOR_GAP_PS, LEAD_PS, Edge, Prelude, Stimulus, StimulusError, place, ramp
from umpire_sheets.measure.waves import crossings

VDD = 0.7


def test_ramp_of_slew():
    assert ramp(40.0) == pytest.approx(50.0)


def test_single_edge():
    points = Stimulus({"D": 0}, [Edge("D", 100.0, True, 40.0)]).pwl("D", VDD)
    assert np.array(points) == pytest.approx(np.array([(0.0, 0.0), (75.0, 0.0), (125.0, VDD)]))


def test_short_pulse_turns_below_rail():
    edges = [Edge("CLK", 100.0, True, 80.0), Edge("CLK", 130.0, False, 80.0)]
    points = Stimulus({"CLK": 0}, edges).pwl("CLK", VDD)
    times, volts = np.array(points).T
    assert np.all(np.diff(times) > 0)
    assert 0.5 * VDD < volts.max() < VDD

    dense = np.linspace(0.0, 250.0, 25001)
    wave = np.interp(dense, times, volts)
    rise, = crossings(dense, wave, 0.5 * VDD, True)
    fall, = crossings(dense, wave, 0.5 * VDD, False)
    assert fall - rise == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("width, peak", [(24.9, 0.998), (25.0, 1.0), (25.1, 1.0)])
def test_pulse_whose_ramps_meet_exactly_reaches_the_rail_once(width, peak):
    # at 20 ps slew each ramp lasts 25 ps, so a 25 ps low pulse ends its fall where its rise begins
    edges = [Edge("CLK", 100.0, False, 20.0), Edge("CLK", 100.0 + width, True, 20.0)]
    times, volts = np.array(Stimulus({"CLK": 1}, edges).pwl("CLK", VDD)).T
    assert np.all(np.diff(times) > 0)
    assert 1 - volts.min() / VDD == pytest.approx(peak, abs=1e-9)


@pytest.mark.parametrize("initial, edges", [
    ({"D": 0}, [Edge("D", 100.0, True, 40.0), Edge("D", 90.0, False, 40.0)]),
    ({"D": 0}, [Edge("D", 20.0, True, 40.0)]),
    ({"D": 1}, [Edge("D", 100.0, True, 40.0)]),
    ({"D": 0}, [Edge("D", 100.0, True, 40.0), Edge("D", 200.0, True, 40.0)]),
], ids=["fall_before_rise", "before_zero", "repeats_initial", "repeats_level"])
def test_refused(initial, edges):
    with pytest.raises(StimulusError):
        Stimulus(initial, edges).pwl("D", VDD)


def test_place_with_prelude():
    events = [Edge("RESETN", -20.0, True, 10.0), Edge("CLK", 0.0, True, 10.0)]
    stimulus, shift = place(events, {"CLK": 0, "RESETN": 0, "SETN": 1}, prelude=("SETN", 0))
    release = stimulus.edges[0]
    assert (release.pin, release.rising, release.start) == ("SETN", True, pytest.approx(LEAD_PS))
    assert stimulus.initial["SETN"] == 0
    assert stimulus.edges[1].start > release.end
    assert stimulus.edges[2].at_ps - stimulus.edges[1].at_ps == pytest.approx(20.0)
    for pin in ("CLK", "RESETN", "SETN"):
        stimulus.pwl(pin, VDD)


@pytest.mark.parametrize("slew, high", [(80.0, True), (320.0, True), (160.0, False)])
def test_full_swing_pulse_turns_at_the_upper_threshold(slew, high):
    # a pulse as wide as its slew index turns at 90 % (a low one at 10 %); 0.5 ps less turns short of it
    def turn(width):
        edges = [Edge("CLK", 500.0, high, slew), Edge("CLK", 500.0 + width, not high, slew)]
        volts = np.array(Stimulus({"CLK": int(not high)}, edges).pwl("CLK", VDD))[:, 1]
        return (volts.max() if high else volts.min()) / VDD

    level = 0.9 if high else 0.1
    assert turn(slew) == pytest.approx(level, abs=1e-9)
    assert (turn(slew - 0.5) < level) if high else (turn(slew - 0.5) > level)


@pytest.mark.parametrize("reverse", [False, True])
def test_last_end_is_the_latest_ramp_end_either_order(reverse):
    # the slow edge at 100 ps ends after the fast one at 110 ps
    edges = [Edge("CLK", 100.0, True, 80.0), Edge("D", 110.0, True, 8.0)]
    stimulus = Stimulus({"CLK": 0, "D": 0}, edges[::-1] if reverse else edges)
    assert stimulus.last_end() == pytest.approx(150.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_place_starts_at_the_earliest_ramp_start_either_order(reverse):
    # the slow edge at 0 ps starts before the fast one at -20 ps
    events = [Edge("CLK", 0.0, True, 80.0), Edge("RESETN", -20.0, True, 8.0)]
    stimulus, shift = place(events[::-1] if reverse else events, {"CLK": 0, "RESETN": 0})
    assert shift == pytest.approx(LEAD_PS + 50.0)
    assert min(edge.start for edge in stimulus.edges) == pytest.approx(LEAD_PS)


@pytest.mark.parametrize("prelude", [("SETN", 0), Prelude((("D", 1),), ("CLK", "CLK"))])
@pytest.mark.parametrize("settle", [50.0, 250.0])
def test_events_start_the_settling_time_after_either_kind_of_prelude(prelude, settle):
    events = [Edge("CLK", 0.0, True, 10.0), Edge("D", 5.0, True, 10.0)]
    stimulus, _ = place(events, {"CLK": 0, "D": 0, "RESETN": 1, "SETN": 1}, prelude, settle)
    last_prelude = stimulus.edges[-3]
    assert stimulus.edges[-2].start == pytest.approx(last_prelude.end + settle)


def test_an_anchor_keeps_the_clock_edge_the_settling_time_after_the_prelude():
    prelude = Prelude((("D", 1),), ("CLK", "CLK"))
    initial = {"CLK": 0, "D": 0}
    for before in (0.0, 20.0, 40.0):
        clock, change = Edge("CLK", 0.0, True, 20.0), Edge("D", -before, True, 20.0)
        stimulus, _ = place([clock, change], initial, prelude, 300.0, anchor=clock)
        last = max(edge.end for edge in stimulus.edges[:-2])
        assert stimulus.edges[-2].start == pytest.approx(last + 300.0)
    # an edge that would start within a picosecond of the prelude moves the anchor later
    clock, change = Edge("CLK", 0.0, True, 20.0), Edge("D", -400.0, True, 20.0)
    stimulus, _ = place([clock, change], initial, prelude, 300.0, anchor=clock)
    last = max(edge.end for edge in stimulus.edges[:-2])
    assert stimulus.edges[-1].start == pytest.approx(last + ANCHOR_GAP_PS)
    # without a prelude the earliest edge starts at the lead, as without an anchor
    stimulus, _ = place([clock, change], initial, None, 300.0, anchor=clock)
    assert stimulus.edges[-1].start == pytest.approx(LEAD_PS)


def test_room_puts_a_slow_change_at_zero_offset_the_history_after_the_prelude():
    prelude = Prelude((("D", 1),), ("CLK", "CLK"))
    clock, change = Edge("CLK", 0.0, True, 5.0), Edge("D", 0.0, True, 160.0)
    room = (ramp(160.0) - ramp(5.0)) / 2
    stimulus, _ = place([clock, change], {"CLK": 0, "D": 0}, prelude, 50.0, anchor=clock, room_ps=room)
    last = max(edge.end for edge in stimulus.edges[:-2])
    assert stimulus.edges[-1].start == pytest.approx(last + 50.0)
    assert stimulus.edges[-2].start == pytest.approx(last + 50.0 + room)
