import dataclasses
import fnmatch
import sys
from pathlib import Path

from . import char, workers as pool
from .history_study import FINE_PS, committed, passing_run
from .kit import paths
from .liberty.interpolate import lookup
from .liberty.reader import read_tables
from .measure import criteria, history
from .measure.checks import (TAIL_PS, AsynchronousTest, ClockedTest, PulseTest, _before_rest, _in_prelude, _judged,
                             _predicted, _search_margin, _steady, _watch_ps)
from .measure.jobs import TESTS
from .measure.plan import CONSTRAINT_LOAD_FF
from .measure.runner import Outcome, Runner, RunFailed, _session
from .measure.search import Probe
from .options import Parser, add_jobs, output_folder
from .report import write_rows
from .spice.cache import Cache

CACHE = "build/study/kept-cache.sqlite"
POINTS = ((5.0, 5.0), (40.0, 40.0), (320.0, 5.0), (5.0, 320.0), (320.0, 320.0))
PULSE_SLEWS = (5.0, 40.0, 320.0)
# the solver settings of the tmax and abstol studies
SOLVERS = {"build": {}, "tmax 0.099": {"tmax_ps": 0.099}, "abstol 1e-12": {"abstol": 1e-12}}
# a full flip: the output enters the band of its other rail
FAR = 1 - criteria.BAND
LOW_LEVEL = 0.4
HIGH_LEVEL = 0.6

REMOVALS = (("DFFASRHQNx1", "RESETN/removal_rising/(D * SETN)"), ("DFFASRHQNx1", "SETN/removal_rising/(!D * RESETN)"))
FLOP_HOLDS = (("DFFASRHQNx1", "D/hold_rising/(RESETN * SETN)/rise_constraint"),
              ("DFFHQNx2", "D/hold_rising/rise_constraint"),
              ("SDFHx1", "D/hold_rising/(!SE * !SI)/rise_constraint"))
LATCHED = (("DHLx1", "D/hold_falling/fall_constraint"),
           ("DLLx1", "D/hold_rising/fall_constraint"),
           ("ICGx2", "ENA/hold_rising/!SE/rise_constraint"),
           ("ICGx2", "ENA/setup_rising/!SE/fall_constraint"),
           ("ICGx2", "CLK/min_pulse_width/fall_constraint/(!ENA * !SE)"))


class StudyError(Exception):
    pass


# criteria

def short_of_flip(time, values, vdd, from_s, old_level):
    """The output never enters the band around its other rail after from_s."""
    return criteria.held(time, values, vdd, from_s, old_level, FAR)


def fixed_levels(time, values, vdd, from_s, old_level, nodes, sides, window, band=criteria.BAND):
    """The output holds its old level from from_s on, and every judged storage node stays at or below 40 % of the
    supply where its side is low and at or above 60 % where it is high, over the window (start, end). sides maps
    each judged node to 0 or 1; a check that judges no node cannot decide and fails."""
    if not sides:
        raise ValueError("a kept value is judged on its storage nodes, and none is judged")
    start, end = window
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise ValueError(f"the window from {start * 1e12:.4g} to {end * 1e12:.4g} ps holds no point")
    output = criteria.held(time, values, vdd, from_s, old_level, band)
    worst, where = output.margin, "the output"
    for name in sorted(sides):
        if name not in nodes:
            raise ValueError(f"the run holds no waveform of {name}")
        seen = nodes[name][inside]
        margin = LOW_LEVEL * vdd - seen.max() if not sides[name] else seen.min() - HIGH_LEVEL * vdd
        if margin < worst:
            worst, where = float(margin), name
    if worst < 0:
        return criteria.Verdict(False, worst, None, f"{where} leaves its level by {-worst * 1e3:.1f} mV")
    return criteria.Verdict(True, worst, None, "")


def sides_of(parked, from_s, vdd):
    """Each storage node that the parked run shows on one side of half the supply, to 1 if high and 0 if low."""
    span = (parked.time >= from_s) & (parked.time <= parked.until_s)
    return {name: int(parked.nodes[name][span].min() > 0.5 * vdd) for name in _steady(parked, from_s, vdd)}


