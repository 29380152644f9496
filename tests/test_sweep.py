import ast
import shutil
import tomllib
from pathlib import Path

import pytest

from umpire_sheets.gates import sweep, verdict
from umpire_sheets.kit import paths

VDD = 0.7
PS = 1e-12


@pytest.mark.parametrize("difference, ok", [(0.74, True), (-0.74, True), (0.76, False), (-0.76, False)])
def test_sweep_limit_on_both_sides(difference, ok):
    assert sweep.agrees(-24.0 + difference, -24.0) is ok
    assert sweep.agrees(-24.0, -24.0 + difference) is ok


def capture_found(arrival_ps, inside_ps=None, outside_ps=None, low=0.0, high=VDD):
    return {"edge": 100 * PS, "arrival": None if arrival_ps is None else arrival_ps * PS,
            "inside": None if inside_ps is None else inside_ps * PS, "outside": None if outside_ps is None else outside_ps * PS,
            "low": low, "high": high}


def judge(found, **options):
    # a 50 ps reference delay and a band entry that never binds unless a test says so
    return sweep.capture(found, options.pop("reference", (50 * PS, 500 * PS)), False, VDD, **options)


@pytest.mark.parametrize("arrival, passed", [(100 + 54.9, True), (100 + 55.1, False)])
def test_capture_pushout_on_both_sides(arrival, passed):
    # a 50 ps reference allows 55 ps
    assert judge(capture_found(arrival, arrival + 5)) is passed


def test_capture_pushout_is_the_sweeps_own():
    found = capture_found(100 + 58.0, 170.0)
    assert judge(found) is False
    assert judge(found, pushout=0.20) is True


@pytest.mark.parametrize("found", [
    capture_found(None),                 # never reaches the new value
    capture_found(90.0, 95.0),           # its last crossing lies before the edge
    capture_found(140.0),                # never enters the band
    capture_found(140.0, 130.0),         # enters the band only before its last crossing
    capture_found(140.0, 145.0, 160.0),  # leaves the band again
])
def test_capture_failures(found):
    assert judge(found) is False


@pytest.mark.parametrize("inside, passed", [(100 + 65.9, True), (100 + 66.1, False)])
def test_capture_band_entry_on_both_sides(inside, passed):
    # a 60 ps band entry in the reference allows 66 ps
    assert judge(capture_found(140.0, inside), reference=(50 * PS, 60 * PS)) is passed


def test_capture_band_entry_is_the_sweeps_own():
    found = capture_found(140.0, 100 + 70.0)
    assert judge(found, reference=(50 * PS, 60 * PS)) is False
    assert judge(found, reference=(50 * PS, 60 * PS), pushout=0.20) is True


def test_capture_that_left_the_band_before_arriving_passes():
    assert judge(capture_found(140.0, 145.0, 120.0)) is True


@pytest.mark.parametrize("rising, low, high, passed", [
    (False, -0.069, 0.7, True), (False, -0.071, 0.7, False),
    (True, 0.0, 0.769, True), (True, 0.0, 0.771, False),
])
def test_capture_overshoot_past_the_rail_on_both_sides(rising, low, high, passed):
    found = capture_found(140.0, 145.0, low=low, high=high)
    assert sweep.capture(found, (50 * PS, 500 * PS), rising, VDD) is passed


@pytest.mark.parametrize("missing", ["edge", "low", "high"])
def test_capture_without_a_measurement_it_needs_is_an_error(missing):
    with pytest.raises(sweep.SweepError):
        judge(capture_found(140.0, 145.0) | {missing: None})


@pytest.mark.parametrize("old, low, high, held", [
    (1, 0.631, 0.7, True), (1, 0.629, 0.7, False), (1, 0.65, 0.771, False),
    (0, 0.0, 0.069, True), (0, 0.0, 0.071, False), (0, -0.071, 0.0, False),
])
def test_hold_band_on_both_sides(old, low, high, held):
    assert sweep.hold({"low": low, "high": high}, VDD, old) is held


