import numpy as np
import pytest

from umpire_sheets.measure.criteria import Reference, captured, delay_and_slew, full_swing, held, kept, reference_of

VDD = 0.7
EDGE = 100e-12
TIME = np.linspace(0.0, 400e-12, 40001)


def ramp(start, stop, rising=True):
    values = np.interp(TIME, [start, stop], [0.0, VDD])
    return values if rising else VDD - values


def loose(delay_s):
    """A reference whose band entry is far later than any in these waveforms, so only the 50 % rule binds."""
    return Reference(delay_s, 1e-9)


def arriving(delay, rising=True):
    middle = EDGE + delay
    return ramp(middle - 10e-12, middle + 10e-12, rising)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("delay, passed", [(54.95e-12, True), (55.05e-12, False)])
def test_pushout_limit(rising, delay, passed):
    verdict = captured(TIME, arriving(delay, rising), VDD, EDGE, rising, loose(50e-12))
    assert verdict.passed is passed
    assert verdict.delay == pytest.approx(delay, abs=1e-18)
    assert verdict.margin == pytest.approx(55e-12 - delay, abs=1e-18)


def test_falls_back_out_of_band():
    values = arriving(40e-12)
    values[TIME > 300e-12] = 0.85 * VDD
    verdict = captured(TIME, values, VDD, EDGE, True, loose(50e-12))
    assert not verdict.passed
    assert verdict.margin > 0


def test_never_crosses():
    verdict = captured(TIME, np.zeros_like(TIME), VDD, EDGE, True, loose(50e-12))
    assert not verdict.passed
    assert verdict.margin is None


@pytest.mark.parametrize("reference", [Reference(0.0, 60e-12), Reference(50e-12, 0.0), None])
def test_capture_needs_reference(reference):
    with pytest.raises(ValueError):
        captured(TIME, arriving(40e-12), VDD, EDGE, True, reference)


@pytest.mark.parametrize("old_level", [0, 1])
@pytest.mark.parametrize("glitch, passed", [(0.09, True), (0.11, False)])
def test_glitch_limit(old_level, glitch, passed):
    bump = np.interp(TIME, [150e-12, 170e-12, 190e-12], [0.0, glitch * VDD, 0.0])
    values = VDD - bump if old_level else bump
    assert held(TIME, values, VDD, EDGE, old_level).passed is passed


def test_hold_needs_points_after_event():
    with pytest.raises(ValueError):
        held(TIME, np.zeros_like(TIME), VDD, 500e-12, 0)


@pytest.mark.parametrize("rising", [True, False])
def test_delay_and_slew_of_ramp(rising):
    delay, slew = delay_and_slew(TIME, ramp(130e-12, 180e-12, rising), VDD, EDGE, rising)
    assert delay == pytest.approx(55e-12, abs=1e-15)
    assert slew == pytest.approx(40e-12, abs=1e-15)


@pytest.mark.parametrize("tolerance, slew, written", [(47.6, 40.0, 47.6), (38.4, 40.0, 40.0), (40.0, 40.0, 40.0)])
def test_written_width_is_the_larger_either_way(tolerance, slew, written):
    assert full_swing(tolerance, slew) == written


# band after the capture

def settling(level, rising=True):
    """Rises (or falls) through 50 % at 150 ps and stops at a share of the supply from the old rail."""
    values = np.interp(TIME, [140e-12, 160e-12], [0.0, level * VDD])
    return values if rising else VDD - values


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("level, passed", [(0.91, True), (0.89, False)])
def test_settling_band_limit(rising, level, passed):
    verdict = captured(TIME, settling(level, rising), VDD, EDGE, rising, loose(50e-12))
    assert verdict.passed is passed
    assert verdict.reason == ("" if passed else "the output never settles at its new value")


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("level, passed", [(0.91, True), (0.89, False)])
def test_falling_back_band_limit(rising, level, passed):
    values = settling(1.0, rising)
    late = TIME > 300e-12
    values[late] = level * VDD if rising else (1 - level) * VDD
    verdict = captured(TIME, values, VDD, EDGE, rising, loose(50e-12))
    assert verdict.passed is passed
    assert verdict.margin == pytest.approx(5e-12, abs=1e-18)


@pytest.mark.parametrize("rising", [True, False])
def test_capture_times_the_last_crossing(rising):
    # a glitch through 50 % at 20 ps would pass; the edge proper at 60 ps is pushed out
    values = np.interp(TIME, [115e-12, 120e-12, 125e-12, 150e-12, 170e-12], [0.0, 0.7 * VDD, 0.0, 0.0, VDD])
    verdict = captured(TIME, values if rising else VDD - values, VDD, EDGE, rising, loose(50e-12))
    assert verdict.delay == pytest.approx(60e-12, abs=1e-18)
    assert verdict.reason == "pushed out 20.0 %"


