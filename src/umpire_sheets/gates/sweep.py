import ctypes
import dataclasses
import math
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import char
from ..workers import run as run_tasks
from ..kit.description import KitError
from ..report import write_rows
from ..liberty.interpolate import lookup
from ..liberty.reader import LibertyError, read_tables
from ..measure import jobs as measure, plan
from ..measure.stimulus import ramp
from ..options import InputError, Parser, add_jobs, output_folder
from . import verdict

STEP_PS = 0.25
SPAN_PS = 2.0
# a sweep whose span holds no boundary goes on in further spans towards it, so that a Liberty value far from the
# cell's is measured rather than left undecided
MORE_SPANS = 6
# the passing end lies within the search bracket above the root, the sweep's first pass within one step
TOLERANCE_PS = 0.75
# the gate entry is the kept value that the storage-node rule moves most at 20 ps slews: judged on GCLK alone,
# ICGx2's disabled ENA hold falls from -20.14 to -36.63 ps, DHLx1's D fall hold from 4.31 to -9.66 ps
GATE = "ICGx2_ASAP7_75t_R"
ENTRIES = (
    ("recovery", None, "RESETN/recovery_rising/(D * SETN)", (20.0, 20.0)),
    ("removal", None, "RESETN/removal_rising/(D * SETN)", (20.0, 20.0)),
    ("pulse", None, "RESETN/min_pulse_width/fall_constraint/(CLK * SETN)", (20.0,)),
    ("pulse", None, "CLK/min_pulse_width/rise_constraint/(D * RESETN * SETN)", (20.0,)),
    ("gate hold", GATE, "ENA/hold_rising/!SE/rise_constraint", (20.0, 20.0)),
)

# the capture rule of the specification, stated again here: the sweep judges its runs with its own
# arithmetic on ngspice's .meas results and shares no code with the criteria or waveform modules
PUSHOUT = 0.10
BAND = 0.10
PARK_PS = 300.0
WINDOW_PS = 400.0
SAMPLE_PS = 1.0
EARLY_PS = 100.0
LONGER_PS = 1.37
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(Exception):
    pass


class Beyond(SweepError):
    """Every probe passes (the boundary lies at or below the least offset run) or the largest fails (it lies
    above the largest)."""

    def __init__(self, message, below=None, above=None):
        super().__init__(message)
        self.below, self.above = below, above


def boundary(points):
    """The least read-back offset that passes with every larger one passing, from (offset, passed) pairs."""
    if not points:
        raise SweepError("no run to judge")
    ordered = sorted(points)
    if all(passed for _, passed in ordered):
        raise Beyond(f"every offset from {ordered[0][0]:.3f} ps passes, so the sweep holds no failure",
                     below=ordered[0][0])
    if not ordered[-1][1]:
        raise Beyond(f"the largest offset {ordered[-1][0]:.3f} ps fails, so the sweep holds no passing end",
                     above=ordered[-1][0])
    last_fail = max(at for at, (_, passed) in enumerate(ordered) if not passed)
    return ordered[last_fail + 1][0]


def agrees(liberty_ps, sweep_ps, tolerance=TOLERANCE_PS):
    return abs(liberty_ps - sweep_ps) <= tolerance


def judged(liberty_ps, points, tolerance=TOLERANCE_PS):
    """The outcome of one entry, the boundary found (None when it lies outside the probes) and a note. A
    boundary outside the probes is measured past the tolerance when the probes reach beyond it from the
    Liberty value, and undecided otherwise."""
    try:
        found = boundary(points)
    except Beyond as error:
        if error.below is not None and liberty_ps - error.below > tolerance:
            return verdict.PAST, None, str(error)
        if error.above is not None and error.above - liberty_ps >= tolerance:
            return verdict.PAST, None, str(error)
        return verdict.UNDECIDED, None, str(error)
    except SweepError as error:
        return verdict.UNDECIDED, None, str(error)
    return verdict.outcome(True, agrees(liberty_ps, found, tolerance)), found, ""


# judging from .meas results, times in seconds

