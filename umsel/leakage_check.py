"""Own checks on the leakage of a written library: every state run again, and the kit's states."""

from __future__ import annotations

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from liberty.types import EscapedString

from umsel import leakage
from umsel.cells import Cell

# every written state must be met again within 2 % or 1 pW, whichever is larger
UNSEEN_REL = 0.02
UNSEEN_ABS = 1e-12

# the median error of our states against the kit's
KIT_MEDIAN = 0.5
WORST_LISTED = 10

# the kit joins literals with & or *
KIT_LITERAL = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*")


class LeakageCheckError(RuntimeError):
    pass


@dataclass
class Written:
    total: float
    states: list[tuple[str, float]]
    pins: list[str]


def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _number(value, where: str) -> float:
    value = _plain(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise LeakageCheckError(f"{where}: {value!r} is not a leakage power")
    return float(value)


def read_library(path, names: list[str]) -> tuple[str, dict[str, Written]]:
    """The library's leakage_power_unit, and the written leakage of each named cell."""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LeakageCheckError(f"cannot read library {path}: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LeakageCheckError(f"{path} does not parse: {error}") from None

    unit = _plain(library["leakage_power_unit"]) if "leakage_power_unit" in library else None
    try:
        leakage.power_scale(unit)
    except leakage.LeakageError as error:
        raise LeakageCheckError(f"{path}: {error}") from None

    groups = {str(_plain(group.args[0])).strip('"'): group for group in library.get_groups("cell") if group.args}
    found = {}
    for name in names:
        if name not in groups:
            raise LeakageCheckError(f"{path}: no cell {name}")
        group = groups[name]
        where = f"{path}: {name}"
        if "cell_leakage_power" not in group:
            raise LeakageCheckError(f"{where}: no cell_leakage_power")
        states = []
        for position, state in enumerate(group.get_groups("leakage_power")):
            if "when" not in state or "value" not in state:
                raise LeakageCheckError(f"{where}: leakage_power group {position + 1} needs a when and a value")
            when = _plain(state["when"])
            if not isinstance(when, str):
                raise LeakageCheckError(f"{where}: cannot read when {when!r}")
            states.append((when, _number(state["value"], f"{where} {when}")))
        if not states:
            raise LeakageCheckError(f"{where}: no leakage_power groups")
        whens = [when for when, _ in states]
        repeated = sorted({when for when in whens if whens.count(when) > 1})
        if repeated:
            raise LeakageCheckError(f"{where}: when {', '.join(repeated)} is written twice")
        pins = [str(_plain(pin.args[0])).strip('"') for pin in group.get_groups("pin") if pin.args]
        found[name] = Written(_number(group["cell_leakage_power"], f"{where} cell_leakage_power"), states, pins)
    return unit, found


# unseen leakage

@dataclass
class Unseen:
    cell: str
    when: str
    written: float
    measured: float
    scale: float

    @property
    def error(self) -> float:
        return abs(self.written - self.measured)

    @property
    def allowed(self) -> float:
        return max(UNSEEN_REL * abs(self.written), UNSEEN_ABS / self.scale)

    @property
    def ok(self) -> bool:
        return self.error <= self.allowed


def unseen(library, cells: dict[str, Cell], netlists: dict, ports: dict, corner: dict, root, cache,
           workers: int | None = None) -> list[Unseen]:
    """Every written state of every cell, set by its own preset from its when string and run again,
    and cell_leakage_power against the mean of the new values."""
    unit, written = read_library(library, list(cells))
    scale = leakage.power_scale(unit)
    rows = []
    for name, cell in cells.items():
        entry = written[name]
        chosen = [leakage.reach(cell, when) for when, _ in entry.states]
        found = leakage.measure(cell, netlists[name], ports[name], corner, root, cache, unit,
                                chosen=chosen, workers=workers, tag="_unseen")
        for (when, value), row in zip(entry.states, found.rows):
            rows.append(Unseen(name, when, value, row.value, scale))
        rows.append(Unseen(name, "cell_leakage_power", entry.total, found.mean, scale))
    return rows


def unseen_table(rows: list[Unseen], unit: str) -> str:
    lines = [f"| cell | state | written ({unit}) | rerun ({unit}) | error ({unit}) | allowed ({unit}) | |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.when} | {row.written:.6g} | {row.measured:.6g} | {row.error:.3g} | "
                     f"{row.allowed:.3g} | {'ok' if row.ok else 'MISS'} |")
    return "\n".join(lines)


# against the kit

def literals(when: str, pins: list[str], where: str) -> dict[str, int]:
    """Levels of a conjunction of literals, with & or * between them."""
    if not isinstance(when, str) or not when.strip():
        raise LeakageCheckError(f"{where}: empty when")
    levels = {}
    for part in re.split(r"[&*]", when):
        match = KIT_LITERAL.fullmatch(part)
        if not match:
            raise LeakageCheckError(f"{where}: cannot read when {when!r}")
        pin = match.group(2)
        if pin not in pins:
            raise LeakageCheckError(f"{where}: when {when!r} names {pin}, which is no pin of the cell")
        if pin in levels:
            raise LeakageCheckError(f"{where}: when {when!r} names {pin} twice")
        levels[pin] = 0 if match.group(1) else 1
    return levels


@dataclass
class KitRow:
    cell: str
    when: str
    ours: float
    kit_when: str | None = None
    kit: float | None = None

    @property
    def error(self) -> float:
        return abs(self.ours - self.kit) / self.kit


def match(ours: dict[str, int], kit: list[tuple[str, float, dict[str, int]]], where: str):
    """The kit state of the same meaning: the same levels on every pin that both name. Where
    several agree, the one naming the most of those pins is taken, and a tie between two is no
    answer."""
    agreeing = []
    for when, value, levels in kit:
        shared = [pin for pin in levels if pin in ours]
        if shared and all(ours[pin] == levels[pin] for pin in shared):
            agreeing.append((len(shared), when, value))
    if not agreeing:
        return None
    best = max(count for count, _, _ in agreeing)
    chosen = [(when, value) for count, when, value in agreeing if count == best]
    if len(chosen) > 1:
        raise LeakageCheckError(f"{where}: the kit states {', '.join(when for when, _ in chosen)} "
                                f"all match equally")
    return chosen[0]


def against_kit(library, kit_library, names: list[str]) -> list[KitRow]:
    our_unit, ours = read_library(library, names)
    kit_unit, kit = read_library(kit_library, names)
    our_scale, kit_scale = leakage.power_scale(our_unit), leakage.power_scale(kit_unit)
    rows = []
    for name in names:
        kit_states = [(when, value * kit_scale, literals(when, kit[name].pins, f"{kit_library}: {name}"))
                      for when, value in kit[name].states]
        for when, value in ours[name].states:
            where = f"{library}: {name} {when}"
            row = KitRow(name, when, value * our_scale)
            found = match(literals(when, ours[name].pins, where), kit_states, where)
            if found is not None:
                row.kit_when, row.kit = found
                if not row.kit > 0:
                    raise LeakageCheckError(f"{where}: the kit's {row.kit_when} is {row.kit:g} W, "
                                            f"so no error is defined")
            rows.append(row)
        if not any(row.kit is not None for row in rows if row.cell == name):
            raise LeakageCheckError(f"{library}: no state of {name} has a kit state of the same meaning")
    return rows


def median_error(rows: list[KitRow]) -> float:
    compared = [row.error for row in rows if row.kit is not None]
    if not compared:
        raise LeakageCheckError("no state has a kit state to compare with")
    return statistics.median(compared)


def verdict(rows: list[KitRow]) -> tuple[float, bool]:
    median = median_error(rows)
    return median, median <= KIT_MEDIAN


def worst(rows: list[KitRow], count: int = WORST_LISTED) -> list[KitRow]:
    compared = [row for row in rows if row.kit is not None]
    return sorted(compared, key=lambda row: (-row.error, row.cell, row.when))[:count]


def kit_markdown(rows: list[KitRow], library, kit_library) -> str:
    median = median_error(rows)
    compared = [row for row in rows if row.kit is not None]
    uncovered = [row for row in rows if row.kit is None]
    lines = [
        "# Leakage against the kit",
        "",
        f"Our states in `{library}` against the states of the same meaning in the kit's "
        f"`{Path(kit_library).name}`. The error is |ours - kit| / kit. A kit state matches one of ours "
        f"when it gives the same level to every pin that both name, and the most specific match is taken.",
        "",
        f"The median error over {len(compared)} states is {100 * median:.1f} % (limit {100 * KIT_MEDIAN:.0f} %).",
        "",
        "## Worst states",
        "",
        "| cell | our state | kit state | ours (pW) | kit (pW) | error |",
        "|---|---|---|---|---|---|",
    ]
    for row in worst(rows):
        lines.append(f"| {row.cell} | {row.when} | {row.kit_when} | {row.ours * 1e12:.2f} | {row.kit * 1e12:.2f} | "
                     f"{100 * row.error:.1f} % |")
    lines += ["", "## States the kit does not cover", ""]
    if uncovered:
        lines += ["These states have no kit state of the same meaning, so they are left out of the median.", "",
                  "| cell | our state | ours (pW) |", "|---|---|---|"]
        lines += [f"| {row.cell} | {row.when} | {row.ours * 1e12:.2f} |" for row in uncovered]
    else:
        lines.append("Every state has a kit state of the same meaning.")
    return "\n".join(lines) + "\n"


def histogram_bins(errors: list[float]) -> list[float]:
    """Bin edges in percent, from 0 to past the largest error and the limit."""
    top = max(100 * KIT_MEDIAN, *errors)
    width = 2.5
    return [width * step for step in range(int(top // width) + 2)]


def histogram(rows: list[KitRow], path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors = [100 * row.error for row in rows if row.kit is not None]
    median = 100 * median_error(rows)
    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    axes.hist(errors, bins=histogram_bins(errors), color="#4a7ab5", edgecolor="white")
    axes.axvline(median, color="black", linestyle="--", label=f"median {median:.1f} %")
    axes.axvline(100 * KIT_MEDIAN, color="#b54a4a", label=f"limit {100 * KIT_MEDIAN:.0f} %")
    axes.set_xlabel("leakage error against the kit (%)")
    axes.set_ylabel("states")
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    return path


# command lines

def _failed(what: str, reason) -> int:
    print(f"{what} FAILED: {reason}")
    return 1


def run_unseen(library, names: list[str], corner: str) -> tuple[list[Unseen], str]:
    """The unseen check on the named cells of a written library, with the netlists, runs and cache
    of the build folder: its rows, and the library's leakage_power_unit."""
    from umsel.cache import Cache
    from umsel.workspace import BUILD, CORNERS, prepare

    _, cell_map, ports = prepare(names, corner)
    netlists = {name: BUILD / "netlists" / f"{name}.sp" for name in ports}
    rows = unseen(Path(library), cell_map, netlists, ports, CORNERS[corner],
                  BUILD / "runs" / corner / "leakage_check", Cache(BUILD / "cache"))
    unit, _ = read_library(library, [])
    return rows, unit


def unseen_main(arguments) -> int:
    what = "unseen leakage check"
    try:
        rows, unit = run_unseen(arguments.liberty, arguments.cells, arguments.corner)
    except Exception as error:
        return _failed(what, error)

    text = unseen_table(rows, unit)
    print(text)
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text + "\n")
    misses = [row for row in rows if not row.ok]
    if misses:
        return _failed(what, "; ".join(f"{row.cell} {row.when}: written {row.written:.6g}, rerun "
                                       f"{row.measured:.6g}, allowed {row.allowed:.3g}" for row in misses))
    print(f"{what} passed on {len(rows)} figures of {len(arguments.cells)} cells")
    return 0


def kit_main(arguments) -> int:
    from umsel import kit

    what = "kit leakage check"
    try:
        kit_library = kit.kit_liberty(arguments.corner)
        rows = against_kit(Path(arguments.liberty), kit_library, arguments.cells)
        median, passed = verdict(rows)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        text = kit_markdown(rows, arguments.liberty, kit_library)
        (out / f"leakage_kit_{arguments.corner}.md").write_text(text)
        histogram(rows, out / f"leakage_kit_{arguments.corner}.png")
    except Exception as error:
        return _failed(what, error)
    print(text)
    if not passed:
        return _failed(what, f"median error {100 * median:.1f} % is above {100 * KIT_MEDIAN:.0f} %")
    print(f"{what} passed: median error {100 * median:.1f} % over "
          f"{sum(row.kit is not None for row in rows)} states")
    return 0
