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


def expected(cell: Cell, state: dict[str, int]) -> dict[str, int]:
    inputs = {pin: state[pin] for pin in cell.inputs}
    if not cell.storing:
        return _outputs(cell, inputs)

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
    rows = []
    for index in indices:
        state = every[index]
        entry = {"index": index, "label": _label(state)}
        if cell.storing:
            entry["waves"], *times = waves(cell, state, corner["vdd"])
            entry["held"], entry["read"], entry["stop"] = (f"{time:.6g}" for time in times)
        else:
            entry["levels"] = state
        rows.append(entry)
    return decks.render(
        "logic.sp.j2",
        title=f"umsel logic pass {cell.name} corner {corner['name']}",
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


def judge(cell: Cell, values: dict[str, float], vdd: float) -> list[Row]:
    rows = []
    mismatches = []
    for index, state in enumerate(states(cell)):
        row = Row(state, expected(cell, state), {})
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
) -> list[Row]:
    _check_inputs(cell, netlist, ports, corner)
    every = states(cell)
    base = f"logic_{cell.name}_{corner['name']}"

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
    return judge(cell, values, corner["vdd"])
