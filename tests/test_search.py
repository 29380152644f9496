import pytest

from umpire_sheets.measure.search import RUN_LIMIT, Probe, SearchError, search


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
        search(step(float("inf"), with_margin=False, runs=runs), 0.0)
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
