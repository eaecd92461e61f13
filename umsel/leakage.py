"""State-dependent leakage power at the DC operating point of every reachable state."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from umsel import decks, logic
from umsel.cache import Cache
from umsel.cells import Cell, CellError, evaluate
from umsel.spice import Job, Result, run_all

# gmin is 1e-15 S, because 1e-12 S across a junction at VDD carries 1.2 pA, as much as an off
# transistor leaks. The kit's PSP devices do not take it (the currents of the dfrbp_1 op deck did
# not move between 1e-15 and 1e-5 S), but native devices such as antenna diodes do.
GMIN = 1e-15
OP_RELTOL = 1e-6
OP_ABSTOL = 1e-15

# the sources hold the inputs exactly, so any distance from the state's levels is a source left unset
INPUT_TOLERANCE = 1e-6

# the preset transient's tolerances
PRESET_RELTOL = 1e-4
PRESET_ABSTOL = 1e-13

# Every nodeset parameter starts at VDD until the preset's end voltage replaces it. The cards are
# in the deck from the start, so they also hold every undriven node at that level in the first
# iterations of the transient's initial operating point; the preset then drives every stored value.
# From 0 V that operating point of dfrbp_1 fell back to gmin stepping (304 iterations against 58
# without nodesets), from VDD it took 30, and either start gave the same states and leakage.

# preset transient of a cell that stores nothing: the vector is held from the start
HOLD = 1e-9

# Liberty's names for a low and a high level, as clear_preset_var1 and var2 give them
LEVELS = ("L", "H")

UNIT = re.compile(r"(1|10|100)([munpf]?)W")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LITERAL = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")
SUPPLIES = ("VDD", "VSS")


class LeakageError(RuntimeError):
    pass


# states

@dataclass
class State:
    """Input levels, the output levels that name the stored value, and the stored value that
    the preset leaves before the inputs move (None for a cell that stores nothing)."""
    inputs: dict[str, int]
    outputs: dict[str, int]
    preset: int | None = None

    @property
    def levels(self) -> dict[str, int]:
        return {**self.inputs, **self.outputs}

    @property
    def when(self) -> str:
        return when_string(self.levels)


def when_string(levels: dict[str, int]) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def _label(levels: dict[str, int]) -> str:
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def _both_asserted(cell: Cell, inputs: dict[str, int]) -> bool:
    try:
        return logic.clear_and_preset(cell, inputs)
    except logic.LogicError as error:
        raise LeakageError(str(error)) from None


def stored_outputs(cell: Cell, value: int, inputs: dict[str, int],
                   asserted: dict[str, str] | None = None) -> dict[str, int]:
    """Outputs once `inputs` have settled after the preset that stores `value`.

    With clear and preset both active the cell list cannot tell the outputs, so they come from
    `asserted`, the measured level ("L" or "H") of each output.
    """
    if _both_asserted(cell, inputs):
        if asserted is None:
            raise LeakageError(f"{cell.name}: clear and preset are both active at {_label(inputs)}, "
                               f"and no output levels were measured for that")
        if sorted(asserted) != sorted(cell.outputs) or any(level not in LEVELS for level in asserted.values()):
            raise LeakageError(f"{cell.name}: measured levels {asserted!r} must give L or H for each of "
                               f"{cell.outputs}")
        return {output: LEVELS.index(asserted[output]) for output in cell.outputs}
    try:
        return logic.expected(cell, {cell.state[0]: value, **inputs})
    except (logic.LogicError, CellError) as error:
        raise LeakageError(str(error)) from None


def _stored_value(cell: Cell, value: int, inputs: dict[str, int]) -> int | None:
    if _both_asserted(cell, inputs):
        return None
    return cell.settled(inputs, value)


def states(cell: Cell, asserted: dict[str, str] | None = None) -> list[State]:
    """Every input vector, and for a storing cell every stored value that a preset reaches there.

    A storing cell's state is named by its outputs, so two presets that leave the same outputs
    reach one state. A latch with its enable high holds only its data, and a flip-flop with its
    clear asserted only 0.
    """
    vectors = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    if not cell.storing:
        return [State(vector, {}) for vector in vectors]

    found: dict[str, tuple[State, int | None]] = {}
    for vector in vectors:
        for value in (0, 1):
            state = State(vector, stored_outputs(cell, value, vector, asserted), value)
            stored = _stored_value(cell, value, vector)
            if state.when in found:
                if found[state.when][1] != stored:
                    raise LeakageError(f"{cell.name}: the outputs at {state.when} do not name the stored value, "
                                       f"so its two stored values cannot be told apart")
                continue
            found[state.when] = (state, stored)
    return [state for state, _ in found.values()]


def parse_when(cell: Cell, when: str) -> tuple[dict[str, int], dict[str, int]]:
    """Input and output levels of a `when` string in our form: literals joined by `&`, every
    input named, and for a storing cell every output as well."""
    if not isinstance(when, str) or not when.strip():
        raise LeakageError(f"{cell.name}: empty when string")
    levels: dict[str, int] = {}
    for part in when.split("&"):
        match = LITERAL.fullmatch(part.strip())
        if not match:
            raise LeakageError(f"{cell.name}: cannot read when {when!r} at {part.strip()!r}")
        pin = match.group(2)
        if pin not in cell.inputs and pin not in cell.outputs:
            raise LeakageError(f"{cell.name}: when {when!r} names {pin}, which is no pin of the cell")
        if pin in levels:
            raise LeakageError(f"{cell.name}: when {when!r} names {pin} twice")
        levels[pin] = 0 if match.group(1) else 1

    needed = cell.inputs + (cell.outputs if cell.storing else [])
    missing = [pin for pin in needed if pin not in levels]
    if missing:
        raise LeakageError(f"{cell.name}: when {when!r} does not name {', '.join(missing)}")
    inputs = {pin: levels[pin] for pin in cell.inputs}
    outputs = {pin: levels[pin] for pin in cell.outputs if pin in levels}
    return inputs, outputs


def reach(cell: Cell, when: str) -> State:
    """The state of a `when` string, with the preset that reaches it."""
    inputs, outputs = parse_when(cell, when)
    if not cell.storing:
        expected = {output: evaluate(cell.function[output], inputs) for output in cell.outputs}
        if any(expected[pin] != level for pin, level in outputs.items()):
            raise LeakageError(f"{cell.name}: no state has {when}, the function gives "
                               f"{when_string({**inputs, **expected})}")
        return State(inputs, {})

    # with clear and preset both active either preset will do, and the op judges the outputs
    if _both_asserted(cell, inputs):
        return State(inputs, outputs, 0)
    for value in (0, 1):
        if stored_outputs(cell, value, inputs) == outputs:
            return State(inputs, outputs, value)
    raise LeakageError(f"{cell.name}: no preset of the cell list reaches {when}")


# decks

def power_scale(unit: str) -> float:
    """Watts in one leakage_power_unit, such as "1pW"."""
    match = UNIT.fullmatch(unit.strip().strip('"')) if isinstance(unit, str) else None
    if not match:
        raise LeakageError(f"leakage_power_unit {unit!r} is not a power unit such as 1pW")
    return int(match.group(1)) * PREFIXES[match.group(2)]


def nets(netlist, cell: str, ports: list[str]) -> list[str]:
    """Internal nets of the converted subcircuit, lower case, in the order they first appear."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise LeakageError(f"{cell}: cannot read netlist {netlist}: {error}") from None
    found: list[str] = []
    inside = False
    closed = False
    outside = {port.lower() for port in ports}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside and keyword.startswith("x"):
            positional = [item for item in fields[1:] if "=" not in item]
            for node in positional[:-1]:
                if node.lower() not in outside and node.lower() not in found:
                    found.append(node.lower())
    if not closed:
        raise LeakageError(f"{cell}: no subcircuit {cell} in {netlist}")
    return found


