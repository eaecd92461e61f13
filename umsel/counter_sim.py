"""The mapped counter simulated whole in ngspice, its Q_0 to D_3 arrival and its clock period against OpenSTA's."""

from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from liberty.parser import parse_liberty

from umsel import spice, workspace
from umsel.mapping import tool

# stimulus and load, as in the STA runs
SLEW = 0.1
FULL_RAMP = SLEW / 0.6
LOAD = 0.005
RESET_RELEASE = 1.0
FIRST_EDGE = 2.0

# counter
WIDTH = 4
EDGES = 2**WIDTH
CLOCK, RESET, ENABLE, OUTPUT = "clk", "rst_n", "en", "count"
LAUNCH_COUNT = 0b0110
LAUNCH_BIT, CAPTURE_BIT = 0, 3

# A bit between these fractions of VDD at its strobe has not settled, so it counts as wrong.
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8

# ngspice
RELTOL = 1e-4
MAX_STEP = 5e-12
WORKERS = 2

# period search (ns)
START_LOW = 0.5
START_HIGH = 5.0
# The path is measured at a period whose clock high phase outlasts it, so the falling clock edge
# never lands inside the path.
ARRIVAL_PERIOD = 2.0
RESOLUTION = 0.001
MAX_RUNS = 40

# A period below two full clock ramps cannot be drawn with a 50 % duty cycle.
SHORTEST_PERIOD = 2 * FULL_RAMP

# STA's period may be optimistic by at most this share of ngspice's
GATE = 0.10
STA_PERIOD = 5.0
STA_TIMEOUT_S = 120

NS = 1e-9


class CounterSimError(RuntimeError):
    pass


# Liberty

@dataclass(frozen=True)
class CellPins:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    supplies: tuple[str, ...]
    # for a flip-flop, the pins of its next state and of its stored value
    data: str | None = None
    state: str | None = None


def _word(value) -> str:
    return str(value).strip().strip('"').strip()


def read_library(path: Path) -> dict[str, CellPins]:
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise CounterSimError(f"cannot read {path}: {error}") from None
    except Exception as error:
        raise CounterSimError(f"{path}: cannot parse Liberty: {error}") from None

    found = {}
    for group in library.get_groups("cell"):
        name = _word(group.args[0])
        inputs, outputs, data, state = [], [], None, None
        flops = group.get_groups("ff")
        for pin in group.get_groups("pin"):
            pin_name = _word(pin.args[0])
            direction = _word(pin.get("direction"))
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                outputs.append(pin_name)
                function = pin.get("function")
                if len(flops) == 1 and function is not None and _word(function) == _word(flops[0].args[0]):
                    state = pin_name
            else:
                raise CounterSimError(f"{path}: {name} pin {pin_name} has direction {direction}")
        if len(flops) == 1 and _word(flops[0].get("next_state")) in inputs:
            data = _word(flops[0]["next_state"])
        supplies = tuple(_word(pin.args[0]) for pin in group.get_groups("pg_pin"))
        found[name] = CellPins(tuple(inputs), tuple(outputs), supplies, data, state)
    if not found:
        raise CounterSimError(f"{path}: no cells")
    return found


# mapped Verilog

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]
    line: int


@dataclass
class Design:
    module: str
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    # net on the left of an assign, and the net or constant it is given
    assigns: list[tuple[str, str, int]] = field(default_factory=list)


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = re.compile(rf"^({IDENTIFIER})(?:\s*\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"^1'[bh]([01])$")
RANGE = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", re.DOTALL)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(r"^\.([A-Za-z_][\w$]*)\s*\((.*)\)$", re.DOTALL)


def _strip_comments(text: str) -> str:
    """Comments blanked out, with their newlines kept so that line numbers hold."""
    def blank(match: re.Match) -> str:
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.DOTALL)


def _net(text: str, where: str) -> str:
    text = text.strip()
    constant = CONSTANT.match(text)
    if constant:
        return "1'b" + constant.group(1)
    match = NET.match(text)
    if not match:
        raise CounterSimError(f"{where}: cannot read net '{text}'")
    name = match.group(1).removeprefix("\\")
    return name if match.group(2) is None else f"{name}[{match.group(2)}]"