# rules

def _stop(drive, constrained, related):
    return drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, max(constrained, related)) + TAIL_PS


class OldRemoval(AsynchronousTest):
    """The removal of version 0.6.0: QN and the storage nodes against the parked run's prediction."""

    def __init__(self, runner, job):
        super().__init__(runner, job)
        self.setup = runner.setup(job.kind, job, kept=True)

    def trial(self, offset, constrained, related, setup=None):
        reference, _ = self.reference(self.job.index[0][0], related)
        drive = self.stimulus(offset, constrained, related)
        stop = drive.last_end() + (1 + criteria.PUSHOUT) * reference.delay * 1e12 + TAIL_PS
        key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
        time, output = self.runner.output(waves)
        clock_s, vdd = self.related_s(drive), self.runner.context.vdd
        start, parked = self.own_edge(drive).start * 1e-12, self.kept_reference(constrained, related)
        if _before_rest(parked, clock_s, start):
            self.before_rest.add(offset)
            return Probe(offset, False, None, key), drive, waves
        predicted, end = _predicted(parked, time, clock_s, start, start)
        verdict = criteria.kept(time, output, vdd, drive.edges[-self.events].start * 1e-12, self.asserted,
                                self.runner.nodes(self.setup, waves), _judged(parked, predicted, parked.quiet_s, vdd),
                                (start, end))
        return Probe(offset, verdict.passed, _search_margin(verdict), key), drive, waves

    def reference_run(self, constrained, related):
        return self.kept_reference(constrained, related).key


class FlipRemoval(AsynchronousTest):
    def trial(self, offset, constrained, related, setup=None):
        reference, _ = self.reference(self.job.index[0][0], related)
        drive = self.stimulus(offset, constrained, related)
        stop = drive.last_end() + (1 + criteria.PUSHOUT) * reference.delay * 1e12 + TAIL_PS
        key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
        if _in_prelude(drive, self.events, self.own_edge(drive).start):
            self.before_rest.add(offset)
            return Probe(offset, False, None, key), drive, waves
        time, output = self.runner.output(waves)
        verdict = short_of_flip(time, output, self.runner.context.vdd, drive.edges[-self.events].start * 1e-12,
                                self.asserted)
        return Probe(offset, verdict.passed, _search_margin(verdict), key), drive, waves


class OldHold(ClockedTest):
    """A flip-flop's static hold as version 0.6.0 judged it, by the latch rule."""

    def __init__(self, runner, job):
        super().__init__(runner, job)
        if self.capture:
            raise StudyError(f"{job.ident} is a capture")
        self.on_output = False
        self.setup = runner.setup(job.kind, job, kept=True)


class OutputHold(ClockedTest):
    """A kept value judged on its output alone over the product's window, near its old rail, or short of the
    other rail for a full upset."""

    band = criteria.BAND

    def __init__(self, runner, job):
        super().__init__(runner, job)
        if self.capture:
            raise StudyError(f"{job.ident} is a capture")

    def trial(self, offset, constrained, related, setup=None):
        drive = self.stimulus(offset, constrained, related)
        key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, _stop(drive, constrained, related))
        if _in_prelude(drive, self.events, self.own_edge(drive).start):
            self.before_rest.add(offset)
            return Probe(offset, False, None, key), drive, waves
        time, output = self.runner.output(waves)
        kept = self.window(drive, time)
        verdict = criteria.held(time[kept], output[kept], self.runner.context.vdd,
                                drive.edges[-self.events].start * 1e-12, self.level, self.band)
        return Probe(offset, verdict.passed, _search_margin(verdict), key), drive, waves

    def reference_run(self, constrained, related):
        return ""


class FlipHold(OutputHold):
    band = FAR


