import shutil
import sqlite3
from pathlib import Path

import numpy as np
import pytest

from umpire_sheets.spice.cache import Cache, CacheError, run_key

CASES = Path(__file__).parent / "cases" / "measure"


def test_waves_round_trip(tmp_path):
    rng = np.random.default_rng(7)
    waves = {"time": np.linspace(0.0, 1e-9, 501), "v(qn)": rng.normal(0.35, 0.2, 501)}
    waves["v(qn)"][:3] = [-0.0, 5e-324, np.nextafter(0.7, 1.0)]
    cache = Cache(str(tmp_path / "cache.sqlite"))
    cache.put_many([("run", True, "", waves)])

    reader = Cache(str(tmp_path / "cache.sqlite"), writer=False)
    for found in (cache.get("run"), reader.get("run")):
        ok, message, back = found
        assert ok and message == ""
        assert sorted(back) == sorted(waves)
        for name in waves:
            assert back[name].tobytes() == waves[name].tobytes()
    assert cache.get("other") is None


def test_failed_run(tmp_path):
    cache = Cache(str(tmp_path / "cache.sqlite"))
    cache.put_many([("run", False, "timestep too small", {"time": np.zeros(3)})])
    assert cache.get("run") == (False, "timestep too small", {})


@pytest.mark.parametrize("writer", [True, False])
def test_not_a_database(tmp_path, writer):
    path = tmp_path / "cache.sqlite"
    shutil.copy(CASES / "not_a_cache.sqlite", path)
    with pytest.raises(CacheError, match=str(path)):
        Cache(str(path), writer=writer)


@pytest.mark.parametrize("writer", [True, False])
def test_schema_mismatch(tmp_path, writer):
    path = tmp_path / "cache.sqlite"
    Cache(str(path)).close()
    with sqlite3.connect(path) as db:
        db.execute("update meta set value = '2' where key = 'schema'")
    with pytest.raises(CacheError, match="schema 2"):
        Cache(str(path), writer=writer)


def test_missing_file_read_only(tmp_path):
    with pytest.raises(CacheError, match="no such cache"):
        Cache(str(tmp_path / "absent.sqlite"), writer=False)
    assert not (tmp_path / "absent.sqlite").exists()


def test_run_key_inputs():
    deck, commands, inputs = "* dff\n.end\n", ["tran 1p 2n"], {"models": "a1", "netlist": "b2"}
    base = run_key(deck, commands, inputs)
    assert run_key(deck, commands, dict(inputs)) == base
    changed = [
        run_key(deck + " ", commands, inputs),
        run_key(deck, ["tran 1p 3n"], inputs),
        run_key(deck, commands + ["run"], inputs),
        run_key(deck, commands, inputs | {"models": "a2"}),
        run_key(deck, commands, inputs | {"osdi": "c3"}),
        run_key(deck + "tran 1p 2n", [], inputs),
    ]
    assert base not in changed
    assert len(set(changed)) == len(changed)
