from umpire_sheets import char


def build(tmp_path, workers):
    out = tmp_path / f"out{workers}"
    char.characterise("TT", [char.SAMPLE_CELL], out, workers, sample=True,
                      arcs=["RESETN/recovery_rising/*", "SETN/min_pulse_width/fall_constraint/(CLK * RESETN)"],
                      cache_path=str(tmp_path / f"cache{workers}.sqlite"), grids_path="tests/cases/determinism/grids.toml")
    return (out / "TT" / f"{char.SAMPLE_CELL}.sample.arcs.lib").read_bytes()


def test_one_and_three_workers_write_the_same_bytes(tmp_path):
    assert build(tmp_path, 1) == build(tmp_path, 3)