def test_capture_takes_any_positive_reference():
    verdict = captured(TIME, arriving(40e-12), VDD, EDGE, True, loose(1e-18))
    assert not verdict.passed
    assert verdict.reason.startswith("pushed out")


# largest deviation while held

@pytest.mark.parametrize("old_level", [0, 1])
@pytest.mark.parametrize("first, second", [(0.05, 0.11), (0.11, 0.05)])
def test_held_judges_the_larger_glitch_in_either_order(old_level, first, second):
    bump = np.interp(TIME, [150e-12, 160e-12, 170e-12, 250e-12, 260e-12, 270e-12],
                     [0.0, first * VDD, 0.0, 0.0, second * VDD, 0.0])
    verdict = held(TIME, VDD - bump if old_level else bump, VDD, EDGE, old_level)
    assert not verdict.passed
    assert verdict.margin == pytest.approx(-0.01 * VDD, abs=1e-12)


@pytest.mark.parametrize("end, passed", [(99e-12, True), (101e-12, False)])
def test_held_window_starts_at_the_event(end, passed):
    bump = np.interp(TIME, [70e-12, 71e-12, end, end + 0.1e-12], [0.0, 0.5 * VDD, 0.5 * VDD, 0.0])
    assert held(TIME, bump, VDD, EDGE, 0).passed is passed


# slew start before the edge

LONG_TIME = np.linspace(0.0, 4e-9, 40001)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("lead, measured", [(0.99e-9, True), (1.01e-9, False)])
def test_slew_start_lookback_limit(rising, lead, measured):
    # a 3 ns ramp whose 10 % point is lead before the edge at 1.5 ns; its 50 % point follows the edge
    edge = 1.5e-9
    start = edge - lead - 0.3e-9
    values = np.interp(LONG_TIME, [start, start + 3e-9], [0.0, VDD])
    delay, slew = delay_and_slew(LONG_TIME, values if rising else VDD - values, VDD, edge, rising)
    assert delay == pytest.approx(start + 1.5e-9 - edge, abs=1e-15)
    if measured:
        assert slew == pytest.approx(2.4e-9, abs=1e-15)
    else:
        assert slew is None


@pytest.mark.parametrize("rising", [True, False])
def test_slew_runs_from_the_last_lower_crossing(rising):
    # a bump through 10 % at 140 ps before the edge proper, which starts at 160 ps
    values = np.interp(TIME, [135e-12, 140e-12, 145e-12, 155e-12, 205e-12], [0.0, 0.2 * VDD, 0.0, 0.0, VDD])
    delay, slew = delay_and_slew(TIME, values if rising else VDD - values, VDD, EDGE, rising)
    assert delay == pytest.approx(80e-12, abs=1e-15)
    assert slew == pytest.approx(40e-12, abs=1e-15)


# band entry against the reference

def hanging(entry, rising=True):
    """Crosses 50 % 40 ps after the edge, crawls from 80 % of the swing and enters the band entry after it."""
    values = np.interp(TIME, EDGE + np.array([30e-12, 40e-12, 45e-12, entry, entry + 5e-12]),
                       [0.0, 0.5 * VDD, 0.8 * VDD, 0.9 * VDD, VDD])
    return values if rising else VDD - values


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("entry, passed", [(65.9e-12, True), (66.1e-12, False)])
def test_band_entry_limit(rising, entry, passed):
    verdict = captured(TIME, hanging(entry, rising), VDD, EDGE, rising, Reference(50e-12, 60e-12))
    assert verdict.passed is passed
    assert verdict.margin == pytest.approx(66e-12 - entry, abs=1e-16)
    assert verdict.reason == ("" if passed else "enters its band 10.2 % late")


def test_margin_is_the_tighter_rule():
    # 50 % crossing 15 ps under its limit, band entry 1 ps under its own
    verdict = captured(TIME, hanging(65e-12), VDD, EDGE, True, Reference(50e-12, 60e-12))
    assert verdict.margin == pytest.approx(1e-12, abs=1e-16)


@pytest.mark.parametrize("rising", [True, False])
def test_reference_of_a_ramp(rising):
    found = reference_of(TIME, ramp(130e-12, 180e-12, rising), VDD, EDGE, rising)
    assert found.delay == pytest.approx(55e-12, abs=1e-15)
    assert found.band == pytest.approx(75e-12, abs=1e-15)