def nodes_found(*series):
    return {f"n{node}_{instant}": value for node, values in enumerate(series) for instant, value in enumerate(values)}


@pytest.mark.parametrize("low, passed", [(0.631, True), (0.629, False)])
def test_storage_node_band_on_both_sides(low, passed):
    assert sweep.stored(nodes_found([0.7, low, 0.7]), nodes_found([0.7, 0.7, 0.7]), [0], 3, VDD) is passed


def test_storage_node_is_compared_instant_by_instant():
    # a bump that the parked run predicts is no departure
    predicted = nodes_found([0.7, 0.77, 0.7])
    assert sweep.stored(nodes_found([0.7, 0.78, 0.7]), predicted, [0], 3, VDD) is True
    assert sweep.stored(nodes_found([0.7, 0.7, 0.6]), predicted, [0], 3, VDD) is False


def test_only_the_judged_storage_nodes_count():
    predicted = nodes_found([0.0, 0.0, 0.0], [0.7, 0.7, 0.7])
    assert sweep.stored(nodes_found([0.0, 0.5, 0.0], [0.7, 0.65, 0.7]), predicted, [1], 3, VDD) is True
    assert sweep.stored(nodes_found([0.0, 0.5, 0.0], [0.7, 0.65, 0.7]), predicted, [0, 1], 3, VDD) is False


@pytest.mark.parametrize("low, high, judged", [(0.0, 0.349, [0]), (0.0, 0.351, []), (0.351, 0.7, [0]), (0.349, 0.7, [])])
def test_a_node_that_crosses_half_the_supply_in_the_parked_run_is_not_judged(low, high, judged):
    assert sweep.steady({"lo0": low, "hi0": high}, 1, VDD) == judged


def test_unmeasured_extremes_are_an_error():
    with pytest.raises(sweep.SweepError):
        sweep.steady({"lo0": 0.0, "hi0": None}, 1, VDD)


@pytest.mark.parametrize("first, second", [([0.0, 0.2], [0.0, 0.05]), ([0.0, 0.05], [0.0, 0.2])])
def test_storage_nodes_fail_on_either_in_either_order(first, second):
    predicted = nodes_found([0.0, 0.0], [0.0, 0.0])
    assert sweep.stored(nodes_found(first, second), predicted, [0, 1], 2, VDD) is False


def test_a_sweep_that_judges_no_storage_node_cannot_decide():
    with pytest.raises(sweep.SweepError):
        sweep.stored(nodes_found([0.0, 0.7]), nodes_found([0.0, 0.7]), [], 2, VDD)


@pytest.mark.parametrize("start, stop, count", [(0.0, 5.0, 5), (0.0, 4.5, 5), (10.25, 13.0, 3)])
def test_samples_stop_short_of_the_end_of_the_run(start, stop, count):
    instants = sweep._samples(start, stop)
    assert len(instants) == count and instants[0] == start and instants[-1] < stop


@pytest.mark.parametrize("where", ["found", "reference"])
def test_storage_node_not_measured_is_an_error(where):
    found, reference = nodes_found([0.7, 0.7]), nodes_found([0.7, 0.7])
    (found if where == "found" else reference)["n0_1"] = None
    with pytest.raises(sweep.SweepError):
        sweep.stored(found, reference, [0], 2, VDD)


def test_storage_node_lines_for_ngspice():
    wanted = sweep.node_measures(["v(xdut.n_m3_d)"], [100e-12, 101e-12])
    assert wanted == {"n0_0": "find v(xdut.n_m3_d) at=1e-10", "n0_1": "find v(xdut.n_m3_d) at=1.01e-10"}


def test_hold_without_extremes_is_an_error():
    with pytest.raises(sweep.SweepError):
        sweep.hold({"low": None, "high": 0.7}, VDD, 1)


