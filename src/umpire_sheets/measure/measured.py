import numpy as np

from . import criteria
from .checks import TAIL_PS, _order, _predict, _watch_ps
from .plan import CONSTRAINT_LOAD_FF, Prelude, capacitance_states, logic_of
from .runner import RunFailed, Unsettled
from .stimulus import PRELUDE_SLEW_PS, SETTLE_PS, Edge, place, ramp

# a delay run's window after its input edge: 1.5 times the predicted delay and transition plus 50 ps, doubled
# while the output has not reached its final band, three runs at most
WINDOW_SHARE = 1.5
WINDOW_MARGIN_PS = 50.0
WINDOW_TRIES = 3
CAPACITANCE_SLEW_PS = 20.0
# the quiet time after each capacitance edge: 200 ps, doubled while a pin current has not died away, three runs
# at most (SDFHx1's SE and SI need more than 200 ps; every other pin of the six cells settles within it)
CAPACITANCE_GAP_PS = 200.0
CAPACITANCE_TRIES = 3
SETTLED_PS = 50.0
SETTLED_SHARE = 0.002


def delay_window(delays, transitions, index, at, load_ff, slew_ps):
    """The window after the measured input edge: 1.5 times the delay and transition that the finished entries
    of the table predict, plus a margin; the long window where nothing can be predicted yet."""
    found_delay, found_slew = _predict(delays, index, at), _predict(transitions, index, at)
    if found_delay is None or found_slew is None or not found_delay > 0 or not found_slew > 0:
        return 2 * _watch_ps(load_ff, slew_ps) + TAIL_PS
    return WINDOW_SHARE * (found_delay + found_slew) + WINDOW_MARGIN_PS


def settled(time, values, vdd, rising, band=criteria.BAND):
    """Whether the output ends the run inside the band of its new rail."""
    return bool(len(values)) and bool(values[-1] >= (1 - band) * vdd if rising else values[-1] <= band * vdd)


def windowed(run, event_ps, window_ps, done, tries=WINDOW_TRIES):
    """Run over the window, and again with twice the window while the output has not settled, at most
    tries runs in all."""
    keys = []
    for attempt in range(tries):
        stop = event_ps + window_ps * 2 ** attempt
        key, waves = run(stop)
        keys.append(key)
        if done(waves):
            return keys, waves
    raise RunFailed(f"runs {', '.join(key[:12] for key in keys)}: the output is not in its final band "
                    f"{window_ps * 2 ** (tries - 1):g} ps after the input edge")


def delay(runner, job, windows=None):
    setup = runner.setup("delay", job)
    rising = job.group == "cell_rise"
    related_rising = job.related_rising
    initial = job.levels | {job.related_pin: 0 if related_rising else 1}
    slews, loads = job.index
    delays, transitions, trace = np.full((len(slews), len(loads)), np.nan), np.full((len(slews), len(loads)), np.nan), []
    vdd = runner.context.vdd
    for done, (i, j) in enumerate(_order(job.index)):
        runner.entries = (done, len(slews) * len(loads))
        # a prelude through the clock moves the loaded output, which must settle before the measured edge
        settle = SETTLE_PS + _watch_ps(loads[j], PRELUDE_SLEW_PS) if isinstance(job.prelude, Prelude) else SETTLE_PS
        drive, _ = place([Edge(job.related_pin, 0.0, related_rising, slews[i])], initial, job.prelude, settle)
        # the measured edge is the last; a prelude may have moved the same pin before it
        edge_s = drive.edges[-1].at_ps * 1e-12
        window = delay_window(delays, transitions, job.index, (i, j), loads[j], slews[i]) if windows is None else windows[i, j]

        def run(stop, drive=drive, load=loads[j]):
            return runner.waves(setup, drive, load, stop)

        def done(waves, edge_s=edge_s):
            time, values = runner.output(waves)
            found = criteria.delay_and_slew(time, values, vdd, edge_s, rising)
            return None not in found and settled(time, values, vdd, rising)

        keys, waves = windowed(run, drive.last_end(), window, done)
        found_delay, found_slew = criteria.delay_and_slew(*runner.output(waves), vdd, edge_s, rising)
        delays[i, j], transitions[i, j] = found_delay * 1e12, found_slew * 1e12
        trace.append({"at": [slews[i], loads[j]], "value": delays[i, j], "slew": transitions[i, j], "runs": keys})
    return delays, transitions, trace


def capacitance(runner, job):
    """Charge over swing of each edge of the pin in every side state; the rise row and the fall row."""
    setup = runner.setup("capacitance", job)
    slew = CAPACITANCE_SLEW_PS
    found, trace = {True: [], False: []}, []
    states = list(capacitance_states(logic_of(runner.context.cell), job.pin))
    for done, (levels, start, prelude) in enumerate(states):
        runner.entries = (done, len(states))
        first = Edge(job.pin, 0.0, not start, slew)

        def run(gap, levels=levels, start=start, prelude=prelude):
            second = Edge(job.pin, ramp(slew) + gap, bool(start), slew)
            drive, _ = place([first, second], levels | {job.pin: start}, prelude)
            stop = drive.last_end() + gap
            key, waves = runner.waves(setup, drive, CONSTRAINT_LOAD_FF, stop)
            edges = drive.on(job.pin)
            return key, lambda: list(zip(edges[-2:], edge_charges(waves["time"], waves[f"v{job.pin.lower()}#branch"],
                                                                  edges, stop)))

        keys, gap, charges = gapped(run)
        for edge, charge in charges:
            found[edge.rising].append(abs(charge) / runner.context.vdd * 1e15)
        trace.append({"at": [slew], "state": sorted(levels.items()), "start": start,
                      "prelude": list(prelude) if prelude else None, "gap": gap,
                      "value": [found[first.rising][-1], found[not first.rising][-1]], "runs": keys})
    return np.array([found[True], found[False]]), None, trace


def gapped(run, gap_ps=CAPACITANCE_GAP_PS, tries=CAPACITANCE_TRIES):
    """Run with the gap, and again with twice the gap while a pin current has not died away, at most tries runs.

    run(gap) returns the run's key and a function that gives its edges' charges or raises Unsettled.
    """
    keys = []
    for attempt in range(tries):
        gap = gap_ps * 2 ** attempt
        key, charges = run(gap)
        keys.append(key)
        try:
            return keys, gap, charges()
        except Unsettled as error:
            last = error
    raise RunFailed(f"runs {', '.join(key[:12] for key in keys)}: {last} with a gap of {gap:g} ps")


def edge_charges(time, current, edges, stop_ps):
    """The charge each of the last two edges draws, integrated from its start until just before the next
    edge (or the window's end); the current must have died away by then."""
    edges = edges[-2:]
    charges = []
    for at, edge in enumerate(edges):
        end = edges[at + 1].start if at + 1 < len(edges) else stop_ps
        window = (time >= edge.start * 1e-12) & (time <= end * 1e-12)
        charge = -np.trapezoid(current[window], time[window])
        tail = window & (time >= (end - SETTLED_PS) * 1e-12)
        late = -np.trapezoid(current[tail], time[tail])
        if not charge:
            raise RunFailed(f"the {'rising' if edge.rising else 'falling'} edge at {edge.at_ps:.4g} ps draws no charge")
        if abs(late) > SETTLED_SHARE * abs(charge):
            raise Unsettled(f"the pin current of the {'rising' if edge.rising else 'falling'} edge at {edge.at_ps:.4g} ps "
                            f"has not settled: {abs(late):.3g} C in the last {SETTLED_PS:g} ps of {abs(charge):.3g} C")
        charges.append(charge)
    return charges
