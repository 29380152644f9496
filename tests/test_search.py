import pytest

from umpire_sheets.measure.search import PAIR_PS, RUN_LIMIT, WIDTH_PS, Probe, SearchError, narrowing, search, secant


def step(root, with_margin=True, runs=None):
    def evaluate(offset):
        if runs is not None:
            runs.append(offset)
        margin = offset - root if with_margin else None
        return Probe(offset, offset >= root, margin, f"{offset:.6g}")
    return evaluate


class MissingMeasurement(Exception):
    pass


@pytest.mark.parametrize("root", [-13.5, 40.0])
@pytest.mark.parametrize("with_margin", [True, False])
@pytest.mark.parametrize("predict", [0.0, 200.0])
def test_finds_root(root, with_margin, predict):
    result = search(step(root, with_margin), predict)

    assert root <= result.value < root + 0.5
    fail = next(probe for probe in result.probes if probe.offset == result.fail_end)
    assert not fail.passed
    assert result.fail_end < root
    assert len(result.probes) < RUN_LIMIT


def test_pair_wider_than_width_searches_on():
    result = search(step(0.0), 0.0, pair=0.51)
    assert len(result.probes) > 2
    assert 0.0 <= result.value < 0.5


def test_pair_narrower_than_width_stops():
    result = search(step(0.0), 0.0, pair=0.49)
    assert len(result.probes) == 2
    assert result.bracket == pytest.approx((-0.245, 0.245))


def test_always_failing_gives_up():
    runs = []
    with pytest.raises(SearchError):
        search(step(float("inf"), with_margin=False, runs=runs), 0.0, outward_steps=64)
    assert len(runs) == 40


@pytest.mark.parametrize("predict", [0.0, 20.0])
def test_floor_ends_search(predict):
    result = search(step(0.3), predict, floor=1.0)
    assert result.value == 1.0
    assert min(probe.offset for probe in result.probes) >= 1.0


@pytest.mark.parametrize("failing_run", [1, 5])
def test_missing_measurement_propagates(failing_run):
    runs = []
    passing = step(-13.5, runs=runs)

    def evaluate(offset):
        if len(runs) + 1 == failing_run:
            raise MissingMeasurement("no crossing of v(qn)")
        return passing(offset)

    with pytest.raises(MissingMeasurement):
        search(evaluate, 0.0)


@pytest.mark.parametrize("root", [0.0, 40.0])
def test_inverted_test_refused(root):
    with pytest.raises(SearchError):
        search(lambda offset: Probe(offset, offset < root, None, ""), 0.0)


# run limit, from a pair at 0 and 0.49 ps that both pass

def straight(root, runs):
    def evaluate(offset):
        runs.append(offset)
        return Probe(offset, offset >= root, offset - root, f"{offset:.6g}")
    return evaluate


def test_forty_runs_pass_at_the_default_limit():
    # a run on the margins' line, bounded to 8 ps below the pair, then outward steps to -9, -11, ...
    # -(2**35 + 7) ps, the 35th failing; regula falsi on a straight margin lands on the root, and the guard puts
    # the last run 0.125 ps below it: 2 + 1 + 35 + 2 runs
    root = -2.0 ** 35
    runs = []
    result = search(straight(root, runs), PAIR_PS / 2, outward_steps=64)
    assert len(result.probes) == len(runs) == RUN_LIMIT == 40
    assert result.bracket == (root - 0.125, root)

    with pytest.raises(SearchError):
        search(straight(root, []), PAIR_PS / 2, limit=39, outward_steps=64)


def test_forty_one_runs_exceed_the_default_limit():
    # one outward step more than above
    root = -2.0 ** 36
    runs = []
    with pytest.raises(SearchError, match=r"within 40 runs \(fail end -68719476743\.0, pass end -68719476736\.0\)"):
        search(straight(root, runs), PAIR_PS / 2, outward_steps=64)
    assert len(runs) == 40
    assert runs[-1] == root

    result = search(straight(root, []), PAIR_PS / 2, limit=41, outward_steps=64)
    assert len(result.probes) == 41
    assert result.bracket == (root - 0.125, root)


@pytest.mark.parametrize("root, needed", [(-2.0 ** 17, 39), (-2.0 ** 18, 41)])
def test_bisection_takes_an_odd_number_of_runs(root, needed):
    # k outward steps leave a bracket of 2**(k - 1) ps, which takes k + 1 halvings, so 2k + 3 runs and
    # never exactly 40
    result = search(step(root, with_margin=False), PAIR_PS / 2, limit=needed, outward_steps=64)
    assert len(result.probes) == needed
    with pytest.raises(SearchError):
        search(step(root, with_margin=False), PAIR_PS / 2, limit=needed - 1, outward_steps=64)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_verdict_kept_over_twelve_outward_steps_fails_the_search_either_way(sign):
    # without margins the pair at -0.245 and 0.245 ps steps out by 1, 2, ... 2048 ps, to 4095.245 ps beyond the pair
    reach = PAIR_PS / 2 + 4095.0
    root = sign * (reach - 0.01)
    result = search(step(root, with_margin=False), 0.0)
    assert result.fail_end < root <= result.value
    runs = []
    with pytest.raises(SearchError, match=f"stays {'fail' if sign > 0 else 'pass'} over 12 outward steps"):
        search(step(sign * (reach + 0.01), with_margin=False, runs=runs), 0.0)
    assert len(runs) == 2 + 12


