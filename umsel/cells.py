"""The cell list and the arcs and states it implies."""

from __future__ import annotations

import dataclasses
import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CELL_LIST = Path("cells/sg13g2.toml")


class CellError(ValueError):
    pass


@dataclass
class Constraint:
    """A constrained pin against the edge of its related pin ("rising" or "falling")."""
    pin: str
    related: str
    edge: str
    side: dict[str, int]


@dataclass
class Async:
    pin: str
    active: int
    sets: dict[str, int]


@dataclass
class Cell:
    name: str
    kind: str
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    clock: str | None = None
    ff: dict | None = None
    latch: dict | None = None
    # a clock gate's type and the pin of each role (clock, enable, test, out)
    gating: dict | None = None
    # a scan flip-flop's test pins: scan in, scan enable and the outputs that carry the scan chain
    scan: dict | None = None
    asyncs: list[Async] = field(default_factory=list)
    constraints: list[Constraint] = field(default_factory=list)
    presets: dict[str, list[dict[str, int]]] = field(default_factory=dict)

    @property
    def storing(self) -> bool:
        return self.kind in ("flipflop", "latch", "clock_gate")

    @property
    def state(self) -> list[str]:
        """The stored value and its complement, as the ff or latch group names them."""
        group = self.ff if self.kind == "flipflop" else self.latch
        if not group or len(group.get("state", [])) != 2:
            raise CellError(f"{self.name}: a {self.kind} needs a state pair in its ff or latch group")
        return list(group["state"])

    def transparent(self, levels: dict[str, int]) -> bool:
        """Whether a latch, or the latch of a clock gate, passes its data input at these levels."""
        return self.kind != "flipflop" and self.latch is not None and bool(evaluate(self.latch["enable"], levels))

    def settled(self, levels: dict[str, int], stored: int) -> int:
        """The stored value once these input levels have settled with no clock edge: a clear or
        preset forces it, an open latch takes its data input, else it keeps `stored`."""
        group = self.ff if self.kind == "flipflop" else self.latch or {}
        cleared = bool(group.get("clear")) and evaluate(group["clear"], levels)
        preset = bool(group.get("preset")) and evaluate(group["preset"], levels)
        if cleared and preset:
            raise CellError(f"{self.name}: clear and preset both active at {levels}")
        if cleared:
            return 0
        if preset:
            return 1
        if self.transparent(levels):
            return evaluate(self.latch["data_in"], levels)
        return stored


@dataclass
class Arc:
    """One delay arc: a related input edge pair seen at one output, in one side state.

    A clock arc toggles its data pin between the two measured edges. A clear or preset arc first
    stores the value that its pin changes, by a pulse on the clock with the inputs at `store`.
    """
    cell: str
    related: str
    output: str
    timing_type: str
    timing_sense: str
    side: dict[str, int]
    edges: list[str]
    data: str | None = None
    clock: str | None = None
    store: dict[str, int] = field(default_factory=dict)
    # the kind of the cell and whether it has a scan mux, which set how long its outputs take to settle
    kind: str = ""
    scan: bool = False
    # a conditional arc, as a scan flip-flop has in scan mode: the Liberty when and its SDF condition
    when: str | None = None
    sdf_cond: str | None = None

    @property
    def label(self) -> str:
        side = "_".join(f"{pin}{level}" for pin, level in sorted(self.side.items()))
        return f"{self.cell}.{self.related}.{self.output}.{side or 'none'}"


def _python(expression: str) -> str:
    text = expression.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    text = text.replace("|", " or ").replace("+", " or ")
    if re.search(r"[^A-Za-z0-9_() ]", text):
        raise CellError(f"cannot read function {expression!r}")
    return text


def evaluate(expression: str, levels: dict[str, int]) -> int:
    try:
        return int(bool(eval(_python(expression), {"__builtins__": {}}, dict(levels))))
    except NameError as error:
        raise CellError(f"function {expression!r} names an unknown pin: {error}") from None


