import math
import re
from decimal import Decimal
from pathlib import Path

import jinja2

TABLE_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                "rise_constraint", "fall_constraint")
UNITS = ("voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
HEADER = {"delay_model", "time_unit", "capacitive_load_unit", "voltage_map",
          "default_operating_conditions", *UNITS}
PIN_WRITTEN = {"direction", "clock", "function", "max_transition", "max_capacitance",
               "capacitance", "rise_capacitance", "fall_capacitance"}
QUOTED = {"comment", "date", "revision", "function", "when", "sdf_cond", "related_pin",
          "next_state", "clocked_on", "clocked_on_also", "clear", "preset", "data_in",
          "enable", "enable_also", "power_down_function", "three_state", "voltage_name", *UNITS}
BARE = re.compile(r"[\w.+-]+")


def _plain(text):
    if "e" in text or "E" in text:
        text = format(Decimal(text), "f")
    return "0" if text == "-0" else text


def number(value):
    """A library number as it is, without exponent."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    return _plain(repr(value).removesuffix(".0"))


def measured(value):
    """A table value or capacitance to five significant digits."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    return _plain(f"{value:.5g}")


def attribute(name, value):
    """A simple attribute value, quoted where Liberty quotes it."""
    text = str(value)
    if text.startswith('"') and text.endswith('"') and len(text) > 1:
        return text
    if name not in QUOTED and BARE.fullmatch(text):
        return text
    if '"' in text:
        raise ValueError(f"cannot quote {name} value {text}")
    return f'"{text}"'


ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
    autoescape=False,
)
ENVIRONMENT.filters.update(
    number=number,
    measured=measured,
    axis=lambda values: ", ".join(map(number, values)),
    row=lambda values: ", ".join(map(measured, values)),
    quoted=lambda value, name: attribute(name, value),
)


def _pin_attributes(pin):
    return [(name, attribute(name, value)) for name, value in pin.attributes.items()
            if name not in PIN_WRITTEN
            and not name.startswith("driver_waveform")
            and not name.endswith("_range")]


def _check(cells, templates):
    """Reject what would make a broken library and return the templates in use."""
    used = set()
    for entry in cells:
        cell = entry.cell
        for pin in entry.capacitance:
            if pin not in cell.pins or cell.pins[pin].direction not in ("input", "inout"):
                raise ValueError(f"{cell.name}: capacitance given for {pin}, which is no input")
        for pin in cell.pins.values():
            if pin.direction in ("input", "inout") and pin.name not in entry.capacitance:
                raise ValueError(f"{cell.name}: no capacitance for input {pin.name}")

        for pin, groups in entry.timing.items():
            if pin not in cell.pins:
                raise ValueError(f"{cell.name}: timing on unknown pin {pin}")
            for group in groups:
                where = f"{cell.name} {pin} {group.timing_type} from {group.related_pin}"
                if not group.related_pin.split() or any(related not in cell.pins
                                                        for related in group.related_pin.split()):
                    raise ValueError(f"{where}: related pin is not a pin of the cell")
                if not group.tables:
                    raise ValueError(f"{where}: no tables")
                for kind, table in group.tables.items():
                    if kind not in TABLE_GROUPS:
                        raise ValueError(f"{where}: unknown table group {kind}")
                    if table.template not in templates:
                        raise ValueError(f"{where}: {kind} names unknown template {table.template}")
                    if len(templates[table.template].variables) != len(table.index):
                        raise ValueError(f"{where}: {kind} does not have the dimensions "
                                         f"of {table.template}")
                    used.add(table.template)
    return [template for name, template in templates.items() if name in used]


def render_library(library, name, cells, comment_lines, templates):
    if any("*/" in line for line in comment_lines):
        raise ValueError("a comment line must not close the comment")
    missing = [unit for unit in UNITS if unit not in library.units]
    if missing:
        raise ValueError(f"kit library {library.name} has no {', '.join(missing)}")
    for kind, _ in library.voltage_groups.values():
        if kind not in ("input_voltage", "output_voltage"):
            raise ValueError(f"unknown voltage group kind {kind}")

    return ENVIRONMENT.get_template("library.lib.j2").render(
        name=name,
        library=library,
        comment_lines=comment_lines,
        units={unit: attribute(unit, library.units[unit].strip('"')) for unit in UNITS},
        attributes=[(key, attribute(key, value)) for key, value in library.attributes.items()
                    if key not in HEADER],
        templates=_check(cells, templates),
        cells=cells,
        pin_attributes=_pin_attributes,
    )


def write_library(path, library, name, cells, comment_lines, templates):
    text = render_library(library, name, cells, comment_lines, templates)
    Path(path).write_text(text)
    return Path(path)
