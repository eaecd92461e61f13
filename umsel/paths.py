"""Whole paths into registers in OpenSTA against the same paths run in ngspice."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from umsel import spice, workspace
from umsel.cache import Cache
from umsel.mapping import INSTANCE, KEYWORDS, MappingError, tool

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
STA_TIMEOUT_S = 300
STA_PASS = "paths STA: PASS"
LIMIT = 0.10
WORKERS = 2
STEP = "1e-12"
MAX_STEP = "5e-12"
WIRE_OHMS = 1

# a register's data from a register or from an input port, and a capture clock through cells
KINDS = ("data", "input", "clock")
HEADER = ("name", "kind", "launch", "capture", "pin", "edge", "min_max", "arrival", "deck")
ARC_WORDS = 7
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?"
ARC = re.compile(rf"(\S+) (\S+) (\S+) (\S+) (rise|fall) ({NUMBER}) ({NUMBER})")
INDEX = re.compile(r"\bindex_[123]\s*\(\s*\"([^\"]*)\"\s*\)")


class PathsError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    edge: str
    slew: float
    load: float


@dataclass(frozen=True)
class TimedPath:
    design: str
    name: str
    kind: str
    launch: str
    capture: str
    pin: str
    edge: str
    min_max: str
    arrival: float
    deck: str
    arcs: tuple[Arc, ...]


@dataclass(frozen=True)
class Sdc:
    period: float
    transition: float
    load: float


@dataclass
class Row:
    path: TimedPath
    spice: float
    error: float
    sides: list[str] = field(default_factory=list)


# path list of sta/paths.tcl

@dataclass
class PathList:
    sdc: Sdc
    paths: list[TimedPath]
    # input paths through no cell, and paths timed by another of the same arcs (name, timed as)
    wires: list[str] = field(default_factory=list)
    repeats: list[tuple[str, str]] = field(default_factory=list)


def read_paths(text: str, design: str, where: str) -> PathList:
    """The SDC line and every path line of a path list; any other line fails."""
    sdc = None
    paths = []
    wires, repeats = [], []
    for number, line in enumerate(text.splitlines(), 1):
        place = f"{where}:{number}"
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if fields[0] == "wire":
            if len(fields) != 2 or not fields[1]:
                raise PathsError(f"{place}: garbled wire line: {line}")
            wires.append(fields[1])
            continue
        if fields[0] == "same":
            if len(fields) != 3 or not all(fields[1:]):
                raise PathsError(f"{place}: garbled same line: {line}")
            repeats.append((fields[1], fields[2]))
            continue
        if fields[0] == "sdc":
            if len(fields) != 4 or sdc is not None:
                raise PathsError(f"{place}: garbled sdc line: {line}")
            try:
                sdc = Sdc(*(float(value) for value in fields[1:]))
            except ValueError:
                raise PathsError(f"{place}: garbled sdc line: {line}") from None
            continue
        if fields[0] != "path" or len(fields) < len(HEADER) + 2:
            raise PathsError(f"{place}: garbled path line: {line}")
        values = dict(zip(HEADER, fields[1:len(HEADER) + 1]))
        if values["kind"] not in KINDS or values["edge"] not in ("rise", "fall") \
                or values["min_max"] not in ("max", "min"):
            raise PathsError(f"{place}: garbled path line: {line}")
        if not re.fullmatch(NUMBER, values["arrival"]):
            raise PathsError(f"{place}: path {values['name']} has no arrival: '{values['arrival']}'")
        arcs = []
        for word in fields[len(HEADER) + 1:]:
            match = ARC.fullmatch(word)
            if match is None:
                raise PathsError(f"{place}: garbled arc of path {values['name']}: '{word}'")
            instance, cell, from_pin, to_pin, edge, slew, load = match.groups()
            arcs.append(Arc(instance, cell, from_pin, to_pin, edge, float(slew), float(load)))
        paths.append(TimedPath(design, values["name"], values["kind"], values["launch"], values["capture"],
                           values["pin"], values["edge"], values["min_max"], float(values["arrival"]),
                           values["deck"], tuple(arcs)))
    if sdc is None:
        raise PathsError(f"{where}: no sdc line")
    if not paths:
        raise PathsError(f"{where}: no path")
    names = [path.name for path in paths]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PathsError(f"{where}: paths listed twice: {', '.join(repeated)}")
    unknown = sorted({first for _, first in repeats if first not in names})
    if unknown:
        raise PathsError(f"{where}: paths timed as {', '.join(unknown)}, which is not listed")
    return PathList(sdc, paths, wires, repeats)


def index_values(liberty: Path) -> set[float]:
    """Every value of every index of a Liberty file."""
    values = set()
    for match in INDEX.finditer(Path(liberty).read_text()):
        values.update(float(value) for value in match.group(1).split(","))
    return values


# comparison

def compare(paths: list[TimedPath], measured: dict[str, float]) -> list[Row]:
    """Every path with its ngspice arrival and error, the worst first."""
    rows = []
    for path in paths:
        if path.name not in measured:
            raise PathsError(f"path {path.name} has no ngspice arrival")
        simulated = measured[path.name]
        if not simulated > 0:
            raise PathsError(f"path {path.name} has an ngspice arrival of {simulated} ns")
        if not path.arrival > 0:
            raise PathsError(f"path {path.name} has an OpenSTA arrival of {path.arrival} ns")
        rows.append(Row(path, simulated, abs(path.arrival - simulated) / simulated))
    return sorted(rows, key=lambda row: row.error, reverse=True)


def failures(rows: list[Row], limit: float = LIMIT) -> list[str]:
    return [f"path {row.path.name}: error {row.error:.2%} over {limit:.0%}" for row in rows if row.error > limit]


# cell roles from the judged library

@dataclass
class Roles:
    clock: str | None = None
    data: str | None = None
    inactive: dict[str, int] = field(default_factory=dict)
    inverted: set[str] = field(default_factory=set)
    enable: set[str] = field(default_factory=set)


def _inactive(expression: str, where: str) -> tuple[str, int]:
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", expression)
    if match is None:
        raise PathsError(f"{where}: cannot take an inactive level from '{expression}'")
    return match.group(2), 1 if match.group(1) else 0


def cell_roles(liberty: Path, cells: set[str]) -> dict[str, Roles]:
    from liberty.parser import parse_liberty

    library = parse_liberty(Path(liberty).read_text())
    found = {}
    for group in library.get_groups("cell"):
        cell = str(group.args[0]).strip('"')
        if cell not in cells:
            continue
        roles = Roles()
        for flop in group.get_groups("ff"):
            state, state_n = (str(arg).strip('"') for arg in flop.args)
            roles.clock = str(flop["clocked_on"]).strip('"')
            roles.data = str(flop["next_state"]).strip('"')
            for kind in ("clear", "preset"):
                if flop[kind] is not None:
                    pin, level = _inactive(str(flop[kind]).strip('"'), f"{cell} {kind}")
                    roles.inactive[pin] = level
            for pin in group.get_groups("pin"):
                function = pin["function"]
                if function is not None and str(function).strip('"') == state_n:
                    roles.inverted.add(str(pin.args[0]).strip('"'))
        for pin in group.get_groups("pin"):
            if str(pin["clock_gate_enable_pin"]).strip('"') == "true":
                roles.enable.add(str(pin.args[0]).strip('"'))
        found[cell] = roles
    missing = sorted(cells - set(found))
    if missing:
        raise PathsError(f"{liberty}: no cell {', '.join(missing)}")
    return found


# cell netlists

def subckt_ports(text: str, cell: str) -> tuple[list[str], dict[str, str]]:
    """Port order and directions (I, O, B) of a converted cell netlist."""
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.MULTILINE)
    if header is None or info is None:
        raise PathsError(f"no .subckt line or PININFO for {cell}")
    ports = header.group(1).split()
    directions = dict(word.split(":", 1) for word in info.group(1).split())
    if set(directions) != set(ports):
        raise PathsError(f"{cell}: PININFO does not name the ports of .subckt")
    return ports, directions


def cell_files(cells: set[str], corner: str, out: Path) -> tuple[Path, Path, Path, dict]:
    """The kit models, our converted cells, and a copy of the cells with their bodies left out."""
    workspace.prepare(sorted(cells), corner)
    full, headers, ports = [], [], {}
    for cell in sorted(cells):
        text = (workspace.BUILD / "netlists" / f"{cell}.sp").read_text()
        ports[cell] = subckt_ports(text, cell)
        full.append(text)
        headers.append(f".subckt {cell} {' '.join(ports[cell][0])}\n.ends {cell}\n")
    out.mkdir(parents=True, exist_ok=True)
    models = out / "models.sp"
    models.write_text(f".lib cornerMOSlv.lib {workspace.CORNERS[corner]['section']}\n")
    cells_file = out / "cells.sp"
    cells_file.write_text("\n".join(full))
    # write_path_spice takes the last word of every X line in a subcircuit for a cell that it must
    # find in the same file, and our MOS lines end in m=1, so OpenSTA reads port lists only.
    ports_file = out / "cell_ports.sp"
    ports_file.write_text("\n".join(headers))
    return models, cells_file, ports_file, ports


# decks

def _pwl(text: str, node: str) -> list[tuple[float, float]]:
    match = re.search(rf"^v1 {re.escape(node)} 0 pwl\(\n((?:\+.*\n)+?)\+\)", text, re.MULTILINE)
    if match is None:
        raise PathsError(f"no pwl source on {node}")
    points = []
    for line in match.group(1).splitlines():
        words = line[1:].split()
        if len(words) != 2:
            raise PathsError(f"garbled pwl line '{line}'")
        points.append((float(words[0]), float(words[1])))
    return points


def rising_edges(points: list[tuple[float, float]], vdd: float) -> list[tuple[float, float]]:
    """The 50 % time and the 0-100 % duration of each rising ramp of a pwl."""
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 == 0 and v1 == vdd:
            edges.append(((t0 + t1) / 2, t1 - t0))
    return edges


def prepare_deck(text: str, path: TimedPath, sdc: Sdc, roles: dict[str, Roles], ports: dict,
                 instances: dict[str, str], models: Path, cells_file: Path, vdd: float) -> tuple[str, list[str]]:
    """An OpenSTA path deck made ready to run and measure; returns it and the side inputs changed."""
    lines = text.splitlines()
    includes = [number for number, line in enumerate(lines) if line.startswith(".include")]
    if len(includes) != 2:
        raise PathsError(f"{path.name}: {len(includes)} .include lines, not 2")
    lines[includes[0]] = f'.include "{models.resolve()}"'
    lines[includes[1]] = f'.include "{cells_file.resolve()}"'
    lines = [line for line in lines if not line.startswith(".print")]

    # the path's source: the clock, or the input port of an input path
    source = re.search(r"^v1 (\S+) 0 pwl\($", text, re.MULTILINE)
    if source is None:
        raise PathsError(f"{path.name}: no source")
    node = source.group(1)
    if path.kind == "input":
        clock = None
        start, ramp, source_edge = input_edge(_pwl(text, node), vdd, path.name)
        _check_ramp(path, sdc, start + ramp, ramp)
        first = launch_time = start
        trigger = f"trig v({node}) val={vdd / 2:.4f} {source_edge}=1"
    else:
        clock = node
        edges = rising_edges(_pwl(text, clock), vdd)
        if len(edges) < 2:
            raise PathsError(f"{path.name}: the clock source rises {len(edges)} times, not at least twice")
        for middle, ramp in edges[:2]:
            _check_ramp(path, sdc, middle + ramp / 2, ramp)
        first, launch_time = edges[0][0], edges[1][0]
        trigger = f"trig v({clock}) val={vdd / 2:.4f} rise=2"

    # end of the path
    stages = [line.split() for line in lines if re.match(r"^xstage\d+ ", line)]
    if not stages or stages[-1][-2] != path.pin:
        raise PathsError(f"{path.name}: the deck does not end at {path.pin}")

    # side inputs
    sides = []
    prepared = []
    launch_roles = None
    for line in lines:
        match = re.fullmatch(r"(v\d+) (\S+)/(\w+) 0 (\S+)", line)
        if match:
            name, instance, pin, value = match.groups()
            cell = _instance_cell(lines, instance)
            role = roles.get(cell)
            if role is None:
                raise PathsError(f"{path.name}: no cell for instance {instance}")
            level = None
            if path.kind == "data" and instance == path.launch and pin == role.data:
                launch_roles = role
                level = _launch_data(path, role, first, launch_time, sdc, vdd)
            elif pin in role.inactive:
                level = f"{role.inactive[pin] * vdd:.3f}"
            elif pin in role.enable:
                level = f"{vdd:.3f}"
            if level is not None and level != value:
                if launch_roles is not role or pin != role.data:
                    sides.append(f"{cell} {pin}: {value} V to {level} V")
                line = f"{name} {instance}/{pin} 0 {level}"
        # ngspice finds no operating point with OpenSTA's 0.1 mOhm wires, so they become 1 Ohm, which
        # adds femtoseconds to a path.
        wire = re.fullmatch(r"(R\d+ \S+ \S+) 1\.000e-04", line)
        if wire:
            line = f"{wire.group(1)} {WIRE_OHMS}"
        prepared.append(line)
        load = re.fullmatch(r"R(\d+) \S+/\S+ ([^/\s]+) \S+", line)
        if load:
            prepared.append(f"Cport{load.group(1)} {load.group(2)} 0 {sdc.load}p")
    if path.kind == "data" and launch_roles is None:
        raise PathsError(f"{path.name}: the deck holds no data source of {path.launch}")

    # capturing register, which write_path_spice leaves out; its clock pin takes the clock source
    # even where a gate drives it, which changes only the load of its data pin while it settles, and
    # is held low on an input path, which has no clock source
    if path.capture not in instances:
        raise PathsError(f"{path.name}: no instance {path.capture} in {path.design}")
    capture_cell = instances[path.capture]
    capture = _capture_lines(path, capture_cell, roles[capture_cell], ports[capture_cell], clock, vdd)

    # measurement
    half = vdd / 2
    direction = path.edge
    tail = [
        "* capturing register",
        *capture,
        "* arrival from the input port's edge" if clock is None else
        "* arrival from the clock source, at its second rising edge",
        f".meas tran before find v({path.pin}) at={launch_time:.6e}",
        f".meas tran arrival {trigger} targ v({path.pin}) val={half:.4f} {direction}=1 td={launch_time:.6e}",
    ]
    end = len(prepared) - 1 - prepared[::-1].index(".end") if ".end" in prepared else None
    if end is None:
        raise PathsError(f"{path.name}: no .end line")
    # The run ends half a period after the launching edge. A 5 ps maximum step moved the 46 arrivals by
    # at most 0.50 ps against a 1 ps step, and ran three times as fast.
    stop = launch_time + sdc.period * 1e-9 / 2
    if clock is None:
        stop += ramp
    tran = [number for number, line in enumerate(prepared) if line.startswith(".tran ")]
    if len(tran) != 1:
        raise PathsError(f"{path.name}: {len(tran)} .tran lines, not 1")
    prepared[tran[0]] = f".tran {STEP} {stop:.6e} 0 {MAX_STEP}"
    return "\n".join(prepared[:end] + tail + prepared[end:]) + "\n", sides


def _check_ramp(path: TimedPath, sdc: Sdc, end: float, ramp: float) -> None:
    # OpenSTA writes a 0-100 % ramp of slew / (0.8 - 0.2) with times printed to four digits, so the
    # ramp holds the SDC's slew to one unit in the last place of its end time.
    unit = 10 ** (math.floor(math.log10(end)) - 3)
    if abs(0.6 * ramp - sdc.transition * 1e-9) > 0.6 * unit:
        raise PathsError(f"{path.name}: the source ramps 20-80 % in {0.6 * ramp * 1e9:.4f} ns, "
                         f"not the SDC's {sdc.transition} ns")


def input_edge(points: list[tuple[float, float]], vdd: float, name: str) -> tuple[float, float, str]:
    """Start, 0-100 % duration and direction of the one edge of an input port's pwl."""
    ramps = [(t0, t1 - t0, "rise" if v1 > v0 else "fall")
             for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]
    if len(ramps) != 1 or {points[0][1], points[-1][1]} != {0.0, vdd}:
        raise PathsError(f"{name}: the input source makes {len(ramps)} edges, not one from rail to rail")
    return ramps[0]


