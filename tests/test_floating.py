import hashlib
from pathlib import Path

import pytest

from umpire_sheets.kit import netlist, paths

CASES = Path(__file__).parent / "cases" / "netlist"
SDFH = "SDFHx1_ASAP7_75t_R"
SCAN_STACK = ("noxref_15", "noxref_17", "noxref_21")
# a value besides the module's, so that the rule is checked even where the module adds nothing
OTHER_FF = 0.05

# sha256 of each prepared netlist as made before floating nets were tied down
UNCHANGED = {
    "DFFASRHQNx1_ASAP7_75t_R": "ff165ae0d6087e4c3538b364e8714e8684427b711b76410fa15f2835afa2d0c8",
    "DFFHQNx2_ASAP7_75t_R": "4b7e5726a2f19d164ecf0a1d81751a8b04652c077b397cd412879e0fa0ff8af9",
    "DHLx1_ASAP7_75t_R": "79b0f73f2df922f5dd8502a0b05d52ec7414d5334c47d76a7953644bae549df7",
    "DLLx1_ASAP7_75t_R": "ce60bd746d6f4c9bd30820cbb5ebd30cc0b0727920de233bc4a5eb4b0ce61e12",
    "ICGx2_ASAP7_75t_R": "469c122081c4d8aeb52810e4bc9e80219ceb70391aae3b093b4797e976cf9b99",
}
SDFH_BEFORE = "8ccc0f800cf947be32746b583be1cbb9cfeb8db1e8c3d3bf00ffea005f79d0f5"

NAND_HEAD = [
    ".subckt PM_NANDTEST_ASAP7_75t_R%A vss 4 3 1",
    "c1 1 vss 0.001f $X=0.081 $Y=0.135",
    "r1 4 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1",
    "r2 3 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1",
    ".ends",
    ".subckt PM_NANDTEST_ASAP7_75t_R%B vss 4 3 1",
    "c1 1 vss 0.001f $X=0.135 $Y=0.135",
    "r1 4 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1",
    "r2 3 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1",
    ".ends",
    ".subckt NANDTEST_ASAP7_75t_R VSS VDD A B Y",
    "NM0 Y N_M0_g noxref_5 VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027",
    "NM1 noxref_5 N_M1_g VSS VSS nmos_rvt L=2e-08",
    "+ nfin=3 $X=0.125 $Y=0.027",
    "NM2 Y N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=2 $X=0.071 $Y=0.189",
    "NM3 Y N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=2 $X=0.125 $Y=0.189",
    "x_PM_NANDTEST_ASAP7_75t_R%A vss A N_M0_g N_M2_g",
    "+ PM_NANDTEST_ASAP7_75t_R%A",
    "x_PM_NANDTEST_ASAP7_75t_R%B vss B N_M1_g N_M3_g PM_NANDTEST_ASAP7_75t_R%B",
    "cc_1 N_M0_g N_M1_g 0.0002f $X=0.098 $Y=0.135",
]


@pytest.fixture(scope="module")
def kit_netlist():
    return paths.netlist_path().read_text(), paths.shown(paths.netlist_path())


def prepared_hash(kit_netlist, cell, **keywords):
    text, source = kit_netlist
    return hashlib.sha256(netlist.prepare_text(text, cell, source, **keywords).encode()).hexdigest()


def cell_block(lines, cell):
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell} ")))
    return lines[start:lines.index(".ends", start) + 1]


def capacitor_lines(lines, net):
    return [line for line in lines if line[:1] in "cC" and net in line.split()[1:3]]


# kit cells

def test_the_studied_value_keeps_the_kit_netlist(kit_netlist):
    # the study in doc/floating.rst chose no capacitor
    assert netlist.FLOATING_FF == 0
    assert prepared_hash(kit_netlist, SDFH) == SDFH_BEFORE


@pytest.mark.parametrize("floating_ff", [OTHER_FF, 0.0001])
def test_scan_stack_nets_get_one_capacitor(kit_netlist, floating_ff):
    text, source = kit_netlist
    lines = netlist.prepare_text(text, SDFH, source, floating_ff=floating_ff).splitlines()
    block = cell_block(lines, SDFH)
    added = [line for line in lines if line.startswith("cfloat_")]

    assert len(added) == len(SCAN_STACK)
    for net in SCAN_STACK:
        found = capacitor_lines(lines, net)
        assert len(found) == 1
        name, first, second, value = found[0].split()
        assert (name, first, second) == (f"cfloat_{net}", net, "VSS")
        assert float(value) == pytest.approx(floating_ff * 1e-15, rel=1e-9)
        assert found[0] in block[:-1]
    assert netlist.floating_nets(block) == []


def test_scan_stack_nets_found(kit_netlist):
    text, source = kit_netlist
    block = cell_block(netlist.prepare_text(text, SDFH, source, floating_ff=0).splitlines(), SDFH)
    assert sorted(netlist.floating_nets(block)) == list(SCAN_STACK)


@pytest.mark.parametrize("floating_ff", [netlist.FLOATING_FF, OTHER_FF], ids=["module", "other"])
@pytest.mark.parametrize("cell", sorted(UNCHANGED))
def test_other_cells_unchanged(kit_netlist, cell, floating_ff):
    assert prepared_hash(kit_netlist, cell, floating_ff=floating_ff) == UNCHANGED[cell]


def test_no_capacitance_keeps_the_kit_netlist(kit_netlist):
    assert prepared_hash(kit_netlist, SDFH, floating_ff=0) == SDFH_BEFORE


def test_prepare_writes_the_chosen_value(tmp_path):
    path = netlist.prepare(SDFH, paths.netlist_path(), tmp_path, floating_ff=0.01)
    assert "cfloat_noxref_17 noxref_17 VSS 1e-17" in path.read_text().splitlines()


# made-up netlists

def test_bare_net_gets_its_capacitor():
    text = (CASES / "bare_net.sp").read_text()
    lines = netlist.prepare_text(text, "NANDTEST_ASAP7_75t_R", "bare_net.sp", floating_ff=OTHER_FF).splitlines()
    assert lines == ["* NANDTEST_ASAP7_75t_R from bare_net.sp", *NAND_HEAD, "cfloat_noxref_5 noxref_5 VSS 5e-17", ".ends"]


@pytest.mark.parametrize("floating_ff", [netlist.FLOATING_FF, OTHER_FF], ids=["module", "other"])
def test_covered_net_is_unchanged(floating_ff):
    text = (CASES / "covered_net.sp").read_text()
    lines = netlist.prepare_text(text, "NANDTEST_ASAP7_75t_R", "covered_net.sp", floating_ff=floating_ff).splitlines()
    assert lines == ["* NANDTEST_ASAP7_75t_R from covered_net.sp", *NAND_HEAD,
                     "cc_2 noxref_5 N_M1_g 0.0001f $X=0.098 $Y=0.027", ".ends"]
