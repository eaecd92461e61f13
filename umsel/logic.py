"""DC logic pass: every input vector, and for flip-flops, latches and clock gates every stored value."""

from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from umsel import decks
from umsel.cache import Cache
from umsel.cells import Cell, CellError, evaluate
from umsel.spice import Job, run_all

# an output passes within this fraction of VDD from its rail
BAND = 0.1

# transient for cells that store a value, seconds
RAMP = 20e-12
STEP = 1e-9
WAIT = 1e-9
MAX_STEP = 10e-12
MARGIN = 10e-12

CORNER_KEYS = ("name", "section", "vdd", "temperature")

# Liberty's names for a low and a high level (clear_preset_var1 and clear_preset_var2)
LEVELS = ("L", "H")


class LogicError(RuntimeError):
    def __init__(self, message: str, rows: list[Row] | None = None):
        super().__init__(message)
        self.rows = rows or []


@dataclass
class Row:
    state: dict[str, int]
    expected: dict[str, int]
    measured: dict[str, float]
    held: dict[str, float] = field(default_factory=dict)

    @property
    def label(self) -> str:
        return _label(self.state)


def _label(state: dict[str, int]) -> str:
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def near_rail(measured: float, expected: int, vdd: float) -> bool:
    return abs(measured - expected * vdd) <= BAND * vdd


# states and expected levels

def states(cell: Cell) -> list[dict[str, int]]:
    vectors = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    if not cell.storing:
        return vectors
    stored = _state_names(cell)[0]
    return [{stored: value, **vector} for value in (0, 1) for vector in vectors]


def _state_names(cell: Cell) -> list[str]:
    try:
        return cell.state
    except CellError as error:
        raise LogicError(str(error)) from None


def _outputs(cell: Cell, levels: dict[str, int]) -> dict[str, int]:
    try:
        return {output: evaluate(cell.function[output], levels) for output in cell.outputs}
    except CellError as error:
        raise LogicError(f"{cell.name}: {error}") from None


def stored_outputs(cell: Cell, value: int, levels: dict[str, int]) -> dict[str, int]:
    """Outputs with this stored value and these input levels, which a clock gate's output needs."""
    state, complement = _state_names(cell)
    return _outputs(cell, {**levels, state: value, complement: 1 - value})


def clear_and_preset(cell: Cell, levels: dict[str, int]) -> bool:
    """Whether the clear and the preset of the ff or latch group are both active at these levels."""
    group = (cell.ff if cell.kind == "flipflop" else cell.latch) or {}
    try:
        return all(group.get(key) and evaluate(group[key], levels) for key in ("clear", "preset"))
    except CellError as error:
        raise LogicError(f"{cell.name}: {error}") from None


def asserted_outputs(cell: Cell, asserted: dict[str, str]) -> dict[str, int]:
    """Output bits from the levels measured with clear and preset both active ("L" or "H" per output)."""
    if not isinstance(asserted, dict) or sorted(asserted) != sorted(cell.outputs):
        raise LogicError(f"{cell.name}: measured levels {asserted!r} must give each of {cell.outputs} once")
    bits = {}
    for output in cell.outputs:
        level = asserted[output]
        if not isinstance(level, str) or level not in LEVELS:
            raise LogicError(f"{cell.name}: measured level of {output} is {level!r}, not L or H")
        bits[output] = LEVELS.index(level)
    return bits


def expected(cell: Cell, state: dict[str, int], asserted: dict[str, str] | None = None) -> dict[str, int]:
    """Expected outputs in a state. With clear and preset both active the cell list cannot tell,
    so the levels measured by `measure_asserted` are expected there."""
    inputs = {pin: state[pin] for pin in cell.inputs}
    if not cell.storing:
        return _outputs(cell, inputs)
    if clear_and_preset(cell, inputs):
        if asserted is None:
            raise LogicError(f"{cell.name}: clear and preset both active at {_label(state)}, "
                             f"and no levels were measured for them")
        return asserted_outputs(cell, asserted)

    # The clock is set first, while the preset data still holds the stored
    # value, so a rising clock edge stores it again and an opening latch passes
    # it. The data that follows then reaches the output only through an open latch.
    stored = state[_state_names(cell)[0]]
    try:
        value = cell.settled(inputs, stored)
    except CellError as error:
        reason = str(error).removeprefix(f"{cell.name}: ")
        raise LogicError(f"{cell.name}: {reason}") from None
    return stored_outputs(cell, value, inputs)