def _declared(body: str, where: str) -> list[str]:
    ranged = RANGE.match(body)
    names = ranged.group(3) if ranged else body
    bits = []
    for name in (part.strip() for part in names.split(",")):
        if not re.fullmatch(IDENTIFIER, name):
            raise CounterSimError(f"{where}: cannot read declaration of '{name}'")
        name = name.removeprefix("\\")
        if ranged:
            first, last = int(ranged.group(1)), int(ranged.group(2))
            step = 1 if last >= first else -1
            bits += [f"{name}[{index}]" for index in range(first, last + step, step)]
        else:
            bits.append(name)
    return bits


def read_verilog(path: Path) -> Design:
    """One module of instances with named connections and assigns of plain nets, as
    write_verilog -noattr -noexpr writes it. Anything else fails."""
    try:
        text = _strip_comments(Path(path).read_text())
    except OSError as error:
        raise CounterSimError(f"cannot read {path}: {error}") from None

    design = None
    ended = False
    position = 0
    for statement in text.split(";"):
        line = text.count("\n", 0, position + len(statement) - len(statement.lstrip())) + 1
        position += len(statement) + 1
        body = " ".join(statement.split())
        where = f"{path}:{line}"
        if body.startswith("endmodule"):
            ended = True
            body = body.removeprefix("endmodule").strip()
        if not body:
            continue
        if ended:
            raise CounterSimError(f"{where}: text after endmodule: {body[:60]}")

        keyword = body.split()[0]
        if keyword == "module":
            if design is not None:
                raise CounterSimError(f"{where}: a second module")
            match = re.match(rf"^module\s+({IDENTIFIER})\s*\(", body)
            if not match:
                raise CounterSimError(f"{where}: cannot read module header")
            design = Design(match.group(1).removeprefix("\\"))
            continue
        if design is None:
            raise CounterSimError(f"{where}: statement before the module header: {body[:60]}")
        if keyword in ("input", "output"):
            bits = _declared(body[len(keyword):].strip(), where)
            (design.inputs if keyword == "input" else design.outputs).extend(bits)
        elif keyword == "wire":
            _declared(body[len(keyword):].strip(), where)
        elif keyword == "assign":
            left, equals, right = body[len(keyword):].partition("=")
            if not equals:
                raise CounterSimError(f"{where}: cannot read assign: {body}")
            design.assigns.append((_net(left, where), _net(right, where), line))
        else:
            match = INSTANCE.match(body)
            if not match:
                raise CounterSimError(f"{where}: cannot read statement: {body[:60]}")
            design.instances.append(Instance(match.group(2).removeprefix("\\"), match.group(1).removeprefix("\\"),
                                             _connections(match.group(3), where), line))
    if design is None:
        raise CounterSimError(f"{path}: no module")
    if not ended:
        raise CounterSimError(f"{path}: no endmodule")
    return design


def _connections(text: str, where: str) -> dict[str, str]:
    pins = {}
    for part in text.split(","):
        match = CONNECTION.match(part.strip())
        if not match:
            raise CounterSimError(f"{where}: cannot read connection '{part.strip()}'")
        pin, net = match.groups()
        if pin in pins:
            raise CounterSimError(f"{where}: pin {pin} connected twice")
        pins[pin] = _net(net, where) if net.strip() else ""
    return pins


# SPICE deck

SUPPLY_NODES = ("vdd", "vss")


