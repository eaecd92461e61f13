"""Plain setup check for sg13g2_dlhq_1 against GATE falling, kept apart from umsel.decks and umsel.constraint."""

import json
import math
import os
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from umsel import kit, netlist, spice

DECK = Path(__file__).parent / "cases" / "latch_plain" / "dlhq_setup.sp"
DEFAULT_LIBRARY = Path(__file__).parent.parent / "liberty" / "umsel_tt.lib"
LIBRARY_VARIABLE = "UMSEL_LATCH_LIB"
POINT_VARIABLE = "UMSEL_LATCH_POINT"

CELL = "sg13g2_dlhq_1"
PIN = "D"
RELATED = "GATE"
TIMING_TYPE = "setup_falling"
TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
POINT = (0.0186, 0.0186)
POINT_TOLERANCE = 1e-5

VDD = 1.2
NETLIST = "cell.sp"
WAVEFORM = "q.txt"

# times in ns
GATE_HIGH = 1.0
REFERENCE_MARGIN = 1.0
REFERENCE_TAIL = 3.0
SLOW_SLEW = 0.5
MISS_STEP = 0.001

DELAY_LIMIT = 1.10
BAND = 0.10
HOLD_DELAYS = 2
SETTLE_DELAYS = 10

# .meas prints six digits, so a 1 ns crossing is only known to 5 fs
PLACEMENT_TOLERANCE = 1e-5
END_TOLERANCE = 1e-6


class LatchPlainError(Exception):
    pass


# stimulus

def ramp(slew):
    return slew / 0.6


def step(data_slew, gate_slew):
    return 0.010 if min(data_slew, gate_slew) >= SLOW_SLEW else 0.005


def reference_offset(data_slew, gate_slew):
    return ramp(data_slew) / 2 + ramp(gate_slew) / 2 + REFERENCE_MARGIN


def data_time(data_slew, gate_slew, offset):
    """50 % time of D, late enough that both D and GATE stay put for the first GATE_HIGH ns."""
    return GATE_HIGH + ramp(data_slew) / 2 + ramp(gate_slew) / 2 + max(0.0, -offset)


def ramps_end(data_slew, gate_slew, tdat, offset):
    return max(tdat + ramp(data_slew) / 2, tdat + offset + ramp(gate_slew) / 2)


def levels(edge):
    if edge == "rise":
        return 0.0, VDD
    if edge == "fall":
        return VDD, 0.0
    raise LatchPlainError(f"data edge {edge!r} is neither rise nor fall")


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
            raise LatchPlainError(f"deck: .param {name} is set {count} times, expected once")
    return text


def render(edge, data_slew, gate_slew, tdat, offset, stop, template=DECK):
    old, new = levels(edge)
    values = {
        "data_slew": _ns(data_slew),
        "gate_slew": _ns(gate_slew),
        "tdat": _ns(tdat),
        "offset": _ns(offset),
        "d_old": f"{old:g}",
        "d_new": f"{new:g}",
        "tstep": _ns(step(data_slew, gate_slew)),
        "tstop": _ns(stop),
    }
    return fill(Path(template).read_text(encoding="utf-8"), values)


# waveform

