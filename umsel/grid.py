"""Table interpolation and curvature-driven refinement of characterisation grids."""

from dataclasses import dataclass, field
from typing import Callable, NamedTuple, Sequence

import numpy as np


class RefineError(RuntimeError):
    """Refinement hit a limit or got unusable measurements."""


class Probe(NamedTuple):
    x: float
    y: float
    measured: float
    interpolated: float
    missed: bool


@dataclass
class Refined:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]
    probes: list[Probe] = field(default_factory=list)
    passes: int = 0
    measured_count: int = 0


# Input checks

def _axis(index, name):
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} contains a non-finite value: {list(axis)}")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {list(axis)}")
    return axis


def _table(values, rows, columns):
    try:
        table = np.asarray(values, dtype=float)
    except ValueError as error:
        raise ValueError(f"values is not a rectangular table of numbers: {error}") from None
    if table.shape != (rows, columns):
        raise ValueError(
            f"values has shape {table.shape}, index_1 x index_2 needs ({rows}, {columns})"
        )
    if not np.all(np.isfinite(table)):
        raise ValueError("values contains a non-finite entry")
    return table


def _finite(number, name):
    number = float(number)
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


# Interpolation

def _weights(axis, point):
    """Table positions and weights for one coordinate, extrapolating from the end intervals."""
    if axis.size == 1:
        return [(0, 1.0)]
    lower = int(np.searchsorted(axis, point, side="right")) - 1
    lower = min(max(lower, 0), axis.size - 2)
    t = (point - axis[lower]) / (axis[lower + 1] - axis[lower])
    return [(lower, 1.0 - t), (lower + 1, t)]


def _interpolate(axis_1, axis_2, table, x, y):
    return float(sum(
        weight_1 * weight_2 * table[i, j]
        for i, weight_1 in _weights(axis_1, x)
        for j, weight_2 in _weights(axis_2, y)
    ))


def bilinear(index_1, index_2, values, x, y) -> float:
    """Liberty-style lookup of values[i][j] at (index_1[i], index_2[j]).

    Points off the grid are extrapolated linearly from the last interval, as
    timing tools do. An axis with a single point is taken as constant.
    """
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    table = _table(values, axis_1.size, axis_2.size)
    return _interpolate(axis_1, axis_2, table, _finite(x, "x"), _finite(y, "y"))


def bound(value, rel, abs_) -> float:
    """Allowed error at a value: rel of its magnitude, never below abs_."""
    value = _finite(value, "value")
    rel = _finite(rel, "rel")
    abs_ = _finite(abs_, "abs_")
    if rel < 0 or abs_ < 0:
        raise ValueError(f"rel and abs_ must not be negative (got {rel}, {abs_})")
    return max(rel * abs(value), abs_)


# Curvature

def _second_derivatives(axis, line):
    """f'' at the inner points, twice the second divided difference."""
    slopes = np.diff(line) / np.diff(axis)
    return 2.0 * np.diff(slopes) / (axis[2:] - axis[:-2])


def _estimate(axis, line):
    widths = np.diff(axis)
    if axis.size < 3:
        return np.zeros(widths.size)
    inner = np.abs(_second_derivatives(axis, line))

    # An interval takes the larger f'' of its two end points; the outer
    # intervals have only one inner end point.
    curvature = np.empty(widths.size)
    curvature[0] = inner[0]
    curvature[-1] = inner[-1]
    curvature[1:-1] = np.maximum(inner[:-1], inner[1:])
    return curvature * widths**2 / 8.0


def curvature_estimate(index, column) -> list[float]:
    """Interpolation error estimate |f''| h^2 / 8 of every interval of one table line."""
    axis = _axis(index, "index")
    line = np.asarray(column, dtype=float)
    if line.shape != axis.shape:
        raise ValueError(f"column has {line.size} values, index has {axis.size} points")
    if not np.all(np.isfinite(line)):
        raise ValueError("column contains a non-finite value")
    return [float(error) for error in _estimate(axis, line)]


# Refinement

def _measure_batch(measure, points):
    if not points:
        return []
    results = measure(list(points))
    try:
        results = [float(result) for result in results]
    except (TypeError, ValueError) as error:
        raise RefineError(f"measure returned something other than numbers: {error}") from None
    if len(results) != len(points):
        raise RefineError(f"measure returned {len(results)} values for {len(points)} points")
    for point, result in zip(points, results):
        if not np.isfinite(result):
            raise RefineError(f"measure returned {result} at {point}")
    return results


def _flagged(axis, table, candidates, rel, abs_):
    """Intervals (by lower position) whose curvature estimate on any line exceeds half the bound.

    Rows of table run along axis. Each line is compared with its own bound so
    that a line with small values is not hidden by a larger one.
    """
    flagged = []
    for line in table.T:
        errors = _estimate(axis, line)
        for k in candidates:
            if k in flagged:
                continue
            end_value = max(abs(line[k]), abs(line[k + 1]))
            if errors[k] > bound(end_value, rel, abs_) / 2.0:
                flagged.append(k)
    return sorted(flagged)


