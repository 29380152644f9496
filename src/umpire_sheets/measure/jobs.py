import math
import os
import re
from dataclasses import dataclass

import numpy as np

from ..spice.cache import Cache, run_key
from ..spice.decks import Setup
from ..spice.session import Session
from . import criteria
from .plan import CONSTRAINT_LOAD_FF, Flop, Gate, Latch, capacitance_states, flop_of, logic_of
from .search import Probe, search
from .stimulus import PRELUDE_SLEW_PS, SETTLE_PS, Edge, Prelude, place, ramp

PARK_PS = 100.0
TAIL_PS = 100.0
CAPACITANCE_SLEW_PS = 20.0
CAPACITANCE_GAP_PS = 600.0
SETTLED_PS = 50.0
SETTLED_SHARE = 0.002
LONGER_PS = 1.37
LAST_STEP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


class RunFailed(Exception):
    pass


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


@dataclass
class Outcome:
    ident: str
    values: np.ndarray
    extra: np.ndarray | None
    trace: list
    simulated: int = 0
    cached: int = 0
    error: str | None = None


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
        self.simulated = self.cached = 0
        self.inputs = dict(context.hashes)

    def setup(self, kind, job):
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
                     self.context.tmax_ps)

    def waves(self, setup, stimulus, load_ff, stop_ps):
        stop_ps = math.ceil(stop_ps)
        key, (ok, message, waves) = self._run(setup, stimulus, load_ff, stop_ps)
        if not ok and _last_step(message, stop_ps):
            # ngspice 45 can fail the very last step of a window with "timestep too small" at exactly
            # the stop time; the run is kept as failed and the window is run again a little longer
            key, (ok, message, waves) = self._run(setup, stimulus, load_ff, stop_ps + LONGER_PS)
        elif not ok and LAST_STEP.search(message or ""):
            # inside the window the same failure is a step that the solver cannot close at that tmax (seen on
            # one SDFHx1 capacitance state); the run is kept as failed and made once more with half the tmax
            key, (ok, message, waves) = self._run(setup.finer(), stimulus, load_ff, stop_ps)
        if not ok:
            raise RunFailed(f"run {key[:12]} failed: {message}")
        return key, waves

    def _run(self, setup, stimulus, load_ff, stop_ps):
        commands = setup.commands(stimulus, load_ff, stop_ps)
        key = run_key(setup.render(canonical=True), commands, self.inputs)
        found = self.fresh.get(key)
        if found is None and self.cache is not None:
            found = self.cache.get(key)
            if found is not None:
                self.cached += 1
        if found is None:
            result = self.session.run(setup.render(), commands, stop_ps * 1e-12, setup.vectors())
            found = (result.ok, result.message, result.waves)
            self.fresh[key] = found
            self.simulated += 1
            if self.cache is not None:
                self.cache.put_many([(key, *found)])
        return key, found

    def output(self, waves):
        pin = next(name for name, value in self.context.cell.pins.items() if value.direction == "output")
        return waves["time"], waves[f"v({pin.lower()})"]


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
    try:
        if job.kind in TESTS:
            values, extra, trace = TESTS[job.kind](runner, job).table()
        else:
            values, extra, trace = {"delay": delay, "capacitance": capacitance}[job.kind](runner, job)
    except Exception as error:
        # the runs made so far are already in the cache, failed ones as failed
        return Outcome(job.ident, None, None, [], runner.simulated, runner.cached,
                       f"{type(error).__name__}: {error}")
    return Outcome(job.ident, values, extra, trace, runner.simulated, runner.cached)


