from pathlib import Path

import pytest

from umpire_sheets.gates.sweep import Batch
from umpire_sheets.kit import force, netlist, paths, storage

STORAGE = Path(__file__).parents[1] / "lib" / "storage_nodes.toml"
FLAVOUR = "_ASAP7_75t_R"

# With D at 1 and CLK high, pulling the slave's node beside the master-to-slave transmission gate low drives the
# closed master through the open gate, so the output turns over under the master's clock level as well.
BACK_DRIVEN = {
    ("DFFASRHQNx1", 1): {"N_M9_d"},
    ("DFFHQNx2", 1): {"N_M7_d"},
    ("SDFHx1", 1): {"N_M10_d"},
}


def setup(short, tmp_path):
    cell = short + FLAVOUR
    text = netlist.prepare(cell, paths.netlist_path(), tmp_path).read_text()
    return cell, text, storage.loop_roles(STORAGE, cell, text), Batch(paths.osdi_path(), tmp_path / "runs")


def at_rail(level, short, where):
    found = force.rail_of(level)
    assert found is not None, f"{short} {where} at {level:.3f} V"
    return found


@pytest.mark.parametrize("short", list(force.STIMULI))
@pytest.mark.parametrize("value", [0, 1])
def test_each_loop_turns_the_output_over_under_its_own_clock_level(short, value, tmp_path):
    cell, text, loops, batch = setup(short, tmp_path)
    stimulus = force.STIMULI[short]
    nodes = [node for loop in loops for node in loop.nodes]

    # the nodes that turn the output over, by clock level
    turned = {}
    for phase in stimulus.phases:
        before, output = force.levels(batch, text, cell, stimulus, value, phase, nodes)
        at_rail(output, short, f"{stimulus.output} with {phase.name}")
        turned[phase] = {node for node in nodes if force.flips(batch, text, cell, stimulus, value, phase, node,
                                                               at_rail(before[node], short, f"{node} with {phase.name}"))}

    for loop in loops:
        own = stimulus.phase(loop.role)
        assert turned[own] >= set(loop.nodes), f"{short} {stimulus.data}={value}: {loop} with {own.name}"
        for phase in stimulus.phases:
            if phase != own:
                assert not turned[phase] >= set(loop.nodes), f"{short} {stimulus.data}={value}: {loop} with {phase.name}"

    strays = {node for loop in loops for phase in stimulus.phases if phase.role != loop.role
              for node in loop.nodes if node in turned[phase]}
    assert strays == BACK_DRIVEN.get((short, value), set())


@pytest.mark.parametrize("short", list(force.STIMULI))
def test_high_node_is_high_while_the_cell_stores_1(short, tmp_path):
    cell, text, loops, batch = setup(short, tmp_path)
    stimulus = force.STIMULI[short]

    for value in (0, 1):
        for loop in loops:
            phase = stimulus.phase(loop.role)
            before, output = force.levels(batch, text, cell, stimulus, value, phase, list(loop.nodes))
            stored = at_rail(output, short, f"{stimulus.output} with {phase.name}")
            assert stored == stimulus.shows(value), f"{short} {stimulus.data}={value} with {phase.name}: {output:.3f} V"
            for node in loop.nodes:
                level = at_rail(before[node], short, f"{node} with {phase.name}")
                assert level == (stored if node == loop.high else 1 - stored), \
                    f"{short} {stimulus.data}={value} with {phase.name}: {node} at {before[node]:.3f} V"