def capture(found, reference_s, rising, vdd, pushout=PUSHOUT, band=BAND):
    """The output's last 50 % crossing towards its new value comes after the watched edge and within the
    pushout of the reference delay, after it the output enters the band no more than the pushout later than
    in the reference and never crosses back out, and it never overshoots the new rail by more than the band.
    reference_s is the reference run's (delay, band entry) from the watched edge."""
    delay_s, band_s = reference_s
    edge, arrival, inside, outside = (found.get(name) for name in ("edge", "arrival", "inside", "outside"))
    if edge is None:
        raise SweepError("the watched input never crosses 50 %")
    if found.get("low") is None or found.get("high") is None:
        raise SweepError("no extremes of the output were measured")
    if arrival is None or arrival < edge:
        return False
    if inside is None or inside < arrival:
        return False
    if outside is not None and outside > arrival:
        return False
    if (found["high"] > (1 + band) * vdd) if rising else (found["low"] < -band * vdd):
        return False
    if inside - edge > (1 + pushout) * band_s:
        return False
    return arrival - edge <= (1 + pushout) * delay_s


def hold(found, vdd, old_level, band=BAND):
    """The output never moves more than the band from its old level."""
    low, high = found.get("low"), found.get("high")
    if low is None or high is None:
        raise SweepError("no extremes of the output were measured")
    old = vdd if old_level else 0.0
    return max(abs(high - old), abs(low - old)) <= band * vdd


def stored(found, predicted, judged, instants, vdd, band=BAND):
    """Every judged storage node keeps within the band of the value that the parked run predicts for it at
    each sampled instant; a check that judges no node cannot decide."""
    if not judged:
        raise SweepError("no storage node can be judged")
    for node in judged:
        names = [f"n{node}_{instant}" for instant in range(instants)]
        expected = [predicted.get(name) for name in names]
        seen = [found.get(name) for name in names]
        if None in expected or None in seen:
            raise SweepError(f"storage node {node} was not measured at every instant")
        if max(abs(value - level) for value, level in zip(seen, expected)) > band * vdd:
            return False
    return True


def steady(found, nodes, vdd):
    """The storage nodes whose extremes over the parked run lie on one side of half the supply."""
    judged = []
    for node in range(nodes):
        low, high = found.get(f"lo{node}"), found.get(f"hi{node}")
        if low is None or high is None:
            raise SweepError(f"the extremes of storage node {node} were not measured")
        if not low < vdd / 2 < high:
            judged.append(node)
    return judged


def extremes(output, from_s, to_s):
    """The output's least and greatest value over a window."""
    node, span = f"v({output.lower()})", f"from={from_s:.6g} to={to_s:.6g}"
    return {"low": f"min {node} {span}", "high": f"max {node} {span}"}


def measures(output, rising, vdd, after_s):
    """The .meas lines of a capture: the output's first 50 % crossing after the watched edge starts, its last
    one towards the new value, the last crossings of the band edge in both directions, and its extremes."""
    toward, away = ("rise", "fall") if rising else ("fall", "rise")
    band_level = vdd * (1 - BAND) if rising else vdd * BAND
    node = f"v({output.lower()})"
    return {
        "first": f"when {node}={vdd / 2:g} {toward}=1 td={after_s:.6g}",
        "entry": f"when {node}={band_level:g} {toward}=1 td={after_s:.6g}",
        "arrival": f"when {node}={vdd / 2:g} {toward}=last",
        "inside": f"when {node}={band_level:g} {toward}=last",
        "outside": f"when {node}={band_level:g} {away}=last",
        # from the watched edge, after any prelude of the history has moved the output
        "low": f"min {node} from={after_s:.6g}",
        "high": f"max {node} from={after_s:.6g}",
    }


def node_measures(vectors, instants_s):
    """Each storage node's value at each sampled instant."""
    return {f"n{node}_{instant}": f"find {vector} at={at:.6g}" for node, vector in enumerate(vectors)
            for instant, at in enumerate(instants_s)}


def crossing(pin, vdd, rising, after_s=0.0):
    return f"when v({pin.lower()})={vdd / 2:g} {'rise' if rising else 'fall'}=1 td={after_s:.6g}"


def _samples(start_ps, stop_ps):
    """Instants every SAMPLE_PS from start_ps, all short of stop_ps, where ngspice may not reach."""
    count = math.ceil((stop_ps - start_ps) / SAMPLE_PS)
    return [start_ps + SAMPLE_PS * step for step in range(count)]


# ngspice batch runs

def _die_with_parent():
    # PR_SET_PDEATHSIG: the batch run ends with the worker that started it
    ctypes.CDLL(None, use_errno=True).prctl(1, signal.SIGKILL)


