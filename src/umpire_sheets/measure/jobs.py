import math
import os
import re
import time
from dataclasses import dataclass

import numpy as np

from ..spice.cache import Cache, run_key
from ..spice.decks import ABSTOL, Setup
from ..spice.session import Session
from . import criteria
from .plan import CONSTRAINT_LOAD_FF, Flop, Gate, Latch, capacitance_states, flop_of, logic_of
from .search import Probe, search
from .stimulus import PRELUDE_SLEW_PS, SETTLE_PS, Edge, Prelude, Stimulus, place, ramp

PARK_PS = 100.0
TAIL_PS = 100.0
# a delay run's window after its input edge: 1.5 times the predicted delay and transition plus 50 ps, doubled
# while the output has not reached its final band, three runs at most
WINDOW_SHARE = 1.5
WINDOW_MARGIN_PS = 50.0
WINDOW_TRIES = 3
CAPACITANCE_SLEW_PS = 20.0
# the quiet time after each capacitance edge: 200 ps, doubled while a pin current has not died away, three runs
# at most (SDFHx1's SE and SI need more than 200 ps; every other pin of the six cells settles within it)
CAPACITANCE_GAP_PS = 200.0
CAPACITANCE_TRIES = 3
SETTLED_PS = 50.0
KEPT_SETTLE_PS = 250.0
SETTLED_SHARE = 0.002
LONGER_PS = 1.37
# a progress line every this many runs of a table
PROGRESS_RUNS = 10
# a kept operating point must hold each input within this of the run's own time-zero level
POINT_LEVEL_V = 1e-6
LAST_STEP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


class RunFailed(Exception):
    pass


class Unsettled(RunFailed):
    """A pin current that has not died away by the end of its gap."""


@dataclass(frozen=True)
class Context:
    """What a worker needs to render and run the decks of one cell at one corner."""

    cell: object
    corner: str
    vdd: float
    temp: float
    models: str
    netlist: str
    osdi: str
    ports: tuple[str, ...]
    hashes: tuple[tuple[str, str], ...]
    cache: str
    workdir: str
    tmax_ps: float
    storage: tuple[str, ...] = ()
    abstol: float | None = ABSTOL


@dataclass
class Outcome:
    ident: str
    values: np.ndarray
    extra: np.ndarray | None
    trace: list
    simulated: int = 0
    cached: int = 0
    error: str | None = None
    points: int = 0
    seconds: tuple[float, ...] = ()


_worker = {}


def _session(context):
    if "session" not in _worker:
        folder = os.path.join(context.workdir, f"worker-{os.getpid()}")
        _worker["session"] = Session(context.osdi, folder)
    if context.cache not in _worker:
        _worker[context.cache] = Cache(context.cache)
    return _worker["session"], _worker[context.cache]


