import concurrent.futures
import fnmatch
import hashlib
import json
import multiprocessing
import resource
import shlex
import statistics
import sys
import time
from pathlib import Path

import numpy as np

from . import __version__, workers as pool
from .kit import paths
from .kit.corners import check_operating_conditions, corner as find_corner
from .kit.liberty import read_library
from .kit.netlist import prepare
from .kit import storage
from .liberty import coverage, grids as grid_file
from .liberty.tables import CellTables, PinCapacitance, Table, TimingGroup
from .liberty.writer import write_library
from .measure import criteria, history, jobs as measure, plan
from .measure.logic import evaluate
from .measure.search import WIDTH_PS, narrowing
from .options import InputError
from .spice.cache import Cache, file_hash
from .spice.decks import ABSTOL, TMAX_PS, subckt_ports
from .spice.session import Session

FLAVOUR = "_ASAP7_75t_R"
SAMPLE_CELL = "DFFASRHQNx1" + FLAVOUR
CACHE = "build/cache.sqlite"
GRIDS = "lib/grids.toml"
STORAGE = "lib/storage_nodes.toml"
HISTORY = "lib/history.toml"
CLOCK_HISTORY = "lib/clock.toml"
PENDING = "signoff/pending"
# the sample leaves setup and hold of D out on purpose; the whole library holds them
SAMPLE_LEAVES_OUT = ("setup_rising", "hold_rising")


def full_name(name):
    return name if name.endswith(FLAVOUR) else name + FLAVOUR