def _instance_cell(lines: list[str], instance: str) -> str:
    for line in lines:
        words = line.split()
        if words and words[0] == f"x{instance}":
            return words[-1]
    return ""


def _launch_data(path: TimedPath, role: Roles, first: float, launch_time: float, sdc: Sdc, vdd: float) -> str:
    """The launching register's data: the old value through the first clock edge, the new one after."""
    # a clock buffer's arcs come first where the launching clock passes one
    arc = next((arc for arc in path.arcs if arc.instance == path.launch), None)
    if arc is None:
        raise PathsError(f"{path.name}: no arc of {path.launch}")
    new = 1 if arc.edge == "rise" else 0
    if arc.to_pin in role.inverted:
        new = 1 - new
    old = 1 - new
    switch = (first + launch_time) / 2
    ramp = sdc.transition * 1e-9 / 0.6
    return (f"pwl(0 {old * vdd:.3f} {switch:.6e} {old * vdd:.3f} "
            f"{switch + ramp:.6e} {new * vdd:.3f})")


def _capture_lines(path: TimedPath, cell: str, role: Roles, ports: tuple, clock: str | None,
                   vdd: float) -> list[str]:
    order, directions = ports
    if role.clock is None or role.data is None:
        raise PathsError(f"{path.name}: {cell} of {path.capture} is no register")
    # the end pin names the data pin, which a scan flip-flop's next_state does not
    end_pin = path.pin.rsplit("/", 1)[-1]
    nodes, sources = [], []
    for pin in order:
        node = f"capture_{pin}"
        if path.kind in ("data", "input") and pin == end_pin:
            node = path.pin
        elif pin == role.clock and clock is not None:
            node = path.pin if path.kind == "clock" else clock
        elif pin == role.clock:
            sources.append(f"vcapture_{pin} {node} 0 0.000")
        elif pin == "VDD":
            sources.append(f"vcapture_{pin} {node} 0 {vdd:.3f}")
        elif directions[pin] == "I" or pin == "VSS":
            level = role.inactive.get(pin, 0) * vdd
            sources.append(f"vcapture_{pin} {node} 0 {level:.3f}")
        nodes.append(node)
    return [f"xcapture {' '.join(nodes)} {cell}", *sources]