def _node(pin: str, index: int) -> str:
    return f"{pin.lower()}_{index}"


def _ports(cell: Cell, ports: list[str], index: int) -> list[str]:
    known = {pin.lower() for pin in [*cell.inputs, *cell.outputs, *SUPPLIES]}
    lower = [port.lower() for port in ports]
    strange = [port for port in ports if port.lower() not in known]
    absent = [pin for pin in known if pin not in lower]
    if strange or absent:
        raise LeakageError(f"{cell.name}: ports {ports} must be the cell's pins, VDD and VSS "
                           f"(unknown {strange}, missing {sorted(absent)})")
    return [_node(port, index) for port in ports]


def _waves(cell: Cell, state: State, vdd: float) -> tuple[dict[str, list[str]], float]:
    if not cell.storing:
        waves = {pin: [f"0 {level * vdd:.6g}", f"{HOLD:.6g} {level * vdd:.6g}"] for pin, level in state.inputs.items()}
        return waves, HOLD
    try:
        waves, _, _, stop = logic.waves(cell, {cell.state[0]: state.preset, **state.inputs}, vdd)
    except (logic.LogicError, CellError) as error:
        raise LeakageError(str(error)) from None
    return waves, stop


def end_figure(index: int, node: int) -> str:
    return f"end_{index}_{node}"