def load(path: Path = CELL_LIST) -> dict[str, Cell]:
    if not Path(path).exists():
        raise CellError(f"cell list {path} not found")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    cells = {}
    for name, entry in data.get("cell", {}).items():
        try:
            cell = Cell(
                name=name,
                kind=entry["kind"],
                inputs=list(entry["inputs"]),
                outputs=list(entry["outputs"]),
                function=dict(entry["function"]),
                clock=entry.get("clock"),
                ff=entry.get("ff"),
                latch=entry.get("latch"),
                gating=entry.get("gating"),
                scan=entry.get("scan"),
                asyncs=[Async(**item) for item in entry.get("async", [])],
                constraints=[Constraint(**item) for item in entry.get("constraint", [])],
                presets=dict(entry.get("preset", {})),
            )
        except (KeyError, TypeError) as error:
            raise CellError(f"{path}: cell {name}: bad or missing entry {error}") from None
        if cell.kind not in ("combinational", "flipflop", "latch", "clock_gate"):
            raise CellError(f"{path}: cell {name}: unknown kind {cell.kind!r}")
        if cell.kind in ("latch", "clock_gate") and not {"state", "enable", "data_in"} <= set(cell.latch or {}):
            raise CellError(f"{path}: cell {name}: a {cell.kind} needs latch = {{ state, enable, data_in }}")
        if (cell.kind == "clock_gate") != (cell.gating is not None):
            raise CellError(f"{path}: cell {name}: a clock gate, and only a clock gate, has a gating entry")
        if cell.gating is not None:
            roles = {key: pin for key, pin in cell.gating.items() if key != "type"}
            if sorted(roles) != ["clock", "enable", "out", "test"] or \
                    set(roles.values()) != {*cell.inputs, *cell.outputs}:
                raise CellError(f"{path}: cell {name}: gating must name the type and the clock, enable, test "
                                f"and out pins, each pin once")
        if cell.scan is not None and (sorted(cell.scan) != ["enable", "in", "out", "out_inverted"] or
                                      not {cell.scan["in"], cell.scan["enable"]} <= set(cell.inputs) or
                                      not {cell.scan["out"], cell.scan["out_inverted"]} <= set(cell.outputs)):
            raise CellError(f"{path}: cell {name}: scan must name its in and enable inputs and its out and "
                            f"out_inverted outputs")
        for item in cell.constraints:
            if item.edge not in ("rising", "falling"):
                raise CellError(f"{path}: cell {name}: constraint on {item.pin} has related edge {item.edge!r}")
        if set(cell.function) != set(cell.outputs):
            raise CellError(f"{path}: cell {name}: every output needs a function")
        cells[name] = cell
    if not cells:
        raise CellError(f"{path}: no cells")
    return cells


def combinational_arcs(cell: Cell) -> list[Arc]:
    arcs = []
    for output in cell.outputs:
        function = cell.function[output]
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(function, {**side, related: 0})
                high = evaluate(function, {**side, related: 1})
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                edges = ["rise", "fall"] if high else ["fall", "rise"]
                arcs.append(Arc(cell.name, related, output, "combinational", sense, side, edges))
    return arcs


def _inactive(cell: Cell) -> dict[str, int]:
    return {item.pin: 1 - item.active for item in cell.asyncs}


def _ordered(cell: Cell, levels: dict[str, int]) -> dict[str, int]:
    return {pin: levels[pin] for pin in cell.inputs if pin in levels}


def data_pins(cell: Cell) -> list[str]:
    """Inputs that reach the stored value through the clock: all but the clock and the asynchronous pins."""
    asynchronous = {item.pin for item in cell.asyncs}
    return [pin for pin in cell.inputs if pin != cell.clock and pin not in asynchronous]


def next_state(cell: Cell) -> str:
    return cell.ff["next_state"] if cell.kind == "flipflop" else cell.latch["data_in"]


def clock_states(cell: Cell) -> list[tuple[str, dict[str, int]]]:
    """Each data pin with every level of the other data pins at which the clock edge stores it,
    the asynchronous pins held inactive."""
    inactive = _inactive(cell)
    pins = data_pins(cell)
    found = []
    for data in pins:
        others = [pin for pin in pins if pin != data]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = {**dict(zip(others, levels)), **inactive}
            if evaluate(next_state(cell), {**side, data: 0}) != evaluate(next_state(cell), {**side, data: 1}):
                found.append((data, _ordered(cell, side)))
    return found


