import copy
import os
from pathlib import Path

import numpy as np

from umpire_sheets.kit.description import Template
from umpire_sheets.kit.liberty import read_library
from umpire_sheets.liberty import grids as grid_file
from umpire_sheets.liberty.tables import CellTables, PinCapacitance, Table, TimingGroup
from umpire_sheets.liberty.writer import write_library

ROOT = Path(__file__).resolve().parents[1]
KIT = "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
KINDS = tuple(f"{short}_ASAP7_75t_R" for short in
              ("DFFASRHQNx1", "DFFHQNx2", "SDFHx1", "DHLx1", "DLLx1", "ICGx2"))


def library_name(cell):
    return f"umpire_{cell}_TT"


def kit_cells():
    return read_library(Path(os.environ["FLOW_HOME"]) / KIT, cells=KINDS)


def grid_templates(kit):
    """The kit templates with the grid's axes, as char writes them."""
    grids = grid_file.load(ROOT / "lib" / "grids.toml", "TT")
    return {name: Template(name, kit.templates[name].variables, index)
            for name, index in grids.items() if name in kit.templates}


def made_up_tables(kit, templates, name):
    """Tables for every kit arc of the cell, on its own copy of the kit cell."""
    cell = copy.deepcopy(kit.cells[name])
    timing = {}
    for number, arc in enumerate(cell.arcs):
        tables = {}
        for order, (kind, template) in enumerate(arc.tables.items()):
            shape = tuple(len(axis) for axis in templates[template].index)
            # rising from the first entry, so no two corners are equal
            values = 1.5 + number + 0.25 * order + 0.375 * np.arange(np.prod(shape)).reshape(shape)
            tables[kind] = Table(template, templates[template].index, values)
        timing.setdefault(arc.pin, []).append(
            TimingGroup(arc.related_pin, arc.timing_type, arc.timing_sense, arc.when, arc.sdf_cond, tables))
    capacitance = {pin.name: PinCapacitance((0.41 + 0.01 * order, 0.52 + 0.01 * order),
                                            (0.43 + 0.01 * order, 0.55 + 0.01 * order))
                   for order, pin in enumerate(cell.pins.values()) if pin.direction == "input"}
    return CellTables(cell, capacitance, timing)


def write_made_up(folder, kit, templates, name):
    return write_library(Path(folder) / f"{name}.lib", kit, library_name(name),
                         [made_up_tables(kit, templates, name)], ["made-up values for the library tests"],
                         templates)
