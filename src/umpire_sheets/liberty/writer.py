import math
import re
from decimal import Decimal
from pathlib import Path

import jinja2

from ..kit.description import statetable

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TABLE_GROUPS = DELAY_TABLES + CONSTRAINT_TABLES
RISE = ("cell_rise", "rise_transition")
FALL = ("cell_fall", "fall_transition")

# table groups each timing type may hold
TIMING_TYPES = {
    "combinational": DELAY_TABLES,
    "combinational_rise": RISE,
    "combinational_fall": FALL,
    "rising_edge": DELAY_TABLES,
    "falling_edge": DELAY_TABLES,
    "preset": RISE,
    "clear": FALL,
    "min_pulse_width": CONSTRAINT_TABLES,
    **{f"{kind}_{edge}": CONSTRAINT_TABLES
       for kind in ("setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold")
       for edge in ("rising", "falling")},
}
DIRECTIONS = ("input", "output", "inout", "internal")
CLOCK_GATE_PINS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")
CLOCK_GATE_FLAGS = CLOCK_GATE_PINS + ("clock_gate_test_pin",)
CLOCK_GATING = re.compile(r"(latch|none|generic)_(posedge|negedge)(_precontrol|_postcontrol|_control)?(_obs)?")
UNITS = ("voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
HEADER = {"delay_model", "time_unit", "capacitive_load_unit", "voltage_map",
          "default_operating_conditions", *UNITS}
PIN_WRITTEN = {"direction", "clock", "function", "max_transition", "max_capacitance",
               "capacitance", "rise_capacitance", "fall_capacitance"}
QUOTED = {"comment", "date", "revision", "function", "when", "sdf_cond", "related_pin",
          "next_state", "clocked_on", "clocked_on_also", "clear", "preset", "data_in",
          "enable", "enable_also", "power_down_function", "three_state", "voltage_name",
          "state_function", "internal_node", "table", *UNITS}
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
    if '"' in text or "\\" in text or "\n" in text:
        raise ValueError(f"cannot quote {name} value {text!r}")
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


def _storage(cell):
    """The ff, latch or statetable group's names and attributes as written."""
    if cell.sequential_kind == "statetable":
        if len(cell.sequential_names) != 2 or "table" not in cell.sequential:
            raise ValueError(f"{cell.name}: a statetable needs input and node names and a table")
        inputs, nodes = (names.split() for names in cell.sequential_names)
        try:
            table = statetable(cell.sequential["table"], inputs, nodes)
        except ValueError as error:
            raise ValueError(f"{cell.name}: {error}") from None
        names = ", ".join(f'"{names}"' for names in cell.sequential_names)
        return names, [(key, attribute(key, table if key == "table" else value))
                       for key, value in cell.sequential.items()]
    needed = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}.get(cell.sequential_kind)
    if needed is None:
        raise ValueError(f"{cell.name}: unknown storage group {cell.sequential_kind}")
    missing = [key for key in needed if key not in cell.sequential]
    if missing:
        raise ValueError(f"{cell.name}: {cell.sequential_kind} group has no {', '.join(missing)}")
    return ",".join(cell.sequential_names), [(key, attribute(key, value)) for key, value in cell.sequential.items()]


def _check_clock_gate(cell):
    if not CLOCK_GATING.fullmatch(cell.clock_gating):
        raise ValueError(f"{cell.name}: unknown clock_gating_integrated_cell {cell.clock_gating}")
    for flag in CLOCK_GATE_PINS:
        marked = [pin.name for pin in cell.pins.values() if pin.attributes.get(flag) == "true"]
        if len(marked) != 1:
            raise ValueError(f"{cell.name}: a clock gate needs one {flag}, has {len(marked)}")


def _check(cells, templates):
    """Reject what would make a broken library and return the templates in use."""
    used = set()
    for entry in cells:
        cell = entry.cell
        for pin in cell.pins.values():
            if pin.direction not in DIRECTIONS:
                raise ValueError(f"{cell.name}: pin {pin.name} has direction {pin.direction}")
            for flag in CLOCK_GATE_FLAGS:
                if pin.attributes.get(flag, "true") not in ("true", "false"):
                    raise ValueError(f"{cell.name}: pin {pin.name} has {flag} {pin.attributes[flag]}")
        if cell.clock_gating is not None:
            _check_clock_gate(cell)
        for pin in entry.capacitance:
            if pin not in cell.pins or cell.pins[pin].direction not in ("input", "inout"):
                raise ValueError(f"{cell.name}: capacitance given for {pin}, which is no input")
        for pin in cell.pins.values():
            if pin.direction in ("input", "inout") and pin.name not in entry.capacitance and pin.name not in entry.unselected:
                raise ValueError(f"{cell.name}: no capacitance for input {pin.name}")

        for pin, groups in entry.timing.items():
            if pin not in cell.pins:
                raise ValueError(f"{cell.name}: timing on unknown pin {pin}")
            for group in groups:
                where = f"{cell.name} {pin} {group.timing_type} from {group.related_pin}"
                if not group.related_pin.split() or any(related not in cell.pins
                                                        for related in group.related_pin.split()):
                    raise ValueError(f"{where}: related pin is not a pin of the cell")
                if group.timing_type not in TIMING_TYPES:
                    raise ValueError(f"{where}: unknown timing type")
                if not group.tables:
                    raise ValueError(f"{where}: no tables")
                for kind, table in group.tables.items():
                    if kind not in TABLE_GROUPS:
                        raise ValueError(f"{where}: unknown table group {kind}")
                    if kind not in TIMING_TYPES[group.timing_type]:
                        raise ValueError(f"{where}: {kind} does not belong to a {group.timing_type} group")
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
        storage={entry.cell.name: _storage(entry.cell) for entry in cells},
        pin_attributes=_pin_attributes,
    )


def write_library(path, library, name, cells, comment_lines, templates):
    text = render_library(library, name, cells, comment_lines, templates)
    Path(path).write_text(text)
    return Path(path)
