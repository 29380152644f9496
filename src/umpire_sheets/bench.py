import json
import sys
from pathlib import Path

from .options import InputError, Parser

FIGURES = ("simulated", "cpu_s_per_run", "runs_per_entry")
NARROWING = ("entries", "as_run", "bisection")


def read_summary(path):
    try:
        summary = json.loads(Path(path).read_text())
        classes = summary["per_class"]
        total = int(summary["simulated"])
        for kind, found in classes.items():
            int(found["simulated"])
            for name in FIGURES[1:]:
                median, p95 = found[name]
                if (median is None) != (p95 is None):
                    raise ValueError(f"{kind} {name} holds one of its two figures")
            narrowed = found["narrowing"]
            if any(int(narrowed[name]) < 0 for name in NARROWING):
                raise ValueError(f"{kind} narrowing holds a negative count")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path}: not a build summary with per-class figures ({type(error).__name__}: {error})") from None
    if not classes:
        raise InputError(f"{path}: the summary holds no class")
    return summary, classes, total


def shown(pair, unit=""):
    median, p95 = pair
    return "-" if median is None else f"{median:.3f}{unit} / {p95:.3f}{unit}"


def narrowed(figures):
    """Narrowing runs an entry, as run and as bisection from the same first brackets would spend them."""
    count = figures["entries"]
    return "-" if not count else f"{figures['as_run'] / count:.2f} / {figures['bisection'] / count:.2f}"


def lines(summary, classes, total):
    found = [f"{'class':12s} {'runs':>6s}  {'CPU-s a run, median / 95th':>28s}  {'runs an entry, median / 95th':>30s}"
             f"  {'narrowing an entry, as run / bisection':>40s}"]
    for kind, figures in classes.items():
        found.append(f"{kind:12s} {figures['simulated']:6d}  {shown(figures['cpu_s_per_run']):>28s}  "
                     f"{shown(figures['runs_per_entry']):>30s}  {narrowed(figures['narrowing']):>40s}")
    found.append(f"{'all':12s} {total:6d}  run {summary.get('run_id', '?')}, {summary.get('operating_points', 0)} operating "
                 f"points, {summary.get('seconds', 0):.0f} s on {summary.get('workers', '?')} workers")
    return found


def main(argv=None):
    parser = Parser(prog="umpire-sheets bench", description="the cost figures of a build, from its summary")
    parser.add_argument("summary", help="a CELL.summary.json that a build wrote")
    options = parser.parse_args(argv)
    for line in lines(*read_summary(options.summary)):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
