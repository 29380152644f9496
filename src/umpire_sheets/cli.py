import argparse
import json
import os
import sys
from pathlib import Path

from .kit.description import KitError
from .liberty.coverage import CoverageError
from .workers import Interrupted


def _workers(value):
    return int(value) if value else len(os.sched_getaffinity(0))


def command_char(options):
    from . import char

    cells = char.read_cells(options.cells) if options.cells else [char.SAMPLE_CELL]
    arcs = [part for part in options.arcs.split(",") if part] if options.arcs else None
    char.characterise(options.corner, cells, options.out, _workers(options.jobs), options.sample, arcs)


def command_grids(options):
    from .kit import paths
    from .kit.corners import CORNERS
    from .kit.liberty import read_library
    from .liberty import grids

    found = {}
    for name in options.corners.split(","):
        library = read_library(paths.liberty_path(CORNERS[name]), [])
        found[name] = library.templates
    Path(options.out).write_text(grids.render(found))


def command_trace(options):
    folder = Path(options.out)
    found = []
    for path in sorted(folder.glob("*/*.trace.json")):
        trace = json.loads(path.read_text())
        for job, entries in trace["jobs"].items():
            if options.id in job:
                found.append((path, job, entries))
    if not found:
        raise SystemExit(f"no table in {folder} matches {options.id}")
    for path, job, entries in found:
        print(f"{path}: {job}")
        for entry in entries:
            runs = entry["runs"]
            if "bracket" in entry:
                floor = f" (tolerance {entry['tolerance']:.4f} ps, floor {entry['floor']:g} ps)" if "tolerance" in entry else ""
                print(f"  at {entry['at']}: {entry['value']:.4f} ps{floor}, bracket {entry['bracket']}, root {entry['root']:.4f}, "
                      f"{len(runs)} runs, reference {entry['reference'][:12]}")
                for offset, passed, margin, key in runs:
                    print(f"    {offset:10.4f} ps {'pass' if passed else 'fail'} {key[:12]}")
            else:
                print(f"  at {entry['at']}: {entry['value']}, runs {' '.join(key[:12] for key in runs)}")


GATES = {
    "unseen": ("umpire_sheets.gates.unseen", "direct searches at fixed off-grid points against the Liberty"),
    "sweep": ("umpire_sheets.gates.sweep", "brute-force offset sweeps read back from the waveforms"),
    "paths": ("umpire_sheets.gates.timed_paths", "OpenSTA arrivals against an ngspice run of whole paths"),
    "yosys": ("umpire_sheets.gates.yosys_map", "Yosys maps a small design with the Liberty"),
    "tmax": ("umpire_sheets.study", "the tmax accuracy study against a 0.1 ps step"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in GATES:
        import importlib

        try:
            result = importlib.import_module(GATES[argv[0]][0]).main(argv[1:])
        except Interrupted as error:
            return interrupted(error)
        return result or 0
    parser = argparse.ArgumentParser(prog="umpire-sheets", epilog="gates: " + ", ".join(GATES))
    commands = parser.add_subparsers(dest="command", required=True)

    char = commands.add_parser("char", help="characterise cells at one corner")
    char.add_argument("--corner", default="TT")
    char.add_argument("--cells", help="file with one cell a line; default: the sample cell")
    char.add_argument("--out", default="build/lib")
    char.add_argument("--jobs", help="worker count (default: the cores this process may use)")
    char.add_argument("--sample", action="store_true", help="the CI sample's tables, written as CELL.sample.lib")
    char.add_argument("--arcs", help="comma-separated table patterns (fnmatch on table names)")
    char.set_defaults(run=command_char)

    grids = commands.add_parser("grids", help="write the index grids from the kit templates")
    grids.add_argument("--corners", default="TT")
    grids.add_argument("--out", default="lib/grids.toml")
    grids.set_defaults(run=command_grids)

    trace = commands.add_parser("trace", help="print the runs behind the tables whose name holds ID")
    trace.add_argument("id")
    trace.add_argument("--out", default="build/lib")
    trace.set_defaults(run=command_trace)

    options = parser.parse_args(argv)
    try:
        options.run(options)
    except (KitError, CoverageError) as error:
        print(f"umpire-sheets: {error}", file=sys.stderr)
        return 2
    except Interrupted as error:
        return interrupted(error)
    return 0


def interrupted(error):
    print(f"umpire-sheets: interrupted; {error}", file=sys.stderr)
    return 130


if __name__ == "__main__":
    sys.exit(main())
