import dataclasses
from dataclasses import dataclass

from .logic import minterms, when_states
from .stimulus import Prelude

CONSTRAINT_LOAD_FF = 1.44
ASYNC_TYPES = ("recovery_rising", "removal_rising")
CLOCKED_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
DELAY_TYPES = ("rising_edge", "falling_edge", "preset", "clear", "combinational", "combinational_fall", "combinational_rise")
# a one-edge combinational arc is the same measurement as the matching group of the plain arc
MEASURED_AS = {"combinational_fall": "combinational", "combinational_rise": "combinational"}

# the cell classes, kept in their own module and named here for every caller of the plan
from .classes import (PLANNED, Flop, Gate, Latch, PlanError, cell_class, check_class, flop_of, gate_of,  # noqa: F401
                      latch_of, logic_of, statetable_rows)


@dataclass(frozen=True)
class Job:
    """One table: searched or measured entry by entry in a fixed order by one worker."""

    ident: str
    kind: str
    pin: str
    related_pin: str
    timing_type: str
    group: str
    when: str | None
    sdf_cond: str | None
    state: tuple[tuple[str, int], ...]
    template: str
    index: tuple[tuple[float, ...], ...]
    prelude: tuple[str, int] | Prelude | None = None
    hint: float | None = None
    width: float = 0.5
    related_rising: bool = True
    # the value the closed loops hold before the check: the output's level, or a clock gate's latched enable
    stored: int | None = None
    # the check class whose history rule the job follows
    check: str = ""
    # ps from the prelude's last edge to the check's first edge; None starts from the operating point of the
    # check's own levels with the stored state written into the deck
    history: float | None = None

    @property
    def levels(self):
        return dict(self.state)


def _ident(*parts):
    return "/".join(str(part) for part in parts if part)


def asynchronous_jobs(cell, grids):
    """Recovery and removal of each asynchronous pin against the clock, one job per kit when state."""
    flop, jobs = flop_of(cell), []
    for arc in cell.arcs:
        if arc.timing_type not in ASYNC_TYPES or not arc.when:
            continue
        free = [pin for pin in flop.inputs if pin not in (arc.pin, arc.related_pin)]
        for levels in when_states(arc.when, free):
            levels = {pin: levels.get(pin, 1) for pin in free}
            if flop.captured(levels) == flop.asserted[arc.pin]:
                continue
            kind = arc.timing_type.split("_")[0]
            template = arc.tables["rise_constraint"]
            # a transient history asserts the pin after the other one has set the opposite state
            prelude = Prelude(((flop.other_async(arc.pin), 0), (arc.pin, 1)))
            jobs.append(Job(_ident(arc.pin, arc.timing_type, arc.when), kind, arc.pin, arc.related_pin, arc.timing_type,
                            "rise_constraint", arc.when, arc.sdf_cond, tuple(sorted(levels.items())), template, grids[template],
                            prelude, stored=flop.asserted[arc.pin], check=f"{kind}_{arc.pin}"))
    return jobs


def pulse_jobs(cell, grids):
    """A pulse width for every minterm of each kit when, so that the when's table is the widest of them."""
    logic, jobs = logic_of(cell), []
    for arc in cell.arcs_of("min_pulse_width"):
        if not arc.when:
            continue
        free = [pin for pin in logic.inputs if pin != arc.pin]
        states = when_states(arc.when, free)
        for group, template in sorted(arc.tables.items()):
            for state in states:
                levels = {pin: 1 for pin in free} | state
                prelude, stored = _pulse_prelude(logic, arc.pin, group, levels)
                side = "".join(f"{name}{level}" for name, level in sorted(state.items())) if len(states) > 1 else ""
                jobs.append(Job(_ident(arc.pin, "min_pulse_width", group, arc.when, side), "pulse", arc.pin,
                                arc.related_pin, "min_pulse_width", group, arc.when, arc.sdf_cond,
                                tuple(sorted(levels.items())), template, grids[template], prelude, stored=stored,
                                check=_pulse_class(logic, arc.pin, group, levels)))
    return jobs


