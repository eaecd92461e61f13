"""Method report of one corner and the plot of the study's sweep, from the characterisation JSON."""

from __future__ import annotations

import argparse
import io
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from umsel import crosscheck

GENERATOR = "`make report` (python -m umsel.report)"
SWEEP = "sg13g2_dfrbp_1_D"
PS = 1e3

# matching of slew points written with %.6g
POINT_TOLERANCE = 1e-6


class ReportError(RuntimeError):
    pass


@dataclass
class Source:
    path: Path
    data: dict


# checked reads

def read_json(path: Path) -> Source:
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: file not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: expected an object at the top level")
    return Source(path, data)


def entry(container, key: str, where: str):
    if not isinstance(container, dict):
        raise ReportError(f"{where}: expected an object, got {type(container).__name__}")
    if key not in container or container[key] is None:
        raise ReportError(f"{where}: no {key}")
    return container[key]


def mapping(value, where: str) -> dict:
    if not isinstance(value, dict):
        raise ReportError(f"{where}: expected an object, got {type(value).__name__}")
    return value


def listing(value, where: str) -> list:
    if not isinstance(value, list):
        raise ReportError(f"{where}: expected a list, got {type(value).__name__}")
    return value


def number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise ReportError(f"{where}: not finite ({value})")
    return float(value)