# preset and vector waves

def _preset(cell: Cell, value: int) -> list[dict[str, int]]:
    state = _state_names(cell)[0]

    # a clock gate's output needs the clock as well, so its presets are named by the state
    if cell.kind == "clock_gate":
        name = f"{state}{value}"
    else:
        followers = [output for output in cell.outputs if cell.function[output] == state]
        if not followers:
            raise LogicError(f"{cell.name}: no output follows {state}, so no preset can be chosen")
        name = f"{followers[0]}{value}"
    if name not in cell.presets:
        raise LogicError(f"{cell.name}: no preset {name} to store {state}={value}")

    steps = cell.presets[name]
    if not steps or set(steps[0]) != set(cell.inputs):
        raise LogicError(f"{cell.name}: the first step of preset {name} must set every input {cell.inputs}")
    for step in steps:
        for pin, level in step.items():
            if pin not in cell.inputs or level not in (0, 1):
                raise LogicError(f"{cell.name}: preset {name} sets {pin}={level!r}")
    return steps


def preset_levels(cell: Cell, value: int) -> dict[str, int]:
    """Input levels at the end of the preset that stores `value`."""
    levels = {}
    for step in _preset(cell, value):
        levels.update(step)
    return levels


def _clock(cell: Cell) -> str:
    clock = cell.clock or (cell.ff or {}).get("clocked_on")
    if clock not in cell.inputs:
        raise LogicError(f"{cell.name}: clock {clock!r} is not an input")
    return clock


def waves(cell: Cell, state: dict[str, int], vdd: float) -> tuple[dict[str, list[str]], float, float, float]:
    """PWL points per input, then the times the preset and the vector are read and the stop time."""
    steps = _preset(cell, state[_state_names(cell)[0]])
    clock = _clock(cell)
    others = [pin for pin in cell.inputs if pin != clock]

    points = {pin: [(0.0, steps[0][pin])] for pin in cell.inputs}

    def move(pin: str, level: int, time: float) -> None:
        current = points[pin][-1][1]
        if level != current:
            points[pin] += [(time, current), (time + RAMP, level)]

    # preset steps
    for number, step in enumerate(steps[1:], start=1):
        for pin, level in step.items():
            move(pin, level, number * STEP)

    # vector, clock first
    held = len(steps) * STEP
    move(clock, state[clock], held)
    for pin in others:
        move(pin, state[pin], held + STEP)
    read = held + STEP + RAMP + WAIT

    text = {
        pin: [f"{time:.6g} {level * vdd:.6g}" for time, level in wave]
        for pin, wave in points.items()
    }
    return text, held, read, read + MARGIN


# deck and figures

def figure(kind: str, index: int, output: str) -> str:
    return f"{kind}_{index}_{output.lower()}"


def deck(cell: Cell, netlist, ports: list[str], corner: dict, indices: list[int]) -> str:
    every = states(cell)
    return _render(cell, netlist, ports, corner, [(index, every[index]) for index in indices],
                   f"umsel logic pass {cell.name} corner {corner['name']}")


def _render(cell: Cell, netlist, ports: list[str], corner: dict, numbered: list[tuple[int, dict[str, int]]],
            title: str) -> str:
    rows = []
    for index, state in numbered:
        entry = {"index": index, "label": _label(state)}
        if cell.storing:
            entry["waves"], *times = waves(cell, state, corner["vdd"])
            entry["held"], entry["read"], entry["stop"] = (f"{time:.6g}" for time in times)
        else:
            entry["levels"] = state
        rows.append(entry)
    return decks.render(
        "logic.sp.j2",
        title=title,
        cell=cell.name,
        corner=corner,
        netlist=str(Path(netlist).resolve()),
        ports=ports,
        inputs=cell.inputs,
        outputs=cell.outputs,
        storing=cell.storing,
        states=rows,
        max_step=MAX_STEP,
    )