# first pair and bracket width

@pytest.mark.parametrize("root", [0.2449, -0.2449])
def test_root_inside_the_default_pair_ends_in_two_runs(root):
    result = search(step(root), 0.0)
    assert len(result.probes) == 2
    assert result.bracket == pytest.approx((-PAIR_PS / 2, PAIR_PS / 2))


@pytest.mark.parametrize("root", [0.2451, -0.2451])
def test_root_outside_the_default_pair_searches_on(root):
    result = search(step(root), 0.0)
    assert len(result.probes) > 2
    assert result.fail_end < root <= result.value


def test_bracket_as_wide_as_width_searches_on():
    result = search(step(0.0, with_margin=False), 0.0, pair=WIDTH_PS)
    assert len(result.probes) > 2
    assert result.value - result.fail_end < WIDTH_PS


# a run on the line through an agreeing pair's margins

@pytest.mark.parametrize("first, second, found", [
    # both pass, the margin growing with the offset: the line crosses zero 4 ps below the lower run
    (Probe(10.0, True, 2.0, "a"), Probe(10.49, True, 2.245, "b"), 6.0),
    (Probe(10.49, True, 2.245, "b"), Probe(10.0, True, 2.0, "a"), 6.0),
    # both fail, the margin rising towards zero: 2 ps above the upper run
    (Probe(10.0, False, -2.49, "a"), Probe(10.49, False, -2.0, "b"), 12.49),
    (Probe(10.49, False, -2.0, "b"), Probe(10.0, False, -2.49, "a"), 12.49),
    # far away: bounded to 8 ps beyond the pair
    (Probe(10.0, True, 20.0, "a"), Probe(10.49, True, 20.01, "b"), 2.0),
    (Probe(10.0, False, -20.01, "a"), Probe(10.49, False, -20.0, "b"), 18.49),
])
def test_secant_of_an_agreeing_pair_in_either_order(first, second, found):
    assert secant(first, second) == pytest.approx(found)


@pytest.mark.parametrize("first, second", [
    # the line points back through the pair
    (Probe(10.0, True, 2.245, "a"), Probe(10.49, True, 2.0, "b")),
    (Probe(10.0, False, -2.0, "a"), Probe(10.49, False, -2.49, "b")),
    # margins of unequal sign, in both orders: the crossing lies inside the pair
    (Probe(10.0, True, -1.0, "a"), Probe(10.49, True, 2.0, "b")),
    (Probe(10.49, True, 2.0, "b"), Probe(10.0, True, -1.0, "a")),
    # equal or missing margins
    (Probe(10.0, True, 2.0, "a"), Probe(10.49, True, 2.0, "b")),
    (Probe(10.0, True, None, "a"), Probe(10.49, True, 2.0, "b")),
])
def test_no_secant_where_the_margins_cannot_place_it(first, second):
    assert secant(first, second) is None


@pytest.mark.parametrize("root", [-13.5, 3.7, 40.0])
def test_an_agreeing_pair_with_margins_brackets_in_one_more_run(root):
    runs = []
    result = search(step(root, runs=runs), 0.0)
    assert runs[2] == pytest.approx(max(min(root, 0.245 + 8.0), -0.245 - 8.0))
    assert root <= result.value < root + 0.5
    # the line may stop a rounding short of the root, and one outward step then brackets it
    if abs(root) < 8.0:
        assert len(runs) <= 5


def test_the_secant_stops_at_the_floor():
    runs = []
    result = search(step(-30.0, runs=runs), 5.0, floor=1.0)
    assert runs[:3] == pytest.approx([4.755, 5.245, 1.0])
    assert result.value == 1.0 and result.fail_end is None


def probes(*pairs):
    return [[offset, passed, None, f"k{at}"] for at, (offset, passed) in enumerate(pairs)]


@pytest.mark.parametrize("order", [1, -1])
def test_narrowing_counts_runs_after_the_first_bracket_and_the_halvings_it_needs(order):
    first = [(0.0, False), (1.0, True)][::order]
    runs = probes(*first, (0.5, True), (0.25, False))
    # a 1 ps bracket: two halvings reach 0.25 ps, under the 0.5 ps width; two runs narrowed it as run
    assert narrowing(runs) == (2, 2)


def test_narrowing_of_a_bracket_formed_by_an_outward_step():
    runs = probes((2.0, False), (2.49, False), (3.49, False), (5.49, True), (4.2, True), (3.9, True))
    # the first bracket is 3.49 to 5.49 ps; halving 2 ps to 1, 0.5 and 0.25 ps takes three runs
    assert narrowing(runs) == (2, 3)


@pytest.mark.parametrize("width, halvings", [(0.49, 0), (0.5, 1)])
def test_narrowing_at_the_width(width, halvings):
    assert narrowing(probes((1.0, False), (1.0 + width, True))) == (0, halvings)


def test_an_entry_without_a_bracket_has_no_narrowing():
    assert narrowing(probes((0.0, True), (0.49, True))) is None


@pytest.mark.parametrize("runs", [probes((1.0, False), (0.5, True)), [[1.0]], [["one", True]]])
def test_a_garbled_entry_is_refused(runs):
    with pytest.raises((SearchError, ValueError, TypeError)):
        narrowing(runs)