class Batch:
    """ngspice -b runs in a folder of their own, read through .meas and nothing else."""

    def __init__(self, osdi, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
        self.runs = 0

    def run(self, deck, wanted, stop_ps):
        found = self._run(deck, wanted, stop_ps)
        if found is None:
            # ngspice 45 can fail the very last step of a window; the window is run again a little longer
            found = self._run(deck, wanted, stop_ps + LONGER_PS)
            if found is None:
                raise SweepError(f"the batch run failed on its last step twice, at {stop_ps + LONGER_PS:g} ps")
        return found

    def _run(self, deck, wanted, stop_ps):
        lines = [f".meas tran {name} {body}" for name, body in wanted.items()]
        tran = f".tran 1p {stop_ps:.6g}p"
        text, count = re.subn(r"^\.tran 1p \S+p", tran, deck, count=1, flags=re.M)
        if not count or not text.rstrip().endswith(".end"):
            raise SweepError("the rendered deck has no .tran line or no .end")
        text = text.rstrip()[:-len(".end")] + "\n".join(lines) + "\n.end\n"
        (self.folder / "sweep.sp").write_text(text)
        self.runs += 1
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=self.folder, capture_output=True, text=True,
                              preexec_fn=_die_with_parent)
        return parse(done.returncode, done.stdout, done.stderr, wanted, stop_ps)


def parse(status, stdout, stderr, wanted, stop_ps):
    """The measured values by name, None for a measurement that found no crossing; None for a run that
    stopped on its last step."""
    if re.search(r"timestep too small", stdout + stderr, re.I):
        at = re.search(rf"time = ({NUMBER})", stdout + stderr)
        if at and abs(float(at.group(1)) - stop_ps * 1e-12) < 1e-15:
            return None
        raise SweepError("ngspice stopped: timestep too small")
    if status != 0:
        raise SweepError(f"ngspice -b exited with status {status}: {(stderr or stdout).strip().splitlines()[-1:]}")
    failed = set(re.findall(r"^Error: measure\s+(\S+)\s", stderr, re.M))
    others = [line for line in stderr.splitlines() if re.match(r"\s*(error|fatal)", line, re.I) and "measure" not in line]
    if others:
        raise SweepError(f"ngspice reported: {others[0].strip()}")
    values = {}
    for name in wanted:
        value = re.search(rf"^{re.escape(name)}\s*=\s*({NUMBER})", stdout, re.M | re.I)
        if value:
            values[name] = float(value.group(1))
        elif name in failed:
            values[name] = None
        else:
            raise SweepError(f"ngspice printed no result for measurement {name}")
    return values


# one entry

@dataclass
class Probe:
    nominal: float
    read_back: float
    passed: bool


