import os

from umpire_sheets.kit import paths
from umpire_sheets.kit.netlist import prepare

CELL = "DHLx1_ASAP7_75t_R"


def test_a_prepared_netlist_is_written_once_and_whole(tmp_path):
    first = prepare(CELL, paths.netlist_path(), tmp_path)
    text = first.read_text()
    assert text.startswith(f"* {CELL} from ") and ".ends" in text.lower()
    os.utime(first, (1.0, 1.0))
    again = prepare(CELL, paths.netlist_path(), tmp_path)
    assert again == first and again.stat().st_mtime == 1.0
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"{CELL}.sp"]


def test_a_changed_netlist_replaces_the_old_one(tmp_path):
    path = tmp_path / f"{CELL}.sp"
    path.write_text("* an older preparation\n")
    prepare(CELL, paths.netlist_path(), tmp_path)
    assert path.read_text().startswith(f"* {CELL} from ")
    assert sorted(found.name for found in tmp_path.iterdir()) == [f"{CELL}.sp"]
