import math
from dataclasses import dataclass

from .interpolate import lookup

LIMIT_PS = 1.0
MOST_REFINEMENTS = 2


@dataclass(frozen=True)
class Refinement:
    """A template's index after one release run, with the midpoints each axis gained and the intervals
    that miss on an axis already refined as often as allowed."""

    index: tuple[tuple[float, ...], ...]
    refined: tuple[int, ...]
    gained: tuple[tuple[float, ...], ...]
    refused: tuple[tuple[tuple[float, float], ...], ...]


def midpoints(axis):
    return tuple((low + high) / 2 for low, high in zip(axis, axis[1:]))


def centres(index):
    """The middle of every grid cell, by the interval numbers of the cell on each axis."""
    if len(index) == 1:
        return {(k,): (x,) for k, x in enumerate(midpoints(index[0]))}
    if len(index) == 2:
        return {(k, l): (x, y) for k, x in enumerate(midpoints(index[0])) for l, y in enumerate(midpoints(index[1]))}
    raise ValueError(f"an index of {len(index)} axes has no centres here; tables have one or two")


def miss(table, point, direct):
    if not math.isfinite(direct):
        raise ValueError(f"direct value {direct} at {point} on {table.template} cannot be compared")
    return abs(lookup(table, *point) - direct)


def interval_misses(index, centre_misses):
    """The worst miss in each interval of each axis, with its source, from (cell, miss, source) rows of
    every table of one template. A cell's miss counts for its interval on both axes."""
    worst = [[None] * (len(axis) - 1) for axis in index]
    for cell, value, source in centre_misses:
        if len(cell) != len(index) or any(not 0 <= k < len(axis) - 1 for k, axis in zip(cell, index)):
            raise ValueError(f"{source}: grid cell {cell} is not a cell of the index {index}")
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{source}: miss {value} is not a distance")
        for axis, k in enumerate(cell):
            if worst[axis][k] is None or value > worst[axis][k][0]:
                worst[axis][k] = (value, source)

    # an interval without a direct value cannot be judged
    for number, (axis, found) in enumerate(zip(index, worst), 1):
        for k, entry in enumerate(found):
            if entry is None:
                raise ValueError(f"no direct value in interval {axis[k]:g} to {axis[k + 1]:g} of index_{number}")
    return [tuple(found) for found in worst]


def refine(index, misses, refined, limit_ps=LIMIT_PS, most=MOST_REFINEMENTS):
    """The index with the midpoint of every interval that misses by more than limit_ps, on each axis
    refined fewer than most times; misses and refined hold one entry for each axis."""
    if len(misses) != len(index) or len(refined) != len(index):
        raise ValueError(f"{len(misses)} miss lists and {len(refined)} counts for an index of {len(index)} axes")
    axes, counts, gained, refused = [], [], [], []
    for number, (axis, found, count) in enumerate(zip(index, misses, refined), 1):
        if len(found) != len(axis) - 1:
            raise ValueError(f"index_{number} has {len(axis) - 1} intervals and {len(found)} misses")
        if any(not math.isfinite(value) or value < 0 for value in found):
            raise ValueError(f"index_{number} misses {found} are not all distances")
        if not 0 <= count <= most:
            raise ValueError(f"index_{number} is refined {count} times, outside 0 to {most}")
        missing = tuple((low, high) for low, high, value in zip(axis, axis[1:], found) if value > limit_ps)
        if missing and count >= most:
            axes.append(tuple(axis))
            counts.append(count)
            gained.append(())
            refused.append(missing)
            continue
        points = tuple((low + high) / 2 for low, high in missing)
        axes.append(tuple(sorted(tuple(axis) + points)))
        counts.append(count + 1 if points else count)
        gained.append(points)
        refused.append(())
    return Refinement(tuple(axes), tuple(counts), tuple(gained), tuple(refused))
