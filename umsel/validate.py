"""Own checks on a written library: constraints at unseen slew pairs."""

from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from umsel import cells, constraint, grid, liberty
from umsel.workspace import probes_path

# unseen constraint points must lie within 5 % or 3 ps of the written table
UNSEEN_REL = 0.05
UNSEEN_ABS = 0.003


class ValidateError(RuntimeError):
    pass


@dataclass
class Unseen:
    label: str
    x: float
    y: float
    table: float
    measured: float

    @property
    def error(self) -> float:
        return abs(self.table - self.measured)

    @property
    def allowed(self) -> float:
        return grid.bound(self.measured, UNSEEN_REL, UNSEEN_ABS)

    @property
    def ok(self) -> bool:
        return self.error <= self.allowed


def unseen_points(index_1, index_2, probes, seed: int, count: int = 2) -> list[tuple[float, float]]:
    """Slew pairs off every grid line and probe, one in the last interval of each axis."""
    if count < 2:
        raise ValidateError("at least two unseen points are needed, one per axis end")
    index_1, index_2 = list(index_1), list(index_2)
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValidateError("a table needs two points on each axis")
    taken_1 = set(index_1) | {probe[0] for probe in probes}
    taken_2 = set(index_2) | {probe[1] for probe in probes}
    generator = np.random.default_rng(seed)

    def draw(low, high, taken):
        for _ in range(100):
            value = float(f"{generator.uniform(low, high):.5g}")
            if low < value < high and value not in taken:
                return value
        raise ValidateError(f"no free coordinate between {low} and {high}")

    points = [
        (draw(index_1[-2], index_1[-1], taken_1), draw(index_2[0], index_2[-1], taken_2)),
        (draw(index_1[0], index_1[-1], taken_1), draw(index_2[-2], index_2[-1], taken_2)),
    ]
    while len(points) < count:
        points.append((draw(index_1[0], index_1[-1], taken_1), draw(index_2[0], index_2[-1], taken_2)))
    return points


def judge(label: str, table: dict, measured: dict[tuple[float, float], float]) -> list[Unseen]:
    if not measured:
        raise ValidateError(f"{label}: no unseen point was measured")
    rows = []
    for (x, y), value in measured.items():
        if value is None or not np.isfinite(value):
            raise ValidateError(f"{label}: no usable result at ({x}, {y})")
        interpolated = grid.bilinear(table["index_1"], table["index_2"], table["values"], x, y)
        rows.append(Unseen(label, x, y, interpolated, value))
    return rows


def worst(rows: list[Unseen]) -> Unseen:
    if not rows:
        raise ValidateError("no unseen rows to judge")
    return max(rows, key=lambda row: row.error / row.allowed)


def unseen_constraints(liberty_path: Path, cell: cells.Cell, setup: constraint.Setup, probes: dict,
                       seed: int) -> list[Unseen]:
    """Search every side state afresh at unseen points, each table in parallel, and fold them.

    Each search starts from the table's own interpolated value, but its answer rests on both of
    its bracket ends, which are simulated.
    """
    tables = liberty.written_tables(liberty_path, cell.name)
    by_table: dict[tuple, list[constraint.Check]] = {}
    for check in constraint.checks(cell):
        by_table.setdefault((check.pin, check.related, check.timing_type, check.table), []).append(check)
    for key in by_table:
        if key not in tables:
            raise ValidateError(f"{cell.name}: the library has no {key[2]} {key[3]} table on {key[0]}")

    def search(key, check, points):
        table = tables[key]
        guesses = {point: grid.bilinear(table["index_1"], table["index_2"], table["values"], *point)
                   for point in points}
        found = constraint.Table(cell, check, setup, seed=guesses, seed_step=constraint.GUESS_STEP)
        return found.simulate(points, tag="_unseen")

    plans = []
    for key, group in sorted(by_table.items()):
        table = tables[key]
        label = f"{cell.name}.{key[0]}.{key[2]}.{key[3]}"
        if label not in probes:
            raise ValidateError(f"{label}: no stored probes")
        points = unseen_points(table["index_1"], table["index_2"], probes[label], seed)
        plans.append((key, label, points, group))
    with ThreadPoolExecutor(max_workers=max(1, sum(len(group) for *_, group in plans))) as pool:
        futures = {(label, check): pool.submit(search, key, check, points)
                   for key, label, points, group in plans for check in group}
        results = {name: future.result() for name, future in futures.items()}

    rows = []
    for key, label, points, group in plans:
        measured = {}
        for check in group:
            for point, found in zip(points, results[(label, check)]):
                measured[point] = max(measured.get(point, found.value), found.value)
        rows += judge(label, tables[key], measured)
    return rows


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


def main(arguments) -> int:
    from umsel.cache import Cache
    from umsel.workspace import BUILD, CONSTRAINT_TEMPLATE, CORNERS, prepare

    header, cell_map, ports = prepare(arguments.cells, arguments.corner)
    template = header["templates"][CONSTRAINT_TEMPLATE]
    setup = constraint.Setup(
        corner=CORNERS[arguments.corner],
        netlists={name: f"../../../../../netlists/{name}.sp" for name in ports},
        ports=ports, preset_slew=template["index_1"][0], slowest_data_slew=template["index_1"][-1],
        root=BUILD / "runs" / arguments.corner / "validate", cache=Cache(BUILD / "cache"))

    rows = []
    for name, cell in cell_map.items():
        if not cell.storing:
            continue
        probes = stored_probes(Path(arguments.liberty), cell)
        rows += unseen_constraints(Path(arguments.liberty), cell, setup, probes, arguments.seed)
    if not rows:
        raise ValidateError(f"{arguments.liberty}: none of {', '.join(arguments.cells)} has a constraint table")

    lines = ["| table | data slew (ns) | clock slew (ns) | table (ns) | search (ns) | error (ps) | allowed (ps) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.label} | {row.x:g} | {row.y:g} | {row.table:.5f} | {row.measured:.5f} | "
                     f"{row.error * 1e3:.2f} | {row.allowed * 1e3:.2f} |")
    text = "\n".join(lines)
    print(text)
    if arguments.report:
        Path(arguments.report).write_text(text + "\n")
    failed = []
    tables = sorted({row.label for row in rows})
    for label in tables:
        row = worst([item for item in rows if item.label == label])
        if not row.ok:
            failed.append(f"{label}: {row.error * 1e3:.2f} ps at ({row.x:g}, {row.y:g}) ns, "
                          f"allowed {row.allowed * 1e3:.2f} ps")
    if failed:
        print("unseen constraint check FAILED:\n  " + "\n  ".join(failed))
        return 1
    print(f"unseen constraint check passed on {len(tables)} tables")
    return 0