def _pulse_class(logic, pin, group, levels):
    name = f"{pin}_pulse_{'high' if group == 'rise_constraint' else 'low'}"
    if isinstance(logic, Gate) and group == "fall_constraint":
        name += "_enabled" if logic.enable(levels | {logic.clock: 0}) else "_disabled"
    return name


def _pulse_prelude(logic, pin, group, levels):
    """The stored state before a pulse, opposite to what the pulse must bring about, as the prelude that sets it
    and as its value (None where no loop holds it); levels may be set here."""
    high = group == "rise_constraint"
    if isinstance(logic, Gate):
        other = 1 - logic.enable(levels | {logic.clock: 0})
        # a low pulse opens the latch, which must then take the side state's enable in place of the other one;
        # before a high pulse the open latch follows its enable pins, which a transient history moves last
        return logic.prelude_for_enable(other), None if high else other
    if isinstance(logic, Latch):
        stored = 1 - logic.passed(levels)
        return logic.prelude_for(stored), stored
    if pin == logic.clock:
        stored = 1 - logic.captured(levels)
        return logic.prelude_for(stored), stored
    # the data level that the released flop would capture against the asserted value
    stored = 1 - logic.asserted[pin]
    prelude = logic.prelude_for(stored)
    levels[logic.data] = next(level for level in (0, 1)
                              if logic.captured(levels | {logic.data: level}) != logic.asserted[pin])
    return prelude, stored


def clocked_jobs(cell, grids):
    """Setup and hold of every data, select and enable pin against its clock edge, one job per side state of
    the kit's when list (or of every state in which the pin matters where the kit lists none)."""
    logic, jobs = logic_of(cell), []
    arcs = [arc for arc in cell.arcs if arc.timing_type in CLOCKED_TYPES]
    conditional = {(arc.pin, arc.timing_type) for arc in arcs if arc.when}
    for arc in arcs:
        if not arc.when and (arc.pin, arc.timing_type) in conditional:
            continue
        kind = arc.timing_type.split("_")[0]
        free = [pin for pin in logic.inputs if pin not in (arc.pin, arc.related_pin)]
        states = minterms(arc.when, free) if arc.when else minterms(None, free)
        states = [levels for levels in states if _matters(logic, arc.pin, levels)]
        for levels in states:
            side = "".join(f"{name}{level}" for name, level in sorted(levels.items())) if len(states) > 1 else ""
            for group, template in sorted(arc.tables.items()):
                for stored, variant, prelude in _clocked_variants(logic, kind, arc.pin, group, levels):
                    jobs.append(Job(_ident(arc.pin, arc.timing_type, arc.when, group, side, variant), kind, arc.pin,
                                    arc.related_pin, arc.timing_type, group, arc.when, arc.sdf_cond,
                                    tuple(sorted(levels.items())), template, grids[template], prelude, stored=stored,
                                    check=_clocked_class(logic, kind, arc.pin, group, levels, variant)))
    return jobs


def _clocked_class(logic, kind, pin, group, levels, variant):
    """The check class with the pin and the edge, which the history study rules on one by one: the tables of
    one class move with the history in opposite senses (SDFHx1's D fall setup grows, its SI fall setup stays
    flat with its operating point 3 ps below)."""
    rising = group == "rise_constraint"
    edge = "rise" if rising else "fall"
    if isinstance(logic, Gate):
        expected = int(rising) if kind == "setup" else int(not rising)
        return f"{kind}_{'enabled' if logic.enable(levels | {pin: expected, logic.clock: 0}) else 'disabled'}_{pin}_{edge}"
    return "_".join(part for part in (kind, variant, pin, edge) if part)


def _matters(logic, pin, levels):
    if isinstance(logic, Gate):
        return logic.enable(levels | {pin: 0, logic.clock: 0}) != logic.enable(levels | {pin: 1, logic.clock: 0})
    if isinstance(logic, Latch):
        return pin == logic.data
    return logic.released(levels) and logic.captured(levels | {pin: 0}) != logic.captured(levels | {pin: 1})


