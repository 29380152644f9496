import json

import pytest

from umpire_sheets import bench, char
from umpire_sheets.measure.runner import Outcome
from umpire_sheets.options import InputError


def outcome(ident, seconds, entries):
    # each entry: a failing pair 1 ps apart, a pass 2 ps above (a 2 ps first bracket that bisection halves three
    # times), then narrowing runs up to its count
    def runs(count):
        return [[0.0, False, None, "k"], [1.0, False, None, "k"], [3.0, True, None, "k"]] + [[2.0, True, None, "k"]] * (count - 3)
    trace = [{"at": [5.0, 5.0], "bracket": [0.0, 0.5], "runs": runs(count)} for count in entries]
    return Outcome(ident, None, None, trace, len(seconds), 0, seconds=tuple(seconds))


@pytest.mark.parametrize("order", [1, -1])
def test_figures_per_class_in_either_order(order):
    outcomes = {"r": outcome("r", [0.2, 0.4, 0.3][::order], [3, 5][::order]),
                "p": outcome("p", [0.1, 0.9][::order], [6, 3, 4][::order]),
                "d": outcome("d", [1.0, 2.0, 3.0, 4.0][::order], [])}
    found = char.per_class(outcomes, {"r": "recovery", "p": "pulse", "d": "delay"})
    assert found["recovery"] == {"simulated": 3, "cpu_s_per_run": (0.3, 0.39), "runs_per_entry": (4.0, 4.9),
                                 "narrowing": {"entries": 2, "as_run": 0 + 2, "bisection": 3 + 3}}
    assert found["pulse"] == {"simulated": 2, "cpu_s_per_run": (0.5, 0.86), "runs_per_entry": (4.0, 5.8),
                              "narrowing": {"entries": 3, "as_run": 3 + 0 + 1, "bisection": 3 * 3}}
    assert found["delay"]["narrowing"] == {"entries": 0, "as_run": 0, "bisection": 0}
    assert found["delay"]["runs_per_entry"] == (None, None)
    assert found["delay"]["cpu_s_per_run"] == (2.5, 3.85)


def summary(tmp_path, **changes):
    found = {"run_id": "abc", "simulated": 5, "operating_points": 2, "seconds": 10.0, "workers": 2,
             "per_class": {"recovery": {"simulated": 3, "cpu_s_per_run": [0.3, 0.39], "runs_per_entry": [4.0, 4.9],
                                        "narrowing": {"entries": 2, "as_run": 2, "bisection": 6}},
                           "delay": {"simulated": 2, "cpu_s_per_run": [2.5, 3.85], "runs_per_entry": [None, None],
                                     "narrowing": {"entries": 0, "as_run": 0, "bisection": 0}}}}
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(found | changes))
    return path


def test_the_printed_figures(tmp_path, capsys):
    assert bench.main([str(summary(tmp_path))]) == 0
    shown = capsys.readouterr().out.splitlines()
    assert shown[1].split() == ["recovery", "3", "0.300", "/", "0.390", "4.000", "/", "4.900", "1.00", "/", "3.00"]
    assert shown[2].split() == ["delay", "2", "2.500", "/", "3.850", "-", "-"]
    assert shown[3].startswith("all") and "run abc, 2 operating points" in shown[3]


@pytest.mark.parametrize("change", [
    {"per_class": {}}, {"per_class": {"delay": {"simulated": 2}}}, {"simulated": "many"},
    {"per_class": {"delay": {"simulated": 2, "cpu_s_per_run": [1.0, None], "runs_per_entry": [None, None],
                             "narrowing": {"entries": 0, "as_run": 0, "bisection": 0}}}},
    {"per_class": {"delay": {"simulated": 2, "cpu_s_per_run": [1.0, 2.0], "runs_per_entry": [None, None]}}},
    {"per_class": {"delay": {"simulated": 2, "cpu_s_per_run": [1.0, 2.0], "runs_per_entry": [None, None],
                             "narrowing": {"entries": 1, "as_run": -1, "bisection": 0}}}},
])
def test_a_garbled_summary_is_refused(tmp_path, change):
    with pytest.raises(InputError):
        bench.main([str(summary(tmp_path, **change))])


def test_a_missing_summary_is_refused(tmp_path):
    with pytest.raises(InputError, match="not a build summary"):
        bench.main([str(tmp_path / "none.json")])
