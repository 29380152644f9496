import dataclasses
import json
import re
import statistics
import sys
import time
from pathlib import Path

from . import char, workers as pool
from .kit import paths
from .kit.netlist import prepare
from .measure import jobs as measure, plan
from .options import Parser, add_jobs, output_folder
from .report import write_rows
from .spice.cache import Cache, file_hash
from .spice.decks import ABSTOL, TMAX_PS, subckt_ports
from .study import DELAY_POINTS

CELL = "SDFHx1" + char.FLAVOUR
# 0 is the kit netlist as it stands, with no capacitor added
CANDIDATES_FF = (0.0, 0.0001, 0.001, 0.01, 0.05)
NETLISTS = "build/floating/netlists"
USAGE = {"Transient iterations": "iterations", "Accepted timepoints": "points"}
_USAGE_LINE = re.compile(f"({'|'.join(USAGE)}) = (\\d+)")


class TimedRunner(measure.Runner):
    """A runner that logs every run it makes or reads, with the worker's CPU time and the Newton
    iterations and accepted time points of each run it simulates."""

    def __init__(self, context, session, cache):
        super().__init__(context, session, cache)
        self.log = []

    def usage(self):
        self.session.lines.clear()
        self.session.command("rusage traniter accept")
        found = {USAGE[match.group(1)]: int(match.group(2))
                 for line in self.session.lines for match in [_USAGE_LINE.search(line)] if match}
        return found if len(found) == len(USAGE) else None

    def _run(self, setup, stimulus, load_ff, stop_ps):
        # ngspice counts per loaded circuit, so a run that loads a new deck starts from zero
        loaded = self.session.deck == setup.render()
        before = self.usage() if loaded else {name: 0 for name in USAGE.values()}
        simulated, started = self.simulated, time.process_time()
        key, found = super()._run(setup, stimulus, load_ff, stop_ps)
        entry = {"key": key, "ok": found[0], "message": found[1], "tmax_ps": setup.tmax_ps, "stop_ps": stop_ps}
        if self.simulated > simulated:
            entry["seconds"] = time.process_time() - started
            after = self.usage()
            if before and after:
                entry |= {name: after[name] - before[name] for name in USAGE.values()}
        self.log.append(entry)
        return key, found


def run_job(context, job):
    session, cache = measure._session(context)
    runner = TimedRunner(context, session, cache)
    try:
        values, _, _ = {"delay": measure.delay, "capacitance": measure.capacitance}[job.kind](runner, job)
    except Exception as error:
        return job.ident, None, runner.log, f"{type(error).__name__}: {error}"
    return job.ident, values.tolist(), runner.log, None


def context(setting, floating_ff, abstol=ABSTOL, folder=NETLISTS):
    """The cell's context with its netlist prepared at one capacitance, in a folder of the study's own."""
    netlist = prepare(CELL, paths.netlist_path(), Path(folder) / f"{floating_ff:g}fF", floating_ff)
    hashes = {"models": file_hash(paths.models_path(setting.corner)), "netlist": file_hash(netlist),
              "osdi": file_hash(setting.osdi), "ngspice": setting.version}
    return measure.Context(setting.library.cells[CELL], setting.corner.name, setting.corner.vdd, setting.corner.temp,
                           str(paths.models_path(setting.corner)), str(netlist), setting.osdi,
                           tuple(subckt_ports(netlist.read_text(), CELL)), tuple(sorted(hashes.items())),
                           setting.cache_path, "build/run", TMAX_PS, abstol=abstol)


def study_jobs(cell, grids):
    jobs = list(plan.capacitance_jobs(cell))
    for job in plan.delay_jobs(cell, grids):
        if job.related_pin == "CLK":
            for point in DELAY_POINTS:
                jobs.append(dataclasses.replace(job, ident=f"{job.ident}@{point}", index=tuple((x,) for x in point)))
    return jobs