def _clocked_variants(logic, kind, pin, group, levels):
    """(shown output level before the clock edge, name, prelude) for each stored state searched.

    A flip-flop's setup starts from the state opposite to the new capture, so that the capture shows as a
    QN edge. Its hold is searched in both stored states, since holding a value that toggles QN can need
    longer than holding one that leaves QN alone; the larger is written. A latch and a clock gate start
    open, so no loop holds a value, and a transient history moves the constrained pin to its old level last.
    """
    if not isinstance(logic, Flop):
        return [(None, "", Prelude(((pin, int(group == "rise_constraint")),)))]
    rising = group == "rise_constraint"
    if kind == "setup":
        stored = 1 - logic.captured(levels | {pin: int(rising)})
        return [(stored, "", logic.prelude_for(stored))]
    kept = logic.captured(levels | {pin: int(not rising)})
    return [(kept, "static", logic.prelude_for(kept)), (1 - kept, "toggle", logic.prelude_for(1 - kept))]


def delay_arcs(cell):
    """The kit's clock and asynchronous delay arcs, grouped by related pin and timing type."""
    found = {}
    for arc in cell.arcs:
        if arc.timing_type in DELAY_TYPES:
            found.setdefault((arc.related_pin, arc.timing_type), []).append(arc)
    return found


def delay_jobs(cell, grids):
    """Clock and asynchronous delays at every side state that the kit's when list allows."""
    logic, jobs = logic_of(cell), []
    for (related, timing_type), arcs in sorted(delay_arcs(cell).items()):
        if timing_type in MEASURED_AS and (related, MEASURED_AS[timing_type]) in delay_arcs(cell):
            continue
        groups = sorted({name for arc in arcs for name in arc.tables if name.startswith("cell_")})
        for group in groups:
            template = next(arc.tables[group] for arc in arcs if group in arc.tables)
            rising = int(group == "cell_rise")
            if not isinstance(logic, Flop):
                for levels, related_rising, prelude in _storage_delay_states(logic, related, timing_type, rising):
                    jobs.append(_delay_job(related, arcs[0].pin, timing_type, group, template, grids, levels,
                                           related_rising, prelude))
                continue
            if timing_type == "rising_edge" and logic.asserted:
                levels = {pin: 1 for pin in logic.asserted}
                levels[logic.data] = next(data for data in (0, 1) if logic.captured(levels | {logic.data: data}) == rising)
                jobs.append(_delay_job(related, arcs[0].pin, timing_type, group, template, grids, levels, True,
                                       logic.prelude_for(1 - rising)))
                continue
            if timing_type == "rising_edge":
                for levels in minterms(None, list(logic.data_pins)):
                    if logic.captured(levels) == rising:
                        jobs.append(_delay_job(related, arcs[0].pin, timing_type, group, template, grids, levels, True,
                                               logic.prelude_for(1 - rising)))
                continue
            sense = next(arc.timing_sense for arc in arcs)
            related_rising = bool(rising) if sense == "positive_unate" else not rising
            for levels in side_states(logic, arcs, related):
                before = levels | {related: int(not related_rising)}
                # an asynchronous pin asserted in the side state holds the stored state, so no prelude sets it
                forced = any(before[pin] == 0 for pin in logic.asserted)
                prelude = None if forced else logic.prelude_for(1 - rising)
                jobs.append(_delay_job(related, arcs[0].pin, timing_type, group, template, grids, levels,
                                       related_rising, prelude))
    return jobs


def _storage_delay_states(logic, related, timing_type, rising):
    """(side levels, related pin rising, prelude) of each delay measurement of a latch or a clock gate."""
    if isinstance(logic, Latch):
        if related == logic.data:
            # D to Q while the latch is open
            return [({logic.clock: logic.open_level}, bool(rising), None)]
        # the opening edge, with the latch closed on the other value and D already at the new one
        data = next(level for level in (0, 1) if logic.shown(level) == rising)
        return [({logic.data: data}, bool(logic.open_level), logic.prelude_for(1 - rising))]
    found = []
    for levels in minterms(None, list(logic.enables)):
        if rising:
            # the clock's rising edge passes through only when the open latch takes an enable
            if logic.enable(levels | {logic.clock: 0}):
                found.append((levels, True, None))
        else:
            # the falling edge after a gated-on high phase, the enable pins moved to the side state since
            found.append((levels, False, logic.prelude_for_enable(1)))
    return found


