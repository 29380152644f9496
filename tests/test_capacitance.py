import concurrent.futures
import multiprocessing
import os

import numpy as np
import pytest

from umpire_sheets import char
from umpire_sheets.measure import measured
from umpire_sheets.measure.runner import RunFailed, Runner, Unsettled
from umpire_sheets.measure.measured import edge_charges, gapped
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
    with pytest.raises(Unsettled, match="has not settled"):
        edge_charges(*pin_current(0.0021), EDGES, 900.0)


def test_no_current_fails():
    time = np.linspace(0.0, 900e-12, 901)
    with pytest.raises(RunFailed, match="draws no charge"):
        edge_charges(time, np.zeros_like(time), EDGES, 900.0)


def settling_after(needed_ps):
    """A run whose pin current dies away only with a gap of at least needed_ps; it records the gaps run."""
    gaps = []

    def run(gap):
        gaps.append(gap)

        def charges():
            if gap < needed_ps:
                raise Unsettled(f"the pin current of the rising edge at 22.5 ps has not settled at {gap:g} ps")
            return [1.0, -1.0]
        return f"key{gap:g}", charges
    return run, gaps


@pytest.mark.parametrize("needed, gaps", [(200.0, [200.0]), (200.5, [200.0, 400.0]), (400.0, [200.0, 400.0]),
                                          (400.5, [200.0, 400.0, 800.0]), (800.0, [200.0, 400.0, 800.0])])
def test_the_gap_doubles_while_the_current_flows(needed, gaps):
    run, ran = settling_after(needed)
    keys, gap, charges = gapped(run)
    assert ran == gaps and gap == gaps[-1] and keys == [f"key{value:g}" for value in gaps] and charges == [1.0, -1.0]


def test_a_third_unsettled_run_fails():
    run, ran = settling_after(800.5)
    with pytest.raises(RunFailed, match="key200, key400, key800: .* with a gap of 800 ps"):
        gapped(run)
    assert ran == [200.0, 400.0, 800.0]


def test_a_failure_other_than_an_unsettled_current_is_not_run_again():
    def run(gap):
        def charges():
            raise RunFailed("the rising edge at 22.5 ps draws no charge")
        return "key", charges
    with pytest.raises(RunFailed, match="draws no charge"):
        gapped(run)


def measured(added_ff, gap=measured.CAPACITANCE_GAP_PS):
    """Charge over swing of a D rise and fall with CLK low and the flop holding QN low, with a capacitor
    of added_ff at the pin, and the given quiet time after each edge."""
    setting = char.Setting("TT", [DFF], cache_path="build/no-cache.sqlite")
    context = setting.context(DFF)
    session = Session(context.osdi, f"build/run/capacitance-check-{os.getpid()}")
    job = Job("D/capacitance", "capacitance", "D", "", "", "capacitance", None, None, (), "", ())
    setup = Runner(context, session, None).setup("capacitance", job)
    edges = [Edge("D", 0.0, True, 20.0), Edge("D", ramp(20.0) + gap, False, 20.0)]
    drive, _ = place(edges, {"CLK": 0, "D": 0, "RESETN": 1, "SETN": 1}, ("SETN", 0))
    stop = drive.last_end() + gap
    deck = setup.render(stimulus=drive, load_ff=CONSTRAINT_LOAD_FF, stop_ps=stop)
    if added_ff:
        deck = deck.replace("* cell and load\n", f"* cell and load\ncadded D 0 {added_ff:g}f\n")
    run = session.run(deck, setup.commands(drive, CONSTRAINT_LOAD_FF, stop), stop * 1e-12, setup.vectors())
    assert run.ok, run.message
    charges = edge_charges(run.waves["time"], run.waves["vd#branch"], drive.on("D"), stop)
    return [abs(charge) / context.vdd * 1e15 for charge in charges]


def each_in_a_child(*calls):
    # each in a child of its own, because libngspice allows one session per process
    context = multiprocessing.get_context("spawn")
    found = []
    for call in calls:
        with concurrent.futures.ProcessPoolExecutor(1, mp_context=context) as pool:
            found.append(pool.submit(measured, *call).result())
    return found


def test_the_short_gap_counts_all_but_a_hundredth_of_the_long_gaps_charge():
    # the charge a 200 ps gap leaves uncounted against the 600 ps gap that every run had before
    short, long = each_in_a_child((0.0, 200.0), (0.0, 600.0))
    for edge, (found, reference) in enumerate(zip(short, long)):
        assert reference * 0.99 <= found <= reference, (edge, found, reference)


def test_an_added_femtofarad_reads_back():
    found = each_in_a_child((0.0,), (1.0,))
    for plain, loaded in zip(*found):
        assert 0.3 < plain < 0.8
        assert loaded - plain == pytest.approx(1.0, rel=0.02)
