"""CharLib beside our library: its own venv from PyPI, one run a cell, its tables against ours."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from umsel import cells as cell_list
from umsel import kit, liberty, netlist, spice, workspace

GENERATOR = "`make peer` (python -m umsel.peer)"
CORNER = "tt"
PYPROJECT = Path("pyproject.toml")
EXTRA = "peer"
WORK = workspace.BUILD / "peer"
OURS = Path("liberty/umsel_tt.lib")
REPORT = Path("reports/peer_charlib_tt.md")
MODELS = Path("libs.tech/ngspice/models/cornerMOSlv.lib")

# CharLib 1.0.0 has no limit on the count of its simulations, only a worker pool as wide as the
# machine, which we leave off. Each run gets a wall-clock limit instead, and a run that reaches it
# is reported as failed.
TIME_LIMIT = 1800

# our index points are written with %.6g, CharLib's with Python's repr
POINT_TOLERANCE = 1e-6
TRACEBACK_FRAMES = 3
OUTPUT_LINES = 5
LOGGED_LINES = 3

DELAY_KINDS = set(liberty.DELAY_TABLES)
TABLE_KINDS = liberty.DELAY_TABLES + liberty.CONSTRAINT_TABLES

# the venv's own record of what it runs, and the libngspice that PySpice loads
PROBE = r"""
import importlib.metadata, json, platform, re
from PySpice.Spice.NgSpice.Shared import NgSpiceShared
shared = NgSpiceShared.new_instance()
banner = re.findall(r"ngspice-[\w.]+", shared.exec_command("version -f"))
with open("/proc/self/maps") as maps:
    loaded = sorted({part for part in maps.read().split() if "libngspice" in part})
print(json.dumps({
    "charlib": importlib.metadata.version("charlib"),
    "PySpice": importlib.metadata.version("PySpice"),
    "ngspice": banner[0] if banner else None,
    "libngspice": loaded,
    "python": platform.python_version(),
}))
"""


class PeerError(RuntimeError):
    pass


# venv

def extra_packages(pyproject: Path = PYPROJECT) -> list[str]:
    try:
        data = tomllib.loads(Path(pyproject).read_text())
        packages = data["project"]["optional-dependencies"][EXTRA]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PeerError(f"{pyproject}: no optional extra {EXTRA!r} ({error})") from None
    if not packages or not all(isinstance(package, str) for package in packages):
        raise PeerError(f"{pyproject}: the extra {EXTRA!r} lists no packages")
    return packages


def tail(text: str, count: int = OUTPUT_LINES) -> str:
    return "\n".join([line for line in text.splitlines() if line.strip()][-count:])


def make_venv(venv: Path, packages: list[str], log: Path) -> list[str]:
    """A new venv with the packages from PyPI, installed as a new user would, and the pip command used."""
    python = shutil.which("python3.11")
    if python is None:
        raise PeerError("python3.11 not found, so the venv cannot be made")
    if venv.exists():
        shutil.rmtree(venv)
    made = subprocess.run([python, "-m", "venv", str(venv)], capture_output=True, text=True)
    if made.returncode != 0:
        raise PeerError(f"python3.11 -m venv {venv} exited with {made.returncode}:\n{tail(made.stderr)}")

    command = [str(venv / "bin" / "python"), "-m", "pip", "install", *packages]
    installed = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(installed.stdout + installed.stderr)
    if installed.returncode != 0:
        raise PeerError(f"pip install {' '.join(packages)} exited with {installed.returncode} (log {log}):\n"
                        f"{tail(installed.stdout + installed.stderr)}")
    return ["pip", "install", *packages]


def probe_versions(venv: Path, folder: Path) -> dict:
    done = subprocess.run([str(venv / "bin" / "python"), "-c", PROBE], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=120)
    lines = done.stdout.strip().splitlines()
    try:
        versions = json.loads(lines[-1]) if done.returncode == 0 and lines else None
    except json.JSONDecodeError:
        versions = None
    if not isinstance(versions, dict) or not all(versions.get(key) for key in ("charlib", "PySpice", "ngspice")):
        raise PeerError(f"the version probe in {venv} exited with {done.returncode}:\n"
                        f"{tail(done.stdout + done.stderr)}")
    return versions


# CharLib configuration

def expression(text: str, where: str) -> str:
    """A function in the form of CharLib's own list, with every negation in parentheses. CharLib
    evaluates a function by turning ! into Python's not, which is a syntax error after & or |."""
    text = text.replace("*", "&").replace("+", "|").replace(" ", "")
    if not text or re.search(r"[^A-Za-z0-9_()!&|^]", text):
        raise PeerError(f"{where}: CharLib cannot read the function {text!r}")

    grouped, position = [], 0
    while position < len(text):
        if text[position] != "!":
            grouped.append(text[position])
            position += 1
            continue
        start = position + 1
        if text[start:start + 1] == "(":
            depth = 0
            for end, character in enumerate(text[start:], start):
                depth += {"(": 1, ")": -1}.get(character, 0)
                if depth == 0:
                    break
            if depth != 0:
                raise PeerError(f"{where}: unbalanced parentheses in {text!r}")
            end += 1
        else:
            name = re.match(r"\w+", text[start:])
            if not name:
                raise PeerError(f"{where}: nothing to negate at {text[position:]!r}")
            end = start + name.end()
        grouped.append(f"(!{expression(text[start:end], where)})")
        position = end
    return "".join(grouped)


