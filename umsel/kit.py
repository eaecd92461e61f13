"""Paths into the IHP SG13G2 kit, its Liberty header and LEF cell sizes."""

import math
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString


class KitError(Exception):
    pass


KIT = "ihp-sg13g2"
STDCELL = Path("libs.ref/sg13g2_stdcell")

CORNER_LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

UNIT_ATTRIBUTES = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
)
NUMBER_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process", "nom_voltage", "nom_temperature",
)
TEMPLATES = ("CONSTRAINT_4x4", "TIMING_DELAY_7x7ds1")


def kit_path(kit: str = KIT) -> Path:
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported, umsel only handles {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist (PDK_ROOT={root})")
    return path


def _kit_file(relative: Path) -> Path:
    path = kit_path() / relative
    if not path.is_file():
        raise KitError(f"kit file {path} does not exist")
    return path


def kit_cdl() -> Path:
    return _kit_file(STDCELL / "cdl/sg13g2_stdcell.cdl")


def kit_lef() -> Path:
    return _kit_file(STDCELL / "lef/sg13g2_stdcell.lef")


def kit_liberty(corner: str) -> Path:
    if corner not in CORNER_LIBERTY:
        raise KitError(f"unknown corner {corner!r}, expected one of {', '.join(CORNER_LIBERTY)}")
    return _kit_file(STDCELL / "lib" / CORNER_LIBERTY[corner])


# Liberty header

def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _number(value, name: str, where: str) -> float:
    value = _plain(value)
    if isinstance(value, bool):
        raise KitError(f"{where}: {name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise KitError(f"{where}: {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise KitError(f"{where}: {name} is not a finite number: {value!r}")
    return number


def _attributes(group, where: str) -> dict:
    values = {}
    for attribute in group.attributes:
        if attribute.name in values:
            raise KitError(f"{where}: attribute {attribute.name} is given twice")
        values[attribute.name] = attribute.value
    return values


def _require(values: dict, name: str, where: str):
    if name not in values:
        raise KitError(f"{where}: missing attribute {name}")
    return values[name]


def _index(value, name: str, where: str) -> list[float]:
    # index_1 ("a, b, c") reaches us as a list holding one quoted string
    items = value if isinstance(value, list) else [value]
    text = ",".join(str(_plain(item)) for item in items)
    try:
        numbers = [float(part) for part in text.split(",")]
    except ValueError:
        raise KitError(f"{where}: {name} is not a list of numbers: {text!r}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise KitError(f"{where}: {name} holds a value that is not finite: {text!r}")
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise KitError(f"{where}: {name} is not strictly increasing: {text!r}")
    return numbers


def _template(library, name: str, where: str) -> dict:
    groups = [group for group in library.groups if group.group_name == "lu_table_template" and [_plain(arg) for arg in group.args] == [name]]
    if not groups:
        raise KitError(f"{where}: missing lu_table_template {name}")
    if len(groups) > 1:
        raise KitError(f"{where}: lu_table_template {name} is defined twice")

    template_where = f"{where}, lu_table_template {name}"
    values = _attributes(groups[0], template_where)
    template = {}
    for key in ("variable_1", "variable_2"):
        variable = _plain(_require(values, key, template_where))
        if not isinstance(variable, str) or not variable:
            raise KitError(f"{template_where}: {key} is not a variable name: {variable!r}")
        template[key] = variable
    for key in ("index_1", "index_2"):
        template[key] = _index(_require(values, key, template_where), key, template_where)
    return template


def _read(path: Path, kind: str) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise KitError(f"{kind} file not found: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {kind} file {path}: {error}") from None


def read_header(lib_path) -> dict:
    lib_path = Path(lib_path)
    text = _read(lib_path, "Liberty")

    # The kit files run to 33,000 lines, so we parse only the library
    # attributes and templates ahead of the first cell group.
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if first_cell:
        text = text[: first_cell.start()] + "\n}\n"

    where = str(lib_path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise KitError(f"{where}: Liberty header does not parse: {error}") from None
    if library.group_name != "library" or len(library.args) != 1:
        raise KitError(f"{where}: expected one library group, found {library.group_name} {library.args}")

    values = _attributes(library, where)
    header = {"library": str(_plain(library.args[0]))}

    for name in UNIT_ATTRIBUTES:
        unit = _plain(_require(values, name, where))
        if not isinstance(unit, str) or not re.fullmatch(r"\d+(\.\d*)?[a-zA-Z]+", unit):
            raise KitError(f"{where}: {name} is not a unit such as \"1ns\": {unit!r}")
        header[name] = unit

    load_unit = _require(values, "capacitive_load_unit", where)
    if not isinstance(load_unit, list) or len(load_unit) != 2 or not isinstance(_plain(load_unit[1]), str):
        raise KitError(f"{where}: capacitive_load_unit is not (number, unit): {load_unit!r}")
    header["capacitive_load_unit"] = [_number(load_unit[0], "capacitive_load_unit", where), _plain(load_unit[1])]

    for name in NUMBER_ATTRIBUTES:
        header[name] = _number(_require(values, name, where), name, where)

    header["templates"] = {name: _template(library, name, where) for name in TEMPLATES}
    return header


# LEF cell size

def cell_area(cell: str, lef_path=None) -> float:
    lef_path = Path(lef_path) if lef_path is not None else kit_lef()
    text = _read(lef_path, "LEF")

    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise KitError(f"cell {cell} not found in {lef_path}")

    sizes = re.findall(r"^\s*SIZE\b(.*)$", macro.group(1), re.MULTILINE)
    if len(sizes) != 1:
        raise KitError(f"{lef_path}: MACRO {cell} has {len(sizes)} SIZE statements, expected one")
    size = re.fullmatch(r"\s*(\S+)\s+BY\s+(\S+)\s*;\s*", sizes[0])
    if not size:
        raise KitError(f"{lef_path}: MACRO {cell} has a garbled SIZE statement: SIZE{sizes[0]}")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise KitError(f"{lef_path}: MACRO {cell} SIZE is not numeric: SIZE{sizes[0]}") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise KitError(f"{lef_path}: MACRO {cell} SIZE must be positive: SIZE{sizes[0]}")
    return round(width * height, 4)


# index of each kit table

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


def _cell_text(cell: str, lib_path: Path) -> str:
    """The cell group of one cell, comments removed."""
    text = re.sub(r"/\*.*?\*/", " ", _read(lib_path, "Liberty"), flags=re.DOTALL)
    starts = [match for match in re.finditer(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)]
    if len(starts) != 1:
        raise KitError(f"{lib_path}: cell {cell} is defined {len(starts)} times, expected once")
    depth = 1
    for position in range(starts[0].end(), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[starts[0].start():position + 1]
    raise KitError(f"{lib_path}: cell {cell} is not closed")


def cell_indices(cell: str, lib_path) -> dict[tuple[str, str, str, str | None, str], tuple[list[float], list[float]]]:
    """index_1 and index_2 of every two-axis timing table of a kit cell, by (pin, related pin,
    timing_type, when, table kind)."""
    lib_path = Path(lib_path)
    where = f"{lib_path}, cell {cell}"
    try:
        library = parse_liberty("library (kit) {\n" + _cell_text(cell, lib_path) + "\n}\n")
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{where}: does not parse: {error}") from None

    indices = {}
    for pin in library.get_groups("cell")[0].get_groups("pin"):
        pin_name = str(_plain(pin.args[0]))
        for timing in pin.get_groups("timing"):
            values = _attributes(timing, f"{where}, pin {pin_name}")
            related = _plain(_require(values, "related_pin", f"{where}, pin {pin_name}"))
            timing_type = _plain(values.get("timing_type", "combinational"))
            when = _plain(values["when"]) if "when" in values else None
            for kind in TABLE_KINDS:
                for table in timing.get_groups(kind):
                    table_where = f"{where}, pin {pin_name}, {timing_type} {kind} from {related}"
                    table_values = _attributes(table, table_where)
                    if "index_2" not in table_values:
                        continue
                    key = (pin_name, str(related), str(timing_type), when, kind)
                    if key in indices:
                        raise KitError(f"{table_where}: the table is given twice")
                    indices[key] = tuple(_index(_require(table_values, name, table_where), name, table_where)
                                         for name in ("index_1", "index_2"))
    if not indices:
        raise KitError(f"{where}: no two-axis timing tables")
    return indices


def start_index(indices: dict, keys: list[tuple], template: dict) -> tuple[list[float], list[float], str]:
    """The index that a table starts from: the kit's tables at `keys` when it has them, which must
    agree, else the header template of the table's kind."""
    found = {key: indices[key] for key in keys if key in indices}
    if not found:
        return list(template["index_1"]), list(template["index_2"]), "template"
    if len(found) != len(keys):
        missing = [key for key in keys if key not in found]
        raise KitError(f"the kit has some of the tables {keys[0][:4]} but not {[key[4] for key in missing]}")
    first = next(iter(found.values()))
    if any(index != first for index in found.values()):
        raise KitError(f"the kit's tables {keys[0][:4]} have different indices")
    return list(first[0]), list(first[1]), "kit"


# layout class and flow marks of a kit cell

def cell_marks(cell: str, lib_path) -> dict:
    """The kit's cell_footprint (None where it has none) and whether it marks the cell dont_touch and
    dont_use.

    Only the cell's own attributes are read, not those of its pins and tables."""
    lib_path = Path(lib_path)
    text = _read(lib_path, "Liberty")

    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    starts = [match.end() for match in re.finditer(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)]
    if len(starts) != 1:
        raise KitError(f"{lib_path}: cell {cell} is defined {len(starts)} times, expected once")

    # the cell's top level: everything at depth one of its group
    own, depth = [], 1
    for character in text[starts[0]:]:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                break
        elif depth == 1:
            own.append(character)
    if depth != 0:
        raise KitError(f"{lib_path}: cell {cell} is not closed")
    own = "".join(own)

    footprints = re.findall(r"^\s*cell_footprint\s*:\s*\"?([^\";\s]+)\"?\s*;", own, re.MULTILINE)
    if len(footprints) > 1:
        raise KitError(f"{lib_path}: cell {cell} has {len(footprints)} cell_footprint attributes")
    found = {"footprint": footprints[0] if footprints else None}
    for key in ("dont_touch", "dont_use"):
        marks = re.findall(rf"^\s*{key}\s*:\s*(\w+)\s*;", own, re.MULTILINE)
        if len(marks) > 1 or (marks and marks[0] not in ("true", "false")):
            raise KitError(f"{lib_path}: cell {cell} has a garbled {key}: {marks}")
        found[key] = marks == ["true"]
    return found