WANTED = {"clock": "", "arrival": ""}


def test_parse_values_and_failed_measurements():
    stdout = "  Measurements for Transient Analysis\n\nclock               =   1.21000e-10\n"
    stderr = "Error: measure  arrival  when(WHEN) : out of interval\n .meas tran arrival when v(qn)=0.35 fall=last failed!\n"
    assert sweep.parse(0, stdout, stderr, WANTED, 500.0) == {"clock": 1.21e-10, "arrival": None}


@pytest.mark.parametrize("status, stdout, stderr", [
    (0, "clock = 1e-10\n", ""),                                                 # no word on arrival
    (1, "", "ERROR: fatal error in ngspice, exit(1)\n"),                        # ngspice failed
    (0, "clock = 1e-10\narrival = 2e-10\n", "Error: unknown subckt: xdut\n"),   # an error beside the results
    (0, "clock = garbled\narrival = 2e-10\n", ""),                              # an unreadable value
    (0, "", "doAnalyses: TRAN:  Timestep too small; time = 2.5e-10, timestep = 1.25e-22: trouble with node\n"),
])
def test_parse_refuses_what_it_cannot_read(status, stdout, stderr):
    with pytest.raises(sweep.SweepError):
        sweep.parse(status, stdout, stderr, WANTED, 500.0)


@pytest.mark.parametrize("time, last", [("5e-10", True), ("4.999991e-10", True), ("5.000009e-10", True),
                                        ("4.999989e-10", False), ("5.000011e-10", False), ("2.5e-10", False)])
def test_a_failure_within_1_fs_of_the_stop_is_the_last_step(time, last):
    stderr = f"doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 1.25e-22: trouble with node\n"
    if last:
        assert sweep.parse(0, "", stderr, WANTED, 500.0) is None
    else:
        with pytest.raises(sweep.SweepError):
            sweep.parse(0, "", stderr, WANTED, 500.0)


RC = """rc step for the batch reader
v1 a 0 pwl(0 0 10p 0 30p 0.7)
r1 a b 1k
c1 b 0 10f
.tran 1p 200p 0 1p
.end
"""


def test_a_real_batch_run_reads_back(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    batch = sweep.Batch(str(paths.osdi_path()), tmp_path)
    found = batch.run(RC, {"half": "when v(b)=0.35 rise=1", "never": "when v(b)=0.35 fall=1", "top": "max v(b)"}, 200.0)
    # a 20 ps ramp from 10 ps into a 10 ps RC: t + 10 exp(-t / 10) = 20 gives t = 18.4 ps into the ramp
    assert found["half"] == pytest.approx(28.4e-12, abs=0.2e-12)
    assert found["never"] is None
    assert found["top"] == pytest.approx(0.7, abs=0.01)
    assert batch.runs == 1


def test_the_sweep_judges_with_no_code_of_the_criteria_or_waveform_modules():
    tree = ast.parse(open(sweep.__file__).read())
    names = {alias.name for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom)) for alias in node.names}
    modules = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) and node.module}
    assert not {"criteria", "waves"} & (names | {module.split(".")[-1] for module in modules})
    assert "criteria." not in open(sweep.__file__).read()


SAMPLE = "lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib"


def fault_says():
    """Every text that a [[fault]] catch of signoff's configuration must find."""
    return [fault["says"] for fault in tomllib.loads(Path("signoff/umpire.toml").read_text())["fault"] if "says" in fault]


def run_main(tmp_path, monkeypatch, sweep_of):
    class Stub:
        def __init__(self, context, job, batch):
            pass

        def sweep(self, kind, at, value):
            return sweep_of(value)

    monkeypatch.setattr(sweep, "Entry", Stub)
    monkeypatch.setattr(sweep, "run_tasks", lambda tasks, count: [function(*args) for function, args in tasks])
    return sweep.main([SAMPLE, "--only", "RESETN/min_pulse_width", "--out", str(tmp_path), "--jobs", "1"])


