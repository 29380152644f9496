import re

from umpire_sheets import char

GRIDS = "tests/cases/determinism/grids.toml"
RECOVERY = "RESETN/recovery_rising/*"
PULSE = "SETN/min_pulse_width/fall_constraint/(CLK * RESETN)"


def build(tmp_path, workers, arcs=(RECOVERY, PULSE), name=None):
    out = tmp_path / (name or f"out{workers}")
    char.characterise("TT", [char.SAMPLE_CELL], out, workers, sample=True, arcs=list(arcs),
                      cache_path=str(out / "cache.sqlite"), grids_path=GRIDS)
    return (out / "TT" / f"{char.SAMPLE_CELL}.sample.arcs.lib").read_text()


def recovery_group(text):
    """The text of the RESETN recovery group, from its timing line to its closing brace."""
    found = re.search(r'timing \(\) \{\n\s*related_pin : "CLK";\n\s*timing_type : recovery_rising;.*?\n      \}', text, re.S)
    assert found, "no recovery group"
    return found.group(0)


def test_one_and_three_workers_write_the_same_bytes_and_a_narrower_build_the_same_table(tmp_path):
    one = build(tmp_path, 1)
    assert one == build(tmp_path, 3)
    alone = build(tmp_path, 2, arcs=(RECOVERY,), name="recovery")
    assert recovery_group(alone) == recovery_group(one)
