from dataclasses import dataclass

import numpy as np

from . import criteria
from .classes import Flop, Gate, Latch, flop_of, logic_of
from .plan import CONSTRAINT_LOAD_FF
from .runner import RunFailed, start
from .search import Probe, search
from .stimulus import Edge, ramp

PARK_PS = 100.0
TAIL_PS = 100.0


class BeforeRest(ValueError):
    """A kept value's change that starts, on its parked run's axis, before that run's prelude has ended."""


def _edge_seconds(stimulus, pin, rising):
    return next(edge.at_ps for edge in stimulus.edges if edge.pin == pin and edge.rising == rising) * 1e-12


def _watch_ps(load_ff, slew_ps):
    return 100.0 + 15.0 * load_ff + slew_ps


def _predict(done, index, at):
    """Extrapolate the finished entries of a table in its fixed order (index 2 outer, index 1 inner)."""
    i, j = at
    if len(index) == 1:
        if i >= 2:
            x = index[0]
            return done[i - 1] + (done[i - 1] - done[i - 2]) * (x[i] - x[i - 1]) / (x[i - 1] - x[i - 2])
        return done[i - 1] if i == 1 else None
    first, second = index
    if i >= 1 and j >= 1:
        return done[i, j - 1] + done[i - 1, j] - done[i - 1, j - 1]
    if i == 0 and j >= 2:
        return done[0, j - 1] + (done[0, j - 1] - done[0, j - 2]) * (second[j] - second[j - 1]) / (second[j - 1] - second[j - 2])
    if i == 0 and j == 1:
        return done[0, 0]
    if i >= 2:
        return done[i - 1, 0] + (done[i - 1, 0] - done[i - 2, 0]) * (first[i] - first[i - 1]) / (first[i - 1] - first[i - 2])
    return done[i - 1, 0] if i == 1 else None


def _order(index):
    if len(index) == 1:
        return [(i, 0) for i in range(len(index[0]))]
    return [(i, j) for j in range(len(index[1])) for i in range(len(index[0]))]



