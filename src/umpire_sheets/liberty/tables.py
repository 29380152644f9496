from dataclasses import dataclass

import numpy as np

from umpire_sheets.kit.description import Cell


@dataclass
class Table:
    template: str
    index: tuple[tuple[float, ...], ...]
    values: np.ndarray

    def __post_init__(self):
        self.index = tuple(tuple(float(point) for point in axis) for axis in self.index)
        self.values = np.asarray(self.values, dtype=float)
        shape = tuple(len(axis) for axis in self.index)
        if len(shape) not in (1, 2) or self.values.shape != shape:
            raise ValueError(f"table on {self.template}: values of shape {self.values.shape} "
                             f"do not fit an index of shape {shape}")


@dataclass
class PinCapacitance:
    """Least and largest charge over swing of each edge over the side states."""

    rise: tuple[float, float]
    fall: tuple[float, float]

    def __post_init__(self):
        for edge, (least, largest) in (("rise", self.rise), ("fall", self.fall)):
            if not least <= largest:
                raise ValueError(f"{edge} capacitance range ({least}, {largest}) is not ordered")

    @property
    def largest(self):
        return max(self.rise[1], self.fall[1])


@dataclass
class TimingGroup:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    sdf_cond: str | None
    tables: dict[str, Table]


@dataclass
class CellTables:
    cell: Cell
    capacitance: dict[str, PinCapacitance]
    timing: dict[str, list[TimingGroup]]
    # inputs whose capacitance a narrowed build did not select, and so leaves out
    unselected: tuple[str, ...] = ()
