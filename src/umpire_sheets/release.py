import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import char
from .liberty import grids as grid_file, refine as rules
from .liberty.interpolate import lookup
from .liberty.reader import LibertyError, read_tables
from .measure import plan
from .options import InputError
from .report import write_rows
from .spice.cache import Cache


def table_key(job):
    return (job.pin, job.related_pin, job.timing_type, job.when, job.group)


def table_name(cell, key):
    return "/".join([cell.removesuffix(char.FLAVOUR)] + [str(part) for part in key if part is not None])


def shown(point):
    return ",".join(f"{x:g}" for x in point)


def liberty_tables(path, cell):
    """The tables of a whole build: CELL.lib, or CELL.partial.lib, whose missing kit groups a build only
    leaves out when they stand on signoff/pending and are planned by no job."""
    if not path.exists():
        partial = path.with_suffix(".partial.lib")
        if not partial.exists():
            raise InputError(f"{path}: no Liberty to refine the grids from, and no {partial.name}")
        path = partial
    try:
        return read_tables(path, cell)
    except LibertyError as error:
        raise InputError(str(error)) from None


def planned_tables(cell, grids, tables, path, grids_path, histories=None):
    """The constraint jobs of a cell and its tables, each with the jobs whose worst it holds: one table
    for each when, and the unconditional table, where the Liberty holds one, as the worst of every state."""
    unknown = {template for arc in cell.arcs for template in arc.tables.values()} - set(grids) - {"scalar"}
    if unknown:
        raise InputError(f"{grids_path}: no grid for template {', '.join(sorted(unknown))}")
    jobs = plan.constraint_jobs(cell, grids, histories)
    if len({job.ident for job in jobs}) != len(jobs):
        raise ValueError(f"{cell.name}: two constraint jobs share a name")
    planned = {}
    for job in jobs:
        planned.setdefault(table_key(job), []).append(job)
    whole = {}
    for key, found in planned.items():
        unconditional = key[:3] + (None, key[4])
        if unconditional not in planned and unconditional in tables:
            whole.setdefault(unconditional, []).extend(found)
    planned |= whole

    missing = [table_name(cell.name, key) for key in planned if key not in tables]
    if missing:
        raise InputError(f"{path}: the planned table{'s' if len(missing) > 1 else ''} {', '.join(missing)} "
                         f"{'are' if len(missing) > 1 else 'is'} not in the Liberty")
    for key, found in planned.items():
        template = found[0].template
        if tables[key].template != template or tables[key].index != grids[template]:
            raise InputError(f"{path}: {table_name(cell.name, key)} is not on the {template} grid of {grids_path}, "
                             f"so the cells must be built on that grid first")
    return jobs, planned


def direct_jobs(jobs, tables):
    """A one-entry job at every centre of each job's table, hinted with the Liberty's value there."""
    found = {}
    for job in jobs:
        for cell, point in rules.centres(job.index).items():
            found[job.ident, cell] = replace(job, ident=f"{job.ident}@{shown(point)}", index=tuple((x,) for x in point),
                                             hint=lookup(tables[table_key(job)], *point))
    return found


def centre_misses(name, tables, planned, values):
    """(template, cell, miss, source) for every centre of every planned table."""
    rows = []
    for key, jobs in planned.items():
        table = tables[key]
        for cell, point in rules.centres(table.index).items():
            direct = max(values[name, job.ident, cell] for job in jobs)
            rows.append((table.template, cell, rules.miss(table, point, direct), f"{table_name(name, key)} at {shown(point)}"))
    return rows


def report_rows(template, index, worst, result):
    rows = []
    for number, (axis, found, gained) in enumerate(zip(index, worst, result.gained), 1):
        for low, high, (value, source) in zip(axis, axis[1:], found):
            if value <= rules.LIMIT_PS:
                outcome = "within"
            elif (low + high) / 2 in gained:
                outcome = f"gained {(low + high) / 2:g}"
            else:
                outcome = "refused"
            rows.append({"template": template, "axis": f"index_{number}", "low_ps": low, "high_ps": high,
                         "miss_ps": round(value, 4), "worst_at": source, "outcome": outcome})
    return rows