class AsynchronousTest:
    """Recovery or removal of an asynchronous pin against the clock's rising edge."""

    def __init__(self, runner, job):
        self.runner, self.job = runner, job
        self.flop = flop_of(runner.context.cell)
        # a removal is judged on QN alone (the specification's failed-capture check), so no storage node is saved
        self.setup = runner.setup(job.kind, job)
        self.asserted = self.flop.asserted[job.pin]
        self.new = self.flop.captured(job.levels)
        self.initial = job.levels | {job.pin: 0, self.flop.clock: 0}
        self.references = {}
        self.kept_references = {}
        self.events = 2
        # offsets whose kept-value window starts before the parked run's prelude ends
        self.before_rest = set()

    def stimulus(self, offset, constrained, related, anchored=True):
        clock = Edge(self.flop.clock, 0.0, True, related)
        release = Edge(self.job.pin, offset if self.job.kind == "removal" else -offset, True, constrained)
        # a kept value keeps its clock edge at one time after a prelude, as its parked run has it; the capture
        # reference with the release parked long before the clock keeps the release's own history
        anchor = clock if self.job.kind == "removal" and anchored else None
        return start(self.flop, self.runner.context.loops, self.job, [clock, release], self.initial, anchor,
                     _room(constrained, related))

    def reference(self, constrained, related):
        """The clock to QN capture with the pin released long before the clock."""
        if related not in self.references:
            park = ramp(constrained) + ramp(related) + PARK_PS
            drive = self.stimulus(park if self.job.kind == "recovery" else -park, constrained, related, anchored=False)
            stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, related) + TAIL_PS
            key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            found = criteria.reference_of(*self.runner.output(waves), self.runner.context.vdd,
                                          _edge_seconds(drive, self.flop.clock, True), bool(self.new))
            if found is None:
                raise RunFailed(f"reference run {key[:12]} of {self.job.ident} shows no capture")
            self.references[related] = (found, key)
        return self.references[related]

    def parked_stimulus(self, park, constrained, related):
        return self.stimulus(park, constrained, related)

    def related_s(self, drive):
        return _edge_seconds(drive, self.flop.clock, True)

    def own_edge(self, drive):
        return next(edge for edge in drive.edges[-self.events:] if edge.pin == self.job.pin)

    def kept_reference(self, constrained, related):
        """The parked run of a kept-value check, made at each pair of slews because the constrained edge's
        own coupling onto the storage nodes depends on its slew."""
        if (constrained, related) not in self.kept_references:
            self.kept_references[constrained, related] = _parked(self, constrained, related)
        return self.kept_references[constrained, related]

    def trial(self, offset, constrained, related, setup=None):
        reference, _ = self.reference(self.job.index[0][0], related)
        drive = self.stimulus(offset, constrained, related)
        setup = setup or self.setup
        stop = drive.last_end() + (1 + criteria.PUSHOUT) * reference.delay * 1e12 + TAIL_PS
        key, waves = self.runner.waves(setup, drive, CONSTRAINT_LOAD_FF, stop)
        time, output = self.runner.output(waves)
        clock_s = self.related_s(drive)
        if self.job.kind == "recovery":
            verdict = criteria.captured(time, output, self.runner.context.vdd, clock_s, bool(self.new), reference)
            margin = _search_margin(verdict, 1e12)
        else:
            if _in_prelude(drive, self.events, self.own_edge(drive).start):
                self.before_rest.add(offset)
                return Probe(offset, False, None, key), drive, waves
            # QN within the band of its asserted rail from the first check edge, after any history has set the
            # asserted state, to the end of the window
            first = drive.edges[-self.events].start * 1e-12
            verdict = criteria.held(time, output, self.runner.context.vdd, first, self.asserted)
            margin = _search_margin(verdict)
        return Probe(offset, verdict.passed, margin, key), drive, waves

    def entry(self, at):
        return self.job.index[0][at[0]], self.job.index[1][at[1]]

    def table(self):
        index = self.job.index
        values, trace = np.full((len(index[0]), len(index[1])), np.nan), []
        for done, at in enumerate(_order(index)):
            self.runner.entries = (done, len(_order(index)))
            constrained, related = self.entry(at)
            predicted = _predict(values, index, at)
            if predicted is None:
                predicted = self.job.hint if self.job.hint is not None else 0.0
            result = search(lambda offset: self.trial(offset, constrained, related)[0], predicted, width=self.job.width)
            if result.fail_end in self.before_rest:
                raise BeforeRest(f"at ({constrained:g}, {related:g}) ps the boundary lies where the change would start "
                                 f"before the prelude of the {self.job.history:g} ps history ends")
            values[at] = result.value
            trace.append(_entry((constrained, related), result, self.reference_run(constrained, related)))
        return values, None, trace

    def reference_run(self, constrained, related):
        """The deck hash of the reference run that an entry was judged against; none for a removal, which is
        judged on QN alone."""
        if self.job.kind == "removal":
            return ""
        return self.reference(self.job.index[0][0], related)[1]


@dataclass
class Parked:
    """A kept-value reference run, its constrained edge parked long after the clock edge (long before it for a
    setup), with the run's own history. Its nodes are chosen for judging from quiet_s, its first check event, and
    it predicts a run from rest_s on, the end of its prelude, or any time before its first event where it
    starts from the operating point. Times in seconds on its own axis."""

    time: np.ndarray
    nodes: dict
    related_s: float
    own_s: float
    quiet_s: float
    until_s: float
    key: str
    rest_s: float = -np.inf


def _parked(test, constrained, related):
    # the check events stay where the run has them, so that the parked run shares the run's history and any
    # node still settling from a prelude settles alike in both
    park = ramp(constrained) + ramp(related) + PARK_PS
    drive = test.parked_stimulus(park, constrained, related)
    own = len(drive.edges) - test.events
    stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, max(constrained, related)) + TAIL_PS
    key, waves = test.runner.waves(test.setup, drive, CONSTRAINT_LOAD_FF, stop)
    change = test.own_edge(drive)
    # a clock gate's falling clock edge follows the parked change and the clock edge, and would reopen the latch
    after = max(change.start, test.related_s(drive) * 1e12)
    later = [edge.start for edge in drive.edges[own:] if edge is not change and edge.start > after]
    until = min(later) * 1e-12 if later else float(waves["time"][-1])
    return Parked(waves["time"], test.runner.nodes(test.setup, waves), test.related_s(drive), change.start * 1e-12,
                  drive.edges[own].start * 1e-12, until, key, _rest(drive.edges[:own]))


