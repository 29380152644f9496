import dataclasses
import os
import sys
from pathlib import Path

from .. import char
from ..report import write_rows
from ..liberty.interpolate import lookup
from ..liberty.reader import read_tables
from ..measure import plan
from ..options import Parser, add_jobs, output_folder
from ..spice.cache import Cache
from . import verdict

LIMIT_PS = 2.0
# the last point of each sits in the last interval of every axis; 15 ps lies below every pulse floor, 45, 52.5,
# 56.25 and 58.75 ps are the centres of the intervals from 40 to 60 ps, in which the floor begins for the clock's
# high pulse and SETN low, and 65 ps lies above them; none is a point of the pulse grid, to which the release
# refinement added 30, 57.5 and 70 ps
POINTS_2D = ((15.0, 30.0), (240.0, 200.0))
POINTS_1D = ((15.0,), (45.0,), (52.5,), (56.25,), (58.75,), (65.0,), (240.0,))


def _key(job):
    return job.pin, job.related_pin, job.timing_type, job.when, job.group


FLOORED_PS = 1e-3


def floor_points(table):
    """The centres of a pulse table's intervals in which the written value goes from the measured tolerance
    to the floor (the slew index), and of its last interval."""
    slews, values = table.index[0], table.values
    floored = [abs(value - slew) <= FLOORED_PS for slew, value in zip(slews, values)]
    points = [((slews[at] + slews[at + 1]) / 2,) for at in range(len(slews) - 1) if floored[at + 1] and not floored[at]]
    return points + [((slews[-2] + slews[-1]) / 2,)]


def planned_tables(cell, grids, sample=True, histories=None):
    """Every constraint table the Liberty must hold, each with the jobs whose largest it is: a table for each
    when, and the unconditional table of each arc as the largest of its states. A flip-flop's hold table is
    the larger of its two stored states."""
    jobs = [job for job in plan.cell_jobs(cell, grids, sample, histories) if job.kind not in ("delay", "capacitance")]
    planned = {}
    for job in jobs:
        planned.setdefault(_key(job), []).append(job)
    whole = {}
    for key, found in planned.items():
        unconditional = key[:3] + (None, key[4])
        if unconditional not in planned:
            whole.setdefault(unconditional, []).extend(found)
    return planned | whole


def direct_jobs(cell, grids, tables, sample=True, histories=None):
    """A one-entry job at each fixed off-grid point of every planned job, the planned tables with their
    points, and the planned tables the Liberty lacks."""
    searches, compared, missing = {}, {}, []
    for key, jobs in sorted(planned_tables(cell, grids, sample, histories).items(), key=lambda item: str(item[0])):
        if key not in tables:
            missing.append(key)
            continue
        points = POINTS_2D if len(jobs[0].index) == 2 else tuple(sorted(set(POINTS_1D) | set(floor_points(tables[key]))))
        compared[key] = (jobs, points)
        for job in jobs:
            for point in points:
                if (job.ident, point) not in searches:
                    hint = lookup(tables[_key(job)] if _key(job) in tables else tables[key], *point)
                    searches[job.ident, point] = dataclasses.replace(
                        job, ident=f"{job.ident}@{','.join(f'{x:g}' for x in point)}", index=tuple((x,) for x in point),
                        hint=hint)
    return searches, compared, missing


def largest_row(key, point, directs, table):
    """The table at a point against the largest direct value of its jobs, the most restrictive."""
    return _row(key, point, max(directs), lookup(table, *point))


def compare(direct, liberty, limit=LIMIT_PS):
    error = liberty - direct
    return abs(error) <= limit, error


def check(liberty_path, corner="TT", cell=char.SAMPLE_CELL, workers=None, out="build/gates"):
    setting = char.Setting(corner, [cell])
    context = setting.context(cell)
    tables = read_tables(liberty_path, cell)
    # the sample's file name says it holds the sample's tables only
    sample = ".sample." in Path(liberty_path).name
    searches, compared, missing = direct_jobs(setting.library.cells[cell], setting.grids, tables, sample,
                                              setting.histories[cell])
    rows = [{"table": _name(key), "point": None, "direct_ps": None, "liberty_ps": None, "error_ps": None,
             "outcome": verdict.UNDECIDED, "note": "planned table missing from the Liberty"} for key in missing]
    if not searches:
        return rows
    cache = Cache(setting.cache_path)
    outcomes, _ = char.execute(context, list(searches.values()), cache, workers or len(os.sched_getaffinity(0)))
    cache.close()
    for key, (jobs, points) in compared.items():
        for point in points:
            found = [outcomes[searches[job.ident, point].ident] for job in jobs]
            errors = [outcome.error for outcome in found if outcome.error]
            if errors:
                rows.append({"table": _name(key), "point": point, "direct_ps": None, "liberty_ps": lookup(tables[key], *point),
                             "error_ps": None, "outcome": verdict.UNDECIDED, "note": errors[0]})
                continue
            rows.append(largest_row(key, point, [float(outcome.values.flat[0]) for outcome in found], tables[key]))
    return rows


def _name(key):
    return "/".join(str(part) for part in key if part is not None)


def _row(key, point, direct, liberty):
    ok, error = compare(direct, liberty)
    return {"table": _name(key), "point": point, "direct_ps": direct,
            "liberty_ps": liberty, "error_ps": error, "outcome": verdict.outcome(True, ok), "note": ""}


def main(argv=None):
    parser = Parser(prog="umpire-sheets unseen")
    parser.add_argument("liberty")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--cell", type=char.full_name, default=char.SAMPLE_CELL)
    add_jobs(parser)
    parser.add_argument("--out", default="build/gates", type=output_folder)
    options = parser.parse_args(argv)
    rows = check(options.liberty, options.corner, options.cell, options.jobs, options.out)
    if rows:
        write_rows(Path(options.out) / "unseen.csv", rows)
    for row in rows:
        shown = ("missing" if row["point"] is None else "failed") if row["direct_ps"] is None else f"{row['direct_ps']:9.3f} {row['liberty_ps']:9.3f} {row['error_ps']:+7.3f}"
        print(f"{verdict.MARK[row['outcome']]} {row['table']:60s} at {row['point']}: {shown} {row['note']}")
    outcomes = [row["outcome"] for row in rows]
    for line in verdict.lines("unseen", outcomes, "points", f"{LIMIT_PS:g} ps of a direct search",
                              f"measured more than {LIMIT_PS:g} ps from a direct search"):
        print(line)
    return verdict.exit_status(outcomes)

if __name__ == "__main__":
    sys.exit(main())
