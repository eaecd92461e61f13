"""Delay and transition tables from one transient per (input slew, load) point."""

from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from pathlib import Path

from umsel import grid
from umsel.cells import Arc
from umsel.decks import render
from umsel.spice import Job, StepError, run_all
from umsel.waves import Waves, full_ramp

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
NS = 1e-9
PF = 1e-12

# delay and slew tables are refined to 2.5 % or 1 ps
DELAY_REL = 0.025
DELAY_ABS = 0.001

START = 0.1 * NS
PRESET_WIDTH = 0.5 * NS
PRESET_REST = 0.3 * NS
SETTLED_GAP = 0.5 * NS
# Settling after an edge, per pF of load. The flip-flop outputs are within 0.1 % of the rail
# 4.5 ns after the ramp at 0.3 pF, so the clock arcs of the flip-flops without a scan mux take half
# the combinational rule. Half the rule moved the latch's GATE to Q entries by up to 0.1 ps, because
# an internal node of it relaxes for tens of ns, and the scan flip-flop's CLK to Q transitions by
# up to 0.092 ps, so both keep the full rule. A reset arc keeps the full rule for its preset and
# takes 15 ns/pF after its measured edge, where only the settled check follows.
SETTLE_PER_PF = 50 * NS
CLOCK_SETTLE_PER_PF = 25 * NS
LAST_SETTLE_PER_PF = 15 * NS
MAX_STEP = 20e-12
MIN_STEP = 0.5e-12
POINTS_PER_JOB = 7
# shares of the maximum step at which a deck runs again after ngspice stopped it before its stop
# time with "Timestep too small", which it does now and then as a step lands just short of a
# ramp corner
STEP_SHARES = (1.0, 0.9, 0.8)


class DelayError(RuntimeError):
    pass


@dataclass
class Setup:
    """What every delay deck of one run shares."""
    corner: dict
    netlists: dict[str, str]
    ports: dict[str, list[str]]
    preset_slew: float
    thresholds: tuple[float, float] = (0.2, 0.8)
    reltol: float = 1e-4
    step_scale: float = 1.0
    root: Path = Path("build/runs")
    cache: object = None
    workers: int | None = None
    runs: list = field(default_factory=list)


def max_step(ramp: float, load: float, scale: float = 1.0) -> float:
    """Largest time step: a twentieth of the faster of the input ramp and the output edge.

    The output edge is estimated generously (20 ps plus 5 ns/pF), because a step that is
    coarse against the output edge puts the 20 and 80 % crossings off by several ps.
    """
    output = 20e-12 + 5 * NS * load
    step = min(ramp, output) / 20
    return scale * min(MAX_STEP, max(MIN_STEP, step))


def settle_time(ramp: float, load: float, per_pf: float = SETTLE_PER_PF) -> float:
    """Time after an input edge starts until the output has surely settled (load in pF)."""
    return ramp + 0.5 * NS + per_pf * load