def store_levels(cell: Cell, item: Async) -> dict[str, int]:
    """Data levels, with every asynchronous pin inactive, at which the clock stores the value that
    asserting `item` changes. The fewest high data pins win, so a scan cell stores through D."""
    inactive = _inactive(cell)
    asserted = {**{pin: 0 for pin in cell.inputs}, **inactive, item.pin: item.active}
    forced = cell.settled(asserted, 0)
    if cell.settled(asserted, 1) != forced:
        raise CellError(f"{cell.name}: asserting {item.pin} forces no stored value in the {cell.kind} group")
    for output, level in item.sets.items():
        follows = cell.function[output] == cell.state[0]
        if level != (forced if follows else 1 - forced):
            raise CellError(f"{cell.name}: {item.pin} sets {output}={level}, but the {cell.kind} group "
                            f"stores {forced}")

    pins = data_pins(cell)
    choices = [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))
               if evaluate(next_state(cell), {**inactive, **dict(zip(pins, levels))}) == 1 - forced]
    if not choices:
        raise CellError(f"{cell.name}: no data levels store {1 - forced} ahead of {item.pin}")
    return _ordered(cell, {**min(choices, key=lambda levels: sum(levels.values())), **inactive})


def flipflop_arcs(cell: Cell) -> list[Arc]:
    arcs = []
    inactive = _inactive(cell)
    if cell.kind == "latch":
        # the data input passes through the open latch: a combinational arc with the enable held open
        data = cell.latch["data_in"]
        for output in cell.outputs:
            follows = cell.function[output] == cell.state[0]
            arcs.append(Arc(cell.name, data, output, "combinational",
                            "positive_unate" if follows else "negative_unate",
                            {**inactive, cell.clock: 1}, ["rise", "fall"] if follows else ["fall", "rise"]))

    # clock to output: the data pin rises before the first measured edge and falls before the second
    for output in cell.outputs:
        follows = cell.function[output] == cell.state[0]
        for data, side in clock_states(cell):
            rises = bool(evaluate(next_state(cell), {**side, data: 1})) == follows
            arcs.append(Arc(cell.name, cell.clock, output, "rising_edge", "non_unate", side,
                            ["rise", "fall"] if rises else ["fall", "rise"], data=data, clock=cell.clock,
                            kind=cell.kind, scan=cell.scan is not None))

    # scan mode: the same clock arcs again, with only the states in which scan enable is high
    if cell.scan:
        enable = cell.scan["enable"]
        arcs += [dataclasses.replace(arc, when=enable, sdf_cond=f"{enable} == 1'b1")
                 for arc in list(arcs) if arc.timing_type == "rising_edge" and arc.side.get(enable) == 1]

    # clear and preset, with the other asynchronous pins inactive
    for item in cell.asyncs:
        others = {pin: level for pin, level in inactive.items() if pin != item.pin}
        free = [pin for pin in cell.inputs if pin != item.pin and pin not in others]
        store = store_levels(cell, item)
        for output, level in item.sets.items():
            timing_type = "preset" if level else "clear"
            sense = "positive_unate" if level == item.active else "negative_unate"
            for levels in itertools.product((0, 1), repeat=len(free)):
                side = _ordered(cell, {**dict(zip(free, levels)), **others})
                arcs.append(Arc(cell.name, item.pin, output, timing_type, sense, side,
                                ["rise" if level else "fall"], clock=cell.clock, store=store))
    return arcs


def clock_gate_arcs(cell: Cell) -> list[Arc]:
    """The clock through an enabled gate: each GCLK edge follows its own CLK edge, in every side
    state that enables the gate."""
    others = [pin for pin in cell.inputs if pin != cell.clock]
    arcs = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        if not evaluate(cell.latch["data_in"], side):
            continue
        for output in cell.outputs:
            arcs.append(Arc(cell.name, cell.clock, output, "combinational", "positive_unate", side, ["rise", "fall"]))
    return arcs


def arcs(cell: Cell) -> list[Arc]:
    if cell.kind == "combinational":
        return combinational_arcs(cell)
    if cell.kind == "clock_gate":
        return clock_gate_arcs(cell)
    return flipflop_arcs(cell)