class Runner:
    """Runs decks for one job, from the cache where it holds them."""

    def __init__(self, context, session, cache):
        self.context, self.session, self.cache = context, session, cache
        self.fresh = {}
        self.simulated = self.cached = self.points = 0
        # CPU seconds of each simulated run, for the benchmark
        self.seconds = []
        # the table and its entries done and in all, for the progress lines
        self.label, self.entries = "", (0, 0)
        self.inputs = dict(context.hashes)

    def setup(self, kind, job, kept=False):
        """The fixed part of a job's decks; a kept-value check also saves the cell's storage nodes."""
        if kept and not self.context.storage:
            raise ValueError(f"{job.ident} is a kept value, and the context names no storage node of {self.context.cell.name}")
        cell = self.context.cell
        inputs = tuple(name for name, pin in cell.pins.items() if pin.direction == "input")
        outputs = tuple(name for name, pin in cell.pins.items() if pin.direction == "output")
        level = ""
        if kind == "pulse":
            level = {"rise_constraint": "high", "fall_constraint": "low"}.get(job.group, "")
        elif kind in ("setup", "hold"):
            level = "rise" if job.timing_type.endswith("_rising") else "fall"
        return Setup(kind, cell.name, self.context.corner, self.context.vdd, self.context.temp, self.context.models,
                     self.context.netlist, self.context.ports, inputs, outputs, job.pin, job.related_pin, level,
                     self.context.tmax_ps, storage=self.context.storage if kept else (), abstol=self.context.abstol)

    def waves(self, setup, stimulus, load_ff, stop_ps):
        stop_ps = math.ceil(stop_ps)
        key, (ok, message, waves) = self._run(setup, stimulus, load_ff, stop_ps)
        if not ok and _last_step(message, stop_ps):
            # ngspice 45 can fail the very last step of a window with "timestep too small" at exactly
            # the stop time; the run is kept as failed and the window is run again a little longer
            key, (ok, message, waves) = self._run(setup, stimulus, load_ff, stop_ps + LONGER_PS)
        if not ok:
            raise RunFailed(f"run {key[:12]} failed: {message}")
        return key, waves

    def _run(self, setup, stimulus, load_ff, stop_ps):
        commands = setup.commands(stimulus, load_ff, stop_ps)
        nodeset = self.kept_point(setup, stimulus, load_ff)
        key = run_key(setup.render(canonical=True, nodeset=nodeset), commands, self.inputs)
        found = self._stored(key)
        if found is None:
            started = time.process_time()
            result = self.session.run(setup.render(nodeset=nodeset), commands, stop_ps * 1e-12, setup.vectors())
            self.seconds.append(time.process_time() - started)
            found = self._store(key, result)
            self.simulated += 1
        self.progress()
        return key, found

    def progress(self):
        done = self.simulated + self.cached
        if self.label and done and done % PROGRESS_RUNS == 0:
            print(f"  {self.label}: {done} runs, {self.cached} of them from the cache; entry {self.entries[0] + 1} "
                  f"of {self.entries[1]}, {self.entries[1] - self.entries[0]} left", flush=True)

    def _stored(self, key, run=True):
        found = self.fresh.get(key)
        if found is None and self.cache is not None:
            found = self.cache.get(key)
            if found is not None and run:
                self.cached += 1
        return found

    def _store(self, key, result):
        found = (result.ok, result.message, result.waves)
        self.fresh[key] = found
        if self.cache is not None:
            self.cache.put_many([(key, *found)])
        return found

    def kept_point(self, setup, stimulus, load_ff):
        """The (node, volts) pairs of the operating point at the run's time-zero levels, solved from a cold start
        once for those levels and kept in the cache, so that every run with them starts from it by .nodeset."""
        levels = {pin: stimulus.initial[pin] for pin in setup.inputs}
        commands = setup.point_commands(levels, load_ff)
        key = run_key(setup.render(canonical=True, stimulus=Stimulus(levels), save_all=True), commands, self.inputs)
        found = self._stored(key, run=False)
        if found is None:
            found = self._store(key, self.session.operating_point(
                setup.render(stimulus=Stimulus(levels), save_all=True), commands))
            self.points += 1
        return kept_nodes(key, found, setup, levels, self.context.vdd)

    def output(self, waves):
        pin = next(name for name, value in self.context.cell.pins.items() if value.direction == "output")
        return waves["time"], waves[f"v({pin.lower()})"]

    def nodes(self, setup, waves):
        return {node: waves[vector] for node, vector in zip(setup.storage, setup.storage_vectors())}


def kept_nodes(key, found, setup, levels, vdd):
    """The nodes of a kept operating point that a deck may set: the cell's own and its outputs, never a
    driven input or a supply. The inputs it was solved at must be the run's own levels."""
    try:
        ok, message, waves = found
        if not ok:
            raise RunFailed(f"operating point {key[:12]} failed: {message}")
        for pin in setup.inputs:
            held = float(waves[pin.lower()][0])
            if abs(held - levels[pin] * vdd) > POINT_LEVEL_V:
                raise RunFailed(f"operating point {key[:12]} holds {pin} at {held:.4g} V, not at the run's level")
        nodes = tuple((name, f"{float(values[0]):.9g}") for name, values in sorted(waves.items())
                      if name.startswith("xdut.") or name in {pin.lower() for pin in setup.outputs})
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise RunFailed(f"operating point {key[:12]} cannot be read ({type(error).__name__}: {error})") from None
    if not nodes or not all(math.isfinite(float(volts)) for _, volts in nodes):
        raise RunFailed(f"operating point {key[:12]} holds no finite node voltage")
    return nodes


def _last_step(message, stop_ps):
    found = LAST_STEP.search(message or "")
    return bool(found) and abs(float(found.group(1)) - stop_ps * 1e-12) < 1e-15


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


def run_job(context, job):
    session, cache = _session(context)
    runner = Runner(context, session, cache)
    runner.label = job.ident
    try:
        if job.kind in TESTS:
            values, extra, trace = TESTS[job.kind](runner, job).table()
        else:
            values, extra, trace = {"delay": delay, "capacitance": capacitance}[job.kind](runner, job)
    except Exception as error:
        # the runs made so far are already in the cache, failed ones as failed
        return Outcome(job.ident, None, None, [], runner.simulated, runner.cached,
                       f"{type(error).__name__}: {error}", runner.points, tuple(runner.seconds))
    return Outcome(job.ident, values, extra, trace, runner.simulated, runner.cached, points=runner.points,
                   seconds=tuple(runner.seconds))