def test_reference_without_band_entry_is_none():
    assert reference_of(TIME, settling(0.85), VDD, EDGE, True) is None


# storage nodes of a kept value

def bump(height, at=200e-12, level=0.0):
    """A node resting at a share of the supply with a bump of height (a share, either sign) at a time."""
    return level * VDD + np.interp(TIME, [at - 10e-12, at, at + 10e-12], [0.0, height * VDD, 0.0])


STILL = np.zeros_like(TIME)
WINDOW = (EDGE, TIME[-1])


@pytest.mark.parametrize("level", [0.0, 1.0])
@pytest.mark.parametrize("height, passed", [(0.099, True), (0.101, False)])
def test_storage_node_limit(level, height, passed):
    sign = -1 if level else 1
    nodes = {"n_a": bump(sign * height, level=level)}
    verdict = kept(TIME, STILL, VDD, EDGE, 0, nodes, {"n_a": bump(0.0, level=level)}, WINDOW)
    assert verdict.passed is passed
    assert verdict.margin == pytest.approx((0.1 - height) * VDD, abs=1e-9)
    if not passed:
        assert verdict.reason == "n_a moves 10.1 % of the supply"


def test_a_check_that_judges_no_node_fails():
    with pytest.raises(ValueError, match="none is judged"):
        kept(TIME, STILL, VDD, EDGE, 0, {"n_a": STILL}, {}, WINDOW)


def test_only_the_judged_nodes_count():
    verdict = kept(TIME, STILL, VDD, EDGE, 0, {"n_a": bump(0.5), "n_b": STILL}, {"n_b": STILL}, WINDOW)
    assert verdict.passed


@pytest.mark.parametrize("height, passed", [(0.249, True), (0.251, False)])
def test_what_the_prediction_holds_is_left_out(height, passed):
    # the clock couples a 15 % bump onto the node in both runs; only the difference counts
    verdict = kept(TIME, STILL, VDD, EDGE, 0, {"n_a": bump(height, at=150e-12)}, {"n_a": bump(0.15, at=150e-12)}, WINDOW)
    assert verdict.passed is passed


def test_node_is_judged_against_its_predicted_level():
    verdict = kept(TIME, STILL, VDD, EDGE, 0, {"n_a": bump(0.0, level=0.52)}, {"n_a": bump(0.0, level=0.4)}, WINDOW)
    assert not verdict.passed
    assert verdict.reason == "n_a moves 12.0 % of the supply"


@pytest.mark.parametrize("first, second", [(0.15, 0.3), (0.3, 0.15)])
def test_the_larger_departure_is_reported_in_either_order(first, second):
    nodes = {"n_a": bump(first), "n_b": bump(second, at=250e-12)}
    verdict = kept(TIME, STILL, VDD, EDGE, 0, nodes, {"n_a": STILL, "n_b": STILL}, WINDOW)
    assert verdict.reason == f"{'n_a' if first > second else 'n_b'} moves 30.0 % of the supply"
    assert verdict.margin == pytest.approx(-0.2 * VDD, abs=1e-9)


@pytest.mark.parametrize("output, node", [(0.05, 0.08), (0.08, 0.05)])
def test_output_and_nodes_share_the_margin(output, node):
    verdict = kept(TIME, bump(output), VDD, EDGE, 0, {"n_a": bump(node)}, {"n_a": STILL}, WINDOW)
    assert verdict.passed
    assert verdict.margin == pytest.approx(0.02 * VDD, abs=1e-9)


@pytest.mark.parametrize("start, end, passed", [(150e-12, 400e-12, False), (215e-12, 400e-12, True),
                                                (100e-12, 185e-12, True)])
def test_nodes_are_judged_inside_the_window_only(start, end, passed):
    verdict = kept(TIME, STILL, VDD, EDGE, 0, {"n_a": bump(0.5)}, {"n_a": STILL}, (start, end))
    assert verdict.passed is passed


def test_an_empty_window_fails():
    with pytest.raises(ValueError, match="holds no point"):
        kept(TIME, STILL, VDD, EDGE, 0, {"n_a": STILL}, {"n_a": STILL}, (500e-12, 600e-12))


def test_a_judged_node_missing_from_the_run_fails():
    with pytest.raises(ValueError, match="no waveform of n_b"):
        kept(TIME, STILL, VDD, EDGE, 0, {"n_a": STILL}, {"n_a": STILL, "n_b": STILL}, WINDOW)
