import argparse
import fnmatch
import json
import os
import sys
from pathlib import Path

from .kit.corners import corner as find_corner
from .kit.description import KitError
from .liberty.coverage import CoverageError
from .liberty.reader import LibertyError
from .measure.classes import PlanError
from .options import InputError, Parser, add_jobs
from .spice.cache import CacheError
from .workers import Interrupted

# the errors that stand for bad input, reported in one line without a traceback
INPUT_ERRORS = (InputError, KitError, CoverageError, LibertyError, CacheError, PlanError)


def output_folder(out, corner_name):
    """The folder char writes to, checked but not made, so that a refused run leaves nothing behind."""
    folder = Path(out) / find_corner(corner_name).name
    existing = next(path for path in (folder, *folder.parents) if path.exists())
    if not existing.is_dir():
        raise InputError(f"--out {out}: {existing} is a file, so the output folder {folder} cannot be made")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise InputError(f"--out {out}: {existing} is not writable, so the output folder {folder} cannot be made")
    return folder


def command_char(options):
    from . import char

    cells = char.read_cells(options.cells) if options.cells else [char.SAMPLE_CELL]
    arcs = [part for part in options.arcs.split(",") if part] if options.arcs else None
    output_folder(options.out, options.corner)
    char.characterise(options.corner, cells, options.out, options.jobs, options.sample, arcs, cache_path=options.cache,
                      cells_file=options.cells)


def command_grids(options):
    from .kit import paths
    from .kit.liberty import read_library
    from .liberty import grids

    from . import char

    names = char.read_cells(options.cells)
    found, cells = {}, {}
    for name in options.corners.split(","):
        corner = find_corner(name)
        library = read_library(paths.liberty_path(corner), names)
        found[corner.name] = library.templates
        cells[corner.name] = {cell: own for cell in names if (own := grids.cell_indexes(library.cells[cell]))}
    try:
        Path(options.out).write_text(grids.render(found, cells))
    except OSError as error:
        raise InputError(f"{options.out}: cannot write the grid file ({error.strerror})") from None


def command_storage(options):
    import tempfile

    from . import char
    from .gates.sweep import Batch
    from .kit import force, netlist, paths, storage

    found = {}
    with tempfile.TemporaryDirectory(prefix="storage-") as folder:
        batch = Batch(paths.osdi_path(), folder)
        for cell in char.read_cells(options.cells):
            text = netlist.prepare(cell, paths.netlist_path(), "build/netlists").read_text()
            found[cell] = force.find_roles(batch, text, cell, storage.loops(text, cell))
    try:
        Path(options.out).write_text(storage.render(found))
    except OSError as error:
        raise InputError(f"{options.out}: cannot write the storage node file ({error.strerror})") from None


def command_refine(options):
    from . import char, release

    return release.refine(options.corner, char.read_cells(options.cells), options.lib, options.jobs, options.grids,
                          options.template)


def bracket(found):
    return "[" + ", ".join("none" if end is None else f"{float(end):.3f}" for end in found) + "]"