def _rest(prelude):
    """Where a parked run starts to predict: the end of its prelude's last edge, or always without one."""
    return max(edge.end for edge in prelude) * 1e-12 if prelude else -np.inf


def _steady(parked, from_s, vdd):
    """The storage nodes that the parked run shows on one side of half the supply from from_s to the end of what
    it predicts. A node that changes level there is not judged, since its own legitimate edge would only differ
    by a time shift; the choice never depends on the offset being tried."""
    span = (parked.time >= from_s) & (parked.time <= parked.until_s)
    return sorted(name for name, values in parked.nodes.items()
                  if not values[span].min() < 0.5 * vdd < values[span].max())


def _judged(parked, predicted, from_s, vdd):
    return {name: predicted[name] for name in _steady(parked, from_s, vdd)}


def _predicted(parked, time, related_s, own_s, start_s):
    """What the parked run predicts for each storage node of a run on time, whose related edge is at related_s
    and whose own constrained edge starts at own_s, and the last time it covers.

    Where the constrained edge follows the clock edge, the run is taken as the parked run's response to the
    clock up to the start of its own edge, plus its response to that edge moved onto the run's own edge, so
    that the coupling of the constrained edge itself is never counted as a disturbance. A setup's window
    starts long after its own edge, so there only the clock's alignment is used. The prediction ends where the
    parked run meets an event of its own after its constrained edge.
    """
    by_clock = time - related_s + parked.related_s
    if start_s - related_s + parked.related_s < parked.rest_s:
        raise BeforeRest(f"the parked run rests only from {(parked.rest_s - parked.related_s) * 1e12:.4g} ps "
                         f"before its clock edge, after the window's start")
    end = related_s + parked.until_s - parked.related_s
    after = parked.own_s > parked.related_s
    if after:
        by_edge = time - own_s + parked.own_s
        end = min(end, own_s + parked.until_s - parked.own_s)
    predicted = {}
    for name, values in parked.nodes.items():
        if after:
            rest = np.interp(parked.own_s, parked.time, values)
            predicted[name] = (np.interp(np.minimum(by_clock, parked.own_s), parked.time, values)
                               + np.interp(np.maximum(by_edge, parked.own_s), parked.time, values) - rest)
        else:
            predicted[name] = np.interp(by_clock, parked.time, values)
    return predicted, end