class Entry:
    """A sweep of one constraint entry: the stimulus of the search's own test, run as batch decks."""

    def __init__(self, context, job, batch):
        runner = measure.Runner(context, None, None)
        self.test = measure.TESTS[job.kind](runner, job)
        # the batch runs in a folder of its own, so every path in the deck is absolute
        self.setup = dataclasses.replace(self.test.setup, watch_inputs=True, models=os.path.abspath(context.models),
                                         netlist=os.path.abspath(context.netlist))
        self.job, self.batch, self.vdd = job, batch, context.vdd
        self.logic = plan.logic_of(context.cell)
        self.output = self.logic.output
        self.parked_runs = {}

    def deck(self, drive, stop_ps):
        return self.setup.render(stimulus=drive, load_ff=plan.CONSTRAINT_LOAD_FF, stop_ps=math.ceil(stop_ps))

    def asynchronous(self, offset, constrained, related, reference_s=None):
        drive = self.test.stimulus(offset, constrained, related)
        clock = next(edge for edge in drive.edges if edge.pin == self.logic.clock)
        wanted = {"clock": crossing(self.logic.clock, self.vdd, True), "release": crossing(self.job.pin, self.vdd, True)}
        recovery = self.job.kind == "recovery"
        wanted |= measures(self.output, bool(self.test.new), self.vdd, clock.start * 1e-12)
        stop = drive.last_end() + WINDOW_PS
        found = self.batch.run(self.deck(drive, stop), wanted, stop)
        if found["clock"] is None or found["release"] is None:
            raise SweepError(f"{self.job.ident}: an input never crosses 50 %")
        read_back = (found["clock"] - found["release"] if recovery else found["release"] - found["clock"]) * 1e12
        if recovery:
            if reference_s is None:
                return read_back, found, found["clock"]
            return read_back, capture(found | {"edge": found["clock"]}, reference_s, bool(self.test.new), self.vdd)
        # a removal keeps QN at its asserted rail from the clock edge on, the failed capture; no node is judged
        return read_back, hold(found, self.vdd, self.test.asserted)

    def gate_hold(self, offset, constrained, related):
        """A disabled clock gate's hold: GCLK stays low, and every latch node that keeps its level in a parked run
        stays with what that run predicts for it, both up to the start of the clock's falling ramp, since that
        edge reopens the latch."""
        drive = self.test.stimulus(offset, constrained, related)
        clock, change, closing = self.gate_events(drive)
        wanted = {"clock": crossing(self.logic.clock, self.vdd, True, clock.start * 1e-12),
                  "change": crossing(self.job.pin, self.vdd, change.rising, change.start * 1e-12)}
        wanted |= extremes(self.output, min(clock.start, change.start) * 1e-12, closing.start * 1e-12)
        parked = self.gate_parked(constrained, related)
        end = min(closing.start, clock.at_ps + parked["until"] - parked["clock"],
                  change.start + parked["until"] - parked["rest"])
        instants = _samples(change.start, end)
        if not instants:
            raise SweepError(f"{self.job.ident}: the window from the change to the clock's fall holds no instant")
        wanted |= node_measures(self.setup.storage_vectors(), [at * 1e-12 for at in instants])
        stop = drive.last_end() + WINDOW_PS
        found = self.batch.run(self.deck(drive, stop), wanted, stop)
        if found["clock"] is None or found["change"] is None:
            raise SweepError(f"{self.job.ident}: an input never crosses 50 %")
        read_back = (found["change"] - found["clock"]) * 1e12
        predicted = predict(parked["found"], len(self.setup.storage_vectors()), parked["instants"],
                            [min(at - clock.at_ps + parked["clock"], parked["rest"]) for at in instants],
                            [max(at - change.start + parked["rest"], parked["rest"]) for at in instants], parked["rest"])
        judged = steady(parked["found"], len(self.setup.storage_vectors()), self.vdd)
        return read_back, (hold(found, self.vdd, 0) and stored(found, predicted, judged, len(instants), self.vdd))

    def gate_events(self, drive):
        """The check's clock rise, the enable's change and the clock's fall, never an edge of the history."""
        own = drive.edges[-3:]
        clock = next(edge for edge in own if edge.pin == self.logic.clock and edge.rising)
        closing = next(edge for edge in own if edge.pin == self.logic.clock and not edge.rising)
        change = next(edge for edge in own if edge.pin == self.job.pin)
        return clock, change, closing

    def gate_parked(self, constrained, related):
        """The parked run of a disabled gate's hold: the enable's change long after the clock's rise, with the clock
        held high until that change has settled. Its storage nodes are sampled every SAMPLE_PS, as often as the
        simulator's own largest step, from up to EARLY_PS before its clock edge (never inside the history's prelude)
        to the start of its clock's fall; their extremes are taken from its clock edge on."""
        key = (constrained, related)
        if key not in self.parked_runs:
            drive = self.test.parked_stimulus(ramp(constrained) + ramp(related) + PARK_PS, constrained, related)
            clock, change, closing = self.gate_events(drive)
            stop = drive.last_end() + WINDOW_PS
            begin = max([clock.start - EARLY_PS] + [edge.end for edge in drive.edges[:-3]])
            instants = _samples(begin, closing.start)
            vectors = self.setup.storage_vectors()
            wanted = node_measures(vectors, [at * 1e-12 for at in instants])
            for node, vector in enumerate(vectors):
                span = f"from={clock.start * 1e-12:.6g} to={closing.start * 1e-12:.6g}"
                wanted |= {f"lo{node}": f"min {vector} {span}", f"hi{node}": f"max {vector} {span}"}
            self.parked_runs[key] = {"found": self.batch.run(self.deck(drive, stop), wanted, stop), "instants": instants,
                                     "clock": clock.at_ps, "rest": change.start, "until": closing.start}
        return self.parked_runs[key]

    def pulse(self, width, slew, reference_s=None):
        drive, _ = self.test.stimulus(width, slew)
        first, second = drive.on(self.job.pin)[-2:]
        watched = first if (not self.test.clock_pulse or self.test.high) else second
        after = first.start * 1e-12
        wanted = {"start": crossing(self.job.pin, self.vdd, first.rising, after),
                  "end": crossing(self.job.pin, self.vdd, second.rising, after),
                  "edge": crossing(self.job.pin, self.vdd, watched.rising, after)}
        wanted |= measures(self.output, self.test.rising, self.vdd, watched.start * 1e-12)
        stop = drive.last_end() + WINDOW_PS
        found = self.batch.run(self.deck(drive, stop), wanted, stop)
        if found["start"] is None or found["end"] is None or found["edge"] is None:
            raise SweepError(f"{self.job.ident}: the pulse never crosses 50 % twice")
        read_back = (found["end"] - found["start"]) * 1e12
        if reference_s is None:
            return read_back, found, found["edge"]
        return read_back, capture(found, reference_s, self.test.rising, self.vdd)

    def reference(self, at, kind):
        """The delay to the output's first 50 % crossing and to its first entry into the band, with the
        constrained event far away; None for a removal, judged on QN alone, and a gate's hold, judged against
        parked runs of its own."""
        if kind in ("removal", "gate hold"):
            return None
        if self.job.kind == "pulse":
            _, found, edge = self.pulse(ramp(at[0]) + PARK_PS, at[0])
        else:
            park = ramp(at[0]) + ramp(at[1]) + PARK_PS
            _, found, edge = self.asynchronous(park, *at)
        if found["first"] is None or found["entry"] is None:
            raise SweepError(f"{self.job.ident}: the reference run shows no full output edge")
        return found["first"] - edge, found["entry"] - edge

    def sweep(self, kind, at, value):
        reference_s = self.reference(at, kind)
        steps = int(SPAN_PS / STEP_PS)
        first = round(value / STEP_PS) - steps
        probes = [self.probe(kind, first + step, at, reference_s) for step in range(2 * steps + 1)]
        return reference_s, probes + extended(probes, lambda index: self.probe(kind, index, at, reference_s), steps)

    def probe(self, kind, index, at, reference_s):
        nominal = index * STEP_PS
        if kind == "pulse":
            read_back, passed = self.pulse(nominal, at[0], reference_s)
        elif kind == "gate hold":
            read_back, passed = self.gate_hold(nominal, *at)
        else:
            read_back, passed = self.asynchronous(nominal, *at, reference_s)
        return Probe(nominal, read_back, passed)