def side_states(flop, arcs, related):
    """The union of the minterms of the kit's conditional arcs, or, with none, those with the other
    asynchronous pins released."""
    free = [pin for pin in flop.inputs if pin != related]
    whens = [arc.when for arc in arcs if arc.when]
    if not whens:
        return [levels for levels in minterms(None, free)
                if all(levels[pin] for pin in flop.asserted if pin != related)]
    found = []
    for when in whens:
        found += [levels for levels in minterms(when, free) if levels not in found]
    return sorted(found, key=lambda levels: tuple(levels[pin] for pin in free))


def _delay_job(related, pin, timing_type, group, template, grids, levels, related_rising, prelude):
    state = tuple(sorted(levels.items()))
    side = "".join(f"{name}{level}" for name, level in state)
    return Job(_ident(related, pin, timing_type, group, side), "delay", pin, related, timing_type, group, None, None,
               state, template, grids[template], prelude, related_rising=related_rising)


def capacitance_states(logic, pin):
    """Every level of the other inputs, both edge orders of the pin, and both stored states where no
    asserted pin or open latch fixes it, as (levels, starting level of the pin, prelude)."""
    others = [name for name in logic.inputs if name != pin]
    states = []
    for levels in minterms(None, others):
        for start in (0, 1):
            before = levels | {pin: start}
            if isinstance(logic, Flop):
                if any(before[name] == 0 for name in logic.asserted):
                    states.append((levels, start, None))
                else:
                    states += [(levels, start, logic.prelude_for(stored)) for stored in (0, 1)]
            elif before[logic.clock] == logic.open_level:
                states.append((levels, start, None))
            elif isinstance(logic, Latch):
                states += [(levels, start, logic.prelude_for(stored)) for stored in (0, 1)]
            else:
                states += [(levels, start, logic.prelude_for_enable(stored)) for stored in (0, 1)]
    return states


def capacitance_jobs(cell):
    return [Job(_ident(pin, "capacitance"), "capacitance", pin, "", "", "capacitance", None, None, (), "", ())
            for pin in logic_of(cell).inputs]


@dataclass(frozen=True)
class Clocked:
    """A clock history: the cell rests with its clock at the other level, the stored value on its closed loops,
    until every node has settled, as after the long phase of a clock that runs; then the clock returns to the
    check's level, and the check's first edge comes ps after that edge."""

    ps: float


ASYNC_KINDS = ("recovery", "removal")
CLOCKED_KINDS = ("setup", "hold")


def check_levels(job):
    """The levels the inputs hold when a check begins, the constrained pin at its old level and the clock apart."""
    levels = job.levels
    if job.kind in CLOCKED_KINDS:
        levels = levels | {job.pin: int(job.group != "rise_constraint")}
    elif job.kind in ASYNC_KINDS:
        # before its pin is asserted, the flip-flop holds what the clock captures at the check's levels
        levels = levels | {job.pin: 1}
    return levels


def _keeper(logic):
    """The data or enable pins, and the value that the clock's closing edge stores from them."""
    if isinstance(logic, Flop):
        return list(logic.data_pins), logic.captured
    if isinstance(logic, Latch):
        return [logic.data], logic.passed
    return list(logic.enables), lambda levels: logic.enable(levels | {logic.clock: 0})


