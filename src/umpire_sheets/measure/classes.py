"""The stored-state facts of each planned cell class, read from its kit Liberty structure: the flip-flop with
its asynchronous pins, the latch and the latch-based clock gate."""
import re
from dataclasses import dataclass, field

from .logic import evaluate, minterms
from .stimulus import Prelude

# the cell classes that have a planner
PLANNED = ("asynchronous flip-flop", "flip-flop", "latch", "clock gate")


class PlanError(Exception):
    pass


@dataclass
class Flop:
    """The stored-state facts of a flip-flop with active-low asynchronous pins, from its ff group."""

    clock: str
    data: str
    output: str
    preset: str | None
    clear: str | None
    inputs: tuple[str, ...]
    next_state: str
    output_function: str
    names: tuple[str, ...]
    asserted: dict[str, int] = field(default_factory=dict)

    def shown(self, stored):
        """QN for a stored IQN."""
        return evaluate(self.output_function, {self.names[0]: stored, self.names[1]: 1 - stored})

    def captured(self, levels):
        return self.shown(evaluate(self.next_state, levels))

    def other_async(self, pin):
        return next(other for other in self.asserted if other != pin)

    @property
    def data_pins(self):
        return tuple(pin for pin in self.inputs if pin != self.clock and pin not in self.asserted)

    def released(self, levels):
        return all(levels.get(pin, 1) for pin in self.asserted)

    def prelude_for(self, shown_level):
        """The asynchronous pin that leaves the output at a level, asserted low at time zero; without one, a
        clock pulse that captures data levels giving that level."""
        if self.asserted:
            return next((pin, 0) for pin, level in self.asserted.items() if level == shown_level)
        levels = next(levels for levels in minterms(None, list(self.data_pins)) if self.captured(levels) == shown_level)
        return Prelude(tuple(levels.items()), (self.clock, self.clock))


@dataclass
class Latch:
    """A level-sensitive latch from its latch group: transparent while the enable expression holds."""

    clock: str
    data: str
    output: str
    open_level: int
    output_function: str
    names: tuple[str, ...]
    inputs: tuple[str, ...]

    def shown(self, stored):
        return evaluate(self.output_function, {self.names[0]: stored, self.names[1]: 1 - stored})

    def passed(self, levels):
        """The output level that the open latch passes from D."""
        return self.shown(levels[self.data])

    def prelude_for(self, shown_level):
        """Open the latch with D at the level that shows, then close it."""
        data = next(level for level in (0, 1) if self.shown(level) == shown_level)
        return Prelude(((self.clock, self.open_level), (self.data, data)))


@dataclass
class Gate:
    """A latch-based clock gate from its statetable: the latch is open while the clock is low and the output is
    the clock ANDed with the latched enable."""

    clock: str
    output: str
    enables: tuple[str, ...]
    rows: tuple[tuple[tuple[str, ...], str], ...]
    columns: tuple[str, ...]
    inputs: tuple[str, ...]
    open_level: int = 0

    def enable(self, levels):
        """The latched value that the open latch takes from the enable pins."""
        for pattern, value in self.rows:
            if value in ("L", "H") and all(mark == "-" or (mark == "H") == bool(levels[pin])
                                           for pin, mark in zip(self.columns, pattern)):
                return int(value == "H")
        raise ValueError(f"the statetable gives no value for {levels}")

    def prelude_for_enable(self, stored):
        """Open the latch with enable levels that store a value, then close it with the clock's rising edge."""
        free = [pin for pin in self.enables]
        levels = next(levels for levels in minterms(None, free) if self.enable(levels | {self.clock: 0}) == stored)
        return Prelude(((self.clock, 0), *levels.items()))


def cell_class(cell):
    """The class of a sequential cell from its kit Liberty structure."""
    if cell.clock_gating or cell.sequential_kind == "statetable":
        return "clock gate"
    if cell.sequential_kind == "latch":
        return "latch"
    if cell.sequential.get("clocked_on", "").strip('"').startswith("!"):
        return "falling-edge flip-flop"
    if cell.sequential.get("clear") or cell.sequential.get("preset"):
        return "asynchronous flip-flop"
    return "flip-flop"