def predict(found, nodes, instants, by_clock, by_change, rest):
    """What a parked run predicts for each node at each instant of a run: its response to the clock up to the
    start of its own change, plus its response to that change moved onto the run's own, so that the change's
    own coupling is never counted. found holds the parked run's node values at its instants."""
    where = {at: number for number, at in enumerate(instants)}
    predicted = {}
    for node in range(nodes):
        for instant, (early, late) in enumerate(zip(by_clock, by_change)):
            values = [_at(found, node, where, instants, at) for at in (early, late, rest)]
            predicted[f"n{node}_{instant}"] = values[0] + values[1] - values[2]
    return predicted


def _at(found, node, where, instants, at):
    """A parked node's value at a time, between its two nearest samples."""
    if not instants[0] <= at <= instants[-1]:
        raise SweepError(f"the parked run was not sampled at {at:.3f} ps")
    after = next(number for number, time in enumerate(instants) if time >= at)
    before = max(after - 1, 0)
    low, high = found.get(f"n{node}_{before}"), found.get(f"n{node}_{after}")
    if low is None or high is None:
        raise SweepError(f"storage node {node} was not measured at every instant of the parked run")
    if after == before:
        return high
    share = (at - instants[before]) / (instants[after] - instants[before])
    return low + share * (high - low)


def extended(probes, run, steps, spans=MORE_SPANS):
    """Further spans of probes beyond the ends of a sweep that holds no passing end (upwards) or no failing one
    (downwards), until one appears or the count of spans is spent."""
    found = []
    for _ in range(spans):
        every = probes + found
        indices = [round(probe.nominal / STEP_PS) for probe in every]
        if not every[indices.index(max(indices))].passed:
            start = max(indices) + 1
        elif all(probe.passed for probe in every):
            start = min(indices) - steps
        else:
            break
        found += [run(index) for index in range(start, start + steps)]
    return found


def sweep_entry(context, job, kind, at, value, folder):
    """The reference delay and the probes of one entry, or the reason the sweep could not decide it."""
    batch = Batch(context.osdi, folder)
    try:
        reference_s, probes = Entry(context, job, batch).sweep(kind, at, value)
    except SweepError as error:
        return None, [], batch.runs, str(error)
    return reference_s, probes, batch.runs, ""


CLASSES = {None: "asynchronous flip-flop", GATE: "clock gate"}
JUDGES = {None: "the recovery, removal and pulses of an asynchronous flip-flop", GATE: "the disabled hold of a clock gate"}


