"""Liberty writer: library header, one file per cell, and the merge into one library."""

import argparse
import math
import numbers
import os
import re
import sys
import tempfile
from pathlib import Path

import jinja2
import numpy as np


class LibertyError(Exception):
    pass


NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
UNIT = re.compile(r"1(0|00)?[a-zA-Z]+")

DELAY_TYPES = {"combinational", "rising_edge", "falling_edge", "clear", "preset"}
CONSTRAINT_TYPES = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "min_pulse_width",
}
SENSES = {"positive_unate", "negative_unate", "non_unate"}
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")

PIN_KEYS = {"name", "direction", "clock", "function", "capacitance", "rise_capacitance", "fall_capacitance",
            "clock_gate", "nextstate_type"}
# what a flip-flop's next_state takes from an input, as scan insertion reads it
NEXTSTATE_TYPES = {"data", "preset", "clear", "load", "scan_in", "scan_enable"}
# a clock-gating cell names the role of each pin
CLOCK_GATE_ROLES = {"clock": "input", "enable": "input", "test": "input", "out": "output"}
CLOCK_GATING_TYPES = {"latch_posedge_precontrol", "latch_posedge", "latch_negedge", "latch_negedge_precontrol"}
INPUT_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
TIMING_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "when", "sdf_cond", "tables"}
CELL_KEYS = {"name", "area", "footprint", "dont_touch", "dont_use", "pins", "ff", "latch", "timing", "leakage",
             "clock_gating_integrated_cell", "test_cell"}

# Every table names the template of its own shape, because ABC's reader stops on a table whose
# index sizes differ from its template's. The variables follow the table's family.
TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
}
TEMPLATE_NAME = re.compile(r"(%s)_(\d+)(?:x(\d+))?" % "|".join(TEMPLATE_VARIABLES))
SEQUENTIAL_KEYS = {
    "ff": ("clocked_on", "next_state"),
    "latch": ("enable", "data_in"),
}
SEQUENTIAL_OPTIONAL = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
CLEAR_PRESET_VARS = ("clear_preset_var1", "clear_preset_var2")
# Liberty also allows N, T and X, but a measured level is low or high
CLEAR_PRESET_LEVELS = ("L", "H")

# a scan cell's test_cell group, as DFT tools read it
TEST_CELL_KEYS = {"pins", "ff"}
TEST_PIN_KEYS = {"name", "direction", "function", "signal_type"}
SIGNAL_TYPES = {
    "input": {"test_scan_in", "test_scan_in_inverted", "test_scan_enable", "test_scan_enable_inverted",
              "test_scan_clock", "test_scan_clock_a", "test_scan_clock_b", "test_clock"},
    "output": {"test_scan_out", "test_scan_out_inverted"},
}
# a scan chain needs one pin of each of these roles, in either polarity
SCAN_ROLES = ("test_scan_in", "test_scan_enable", "test_scan_out")

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
    autoescape=False,
)


# value checks

