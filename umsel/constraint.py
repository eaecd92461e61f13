"""Setup and hold tables by bisection on a 10 % clock-to-output pushout."""

from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import LinearNDInterpolator
from scipy.spatial import QhullError

from umsel import crosscheck, grid
from umsel.cells import Cell
from umsel.decks import render
from umsel.spice import Job, run_all

NS = 1e-9

# constraint tables are refined to 1.5 % or 1.5 ps
CONSTRAINT_REL = 0.015
CONSTRAINT_ABS = 0.0015

FIRST_BRACKET = (0.0, 300e-12)
NEIGHBOUR_BRACKET = 25e-12
GUESS_BRACKET = 2e-12
# Nelder-Mead starts from the bisection's bracket once it is this narrow (ns), because the
# share objective is flat far from the knee at slow clock slews
NELDER_MEAD_BRACKET = 0.05
NELDER_MEAD_RESOLUTION = 1e-5
RESOLUTION = 0.1e-12
MAX_HALVINGS = 40
MAX_WIDENINGS = 12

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
POINTS_PER_JOB = 4


# pushout: every output switches within 1.10 reference delays and then holds its value;
# pass-fail: every output reaches its value within ten reference delays and holds it
CRITERIA = {
    "pushout": {"limit": 1.1, "hold_from": 2, "tail": 10},
    "passfail": {"limit": 10, "hold_from": 10, "tail": 12},
}


class ConstraintError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    """One constraint table: a constrained pin, its data edge, setup or hold, one side state."""
    cell: str
    pin: str
    related: str
    kind: str
    edge: str
    side: tuple[tuple[str, int], ...]

    @property
    def label(self) -> str:
        side = "_".join(f"{pin}{level}" for pin, level in self.side) or "none"
        return f"{self.cell}.{self.pin}.{self.kind}.{self.edge}.{side}"

    @property
    def timing_type(self) -> str:
        return f"{self.kind}_rising"

    @property
    def table(self) -> str:
        return f"{self.edge}_constraint"

    @property
    def captured(self) -> int:
        # setup captures the new data value, hold the old one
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
                found.append(Check(cell.name, item.pin, item.related, kind, edge, side))
    return found


def observed(cell: Cell, check: Check) -> list[dict]:
    outputs = []
    for name in cell.outputs:
        function = cell.function[name]
        if function == cell.ff["state"][0]:
            final = check.captured
        elif function == cell.ff["state"][1]:
            final = 1 - check.captured
        else:
            raise ConstraintError(f"{cell.name}: output {name} is not a stored value")
        key = name.lower()
        outputs.append({"name": name, "key": key, "node": key, "final": final})
    return outputs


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
         sweep: list[float] | None = None) -> tuple[str, list[str]]:
    """One constraint job. `references` maps a clock slew to its reference delays (s) by output.

    `brackets` sets (low, high, width, start phase) of a point in ns, where phase 1 means that the
    high end is known to pass. `sweep` runs those offsets (ns) at every point instead of a search.
    """
    if criterion not in CRITERIA:
        raise ConstraintError(f"unknown criterion {criterion}")
    references = references or {}
    clocks = sorted(set(clocks or []) | {y for _, y in points})
    entries = []
    expected = []
    for number, (data_slew, clock_slew) in enumerate(points):
        guess = (guesses or {}).get((data_slew, clock_slew))
        start_phase = 0
        if brackets and (data_slew, clock_slew) in brackets:
            low, high, width, start_phase = brackets[(data_slew, clock_slew)]
            bracket = (f"{low * NS:.6g}", f"{high * NS:.6g}", f"{width * NS:.6g}")
        elif neighbour and guess is not None:
            value, half_width = guess
            bracket = (f"{value * NS - half_width:.6g}", f"{value * NS + half_width:.6g}", f"{half_width:g}")
        elif number == 0 or not neighbour:
            low, high, width = FIRST_BRACKET[0], FIRST_BRACKET[1], FIRST_BRACKET[1] - FIRST_BRACKET[0]
            bracket = (f"{low:g}", f"{high:g}", f"{width:g}")
        else:
            bracket = (f"previous - {NEIGHBOUR_BRACKET:g}", f"previous + {NEIGHBOUR_BRACKET:g}",
                       f"{NEIGHBOUR_BRACKET:g}")
        entries.append({
            "data_slew": f"{data_slew:.6g}",
            "clock_slew": f"{clock_slew:.6g}",
            "clock": clocks.index(clock_slew),
            "low": bracket[0],
            "high": bracket[1],
            "width": bracket[2],
            "start_phase": start_phase,
            "max_step": f"{max_step(data_slew, clock_slew, setup):.4g}",
            "offsets": [f"{offset * NS:.6g}" for offset in sweep or []],
        })
        if sweep is None:
            expected += [f"value_{number}", f"failing_{number}", f"runs_{number}", f"status_{number}"]
        else:
            expected += [f"runs_{number}"] + [f"{name}_{number}_{index}" for index in range(1, len(sweep) + 1)
                                              for name in ("offset", "pass", "captured")]
    outputs = observed(cell, check)
    expected += ["refstatus"] + [f"ref_{number}_{out['key']}" for number, slew in enumerate(clocks)
                                 if slew not in references for out in outputs]
    vdd = setup.corner["vdd"]
    new_level = vdd if check.edge == "rise" else 0
    constants = {pin: level for pin, level in check.side}
    text = render(
        "constraint.sp.j2",
        title=f"umsel constraint deck {check.label}",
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
        clocks=[{"slew": f"{slew:.6g}", "data_slew": f"{setup.slowest_data_slew:.6g}",
                 "max_step": f"{max_step(setup.slowest_data_slew, slew, setup):.4g}",
                 "known": {key: f"{value:.6e}" for key, value in references[slew].items()}
                 if slew in references else None} for slew in clocks],
        settled_gap=f"{SETTLED_GAP:g}",
        points=entries,
        resolution=f"{RESOLUTION:g}",
        max_halvings=MAX_HALVINGS,
        max_widenings=MAX_WIDENINGS,
        old_level=f"{vdd - new_level:g}",
        new_level=f"{new_level:g}",
        mode="search" if sweep is None else "sweep",
        criterion=criterion,
        **CRITERIA[criterion],
    )
    return text, expected