def node(net: str) -> str:
    """SPICE node of a Verilog net: count[3] becomes count_3_ (ngspice folds case)."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


class Nets:
    """Nets joined by assigns, each with one SPICE node."""

    def __init__(self, design: Design):
        self.ports = set(design.inputs) | set(design.outputs)
        self.parent: dict[str, str] = {}
        for left, right, _ in design.assigns:
            self.join(left, right)
        self.named: dict[str, str] = {}

    def find(self, net: str) -> str:
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, first: str, second: str) -> None:
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first.startswith("1'b") and second.startswith("1'b"):
            raise CounterSimError("assigns tie a net to both 1'b0 and 1'b1")
        # a constant, then a port, names the joined node
        def rank(net: str) -> tuple:
            return (not net.startswith("1'b"), net not in self.ports, net)
        first, second = sorted((first, second), key=rank)
        self.parent[second] = first

    def node(self, net: str, where: str) -> str:
        root = self.find(net)
        if root == "1'b1":
            return "vdd"
        if root == "1'b0":
            return "vss"
        name = node(root)
        if name in SUPPLY_NODES or name == "0":
            name = "n_" + name
        if self.named.setdefault(name, root) != root:
            raise CounterSimError(f"{where}: nets {self.named[name]} and {root} both become node {name}")
        return name


def instance_lines(design: Design, library: dict[str, CellPins], ports: dict[str, list[str]],
                   nets: Nets) -> list[str]:
    lines = []
    for instance in design.instances:
        where = f"line {instance.line}, {instance.name}"
        if instance.cell not in library:
            raise CounterSimError(f"{where}: cell {instance.cell} is not in the library")
        if instance.cell not in ports:
            raise CounterSimError(f"{where}: no subcircuit of {instance.cell}")
        pins = library[instance.cell]
        unknown = sorted(set(instance.pins) - set(pins.inputs) - set(pins.outputs))
        if unknown:
            raise CounterSimError(f"{where}: {instance.cell} has no pin {', '.join(unknown)}")
        open_inputs = [pin for pin in pins.inputs if not instance.pins.get(pin)]
        if open_inputs:
            raise CounterSimError(f"{where}: input {', '.join(open_inputs)} not connected")

        nodes = []
        for port in ports[instance.cell]:
            if port in instance.pins:
                net = instance.pins[port]
                nodes.append(nets.node(net, where) if net else f"open_{node(instance.name)}_{port.lower()}")
            elif port in pins.supplies and port.upper() in ("VDD", "VSS"):
                nodes.append(port.lower())
            elif port in pins.outputs:
                nodes.append(f"open_{node(instance.name)}_{port.lower()}")
            else:
                raise CounterSimError(f"{where}: subcircuit port {port} of {instance.cell} has no connection")
        missing = sorted(set(instance.pins) - set(ports[instance.cell]))
        if missing:
            raise CounterSimError(f"{where}: {instance.cell} subcircuit has no port {', '.join(missing)}")
        lines.append(f"x{node(instance.name)} {' '.join(nodes)} {instance.cell}")
    return lines


@dataclass(frozen=True)
class Registers:
    launch: str
    capture: str
    capture_data: str
    launch_output: str


def sensitised_path(design: Design, library: dict[str, CellPins]) -> Registers:
    """The registers whose outputs drive count[0] and count[3], and the D net of the second."""
    nets = Nets(design)
    driving = {}
    for instance in design.instances:
        pins = library.get(instance.cell)
        if pins is None or pins.state is None or pins.data is None:
            continue
        output = instance.pins.get(pins.state)
        if output:
            driving.setdefault(nets.find(output), []).append(instance)
    found = []
    for bit in (LAUNCH_BIT, CAPTURE_BIT):
        net = f"{OUTPUT}[{bit}]"
        registers = driving.get(nets.find(net), [])
        if len(registers) != 1:
            raise CounterSimError(f"{len(registers)} registers drive {net}, where one must")
        found.append(registers[0])
    launch, capture = found
    data = library[capture.cell].data
    return Registers(launch.name, capture.name, capture.pins[data], library[launch.cell].state)


def edge_time(edge: int, period: float) -> float:
    """50 % crossing of rising clock edge number edge (from 1), in ns."""
    return FIRST_EDGE + (edge - 1) * period


def strobe_time(count: int, period: float) -> float:
    """Where the value after edge count is read: as the next clock edge starts."""
    return edge_time(count + 1, period) - FULL_RAMP / 2


def clock_wave(period: float, edges: int = EDGES) -> list[tuple[float, float]]:
    if period < SHORTEST_PERIOD:
        raise CounterSimError(f"period {period:g} ns is shorter than two clock ramps ({SHORTEST_PERIOD:.4g} ns)")
    points = [(0.0, 0.0)]
    for edge in range(1, edges + 1):
        rise = edge_time(edge, period)
        fall = rise + period / 2
        points += [(rise - FULL_RAMP / 2, 0.0), (rise + FULL_RAMP / 2, 1.0),
                   (fall - FULL_RAMP / 2, 1.0), (fall + FULL_RAMP / 2, 0.0)]
    return points


def pwl(points: list[tuple[float, float]], vdd: float) -> str:
    return "pwl(" + " ".join(f"{t:.4f}n {level * vdd:g}" for t, level in points) + ")"


def deck(design: Design, library: dict[str, CellPins], ports: dict[str, list[str]],
         netlists: dict[str, Path], period: float, corner: dict, path: Registers | None = None,
         edges: int = EDGES) -> str:
    """The whole counter at one clock period for this many clock edges. With path, the rising
    edges at the launching Q and the capturing D after the launch edge are measured too."""
    nets = Nets(design)
    needed = [CLOCK, RESET, ENABLE] + [f"{OUTPUT}[{bit}]" for bit in range(WIDTH)]
    declared = set(design.inputs) | set(design.outputs)
    missing = [name for name in needed if name not in declared]
    if missing:
        raise CounterSimError(f"module {design.module} has no port {', '.join(missing)}")
    cells = sorted({instance.cell for instance in design.instances})
    vdd = corner["vdd"]
    half = vdd / 2
    stop = edge_time(edges + 1, period)

    lines = [f"* counter {design.module} at a clock period of {period:g} ns",
             f".lib cornerMOSlv.lib {corner['section']}"]
    lines += [f".include {Path(netlists[cell]).resolve()}" for cell in cells if cell in netlists]
    lines += [f".temp {corner['temperature']}", f".options reltol={RELTOL:g} abstol=1e-13", ""]

    # supplies and sources
    lines += [f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    release = [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + FULL_RAMP, 1.0)]
    lines += [f"v{CLOCK} {nets.node(CLOCK, 'clock')} 0 {pwl(clock_wave(period, edges), vdd)}",
              f"v{RESET} {nets.node(RESET, 'reset')} 0 {pwl(release, vdd)}",
              f"v{ENABLE} {nets.node(ENABLE, 'enable')} 0 {vdd}", ""]

    # counter and loads
    lines += instance_lines(design, library, ports, nets)
    outputs = [nets.node(f"{OUTPUT}[{bit}]", "output") for bit in range(WIDTH)]
    lines += [f"cload{bit} {outputs[bit]} 0 {LOAD}p" for bit in range(WIDTH)]

    # run and strobes
    lines += ["", ".control", f'echo "stop time {stop * NS:.6g}"',
              f"tran 1e-12 {stop:.6g}n 0 {MAX_STEP:g}"]
    for count in range(edges + 1):
        at = strobe_time(count, period)
        lines += [f"meas tran bit{bit}_after{count} find v({outputs[bit]}) at={at:.4f}n" for bit in range(WIDTH)]
    if path is not None:
        if edges <= LAUNCH_COUNT:
            raise CounterSimError(f"{edges} clock edges do not reach the launch edge {LAUNCH_COUNT + 1}")
        start = edge_time(LAUNCH_COUNT + 1, period) - FULL_RAMP / 2
        data = nets.node(path.capture_data, "capture data")
        lines += [f"meas tran launch_q_rise when v({outputs[LAUNCH_BIT]})={half:g} rise=1 td={start:.4f}n",
                  f"meas tran capture_d_rise when v({data})={half:g} rise=1 td={start:.4f}n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# counting

def count_value(levels: list[float], vdd: float) -> int | None:
    """The count of one strobe from its bit voltages, or None when a bit sits between the levels."""
    value = 0
    for bit, level in enumerate(levels):
        if level >= HIGH_LEVEL * vdd:
            value |= 1 << bit
        elif level > LOW_LEVEL * vdd:
            return None
    return value


def counting_problems(values: list[int | None], edges: int = EDGES) -> list[str]:
    """The count read after reset and after every edge must run 0, 1 .. 15 and wrap to 0."""
    expected = [count % 2**WIDTH for count in range(edges + 1)]
    if len(values) != len(expected):
        return [f"{len(values)} strobes where {len(expected)} are needed"]
    problems = []
    for count, (seen, wanted) in enumerate(zip(values, expected)):
        where = "after reset" if count == 0 else f"after edge {count}"
        if seen is None:
            problems.append(f"{where}: a bit has not settled")
        elif seen != wanted:
            problems.append(f"{where}: count {seen} where {wanted} is due")
    return problems


def strobed(values: dict[str, float], vdd: float, edges: int = EDGES) -> list[int | None]:
    counts = []
    for count in range(edges + 1):
        names = [f"bit{bit}_after{count}" for bit in range(WIDTH)]
        missing = [name for name in names if name not in values]
        if missing:
            raise CounterSimError(f"no value printed for {', '.join(missing)}")
        counts.append(count_value([values[name] for name in names], vdd))
    return counts


# period search

@dataclass
class Trial:
    period: float
    passed: bool
    detail: str


def smallest_period(batch: Callable[[list[float]], list[Trial]], low: float = START_LOW, high: float = START_HIGH,
                    resolution: float = RESOLUTION, limit: int = MAX_RUNS) -> tuple[float, list[Trial]]:
    """The smallest passing period between a failing low and a passing high end, widened by halving and
    doubling. Each round runs two periods at once, at the thirds of the bracket, so two workers
    shrink it threefold a round."""
    trials: list[Trial] = []

    def run(periods: list[float]) -> list[bool]:
        if len(trials) + len(periods) > limit:
            raise CounterSimError(f"no period found within {limit} runs: "
                                  + ", ".join(f"{t.period:g} {'pass' if t.passed else 'fail'}" for t in trials))
        found = batch([round(period, 6) for period in periods])
        trials.extend(found)
        return [trial.passed for trial in found]

    if not low < high:
        raise CounterSimError(f"the bracket {low:g} to {high:g} ns is empty")
    high_passes, low_passes = run([high, low])
    while not high_passes:
        low, high = high, 2 * high
        high_passes, = run([high])
    while low_passes:
        if low <= SHORTEST_PERIOD:
            raise CounterSimError(f"counts at {low:g} ns, the shortest period that can be drawn")
        high, low = low, max(low / 2, SHORTEST_PERIOD)
        low_passes, = run([low])
    while high - low > resolution:
        step = (high - low) / 3
        first, second = round(low + step, 6), round(low + 2 * step, 6)
        if not low < first < second < high:
            middle = round((low + high) / 2, 6)
            if run([middle])[0]:
                high = middle
            else:
                low = middle
            continue
        first_passes, second_passes = run([first, second])
        if first_passes:
            high = first
        elif second_passes:
            low, high = first, second
        else:
            low = second
    return high, trials


def gate(ngspice: float, sta: float, share: float = GATE) -> bool:
    """Passes unless STA's period is below ngspice's by more than the share of it."""
    return ngspice - sta <= share * ngspice


# OpenSTA

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {top}
create_clock -name clk -period {period} [get_ports {clock}]
set_input_transition {slew} [all_inputs]
set_load {load} [all_outputs]
set worst ""
foreach end [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \\
                 -path_delay max -group_path_count 1000 -endpoint_path_count 1] {{
    if {{[$end is_check] && ![$end is_unconstrained] && [$end check_role] eq "setup"}} {{
        set slack [sta::time_sta_ui [$end slack]]
        if {{$worst eq "" || $slack < $worst}} {{
            set worst $slack
            set worst_pin [get_full_name [$end pin]]
        }}
    }}
}}
if {{$worst eq ""}} {{
    puts "no register-to-register setup path"
    exit 1
}}
puts "worst setup slack $worst at $worst_pin"
set paths [find_timing_paths -from [get_pins {launch}/CLK] -rise_through [get_pins {launch}/{state}] \\
               -rise_to [get_pins {capture}/{data}] -path_delay max]
if {{[llength $paths] != 1}} {{
    puts "[llength $paths] paths {launch} to {capture}"
    exit 1
}}
puts "path arrival [sta::time_sta_ui [[lindex $paths 0] data_arrival_time]]"
"""
STA_SLACK = re.compile(r"^worst setup slack (\S+) at (\S+)$", re.MULTILINE)
STA_ARRIVAL = re.compile(r"^path arrival (\S+)$", re.MULTILINE)
STA_WARNING = re.compile(r"^(Warning|Error)\b.*$", re.MULTILINE)


