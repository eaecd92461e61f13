"""Plain setup and hold checks for sg13g2_slgcp_1 against CLK rising, kept apart from umsel.decks and umsel.constraint."""

import argparse
import json
import math
import os
import re
import shlex
import sys
import tempfile
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

if __name__ == "__main__":
    # a run as a script takes umsel from this checkout ahead of any installed copy
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from umsel import kit, netlist, spice

CASES = Path(__file__).parent / "cases" / "gate_plain"
DECK = CASES / "slgcp_gate.sp"
BOUNDARIES = CASES / "boundaries.json"
DEFAULT_LIBRARY = Path(__file__).parent.parent / "liberty" / "umsel_tt.lib"
LIBRARY_VARIABLE = "UMSEL_GATE_LIB"

CELL = "sg13g2_slgcp_1"
PIN = "GATE"
RELATED = "CLK"
CHECKS = {"setup_rising": "setup", "hold_rising": "hold"}
TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
GRID = (0.0186, 0.51636, 1.263, 2.5074)
POINT = (0.0186, 1.263)
POINT_TOLERANCE = 1e-5

VDD = 1.2
NETLIST = "cell.sp"
WAVEFORM = "gclk.txt"

# times in ns
REST = 1.0
REFERENCE_MARGIN = 1.0
REFERENCE_TAIL = 5.0
SLOW_SLEW = 0.5
MISS_STEP = 0.001
RESOLUTION = 0.0001

DELAY_LIMIT = 1.10
BAND = 0.10
HOLD_DELAYS = 2
SETTLE_DELAYS = 10

# the lags are printed as differences, so six digits leave them exact to far below a femtosecond
PLACEMENT_TOLERANCE = 1e-6
END_TOLERANCE = 1e-6


class GatePlainError(Exception):
    pass


# stimulus

def ramp(slew):
    return slew / 0.6


def step(gate_slew, clk_slew):
    return 0.010 if min(gate_slew, clk_slew) >= SLOW_SLEW else 0.005


def reference_offset(gate_slew, clk_slew):
    return ramp(gate_slew) / 2 + ramp(clk_slew) / 2 + REFERENCE_MARGIN


def levels(edge):
    if edge == "rise":
        return 0.0, VDD
    if edge == "fall":
        return VDD, 0.0
    raise GatePlainError(f"GATE edge {edge!r} is neither rise nor fall")


def lead(check, offset):
    """How far GATE crosses 50 % ahead of CLK."""
    if check == "setup":
        return offset
    if check == "hold":
        return -offset
    raise GatePlainError(f"check {check!r} is neither setup nor hold")


def enables(check, edge):
    """True when the latch should end up holding an enable. A setup run stores the new level and a hold run the old one."""
    old, new = levels(edge)
    stored = {"setup": new, "hold": old}.get(check)
    if stored is None:
        raise GatePlainError(f"check {check!r} is neither setup nor hold")
    return stored > 0


def place(gate_slew, clk_slew, ahead):
    """50 % times (tdat, tc) of GATE and CLK, late enough that both stay put for the first REST ns."""
    tc = REST + ramp(gate_slew) / 2 + ramp(clk_slew) / 2 + max(0.0, ahead)
    return tc - ahead, tc


def ramps_end(gate_slew, clk_slew, tdat, tc):
    return max(tdat + ramp(gate_slew) / 2, tc + ramp(clk_slew) / 2)


# deck

def _ns(value):
    return f"{value:.12g}n"


def fill(template, values):
    """Deck text with the named .param values replaced. Every name must be set exactly once."""
    text = template
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s{re.escape(name)}=)\S+", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: match.group(1) + value, text)
        if count != 1:
            raise GatePlainError(f"deck: .param {name} is set {count} times, expected once")
    return text


def render(edge, gate_slew, clk_slew, tdat, tc, stop, template=DECK):
    old, new = levels(edge)
    values = {
        "gate_slew": _ns(gate_slew),
        "clk_slew": _ns(clk_slew),
        "tdat": _ns(tdat),
        "tc": _ns(tc),
        "g_old": f"{old:g}",
        "g_new": f"{new:g}",
        "tstep": _ns(step(gate_slew, clk_slew)),
        "tstop": _ns(stop),
    }
    return fill(Path(template).read_text(encoding="utf-8"), values)