def judge(cell: Cell, values: dict[str, float], vdd: float, asserted: dict[str, str] | None = None) -> list[Row]:
    rows = []
    mismatches = []
    for index, state in enumerate(states(cell)):
        row = Row(state, expected(cell, state, asserted), {})
        kinds = ["out", "held"] if cell.storing else ["out"]
        for kind in kinds:
            for output in cell.outputs:
                name = figure(kind, index, output)
                if name not in values:
                    raise LogicError(f"{cell.name}: no figure {name} for {output} at {row.label}")
                getattr(row, "measured" if kind == "out" else "held")[output] = values[name]
        rows.append(row)

        # A clock gate's output needs its clock, so the held level is judged with
        # the inputs as the preset leaves them, not as the vector sets them.
        if cell.storing:
            value = state[_state_names(cell)[0]]
            before = stored_outputs(cell, value, preset_levels(cell, value))
            for output, level in before.items():
                if not near_rail(row.held[output], level, vdd):
                    mismatches.append(
                        f"{row.label}: after the preset {output} is {row.held[output]:.4g} V, expected {level}"
                    )
        for output, level in row.expected.items():
            if not near_rail(row.measured[output], level, vdd):
                mismatches.append(f"{row.label}: {output} is {row.measured[output]:.4g} V, expected {level}")

    if mismatches:
        raise LogicError(
            f"{cell.name}: {len(mismatches)} logic mismatches (band {BAND * vdd:.4g} V from the rail):\n"
            + "\n".join(mismatches),
            rows,
        )
    return rows


# check

def _check_inputs(cell: Cell, netlist, ports: list[str], corner: dict) -> None:
    missing = [key for key in CORNER_KEYS if key not in corner]
    if missing:
        raise LogicError(f"corner {corner.get('name', '?')} lacks {', '.join(missing)}")
    if not Path(netlist).is_file():
        raise LogicError(f"{cell.name}: netlist {netlist} not found")
    lower = {port.lower() for port in ports}
    absent = [pin for pin in [*cell.inputs, *cell.outputs, "VDD", "VSS"] if pin.lower() not in lower]
    if absent:
        raise LogicError(f"{cell.name}: ports {ports} lack {', '.join(absent)}")


def check(
    cell: Cell,
    netlist,
    ports: list[str],
    corner: dict,
    workdir_root,
    cache: Cache | None,
    workers: int | None = None,
    asserted: dict[str, str] | None = None,
) -> list[Row]:
    """The logic pass. `asserted` holds the levels from `measure_asserted`, which a cell whose
    clear and preset can both be active needs."""
    _check_inputs(cell, netlist, ports, corner)
    every = states(cell)
    base = f"logic_{cell.name}_{corner['name']}"

    # every expectation is known before anything runs
    for state in every:
        expected(cell, state, asserted)

    # one deck per stored value, so a storing cell splits over two workers
    groups = {base: list(range(len(every)))}
    kinds = ["out"]
    if cell.storing:
        stored = _state_names(cell)[0]
        groups = {
            f"{base}_{stored.lower()}{value}": [index for index, state in enumerate(every) if state[stored] == value]
            for value in (0, 1)
        }
        kinds = ["out", "held"]

    jobs = []
    for name, indices in groups.items():
        names = [figure(kind, index, output) for index in indices for kind in kinds for output in cell.outputs]
        jobs.append(Job(name, deck(cell, netlist, ports, corner, indices), names))

    results = run_all(jobs, workers=workers, root=Path(workdir_root) / base, cache=cache)
    values = {}
    for result in results:
        values.update(result.values)
    return judge(cell, values, corner["vdd"], asserted)


# clear and preset together

def needs_asserted(cell: Cell) -> bool:
    """Whether some input vector makes clear and preset both active, so the logic pass, the pin
    capacitance and the ff group need the levels that `measure_asserted` finds."""
    return cell.storing and any(clear_and_preset(cell, {pin: state[pin] for pin in cell.inputs})
                                for state in states(cell))