class AsynchronousTest:
    """Recovery or removal of an asynchronous pin against the clock's rising edge."""

    def __init__(self, runner, job):
        self.runner, self.job = runner, job
        self.flop = flop_of(runner.context.cell)
        self.setup = runner.setup(job.kind, job, kept=job.kind == "removal")
        self.asserted = self.flop.asserted[job.pin]
        self.new = self.flop.captured(job.levels)
        self.initial = job.levels | {job.pin: 0, self.flop.clock: 0}
        self.references = {}
        self.kept_references = {}
        self.events = 2

    def stimulus(self, offset, constrained, related):
        clock = Edge(self.flop.clock, 0.0, True, related)
        release = Edge(self.job.pin, offset if self.job.kind == "removal" else -offset, True, constrained)
        return place([clock, release], self.initial)[0]

    def reference(self, constrained, related):
        """The clock to QN capture with the pin released long before the clock."""
        if related not in self.references:
            park = ramp(constrained) + ramp(related) + PARK_PS
            drive = self.stimulus(park if self.job.kind == "recovery" else -park, constrained, related)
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
            start, parked = self.own_edge(drive).start * 1e-12, self.kept_reference(constrained, related)
            predicted, end = _predicted(parked, time, clock_s, start, start)
            verdict = criteria.kept(time, output, self.runner.context.vdd, 0.0, self.asserted,
                                    self.runner.nodes(setup, waves),
                                    _judged(parked, predicted, parked.quiet_s, self.runner.context.vdd), (start, end))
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
            values[at] = result.value
            trace.append(_entry((constrained, related), result, self.reference_run(constrained, related)))
        return values, None, trace

    def reference_run(self, constrained, related):
        """The deck hash of the reference run that an entry was judged against."""
        if self.job.kind == "removal":
            return self.kept_reference(constrained, related).key
        return self.reference(self.job.index[0][0], related)[1]


@dataclass
class Parked:
    """A kept-value reference run, its constrained edge parked long after the clock edge (long before it for a
    setup), and its check events moved a lead later, so that it rests in the stored state over a long stretch
    from quiet_s to its first event. Times in seconds on its own axis."""

    time: np.ndarray
    nodes: dict
    related_s: float
    own_s: float
    quiet_s: float
    until_s: float
    key: str