class PulseTest:
    """A single pulse of a clock or asynchronous pin, indexed by the pin's own slew."""

    def __init__(self, runner, job):
        self.runner, self.job = runner, job
        self.logic = logic_of(runner.context.cell)
        self.high = job.group == "rise_constraint"
        self.clock_pulse = job.pin == self.logic.clock
        self.gated_off = False
        if isinstance(self.logic, Flop):
            self.rising = bool(self.logic.captured(job.levels) if self.clock_pulse else self.logic.asserted[job.pin])
            # a clock pulse is judged from the capturing rising edge, an asynchronous one from its asserting edge
            self.watch_first = not self.clock_pulse or self.high
        elif isinstance(self.logic, Latch):
            # the transparent phase, judged from its opening edge
            self.rising = bool(self.logic.passed(job.levels))
            self.watch_first = True
        else:
            # GCLK follows the clock's rising edge: the first of a high pulse, the second of a low one
            self.rising = True
            self.watch_first = self.high
            self.gated_off = not self.logic.enable(job.levels | {self.logic.clock: 0})
        self.setup = runner.setup("pulse", job, kept=self.gated_off)
        self.initial = job.levels | {job.pin: 0 if self.high else 1}
        self.references = {}
        self.kept_references = {}
        self.enables = {}

    def stimulus(self, width, slew):
        first = Edge(self.job.pin, 0.0, self.high, slew)
        second = Edge(self.job.pin, width, not self.high, slew)
        # a disabled clock gate's kept low pulse is judged from the clock's rising edge at its end
        drive = start(self.logic, self.runner.context.loops, self.job, [first, second], self.initial,
                      second if self.gated_off else None)
        # the pulse is the last two edges; a prelude may have moved the same pin before it
        edge = drive.edges[-2] if self.watch_first else drive.edges[-1]
        return drive, edge.at_ps * 1e-12

    def reference(self, slew):
        if self.gated_off:
            return None, self.kept_reference(slew).key
        if slew not in self.references:
            long_width = ramp(slew) + _watch_ps(CONSTRAINT_LOAD_FF, slew) + PARK_PS
            drive, edge_s = self.stimulus(long_width, slew)
            stop = drive.last_end() + _watch_ps(CONSTRAINT_LOAD_FF, slew) + TAIL_PS
            key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            found = criteria.reference_of(*self.runner.output(waves), self.runner.context.vdd, edge_s, self.rising)
            if found is None:
                raise RunFailed(f"reference run {key[:12]} of {self.job.ident} shows no change at {slew} ps")
            self.references[slew] = (found, key)
        return self.references[slew]

    def trial(self, width, slew, setup=None):
        reference, _ = self.reference(slew)
        drive, edge_s = self.stimulus(width, slew)
        vdd = self.runner.context.vdd
        if self.gated_off:
            # the low pulse must let the latch take the off enable, so GCLK stays low once the clock rises again,
            # and the latch must hold the off value by the time an enabled GCLK would have crossed 50 %
            setup = setup or self.setup
            stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, slew) + TAIL_PS
            key, waves = self.runner.waves(setup, drive, CONSTRAINT_LOAD_FF, stop)
            time, output = self.runner.output(waves)
            rise_s, parked = drive.edges[-1].at_ps * 1e-12, self.kept_reference(slew)
            lag = (1 + criteria.PUSHOUT) * self.enabled(slew) * 1e-12
            predicted, end = _predicted(parked, time, rise_s, drive.edges[-2].start * 1e-12, rise_s + lag)
            verdict = criteria.kept(time, output, vdd, rise_s, 0, self.runner.nodes(setup, waves),
                                    _judged(parked, predicted, parked.related_s + lag, vdd), (rise_s + lag, end))
            return Probe(width, verdict.passed, _search_margin(verdict), key), drive, waves
        stop = drive.last_end() + (1 + criteria.PUSHOUT) * reference.delay * 1e12 + TAIL_PS
        key, waves = self.runner.waves(setup or self.setup, drive, CONSTRAINT_LOAD_FF, stop)
        time, output = self.runner.output(waves)
        if isinstance(self.logic, Gate) and self.high:
            # GCLK must reach the upper band before the clock's falling edge crosses 50 %
            time, output = _before(time, output, drive.edges[-1].at_ps * 1e-12)
        verdict = criteria.captured(time, output, vdd, edge_s, self.rising, reference)
        return Probe(width, verdict.passed, _search_margin(verdict, 1e12), key), drive, waves

    def kept_reference(self, slew):
        """A disabled clock gate's long low pulse, aligned on the clock's rising edge at its end."""
        if slew not in self.kept_references:
            drive, _ = self.stimulus(ramp(slew) + _watch_ps(CONSTRAINT_LOAD_FF, slew) + PARK_PS, slew)
            stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, slew) + TAIL_PS
            key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            fall = drive.edges[-2].start * 1e-12
            self.kept_references[slew] = Parked(waves["time"], self.runner.nodes(self.setup, waves),
                                                drive.edges[-1].at_ps * 1e-12, fall, fall, float(waves["time"][-1]), key,
                                                _rest(drive.edges[:-2]))
        return self.kept_references[slew]

    def enabled(self, slew):
        """CLK to GCLK in ps after a long low pulse that keeps the enable its history latched."""
        if slew not in self.enables:
            kept = {pin: level for pin, level in self.job.prelude.start if pin != self.logic.clock}
            long_width = ramp(slew) + _watch_ps(CONSTRAINT_LOAD_FF, slew) + PARK_PS
            drive = start(self.logic, self.runner.context.loops, self.job,
                          [Edge(self.job.pin, 0.0, False, slew), Edge(self.job.pin, long_width, True, slew)],
                          self.initial | kept)
            stop = drive.last_end() + _watch_ps(CONSTRAINT_LOAD_FF, slew) + TAIL_PS
            key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            found = criteria.reference_of(*self.runner.output(waves), self.runner.context.vdd,
                                          drive.edges[-1].at_ps * 1e-12, True)
            if found is None:
                raise RunFailed(f"enabled run {key[:12]} of {self.job.ident} shows no GCLK edge at {slew} ps")
            self.enables[slew] = found.delay * 1e12
        return self.enables[slew]

    def entry(self, at):
        return (self.job.index[0][at[0]],)

    def table(self):
        index = self.job.index[0]
        values, tolerance, trace = np.full(len(index), np.nan), np.full(len(index), np.nan), []
        for done, at in enumerate(_order((index,))):
            self.runner.entries = (done, len(index))
            slew = index[at[0]]
            predicted = _predict(tolerance, (index,), at)
            if predicted is None:
                predicted = self.job.hint if self.job.hint is not None else ramp(slew)
            result = search(lambda width: self.trial(width, slew)[0], predicted, floor=1.0, width=self.job.width)
            tolerance[at[0]] = result.value
            values[at[0]] = criteria.full_swing(result.value, slew)
            trace.append(_entry((slew,), result, self.reference(slew)[1]) | {"value": values[at[0]], "tolerance": result.value,
                                                                            "floor": slew})
        return values, tolerance, trace


