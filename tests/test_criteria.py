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
