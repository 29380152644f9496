import argparse
import dataclasses
import os
import sys
from pathlib import Path

from .. import char
from ..report import write_rows
from ..liberty.interpolate import lookup
from ..liberty.reader import read_tables
from ..measure import plan
from ..options import add_jobs
from ..spice.cache import Cache

LIMIT_PS = 2.0
# the last point of each sits in the last interval of every axis; 15 ps lies below every pulse floor, and
# 45 and 55 ps are the centres of the intervals in which the floor begins for CLK high and SETN low
POINTS_2D = ((15.0, 30.0), (240.0, 200.0))
POINTS_1D = ((15.0,), (45.0,), (55.0,), (240.0,))


def planned_tables(cell, grids):
    """Every constraint table the sample writes: one per planned job, and the unconditional table of each
    arc that the sample writes as the worst of its when states."""
    jobs = plan.asynchronous_jobs(cell, grids) + plan.pulse_jobs(cell, grids)
    keys = {(job.pin, job.related_pin, job.timing_type, job.when, job.group): job for job in jobs}
    for job in jobs:
        keys.setdefault((job.pin, job.related_pin, job.timing_type, None, job.group), None)
    return keys


def direct_jobs(cell, grids, tables):
    """A one-entry job at each fixed off-grid point of every planned constraint table, and the planned
    tables the Liberty lacks."""
    found, missing = [], []
    for key, job in sorted(planned_tables(cell, grids).items(), key=lambda item: str(item[0])):
        if key not in tables:
            missing.append(key)
            continue
        if job is None:
            continue
        for point in POINTS_2D if len(job.index) == 2 else POINTS_1D:
            hint = lookup(tables[key], *point)
            found.append((key, point, dataclasses.replace(job, ident=f"{job.ident}@{','.join(f'{x:g}' for x in point)}",
                                                          index=tuple((x,) for x in point), hint=hint)))
    return found, missing


def unconditional(by_point, tables):
    """The unconditional table at each point against the largest of its when states, the most restrictive."""
    rows = []
    for (pin, related, timing_type, group, point), values in sorted(by_point.items()):
        key = (pin, related, timing_type, None, group)
        if key in tables:
            rows.append(_row(key, point, max(values), lookup(tables[key], *point)))
    return rows


def compare(direct, liberty, limit=LIMIT_PS):
    error = liberty - direct
    return abs(error) <= limit, error


def check(liberty_path, corner="TT", cell=char.SAMPLE_CELL, workers=None, out="build/gates"):
    setting = char.Setting(corner, [cell])
    context = setting.context(cell)
    tables = read_tables(liberty_path, cell)
    planned, missing = direct_jobs(setting.library.cells[cell], setting.grids, tables)
    rows = [{"table": _name(key), "point": None, "direct_ps": None, "liberty_ps": None, "error_ps": None, "ok": False,
             "note": "planned table missing from the Liberty"} for key in missing]
    if not planned:
        return rows
    cache = Cache(setting.cache_path)
    outcomes, _ = char.execute(context, [job for _, _, job in planned], cache, workers or len(os.sched_getaffinity(0)))
    cache.close()
    by_point = {}
    for key, point, job in planned:
        outcome = outcomes[job.ident]
        if outcome.error:
            rows.append({"table": _name(key), "point": point, "direct_ps": None, "liberty_ps": lookup(tables[key], *point),
                         "error_ps": None, "ok": False, "note": outcome.error})
            continue
        direct = float(outcome.values.flat[0])
        by_point.setdefault((key[0], key[1], key[2], key[4], point), []).append(direct)
        rows.append(_row(key, point, direct, lookup(tables[key], *point)))
    return rows + unconditional(by_point, tables)


def _name(key):
    return "/".join(str(part) for part in key if part is not None)


def _row(key, point, direct, liberty):
    ok, error = compare(direct, liberty)
    return {"table": _name(key), "point": point, "direct_ps": direct,
            "liberty_ps": liberty, "error_ps": error, "ok": ok, "note": ""}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umpire-sheets unseen")
    parser.add_argument("liberty")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--cell", type=char.full_name, default=char.SAMPLE_CELL)
    add_jobs(parser)
    parser.add_argument("--out", default="build/gates")
    options = parser.parse_args(argv)
    rows = check(options.liberty, options.corner, options.cell, options.jobs, options.out)
    write_rows(Path(options.out) / "unseen.csv", rows)
    misses = 0
    for row in rows:
        shown = ("missing" if row["point"] is None else "failed") if row["direct_ps"] is None else f"{row['direct_ps']:9.3f} {row['liberty_ps']:9.3f} {row['error_ps']:+7.3f}"
        print(f"{'ok  ' if row['ok'] else 'MISS'} {row['table']:60s} at {row['point']}: {shown} {row['note']}")
        misses += not row["ok"]
    print(f"unseen points: {len(rows) - misses} passed, {misses} failed (direct search against the Liberty, limit {LIMIT_PS:g} ps)")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