class FixedHold(ClockedTest):
    """A latch or clock-gate kept value with its storage nodes held past fixed levels instead of near the
    parked run's prediction."""

    def __init__(self, runner, job):
        super().__init__(runner, job)
        if self.capture or self.on_output:
            raise StudyError(f"{job.ident} is not judged on its storage nodes")

    def trial(self, offset, constrained, related, setup=None):
        vdd = self.runner.context.vdd
        drive = self.stimulus(offset, constrained, related)
        key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, _stop(drive, constrained, related))
        time, output = self.runner.output(waves)
        kept = self.window(drive, time)
        if kept.sum() < 2:
            raise RunFailed(f"run {key[:12]} holds no waveform before the clock's falling edge")
        parked, start, steady_from, change_s, clock_s = self.node_window(drive, constrained, related)
        if _before_rest(parked, clock_s, start):
            self.before_rest.add(offset)
            return Probe(offset, False, None, key), drive, waves
        _, end = _predicted(parked, time, clock_s, change_s, start)
        nodes = {name: values[kept] for name, values in self.runner.nodes(self.setup, waves).items()}
        verdict = fixed_levels(time[kept], output[kept], vdd, drive.edges[-self.events].start * 1e-12, self.level,
                               nodes, sides_of(parked, steady_from, vdd), (start, end))
        return Probe(offset, verdict.passed, _search_margin(verdict), key), drive, waves


class GatedPulse(PulseTest):
    def __init__(self, runner, job):
        super().__init__(runner, job)
        if not self.gated_off:
            raise StudyError(f"{job.ident} is not a disabled clock gate's low pulse")

    def pulse(self, width, slew):
        drive, _ = self.stimulus(width, slew)
        stop = drive.last_end() + 2 * _watch_ps(CONSTRAINT_LOAD_FF, slew) + TAIL_PS
        key, waves = self.runner.waves(self.setup, drive, CONSTRAINT_LOAD_FF, stop)
        return drive, key, waves, drive.edges[-1].at_ps * 1e-12


class OutputPulse(GatedPulse):
    band = criteria.BAND

    def trial(self, width, slew, setup=None):
        drive, key, waves, rise_s = self.pulse(width, slew)
        time, output = self.runner.output(waves)
        verdict = criteria.held(time, output, self.runner.context.vdd, rise_s, 0, self.band)
        return Probe(width, verdict.passed, _search_margin(verdict), key), drive, waves


class FlipPulse(OutputPulse):
    band = FAR


class FixedPulse(GatedPulse):
    def trial(self, width, slew, setup=None):
        vdd = self.runner.context.vdd
        drive, key, waves, rise_s = self.pulse(width, slew)
        time, output = self.runner.output(waves)
        parked = self.kept_reference(slew)
        lag = (1 + criteria.PUSHOUT) * self.enabled(slew) * 1e-12
        _, end = _predicted(parked, time, rise_s, drive.edges[-2].start * 1e-12, rise_s + lag)
        verdict = fixed_levels(time, output, vdd, rise_s, 0, self.runner.nodes(self.setup, waves),
                               sides_of(parked, parked.related_s + lag, vdd), (rise_s + lag, end))
        return Probe(width, verdict.passed, _search_margin(verdict), key), drive, waves


RULES = {
    ("removal", "old"): OldRemoval, ("removal", "flip"): FlipRemoval,
    ("hold", "old"): OldHold, ("hold", "output"): OutputHold, ("hold", "flip"): FlipHold, ("hold", "fixed"): FixedHold,
    ("setup", "output"): OutputHold, ("setup", "flip"): FlipHold, ("setup", "fixed"): FixedHold,
    ("pulse", "output"): OutputPulse, ("pulse", "flip"): FlipPulse, ("pulse", "fixed"): FixedPulse,
}


def run_rule(context, job, rule):
    """One search of job under a rule; written is the product's own test."""
    session, cache = _session(context)
    runner = Runner(context, session, cache)
    runner.label = job.ident
    try:
        test = TESTS[job.kind] if rule == "written" else RULES[job.kind, rule]
        values, extra, trace = test(runner, job).table()
    except Exception as error:
        return Outcome(job.ident, None, None, [], runner.simulated, runner.cached, f"{type(error).__name__}: {error}",
                       runner.points, tuple(runner.seconds))
    return Outcome(job.ident, values, extra, trace, runner.simulated, runner.cached, points=runner.points,
                   seconds=tuple(runner.seconds))