# runs

def run_sta(liberty: Path, netlist: Path, top: str, out: Path, ports_file: Path, models: Path) -> str:
    out.mkdir(parents=True, exist_ok=True)
    env = {key: value for key, value in os.environ.items() if not key.startswith("UMSEL_")}
    env.update(UMSEL_LIBERTY=str(liberty.resolve()), UMSEL_NETLIST=str(netlist.resolve()), UMSEL_TOP=top,
               UMSEL_PATHS_OUT=str(out.resolve()), UMSEL_PATHS_SUBCKT=str(ports_file.resolve()),
               UMSEL_PATHS_MODEL=str(models.resolve()))
    report = out / "sta.txt"
    try:
        run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise PathsError(f"sta did not write the paths of {top} within {STA_TIMEOUT_S} s") from error
    except MappingError as error:
        raise PathsError(str(error)) from None
    report.write_text(run.stdout)
    lines = run.stdout.strip().splitlines()
    last = lines[-1] if lines else "no output"
    if run.returncode != 0 or last != STA_PASS:
        raise PathsError(f"sta exited with {run.returncode} on {top}: {last} (report {report})")
    return (out / "paths.txt").read_text()


def instance_cells(netlist: Path) -> dict[str, str]:
    found = {}
    for line in netlist.read_text().splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in KEYWORDS:
            found[match.group(2).removeprefix("\\")] = match.group(1).removeprefix("\\")
    return found


