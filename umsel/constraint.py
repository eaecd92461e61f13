"""Setup and hold tables by a bracketing search to 0.1 ps on a 10 % clock-to-output pushout."""

from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import LinearNDInterpolator
from scipy.spatial import QhullError

from umsel import crosscheck, grid
from umsel.cells import Cell, evaluate
from umsel.decks import render
from umsel.spice import Job, run_all

NS = 1e-9

# constraint tables are refined to 1.5 % or 1.5 ps
CONSTRAINT_REL = 0.015
CONSTRAINT_ABS = 0.0015

FIRST_BRACKET = (0.0, 300e-12)
NEIGHBOUR_BRACKET = 25e-12
# first step out from an interpolated guess, and from a seed of a written library
GUESS_STEP = 0.5e-12
SEED_STEP = 0.1e-12
# bracket of the convergence rerun around the answer it checks
RERUN_BRACKET = 2e-12
# Nelder-Mead starts from the search's bracket once it is this narrow (ns), because the
# share objective is flat far from the knee at slow clock slews. The knees of the latch and the
# clock gate are narrower: at (18.6 ps, 18.6 ps) the latch's setup rise share goes from 0.07 to
# 0.95 between 90 and 110 ps and then dips from 0.96 at 120 ps to 0.94 at 150 ps, which turns
# a simplex started 30 ps up away.
NELDER_MEAD_BRACKET = 0.05
NARROW_NELDER_MEAD_BRACKET = 0.02
# A steady share that jumps by this much across the search's final bracket is a step: a disabled
# clock gate either keeps GCLK at its leakage level or lets it rise fully, so no offset gives
# a peak excursion of 10 % and Nelder-Mead cannot count there.
STEP_JUMP = 0.4
NELDER_MEAD_RESOLUTION = 1e-5
RESOLUTION = 0.1e-12
# a bracket counts as closed at the resolution; the slack only absorbs the rounding of ngspice's
# arithmetic, so that a seed and the step below it close in two runs
CLOSED_WIDTH = RESOLUTION * (1 + 1e-6)
MAX_HALVINGS = 40
MAX_WIDENINGS = 12
# the secant's offset goes this far past its crossing, so that two runs can close the bracket
SECANT_MARGIN = 0.45 * RESOLUTION
# a step out may jump to the secant's crossing if it lies within this many current steps
SECANT_REACH = 16

# search phases and statuses of the control loop
PHASES = {"high": 0, "low": 1, "close": 2, "done": 3, "guess": 4, "step": 5, "window_high": 6, "window_low": 7}
STATUSES = {"closed": 0, "widenings": 1, "halvings": 2, "reference": 3}

PRESET_START = 0.1e-9
PRESET_WIDTH = 0.5e-9
PRESET_REST = 0.3e-9
SETTLE_GAP = 1e-9
SETTLED_GAP = 1e-9
# Largest time step: 5 ps where either edge is fast, because a 10 ps step moved the hold point at
# (18.6 ps, 18.6 ps) by 0.59 ps and at (2.5074 ns, 18.6 ps) by 2.6 ps against a quarter of it; 10 ps
# where both edges are slow, which moved (2.5074 ns, 2.5074 ns) by 0.2 ps
MAX_STEP = 5e-12
SLOW_MAX_STEP = 10e-12
SLOW_SLEW = 0.5
OBSERVED_LOAD = 0.001
# A reference run has no delay to size its window by, so it takes this placeholder until its first
# capture is measured: a 2 ns tail at the pushout's ten delays, where clock to output at 1 fF is
# a few hundred ps.
REFERENCE_PLACEHOLDER = 0.2e-9
POINTS_PER_JOB = 4


# pushout: every output switches within 1.10 reference delays and then holds its value;
# pass-fail: every output reaches its value within ten reference delays and holds it
# share is the least share of the swing at the limit that passes, which the closing secant aims at
CRITERIA = {
    "pushout": {"limit": 1.1, "hold_from": 2, "tail": 10, "target": 0.5},
    "passfail": {"limit": 10, "hold_from": 10, "tail": 12, "target": 0.9},
}
# A latch hold and a disabling clock-gate capture are steady criteria: the share is one less
# the peak excursion of the held output over the swing, which passes above 0.9 (within 10 %)
# or, for the pass-fail point, above one half with the output back at its level at the end.
STEADY_TARGET = {"pushout": 0.9, "passfail": 0.5}