def current_figure(index: int, source: str) -> str:
    return f"current_{index}_{source.lower()}"


def output_figure(index: int, output: str) -> str:
    return f"out_{index}_{output.lower()}"


def input_figure(index: int) -> str:
    """How far the inputs of one instance are from the state's levels at the operating point, in
    volts summed over the inputs: the source alters after `reset` set them, and an alter that does
    not hold would leave a source at its preset's first level."""
    return f"inputs_{index}"


def nodes(cell: Cell, internal: list[str], index: int) -> list[str]:
    """The nodes of one instance that are not driven: its outputs and its internal nets."""
    return [_node(output, index) for output in cell.outputs] + [f"xs{index}.{net}" for net in internal]


def nodeset_parameter(index: int, node: int) -> str:
    return f"nodeset_{index}_{node}"


def deck(cell: Cell, netlist, ports: list[str], corner: dict, chosen: list[State], internal: list[str],
         title: str) -> tuple[str, list[str]]:
    """One deck of every state: the preset transient, then the operating point with the inputs
    at the state's levels and the preset's end voltages as nodesets.

    Each undriven node has a `.nodeset` on a parameter of its own. The control block sets each
    parameter to the node's end voltage with `alterparam`, and `reset` builds the circuit again
    with those nodesets. ngspice 45 loses the option and source alters made before a reset, so the
    op options and the inputs' DC levels are set after it. The transient saves only the undriven
    nodes and the op only what its figures read: every `let` and `print` searches the saved
    vectors, which took most of the ngspice seconds of sdfbbp_1's control block when all were saved.
    """
    vdd = corner["vdd"]
    rows = []
    figures = []
    stop = 0.0
    for index, state in enumerate(chosen):
        waves, end = _waves(cell, state, vdd)
        stop = max(stop, end)
        ends = [(end_figure(index, number), node, nodeset_parameter(index, number))
                for number, node in enumerate(nodes(cell, internal, index))]
        measured = [(current_figure(index, source), f"i(v{_node(source, index)})")
                    for source in [*SUPPLIES, *cell.inputs]]
        measured += [(output_figure(index, output), f"v({_node(output, index)})") for output in cell.outputs]
        levels = {_node(pin, index): f"{level * vdd:.6g}" for pin, level in state.inputs.items()}
        measured.append((input_figure(index),
                         " + ".join(f"abs(v({node}) - {level})" for node, level in levels.items()) or "0"))
        figures += [name for name, _, _ in ends] + [name for name, _ in measured]
        saved = [f"i(v{_node(source, index)})" for source in [*SUPPLIES, *cell.inputs]]
        saved += [f"v({_node(pin, index)})" for pin in [*cell.outputs, *cell.inputs]]
        rows.append({
            "index": index, "when": state.when, "ports": _ports(cell, ports, index),
            "sources": {_node(pin, index): f"pwl({' '.join(wave)})" for pin, wave in waves.items()},
            "levels": levels,
            "ends": ends, "measured": measured, "saved": saved,
        })
    text = decks.render(
        "leakage.sp.j2", title=title,
        cell=cell.name, corner=corner, netlist=str(Path(netlist).resolve()), states=rows,
        stop=f"{stop:.6g}", max_step=logic.MAX_STEP, preset_reltol=PRESET_RELTOL, preset_abstol=PRESET_ABSTOL,
        start=f"{vdd:.6g}", gmin=GMIN, reltol=OP_RELTOL, abstol=OP_ABSTOL,
    )
    return text, figures


# results

@dataclass
class Row:
    when: str
    preset: int | None
    power: float
    value: float
    delivered: dict[str, float]
    outputs: dict[str, float]