def judge(liberty: Path, designs: list[tuple[Path, str]], out: Path, corner: str = "tt") -> tuple[list[Row], dict]:
    liberty = Path(liberty)
    if not liberty.is_file():
        raise PathsError(f"library {liberty} not found")
    cells, instances = set(), {}
    for netlist, top in designs:
        if not netlist.is_file():
            raise PathsError(f"netlist {netlist} not found")
        instances[top] = instance_cells(netlist)
        cells.update(instances[top].values())
    if not cells:
        raise PathsError("no cell instance in the netlists")
    models, cells_file, ports_file, ports = cell_files(cells, corner, out)
    roles = cell_roles(liberty, cells)
    vdd = workspace.CORNERS[corner]["vdd"]
    indices = index_values(liberty)

    paths, jobs, sides, sdcs = [], [], {}, {}
    for netlist, top in designs:
        folder = out / top
        text = run_sta(liberty, netlist, top, folder, ports_file, models)
        listed = read_paths(text, top, str(folder / "paths.txt"))
        sdc, found = listed.sdc, listed.paths
        if sdc.transition in indices:
            raise PathsError(f"the input transition {sdc.transition} ns lies on an index of {liberty}")
        sdcs[top] = {**asdict(sdc), "wires": listed.wires, "repeats": listed.repeats}
        for path in found:
            deck = folder / path.deck
            if not deck.is_file():
                raise PathsError(f"path {path.name}: no deck {deck}")
            prepared, changed = prepare_deck(deck.read_text(), path, sdc, roles, ports, instances[top], models,
                                             cells_file, vdd)
            (folder / "decks" / f"{path.name}.run.sp").write_text(prepared)
            sides[path.name] = changed
            jobs.append(spice.Job(path.name, prepared, ["before", "arrival"]))
        paths.extend(found)

    rows = compare(paths, measure(paths, jobs, out / "runs", vdd))
    for row in rows:
        row.sides = sides[row.path.name]
    return rows, sdcs