@dataclass
class Search:
    """The outcome of one bisection: the passing and failing ends, in ns."""
    value: float
    failing: float
    runs: int
    trace: list[tuple[float, bool]]


def read(values: dict[str, float], check: Check, points: list[tuple[float, float]]) -> list[Search]:
    if values["refstatus"] != 0:
        raise ConstraintError(f"{check.label}: a reference capture did not switch after the clock")
    found = []
    for number, point in enumerate(points):
        status = values[f"status_{number}"]
        if status == 1:
            raise ConstraintError(f"{check.label} at {point}: bracket not closed in {MAX_WIDENINGS} widenings")
        if status == 2:
            raise ConstraintError(f"{check.label} at {point}: bisection not closed in {MAX_HALVINGS} steps")
        if status != 0:
            raise ConstraintError(f"{check.label} at {point}: unknown search status {status}")
        runs = int(values[f"runs_{number}"])
        trace = [(values[f"offset_{number}_{step}"] / NS, bool(values[f"pass_{number}_{step}"]))
                 for step in range(1, runs + 1)]
        value = values[f"value_{number}"] / NS
        failing = values[f"failing_{number}"] / NS
        if not failing < value:
            raise ConstraintError(f"{check.label} at {point}: failing end {failing} is not below {value}")
        found.append(Search(value, failing, runs, trace))
    return found


@dataclass
class SweepStep:
    """One fixed-offset run: the pushout verdict, the capture, shares at 1.10 references, delays (ns)."""
    offset: float
    passed: bool
    captured: bool
    shares: dict[str, float]
    delays: dict[str, float]


def read_sweep(values: dict[str, float], check: Check, outputs: list[dict], number: int) -> list[SweepStep]:
    if values["refstatus"] != 0:
        raise ConstraintError(f"{check.label}: a reference capture did not switch after the clock")
    steps = []
    for index in range(1, int(values[f"runs_{number}"]) + 1):
        captured = bool(values[f"captured_{number}_{index}"])
        shares = {out["name"]: values[f"share_{number}_{index}_{out['key']}"] for out in outputs}
        delays = {}
        if captured:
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


