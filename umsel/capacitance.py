"""Input pin capacitance from the charge a pin's source delivers over one 40 ps ramp."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from umsel.cells import Cell, evaluate
from umsel.decks import render
from umsel.logic import LogicError, asserted_outputs
from umsel.spice import Job, run_all

NS = 1e-9
PF = 1e-12

# Slew of the measured edge (ns, 20-80 %), over whose ramp alone the charge is taken. A faster ramp
# ends before the pin's first stage has switched, so a chain of gates is timed too fast. A slower one
# takes in more of that stage's charge, so a net into clock pins is timed too slow.
SLEW = 0.04
# presets at the smallest index slew, outputs at the smallest index load (pF)
PRESET_SLEW = 0.0186
LOAD = 0.001
RAMP = SLEW / 0.6 * NS
PRESET_RAMP = PRESET_SLEW / 0.6 * NS

START = 0.1 * NS
GAP = 0.5 * NS
# Q follows a falling RESET_B one stage after Q_N and is still at VDD 200 ps
# after the ramp, so the window runs 500 ps past the ramp end.
SETTLE = 0.5 * NS
STEP = 1e-12
# a 2 ps step moves the flip-flop figures by 0.2 % against 1 ps and runs in half the time
MAX_STEP = 2e-12

# every output must sit this close to its expected rail (fraction of VDD)
RAIL_BAND = 0.1
WORKERS = 2


class CapacitanceError(RuntimeError):
    pass


@dataclass
class Run:
    """One measured edge of one pin in one state."""
    index: int
    pin: str
    state: str
    edge: str
    waves: dict[str, list[str]]
    start: str
    ramp_end: str
    end: str
    stop: str
    before: dict[str, int]
    after: dict[str, int]


class _Waves:
    def __init__(self, levels: dict[str, int], vdd: float):
        self.vdd = vdd
        self.corners = {pin: [(0.0, level)] for pin, level in levels.items()}

    def move(self, pin: str, level: int, time: float, ramp: float = PRESET_RAMP) -> bool:
        corners = self.corners[pin]
        if corners[-1][1] == level:
            return False
        corners += [(time, corners[-1][1]), (time + ramp, level)]
        return True

    def pwl(self, pin: str) -> list[str]:
        return [f"{value:.6g}" for time, level in self.corners[pin] for value in (time, level * self.vdd)]


# stored value

def _stored(cell: Cell, preset: str) -> int:
    if cell.kind == "flipflop":
        levels = {}
        for step in cell.presets[preset]:
            levels.update(step)
        return evaluate(cell.ff["next_state"], levels)

    # inputs the first step leaves out start low, as in the waves
    levels = {name: 0 for name in cell.inputs}
    stored = None
    for step in cell.presets[preset]:
        levels.update(step)
        stored = cell.settled(levels, stored)
    if stored is None:
        raise CapacitanceError(f"{cell.name}: preset {preset} never opens the latch, so it stores nothing")
    return stored


def _sets(cell: Cell, item) -> int:
    for output, level in item.sets.items():
        if cell.function[output] == cell.state[0]:
            return level
    raise CapacitanceError(f"{cell.name}: {item.pin} sets no output that shows {cell.state[0]}")


def _conflicting(cell: Cell, levels: dict[str, int]) -> bool:
    """Whether asserted pins force opposite stored values, as a set and a clear together do."""
    return len({_sets(cell, item) for item in cell.asyncs if levels.get(item.pin) == item.active}) > 1


def _forced(cell: Cell, levels: dict[str, int]) -> int | None:
    for item in cell.asyncs:
        if levels.get(item.pin) == item.active:
            return _sets(cell, item)
    return None


def _asserted(cell: Cell, asserted: dict[str, str] | None, levels: dict[str, int]) -> dict[str, int]:
    if asserted is None:
        pins = ", ".join(item.pin for item in cell.asyncs if levels.get(item.pin) == item.active)
        raise CapacitanceError(f"{cell.name}: {pins} asserted together, and no output levels were measured for it")
    try:
        return asserted_outputs(cell, asserted)
    except LogicError as error:
        raise CapacitanceError(str(error)) from None


def _outputs(cell: Cell, levels: dict[str, int], stored: int | None) -> dict[str, int]:
    if cell.storing:
        true, inverted = cell.state
        levels = {**levels, true: stored, inverted: 1 - stored}
    return {output: evaluate(cell.function[output], levels) for output in cell.outputs}


def _label(side: dict[str, int], preset: str | None) -> str:
    parts = [f"{pin}{level}" for pin, level in sorted(side.items())]
    if preset is not None:
        parts.append(preset)
    return "_".join(parts) or "none"


def states(cell: Cell, pin: str) -> list[tuple[str, dict[str, int], str | None]]:
    """Label, side levels and preset of every state measured on `pin`."""
    others = [other for other in cell.inputs if other != pin]
    presets = list(cell.presets) if cell.storing else [None]
    if cell.storing and not presets:
        raise CapacitanceError(f"{cell.name}: a {cell.kind} needs presets in the cell list")
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))

        # With set and clear both asserted no stored value is forced, so each preset is measured.
        forced = _forced(cell, side) if cell.storing and not _conflicting(cell, side) else None

        # A latch held open by the side pins takes its data whatever was stored,
        # so one preset covers the state and the label leaves it out.
        if all(cell.transparent({**side, pin: level}) for level in (0, 1)):
            found.append((_label(side, None), side, presets[0]))
            continue

        for preset in presets:
            # an asserted clear leaves one stored value, so the other preset would repeat it
            if forced is not None and _stored(cell, preset) != forced:
                continue
            found.append((_label(side, preset), side, preset))
    return found


# stimulus

def _run(cell: Cell, pin: str, edge: str, side: dict[str, int], preset: str | None, vdd: float,
         asserted: dict[str, str] | None) -> dict:
    first = 0 if edge == "rise" else 1
    target = {**side, pin: first}

    if not cell.storing:
        waves = _Waves(target, vdd)
        time = START
        before = _outputs(cell, target, None)
        after = _outputs(cell, {**target, pin: 1 - first}, None)
    else:
        if cell.kind == "flipflop" and cell.ff.get("clocked_on") != cell.clock:
            raise CapacitanceError(f"{cell.name}: only flip-flops clocked on a rising {cell.clock} are handled")
        if cell.kind == "latch" and cell.latch.get("enable") != cell.clock:
            raise CapacitanceError(f"{cell.name}: only latches open while {cell.clock} is high are handled")
        if cell.kind == "clock_gate" and cell.latch.get("enable") != f"!{cell.clock}":
            raise CapacitanceError(f"{cell.name}: only clock gates open while {cell.clock} is low are handled")
        steps = cell.presets[preset]
        waves = _Waves({**{name: 0 for name in cell.inputs}, **steps[0]}, vdd)
        time = START
        for step in steps[1:]:
            if any([waves.move(name, level, time) for name, level in step.items()]):
                time += PRESET_RAMP + GAP

        # The clock takes its level first while the preset data is still applied,
        # so a rising clock stores the same value again and an opening latch passes it.
        preset_levels = {name: corners[-1][1] for name, corners in waves.corners.items()}
        if waves.move(cell.clock, target[cell.clock], time):
            time += PRESET_RAMP + GAP
        if any([waves.move(name, target[name], time) for name in cell.inputs if name != cell.clock]):
            time += PRESET_RAMP + GAP

        stored = _stored(cell, preset)
        final = {**target, pin: 1 - first}
        if cell.kind == "flipflop":
            # An edge that releases one of two asserted pins leaves the other one's forced value.
            if _conflicting(cell, target):
                before = _asserted(cell, asserted, target)
            else:
                forced = _forced(cell, target)
                stored = stored if forced is None else forced
                before = _outputs(cell, target, stored)
            if _conflicting(cell, final):
                after = _asserted(cell, asserted, final)
            else:
                stored_after = _forced(cell, final)
                if stored_after is None:
                    clocked = pin == cell.clock and edge == "rise"
                    stored_after = evaluate(cell.ff["next_state"], final) if clocked else stored
                after = _outputs(cell, final, stored_after)
        else:
            # the latch settles after the clock step, then after the data step and the measured edge
            stored = cell.settled({**preset_levels, cell.clock: target[cell.clock]}, stored)
            stored = cell.settled(target, stored)
            before = _outputs(cell, target, stored)
            after = _outputs(cell, final, cell.settled(final, stored))

    waves.move(pin, 1 - first, time, RAMP)
    end = time + RAMP + SETTLE
    return {
        "waves": {name: waves.pwl(name) for name in cell.inputs},
        "start": f"{time:.6g}",
        "ramp_end": f"{time + RAMP:.6g}",
        "end": f"{end:.6g}",
        "stop": f"{end + 10e-12:.6g}",
        "before": before,
        "after": after,
    }


def plan(cell: Cell, vdd: float, asserted: dict[str, str] | None = None) -> list[Run]:
    """Every measured edge. `asserted` holds the output levels with set and clear asserted
    together, as `logic.measure_asserted` gives them, which a cell with both needs."""
    runs = []
    for pin in cell.inputs:
        for label, side, preset in states(cell, pin):
            for edge in ("rise", "fall"):
                stimulus = _run(cell, pin, edge, side, preset, vdd, asserted)
                runs.append(Run(len(runs), pin, label, edge, **stimulus))
    return runs


def deck(cell: Cell, netlist: Path, ports: list[str], corner: dict, runs: list[Run]) -> tuple[str, list[str]]:
    names = {port.upper() for port in ports}
    missing = [pin for pin in cell.inputs + cell.outputs + ["VDD", "VSS"] if pin not in names]
    if missing:
        raise CapacitanceError(f"{cell.name}: netlist ports {ports} lack {', '.join(missing)}")
    text = render(
        "capacitance.sp.j2",
        title=f"umsel capacitance deck {cell.name} {corner['name']}",
        cell=cell.name,
        corner=corner,
        netlist=str(Path(netlist).resolve()),
        inputs=cell.inputs,
        outputs=cell.outputs,
        ports=ports,
        load=f"{LOAD:g}",
        step=f"{STEP:g}",
        max_step=f"{MAX_STEP:g}",
        runs=runs,
    )
    expected = []
    for run in runs:
        expected.append(f"charge_{run.index}")
        for output in cell.outputs:
            expected += [f"before_{run.index}_{output.lower()}", f"after_{run.index}_{output.lower()}"]
    return text, expected


# figures

def _level(values: dict[str, float], name: str, level: int, vdd: float, where: str) -> None:
    if name not in values:
        raise CapacitanceError(f"{where}: no figure {name}")
    volts = values[name]
    if not abs(volts - level * vdd) <= RAIL_BAND * vdd:
        raise CapacitanceError(f"{where}: {name} = {volts:.4g} V, expected {level * vdd:.4g} V")


def read(values: dict[str, float], runs: list[Run], vdd: float, cell: str) -> dict[str, dict[str, dict[str, float]]]:
    """Rise and fall capacitance in pF per pin and state, with the output levels checked."""
    figures: dict[str, dict[str, dict[str, float]]] = {}
    for run in runs:
        where = f"{cell} {run.pin} {run.edge} in state {run.state}"
        name = f"charge_{run.index}"
        if name not in values:
            raise CapacitanceError(f"{where}: no figure {name}")

        # the source takes charge in while the pin rises and gets it back as it falls
        charge = -values[name] if run.edge == "rise" else values[name]
        capacitance = charge / vdd / PF
        if not math.isfinite(capacitance) or capacitance < 0:
            raise CapacitanceError(f"{where}: {name} gives {capacitance:.4g} pF")

        for output, level in run.before.items():
            _level(values, f"before_{run.index}_{output.lower()}", level, vdd, f"{where}, before the edge")
        for output, level in run.after.items():
            _level(values, f"after_{run.index}_{output.lower()}", level, vdd, f"{where}, after the edge")
        figures.setdefault(run.pin, {}).setdefault(run.state, {})[run.edge] = capacitance
    return figures


def worst(pin_states: dict[str, dict[str, float]]) -> dict:
    """Largest rise and largest fall figure over the states, and their mean."""
    if not pin_states:
        raise CapacitanceError("no states to pick from")
    for label, figure in pin_states.items():
        for edge in ("rise", "fall"):
            value = figure.get(edge)
            if value is None:
                raise CapacitanceError(f"state {label}: no {edge} figure")
            if not math.isfinite(value) or value < 0:
                raise CapacitanceError(f"state {label}: {edge} figure {value} pF is not a capacitance")
    rise = max(figure["rise"] for figure in pin_states.values())
    fall = max(figure["fall"] for figure in pin_states.values())
    return {
        "capacitance": (rise + fall) / 2,
        "rise_capacitance": rise,
        "fall_capacitance": fall,
        "states": pin_states,
    }


def measure(cell: Cell, netlist: Path, ports: list[str], corner: dict, workdir_root: Path, cache,
            asserted: dict[str, str] | None = None) -> dict[str, dict]:
    runs = plan(cell, corner["vdd"], asserted)
    text, expected = deck(cell, netlist, ports, corner, runs)
    job = Job(name=f"capacitance_{cell.name}_{corner['name']}", deck=text, expected=expected)
    [result] = run_all([job], workers=WORKERS, root=Path(workdir_root), cache=cache)
    figures = read(result.values, runs, corner["vdd"], cell.name)
    missing = [pin for pin in cell.inputs if pin not in figures]
    if missing:
        raise CapacitanceError(f"{cell.name}: no figures for {', '.join(missing)}")
    return {pin: worst(figures[pin]) for pin in cell.inputs}