def circuit(deck: str) -> str:
    """A deck without its title line and comments, which name the path."""
    lines = deck.splitlines()[1:]
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def measure(paths: list[TimedPath], jobs: list[spice.Job], root: Path, vdd: float,
            cache: Cache | None = None) -> dict[str, float]:
    """The ngspice arrival of every path in ns; a deck that fails or a path that does not switch stops."""
    if cache is None:
        cache = Cache(workspace.BUILD / "cache")
    # a min and a max path through the same arcs give the same deck, which runs once
    unique: dict[str, int] = {}
    for number, job in enumerate(jobs):
        unique.setdefault(circuit(job.deck), number)
    try:
        done = dict(zip(unique.values(), spice.run_all([jobs[number] for number in unique.values()],
                                                       workers=WORKERS, root=root, cache=cache)))
        results = [done[unique[circuit(job.deck)]] for job in jobs]
    except spice.SpiceError as error:
        name = error.deck.stem if error.deck is not None else "?"
        raise PathsError(f"path {name} cannot be measured in ngspice: {error.reason} (log {error.log})") from None

    measured = {}
    for path, result in zip(paths, results):
        before = result.values["before"]
        settled = before < 0.1 * vdd if path.edge == "rise" else before > 0.9 * vdd
        if not settled:
            raise PathsError(f"path {path.name} is not sensitised in ngspice: {path.pin} is at {before:.3f} V "
                             f"before the launching edge, so it cannot {path.edge}")
        measured[path.name] = result.values["arrival"] * 1e9
    return measured


