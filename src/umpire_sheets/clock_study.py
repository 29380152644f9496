"""The clock history study: every studied entry of the history study, searched at the history its class is built
at and at clock histories, where the cell rests with its clock at the other level and the stored value held
until every node has settled, the clock returns, and the check's first edge comes 50, 300 or 1,000 ps later.
It writes lib/clock.toml, the classes built at a clock history."""
import sys
from pathlib import Path

from . import char, workers as pool
from .history_study import passing_run, row, studied_tables, variant
from .measure import history, jobs as measure, plan
from .options import Parser, add_jobs, output_folder
from .report import write_rows
from .spice.cache import Cache


def run(cells, corner="TT", workers=4, lib="lib", rules=char.HISTORY):
    """Each studied entry's value at its class's own history (own) and at each clock history (clocks), with the
    passing run of each or the reason none was decided."""
    setting = char.Setting(corner, cells, history_path=rules, clock_path=None)
    contexts = {name: setting.context(name) for name in cells}
    logics = {name: plan.logic_of(setting.library.cells[name]) for name in cells}
    tables = studied_tables(setting, cells, corner, lib)
    waiting = [(key, None) for key in tables] + [(key, at) for key in tables for at in history.HISTORIES_PS]
    tasks = []
    for key, at in waiting:
        job, hint = tables[key]
        name, _, point = key
        one = variant(job, point, job.history, hint) if at is None else variant(job, point, at, hint, logics[name])
        tasks.append((measure.run_job, (contexts[name], one)))
    print(f"clock history: {len(tasks)} searches", flush=True)
    cache = Cache(setting.cache_path)
    outcomes = pool.run(tasks, workers)
    cache.close()
    own, clocks, runs = {}, {key: {} for key in tables}, {}
    for (key, at), outcome in zip(waiting, outcomes):
        if outcome.error is None:
            value, run_key = passing_run(outcome)
        elif at is None:
            raise history.HistoryError(f"{outcome.ident} at its own history: {outcome.error}")
        else:
            # the check cannot be judged this soon after the clock's return
            value, run_key = None, outcome.error
        if at is None:
            own[key] = value
        else:
            clocks[key][at] = value
        runs[key, at] = run_key
    return tables, own, clocks, runs


def rules(tables, own, clocks):
    """Each cell's classes, each to the ClockRule its studied entries give."""
    grouped = {}
    for key, (job, _) in tables.items():
        grouped.setdefault(key[0], {}).setdefault(job.check, []).append(key)
    return {name: {check: history.clock_rule([own[key] for key in keys], [clocks[key] for key in keys])
                   for check, keys in classes.items()} for name, classes in grouped.items()}


def rows(tables, own, clocks, runs):
    result = []
    for key, (job, _) in tables.items():
        own_label = "dc" if job.history is None else f"{job.history:g}"
        result += [row(key, job, own_label if at is None else f"clock {at:g}", value, runs[key, at])
                   for at, value in [(None, own[key])] + sorted(clocks[key].items())]
    return result


def main(argv=None):
    parser = Parser(prog="umpire-sheets clock-history")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--cells", default="lib/cells.txt", help="file with one cell a line")
    parser.add_argument("--lib", default="lib", help="folder of the committed Liberty, by corner, for first guesses")
    parser.add_argument("--history", default=char.HISTORY, help="the rule file of the history study")
    add_jobs(parser)
    parser.add_argument("--out", default="build/study", type=output_folder)
    parser.add_argument("--rules", default=char.CLOCK_HISTORY, help="the clock rule file to write")
    options = parser.parse_args(argv)
    cells = char.read_cells(options.cells)
    try:
        tables, own, clocks, runs = run(cells, options.corner, options.jobs, options.lib, options.history)
        write_rows(Path(options.out) / "clock.csv", rows(tables, own, clocks, runs))
        ruled = rules(tables, own, clocks)
    except history.HistoryError as error:
        print(f"clock history: FAIL, {error}")
        return 1
    for name, classes in sorted(ruled.items()):
        for check, found in sorted(classes.items()):
            chosen = f"clock {found.history:g} ps" if found.clocked else "its own history"
            print(f"{name:26s} {check:24s} own mean {found.own_mean:8.2f} ps, clock means "
                  f"{', '.join(f'{mean:.2f}' for mean in found.means.values())} ps: {chosen}")
    Path(options.rules).write_text(history.render_clock(ruled))
    return 0


if __name__ == "__main__":
    sys.exit(main())
