import itertools
import re
from pathlib import Path

from ..measure.logic import NAME, evaluate


class CoverageError(Exception):
    pass


def _fields(group):
    if isinstance(group, tuple):
        return group
    return group.pin, group.related_pin, group.timing_type, group.when


def equivalent(first, second):
    """True when two when expressions are the same Boolean function; None matches only None."""
    expressions = [expression for expression in (first, second) if expression is not None]
    names = sorted(set().union(*(NAME.findall(expression) for expression in expressions)))
    truth_tables = [[evaluate(expression, dict(zip(names, values)))
                     for values in itertools.product((0, 1), repeat=len(names))]
                    for expression in expressions]

    # a garbled expression raises above even when the other side is None
    if len(expressions) < 2:
        return not expressions
    return truth_tables[0] == truth_tables[1]


def matches(kit_group, written_group):
    pin, related_pin, timing_type, when = _fields(kit_group)
    other_pin, other_related, other_type, other_when = _fields(written_group)
    return (pin == other_pin
            and set(related_pin.split()) == set(other_related.split())
            and timing_type == other_type
            and equivalent(when, other_when))


def missing(kit_groups, written):
    """The kit groups, in kit order, that no written group matches."""
    written = list(written)
    return [group for group in kit_groups
            if not any(matches(group, other) for other in written)]


def pending_key(cell, group):
    pin, related_pin, timing_type, when = _fields(group)
    key = f"project:arc:{cell}/{pin}/{timing_type}/{'+'.join(related_pin.split())}"
    if when is not None:
        key += "@" + re.sub(r"\s+", "", when)
    return key


def read_pending(path):
    """The keys of a pending file: the first field of every row that is neither blank nor a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CoverageError(f"cannot read the pending file {path}: {error}") from error

    keys = set()
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def check(cell, kit_groups, written, pending_keys):
    """The kit groups not written; raises when any of them is not on signoff/pending."""
    absent = missing(kit_groups, written)
    open_keys = [key for key in (pending_key(cell, group) for group in absent)
                 if key not in pending_keys]
    if open_keys:
        lines = [f"{cell}: kit timing groups not written and not on signoff/pending:"]
        lines += [f"  {key}" for key in open_keys]
        raise CoverageError("\n".join(lines))
    return absent


def header_lines(cell, missing_groups):
    # a when text could hold */ and close the header comment early
    return [pending_key(cell, group).replace("*/", "* /") for group in missing_groups]