# report

def arc_text(arc: Arc) -> str:
    return f"{arc.instance} {arc.cell} {arc.from_pin}->{arc.to_pin} {arc.edge} ({arc.slew:.4f} ns, {arc.load * 1000:.2f} fF)"


def write_report(rows: list[Row], sdcs: dict, liberty: Path, out: Path) -> tuple[Path, Path]:
    worst = rows[0]
    bad = failures(rows)
    lines = [
        "Generated by `make paths` (python -m umsel.paths); `make lib` keeps a copy as reports/paths_tt.md.",
        "",
        "# Timed paths",
        "",
        f"OpenSTA on `{liberty}` against ngspice on the same paths, arrival at the capturing pin from the 50 % "
        f"crossing of the clock source, or of the input port for an input path. The error is "
        f"|STA - ngspice| / ngspice and must be at most {LIMIT:.0%} on every path.",
        "",
        *(f"The SDC of `{top}` has a {sdc['period']} ns clock, a {sdc['transition']} ns transition on the clock "
          f"and every input (on no index of the library), inputs that change at the clock edge and "
          f"{sdc['load'] * 1000:g} fF on every output, with no parasitics." for top, sdc in sdcs.items()),
        "",
        *(f"In `{top}`, an input reaches {', '.join(f'`{name}`' for name in sdc['wires'])} through no cell, "
          f"so those paths have no delay to time." for top, sdc in sdcs.items() if sdc.get("wires")),
        "",
        *(f"{len(sdc['repeats'])} paths of `{top}` pass the same arcs as a timed path into another pin of "
          f"the same net, and are listed at the end with it." for top, sdc in sdcs.items() if sdc.get("repeats")),
        "",
        f"Worst path: `{worst.path.name}`, STA {worst.path.arrival:.4f} ns, ngspice {worst.spice:.4f} ns, "
        f"error {worst.error:.2%}. Verdict: {'FAIL' if bad else 'PASS'} over {len(rows)} paths.",
        "",
        "| Path | Kind | Edge | Delay | STA (ns) | ngspice (ns) | Error | Arcs |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        path = row.path
        arcs = "<br>".join(arc_text(arc) for arc in path.arcs)
        mark = " (worst)" if row is worst else ""
        lines.append(f"| `{path.name}`{mark} | {path.kind} | {path.edge} | {path.min_max} | {path.arrival:.4f} | "
                     f"{row.spice:.4f} | {row.error:.2%} | {arcs} |")
    changed = sorted({side for row in rows for side in row.sides})
    lines += ["", "## Side inputs", ""]
    lines += ["OpenSTA holds these side inputs at levels that block the path, so the decks were run with "
              "the levels on the right:", ""]
    lines += [f"- {side}" for side in changed] or ["None."]
    lines += ["", "The launching register's D is a pwl source that holds the old value over the first clock edge "
              "and takes the new one half a period later, so that Q makes the path's edge at the second. The port "
              "of an input path makes one edge, and the capturing register's clock is held low."]
    repeats = [(name, first) for sdc in sdcs.values() for name, first in sdc.get("repeats", [])]
    if repeats:
        lines += ["", "## Paths timed with another", "", "| Path | Timed as |", "|---|---|"]
        lines += [f"| `{name}` | `{first}` |" for name, first in repeats]
    markdown = out.with_suffix(".md")
    markdown.write_text("\n".join(lines) + "\n")
    record = {
        "liberty": str(liberty),
        "limit": LIMIT,
        "sdc": sdcs,
        "worst": worst.path.name,
        "failures": bad,
        "paths": [dict(asdict(row.path), spice=row.spice, error=row.error, sides=row.sides) for row in rows],
    }
    data = out.with_suffix(".json")
    data.write_text(json.dumps(record, indent=2) + "\n")
    return markdown, data


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m umsel.paths")
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--design", nargs=2, action="append", metavar=("NETLIST", "TOP"), required=True)
    args = parser.parse_args(argv)

    designs = [(Path(netlist), top) for netlist, top in args.design]
    try:
        rows, sdcs = judge(args.liberty, designs, args.out, args.corner)
    except (PathsError, spice.SpiceError, workspace.WorkspaceError, OSError) as error:
        print(f"paths FAILED: {error}", file=sys.stderr)
        return 1
    markdown, _ = write_report(rows, sdcs, args.liberty, args.out)
    worst = rows[0]
    print(f"worst path {worst.path.name}: STA {worst.path.arrival:.4f} ns, ngspice {worst.spice:.4f} ns, "
          f"error {worst.error:.2%} ({markdown})")
    bad = failures(rows)
    if bad:
        print(f"paths FAILED: {bad[0]}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""), file=sys.stderr)
        return 1
    print(f"paths PASS: {len(rows)} paths within {LIMIT:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