def edge_pin(text: str, where: str) -> tuple[str, str]:
    """The pin of a clock, clear or preset and CharLib's edge for it ('!RESET_B' is negedge RESET_B)."""
    found = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", text)
    if not found:
        raise PeerError(f"{where}: {text!r} is not a pin or an inverted pin")
    return ("negedge" if found.group(1) else "posedge"), found.group(2)


def storing_form(cell: cell_list.Cell) -> dict:
    """The clocked form of a storing cell, which is the only one CharLib 1.0.0 has. A latch is
    clocked on its enable, and a clock gate on its clock with the stored enable as its output."""
    where = f"cell {cell.name}"
    if cell.kind == "flipflop":
        clock, data = cell.ff["clocked_on"], cell.ff["next_state"]
    elif cell.kind == "latch":
        clock, data = cell.latch["enable"], cell.latch["data_in"]
    else:
        clock, data = cell.gating["clock"], cell.latch["data_in"]
    edge, clock_pin = edge_pin(clock, where)
    form = {"clock": f"{edge} {clock_pin}"}
    controls = {clock_pin}
    for key, role in (("clear", "reset"), ("preset", "set")):
        if cell.ff and cell.ff.get(key):
            edge, pin = edge_pin(cell.ff[key], where)
            form[role] = f"{edge} {pin}"
            controls.add(pin)

    state, inverse = cell.state
    functions = []
    for output in cell.outputs:
        stored = cell.function[output]
        if stored == state or (cell.kind == "clock_gate" and output == cell.gating["out"]):
            functions.append(f"{output}<={expression(data, where)}")
        elif stored == inverse:
            functions.append(f"{output}<={expression(f'!({data})', where)}")
        else:
            raise PeerError(f"{where}: output {output} ({stored}) has no CharLib form")
    form.update({"inputs": [pin for pin in cell.inputs if pin not in controls], "functions": functions,
                 "flops": list(cell.state)})
    return form