class Table:
    """Bisection results of one check, kept by (data slew, clock slew) in ns."""

    def __init__(self, cell: Cell, check: Check, setup: Setup):
        self.cell = cell
        self.check = check
        self.setup = setup
        self.points: dict[tuple[float, float], Search] = {}
        self.refs: dict[float, dict[str, float]] = {}

    def guess(self, point: tuple[float, float]) -> tuple[float, float] | None:
        """A start for the bracket: linear interpolation between the points measured so far where
        the point lies among them (a narrow bracket), else the closest answer (the neighbour bracket)."""
        if not self.points:
            return None
        known = sorted(self.points)
        if len(known) >= 4:
            try:
                surface = LinearNDInterpolator(np.array(known), np.array([self.points[k].value for k in known]))
                value = float(surface(*point))
            except QhullError:
                value = float("nan")
            if np.isfinite(value):
                return value, GUESS_BRACKET
        x, y = point
        closest = min(known, key=lambda item: ((item[0] - x) ** 2 + (item[1] - y) ** 2, item))
        return self.points[closest].value, NEIGHBOUR_BRACKET

    def simulate(self, points: list[tuple[float, float]], neighbour: bool = True, tag: str = "") -> list[Search]:
        todo = order([point for point in dict.fromkeys(points) if point not in self.points])
        self.reference(sorted({y for _, y in todo}))
        if todo:
            # Split the batch into parts of a fixed size, not by the number of cores, so that the
            # brackets, and so the answers to the last 0.1 ps, are the same on every machine.
            chunks = [todo[start:start + POINTS_PER_JOB] for start in range(0, len(todo), POINTS_PER_JOB)]
            jobs = []
            for chunk in chunks:
                guesses = {}
                if neighbour:
                    guesses = {point: self.guess(point) for point in chunk}
                    guesses = {point: value for point, value in guesses.items()
                               if value is not None and (point == chunk[0] or value[1] == GUESS_BRACKET)}
                text, expected = deck(self.cell, self.check, chunk, self.setup, neighbour, guesses, self.refs)
                digest = hashlib.sha1(text.encode()).hexdigest()[:10]
                jobs.append(Job(f"constraint_{self.check.label.replace('.', '_')}{tag}_{digest}", text, expected))
            root = self.setup.root / f"constraint_{self.check.label}"
            results = run_all(jobs, workers=len(jobs), root=root, cache=self.setup.cache)
            for job, chunk, result in zip(jobs, chunks, results):
                self.setup.runs.append((job.name, result))
                for point, search in zip(chunk, read(result.values, self.check, chunk)):
                    self.points[point] = search
        return [self.points[point] for point in points]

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
        self.reference([point[1]])
        text, expected = deck(self.cell, self.check, [point], self.setup, references=self.refs, sweep=offsets)
        result = self.run_one(f"sweep{tag}", text, expected)
        return read_sweep(result.values, self.check, observed(self.cell, self.check), 0)

    def pass_fail(self, point: tuple[float, float]) -> Search:
        """The smallest offset at which every output still reaches its value within ten references.

        The bracket comes from the pushout search's own runs: its answer passes the weaker
        criterion, and its lowest offset is the first guess for the failing end.
        """
        if point not in self.points:
            self.simulate([point])
        pushout = self.points[point]
        low = min(offset for offset, _ in pushout.trace)
        if low >= pushout.value:
            low = pushout.value - NEIGHBOUR_BRACKET / NS
        width = pushout.value - low
        self.reference([point[1]])
        text, expected = deck(self.cell, self.check, [point], self.setup, references=self.refs,
                              criterion="passfail", brackets={point: (low, pushout.value, width, 0)})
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
        table.reference([point[1]])
        half = GUESS_BRACKET / NS
        text, expected = deck(self.cell, self.check, [point], tight, references=table.refs,
                              brackets={point: (value - half, value + half, half, 0)})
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
        start, failing = first_bracket(search.trace)
        step = (start - failing) / 4

        def evaluate(offset):
            return self.sweep(point, [offset], tag="_nm")[0].shares

        # the simplex closes to 0.01 ps: near the knee at slow clock slews the share moves by about
        # 0.025 a ps, so a 0.1 ps simplex can leave the figure further than 0.002 from one half
        return crosscheck.nelder_mead(evaluate, start, step, search.value, resolution=NELDER_MEAD_RESOLUTION), \
            start, step

    def reference(self, clocks: list[float]) -> None:
        """Reference delays at every clock slew not yet known, in one deck of their own."""
        missing = [slew for slew in clocks if slew not in self.refs]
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

    def refined(self, index_1: list[float], index_2: list[float]) -> grid.Refined:
        self.simulate([(x, y) for x in index_1 for y in index_2])
        values = [[self.points[(x, y)].value for y in index_2] for x in index_1]
        return grid.refine(index_1, index_2, self.measure, CONSTRAINT_REL, CONSTRAINT_ABS, values=values)


def corners(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[0]), (index_1[-1], index_2[-1])]


def fold(tables: dict[tuple[str, ...], grid.Refined]) -> tuple[grid.Refined, list[list[str]]]:
    """Elementwise maximum over side states; the tables must share their grid."""
    if not tables:
        raise ConstraintError("nothing to fold")
    items = list(tables.items())
    first = items[0][1]
    for label, table in items[1:]:
        if table.index_1 != first.index_1 or table.index_2 != first.index_2:
            raise ConstraintError(f"side state {label} has another grid than {items[0][0]}")
    values, origin = [], []
    for i in range(len(first.index_1)):
        row, names = [], []
        for j in range(len(first.index_2)):
            label, table = max(items, key=lambda item: item[1].values[i][j])
            row.append(table.values[i][j])
            names.append(label)
        values.append(row)
        origin.append(names)
    return grid.Refined(list(first.index_1), list(first.index_2), values), origin