def refine(corner_name, cells, lib, workers, grids_path=char.GRIDS, templates=None):
    """Search the centres of every constraint table of the cells, or only of the tables on the named templates,
    and add the midpoints that the release's limit asks for to those templates."""
    setting = char.Setting(corner_name, cells, grids_path=grids_path)
    corner = setting.corner.name
    folder = Path(lib) / corner
    everything = grid_file.read(grids_path)
    unknown = sorted(set(templates or ()) - set(everything.get(corner, {})))
    if unknown:
        raise InputError(f"{grids_path}: no template {', '.join(unknown)} at {corner}")
    # the cells' own index values are written back as they were read
    own = grid_file.read_cells(grids_path)

    # every Liberty and table before the first run
    work = []
    for name in cells:
        path = folder / f"{name}.lib"
        tables = liberty_tables(path, name)
        jobs, planned = planned_tables(setting.library.cells[name], setting.grids, tables, path, grids_path,
                                       setting.histories[name])
        if templates:
            jobs = [job for job in jobs if job.template in templates]
            planned = {key: found for key, found in planned.items() if found[0].template in templates}
        work.append((name, tables, planned, direct_jobs(jobs, tables)))
    if not any(direct for *_, direct in work):
        raise InputError(f"no constraint table with an interval to refine in {', '.join(cells)}")

    cache = Cache(setting.cache_path)
    values, failed = {}, []
    try:
        for name, _, _, direct in work:
            if not direct:
                continue
            outcomes, _ = char.execute(setting.context(name), list(direct.values()), cache, workers)
            for (ident, cell), job in direct.items():
                outcome = outcomes[job.ident]
                if outcome.error or outcome.values is None or not np.isfinite(outcome.values).all():
                    failed.append(f"{name}: {job.ident}: {outcome.error or 'no value'}")
                    continue
                values[name, ident, cell] = float(np.asarray(outcome.values).flat[0])
    finally:
        cache.close()
    if failed:
        for line in failed:
            print(f"failed: {line}", file=sys.stderr)
        searches = "direct search" if len(failed) == 1 else "direct searches"
        print(f"umpire-sheets: {len(failed)} {searches} failed, so {grids_path} is left as it was", file=sys.stderr)
        return 1

    # the worst miss of each interval over every table of the template
    by_template = {}
    for name, tables, planned, _ in work:
        for template, cell, value, source in centre_misses(name, tables, planned, values):
            by_template.setdefault(template, []).append((cell, value, source))
    grids, results, rows = everything[corner], {}, []
    for template, found in sorted(by_template.items()):
        grid = grids[template]
        worst = rules.interval_misses(grid.index, found)
        result = rules.refine(grid.index, [[value for value, _ in axis] for axis in worst], grid.refined)
        grids[template] = grid_file.Grid(result.index, result.refined)
        results[template] = result
        rows += report_rows(template, grid.index, worst, result)

    report = write_rows(folder / "refine.csv", rows)
    try:
        Path(grids_path).write_text(grid_file.render(everything, own))
    except OSError as error:
        raise InputError(f"{grids_path}: cannot write the grid file ({error.strerror})") from None

    print(f"refine {corner}: {len(values)} points searched in {len(cells)} cell{'s' if len(cells) > 1 else ''}, limit {rules.LIMIT_PS:g} ps")
    for template, result in results.items():
        for number, (gained, refused, count) in enumerate(zip(result.gained, result.refused, result.refined), 1):
            axis = [row for row in rows if row["template"] == template and row["axis"] == f"index_{number}"]
            misses = sum(row["outcome"] != "within" for row in axis)
            print(f"  {template} index_{number}: {misses} of {len(axis)} intervals miss; gained {shown(gained) or 'none'}; "
                  f"refused {', '.join(f'{low:g}-{high:g}' for low, high in refused) or 'none'}; "
                  f"refined {count} of {rules.MOST_REFINEMENTS} times")
    print(f"grids written to {grids_path}, report {report}")
    return 0
