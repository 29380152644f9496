import csv
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from umpire_sheets import char, cli, release
from umpire_sheets.kit.description import KitError, Template
from umpire_sheets.liberty import grids, refine
from umpire_sheets.liberty.interpolate import lookup
from umpire_sheets.liberty.reader import read_tables
from umpire_sheets.liberty.tables import Table
from umpire_sheets.measure import plan
from umpire_sheets.measure.runner import Outcome

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SAMPLE = ROOT / "lib" / "TT" / "DFFASRHQNx1_ASAP7_75t_R.sample.lib"
CELL = "DFFASRHQNx1_ASAP7_75t_R"
CELLS = CASES / "refine" / "cells.txt"
RECOVERY = "RESETN/recovery_rising/(D * SETN)"
SLEWS = (5.0, 10.0, 20.0, 40.0)
RELATED = (5.0, 20.0, 80.0)


def surface(slew, related):
    # curved along both axes, so the centre of a cell misses by 0.02 h1**2 / 4 + 0.001 h2**2 / 4 (0.18 to 2.9 ps)
    return 0.02 * slew**2 - 0.3 * related + 0.01 * slew * related + 0.001 * related**2


def table_of(function, index, template="constraint_template_7x7"):
    if len(index) == 1:
        values = [function(x) for x in index[0]]
    else:
        values = [[function(x, y) for y in index[1]] for x in index[0]]
    return Table(template, index, np.array(values))


def misses_of(table, direct, source="table"):
    return [(cell, refine.miss(table, point, direct(*point)), source) for cell, point in refine.centres(table.index).items()]


def refined_by(index, rows, refined):
    worst = refine.interval_misses(index, rows)
    return refine.refine(index, [[value for value, _ in axis] for axis in worst], refined)


# centres and misses

def test_miss_at_centres_off_the_grid_in_both_axes():
    table = table_of(surface, (SLEWS, RELATED))
    corners = [table.values[0, 0], table.values[0, -1], table.values[-1, 0], table.values[-1, -1]]
    assert len(set(corners)) == 4

    centres = refine.centres(table.index)
    assert len(centres) == 3 * 2
    assert centres[2, 1] == (30.0, 50.0)

    # the centre of a cell reads the mean of its four corners
    for cell, (slew, related) in ((0, 0), (7.5, 12.5)), ((2, 1), (30.0, 50.0)):
        i, j = cell
        mean = table.values[i:i + 2, j:j + 2].mean()
        assert refine.miss(table, (slew, related), 3.0) == pytest.approx(abs(mean - 3.0))
        assert refine.miss(table, (slew, related), surface(slew, related)) > 0


def test_one_dimensional_centres_are_the_midpoints():
    assert refine.centres((SLEWS,)) == {(0,): (7.5,), (1,): (15.0,), (2,): (30.0,)}


def test_a_centre_miss_counts_on_both_axes():
    rows = [((1, 0), 1.5, "only")] + [((i, j), 0.0, "rest") for i in range(3) for j in range(2) if (i, j) != (1, 0)]
    first, second = refine.interval_misses((SLEWS, RELATED), rows)
    assert [value for value, _ in first] == [0.0, 1.5, 0.0]
    assert [value for value, _ in second] == [1.5, 0.0]


# the 1 ps limit

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_miss_of_1_1_ps_gains_the_midpoint_and_0_9_ps_does_not(sign):
    table = table_of(lambda slew: 2.0 * slew - 7.0, (SLEWS,), "mpw_constraint_template_7x7")
    offsets = {7.5: 0.0, 15.0: 1.1, 30.0: 0.9}
    rows = misses_of(table, lambda slew: lookup(table, slew) + sign * offsets[slew])
    result = refined_by(table.index, rows, (0,))
    assert result.index == ((5.0, 10.0, 15.0, 20.0, 40.0),)
    assert result.gained == ((15.0,),)
    assert result.refused == ((),)
    assert result.refined == (1,)