def sta_period(liberty: Path, netlist: Path, design: Design, library: dict[str, CellPins], path: Registers,
               out: Path) -> dict:
    """OpenSTA's shortest period: the period less the worst register-to-register setup slack.
    The ports carry no input or output delay, so only register-to-register paths are timed."""
    capture_cell = next(instance.cell for instance in design.instances if instance.name == path.capture)
    script = out / "counter_period.tcl"
    report = out / "counter_period.txt"
    script.write_text(STA_SCRIPT.format(
        liberty=Path(liberty).resolve(), netlist=Path(netlist).resolve(), top=design.module, period=STA_PERIOD,
        clock=CLOCK, slew=SLEW, load=LOAD, launch=path.launch, capture=path.capture,
        state=path.launch_output, data=library[capture_cell].data))
    try:
        run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CounterSimError(f"sta did not finish within {STA_TIMEOUT_S} s") from None
    except Exception as error:
        raise CounterSimError(f"cannot run sta: {error}") from None
    report.write_text(run.stdout)
    warnings = STA_WARNING.findall(run.stdout)
    slack = STA_SLACK.search(run.stdout)
    arrival = STA_ARRIVAL.search(run.stdout)
    if run.returncode != 0 or warnings or slack is None or arrival is None:
        lines = [line for line in run.stdout.splitlines() if line.strip()]
        first = next((line for line in lines if STA_WARNING.match(line)), (lines or ["no output"])[-1])
        raise CounterSimError(f"sta exited with {run.returncode}: {first} (report {report})")
    return {"period_ns": STA_PERIOD - float(slack.group(1)), "slack_ns": float(slack.group(1)),
            "slack_at_period_ns": STA_PERIOD, "worst_endpoint": slack.group(2),
            "path_arrival_ns": float(arrival.group(1)), "report": str(report)}