class AsynchronousTest:
    """Recovery or removal of an asynchronous pin against the clock's rising edge."""

    def __init__(self, runner, job):
        self.runner, self.job = runner, job
        self.flop = flop_of(runner.context.cell)
        self.setup = runner.setup(job.kind, job)
        self.asserted = self.flop.asserted[job.pin]
        self.new = self.flop.captured(job.levels)
        self.initial = job.levels | {job.pin: 0, self.flop.clock: 0}
        self.references = {}

    def stimulus(self, offset, constrained, related):
        clock = Edge(self.flop.clock, 0.0, True, related)
        release = Edge(self.job.pin, offset if self.job.kind == "removal" else -offset, True, constrained)
        return place([clock, release], self.initial)[0]

    def reference(self, constrained, related):
        if related not in self.references:
            park = ramp(constrained) + ramp(related) + PARK_PS
            drive = self.stimulus(park if self.job.kind == "recovery" else -park, constrained, related)
            stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, related) + TAIL_PS
            key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            delay, _ = criteria.delay_and_slew(*self.runner.output(waves), self.runner.context.vdd,
                                               _edge_seconds(drive, self.flop.clock, True), bool(self.new))
            if delay is None:
                raise RunFailed(f"reference run {key[:12]} of {self.job.ident} shows no capture")
            self.references[related] = (delay, key)
        return self.references[related]

    def trial(self, offset, constrained, related, setup=None):
        reference_delay, _ = self.reference(self.job.index[0][0], related)
        drive = self.stimulus(offset, constrained, related)
        stop = drive.last_end() + (1 + criteria.PUSHOUT) * reference_delay * 1e12 + TAIL_PS
        key, waves = self.runner.waves(setup or self.setup, drive, CONSTRAINT_LOAD_FF, stop)
        time, output = self.runner.output(waves)
        if self.job.kind == "recovery":
            verdict = criteria.captured(time, output, self.runner.context.vdd, _edge_seconds(drive, self.flop.clock, True),
                                        bool(self.new), reference_delay)
            margin = _search_margin(verdict, 1e12)
        else:
            verdict = criteria.held(time, output, self.runner.context.vdd, 0.0, self.asserted)
            margin = _search_margin(verdict)
        return Probe(offset, verdict.passed, margin, key), drive, waves

    def entry(self, at):
        return self.job.index[0][at[0]], self.job.index[1][at[1]]

    def table(self):
        index = self.job.index
        values, trace = np.full((len(index[0]), len(index[1])), np.nan), []
        for at in _order(index):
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
        return self.reference(self.job.index[0][0], related)[1]