class ClockedTest(AsynchronousTest):
    """Setup or hold of a data, select or enable pin against the clock edge that closes the storage.

    What counts as a pass depends on the cell class. A flip-flop must show the captured value on QN within
    the pushout of the clock to QN reference, or keep its stored value where the captured value is the stored
    one. A latch at its closing edge must pass a new D to Q within the pushout of the D to Q reference and
    keep it, or keep its stored value. A clock gate must let GCLK rise with the clock and stay high until the
    clock falls, or keep its latch and GCLK low, judged only up to the clock's falling edge.
    """

    def __init__(self, runner, job):
        self.runner, self.job = runner, job
        self.logic = logic_of(runner.context.cell)
        self.references = {}
        self.kept_references = {}
        self.enables = {}
        rising = job.group == "rise_constraint"
        self.clock_rising = job.timing_type.endswith("_rising")
        old, new = int(not rising), int(rising)
        expected = new if job.kind == "setup" else old
        self.initial = job.levels | {job.pin: old, self.logic.clock: int(not self.clock_rising)}
        self.watch_data = False
        if isinstance(self.logic, Flop):
            self.level = self.logic.captured(job.levels | {job.pin: expected})
            self.capture = job.stored != self.level
        elif isinstance(self.logic, Latch):
            self.level = self.logic.shown(expected)
            self.capture = job.kind == "setup"
            self.watch_data = True
        else:
            self.level = self.logic.enable(job.levels | {job.pin: expected, self.logic.clock: 0})
            self.capture = bool(self.level)
        # a flip-flop's static hold is judged on QN alone; a latch's hold and a disabled clock gate also on the
        # latch nodes, because the latch's output shows its node only past the inverter's threshold and GCLK sits
        # behind an AND gate
        self.on_output = not self.capture and isinstance(self.logic, Flop)
        self.setup = runner.setup(job.kind, job, kept=not self.capture and not self.on_output)
        self.gate = isinstance(self.logic, Gate)
        self.events = 3 if self.gate else 2
        self.before_rest = set()

    def stimulus(self, offset, constrained, related, high_ps=None):
        clock = Edge(self.logic.clock, 0.0, self.clock_rising, related)
        change = Edge(self.job.pin, -offset if self.job.kind == "setup" else offset, self.job.group == "rise_constraint",
                      constrained)
        events = [clock, change]
        if self.gate:
            events.append(Edge(self.logic.clock, high_ps or _high_ps(related), not self.clock_rising, related))
        drive = start(self.logic, self.runner.context.loops, self.job, events, self.initial,
                      None if self.capture else clock, _room(constrained, related))
        drive.edges[-len(events):] = sorted(drive.edges[-len(events):], key=lambda edge: edge.start)
        return drive

    def event(self, drive, pin, rising):
        """An edge of the check itself, never one of the prelude's, in seconds."""
        return next(edge.at_ps for edge in drive.edges[-self.events:] if edge.pin == pin and edge.rising == rising) * 1e-12

    def parked_stimulus(self, park, constrained, related):
        """A clock gate's clock stays high until its parked change has settled, so that the latch stays closed."""
        return self.stimulus(park, constrained, related, park + ramp(constrained) + _high_ps(related) if self.gate else None)

    def related_s(self, drive):
        return self.event(drive, self.logic.clock, self.clock_rising)

    def watched_edge(self, drive):
        if self.watch_data:
            return self.event(drive, self.job.pin, self.job.group == "rise_constraint")
        return self.related_s(drive)

    def window(self, drive, time):
        """The part of a run that the check judges: a clock gate's ends where the clock's falling edge starts,
        because that edge reopens the latch, and its coupling kicks the latch node before its 50 % crossing
        (to -0.073 V on ICGx2's n_m3_d at 7.5 ps, 10.5 % of the supply), which no parked run predicts."""
        if self.gate:
            closing = next(edge for edge in drive.edges[-self.events:]
                           if edge.pin == self.logic.clock and edge.rising != self.clock_rising)
            return time <= closing.start * 1e-12
        return np.ones(len(time), dtype=bool)

    def reference_key(self, constrained, related):
        # a latch's watched delay starts at D, so its slew counts too
        return (constrained, related) if self.watch_data else related

    def reference(self, constrained, related):
        if not self.capture:
            return None, ""
        key = self.reference_key(constrained, related)
        if key not in self.references:
            slew = constrained if self.watch_data else self.job.index[0][0]
            drive = self.stimulus(ramp(slew) + ramp(related) + PARK_PS, slew, related)
            stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, related) + TAIL_PS
            run, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            time, output = self.runner.output(waves)
            kept = self.window(drive, time)
            found = criteria.reference_of(time[kept], output[kept], self.runner.context.vdd, self.watched_edge(drive),
                                          bool(self.level))
            if found is None:
                raise RunFailed(f"reference run {run[:12]} of {self.job.ident} shows no change of the output")
            self.references[key] = (found, run)
        return self.references[key]

    def trial(self, offset, constrained, related, setup=None):
        vdd = self.runner.context.vdd
        setup = setup or self.setup
        drive = self.stimulus(offset, constrained, related)
        if self.capture:
            reference, _ = self.reference(constrained, related)
            stop = drive.last_end() + (1 + criteria.PUSHOUT) * reference.delay * 1e12 + TAIL_PS
        else:
            stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, max(constrained, related)) + TAIL_PS
        key, waves = self.runner.waves(setup, drive, CONSTRAINT_LOAD_FF, stop)
        time, output = self.runner.output(waves)
        kept = self.window(drive, time)
        if kept.sum() < 2:
            raise RunFailed(f"run {key[:12]} holds no waveform before the clock's falling edge")
        if self.capture:
            verdict = criteria.captured(time[kept], output[kept], vdd, self.watched_edge(drive), bool(self.level),
                                        reference)
            margin = _search_margin(verdict, 1e12)
        elif self.on_output:
            if _in_prelude(drive, self.events, self.own_edge(drive).start):
                self.before_rest.add(offset)
                return Probe(offset, False, None, key), drive, waves
            # QN within the band of its old rail from the first event, after any history has set the stored state
            verdict = criteria.held(time, output, vdd, drive.edges[-self.events].start * 1e-12, self.level)
            margin = _search_margin(verdict)
        else:
            # the output is judged from the first event, after any history has set the stored state
            parked, start, steady_from, change_s, clock_s = self.node_window(drive, constrained, related)
            if _before_rest(parked, clock_s, start):
                self.before_rest.add(offset)
                return Probe(offset, False, None, key), drive, waves
            predicted, end = _predicted(parked, time, clock_s, change_s, start)
            judged = _judged(parked, predicted, steady_from, vdd)
            nodes = {name: values[kept] for name, values in self.runner.nodes(setup, waves).items()}
            verdict = criteria.kept(time[kept], output[kept], vdd, drive.edges[-self.events].start * 1e-12, self.level,
                                    nodes, {name: values[kept] for name, values in judged.items()}, (start, end))
            margin = _search_margin(verdict)
        return Probe(offset, verdict.passed, margin, key), drive, waves

    def node_window(self, drive, constrained, related):
        """A latch's kept value: its parked run, where the window of its nodes starts, where the parked run chooses
        them from, and the run's own change and clock edge, in seconds. A hold's nodes are judged from the start of
        its change, a disabled clock gate's setup's from 1.1 times the enabled CLK to GCLK delay after the clock."""
        change_s, clock_s = self.own_edge(drive).start * 1e-12, self.related_s(drive)
        parked = self.kept_reference(constrained, related)
        if self.job.kind == "hold":
            return parked, change_s, parked.quiet_s, change_s, clock_s
        lag = (1 + criteria.PUSHOUT) * self.enabled(related) * 1e-12
        return parked, clock_s + lag, parked.related_s + lag, change_s, clock_s

    def enabled(self, related):
        """CLK to GCLK in ps with the enable kept, its change parked long after the clock. The latch of a
        disabled gate must hold the off value by the time GCLK would otherwise have crossed 50 %, within the
        pushout, because the AND gate shows it from then on."""
        if related not in self.enables:
            park = ramp(self.job.index[0][0]) + ramp(related) + PARK_PS
            drive = self.stimulus(-park, self.job.index[0][0], related)
            stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, related) + TAIL_PS
            run, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            time, output = self.runner.output(waves)
            kept = self.window(drive, time)
            found = criteria.reference_of(time[kept], output[kept], self.runner.context.vdd, self.related_s(drive), True)
            if found is None:
                raise RunFailed(f"enabled run {run[:12]} of {self.job.ident} shows no GCLK pulse")
            self.enables[related] = found.delay * 1e12
        return self.enables[related]

    def reference_run(self, constrained, related):
        if self.on_output:
            return ""
        if not self.capture:
            return self.kept_reference(constrained, related).key
        return self.reference(constrained, related)[1]


