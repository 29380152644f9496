from dataclasses import dataclass

from . import paths
from .corners import corner
from .description import KitError
from .storage import Loop, _cell_statements

TT = corner("TT")

# force window and the spans read before and after it, in ps
FORCE_PS = 200.0
PULSE_PS = 40.0
BEFORE_PS = 190.0
SETTLED_PS = 300.0
STOP_PS = 400.0

# a level within this share of the supply from a rail is taken as that rail
RAIL_SHARE = 0.1


@dataclass(frozen=True)
class Phase:
    name: str
    clock: str
    # the role of a loop that holds its value under this clock, None where the latch is open
    role: str | None


@dataclass(frozen=True)
class Stimulus:
    output: str
    data: str
    held: dict
    inverting: bool
    phases: tuple

    def levels(self, value):
        return {**self.held, self.data: value}

    def shows(self, value):
        return value ^ self.inverting

    def phase(self, role):
        return next(phase for phase in self.phases if phase.role == role)


def _clock(*edges):
    level, points = edges[0], [f"0 {edges[0] * TT.vdd:g}"]
    for at in edges[1:]:
        points += [f"{at:g}p {level * TT.vdd:g}", f"{at + 10:g}p {(1 - level) * TT.vdd:g}"]
        level = 1 - level
    return " ".join(points)


# flip-flops capture D on a rising edge and hold it with CLK high (master) or CLK low (slave)
FLIP_FLOP = (Phase("CLK high", _clock(0, 40), "master"), Phase("CLK low", _clock(0, 40, 120), "slave"))
HIGH_LATCH = (Phase("CLK low", _clock(1, 60), "latch"), Phase("CLK high", _clock(0, 60), None))
LOW_LATCH = (Phase("CLK high", _clock(0, 60), "latch"), Phase("CLK low", _clock(1, 60), None))

# D, or ENA for the clock gate, is the value stored; GCLK shows the latched enable while CLK is high
STIMULI = {
    "DFFASRHQNx1": Stimulus("QN", "D", {"RESETN": 1, "SETN": 1}, True, FLIP_FLOP),
    "DFFHQNx2": Stimulus("QN", "D", {}, True, FLIP_FLOP),
    "SDFHx1": Stimulus("QN", "D", {"SE": 0, "SI": 0}, True, FLIP_FLOP),
    "DHLx1": Stimulus("Q", "D", {}, False, HIGH_LATCH),
    "DLLx1": Stimulus("Q", "D", {}, False, LOW_LATCH),
    "ICGx2": Stimulus("GCLK", "ENA", {"SE": 0}, False, LOW_LATCH),
}


def stimulus_of(cell):
    short = cell.split("_")[0]
    if short not in STIMULI:
        raise KitError(f"{cell}: no force stimulus, so its loops have no role; kit/force.py knows {', '.join(STIMULI)}")
    return STIMULI[short]


def ports_of(text, cell):
    return [word for word in _cell_statements(text, cell)[0][2:] if "=" not in word]


