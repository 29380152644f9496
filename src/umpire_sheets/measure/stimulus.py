from dataclasses import dataclass, field

SLEW_SPAN = 0.8
LEAD_PS = 10.0
SETTLE_PS = 50.0
PRELUDE_SLEW_PS = 5.0
ANCHOR_GAP_PS = 1.0


class StimulusError(ValueError):
    pass


def ramp(slew_ps):
    """Full 0 to 100 % time of a straight ramp whose 10 to 90 % time is the slew."""
    return slew_ps / SLEW_SPAN


@dataclass(frozen=True)
class Edge:
    pin: str
    at_ps: float
    rising: bool
    slew_ps: float

    @property
    def start(self):
        return self.at_ps - ramp(self.slew_ps) / 2

    @property
    def end(self):
        return self.at_ps + ramp(self.slew_ps) / 2


@dataclass
class Stimulus:
    """Input levels at time zero and the edges after it, in ps. A start from the operating point writes the
    stored state as (node, level) pairs, and shows is the output level it gives at time zero."""

    initial: dict[str, int]
    edges: list[Edge] = field(default_factory=list)
    stored: tuple[tuple[str, int], ...] = ()
    shows: int | None = None

    def shifted(self, by_ps):
        return Stimulus(dict(self.initial), [Edge(e.pin, e.at_ps + by_ps, e.rising, e.slew_ps) for e in self.edges],
                        self.stored, self.shows)

    def on(self, pin):
        return [edge for edge in self.edges if edge.pin == pin]

    def last_end(self):
        return max((edge.end for edge in self.edges), default=0.0)

    def pwl(self, pin, vdd):
        """PWL pairs in seconds and volts; times that do not increase are refused here, since ngspice only warns."""
        level = self.initial[pin]
        points = [(0.0, level * vdd)]
        previous = None
        for edge in self.on(pin):
            if edge.rising == bool(level):
                raise StimulusError(f"{pin} {'rises' if edge.rising else 'falls'} at {edge.at_ps:.4g} ps from the level it already holds")
            if previous is not None and edge.start <= previous.end and edge.at_ps > previous.at_ps:
                # a pulse no longer than its ramps turns where the two ramps meet, at or short of the rail
                points[-1] = _turn(previous, edge, vdd)
            else:
                points.append((edge.start, level * vdd))
            level = int(edge.rising)
            points.append((edge.end, level * vdd))
            previous = edge
        times = [time for time, _ in points]
        if times[1:] and times[1] <= 0:
            raise StimulusError(f"{pin} starts its first edge at {times[1]:.4g} ps, not after time zero")
        for earlier, later in zip(times, times[1:]):
            if later <= earlier:
                raise StimulusError(f"PWL times of {pin} do not increase: {later:.6g} ps after {earlier:.6g} ps")
        return points


def pwl_text(points):
    return " ".join(f"{time:.6g}p {volts:.6g}" for time, volts in points)


@dataclass(frozen=True)
class Prelude:
    """Levels held from time zero, pins toggled one after another, and then every pin that differs from the
    test's own initial level returned to it, in the order of start. Where held is set, the run starts from the
    operating point of the start levels with that value held on every loop closed at them, as a cell whose clock
    has rested at its other level long enough for every node to settle there."""

    start: tuple[tuple[str, int], ...]
    toggles: tuple[str, ...] = ()
    held: int | None = None
    # from the end of one edge of the prelude to the start of the next
    gap_ps: float = SETTLE_PS

    def __iter__(self):
        return iter((list(self.start), list(self.toggles)))


def place(events, initial, prelude=None, settle_ps=SETTLE_PS, anchor=None, room_ps=0.0):
    """Put relative events on an absolute time axis.

    The events are Edges with times relative to any origin. A prelude (pin, asserted level) holds an
    asynchronous pin asserted from time zero and releases it early, so that the operating point fixes
    the stored state; a Prelude sets the state through the cell's own clock or transparent phase. The
    events then start a settling time later, which a caller lengthens where the prelude moves a loaded
    output or where the storage nodes must be at rest when the check begins. An anchor (one of the events)
    starts room_ps after that time in place of the earliest event, so that a check whose own edge moves
    before its clock edge keeps the clock edge at one time after the prelude.
    """
    initial = dict(initial)
    edges = []
    start = LEAD_PS
    if isinstance(prelude, Prelude):
        levels = initial | dict(prelude.start)
        steps = [(pin, None) for pin in prelude.toggles] + [(pin, initial[pin]) for pin, _ in prelude.start]
        at = LEAD_PS
        for pin, wanted in steps:
            level = 1 - levels[pin] if wanted is None else wanted
            if level == levels[pin]:
                continue
            edge = Edge(pin, at + ramp(PRELUDE_SLEW_PS) / 2, bool(level), PRELUDE_SLEW_PS)
            edges.append(edge)
            levels[pin] = level
            at = edge.end + prelude.gap_ps
        initial |= dict(prelude.start)
        start = edges[-1].end + settle_ps if edges else at
    elif prelude:
        pin, asserted = prelude
        initial[pin] = asserted
        release = Edge(pin, LEAD_PS + ramp(PRELUDE_SLEW_PS) / 2, not asserted, PRELUDE_SLEW_PS)
        edges.append(release)
        start = release.end + settle_ps
    earliest = min(edge.start for edge in events)
    shift = start - earliest
    if anchor is not None and edges:
        # the anchor comes the settling time after the prelude, unless an edge before it would then start
        # within a picosecond of the prelude's end
        shift = max(start + room_ps - anchor.start, max(edge.end for edge in edges) + ANCHOR_GAP_PS - earliest)
    edges += [Edge(edge.pin, edge.at_ps + shift, edge.rising, edge.slew_ps) for edge in events]
    return Stimulus(initial, edges), shift


def _turn(first, second, vdd):
    """Where the ramp of first meets the ramp of second, both kept through their 50 % times."""
    slope_first, slope_second = 1 / ramp(first.slew_ps), 1 / ramp(second.slew_ps)
    time = (first.at_ps * slope_first + second.at_ps * slope_second) / (slope_first + slope_second)
    share = 0.5 + (time - first.at_ps) * slope_first
    return time, (share if first.rising else 1 - share) * vdd