def stimulus(arc: Arc, inputs: list[str], slew: float, load: float, setup: Setup):
    """Input waves for one point and the measured output edges, in seconds."""
    vdd = setup.corner["vdd"]
    ramp = full_ramp(slew * NS)
    fast = full_ramp(setup.preset_slew * NS)
    settle = settle_time(ramp, load)
    # the preset moves the loaded output too, so it gets the same settling time
    rest = settle_time(fast, load)
    edges = []

    if arc.timing_type == "combinational":
        waves = Waves(vdd, {**{pin: 0 for pin in inputs}, **arc.side})
        first = START
        edges.append((arc.edges[0], first, waves.ramp(arc.related, first, ramp, 1)))
        second = first + settle
        edges.append((arc.edges[1], second, waves.ramp(arc.related, second, ramp, 0)))
        stop = second + settle
        settled = [second - 1e-12, stop - 1e-12]

    elif arc.timing_type == "rising_edge":
        clock, data = arc.related, arc.data
        if data is None:
            raise DelayError(f"{arc.label}: a clock arc needs its data pin")
        if arc.kind == "flipflop" and not arc.scan:
            settle = settle_time(ramp, load, CLOCK_SETTLE_PER_PF)
            rest = settle_time(fast, load, CLOCK_SETTLE_PER_PF)
        waves = Waves(vdd, {**{pin: 0 for pin in inputs}, **arc.side})
        # store the data pin's low value, then clock in its high and low values with the data settled
        waves.ramp(clock, START, fast, 1)
        waves.ramp(clock, START + fast + PRESET_WIDTH, fast, 0)
        time = START + fast + rest
        waves.ramp(data, time, fast, 1)
        first = time + fast + SETTLED_GAP
        edges.append((arc.edges[0], first, waves.ramp(clock, first, ramp, 1)))
        time = first + settle
        waves.ramp(clock, time, fast, 0)
        time += fast + PRESET_REST
        waves.ramp(data, time, fast, 0)
        second = time + fast + SETTLED_GAP
        edges.append((arc.edges[1], second, waves.ramp(clock, second, ramp, 1)))
        stop = second + settle
        settled = [first + settle - 1e-12, stop - 1e-12]

    elif arc.timing_type in ("clear", "preset"):
        clock = arc.clock
        if clock is None or arc.related not in arc.store:
            raise DelayError(f"{arc.label}: a {arc.timing_type} arc needs its clock and the levels that store "
                             f"the value it changes")
        waves = Waves(vdd, {**{pin: 0 for pin in inputs}, **arc.store})
        # store the value, then set the side state: clock first, so a rising clock stores it again
        waves.ramp(clock, START, fast, 1)
        waves.ramp(clock, START + fast + PRESET_WIDTH, fast, 0)
        time = START + fast + rest
        if arc.side.get(clock, 0):
            waves.ramp(clock, time, fast, 1)
        time += fast + PRESET_REST
        for pin, level in arc.side.items():
            if pin != clock and waves.level(pin) != level * vdd:
                waves.ramp(pin, time, fast, level)
        first = time + fast + SETTLED_GAP
        asserted = 1 - arc.store[arc.related]
        edges.append((arc.edges[0], first, waves.ramp(arc.related, first, ramp, asserted)))
        stop = first + settle_time(ramp, load, LAST_SETTLE_PER_PF)
        settled = [stop - 1e-12]

    else:
        raise DelayError(f"no stimulus for timing type {arc.timing_type}")

    low, high = setup.thresholds
    measured = []
    for (sense, start, t50), at in zip(edges, settled):
        first_level, second_level = (low, high) if sense == "rise" else (high, low)
        measured.append({
            "sense": sense,
            "start": f"{start:.6g}",
            "t50": f"{t50:.6g}",
            "first": f"{first_level * vdd:.6g}",
            "second": f"{second_level * vdd:.6g}",
            "settled": f"{at:.6g}",
        })
    return waves, measured, stop


def deck(arc: Arc, inputs: list[str], points: list[tuple[int, float, float]], setup: Setup) -> tuple[str, list[str]]:
    entries = []
    expected = []
    for index, slew, load in points:
        waves, edges, stop = stimulus(arc, inputs, slew, load, setup)
        entries.append({
            "index": index,
            "slew": slew,
            "load": load,
            "waves": {pin: waves.pwl(pin) for pin in inputs},
            "stop": f"{stop:.6g}",
            "max_step": f"{max_step(full_ramp(slew * NS), load, setup.step_scale):.3g}",
            "edges": edges,
        })
        for edge in edges:
            sense = edge["sense"]
            expected += [f"cell_{sense}_{index}", f"{sense}_transition_{index}", f"settle_{sense}_{index}"]
    text = render(
        "delay.sp.j2",
        title=f"umsel delay deck {arc.label}",
        cell=arc.cell,
        related=arc.related,
        output=arc.output,
        side_label=", ".join(f"{pin}={level}" for pin, level in arc.side.items()) or "none",
        corner=setup.corner,
        netlist=setup.netlists[arc.cell],
        reltol=f"{setup.reltol:g}",
        inputs=inputs,
        ports=setup.ports[arc.cell],
        half=f"{setup.corner['vdd'] / 2:.6g}",
        points=entries,
    )
    return text, expected


def read_point(values: dict[str, float], arc: Arc, index: int, vdd: float) -> dict[str, float]:
    figures = {}
    for sense in arc.edges:
        level = values[f"settle_{sense}_{index}"]
        target = vdd if sense == "rise" else 0.0
        if abs(level - target) > 0.02 * vdd:
            raise DelayError(f"{arc.label} point {index}: output {sense} not settled ({level:.3g} V)")
        delay = values[f"cell_{sense}_{index}"] / NS
        slew = values[f"{sense}_transition_{index}"] / NS
        if not slew > 0:
            raise DelayError(f"{arc.label} point {index}: {sense} transition {slew} ns is not positive")
        figures[f"cell_{sense}"] = delay
        figures[f"{sense}_transition"] = slew
    return figures


