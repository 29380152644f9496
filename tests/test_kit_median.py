import numpy as np
import pytest

from umpire_sheets.gates import kit_median
from umpire_sheets.liberty.tables import Table

SAMPLE = "lib/TT/DFFASRHQNx1_ASAP7_75t_R.sample.lib"


@pytest.mark.parametrize("timing_type, group, kind", [
    ("rising_edge", "cell_rise", "delay"), ("preset", "fall_transition", "slew"),
    ("setup_falling", "rise_constraint", "setup"), ("hold_rising", "fall_constraint", "hold"),
    ("recovery_rising", "rise_constraint", "recovery"), ("removal_rising", "rise_constraint", "removal"),
    ("min_pulse_width", "fall_constraint", "pulse width"), ("non_seq_setup_rising", "rise_constraint", None),
])
def test_arc_class(timing_type, group, kind):
    assert kit_median.arc_class(timing_type, group) == kind


def test_only_shared_index_points_are_compared():
    key = ("D", "CLK", "setup_rising", None, "rise_constraint")
    ours = Table("t", ((5.0, 7.5, 10.0), (5.0, 10.0)), np.array([[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]))
    kit = Table("t", ((5.0, 10.0, 20.0), (5.0, 10.0)), np.array([[0.5, 1.0], [4.0, 8.0], [9.0, 9.0]]))
    found = kit_median.entries({key: ours}, {key: kit})
    assert [(point, mine, theirs) for _, _, point, mine, theirs in found] == [
        ((5.0, 5.0), 1.0, 0.5), ((5.0, 10.0), 2.0, 1.0), ((10.0, 5.0), 5.0, 4.0), ((10.0, 10.0), 6.0, 8.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_median_of_constraints_in_ps_and_delays_in_percent(order):
    rows = [("hold", "t", (5.0,), ours, kit) for ours, kit in ((1.0, 2.0), (5.0, 1.0), (-3.0, 0.0))][::order]
    rows += [("delay", "t", (5.0,), ours, kit) for ours, kit in ((11.0, 10.0), (18.0, 20.0), (30.0, 30.0))][::order]
    found = kit_median.summary(rows)
    assert found["hold"] == (3, 3.0, -1.0, "ps")
    count, magnitude, signed, unit = found["delay"]
    assert (count, unit) == (3, "%")
    assert magnitude == pytest.approx(10.0) and signed == pytest.approx(0.0)


def test_committed_sample_against_the_kit(tmp_path, capsys):
    assert kit_median.main([SAMPLE, "--out", str(tmp_path)]) == 0
    shown = capsys.readouterr().out
    assert "recovery" in shown and "delay" in shown
    assert (tmp_path / "kit_median.csv").is_file()


def test_missing_liberty_fails(tmp_path, capsys):
    assert kit_median.main([str(tmp_path / "none.lib"), "--out", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_cell_unknown_to_the_kit_fails(tmp_path, capsys):
    liberty = tmp_path / "nokit.lib"
    liberty.write_text(open(SAMPLE).read().replace("DFFASRHQNx1_ASAP7_75t_R", "NOKIT_ASAP7_75t_R"))
    assert kit_median.main([str(liberty), "--out", str(tmp_path)]) == 1
    assert "NOKIT_ASAP7_75t_R" in capsys.readouterr().out


def test_timing_group_without_timing_type_is_combinational(tmp_path):
    from umpire_sheets.kit import paths
    from umpire_sheets.liberty.reader import read_tables

    found = read_tables(paths.liberty_path("TT"), "ICGx2_ASAP7_75t_R")
    assert ("GCLK", "CLK", "combinational", None, "cell_rise") in found
