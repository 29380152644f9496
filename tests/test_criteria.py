import numpy as np
import pytest

from umpire_sheets.measure.criteria import captured, delay_and_slew, full_swing, held

VDD = 0.7
EDGE = 100e-12
TIME = np.linspace(0.0, 400e-12, 40001)


def ramp(start, stop, rising=True):
    values = np.interp(TIME, [start, stop], [0.0, VDD])
    return values if rising else VDD - values


def arriving(delay, rising=True):
    middle = EDGE + delay
    return ramp(middle - 10e-12, middle + 10e-12, rising)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("delay, passed", [(54.95e-12, True), (55.05e-12, False)])
def test_pushout_limit(rising, delay, passed):
    verdict = captured(TIME, arriving(delay, rising), VDD, EDGE, rising, 50e-12)
    assert verdict.passed is passed
    assert verdict.delay == pytest.approx(delay, abs=1e-18)
    assert verdict.margin == pytest.approx(55e-12 - delay, abs=1e-18)


def test_falls_back_out_of_band():
    values = arriving(40e-12)
    values[TIME > 300e-12] = 0.85 * VDD
    verdict = captured(TIME, values, VDD, EDGE, True, 50e-12)
    assert not verdict.passed
    assert verdict.margin > 0


def test_never_crosses():
    verdict = captured(TIME, np.zeros_like(TIME), VDD, EDGE, True, 50e-12)
    assert not verdict.passed
    assert verdict.margin is None


@pytest.mark.parametrize("reference", [0.0, None])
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
    verdict = captured(TIME, settling(level, rising), VDD, EDGE, rising, 50e-12)
    assert verdict.passed is passed
    assert verdict.reason == ("" if passed else "the output never settles at its new value")


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("level, passed", [(0.91, True), (0.89, False)])
def test_falling_back_band_limit(rising, level, passed):
    values = settling(1.0, rising)
    late = TIME > 300e-12
    values[late] = level * VDD if rising else (1 - level) * VDD
    verdict = captured(TIME, values, VDD, EDGE, rising, 50e-12)
    assert verdict.passed is passed
    assert verdict.margin == pytest.approx(5e-12, abs=1e-18)


@pytest.mark.parametrize("rising", [True, False])
def test_capture_times_the_last_crossing(rising):
    # a glitch through 50 % at 20 ps would pass; the edge proper at 60 ps is pushed out
    values = np.interp(TIME, [115e-12, 120e-12, 125e-12, 150e-12, 170e-12], [0.0, 0.7 * VDD, 0.0, 0.0, VDD])
    verdict = captured(TIME, values if rising else VDD - values, VDD, EDGE, rising, 50e-12)
    assert verdict.delay == pytest.approx(60e-12, abs=1e-18)
    assert verdict.reason == "pushed out 20.0 %"


def test_capture_takes_any_positive_reference():
    verdict = captured(TIME, arriving(40e-12), VDD, EDGE, True, 1e-18)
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