def charlib_config(cell: cell_list.Cell, header: dict, netlist_path: Path, results: Path, models: Path) -> dict:
    corner = workspace.CORNERS[CORNER]
    grid = header["templates"][workspace.DELAY_TEMPLATE]
    thresholds = {name: header[name] for name in liberty.THRESHOLDS}
    for low, high in (("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                      ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
                      ("input_threshold_pct_rise", "output_threshold_pct_rise"),
                      ("input_threshold_pct_fall", "output_threshold_pct_fall")):
        if thresholds[low] != thresholds[high]:
            raise PeerError(f"the kit's {low} and {high} differ, and CharLib has one value for both")
    time_unit = re.fullmatch(r"1([a-z]s)", header["time_unit"])
    if not time_unit or header["capacitive_load_unit"] != [1.0, "pf"]:
        raise PeerError(f"the kit's units {header['time_unit']} and {header['capacitive_load_unit']} "
                        f"are not ones the comparison reads")

    settings = {
        "lib_name": f"charlib_{cell.name}",
        "results_dir": str(results.resolve()),
        "units": {"time": time_unit.group(1), "capacitive_load": "pF", "voltage": "V"},
        "named_nodes": {"vdd": {"name": "VDD", "voltage": corner["vdd"]}, "vss": {"name": "VSS", "voltage": 0}},
        "logic_thresholds": {
            "low": thresholds["slew_lower_threshold_pct_rise"] / 100,
            "high": thresholds["slew_upper_threshold_pct_rise"] / 100,
            "low_to_high": thresholds["input_threshold_pct_rise"] / 100,
            "high_to_low": thresholds["input_threshold_pct_fall"] / 100,
        },
        "temperature": corner["temperature"],
        "nom_voltage": corner["vdd"],
        "nom_temperature": corner["temperature"],
        **thresholds,
        "cell_defaults": {
            "models": [f"{models.resolve()} {corner['section']}"],
            "slews": list(grid["index_1"]),
            "loads": list(grid["index_2"]),
            "plots": "none",
        },
    }
    entry = {"netlist": str(netlist_path.resolve())}
    if cell.kind == "combinational":
        entry.update({"inputs": list(cell.inputs), "outputs": list(cell.outputs),
                      "functions": [f"{output}={expression(cell.function[output], cell.name)}"
                                    for output in cell.outputs]})
    else:
        form = storing_form(cell)
        entry.update({"inputs": form.pop("inputs"), "outputs": list(cell.outputs), **form})
    return {"settings": settings, "cells": {cell.name: entry}}


# runs

@dataclass
class Run:
    cell: str
    status: int | None
    seconds: float
    output: str
    log: Path
    limit: float
    library: Path | None = None


def run_charlib(venv: Path, folder: Path, cell: str, limit: float = TIME_LIMIT) -> Run:
    """CharLib on the configuration in `folder`, which also holds the .spiceinit that libngspice
    reads from its working folder. A run past `limit` is stopped and has no status."""
    log = folder / "charlib.log"
    environment = {**os.environ, "PDK": kit.KIT, "OMP_NUM_THREADS": "1", "MPLBACKEND": "Agg"}
    started = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen([str(venv / "bin" / "charlib"), "run", "."], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            status = None
    output = log.read_text(errors="replace")
    run = Run(cell, status, time.monotonic() - started, output, log, limit)
    written = re.findall(r"^Results written to (.+)$", output, re.MULTILINE)
    if status == 0 and written:
        run.library = Path(written[-1].strip())
    return run


def traceback_tail(output: str, frames: int = TRACEBACK_FRAMES) -> list[str]:
    """The last frames of the last traceback and its exception, without Python's caret lines and
    with the folder above site-packages left out."""
    starts = [match.end() for match in re.finditer(r"^Traceback \(most recent call last\):\n", output, re.MULTILINE)]
    if not starts:
        return []
    lines = [line for line in output[starts[-1]:].splitlines()
             if line.strip() and not re.fullmatch(r"\s*[~^]+\s*", line)]
    frame_starts = [index for index, line in enumerate(lines) if line.startswith("  File ")]
    kept = lines[frame_starts[max(0, len(frame_starts) - frames)]:] if frame_starts else lines
    return [re.sub(r'"[^"]*/site-packages/', '"site-packages/', line) for line in kept]


@dataclass
class Activity:
    capacitance: list[str] = field(default_factory=list)
    trials: dict[str, int] = field(default_factory=dict)
    last: str | None = None
    # ngspice output that PySpice logged as an error, once each
    logged: list[str] = field(default_factory=list)


def activity(output: str) -> Activity:
    """What CharLib printed that it ran."""
    found = Activity()
    for line in output.splitlines():
        logged = re.search(r"NgSpiceShared\._send_char - ERROR - (.*)$", re.sub(r"\x1b\[[0-9;]*m", "", line))
        if logged and logged.group(1).strip() not in found.logged:
            found.logged.append(logged.group(1).strip())
        if not line.startswith("Running "):
            continue
        found.last = line.strip()
        pin = re.match(r"Running input_capacitance for pin (\S+)", line)
        if pin:
            found.capacitance.append(pin.group(1))
            continue
        kind = "sequential delay" if line.startswith("Running sequential delay") else \
            "delay" if line.startswith("Running delay") else "other"
        found.trials[kind] = found.trials.get(kind, 0) + 1
    return found


# tables

def _plain(value) -> str:
    return str(getattr(value, "value", value)).strip().strip('"')


def _numbers(text: str, where: str) -> list[float]:
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise PeerError(f"{where}: not a list of numbers: {text!r}") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise PeerError(f"{where}: not a list of finite numbers: {text!r}")
    return values


def _array(table, name: str, where: str) -> list[list[float]]:
    attributes = [attribute for attribute in table.attributes if attribute.name == name]
    if len(attributes) != 1:
        raise PeerError(f"{where}: {len(attributes)} {name} attributes, expected one")
    value = attributes[0].value
    rows = value if isinstance(value, list) else [value]
    return [_numbers(_plain(row), f"{where} {name}") for row in rows]


def read_charlib(path: Path) -> dict[str, dict[tuple[str, str, str, str], dict]]:
    """Every timing table of a library that CharLib wrote, by lower-case cell name and by the keys of
    `liberty.library_tables`, with the variables of its two axes. Anything we cannot read raises."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PeerError(f"{path}: cannot read ({error})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise PeerError(f"{path}: does not parse as Liberty ({type(error).__name__}: {error})") from None
    if library.group_name != "library":
        raise PeerError(f"{path}: the top group is {library.group_name}, not library")

    units = {attribute.name: _plain(attribute.value) for attribute in library.attributes}
    if units.get("time_unit") != "1ns" or units.get("capacitive_load_unit", "").lower() != "1pf":
        raise PeerError(f"{path}: time unit {units.get('time_unit')} and load unit "
                        f"{units.get('capacitive_load_unit')}, expected 1ns and 1pF")

    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = _plain(group.args[0])
        values = {attribute.name: _plain(attribute.value) for attribute in group.attributes}
        if "variable_1" not in values or "variable_2" not in values:
            raise PeerError(f"{path}: lu_table_template {name} has no two variables")
        templates[name] = (values["variable_1"], values["variable_2"])

    found = {}
    for group in library.get_groups("cell"):
        cell = _plain(group.args[0]).lower()
        if cell in found:
            raise PeerError(f"{path}: cell {cell} is given twice")
        tables = found.setdefault(cell, {})
        for pin in group.get_groups("pin"):
            pin_name = _plain(pin.args[0])
            for timing in pin.get_groups("timing"):
                values = {attribute.name: _plain(attribute.value) for attribute in timing.attributes}
                if "related_pin" not in values:
                    raise PeerError(f"{path}: {cell} pin {pin_name} has a timing group without related_pin")
                timing_type = values.get("timing_type", "combinational")
                for kind in TABLE_KINDS:
                    for table in timing.get_groups(kind):
                        key = (pin_name, values["related_pin"], timing_type, kind)
                        where = f"{path}: {cell} {pin_name} from {key[1]} {timing_type} {kind}"
                        template = _plain(table.args[0]) if table.args else ""
                        if template not in templates:
                            raise PeerError(f"{where}: template {template!r} is not defined")
                        if key in tables:
                            raise PeerError(f"{where}: the table is given twice")
                        index_1 = _array(table, "index_1", where)
                        index_2 = _array(table, "index_2", where)
                        rows = _array(table, "values", where)
                        if len(index_1) != 1 or len(index_2) != 1:
                            raise PeerError(f"{where}: an index holds more than one list")
                        shape = (len(index_1[0]), len(index_2[0]))
                        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
                            raise PeerError(f"{where}: values do not fill the {shape[0]} x {shape[1]} grid")
                        tables[key] = {"index_1": index_1[0], "index_2": index_2[0], "values": rows,
                                       "variables": templates[template]}
    return found


def our_tables(path: Path = OURS) -> dict[str, dict[tuple[str, str, str, str], dict]]:
    """Our tables of every cell, with the axis variables that our writer gives each table family."""
    try:
        delays = liberty.library_tables(path, delays=True)
        constraints = liberty.library_tables(path)
    except liberty.LibertyError as error:
        raise PeerError(str(error)) from None
    found = {}
    for cell in set(delays) | set(constraints):
        tables = found.setdefault(cell, {})
        for key, table in {**delays.get(cell, {}), **constraints.get(cell, {})}.items():
            family = "delay" if key[3] in DELAY_KINDS else "constraint"
            tables[key] = {**table, "variables": liberty.TEMPLATE_VARIABLES[family]}
    return found


@dataclass
class Point:
    key: tuple[str, str, str, str]
    index: tuple[float, float]
    theirs: float
    ours: float

    @property
    def difference(self) -> float:
        return self.theirs - self.ours


def same_point(a: float, b: float) -> bool:
    return abs(a - b) <= POINT_TOLERANCE * max(abs(a), abs(b))


def common_points(key, theirs: dict, ours: dict) -> list[Point]:
    """Both tables at the index points they share, in our axis order. No point is interpolated."""
    if tuple(theirs["variables"]) == tuple(ours["variables"]):
        index_1, index_2, values = theirs["index_1"], theirs["index_2"], theirs["values"]
    elif tuple(theirs["variables"]) == tuple(reversed(ours["variables"])):
        index_1, index_2 = theirs["index_2"], theirs["index_1"]
        values = [list(row) for row in zip(*theirs["values"])]
    else:
        return []
    points = []
    for i, x in enumerate(ours["index_1"]):
        for j, y in enumerate(ours["index_2"]):
            row = next((k for k, value in enumerate(index_1) if same_point(value, x)), None)
            column = next((k for k, value in enumerate(index_2) if same_point(value, y)), None)
            if row is not None and column is not None:
                points.append(Point(key, (x, y), values[row][column], ours["values"][i][j]))
    return points


@dataclass
class Comparison:
    points: list[Point]
    only_ours: list[tuple]
    only_theirs: list[tuple]
    apart: list[tuple]


def compare(theirs: dict, ours: dict) -> Comparison:
    """One cell's tables: the common points of every arc both have, and the arcs that are not compared."""
    points, apart = [], []
    for key in sorted(set(theirs) & set(ours)):
        found = common_points(key, theirs[key], ours[key])
        points += found
        if not found:
            apart.append(key)
    return Comparison(points, sorted(set(ours) - set(theirs)), sorted(set(theirs) - set(ours)), apart)


# report

def listed(items: list[str]) -> str:
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def label(key: tuple) -> str:
    return f"{key[0]} from {key[1]} {key[2]} {key[3]}"


def versions_line(versions: dict) -> str:
    return f"charlib {versions['charlib']}, PySpice {versions['PySpice']}, {versions['ngspice']}"


def did(run: Run) -> str:
    """What a run did, as a sentence."""
    found = activity(run.output)
    parts = []
    if found.capacitance:
        parts.append(f"began measuring the input capacitance of {listed(found.capacitance)}")
    for kind, count in found.trials.items():
        parts.append(f"started {count} {kind} trial{'s' if count != 1 else ''}")
    if parts:
        sentence = f"CharLib {' and '.join(parts)}"
        sentence += f", the last printed as `{found.last}`" if found.last else ""
    else:
        sentence = "CharLib ran no simulation that it printed"
    if run.status is None:
        sentence += f", and was stopped by our limit of {run.limit:g} s."
    else:
        sentence += f", then exited with status {run.status}."
    if found.logged:
        shown = found.logged[-LOGGED_LINES:]
        sentence += f" PySpice logged {'this ngspice line' if len(shown) == 1 else 'these ngspice lines'} as " \
                    f"{'an error' if len(shown) == 1 else 'errors'}: {listed([f'`{line}`' for line in shown])}."
    return sentence


def failure(run: Run) -> list[str]:
    lines = traceback_tail(run.output)
    return lines or tail(run.output).splitlines() or ["(no output)"]


def result_cell(run: Run, comparison: Comparison | None) -> str:
    if run.status is None:
        return f"stopped by the limit of {run.limit:g} s"
    if comparison is None:
        if run.status == 0:
            return "exit 0 without a Liberty file"
        return f"`{failure(run)[-1].strip()}`"
    return f"{len(comparison.points)} common points"


def render(commit: str, versions: dict, install: list[str], header: dict, runs: list[Run],
           comparisons: dict[str, Comparison], limit: float = TIME_LIMIT) -> str:
    grid = header["templates"][workspace.DELAY_TEMPLATE]
    corner = workspace.CORNERS[CORNER]
    lines = [
        f"Generated by {GENERATOR} on {commit}.",
        "",
        f"# CharLib beside umsel at {CORNER}",
        "",
        f"CharLib was run on the cells below, from `{cell_list.CELL_LIST}`, each in a process of its own, and "
        f"every table it wrote is set beside the same arc of `{OURS}` at the index points that both tables hold. "
        f"It was given the kit's models (`{MODELS.name}`, section `{corner['section']}`), the kit's `.spiceinit` "
        f"set to one thread, the netlists that umsel converts from the kit's CDL, VDD {corner['vdd']:g} V, "
        f"{corner['temperature']:g} C, the kit's thresholds and the kit's delay grid "
        f"({len(grid['index_1'])} slews from {grid['index_1'][0]:g} to {grid['index_1'][-1]:g} ns, "
        f"{len(grid['index_2'])} loads from {grid['index_2'][0]:g} to {grid['index_2'][-1]:g} pF). "
        f"CharLib has a combinational and a clocked cell form only, so a latch is given as a cell clocked on its "
        f"enable and a clock gate as one clocked on its clock. Each run had a limit of {limit:g} s.",
        "",
    ]
    if comparisons:
        lines += [
            f"Note that CharLib ramps its input over the whole slew, from 0 to 100 % of VDD, where our slews "
            f"are {header['slew_lower_threshold_pct_rise']:g} % to {header['slew_upper_threshold_pct_rise']:g} % "
            f"values, so its delays at one slew are not at the same input edge as ours.",
            "",
        ]
    lines += [
        "## Versions",
        "",
        "| tool | version |",
        "|---|---|",
        f"| charlib | {versions['charlib']} |",
        f"| PySpice | {versions['PySpice']} |",
        f"| ngspice | {versions['ngspice']} (`{', '.join(versions.get('libngspice') or ['?'])}`) |",
        f"| Python | {versions.get('python', '?')} |",
        "",
        f"Both packages were installed from PyPI with `{' '.join(install)}` into a new `python3.11 -m venv`, "
        f"and CharLib drove ngspice through PySpice's shared-library interface, its default. "
        f"Every run below used these versions.",
        "",
        "## Cells",
        "",
        "| cell | exit status | time (s) | result |",
        "|---|---|---|---|",
    ]
    for run in runs:
        status = "none" if run.status is None else str(run.status)
        lines.append(f"| {run.cell} | {status} | {run.seconds:.0f} | "
                     f"{result_cell(run, comparisons.get(run.cell))} |")

    failed = [run for run in runs if run.cell not in comparisons]
    if failed:
        lines += ["", "### Runs without a table", ""]
        for run in failed:
            lines.append(f"{run.cell}: {did(run)}")
            lines.append("")
        groups: dict[tuple[str, ...], list[str]] = {}
        for run in failed:
            groups.setdefault(tuple(failure(run)), []).append(run.cell)
        for text, names in groups.items():
            lines.append(f"The output of {listed(names)} ({versions_line(versions)}) ends with:")
            lines += ["", "```", *text, "```", ""]

    for run in runs:
        comparison = comparisons.get(run.cell)
        if comparison is None:
            continue
        lines += ["", f"### {run.cell}", ""]
        if comparison.points:
            lines += ["| arc | point | CharLib (ns) | umsel (ns) | CharLib - umsel (ps) |", "|---|---|---|---|---|"]
            for point in comparison.points:
                lines.append(f"| {label(point.key)} | ({point.index[0]:g}, {point.index[1]:g}) | "
                             f"{point.theirs:.6g} | {point.ours:.6g} | {point.difference * 1e3:.2f} |")
            lines.append("")
        else:
            lines += ["No arc of CharLib's has an index point in common with ours.", ""]
        for keys, sentence in ((comparison.only_ours, "CharLib wrote no table for"),
                               (comparison.only_theirs, "CharLib wrote tables that we have no arc for"),
                               (comparison.apart, "These tables share no index point with ours")):
            if keys:
                lines += [f"{sentence}: {'; '.join(label(key) for key in keys)}.", ""]
    return "\n".join(lines).rstrip() + "\n"


def git_commit() -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        branch = subprocess.run(["git", "rev-parse", "--abbrev-ref", "HEAD"], capture_output=True, text=True,
                                check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise PeerError(f"cannot read the commit that this run is on ({error})") from None
    text = f"commit {commit.stdout.strip()} of branch {branch.stdout.strip()}"
    return text + (", with uncommitted changes" if changed.stdout.strip() else "")


# the whole run

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m umsel.peer")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--limit", type=float, default=TIME_LIMIT, help="seconds for one CharLib run")
    parser.add_argument("cells", nargs="*", help="cells of the cell list (default: all)")
    arguments = parser.parse_args(argv)

    try:
        commit = git_commit()
        names = arguments.cells or list(cell_list.load())
        header, cells, _ = workspace.prepare(names, CORNER)
        ours = our_tables(OURS)
        models = kit.kit_path() / MODELS
        if not models.is_file():
            raise PeerError(f"the kit's model library {models} does not exist")
        spiceinit = spice.kit_spiceinit()

        WORK.mkdir(parents=True, exist_ok=True)
        venv = (WORK / "venv").resolve()
        print(f"peer: making {WORK / 'venv'} and installing {' '.join(extra_packages())} from PyPI", flush=True)
        install = make_venv(venv, extra_packages(), WORK / "pip.log")
        versions = probe_versions(venv, WORK)
        print(f"peer: {versions_line(versions)}", flush=True)

        runs, comparisons = [], {}
        for name in names:
            folder = WORK / "cells" / name
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            config = charlib_config(cells[name], header, workspace.BUILD / "netlists" / f"{name}.sp",
                                    folder / "results", models)
            (folder / "charlib.yml").write_text(json.dumps(config, indent=2) + "\n")
            (folder / ".spiceinit").write_text(spiceinit)

            run = run_charlib(venv, folder, name, arguments.limit)
            runs.append(run)
            status = "stopped by the time limit" if run.status is None else f"exit {run.status}"
            print(f"peer: {name}: {status} after {run.seconds:.0f} s (log {run.log})", flush=True)
            if run.status == 0 and run.library is not None:
                if not run.library.is_file():
                    raise PeerError(f"{name}: CharLib printed that it wrote {run.library}, which does not exist")
                theirs = read_charlib(run.library)
                if name not in ours:
                    raise PeerError(f"{OURS}: no cell {name}")
                comparisons[name] = compare(theirs.get(name, {}), ours[name])

        text = render(commit, versions, install, header, runs, comparisons, arguments.limit)
        liberty.write_atomic(arguments.out, text)
    except (PeerError, workspace.WorkspaceError, kit.KitError, cell_list.CellError, netlist.NetlistError,
            spice.SpiceError, OSError, subprocess.SubprocessError) as error:
        print(f"peer FAILED: {error}", file=sys.stderr)
        return 1
    ran = sum(run.cell in comparisons for run in runs)
    print(f"peer: wrote {arguments.out}: CharLib wrote tables for {ran} of {len(runs)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
