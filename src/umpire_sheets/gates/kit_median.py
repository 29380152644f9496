import argparse
import re
import statistics
import sys
from pathlib import Path

from ..kit import paths
from ..kit.corners import corner as find_corner
from ..liberty.reader import LibertyError, read_tables
from ..report import write_rows

CLASSES = ("delay", "slew", "setup", "hold", "recovery", "removal", "pulse width")
_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)", re.M)


class KitMedianError(Exception):
    pass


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


def entries(ours, kit):
    """(class, table name, point, our value, kit value) at every index point that both tables hold."""
    found = []
    for key, table in sorted(ours.items(), key=lambda item: str(item[0])):
        kind = arc_class(key[2], key[4])
        if kind is None or key not in kit:
            continue
        other = kit[key]
        name = "/".join(str(part) for part in key if part is not None)
        at = [[other.index[axis].index(value) if value in other.index[axis] else None for value in table.index[axis]]
              for axis in range(len(table.index))]
        if len(table.index) == 1:
            for i, j in enumerate(at[0]):
                if j is not None:
                    found.append((kind, name, (table.index[0][i],), float(table.values[i]), float(other.values[j])))
            continue
        for i, k in enumerate(at[0]):
            for j, l in enumerate(at[1]):
                if k is not None and l is not None:
                    found.append((kind, name, (table.index[0][i], table.index[1][j]), float(table.values[i, j]),
                                  float(other.values[k, l])))
    return found


def summary(rows):
    """Per class: entries, median relative error of delays and slews in %, median error of constraints in ps."""
    result = {}
    for kind in CLASSES:
        chosen = [row for row in rows if row[0] == kind]
        if not chosen:
            continue
        if kind in ("delay", "slew"):
            errors = [100 * (ours - kit) / kit for _, _, _, ours, kit in chosen]
            result[kind] = (len(chosen), statistics.median(abs(error) for error in errors), statistics.median(errors), "%")
        else:
            errors = [ours - kit for _, _, _, ours, kit in chosen]
            result[kind] = (len(chosen), statistics.median(abs(error) for error in errors), statistics.median(errors), "ps")
    return result


def cells_of(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitMedianError(f"{path}: cannot be read ({error.strerror})") from None
    found = _CELL.findall(text)
    if not found:
        raise KitMedianError(f"{path}: holds no cell")
    return found


def compare(liberty_paths, corner="TT"):
    kit_path = paths.liberty_path(find_corner(corner))
    rows = []
    for path in liberty_paths:
        for cell in cells_of(path):
            try:
                ours, kit = read_tables(path, cell), read_tables(kit_path, cell)
            except LibertyError as error:
                raise KitMedianError(str(error)) from None
            found = entries(ours, kit)
            if not found:
                raise KitMedianError(f"{path}: {cell} shares no table entry with the kit")
            rows += found
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umpire-sheets kit", description="errors against the kit's tables, by arc class")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--out", default="build/gates")
    options = parser.parse_args(argv)
    try:
        rows = compare(options.liberty, options.corner)
    except KitMedianError as error:
        print(f"kit median: FAIL: {error}")
        return 1
    write_rows(Path(options.out) / "kit_median.csv", [
        {"class": kind, "table": name, "point": " ".join(f"{value:g}" for value in point), "ours": ours, "kit": kit}
        for kind, name, point, ours, kit in rows])
    for kind, (count, magnitude, signed, unit) in summary(rows).items():
        print(f"{kind:12s} {count:6d} entries, median |error| {magnitude:7.2f} {unit}, median error {signed:+7.2f} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