class PulseTest:
    """A single pulse of a clock or asynchronous pin, indexed by the pin's own slew."""

    def __init__(self, runner, job):
        self.runner, self.job = runner, job
        self.logic = logic_of(runner.context.cell)
        self.setup = runner.setup("pulse", job)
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
        self.initial = job.levels | {job.pin: 0 if self.high else 1}
        self.references = {}

    def stimulus(self, width, slew):
        first = Edge(self.job.pin, 0.0, self.high, slew)
        second = Edge(self.job.pin, width, not self.high, slew)
        drive, _ = place([first, second], self.initial, self.job.prelude)
        # the pulse is the last two edges; a prelude may have moved the same pin before it
        edge = drive.edges[-2] if self.watch_first else drive.edges[-1]
        return drive, edge.at_ps * 1e-12

    def reference(self, slew):
        if self.gated_off:
            return None, ""
        if slew not in self.references:
            long_width = ramp(slew) + _watch_ps(CONSTRAINT_LOAD_FF, slew) + PARK_PS
            drive, edge_s = self.stimulus(long_width, slew)
            stop = drive.last_end() + _watch_ps(CONSTRAINT_LOAD_FF, slew) + TAIL_PS
            key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            delay, _ = criteria.delay_and_slew(*self.runner.output(waves), self.runner.context.vdd, edge_s, self.rising)
            if delay is None:
                raise RunFailed(f"reference run {key[:12]} of {self.job.ident} shows no change at {slew} ps")
            self.references[slew] = (delay, key)
        return self.references[slew]

    def trial(self, width, slew, setup=None):
        reference_delay, _ = self.reference(slew)
        drive, edge_s = self.stimulus(width, slew)
        vdd = self.runner.context.vdd
        if self.gated_off:
            # the low pulse must let the latch take the off enable, so GCLK stays low once the clock rises again
            stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, slew) + TAIL_PS
            key, waves = self.runner.waves(setup or self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            verdict = criteria.held(*self.runner.output(waves), vdd, drive.edges[-1].at_ps * 1e-12, 0)
            return Probe(width, verdict.passed, _search_margin(verdict), key), drive, waves
        stop = drive.last_end() + (1 + criteria.PUSHOUT) * reference_delay * 1e12 + TAIL_PS
        key, waves = self.runner.waves(setup or self.setup, drive, CONSTRAINT_LOAD_FF, stop)
        time, output = self.runner.output(waves)
        if isinstance(self.logic, Gate) and self.high:
            # GCLK must reach the upper band before the clock's falling edge crosses 50 %
            time, output = _before(time, output, drive.edges[-1].at_ps * 1e-12)
        verdict = criteria.captured(time, output, vdd, edge_s, self.rising, reference_delay)
        return Probe(width, verdict.passed, _search_margin(verdict, 1e12), key), drive, waves

    def entry(self, at):
        return (self.job.index[0][at[0]],)

    def table(self):
        index = self.job.index[0]
        values, tolerance, trace = np.full(len(index), np.nan), np.full(len(index), np.nan), []
        for at in _order((index,)):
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
    the pushout of the clock to QN reference, or keep QN still where the captured value is the stored one.
    A latch at its closing edge must pass a new D to Q within the pushout of the D to Q reference and keep
    it, or keep the old Q still. A clock gate must let GCLK rise with the clock and stay high until the
    clock falls, or keep GCLK low, judged only up to the clock's falling edge.
    """

    def __init__(self, runner, job):
        self.runner, self.job = runner, job
        self.logic = logic_of(runner.context.cell)
        self.setup = runner.setup(job.kind, job)
        self.references = {}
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
        self.gate = isinstance(self.logic, Gate)
        self.events = 3 if self.gate else 2

    def stimulus(self, offset, constrained, related):
        clock = Edge(self.logic.clock, 0.0, self.clock_rising, related)
        change = Edge(self.job.pin, -offset if self.job.kind == "setup" else offset, self.job.group == "rise_constraint",
                      constrained)
        events = [clock, change]
        if self.gate:
            events.append(Edge(self.logic.clock, _high_ps(related), not self.clock_rising, related))
        drive = place(events, self.initial, self.job.prelude)[0]
        drive.edges[-len(events):] = sorted(drive.edges[-len(events):], key=lambda edge: edge.start)
        return drive

    def event(self, drive, pin, rising):
        """An edge of the check itself, never one of the prelude's, in seconds."""
        return next(edge.at_ps for edge in drive.edges[-self.events:] if edge.pin == pin and edge.rising == rising) * 1e-12

    def watched_edge(self, drive):
        if self.watch_data:
            return self.event(drive, self.job.pin, self.job.group == "rise_constraint")
        return self.event(drive, self.logic.clock, self.clock_rising)

    def window(self, drive, waves):
        time, output = self.runner.output(waves)
        if self.gate:
            time, output = _before(time, output, self.event(drive, self.logic.clock, not self.clock_rising))
        return time, output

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
            delay, _ = criteria.delay_and_slew(*self.window(drive, waves), self.runner.context.vdd,
                                               self.watched_edge(drive), bool(self.level))
            if delay is None:
                raise RunFailed(f"reference run {run[:12]} of {self.job.ident} shows no change of the output")
            self.references[key] = (delay, run)
        return self.references[key]

    def trial(self, offset, constrained, related, setup=None):
        vdd = self.runner.context.vdd
        drive = self.stimulus(offset, constrained, related)
        if self.capture:
            reference_delay, _ = self.reference(constrained, related)
            stop = drive.last_end() + (1 + criteria.PUSHOUT) * reference_delay * 1e12 + TAIL_PS
            key, waves = self.runner.waves(setup or self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            verdict = criteria.captured(*self.window(drive, waves), vdd, self.watched_edge(drive), bool(self.level),
                                        reference_delay)
            margin = _search_margin(verdict, 1e12)
        else:
            stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, max(constrained, related)) + TAIL_PS
            key, waves = self.runner.waves(setup or self.setup, drive, CONSTRAINT_LOAD_FF, stop)
            # judged from the first event, after any prelude has set the stored state
            verdict = criteria.held(*self.window(drive, waves), vdd, drive.edges[-self.events].start * 1e-12, self.level)
            margin = _search_margin(verdict)
        return Probe(offset, verdict.passed, margin, key), drive, waves

    def reference_run(self, constrained, related):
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


def delay(runner, job):
    setup = runner.setup("delay", job)
    rising = job.group == "cell_rise"
    related_rising = job.related_rising
    initial = job.levels | {job.related_pin: 0 if related_rising else 1}
    slews, loads = job.index
    delays, transitions, trace = np.full((len(slews), len(loads)), np.nan), np.full((len(slews), len(loads)), np.nan), []
    for i, j in _order(job.index):
        # a prelude through the clock moves the loaded output, which must settle before the measured edge
        settle = SETTLE_PS + _watch_ps(loads[j], PRELUDE_SLEW_PS) if isinstance(job.prelude, Prelude) else SETTLE_PS
        drive, _ = place([Edge(job.related_pin, 0.0, related_rising, slews[i])], initial, job.prelude, settle)
        # the measured edge is the last; a prelude may have moved the same pin before it
        edge_s = drive.edges[-1].at_ps * 1e-12
        stop = drive.last_end() + 2 * _watch_ps(loads[j], slews[i]) + TAIL_PS
        key, waves = runner.waves(setup, drive, loads[j], stop)
        found_delay, found_slew = criteria.delay_and_slew(*runner.output(waves), runner.context.vdd, edge_s, rising)
        if found_delay is None or found_slew is None:
            raise RunFailed(f"run {key[:12]} of {job.ident} shows no full output edge at slew {slews[i]} ps, load {loads[j]} fF")
        delays[i, j], transitions[i, j] = found_delay * 1e12, found_slew * 1e12
        trace.append({"at": [slews[i], loads[j]], "value": delays[i, j], "slew": transitions[i, j], "runs": [key]})
    return delays, transitions, trace


def capacitance(runner, job):
    """Charge over swing of each edge of the pin in every side state; the rise row and the fall row."""
    setup = runner.setup("capacitance", job)
    slew = CAPACITANCE_SLEW_PS
    found, trace = {True: [], False: []}, []
    for levels, start, prelude in capacitance_states(logic_of(runner.context.cell), job.pin):
        first = Edge(job.pin, 0.0, not start, slew)
        second = Edge(job.pin, ramp(slew) + CAPACITANCE_GAP_PS, bool(start), slew)
        drive, _ = place([first, second], levels | {job.pin: start}, prelude)
        stop = drive.last_end() + CAPACITANCE_GAP_PS
        key, waves = runner.waves(setup, drive, CONSTRAINT_LOAD_FF, stop)
        charges = edge_charges(waves["time"], waves[f"v{job.pin.lower()}#branch"], drive.on(job.pin), stop)
        for edge, charge in zip(drive.on(job.pin)[-2:], charges):
            found[edge.rising].append(abs(charge) / runner.context.vdd * 1e15)
        trace.append({"at": [slew], "state": sorted(levels.items()), "start": start,
                      "prelude": list(prelude) if prelude else None,
                      "value": [found[first.rising][-1], found[second.rising][-1]], "runs": [key]})
    return np.array([found[True], found[False]]), None, trace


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
        if not charge or abs(late) > SETTLED_SHARE * abs(charge):
            raise RunFailed(f"the pin current of the {'rising' if edge.rising else 'falling'} edge at {edge.at_ps:.4g} ps "
                            f"has not settled: {abs(late):.3g} C in the last {SETTLED_PS:g} ps of {abs(charge):.3g} C")
        charges.append(charge)
    return charges


def _entry(at, result, reference_key):
    return {"at": list(at), "value": result.value, "bracket": [result.fail_end, result.value], "root": result.root,
            "runs": [[probe.offset, probe.passed, probe.margin, probe.key] for probe in result.probes],
            "reference": reference_key}
