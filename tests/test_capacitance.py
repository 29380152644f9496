import concurrent.futures
import multiprocessing
import os

import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.measure import jobs
from umpire_sheets.measure.jobs import RunFailed, edge_charges
from umpire_sheets.measure.plan import CONSTRAINT_LOAD_FF, Job
from umpire_sheets.measure.stimulus import Edge, place, ramp
from umpire_sheets.spice.session import Session

DFF = "DFFASRHQNx1_ASAP7_75t_R"
STEP_S = 0.01e-12
EDGES = [Edge("D", 100.0, True, 20.0), Edge("D", 500.0, False, 20.0)]


def pin_current(late_share):
    """1 fC drawn right after each edge, then a late charge that is the given share of the edge's total
    in the last 50 ps before the next edge (or the window's end at 900 ps)."""
    time = np.arange(0.0, 900e-12 + STEP_S / 2, STEP_S)
    current = np.zeros_like(time)
    late = late_share * 1e-15 / (1 - late_share)
    for edge, end in ((EDGES[0], EDGES[1].start), (EDGES[1], 900.0)):
        sign = -1.0 if edge.rising else 1.0
        current[(time >= edge.start * 1e-12) & (time < (edge.start + 10.0) * 1e-12)] = sign * 1e-15 / 10e-12
        current[(time >= (end - 40.0) * 1e-12) & (time < (end - 10.0) * 1e-12)] = sign * late / 30e-12
    return time, current


def test_settled_edges_give_their_charge():
    time, current = pin_current(0.0019)
    rise, fall = edge_charges(time, current, EDGES, 900.0)
    assert rise == pytest.approx(1e-15 / (1 - 0.0019), rel=1e-3)
    assert fall == pytest.approx(-1e-15 / (1 - 0.0019), rel=1e-3)


def test_current_still_flowing_fails():
    with pytest.raises(RunFailed, match="has not settled"):
        edge_charges(*pin_current(0.0021), EDGES, 900.0)


def test_no_current_fails():
    time = np.linspace(0.0, 900e-12, 901)
    with pytest.raises(RunFailed):
        edge_charges(time, np.zeros_like(time), EDGES, 900.0)


def measured(added_ff):
    """Charge over swing of a D rise and fall with CLK low and the flop holding QN low, with a capacitor
    of added_ff at the pin."""
    setting = char.Setting("TT", [DFF], cache_path="build/no-cache.sqlite")
    context = setting.context(DFF)
    session = Session(context.osdi, f"build/run/capacitance-check-{os.getpid()}")
    job = Job("D/capacitance", "capacitance", "D", "", "", "capacitance", None, None, (), "", ())
    setup = jobs.Runner(context, session, None).setup("capacitance", job)
    edges = [Edge("D", 0.0, True, 20.0), Edge("D", ramp(20.0) + jobs.CAPACITANCE_GAP_PS, False, 20.0)]
    drive, _ = place(edges, {"CLK": 0, "D": 0, "RESETN": 1, "SETN": 1}, ("SETN", 0))
    stop = drive.last_end() + jobs.CAPACITANCE_GAP_PS
    deck = setup.render(stimulus=drive, load_ff=CONSTRAINT_LOAD_FF, stop_ps=stop)
    if added_ff:
        deck = deck.replace("* cell and load\n", f"* cell and load\ncadded D 0 {added_ff:g}f\n")
    run = session.run(deck, setup.commands(drive, CONSTRAINT_LOAD_FF, stop), stop * 1e-12, setup.vectors())
    assert run.ok, run.message
    charges = edge_charges(run.waves["time"], run.waves["vd#branch"], drive.on("D"), stop)
    return [abs(charge) / context.vdd * 1e15 for charge in charges]


def test_an_added_femtofarad_reads_back():
    # each in a child of its own, because libngspice allows one session per process
    context = multiprocessing.get_context("spawn")
    found = []
    for added in (0.0, 1.0):
        with concurrent.futures.ProcessPoolExecutor(1, mp_context=context) as pool:
            found.append(pool.submit(measured, added).result())
    for plain, loaded in zip(*found):
        assert 0.3 < plain < 0.8
        assert loaded - plain == pytest.approx(1.0, rel=0.02)