def trace_lines(path, ident):
    """The printed runs of every job in one trace file whose name is ident, or matches it as a glob."""
    try:
        trace = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise InputError(f"{path}: cannot be read as a trace file ({error})") from None

    # any missing key or wrong type below means the file is not a trace of this version
    lines = []
    try:
        for job, entries in trace["jobs"].items():
            if not fnmatch.fnmatchcase(job, ident):
                continue
            lines.append(f"{path}: {job}")
            for entry in entries:
                runs = entry["runs"]
                if "bracket" in entry:
                    floor = f" (tolerance {entry['tolerance']:.3f} ps, floor {entry['floor']:g} ps)" if "tolerance" in entry else ""
                    lines.append(f"  at {entry['at']}: {entry['value']:.3f} ps{floor}, bracket {bracket(entry['bracket'])}, "
                                 f"root {entry['root']:.3f}, {len(runs)} runs, "
                                 f"{'reference ' + entry['reference'][:12] if entry['reference'] else 'judged on the output alone'}")
                    for offset, passed, margin, key in runs:
                        lines.append(f"    {offset:10.3f} ps {'pass' if passed else 'fail'} {key[:12]}")
                else:
                    lines.append(f"  at {entry['at']}: {entry['value']}, runs {' '.join(key[:12] for key in runs)}")
    except (KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
        raise InputError(f"{path}: not a trace file of this version ({type(error).__name__}: {error})") from None
    return lines


def command_trace(options):
    folder = Path(options.out)
    lines = []
    for path in sorted(folder.glob("*/*.trace.json")):
        lines += trace_lines(path, options.id)
    if lines:
        print("\n".join(lines))
        return 0
    return rebuilt_trace(folder, options.id, options.jobs, Path(options.rebuild), options.cache)


def literal(ident):
    """A table name as an fnmatch pattern that matches it alone."""
    return "".join(f"[{letter}]" if letter in "*?[" else letter for letter in ident)


def rebuilt_trace(folder, ident, workers, out, cache):
    """For a Liberty with no trace beside it (a committed library), rebuild the tables that match ident, one job
    each, into out, print their runs, and fail when a rebuilt value differs from the committed one."""
    from . import char
    from .liberty.reader import read_tables

    for liberty in sorted(folder.glob("*/*.lib")):
        stem = liberty.name.removesuffix(".lib")
        if (liberty.parent / f"{stem}.trace.json").exists() or ".arcs" in stem:
            continue
        cell, *parts = stem.split(".")
        sample = "sample" in parts
        setting = char.Setting(liberty.parent.name, [cell])
        jobs = setting.jobs(cell, sample)
        chosen = [job for job in jobs if fnmatch.fnmatchcase(job.ident, ident)]
        if not chosen:
            continue
        output_folder(out, liberty.parent.name)
        char.characterise(liberty.parent.name, [cell], out, workers, sample, [literal(job.ident) for job in chosen],
                          cache_path=cache)
        built = ".".join([cell, *char.liberty_parts(sample, True, False)])
        rebuilt = out / liberty.parent.name / f"{built}.lib"
        committed, found = read_tables(liberty, cell), read_tables(rebuilt, cell)
        print("\n".join(trace_lines(rebuilt.with_name(f"{built}.trace.json"), ident)))
        differ = []
        for job in chosen:
            key = (job.pin, job.related_pin, job.timing_type, job.when, job.group)
            if key not in committed or key not in found or committed[key].values.shape != found[key].values.shape \
                    or not (committed[key].values == found[key].values).all():
                differ.append(job.ident)
        if differ:
            print(f"trace: FAIL, the rebuilt {', '.join(differ)} differs from {liberty}")
            return 1
        print(f"trace: the rebuilt tables equal {liberty}")
        return 0
    raise InputError(f"no table in {folder} matches {ident}")


GATES = {
    "unseen": ("umpire_sheets.gates.unseen", "direct searches at fixed off-grid points against the Liberty"),
    "sweep": ("umpire_sheets.gates.sweep", "brute-force offset sweeps read back from the waveforms"),
    "clocked": ("umpire_sheets.gates.clocked", "setups searched after a clock capture at the check's own levels"),
    "paths": ("umpire_sheets.gates.timed_paths", "OpenSTA arrivals against an ngspice run of whole paths"),
    "yosys": ("umpire_sheets.gates.yosys_map", "Yosys maps small designs onto the Liberty files"),
    "kit": ("umpire_sheets.gates.kit_median", "errors against the kit's tables, by arc class"),
    "signoff-summary": ("umpire_sheets.signoff_summary", "a short report of a signoff run for reports/"),
    "tmax": ("umpire_sheets.study", "the tmax accuracy study against a 0.1 ps step"),
    "abstol": ("umpire_sheets.solver", "the abstol study against ngspice's default on every cell"),
    "floating": ("umpire_sheets.floating", "the capacitance study for SDFHx1's floating scan stack nets"),
    "history": ("umpire_sheets.history_study", "the study of each check class against how long its inputs held their levels"),
    "clock-history": ("umpire_sheets.clock_study", "the study of each check class after its clock has rested at its other level"),
    "kept": ("umpire_sheets.kept_study", "the study of removal, hold and disabled clock-gate values under each kept-value rule"),
    "bench": ("umpire_sheets.bench", "the cost figures of a build, from its summary"),
    "moves": ("umpire_sheets.moves", "the largest moves per arc class between two builds of a cell's Liberty"),
}


def reported(run, *arguments):
    try:
        return run(*arguments) or 0
    except INPUT_ERRORS as error:
        print(f"umpire-sheets: {error}", file=sys.stderr)
        return 2
    except Interrupted as error:
        print(f"umpire-sheets: interrupted; {error}", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        # outside a worker pool (the version check, the timed-paths run) nothing is left to stop
        print("umpire-sheets: interrupted", file=sys.stderr)
        return 130


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in GATES:
        import importlib

        return reported(importlib.import_module(GATES[argv[0]][0]).main, argv[1:])
    options = command_parser().parse_args(argv)
    return reported(options.run, options)


def command_parser():
    """The parser of the commands; the gates and studies of GATES parse their own options, and --help lists
    them all."""
    parser = Parser(prog="umpire-sheets", formatter_class=argparse.RawDescriptionHelpFormatter,
                    epilog="more commands, each with its own --help:\n" + "\n".join(
                        f"  {name:16s}{help}" for name, (_, help) in GATES.items()))
    commands = parser.add_subparsers(dest="command", required=True)

    char = commands.add_parser("char", help="characterise cells at one corner")
    char.add_argument("--corner", default="TT")
    char.add_argument("--cells", help="file with one cell a line; default: the sample cell")
    char.add_argument("--out", default="build/lib")
    add_jobs(char)
    char.add_argument("--sample", action="store_true", help="the CI sample's tables, written as CELL.sample.lib")
    char.add_argument("--arcs", help="comma-separated table patterns (fnmatch on table names)")
    char.add_argument("--cache", default="build/cache.sqlite", help="the run cache")
    char.set_defaults(run=command_char)

    grids = commands.add_parser("grids", help="write the index grids from the kit templates")
    grids.add_argument("--corners", default="TT")
    grids.add_argument("--cells", default="lib/cells.txt", help="cells whose kit tables carry their own index values")
    grids.add_argument("--out", default="lib/grids.toml")
    grids.set_defaults(run=command_grids)

    storage = commands.add_parser("storage", help="write the storage nodes of each cell from its prepared netlist, "
                                     "with each loop's role and high node from force runs")
    storage.add_argument("--cells", default="lib/cells.txt")
    storage.add_argument("--out", default="lib/storage_nodes.toml")
    storage.set_defaults(run=command_storage)

    refine = commands.add_parser("refine", help="add grid midpoints where interpolation misses a direct search")
    refine.add_argument("--corner", default="TT")
    refine.add_argument("--cells", required=True, help="file with one cell a line")
    refine.add_argument("--lib", default="build/lib", help="folder of the built Liberty, by corner")
    add_jobs(refine)
    refine.add_argument("--grids", default="lib/grids.toml")
    refine.add_argument("--template", action="append", metavar="NAME",
                        help="search and refine only this template, again for more (default: every constraint template)")
    refine.set_defaults(run=command_refine)

    trace = commands.add_parser("trace", help="print the runs behind the tables whose name is ID, or matches it as a glob")
    trace.add_argument("id")
    trace.add_argument("--out", default="build/lib", help="folder of Liberty by corner; a committed one (lib) is rebuilt")
    trace.add_argument("--rebuild", default="build/trace", help="where the tables of a committed library are rebuilt")
    trace.add_argument("--cache", default="build/cache.sqlite", help="the run cache")
    add_jobs(trace)
    trace.set_defaults(run=command_trace)

    return parser


if __name__ == "__main__":
    sys.exit(main())