# waveform

def read_waveform(path):
    """Time (ns) and V(GCLK) from an ngspice wrdata file with a header line."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise GatePlainError(f"waveform {path} was not written") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GatePlainError(f"cannot read waveform {path}: {error}") from None

    if not lines or lines[0].split() != ["time", "v(gclk)"]:
        raise GatePlainError(f"{path}: header is not 'time v(gclk)'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise GatePlainError(f"{path} line {number}: expected time and v(gclk), found {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise GatePlainError(f"{path} line {number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise GatePlainError(f"{path}: fewer than two points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise GatePlainError(f"{path}: a value is not finite")
    times, volts = data[:, 0] * 1e9, data[:, 1]
    if np.any(np.diff(times) <= 0):
        raise GatePlainError(f"{path}: time does not increase at every point")
    return times, volts


def value_at(times, volts, time):
    if not times[0] <= time <= times[-1]:
        raise GatePlainError(f"{time:.6g} ns lies outside the run ({times[0]:.6g} to {times[-1]:.6g} ns)")
    return float(np.interp(time, times, volts))


def crossing(times, volts, after):
    """First time V(GCLK) rises through VDD/2, at or after `after` ns."""
    above = volts - VDD / 2
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        if above[index - 1] < 0 <= above[index]:
            fraction = -above[index - 1] / (above[index] - above[index - 1])
            return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return None


def _window(times, volts, start, stop):
    inside = (times > start) & (times <= stop)
    return np.concatenate(([value_at(times, volts, start)], volts[inside]))


def judge(times, volts, check, edge, tc, reference, stop):
    """True when GCLK follows CLK for a stored enable, or stays low for a stored disable."""
    if times[-1] < stop - END_TOLERANCE:
        raise GatePlainError(f"run ended at {times[-1]:.6g} ns, before the judged end {stop:.6g} ns")

    if not enables(check, edge):
        return bool(np.all(_window(times, volts, REST, stop) < BAND * VDD))

    switched = value_at(times, volts, tc + DELAY_LIMIT * reference) > VDD / 2
    held = np.all(_window(times, volts, tc + HOLD_DELAYS * reference, stop) >= (1 - BAND) * VDD)
    return bool(switched and held)


# ngspice

class Bench:
    """Runs at one slew pair, each in its own folder under `root`, against one CLK-to-GCLK reference."""

    def __init__(self, root, gate_slew=POINT[0], clk_slew=POINT[1]):
        self.root = Path(root)
        self.gate_slew = gate_slew
        self.clk_slew = clk_slew
        self.runs = 0
        self.reference = self._reference()

    def _simulate(self, name, edge, tdat, tc, stop):
        folder = self.root / name
        folder.mkdir(parents=True, exist_ok=False)
        netlist.convert(kit.kit_cdl(), CELL, folder / NETLIST)
        text = render(edge, self.gate_slew, self.clk_slew, tdat, tc, stop)
        self.runs += 1
        result = spice.run(spice.Job(name, text, ["gate_lag", "clk_lag"]), folder)
        times, volts = read_waveform(folder / WAVEFORM)

        # stimulus where we asked for it
        where = folder / f"{name}.sp"
        for label, lag in (("GATE", result.values["gate_lag"]), ("CLK", result.values["clk_lag"])):
            if abs(lag * 1e9) > PLACEMENT_TOLERANCE:
                raise GatePlainError(f"{where}: {label} crossed 50 % {lag * 1e12:.4g} ps away from where it was placed")

        # GCLK must be low until CLK starts to rise
        before = value_at(times, volts, tc - ramp(self.clk_slew) / 2)
        if before >= BAND * VDD:
            raise GatePlainError(f"{where}: GCLK is {before:.3g} V before CLK rises")
        return times, volts

    def _reference(self):
        tdat, tc = place(self.gate_slew, self.clk_slew, reference_offset(self.gate_slew, self.clk_slew))
        end = ramps_end(self.gate_slew, self.clk_slew, tdat, tc)
        stop = end + REFERENCE_TAIL
        times, volts = self._simulate("reference", "rise", tdat, tc, stop)

        name = self.root / "reference"
        crossed = crossing(times, volts, tc - ramp(self.clk_slew) / 2)
        if crossed is None:
            raise GatePlainError(f"{name}: GCLK never rose through VDD/2")
        reference = crossed - tc
        if reference <= 0:
            raise GatePlainError(f"{name}: GCLK crossed {-reference * 1000:.4g} ps ahead of CLK")
        if end + SETTLE_DELAYS * reference > stop:
            raise GatePlainError(f"{name}: reference delay {reference:.6g} ns is too long for the {REFERENCE_TAIL:g} ns tail")
        if not judge(times, volts, "setup", "rise", tc, reference, end + SETTLE_DELAYS * reference):
            raise GatePlainError(f"{name}: the reference run itself does not pass")
        return reference

    def passes(self, check, edge, offset):
        tdat, tc = place(self.gate_slew, self.clk_slew, lead(check, offset))
        stop = ramps_end(self.gate_slew, self.clk_slew, tdat, tc) + SETTLE_DELAYS * self.reference
        times, volts = self._simulate(f"{check}_{edge}_{self.runs:02d}", edge, tdat, tc, stop)
        return judge(times, volts, check, edge, tc, self.reference, stop)


def least_passing(passes, low, high, resolution=RESOLUTION):
    """Least offset on the `resolution` grid that passes, given that `low` misses and `high` passes."""
    bottom, top = math.floor(low / resolution), math.ceil(high / resolution)
    if passes(bottom * resolution):
        raise GatePlainError(f"{bottom * resolution:.6g} ns passes, so the boundary lies below the search")
    if not passes(top * resolution):
        raise GatePlainError(f"{top * resolution:.6g} ns does not pass, so the boundary lies above the search")
    while top - bottom > 1:
        middle = (bottom + top) // 2
        if passes(middle * resolution):
            top = middle
        else:
            bottom = middle
    return round(top * resolution, 10)


def boundaries(root, gate_slew, clk_slew):
    """Reference delay and the four boundaries at one slew pair, each searched from minus to plus the reference offset."""
    bench = Bench(root, gate_slew, clk_slew)
    reach = reference_offset(gate_slew, clk_slew)
    found = {"index_1": gate_slew, "index_2": clk_slew, "reference": round(bench.reference, 7)}
    for timing_type, check in CHECKS.items():
        found[timing_type] = {
            table: least_passing(lambda offset: bench.passes(check, edge, offset), -reach, reach)
            for table, edge in TABLES.items()
        }
    found["runs"] = bench.runs
    return found


# written value

def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _one(groups, what, where):
    if not groups:
        raise GatePlainError(f"{where}: no {what}")
    if len(groups) > 1:
        raise GatePlainError(f"{where}: {len(groups)} groups for {what}")
    return groups[0]


def on_grid(value, wanted):
    return math.isclose(value, wanted, rel_tol=POINT_TOLERANCE, abs_tol=0.0)


def library_value(lib_path, timing_type, table, cell=CELL, point=POINT):
    """One constraint entry of pin GATE against CLK in ns, at the grid point (GATE slew, CLK slew)."""
    lib_path = Path(lib_path)
    try:
        text = lib_path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise GatePlainError(f"Liberty file not found: {lib_path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GatePlainError(f"cannot read Liberty file {lib_path}: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise GatePlainError(f"{lib_path}: does not parse: {error}") from None

    where = str(lib_path)
    unit = re.fullmatch(r"1(ns|ps)", str(_plain(library.get("time_unit"))))
    if not unit:
        raise GatePlainError(f"{where}: time_unit {library.get('time_unit')!r} is neither 1ns nor 1ps")
    scale = 1.0 if unit.group(1) == "ns" else 0.001

    cell_group = _one(
        [group for group in library.get_groups("cell") if [_plain(arg) for arg in group.args] == [cell]],
        f"cell {cell}", where)
    where += f", cell {cell}"
    pin_group = _one(
        [group for group in cell_group.get_groups("pin") if [_plain(arg) for arg in group.args] == [PIN]],
        f"pin {PIN}", where)
    where += f", pin {PIN}"
    timing = _one(
        [group for group in pin_group.get_groups("timing")
         if _plain(group.get("related_pin")) == RELATED and _plain(group.get("timing_type")) == timing_type],
        f"{timing_type} timing group related to {RELATED}", where)
    where += f", {timing_type}"
    table_group = _one(timing.get_groups(table), f"{table} table", where)
    where += f", {table}"

    try:
        indexes = [np.ravel(table_group.get_array(key)).astype(float) for key in ("index_1", "index_2")]
        values = np.atleast_2d(table_group.get_array("values")).astype(float)
    except Exception as error:
        raise GatePlainError(f"{where}: index or values missing or garbled ({error})") from None
    if values.shape != (len(indexes[0]), len(indexes[1])):
        raise GatePlainError(f"{where}: values shape {values.shape} does not match the indexes")

    position = []
    for name, index, wanted in zip(("index_1", "index_2"), indexes, point):
        found = [number for number, entry in enumerate(index) if on_grid(entry * scale, wanted)]
        if len(found) != 1:
            raise GatePlainError(f"{where}: {wanted:g} ns is not a point of {name} {[float(entry) for entry in index]}")
        position.append(found[0])
    value = float(values[position[0], position[1]])
    if not math.isfinite(value):
        raise GatePlainError(f"{where}: entry at {point} is not finite")
    return value * scale


def written_value(timing_type, table, environment=None):
    environment = os.environ if environment is None else environment
    return library_value(environment.get(LIBRARY_VARIABLE) or DEFAULT_LIBRARY, timing_type, table)


# recorded boundaries

def read_boundaries(path=BOUNDARIES, point=POINT):
    """The search result at `point` from a file written by `main`."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise GatePlainError(f"boundary file not found: {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GatePlainError(f"cannot read boundary file {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("points"), list):
        raise GatePlainError(f"{path}: expected an object with a list of points")

    def number(entry, key):
        value = entry.get(key) if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GatePlainError(f"{path}: {key} is missing or not a finite number: {value!r}")
        return float(value)

    if data.get("cell") != CELL:
        raise GatePlainError(f"{path}: cell is {data.get('cell')!r}, expected {CELL}")
    matches = [entry for entry in data["points"]
               if on_grid(number(entry, "index_1"), point[0]) and on_grid(number(entry, "index_2"), point[1])]
    entry = _one(matches, f"entry at {point}", str(path))
    return {
        timing_type: {table: number(entry.get(timing_type), table) for table in TABLES}
        for timing_type in CHECKS
    } | {"reference": number(entry, "reference")}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"Search the setup and hold boundaries of {CELL} with the plain deck.")
    parser.add_argument("--point", nargs=2, type=float, action="append", metavar=("GATE_SLEW", "CLK_SLEW"),
                        help="slew pair in ns, one of the grid values each; repeat for more points")
    parser.add_argument("--output", type=Path, default=BOUNDARIES)
    options = parser.parse_args(arguments)

    points = options.point or [POINT]
    for point in points:
        for slew in point:
            if not any(on_grid(slew, value) for value in GRID):
                parser.error(f"{slew:g} ns is not one of the grid values {GRID}")

    command = " ".join(["python3", "tests/gate_plain.py", *map(shlex.quote, arguments or sys.argv[1:])])
    found = []
    with tempfile.TemporaryDirectory(prefix="gate_plain_") as root:
        for number, (gate_slew, clk_slew) in enumerate(points):
            result = boundaries(Path(root) / f"point{number}", gate_slew, clk_slew)
            found.append(result)
            print(json.dumps(result), flush=True)

    record = {"cell": CELL, "command": command, "ngspice": spice.ngspice_version(), "points": found}
    options.output.write_text(json.dumps(record, indent=2) + "\n", encoding="utf-8")


if __name__ == "__main__":
    main()