class ConstraintError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    """One constraint table: a constrained pin, its data edge, setup or hold, one side state,
    against the rising or falling edge of the related pin."""
    cell: str
    pin: str
    related: str
    kind: str
    edge: str
    side: tuple[tuple[str, int], ...]
    related_edge: str = "rising"

    @property
    def label(self) -> str:
        side = "_".join(f"{pin}{level}" for pin, level in self.side) or "none"
        return f"{self.cell}.{self.pin}.{self.kind}.{self.edge}.{side}"

    @property
    def timing_type(self) -> str:
        return f"{self.kind}_{self.related_edge}"

    @property
    def table(self) -> str:
        return f"{self.edge}_constraint"

    @property
    def level(self) -> int:
        """The level of the constrained pin that the measured edge captures: setup the new one,
        hold the old one."""
        new = 1 if self.edge == "rise" else 0
        return new if self.kind == "setup" else 1 - new


@dataclass
class Setup:
    corner: dict
    netlists: dict[str, str]
    ports: dict[str, list[str]]
    preset_slew: float
    slowest_data_slew: float
    reltol: float = 1e-4
    step_scale: float = 1.0
    root: Path = Path("build/runs")
    cache: object = None
    workers: int | None = None
    runs: list = field(default_factory=list)


def max_step(data_slew: float, clock_slew: float, setup: Setup) -> float:
    """Largest time step (s) of a run at these slews (ns)."""
    step = SLOW_MAX_STEP if min(data_slew, clock_slew) >= SLOW_SLEW else MAX_STEP
    return step * setup.step_scale


def checks(cell: Cell) -> list[Check]:
    found = []
    for item in cell.constraints:
        side = tuple(sorted(item.side.items()))
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                found.append(Check(cell.name, item.pin, item.related, kind, edge, side, item.edge))
    return found


def stored(cell: Cell, check: Check, level: int) -> int:
    """The value that the cell stores with the constrained pin at `level` in the check's side state:
    the flip-flop's next_state, or the data input of a latch or a clock gate's latch."""
    expression = cell.ff["next_state"] if cell.kind == "flipflop" else cell.latch["data_in"]
    return evaluate(expression, {**dict(check.side), check.pin: level})


def captured(cell: Cell, check: Check) -> int:
    """The value that the measured edge captures. It follows the pin's level through the side
    state, so a scan enable that selects a 0 over a 1 captures 0 on its rising edge."""
    return stored(cell, check, check.level)


def observed(cell: Cell, check: Check) -> list[dict]:
    outputs = []
    value = captured(cell, check)
    # the value that a relaxed run with the pin at its new level stores, for the latch's reference
    new = stored(cell, check, 1 if check.edge == "rise" else 0)
    for name in cell.outputs:
        function = cell.function[name]
        if cell.kind == "clock_gate":
            # an enabling capture lets the clock through: GCLK rises with CLK
            final, moved = value, new
        elif function == cell.state[0]:
            final, moved = value, new
        elif function == cell.state[1]:
            final, moved = 1 - value, 1 - new
        else:
            raise ConstraintError(f"{cell.name}: output {name} is not a stored value")
        key = name.lower()
        outputs.append({"name": name, "key": key, "node": key, "final": final, "new": moved})
    return outputs


def reference_slew(cell: Cell, point: tuple[float, float]) -> float:
    """The slew that a point's reference delays follow: the clock's for a flip-flop, whose
    reference is clock to output, and the data's for a latch, whose reference is D to Q."""
    return point[0] if cell.kind == "latch" else point[1]


def target(cell: Cell, check: Check, criterion: str = "pushout") -> float:
    """The share that a search's secant and Nelder-Mead aim at."""
    return STEADY_TARGET[criterion] if steady(cell, check) else CRITERIA[criterion]["target"]


def steady(cell: Cell, check: Check) -> bool:
    """Whether a table's criterion is that an output holds its level: a latch hold, and a clock
    gate that captures a disabled enable, whose GCLK must stay low."""
    if cell.kind == "latch":
        return check.kind == "hold"
    return cell.kind == "clock_gate" and captured(cell, check) == 0