# plan

@dataclasses.dataclass(frozen=True)
class Search:
    cell: str
    table: str
    rule: str
    point: tuple
    solver: str = "build"
    # the job the rule is run on, where it is not the table itself (a flip-flop's static or toggling hold)
    job: str = ""

    @property
    def name(self):
        point = "/".join(f"{x:g}" for x in self.point)
        solver = "" if self.solver == "build" else f"@{self.solver.replace(' ', '')}"
        return f"{self.cell} {self.job or self.table}@{point}@{self.rule}{solver}"


def planned():
    found = []
    for cell, table in REMOVALS:
        for point in POINTS:
            found += [Search(cell, table, rule, point) for rule in ("written", "old", "flip")]
            found += [Search(cell, table, "flip", point, solver) for solver in SOLVERS if solver != "build"]
    for cell, table in FLOP_HOLDS:
        for point in POINTS:
            found += [Search(cell, table, rule, point, job=f"{table}/{state}")
                      for rule, state in (("written", "static"), ("flip", "static"), ("written", "toggle"),
                                          ("old", "static"))]
    for cell, table in LATCHED:
        for point in ([(slew,) for slew in PULSE_SLEWS] if "min_pulse_width" in table else POINTS):
            found += [Search(cell, table, rule, point) for rule in ("written", "fixed", "output", "flip")]
    return found


def kit_values(setting, searches, jobs):
    """The kit's value of each search's table at its point; a table the kit lacks stops the study."""
    kit, found = {}, {}
    for search in searches:
        if search.cell not in kit:
            kit[search.cell] = read_tables(paths.liberty_path(setting.corner), char.full_name(search.cell))
        job = jobs[search]
        key = (job.pin, job.related_pin, job.timing_type, job.when, job.group)
        if key not in kit[search.cell]:
            raise StudyError(f"the kit's {search.cell} holds no table {key}")
        found[search] = float(lookup(kit[search.cell][key], *search.point))
    return found


def run(corner="TT", workers=2, lib="lib", cache_path=CACHE, only=None):
    cells = [char.full_name(cell) for cell in ("DFFASRHQNx1", "DFFHQNx2", "SDFHx1", "DHLx1", "DLLx1", "ICGx2")]
    setting = char.Setting(corner, cells, cache_path=cache_path)
    searches = [search for search in planned() if only is None or fnmatch.fnmatchcase(search.name, only)]
    if not searches:
        raise StudyError(f"--only {only} selects no search")
    jobs = {}
    for name in sorted({search.cell for search in searches}):
        own = {job.ident: job for job in setting.jobs(char.full_name(name))}
        for search in searches:
            if search.cell == name:
                ident = search.job or search.table
                if ident not in own:
                    raise StudyError(f"{name} has no table {ident}")
                jobs[search] = own[ident]
    kit = kit_values(setting, searches, jobs)
    Cache(setting.cache_path).close()
    contexts = {name: setting.context(char.full_name(name)) for name in {search.cell for search in searches}}

    hints = {}
    for search, job in jobs.items():
        liberty = next(iter(sorted(Path(lib, corner).glob(f"{char.full_name(search.cell)}*.lib"),
                                   key=lambda path: len(path.name))), None)
        hints[search] = None if liberty is None else committed(liberty, char.full_name(search.cell), job, search.point)

    # the solver settings start from the flip at the build's settings, which they move by little
    outcomes = {}
    for solvers in (("build",), tuple(solver for solver in SOLVERS if solver != "build")):
        batch = [search for search in searches if search.solver in solvers]
        tasks = []
        for search in batch:
            base = dataclasses.replace(search, solver="build")
            hint = hints[search]
            if search.solver != "build" and outcomes.get(base) is not None and outcomes[base].error is None:
                hint = outcomes[base].trace[0]["bracket"][1]
            context = dataclasses.replace(contexts[search.cell], **SOLVERS[search.solver])
            job = dataclasses.replace(jobs[search], ident=search.name, index=tuple((x,) for x in search.point),
                                      width=FINE_PS, hint=hint)
            tasks.append((run_rule, (context, job, search.rule)))
        if tasks:
            print(f"kept: {len(tasks)} searches", flush=True)
            outcomes |= dict(zip(batch, pool.run(tasks, workers)))
    return outcomes, kit


