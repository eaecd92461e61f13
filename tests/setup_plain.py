"""Plain setup search for sg13g2_dfrbp_1, kept apart from umsel.decks and umsel.constraint."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from umsel import kit, netlist

DECK = Path(__file__).parent / "cases" / "setup_plain" / "dfrbp_setup.sp"
CELL = "sg13g2_dfrbp_1"
NETLIST = "dfrbp.sp"
VDD = 1.2
SLEW_NS = 0.0186

# times in ps
RAMP = SLEW_NS * 1000 / 0.6
STORE_RISE = 100.0
STORE_HIGH = 500.0
STORE_END = STORE_RISE + RAMP + STORE_HIGH + RAMP
CLOCK_MID = 2000.0
REFERENCE_OFFSET = 1000.0
REFERENCE_SETTLE = 2000.0

# With a 1 ps step ngspice 45 stopped this deck with "Timestep too small" at
# the stop time, so we step 3 ps. That moves the reference delays by under 0.05 ps.
STEP = 3.0

# D must not move until the store pulse has gone and CLK has settled low
DATA_GUARD = 100.0

DELAY_LIMIT = 1.10
LEVEL_LIMIT = 0.10
SETTLE_DELAYS = 10

MEASURES = ("q_stored", "qn_stored", "t_clock", "t_q", "t_qn", "q_end", "qn_end")
CROSSINGS = ("t_q", "t_qn")
TIMEOUT = 60


class PlainSetupError(Exception):
    pass


# bisection

def bisect(passes, low=0.0, high=300.0, step=300.0, resolution=0.1, max_moves=10):
    """Smallest passing offset in ps, within resolution above the pass/fail edge."""
    if not passes(high):
        raise PlainSetupError(f"offset {high:g} ps does not pass, so there is no passing end to search from")

    moves = 0
    while passes(low):
        if moves == max_moves:
            raise PlainSetupError(f"every offset down to {low:g} ps passes, no failing offset found")
        high = low
        low -= step
        moves += 1

    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# deck

def _ps(value):
    return f"{value:.3f}p"


def stop_time(offset, settle):
    data_end = CLOCK_MID - offset + RAMP / 2
    return math.ceil((max(CLOCK_MID, data_end) + settle) / 10) * 10


def render(offset, settle, template=DECK):
    """Deck text for one trial, D 50 % crossing `offset` ps ahead of the CLK 50 % crossing."""
    data_mid = CLOCK_MID - offset
    if data_mid - RAMP / 2 < STORE_END + DATA_GUARD:
        raise PlainSetupError(
            f"offset {offset:g} ps starts D before the store pulse has settled "
            f"(D ramp at {data_mid - RAMP / 2:g} ps, store pulse ends at {STORE_END:g} ps)")

    values = {
        "offset_ps": f"{offset:g}",
        "netlist": NETLIST,
        "vdd": f"{VDD:g}",
        "half": f"{VDD / 2:g}",
        "store_rise": _ps(STORE_RISE),
        "store_high": _ps(STORE_RISE + RAMP),
        "store_fall": _ps(STORE_RISE + RAMP + STORE_HIGH),
        "store_low": _ps(STORE_END),
        "clock_start": _ps(CLOCK_MID - RAMP / 2),
        "clock_end": _ps(CLOCK_MID + RAMP / 2),
        "data_start": _ps(data_mid - RAMP / 2),
        "data_end": _ps(data_mid + RAMP / 2),
        "step": _ps(STEP),
        "stop": _ps(stop_time(offset, settle)),
    }
    return Path(template).read_text(encoding="utf-8").format(**values)


# ngspice

def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist.convert(kit.kit_cdl(), CELL, folder / NETLIST)
    spiceinit = kit.kit_path() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise PlainSetupError(f"kit file {spiceinit} does not exist")
    text = spiceinit.read_text(encoding="utf-8")
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n", encoding="utf-8")


def parse(text, where):
    """Measures of one run in seconds and volts. A crossing that never happened is None."""
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        if name in MEASURES:
            if name in values:
                raise PlainSetupError(f"{where}: measure {name} printed twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise PlainSetupError(f"{where}: measure {name} is not a number: {value!r}") from None
            if not math.isfinite(values[name]):
                raise PlainSetupError(f"{where}: measure {name} is not finite: {value!r}")

    failed = set(re.findall(r"^\s*\.meas\w*\s+tran\s+(\w+)\b.*failed!\s*$", text, re.MULTILINE | re.IGNORECASE))
    for name in MEASURES:
        if name in values and name in failed:
            raise PlainSetupError(f"{where}: measure {name} both printed and failed")
        if name in values:
            continue
        if name in CROSSINGS and name in failed:
            values[name] = None
        else:
            raise PlainSetupError(f"{where}: no figure for measure {name}")

    trouble = _trouble(text)
    if trouble:
        raise PlainSetupError(f"{where}: ngspice reports: {trouble}")
    return values


def _trouble(text):
    # a crossing that never came is reported as a measure error, anything else is trouble
    for line in re.findall(r"^.*(?:timestep too small|singular matrix|aborted|error).*$", text, re.MULTILINE | re.IGNORECASE):
        if not re.match(r"\s*Error: measure\s+(t_q|t_qn)\s", line):
            return line.strip()
    return None


def simulate(folder, name, deck_text):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text, encoding="utf-8")
    if shutil.which("ngspice") is None:
        raise PlainSetupError("ngspice is not on PATH")

    environment = dict(os.environ, PDK=kit.KIT)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PlainSetupError(f"{deck}: ngspice ran longer than {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    log.write_text(output, encoding="utf-8")
    if result.returncode != 0:
        trouble = _trouble(output)
        reason = f" ({trouble})" if trouble else ""
        raise PlainSetupError(f"{deck}: ngspice exited with {result.returncode}{reason}, see {log}")
    return parse(output, deck)


# judging a run

def check_stored(values, where):
    if values["q_stored"] > LEVEL_LIMIT * VDD or values["qn_stored"] < (1 - LEVEL_LIMIT) * VDD:
        raise PlainSetupError(
            f"{where}: the store pulse did not leave Q low "
            f"(Q {values['q_stored']:.3g} V, Q_N {values['qn_stored']:.3g} V)")


def delays(values):
    """CLK to Q rise and CLK to Q_N fall in ps, None where the output never crossed."""
    clock = values["t_clock"]
    if abs(clock * 1e12 - CLOCK_MID) > 0.5:
        raise PlainSetupError(f"CLK crossed 50 % at {clock * 1e12:g} ps, expected {CLOCK_MID:g} ps")
    return tuple(
        None if values[name] is None else (values[name] - clock) * 1e12
        for name in CROSSINGS)


def captured(values):
    return values["q_end"] >= (1 - LEVEL_LIMIT) * VDD and values["qn_end"] <= LEVEL_LIMIT * VDD


def judge(values, reference):
    """True when both outputs switch in time and stay switched."""
    for delay, limit in zip(delays(values), reference):
        if delay is None or delay > DELAY_LIMIT * limit:
            return False
    return captured(values)


# search

class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.runs = 0
        prepare(self.folder)
        self.reference = self._reference()
        self.settle = SETTLE_DELAYS * max(self.reference)

    def _run(self, offset, settle):
        name = f"run_{self.runs:02d}"
        self.runs += 1
        values = simulate(self.folder, name, render(offset, settle))
        check_stored(values, self.folder / f"{name}.sp")
        return values

    def _reference(self):
        values = self._run(REFERENCE_OFFSET, REFERENCE_SETTLE)
        reference = delays(values)
        if None in reference or not captured(values):
            raise PlainSetupError(f"reference run with D {REFERENCE_OFFSET:g} ps ahead of CLK did not capture a 1")
        if min(reference) <= 0:
            raise PlainSetupError(f"reference delays {reference} ps are not positive")
        if SETTLE_DELAYS * max(reference) > REFERENCE_SETTLE:
            raise PlainSetupError(
                f"reference delays {reference} ps are too long for the {REFERENCE_SETTLE:g} ps reference run")
        return reference

    def passes(self, offset):
        return judge(self._run(offset, self.settle), self.reference)


def setup_time(folder):
    """Plain setup value in ps and the bench it came from."""
    bench = Bench(folder)
    return bisect(bench.passes), bench


# library

def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _one(groups, what, where):
    if not groups:
        raise PlainSetupError(f"{where}: no {what}")
    if len(groups) > 1:
        raise PlainSetupError(f"{where}: {len(groups)} groups for {what}")
    return groups[0]


def library_constraint(lib_path, cell=CELL, pin="D", related="CLK", timing_type="setup_rising",
                       table="rise_constraint", point=(SLEW_NS, SLEW_NS)):
    """One entry of a constraint table in ps, at an exact grid point (data slew, clock slew) in ns."""
    lib_path = Path(lib_path)
    try:
        text = lib_path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PlainSetupError(f"Liberty file not found: {lib_path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlainSetupError(f"cannot read Liberty file {lib_path}: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise PlainSetupError(f"{lib_path}: does not parse: {error}") from None

    where = str(lib_path)
    unit = re.fullmatch(r"(1|10|100)(ns|ps)", str(_plain(library.get("time_unit"))))
    if not unit:
        raise PlainSetupError(f"{where}: time_unit {library.get('time_unit')!r} is not 1ns, 1ps or similar")
    scale = int(unit.group(1)) * (1000 if unit.group(2) == "ns" else 1)

    cell_group = _one(
        [group for group in library.get_groups("cell") if [_plain(arg) for arg in group.args] == [cell]],
        f"cell {cell}", where)
    where += f", cell {cell}"
    pin_group = _one(
        [group for group in cell_group.get_groups("pin") if [_plain(arg) for arg in group.args] == [pin]],
        f"pin {pin}", where)
    where += f", pin {pin}"
    timing = _one(
        [group for group in pin_group.get_groups("timing")
         if _plain(group.get("related_pin")) == related and _plain(group.get("timing_type")) == timing_type],
        f"{timing_type} timing group related to {related}", where)
    where += f", {timing_type}"
    table_group = _one(timing.get_groups(table), f"{table} table", where)
    where += f", {table}"

    try:
        indexes = [np.ravel(table_group.get_array(key)).astype(float) for key in ("index_1", "index_2")]
        values = np.atleast_2d(table_group.get_array("values")).astype(float)
    except Exception as error:
        raise PlainSetupError(f"{where}: index or values missing or garbled ({error})") from None
    if values.shape != (len(indexes[0]), len(indexes[1])):
        raise PlainSetupError(f"{where}: values shape {values.shape} does not match the indexes")

    position = []
    for index, wanted in zip(indexes, point):
        wanted = wanted * 1000 / scale
        found = np.flatnonzero(np.isclose(index, wanted, rtol=1e-9, atol=0))
        if len(found) != 1:
            raise PlainSetupError(f"{where}: {wanted:g} is not a grid point of {[float(entry) for entry in index]}")
        position.append(int(found[0]))
    value = float(values[position[0], position[1]])
    if not math.isfinite(value):
        raise PlainSetupError(f"{where}: entry at {point} is not finite")
    return value * scale


def agree(plain, library, absolute=2.0, relative=0.02):
    """Both in ps. True within the larger of the absolute and relative bounds."""
    return abs(plain - library) <= max(absolute, relative * abs(library))