def _room(constrained, related):
    """How much later than the history an anchored clock edge starts, so that a constrained edge at zero offset
    starts no earlier than the history after the prelude however slow its ramp."""
    return max(0.0, (ramp(constrained) - ramp(related)) / 2)


def _before_rest(parked, related_s, start_s):
    """Whether a kept value's window would start before its parked run's prelude has ended. Such a change comes
    before the stated history and, for a hold or a removal, far before the clock, so the run fails without a
    margin and the search goes on; a search whose boundary ends there cannot be decided at this history."""
    return start_s - related_s + parked.related_s < parked.rest_s


def _in_prelude(drive, events, start_ps):
    """Whether a check's own change, judged on its output alone, would start before the last edge of its history's
    prelude has ended. Such a change comes before the stated history, so the run fails without a margin and the
    search goes on; a search whose boundary ends there cannot be decided at this history."""
    prelude = drive.edges[:-events]
    return bool(prelude) and start_ps < max(edge.end for edge in prelude)


def _search_margin(verdict, scale=1.0):
    """The verdict's margin for regula falsi, or None where its sign disagrees with the verdict: a run that
    arrives in time but never settles fails on something the margin does not measure, so it is bisected."""
    if verdict.margin is None or verdict.passed != (verdict.margin >= 0):
        return None
    return verdict.margin * scale


def _high_ps(related):
    """How long a clock gate's clock stays high: long enough for any pushed-out GCLK edge to settle."""
    return ramp(related) + _watch_ps(CONSTRAINT_LOAD_FF, related) + PARK_PS


def _before(time, values, end_s):
    """The part of a waveform before a time."""
    kept = time <= end_s
    if kept.sum() < 2:
        raise RunFailed(f"the window before {end_s * 1e12:.4g} ps holds no waveform")
    return time[kept], values[kept]


TESTS = {"recovery": AsynchronousTest, "removal": AsynchronousTest, "pulse": PulseTest, "setup": ClockedTest,
         "hold": ClockedTest}


def _entry(at, result, reference_key):
    return {"at": list(at), "value": result.value, "bracket": [result.fail_end, result.value], "root": result.root,
            "runs": [[probe.offset, probe.passed, probe.margin, probe.key] for probe in result.probes],
            "reference": reference_key}