def asserted_states(cell: Cell) -> list[dict[str, int]]:
    """Every asynchronous pin asserted and the other data inputs low, for each stored value and
    clock level."""
    pins = {item.pin: item.active for item in cell.asyncs}
    if len(pins) < 2:
        raise LogicError(f"{cell.name}: {len(pins)} asynchronous pins, so none are asserted together")
    unknown = [pin for pin in pins if pin not in cell.inputs]
    if unknown:
        raise LogicError(f"{cell.name}: asynchronous pins {', '.join(unknown)} are not inputs")
    stored = _state_names(cell)[0]
    clock = _clock(cell)
    found = []
    for value in (0, 1):
        for level in (0, 1):
            levels = {pin: pins.get(pin, 0) for pin in cell.inputs}
            levels[clock] = level
            if not clear_and_preset(cell, levels):
                raise LogicError(f"{cell.name}: asserting {', '.join(pins)} leaves clear or preset inactive")
            found.append({stored: value, **levels})
    return found


def read_asserted(cell: Cell, values: dict[str, float], vdd: float) -> dict[str, str]:
    """The one level ("L" or "H") of each output over the asserted states, from their figures."""
    every = asserted_states(cell)
    stored, clock = _state_names(cell)[0], _clock(cell)
    problems = []
    found: dict[str, dict[int, str]] = {output: {} for output in cell.outputs}
    for index, state in enumerate(every):
        label = _label(state)
        before = stored_outputs(cell, state[stored], preset_levels(cell, state[stored]))
        for output in cell.outputs:
            for kind in ("held", "out"):
                if figure(kind, index, output) not in values:
                    raise LogicError(f"{cell.name}: no figure {figure(kind, index, output)} for {output} at {label}")
            held = values[figure("held", index, output)]
            if not near_rail(held, before[output], vdd):
                problems.append(f"{label}: after the preset {output} is {held:.4g} V, expected {before[output]}")
            measured = values[figure("out", index, output)]
            levels = [LEVELS[bit] for bit in (0, 1) if near_rail(measured, bit, vdd)]
            if not levels:
                problems.append(f"{label}: {output} is {measured:.4g} V, near neither rail")
            else:
                found[output][index] = levels[0]

    # Liberty gives one level per state variable, so it must not depend on the stored value or the clock
    for output, levels in found.items():
        for first, second in itertools.combinations(sorted(levels), 2):
            changed = [pin for pin in (stored, clock) if every[first][pin] != every[second][pin]]
            if len(changed) == 1 and levels[first] != levels[second]:
                problems.append(f"{output} is {levels[first]} at {_label(every[first])} but {levels[second]} at "
                                f"{_label(every[second])}, so it depends on {changed[0]}")
    if problems:
        pins = ", ".join(item.pin for item in cell.asyncs)
        raise LogicError(f"{cell.name}: with {pins} asserted together (band {BAND * vdd:.4g} V from the rail):\n"
                         + "\n".join(problems))
    return {output: levels[0] for output, levels in found.items()}


def measure_asserted(
    cell: Cell,
    netlist,
    ports: list[str],
    corner: dict,
    workdir_root,
    cache: Cache | None,
    workers: int | None = None,
) -> dict[str, str]:
    """Level of each output with every asynchronous pin asserted, from a settled transient per
    stored value and clock level."""
    _check_inputs(cell, netlist, ports, corner)
    every = asserted_states(cell)
    name = f"asserted_{cell.name}_{corner['name']}"
    text = _render(cell, netlist, ports, corner, list(enumerate(every)),
                   f"umsel asserted levels {cell.name} corner {corner['name']}")
    names = [figure(kind, index, output) for index in range(len(every)) for kind in ("out", "held")
             for output in cell.outputs]
    [result] = run_all([Job(name, text, names)], workers=workers, root=Path(workdir_root) / name, cache=cache)
    return read_asserted(cell, result.values, corner["vdd"])


def clear_preset_vars(cell: Cell, asserted: dict[str, str]) -> dict[str, str]:
    """clear_preset_var1 and clear_preset_var2 of the ff or latch group: the measured levels of
    the outputs that show each state variable."""
    bits = asserted_outputs(cell, asserted)
    found = {}
    for key, variable in zip(("clear_preset_var1", "clear_preset_var2"), _state_names(cell)):
        levels = {LEVELS[bits[output]] for output in cell.outputs if cell.function[output] == variable}
        if len(levels) != 1:
            raise LogicError(f"{cell.name}: {key} needs outputs that show {variable} at one level, "
                             f"got {sorted(levels) or 'none'}")
        found[key] = levels.pop()
    return found