def require(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected a mapping, got {type(mapping).__name__}")
    if key not in mapping or mapping[key] is None:
        raise LibertyError(f"{where}: missing required field '{key}'")
    return mapping[key]


def reject_unknown(mapping, allowed, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected a mapping, got {type(mapping).__name__}")
    unknown = sorted(set(mapping) - set(allowed))
    if unknown:
        raise LibertyError(f"{where}: unknown field(s) {', '.join(unknown)}")


def number(value, where, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LibertyError(f"{where}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{where}: non-finite value {value}")
    if positive and value <= 0:
        raise LibertyError(f"{where}: must be greater than 0, got {value}")
    if nonnegative and value < 0:
        raise LibertyError(f"{where}: must not be negative, got {value}")
    return value


def name(value, where):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise LibertyError(f"{where}: not a valid Liberty name: {value!r}")
    return value


def text(value, where):
    # Expressions go out quoted, so a quote, backslash or newline would break the group.
    if not isinstance(value, str) or not value.strip() or re.search(r'["\\\n]', value):
        raise LibertyError(f"{where}: not a usable expression: {value!r}")
    return value


def fmt(value):
    # Adding 0.0 turns -0.0 into 0.
    return f"{value + 0.0:.6g}"


def vector(values, where):
    try:
        array = None if isinstance(values, str) else np.asarray(values)
    except ValueError:
        array = None
    if array is None or array.ndim != 1 or array.size == 0 or array.dtype.kind not in "iuf":
        raise LibertyError(f"{where}: expected a non-empty list of numbers")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"{where}: non-finite value in {array.tolist()}")
    steps = np.diff(array)
    if np.any(steps <= 0):
        position = int(np.argmax(steps <= 0))
        raise LibertyError(
            f"{where}: index must be strictly increasing, "
            f"entry {position + 1} ({array[position + 1]:g}) follows {array[position]:g}")
    return array


def table(data, where):
    reject_unknown(data, {"index_1", "index_2", "values"}, where)
    index_1 = vector(require(data, "index_1", where), f"{where}.index_1")
    index_2 = None
    if "index_2" in data:
        index_2 = vector(data["index_2"], f"{where}.index_2")

    raw = require(data, "values", where)
    try:
        values = np.asarray(raw)
    except ValueError as error:
        raise LibertyError(f"{where}.values: ragged rows ({error})") from None
    if values.dtype.kind not in "iuf":
        raise LibertyError(f"{where}.values: expected numbers only")
    shape = (len(index_1),) if index_2 is None else (len(index_1), len(index_2))
    if values.shape != shape:
        raise LibertyError(
            f"{where}.values: shape {values.shape} does not match the index lengths {shape}")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        bad = tuple(int(i) for i in np.argwhere(~np.isfinite(values))[0])
        raise LibertyError(f"{where}.values: non-finite value at {bad}")

    rows = values.reshape(1, -1) if index_2 is None else values
    return {
        "shape": shape,
        "largest": (float(index_1[-1]), None if index_2 is None else float(index_2[-1])),
        "smallest": (float(index_1[0]), None if index_2 is None else float(index_2[0])),
        "index_1": ", ".join(fmt(v) for v in index_1),
        "index_2": None if index_2 is None else ", ".join(fmt(v) for v in index_2),
        "rows": [", ".join(fmt(v) for v in row) for row in rows],
    }


# header

def operating_conditions_name(corner):
    vdd = f"{corner['vdd']:.2f}".replace(".", "p")
    temperature = corner["temperature"]
    if float(temperature).is_integer():
        temperature = str(int(temperature))
    else:
        temperature = fmt(temperature).replace(".", "p")
    return f"{corner['process']}_{vdd}V_{temperature.replace('-', 'm')}C"


def header_context(header, corner, library_name, generator):
    where = "header"
    if not isinstance(generator, str) or not generator.strip() or "*/" in generator or "\n" in generator:
        raise LibertyError(f"generator: not usable in a comment: {generator!r}")
    name(library_name, "library_name")

    units = {}
    for key in UNITS:
        unit = require(header, key, where)
        if not isinstance(unit, str) or not UNIT.fullmatch(unit):
            raise LibertyError(f"{where}.{key}: not a Liberty unit: {unit!r}")
        units[key] = unit
    load = require(header, "capacitive_load_unit", where)
    if not isinstance(load, (list, tuple)) or len(load) != 2 or load[1] not in ("pf", "ff"):
        raise LibertyError(f"{where}.capacitive_load_unit: expected [scale, 'pf' or 'ff'], got {load!r}")
    load_scale = number(load[0], f"{where}.capacitive_load_unit", positive=True)

    thresholds = {}
    for key in THRESHOLDS:
        value = number(require(header, key, where), f"{where}.{key}")
        if not 0 < value < 100:
            raise LibertyError(f"{where}.{key}: must lie between 0 and 100 %, got {value:g}")
        thresholds[key] = fmt(value)
    derate = number(require(header, "slew_derate_from_library", where),
                    f"{where}.slew_derate_from_library", positive=True)
    nom_process = number(require(header, "nom_process", where), f"{where}.nom_process", positive=True)

    # Take the nominal point and operating conditions from the simulated corner, not from the kit
    # header, so the library states the conditions its numbers were measured at.
    where_corner = "corner"
    process = require(corner, "process", where_corner)
    name(process, f"{where_corner}.process")
    vdd = number(require(corner, "vdd", where_corner), f"{where_corner}.vdd", positive=True)
    temperature = number(require(corner, "temperature", where_corner), f"{where_corner}.temperature")

    return {
        "generator": generator,
        "library": library_name,
        "units": units,
        "load_scale": fmt(load_scale),
        "load_unit": load[1],
        "thresholds": thresholds,
        "slew_derate": fmt(derate),
        "nom_process": fmt(nom_process),
        "nom_voltage": fmt(vdd),
        "nom_temperature": fmt(temperature),
        "operating_conditions": operating_conditions_name(
            {"process": process, "vdd": vdd, "temperature": temperature}),
    }


# cell

def pin_context(pin, where):
    reject_unknown(pin, PIN_KEYS, where)
    pin_name = name(require(pin, "name", where), f"{where}.name")
    where = f"{where} ({pin_name})"
    direction = require(pin, "direction", where)
    context = {"name": pin_name, "direction": direction, "clock": False, "function": None,
               "capacitances": [], "timing": [], "clock_gate": None, "nextstate_type": None, "limits": []}
    if "clock_gate" in pin:
        role = pin["clock_gate"]
        if CLOCK_GATE_ROLES.get(role) != direction:
            raise LibertyError(f"{where}.clock_gate: {role!r} is no clock-gating role of an {direction} pin")
        context["clock_gate"] = role

    if direction == "input":
        if "function" in pin:
            raise LibertyError(f"{where}: an input pin has no function")
        clock = pin.get("clock", False)
        if not isinstance(clock, bool):
            raise LibertyError(f"{where}.clock: expected true or false, got {clock!r}")
        context["clock"] = clock
        if "nextstate_type" in pin:
            kind = pin["nextstate_type"]
            if not isinstance(kind, str) or kind not in NEXTSTATE_TYPES:
                raise LibertyError(f"{where}.nextstate_type: unknown type {kind!r}")
            context["nextstate_type"] = kind
        for key in INPUT_CAPACITANCES:
            value = number(require(pin, key, where), f"{where}.{key}", positive=True)
            context["capacitances"].append((key, fmt(value)))
    elif direction == "output":
        for key in ("clock", "nextstate_type", *INPUT_CAPACITANCES):
            if key in pin:
                raise LibertyError(f"{where}: '{key}' is only written for input pins")
        context["function"] = text(require(pin, "function", where), f"{where}.function")
    else:
        raise LibertyError(f"{where}.direction: expected input or output, got {direction!r}")
    return context


def timing_context(arc, pins, where):
    reject_unknown(arc, TIMING_KEYS, where)
    pin_name = name(require(arc, "pin", where), f"{where}.pin")
    related = name(require(arc, "related_pin", where), f"{where}.related_pin")
    timing_type = name(require(arc, "timing_type", where), f"{where}.timing_type")
    where = f"{where} ({pin_name} from {related}, {timing_type})"
    if pin_name not in pins:
        raise LibertyError(f"{where}: pin {pin_name!r} is not a pin of the cell")
    if related not in pins:
        raise LibertyError(f"{where}: related pin {related!r} is not a pin of the cell")
    if pins[related]["direction"] != "input":
        raise LibertyError(f"{where}: related pin {related!r} is not an input")

    if timing_type in DELAY_TYPES:
        allowed = DELAY_TABLES
        if pins[pin_name]["direction"] != "output":
            raise LibertyError(f"{where}: a delay arc must end on an output pin")
        sense = require(arc, "timing_sense", where)
        if not isinstance(sense, str) or sense not in SENSES:
            raise LibertyError(f"{where}.timing_sense: unknown sense {sense!r}")
    elif timing_type in CONSTRAINT_TYPES:
        allowed = CONSTRAINT_TABLES
        if pins[pin_name]["direction"] != "input":
            raise LibertyError(f"{where}: a constraint arc must end on an input pin")
        if "timing_sense" in arc:
            raise LibertyError(f"{where}: a constraint arc carries no timing_sense")
        sense = None
    else:
        raise LibertyError(f"{where}.timing_type: unknown timing type {timing_type!r}")

    family = "delay" if timing_type in DELAY_TYPES else "constraint"
    tables = require(arc, "tables", where)
    if not isinstance(tables, dict) or not tables:
        raise LibertyError(f"{where}.tables: no tables given")
    reject_unknown(tables, allowed, f"{where}.tables")
    # STA needs an output slew for every edge it has a delay for, and the other way round.
    for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        if (delay in tables) != (slew in tables):
            raise LibertyError(f"{where}.tables: {delay} and {slew} must be given together")

    when = sdf_cond = None
    if "when" in arc:
        when = text(arc["when"], f"{where}.when")
    if "sdf_cond" in arc:
        if when is None:
            raise LibertyError(f"{where}: sdf_cond is written only beside a when")
        sdf_cond = text(arc["sdf_cond"], f"{where}.sdf_cond")

    return {
        "related_pin": related,
        "timing_type": timing_type,
        "timing_sense": sense,
        "when": when,
        "sdf_cond": sdf_cond,
        "tables": [shaped(family, table(tables[kind], f"{where}.{kind}"), kind)
                   for kind in allowed if kind in tables],
    }


def shaped(family, written, kind):
    written["kind"] = kind
    written["template"] = f"{family}_" + "x".join(str(size) for size in written["shape"])
    return written


def design_rule_limits(pins):
    """max_transition of each input, and min_capacitance and max_capacitance of each output: the
    largest slew, and the smallest and largest load, that the pin's own tables were characterised at."""
    slews = {pin: [] for pin, context in pins.items() if context["direction"] == "input"}
    loads = {pin: [] for pin, context in pins.items() if context["direction"] == "output"}
    for pin, context in pins.items():
        for arc in context["timing"]:
            for written in arc["tables"]:
                first, second = written["largest"]
                if arc["timing_type"] in DELAY_TYPES:
                    slews[arc["related_pin"]].append(first)
                    if second is not None:
                        loads[pin] += [written["smallest"][1], second]
                else:
                    slews[pin].append(first)
                    if second is not None:
                        slews[arc["related_pin"]].append(second)
    for pin, found in slews.items():
        if found:
            pins[pin]["limits"].append(("max_transition", fmt(max(found))))
    for pin, found in loads.items():
        if found:
            pins[pin]["limits"] += [("min_capacitance", fmt(min(found))), ("max_capacitance", fmt(max(found)))]


def sequential_context(kind, data, where):
    required = SEQUENTIAL_KEYS[kind]
    reject_unknown(data, {"state", *required, *SEQUENTIAL_OPTIONAL}, where)
    state = require(data, "state", where)
    if not isinstance(state, (list, tuple)) or len(state) != 2:
        raise LibertyError(f"{where}.state: expected two state variables, got {state!r}")

    # expressions go out quoted, the clear_preset_var levels bare
    attributes = [(key, f'"{text(require(data, key, where), f"{where}.{key}")}"') for key in required]
    for key in SEQUENTIAL_OPTIONAL:
        if key not in data:
            continue
        if key not in CLEAR_PRESET_VARS:
            attributes.append((key, f'"{text(data[key], f"{where}.{key}")}"'))
        elif data[key] not in CLEAR_PRESET_LEVELS:
            raise LibertyError(f"{where}.{key}: expected L or H, got {data[key]!r}")
        else:
            attributes.append((key, data[key]))
    given = [key for key in CLEAR_PRESET_VARS if key in data]
    if given and (len(given) != 2 or "clear" not in data or "preset" not in data):
        raise LibertyError(f"{where}: clear_preset_var1 and clear_preset_var2 go together, with clear and preset")
    return {
        "kind": kind,
        "state": [name(variable, f"{where}.state") for variable in state],
        "attributes": attributes,
    }


def test_cell_context(data, pins, sequential, where):
    reject_unknown(data, TEST_CELL_KEYS, where)
    ff = sequential_context("ff", require(data, "ff", where), f"{where}.ff")
    cell_ff = next((group for group in sequential if group["kind"] == "ff"), None)
    if cell_ff is None:
        raise LibertyError(f"{where}: a test_cell needs the cell's own ff group")
    if ff["state"] != cell_ff["state"]:
        raise LibertyError(f"{where}.ff.state: {ff['state']} differs from the cell's ff {cell_ff['state']}")
    own, functional = dict(ff["attributes"]), dict(cell_ff["attributes"])
    for key in ("clocked_on", *SEQUENTIAL_OPTIONAL):
        if own.get(key) != functional.get(key):
            raise LibertyError(f"{where}.ff.{key}: {own.get(key)} differs from the cell's ff {functional.get(key)}")

    given = require(data, "pins", where)
    if not isinstance(given, list) or not given:
        raise LibertyError(f"{where}.pins: no pins given")
    found = {}
    for position, pin in enumerate(given):
        where_pin = f"{where}.pins[{position}]"
        reject_unknown(pin, TEST_PIN_KEYS, where_pin)
        pin_name = name(require(pin, "name", where_pin), f"{where_pin}.name")
        where_pin = f"{where_pin} ({pin_name})"
        if pin_name not in pins:
            raise LibertyError(f"{where_pin}: not a pin of the cell")
        if pin_name in found:
            raise LibertyError(f"{where}: pin {pin_name} is given twice")
        direction = require(pin, "direction", where_pin)
        if direction != pins[pin_name]["direction"]:
            raise LibertyError(f"{where_pin}.direction: {direction!r}, but the cell's pin is an "
                               f"{pins[pin_name]['direction']}")
        function = None
        if direction == "output":
            function = require(pin, "function", where_pin)
            if function not in ff["state"] or function != pins[pin_name]["function"]:
                raise LibertyError(f"{where_pin}.function: {function!r} is not the cell's own "
                                   f"{pins[pin_name]['function']!r}, one of {ff['state']}")
        elif "function" in pin:
            raise LibertyError(f"{where_pin}: an input pin has no function")
        signal = pin.get("signal_type")
        if signal is not None and (not isinstance(signal, str) or signal not in SIGNAL_TYPES[direction]):
            raise LibertyError(f"{where_pin}.signal_type: {signal!r} is no test signal of an {direction} pin")
        found[pin_name] = {"name": pin_name, "direction": direction, "function": function, "signal_type": signal}

    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise LibertyError(f"{where}: no pin group for {', '.join(missing)}")
    signals = [pin["signal_type"] for pin in found.values() if pin["signal_type"]]
    repeated = sorted({signal for signal in signals if signals.count(signal) > 1})
    if repeated:
        raise LibertyError(f"{where}: {', '.join(repeated)} given on more than one pin")
    for role in SCAN_ROLES:
        count = sum(signal in (role, f"{role}_inverted") for signal in signals)
        if count != 1 and not (role == "test_scan_out" and count == 2):
            raise LibertyError(f"{where}: {count} pins carry {role} or {role}_inverted")

    # the test ff stores the functional data, so it names no pin with a test role
    for word in NAME.findall(own["next_state"]):
        if word not in found or found[word]["direction"] != "input" or found[word]["signal_type"]:
            raise LibertyError(f"{where}.ff.next_state: {word} is no functional input of the test_cell")
    return {"pins": list(found.values()), "ff": ff}


def cell_context(cell):
    where = "cell"
    reject_unknown(cell, CELL_KEYS, where)
    cell_name = name(require(cell, "name", where), f"{where}.name")
    where = f"cell {cell_name}"
    area = number(require(cell, "area", where), f"{where}.area", positive=True)

    pin_list = require(cell, "pins", where)
    if not isinstance(pin_list, list) or not pin_list:
        raise LibertyError(f"{where}.pins: no pins given")
    pins = {}
    for position, pin in enumerate(pin_list):
        context = pin_context(pin, f"{where}.pins[{position}]")
        if context["name"] in pins:
            raise LibertyError(f"{where}: pin {context['name']} is given twice")
        pins[context["name"]] = context

    arcs = cell.get("timing", [])
    if not isinstance(arcs, list):
        raise LibertyError(f"{where}.timing: expected a list of timing arcs")
    for position, arc in enumerate(arcs):
        context = timing_context(arc, pins, f"{where}.timing[{position}]")
        pins[arc["pin"]]["timing"].append(context)
    design_rule_limits(pins)

    footprint = None
    if cell.get("footprint") is not None:
        footprint = text(cell["footprint"], f"{where}.footprint")
    marks = {}
    for key in ("dont_touch", "dont_use"):
        marks[key] = cell.get(key, False)
        if not isinstance(marks[key], bool):
            raise LibertyError(f"{where}.{key}: expected true or false, got {marks[key]!r}")

    sequential = [sequential_context(kind, cell[kind], f"{where}.{kind}")
                  for kind in ("ff", "latch") if cell.get(kind) is not None]

    leakage = None
    if cell.get("leakage") is not None:
        data = cell["leakage"]
        where_leakage = f"{where}.leakage"
        reject_unknown(data, {"cell_leakage_power", "states"}, where_leakage)
        total = number(require(data, "cell_leakage_power", where_leakage),
                       f"{where_leakage}.cell_leakage_power", nonnegative=True)
        given = data.get("states", [])
        if not isinstance(given, list):
            raise LibertyError(f"{where_leakage}.states: expected a list of states")
        states = []
        for position, state in enumerate(given):
            where_state = f"{where_leakage}.states[{position}]"
            reject_unknown(state, {"when", "value"}, where_state)
            states.append({
                "when": text(require(state, "when", where_state), f"{where_state}.when"),
                "value": fmt(number(require(state, "value", where_state), f"{where_state}.value",
                                    nonnegative=True)),
            })
        leakage = {"total": fmt(total), "states": states}

    gating = cell.get("clock_gating_integrated_cell")
    if gating is not None:
        if gating not in CLOCK_GATING_TYPES:
            raise LibertyError(f"{where}.clock_gating_integrated_cell: unknown type {gating!r}")
        roles = sorted(pin["clock_gate"] for pin in pins.values() if pin["clock_gate"])
        if roles != sorted(CLOCK_GATE_ROLES):
            raise LibertyError(f"{where}: a clock-gating cell needs one pin of each role, got {roles}")
    elif any(pin["clock_gate"] for pin in pins.values()):
        raise LibertyError(f"{where}: clock-gating pins on a cell that is no clock-gating cell")

    test_cell = None
    if cell.get("test_cell") is not None:
        test_cell = test_cell_context(cell["test_cell"], pins, sequential, f"{where}.test_cell")

    return {
        "name": cell_name,
        "area": fmt(area),
        "footprint": footprint,
        **marks,
        "leakage": leakage,
        "clock_gating": gating,
        "pins": list(pins.values()),
        "sequential": sequential,
        "test_cell": test_cell,
    }


# files

def write_atomic(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    descriptor, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(descriptor, "w") as stream:
            stream.write(content)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_header(header, corner, library_name, path, generator):
    context = header_context(header, corner, library_name, generator)
    write_atomic(path, ENVIRONMENT.get_template("header.lib.j2").render(**context))


def write_cell(cell, path):
    context = cell_context(cell)
    write_atomic(path, ENVIRONMENT.get_template("cell.lib.j2").render(cell=context))


# merge

def strip_comments_and_strings(content):
    return re.sub(r'/\*.*?\*/|"[^"\n]*"', " ", content, flags=re.DOTALL)


def read_part(path, what):
    path = Path(path)
    try:
        content = path.read_text()
    except OSError as error:
        raise LibertyError(f"{what} {path}: cannot read ({error.strerror})") from None
    if not content.strip():
        raise LibertyError(f"{what} {path}: file is empty")
    if not content.endswith("\n"):
        content += "\n"
    return content, strip_comments_and_strings(content)


TABLE_GROUP = re.compile(
    r"\b(%s)\s*\(\s*(\w+)\s*\)\s*\{\s*index_1\s*\(\s*\"([^\"]*)\"\s*\)\s*;"
    r"(?:\s*index_2\s*\(\s*\"([^\"]*)\"\s*\)\s*;)?" % "|".join(DELAY_TABLES + CONSTRAINT_TABLES))
LIMIT = re.compile(r"^\s*(max_transition|max_capacitance)\s*:\s*([^;\s]+)\s*;", re.MULTILINE)


def table_shapes(content, where, shapes):
    """Add the template of every table in a cell file to shapes (name -> indices of its first table)."""
    code = re.sub(r"/\*.*?\*/", " ", content, flags=re.DOTALL)
    groups = len(re.findall(r"\b(?:%s)\s*\(" % "|".join(DELAY_TABLES + CONSTRAINT_TABLES), code))
    found = TABLE_GROUP.findall(code)
    if len(found) != groups:
        raise LibertyError(f"{where}: {groups - len(found)} table(s) without a readable index")
    for kind, template, index_1, index_2 in found:
        shape = TEMPLATE_NAME.fullmatch(template)
        sizes = [len(index.split(",")) for index in (index_1, index_2) if index]
        if not shape or [int(size) for size in shape.groups()[1:] if size] != sizes:
            raise LibertyError(f"{where}: {kind} ({template}) has a {'x'.join(map(str, sizes))} index, "
                               f"so its template does not name its shape")
        shapes.setdefault(template, (shape.group(1), [index for index in (index_1, index_2) if index]))


def library_context(shapes, limits, where):
    """Template groups and design-rule defaults of a merged library."""
    defaults = []
    families = {family for family, _ in shapes.values()}
    needed = {"max_transition": bool(families), "max_capacitance": "delay" in families}
    for key in ("max_transition", "max_capacitance"):
        found = [float(value) for name, value in limits if name == key]
        if not found:
            # a library of cells without tables has no range to limit
            if needed[key]:
                raise LibertyError(f"{where}: no pin carries {key}, so default_{key} has no range")
            continue
        # a pin without a limit of its own gets the narrowest range characterised
        defaults.append((f"default_{key}", fmt(min(found))))
    templates = []
    for template, (family, indices) in sorted(shapes.items()):
        variables = TEMPLATE_VARIABLES[family][:len(indices)]
        templates.append({"name": template, "variables": variables, "indices": indices})
    return {"defaults": defaults, "templates": templates}


def merge(header_path, cell_paths, out_path):
    header, header_code = read_part(header_path, "header")
    if not re.match(r"\s*library\s*\(\s*\w+\s*\)\s*\{", header_code):
        raise LibertyError(f"header {header_path}: does not open a library group")
    if header_code.count("{") - header_code.count("}") != 1:
        raise LibertyError(f"header {header_path}: braces do not leave exactly the library group open")
    if re.search(r"\blu_table_template\b", header_code):
        raise LibertyError(f"header {header_path}: holds table templates, which the merge writes")

    if not cell_paths:
        raise LibertyError("merge: no cell files given")
    parts = []
    names = {}
    shapes = {}
    limits = []
    for cell_path in cell_paths:
        content, code = read_part(cell_path, "cell")
        found = re.findall(r"^\s*cell\s*\(\s*(\w+)\s*\)\s*\{", code, flags=re.MULTILINE)
        if len(found) != 1 or not re.match(r"\s*cell\s*\(", code):
            raise LibertyError(f"cell {cell_path}: expected exactly one cell group")
        if code.count("{") != code.count("}"):
            raise LibertyError(f"cell {cell_path}: unbalanced braces")
        if found[0] in names:
            raise LibertyError(f"cell {cell_path}: cell {found[0]} is also in {names[found[0]]}")
        names[found[0]] = cell_path
        table_shapes(content, f"cell {cell_path}", shapes)
        limits += LIMIT.findall(code)
        parts.append(content)
    library = ENVIRONMENT.get_template("library.lib.j2").render(
        **library_context(shapes, limits, f"merge into {out_path}"))
    write_atomic(out_path, "".join([header, library, *parts, "}\n"]))


# reading written tables

def timing_key(timing_type: str, when: str | None = None) -> str:
    """The timing type by which written tables are looked up, with the condition of a conditional arc."""
    return timing_type if when is None else f"{timing_type} when {when}"


def written_tables(liberty_path: Path, cell: str, delays: bool = False) -> dict[tuple[str, str, str, str], dict]:
    """Constraint tables of one cell in a written library, or with `delays` its delay and slew
    tables, by (pin, related pin, timing_type, table) with their indices and values. The timing type
    of a conditional arc carries its condition (`timing_key`)."""
    found = library_tables(liberty_path, delays, [cell])
    if cell not in found:
        raise LibertyError(f"{liberty_path}: no cell {cell}")
    return found[cell]


def library_tables(liberty_path: Path, delays: bool = False,
                   cells: list[str] | None = None) -> dict[str, dict[tuple[str, str, str, str], dict]]:
    """The tables of `written_tables` for every cell of a written library, or for the named ones,
    from one parse."""
    from liberty.parser import parse_liberty

    liberty_path = Path(liberty_path)
    if not liberty_path.exists():
        raise LibertyError(f"library {liberty_path} not found")
    library = parse_liberty(liberty_path.read_text())
    names = DELAY_TABLES if delays else CONSTRAINT_TABLES
    found = {}
    for group in library.get_groups("cell"):
        cell = str(group.args[0]).strip('"')
        if cells is not None and cell not in cells:
            continue
        tables = found.setdefault(cell, {})
        for pin in group.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            for timing in pin.get_groups("timing"):
                timing_type = str(timing["timing_type"]).strip('"')
                if timing_type.startswith(("setup", "hold")) == delays:
                    continue
                when = timing["when"]
                timing_type = timing_key(timing_type, None if when is None else str(when).strip('"'))
                related = str(timing["related_pin"]).strip('"')
                for name in names:
                    table = timing.get_groups(name)
                    if not table:
                        continue
                    if (pin_name, related, timing_type, name) in tables:
                        raise LibertyError(f"{liberty_path}: {cell} has two {timing_type} {name} tables from "
                                           f"{related} to {pin_name}")
                    tables[(pin_name, related, timing_type, name)] = {
                        "index_1": [float(value) for value in table[0].get_array("index_1")[0]],
                        "index_2": [float(value) for value in table[0].get_array("index_2")[0]],
                        "values": [[float(value) for value in row] for row in table[0].get_array("values")],
                    }
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m umsel.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    merge_command = commands.add_parser("merge", help="join a header and cell files into one library")
    merge_command.add_argument("--header", required=True, type=Path)
    merge_command.add_argument("--out", required=True, type=Path)
    merge_command.add_argument("cells", nargs="+", type=Path)
    arguments = parser.parse_args(argv)

    try:
        merge(arguments.header, arguments.cells, arguments.out)
    except LibertyError as error:
        print(f"umsel.liberty: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