def _parked(test, constrained, related):
    # the check events move later by as much again as the change is parked
    park = lead = ramp(constrained) + ramp(related) + PARK_PS
    placed = test.parked_stimulus(park, constrained, related)
    own = len(placed.edges) - test.events
    drive = Stimulus(placed.initial, placed.edges[:own] + [Edge(edge.pin, edge.at_ps + lead, edge.rising, edge.slew_ps)
                                                          for edge in placed.edges[own:]])
    stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, max(constrained, related)) + TAIL_PS
    key, waves = test.runner.waves(test.setup, drive, CONSTRAINT_LOAD_FF, stop)
    change = test.own_edge(drive)
    # a clock gate's falling clock edge follows the parked change and the clock edge, and would reopen the latch
    after = max(change.start, test.related_s(drive) * 1e12)
    later = [edge.start for edge in drive.edges[own:] if edge is not change and edge.start > after]
    until = min(later) * 1e-12 if later else float(waves["time"][-1])
    return Parked(waves["time"], test.runner.nodes(test.setup, waves), test.related_s(drive), change.start * 1e-12,
                  (drive.edges[own].start - lead) * 1e-12, until, key)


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
    if start_s - related_s + parked.related_s < parked.quiet_s:
        raise ValueError(f"the parked run rests only from {(parked.quiet_s - parked.related_s) * 1e12:.4g} ps "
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
        drive, _ = place([first, second], self.initial, self.job.prelude)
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
                                                drive.edges[-1].at_ps * 1e-12, fall, fall, float(waves["time"][-1]), key)
        return self.kept_references[slew]

    def enabled(self, slew):
        """CLK to GCLK in ps after a long low pulse that keeps the enable its prelude latched."""
        if slew not in self.enables:
            kept = {pin: level for pin, level in self.job.prelude.start if pin != self.logic.clock}
            long_width = ramp(slew) + _watch_ps(CONSTRAINT_LOAD_FF, slew) + PARK_PS
            drive, _ = place([Edge(self.job.pin, 0.0, False, slew), Edge(self.job.pin, long_width, True, slew)],
                             self.initial | kept, self.job.prelude)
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
        self.setup = runner.setup(job.kind, job, kept=not self.capture)
        self.gate = isinstance(self.logic, Gate)
        self.events = 3 if self.gate else 2

    def stimulus(self, offset, constrained, related, high_ps=None):
        clock = Edge(self.logic.clock, 0.0, self.clock_rising, related)
        change = Edge(self.job.pin, -offset if self.job.kind == "setup" else offset, self.job.group == "rise_constraint",
                      constrained)
        events = [clock, change]
        if self.gate:
            events.append(Edge(self.logic.clock, high_ps or _high_ps(related), not self.clock_rising, related))
        # a kept value judges the storage nodes from the check's first edge, and a prelude's clock edges leave
        # a slave node settling for about 100 ps (23 % of the supply 50 ps after DFFHQNx2's)
        settle = SETTLE_PS if self.capture else KEPT_SETTLE_PS
        drive = place(events, self.initial, self.job.prelude, settle)[0]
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
        else:
            # the output is judged from the first event, after any prelude has set the stored state, and the
            # storage nodes from the start of a hold's change
            change_s, clock_s = self.own_edge(drive).start * 1e-12, self.related_s(drive)
            parked = self.kept_reference(constrained, related)
            if self.job.kind == "hold":
                start, steady_from = change_s, parked.quiet_s
            else:
                lag = (1 + criteria.PUSHOUT) * self.enabled(related) * 1e-12
                start, steady_from = clock_s + lag, parked.related_s + lag
            predicted, end = _predicted(parked, time, clock_s, change_s, start)
            judged = _judged(parked, predicted, steady_from, vdd)
            nodes = {name: values[kept] for name, values in self.runner.nodes(setup, waves).items()}
            verdict = criteria.kept(time[kept], output[kept], vdd, drive.edges[-self.events].start * 1e-12, self.level,
                                    nodes, {name: values[kept] for name, values in judged.items()}, (start, end))
            margin = _search_margin(verdict)
        return Probe(offset, verdict.passed, margin, key), drive, waves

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
        if not self.capture:
            return self.kept_reference(constrained, related).key
        return self.reference(constrained, related)[1]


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


def delay_window(delays, transitions, index, at, load_ff, slew_ps):
    """The window after the measured input edge: 1.5 times the delay and transition that the finished entries
    of the table predict, plus a margin; the long window where nothing can be predicted yet."""
    found_delay, found_slew = _predict(delays, index, at), _predict(transitions, index, at)
    if found_delay is None or found_slew is None or not found_delay > 0 or not found_slew > 0:
        return 2 * _watch_ps(load_ff, slew_ps) + TAIL_PS
    return WINDOW_SHARE * (found_delay + found_slew) + WINDOW_MARGIN_PS


def settled(time, values, vdd, rising, band=criteria.BAND):
    """Whether the output ends the run inside the band of its new rail."""
    return bool(len(values)) and bool(values[-1] >= (1 - band) * vdd if rising else values[-1] <= band * vdd)


def windowed(run, event_ps, window_ps, done, tries=WINDOW_TRIES):
    """Run over the window, and again with twice the window while the output has not settled, at most
    tries runs in all."""
    keys = []
    for attempt in range(tries):
        stop = event_ps + window_ps * 2 ** attempt
        key, waves = run(stop)
        keys.append(key)
        if done(waves):
            return keys, waves
    raise RunFailed(f"runs {', '.join(key[:12] for key in keys)}: the output is not in its final band "
                    f"{window_ps * 2 ** (tries - 1):g} ps after the input edge")