def quantities(ident, values):
    """The figures of one job, None where it failed: the largest rise and fall capacitance of a pin, or one delay."""
    if ident.endswith("/capacitance"):
        pin = ident.split("/")[0]
        return {f"{pin} rise capacitance": values and max(values[0]), f"{pin} fall capacitance": values and max(values[1])}
    return {ident: values and values[0][0]}


def execute(setting, floating_ff, jobs, workers, known, abstol=ABSTOL):
    base = context(setting, floating_ff, abstol)
    started, finished = time.time(), 0

    def report(index, result):
        nonlocal finished
        finished += 1
        ident, _, log, error = result
        print(f"{floating_ff:g} fF [{finished}/{len(jobs)}] {ident}: {len(log)} runs, "
              f"{'failed: ' + error if error else 'done'}", flush=True)

    results = pool.run([(run_job, (base, job)) for job in jobs], workers, report)
    seconds = time.time() - started
    for _, _, log, _ in results:
        for entry in log:
            if "seconds" in entry:
                known[entry["key"]] = {name: entry[name] for name in ("seconds", *USAGE.values()) if name in entry}
            elif entry["key"] in known:
                entry |= known[entry["key"]]
    return results, seconds


def summary(floating_ff, results, seconds, workers):
    log = [entry | {"job": ident} for ident, _, entries, _ in results for entry in entries]
    failed = [entry for entry in log if not entry["ok"]]
    iterations = sum(entry.get("iterations", 0) for entry in log)
    points = sum(entry.get("points", 0) for entry in log)
    found = {"floating_ff": floating_ff, "runs": len(log), "failed_runs": len(failed),
             "failed_jobs": sum(1 for result in results if result[3])}
    for kind in ("capacitance", "delay"):
        timed = [entry["seconds"] for entry in log
                 if "seconds" in entry and entry["job"].endswith("/capacitance") == (kind == "capacitance")]
        found[f"cpu_s_{kind}"] = statistics.mean(timed) if timed else None
    return found | {"iterations_per_point": iterations / points if points else None, "wall_s": seconds, "workers": workers,
                    "errors": "; ".join(f"{ident}: {error}" for ident, _, _, error in results if error),
                    "failures": "; ".join(f"{entry['job']}: {entry['message']} (tmax {entry['tmax_ps']:g} ps)" for entry in failed)}, log


def run(corner="TT", workers=4, candidates=CANDIDATES_FF, out="build/study", abstol=ABSTOL):
    setting = char.Setting(corner, [CELL])
    jobs = study_jobs(setting.library.cells[CELL], setting.cell_grids[CELL])
    known_path = Path(out) / "floating-usage.json"
    known = json.loads(known_path.read_text()) if known_path.exists() else {}
    cache = Cache(setting.cache_path)

    found, summaries, runs = {}, [], []
    for floating_ff in candidates:
        results, seconds = execute(setting, floating_ff, jobs, workers, known, abstol)
        totals, log = summary(floating_ff, results, seconds, workers)
        summaries.append(totals)
        runs += [{"floating_ff": floating_ff, "job": entry["job"], "key": entry["key"], "ok": entry["ok"],
                  "message": entry["message"], "tmax_ps": entry["tmax_ps"], "seconds": entry.get("seconds"),
                  "iterations": entry.get("iterations"), "points": entry.get("points")} for entry in log]
        found[floating_ff] = {}
        for ident, values, log, error in results:
            converged = error is None and all(entry["ok"] for entry in log)
            for name, value in quantities(ident, values).items():
                found[floating_ff][name] = (value, converged)
        known_path.parent.mkdir(parents=True, exist_ok=True)
        known_path.write_text(json.dumps(known, indent=0) + "\n")
    cache.close()

    rows = []
    for at, floating_ff in enumerate(candidates):
        for name, (value, converged) in found[floating_ff].items():
            larger = next(((other, found[other][name][0]) for other in candidates[at + 1:]
                           if found[other].get(name, (None, False))[1]), (None, None))
            rows.append({"floating_ff": floating_ff, "quantity": name, "converged": converged, "value": value,
                         "next_ff": larger[0],
                         "change": value - larger[1] if value is not None and larger[1] is not None else None})

    # largest change of each kind against the next larger value
    for totals in summaries:
        for kind, marker in (("delay_change_ps", "/QN/"), ("capacitance_change_ff", " capacitance")):
            changes = [abs(row["change"]) for row in rows if row["floating_ff"] == totals["floating_ff"]
                       and row["change"] is not None and marker in row["quantity"]]
            totals[kind] = max(changes) if changes else None
    return summaries, rows, runs


