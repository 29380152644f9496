import dataclasses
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
from .classes import Flop, Latch
from .stimulus import Prelude, Stimulus, place

LONGER_PS = 1.37
# the largest step of a run made again after ngspice lost its step inside the window is the deck's over this
SHORTER = 2
# a progress line every this many runs of a table
PROGRESS_RUNS = 10
# a kept operating point must hold each input within this of the run's own time-zero level
POINT_LEVEL_V = 1e-6
# where a run that starts from a stored state must show it on its output
STARTED_PS = 1.0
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
    # the cross-coupled loops with their roles and the node each holds high for a stored 1
    loops: tuple = ()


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
        elif not ok and LAST_STEP.search(message or ""):
            # it can also lose its step inside the window, at the corner of a ramp (SDFHx1 at 1.0983 ns, where
            # CLK's ramp ends while D's runs); the run is kept as failed and made once more with half the largest
            # step, which the tmax study bounds
            key, (ok, message, waves) = self._run(dataclasses.replace(setup, tmax_ps=setup.tmax_ps / SHORTER),
                                                  stimulus, load_ff, stop_ps)
        if not ok:
            raise RunFailed(f"run {key[:12]} failed: {message}")
        if stimulus.shows is not None:
            self.started(key, stimulus.shows, *self.output(waves))
        return key, waves

    def started(self, key, shows, time, output):
        """A run that starts from a stored state must show it on its output 1 ps in."""
        vdd = self.context.vdd
        level = float(np.interp(STARTED_PS * 1e-12, time, output))
        if abs(level - shows * vdd) > criteria.BAND * vdd:
            raise RunFailed(f"run {key[:12]} shows {level:.3g} V on its output at {STARTED_PS:g} ps, not the stored "
                            f"level {shows * vdd:g} V")

    def _run(self, setup, stimulus, load_ff, stop_ps):
        commands = setup.commands(stimulus, load_ff, stop_ps)
        nodeset = self.kept_point(setup, stimulus, load_ff)
        # the loaded deck holds the sources at zero, which every run's alters restate, and its stored state
        held = Stimulus({pin: 0 for pin in setup.inputs}, stored=stimulus.stored)
        key = run_key(setup.render(canonical=True, stimulus=held, nodeset=nodeset), commands, self.inputs)
        found = self._stored(key)
        if found is None:
            started = time.process_time()
            result = self.session.run(setup.render(stimulus=held, nodeset=nodeset), commands, stop_ps * 1e-12,
                                      setup.vectors())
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
        once for those levels and kept in the cache, so that every run with them starts from it by .nodeset.
        A stored state is solved again from that point with its nodes held by .ic, which a cold start with
        them held does not reach without singular steps, and its nodes are left to the .ic lines."""
        levels = {pin: stimulus.initial[pin] for pin in setup.inputs}
        cold = self._point(setup, Stimulus(levels), load_ff, ())
        if not stimulus.stored:
            return cold
        held = {node for node, _ in setup.stored_lines(stimulus)}
        seed = tuple(pair for pair in cold if pair[0] not in held)
        found = self._point(setup, Stimulus(levels, stored=stimulus.stored), load_ff, seed)
        return tuple(pair for pair in found if pair[0] not in held)

    def _point(self, setup, point, load_ff, seed):
        commands = setup.point_commands(point.initial, load_ff, bool(point.stored))
        key = run_key(setup.render(canonical=True, stimulus=point, save_all=True, nodeset=seed), commands, self.inputs)
        found = self._stored(key, run=False)
        if found is None:
            found = self._store(key, self.session.operating_point(
                setup.render(stimulus=point, save_all=True, nodeset=seed), commands, bool(point.stored)))
            self.points += 1
        return kept_nodes(key, found, setup, point.initial, self.context.vdd)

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


def stored_state(logic, loops, levels, value):
    """The (node, level) pairs of every loop closed at the time-zero levels, set to hold value, and the output
    level they give; nothing where value is None or every loop is open. A flip-flop's slave is closed while its
    clock is low and both loops while it is high, and a latch's loop (a clock gate's too) while its clock is off
    the open level. An open loop follows its input, so setting it would fight the input."""
    if value is None:
        return (), None
    clock = levels[logic.clock]
    if isinstance(logic, Flop):
        roles, shows = ({"master", "slave"} if clock else {"slave"}), value
    else:
        closed = clock != logic.open_level
        roles = {"latch"} if closed else set()
        # a clock gate shows its latch on GCLK only while the clock is high
        shows = value if closed and (isinstance(logic, Latch) or clock) else None
    pairs = []
    for loop in loops:
        if loop.role not in roles:
            continue
        if len(loop.nodes) != 2:
            raise RunFailed(f"the {loop.role} loop {', '.join(loop.nodes)} has no single other node to set low")
        pairs += [(node, value if node == loop.high else 1 - value) for node in loop.nodes]
    if roles and not pairs:
        raise RunFailed(f"no {' or '.join(sorted(roles))} loop is listed to hold the stored state")
    return tuple(pairs), shows if pairs else None


def start(logic, loops, job, events, initial, anchor=None, room_ps=0.0):
    """The events after the check's history: the prelude's last edge job.history ps before the first of them
    (before the anchor, where one is given), or, where the history is None, the operating point of the check's
    own levels with the stored state held on its closed loops. A clock history's prelude starts from the
    operating point of its own levels with its value held."""
    if job.history is not None:
        drive = place(events, initial, job.prelude, job.history, anchor, room_ps)[0]
        if isinstance(job.prelude, Prelude) and job.prelude.held is not None:
            drive.stored, drive.shows = stored_state(logic, loops, drive.initial, job.prelude.held)
        return drive
    drive = place(events, initial)[0]
    drive.stored, drive.shows = stored_state(logic, loops, initial, job.stored)
    return drive


def _last_step(message, stop_ps):
    found = LAST_STEP.search(message or "")
    return bool(found) and abs(float(found.group(1)) - stop_ps * 1e-12) < 1e-15