@dataclass
class Leakage:
    cell: str
    unit: str
    rows: list[Row]
    runs: list[tuple[str, Result]] = field(default_factory=list)

    @property
    def mean(self) -> float:
        # Every state counts as equally likely, which is what a timer assumes when it has no
        # activity data, so cell_leakage_power is the plain mean over the states.
        return sum(row.value for row in self.rows) / len(self.rows)

    def liberty(self) -> dict:
        return {"cell_leakage_power": self.mean,
                "states": [{"when": row.when, "value": row.value} for row in self.rows]}

    def report(self) -> dict:
        return {
            "unit": self.unit, "cell_leakage_power": self.mean,
            "states": [row.__dict__ for row in self.rows],
            "runs": {name: {"seconds": result.seconds, "cached": result.cached} for name, result in self.runs},
        }


def judge(cell: Cell, chosen: list[State], values: dict[str, float], vdd: float, unit: str) -> list[Row]:
    """Power delivered by every source of each state, once its outputs agree with its when."""
    scale = power_scale(unit)
    rows = []
    mismatches = []
    for index, state in enumerate(chosen):
        names = [current_figure(index, source) for source in [*SUPPLIES, *cell.inputs]]
        names += [output_figure(index, output) for output in cell.outputs] + [input_figure(index)]
        absent = [name for name in names if name not in values]
        if absent:
            raise LeakageError(f"{cell.name}: no figure {', '.join(absent)} at {state.when}")

        # ngspice's source current flows into the positive node, so a source delivers -i
        delivered = {source: -values[current_figure(index, source)] for source in [*SUPPLIES, *cell.inputs]}
        voltages = {"VDD": vdd, "VSS": 0.0, **{pin: level * vdd for pin, level in state.inputs.items()}}
        power = sum(voltages[source] * current for source, current in delivered.items())
        outputs = {output: values[output_figure(index, output)] for output in cell.outputs}

        expected = state.outputs or {output: evaluate(cell.function[output], state.inputs) for output in cell.outputs}
        for output, level in expected.items():
            if not logic.near_rail(outputs[output], level, vdd):
                mismatches.append(f"{state.when}: {output} is {outputs[output]:.4g} V at the operating point, "
                                  f"expected {level}")
        if not power > 0:
            mismatches.append(f"{state.when}: the sources deliver {power:.4g} W")
        if not abs(values[input_figure(index)]) <= INPUT_TOLERANCE:
            mismatches.append(f"{state.when}: the inputs are {values[input_figure(index)]:.4g} V from their levels "
                              f"at the operating point")
        rows.append(Row(state.when, state.preset, power, power / scale, delivered, outputs))

    if mismatches:
        failed = {line.split(": ", 1)[0] for line in mismatches}
        raise LeakageError(f"{cell.name}: {len(failed)} of {len(chosen)} leakage states fail "
                           f"(band {logic.BAND * vdd:.4g} V from the rail):\n" + "\n".join(mismatches))
    return rows


def measure(
    cell: Cell,
    netlist,
    ports: list[str],
    corner: dict,
    workdir_root,
    cache: Cache | None,
    unit: str,
    chosen: list[State] | None = None,
    workers: int | None = None,
    tag: str = "",
) -> Leakage:
    """Leakage of every state of one cell at one corner, in `unit` (the library's leakage_power_unit).

    One deck holds all states: a preset transient leaves each instance in its state, and its end
    voltages are the nodesets of the operating point that follows in the same ngspice run.
    """
    missing = [key for key in logic.CORNER_KEYS if key not in corner]
    if missing:
        raise LeakageError(f"corner {corner.get('name', '?')} lacks {', '.join(missing)}")
    power_scale(unit)
    chosen = states(cell) if chosen is None else list(chosen)
    if not chosen:
        raise LeakageError(f"{cell.name}: no leakage states to measure")
    internal = nets(netlist, cell.name, ports)
    base = f"leakage_{cell.name}_{corner['name']}{tag}"
    root = Path(workdir_root) / base

    # the job name is in the title, so a check's deck never shares a cache entry with the characterisation
    text, figures = deck(cell, netlist, ports, corner, chosen, internal, f"umsel {base}")
    [point] = run_all([Job(base, text, figures)], workers=workers, root=root, cache=cache)

    rows = judge(cell, chosen, point.values, corner["vdd"], unit)
    return Leakage(cell.name, unit, rows, [(base, point)])
