import dataclasses
import sys
from pathlib import Path

from . import char
from .measure import plan
from .options import Parser, add_jobs, output_folder
from .report import write_rows
from .spice.cache import Cache
from .spice.decks import ABSTOL

CELLS = ("DFFASRHQNx1", "DFFHQNx2", "SDFHx1", "DHLx1", "DLLx1", "ICGx2")
DELAY_SLEWS = (20.0, 160.0)
CONSTRAINT_POINT = (20.0, 20.0)
FINE_PS = 0.05
DELAY_LIMIT_PS = 0.01
CONSTRAINT_LIMIT_PS = 0.5


def study_jobs(cell, grids):
    """Every delay job at a small and a large slew and load, and every constraint job at one point, searched to
    a 0.05 ps bracket so that its root estimate shows the option's effect."""
    found = []
    for job in plan.cell_jobs(cell, grids):
        if job.kind == "delay":
            loads = job.index[1]
            for point in ((DELAY_SLEWS[0], loads[1]), (DELAY_SLEWS[1], loads[5])):
                found.append(dataclasses.replace(job, ident=f"{job.ident}@{point[0]:g},{point[1]:g}",
                                                 index=tuple((x,) for x in point)))
        elif job.kind != "capacitance":
            point = CONSTRAINT_POINT[:len(job.index)]
            found.append(dataclasses.replace(job, ident=f"{job.ident}@{','.join(f'{x:g}' for x in point)}",
                                             index=tuple((x,) for x in point), width=FINE_PS))
    return found


def value(job, outcome):
    """A delay in ps, or a constraint's root estimate inside its fine bracket (a pulse's tolerance)."""
    entry = outcome.trace[0]
    return float(entry["root"]) if "root" in entry else float(entry["value"])


def run(corner="TT", workers=4, cells=CELLS):
    rows = []
    for short in cells:
        name = char.full_name(short)
        setting = char.Setting(corner, [name])
        base = setting.context(name)
        jobs = study_jobs(setting.library.cells[name], setting.cell_grids[name])
        found = {}
        cache = Cache(setting.cache_path)
        for abstol in (None, ABSTOL):
            outcomes, _ = char.execute(dataclasses.replace(base, abstol=abstol), jobs, cache, workers)
            found[abstol] = outcomes
        cache.close()
        for job in jobs:
            default, chosen = found[None][job.ident], found[ABSTOL][job.ident]
            row = {"cell": name, "kind": job.kind, "quantity": job.ident, "default_ps": None, "chosen_ps": None,
                   "difference_ps": None, "limit_ps": DELAY_LIMIT_PS if job.kind == "delay" else CONSTRAINT_LIMIT_PS,
                   "ok": False, "note": ""}
            if default.error or chosen.error:
                row["note"] = "; ".join(f"{label}: {outcome.error}" for label, outcome in
                                        (("default", default), (f"abstol {ABSTOL:g}", chosen)) if outcome.error)
            else:
                row["default_ps"], row["chosen_ps"] = value(job, default), value(job, chosen)
                row["difference_ps"] = row["chosen_ps"] - row["default_ps"]
                row["ok"] = abs(row["difference_ps"]) <= row["limit_ps"]
            rows.append(row)
    return rows


def main(argv=None):
    parser = Parser(prog="umpire-sheets abstol")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--cells", default=",".join(CELLS))
    add_jobs(parser)
    parser.add_argument("--out", default="build/study", type=output_folder)
    options = parser.parse_args(argv)
    rows = run(options.corner, options.jobs, options.cells.split(","))
    write_rows(Path(options.out) / "abstol.csv", rows)
    misses = 0
    for row in rows:
        shown = row["note"] if row["default_ps"] is None else (
            f"{row['default_ps']:10.3f} {row['chosen_ps']:10.3f} {row['difference_ps']:+8.4f} ps")
        print(f"{'ok  ' if row['ok'] else 'MISS'} {row['cell']:26s} {row['quantity']:70s} {shown}")
        misses += not row["ok"]
    print(f"abstol study: {len(rows) - misses} passed, {misses} failed (delays within {DELAY_LIMIT_PS:g} ps, "
          f"constraints within {CONSTRAINT_LIMIT_PS:g} ps)")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
