import re
from dataclasses import dataclass

import jinja2

from ..measure.stimulus import Stimulus, pwl_text

TMAX_PS = 1.0
# the absolute current tolerance, ten times ngspice's 1e-12 A, chosen by the study in doc/abstol.rst
ABSTOL = 1e-11
_environment = jinja2.Environment(loader=jinja2.PackageLoader("umpire_sheets", "decks"), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


def subckt_ports(netlist_text, cell):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text, re.M | re.I)
    if not found:
        raise ValueError(f"the prepared netlist has no subckt {cell}")
    return found.group(1).split()


@dataclass(frozen=True)
class Setup:
    """What stays fixed for one loaded circuit: cell, corner, kind and the files behind them."""

    kind: str
    cell: str
    corner: str
    vdd: float
    temp: float
    models: str
    netlist: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    pin: str
    related_pin: str = ""
    level: str = ""
    tmax_ps: float = TMAX_PS
    watch_inputs: bool = False
    storage: tuple[str, ...] = ()
    abstol: float | None = ABSTOL

    def saves(self):
        nodes = [f"v({pin.lower()})" for pin in self.outputs]
        if self.watch_inputs:
            nodes += [f"v({pin.lower()})" for pin in self.inputs]
        nodes += self.storage_vectors()
        if self.kind == "capacitance":
            nodes.append(f"i(v{self.pin.lower()})")
        return nodes

    def storage_vectors(self):
        """The storage nodes inside the cell instance, as ngspice names their vectors."""
        return [f"v(xdut.{node.lower()})" for node in self.storage]

    def vectors(self):
        names = [f"v({pin.lower()})" for pin in self.outputs]
        if self.watch_inputs:
            names += [f"v({pin.lower()})" for pin in self.inputs]
        names += self.storage_vectors()
        if self.kind == "capacitance":
            names.append(f"v{self.pin.lower()}#branch")
        return names

    def render(self, canonical=False, stimulus=None, load_ff=1.0, stop_ps=300.0, nodeset=(), save_all=False):
        """The deck, with paths as placeholders when canonical, so that its hash holds on any machine; nodeset
        holds (node, volts) pairs of a kept operating point, and save_all leaves every vector saved."""
        stimulus = stimulus or Stimulus({pin: 0 for pin in self.inputs})
        return _environment.get_template(f"{self.kind}.sp.j2").render(
            cell=self.cell, corner=self.corner, pin=self.pin, related_pin=self.related_pin, level=self.level,
            models="MODELS" if canonical else self.models, netlist="NETLIST" if canonical else self.netlist,
            temp=f"{self.temp:g}", vdd=f"{self.vdd:g}", inputs=self.inputs, outputs=self.outputs, ports=self.ports,
            pwl={pin: pwl_text(stimulus.pwl(pin, self.vdd)) for pin in self.inputs},
            load=f"{load_ff:.6g}", saves=[] if save_all else self.saves(), stop=f"{stop_ps:.6g}",
            tmax=f"{self.tmax_ps:g}", options="" if self.abstol is None else f" abstol={self.abstol:g}",
            stored=self.stored_lines(stimulus), nodeset=nodeset)

    def stored_lines(self, stimulus):
        """The stored state as (node, volts) for .ic, held through the operating point and let go at time zero."""
        return [(f"xdut.{node.lower()}", f"{level * self.vdd:g}") for node, level in stimulus.stored]

    def point_commands(self, levels, load_ff, stored=False):
        """The operating point at the time-zero levels: every source held at its level, then op. A stored state
        is held by .ic lines, which only a transient's own operating point honours, so there the point is the
        first time point of a 1 ps transient."""
        lines = [f"alter @v{pin.lower()}[pwl] = [ 0p {levels[pin] * self.vdd:.6g} ]" for pin in self.inputs]
        lines += [f"alter @cl{pin.lower()}[capacitance] = {load_ff:.6g}f" for pin in self.outputs]
        lines.append(f"tran 1p 1p 0 {self.tmax_ps:g}p" if stored else "op")
        return lines

    def commands(self, stimulus, load_ff, stop_ps):
        """Every altered value restated, then the transient."""
        lines = [f"alter @v{pin.lower()}[pwl] = [ {pwl_text(stimulus.pwl(pin, self.vdd))} ]" for pin in self.inputs]
        lines += [f"alter @cl{pin.lower()}[capacitance] = {load_ff:.6g}f" for pin in self.outputs]
        lines.append(f"tran 1p {stop_ps:.6g}p 0 {self.tmax_ps:g}p")
        return lines
