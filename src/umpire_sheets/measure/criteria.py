from dataclasses import dataclass

import numpy as np

from .waves import crossings

PUSHOUT = 0.10
BAND = 0.10


@dataclass(frozen=True)
class Verdict:
    passed: bool
    margin: float | None
    delay: float | None
    reason: str


@dataclass(frozen=True)
class Reference:
    """The watched output of a run with the constrained event parked far away: its 50 % delay and the time
    it takes to enter the band around the new rail, both from the watched edge, in seconds."""

    delay: float
    band: float


def band_entry(time, values, vdd, after_s, rising, band=BAND, last=True):
    """When the output crosses into the band around its new rail after a time, the last such crossing, or
    the first where last is False; None if it never does."""
    level = (1 - band) * vdd if rising else band * vdd
    found = crossings(time, values, level, rising)
    found = found[found >= after_s]
    if not len(found):
        return None
    return float(found[-1] if last else found[0])


def reference_of(time, values, vdd, edge_s, rising, band=BAND):
    """The reference delays of a clean capture, or None where the output shows no full edge."""
    middle = crossings(time, values, 0.5 * vdd, rising)
    middle = middle[middle >= edge_s]
    if not len(middle):
        return None
    entry = band_entry(time, values, vdd, float(middle[0]), rising, band, last=False)
    if entry is None:
        return None
    return Reference(float(middle[0]) - edge_s, entry - edge_s)


def captured(time, values, vdd, edge_s, rising, reference, pushout=PUSHOUT, band=BAND):
    """The output reaches its new value within the pushout of the reference, and holds it.

    The delay runs from edge_s to the last 50 % crossing in the expected direction, and the band entry to
    the last crossing into the band around the new rail; each may be at most the pushout later than in the
    reference run. After the band entry the output must never leave the band. The margin is the room left
    under the tighter of the two allowed times in seconds, which the search uses for regula falsi.
    """
    if reference is None or not reference.delay > 0 or not reference.band > 0:
        raise ValueError("a capture is judged against a reference with positive delays")
    target = vdd if rising else 0.0
    found = crossings(time, values, 0.5 * vdd, rising)
    found = found[found >= edge_s]
    if not len(found):
        return Verdict(False, None, None, "the output never reaches its new value")
    arrival = float(found[-1])
    delay = arrival - edge_s
    allowed = (1 + pushout) * reference.delay
    after = time >= arrival
    inside = np.abs(values[after] - target) <= band * vdd
    if not inside.any():
        return Verdict(False, allowed - delay, delay, "the output never settles at its new value")
    settled = np.argmax(inside)
    if not inside[settled:].all():
        return Verdict(False, allowed - delay, delay, "the output leaves its new value before the end of the window")
    entered = band_entry(time, values, vdd, arrival, rising, band) - edge_s
    allowed_band = (1 + pushout) * reference.band
    margin = min(allowed - delay, allowed_band - entered)
    if delay > allowed:
        return Verdict(False, margin, delay, f"pushed out {100 * (delay / reference.delay - 1):.1f} %")
    if entered > allowed_band:
        return Verdict(False, margin, delay, f"enters its band {100 * (entered / reference.band - 1):.1f} % late")
    return Verdict(True, margin, delay, "")


def _deviation(time, values, vdd, from_s, level):
    window = time >= from_s
    if not window.any():
        raise ValueError("the window holds no point after the event")
    return float(np.max(np.abs(values[window] - level))) / vdd


def held(time, values, vdd, from_s, old_level, band=BAND):
    """The output never moves more than the band from its old value after from_s."""
    deviation = _deviation(time, values, vdd, from_s, vdd if old_level else 0.0)
    margin = (band - deviation) * vdd
    if deviation > band:
        return Verdict(False, margin, None, f"the output moves {100 * deviation:.1f} % of the supply")
    return Verdict(True, margin, None, "")


def kept(time, values, vdd, from_s, old_level, nodes, expected, window, band=BAND):
    """A kept value: the output holds its old level from from_s on, and every judged storage node stays within
    the band of the waveform that the parked reference run predicts for it over the window (start, end).

    expected maps each judged node to that prediction on time; a check that judges no node cannot decide and
    fails.
    """
    start, end = window
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise ValueError(f"the window from {start * 1e12:.4g} to {end * 1e12:.4g} ps holds no point")
    if not expected:
        raise ValueError("a kept value is judged on its storage nodes, and none is judged")
    worst, where = _deviation(time, values, vdd, from_s, vdd if old_level else 0.0), "the output"
    for name in sorted(expected):
        if name not in nodes:
            raise ValueError(f"the run holds no waveform of {name}")
        deviation = float(np.max(np.abs(nodes[name][inside] - expected[name][inside]))) / vdd
        if deviation > worst:
            worst, where = deviation, name
    margin = (band - worst) * vdd
    if worst > band:
        return Verdict(False, margin, None, f"{where} moves {100 * worst:.1f} % of the supply")
    return Verdict(True, margin, None, "")


def delay_and_slew(time, values, vdd, edge_s, rising):
    """50 % delay from edge_s and 10 to 90 % slew of the output's first edge after it."""
    middle = crossings(time, values, 0.5 * vdd, rising)
    middle = middle[middle >= edge_s]
    if not len(middle):
        return None, None
    lower, upper = (0.1, 0.9) if rising else (0.9, 0.1)
    starts = crossings(time, values, lower * vdd, rising)
    starts = starts[(starts >= edge_s - 1e-9) & (starts <= middle[0])]
    ends = crossings(time, values, upper * vdd, rising)
    ends = ends[ends >= middle[0]]
    if not len(starts) or not len(ends):
        return float(middle[0] - edge_s), None
    return float(middle[0] - edge_s), float(ends[0] - starts[-1])


def full_swing(tolerance_ps, slew_ps):
    """The written pulse width: the measured tolerance, but never less than the slew index, because a
    narrower straight-ramp pulse turns before it crosses the upper slew threshold."""
    return max(tolerance_ps, slew_ps)
