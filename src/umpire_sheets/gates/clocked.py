"""Setups of a cell that is clocked every cycle: the stored value is captured by an ordinary clock edge at the
check's own levels (a latch is opened by its clock edge), a while before the check, and the project's own search
on the criteria of doc/method.rst finds the setup from there, which the committed Liberty must meet within the
unseen points' limit. No history the build uses reproduces this start, so the gate reads the build from
outside its own rule."""
import dataclasses
import os
import sys
from pathlib import Path

from .. import char, workers as pool
from ..liberty.interpolate import lookup
from ..liberty.reader import LibertyError, read_tables
from ..measure import jobs as measure, plan
from ..measure.stimulus import Prelude
from ..options import InputError, Parser, add_jobs, output_folder
from ..report import write_rows
from ..spice.cache import Cache
from . import verdict
from .unseen import LIMIT_PS, compare

# the clock's pulse, from the end of one edge to the start of the next, well above every cell's least high pulse
PULSE_GAP_PS = 150.0
# from the end of the capture pulse to the check's first edge, inside the 0.5 to 4 ns of a clocked cycle
CAPTURED_PS = 1000.0
# the search's bracket, a twentieth of the limit
WIDTH_PS = 0.1
ENTRIES = (
    ("DFFASRHQNx1_ASAP7_75t_R", "D/setup_rising/(RESETN * SETN)/fall_constraint", (20.0, 20.0)),
    ("DFFASRHQNx1_ASAP7_75t_R", "D/setup_rising/(RESETN * SETN)/fall_constraint", (320.0, 320.0)),
    ("SDFHx1_ASAP7_75t_R", "D/setup_rising/(!SE * SI)/fall_constraint", (20.0, 20.0)),
    ("SDFHx1_ASAP7_75t_R", "SE/setup_rising/(!D * SI)/fall_constraint", (20.0, 20.0)),
    ("DLLx1_ASAP7_75t_R", "D/setup_rising/fall_constraint", (20.0, 20.0)),
)


def captured(logic, job):
    """The job with its stored value captured by one clock pulse at the check's own levels, from the operating
    point of those levels with that value held on the loops closed there: a flip-flop's clock rises and falls, a
    latch's closes and opens again. The check's first edge comes CAPTURED_PS after the pulse."""
    if job.kind != "setup":
        raise InputError(f"{job.ident}: the clocked gate searches setups, not a {job.kind}")
    levels = plan.check_levels(job)
    if isinstance(logic, plan.Flop):
        held = logic.captured(levels)
        if held != job.stored:
            raise InputError(f"{job.ident}: the check's own levels capture {held}, not the stored {job.stored}")
    elif isinstance(logic, plan.Latch):
        held = logic.passed(levels)
    else:
        raise InputError(f"{job.ident}: the clocked gate judges flip-flops and latches")
    prelude = Prelude((), (logic.clock, logic.clock), held=held, gap_ps=PULSE_GAP_PS)
    return dataclasses.replace(job, prelude=prelude, history=CAPTURED_PS)


def release_path(lib, cell):
    """A cell's whole library in the folder: its own name, or the partial build where no whole one is written."""
    for name in (f"{cell}.lib", f"{cell}.partial.lib"):
        if Path(lib, name).is_file():
            return Path(lib, name)
    raise InputError(f"{lib}: no {cell}.lib or {cell}.partial.lib")


def searches(setting, entries, lib):
    """The one-entry job of each entry and its Liberty value, looked up before any run."""
    found = []
    for cell, ident, point in entries:
        path = release_path(lib, cell)
        job = next((job for job in setting.jobs(cell) if job.ident == ident), None)
        if job is None:
            raise InputError(f"{cell}: no planned table {ident}")
        try:
            tables = read_tables(path, cell)
        except OSError as error:
            raise InputError(f"{path}: {error.strerror or error}") from None
        key = (job.pin, job.related_pin, job.timing_type, job.when, job.group)
        if key not in tables:
            raise LibertyError(f"{path}: no table for {ident}")
        logic = plan.logic_of(setting.library.cells[cell])
        liberty = float(lookup(tables[key], *point))
        one = dataclasses.replace(captured(logic, job), ident=f"{ident}@{','.join(f'{x:g}' for x in point)}@captured",
                                  index=tuple((x,) for x in point), hint=liberty, width=WIDTH_PS)
        found.append((cell, ident, point, one, liberty))
    return found


def row(cell, ident, point, outcome, liberty):
    """One entry's row: the search's passing end, as a build writes it, and the run there, against the Liberty."""
    if outcome.error:
        return {"cell": cell, "table": ident, "point": point, "direct_ps": None, "liberty_ps": liberty, "error_ps": None,
                "outcome": verdict.UNDECIDED, "run": "", "note": outcome.error}
    direct = float(outcome.values.flat[0])
    ok, error = compare(direct, liberty)
    runs = outcome.trace[0]["runs"] if outcome.trace else []
    passing = next((key for offset, passed, _, key in runs if passed and offset == outcome.trace[0]["bracket"][1]), "")
    return {"cell": cell, "table": ident, "point": point, "direct_ps": direct, "liberty_ps": liberty, "error_ps": error,
            "outcome": verdict.outcome(True, ok), "run": passing[:12], "note": ""}


def check(corner="TT", lib=None, workers=None, entries=ENTRIES):
    cells = sorted({cell for cell, _, _ in entries})
    setting = char.Setting(corner, cells)
    looked_up = searches(setting, entries, lib or Path("lib", setting.corner.name))
    contexts = {cell: setting.context(cell) for cell in cells}
    cache = Cache(setting.cache_path)
    outcomes = pool.run([(measure.run_job, (contexts[cell], one)) for cell, _, _, one, _ in looked_up],
                        min(workers or len(os.sched_getaffinity(0)), len(looked_up)))
    cache.close()
    return [row(cell, ident, point, outcome, liberty) for (cell, ident, point, _, liberty), outcome in zip(looked_up, outcomes)]


def main(argv=None):
    parser = Parser(prog="umpire-sheets clocked")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--lib", help="folder of the Liberty files to judge, one a cell (default lib/CORNER)")
    add_jobs(parser)
    parser.add_argument("--out", default="build/gates", type=output_folder)
    options = parser.parse_args(argv)
    rows = check(options.corner, options.lib, options.jobs)
    write_rows(Path(options.out) / "clocked.csv", rows)
    for found in rows:
        shown = "failed" if found["direct_ps"] is None else (
            f"{found['direct_ps']:9.3f} {found['liberty_ps']:9.3f} {found['error_ps']:+7.3f} (run {found['run']})")
        print(f"{verdict.MARK[found['outcome']]} {found['cell']} {found['table']} at {found['point']}: {shown} {found['note']}")
    outcomes = [found["outcome"] for found in rows]
    for line in verdict.lines("clocked", outcomes, "points", f"{LIMIT_PS:g} ps of a search after a clock capture",
                              f"measured more than {LIMIT_PS:g} ps from a search after a clock capture"):
        print(line)
    return verdict.exit_status(outcomes)


if __name__ == "__main__":
    sys.exit(main())
