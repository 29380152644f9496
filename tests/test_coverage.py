import re

import pytest

from umpire_sheets.kit.description import Arc
from umpire_sheets.liberty.coverage import (CoverageError, check, equivalent, header_lines, missing,
                                            pending_key, read_pending)

CELL = "DFFASRHQNx1_ASAP7_75t_R"


def arc(pin, related_pin, timing_type, when=None):
    return Arc(pin, related_pin, timing_type, None, when, None, {})


MADE_UP = arc("RESETN", "SETN", "non_seq_setup_rising", "CLK")
MADE_UP_KEY = f"project:arc:{CELL}/RESETN/non_seq_setup_rising/SETN@CLK"
WRITTEN = [("QN", "CLK", "rising_edge", None), ("RESETN", "SETN", "non_seq_setup_rising", "!CLK")]


def test_missing_group_off_pending_raises():
    with pytest.raises(CoverageError, match=re.escape(MADE_UP_KEY)):
        check(CELL, [MADE_UP], WRITTEN, set())


def test_missing_group_on_pending_passes():
    assert check(CELL, [MADE_UP], WRITTEN, {MADE_UP_KEY}) == [MADE_UP]
    assert header_lines(CELL, [MADE_UP]) == [MADE_UP_KEY]
    assert header_lines(CELL, []) == []


@pytest.mark.parametrize("kit_when, written_when, same", [
    ("(!CLK * D * SETN)", "SETN & D & !CLK", True),
    ("(CLK * SETN)", "SETN*CLK", True),
    ("(CLK * SETN)", "!(!CLK | !SETN)", True),
    ("(CLK * SETN)", "(CLK * !SETN)", False),
    ("(CLK * SETN)", "CLK", False),
])
def test_when_by_function(kit_when, written_when, same):
    assert equivalent(kit_when, written_when) is same
    kit = [arc("QN", "CLK", "rising_edge", kit_when)]
    assert missing(kit, [("QN", "CLK", "rising_edge", written_when)]) == ([] if same else kit)


def test_unconditional_matches_only_unconditional():
    assert equivalent(None, None)
    assert not equivalent(None, "CLK")
    assert not equivalent("CLK + !CLK", None)
    kit = [arc("QN", "CLK", "rising_edge")]
    assert missing(kit, [("QN", "CLK", "rising_edge", "1")]) == kit
    assert missing(kit, [("QN", "CLK", "rising_edge", None)]) == []


def test_pin_related_pin_and_timing_type():
    kit = [arc("QN", "RESETN SETN", "clear")]
    assert missing(kit, [("QN", "SETN RESETN", "clear", None)]) == []
    assert missing(kit, [("QN", "SETN", "clear", None)]) == kit
    assert missing(kit, [("QN", "RESETN SETN", "preset", None)]) == kit
    assert missing(kit, [("Q", "RESETN SETN", "clear", None)]) == kit


@pytest.mark.parametrize("garbled", ["(D * )", "(D * SETN", "D $ SETN", ""])
def test_garbled_when(garbled):
    with pytest.raises(ValueError):
        equivalent("(D * SETN)", garbled)
    with pytest.raises(ValueError):
        equivalent(None, garbled)
    with pytest.raises(ValueError):
        missing([arc("QN", "CLK", "rising_edge", garbled)], WRITTEN)


def test_read_pending(tmp_path):
    with pytest.raises(CoverageError, match="absent"):
        read_pending(tmp_path / "absent")

    path = tmp_path / "pending"
    path.write_text(f"# open items\n\n{MADE_UP_KEY}   made-up group\n"
                    "  project:flavour:SL    not built\n#project:command:emit  commented out\n")
    assert read_pending(path) == {MADE_UP_KEY, "project:flavour:SL"}


def test_pending_key():
    assert pending_key(CELL, arc("RESETN", "SETN", "non_seq_setup_rising", "!CLK")) == \
        f"project:arc:{CELL}/RESETN/non_seq_setup_rising/SETN@!CLK"
    assert pending_key(CELL, arc("D", "CLK", "setup_rising", "(D * SETN)")) == \
        f"project:arc:{CELL}/D/setup_rising/CLK@(D*SETN)"
    assert pending_key(CELL, arc("QN", "CLK", "rising_edge")) == f"project:arc:{CELL}/QN/rising_edge/CLK"
    assert pending_key(CELL, ("QN", "RESETN SETN", "clear", None)) == f"project:arc:{CELL}/QN/clear/RESETN+SETN"