def read_waveform(path):
    """Time (ns) and V(Q) from an ngspice wrdata file with a header line."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise LatchPlainError(f"waveform {path} was not written") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LatchPlainError(f"cannot read waveform {path}: {error}") from None

    if not lines or lines[0].split() != ["time", "v(q)"]:
        raise LatchPlainError(f"{path}: header is not 'time v(q)'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise LatchPlainError(f"{path} line {number}: expected time and v(q), found {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LatchPlainError(f"{path} line {number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise LatchPlainError(f"{path}: fewer than two points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LatchPlainError(f"{path}: a value is not finite")
    times, volts = data[:, 0] * 1e9, data[:, 1]
    if np.any(np.diff(times) <= 0):
        raise LatchPlainError(f"{path}: time does not increase at every point")
    return times, volts


def _value_at(times, volts, time):
    if not times[0] <= time <= times[-1]:
        raise LatchPlainError(f"{time:.6g} ns lies outside the run ({times[0]:.6g} to {times[-1]:.6g} ns)")
    return float(np.interp(time, times, volts))


def crossing(times, volts, edge, after):
    """First time V(Q) crosses VDD/2 towards the new level, at or after `after` ns."""
    old, new = levels(edge)
    sign = 1.0 if new > old else -1.0
    above = sign * (volts - VDD / 2)
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        if above[index - 1] < 0 <= above[index]:
            fraction = -above[index - 1] / (above[index] - above[index - 1])
            return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return None


def judge(times, volts, edge, tdat, tc, reference, stop):
    """True when Q is past VDD/2 by tdat + 1.10 ref and stays within the band from max(tdat, tc) + 2 ref."""
    old, new = levels(edge)
    if times[-1] < stop - END_TOLERANCE:
        raise LatchPlainError(f"run ended at {times[-1]:.6g} ns, before the judged end {stop:.6g} ns")

    late = _value_at(times, volts, tdat + DELAY_LIMIT * reference)
    switched = late > VDD / 2 if new > old else late < VDD / 2

    start = max(tdat, tc) + HOLD_DELAYS * reference
    inside = (times > start) & (times <= stop)
    window = np.concatenate(([_value_at(times, volts, start)], volts[inside]))
    held = bool(np.all(np.abs(window - new) <= BAND * VDD))
    return switched and held


# ngspice

class Bench:
    """Runs of one data edge and slew pair, each in its own folder under `root`."""

    def __init__(self, root, edge, data_slew=POINT[0], gate_slew=POINT[1]):
        self.old, self.new = levels(edge)
        self.root = Path(root)
        self.edge = edge
        self.data_slew = data_slew
        self.gate_slew = gate_slew
        self.runs = 0
        self.reference = self._reference()

    def _simulate(self, name, tdat, offset, stop):
        folder = self.root / name
        folder.mkdir(parents=True, exist_ok=False)
        netlist.convert(kit.kit_cdl(), CELL, folder / NETLIST)
        text = render(self.edge, self.data_slew, self.gate_slew, tdat, offset, stop)
        self.runs += 1
        result = spice.run(spice.Job(name, text, ["data_mid", "gate_mid"]), folder)
        times, volts = read_waveform(folder / WAVEFORM)

        # stimulus where we asked for it
        where = folder / f"{name}.sp"
        for label, measured, wanted in (
            ("D", result.values["data_mid"] * 1e9, tdat),
            ("GATE", result.values["gate_mid"] * 1e9, tdat + offset),
        ):
            if abs(measured - wanted) > PLACEMENT_TOLERANCE:
                raise LatchPlainError(f"{where}: {label} crossed 50 % at {measured:.7g} ns, expected {wanted:.7g} ns")

        # Q must hold the old level when D starts to move
        start = _value_at(times, volts, tdat - ramp(self.data_slew) / 2)
        if abs(start - self.old) > BAND * VDD:
            raise LatchPlainError(f"{where}: Q is {start:.3g} V when D starts to move, not the old level {self.old:g} V")
        return times, volts

    def _reference(self):
        offset = reference_offset(self.data_slew, self.gate_slew)
        tdat = data_time(self.data_slew, self.gate_slew, offset)
        end = ramps_end(self.data_slew, self.gate_slew, tdat, offset)
        stop = end + REFERENCE_TAIL
        times, volts = self._simulate(f"reference_{self.edge}", tdat, offset, stop)

        name = self.root / f"reference_{self.edge}"
        crossed = crossing(times, volts, self.edge, tdat - ramp(self.data_slew) / 2)
        if crossed is None:
            raise LatchPlainError(f"{name}: Q never crossed VDD/2 towards the new level")
        reference = crossed - tdat
        if reference <= 0:
            raise LatchPlainError(f"{name}: Q crossed {-reference * 1000:.4g} ps ahead of D")
        if end + SETTLE_DELAYS * reference > stop:
            raise LatchPlainError(f"{name}: reference delay {reference:.6g} ns is too long for the {REFERENCE_TAIL:g} ns tail")
        if not judge(times, volts, self.edge, tdat, tdat + offset, reference, end + SETTLE_DELAYS * reference):
            raise LatchPlainError(f"{name}: the reference run itself does not pass")
        return reference

    def passes(self, offset):
        tdat = data_time(self.data_slew, self.gate_slew, offset)
        stop = ramps_end(self.data_slew, self.gate_slew, tdat, offset) + SETTLE_DELAYS * self.reference
        times, volts = self._simulate(f"check_{self.edge}_{self.runs:02d}", tdat, offset, stop)
        return judge(times, volts, self.edge, tdat, tdat + offset, self.reference, stop)


# written value

def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _one(groups, what, where):
    if not groups:
        raise LatchPlainError(f"{where}: no {what}")
    if len(groups) > 1:
        raise LatchPlainError(f"{where}: {len(groups)} groups for {what}")
    return groups[0]


def on_grid(value, wanted):
    return math.isclose(value, wanted, rel_tol=POINT_TOLERANCE, abs_tol=0.0)


def library_value(lib_path, table, cell=CELL, point=POINT):
    """One setup_falling entry of pin D against GATE in ns, at the grid point (data slew, GATE slew)."""
    lib_path = Path(lib_path)
    try:
        text = lib_path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LatchPlainError(f"Liberty file not found: {lib_path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LatchPlainError(f"cannot read Liberty file {lib_path}: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LatchPlainError(f"{lib_path}: does not parse: {error}") from None

    where = str(lib_path)
    unit = re.fullmatch(r"1(ns|ps)", str(_plain(library.get("time_unit"))))
    if not unit:
        raise LatchPlainError(f"{where}: time_unit {library.get('time_unit')!r} is neither 1ns nor 1ps")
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
         if _plain(group.get("related_pin")) == RELATED and _plain(group.get("timing_type")) == TIMING_TYPE],
        f"{TIMING_TYPE} timing group related to {RELATED}", where)
    where += f", {TIMING_TYPE}"
    table_group = _one(timing.get_groups(table), f"{table} table", where)
    where += f", {table}"

    try:
        indexes = [np.ravel(table_group.get_array(key)).astype(float) for key in ("index_1", "index_2")]
        values = np.atleast_2d(table_group.get_array("values")).astype(float)
    except Exception as error:
        raise LatchPlainError(f"{where}: index or values missing or garbled ({error})") from None
    if values.shape != (len(indexes[0]), len(indexes[1])):
        raise LatchPlainError(f"{where}: values shape {values.shape} does not match the indexes")

    position = []
    for name, index, wanted in zip(("index_1", "index_2"), indexes, point):
        found = [number for number, entry in enumerate(index) if on_grid(entry * scale, wanted)]
        if len(found) != 1:
            raise LatchPlainError(f"{where}: {wanted:g} ns is not a point of {name} {[float(entry) for entry in index]}")
        position.append(found[0])
    value = float(values[position[0], position[1]])
    if not math.isfinite(value):
        raise LatchPlainError(f"{where}: entry at {point} is not finite")
    return value * scale


def point_value(path, table, cell=CELL, point=POINT):
    """The setup value in ns from a point file such as {"cell": ..., "index_1": ..., "index_2": ..., table: v}."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise LatchPlainError(f"point file not found: {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LatchPlainError(f"cannot read point file {path}: {error}") from None
    if not isinstance(data, dict):
        raise LatchPlainError(f"{path}: expected a JSON object")

    def number(key):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LatchPlainError(f"{path}: {key} is missing or not a finite number: {value!r}")
        return float(value)

    if data.get("cell") != cell:
        raise LatchPlainError(f"{path}: cell is {data.get('cell')!r}, expected {cell}")
    for key, wanted in zip(("index_1", "index_2"), point):
        if not on_grid(number(key), wanted):
            raise LatchPlainError(f"{path}: {key} is {data[key]}, expected {wanted:g}")
    return number(table)


def written_value(table, environment=None):
    environment = os.environ if environment is None else environment
    point_file = environment.get(POINT_VARIABLE)
    if point_file:
        return point_value(point_file, table)
    return library_value(environment.get(LIBRARY_VARIABLE) or DEFAULT_LIBRARY, table)