def read_cells(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read the cells file ({getattr(error, 'strerror', None) or error})") from None
    names = [line.split("#")[0].strip() for line in text.splitlines()]
    cells = [full_name(name) for name in names if name]
    if not cells:
        raise InputError(f"{path}: no cell in the cells file, only blank lines and comments")
    return cells


def worst(tables):
    """Entry by entry the largest of equal-shaped tables, the most restrictive constraint."""
    if not tables:
        raise ValueError("no table to take the worst of")
    shapes = {np.shape(table) for table in tables}
    if len(shapes) != 1:
        raise ValueError(f"tables of shapes {sorted(shapes)} cannot be compared entry by entry")
    return np.max(np.stack(tables), axis=0)


def slowest(delays, slews):
    """Entry by entry the largest delay over side states, with the output slew of that same state."""
    if len(delays) != len(slews):
        raise ValueError(f"{len(delays)} delay tables against {len(slews)} slew tables")
    worst(delays)
    stacked = np.stack(delays)
    which = np.argmax(stacked, axis=0)
    return np.take_along_axis(stacked, which[None], 0)[0], np.take_along_axis(np.stack(slews), which[None], 0)[0], which


def ngspice_version(osdi, workdir):
    # read in a child process, since libngspice allows one instance a process
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(_version, osdi, workdir).result()


def _version(osdi, workdir):
    return Session(osdi, workdir).version


def run_id(parts):
    digest = hashlib.sha256()
    for key in sorted(parts):
        digest.update(f"{key}={parts[key]}\0".encode())
    return digest.hexdigest()[:12]


def select(jobs, patterns):
    """The tables whose names match a pattern, and nothing else: a narrowed build simulates only what it selects."""
    if not patterns:
        return jobs
    chosen = [job for job in jobs if any(fnmatch.fnmatchcase(job.ident, pattern) for pattern in patterns)]
    if not chosen:
        raise InputError(f"--arcs {','.join(patterns)} selects no table")
    return chosen


class Setting:
    """The kit, grids and simulator facts of one cell at one corner."""

    def __init__(self, corner_name, cells, cache_path=CACHE, grids_path=GRIDS, storage_path=STORAGE,
                 history_path=HISTORY, clock_path=CLOCK_HISTORY):
        self.corner = find_corner(corner_name)
        self.library = read_library(paths.liberty_path(self.corner), cells)
        for name in cells:
            plan.check_class(self.library.cells[name])
        check_operating_conditions(self.corner, self.library)
        self.grids_path = grids_path
        self.grids = grid_file.load(grids_path, self.corner.name)
        self.cell_grids = {name: grid_file.load(grids_path, self.corner.name, name) for name in cells}
        self.osdi = str(paths.osdi_path())
        self.version = ngspice_version(self.osdi, "build/run")
        self.cache_path = cache_path
        self.storage_path = storage_path
        # without a rule file (the history study) every check starts from the operating point unless its job says
        self.histories = {name: history.load(history_path, name) if history_path else None for name in cells}
        if history_path and clock_path:
            self.histories = {name: history.merged(found, history.load_clock(clock_path, name))
                              for name, found in self.histories.items()}

    def jobs(self, name, sample=False):
        """Every table of a cell's build, each check at the history its class is built at."""
        return plan.cell_jobs(self.library.cells[name], self.cell_grids[name], sample, self.histories[name])

    def context(self, name):
        netlist = prepare(name, paths.netlist_path(), "build/netlists")
        nodes = storage.load(self.storage_path, name, Path(netlist).read_text())
        loops = storage.loop_roles(self.storage_path, name, Path(netlist).read_text())
        hashes = {"models": file_hash(paths.models_path(self.corner)), "netlist": file_hash(netlist), "osdi": file_hash(self.osdi),
                  "ngspice": self.version}
        return measure.Context(self.library.cells[name], self.corner.name, self.corner.vdd, self.corner.temp,
                               str(paths.models_path(self.corner)), str(netlist), self.osdi,
                               tuple(subckt_ports(Path(netlist).read_text(), name)), tuple(sorted(hashes.items())),
                               self.cache_path, "build/run", TMAX_PS, tuple(nodes), loops=tuple(loops))


def characterise(corner_name, cells, out, workers, sample=False, arcs=None, cache_path=CACHE, grids_path=GRIDS,
                 pending_path=PENDING, cells_file=None):
    pending_keys = coverage.read_pending(pending_path)
    setting = Setting(corner_name, cells, cache_path, grids_path)
    corner, library, grids, version = setting.corner, setting.library, setting.grids, setting.version
    out = Path(out)

    # grids and --arcs of every cell before the first run
    for name in cells:
        missing = {table for arc in library.cells[name].arcs for table in arc.tables.values()} - set(grids) - {"scalar"}
        if missing:
            raise InputError(f"{grids_path}: no grid for template {', '.join(sorted(missing))}")
        select(setting.jobs(name, sample), arcs)

    cache = Cache(cache_path)
    failed = []
    for name in cells:
        cell = library.cells[name]
        context = setting.context(name)
        hashes = dict(context.hashes)
        templates = library.templates
        planned = setting.jobs(name, sample)
        chosen = select(planned, arcs)
        ident = run_id(hashes | {"kit": file_hash(paths.liberty_path(corner)), "grids": Path(grids_path).read_text(),
                                 "histories": json.dumps(_histories(setting.histories[name]), sort_keys=True),
                                 "version": __version__, "cell": name, "sample": sample, "arcs": ",".join(arcs or []),
                                 "tmax": TMAX_PS, "abstol": ABSTOL})
        outcomes, seconds = execute(context, chosen, cache, workers)
        errors = [f"{job}: {outcome.error}" for job, outcome in outcomes.items() if outcome.error]
        if errors:
            failed += errors
            continue
        tables = assemble(cell, chosen, outcomes, grids, templates, narrowed=bool(arcs), planned=planned)
        left_out, complete = coverage_lines(cell, tables.cell_tables, planned, sample, arcs, pending_keys)
        parts = liberty_parts(sample, arcs, complete)
        folder = out / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        stem = ".".join([name, *parts])
        liberty = folder / f"{stem}.lib"
        comment = header_lines(name, corner, ident, sample, arcs, version, plan.cell_class(cell), cells_file,
                               history_lines(setting.histories[name], chosen)) + left_out
        if tables.partial:
            comment += ["Unconditional groups left out, because --arcs selected only some of their states:"]
            comment += [f"  {group}" for group in tables.partial]
        if tables.cell_tables.unselected:
            comment += ["Pin capacitance not selected by --arcs, so not written: " + ", ".join(tables.cell_tables.unselected)]
        write_library(liberty, library, "_".join(["umpire", name, corner.name, *parts]), [tables.cell_tables],
                      comment, {key: type(templates[key])(key, templates[key].variables, grids[key]) for key in grids if key in templates})
        trace = {"run_id": ident, "cell": name, "corner": corner.name, "tables": tables.trace,
                 "jobs": {ident_: outcome.trace for ident_, outcome in outcomes.items()}}
        (folder / f"{stem}.trace.json").write_text(json.dumps(trace, indent=1, default=float) + "\n")
        summary = summarise(outcomes, seconds, workers, {job.ident: job.kind for job in chosen})
        summary["run_id"] = ident
        (folder / f"{stem}.summary.json").write_text(json.dumps(summary, indent=1) + "\n")
        print(f"{liberty}: run {ident}, {summary['simulated']} runs simulated, {summary['cached']} from the cache, "
              f"{summary['seconds']:.0f} s; runs per constraint entry median {summary['runs_per_entry_median']}, "
              f"95th percentile {summary['runs_per_entry_p95']}")
    cache.close()
    if failed:
        for line in failed:
            print(f"failed: {line}", file=sys.stderr)
        raise SystemExit(1)


def execute(context, chosen, cache, workers):
    order = sorted(chosen, key=lambda job: ({"recovery": 0, "removal": 0, "setup": 0, "hold": 0, "pulse": 1, "delay": 2}.get(job.kind, 3),
                                            job.ident))
    started, finished = time.time(), 0

    def report(index, outcome):
        nonlocal finished
        finished += 1
        state = f"failed: {outcome.error}" if outcome.error else "done"
        left = len(order) - finished
        print(f"[{finished}/{len(order)}] {outcome.ident}: {outcome.simulated} runs, {outcome.cached} cached, {state}; "
              f"{left} {'table' if left == 1 else 'tables'} left", flush=True)

    try:
        found = pool.run([(measure.run_job, (context, job)) for job in order], workers, report)
    except pool.Interrupted:
        raise pool.Interrupted(f"{cache.count()} runs and operating points are in the cache {cache.path}, and the same "
                                   "command resumes from them") from None
    outcomes = {job.ident: outcome for job, outcome in zip(order, found)}
    return {job.ident: outcomes[job.ident] for job in chosen}, time.time() - started


def allows(when, levels):
    return when is None or bool(evaluate(when, levels))


def minterm_conditions(state):
    """A when and an sdf_cond naming every side pin of one state."""
    when = " * ".join(pin if level else f"!{pin}" for pin, level in state)
    sdf_cond = " & ".join(pin if level else f"~{pin}" for pin, level in state)
    return f"({when})", f"({sdf_cond})"


def delay_group(arc, when, sdf_cond, chosen, outcomes):
    """The delay group of one arc under when: entry by entry the slowest side state it allows, with that state's slew."""
    tables, sources = {}, {}
    for name in sorted(arc.tables):
        if not name.startswith("cell_"):
            continue
        measured_as = plan.MEASURED_AS.get(arc.timing_type, arc.timing_type)
        if measured_as != arc.timing_type and not any(job.timing_type == measured_as for job in chosen):
            measured_as = arc.timing_type
        found = [job for job in chosen if job.kind == "delay" and job.related_pin == arc.related_pin
                 and job.timing_type == measured_as and job.group == name and allows(when, job.levels)]
        if not found:
            continue
        delays, slews, which = slowest([outcomes[job.ident].values for job in found], [outcomes[job.ident].extra for job in found])
        transition = name.replace("cell_", "") + "_transition"
        tables[name] = Table(arc.tables[name], found[0].index, delays)
        tables[transition] = Table(arc.tables[transition], found[0].index, slews)
        sources[name] = sources[transition] = [found[at].ident for at in np.unique(which)]
    if not tables:
        return None
    return TimingGroup(arc.related_pin, arc.timing_type, arc.timing_sense, when, sdf_cond, tables), sources


class Assembled:
    def __init__(self, cell_tables, trace, partial=()):
        # the unconditional groups left out because a narrowed build holds only some of their states
        self.cell_tables, self.trace, self.partial = cell_tables, trace, list(partial)


def assemble(cell, chosen, outcomes, grids, templates, narrowed=False, planned=None):
    by_ident = {job.ident: job for job in chosen}
    timing, trace, partial = {}, {}, []
    missing = [job for job in (planned or chosen) if job.ident not in by_ident]

    def whole(pin, related_pin, delay):
        """Whether every planned state of a pin's arcs from the related pin, of one kind, was built."""
        return not [job for job in missing if job.pin == pin and job.related_pin == related_pin and (job.kind == "delay") == delay]

    def table(template, values, index):
        return Table(template, index, values)

    def add(pin, group, sources):
        timing.setdefault(pin, []).append(group)
        for name in group.tables:
            trace[f"{pin}/{group.related_pin}/{group.timing_type}/{group.when or 'any'}/{name}"] = sources

    for arc in cell.arcs:
        if arc.timing_type in plan.ASYNC_TYPES + plan.CLOCKED_TYPES or arc.timing_type == "min_pulse_width":
            groups = {}
            for job in chosen:
                if job.pin != arc.pin or job.timing_type != arc.timing_type or job.kind == "delay":
                    continue
                if arc.when and job.when != arc.when:
                    continue
                groups.setdefault(job.group, []).append(job)
            if not groups or any(name not in groups for name in arc.tables):
                continue
            if not arc.when and not whole(arc.pin, arc.related_pin, False):
                partial.append(f"{arc.pin} {arc.timing_type} from {arc.related_pin}")
                continue
            tables = {name: table(arc.tables[name], worst([outcomes[job.ident].values for job in groups[name]]), groups[name][0].index)
                      for name in sorted(arc.tables)}
            add(arc.pin, TimingGroup(arc.related_pin, arc.timing_type, None, arc.when, arc.sdf_cond, tables),
                {name: [job.ident for job in groups[name]] for name in tables})
        elif arc.timing_type in plan.DELAY_TYPES:
            found = delay_group(arc, arc.when, arc.sdf_cond, chosen, outcomes)
            if found and not arc.when and not whole(arc.pin, arc.related_pin, True):
                partial.append(f"{arc.pin} {arc.timing_type} from {arc.related_pin}")
            elif found:
                add(arc.pin, *found)

    # the project's own minterms where the kit lists no when for a delay arc of several side states
    for (related, timing_type), arcs in plan.delay_arcs(cell).items():
        if any(arc.when for arc in arcs):
            continue
        states = {job.state for job in chosen if job.kind == "delay" and job.related_pin == related and job.timing_type == timing_type}
        if len(states) < 2:
            continue
        for state in sorted(states):
            when, sdf_cond = minterm_conditions(state)
            found = delay_group(arcs[0], when, sdf_cond, chosen, outcomes)
            if found:
                add(arcs[0].pin, *found)

    # an unconditional pulse width where the kit lists only conditional ones
    for pin, groups in list(timing.items()):
        pulses = [group for group in groups if group.timing_type == "min_pulse_width" and group.when]
        if pulses and not any(group.timing_type == "min_pulse_width" and not group.when for group in groups) \
                and not whole(pin, pulses[0].related_pin, False):
            partial.append(f"{pin} min_pulse_width from {pulses[0].related_pin}")
        elif pulses and not any(group.timing_type == "min_pulse_width" and not group.when for group in groups):
            names = sorted({name for group in pulses for name in group.tables})
            tables = {name: Table(pulses[0].tables[name].template, pulses[0].tables[name].index,
                                  worst([group.tables[name].values for group in pulses if name in group.tables])) for name in names}
            add(pin, TimingGroup(pulses[0].related_pin, "min_pulse_width", None, None, None, tables),
                {name: [f"{pin}/min_pulse_width/{name}/{group.when}" for group in pulses] for name in names})

    capacitance, unselected = {}, []
    for pin in (name for name, value in cell.pins.items() if value.direction == "input"):
        job = by_ident.get(f"{pin}/capacitance")
        if job is None:
            if not narrowed:
                raise ValueError(f"no capacitance job for {pin}")
            unselected.append(pin)
            continue
        rise, fall = outcomes[job.ident].values
        capacitance[pin] = PinCapacitance((float(min(rise)), float(max(rise))), (float(min(fall)), float(max(fall))))
    return Assembled(CellTables(cell, capacitance, timing, tuple(unselected)), trace, partial)


def liberty_parts(sample, arcs, complete):
    """The name parts after the cell's: CELL.lib is kept for a library that holds every kit timing group."""
    parts = ["sample"] if sample else []
    if arcs:
        parts.append("arcs")
    elif not sample and not complete:
        parts.append("partial")
    return parts


def coverage_lines(cell, cell_tables, planned, sample, arcs, pending_keys):
    """Header lines naming every kit timing group that is not written, and whether none is missing. A group
    of a type this version does not build, or not selected by --arcs, is named as such; any other must stand
    on signoff/pending."""
    written = [(pin, group.related_pin, group.timing_type, group.when) for pin, groups in cell_tables.timing.items() for group in groups]
    absent = coverage.missing(cell.arcs, written)
    planned_arcs = {(job.pin, job.related_pin, job.timing_type) for job in planned}
    declared, unselected, owed = [], [], []
    for group in absent:
        if sample and group.timing_type in SAMPLE_LEAVES_OUT:
            declared.append(group)
        elif arcs and (group.pin, group.related_pin,
                       plan.MEASURED_AS.get(group.timing_type, group.timing_type)) in planned_arcs:
            unselected.append(group)
        else:
            owed.append(group)
    coverage.check(cell.name, owed, [], pending_keys)

    lines = []
    for title, groups in (("Kit timing groups not built, each on signoff/pending:", owed),
                          ("Kit timing groups left out of the sample on purpose:", declared),
                          ("Kit timing groups not selected by --arcs:", unselected)):
        if groups:
            lines += [title] + ["  " + line for line in coverage.header_lines(cell.name, groups)]
    return lines, not absent


CLASS_LINES = {
    "asynchronous flip-flop": ["Setup and hold are judged on QN from the clock edge, as recovery and removal are.",
                               "Hold is searched with QN static (a kept value on QN alone) and with QN toggling (a capture), and the larger is written."],
    "flip-flop": ["Setup and hold are judged on QN from the clock edge.",
                  "Hold is searched with QN static (a kept value on QN alone) and with QN toggling (a capture), and the larger is written."],
    "latch": ["Setup at the closing edge is a capture judged on Q from D's 50 % point; the new D must still be held",
              "after the latch closes, and the reference D to Q run is made at each pair of slews. Hold is a kept value on Q and its",
              "latch nodes."],
    "clock gate": ["Setup and hold are judged on GCLK up to the clock's falling edge: enabled, GCLK rises within the pushout",
                   "and stays high; disabled, a kept value, whose latch nodes a setup and a low pulse judge from 1.1 times",
                   "the enabled CLK to GCLK delay after the clock's rising edge on.",
                   "A high pulse must bring GCLK to 90 % of the supply before the clock's falling edge, and a low pulse",
                   "must bring it to 10 % and rise again within the pushout."],
}


def build_command(name, corner, sample, arcs, cells_file=None):
    """The command line, run from the checkout, that makes this build; None where the build came through the
    package interface with no cells file."""
    if cells_file is None and not (sample and name == SAMPLE_CELL):
        return None
    command = f"umpire-sheets char --corner {corner.name}"
    command += f" --cells {shlex.quote(str(cells_file))}" if cells_file is not None else ""
    command += " --sample" if sample else ""
    # fnmatch reads [/] as /, and the pattern can then never close the Liberty comment
    command += f" --arcs {shlex.quote(','.join(arcs).replace('*/', '*[/]'))}" if arcs else ""
    return command


def _histories(histories):
    return None if histories is None else {name: history.text(value) for name, value in histories.items()}


def _history_text(value):
    if value is None:
        return "operating point"
    if isinstance(value, plan.Clocked):
        return f"clock {value.ps:g} ps"
    return f"{value:g} ps"


def history_lines(histories, chosen):
    """The history of each check class the build holds, as the rule file gives it."""
    classes = sorted({job.check for job in chosen if job.check})
    if histories is None or not classes:
        return []
    shown = [f"{name} {_history_text(histories[name])}" for name in classes]
    lines = ["Each check starts from the history its class is built at (lib/history.toml, doc/history.rst): the operating",
             "point of its own levels with the stored state held on its closed loops, the stated time from the last",
             "edge of a prelude that sets the stored state to its first edge, or (clock) the stated time from the clock's",
             "return after resting at its other level with the stored value held:"]
    row = ""
    for part in shown:
        if row and len(row) + len(part) + 2 > 100:
            lines.append(row + ",")
            row = ""
        row = f"{row}, {part}" if row else f"  {part}"
    return lines + [row + "."]


def header_lines(name, corner, ident, sample, arcs, version, cell_class="asynchronous flip-flop", cells_file=None,
                 histories=()):
    command = build_command(name, corner, sample, arcs, cells_file) or f"built through the package interface for {name}"
    return [
        f"Generated by umpire-sheets {__version__} ({command}); do not edit.",
        f"Run id {ident}. Simulator {version} through libngspice, BSIM-CMG through OSDI, .options klu method=gear abstol={ABSTOL:g}",
        "(abstol study, doc/abstol.rst).",
        f"Constraints are the passing end of a bracketed search narrower than {WIDTH_PS:g} ps.",
        f"Pushout criterion: a capture crosses 50 % and enters the band within {100 * criteria.BAND:g} % of the supply of its new rail",
        f"each no more than {100 * criteria.PUSHOUT:g} % later than in the reference run, and stays in the band. A removal and a",
        f"flip-flop's static hold keep QN within {100 * criteria.BAND:g} % of the supply of its old rail to the end of the window. A latch hold",
        f"and a disabled clock gate keep their output there too, and every latch node (lib/storage_nodes.toml) that keeps its level",
        f"in a parked reference run within {100 * criteria.BAND:g} % of the supply of what that run predicts for it, because the latch's",
        "output shows its node only past the inverter's threshold and GCLK sits behind an AND gate.",
        f"Constraint load {plan.CONSTRAINT_LOAD_FF:g} fF. tmax {TMAX_PS:g} ps, within 0.03 ps of a 0.099 ps step on CLK to QN",
        "and on a recovery entry (tmax study, doc/tmax.rst).",
        *([] if sample else CLASS_LINES[cell_class]),
        *histories,
        "Inputs are straight ramps between the rails; no normalized_driver_waveform is given.",
        "A pulse width is the larger of the measured tolerance and the slew index, so every written pulse reaches",
        "90 % of the supply (a low pulse 10 %) before it turns; the tolerance itself is kept in the trace.",
        "Pin capacitance is charge over swing of each edge in every side state, integrated until the pin current",
        "has died away; rise_capacitance and fall_capacitance are the largest, the ranges the least and largest.",
        "Delay arcs: the unconditional arc is the slowest side state with its slew; each when arc the slowest it allows.",
        f"Kit {corner.name}: {paths.shown(paths.models_path(corner))}, {paths.shown(paths.netlist_path())}.",
    ]


def percentiles(values):
    """Median and 95th percentile, rounded to the precision the figures carry."""
    if not values:
        return None, None
    return round(float(statistics.median(values)), 3), round(float(np.percentile(values, 95)), 3)


def per_class(outcomes, kinds):
    """Per job kind: runs simulated, CPU seconds a simulated run and runs per constraint entry, each as median
    and 95th percentile; and the runs spent narrowing first brackets, as run and as bisection would spend them."""
    found = {}
    for kind in sorted(set(kinds.values())):
        chosen = [outcome for ident, outcome in outcomes.items() if kinds[ident] == kind]
        seconds = [value for outcome in chosen for value in outcome.seconds]
        entries = [len(entry["runs"]) for outcome in chosen for entry in outcome.trace if "bracket" in entry]
        narrowed = [pair for outcome in chosen for entry in outcome.trace if "bracket" in entry
                    for pair in [narrowing(entry["runs"])] if pair is not None]
        found[kind] = {"simulated": sum(outcome.simulated for outcome in chosen),
                       "cpu_s_per_run": percentiles(seconds), "runs_per_entry": percentiles(entries),
                       "narrowing": {"entries": len(narrowed), "as_run": sum(run for run, _ in narrowed),
                                     "bisection": sum(halved for _, halved in narrowed)}}
    return found


def summarise(outcomes, seconds, workers, kinds=None):
    per_entry = [len(entry["runs"]) for outcome in outcomes.values() for entry in outcome.trace if "bracket" in entry]
    simulated = sum(outcome.simulated for outcome in outcomes.values())
    return {
        "per_class": per_class(outcomes, kinds or {}) if kinds else {},
        "tables": len(outcomes),
        "simulated": simulated,
        "cached": sum(outcome.cached for outcome in outcomes.values()),
        "operating_points": sum(outcome.points for outcome in outcomes.values()),
        "constraint_entries": len(per_entry),
        "runs_per_entry_median": percentiles(per_entry)[0],
        "runs_per_entry_p95": percentiles(per_entry)[1],
        "seconds": round(seconds, 1),
        "seconds_per_run": round(seconds * workers / simulated, 3) if simulated else None,
        "workers": workers,
        "peak_worker_memory_mb": round(resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024, 1),
        "runs_per_table": {ident: outcome.simulated + outcome.cached for ident, outcome in sorted(outcomes.items())},
    }
