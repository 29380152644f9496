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


def captured(time, values, vdd, edge_s, rising, reference_s, pushout=PUSHOUT, band=BAND):
    """The output reaches its new value within the pushout of the reference delay, and holds it.

    The delay runs from edge_s to the last 50 % crossing in the expected direction; after that the
    output must enter the band around the new rail and never leave it. The margin is the room left
    under the allowed delay in seconds, which the search uses for regula falsi.
    """
    if reference_s is None or reference_s <= 0:
        raise ValueError("a capture is judged against a positive reference delay")
    target = vdd if rising else 0.0
    found = crossings(time, values, 0.5 * vdd, rising)
    found = found[found >= edge_s]
    if not len(found):
        return Verdict(False, None, None, "the output never reaches its new value")
    arrival = float(found[-1])
    delay = arrival - edge_s
    allowed = (1 + pushout) * reference_s
    after = time >= arrival
    inside = np.abs(values[after] - target) <= band * vdd
    if not inside.any():
        return Verdict(False, allowed - delay, delay, "the output never settles at its new value")
    settled = np.argmax(inside)
    if not inside[settled:].all():
        return Verdict(False, allowed - delay, delay, "the output leaves its new value before the end of the window")
    if delay > allowed:
        return Verdict(False, allowed - delay, delay, f"pushed out {100 * (delay / reference_s - 1):.1f} %")
    return Verdict(True, allowed - delay, delay, "")


def held(time, values, vdd, from_s, old_level, band=BAND):
    """The output never moves more than the band from its old value after from_s."""
    target = vdd if old_level else 0.0
    window = time >= from_s
    if not window.any():
        raise ValueError("the window holds no point after the event")
    deviation = float(np.max(np.abs(values[window] - target))) / vdd
    margin = (band - deviation) * vdd
    if deviation > band:
        return Verdict(False, margin, None, f"the output moves {100 * deviation:.1f} % of the supply")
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
