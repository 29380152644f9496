from dataclasses import dataclass
from pathlib import Path

import pytest

from umpire_sheets.gates.sweep import Batch
from umpire_sheets.kit import netlist, paths, storage
from umpire_sheets.kit.corners import corner

STORAGE = Path(__file__).parents[1] / "lib" / "storage_nodes.toml"
FLAVOUR = "_ASAP7_75t_R"
TT = corner("TT")

# force window and the spans read before and after it, in ps
FORCE_PS = 200.0
PULSE_PS = 40.0
BEFORE_PS = 190.0
SETTLED_PS = 300.0
STOP_PS = 400.0


@dataclass(frozen=True)
class Stimulus:
    output: str
    held: dict
    # clock waveforms that close the loops, tried in turn
    clocks: dict


def _clock(*edges):
    level, points = edges[0], [f"0 {edges[0] * TT.vdd:g}"]
    for at in edges[1:]:
        points += [f"{at:g}p {level * TT.vdd:g}", f"{at + 10:g}p {(1 - level) * TT.vdd:g}"]
        level = 1 - level
    return " ".join(points)


# flip-flops capture D on a rising edge and hold it with CLK high (master) or CLK low (slave)
FLIP_FLOP = {"CLK high": _clock(0, 40), "CLK low": _clock(0, 40, 120)}
STIMULI = {
    "DFFASRHQNx1": Stimulus("QN", {"D": 1, "RESETN": 1, "SETN": 1}, FLIP_FLOP),
    "DFFHQNx2": Stimulus("QN", {"D": 1}, FLIP_FLOP),
    "SDFHx1": Stimulus("QN", {"SE": 0, "D": 1, "SI": 0}, FLIP_FLOP),
    "DHLx1": Stimulus("Q", {"D": 1}, {"CLK low": _clock(1, 60)}),
    "DLLx1": Stimulus("Q", {"D": 1}, {"CLK high": _clock(0, 60)}),
    "ICGx2": Stimulus("GCLK", {"ENA": 1, "SE": 0}, {"CLK high": _clock(0, 60)}),
}


def forced_netlist(text, cell, node, rail):
    """The prepared netlist with a switch from node to rail inside the cell, closed by an extra port FORCE."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} "))
    end = next(number for number in range(start, len(lines)) if lines[number].lower().startswith(".ends"))
    lines[start] += " FORCE"
    lines.insert(end, f"sforce {node} {rail} FORCE VSS swforce")
    return "\n".join(lines) + "\n"


def deck(cell, ports, stimulus, clock, forced):
    vdd = TT.vdd
    sources = [f"vclk CLK 0 pwl({clock})"]
    sources += [f"v{pin.lower()} {pin} 0 {level * vdd:g}" for pin, level in stimulus.held.items()]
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


def levels(batch, text, cell, ports, stimulus, clock, nodes):
    """Every node's level and the output's just before the force window, from a run with the switch open."""
    (batch.folder / "cell.sp").write_text(forced_netlist(text, cell, nodes[0], "VSS"))
    wanted = {f"n{number}": f"find v(xdut.{node.lower()}) at={BEFORE_PS:g}p" for number, node in enumerate(nodes)}
    wanted["out"] = f"find v({stimulus.output}) at={BEFORE_PS:g}p"
    found = batch.run(deck(cell, ports, stimulus, clock, False), wanted, STOP_PS)
    return {node: found[f"n{number}"] for number, node in enumerate(nodes)}, found["out"]


def flips(batch, text, cell, ports, stimulus, clock, node, high):
    """Whether pulling node to the opposite rail turns the output over for the rest of the run."""
    (batch.folder / "cell.sp").write_text(forced_netlist(text, cell, node, "VSS" if high else "VDD"))
    wanted = {
        "before": f"find v({stimulus.output}) at={BEFORE_PS:g}p",
        "low": f"min v({stimulus.output}) from={SETTLED_PS:g}p to={STOP_PS:g}p",
        "high": f"max v({stimulus.output}) from={SETTLED_PS:g}p to={STOP_PS:g}p",
    }
    found = batch.run(deck(cell, ports, stimulus, clock, True), wanted, STOP_PS)
    half = TT.vdd / 2
    return found["high"] < half if found["before"] > half else found["low"] > half


def ports_of(text, cell):
    line = next(line for line in text.splitlines() if line.lower().startswith(f".subckt {cell.lower()} "))
    return line.split()[2:]


@pytest.mark.parametrize("short", list(STIMULI))
def test_forcing_each_node_flips_the_output(short, tmp_path):
    cell = short + FLAVOUR
    stimulus = STIMULI[short]
    text = netlist.prepare(cell, paths.netlist_path(), tmp_path).read_text()
    nodes = storage.load(STORAGE, cell, text)
    ports = ports_of(text, cell)
    batch = Batch(paths.osdi_path(), tmp_path / "runs")

    # the clock level under which each node turned the output over
    results = {}
    for name, clock in stimulus.clocks.items():
        before, output = levels(batch, text, cell, ports, stimulus, clock, nodes)
        assert min(abs(output), abs(output - TT.vdd)) < 0.1 * TT.vdd, f"{short} {name}: output at {output:.3f} V"
        for node in nodes:
            if results.get(node):
                continue
            assert min(abs(before[node]), abs(before[node] - TT.vdd)) < 0.1 * TT.vdd, \
                f"{short} {name}: {node} at {before[node]:.3f} V before the force"
            flipped = flips(batch, text, cell, ports, stimulus, clock, node, before[node] > TT.vdd / 2)
            results[node] = name if flipped else None

    kept = [node for node, name in results.items() if not name]
    assert not kept, f"{short}: forcing {', '.join(kept)} left {stimulus.output} as it was"
