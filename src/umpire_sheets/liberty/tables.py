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
    capacitance: dict[str, tuple[float, float]]
    timing: dict[str, list[TimingGroup]]