def _new_intervals(axis, added):
    """Positions of intervals that have an end point in added."""
    return [k for k in range(axis.size - 1) if axis[k] in added or axis[k + 1] in added]


def refine(
    index_1: Sequence[float],
    index_2: Sequence[float],
    measure: Callable[[list[tuple[float, float]]], list[float]],
    rel: float,
    abs_: float,
    max_points: int = 25,
    max_passes: int = 4,
    values=None,
) -> Refined:
    """Add grid points where bilinear interpolation misses the measured value.

    measure is called with a batch of (x, y) points and must return one value
    per point. values, when given, is the measured starting table. A probe
    misses when it is off the interpolation by more than the bound of its own
    measured value. After the first pass we only look again at intervals next
    to points added in the pass before, so a probe that held is not repeated.

    passes counts the passes that added points. The pass that finds nothing
    more to add is run but not counted, so passes never exceeds max_passes.
    """
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")

    # Check limits and bound arguments
    bound(0.0, rel, abs_)
    if max_points < 1 or max_passes < 0:
        raise ValueError(f"max_points must be >= 1 and max_passes >= 0 (got {max_points}, {max_passes})")

    # Starting grid
    known = {}
    measured_count = 0
    if values is None:
        grid = [(float(x), float(y)) for x in axis_1 for y in axis_2]
        known.update(zip(grid, _measure_batch(measure, grid)))
        measured_count += len(grid)
    else:
        table = _table(values, axis_1.size, axis_2.size)
        for i, x in enumerate(axis_1):
            for j, y in enumerate(axis_2):
                known[(float(x), float(y))] = float(table[i, j])

    def build_table():
        return np.array([[known[(float(x), float(y))] for y in axis_2] for x in axis_1])

    table = build_table()
    probes = []
    candidates_1 = list(range(axis_1.size - 1))
    candidates_2 = list(range(axis_2.size - 1))
    passes = 0

    while True:
        flagged_1 = _flagged(axis_1, table, candidates_1, rel, abs_)
        flagged_2 = _flagged(axis_2, table.T, candidates_2, rel, abs_)
        if not flagged_1 and not flagged_2:
            break

        # Probes of this pass, one batch
        batch, probed_axis = [], []
        for k in flagged_1:
            middle = float((axis_1[k] + axis_1[k + 1]) / 2.0)
            batch += [(middle, float(y)) for y in axis_2]
            probed_axis += [1] * axis_2.size
        for k in flagged_2:
            middle = float((axis_2[k] + axis_2[k + 1]) / 2.0)
            batch += [(float(x), middle) for x in axis_1]
            probed_axis += [2] * axis_1.size
        results = _measure_batch(measure, batch)
        measured_count += len(batch)

        marked_1, marked_2 = set(), set()
        for (x, y), axis, measured in zip(batch, probed_axis, results):
            interpolated = _interpolate(axis_1, axis_2, table, x, y)
            missed = abs(measured - interpolated) > bound(measured, rel, abs_)
            probes.append(Probe(x, y, measured, interpolated, missed))
            known[(x, y)] = measured
            if missed and axis == 1:
                marked_1.add(x)
            elif missed:
                marked_2.add(y)
        if not marked_1 and not marked_2:
            break

        # Limits
        if passes + 1 > max_passes:
            raise RefineError(
                f"refinement still adds points after {max_passes} passes "
                f"(index_1 +{sorted(marked_1)}, index_2 +{sorted(marked_2)})"
            )
        for name, axis, marked in (("index_1", axis_1, marked_1), ("index_2", axis_2, marked_2)):
            if axis.size + len(marked) > max_points:
                raise RefineError(
                    f"{name} would grow to {axis.size + len(marked)} points, "
                    f"above the limit of {max_points}"
                )

        # New index and the crossings of new coordinates
        axis_1 = np.array(sorted(set(axis_1.tolist()) | marked_1))
        axis_2 = np.array(sorted(set(axis_2.tolist()) | marked_2))
        crossings = [
            (float(x), float(y)) for x in axis_1 for y in axis_2 if (float(x), float(y)) not in known
        ]
        known.update(zip(crossings, _measure_batch(measure, crossings)))
        measured_count += len(crossings)

        table = build_table()
        passes += 1
        candidates_1 = _new_intervals(axis_1, marked_1)
        candidates_2 = _new_intervals(axis_2, marked_2)

    return Refined(
        index_1=axis_1.tolist(),
        index_2=axis_2.tolist(),
        values=table.tolist(),
        probes=probes,
        passes=passes,
        measured_count=measured_count,
    )
