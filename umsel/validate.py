"""Own check on a written library: its constraint tables at unseen slew pairs."""

from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from umsel import cells, constraint, grid, liberty
from umsel.workspace import probes_path

# an unseen constraint point must lie within 5 % or 3 ps of the written table
UNSEEN_REL = 0.05
UNSEEN_ABS = 0.003

# Every constraint table is judged at these two slew pairs (data, clock) in ns, one in the first
# interval of the kit's grid on both axes and one in its last. They were drawn once with
# numpy.random.default_rng(20261219): uniform over the kit's first interval for the data slew,
# then the clock slew, then likewise over its last interval, each rounded to five significant
# digits. None of the four draws fell on a coordinate or stored probe of liberty/umsel_tt.lib.
# The check never draws again: a point that falls on a table's coordinate or probe fails it.
POINTS = {"first": (0.12385, 0.37235), "last": (1.2835, 1.4032)}


class ValidateError(RuntimeError):
    pass


@dataclass
class Unseen:
    """One point of one written table, with the window of answers that the table holds there.
    A point whose window held has no measured value."""
    label: str
    x: float
    y: float
    table: float
    low: float
    high: float
    measured: float | None = None
    runs: int = 0

    @property
    def held(self) -> bool:
        return self.measured is None

    @property
    def error(self) -> float | None:
        return None if self.held else abs(self.table - self.measured)

    @property
    def allowed(self) -> float | None:
        return None if self.held else grid.bound(self.measured, UNSEEN_REL, UNSEEN_ABS)

    @property
    def ok(self) -> bool:
        return self.held or self.error <= self.allowed


def window(table: dict, point: tuple[float, float]) -> tuple[float, float, float]:
    """The interpolated value of a written table at a point, and the low and high ends of the
    answers that it holds within the bound."""
    interpolated = grid.bilinear(table["index_1"], table["index_2"], table["values"], *point)
    return (interpolated, *grid.window(interpolated, UNSEEN_REL, UNSEEN_ABS))


def place(label: str, where: str, point: tuple[float, float], kit: tuple[list, list], table: dict,
          probes: list) -> None:
    """Fail unless a fixed point lies inside the kit's `where` ("first" or "last") interval on both
    axes and shares no coordinate with the table's grid or its stored probes."""
    x, y = point
    if where not in ("first", "last"):
        raise ValidateError(f"{label}: unseen point ({x:g}, {y:g}) names no kit interval: {where!r}")
    for axis, (value, index) in enumerate(zip(point, kit), start=1):
        if len(index) < 2:
            raise ValidateError(f"{label}: the kit's axis {axis} has fewer than two points")
        lower = 0 if where == "first" else len(index) - 2
        if not index[lower] < value < index[lower + 1]:
            raise ValidateError(f"{label}: unseen point ({x:g}, {y:g}) lies outside the kit's {where} "
                                f"interval [{index[lower]:g}, {index[lower + 1]:g}] of axis {axis}")
    if constraint.on_grid(x, table["index_1"]) or constraint.on_grid(y, table["index_2"]):
        raise ValidateError(f"{label}: unseen point ({x:g}, {y:g}) lies on a written coordinate")
    if constraint.on_grid(x, [probe[0] for probe in probes]) or constraint.on_grid(y, [probe[1] for probe in probes]):
        raise ValidateError(f"{label}: unseen point ({x:g}, {y:g}) lies on the line of a stored probe")


def judge(label: str, table: dict, states: dict[str, dict[tuple[float, float], constraint.Search]]) -> list[Unseen]:
    """Judge a written table at its unseen points from the window searches of its side states.

    The written value is the greatest of the states, so the window holds when its high end passes
    in every state and its low end fails in at least one. Otherwise the point takes the greatest
    answer of the states that were searched on. A state above the window lies above every state
    that held, and when none held, every state was searched.
    """
    if not states:
        raise ValidateError(f"{label}: no side state was judged")
    points = list(next(iter(states.values())))
    if not points:
        raise ValidateError(f"{label}: no unseen point was judged")
    for state, results in states.items():
        if set(results) != set(points):
            raise ValidateError(f"{label}: side state {state} was judged at other points")

    rows = []
    for point in points:
        interpolated, low, high = window(table, point)
        found = [results[point] for results in states.values()]
        for search in found:
            if not search.held and not np.isfinite(search.value):
                raise ValidateError(f"{label}: no usable answer at {point}")
        searched = [search.value for search in found if not search.held]
        runs = sum(search.runs for search in found)
        if len(searched) < len(found) and not any(value > high for value in searched):
            rows.append(Unseen(label, *point, interpolated, low, high, runs=runs))
        else:
            rows.append(Unseen(label, *point, interpolated, low, high, max(searched), runs))
    return rows


def worst(rows: list[Unseen]) -> Unseen:
    """The searched point furthest past its bound as a share of it, else a point that held."""
    if not rows:
        raise ValidateError("no unseen rows to judge")
    searched = [row for row in rows if not row.held]
    if not searched:
        return rows[0]
    return max(searched, key=lambda row: row.error / row.allowed)


def stored_probes(liberty_path: Path, cell: cells.Cell) -> dict[str, list]:
    """The stored probes of a written library by written table, from the file beside it."""
    path = probes_path(liberty_path)
    if not path.exists():
        raise ValidateError(f"{path} not found: the library's probes are needed to keep unseen points off them")
    stored = json.loads(path.read_text())
    probes = {}
    for check in constraint.checks(cell):
        if check.label not in stored:
            raise ValidateError(f"{path}: no probes stored for {check.label}")
        label = f"{cell.name}.{check.pin}.{check.timing_type}.{check.table}"
        probes.setdefault(label, []).extend(stored[check.label])
    return probes


