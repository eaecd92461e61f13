"""Nelder-Mead cross-check of the constraint bisection and the settings convergence judgement."""

from __future__ import annotations

import math
import numbers
from collections.abc import Callable, Mapping
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize


class CrossCheckError(RuntimeError):
    pass


def _finite(name: str, number) -> float:
    if isinstance(number, bool) or not isinstance(number, numbers.Real) or not math.isfinite(number):
        raise CrossCheckError(f"{name} must be a finite offset in ns, got {number!r}")
    return float(number)


def objective(shares: Mapping[str, float], target: float = 0.5) -> float:
    if not isinstance(shares, Mapping):
        raise CrossCheckError(f"shares must be a mapping of output to share, got {type(shares).__name__}")
    if not shares:
        raise CrossCheckError("no output shares to judge")

    values = {}
    for output, share in shares.items():
        try:
            value = float(share)
        except (TypeError, ValueError):
            raise CrossCheckError(f"share of {output} is not a number: {share!r}") from None
        if not math.isfinite(value):
            raise CrossCheckError(f"share of {output} is not finite: {value}")
        values[output] = value

    return (min(values.values()) - target) ** 2


@dataclass
class NelderMead:
    value: float
    figure: float
    evaluations: int
    counted: bool
    agrees: bool
    message: str


def nelder_mead(evaluate: Callable[[float], Mapping[str, float]], start: float, step: float, bisection: float,
                target: float = 0.5, resolution: float = 1e-4, max_evaluations: int = 60,
                figure_tolerance: float = 0.002, agreement: float = 5e-4) -> NelderMead:
    start = _finite("start", start)
    step = _finite("step", step)
    bisection = _finite("bisection", bisection)
    if step <= 0:
        raise CrossCheckError(f"step must be positive (towards the failing side), got {step}")
    if resolution <= 0:
        raise CrossCheckError(f"resolution must be positive, got {resolution}")
    if max_evaluations < 2:
        raise CrossCheckError(f"max_evaluations must cover the two starting points, got {max_evaluations}")

    # The simplex can land on an offset it has already tried, so results are kept by
    # offset and a repeat is neither run again nor counted again.
    runs: dict[float, float] = {}

    def least_share(offset: float) -> float:
        if offset not in runs:
            shares = evaluate(offset)
            objective(shares, target)
            runs[offset] = min(float(share) for share in shares.values())
        return runs[offset]

    def cost(point: np.ndarray) -> float:
        return (least_share(float(point[0])) - target) ** 2

    # The function tolerance is taken from the figure tolerance so that xatol sets the stop.
    # At fatol 1e-12 the vertex shares would have to agree to about 1e-6, and any noise in
    # the measured shares larger than that keeps the search going to max_evaluations.
    result = minimize(cost, np.array([start]), method="Nelder-Mead",
                      options={"initial_simplex": [[start], [start - step]],
                               "xatol": resolution,
                               "fatol": figure_tolerance ** 2,
                               "maxfev": max_evaluations})

    value = float(result.x[0])
    figure = runs[value]
    counted = abs(figure - target) <= figure_tolerance
    agrees = counted and abs(value - bisection) <= agreement

    # report
    notes = []
    if result.status == 1:
        notes.append(f"stopped at {max_evaluations} evaluations before the simplex shrank to {resolution} ns")
    elif not result.success:
        notes.append(f"stopped early: {result.message}")
    else:
        notes.append(f"simplex within {resolution} ns after {len(runs)} evaluations")
    if not counted:
        notes.append(f"least share {figure:.4f} at {value:.6f} ns is more than {figure_tolerance} from {target}")
    elif not agrees:
        notes.append(f"offset {value:.6f} ns is {abs(value - bisection) * 1e3:.3f} ps from the bisection "
                     f"({bisection:.6f} ns), allowed {agreement * 1e3:.3f} ps")

    return NelderMead(value=value, figure=figure, evaluations=len(runs), counted=counted, agrees=agrees,
                      message="; ".join(notes))


@dataclass
class Convergence:
    value: float
    rerun: float
    moved: float
    allowed: float
    ok: bool


def convergence(value: float, rerun: float | None, rel: float = 0.01, abs_: float = 5e-4) -> Convergence:
    if rerun is None:
        raise CrossCheckError(f"no rerun result for the point at {value} ns")
    value = _finite("value", value)
    rerun = _finite("rerun", rerun)

    moved = abs(rerun - value)
    allowed = max(rel * abs(value), abs_)
    return Convergence(value=value, rerun=rerun, moved=moved, allowed=allowed, ok=moved <= allowed)


def sweep_estimate(steps: list[tuple[float, bool]]) -> float | None:
    if not steps:
        raise CrossCheckError("the sweep has no steps")

    results: dict[float, bool] = {}
    for entry in steps:
        try:
            offset, passed = entry
        except (TypeError, ValueError):
            raise CrossCheckError(f"sweep step must be (offset_ns, passed), got {entry!r}") from None
        offset = _finite("sweep offset", offset)
        if not isinstance(passed, (bool, np.bool_)):
            raise CrossCheckError(f"sweep result at {offset} ns must be true or false, got {passed!r}")
        if offset in results and results[offset] != bool(passed):
            raise CrossCheckError(f"sweep offset {offset} ns both passed and failed")
        results[offset] = bool(passed)

    # walk down from the largest offset
    estimate = None
    for offset in sorted(results, reverse=True):
        if not results[offset]:
            break
        estimate = offset
    return estimate
