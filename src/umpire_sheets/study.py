import dataclasses
import sys
from pathlib import Path

from . import char
from .report import write_rows
from .measure import plan
from .options import Parser, add_jobs, output_folder
from .spice.cache import Cache

# 0.1 ps exactly ends some transients with "timestep too small" at their last point in ngspice 45
REFERENCE_PS = 0.099
CANDIDATES_PS = (0.25, 0.5, 1.0, 2.0)
DELAY_POINTS = ((20.0, 1.44), (160.0, 23.04))
RECOVERY_POINT = (20.0, 20.0)
FINE_PS = 0.05


def study_jobs(cell, grids):
    jobs = []
    for job in plan.delay_jobs(cell, grids):
        if job.related_pin == "CLK":
            for point in DELAY_POINTS:
                jobs.append(dataclasses.replace(job, ident=f"{job.ident}@{point}", index=tuple((x,) for x in point)))
    recovery = next(job for job in plan.asynchronous_jobs(cell, grids) if job.kind == "recovery" and job.pin == "RESETN")
    jobs.append(dataclasses.replace(recovery, ident=f"{recovery.ident}@{RECOVERY_POINT}",
                                    index=tuple((x,) for x in RECOVERY_POINT), width=FINE_PS, hint=-20.0))
    return jobs


def run(corner="TT", workers=4):
    setting = char.Setting(corner, [char.SAMPLE_CELL])
    base = setting.context(char.SAMPLE_CELL)
    jobs = study_jobs(setting.library.cells[char.SAMPLE_CELL], setting.grids)
    cache, found = Cache(setting.cache_path), {}
    for tmax in (REFERENCE_PS, *CANDIDATES_PS):
        outcomes, seconds = char.execute(dataclasses.replace(base, tmax_ps=tmax), jobs, cache, workers)
        failed = [f"{ident}: {outcome.error}" for ident, outcome in outcomes.items() if outcome.error]
        if failed:
            raise SystemExit(f"tmax {tmax} ps: " + "; ".join(failed))
        found[tmax] = {ident: _value(outcome) for ident, outcome in outcomes.items()}
    cache.close()
    rows = []
    for tmax in CANDIDATES_PS:
        for ident, value in found[tmax].items():
            reference = found[REFERENCE_PS][ident]
            rows.append({"tmax_ps": tmax, "quantity": ident, "value_ps": value, "reference_ps": reference,
                         "error_ps": value - reference})
    return rows


def _value(outcome):
    entry = outcome.trace[0]
    # a recovery entry is compared by its root estimate inside a 0.05 ps bracket
    return float(entry["root"]) if "root" in entry else float(entry["value"])


def main(argv=None):
    parser = Parser(prog="umpire-sheets tmax")
    parser.add_argument("--corner", default="TT")
    add_jobs(parser)
    parser.add_argument("--out", default="build/study", type=output_folder)
    options = parser.parse_args(argv)
    rows = run(options.corner, options.jobs)
    write_rows(Path(options.out) / "tmax.csv", rows)
    for row in rows:
        print(f"tmax {row['tmax_ps']:5g} ps  {row['quantity']:70s} {row['value_ps']:9.3f} ps  error {row['error_ps']:+.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
