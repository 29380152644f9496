import argparse
import concurrent.futures
import dataclasses
import multiprocessing
import sys
from pathlib import Path

from .. import char
from ..kit.description import KitError
from ..report import write_rows
from ..liberty.interpolate import lookup
from ..liberty.reader import LibertyError, read_tables
from ..measure import jobs as measure, plan
from ..options import InputError, add_jobs
from ..spice.cache import Cache

STEP_PS = 0.25
SPAN_PS = 2.0
# the passing end lies within the search bracket above the root, the sweep's first pass within one step
TOLERANCE_PS = 0.75
ENTRIES = (
    ("recovery", "RESETN/recovery_rising/(D * SETN)", (20.0, 20.0)),
    ("removal", "RESETN/removal_rising/(D * SETN)", (20.0, 20.0)),
    ("pulse", "RESETN/min_pulse_width/fall_constraint/(CLK * SETN)", (20.0,)),
    ("pulse", "CLK/min_pulse_width/rise_constraint/(D * RESETN * SETN)", (20.0,)),
)


class SweepError(Exception):
    pass


def boundary(points):
    """The least read-back offset that passes with every larger one passing, from (offset, passed) pairs."""
    if not points:
        raise SweepError("no run to judge")
    ordered = sorted(points)
    if all(passed for _, passed in ordered):
        raise SweepError(f"every offset from {ordered[0][0]:.3f} ps passes, so the sweep holds no failure")
    if not ordered[-1][1]:
        raise SweepError(f"the largest offset {ordered[-1][0]:.3f} ps fails, so the sweep holds no passing end")
    last_fail = max(at for at, (_, passed) in enumerate(ordered) if not passed)
    return ordered[last_fail + 1][0]


def sweep_entry(context, job, at, value):
    """Runs at the table value plus and minus the span in fixed steps, judged by the search's own test."""
    session, cache = measure._session(context)
    runner = measure.Runner(context, session, cache)
    test = measure.TESTS[job.kind](runner, job)
    setup = dataclasses.replace(test.setup, watch_inputs=True)
    rows = []
    for step in range(-int(SPAN_PS / STEP_PS), int(SPAN_PS / STEP_PS) + 1):
        nominal = round(value / STEP_PS) * STEP_PS + step * STEP_PS
        probe, drive, waves = test.trial(nominal, *at, setup=setup)
        rows.append((nominal, test.read_back(drive, waves), probe.passed))
    return rows, runner.outcome_runs


def check(liberty_path, corner="TT", cell=char.SAMPLE_CELL, workers=4, entries=ENTRIES):
    setting = char.Setting(corner, [cell])
    context = setting.context(cell)
    tables = read_tables(liberty_path, cell)
    known = {job.ident: job for job in plan.sample_jobs(setting.library.cells[cell], setting.grids)}

    # every entry is looked up before the first run starts
    for _, ident, _ in entries:
        job = known.get(ident)
        if job is None:
            raise KitError(f"{cell}: the kit arcs hold no table {ident} to sweep")
        if (job.pin, job.related_pin, job.timing_type, job.when, job.group) not in tables:
            raise LibertyError(f"{liberty_path}: no table for {ident}")

    results, cache = [], Cache(setting.cache_path)
    pool = concurrent.futures.ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn"))
    with pool:
        futures = []
        for kind, ident, at in entries:
            job = known[ident]
            key = (job.pin, job.related_pin, job.timing_type, job.when, job.group)
            value = lookup(tables[key], *at)
            futures.append((kind, ident, at, value, pool.submit(sweep_entry, context, job, at, value)))
        for kind, ident, at, value, future in futures:
            points, runs = future.result()
            cache.put_many(runs)
            try:
                found = boundary([(actual, passed) for _, actual, passed in points])
                ok, note = abs(value - found) <= TOLERANCE_PS, ""
            except SweepError as error:
                found, ok, note = None, False, str(error)
            shift = max(abs(actual - nominal) for nominal, actual, _ in points)
            results.append({"kind": kind, "table": ident, "at": at, "liberty_ps": value, "sweep_ps": found, "ok": ok,
                            "largest_readback_shift_ps": shift, "runs": len(points), "note": note})
    cache.close()
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umpire-sheets sweep")
    parser.add_argument("liberty")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--cell", type=char.full_name, default=char.SAMPLE_CELL)
    add_jobs(parser)
    parser.add_argument("--only", help="check only the entries whose table name holds this text")
    parser.add_argument("--out", default="build/gates")
    options = parser.parse_args(argv)
    entries = tuple(entry for entry in ENTRIES if not options.only or options.only in entry[1])
    if not entries:
        raise InputError(f"--only {options.only}: no sweep entry holds it")
    rows = check(options.liberty, options.corner, options.cell, options.jobs, entries)
    write_rows(Path(options.out) / "sweep.csv", rows)
    misses = 0
    for row in rows:
        found = "none" if row["sweep_ps"] is None else f"{row['sweep_ps']:.3f} ps"
        print(f"{'ok  ' if row['ok'] else 'MISS'} {row['kind']:8s} {row['table']} at {row['at']}: Liberty {row['liberty_ps']:.3f} ps, "
              f"sweep {found} (read-back shift up to {row['largest_readback_shift_ps']:.3f} ps) {row['note']}")
        misses += not row["ok"]
    if misses:
        print(f"sweep check: {misses} of {len(rows)} entries differ from the sweep by more than {TOLERANCE_PS:g} ps")
    print(f"sweep: {len(rows) - misses} passed, {misses} failed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