def unseen_constraints(tables: dict, cell: cells.Cell, setup: constraint.Setup, probes: dict,
                       kit: tuple[list, list], points: dict = POINTS) -> list[Unseen]:
    """Judge every written table of a cell at the fixed points, each side state in parallel.

    Each state runs the refinement's window judgement. Only a window that missed is searched on
    to 0.1 ps, from the end that did not hold.
    """
    by_table: dict[tuple, list[constraint.Check]] = {}
    for check in constraint.checks(cell):
        by_table.setdefault((check.pin, check.related, check.timing_type, check.table), []).append(check)

    plans = []
    for key, group in sorted(by_table.items()):
        label = f"{cell.name}.{key[0]}.{key[2]}.{key[3]}"
        if key not in tables:
            raise ValidateError(f"{label}: the library has no {key[2]} {key[3]} table on {key[0]}")
        if label not in probes:
            raise ValidateError(f"{label}: no stored probes")
        for where, point in points.items():
            place(label, where, point, kit, tables[key], probes[label])
        plans.append((key, label, group))

    def run(key, check):
        windows = [(*point, *window(tables[key], point)[1:]) for point in points.values()]
        state = constraint.Table(cell, check, setup)
        state.judge(windows, tag="_unseen")
        return {point: state.held[point] if point in state.held else state.points[point]
                for point in points.values()}

    with ThreadPoolExecutor(max_workers=max(1, sum(len(group) for *_, group in plans))) as pool:
        futures = {(label, check): pool.submit(run, key, check) for key, label, group in plans for check in group}
        results = {name: future.result() for name, future in futures.items()}

    rows = []
    for key, label, group in plans:
        states = {check.label: results[(label, check)] for check in group}
        rows += judge(label, tables[key], states)
    return rows


def check_library(library: Path, cell_map: dict[str, cells.Cell], setup: constraint.Setup, kit: tuple[list, list],
          points: dict = POINTS) -> list[Unseen]:
    """Every constraint table of the named cells in a written library, at the fixed points.
    `kit` holds the two axes of the kit's constraint template."""
    rows = []
    for cell in cell_map.values():
        if not cell.storing:
            continue
        tables = liberty.written_tables(library, cell.name)
        rows += unseen_constraints(tables, cell, setup, stored_probes(library, cell), kit, points)
    if not rows:
        raise ValidateError(f"{library}: none of {', '.join(cell_map)} has a constraint table")
    return rows


def report(rows: list[Unseen]) -> str:
    lines = ["| table | data slew (ns) | clock slew (ns) | table (ns) | window (ns) | judged by | search (ns) | "
             "error (ps) | allowed (ps) | runs |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        start = f"| {row.label} | {row.x:g} | {row.y:g} | {row.table:.5f} | {row.low:.5f} to {row.high:.5f} |"
        if row.held:
            lines.append(f"{start} window (held) | | | | {row.runs} |")
        else:
            lines.append(f"{start} search | {row.measured:.5f} | {row.error * 1e3:.2f} | {row.allowed * 1e3:.2f} | "
                         f"{row.runs} |")
    return "\n".join(lines)


def failures(rows: list[Unseen]) -> list[str]:
    """The tables whose worst point lies past the bound."""
    failed = []
    for label in sorted({row.label for row in rows}):
        row = worst([item for item in rows if item.label == label])
        if not row.ok:
            failed.append(f"{label}: {row.error * 1e3:.2f} ps at ({row.x:g}, {row.y:g}) ns, "
                          f"allowed {row.allowed * 1e3:.2f} ps")
    return failed


def run(library: Path, names: list[str], corner: str) -> tuple[list[Unseen], constraint.Setup]:
    """The check on the named cells of a written library, with the netlists, runs and cache of the
    build folder: its rows, and the setup that holds its runs."""
    from umsel.cache import Cache
    from umsel.workspace import BUILD, CONSTRAINT_TEMPLATE, CORNERS, prepare

    header, cell_map, ports = prepare(names, corner)
    template = header["templates"][CONSTRAINT_TEMPLATE]
    setup = constraint.Setup(
        corner=CORNERS[corner],
        netlists={name: f"../../../../../netlists/{name}.sp" for name in ports},
        ports=ports, preset_slew=template["index_1"][0], slowest_data_slew=template["index_1"][-1],
        root=BUILD / "runs" / corner / "validate", cache=Cache(BUILD / "cache"))
    rows = check_library(Path(library), cell_map, setup, (template["index_1"], template["index_2"]))
    return rows, setup


def main(arguments) -> int:
    what = "unseen constraint check"
    try:
        rows, setup = run(Path(arguments.liberty), arguments.cells, arguments.corner)
    except Exception as error:
        print(f"{what} FAILED: {type(error).__name__}: {error}")
        return 1

    text = report(rows)
    print(text)
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text + "\n")
    simulated = [result for _, result in setup.runs if not result.cached]
    print(f"{len(setup.runs)} decks, {len(simulated)} simulated in {sum(result.seconds for result in simulated):.0f} s")
    failed = failures(rows)
    if failed:
        print(f"{what} FAILED:\n  " + "\n  ".join(failed))
        return 1
    tables = len({row.label for row in rows})
    print(f"{what} passed on {tables} tables, {sum(row.held for row in rows)} of {len(rows)} points by window")
    return 0