def order(points: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Snake order, so that each point starts its bracket next to a close neighbour."""
    rows = sorted({x for x, _ in points})
    ordered = []
    for number, x in enumerate(rows):
        row = sorted(y for px, y in points if px == x)
        ordered += [(x, y) for y in (row if number % 2 == 0 else reversed(row))]
    return ordered


def deck(cell: Cell, check: Check, points: list[tuple[float, float]], setup: Setup,
         neighbour: bool = True, guesses: dict | None = None, references: dict | None = None,
         clocks: list[float] | None = None, criterion: str = "pushout", brackets: dict | None = None,
         sweep: list[float] | None = None, windows: dict | None = None,
         fresh: set | None = None) -> tuple[str, list[str]]:
    """One constraint job. `references` maps a reference slew (`reference_slew`) to its reference
    delays (s) by output, and `clocks` names more reference slews to measure.

    `guesses` maps a point to a start (ns) and a first step (s) that the search steps out from.
    `windows` maps a probe to (low, high) in ns, the first step (s) and the end to run first: the
    search stops once the high end passes and the low end fails, and else steps out from the end
    that did not hold.
    `brackets` sets (low, high, width, start phase) of a point in ns, where the start phase
    "low" means that the high end is known to pass. Other points start from the study's bracket
    (the first, and those in `fresh`) or from the answer before them. `sweep` runs those offsets
    (ns) at every point instead of a search.
    """
    if criterion not in CRITERIA:
        raise ConstraintError(f"unknown criterion {criterion}")
    references = references or {}
    clocks = sorted(set(clocks or []) | {reference_slew(cell, point) for point in points})
    entries = []
    expected = []
    for number, (data_slew, clock_slew) in enumerate(points):
        guess = (guesses or {}).get((data_slew, clock_slew))
        search = {"mode": "bracket", "start_phase": PHASES["high"]}
        if windows and (data_slew, clock_slew) in windows:
            low, high, first_step, start = windows[(data_slew, clock_slew)]
            search = {"mode": "window", "low": f"{low * NS:.9g}", "high": f"{high * NS:.9g}",
                      "step": f"{first_step:.6g}", "start_phase": PHASES[start]}
        elif brackets and (data_slew, clock_slew) in brackets:
            low, high, width, start = brackets[(data_slew, clock_slew)]
            search.update(low=f"{low * NS:.6g}", high=f"{high * NS:.6g}", width=f"{width * NS:.6g}",
                          start_phase=PHASES[start])
        elif guess is not None:
            value, first_step = guess
            search = {"mode": "guess", "guess": f"{value * NS:.9g}", "step": f"{first_step:.6g}"}
        elif number == 0 or not neighbour or (data_slew, clock_slew) in (fresh or ()):
            low, high = FIRST_BRACKET
            search.update(low=f"{low:g}", high=f"{high:g}", width=f"{high - low:g}")
        else:
            search.update(low=f"previous - {NEIGHBOUR_BRACKET:g}", high=f"previous + {NEIGHBOUR_BRACKET:g}",
                          width=f"{NEIGHBOUR_BRACKET:g}")
        entries.append({
            "data_slew": f"{data_slew:.6g}",
            "clock_slew": f"{clock_slew:.6g}",
            "clock": clocks.index(reference_slew(cell, (data_slew, clock_slew))),
            **search,
            "max_step": f"{max_step(data_slew, clock_slew, setup):.4g}",
            "offsets": [f"{offset * NS:.6g}" for offset in sweep or []],
        })
        if sweep is None:
            expected += [f"value_{number}", f"failing_{number}", f"runs_{number}", f"status_{number}",
                         f"held_{number}"]
        else:
            expected += [f"runs_{number}"] + [f"{name}_{number}_{index}" for index in range(1, len(sweep) + 1)
                                              for name in ("offset", "pass", "captured")]
    outputs = observed(cell, check)
    expected += ["refstatus"] + [f"ref_{number}_{out['key']}" for number, slew in enumerate(clocks)
                                 if slew not in references for out in outputs]
    vdd = setup.corner["vdd"]
    new_level = vdd if check.edge == "rise" else 0
    constants = {pin: level for pin, level in check.side}
    if cell.kind == "latch":
        # D to Q through the open latch, with the closing edge long after at the fastest slew
        reference_edges = [(setup.preset_slew, slew, slew) for slew in clocks]
    else:
        reference_edges = [(slew, setup.slowest_data_slew, slew) for slew in clocks]
    text = render(
        "constraint.sp.j2",
        title=f"umsel constraint deck {check.label}",
        sequential=cell.kind,
        related_edge=check.related_edge,
        kind=check.kind,
        pin=check.pin,
        data_edge=check.edge,
        related=check.related,
        side_label=", ".join(f"{pin}={level}" for pin, level in check.side) or "none",
        corner=setup.corner,
        netlist=setup.netlists[cell.name],
        reltol=f"{setup.reltol:g}",
        constants=constants,
        ports=setup.ports[cell.name],
        cell=cell.name,
        outputs=outputs,
        load=OBSERVED_LOAD,
        fast_ramp=f"{setup.preset_slew * NS / 0.6:.6g}",
        settle_gap=f"{SETTLE_GAP:g}",
        max_step=f"{max_step(clocks[0] if clocks else 0.0, clocks[0] if clocks else 0.0, setup):.4g}",
        preset_start=f"{PRESET_START:g}",
        preset_width=f"{PRESET_WIDTH:g}",
        preset_rest=f"{PRESET_REST:g}",
        clocks=[{"slew": f"{slew:.6g}", "data_slew": f"{data_slew:.6g}", "key": f"{key:.6g}",
                 "max_step": f"{max_step(data_slew, slew, setup):.4g}",
                 "known": {name: f"{value:.6e}" for name, value in references[key].items()}
                 if key in references else None} for slew, data_slew, key in reference_edges],
        settled_gap=f"{SETTLED_GAP:g}",
        placeholder=f"{REFERENCE_PLACEHOLDER:g}",
        points=entries,
        closed_width=f"{CLOSED_WIDTH:.7g}",
        margin=f"{SECANT_MARGIN:g}",
        reach=SECANT_REACH,
        phase=PHASES,
        status=STATUSES,
        max_halvings=MAX_HALVINGS,
        max_widenings=MAX_WIDENINGS,
        old_level=f"{vdd - new_level:g}",
        new_level=f"{new_level:g}",
        mode="search" if sweep is None else "sweep",
        criterion=criterion,
        **{**CRITERIA[criterion], "target": target(cell, check, criterion)},
    )
    return text, expected


@dataclass
class Search:
    """The outcome of one search: the passing and failing ends, in ns. A probe's window that held
    has its own ends as the passing and failing ends."""
    value: float
    failing: float
    runs: int
    trace: list[tuple[float, bool]]
    held: bool = False


def read(values: dict[str, float], check: Check, points: list[tuple[float, float]]) -> list[Search]:
    if values["refstatus"] != STATUSES["closed"]:
        raise ConstraintError(f"{check.label}: a reference capture did not switch after the clock")
    found = []
    for number, point in enumerate(points):
        status = values[f"status_{number}"]
        if status == STATUSES["widenings"]:
            raise ConstraintError(f"{check.label} at {point}: verdict did not change in {MAX_WIDENINGS} widenings")
        if status == STATUSES["halvings"]:
            raise ConstraintError(f"{check.label} at {point}: bracket not closed in {MAX_HALVINGS} closing runs")
        if status != STATUSES["closed"]:
            raise ConstraintError(f"{check.label} at {point}: unknown search status {status}")
        runs = int(values[f"runs_{number}"])
        trace = [(values[f"offset_{number}_{step}"] / NS, bool(values[f"pass_{number}_{step}"]))
                 for step in range(1, runs + 1)]
        value = values[f"value_{number}"] / NS
        failing = values[f"failing_{number}"] / NS
        if not failing < value:
            raise ConstraintError(f"{check.label} at {point}: failing end {failing} is not below {value}")
        held = values[f"held_{number}"]
        if held not in (0, 1):
            raise ConstraintError(f"{check.label} at {point}: held flag {held} is neither 0 nor 1")
        found.append(Search(value, failing, runs, trace, bool(held)))
    return found


@dataclass
class SweepStep:
    """One fixed-offset run: the pushout verdict, the capture, shares at 1.10 references, delays (ns)."""
    offset: float
    passed: bool
    captured: bool
    shares: dict[str, float]
    delays: dict[str, float]


def read_sweep(values: dict[str, float], check: Check, outputs: list[dict], number: int,
               timed: bool = True) -> list[SweepStep]:
    """The steps of a sweep; `timed` steps print a delay wherever every output captured, which a
    latch hold has none of, because its output holds."""
    if values["refstatus"] != STATUSES["closed"]:
        raise ConstraintError(f"{check.label}: a reference capture did not switch after the clock")
    steps = []
    for index in range(1, int(values[f"runs_{number}"]) + 1):
        captured = bool(values[f"captured_{number}_{index}"])
        shares = {out["name"]: values[f"share_{number}_{index}_{out['key']}"] for out in outputs}
        delays = {}
        if captured and timed:
            for out in outputs:
                name = f"delay_{number}_{index}_{out['key']}"
                if name not in values:
                    raise ConstraintError(f"{check.label}: step {index} captured but printed no {name}")
                delays[out["name"]] = values[name] / NS
        steps.append(SweepStep(values[f"offset_{number}_{index}"] / NS, bool(values[f"pass_{number}_{index}"]),
                               captured, shares, delays))
    return steps


def first_bracket(trace: list[tuple[float, bool]], width: float = NELDER_MEAD_BRACKET) -> tuple[float, float]:
    """The passing and failing ends of a search's bracket when it first closed to `width` (ns) or less.

    The bracket is replayed from the trace: the least passing offset so far and the greatest
    failing offset below it.
    """
    for number in range(len(trace)):
        seen = trace[:number + 1]
        passes = [offset for offset, passed in seen if passed]
        if not passes:
            continue
        passing = min(passes)
        fails = [offset for offset, passed in seen if not passed and offset < passing]
        if fails and passing - max(fails) <= width + 1e-12:
            return passing, max(fails)
    raise ConstraintError(f"the search never closed a bracket of {width * 1e3:g} ps")


def _along_line(coordinates: list[float], values: list[float], at: float) -> float | None:
    """Lagrange cubic through the nearest answers on one line, two each side where they exist."""
    ranks = np.argsort(coordinates)
    axis = np.asarray(coordinates, dtype=float)[ranks]
    line = np.asarray(values, dtype=float)[ranks]
    if axis.size < 2 or not axis[0] <= at <= axis[-1]:
        return None
    lower = min(max(int(np.searchsorted(axis, at, side="right")) - 1, 0), axis.size - 2)
    nodes = range(max(0, lower - 1), min(axis.size, lower + 3))
    total = 0.0
    for node in nodes:
        weight = 1.0
        for other in nodes:
            if other != node:
                weight *= (at - axis[other]) / (axis[node] - axis[other])
        total += weight * line[node]
    return total


def _on_line(known: dict, point: tuple[float, float], axis: int) -> float | None:
    """Along `axis` through the point, corrected by the same estimate's residuals on the crossing line."""
    fixed, moving = point[1 - axis], point[axis]
    line = [(key[axis], value) for key, value in known.items() if key[1 - axis] == fixed]
    if len(line) < 2:
        return None
    estimate = _along_line([item[0] for item in line], [item[1] for item in line], moving)
    if estimate is None:
        return None
    residuals = []
    for key, value in known.items():
        if key[axis] != moving or key[1 - axis] == fixed:
            continue
        other = [(item[axis], answer) for item, answer in known.items()
                 if item[1 - axis] == key[1 - axis] and item[axis] != moving]
        if len(other) >= 2:
            found = _along_line([item[0] for item in other], [item[1] for item in other], moving)
            if found is not None:
                residuals.append((key[1 - axis], value - found))
    if not residuals:
        return estimate
    below = max((item for item in residuals if item[0] < fixed), default=None)
    above = min((item for item in residuals if item[0] > fixed), default=None)
    if below and above:
        share = (fixed - below[0]) / (above[0] - below[0])
        return estimate + below[1] + (above[1] - below[1]) * share
    return estimate + (below or above)[1]


def interpolate(known: dict[tuple[float, float], float], point: tuple[float, float]) -> float | None:
    """A guess (ns) for a point among the answers so far.

    Along each grid line through the point a local cubic is corrected by its own residuals on
    the crossing line, and the two directions are averaged. Where no line through the point
    holds two answers around it, the answers are interpolated linearly over their triangulation.
    """
    if len(known) < 4:
        return None
    found = [value for value in (_on_line(known, point, 0), _on_line(known, point, 1)) if value is not None]
    if found:
        return sum(found) / len(found)
    keys = sorted(known)
    try:
        surface = LinearNDInterpolator(np.array(keys), np.array([known[key] for key in keys]))
        value = float(surface(*point))
    except QhullError:
        return None
    return value if np.isfinite(value) else None


class Table:
    """Search results of one check, kept by (data slew, clock slew) in ns."""

    def __init__(self, cell: Cell, check: Check, setup: Setup, seed: dict | None = None,
                 seed_step: float = SEED_STEP):
        self.cell = cell
        self.check = check
        self.setup = setup
        self.points: dict[tuple[float, float], Search] = {}
        self.refs: dict[float, dict[str, float]] = {}
        self.seed: dict[tuple[float, float], float] = dict(seed or {})
        self.seed_step = seed_step
        self.held: dict[tuple[float, float], Search] = {}

    def guess(self, point: tuple[float, float]) -> tuple[float, float] | None:
        """A start (ns) and a first step (s) for the step-out search: the seed of a written library,
        else an interpolation of the answers so far where the point lies among them."""
        if point in self.seed:
            return self.seed[point], self.seed_step
        value = interpolate({key: search.value for key, search in self.points.items()}, point)
        if value is None:
            return None
        return value, GUESS_STEP

    def closest(self, point: tuple[float, float]) -> float | None:
        if not self.points:
            return None
        x, y = point
        nearest = min(self.points, key=lambda item: ((item[0] - x) ** 2 + (item[1] - y) ** 2, item))
        return self.points[nearest].value

    def simulate(self, points: list[tuple[float, float]], neighbour: bool = True, tag: str = "") -> list[Search]:
        todo = order([point for point in dict.fromkeys(points) if point not in self.points])
        self.reference(sorted({reference_slew(self.cell, point) for point in todo}))
        if todo:
            # The batch is planned in parts of a fixed size, not by the number of cores, so that the
            # brackets, and so the answers to the last 0.1 ps, are the same on every machine. Each
            # part starts as a deck of its own would, and one deck runs them all.
            guesses, brackets, fresh = {}, {}, set()
            for start in range(0, len(todo), POINTS_PER_JOB):
                chunk = todo[start:start + POINTS_PER_JOB]
                fresh.add(chunk[0])
                if neighbour:
                    found = {point: self.guess(point) for point in chunk}
                    guesses.update({point: value for point, value in found.items() if value is not None})
                    nearest = self.closest(chunk[0])
                    if chunk[0] not in guesses and nearest is not None:
                        half = NEIGHBOUR_BRACKET / NS
                        brackets[chunk[0]] = (nearest - half, nearest + half, half, "high")
            text, expected = deck(self.cell, self.check, todo, self.setup, neighbour, guesses, self.refs,
                                  brackets=brackets, fresh=fresh)
            result = self.run_one(f"constraint{tag}", text, expected)
            for point, search in zip(todo, read(result.values, self.check, todo)):
                self.points[point] = search
        return [self.points[point] for point in points]

    def judge(self, probes: list[tuple[float, float, float, float]], tag: str = "_probe") -> list[int]:
        """Whether the answer at each probe lies below (-1), within (0) or above (1) its window.

        A window that held keeps no value. One that missed is searched on from the end that did
        not hold, and its answer joins the table's points, because its coordinate joins the grid.
        """
        windows = {(x, y): (low, high) for x, y, low, high in probes}
        todo = order([point for point in windows if point not in self.points and point not in self.held])
        self.reference(sorted({reference_slew(self.cell, point) for point in todo}))
        if todo:
            known = {key: search.value for key, search in self.points.items()}
            plan = {}
            for point in todo:
                low, high = windows[point]
                estimate = interpolate(known, point)
                first = "window_high" if estimate is not None and estimate > (low + high) / 2 else "window_low"
                plan[point] = (low, high, GUESS_STEP, first)
            text, expected = deck(self.cell, self.check, todo, self.setup, references=self.refs, windows=plan)
            result = self.run_one(f"constraint{tag}", text, expected)
            for point, search in zip(todo, read(result.values, self.check, todo)):
                if search.held:
                    self.held[point] = search
                else:
                    self.points[point] = search
        verdicts = []
        for x, y, low, high in probes:
            if (x, y) in self.held:
                verdicts.append(0)
            else:
                value = self.points[(x, y)].value
                verdicts.append(1 if value > high else -1 if value <= low else 0)
        return verdicts

    def run_one(self, prefix: str, text: str, expected: list[str]):
        """One deck in this table's run folder."""
        digest = hashlib.sha1(text.encode()).hexdigest()[:10]
        name = f"{prefix}_{self.check.label.replace('.', '_')}_{digest}"
        result = run_all([Job(name, text, expected)], workers=1,
                         root=self.setup.root / f"constraint_{self.check.label}", cache=self.setup.cache)[0]
        self.setup.runs.append((name, result))
        return result

    def sweep(self, point: tuple[float, float], offsets: list[float], tag: str = "_sweep") -> list[SweepStep]:
        """Fixed offsets (ns) at one point, in one deck."""
        self.reference([reference_slew(self.cell, point)])
        text, expected = deck(self.cell, self.check, [point], self.setup, references=self.refs, sweep=offsets)
        result = self.run_one(f"sweep{tag}", text, expected)
        timed = not steady(self.cell, self.check)
        return read_sweep(result.values, self.check, observed(self.cell, self.check), 0, timed)

    def pass_fail(self, point: tuple[float, float], seed: float | None = None) -> Search:
        """The smallest offset at which every output still reaches its value within ten references.

        The bracket comes from the pushout search's own runs: its answer passes the weaker
        criterion, and its lowest offset is the first guess for the failing end. A seeded table
        starts from the stored pass-fail value instead, as its pushout searches do.
        """
        if point not in self.points:
            self.simulate([point])
        pushout = self.points[point]
        self.reference([reference_slew(self.cell, point)])
        if seed is not None:
            text, expected = deck(self.cell, self.check, [point], self.setup, references=self.refs,
                                  criterion="passfail", guesses={point: (seed, self.seed_step)})
        else:
            low = min([offset for offset, _ in pushout.trace] + [pushout.value - NEIGHBOUR_BRACKET / NS])
            text, expected = deck(self.cell, self.check, [point], self.setup, references=self.refs,
                                  criterion="passfail",
                                  brackets={point: (low, pushout.value, pushout.value - low, "high")})
        found = read(self.run_one("passfail", text, expected).values, self.check, [point])[0]
        if found.value > pushout.value + RESOLUTION / NS:
            raise ConstraintError(
                f"{self.check.label} at {point}: pass-fail point {found.value:.5f} ns lies above the "
                f"pushout point {pushout.value:.5f} ns")
        return found

    def rerun(self, point: tuple[float, float]) -> float:
        """The same search at reltol/10 and a quarter of the maximum step, from a narrow bracket."""
        if point not in self.points:
            self.simulate([point])
        value = self.points[point].value
        tight = Setup(**{**self.setup.__dict__, "reltol": self.setup.reltol / 10,
                         "step_scale": self.setup.step_scale / 4, "runs": []})
        table = Table(self.cell, self.check, tight)
        table.reference([reference_slew(self.cell, point)])
        half = RERUN_BRACKET / NS
        text, expected = deck(self.cell, self.check, [point], tight, references=table.refs,
                              brackets={point: (value - half, value + half, half, "high")})
        self.setup.runs += tight.runs
        return read(self.run_one("rerun", text, expected).values, self.check, [point])[0].value

    def convergence(self, point: tuple[float, float]) -> crosscheck.Convergence:
        found = crosscheck.convergence(self.points[point].value, self.rerun(point))
        if not found.ok:
            raise ConstraintError(
                f"{self.check.label} at {point}: the tighter rerun moved {found.moved * 1e3:.2f} ps, "
                f"more than the allowed {found.allowed * 1e3:.2f} ps")
        return found

    def nelder_mead(self, point: tuple[float, float]) -> tuple[crosscheck.NelderMead, float, float]:
        """scipy's Nelder-Mead on the least share at 1.10 references, from the bisection's first bracket."""
        if point not in self.points:
            self.simulate([point])
        search = self.points[point]
        width = NELDER_MEAD_BRACKET if self.cell.kind == "flipflop" else NARROW_NELDER_MEAD_BRACKET
        start, failing = first_bracket(search.trace, width)
        step = (start - failing) / 4

        def evaluate(offset):
            return self.sweep(point, [offset], tag="_nm")[0].shares

        # the simplex closes to 0.01 ps: near the knee at slow clock slews the share moves by about
        # 0.025 a ps, so a 0.1 ps simplex can leave the figure further than 0.002 from one half
        return crosscheck.nelder_mead(evaluate, start, step, search.value, target=target(self.cell, self.check),
                                      resolution=NELDER_MEAD_RESOLUTION), \
            start, step

    def step(self, point: tuple[float, float]) -> tuple[float, float] | None:
        """The least shares at the two ends of a steady search's final bracket, where they jump
        across the target by STEP_JUMP or more; else None."""
        if not steady(self.cell, self.check):
            return None
        search = self.points[point]
        passing, failing = (min(step.shares.values()) for step in self.sweep(point, [search.value, search.failing],
                                                                              tag="_step"))
        aim = target(self.cell, self.check)
        if passing >= aim and failing <= aim - STEP_JUMP:
            return passing, failing
        return None

    def reference(self, clocks: list[float]) -> None:
        """Reference delays at every reference slew not yet known, in one deck of their own."""
        # the deck numbers its references in sorted order
        missing = sorted(slew for slew in set(clocks) if slew not in self.refs)
        if not missing:
            return
        text, expected = deck(self.cell, self.check, [], self.setup, references=self.refs, clocks=missing)
        result = self.run_one("reference", text, expected)
        read(result.values, self.check, [])
        for number, slew in enumerate(missing):
            self.refs[slew] = {out["key"]: result.values[f"ref_{number}_{out['key']}"]
                               for out in observed(self.cell, self.check)}

    def measure(self, points):
        return [search.value for search in self.simulate(points)]

    def refined(self, index_1: list[float], index_2: list[float], probes: list | None = None) -> grid.Refined:
        """The kit's grid refined, probing at its own coordinates and on the lines that flag an
        interval. A seeded table keeps the seed's grid instead, and judges its stored probes again."""
        self.simulate([(x, y) for x in index_1 for y in index_2])
        values = [[self.points[(x, y)].value for y in index_2] for x in index_1]
        if self.seed:
            return self.recheck(index_1, index_2, values, probes or [])
        return grid.refine(index_1, index_2, self.measure, CONSTRAINT_REL, CONSTRAINT_ABS, values=values,
                           lines=(index_1, index_2), judge=self.judge)

    def recheck(self, index_1: list[float], index_2: list[float], values: list[list[float]],
                probes: list) -> grid.Refined:
        """Judge the stored probes (x, y, axis) of an earlier refinement on this grid; add nothing."""
        batch, axes = [], []
        for x, y, axis in probes:
            if axis not in (1, 2):
                raise ConstraintError(f"{self.check.label}: stored probe ({x}, {y}) has no axis 1 or 2")
            if on_grid(x if axis == 1 else y, index_1 if axis == 1 else index_2):
                continue
            interpolated = grid.bilinear(index_1, index_2, values, x, y)
            batch.append((x, y, *grid.window(interpolated, CONSTRAINT_REL, CONSTRAINT_ABS)))
            axes.append(axis)
        verdicts = self.judge(batch, tag="_recheck")
        found, missed = [], []
        for (x, y, low, high), axis, verdict in zip(batch, axes, verdicts):
            interpolated = grid.bilinear(index_1, index_2, values, x, y)
            found.append(grid.Probe(x, y, None, interpolated, verdict != 0, axis, low, high))
            if verdict != 0:
                index, at = (index_1, x) if axis == 1 else (index_2, y)
                lower = max(value for value in index if value < at)
                upper = min(value for value in index if value > at)
                name = "index_1" if axis == 1 else "index_2"
                line = f"index_2 = {y:g}" if axis == 1 else f"index_1 = {x:g}"
                missed.append(f"{name} interval [{lower:g}, {upper:g}] at {line}")
        if missed:
            raise ConstraintError(f"{self.check.label}: stored probes now miss the bound, so the grid needs an "
                                  f"unseeded run: " + "; ".join(missed))
        return grid.Refined(list(index_1), list(index_2), values, probes=found, passes=0,
                            measured_count=len(index_1) * len(index_2) + len(batch))


def on_grid(value: float, index: list[float]) -> bool:
    """Whether a coordinate is on an index, allowing for the six digits of a written library."""
    return any(abs(value - item) <= 1e-5 * max(abs(item), 1e-3) for item in index)


def corners(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[0]), (index_1[-1], index_2[-1])]


def fold(tables: dict) -> tuple[grid.Refined, list[list]]:
    """Elementwise maximum over side states, and the state that set each entry. The tables must
    share their grid and hold a finite number at every point."""
    if not tables:
        raise ConstraintError("nothing to fold")
    items = list(tables.items())
    first_label, first = items[0]
    rows, columns = len(first.index_1), len(first.index_2)
    for label, table in items:
        if list(table.index_1) != list(first.index_1) or list(table.index_2) != list(first.index_2):
            raise ConstraintError(f"side state {label} has another grid than {first_label}")
        if len(table.values) != rows or any(len(row) != columns for row in table.values):
            raise ConstraintError(f"side state {label} misses a point of its {rows} x {columns} grid")
        for row in table.values:
            for value in row:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                    raise ConstraintError(f"side state {label} holds {value!r}, not a constraint in ns")
    values, origin = [], []
    for i in range(rows):
        row, names = [], []
        for j in range(columns):
            label, table = max(items, key=lambda item: item[1].values[i][j])
            row.append(table.values[i][j])
            names.append(label)
        values.append(row)
        origin.append(names)
    return grid.Refined(list(first.index_1), list(first.index_2), values), origin

