import re
import shutil
import subprocess

import pytest

from umpire_sheets.kit import paths
from umpire_sheets.kit.netlist import prepare
from umpire_sheets.liberty.interpolate import lookup
from umpire_sheets.liberty.reader import read_tables
from umpire_sheets.measure.stimulus import ramp

SAMPLE = "lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib"
CELL = "DFFASRHQNx1_ASAP7_75t_R"
SLEW_PS, LOAD_FF, AT_PS = 20.0, 2.88, 100.0
VDD = 0.7
DECK = """SETN to QN with RESETN held low, {cell} at TT
.include {models}
.include {netlist}
.temp 25
.options klu method=gear
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 {vdd}
vd D 0 0
vrst RESETN 0 0
vset SETN 0 pwl(0 {start} {begin}p {start} {end}p {stop})
xdut VSS VDD CLK D RESETN SETN QN {cell}
cq QN 0 {load}f
.tran 1p 400p 0 1p
.meas tran delay trig v(SETN) val={half} {edge}=1 targ v(QN) val={half} {edge}=1
.end
"""


def ngspice_delay(folder, rising):
    """SETN to QN at CLK high and D low, measured by ngspice's own .meas in a batch run outside the loaded session."""
    if not shutil.which("ngspice"):
        raise AssertionError("ngspice is not on PATH")
    netlist = prepare(CELL, paths.netlist_path(), folder)
    (folder / ".spiceinit").write_text(f"osdi {paths.osdi_path()}\n")
    levels = (0.0, VDD) if rising else (VDD, 0.0)
    (folder / "deck.sp").write_text(DECK.format(
        cell=CELL, models=paths.models_path("TT"), netlist=netlist, vdd=VDD, load=LOAD_FF, half=VDD / 2,
        start=levels[0], stop=levels[1], begin=AT_PS - ramp(SLEW_PS) / 2, end=AT_PS + ramp(SLEW_PS) / 2,
        edge="rise" if rising else "fall"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.search(r"^delay\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise AssertionError(f"ngspice gave no delay (status {done.returncode}): {done.stdout[-400:]}{done.stderr[-400:]}")
    return float(found.group(1)) * 1e12


@pytest.mark.parametrize("timing_type, group, rising", [("preset", "cell_rise", True), ("clear", "cell_fall", False)])
def test_setn_with_resetn_low_against_a_batch_run(tmp_path, timing_type, group, rising):
    # signoff's own simulation cannot reach states with both asynchronous pins asserted, so these arcs get a second computation here
    table = read_tables(SAMPLE, CELL)[("QN", "SETN", timing_type, "(CLK * !RESETN)", group)]
    written = lookup(table, SLEW_PS, LOAD_FF)
    direct = ngspice_delay(tmp_path, rising)
    assert 20.0 < direct < 120.0
    assert written == pytest.approx(direct, rel=0.02)
