from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .tables import Table


class LibertyError(Exception):
    pass


def _text(value):
    return str(value).strip().strip('"')


def _array(group, name, where):
    try:
        return np.array(group.get_array(name), dtype=float)
    except (ValueError, TypeError, KeyError) as error:
        raise LibertyError(f"{where}: cannot read {name} ({error})") from None


def read_tables(path, cell):
    """The timing tables of one cell of a written library, by (pin, related_pin, timing_type, when, group)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from None
    if not text.strip():
        raise LibertyError(f"{path}: the Liberty file is empty")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: cannot be parsed ({error})") from None
    groups = [group for group in library.get_groups("cell") if _text(group.args[0]) == cell]
    if not groups:
        raise LibertyError(f"{path}: no cell {cell}")
    found = {}
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing.get("when")
            # a timing group without timing_type is combinational, as Liberty defines it
            timing_type = timing.get("timing_type")
            key = (_text(pin.args[0]), _text(timing["related_pin"]),
                   "combinational" if timing_type is None else _text(timing_type), None if when is None else _text(when))
            for group in timing.groups:
                where = f"{path}: {cell}/{key[0]} {key[2]} {group.group_name}"
                axes = [_array(group, name, where).ravel() for name in ("index_1", "index_2") if group.get(name) is not None]
                values = _array(group, "values", where)
                values = values if len(axes) == 2 else values.ravel()
                try:
                    found[key + (group.group_name,)] = Table(_text(group.args[0]), tuple(map(tuple, axes)), values)
                except ValueError as error:
                    raise LibertyError(f"{where}: {error}") from None
    if not found:
        raise LibertyError(f"{path}: {cell} holds no timing table")
    return found