def check(liberty_path, corner="TT", cell=char.SAMPLE_CELL, workers=None, entries=ENTRIES, out="build/gates",
          gate_path=None):
    """The flip-flop entries read liberty_path for cell, the clock gate's entry gate_path."""
    libraries = {}

    # every entry is looked up, in order, before the first run starts
    tasks, looked_up = [], []
    for number, (kind, owner, ident, at) in enumerate(entries):
        name = owner or cell
        if name not in libraries:
            setting = char.Setting(corner, [name])
            found = plan.cell_class(setting.library.cells[name])
            if found != CLASSES[owner]:
                raise InputError(f"{name}: the sweep judges {JUDGES[owner]}, and this cell is a {found}")
            path = liberty_path if owner is None else gate_path
            if path is None:
                raise InputError(f"the entry {ident} of {name} needs the clock gate's Liberty, given by --gate")
            libraries[name] = (setting.context(name), read_tables(path, name), path,
                               {job.ident: job for job in setting.jobs(name, sample=owner is None)})
        context, tables, path, known = libraries[name]
        job = known.get(ident)
        if job is None:
            raise KitError(f"{name}: the kit arcs hold no table {ident} to sweep")
        key = (job.pin, job.related_pin, job.timing_type, job.when, job.group)
        if key not in tables:
            raise LibertyError(f"{path}: no table for {ident}")
        value = lookup(tables[key], *at)
        looked_up.append((kind, name, ident, at, value))
        tasks.append((sweep_entry, (context, job, kind, at, value, str(Path(out) / "sweep" / f"entry-{number}"))))
    done = run_tasks(tasks, min(workers or len(os.sched_getaffinity(0)), len(tasks)))

    results = []
    for (kind, name, ident, at, value), (reference_s, probes, runs, note) in zip(looked_up, done):
        found, outcome = None, verdict.UNDECIDED
        if not note:
            outcome, found, note = judged(value, [(probe.read_back, probe.passed) for probe in probes])
        shift = max((abs(probe.read_back - probe.nominal) for probe in probes), default=None)
        results.append({"kind": kind, "cell": name, "table": ident, "at": at, "liberty_ps": value, "sweep_ps": found,
                        "outcome": outcome, "ok": outcome == verdict.WITHIN,
                        "reference_ps": None if reference_s is None else reference_s[0] * 1e12,
                        "reference_band_ps": None if reference_s is None else reference_s[1] * 1e12,
                        "largest_readback_shift_ps": shift, "runs": runs, "note": note})
    return results


JUDGED = {"removal": "QN alone", "gate hold": "GCLK and latch nodes against parked runs"}


def main(argv=None):
    parser = Parser(prog="umpire-sheets sweep")
    parser.add_argument("liberty")
    parser.add_argument("--gate", help="Liberty of the clock gate whose disabled hold is swept")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--cell", type=char.full_name, default=char.SAMPLE_CELL)
    add_jobs(parser)
    parser.add_argument("--only", help="check only the entries whose table name holds this text")
    parser.add_argument("--out", default="build/gates", type=output_folder)
    options = parser.parse_args(argv)
    entries = tuple(entry for entry in ENTRIES if not options.only or options.only in entry[2])
    if not entries:
        raise InputError(f"--only {options.only}: no sweep entry holds it")
    rows = check(options.liberty, options.corner, options.cell, options.jobs, entries, options.out, options.gate)
    write_rows(Path(options.out) / "sweep.csv", rows)
    for row in rows:
        found = "none" if row["sweep_ps"] is None else f"{row['sweep_ps']:.3f} ps"
        measured = JUDGED.get(row["kind"], "no reference") if row["reference_ps"] is None else (
            f"reference {row['reference_ps']:.3f} ps, band at {row['reference_band_ps']:.3f} ps")
        if row["largest_readback_shift_ps"] is not None:
            measured += f", read-back shift up to {row['largest_readback_shift_ps']:.3f} ps"
        print(f"{verdict.MARK[row['outcome']]} {row['kind']:9s} {row['cell']} {row['table']} at {row['at']}: "
              f"Liberty {row['liberty_ps']:.3f} ps, sweep {found} ({measured}, {row['runs']} batch runs) {row['note']}")
    outcomes = [row["outcome"] for row in rows]
    for line in verdict.lines("sweep", outcomes, "entries", f"{TOLERANCE_PS:g} ps of the sweep",
                              f"measured more than {TOLERANCE_PS:g} ps from the sweep"):
        print(line)
    return verdict.exit_status(outcomes)

if __name__ == "__main__":
    sys.exit(main())