def clock_prelude(logic, job, initial_clock):
    """The prelude of a clock history. The operating point holds the clock at the level other than
    initial_clock, the check's own, and the value the check starts from on every loop closed there: the job's
    stored value, or the one the check's levels give where no loop holds one, or, before an asynchronous pin is
    asserted, the one the clock captures. Then the clock returns, which closes the flip-flop's master or opens a
    latch; where that edge captures or closes instead, the data or enable pins first take the fewest levels that
    store the value again, and return after it. An asynchronous pin is asserted last, as in the class's own
    prelude."""
    pins, gives = _keeper(logic)
    levels = check_levels(job)
    held = gives(levels) if job.kind in ASYNC_KINDS or job.stored is None else job.stored
    other = 1 - initial_clock
    # the return edge stores the data: the flip-flop's rising edge, or the closing edge of a latch or gate
    closing = initial_clock == 1 if isinstance(logic, Flop) else initial_clock != logic.open_level
    moved = ()
    if closing and gives(levels) != held:
        choices = [found for found in minterms(None, pins) if gives(levels | found) == held]
        if not choices:
            raise PlanError(f"{job.ident}: no level of {', '.join(pins)} stores {held} at the clock's return")
        best = min(choices, key=lambda found: sum(found[pin] != levels[pin] for pin in pins))
        moved = tuple((pin, level) for pin, level in best.items() if level != levels[pin])
    start = ((logic.clock, other),) + moved
    if job.kind in ASYNC_KINDS:
        start += ((job.pin, 1),)
    return Prelude(start, held=held)


def initial_clock(logic, job):
    """The clock's level when a check begins: off its edge for a setup, hold, recovery or removal, and for a
    pulse of the clock at the level the pulse leaves; for a pulse of another pin its level in the when state."""
    if job.kind in CLOCKED_KINDS:
        return int(not job.timing_type.endswith("_rising"))
    if job.kind in ASYNC_KINDS:
        return 0
    if job.pin == logic.clock:
        return 0 if job.group == "rise_constraint" else 1
    return job.levels[logic.clock]


def by_state(jobs):
    """Each check class split by its states where it holds more than one, since the states of one class can ask
    for different histories: SDFHx1's SE fall setup under (D * !SI) is most restrictive from the operating point
    and under (!D * SI) after a clock capture. A class of one state keeps its name; each state of the others is
    named by the levels in which the class's states differ (setup_SE_fall_D0SI1, CLK_pulse_low_D1)."""
    states = {}
    for job in jobs:
        if job.check:
            states.setdefault(job.check, set()).add(job.state)
    found = []
    for job in jobs:
        seen = [dict(state) for state in states.get(job.check, ())]
        if len(seen) < 2:
            found.append(job)
            continue
        differing = sorted({pin for levels in seen for pin in levels if len({other.get(pin) for other in seen}) > 1})
        suffix = "".join(f"{pin}{job.levels.get(pin, '')}" for pin in differing)
        found.append(dataclasses.replace(job, check=f"{job.check}_{suffix}"))
    return found


def with_history(jobs, histories, logic=None):
    """Each check at the history of its class: histories maps a class to its ps after the class's own prelude,
    to a Clocked history, or to None for the start from the operating point. Without a rule every check starts
    from the operating point."""
    if histories is None:
        return jobs
    found = []
    for job in jobs:
        if job.check and job.check not in histories:
            raise PlanError(f"no history for the {job.check} checks")
        chosen = histories.get(job.check) if job.check else None
        if isinstance(chosen, Clocked):
            if logic is None:
                raise PlanError(f"the clock history of the {job.check} checks needs the cell's logic")
            prelude = clock_prelude(logic, job, initial_clock(logic, job))
            found.append(dataclasses.replace(job, history=chosen.ps, prelude=prelude))
        else:
            found.append(dataclasses.replace(job, history=chosen) if job.check else job)
    return found


def sample_jobs(cell, grids, histories=None):
    return with_history(by_state(asynchronous_jobs(cell, grids) + pulse_jobs(cell, grids) + delay_jobs(cell, grids)
                                 + capacitance_jobs(cell)), histories, logic_of(cell))


def cell_jobs(cell, grids, sample=False, histories=None):
    """Every table of the cell's whole library, or of the CI sample, which leaves setup and hold out."""
    if sample:
        return sample_jobs(cell, grids, histories)
    logic = logic_of(cell)
    found = clocked_jobs(cell, grids) + pulse_jobs(cell, grids) + delay_jobs(cell, grids) + capacitance_jobs(cell)
    if isinstance(logic, Flop) and logic.asserted:
        found = asynchronous_jobs(cell, grids) + found
    return with_history(by_state(found), histories, logic)


def constraint_jobs(cell, grids, histories=None):
    return [job for job in cell_jobs(cell, grids, histories=histories) if job.kind not in ("delay", "capacitance")]