def forced_netlist(text, cell, node, rail):
    """The prepared netlist with a switch from node to rail inside the cell, closed by an extra last port FORCE."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} "))
    header = start
    while header + 1 < len(lines) and lines[header + 1].startswith("+"):
        header += 1
    end = next(number for number in range(header, len(lines)) if lines[number].lower().startswith(".ends"))
    lines[header] += " FORCE"
    lines.insert(end, f"sforce {node} {rail} FORCE VSS swforce")
    return "\n".join(lines) + "\n"


def deck(cell, ports, stimulus, value, clock, forced):
    vdd = TT.vdd
    sources = [f"vclk CLK 0 pwl({clock})"]
    sources += [f"v{pin.lower()} {pin} 0 {level * vdd:g}" for pin, level in stimulus.levels(value).items()]
    pulse = (f"pwl(0 0 {FORCE_PS:g}p 0 {FORCE_PS + 5:g}p {vdd:g} {FORCE_PS + PULSE_PS:g}p {vdd:g} "
             f"{FORCE_PS + PULSE_PS + 5:g}p 0)") if forced else "0"
    return "\n".join([
        f"storage node force of {cell}",
        f".include {paths.models_path(TT)}",
        ".include cell.sp",
        f".temp {TT.temp:g}",
        ".options klu method=gear",
        ".model swforce sw vt=0.35 vh=0.01 ron=100 roff=1e12",
        f"vdd VDD 0 {vdd:g}",
        "vss VSS 0 0",
        *sources,
        f"vforce FORCE 0 {pulse}",
        f"xdut {' '.join(ports)} FORCE {cell}",
        f"cl {stimulus.output} 0 1f",
        f".tran 1p {STOP_PS:g}p 0 2p",
        ".end",
    ]) + "\n"


def levels(batch, text, cell, stimulus, value, phase, nodes):
    """Every node's level and the output's just before the force window, from a run with the switch open."""
    (batch.folder / "cell.sp").write_text(forced_netlist(text, cell, nodes[0], "VSS"))
    wanted = {f"n{number}": f"find v(xdut.{node.lower()}) at={BEFORE_PS:g}p" for number, node in enumerate(nodes)}
    wanted["out"] = f"find v({stimulus.output}) at={BEFORE_PS:g}p"
    found = batch.run(deck(cell, ports_of(text, cell), stimulus, value, phase.clock, False), wanted, STOP_PS)
    return {node: found[f"n{number}"] for number, node in enumerate(nodes)}, found["out"]


def flips(batch, text, cell, stimulus, value, phase, node, high):
    """Whether pulling node to the opposite rail turns the output over for the rest of the run."""
    (batch.folder / "cell.sp").write_text(forced_netlist(text, cell, node, "VSS" if high else "VDD"))
    wanted = {
        "before": f"find v({stimulus.output}) at={BEFORE_PS:g}p",
        "low": f"min v({stimulus.output}) from={SETTLED_PS:g}p to={STOP_PS:g}p",
        "high": f"max v({stimulus.output}) from={SETTLED_PS:g}p to={STOP_PS:g}p",
    }
    found = batch.run(deck(cell, ports_of(text, cell), stimulus, value, phase.clock, True), wanted, STOP_PS)
    half = TT.vdd / 2
    return found["high"] < half if found["before"] > half else found["low"] > half


def rail_of(level):
    """1 or 0 for a level at a rail, None between them."""
    if abs(level - TT.vdd) < RAIL_SHARE * TT.vdd:
        return 1
    if abs(level) < RAIL_SHARE * TT.vdd:
        return 0
    return None


def find_roles(batch, text, cell, loops):
    """Each loop of a cell with its role and high node, from force runs with the data pin at 1."""
    stimulus = stimulus_of(cell)
    nodes = [node for loop in loops for node in loop]
    value = 1

    # node and output levels, and the phases in which a node turns the output over
    before, outputs, turned = {}, {}, {node: [] for node in nodes}
    for phase in stimulus.phases:
        before[phase.name], output = levels(batch, text, cell, stimulus, value, phase, nodes)
        outputs[phase.name] = rail_of(output)
        if outputs[phase.name] is None or phase.role and outputs[phase.name] != stimulus.shows(value):
            raise KitError(f"{cell} with {phase.name}: {stimulus.output} at {output:.3f} V before the force, "
                           f"not {stimulus.shows(value)} as {stimulus.data} = {value} sets")
        for node in nodes:
            level = rail_of(before[phase.name][node])
            if level is None:
                raise KitError(f"{cell} with {phase.name}: {node} at {before[phase.name][node]:.3f} V before the force, "
                               f"between the rails")
            if flips(batch, text, cell, stimulus, value, phase, node, level):
                turned[node].append(phase)

    # a loop holds under the one phase in which each of its nodes turns the output over
    found = []
    for loop in loops:
        phases = [phase for phase in stimulus.phases if phase.role and all(phase in turned[node] for node in loop)]
        if len(phases) != 1:
            shown = "; ".join(f"{node} with {', '.join(phase.name for phase in turned[node]) or 'no clock level'}"
                              for node in loop)
            raise KitError(f"{cell}: loop {', '.join(loop)} has no one role, as its nodes turn {stimulus.output} "
                           f"over as follows: {shown}")
        phase = phases[0]

        # the node at the output's level is the one high while the output shows 1
        shown = outputs[phase.name]
        high = [node for node in loop if rail_of(before[phase.name][node]) == shown]
        if len(high) != 1:
            raise KitError(f"{cell} with {phase.name}: {len(high)} nodes of loop {', '.join(loop)} stand at the "
                           f"level of {stimulus.output}, where one is wanted")
        found.append(Loop(phase.role, tuple(loop), high[0]))
    return found
