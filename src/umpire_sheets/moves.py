import itertools
import statistics
import sys
from dataclasses import dataclass, field

from .gates.kit_median import CLASSES, arc_class, cells_of
from .liberty.reader import LibertyError, read_tables
from .options import InputError, Parser
from .report import write_rows

RELATIVE = ("delay", "slew")
UNITS = ("ps", "%")


@dataclass
class Pair:
    old: str
    new: str
    cell: str
    moves: dict = field(default_factory=dict)
    only_old: list = field(default_factory=list)
    only_new: list = field(default_factory=list)
    regridded: list = field(default_factory=list)
    unclassed: list = field(default_factory=list)

    @property
    def compared(self):
        return len({key for entries in self.moves.values() for _, key, _ in entries})


def table_name(key):
    return "/".join(str(part) for part in key if part is not None)


def shown(point):
    return ",".join(f"{x:g}" for x in point)


def only_cell(path):
    found = cells_of(path)
    if len(found) > 1:
        raise InputError(f"{path}: holds {len(found)} cells ({', '.join(found)}), not one")
    return found[0]


def compare(old, new):
    """Every entry's move, new less old, of the tables both files hold on the same index, by class and unit."""
    cell, other = only_cell(old), only_cell(new)
    if other != cell:
        raise InputError(f"{old} holds {cell} and {new} holds {other}, so the two cannot be compared")
    before, after = read_tables(old, cell), read_tables(new, cell)
    pair = Pair(old, new, cell)

    for key in sorted(before.keys() | after.keys(), key=lambda key: tuple(part or "" for part in key)):
        if key not in after:
            pair.only_old.append(key)
            continue
        if key not in before:
            pair.only_new.append(key)
            continue
        if before[key].index != after[key].index:
            pair.regridded.append(key)
            continue
        kind = arc_class(key[2], key[4])
        if kind is None:
            pair.unclassed.append(key)
            continue

        points = itertools.product(*before[key].index)
        for point, was, now in zip(points, before[key].values.flat, after[key].values.flat):
            pair.moves.setdefault((kind, "ps"), []).append((now - was, key, point))
            if kind in RELATIVE:
                if was <= 0:
                    raise InputError(f"{old}: the {kind} of {was:g} ps in {table_name(key)} at {shown(point)} "
                                     "has no move in per cent")
                pair.moves.setdefault((kind, "%"), []).append((100.0 * (now - was) / was, key, point))
    return pair


def rows_of(pair):
    rows = []
    for kind, unit in itertools.product(CLASSES, UNITS):
        entries = pair.moves.get((kind, unit))
        if not entries:
            continue
        moves = [move for move, _, _ in entries]
        # max keeps the first of equal magnitudes, so ties go to the first table and point in order
        largest, key, point = max(entries, key=lambda entry: abs(entry[0]))
        rows.append({"old": pair.old, "new": pair.new, "cell": pair.cell, "class": kind, "unit": unit,
                     "entries": len(entries), "median": statistics.median(moves), "largest": largest,
                     "table": table_name(key) if largest else "", "point": shown(point) if largest else "",
                     "upward": max(moves) if max(moves) > 0 else None,
                     "downward": min(moves) if min(moves) < 0 else None})
    return rows


def figure(value, unit):
    if value is None:
        return "none"
    return f"{value:+.2f}" if unit == "%" else f"{value:+.3f}"


def report(pair, rows):
    lines = [f"{pair.cell}, {pair.old} to {pair.new}: {pair.compared} tables compared, "
             f"{len(pair.only_old)} only in the old file, {len(pair.only_new)} only in the new, "
             f"{len(pair.regridded)} on another index"
             + (f", {len(pair.unclassed)} without an arc class" if pair.unclassed else "")]
    for label, keys in (("only in the old file", pair.only_old), ("only in the new file", pair.only_new),
                        ("on another index", pair.regridded), ("without an arc class", pair.unclassed)):
        lines += [f"  {label}: {table_name(key)}" for key in keys]
    if not rows:
        return lines
    lines.append(f"{'class':12s} {'unit':4s} {'entries':>7s} {'median':>9s} {'largest':>9s} {'upward':>9s} "
                 f"{'downward':>9s}  at")
    for row in rows:
        unit = row["unit"]
        where = f"{row['table']} at {row['point']}" if row["table"] else "no move"
        lines.append(f"{row['class']:12s} {unit:4s} {row['entries']:7d} {figure(row['median'], unit):>9s} "
                     f"{figure(row['largest'], unit):>9s} {figure(row['upward'], unit):>9s} "
                     f"{figure(row['downward'], unit):>9s}  {where}")
    return lines


def main(argv=None):
    parser = Parser(prog="umpire-sheets moves", usage="%(prog)s [-h] [--out FILE] OLD NEW [OLD NEW ...]",
                    description="the largest moves per arc class between two builds of a cell's Liberty")
    parser.add_argument("liberty", nargs="+", metavar="OLD NEW", help="Liberty files in pairs, the old build first")
    parser.add_argument("--out", metavar="FILE", help="also write the rows as CSV")
    options = parser.parse_args(argv)
    if len(options.liberty) % 2:
        parser.error(f"an odd number of Liberty files ({len(options.liberty)}), not pairs of an old and a new build")

    try:
        pairs = [compare(old, new) for old, new in zip(options.liberty[::2], options.liberty[1::2])]
    except (InputError, LibertyError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2

    if not any(pair.compared for pair in pairs):
        only = sum(len(pair.only_old) + len(pair.only_new) for pair in pairs)
        regridded = sum(len(pair.regridded) for pair in pairs)
        unclassed = sum(len(pair.unclassed) for pair in pairs)
        print(f"moves: nothing compared, no table is held by both files on the same index ({only} only in one file, "
              f"{regridded} on another index, {unclassed} without an arc class)")
        return 3

    found = [(pair, rows_of(pair)) for pair in pairs]
    if options.out:
        try:
            write_rows(options.out, [row for _, rows in found for row in rows])
        except OSError as error:
            print(f"{parser.prog}: --out {options.out}: cannot write the rows ({error.strerror})", file=sys.stderr)
            return 2

    lines = []
    for pair, rows in found:
        lines += report(pair, rows) + [""]
    print("\n".join(lines[:-1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