def count(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{where}: expected a non-negative whole count, got {value!r}")
    return value


def flag(value, where: str) -> bool:
    if not isinstance(value, bool):
        raise ReportError(f"{where}: expected true or false, got {value!r}")
    return value


def text(value, where: str) -> str:
    if not isinstance(value, str) or not value:
        raise ReportError(f"{where}: expected a name, got {value!r}")
    return value


def point(value, where: str) -> tuple[float, float]:
    if isinstance(value, str):
        parts = value.split(",")
        if len(parts) != 2:
            raise ReportError(f"{where}: point {value!r} is not X,Y")
        try:
            value = [float(part) for part in parts]
        except ValueError:
            raise ReportError(f"{where}: point {value!r} is not X,Y") from None
    if not isinstance(value, list) or len(value) != 2:
        raise ReportError(f"{where}: expected a point [x, y], got {value!r}")
    return number(value[0], f"{where} x"), number(value[1], f"{where} y")


def same_point(first: tuple[float, float], second: tuple[float, float]) -> bool:
    return all(math.isclose(a, b, rel_tol=POINT_TOLERANCE, abs_tol=1e-12) for a, b in zip(first, second))


# formatting

def ps(value: float, digits: int = 1) -> str:
    # adding 0.0 turns -0.0 into 0.0
    return f"{round(value * PS, digits) + 0.0:.{digits}f}"


def show_point(value: tuple[float, float]) -> str:
    return f"({value[0]:g}, {value[1]:g})"


def yes(value: bool) -> str:
    return "yes" if value else "no"


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    for row in rows:
        if len(row) != len(header) or any(not isinstance(cell, str) or not cell.strip() for cell in row):
            raise ReportError(f"blank or missing figure in report row {row!r}")
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


# constraint tables

@dataclass
class Corner:
    point: tuple[float, float]
    pushout: float
    pushout_runs: int
    pass_fail: float
    pass_fail_runs: int
    nelder_mead: dict | None


@dataclass
class Cost:
    grid: tuple[int, int]
    points: int
    held: int
    runs: int
    seconds: float
    jobs: int
    cached: int
    seeded: bool

    @property
    def per_point(self) -> float:
        return self.runs / (self.points + self.held)


@dataclass
class Constraint:
    cell: str
    label: str
    pin: str
    related: str
    kind: str
    edge: str
    corners: list[Corner]
    convergence: list[dict]
    cost: Cost


def read_corner(key: str, found, where: str) -> Corner:
    where = f"{where} corner {key}"
    at = point(key, where)
    pushout = entry(found, "pushout", where)
    pass_fail = entry(found, "pass_fail", where)
    nelder = None
    if found.get("nelder_mead") is not None:
        raw = found["nelder_mead"]
        label = f"{where} nelder_mead"
        nelder = {"value": number(entry(raw, "value", label), f"{label} value"),
                  "evaluations": count(entry(raw, "evaluations", label), f"{label} evaluations"),
                  "figure": number(entry(raw, "figure", label), f"{label} figure"),
                  "agrees": flag(entry(raw, "agrees", label), f"{label} agrees"), "jump": None}
        if raw.get("jump") is not None:
            jump = raw["jump"]
            nelder["jump"] = (number(entry(jump, "passing_share", f"{label} jump"), f"{label} jump passing_share"),
                              number(entry(jump, "failing_share", f"{label} jump"), f"{label} jump failing_share"))
    return Corner(
        point=at,
        pushout=number(entry(pushout, "value", f"{where} pushout"), f"{where} pushout value"),
        pushout_runs=count(entry(pushout, "runs", f"{where} pushout"), f"{where} pushout runs"),
        pass_fail=number(entry(pass_fail, "value", f"{where} pass_fail"), f"{where} pass_fail value"),
        pass_fail_runs=count(entry(pass_fail, "runs", f"{where} pass_fail"), f"{where} pass_fail runs"),
        nelder_mead=nelder)


def read_convergence(raw, where: str) -> dict:
    where = f"{where} convergence"
    found = {"point": point(entry(raw, "point", where), f"{where} point")}
    for key in ("value", "rerun", "moved", "allowed"):
        found[key] = number(entry(raw, key, where), f"{where} {key}")
    found["ok"] = flag(entry(raw, "ok", where), f"{where} ok")
    return found


def read_cost(raw, where: str) -> Cost:
    where = f"{where} cost"
    size = listing(entry(raw, "grid", where), f"{where} grid")
    if len(size) != 2:
        raise ReportError(f"{where}: grid is not two axis lengths")
    found = Cost(grid=(count(size[0], f"{where} grid"), count(size[1], f"{where} grid")),
                 points=count(entry(raw, "points", where), f"{where} points"),
                 held=count(entry(raw, "held", where), f"{where} held"),
                 runs=count(entry(raw, "runs", where), f"{where} runs"),
                 seconds=number(entry(raw, "seconds", where), f"{where} seconds"),
                 jobs=count(entry(raw, "jobs", where), f"{where} jobs"),
                 cached=count(entry(raw, "cached", where), f"{where} cached"),
                 seeded=flag(entry(raw, "seeded", where), f"{where} seeded"))
    if found.points + found.held == 0 or found.runs < found.points + found.held:
        raise ReportError(f"{where}: {found.runs} runs cannot search {found.points + found.held} points")
    if found.seconds < 0:
        raise ReportError(f"{where}: negative seconds ({found.seconds})")
    if found.cached > found.jobs:
        raise ReportError(f"{where}: {found.cached} of {found.jobs} jobs read from the cache")
    return found


def read_constraints(source: Source) -> list[Constraint]:
    cell = text(entry(source.data, "cell", str(source.path)), f"{source.path} cell")
    found = []
    tables = listing(entry(source.data, "constraint", str(source.path)), f"{source.path} constraint")
    for position, raw in enumerate(tables):
        label = text(entry(raw, "label", f"{source.path} constraint {position}"), f"{source.path} label")
        where = f"{source.path}: {label}"
        names = {key: text(entry(raw, key, where), f"{where} {key}") for key in ("pin", "related", "kind", "edge")}

        # every corner of the table index needs its search results, except in a later side state of
        # a pin, which the cross-checks of its first state cover
        index = entry(raw, "table", where)
        index_1 = entry(index, "index_1", f"{where} table")
        index_2 = entry(index, "index_2", f"{where} table")
        if not isinstance(index_1, list) or not isinstance(index_2, list) or not index_1 or not index_2:
            raise ReportError(f"{where}: table index is empty or garbled")
        searched = mapping(entry(raw, "corners", where), f"{where} corners")
        corners = [read_corner(key, value, where) for key, value in searched.items()]
        for x in (index_1[0], index_1[-1]) if corners else []:
            for y in (index_2[0], index_2[-1]):
                wanted = (number(x, f"{where} index_1"), number(y, f"{where} index_2"))
                if not any(same_point(wanted, corner.point) for corner in corners):
                    raise ReportError(f"{where}: no search results at the table corner {show_point(wanted)}")

        corners.sort(key=lambda corner: corner.point)
        # one rerun point, or a list of them
        reruns = entry(raw, "convergence", where)
        if not isinstance(reruns, list):
            reruns = [reruns]
        # CI's seeded run reruns one corner of the rise tables only, so corners may stand alone
        if reruns and not corners:
            raise ReportError(f"{where}: a table has convergence reruns but no corner cross-checks")
        found.append(Constraint(cell=cell, label=label, corners=corners,
                                convergence=[read_convergence(rerun, where) for rerun in reruns],
                                cost=read_cost(entry(raw, "cost", where), where), **names))
    for pin, kind, edge in sorted({(item.pin, item.kind, item.edge) for item in found}):
        if not any(item.corners for item in found if (item.pin, item.kind, item.edge) == (pin, kind, edge)):
            raise ReportError(f"{source.path}: no side state of {cell} {pin} {kind} {edge} has its cross-checks")
    return found


def read_delay_convergence(source: Source) -> list[tuple[str, dict]]:
    cell = text(entry(source.data, "cell", str(source.path)), f"{source.path} cell")
    rows = []
    arcs = listing(entry(source.data, "delay", str(source.path)), f"{source.path} delay")
    for position, raw in enumerate(arcs):
        where = f"{source.path}: delay {position}"
        names = [text(entry(raw, key, where), f"{where} {key}") for key in ("related", "output", "timing_type")]
        # the condition of a conditional arc
        if raw.get("when") is not None:
            names[-1] += f" when {text(raw['when'], f'{where} when')}"
        label = ".".join([cell, *names])
        where = f"{source.path}: {label}"
        converged = mapping(entry(raw, "convergence", where), f"{where} convergence")
        for name in mapping(entry(raw, "tables", where), f"{where} tables"):
            found = entry(converged, name, f"{where} convergence")
            rows.append((f"{label}.{name}", read_convergence(found, f"{where}.{name}")))
    return rows


def read_runs(source: Source) -> tuple[int, int, float]:
    """Jobs, the jobs read from the cache, and the ngspice seconds of the runs that made them all."""
    runs = mapping(entry(source.data, "runs", str(source.path)), f"{source.path} runs")
    cached, seconds = 0, 0.0
    for name, run in runs.items():
        where = f"{source.path}: run {name}"
        spent = number(entry(run, "seconds", where), f"{where} seconds")
        if spent < 0:
            raise ReportError(f"{where}: negative seconds ({spent})")
        if flag(entry(run, "cached", where), f"{where} cached"):
            cached += 1
        seconds += spent
    return len(runs), cached, seconds


# sweep

@dataclass
class Edge:
    runs: int
    estimate: float | None
    pushout: float
    pass_fail: float
    steps: list[dict]


@dataclass
class Sweep:
    path: Path
    cell: str
    pin: str
    related: str
    kind: str
    point: tuple[float, float]
    edges: dict[str, Edge]


def read_sweep(source: Source, name: str) -> Sweep:
    where = str(source.path)
    data = source.data
    sweep = Sweep(path=source.path,
                  cell=text(entry(data, "cell", where), f"{where} cell"),
                  pin=text(entry(data, "pin", where), f"{where} pin"),
                  related=text(entry(data, "related", where), f"{where} related"),
                  kind=text(entry(data, "kind", where), f"{where} kind"),
                  point=point(entry(data, "point", where), f"{where} point"),
                  edges={})
    if f"{sweep.cell}_{sweep.pin}" != name:
        raise ReportError(f"{where}: holds the sweep of {sweep.cell} {sweep.pin}, not {name}")

    edges = entry(data, "edges", where)
    if not isinstance(edges, dict) or not edges:
        raise ReportError(f"{where}: no edges")
    order = {"rise": 0, "fall": 1}
    for edge, raw in sorted(edges.items(), key=lambda item: (order.get(item[0], 2), item[0])):
        label = f"{where} edge {edge}"
        steps = entry(raw, "steps", label)
        if not isinstance(steps, list) or not steps:
            raise ReportError(f"{label}: the sweep has no steps")
        for index, step in enumerate(steps):
            step_label = f"{label} step {index}"
            number(entry(step, "offset", step_label), f"{step_label} offset")
            flag(entry(step, "passed", step_label), f"{step_label} passed")
            flag(entry(step, "captured", step_label), f"{step_label} captured")

        # null is a sweep in which no step passed, an absent key is a garbled file
        if "estimate" not in raw:
            raise ReportError(f"{label}: no estimate")
        estimate = raw["estimate"]
        if estimate is not None:
            estimate = number(estimate, f"{label} estimate")

        # the written estimate must follow from the written steps
        try:
            expected = crosscheck.sweep_estimate([(step["offset"], step["passed"]) for step in steps])
        except crosscheck.CrossCheckError as error:
            raise ReportError(f"{label}: {error}") from None
        if (expected is None) != (estimate is None) or (
                expected is not None and not math.isclose(expected, estimate, abs_tol=1e-9)):
            raise ReportError(f"{label}: estimate {estimate!r} does not follow from the steps ({expected!r})")

        sweep.edges[edge] = Edge(runs=count(entry(raw, "runs", label), f"{label} runs"),
                                 estimate=estimate,
                                 pushout=number(entry(raw, "pushout", label), f"{label} pushout"),
                                 pass_fail=number(entry(raw, "pass_fail", label), f"{label} pass_fail"),
                                 steps=steps)
    return sweep


@dataclass
class Series:
    """One data edge of the sweep in ps: captured steps with their clock-to-Q, and steps without a capture."""
    edge: str
    offsets: list[float] = field(default_factory=list)
    clock_to_q: list[float] = field(default_factory=list)
    missed: list[float] = field(default_factory=list)
    pushout: float = 0.0
    pass_fail: float = 0.0


def sweep_series(sweep: Sweep, output: str = "Q") -> list[Series]:
    series = []
    for edge_name, edge in sweep.edges.items():
        found = Series(edge=edge_name, pushout=edge.pushout * PS, pass_fail=edge.pass_fail * PS)
        for index, step in enumerate(edge.steps):
            where = f"{sweep.path} edge {edge_name} step {index}"
            offset = step["offset"] * PS
            delays = step.get("delays") or {}
            if not isinstance(delays, dict):
                raise ReportError(f"{where}: delays must map outputs to delays")
            if step["captured"]:
                delay = number(entry(delays, output, f"{where} delays"), f"{where} delay of {output}")
                found.offsets.append(offset)
                found.clock_to_q.append(delay * PS)
            else:
                if delays:
                    raise ReportError(f"{where}: delays given for a step that did not capture")
                found.missed.append(offset)

        # plot in offset order whatever order the sweep ran in
        ordered = sorted(zip(found.offsets, found.clock_to_q))
        found.offsets = [offset for offset, _ in ordered]
        found.clock_to_q = [delay for _, delay in ordered]
        found.missed.sort()
        series.append(found)
    return series


COLOURS = {"rise": "tab:blue", "fall": "tab:red"}


def plot_sweep(sweep: Sweep) -> bytes:
    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()

    for row, series in enumerate(sweep_series(sweep)):
        colour = COLOURS.get(series.edge, "tab:green")
        axes.plot(series.offsets, series.clock_to_q, marker="o", markersize=3, linewidth=1, color=colour,
                  label=f"{sweep.pin} {series.edge}s")
        if series.missed:
            # Steps without a capture have no clock-to-Q. They are drawn just above the x axis,
            # one row per edge, so that the edges do not hide each other.
            height = 0.03 + 0.04 * row
            axes.plot(series.missed, [height] * len(series.missed), linestyle="none", marker="x", markersize=6,
                      color=colour, transform=axes.get_xaxis_transform(),
                      label=f"{sweep.pin} {series.edge}s, no capture")
        axes.axvline(series.pushout, color=colour, linestyle="-", linewidth=0.8,
                     label=f"pushout {series.pushout:.1f} ps")
        axes.axvline(series.pass_fail, color=colour, linestyle=":", linewidth=1.2,
                     label=f"pass-fail {series.pass_fail:.1f} ps")

    axes.set_xlabel("data to clock (ps)")
    axes.set_ylabel("clock to Q (ps)")
    axes.set_title(f"{sweep.cell} {sweep.pin} {sweep.kind}, slews {show_point(sweep.point)} ns", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout()

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": None})
    return buffer.getvalue()


# report sections

def crosscheck_rows(constraints: list[Constraint], sweep: Sweep) -> list[list[str]]:
    rows = []
    for constraint in constraints:
        for corner in constraint.corners:
            nelder = corner.nelder_mead
            if nelder is None:
                continue
            swept = "not run", "not run"
            if (constraint.cell == sweep.cell and constraint.pin == sweep.pin
                    and constraint.related == sweep.related and constraint.kind == sweep.kind
                    and constraint.edge in sweep.edges and same_point(corner.point, sweep.point)):
                edge = sweep.edges[constraint.edge]
                swept = ("no step passed" if edge.estimate is None else ps(edge.estimate)), str(edge.runs)
            rows.append([constraint.label, show_point(corner.point), *swept,
                         ps(corner.pushout), str(corner.pushout_runs), ps(corner.pass_fail),
                         ps(nelder["value"]), str(nelder["evaluations"]), f"{nelder['figure']:.4f}",
                         agreement(nelder)])
    return rows


def agreement(nelder: dict) -> str:
    if nelder.get("jump") is not None:
        passing, failing = nelder["jump"]
        return f"not counted: the share steps from {failing:.3f} to {passing:.3f} across the search's 0.1 ps"
    return yes(nelder["agrees"])


def pass_fail_rows(constraints: list[Constraint]) -> list[list[str]]:
    return [[constraint.label, show_point(corner.point), ps(corner.pushout), ps(corner.pass_fail),
             ps(corner.pushout - corner.pass_fail)]
            for constraint in constraints for corner in constraint.corners]


def convergence_rows(constraints: list[Constraint], delays: list[tuple[str, dict]]) -> list[list[str]]:
    found = [(constraint.label, result) for constraint in constraints for result in constraint.convergence] + delays
    return [[label, show_point(result["point"]), ps(result["value"]), ps(result["rerun"]),
             ps(result["moved"], 2), ps(result["allowed"], 2), yes(result["ok"])]
            for label, result in found]


def cost_rows(constraints: list[Constraint]) -> list[list[str]]:
    return [[found.label, yes(found.cost.seeded), f"{found.cost.grid[0]} x {found.cost.grid[1]}",
             str(found.cost.points), str(found.cost.held), str(found.cost.runs), f"{found.cost.per_point:.2f}",
             f"{found.cost.seconds:.1f}", str(found.cost.jobs), str(found.cost.cached)] for found in constraints]


def sweep_rows(sweep: Sweep) -> list[list[str]]:
    return [[edge_name, "no step passed" if edge.estimate is None else ps(edge.estimate), ps(edge.pushout),
             ps(edge.pass_fail), str(edge.runs)]
            for edge_name, edge in sweep.edges.items()]


def method_report(corner: str, cells: list[Source], sweep: Sweep, image: str) -> str:
    constraints = [found for source in cells for found in read_constraints(source)]
    delays = [row for source in cells for row in read_delay_convergence(source)]
    runs = []
    for source in cells:
        jobs, cached, seconds = read_runs(source)
        runs.append([source.data["cell"], str(jobs), str(cached), f"{seconds:.1f}"])

    names = ", ".join(str(source.path) for source in [*cells, sweep])
    lines = [f"Generated by {GENERATOR} from {names}.", "",
             f"# Constraint method checks at {corner}", "",
             "Times and offsets are in ps. Points are (data slew, clock slew) in ns for constraints "
             "and (input slew in ns, load in pF) for delays.", ""]

    lines += ["## Cross-checked points", "",
              "At these points the pushout search's answer was searched again with Nelder-Mead, which drives the "
              "least output share (the figure) to its target (0.5, or 0.9 where an output must hold its level) "
              "and agrees when it lands within 0.5 ps of the search, and the study's sweep is listed where it "
              "ran at the same point, edge and kind. Where a held output either stays put or switches fully, "
              "its share steps across the target and Nelder-Mead cannot count.", ""]
    lines += table(["table", "point", "sweep", "sweep runs", "search", "search runs", "pass-fail",
                    "Nelder-Mead", "evaluations", "figure", "agrees"], crosscheck_rows(constraints, sweep))

    lines += ["", "## Pass-fail points", "",
              "The pass-fail point is the smallest offset at which every output still reaches its captured "
              "value within ten reference delays and holds it, so it lies at or below the pushout point.", ""]
    lines += table(["table", "point", "pushout", "pass-fail", "difference"], pass_fail_rows(constraints))

    lines += ["", "## Numerical convergence", "",
              "One point of every table was run again at a tenth of reltol and a quarter of the maximum "
              "step, and the change must stay within the larger of 1 % and 0.5 ps.", ""]
    lines += table(["table", "point", "value", "rerun", "moved", "allowed", "ok"],
                   convergence_rows(constraints, delays))

    offsets = [step["offset"] for edge in sweep.edges.values() for step in edge.steps]
    lines += ["", "## Sweep", "",
              f"The study's sweep of {sweep.cell} {sweep.pin} ({sweep.kind}, slews {show_point(sweep.point)} ns) "
              f"steps the data from {ps(max(offsets), 0)} ps down to {ps(min(offsets), 0)} ps before the clock, "
              "and its estimate is the smallest offset that still passes the pushout criterion.", ""]
    lines += table(["data edge", "sweep estimate", "pushout", "pass-fail", "runs"], sweep_rows(sweep))
    lines += ["", f"![clock to Q against data to clock]({image})", ""]

    lines += ["## Constraint search cost", "",
              "Runs are the search runs of a table's grid points and probes. A probe whose window held "
              "costs the runs that judged it and keeps no value. Seconds are the ngspice time of the runs "
              "that made the search jobs' values, which the cache keeps beside each result, so a report "
              "rebuilt from the cache shows them too. The last column counts the jobs read back from the cache.",
              ""]
    lines += table(["table", "seeded", "grid", "points searched", "windows held", "search runs", "runs a point",
                    "seconds", "jobs", "from cache"], cost_rows(constraints))
    lines += [""]

    lines += ["## Side-state folds", "",
              "A written table is the elementwise maximum of its side states' tables, all searched on one grid. "
              "Each row counts the entries that a state set. The per-cell JSON files name the state of every "
              "entry.", ""]
    lines += table(["cell", "table", "side state", "entries set"], fold_rows(cells))
    lines += [""]

    lines += ["## Run counts", "",
              "Seconds are the ngspice time of the runs that made every job's values, whether this build "
              "ran them or read them from the cache.", ""]
    lines += table(["cell", "jobs", "from cache", "seconds"], runs)
    return "\n".join(lines) + "\n"


def fold_rows(cells) -> list[list[str]]:
    rows = []
    for source in cells:
        folds = entry(source.data, "folds", str(source.path))
        if not isinstance(folds, list):
            raise ReportError(f"{source.path}: folds: expected a list")
        for number, fold in enumerate(folds):
            where = f"{source.path} fold {number}"
            origin = entry(fold, "origin", where)
            states = mapping(entry(fold, "states", where), f"{where} states")
            if not isinstance(origin, list) or not all(isinstance(row, list) for row in origin):
                raise ReportError(f"{where}: origin: expected rows of state labels")
            labels = [label for row in origin for label in row]
            unknown = sorted(set(labels) - set(states))
            if unknown:
                raise ReportError(f"{where}: origin names {unknown[0]}, which is not one of its states")
            name = f"{entry(fold, 'pin', where)} {entry(fold, 'timing_type', where)} {entry(fold, 'table', where)}"
            for label in states:
                rows.append([entry(source.data, "cell", str(source.path)), name, label, str(labels.count(label))])
    return rows


def build_report(corner: str, build: Path, out: Path, sweep: str = SWEEP) -> tuple[Path, Path]:
    build, out = Path(build), Path(out)
    reports = build / corner / "reports"
    paths = sorted(reports.glob("*.json"))
    if not paths:
        raise ReportError(f"{reports}: no cell JSON files")
    cells = [read_json(path) for path in paths]
    for source in cells:
        written = entry(source.data, "corner", str(source.path))
        if written != corner:
            raise ReportError(f"{source.path}: written for corner {written!r}, not {corner}")
    swept = read_sweep(read_json(build / corner / f"sweep_{sweep}.json"), sweep)

    # nothing is written until both files are complete
    image = f"sweep_{sweep}.png"
    markdown = method_report(corner, cells, swept, image)
    picture = plot_sweep(swept)

    out.mkdir(parents=True, exist_ok=True)
    markdown_path, image_path = out / f"method_{corner}.md", out / image
    image_path.write_bytes(picture)
    markdown_path.write_text(markdown)
    return markdown_path, image_path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m umsel.report")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="reports")
    parser.add_argument("--sweep", default=SWEEP, help="CELL_PIN of the sweep to plot")
    arguments = parser.parse_args(argv)
    try:
        written = build_report(arguments.corner, Path(arguments.build), Path(arguments.out), arguments.sweep)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
