import itertools

import pytest

from umpire_sheets.measure.logic import evaluate, when_states


@pytest.mark.parametrize("expression, pins, truth", [
    ("(D * SETN)", ("D", "SETN"), lambda d, setn: d and setn),
    ("!D * RESETN", ("D", "RESETN"), lambda d, resetn: not d and resetn),
    ("(!CLK * D * SETN)", ("CLK", "D", "SETN"), lambda clk, d, setn: not clk and d and setn),
    ("A + B", ("A", "B"), lambda a, b: a or b),
    ("A ^ !B", ("A", "B"), lambda a, b: a != (not b)),
])
def test_truth_table(expression, pins, truth):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        assert evaluate(expression, dict(zip(pins, levels))) == int(bool(truth(*levels)))


def test_garbled_expression():
    with pytest.raises(ValueError):
        evaluate("(D * )", {"D": 1})


def test_name_without_level():
    with pytest.raises(ValueError, match="SETN"):
        evaluate("(D * SETN)", {"D": 1})


def test_when_states():
    assert when_states("(D * SETN)", ["CLK", "D", "RESETN", "SETN"]) == [{"D": 1, "SETN": 1}]
    assert when_states("!D * RESETN", ["D", "RESETN", "SETN"]) == [{"D": 0, "RESETN": 1}]
