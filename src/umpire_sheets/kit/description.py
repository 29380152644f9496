import tomllib
from dataclasses import dataclass, field
from pathlib import Path

STATETABLE_INPUTS = {"L", "H", "-", "L/H", "H/L", "R", "F", "~R", "~F"}
STATETABLE_STATES = {"L", "H", "-", "L/H", "H/L"}
STATETABLE_NEXT = STATETABLE_STATES | {"X", "N"}


def read_toml(path, missing):
    """A TOML file of the project's as a dict; missing is what to say when it does not exist."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: {missing}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None


class KitError(Exception):
    pass


def statetable(table, inputs, nodes):
    """A statetable's table on one line, every row checked against the group's input and node names."""
    rows = []
    for number, row in enumerate(table.split(","), 1):
        parts = row.split(":")
        if len(parts) != 3:
            raise ValueError(f"statetable row {number} ({row.strip()!r}) is not inputs : state : next state")
        fields = [part.split() for part in parts]
        for values, names, allowed, what in zip(fields, (inputs, nodes, nodes),
                                                (STATETABLE_INPUTS, STATETABLE_STATES, STATETABLE_NEXT),
                                                ("input", "state", "next state")):
            if len(values) != len(names):
                raise ValueError(f"statetable row {number} has {len(values)} {what} values "
                                 f"for {' '.join(names)}")
            unknown = [value for value in values if value not in allowed]
            if unknown:
                raise ValueError(f"statetable row {number} has {what} value {unknown[0]!r}")
        rows.append(" : ".join(" ".join(values) for values in fields))
    return ", ".join(rows)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    models: str
    liberty: str
    characterised: bool


@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple[str, ...]
    index: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class Arc:
    """One timing group of the kit: its kind and conditions, never its values."""

    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    sdf_cond: str | None
    tables: dict[str, str]
    # a table's own index values where the kit overrides its template's
    indexes: dict[str, tuple[tuple[float, ...], ...]] = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    clock: bool = False
    function: str | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    attributes: dict[str, str] = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list[tuple[str, str, str]]
    pins: dict[str, Pin]
    arcs: list[Arc]
    sequential: dict[str, str]
    sequential_kind: str
    sequential_names: tuple[str, ...]
    extra_groups: list[str] = field(default_factory=list)
    clock_gating: str | None = None

    def arcs_of(self, timing_type, pin=None, related_pin=None):
        return [arc for arc in self.arcs
                if arc.timing_type == timing_type
                and (pin is None or arc.pin == pin)
                and (related_pin is None or arc.related_pin == related_pin)]


@dataclass
class Library:
    path: str
    name: str
    attributes: dict[str, str]
    units: dict[str, str]
    voltage_map: list[tuple[str, float]]
    operating_conditions: dict[str, float]
    operating_conditions_name: str
    templates: dict[str, Template]
    voltage_groups: dict[str, tuple[str, dict[str, float]]]
    cells: dict[str, Cell]
