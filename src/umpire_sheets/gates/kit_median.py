import csv
import hashlib
import json
import math
import re
import statistics
import sys
from pathlib import Path

from ..options import InputError, Parser, output_folder
from ..report import write_rows
from . import verdict

CLASSES = ("delay", "slew", "setup", "hold", "recovery", "removal", "pulse width")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
# histogram edges, in per cent for delays and slews and in ps for constraints
EDGES = (-20.0, -10.0, -5.0, -2.0, 2.0, 5.0, 10.0, 20.0)
_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)", re.M)


def arc_class(timing_type, group):
    """The arc class of one table: delays and slews by table group, constraints by timing type."""
    if group.startswith("cell_"):
        return "delay"
    if group.endswith("_transition"):
        return "slew"
    if timing_type == "min_pulse_width":
        return "pulse width"
    for kind in ("setup", "hold", "recovery", "removal"):
        if timing_type.startswith(kind):
            return kind
    return None


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror})") from None


def cells_of(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None
    found = _CELL.findall(text)
    if not found:
        raise InputError(f"{path}: holds no cell")
    return found


def read_report(path):
    """The report of a signoff run that ran its reference check, with the digests of the Liberty it read."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not a signoff report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("inputs"), dict) \
            or not isinstance(report.get("checks"), dict):
        raise InputError(f"{path}: not a signoff report (no inputs or checks)")
    reference = report["checks"].get("reference")
    if not isinstance(reference, dict) or reference.get("status") not in ("pass", "fail"):
        raise InputError(f"{path}: the run made no reference check")
    return report


def judged_by(report, report_path, liberty_paths):
    """Refuse a Liberty that the run did not read, byte for byte."""
    read = set(report["inputs"].values())
    for path in liberty_paths:
        if digest(path) not in read:
            raise InputError(f"{path}: not the Liberty that the signoff run of {report_path} judged")


def read_entries(path, cells):
    """(class, cell, arc, timing type, table, index, own, kit) of the named cells, every row parsed."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror})") from None
    found = []
    with handle:
        try:
            reader = csv.reader(handle)
            header = next(reader, None)
            if tuple(header or ()) != COLUMNS:
                raise InputError(f"{path}: the header is not {','.join(COLUMNS)}")
            for number, row in enumerate(reader, 2):
                if len(row) != len(COLUMNS):
                    raise InputError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
                cell, arc, timing_type, table, index, own, kit = row
                try:
                    own, kit = float(own), float(kit)
                except ValueError:
                    raise InputError(f"{path}:{number}: {own!r} or {kit!r} is not a number") from None
                if not (math.isfinite(own) and math.isfinite(kit)):
                    raise InputError(f"{path}:{number}: a value is not finite")
                if cell not in cells:
                    continue
                kind = arc_class(timing_type, table)
                if kind is None:
                    raise InputError(f"{path}:{number}: no arc class for {timing_type} {table}")
                if kind in ("delay", "slew") and kit <= 0:
                    raise InputError(f"{path}:{number}: a kit {kind} of {kit:g} ps has no relative error")
                found.append((kind, cell, arc, timing_type, table, index, own, kit))
        except UnicodeDecodeError as error:
            raise InputError(f"{path}: cannot be read ({error})") from None
    missing = sorted(set(cells) - {entry[1] for entry in found})
    if missing:
        raise InputError(f"{path}: no entry of {', '.join(missing)}")
    return found


def error_of(kind, own, kit):
    """Relative error in per cent for delays and slews, difference in ps for constraints; own less kit."""
    if kind in ("delay", "slew"):
        return 100.0 * (own - kit) / kit
    return own - kit


def histogram(errors, edges=EDGES):
    """Counts in the bins below the first edge, between each pair of edges (upper edge open) and above the last."""
    counts = [0] * (len(edges) + 1)
    for error in errors:
        counts[sum(error >= edge for edge in edges)] += 1
    return counts


def summary(entries):
    """Per class: entries, median |error|, median signed error, unit and histogram."""
    result = {}
    for kind in CLASSES:
        errors = [error_of(kind, own, kit) for found, *_, own, kit in entries if found == kind]
        if not errors:
            continue
        unit = "%" if kind in ("delay", "slew") else "ps"
        result[kind] = (len(errors), statistics.median(abs(error) for error in errors), statistics.median(errors),
                        unit, histogram(errors))
    return result


def bins(edges=EDGES):
    return [f"<{edges[0]:g}"] + [f"{low:g}..{high:g}" for low, high in zip(edges, edges[1:])] + [f">={edges[-1]:g}"]


def main(argv=None):
    parser = Parser(prog="umpire-sheets kit",
                                     description="errors against the kit's tables, by arc class, from a signoff run")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--report", default="build/signoff/umpire/report.json",
                        help="report.json of the signoff run that judged these Liberty files")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--out", default="build/gates", type=output_folder)
    options = parser.parse_args(argv)

    report = read_report(options.report)
    judged_by(report, options.report, options.liberty)
    cells = {cell for path in options.liberty for cell in cells_of(path)}
    table = Path(options.report).parent / "models" / f"reference.{options.corner.lower()}.csv"
    entries = read_entries(table, cells)
    found = summary(entries)

    write_rows(Path(options.out) / "kit_median.csv", [
        {"class": kind, "cell": cell, "arc": arc, "timing_type": timing_type, "table": name, "index": index,
         "own_ps": own, "kit_ps": kit, "error": error_of(kind, own, kit)}
        for kind, cell, arc, timing_type, name, index, own, kit in entries])
    write_rows(Path(options.out) / "kit_histogram.csv", [
        {"class": kind, "unit": unit} | dict(zip(bins(), counts)) for kind, (_, _, _, unit, counts) in found.items()])

    title = verdict.ACCURACY["kit"].title
    run = hashlib.sha256(Path(options.report).read_bytes()).hexdigest()[:12]
    print(f"{title}: signoff {report.get('version', '?')} run {report.get('name', '?')}, {options.report} "
          f"(sha256 {run}, {report.get('verdict', 'no verdict')}), {table.name}, {len(cells)} cells")
    print(f"{'class':12s} {'entries':>7s} {'median |error|':>15s} {'median error':>13s}  histogram " + " ".join(bins()))
    for kind, (count, magnitude, signed, unit, counts) in found.items():
        print(f"{kind:12s} {count:7d} {magnitude:12.2f} {unit:2s} {signed:+10.2f} {unit:2s}  "
              + " ".join(f"{value:d}" for value in counts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