# command

def simulate(design: Design, library: dict[str, CellPins], ports: dict[str, list[str]], netlists: dict[str, Path],
             corner: dict, runs: list[tuple[float, Registers | None]], root: Path,
             edges: int = EDGES) -> list[tuple[Trial, dict]]:
    """Runs of the counter at these periods, each with or without the path's measures, at most two at once."""
    jobs = [spice.Job(f"counter_{period * 1000:.3f}ps",
                      deck(design, library, ports, netlists, period, corner, path, edges), [])
            for period, path in runs]
    try:
        results = spice.run_all(jobs, workers=WORKERS, root=root)
    except (spice.SpiceError, ValueError) as error:
        raise CounterSimError(str(error)) from None
    found = []
    for (period, _), result in zip(runs, results):
        problems = counting_problems(strobed(result.values, corner["vdd"], edges), edges)
        detail = problems[0] if problems else f"counts through {edges} edges"
        found.append((Trial(period, not problems, detail), result.values))
    return found


def characterise(liberty: Path, netlist: Path, out: Path, corner_name: str = "tt") -> dict:
    began = time.perf_counter()
    corner = workspace.CORNERS[corner_name]
    library = read_library(liberty)
    design = read_verilog(netlist)
    cells = sorted({instance.cell for instance in design.instances})
    unknown = [cell for cell in cells if cell not in library]
    if unknown:
        raise CounterSimError(f"{netlist}: cells not in {liberty}: {', '.join(unknown)}")
    try:
        _, _, ports = workspace.prepare(cells, corner_name)
    except Exception as error:
        raise CounterSimError(f"cannot convert the cells' netlists: {error}") from None
    netlists = {cell: workspace.BUILD / "netlists" / f"{cell}.sp" for cell in cells}
    path = sensitised_path(design, library)
    work = out.parent / "counter_sim"
    work.mkdir(parents=True, exist_ok=True)

    # The path is measured at a relaxed period, in the same batch as both ends of the first bracket.
    sta = sta_period(liberty, netlist, design, library, path, out.parent)
    bracket = [round(sta["period_ns"] / (1 - GATE), 3), round(sta["period_ns"] / 2, 3)]
    first = simulate(design, library, ports, netlists, corner,
                     [(ARRIVAL_PERIOD, path), *((period, None) for period in bracket)], work)
    safe, values = first[0]
    if not safe.passed:
        raise CounterSimError(f"the counter does not count at {ARRIVAL_PERIOD:g} ns: {safe.detail}")
    launch = edge_time(LAUNCH_COUNT + 1, ARRIVAL_PERIOD)
    for name in ("launch_q_rise", "capture_d_rise"):
        if name not in values:
            raise CounterSimError(f"no {name} measured at {ARRIVAL_PERIOD:g} ns")
    arrival = {
        "launch": path.launch, "capture": path.capture, "launch_pin": f"{path.launch}/{path.launch_output}",
        "capture_net": path.capture_data, "period_ns": ARRIVAL_PERIOD,
        "launch_edge": LAUNCH_COUNT + 1, "launch_edge_ns": launch,
        "counts": f"{LAUNCH_COUNT:04b} to {LAUNCH_COUNT + 1:04b}",
        "capture_edge": "rise", "q_arrival_ns": values["launch_q_rise"] / NS - launch,
        "d_arrival_ns": values["capture_d_rise"] / NS - launch,
    }

    # period search, in the bracket that the gate needs: STA's period over 0.9 must pass, half of it
    # is far below what the cells allow
    known = {low_end: trial for (trial, _), low_end in zip(first[1:], bracket)}

    def batch(periods: list[float]) -> list[Trial]:
        todo = [period for period in periods if period not in known]
        for (found, _), period in zip(simulate(design, library, ports, netlists, corner,
                                               [(period, None) for period in todo], work), todo):
            known[period] = found
        return [known[period] for period in periods]

    period, trials = smallest_period(batch, low=bracket[1], high=bracket[0])
    difference = sta["period_ns"] - period
    passed = gate(period, sta["period_ns"])
    return {
        "liberty": str(liberty), "netlist": str(netlist), "corner": corner_name,
        "input_slew_ns": SLEW, "full_ramp_ns": FULL_RAMP, "load_pf": LOAD,
        "strobe_levels": [LOW_LEVEL, HIGH_LEVEL], "arrival": arrival,
        "ngspice_period_ns": period, "resolution_ns": RESOLUTION,
        "search": [trial.__dict__ for trial in trials], "sta": sta,
        "sta_period_ns": sta["period_ns"], "difference_ns": difference,
        "difference_share": difference / period, "gate_share": GATE, "passed": passed,
        "seconds": time.perf_counter() - began,
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m umsel.counter_sim", description=__doc__)
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corner", default="tt", choices=sorted(workspace.CORNERS))
    args = parser.parse_args(argv)

    try:
        found = characterise(args.liberty, args.netlist, args.out, args.corner)
    except CounterSimError as error:
        print(f"counter simulation failed: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(found, indent=2) + "\n")

    arrival = found["arrival"]
    print(f"{arrival['launch_pin']} rise to {arrival['capture']} D rise: {arrival['d_arrival_ns'] * 1000:.1f} ps "
          f"after clock edge {arrival['launch_edge']} ({arrival['counts']})")
    print(f"ngspice period {found['ngspice_period_ns']:.3f} ns in {len(found['search'])} runs, "
          f"OpenSTA period {found['sta_period_ns']:.4f} ns, difference {found['difference_ns'] * 1000:+.1f} ps "
          f"({found['difference_share']:+.1%})")
    if not found["passed"]:
        print(f"counter period: FAIL: OpenSTA is optimistic by more than {GATE:.0%} of ngspice's period")
        return 1
    print(f"counter period: PASS ({args.out}, {found['seconds']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