def test_an_undecided_entry_fails_and_is_no_fault_catch(tmp_path, monkeypatch, capsys):
    def failing(value):
        raise sweep.SweepError("ngspice stopped: timestep too small")

    status = run_main(tmp_path, monkeypatch, failing)
    shown = capsys.readouterr().out
    assert status == verdict.EXIT[verdict.UNDECIDED] == 3
    assert "UNDECIDED pulse" in shown and "timestep too small" in shown
    assert "sweep: FAIL, 1 of 1 entries undecided" in shown
    says = fault_says()
    assert len(says) == 5
    assert not [text for text in says if text in shown]


def test_a_measured_miss_is_the_fault_catch(tmp_path, monkeypatch, capsys):
    # the cell passes from 3 ps above the Liberty value
    def far(value):
        probes = [sweep.Probe(value + offset, value + offset, offset >= 3.0) for offset in (-2.0, 0.0, 2.0, 3.0, 4.0)]
        return (50e-12, 60e-12), probes

    status = run_main(tmp_path, monkeypatch, far)
    shown = capsys.readouterr().out
    assert status == verdict.EXIT[verdict.PAST] == 1
    assert "PAST pulse" in shown
    assert "sweep: FAIL, 1 of 1 entries measured more than 0.75 ps from the sweep" in shown
    assert "undecided" not in shown
    assert "measured more than 0.75 ps from the sweep" in fault_says()


def test_an_entry_within_the_tolerance_passes(tmp_path, monkeypatch, capsys):
    def near(value):
        return (50e-12, 60e-12), [sweep.Probe(value + offset, value + offset, offset >= 0.5) for offset in (-1.0, 0.0, 0.5, 1.0)]

    assert run_main(tmp_path, monkeypatch, near) == 0
    shown = capsys.readouterr().out
    assert "sweep: 1 of 1 entries within 0.75 ps of the sweep" in shown and "sweep: PASS" in shown


@pytest.mark.parametrize("points, outcome", [
    # every probe passes: the boundary lies at or below the least one
    ([(9.24, True), (12.0, True)], verdict.PAST),
    ([(9.25, True), (12.0, True)], verdict.UNDECIDED),
    # the largest probe fails: the boundary lies above it
    ([(8.0, False), (10.75, False)], verdict.PAST),
    ([(8.0, False), (10.74, False)], verdict.UNDECIDED),
    ([], verdict.UNDECIDED),
])
def test_a_boundary_outside_the_probes_is_measured_only_past_the_tolerance(points, outcome):
    found, boundary, note = sweep.judged(10.0, points)
    assert found == outcome and boundary is None and note


@pytest.mark.parametrize("points, outcome", [
    ([(9.0, False), (10.75, True)], verdict.WITHIN), ([(9.0, False), (10.76, True)], verdict.PAST),
    ([(9.0, False), (9.25, True)], verdict.WITHIN), ([(9.0, False), (9.24, True)], verdict.PAST),
])
def test_a_boundary_inside_the_probes_on_both_sides_of_the_tolerance(points, outcome):
    assert sweep.judged(10.0, points)[:2] == (outcome, points[1][0])


def probes_of(boundary_ps, nominals):
    return [sweep.Probe(at, at, at >= boundary_ps) for at in nominals]


def run_against(boundary_ps, calls):
    def run(index):
        calls.append(index)
        return sweep.Probe(index * sweep.STEP_PS, index * sweep.STEP_PS, index * sweep.STEP_PS >= boundary_ps)
    return run


SPAN = [at * sweep.STEP_PS for at in range(80, 97)]   # 20 to 24 ps


