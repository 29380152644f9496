import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import ArithExpression, EscapedString, WithUnit

from .description import Arc, Cell, KitError, Library, Pin, Template, statetable

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
         "leakage_power_unit", "capacitive_load_unit")
ATTRIBUTES = (
    "delay_model",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition", "default_fanout_load", "default_output_pin_cap",
    "default_cell_leakage_power", "in_place_swap_mode",
)
PIN_ATTRIBUTES = ("related_power_pin", "related_ground_pin", "input_voltage",
                  "output_voltage", "power_down_function", "state_function", "internal_node",
                  "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin",
                  "clock_gate_out_pin")
SEQUENTIAL_KINDS = ("ff", "latch", "statetable")

_CELL = re.compile(r'^[ \t]*cell\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{', re.M)
_BRACES = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:\\.|[^"\\])*"|[{}]', re.S)


def _text(value):
    if isinstance(value, list):
        return ",".join(_text(item) for item in value)
    if isinstance(value, (EscapedString, ArithExpression)):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _line(text, pattern, start=0):
    match = re.compile(pattern, re.M).search(text, start)
    return text.count("\n", 0, match.start()) + 1 if match else None


def _at(line):
    return f" (line {line})" if line else ""


class _Reader:
    def __init__(self, path, text):
        self.path = path
        self.text = text

    def fail(self, message, line=None):
        raise KitError(f"{self.path}{_at(line)}: {message}")

    def value(self, group, key, where, required=False, line=None):
        values = group.get_attributes(key)
        if len(values) > 1:
            self.fail(f"{where} has {len(values)} {key} attributes", line)
        if not values:
            if required:
                self.fail(f"{where} has no {key} attribute", line)
            return None
        return values[0]

    def number(self, value, where, line=None):
        try:
            return float(_text(value))
        except ValueError:
            self.fail(f"{where} is {_text(value)!r}, not a number", line)

    # library header

    def library(self, top, cells_at):
        if top.group_name != "library" or not top.args:
            self.fail(f"top group is {top.group_name}, not a named library")
        header = {key: _text(value) for key in UNITS + ATTRIBUTES
                  if (value := self.value(top, key, "library")) is not None}
        voltage_map = []
        for entry in top.get_attributes("voltage_map"):
            if not isinstance(entry, list) or len(entry) != 2:
                self.fail(f"voltage_map ({_text(entry)}) needs a name and a value")
            voltage_map.append((_text(entry[0]), self.number(entry[1], f"voltage_map {_text(entry[0])}")))
        conditions_name, conditions = self.operating_conditions(top)
        templates = self.templates(top)
        voltage_groups = {}
        for kind in ("input_voltage", "output_voltage"):
            for group in top.get_groups(kind):
                name = _text(group.args[0])
                voltage_groups[name] = (kind, {
                    attribute.name: self.number(attribute.value, f"{kind} ({name}) {attribute.name}")
                    for attribute in group.attributes})
        cells = {}
        for group in top.get_groups("cell"):
            name = _text(group.args[0])
            cells[name] = self.cell(group, name, templates, cells_at.get(name, 0))
        return Library(
            path=str(self.path),
            name=_text(top.args[0]),
            attributes={key: header[key] for key in ATTRIBUTES if key in header},
            units={key: header[key] for key in UNITS if key in header},
            voltage_map=voltage_map,
            operating_conditions=conditions,
            operating_conditions_name=conditions_name,
            templates=templates,
            voltage_groups=voltage_groups,
            cells=cells,
        )

    def operating_conditions(self, top):
        groups = {_text(group.args[0]): group for group in top.get_groups("operating_conditions")}
        if not groups:
            self.fail("library has no operating_conditions group")
        default = self.value(top, "default_operating_conditions", "library", required=True)
        name = _text(default)
        if name not in groups:
            self.fail(f"default_operating_conditions names {name}, "
                      f"which is not an operating_conditions group here",
                      _line(self.text, r"^\s*default_operating_conditions\b"))
        where = f"operating_conditions ({name})"
        line = _line(self.text, r"^\s*operating_conditions\s*\(\s*\"?" + re.escape(name))
        conditions = {}
        for key in ("process", "temperature", "voltage"):
            value = self.value(groups[name], key, where, required=True, line=line)
            conditions[key] = self.number(value, f"{where} {key}", line)
        return name, conditions

    def templates(self, top):
        templates = {}
        for group in top.get_groups("lu_table_template"):
            name = _text(group.args[0])
            where = f"lu_table_template ({name})"
            line = _line(self.text, r"^\s*lu_table_template\s*\(\s*\"?" + re.escape(name))
            variables = []
            while (variable := self.value(group, f"variable_{len(variables) + 1}", where)) is not None:
                variables.append(_text(variable))
            # driver waveform templates carry no timing axes
            if "normalized_voltage" in variables:
                continue
            index = []
            for number in range(1, len(variables) + 1):
                values = self.value(group, f"index_{number}", where, required=True, line=line)
                items = _text(values).replace(",", " ").split()
                index.append(tuple(self.number(item, f"{where} index_{number}", line) for item in items))
            templates[name] = Template(name, tuple(variables), tuple(index))
        return templates

    # cells

    def cell(self, group, name, templates, start):
        line = self.text.count("\n", 0, start) + 1 if start else None
        where = f"cell {name}"
        area = self.number(self.value(group, "area", where, required=True, line=line), f"{where} area", line)
        pg_pins = []
        for pg in group.get_groups("pg_pin"):
            pg_name = _text(pg.args[0])
            pg_where = f"{where} pg_pin ({pg_name})"
            pg_pins.append((pg_name,
                            _text(self.value(pg, "pg_type", pg_where, required=True, line=line)),
                            _text(self.value(pg, "voltage_name", pg_where, required=True, line=line))))
        pins = {}
        arcs = []
        for pin_group in group.get_groups("pin"):
            for pin_name in map(_text, pin_group.args):
                pin_line = _line(self.text, r"^\s*pin\s*\(\s*\"?" + re.escape(pin_name) + r"\b", start)
                pins[pin_name] = self.pin(pin_group, pin_name, where, pin_line)
                for timing in pin_group.get_groups("timing"):
                    arcs.append(self.arc(timing, pin_name, where, templates, start, pin_line))
        kind, names, sequential = self.sequential(group, where, line)
        clock_gating = self.value(group, "clock_gating_integrated_cell", where, line=line)
        return Cell(name=name, area=area, pg_pins=pg_pins, pins=pins, arcs=arcs,
                    sequential=sequential, sequential_kind=kind, sequential_names=names,
                    clock_gating=None if clock_gating is None else _text(clock_gating))

    def pin(self, group, name, where, line):
        where = f"{where} pin ({name})"
        clock = _text(self.value(group, "clock", where) or "false")
        if clock not in ("true", "false"):
            self.fail(f"{where} has clock {clock!r}", line)
        numbers = {}
        for key in ("max_transition", "max_capacitance"):
            value = self.value(group, key, where, line=line)
            numbers[key] = None if value is None else self.number(value, f"{where} {key}", line)
        function = self.value(group, "function", where, line=line)
        return Pin(
            name=name,
            direction=_text(self.value(group, "direction", where, required=True, line=line)),
            clock=clock == "true",
            function=None if function is None else _text(function),
            attributes={key: _text(value) for key in PIN_ATTRIBUTES
                        if (value := self.value(group, key, where, line=line)) is not None},
            **numbers,
        )

    def arc(self, timing, pin, where, templates, start, line):
        where = f"{where} pin ({pin}) timing"

        def optional(key):
            value = self.value(timing, key, where, line=line)
            return None if value is None else _text(value)

        tables, indexes = {}, {}
        for table in timing.groups:
            if not table.args:
                continue
            template = _text(table.args[0])
            if template != "scalar" and template not in templates:
                table_line = _line(self.text, r"^\s*" + table.group_name + r"\s*\(\s*\"?"
                                   + re.escape(template) + r"\b", start)
                self.fail(f"{where} {table.group_name} names lu_table_template "
                          f"{template}, which is not in the library", table_line)
            tables[table.group_name] = template
            if template in templates:
                index = self.table_index(table, f"{where} {table.group_name}", templates[template], line)
                if index != templates[template].index:
                    indexes[table.group_name] = index
        return Arc(
            pin=pin,
            related_pin=_text(self.value(timing, "related_pin", where, required=True, line=line)),
            timing_type=optional("timing_type") or "combinational",
            timing_sense=optional("timing_sense"),
            when=optional("when"),
            sdf_cond=optional("sdf_cond"),
            tables=tables,
            indexes=indexes,
        )

    def table_index(self, table, where, template, line):
        """A table's index values: its own where it gives them, else its template's."""
        index = []
        for number, default in enumerate(template.index, 1):
            values = self.value(table, f"index_{number}", where, line=line)
            if values is None:
                index.append(default)
                continue
            items = _text(values).replace(",", " ").split()
            index.append(tuple(self.number(item, f"{where} index_{number}", line) for item in items))
        return tuple(index)

    def sequential(self, group, where, line):
        found = [item for item in group.groups if item.group_name in SEQUENTIAL_KINDS]
        if len(found) != 1:
            self.fail(f"{where} has {len(found)} ff/latch/statetable groups, needs one", line)
        item = found[0]
        names = tuple(map(_text, item.args))
        attributes = {attribute.name: _text(attribute.value) for attribute in item.attributes
                      if attribute.name != "power_down_function"}
        if item.group_name == "statetable":
            if len(names) != 2:
                self.fail(f"{where} statetable has {len(names)} name lists, needs inputs and nodes", line)
            if "table" not in attributes:
                self.fail(f"{where} statetable has no table", line)
            # the kit continues the table string over lines with a backslash, which is dropped here
            joined = re.sub(r"\\[ \t]*\r?\n", " ", attributes["table"].strip('"'))
            try:
                attributes["table"] = statetable(joined, names[0].split(), names[1].split())
            except ValueError as error:
                self.fail(f"{where} {error}", line)
        return item.group_name, names, attributes


def _cut(text, cells, path):
    starts = {match.group(1): match.start() for match in _CELL.finditer(text)}
    if not starts and not cells:
        return text, starts
    missing = [name for name in cells if name not in starts]
    if missing:
        raise KitError(f"{path}: no cell group for {', '.join(missing)}")
    header_end = min(starts.values(), default=len(text))
    pieces = [text[:header_end]]
    position = header_end
    for start in sorted({starts[name] for name in cells}):
        end = _group_end(text, start)
        if end is None:
            line = text.count("\n", 0, start) + 1
            raise KitError(f"{path} (line {line}): cell group is never closed")
        # pad with newlines so parser line numbers still match the file
        pieces.append("\n" * text.count("\n", position, start))
        pieces.append(text[start:end])
        position = end
    pieces.append("\n}\n")
    return "".join(pieces), starts


def _group_end(text, start):
    depth = 0
    for match in _BRACES.finditer(text, start):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    return None


def read_library(path, cells=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read Liberty file {path}: {error.strerror}") from None

    if cells is None:
        source = text
        starts = {match.group(1): match.start() for match in _CELL.finditer(text)}
    else:
        source, starts = _cut(text, list(cells), path)

    try:
        top = parse_liberty(source)
    except Exception as error:
        line = getattr(error, "line_num", None)
        detail = getattr(error, "e", error)
        raise KitError(f"{path}{_at(None if line is None else line + 1)}: "
                       f"liberty-parser cannot read it ({detail!r})") from None

    return _Reader(path, text).library(top, starts)