class ArcGroup:
    """The side states of one arc; every figure is the slowest of them."""

    def __init__(self, arcs: list[Arc], inputs: list[str], setup: Setup):
        if not arcs:
            raise DelayError("an arc group needs at least one side state")
        self.arcs = arcs
        self.inputs = inputs
        self.setup = setup
        self.points: dict[tuple[float, float], dict[str, float]] = {}
        self.worst: dict[tuple[float, float], dict[str, str]] = {}
        # decks that ran again at a smaller maximum step
        self.stepped: list[str] = []

    @property
    def first(self) -> Arc:
        return self.arcs[0]

    @property
    def quantities(self) -> list[str]:
        names = []
        for sense in self.first.edges:
            names += [f"cell_{sense}", f"{sense}_transition"]
        return names

    def simulate(self, points: list[tuple[float, float]]) -> None:
        todo = [point for point in dict.fromkeys(points) if point not in self.points]
        if not todo:
            return
        digest = hashlib.sha1(repr(todo).encode()).hexdigest()[:8]
        # bounded by count: each pass either ends or moves one deck to its next share
        shares: dict[str, int] = {}
        while True:
            jobs, owners = [], []
            for state, arc in enumerate(self.arcs):
                for start in range(0, len(todo), POINTS_PER_JOB):
                    chunk = [(start + offset, slew, load)
                             for offset, (slew, load) in enumerate(todo[start:start + POINTS_PER_JOB])]
                    name = f"delay_{arc.cell}_{arc.related}_{arc.output}_{state}_{digest}_{start}"
                    share = shares.get(name, 0)
                    setup = self.setup
                    if share:
                        setup = Setup(**{**self.setup.__dict__,
                                         "step_scale": self.setup.step_scale * STEP_SHARES[share]})
                        name += f"_step{share}"
                    text, expected = deck(arc, self.inputs, chunk, setup)
                    jobs.append(Job(name=name, deck=text, expected=expected))
                    owners.append((arc, chunk))
            try:
                results = run_all(jobs, workers=self.setup.workers, root=self.setup.root, cache=self.setup.cache)
                break
            except StepError as error:
                name = Path(error.deck).stem
                base = name.split("_step")[0]
                shares[base] = shares.get(base, 0) + 1
                if shares[base] == len(STEP_SHARES):
                    raise
                self.stepped.append(base)
        self.setup.runs += [(job.name, result) for job, result in zip(jobs, results)]

        found: dict[tuple[float, float], dict[str, float]] = {}
        origin: dict[tuple[float, float], dict[str, str]] = {}
        for (arc, chunk), result in zip(owners, results):
            for index, slew, load in chunk:
                figures = read_point(result.values, arc, index, self.setup.corner["vdd"])
                point = (slew, load)
                worst = found.setdefault(point, {})
                labels = origin.setdefault(point, {})
                for name, value in figures.items():
                    if name not in worst or value > worst[name]:
                        worst[name] = value
                        labels[name] = arc.label
        self.points.update(found)
        self.worst.update(origin)

    def rerun(self, point: tuple[float, float]) -> dict[str, float]:
        """The same point at reltol/10 and a quarter of the maximum step."""
        tight = Setup(**{**self.setup.__dict__, "reltol": self.setup.reltol / 10,
                         "step_scale": self.setup.step_scale / 4, "runs": []})
        group = ArcGroup(self.arcs, self.inputs, tight)
        group.simulate([point])
        self.setup.runs += tight.runs
        return group.points[point]

    def measure(self, quantity: str):
        def batch(points):
            self.simulate(points)
            return [self.points[point][quantity] for point in points]
        return batch

    def on_grids(self, grids: dict[str, tuple[list[float], list[float]]]) -> dict[str, grid.Refined]:
        """Each quantity on a grid of its own, as a written library holds it, with no refinement:
        the union of the grids is simulated once."""
        missing = [quantity for quantity in self.quantities if quantity not in grids]
        if missing:
            raise DelayError(f"{self.first.label}: no grid for {', '.join(missing)}")
        points = list(dict.fromkeys((x, y) for index_1, index_2 in grids.values() for x in index_1 for y in index_2))
        self.simulate(points)
        tables = {}
        for quantity in self.quantities:
            index_1, index_2 = grids[quantity]
            values = [[self.points[(x, y)][quantity] for y in index_2] for x in index_1]
            tables[quantity] = grid.Refined(list(index_1), list(index_2), values, [], 0, len(points))
        return tables

    def tables(self, index_1: list[float], index_2: list[float], refine: bool = True) -> dict[str, grid.Refined]:
        start = [(x, y) for x in index_1 for y in index_2]
        self.simulate(start)
        tables = {}
        for quantity in self.quantities:
            values = [[self.points[(x, y)][quantity] for y in index_2] for x in index_1]
            if refine:
                tables[quantity] = grid.refine(index_1, index_2, self.measure(quantity),
                                               DELAY_REL, DELAY_ABS, values=values, ends=True)
            else:
                tables[quantity] = grid.Refined(list(index_1), list(index_2), values, [], 0, len(start))
        return tables
