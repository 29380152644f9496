from pathlib import Path

import pytest

from umpire_sheets import char, cli
from umpire_sheets.kit import netlist, paths, storage
from umpire_sheets.kit.description import KitError

CASES = Path(__file__).parent / "cases" / "storage"
ROOT = Path(__file__).parents[1]
COMMITTED = ROOT / "lib" / "storage_nodes.toml"


def case(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    cells = char.read_cells(ROOT / "lib" / "cells.txt")
    return {cell: netlist.prepare(cell, paths.netlist_path(), folder).read_text() for cell in cells}


def one_line(error):
    return "\n" not in str(error.value)


# the rule on made-up netlists

def test_cross_coupled_pair_is_one_loop():
    assert storage.loops(case("pair.sp"), "PAIR") == [["N_M0_d", "N_M2_d"]]


def test_transmission_gate_keeps_two_loops_apart():
    assert storage.loops(case("joined.sp"), "JOINED") == [["b1", "a1"], ["b2", "a2"]]


def test_inverter_chain_is_refused():
    with pytest.raises(KitError, match="CHAIN: no cross-coupled loop") as error:
        storage.loops(case("chain.sp"), "CHAIN")
    assert one_line(error)


def test_missing_cell_is_refused():
    with pytest.raises(KitError, match="no .subckt LATCH") as error:
        storage.loops(case("pair.sp"), "LATCH")
    assert one_line(error)


# the kit cells

def test_floating_capacitors_change_nothing(prepared):
    cell = "SDFHx1_ASAP7_75t_R"
    text = prepared[cell]
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = next(number for number in range(start, len(lines)) if lines[number].startswith(".ends"))
    floating = [f"cfloat{number} {node} VSS 1e-18" for number, node in
                enumerate(("noxref_15", "noxref_17", "noxref_21"))]
    changed = "\n".join(lines[:end] + floating + lines[end:]) + "\n"
    assert storage.loops(changed, cell) == storage.loops(text, cell)


def test_flip_flops_have_master_and_slave(prepared):
    found = {cell: storage.loops(text, cell) for cell, text in prepared.items()}
    assert {cell: [len(loop) for loop in loops] for cell, loops in found.items()} == {
        "DFFASRHQNx1_ASAP7_75t_R": [2, 2],
        "DFFHQNx2_ASAP7_75t_R": [2, 2],
        "SDFHx1_ASAP7_75t_R": [2, 2],
        "DHLx1_ASAP7_75t_R": [2],
        "DLLx1_ASAP7_75t_R": [2],
        "ICGx2_ASAP7_75t_R": [2],
    }


def test_committed_file_is_current(prepared):
    found = {cell: storage.loop_roles(COMMITTED, cell, text) for cell, text in prepared.items()}
    assert {cell: [list(loop.nodes) for loop in loops] for cell, loops in found.items()} == \
        {cell: storage.loops(text, cell) for cell, text in prepared.items()}, \
        "lib/storage_nodes.toml is stale; run `umpire-sheets storage`"
    assert COMMITTED.read_text() == storage.render(found), "lib/storage_nodes.toml is stale; run `umpire-sheets storage`"


def test_command_writes_the_committed_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "storage_nodes.toml"
    assert cli.main(["storage", "--cells", str(ROOT / "lib" / "cells.txt"), "--out", str(out)]) == 0
    assert out.read_text() == COMMITTED.read_text()


def test_every_node_is_in_its_netlist(prepared):
    for cell, text in prepared.items():
        names = storage.load(COMMITTED, cell, text)
        assert names == [name for loop in storage.loops(text, cell) for name in loop]


# the storage file

def test_load_reads_every_loop():
    path = CASES / "roles.toml"
    assert storage.load(path, "JOINED", case("joined.sp")) == ["b1", "a1", "b2", "a2"]
    assert storage.load(path, "PAIR") == ["N_M0_d", "N_M2_d"]


def test_loop_roles_reads_each_loop_in_file_order():
    path = CASES / "roles.toml"
    assert storage.loop_roles(path, "JOINED", case("joined.sp")) == [
        storage.Loop("master", ("b1", "a1"), "a1"),
        storage.Loop("slave", ("b2", "a2"), "b2"),
    ]
    assert storage.loop_roles(path, "PAIR") == [storage.Loop("latch", ("N_M0_d", "N_M2_d"), "N_M2_d")]


def test_render_writes_what_loop_roles_reads(tmp_path):
    path = tmp_path / "storage.toml"
    found = {cell: storage.loop_roles(CASES / "roles.toml", cell) for cell in ("JOINED", "PAIR")}
    path.write_text(storage.render(found))
    assert {cell: storage.loop_roles(path, cell) for cell in found} == found
    assert storage.load(path, "JOINED") == ["b1", "a1", "b2", "a2"]


LOOPS = 'loops = [["b1", "a1"], ["b2", "a2"]]\n'


@pytest.mark.parametrize("text, message", [
    (LOOPS + 'high = ["a1", "b2"]\n', "has no roles"),
    (LOOPS + 'roles = ["master", "slave"]\n', "has no high"),
    (LOOPS + 'roles = ["master"]\nhigh = ["a1", "b2"]\n', "roles must be a list of names, one for each loop"),
    (LOOPS + 'roles = "master"\nhigh = ["a1", "b2"]\n', "roles must be a list of names, one for each loop"),
    (LOOPS + 'roles = ["master", "slave"]\nhigh = ["a1", "b2", "a2"]\n', "high must be a list of names, one for each loop"),
    (LOOPS + 'roles = ["master", "keeper"]\nhigh = ["a1", "b2"]\n', "role 'keeper' of loop 2 is none of master, slave, latch"),
    (LOOPS + 'roles = ["master", 2]\nhigh = ["a1", "b2"]\n', "roles must be a list of names, one for each loop"),
    (LOOPS + 'roles = ["master", "slave"]\nhigh = ["a2", "b2"]\n', r"high node 'a2' is not in loop 1 \(b1, a1\)"),
], ids=["no roles", "no high", "short roles", "flat roles", "long high", "unknown role", "number", "high elsewhere"])
def test_bad_roles_are_refused(tmp_path, text, message):
    path = tmp_path / "storage.toml"
    path.write_text("[JOINED]\n" + text)
    with pytest.raises(KitError, match=message) as error:
        storage.loop_roles(path, "JOINED", case("joined.sp"))
    assert one_line(error)
    assert storage.load(path, "JOINED") == ["b1", "a1", "b2", "a2"]


@pytest.mark.parametrize("text, message", [
    (None, "no storage node file"),
    ("[PAIR]\nloops = [[\"N_M0_d\", \n", "storage.toml"),
    ("[PAIR]\nloops = [\"N_M0_d\", \"N_M2_d\"]\n", "list of lists of node names"),
    ("[PAIR]\nloops = []\n", "list of lists of node names"),
    ("[CHAIN]\nloops = [[\"N_M0_d\"]]\n", "no storage nodes for PAIR"),
    ("[PAIR]\nloops = [[\"N_M0_d\", \"N_M9_d\"]]\n", "names node N_M9_d, which the netlist of PAIR lacks"),
], ids=["missing", "garbled", "flat", "empty", "no entry", "wrong node"])
def test_bad_storage_file_is_refused(tmp_path, text, message):
    path = tmp_path / "storage.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KitError, match=message) as error:
        storage.load(path, "PAIR", case("pair.sp"))
    assert one_line(error)


def test_unreadable_storage_file_is_refused(tmp_path):
    path = tmp_path / "storage.toml"
    path.write_bytes(b"[PAIR]\nloops = [[\"\xff\"]]\n")
    with pytest.raises(KitError, match="cannot be read") as error:
        storage.load(path, "PAIR")
    assert one_line(error)


@pytest.mark.parametrize("text", [None, "[DHLx1_ASAP7_75t_R\nloops = 3\n", '[DHLx1_ASAP7_75t_R]\nloops = [["N_M3_d", "N_M99_d"]]\n'])
def test_a_build_stops_on_a_bad_storage_file_before_any_run(tmp_path, text):
    path = tmp_path / "storage_nodes.toml"
    if text is not None:
        path.write_text(text)
    setting = char.Setting("TT", ["DHLx1_ASAP7_75t_R"], cache_path=str(tmp_path / "cache.sqlite"), storage_path=str(path))
    with pytest.raises(KitError) as error:
        setting.context("DHLx1_ASAP7_75t_R")
    assert "\n" not in str(error.value)
    assert not (tmp_path / "cache.sqlite").exists()