@pytest.mark.parametrize("boundary_ps, more, found", [
    (22.0, 0, 22.0),    # inside the span: nothing more is run
    (27.3, 16, 27.5),   # 3.3 ps above its top: two further spans upwards
    (15.1, 24, 15.25),  # below its bottom: spans downwards until a probe fails
])
def test_a_sweep_goes_on_until_it_holds_a_boundary(boundary_ps, more, found):
    calls = []
    extra = sweep.extended(probes_of(boundary_ps, SPAN), run_against(boundary_ps, calls), 8)
    assert len(calls) == more
    assert sweep.boundary([(probe.read_back, probe.passed) for probe in probes_of(boundary_ps, SPAN) + extra]) == found


def test_a_sweep_stops_after_its_count_of_spans():
    calls = []
    extra = sweep.extended(probes_of(100.0, SPAN), run_against(100.0, calls), 8, spans=2)
    assert len(calls) == 16
    with pytest.raises(sweep.SweepError):
        sweep.boundary([(probe.read_back, probe.passed) for probe in probes_of(100.0, SPAN) + extra])


def test_a_removals_extremes_are_read_from_the_clock_edge_after_its_history():
    # a prelude that asserts the pin moves the output before the check, which the extremes must not see
    found = sweep.measures("QN", True, 0.7, 372e-12)
    assert found["low"] == "min v(qn) from=3.72e-10" and found["high"] == "max v(qn) from=3.72e-10"


def test_a_clock_gates_extremes_end_where_its_clock_falls():
    found = sweep.extremes("GCLK", 3.72e-10, 4.5e-10)
    assert found == {"low": "min v(gclk) from=3.72e-10 to=4.5e-10", "high": "max v(gclk) from=3.72e-10 to=4.5e-10"}


# a parked run sampled at 0, 1 and 2 ps: node 0 steps 0.1, 0.3, 0.2 V, node 1 rests at 0.7 V
PARKED = {"n0_0": 0.1, "n0_1": 0.3, "n0_2": 0.2, "n1_0": 0.7, "n1_1": 0.7, "n1_2": 0.7}


def test_a_prediction_adds_the_response_to_the_change_to_the_response_to_the_clock():
    predicted = sweep.predict(PARKED, 2, [0.0, 1.0, 2.0], [0.5, 1.0], [1.5, 2.0], 1.0)
    # node 0: 0.2 (by the clock) + 0.25 (by the change) - 0.3 (at rest); then 0.3 + 0.2 - 0.3
    assert predicted["n0_0"] == pytest.approx(0.15) and predicted["n0_1"] == pytest.approx(0.2)
    assert predicted["n1_0"] == pytest.approx(0.7) and predicted["n1_1"] == pytest.approx(0.7)


@pytest.mark.parametrize("by_clock, by_change", [([0.5, 1.0], [0.5, 2.0]), ([0.5, 1.0], [-0.01, 1.0])])
def test_a_prediction_is_only_read_where_the_parked_run_was_sampled(by_clock, by_change):
    if max(by_change) <= 2.0 and min(by_change) >= 0.0:
        sweep.predict(PARKED, 2, [0.0, 1.0, 2.0], by_clock, by_change, 1.0)
    else:
        with pytest.raises(sweep.SweepError):
            sweep.predict(PARKED, 2, [0.0, 1.0, 2.0], by_clock, by_change, 1.0)


def test_a_prediction_past_the_end_of_the_parked_run_is_an_error():
    with pytest.raises(sweep.SweepError):
        sweep.predict(PARKED, 2, [0.0, 1.0, 2.0], [2.01], [1.0], 1.0)


def test_a_parked_node_not_measured_is_an_error():
    with pytest.raises(sweep.SweepError):
        sweep.predict(PARKED | {"n1_1": None}, 2, [0.0, 1.0, 2.0], [0.5], [1.0], 1.0)


def test_the_gate_entry_needs_the_gates_liberty(tmp_path):
    entries = tuple(entry for entry in sweep.ENTRIES if entry[1] == sweep.GATE)
    with pytest.raises(sweep.InputError, match="--gate"):
        sweep.check(SAMPLE, entries=entries, out=str(tmp_path))
