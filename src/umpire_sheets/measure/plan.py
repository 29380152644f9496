from dataclasses import dataclass, field

from .logic import evaluate, when_states

CONSTRAINT_LOAD_FF = 1.44
ASYNC_TYPES = ("recovery_rising", "removal_rising")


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


def delay_jobs(cell, grids):
    """Clock and asynchronous delays at every side state that switches the output; the slowest is written."""
    flop, jobs = flop_of(cell), []
    for arc in cell.arcs:
        if arc.timing_type not in ("rising_edge", "preset", "clear") or arc.when:
            continue
        for group in sorted(name for name in arc.tables if name.startswith("cell_")):
            template, rising = arc.tables[group], int(group == "cell_rise")
            prelude = flop.prelude_for(1 - rising)
            if arc.timing_type == "rising_edge":
                levels = {pin: 1 for pin in flop.asserted}
                levels[flop.data] = next(data for data in (0, 1) if flop.captured(levels | {flop.data: data}) == rising)
                jobs.append(_delay_job(arc, group, template, grids, levels, prelude))
            elif flop.asserted.get(arc.related_pin) == rising:
                other = flop.other_async(arc.related_pin)
                for clock in (0, 1):
                    for data in (0, 1):
                        levels = {flop.clock: clock, flop.data: data, other: 1}
                        jobs.append(_delay_job(arc, group, template, grids, levels, prelude))
    return jobs


def _delay_job(arc, group, template, grids, levels, prelude):
    state = tuple(sorted(levels.items()))
    side = "".join(f"{pin}{level}" for pin, level in state)
    return Job(_ident(arc.related_pin, arc.pin, arc.timing_type, group, side), "delay", arc.pin, arc.related_pin,
               arc.timing_type, group, None, None, state, template, grids[template], prelude)


def capacitance_jobs(cell):
    flop = flop_of(cell)
    jobs = []
    for pin in flop.inputs:
        levels = {other: 1 for other in flop.asserted if other != pin}
        levels |= {other: 0 for other in (flop.clock, flop.data) if other != pin}
        jobs.append(Job(_ident(pin, "capacitance"), "capacitance", pin, "", "", "capacitance", None, None,
                        tuple(sorted(levels.items())), "", ()))
    return jobs


def sample_jobs(cell, grids):
    return asynchronous_jobs(cell, grids) + pulse_jobs(cell, grids) + delay_jobs(cell, grids) + capacitance_jobs(cell)