def statetable_rows(text):
    """The rows of a statetable as (input marks, next value), current-state marks dropped."""
    rows = []
    for row in text.replace("\\", " ").strip().strip('"').split(","):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or not parts[0] or len(parts[2]) != 1:
            raise ValueError(f"cannot read the statetable row {row.strip()!r}")
        rows.append((tuple(parts[0]), parts[2][0]))
    return tuple(rows)


def gate_of(cell):
    names = cell.sequential_names
    if cell.sequential_kind != "statetable" or len(names) != 2:
        raise ValueError(f"{cell.name} holds no statetable")
    columns = tuple(names[0].strip('"').split())
    rows = statetable_rows(cell.sequential["table"])
    clock = next(name for name, pin in cell.pins.items() if pin.direction == "input" and pin.clock)
    if clock not in columns:
        raise ValueError(f"{cell.name}: the statetable does not name the clock {clock}")
    output = next(name for name, pin in cell.pins.items() if pin.direction == "output")
    inputs = tuple(name for name, pin in cell.pins.items() if pin.direction == "input")
    gate = Gate(clock, output, tuple(pin for pin in columns if pin != clock), rows, columns, inputs)
    for levels in minterms(None, list(columns)):
        if levels[clock]:
            if any(value != "N" for pattern, value in rows if pattern[columns.index(clock)] == "H"):
                raise ValueError(f"{cell.name}: the statetable does not hold its state while {clock} is high")
        else:
            gate.enable(levels)
    return gate


def latch_of(cell):
    if cell.sequential_kind != "latch":
        raise ValueError(f"{cell.name} holds no latch group")
    outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
    enable = cell.sequential["enable"].strip('"').replace(" ", "")
    clock = enable.lstrip("!")
    if not re.fullmatch(r"\w+", clock) or clock not in cell.pins:
        raise ValueError(f"{cell.name}: enable {enable} is not a clock pin or its inverse")
    inputs = tuple(name for name, pin in cell.pins.items() if pin.direction == "input")
    return Latch(clock, cell.sequential["data_in"].strip('"'), outputs[0].name, 0 if enable.startswith("!") else 1,
                 outputs[0].function, cell.sequential_names, inputs)


def logic_of(cell):
    kind = cell_class(cell)
    if kind == "clock gate":
        return gate_of(cell)
    if kind == "latch":
        return latch_of(cell)
    return flop_of(cell)


def check_class(cell):
    found = cell_class(cell)
    if found not in PLANNED:
        article = "an" if found[0] in "aeiou" else "a"
        raise PlanError(f"{cell.name}: {article} {found}; the {found} class is not built yet")
    return found


def flop_of(cell):
    if cell.sequential_kind != "ff":
        raise ValueError(f"{cell.name} holds no ff group")
    sequential = cell.sequential
    outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
    if len(outputs) != 1:
        raise ValueError(f"{cell.name} has {len(outputs)} outputs; a flop here has one")
    clock = sequential["clocked_on"].strip('"')
    inputs = tuple(name for name, pin in cell.pins.items() if pin.direction == "input")
    data = next(pin for pin in inputs if pin != clock and pin in sequential["next_state"])
    flop = Flop(clock, data, outputs[0].name, sequential.get("preset"), sequential.get("clear"), inputs,
                sequential["next_state"], outputs[0].function, cell.sequential_names)
    for kind, stored in (("preset", 1), ("clear", 0)):
        expression = sequential.get(kind)
        if expression:
            pin = expression.strip('"').lstrip("!").strip("()")
            if expression.strip('"') != f"!{pin}":
                raise ValueError(f"{cell.name}: {kind} {expression} is not an active-low pin")
            flop.asserted[pin] = flop.shown(stored)
    return flop
