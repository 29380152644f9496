import dataclasses
import sys
from pathlib import Path

from . import char, workers as pool
from .liberty.interpolate import lookup
from .liberty.reader import LibertyError, read_tables
from .measure import history, jobs as measure, plan
from .options import Parser, add_jobs, output_folder
from .report import write_rows
from .spice.cache import Cache

POINTS = ((5.0, 5.0), (40.0, 40.0), (320.0, 320.0))
# the corners where a slow ramp meets a fast one, at which a kept value's change can start far before its clock
UNEQUAL = ((320.0, 5.0), (5.0, 320.0))
# searches close to a tenth of the table's bracket, so that a 0.1 ps agreement can be read off them
FINE_PS = 0.05


def studied(jobs):
    """Every table of a check: each state of a class is a class of its own (plan.by_state), so each is ruled on
    its own entries. Two tables of one class would be ruled together; no cell's jobs hold two, so it fails."""
    found = [job for job in jobs if job.check]
    classes = [job.check for job in found]
    shared = sorted({check for check in classes if classes.count(check) > 1})
    if shared:
        raise history.HistoryError(f"more than one table of the {', '.join(shared)} checks")
    return found


def points(job):
    if len(job.index) == 1:
        return [point[:1] for point in POINTS]
    return list(POINTS + UNEQUAL)


def variant(job, point, history_ps, hint, logic=None):
    """The one-entry job of a table at one point and one history, hinted with the committed value there; with
    the cell's logic, at the clock history of that many ps."""
    label = "dc" if history_ps is None else f"{history_ps:g}"
    found = dataclasses.replace(job, ident=f"{job.ident}@{'/'.join(f'{x:g}' for x in point)}@{label}",
                                index=tuple((x,) for x in point), width=FINE_PS, hint=hint, history=history_ps)
    if logic is None:
        return found
    return dataclasses.replace(found, ident=f"{found.ident}@clock",
                               prelude=plan.clock_prelude(logic, job, plan.initial_clock(logic, job)))


def committed(liberty, cell, job, point):
    """The committed Liberty's value at a point, the search's first guess; None where it holds no such table."""
    try:
        tables = read_tables(liberty, cell)
    except (LibertyError, OSError):
        return None
    table = tables.get((job.pin, job.related_pin, job.timing_type, job.when, job.group))
    return None if table is None else float(lookup(table, *point))


def passing_run(outcome):
    """The passing end of a one-entry search (a pulse's tolerance, before its floor) and the deck hash of the run
    there."""
    entry = outcome.trace[0]
    value = entry["bracket"][1]
    key = next((key for offset, passed, _, key in entry["runs"] if passed and offset == value), None)
    if key is None:
        raise history.HistoryError(f"{outcome.ident}: no passing run at the passing end {value:.3f} ps")
    return float(value), key


def studied_tables(setting, cells, corner, lib):
    """Every studied entry, (cell, table, point), to its job and the committed value there, its first guess."""
    tables = {}
    for name in cells:
        liberty = next(iter(sorted(Path(lib, corner).glob(f"{name}*.lib"), key=lambda path: len(path.name))), None)
        for job in studied(setting.jobs(name)):
            for point in points(job):
                tables[name, job.ident, point] = (job, None if liberty is None else committed(liberty, name, job, point))
    return tables


def row(key, job, label, value, run_key):
    """One search of a study as a row: the passing run's hash, or the reason no value was decided."""
    name, ident, point = key
    return {"cell": name, "class": job.check, "table": ident, "point": "/".join(f"{x:g}" for x in point),
            "history": label, "value_ps": "undecided" if value is None else f"{value:.3f}",
            "run": run_key if value is None else run_key[:12]}


def run(cells, corner="TT", workers=4, lib="lib"):
    setting = char.Setting(corner, cells, history_path=None)
    contexts = {name: setting.context(name) for name in cells}
    tables = studied_tables(setting, cells, corner, lib)

    found = {key: {} for key in tables}
    keys = {key: {} for key in tables}
    waiting = [(key, history_ps) for key in tables for history_ps in (None, *history.HISTORIES_PS)]
    cache = Cache(setting.cache_path)
    while waiting:
        tasks = []
        for key, history_ps in waiting:
            name, _, point = key
            job, hint = tables[key]
            tasks.append((measure.run_job, (contexts[name], variant(job, point, history_ps, hint))))
        print(f"history: {len(tasks)} searches", flush=True)
        outcomes = pool.run(tasks, workers)
        for (key, history_ps), outcome in zip(waiting, outcomes):
            if outcome.error is None:
                found[key][history_ps], keys[key][history_ps] = passing_run(outcome)
            elif history_ps is None:
                raise history.HistoryError(f"{outcome.ident} from the operating point: {outcome.error}")
            else:
                # the check cannot be judged this soon after its prelude
                found[key][history_ps], keys[key][history_ps] = None, outcome.error
        waiting = []
        for key, values in found.items():
            longer = history.next_history(series_of(values))
            if longer is not None:
                waiting.append((key, longer))
    cache.close()
    return tables, found, keys


def series_of(values):
    return history.Series({at: value for at, value in values.items() if at is not None and value is not None},
                          values[None], tuple(at for at, value in values.items() if at is not None and value is None))


def rules(tables, found):
    """Each cell's classes, each to the Rule its studied entries give."""
    grouped = {}
    for key, (job, _) in tables.items():
        grouped.setdefault(key[0], {}).setdefault(job.check, []).append(series_of(found[key]))
    return {name: {check: history.rule(series) for check, series in classes.items()} for name, classes in grouped.items()}


def rows(tables, found, keys):
    return [row(key, job, "dc" if at is None else f"{at:g}", found[key][at], keys[key][at])
            for key, (job, _) in tables.items() for at in sorted(found[key], key=lambda at: -1 if at is None else at)]


def main(argv=None):
    parser = Parser(prog="umpire-sheets history")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--cells", default="lib/cells.txt", help="file with one cell a line")
    parser.add_argument("--lib", default="lib", help="folder of the committed Liberty, by corner, for first guesses")
    add_jobs(parser)
    parser.add_argument("--out", default="build/study", type=output_folder)
    parser.add_argument("--rules", default=char.HISTORY, help="the rule file to write")
    options = parser.parse_args(argv)
    cells = char.read_cells(options.cells)
    try:
        tables, found, keys = run(cells, options.corner, options.jobs, options.lib)
        write_rows(Path(options.out) / "history.csv", rows(tables, found, keys))
        ruled = rules(tables, found)
    except history.HistoryError as error:
        print(f"history: FAIL, {error}")
        return 1
    for name, classes in sorted(ruled.items()):
        for check, found_rule in sorted(classes.items()):
            chosen = "operating point" if found_rule.history is None else f"{found_rule.history:g} ps"
            settled = "not settled" if found_rule.settled is None else f"settled at {found_rule.settled:g} ps"
            print(f"{name:26s} {check:24s} {found_rule.direction:6s} largest move {found_rule.largest_move:+7.2f} ps, "
                  f"{settled}, operating point {found_rule.dc_gap:+6.2f} ps: {chosen}")
    Path(options.rules).write_text(history.render(ruled))
    return 0


if __name__ == "__main__":
    sys.exit(main())
