from dataclasses import dataclass, field

from .logic import evaluate, minterms, when_states

CONSTRAINT_LOAD_FF = 1.44
ASYNC_TYPES = ("recovery_rising", "removal_rising")
DELAY_TYPES = ("rising_edge", "preset", "clear")


# the cell classes that have a planner
PLANNED = ("asynchronous flip-flop",)


class PlanError(Exception):
    pass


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
    prelude: tuple[str, int] | None = None
    hint: float | None = None
    width: float = 0.5
    related_rising: bool = True

    @property
    def levels(self):
        return dict(self.state)


@dataclass
class Flop:
    """The stored-state facts of a flip-flop with active-low asynchronous pins, from its ff group."""

    clock: str
    data: str
    output: str
    preset: str | None
    clear: str | None
    inputs: tuple[str, ...]
    next_state: str
    output_function: str
    names: tuple[str, ...]
    asserted: dict[str, int] = field(default_factory=dict)

    def shown(self, stored):
        """QN for a stored IQN."""
        return evaluate(self.output_function, {self.names[0]: stored, self.names[1]: 1 - stored})

    def captured(self, levels):
        return self.shown(evaluate(self.next_state, levels))

    def other_async(self, pin):
        return next(other for other in self.asserted if other != pin)

    def prelude_for(self, shown_level):
        """The asynchronous pin that leaves the output at a level, asserted low at time zero."""
        return next((pin, 0) for pin, level in self.asserted.items() if level == shown_level)


def cell_class(cell):
    """The class of a sequential cell from its kit Liberty structure."""
    if cell.clock_gating or cell.sequential_kind == "statetable":
        return "clock gate"
    if cell.sequential_kind == "latch":
        return "latch"
    if cell.sequential.get("clear") or cell.sequential.get("preset"):
        return "asynchronous flip-flop"
    return "flip-flop"


def check_class(cell):
    found = cell_class(cell)
    if found not in PLANNED:
        article = "an" if found[0] in "aeiou" else "a"
        raise PlanError(f"{cell.name}: {article} {found}; the {found} class is not built yet")
    return found


def flop_of(cell):
    if cell.sequential_kind != "ff":
        raise ValueError(f"{cell.name} holds no ff group")
    sequential = cell.sequential
    outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
    if len(outputs) != 1:
        raise ValueError(f"{cell.name} has {len(outputs)} outputs; a flop here has one")
    clock = sequential["clocked_on"].strip('"')
    inputs = tuple(name for name, pin in cell.pins.items() if pin.direction == "input")
    data = next(pin for pin in inputs if pin != clock and pin in sequential["next_state"])
    flop = Flop(clock, data, outputs[0].name, sequential.get("preset"), sequential.get("clear"), inputs,
                sequential["next_state"], outputs[0].function, cell.sequential_names)
    for kind, stored in (("preset", 1), ("clear", 0)):
        expression = sequential.get(kind)
        if expression:
            pin = expression.strip('"').lstrip("!").strip("()")
            if expression.strip('"') != f"!{pin}":
                raise ValueError(f"{cell.name}: {kind} {expression} is not an active-low pin")
            flop.asserted[pin] = flop.shown(stored)
    return flop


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
            jobs.append(Job(_ident(arc.pin, arc.timing_type, arc.when), kind, arc.pin, arc.related_pin, arc.timing_type,
                            "rise_constraint", arc.when, arc.sdf_cond, tuple(sorted(levels.items())), template, grids[template]))
    return jobs


def pulse_jobs(cell, grids):
    flop, jobs = flop_of(cell), []
    for arc in cell.arcs_of("min_pulse_width"):
        if not arc.when:
            continue
        free = [pin for pin in flop.inputs if pin != arc.pin]
        for group, template in sorted(arc.tables.items()):
            states = when_states(arc.when, free)
            levels = {pin: 1 for pin in free} | states[0]
            if arc.pin == flop.clock:
                prelude = flop.prelude_for(1 - flop.captured(levels))
            else:
                # the data level that the released flop would capture against the asserted value
                prelude = flop.prelude_for(1 - flop.asserted[arc.pin])
                levels[flop.data] = next(level for level in (0, 1)
                                         if flop.captured(levels | {flop.data: level}) != flop.asserted[arc.pin])
            jobs.append(Job(_ident(arc.pin, "min_pulse_width", group, arc.when), "pulse", arc.pin, arc.related_pin,
                            "min_pulse_width", group, arc.when, arc.sdf_cond, tuple(sorted(levels.items())), template,
                            grids[template], prelude))
    return jobs


def delay_arcs(cell):
    """The kit's clock and asynchronous delay arcs, grouped by related pin and timing type."""
    found = {}
    for arc in cell.arcs:
        if arc.timing_type in DELAY_TYPES:
            found.setdefault((arc.related_pin, arc.timing_type), []).append(arc)
    return found


def delay_jobs(cell, grids):
    """Clock and asynchronous delays at every side state that the kit's when list allows."""
    flop, jobs = flop_of(cell), []
    for (related, timing_type), arcs in sorted(delay_arcs(cell).items()):
        groups = sorted({name for arc in arcs for name in arc.tables if name.startswith("cell_")})
        for group in groups:
            template = next(arc.tables[group] for arc in arcs if group in arc.tables)
            rising = int(group == "cell_rise")
            if timing_type == "rising_edge":
                levels = {pin: 1 for pin in flop.asserted}
                levels[flop.data] = next(data for data in (0, 1) if flop.captured(levels | {flop.data: data}) == rising)
                jobs.append(_delay_job(related, arcs[0].pin, timing_type, group, template, grids, levels, True,
                                       flop.prelude_for(1 - rising)))
                continue
            sense = next(arc.timing_sense for arc in arcs)
            related_rising = bool(rising) if sense == "positive_unate" else not rising
            for levels in side_states(flop, arcs, related):
                before = levels | {related: int(not related_rising)}
                # an asynchronous pin asserted in the side state holds the stored state, so no prelude sets it
                forced = any(before[pin] == 0 for pin in flop.asserted)
                prelude = None if forced else flop.prelude_for(1 - rising)
                jobs.append(_delay_job(related, arcs[0].pin, timing_type, group, template, grids, levels,
                                       related_rising, prelude))
    return jobs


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


def capacitance_states(flop, pin):
    """Every level of the other inputs, both edge orders of the pin, and both stored states where no
    asserted pin fixes it, as (levels, starting level of the pin, prelude)."""
    others = [name for name in flop.inputs if name != pin]
    states = []
    for levels in minterms(None, others):
        for start in (0, 1):
            before = levels | {pin: start}
            if any(before[name] == 0 for name in flop.asserted):
                states.append((levels, start, None))
            else:
                states += [(levels, start, flop.prelude_for(stored)) for stored in (0, 1)]
    return states


def capacitance_jobs(cell):
    flop = flop_of(cell)
    return [Job(_ident(pin, "capacitance"), "capacitance", pin, "", "", "capacitance", None, None, (), "", ())
            for pin in flop.inputs]


def sample_jobs(cell, grids):
    return asynchronous_jobs(cell, grids) + pulse_jobs(cell, grids) + delay_jobs(cell, grids) + capacitance_jobs(cell)


def cell_jobs(cell, grids):
    """Every table of the cell's whole library."""
    return sample_jobs(cell, grids)


def constraint_jobs(cell, grids):
    return [job for job in cell_jobs(cell, grids) if job.kind not in ("delay", "capacitance")]