def delay(runner, job, windows=None):
    setup = runner.setup("delay", job)
    rising = job.group == "cell_rise"
    related_rising = job.related_rising
    initial = job.levels | {job.related_pin: 0 if related_rising else 1}
    slews, loads = job.index
    delays, transitions, trace = np.full((len(slews), len(loads)), np.nan), np.full((len(slews), len(loads)), np.nan), []
    vdd = runner.context.vdd
    for done, (i, j) in enumerate(_order(job.index)):
        runner.entries = (done, len(slews) * len(loads))
        # a prelude through the clock moves the loaded output, which must settle before the measured edge
        settle = SETTLE_PS + _watch_ps(loads[j], PRELUDE_SLEW_PS) if isinstance(job.prelude, Prelude) else SETTLE_PS
        drive, _ = place([Edge(job.related_pin, 0.0, related_rising, slews[i])], initial, job.prelude, settle)
        # the measured edge is the last; a prelude may have moved the same pin before it
        edge_s = drive.edges[-1].at_ps * 1e-12
        window = delay_window(delays, transitions, job.index, (i, j), loads[j], slews[i]) if windows is None else windows[i, j]

        def run(stop, drive=drive, load=loads[j]):
            return runner.waves(setup, drive, load, stop)

        def done(waves, edge_s=edge_s):
            time, values = runner.output(waves)
            found = criteria.delay_and_slew(time, values, vdd, edge_s, rising)
            return None not in found and settled(time, values, vdd, rising)

        keys, waves = windowed(run, drive.last_end(), window, done)
        found_delay, found_slew = criteria.delay_and_slew(*runner.output(waves), vdd, edge_s, rising)
        delays[i, j], transitions[i, j] = found_delay * 1e12, found_slew * 1e12
        trace.append({"at": [slews[i], loads[j]], "value": delays[i, j], "slew": transitions[i, j], "runs": keys})
    return delays, transitions, trace


def capacitance(runner, job):
    """Charge over swing of each edge of the pin in every side state; the rise row and the fall row."""
    setup = runner.setup("capacitance", job)
    slew = CAPACITANCE_SLEW_PS
    found, trace = {True: [], False: []}, []
    states = list(capacitance_states(logic_of(runner.context.cell), job.pin))
    for done, (levels, start, prelude) in enumerate(states):
        runner.entries = (done, len(states))
        first = Edge(job.pin, 0.0, not start, slew)

        def run(gap, levels=levels, start=start, prelude=prelude):
            second = Edge(job.pin, ramp(slew) + gap, bool(start), slew)
            drive, _ = place([first, second], levels | {job.pin: start}, prelude)
            stop = drive.last_end() + gap
            key, waves = runner.waves(setup, drive, CONSTRAINT_LOAD_FF, stop)
            edges = drive.on(job.pin)
            return key, lambda: list(zip(edges[-2:], edge_charges(waves["time"], waves[f"v{job.pin.lower()}#branch"],
                                                                  edges, stop)))

        keys, gap, charges = gapped(run)
        for edge, charge in charges:
            found[edge.rising].append(abs(charge) / runner.context.vdd * 1e15)
        trace.append({"at": [slew], "state": sorted(levels.items()), "start": start,
                      "prelude": list(prelude) if prelude else None, "gap": gap,
                      "value": [found[first.rising][-1], found[not first.rising][-1]], "runs": keys})
    return np.array([found[True], found[False]]), None, trace


def gapped(run, gap_ps=CAPACITANCE_GAP_PS, tries=CAPACITANCE_TRIES):
    """Run with the gap, and again with twice the gap while a pin current has not died away, at most tries runs.

    run(gap) returns the run's key and a function that gives its edges' charges or raises Unsettled.
    """
    keys = []
    for attempt in range(tries):
        gap = gap_ps * 2 ** attempt
        key, charges = run(gap)
        keys.append(key)
        try:
            return keys, gap, charges()
        except Unsettled as error:
            last = error
    raise RunFailed(f"runs {', '.join(key[:12] for key in keys)}: {last} with a gap of {gap:g} ps")


def edge_charges(time, current, edges, stop_ps):
    """The charge each of the last two edges draws, integrated from its start until just before the next
    edge (or the window's end); the current must have died away by then."""
    edges = edges[-2:]
    charges = []
    for at, edge in enumerate(edges):
        end = edges[at + 1].start if at + 1 < len(edges) else stop_ps
        window = (time >= edge.start * 1e-12) & (time <= end * 1e-12)
        charge = -np.trapezoid(current[window], time[window])
        tail = window & (time >= (end - SETTLED_PS) * 1e-12)
        late = -np.trapezoid(current[tail], time[tail])
        if not charge:
            raise RunFailed(f"the {'rising' if edge.rising else 'falling'} edge at {edge.at_ps:.4g} ps draws no charge")
        if abs(late) > SETTLED_SHARE * abs(charge):
            raise Unsettled(f"the pin current of the {'rising' if edge.rising else 'falling'} edge at {edge.at_ps:.4g} ps "
                            f"has not settled: {abs(late):.3g} C in the last {SETTLED_PS:g} ps of {abs(charge):.3g} C")
        charges.append(charge)
    return charges


def _entry(at, result, reference_key):
    return {"at": list(at), "value": result.value, "bracket": [result.fail_end, result.value], "root": result.root,
            "runs": [[probe.offset, probe.passed, probe.margin, probe.key] for probe in result.probes],
            "reference": reference_key}
