import json

import pytest

from umpire_sheets import bench, char
from umpire_sheets.measure.jobs import Outcome
from umpire_sheets.options import InputError


def outcome(ident, seconds, entries):
    trace = [{"at": [5.0, 5.0], "bracket": [0.0, 0.5], "runs": ["k"] * count} for count in entries]
    return Outcome(ident, None, None, trace, len(seconds), 0, seconds=tuple(seconds))


@pytest.mark.parametrize("order", [1, -1])
def test_figures_per_class_in_either_order(order):
    outcomes = {"r": outcome("r", [0.2, 0.4, 0.3][::order], [3, 5][::order]),
                "p": outcome("p", [0.1, 0.9][::order], [6, 2, 4][::order]),
                "d": outcome("d", [1.0, 2.0, 3.0, 4.0][::order], [])}
    found = char.per_class(outcomes, {"r": "recovery", "p": "pulse", "d": "delay"})
    assert found["recovery"] == {"simulated": 3, "cpu_s_per_run": (0.3, 0.39), "runs_per_entry": (4.0, 4.9)}
    assert found["pulse"] == {"simulated": 2, "cpu_s_per_run": (0.5, 0.86), "runs_per_entry": (4.0, 5.8)}
    assert found["delay"]["runs_per_entry"] == (None, None)
    assert found["delay"]["cpu_s_per_run"] == (2.5, 3.85)


def summary(tmp_path, **changes):
    found = {"run_id": "abc", "simulated": 5, "operating_points": 2, "seconds": 10.0, "workers": 2,
             "per_class": {"recovery": {"simulated": 3, "cpu_s_per_run": [0.3, 0.39], "runs_per_entry": [4.0, 4.9]},
                           "delay": {"simulated": 2, "cpu_s_per_run": [2.5, 3.85], "runs_per_entry": [None, None]}}}
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(found | changes))
    return path


def test_the_printed_figures(tmp_path, capsys):
    assert bench.main([str(summary(tmp_path))]) == 0
    shown = capsys.readouterr().out.splitlines()
    assert shown[1].split() == ["recovery", "3", "0.300", "/", "0.390", "4.000", "/", "4.900"]
    assert shown[2].split()[:6] == ["delay", "2", "2.500", "/", "3.850", "-"]
    assert shown[3].startswith("all") and "run abc, 2 operating points" in shown[3]


@pytest.mark.parametrize("change", [
    {"per_class": {}}, {"per_class": {"delay": {"simulated": 2}}}, {"simulated": "many"},
    {"per_class": {"delay": {"simulated": 2, "cpu_s_per_run": [1.0, None], "runs_per_entry": [None, None]}}},
])
def test_a_garbled_summary_is_refused(tmp_path, change):
    with pytest.raises(InputError):
        bench.main([str(summary(tmp_path, **change))])


def test_a_missing_summary_is_refused(tmp_path):
    with pytest.raises(InputError, match="not a build summary"):
        bench.main([str(tmp_path / "none.json")])
