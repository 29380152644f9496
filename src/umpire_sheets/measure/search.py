from dataclasses import dataclass, field

PAIR_PS = 0.49
WIDTH_PS = 0.5
RUN_LIMIT = 40
# outward steps from the first pair, doubling from 1 ps: together 4,095 ps, beyond every value a table holds, so a
# test that keeps its verdict that far never brackets, and its runs, which lengthen with the offset, stay short
OUTWARD_STEPS = 12
# the farthest a run placed on the line through an agreeing pair's margins may lie from the pair
SECANT_PS = 8.0


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    offset: float
    passed: bool
    margin: float | None
    key: str


@dataclass
class Result:
    value: float
    fail_end: float | None
    root: float
    probes: list[Probe] = field(default_factory=list)

    @property
    def bracket(self):
        return self.fail_end, self.value


def search(evaluate, predict, floor=None, width=WIDTH_PS, limit=RUN_LIMIT, pair=PAIR_PS, outward_steps=OUTWARD_STEPS):
    """Smallest passing offset of a test that passes above its root and fails below it.

    evaluate(offset) returns a Probe. The result is the passing end of a bracket narrower than width,
    reached within limit runs and outward_steps steps out from the first pair; with a floor, a passing floor
    ends the search at the floor.
    """
    probes = []

    def run(offset):
        if len(probes) >= limit:
            low = max((p.offset for p in probes if not p.passed), default=None)
            high = min((p.offset for p in probes if p.passed), default=None)
            raise SearchError(f"no bracket under {width} ps within {limit} runs (fail end {low}, pass end {high})")
        probe = evaluate(offset)
        probes.append(probe)
        return probe

    low = predict - pair / 2
    if floor is not None:
        low = max(low, floor)
    first, second = run(low), run(low + pair)
    if first.passed and not second.passed:
        raise SearchError(f"passes at {first.offset:.4g} ps and fails at {second.offset:.4g} ps, so the test is not monotonic there")

    fail, passing = (first, second) if second.passed and not first.passed else (None, None)
    step = 1.0
    edge = first if first.passed else second

    # an agreeing pair with margins: one run where the line through them crosses zero
    guess = None if fail is not None else secant(first, second)
    if guess is not None and floor is not None and guess < floor:
        if edge.offset <= floor:
            return Result(edge.offset, None, edge.offset, probes)
        guess = floor
    if guess is not None:
        probe = run(guess)
        if probe.passed != edge.passed:
            fail, passing = (probe, edge) if edge.passed else (edge, probe)
        else:
            edge = probe

    # outward steps until the ends differ
    outward = 0
    while fail is None:
        if outward == outward_steps:
            raise SearchError(f"the verdict stays {'pass' if edge.passed else 'fail'} over {outward_steps} outward steps, "
                              f"to {edge.offset:.4g} ps")
        outward += 1
        if edge.passed:
            offset = edge.offset - step
            if floor is not None and offset < floor:
                if edge.offset <= floor:
                    return Result(edge.offset, None, edge.offset, probes)
                offset = floor
            probe = run(offset)
            if probe.passed:
                edge = probe
            else:
                fail, passing = probe, edge
        else:
            probe = run(edge.offset + step)
            if probe.passed:
                fail, passing = edge, probe
            else:
                edge = probe
        step *= 2

    # regula falsi with the Illinois rule where both ends carry a margin, bisection otherwise
    fail_margin, pass_margin, kept = fail.margin, passing.margin, None
    while passing.offset - fail.offset >= width:
        middle = (fail.offset + passing.offset) / 2
        offset = middle
        if fail_margin is not None and pass_margin is not None and pass_margin != fail_margin:
            guess = fail.offset - fail_margin * (passing.offset - fail.offset) / (pass_margin - fail_margin)
            guard = min(width / 4, (passing.offset - fail.offset) / 4)
            offset = min(max(guess, fail.offset + guard), passing.offset - guard)
        probe = run(offset)
        if probe.passed:
            passing, pass_margin = probe, probe.margin
            if kept == "pass" and fail_margin is not None:
                fail_margin /= 2
            kept = "pass"
        else:
            fail, fail_margin = probe, probe.margin
            if kept == "fail" and pass_margin is not None:
                pass_margin /= 2
            kept = "fail"
    return Result(passing.offset, fail.offset, _root(fail, passing), probes)


def secant(first, second, reach=SECANT_PS):
    """Where the line through an agreeing pair's margins crosses zero, beyond the pair on the side away from
    its verdict and at most reach from it; None without two unequal margins or when the line points back."""
    if first.margin is None or second.margin is None or first.margin == second.margin:
        return None
    low, high = sorted((first, second), key=lambda probe: probe.offset)
    root = low.offset - low.margin * (high.offset - low.offset) / (high.margin - low.margin)
    if low.passed and root < low.offset:
        return max(root, low.offset - reach)
    if not low.passed and root > high.offset:
        return min(root, high.offset + reach)
    return None


def narrowing(runs, width=WIDTH_PS):
    """The runs an entry spent narrowing its first bracket, and the runs bisection would spend on that bracket
    (each run halves it until it is narrower than width); None for an entry that never held a bracket.

    runs are the entry's probes in the order they ran, each as (offset, passed, ...).
    """
    passes, fails = [], []
    for count, (offset, passed, *_) in enumerate(runs, start=1):
        (passes if passed else fails).append(float(offset))
        if passes and fails:
            break
    else:
        return None
    bracket, halvings = min(passes) - max(fails), 0
    if bracket <= 0:
        raise SearchError(f"a fail at {max(fails):.4g} ps lies above a pass at {min(passes):.4g} ps")
    while bracket >= width:
        bracket, halvings = bracket / 2, halvings + 1
    return len(runs) - count, halvings


def _root(fail, passing):
    if fail.margin is not None and passing.margin is not None and passing.margin != fail.margin:
        root = fail.offset - fail.margin * (passing.offset - fail.offset) / (passing.margin - fail.margin)
        if fail.offset <= root <= passing.offset:
            return root
    return (fail.offset + passing.offset) / 2