@pytest.mark.parametrize("value, gains", [(refine.LIMIT_PS, False), (math.nextafter(refine.LIMIT_PS, 2.0), True)])
def test_limit_is_strict(value, gains):
    result = refine.refine((SLEWS,), [(0.0, value, 0.0)], (0,))
    assert result.gained == (((15.0,),) if gains else ((),))
    assert result.refined == ((1,) if gains else (0,))


def test_miss_on_axis_2_only_refines_axis_2():
    result = refine.refine((SLEWS, RELATED), [(0.5, 0.2, 1.0), (0.0, 1.1)], (0, 0))
    assert result.index == (SLEWS, (5.0, 20.0, 50.0, 80.0))
    assert result.gained == ((), (50.0,))
    assert result.refined == (0, 1)


def test_nothing_missing_leaves_the_index():
    result = refine.refine((SLEWS, RELATED), [(0.5, 0.2, 1.0), (0.0, 0.3)], (1, 0))
    assert result.index == (SLEWS, RELATED)
    assert result.refined == (1, 0)


# tables sharing a template

@pytest.mark.parametrize("order", [1, -1])
def test_one_missing_table_of_two_refines_the_shared_grid(order):
    exact = table_of(surface, (SLEWS, RELATED))
    other = table_of(lambda slew, related: -surface(slew, related) + 0.5 * slew, (SLEWS, RELATED))
    good = misses_of(exact, lambda slew, related: lookup(exact, slew, related), "exact")
    bad = misses_of(other, lambda slew, related: lookup(other, slew, related) + (1.5 if (slew, related) == (30.0, 50.0) else 0.0),
                    "other")
    rows = (good + bad)[::order]
    worst = refine.interval_misses((SLEWS, RELATED), rows)
    assert worst[0][2] == (pytest.approx(1.5), "other")
    assert worst[1][1] == (pytest.approx(1.5), "other")
    result = refined_by((SLEWS, RELATED), rows, (0, 0))
    assert result.index == ((5.0, 10.0, 20.0, 30.0, 40.0), (5.0, 20.0, 50.0, 80.0))
    assert result.refined == (1, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_misses_in_either_order(order):
    rows = [((0,), 1.2, "smaller"), ((0,), 1.8, "larger"), ((1,), 0.1, "smaller"), ((1,), 0.3, "larger")][::order]
    worst = refine.interval_misses(((5.0, 10.0, 20.0),), rows)
    assert worst == [((1.8, "larger"), (0.3, "larger"))]


# the refinement count

def test_third_refinement_of_an_axis_is_refused_and_reported():
    misses = [(0.0, 1.5, 0.0), (2.0, 0.0)]
    result = refine.refine((SLEWS, RELATED), misses, (2, 1))
    assert result.index == (SLEWS, (5.0, 12.5, 20.0, 80.0))
    assert result.refined == (2, 2)
    assert result.gained == ((), (12.5,))
    assert result.refused == (((10.0, 20.0),), ())

    again = refine.refine(result.index, [(0.0, 1.5, 0.0), (2.0, 0.0, 0.0)], result.refined)
    assert again.index == result.index
    assert again.refined == (2, 2)
    assert again.refused == (((10.0, 20.0),), ((5.0, 12.5),))


def test_second_refinement_is_allowed():
    result = refine.refine((SLEWS,), [(1.5, 0.0, 0.0)], (1,))
    assert result.index == ((5.0, 7.5, 10.0, 20.0, 40.0),)
    assert result.refined == (2,)


# interpolation on the refined grid

def test_interpolation_is_exact_at_each_new_midpoint():
    table = table_of(surface, (SLEWS, RELATED))
    result = refined_by(table.index, misses_of(table, surface), (0, 0))
    assert all(result.gained)

    refined = table_of(surface, result.index)
    for slew in result.gained[0]:
        for related in result.gained[1] + RELATED:
            assert lookup(refined, slew, related) == surface(slew, related)
    for slew in SLEWS:
        for related in result.gained[1]:
            assert lookup(refined, slew, related) == surface(slew, related)


def test_interpolation_between_new_points_in_the_last_interval():
    table = table_of(surface, (SLEWS, RELATED))
    refined = table_of(surface, refined_by(table.index, misses_of(table, surface), (0, 0)).index)
    assert refined.index == ((5.0, 7.5, 10.0, 15.0, 20.0, 30.0, 40.0), (5.0, 12.5, 20.0, 50.0, 80.0))

    # off the grid in both axes, in the last cell, whose corners all differ
    corners = refined.values[-2:, -2:]
    assert len(set(corners.ravel())) == 4
    slew, related = 36.0, 62.0
    low = corners[0, 0] + (corners[0, 1] - corners[0, 0]) * (related - 50.0) / 30.0
    high = corners[1, 0] + (corners[1, 1] - corners[1, 0]) * (related - 50.0) / 30.0
    assert lookup(refined, slew, related) == pytest.approx(low + (high - low) * (slew - 30.0) / 10.0)


# checks that cannot run

def test_direct_value_that_is_not_a_number_fails():
    table = table_of(surface, (SLEWS, RELATED))
    with pytest.raises(ValueError, match="cannot be compared"):
        refine.miss(table, (7.5, 12.5), math.nan)


def test_interval_without_a_direct_value_fails():
    rows = [((0,), 0.2, "first"), ((2,), 0.2, "last")]
    with pytest.raises(ValueError, match="interval 10 to 20 of index_1"):
        refine.interval_misses((SLEWS,), rows)


@pytest.mark.parametrize("rows", [[((3,), 0.2, "outside")], [((0, 0), 0.2, "two axes")], [((0,), -0.1, "negative")],
                                  [((0,), math.nan, "nan")]])
def test_centre_rows_that_do_not_fit_fail(rows):
    with pytest.raises(ValueError):
        refine.interval_misses((SLEWS,), rows)


@pytest.mark.parametrize("misses, refined", [([(0.0, 0.0)], (0,)), ([(0.0, 0.0, 0.0)], (0, 0)), ([(0.0, math.nan, 0.0)], (0,)),
                                             ([(0.0, 0.0, 0.0)], (3,))])
def test_refine_arguments_that_do_not_fit_fail(misses, refined):
    with pytest.raises(ValueError):
        refine.refine((SLEWS,), misses, refined)


# the grid file

def test_refined_count_round_trips(tmp_path):
    written = {"TT": {"constraint_template_7x7": grids.Grid(((5.0, 6.25, 7.5, 10.0), (5.0, 12.5, 20.0)), (2, 1)),
                      "delay_template_7x7": grids.Grid(((5.0, 10.0), (0.72, 1.08, 1.44)), (0, 1)),
                      "mpw_constraint_template_7x7": grids.Grid(((5.0, 40.0, 45.0, 50.0, 55.0, 60.0),), (1,))}}
    path = tmp_path / "grids.toml"
    path.write_text(grids.render(written))
    assert grids.read(path) == written
    assert grids.load(path, "TT")["constraint_template_7x7"] == ((5.0, 6.25, 7.5, 10.0), (5.0, 12.5, 20.0))
    assert "refined = [2, 1]" in path.read_text()


def test_rendered_file_says_it_is_generated():
    text = grids.render({"TT": {"mpw_constraint_template_7x7": grids.Grid(((5.0, 10.0),), (0,))}})
    assert text.startswith("# Index values")
    assert "Generated by `umpire-sheets grids`" in text and "`umpire-sheets refine`" in text


def test_kit_template_renders_as_never_refined(tmp_path):
    path = tmp_path / "grids.toml"
    template = Template("constraint_template_7x7", ("variable_1", "variable_2"), ((5.0, 10.0), (5.0, 10.0)))
    path.write_text(grids.render({"TT": {template.name: template}}))
    assert grids.read(path)["TT"]["constraint_template_7x7"].refined == (0, 0)


def test_file_without_refined_loads():
    found = grids.read(CASES / "grids" / "without_refined.toml")["TT"]
    assert found["constraint_template_7x7"].refined == (0, 0)
    assert found["mpw_constraint_template_7x7"].refined == (0,)
    assert grids.load(CASES / "grids" / "without_refined.toml", "TT")["mpw_constraint_template_7x7"] == (
        (5.0, 10.0, 20.0, 40.0, 50.0, 60.0, 80.0, 160.0, 320.0),)


@pytest.mark.parametrize("name", ["not_toml", "not_increasing", "text_index", "scalar_index", "refined_short", "refined_three",
                                  "refined_negative", "refined_fraction", "refined_boolean", "unknown_key",
                                  "template_not_table", "corner_not_table"])
def test_garbled_grid_file_fails(name):
    path = CASES / "grids" / f"{name}.toml"
    with pytest.raises(KitError, match=str(path)):
        grids.load(path, "TT")


def test_missing_grid_file_fails(tmp_path):
    with pytest.raises(KitError, match="no grid file"):
        grids.read(tmp_path / "none.toml")


# the refine command

def without_group(text, timing_type, when):
    """The Liberty text less the first timing group of a type and when."""
    at = 0
    while True:
        start = text.index("timing () {", at)
        depth, end = 0, start
        for end in range(start, len(text)):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            if depth == 0 and text[end] == "}":
                break
        if f"timing_type : {timing_type};" in text[start:end + 1] and f'when : "{when}";' in text[start:end + 1]:
            return text[:start] + text[end + 1:]
        at = end


@pytest.fixture
def built(tmp_path, monkeypatch):
    """A build folder holding the committed sample as the cell's Liberty, and its grid file counted from zero.
    The sample holds no setup or hold, so the planned tables are the sample's."""
    monkeypatch.setattr(plan, "constraint_jobs", lambda cell, grid, histories=None: [
        job for job in plan.cell_jobs(cell, grid, sample=True, histories=histories) if job.kind not in ("delay", "capacitance")])
    folder = tmp_path / "lib" / "TT"
    folder.mkdir(parents=True)
    shutil.copy(SAMPLE, folder / f"{CELL}.lib")
    found = grids.read(ROOT / "lib" / "grids.toml")
    found = {corner: {name: grids.Grid(grid.index, (0,) * len(grid.index)) for name, grid in templates.items()}
             for corner, templates in found.items()}
    (tmp_path / "grids.toml").write_text(grids.render(found))
    return tmp_path


def arguments(built):
    return ["refine", "--cells", str(CELLS), "--lib", str(built / "lib"), "--grids", str(built / "grids.toml"), "--jobs", "1"]


def faking(offsets=None, error=None):
    """An execute whose direct values are the sample's own, moved by offsets[(job, point)]."""
    tables = read_tables(SAMPLE, CELL)

    def execute(context, jobs, cache, workers):
        outcomes = {}
        for job in jobs:
            key = (job.pin, job.related_pin, job.timing_type, job.when, job.group)
            point = tuple(axis[0] for axis in job.index)
            name = job.ident.split("@")[0]
            value = lookup(tables[key], *point) + (offsets or {}).get((name, point), 0.0)
            outcomes[job.ident] = Outcome(job.ident, np.array([value]), None, [],
                                          error=error if (name, point) == (RECOVERY, (30.0, 240.0)) else None)
        return outcomes, 0.0
    return execute


def one_error(capsys, argv):
    assert cli.main(argv) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def test_command_refines_the_template_that_misses(built, monkeypatch, capsys):
    before = grids.read(built / "grids.toml")["TT"]
    monkeypatch.setattr(char, "execute", faking({(RECOVERY, (30.0, 240.0)): 1.5}))
    assert cli.main(arguments(built)) == 0

    after = grids.read(built / "grids.toml")["TT"]
    constraint = before["constraint_template_7x7"].index
    assert after["constraint_template_7x7"].index == (tuple(sorted(constraint[0] + (30.0,))), tuple(sorted(constraint[1] + (240.0,))))
    assert after["constraint_template_7x7"].refined == (1, 1)
    assert after["mpw_constraint_template_7x7"] == before["mpw_constraint_template_7x7"]
    assert after["delay_template_7x7"] == before["delay_template_7x7"]
    assert (built / "grids.toml").read_text().startswith(grids.HEADER)

    with open(built / "lib" / "TT" / "refine.csv") as handle:
        rows = list(csv.DictReader(handle))
    gained = [(row["axis"], row["outcome"]) for row in rows if row["outcome"] != "within"]
    assert gained == [("index_1", "gained 30"), ("index_2", "gained 240")]
    shown = capsys.readouterr().out
    assert "constraint_template_7x7 index_1: 1 of 6 intervals miss; gained 30; refused none; refined 1 of 2 times" in shown



def test_command_keeps_the_cells_own_index_values(built, monkeypatch):
    # row R62: the first release refinement wrote the grid file without its cells sections, which dropped the
    # x2 cells' own loads
    found = grids.read(built / "grids.toml")
    cells = grids.read_cells(ROOT / "lib" / "grids.toml")
    assert cells["TT"], "the committed grid file holds cells sections"
    (built / "grids.toml").write_text(grids.render(found, cells))
    monkeypatch.setattr(char, "execute", faking({(RECOVERY, (30.0, 240.0)): 1.5}))
    assert cli.main(arguments(built)) == 0
    assert grids.read_cells(built / "grids.toml") == cells
    assert grids.read(built / "grids.toml")["TT"]["constraint_template_7x7"].refined == (1, 1)


PULSE = "CLK/min_pulse_width/rise_constraint/(D * RESETN * SETN)"


def test_command_refines_only_the_named_template(built, monkeypatch, capsys):
    before = grids.read(built / "grids.toml")["TT"]
    slews = before["mpw_constraint_template_7x7"].index[0]
    centre = (slews[2] + slews[3]) / 2
    searched = []

    def execute(context, jobs, cache, workers):
        searched.extend(job.template for job in jobs)
        return faking({(RECOVERY, (30.0, 240.0)): 1.5, (PULSE, (centre,)): 1.5})(context, jobs, cache, workers)
    monkeypatch.setattr(char, "execute", execute)
    assert cli.main(arguments(built) + ["--template", "mpw_constraint_template_7x7"]) == 0

    after = grids.read(built / "grids.toml")["TT"]
    assert set(searched) == {"mpw_constraint_template_7x7"}
    assert after["constraint_template_7x7"] == before["constraint_template_7x7"]
    assert after["mpw_constraint_template_7x7"].index == (tuple(sorted(slews + (centre,))),)
    assert after["mpw_constraint_template_7x7"].refined == (1,)
    assert not [line for line in capsys.readouterr().out.splitlines() if line.strip().startswith("constraint_template_7x7")]


def test_command_refuses_an_unknown_template_before_any_search(built, monkeypatch, capsys):
    monkeypatch.setattr(char, "execute", lambda *arguments: pytest.fail("searched"))
    line = one_error(capsys, arguments(built) + ["--template", "nokit_template"])
    assert "no template nokit_template at TT" in line

def test_command_without_misses_keeps_the_grid(built, monkeypatch):
    before = grids.read(built / "grids.toml")
    monkeypatch.setattr(char, "execute", faking())
    assert cli.main(arguments(built)) == 0
    assert grids.read(built / "grids.toml") == before


def test_command_refuses_an_axis_refined_twice(built, monkeypatch, capsys):
    found = grids.read(built / "grids.toml")
    grid = found["TT"]["constraint_template_7x7"]
    found["TT"]["constraint_template_7x7"] = grids.Grid(grid.index, (2, 0))
    (built / "grids.toml").write_text(grids.render(found))
    monkeypatch.setattr(char, "execute", faking({(RECOVERY, (30.0, 240.0)): -1.5}))
    assert cli.main(arguments(built)) == 0

    after = grids.read(built / "grids.toml")["TT"]["constraint_template_7x7"]
    assert after.index == (grid.index[0], tuple(sorted(grid.index[1] + (240.0,))))
    assert after.refined == (2, 1)
    assert "index_1: 1 of 6 intervals miss; gained none; refused 20-40; refined 2 of 2 times" in capsys.readouterr().out


def test_missing_liberty_fails_before_any_search(built, monkeypatch, capsys):
    monkeypatch.setattr(char, "execute", lambda *args: pytest.fail("searched"))
    (built / "lib" / "TT" / f"{CELL}.lib").unlink()
    before = (built / "grids.toml").read_text()
    line = one_error(capsys, arguments(built))
    assert line == f"umpire-sheets: {built / 'lib' / 'TT' / CELL}.lib: no Liberty to refine the grids from, and no {CELL}.partial.lib"
    assert (built / "grids.toml").read_text() == before


def test_planned_table_missing_from_the_liberty_fails(built, monkeypatch, capsys):
    monkeypatch.setattr(char, "execute", lambda *args: pytest.fail("searched"))
    liberty = built / "lib" / "TT" / f"{CELL}.lib"
    liberty.write_text(without_group(liberty.read_text(), "recovery_rising", "(D * SETN)"))
    line = one_error(capsys, arguments(built))
    assert "DFFASRHQNx1/RESETN/CLK/recovery_rising/(D * SETN)/rise_constraint is not in the Liberty" in line


def test_liberty_on_another_grid_fails(built, monkeypatch, capsys):
    monkeypatch.setattr(char, "execute", faking({(RECOVERY, (30.0, 240.0)): 1.5}))
    assert cli.main(arguments(built)) == 0
    capsys.readouterr()

    # a second run before the cells are rebuilt on the refined grid
    monkeypatch.setattr(char, "execute", lambda *args: pytest.fail("searched"))
    line = one_error(capsys, arguments(built))
    assert "is not on the constraint_template_7x7 grid" in line


def test_failed_search_fails_the_command_by_name(built, monkeypatch, capsys):
    before = (built / "grids.toml").read_text()
    monkeypatch.setattr(char, "execute", faking(error="no bracket in 20 runs"))
    assert cli.main(arguments(built)) == 1
    shown = capsys.readouterr().err
    assert f"failed: {CELL}: {RECOVERY}@30,240: no bracket in 20 runs" in shown
    assert "1 direct search failed" in shown
    assert (built / "grids.toml").read_text() == before
    assert not (built / "lib" / "TT" / "refine.csv").exists()


def test_partial_liberty_is_read(built, monkeypatch, capsys):
    monkeypatch.setattr(char, "execute", faking())
    folder = built / "lib" / "TT"
    (folder / f"{CELL}.lib").rename(folder / f"{CELL}.partial.lib")
    assert cli.main(arguments(built)) == 0


def test_jobs_reach_the_search(monkeypatch):
    found = {}
    monkeypatch.setattr(release, "refine", lambda corner, cells, lib, count, grids_path, templates: found.update(jobs=count, templates=templates))
    assert cli.main(["refine", "--cells", str(CELLS), "--jobs", "3"]) == 0
    assert found == {"jobs": 3, "templates": None}


@pytest.mark.parametrize("value", ["0", "three"])
def test_bad_jobs_are_refused(capsys, value):
    with pytest.raises(SystemExit) as raised:
        cli.main(["refine", "--cells", str(CELLS), "--jobs", value])
    assert raised.value.code == 2
    assert "argument --jobs" in capsys.readouterr().err


def test_grid_file_without_a_template_fails(built, monkeypatch, capsys):
    monkeypatch.setattr(char, "execute", lambda *args: pytest.fail("searched"))
    found = grids.read(built / "grids.toml")
    del found["TT"]["mpw_constraint_template_7x7"]
    (built / "grids.toml").write_text(grids.render(found))
    assert one_error(capsys, arguments(built)).endswith("no grid for template mpw_constraint_template_7x7")