# rows

def result(outcome):
    """The value and the full deck hash of the passing end, or None and the reason it is undecided."""
    if outcome.error is not None:
        return None, outcome.error
    try:
        return passing_run(outcome)
    except history.HistoryError as error:
        return None, str(error)


def derived(searches, found):
    """written - flip, the flip's move at each solver setting, and a flip-flop's written hold (the larger of
    its static and toggling values), each with the runs it comes from."""
    extra = []
    for search in searches:
        at = {rule: dataclasses.replace(search, rule=rule, solver="build", job=job)
              for rule, job in (("written", search.job), ("flip", search.job))}
        value, _ = found[search]
        if search.rule == "flip" and search.solver != "build":
            base, _ = found.get(at["flip"], (None, None))
            if value is not None and base is not None:
                extra.append((search, "flip move", value - base, (found[at["flip"]][1], found[search][1])))
        elif search.rule == "flip" and not search.job.endswith("toggle"):
            written = found.get(at["written"], (None, None))
            if value is not None and written[0] is not None:
                extra.append((search, "written - flip", written[0] - value, (written[1], found[search][1])))
        elif search.rule == "written" and search.job.endswith("/static"):
            toggle = dataclasses.replace(search, job=search.job.replace("/static", "/toggle"))
            other = found.get(toggle, (None, None))
            if value is not None and other[0] is not None:
                larger = max((found[search], other), key=lambda pair: pair[0])
                extra.append((search, "written hold", larger[0], (larger[1],)))
    return extra


def rows(outcomes, kit):
    found = {search: result(outcome) for search, outcome in outcomes.items()}
    table = []
    for search in outcomes:
        value, run = found[search]
        table.append(row(search, search.rule, value, (run,) if value is not None else (), kit[search],
                         "" if value is not None else run))
    for search, rule, value, runs in derived(list(outcomes), found):
        table.append(row(search, rule, value, runs, kit[search], ""))
    return table


def row(search, rule, value, runs, kit, error):
    state = search.job.rsplit("/", 1)[-1] if search.job and rule != "written hold" else ""
    return {"cell": char.full_name(search.cell), "table": search.table, "job": state, "rule": rule,
            "solver": search.solver, "point": "/".join(f"{x:g}" for x in search.point),
            "value_ps": "undecided" if value is None else f"{value:.3f}", "run": " ".join(key[:12] for key in runs),
            "kit_ps": f"{kit:.3f}", "error": error}


def main(argv=None):
    parser = Parser(prog="umpire-sheets kept")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--lib", default="lib", help="folder of the committed Liberty, by corner, for first guesses")
    add_jobs(parser)
    parser.add_argument("--out", default="build/study", type=output_folder)
    parser.add_argument("--cache", default=CACHE, help="the study's own run cache")
    parser.add_argument("--only", help="run only the searches whose name ('CELL TABLE@POINT@RULE') matches this glob")
    options = parser.parse_args(argv)
    try:
        outcomes, kit = run(options.corner, options.jobs, options.lib, options.cache, options.only)
    except StudyError as error:
        print(f"kept: FAIL, {error}")
        return 1
    table = rows(outcomes, kit)
    write_rows(Path(options.out) / "kept.csv", table)
    for line in table:
        state = f"/{line['job']}" if line["job"] else ""
        solver = "" if line["solver"] == "build" else f" at {line['solver']}"
        shown = line["value_ps"] if line["error"] == "" else f"undecided ({line['error']})"
        print(f"{line['cell']:24s} {line['table'] + state:52s} {line['point']:8s} {line['rule'] + solver:26s} "
              f"{shown:>9s} ps  run {line['run'] or '-'}  kit {line['kit_ps']} ps")
    undecided = [line for line in table if line["value_ps"] == "undecided"]
    if undecided:
        print(f"kept: FAIL, {len(undecided)} of {len(outcomes)} searches undecided")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