def slowest(rows):
    """CLK to QN entry by entry the slowest over side states, as the unconditional Liberty arc takes it."""
    found = {}
    for row in rows:
        if "/QN/" in row["quantity"] and row["value"] is not None:
            name, point = row["quantity"].split("@")
            group = name.split("/")[3]
            at = (row["floating_ff"], group, point)
            found[at] = max(found.get(at, row["value"]), row["value"])
    return [{"floating_ff": floating_ff, "group": group, "point": point, "value_ps": value}
            for (floating_ff, group, point), value in found.items()]


def chosen(summaries):
    """The smallest candidate with which every run converges, 0 (no capacitor) included."""
    return next((item["floating_ff"] for item in sorted(summaries, key=lambda item: item["floating_ff"])
                 if not item["failed_runs"] and not item["failed_jobs"]), None)


def main(argv=None):
    parser = Parser(prog="umpire-sheets floating")
    parser.add_argument("--corner", default="TT")
    add_jobs(parser)
    parser.add_argument("--out", default="build/study", type=output_folder)
    parser.add_argument("--candidates", type=lambda text: tuple(float(part) for part in text.split(",")),
                        default=CANDIDATES_FF, help="comma-separated capacitances in fF; 0 adds none")
    parser.add_argument("--abstol", type=lambda text: None if text == "default" else float(text), default=ABSTOL,
                        help="the decks' abstol in A, or default for ngspice's own")
    options = parser.parse_args(argv)
    summaries, rows, runs = run(options.corner, options.jobs, options.candidates, options.out, options.abstol)
    suffix = "default" if options.abstol is None else f"{options.abstol:g}"
    write_rows(Path(options.out) / f"floating-{suffix}.csv", rows)
    write_rows(Path(options.out) / f"floating-summary-{suffix}.csv", summaries)
    write_rows(Path(options.out) / f"floating-runs-{suffix}.csv", runs)

    def shown(value, form):
        return "n/a" if value is None else format(value, form)

    for row in rows:
        value = f"{row['value']:10.4f}" if row["value"] is not None else "    failed"
        change = f"{row['change']:+.4f} against {row['next_ff']:g} fF" if row["change"] is not None else ""
        print(f"{row['floating_ff']:7g} fF  {row['quantity']:55s} {value}  {change}")
    for row in slowest(rows):
        print(f"{row['floating_ff']:7g} fF  CLK to QN {row['group']} at {row['point']}, slowest side state {row['value_ps']:.4f} ps")
    for item in summaries:
        print(f"{item['floating_ff']:g} fF: {item['runs']} runs, {item['failed_runs']} failed, {item['failed_jobs']} jobs failed, "
              f"CPU a capacitance run {shown(item['cpu_s_capacitance'], '.2f')} s, a delay run {shown(item['cpu_s_delay'], '.2f')} s, "
              f"{shown(item['iterations_per_point'], '.2f')} iterations a time point, "
              f"wall {item['wall_s']:.0f} s with {item['workers']} workers; largest change against the next larger value "
              f"{shown(item['delay_change_ps'], '.4f')} ps CLK to QN, {shown(item['capacitance_change_ff'], '.4f')} fF pin capacitance")
        if item["failures"]:
            print(f"  {item['failures']}")
    found = chosen(summaries)
    print(f"chosen: {found:g} fF" if found is not None else "no candidate makes every run converge")
    return 0 if found is not None else 1


if __name__ == "__main__":
    sys.exit(main())
