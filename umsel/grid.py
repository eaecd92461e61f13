"""Table interpolation and curvature-driven refinement of characterisation grids."""

from dataclasses import dataclass, field
from typing import Callable, NamedTuple, Sequence

import numpy as np


class RefineError(RuntimeError):
    """Refinement hit a limit or got unusable measurements."""


class Probe(NamedTuple):
    x: float
    y: float
    measured: float | None
    interpolated: float
    missed: bool
    # the axis whose interval the probe splits
    axis: int = 1
    # a judged probe has no measured value, only its window and which side of it the answer lies
    low: float | None = None
    high: float | None = None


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


def window(interpolated, rel, abs_) -> tuple[float, float]:
    """The measured values that an interpolated value holds within the bound of the measured value.

    A value m holds when |m - interpolated| <= max(rel |m|, abs_), so each end is the
    farthest of the candidates that solve one branch of that condition exactly.
    """
    value = _finite(interpolated, "interpolated")
    bound(value, rel, abs_)
    candidates = [value - abs_, value + abs_]
    for factor in (1 - rel, 1 + rel):
        if factor > 0:
            candidates.append(value / factor)

    def holds(m):
        return abs(m - value) <= bound(m, rel, abs_) * (1 + 1e-12) + 1e-15

    found = [m for m in candidates if holds(m)]
    return min(found), max(found)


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


def _judge_batch(judge, batch):
    if not batch:
        return []
    verdicts = list(judge(list(batch)))
    if len(verdicts) != len(batch):
        raise RefineError(f"judge returned {len(verdicts)} verdicts for {len(batch)} probes")
    for (x, y, _, _), verdict in zip(batch, verdicts):
        if verdict not in (-1, 0, 1):
            raise RefineError(f"judge returned {verdict!r} at {(x, y)}")
    return verdicts


def _flagged(axis, table, candidates, rel, abs_):
    """Intervals (by lower position) whose curvature estimate on any line exceeds half the bound.

    Rows of table run along axis. Each line is compared with its own bound so
    that a line with small values is not hidden by a larger one. Each flagged
    interval maps to the lines on which its estimate exceeds half the bound,
    the largest against that bound first.
    """
    found = {}
    for number, line in enumerate(table.T):
        errors = _estimate(axis, line)
        for k in candidates:
            half = bound(max(abs(line[k]), abs(line[k + 1])), rel, abs_) / 2.0
            if errors[k] <= half:
                continue
            ratio = errors[k] / half if half > 0 else np.inf
            found.setdefault(k, []).append((-ratio, number))
    return {k: [number for _, number in sorted(found[k])] for k in sorted(found)}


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
    lines=None,
    judge=None,
    ends: bool = False,
) -> Refined:
    """Add grid points where bilinear interpolation misses the measured value.

    measure is called with a batch of (x, y) points and must return one value
    per point. values, when given, is the measured starting table. A probe
    misses when it is off the interpolation by more than the bound of its own
    measured value.

    Without lines, a flagged interval is probed along every coordinate of the
    other axis, and after the first pass we only look again at intervals next
    to points added in the pass before. With lines = (lines_1, lines_2), a
    flagged interval is probed only at those coordinates of the other axis and
    on the lines whose own estimate flagged it, the largest first and the
    others only when it held; every pass looks at every interval, and the loop
    ends when a pass adds nothing. A probe is never measured twice.

    judge, when given, decides probes in place of measure: it is called with
    a batch of (x, y, low, high) and returns for each -1, 0 or 1 as the answer
    lies below low, within [low, high] or above high, where [low, high] is the
    window of values that the interpolation holds within the bound. A judged
    probe misses when the answer lies outside it, and it keeps no value.

    With ends, the two outer intervals of each axis are probed whenever they are candidates, what
    their estimate says notwithstanding, because that estimate rests on the one inner point that
    they share with their neighbour.

    passes counts the passes that added points. The pass that finds nothing
    more to add is run but not counted, so passes never exceeds max_passes.
    """
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    if lines is not None:
        lines = (set(_axis(lines[0], "lines_1").tolist()), set(_axis(lines[1], "lines_2").tolist()))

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
    judged = set()
    candidates_1 = list(range(axis_1.size - 1))
    candidates_2 = list(range(axis_2.size - 1))
    passes = 0

    while True:
        flagged_1 = _flagged(axis_1, table, candidates_1, rel, abs_)
        flagged_2 = _flagged(axis_2, table.T, candidates_2, rel, abs_)
        if ends:
            for axis, flagged, candidates, lines_count in ((axis_1, flagged_1, candidates_1, axis_2.size),
                                                           (axis_2, flagged_2, candidates_2, axis_1.size)):
                for k in {0, axis.size - 2} & set(candidates):
                    flagged.setdefault(k, list(range(lines_count)))

        # Probes of this pass. With lines, the line of the largest estimate goes first, and the
        # other lines of an interval are probed only when it held: one miss adds the coordinate.
        rounds = [{}, {}]
        for axis, flagged, other, chosen in ((1, flagged_1, axis_2, lines[1] if lines else None),
                                             (2, flagged_2, axis_1, lines[0] if lines else None)):
            this = axis_1 if axis == 1 else axis_2
            for k, numbers in flagged.items():
                middle = float((this[k] + this[k + 1]) / 2.0)
                for coordinate in _lines_for(other, chosen, numbers):
                    point = (middle, coordinate) if axis == 1 else (coordinate, middle)
                    if point in known or point in judged:
                        continue
                    first = lines is None or coordinate == float(other[numbers[0]])
                    rounds[0 if first else 1][point] = (axis, middle)

        marked_1, marked_2 = set(), set()
        for number, found in enumerate(rounds):
            if number == 1:
                found = {point: item for point, item in found.items()
                         if item[1] not in (marked_1 if item[0] == 1 else marked_2)}
            batch = list(found)
            probed_axis = [found[point][0] for point in batch]
            interpolated = [_interpolate(axis_1, axis_2, table, x, y) for x, y in batch]
            if judge is None:
                results = _measure_batch(measure, batch)
                verdicts = [None] * len(batch)
            else:
                windows = [window(value, rel, abs_) for value in interpolated]
                verdicts = _judge_batch(judge, [(x, y, *ends) for (x, y), ends in zip(batch, windows)])
                results = [None] * len(batch)
            measured_count += len(batch)

            for index, ((x, y), axis) in enumerate(zip(batch, probed_axis)):
                measured, verdict = results[index], verdicts[index]
                if judge is None:
                    missed = abs(measured - interpolated[index]) > bound(measured, rel, abs_)
                    probes.append(Probe(x, y, measured, interpolated[index], missed, axis))
                    known[(x, y)] = measured
                else:
                    missed = verdict != 0
                    probes.append(Probe(x, y, None, interpolated[index], missed, axis, *windows[index]))
                    judged.add((x, y))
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
        if lines is None:
            candidates_1 = _new_intervals(axis_1, marked_1)
            candidates_2 = _new_intervals(axis_2, marked_2)
        else:
            candidates_1 = list(range(axis_1.size - 1))
            candidates_2 = list(range(axis_2.size - 1))

    return Refined(
        index_1=axis_1.tolist(),
        index_2=axis_2.tolist(),
        values=table.tolist(),
        probes=probes,
        passes=passes,
        measured_count=measured_count,
    )


def _lines_for(other, chosen, numbers):
    """Coordinates of the other axis at which a flagged interval is probed: every one, or the
    chosen ones and those of the lines that flagged it."""
    if chosen is None:
        return [float(value) for value in other]
    return sorted({float(value) for value in other if float(value) in chosen} |
                  {float(other[number]) for number in numbers})
