import copy
import dataclasses
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from umsel import cells, liberty, scan
from umsel.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "liberty"


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the library cannot be checked with it")
    return path


@pytest.fixture
def library(tmp_path):
    header = tmp_path / "parts" / "header.lib"
    cells = [tmp_path / "parts" / "case_inv.lib", tmp_path / "parts" / "case_dfrbp.lib"]
    liberty.write_header(load("header"), load("corner"), "umsel_tt", header, "make lib")
    liberty.write_cell(load("inv"), cells[0])
    liberty.write_cell(load("dfrbp"), cells[1])
    merged = tmp_path / "umsel_tt.lib"
    liberty.merge(header, cells, merged)
    return merged


def table_of(library_group, cell, pin, timing_type, kind):
    pin_group = library_group.get_group("cell", cell).get_group("pin", pin)
    arcs = [arc for arc in pin_group.get_groups("timing") if arc["timing_type"] == timing_type]
    assert len(arcs) == 1
    return arcs[0].get_group(kind)


# readers

def opensta_reads(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {library}\n"
        'puts "cells [llength [get_lib_cells umsel_tt/*]]"\n')
    run = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 2" in output, output


def yosys_reads(library, options):
    run = subprocess.run([tool("yosys"), "-p", f"read_liberty {options} {library}"],
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "ERROR" not in output and "Warning" not in output, output
    assert "Imported 2 cell types" in output, output


def test_opensta_reads_library(library, tmp_path):
    opensta_reads(library, tmp_path)


@pytest.mark.parametrize("options", ["-lib", ""])
def test_yosys_reads_library(library, options):
    yosys_reads(library, options)


def test_parse_back(library):
    parsed = parse_liberty(library.read_text())
    assert parsed.args == ["umsel_tt"]
    assert [cell.args[0] for cell in parsed.get_groups("cell")] == ["case_inv", "case_dfrbp"]

    rise = table_of(parsed, "case_dfrbp", "Q", "rising_edge", "cell_rise")
    assert rise.get_array("index_1").ravel().tolist() == [0.02, 0.05, 0.2, 1.0]
    assert rise.get_array("values")[1, 2] == pytest.approx(0.51, abs=0)

    setup = table_of(parsed, "case_dfrbp", "D", "setup_rising", "rise_constraint")
    assert setup.get_array("values")[0, 2] == pytest.approx(-0.02, abs=0)
    assert "timing_sense" not in [a.name for a in
                                  parsed.get_group("cell", "case_dfrbp").get_group("pin", "D")
                                  .get_groups("timing")[0].attributes]

    ff = parsed.get_group("cell", "case_dfrbp").get_group("ff")
    assert ff.args == ["IQ", "IQN"]
    assert ff["clear"].value == "!RESET_B"


def test_header_contents(library):
    lines = library.read_text().splitlines()
    assert lines[0].startswith("/*") and "umsel" in lines[0] and "make lib" in lines[0]
    text = library.read_text()
    for expected in ("delay_model : table_lookup;", "voltage_map (VDD, 1.2);", "voltage_map (VSS, 0);",
                     "operating_conditions (tt_1p20V_25C)",
                     "default_operating_conditions : tt_1p20V_25C;",
                     "in_place_swap_mode : match_footprint;", "capacitive_load_unit (1, pf);"):
        assert expected in text
    assert lines[-1] == "}"


def test_header_takes_conditions_from_corner(tmp_path):
    path = tmp_path / "header.lib"
    liberty.write_header(load("header"), {"name": "ff", "process": "ff", "vdd": 1.32, "temperature": -40},
                         "umsel_ff", path, "make lib")
    text = path.read_text()
    assert "operating_conditions (ff_1p32V_m40C)" in text
    assert "voltage_map (VDD, 1.32);" in text
    assert "nom_temperature : -40;" in text


def test_cli_merge(tmp_path):
    parts = tmp_path / "parts"
    liberty.write_header(load("header"), load("corner"), "umsel_tt", parts / "header.lib", "make lib")
    liberty.write_cell(load("inv"), parts / "case_inv.lib")
    liberty.write_cell(load("dfrbp"), parts / "case_dfrbp.lib")
    out = tmp_path / "out.lib"
    command = [sys.executable, "-m", "umsel.liberty", "merge", "--header", str(parts / "header.lib"),
               "--out", str(out), str(parts / "case_dfrbp.lib"), str(parts / "case_inv.lib")]
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert text.index("cell (case_dfrbp)") < text.index("cell (case_inv)")

    command[-2:] = [str(parts / "case_dfrbp.lib"), str(parts / "missing.lib")]
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)
    assert run.returncode == 1
    assert "missing.lib: cannot read" in run.stderr


# number format

@pytest.mark.parametrize("value, written", [
    (0.123456789, "0.123457"),
    (1234567.0, "1.23457e+06"),
    (-0.0, "0"),
    (512.0, "512"),
    (-0.02000004, "-0.02"),
])
def test_six_significant_digits(value, written):
    assert liberty.fmt(value) == written


# rejected input

def inverter_rise():
    cell = load("inv")
    return cell, cell["timing"][0]["tables"]["cell_rise"]


def assert_cell_rejected(cell, tmp_path, message):
    path = tmp_path / "cells" / "case.lib"
    with pytest.raises(LibertyError, match=message):
        liberty.write_cell(cell, path)
    assert not path.exists()
    assert not path.parent.exists() or not any(path.parent.iterdir())


def test_rejected_cell_leaves_old_file(tmp_path):
    path = tmp_path / "case.lib"
    liberty.write_cell(load("inv"), path)
    before = path.read_text()
    cell, rise = inverter_rise()
    rise["values"][1][1] = float("nan")
    with pytest.raises(LibertyError, match="non-finite"):
        liberty.write_cell(cell, path)
    assert path.read_text() == before
    assert [entry.name for entry in tmp_path.iterdir()] == ["case.lib"]


def test_wrong_shape_row_missing(tmp_path):
    cell, rise = inverter_rise()
    del rise["values"][-1]
    assert_cell_rejected(cell, tmp_path, r"shape \(2, 3\) does not match the index lengths \(3, 3\)")


def test_wrong_shape_column_extra(tmp_path):
    cell, rise = inverter_rise()
    for row in rise["values"]:
        row.append(0.5)
    assert_cell_rejected(cell, tmp_path, r"shape \(3, 4\)")


def test_wrong_shape_transposed(tmp_path):
    cell = load("dfrbp")
    rise = cell["timing"][0]["tables"]["cell_rise"]
    rise["values"] = np.array(rise["values"]).T.tolist()
    assert_cell_rejected(cell, tmp_path, r"shape \(3, 4\) does not match the index lengths \(4, 3\)")


def test_ragged_values(tmp_path):
    cell, rise = inverter_rise()
    rise["values"][0] = rise["values"][0][:2]
    assert_cell_rejected(cell, tmp_path, "ragged")


def test_one_dimensional_shape(tmp_path):
    cell = load("dfrbp")
    cell["timing"][-1]["tables"]["rise_constraint"]["values"].append(0.3)
    assert_cell_rejected(cell, tmp_path, r"shape \(4,\) does not match the index lengths \(3,\)")


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_value(tmp_path, bad):
    cell, rise = inverter_rise()
    rise["values"][2][0] = bad
    assert_cell_rejected(cell, tmp_path, r"non-finite value at \(2, 0\)")


@pytest.mark.parametrize("index, entries", [
    ("index_1", [0.02, 0.2, 0.2]),
    ("index_1", [0.2, 0.02, 1.0]),
    ("index_2", [0.001, 0.1, 0.01]),
])
def test_non_increasing_index(tmp_path, index, entries):
    cell, rise = inverter_rise()
    rise[index] = entries
    assert_cell_rejected(cell, tmp_path, f"{index}: index must be strictly increasing")


def test_non_finite_index(tmp_path):
    cell, rise = inverter_rise()
    rise["index_2"] = [0.001, float("nan"), 0.1]
    assert_cell_rejected(cell, tmp_path, "index_2: non-finite")


def test_text_in_values(tmp_path):
    cell, rise = inverter_rise()
    rise["values"][0][0] = "0.02"
    assert_cell_rejected(cell, tmp_path, "expected numbers only")


def missing(path):
    def remove(cell):
        target = cell
        for key in path[:-1]:
            target = target[key]
        del target[path[-1]]
    return remove


def setter(path, value):
    def change(cell):
        target = cell
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (missing(["area"]), "missing required field 'area'"),
    (missing(["name"]), "missing required field 'name'"),
    (missing(["pins", 4, "function"]), r"pins\[4\] \(Q_N\): missing required field 'function'"),
    (missing(["pins", 1, "capacitance"]), "missing required field 'capacitance'"),
    (missing(["pins", 1, "fall_capacitance"]), "missing required field 'fall_capacitance'"),
    (missing(["timing", 0, "timing_sense"]), "missing required field 'timing_sense'"),
    (missing(["timing", 4, "tables", "rise_constraint", "index_2"]), r"shape \(3, 3\) does not match"),
    (missing(["timing", 4, "tables", "rise_constraint", "values"]), "missing required field 'values'"),
    (missing(["ff", "next_state"]), "missing required field 'next_state'"),
    (missing(["leakage", "cell_leakage_power"]), "missing required field 'cell_leakage_power'"),
], ids=lambda item: item if isinstance(item, str) else "")
def test_missing_field(tmp_path, change, message):
    cell = load("dfrbp")
    change(cell)
    assert_cell_rejected(cell, tmp_path, message)


@pytest.mark.parametrize("change, message", [
    (setter(["area"], 0.0), "area: must be greater than 0"),
    (setter(["area"], True), "expected a number"),
    (setter(["pins", 1, "capacitance"], -0.001), "capacitance: must be greater than 0"),
    (setter(["pins", 0, "clock"], "yes"), "clock: expected true or false"),
    (setter(["pins", 1, "direction"], "inout"), "expected input or output"),
    (setter(["pins", 3, "clock"], True), "only written for input pins"),
    (setter(["pins", 3, "function"], 'I"Q'), "not a usable expression"),
    (setter(["pins", 1, "function"], "D"), "an input pin has no function"),
    (setter(["pins", 1, "name"], "CLK"), "pin CLK is given twice"),
    (setter(["pins", 1, "name"], "D 1"), "not a valid Liberty name"),
    (setter(["pins", 1, "slew"], 0.1), r"unknown field\(s\) slew"),
    (setter(["timing", 0, "timing_type"], "rising"), "unknown timing type 'rising'"),
    (setter(["timing", 0, "timing_sense"], "unate"), "unknown sense 'unate'"),
    (setter(["timing", 4, "timing_sense"], "non_unate"), "constraint arc carries no timing_sense"),
    (setter(["timing", 0, "related_pin"], "EN"), "related pin 'EN' is not a pin"),
    (setter(["timing", 0, "related_pin"], "Q_N"), "related pin 'Q_N' is not an input"),
    (setter(["timing", 0, "pin"], "D"), "delay arc must end on an output pin"),
    (setter(["timing", 4, "pin"], "Q"), "constraint arc must end on an input pin"),
    (setter(["timing", 0, "tables"], {}), "no tables given"),
    (missing(["timing", 0, "tables", "rise_transition"]), "cell_rise and rise_transition must be given together"),
    (missing(["timing", 1, "tables", "cell_fall"]), "cell_fall and fall_transition must be given together"),
    (setter(["timing", 4, "tables", "cell_rise"], {}), r"unknown field\(s\) cell_rise"),
    (setter(["ff", "state"], ["IQ"]), "expected two state variables"),
    (setter(["ff", "enable"], "CLK"), r"unknown field\(s\) enable"),
    (setter(["pins", 2], "RESET_B"), r"pins\[2\]: expected a mapping, got str"),
    (setter(["timing", 1], ["Q", "RESET_B"]), r"timing\[1\]: expected a mapping, got list"),
    (setter(["timing", 1, "pin"], ["Q"]), "not a valid Liberty name"),
    (setter(["timing", 0, "tables", "cell_fall", "index_1"], [[0.02, 0.2], [1.0]]),
     "cell_fall.index_1: expected a non-empty list of numbers"),
    (setter(["timing", 0, "tables", "cell_fall", "index_2"], []),
     "cell_fall.index_2: expected a non-empty list of numbers"),
    (setter(["leakage", "states"], {"when": "D", "value": 1.0}), "expected a list of states"),
    (setter(["leakage", "cell_leakage_power"], -1.0), "must not be negative"),
    (setter(["leakage", "states"], [{"when": "D", "value": float("nan")}]), "non-finite value"),
], ids=lambda item: item if isinstance(item, str) else "")
def test_garbled_cell(tmp_path, change, message):
    cell = load("dfrbp")
    change(cell)
    assert_cell_rejected(cell, tmp_path, message)


def test_latch_group(tmp_path):
    cell = load("dfrbp")
    del cell["ff"]
    cell["latch"] = {"state": ["IQ", "IQN"], "enable": "CLK", "data_in": "D", "clear": "!RESET_B"}
    path = tmp_path / "latch.lib"
    liberty.write_cell(cell, path)
    assert 'latch (IQ, IQN) {\n      enable : "CLK";\n      data_in : "D";\n      clear : "!RESET_B";' \
        in path.read_text()

    del cell["latch"]["data_in"]
    assert_cell_rejected(cell, tmp_path, "missing required field 'data_in'")


# rejected header

def assert_header_rejected(header, corner, tmp_path, message, generator="make lib"):
    path = tmp_path / "header.lib"
    with pytest.raises(LibertyError, match=message):
        liberty.write_header(header, corner, "umsel_tt", path, generator)
    assert not path.exists()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("key, value, message", [
    ("input_threshold_pct_rise", 0.0, "must lie between 0 and 100"),
    ("slew_upper_threshold_pct_fall", 100.0, "must lie between 0 and 100"),
    ("slew_derate_from_library", 0.0, "must be greater than 0"),
    ("time_unit", "ns", "not a Liberty unit"),
    ("capacitive_load_unit", [1.0, "nf"], "capacitive_load_unit"),
    ("current_unit", None, "missing required field 'current_unit'"),
])
def test_garbled_header(tmp_path, key, value, message):
    header = load("header")
    header[key] = value
    assert_header_rejected(header, load("corner"), tmp_path, message)


@pytest.mark.parametrize("key, value, message", [
    ("vdd", 0.0, "vdd: must be greater than 0"),
    ("temperature", float("nan"), "temperature: non-finite"),
    ("process", None, "missing required field 'process'"),
])
def test_garbled_corner(tmp_path, key, value, message):
    corner = load("corner")
    corner[key] = value
    assert_header_rejected(load("header"), corner, tmp_path, message)


def test_generator_must_fit_comment(tmp_path):
    assert_header_rejected(load("header"), load("corner"), tmp_path, "generator", generator="make */ lib")


# rejected merge

@pytest.fixture
def parts(tmp_path):
    directory = tmp_path / "parts"
    liberty.write_header(load("header"), load("corner"), "umsel_tt", directory / "header.lib", "make lib")
    liberty.write_cell(load("inv"), directory / "case_inv.lib")
    liberty.write_cell(load("dfrbp"), directory / "case_dfrbp.lib")
    return directory


def assert_merge_rejected(parts, cells, message, header=None):
    out = parts.parent / "out.lib"
    with pytest.raises(LibertyError, match=message):
        liberty.merge(header or parts / "header.lib", [parts / cell for cell in cells], out)
    assert not out.exists()
    assert [entry.name for entry in parts.parent.iterdir()] == ["parts"]


def test_merge_missing_cell(parts):
    assert_merge_rejected(parts, ["case_inv.lib", "nothere.lib"], "nothere.lib: cannot read")


def test_merge_empty_cell(parts):
    (parts / "empty.lib").write_text("\n")
    assert_merge_rejected(parts, ["empty.lib"], "file is empty")


def test_merge_duplicate_cell(parts):
    shutil.copy(parts / "case_inv.lib", parts / "copy.lib")
    assert_merge_rejected(parts, ["case_inv.lib", "copy.lib"], "cell case_inv is also in")


def test_merge_no_cells(parts):
    assert_merge_rejected(parts, [], "no cell files")


def test_merge_cell_without_closing_brace(parts):
    text = (parts / "case_inv.lib").read_text()
    (parts / "cut.lib").write_text(text.rstrip().rstrip("}"))
    assert_merge_rejected(parts, ["cut.lib"], "unbalanced braces")


def test_merge_header_closed(parts):
    (parts / "closed.lib").write_text((parts / "header.lib").read_text() + "}\n")
    assert_merge_rejected(parts, ["case_inv.lib"], "exactly the library group open",
                          header=parts / "closed.lib")


def test_merge_header_is_a_cell(parts):
    assert_merge_rejected(parts, ["case_inv.lib"], "does not open a library group",
                          header=parts / "case_dfrbp.lib")


def test_merge_template_not_of_the_table_shape(parts):
    text = (parts / "case_inv.lib").read_text()
    assert text.count("cell_rise (delay_3x3)") == 1
    (parts / "other.lib").write_text(text.replace("cell_rise (delay_3x3)", "cell_rise (delay_3x4)"))
    assert_merge_rejected(parts, ["other.lib"], r"cell_rise \(delay_3x4\) has a 3x3 index")


def test_merge_table_without_index(parts):
    text = (parts / "case_inv.lib").read_text()
    cut = text.replace('cell_rise (delay_3x3) {\n          index_1 (', 'cell_rise (delay_3x3) {\n          index_3 (', 1)
    assert cut != text
    (parts / "other.lib").write_text(cut)
    assert_merge_rejected(parts, ["other.lib"], r"1 table\(s\) without a readable index")


def test_merge_header_with_templates(parts):
    text = (parts / "header.lib").read_text()
    (parts / "kit_header.lib").write_text(
        text + "  lu_table_template (CONSTRAINT_4x4) {\n    variable_1 : constrained_pin_transition;\n  }\n")
    assert_merge_rejected(parts, ["case_inv.lib"], "holds table templates", header=parts / "kit_header.lib")


def test_merge_without_limits(parts):
    text = (parts / "case_inv.lib").read_text()
    (parts / "other.lib").write_text(text.replace("      max_capacitance : 0.1;\n", ""))
    assert_merge_rejected(parts, ["other.lib"], "no pin carries max_capacitance")


# scan cell: clear_preset_var and test_cell

def scan_case():
    """case_dfrbp with SCD, SCE and SET_B added. Every figure in it is made up."""
    cell = load("dfrbp")
    cell["name"] = "case_sdfbbp"
    cell["pins"][3:3] = [
        {"name": pin, "direction": "input", "capacitance": 0.002, "rise_capacitance": 0.0021,
         "fall_capacitance": 0.0019} for pin in ("SCD", "SCE", "SET_B")
    ]
    cell["ff"] = {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "(D&!SCE)|(SCD&SCE)",
                  "clear": "!RESET_B", "preset": "!SET_B", "clear_preset_var1": "H", "clear_preset_var2": "L"}
    cell["test_cell"] = {
        "pins": [
            {"name": "CLK", "direction": "input"},
            {"name": "D", "direction": "input"},
            {"name": "RESET_B", "direction": "input"},
            {"name": "SCD", "direction": "input", "signal_type": "test_scan_in"},
            {"name": "SCE", "direction": "input", "signal_type": "test_scan_enable"},
            {"name": "SET_B", "direction": "input"},
            {"name": "Q", "direction": "output", "function": "IQ", "signal_type": "test_scan_out"},
            {"name": "Q_N", "direction": "output", "function": "IQN", "signal_type": "test_scan_out_inverted"},
        ],
        "ff": {**cell["ff"], "next_state": "D"},
    }
    return cell


@pytest.fixture
def scan_library(tmp_path):
    parts = tmp_path / "parts"
    liberty.write_header(load("header"), load("corner"), "umsel_tt", parts / "header.lib", "make lib")
    liberty.write_cell(load("inv"), parts / "case_inv.lib")
    liberty.write_cell(scan_case(), parts / "case_sdfbbp.lib")
    merged = tmp_path / "umsel_tt.lib"
    liberty.merge(parts / "header.lib", [parts / "case_inv.lib", parts / "case_sdfbbp.lib"], merged)
    return merged


def test_scan_cell_text(scan_library):
    text = scan_library.read_text()
    assert ('    ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "(D&!SCE)|(SCD&SCE)";\n'
            '      clear : "!RESET_B";\n      preset : "!SET_B";\n      clear_preset_var1 : H;\n'
            '      clear_preset_var2 : L;\n    }\n    test_cell () {\n') in text
    assert ('      pin (Q_N) {\n        direction : output;\n        function : "IQN";\n'
            '        signal_type : test_scan_out_inverted;\n      }\n      ff (IQ, IQN) {\n'
            '        clocked_on : "CLK";\n        next_state : "D";\n') in text


def test_scan_cell_parse_back(scan_library):
    cell = parse_liberty(scan_library.read_text()).get_group("cell", "case_sdfbbp")
    ff = cell.get_group("ff")
    assert (str(ff["clear_preset_var1"]), str(ff["clear_preset_var2"])) == ("H", "L")

    test = cell.get_group("test_cell")
    pins = {group.args[0]: group for group in test.get_groups("pin")}
    assert list(pins) == ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "Q", "Q_N"]
    signals = {pin: str(group["signal_type"]) for pin, group in pins.items() if group["signal_type"] is not None}
    assert signals == {"SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out",
                       "Q_N": "test_scan_out_inverted"}
    assert pins["Q"]["function"].value == "IQ" and pins["Q_N"]["function"].value == "IQN"
    assert all(str(group["direction"]) == "input" for pin, group in pins.items() if not pin.startswith("Q"))

    test_ff = test.get_group("ff")
    assert test_ff.args == ["IQ", "IQN"]
    assert test_ff["next_state"].value == "D"
    for key in ("clocked_on", "clear", "preset"):
        assert test_ff[key].value == ff[key].value
    assert (str(test_ff["clear_preset_var1"]), str(test_ff["clear_preset_var2"])) == ("H", "L")


def test_opensta_reads_scan_cell(scan_library, tmp_path):
    opensta_reads(scan_library, tmp_path)


@pytest.mark.parametrize("options", ["-lib", ""])
def test_yosys_reads_scan_cell(scan_library, options):
    yosys_reads(scan_library, options)


def test_scan_cell_from_the_cell_list():
    cell = cells.load(ROOT / "cells" / "sg13g2.toml")["sg13g2_sdfbbp_1"]
    case = scan_case()
    assert scan.test_cell(cell, case["ff"]) == case["test_cell"]


@pytest.mark.parametrize("change, message", [
    ({"scan": None}, "only a flip-flop with a scan entry has a test_cell"),
    ({"ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"}},
     "next_state does not follow SCD with SCE high"),
    ({"ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "(D&!SCE)|(SCD&SCE)|(RESET_B&!SCE)"}},
     "follows no pin with SCE low"),
    ({"ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "(D&!SCE)|(SCD&SCE)|CLOCK"}},
     "unknown pin"),
    ({"function": {"Q": "IQN", "Q_N": "IQ"}}, "scan out Q shows IQN, not IQ"),
])
def test_scan_cell_builder_rejects(change, message):
    cell = dataclasses.replace(cells.load(ROOT / "cells" / "sg13g2.toml")["sg13g2_sdfbbp_1"], **change)
    with pytest.raises(scan.ScanError, match=message):
        scan.test_cell(cell, scan_case()["ff"])


def test_scan_enable_low_active_is_not_taken():
    cell = cells.load(ROOT / "cells" / "sg13g2.toml")["sg13g2_sdfbbp_1"]
    inverted = dataclasses.replace(cell, ff={**cell.ff, "next_state": "(D&SCE)|(SCD&!SCE)"})
    with pytest.raises(scan.ScanError, match="does not follow SCD with SCE high"):
        scan.test_cell(inverted, scan_case()["ff"])


def without_scan_out(cell):
    for pin in cell["test_cell"]["pins"][6:]:
        del pin["signal_type"]


@pytest.mark.parametrize("change, message", [
    (setter(["ff", "clear_preset_var1"], "X"), "clear_preset_var1: expected L or H, got 'X'"),
    (setter(["ff", "clear_preset_var2"], "l"), "clear_preset_var2: expected L or H, got 'l'"),
    (setter(["ff", "clear_preset_var2"], 0), "clear_preset_var2: expected L or H, got 0"),
    (missing(["ff", "clear_preset_var2"]), "clear_preset_var1 and clear_preset_var2 go together"),
    (missing(["ff", "preset"]), "clear_preset_var1 and clear_preset_var2 go together, with clear and preset"),
    (setter(["test_cell", "scan"], True), r"unknown field\(s\) scan"),
    (setter(["test_cell", "pins"], {}), "test_cell.pins: no pins given"),
    (missing(["test_cell", "ff"]), "test_cell: missing required field 'ff'"),
    (missing(["test_cell", "pins", 5]), "test_cell: no pin group for SET_B"),
    (setter(["test_cell", "pins", 1, "name"], "SCD"), "pin SCD is given twice"),
    (setter(["test_cell", "pins", 1, "name"], "DATA"), r"\(DATA\): not a pin of the cell"),
    (setter(["test_cell", "pins", 1, "direction"], "output"), r"\(D\).direction: 'output'"),
    (setter(["test_cell", "pins", 1, "function"], "IQ"), r"\(D\): an input pin has no function"),
    (missing(["test_cell", "pins", 6, "function"]), r"\(Q\): missing required field 'function'"),
    (setter(["test_cell", "pins", 6, "function"], "IQN"), r"\(Q\).function: 'IQN' is not the cell's own 'IQ'"),
    (setter(["test_cell", "pins", 3, "signal_type"], "test_scan_out"), "no test signal of an input pin"),
    (setter(["test_cell", "pins", 6, "signal_type"], "test_scan_in"), "no test signal of an output pin"),
    (setter(["test_cell", "pins", 3, "signal_type"], "scan_in"), "'scan_in' is no test signal"),
    (setter(["test_cell", "pins", 3, "signal_type"], ["test_scan_in"]), r"\['test_scan_in'\] is no test signal"),
    (setter(["test_cell", "pins", 1, "signal_type"], "test_scan_in"), "test_scan_in given on more than one pin"),
    (setter(["test_cell", "pins", 1, "signal_type"], "test_scan_in_inverted"),
     "2 pins carry test_scan_in or test_scan_in_inverted"),
    (missing(["test_cell", "pins", 4, "signal_type"]), "0 pins carry test_scan_enable"),
    (without_scan_out, "0 pins carry test_scan_out"),
    (setter(["test_cell", "pins", 7, "extra"], 1), r"unknown field\(s\) extra"),
    (setter(["test_cell", "ff", "next_state"], "(D&!SCE)|(SCD&SCE)"), "next_state: SCE is no functional input"),
    (setter(["test_cell", "ff", "next_state"], "Q"), "next_state: Q is no functional input"),
    (setter(["test_cell", "ff", "clear"], "!SET_B"), "test_cell.ff.clear: \"!SET_B\" differs"),
    (setter(["test_cell", "ff", "clear_preset_var1"], "L"), "test_cell.ff.clear_preset_var1: L differs"),
    (setter(["test_cell", "ff", "state"], ["IQN", "IQ"]), r"test_cell.ff.state: \['IQN', 'IQ'\] differs"),
    (missing(["test_cell", "ff", "clocked_on"]), "missing required field 'clocked_on'"),
    (missing(["ff"]), "a test_cell needs the cell's own ff group"),
], ids=lambda item: item if isinstance(item, str) else "")
def test_garbled_scan_cell(tmp_path, change, message):
    cell = scan_case()
    change(cell)
    assert_cell_rejected(cell, tmp_path, message)


def test_scan_cell_without_both_levels_keeps_them_out(tmp_path):
    cell = scan_case()
    for group in (cell["ff"], cell["test_cell"]["ff"]):
        del group["clear_preset_var1"], group["clear_preset_var2"]
    path = tmp_path / "case.lib"
    liberty.write_cell(cell, path)
    assert "clear_preset_var" not in path.read_text()


def test_scan_cell_with_one_scan_out(tmp_path):
    cell = scan_case()
    del cell["test_cell"]["pins"][6]["signal_type"]
    path = tmp_path / "case.lib"
    liberty.write_cell(cell, path)
    written = path.read_text()
    assert "signal_type : test_scan_out;" not in written
    assert written.count("signal_type : test_scan_out_inverted;") == 1


# table templates, one for each shape

def test_every_table_names_the_template_of_its_shape(library):
    parsed = parse_liberty(library.read_text())
    templates = {group.args[0]: group for group in parsed.get_groups("lu_table_template")}
    assert sorted(templates) == ["constraint_3", "constraint_3x3", "delay_3x3", "delay_4x3"]
    assert [str(templates["delay_4x3"][key]) for key in ("variable_1", "variable_2")] == \
        ["input_net_transition", "total_output_net_capacitance"]
    assert [str(templates["constraint_3x3"][key]) for key in ("variable_1", "variable_2")] == \
        ["constrained_pin_transition", "related_pin_transition"]
    assert templates["constraint_3"]["variable_2"] is None
    for cell in parsed.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for arc in pin.get_groups("timing"):
                for kind in liberty.DELAY_TABLES + liberty.CONSTRAINT_TABLES:
                    for group in arc.get_groups(kind):
                        template = templates[group.args[0]]
                        for index in ("index_1", "index_2"):
                            if group[index] is None:
                                assert template[index] is None
                                continue
                            assert group.get_array(index).size == template.get_array(index).size


def test_table_keeps_its_own_index(library):
    parsed = parse_liberty(library.read_text())
    rise = table_of(parsed, "case_dfrbp", "Q", "rising_edge", "cell_rise")
    assert rise.args == ["delay_4x3"]
    assert rise.get_array("index_1").ravel().tolist() == [0.02, 0.05, 0.2, 1.0]
    fall = table_of(parsed, "case_dfrbp", "Q", "rising_edge", "cell_fall")
    assert fall.args == ["delay_3x3"]
    assert fall.get_array("index_1").ravel().tolist() == [0.02, 0.2, 1.0]


def test_abc_reads_library(library):
    from umsel import mapping

    read = mapping.abc_reads(library)
    assert read.library == "umsel_tt"
    assert (read.cells, read.skipped) == (1, 1)


# design-rule limits

def ranged_inverter(slews, loads):
    """case_inv with cell_rise and cell_fall on their own ranges of slew and load."""
    cell = load("inv")
    arc = cell["timing"][0]["tables"]
    for pair, slew, capacitance in ((("cell_rise", "rise_transition"), slews[0], loads[0]),
                                    (("cell_fall", "fall_transition"), slews[1], loads[1])):
        for kind in pair:
            arc[kind]["index_1"] = [0.02, 0.2, slew]
            arc[kind]["index_2"] = [0.001, 0.01, capacitance]
    return cell


def pin_limits(path, cell_name):
    cell = parse_liberty(path.read_text())
    assert cell.group_name == "cell" and cell.args == [cell_name]
    return {pin.args[0]: {key: float(pin[key]) for key in ("max_transition", "max_capacitance")
                          if pin[key] is not None}
            for pin in cell.get_groups("pin")}


@pytest.mark.parametrize("slews, loads", [((1.0, 2.5), (0.1, 0.3)), ((2.5, 1.0), (0.3, 0.1))])
def test_limits_are_the_largest_range_in_either_order(tmp_path, slews, loads):
    path = tmp_path / "case.lib"
    liberty.write_cell(ranged_inverter(slews, loads), path)
    assert pin_limits(path, "case_inv") == {"A": {"max_transition": 2.5}, "Y": {"max_capacitance": 0.3}}


def test_constraint_ranges_reach_both_pins(tmp_path):
    cell = load("dfrbp")
    setup = cell["timing"][4]["tables"]["rise_constraint"]
    assert cell["timing"][4]["timing_type"] == "setup_rising"
    setup["index_1"] = [0.02, 0.2, 1.5]
    setup["index_2"] = [0.02, 0.2, 3.0]
    path = tmp_path / "case.lib"
    liberty.write_cell(cell, path)
    limits = pin_limits(path, "case_dfrbp")
    # D by its own slew axis, CLK by the related axis past its delay and pulse-width tables
    assert limits["D"] == {"max_transition": 1.5}
    assert limits["CLK"] == {"max_transition": 3.0}
    assert limits["RESET_B"] == {"max_transition": 1.0}
    assert limits["Q"] == {"max_capacitance": 0.1} and limits["Q_N"] == {"max_capacitance": 0.1}


@pytest.mark.parametrize("first, second", [(0.002, 0.004), (0.004, 0.002)])
def test_min_capacitance_is_the_smallest_load_in_either_order(tmp_path, first, second):
    cell = ranged_inverter((2.5, 2.5), (0.3, 0.3))
    for kinds, smallest in ((("cell_rise", "rise_transition"), first), (("cell_fall", "fall_transition"), second)):
        for kind in kinds:
            cell["timing"][0]["tables"][kind]["index_2"][0] = smallest
    path = tmp_path / "case.lib"
    liberty.write_cell(cell, path)
    pins = {pin.args[0]: pin for pin in parse_liberty(path.read_text()).get_groups("pin")}
    assert float(pins["Y"]["min_capacitance"]) == 0.002
    assert pins["A"]["min_capacitance"] is None


@pytest.mark.parametrize("order", [0, 1])
def test_library_defaults_are_the_narrowest_pin_range(tmp_path, order):
    parts = tmp_path / "parts"
    liberty.write_header(load("header"), load("corner"), "umsel_tt", parts / "header.lib", "make lib")
    wide = ranged_inverter((2.5, 2.5), (0.3, 0.3))
    narrow = ranged_inverter((1.5, 0.8), (0.2, 0.25))
    narrow["name"] = "case_narrow"
    liberty.write_cell(wide, parts / "wide.lib")
    liberty.write_cell(narrow, parts / "narrow.lib")
    files = [parts / "wide.lib", parts / "narrow.lib"]
    merged = tmp_path / "merged.lib"
    liberty.merge(parts / "header.lib", files if order == 0 else files[::-1], merged)
    parsed = parse_liberty(merged.read_text())
    assert float(parsed["default_max_transition"]) == 1.5
    assert float(parsed["default_max_capacitance"]) == 0.25


def test_opensta_reads_limits(tmp_path):
    parts = tmp_path / "parts"
    liberty.write_header(load("header"), load("corner"), "umsel_tt", parts / "header.lib", "make lib")
    liberty.write_cell(ranged_inverter((1.0, 2.5), (0.1, 0.3)), parts / "case_inv.lib")
    liberty.write_cell(load("dfrbp"), parts / "case_dfrbp.lib")
    merged = tmp_path / "umsel_tt.lib"
    liberty.merge(parts / "header.lib", [parts / "case_inv.lib", parts / "case_dfrbp.lib"], merged)
    opensta_reads(merged, tmp_path)


# layout class, flow marks and next-state types

def test_footprint_dont_use_and_nextstate_type(tmp_path):
    cell = scan_case()
    cell["footprint"] = "sdfbbp"
    cell["dont_touch"] = True
    cell["dont_use"] = True
    for pin in cell["pins"]:
        pin.update({"D": {"nextstate_type": "data"}, "SCD": {"nextstate_type": "scan_in"},
                    "SCE": {"nextstate_type": "scan_enable"}}.get(pin["name"], {}))
    path = tmp_path / "case.lib"
    liberty.write_cell(cell, path)
    text = path.read_text()
    assert '    area : 50;\n    cell_footprint : "sdfbbp";\n    dont_touch : true;\n    dont_use : true;\n' in text
    parsed = parse_liberty(text)
    types = {pin.args[0]: str(pin["nextstate_type"]) for pin in parsed.get_groups("pin")
             if pin["nextstate_type"] is not None}
    assert types == {"D": "data", "SCD": "scan_in", "SCE": "scan_enable"}


def test_no_footprint_or_dont_use_unless_given(tmp_path):
    path = tmp_path / "case.lib"
    liberty.write_cell(load("inv"), path)
    text = path.read_text()
    assert "cell_footprint" not in text and "dont_use" not in text and "nextstate_type" not in text
    assert "dont_touch" not in text


@pytest.mark.parametrize("change, message", [
    (setter(["footprint"], 'in"v'), "footprint: not a usable expression"),
    (setter(["footprint"], 3), "footprint: not a usable expression"),
    (setter(["dont_use"], "true"), "dont_use: expected true or false"),
    (setter(["dont_touch"], 1), "dont_touch: expected true or false"),
    (setter(["pins", 1, "nextstate_type"], "scan"), "nextstate_type: unknown type 'scan'"),
    (setter(["pins", 3, "nextstate_type"], "data"), "'nextstate_type' is only written for input pins"),
], ids=lambda item: item if isinstance(item, str) else "")
def test_garbled_marks(tmp_path, change, message):
    cell = load("dfrbp")
    change(cell)
    assert_cell_rejected(cell, tmp_path, message)


def test_nextstate_types_from_the_cell_list():
    listed = cells.load(ROOT / "cells" / "sg13g2.toml")
    assert scan.nextstate_types(listed["sg13g2_sdfbbp_1"]) == {"D": "data", "SCD": "scan_in", "SCE": "scan_enable"}
    assert scan.nextstate_types(listed["sg13g2_dfrbp_1"]) == {"D": "data"}
    assert scan.nextstate_types(listed["sg13g2_dlhq_1"]) == {}
    assert scan.nextstate_types(listed["sg13g2_inv_1"]) == {}


# reading written tables

COMMITTED = ROOT / "liberty" / "umsel_tt.lib"


def test_written_constraint_and_delay_tables_are_read_apart():
    constraints = liberty.written_tables(COMMITTED, "sg13g2_dfrbp_1")
    assert sorted(constraints) == [("D", "CLK", kind, table) for kind in ("hold_rising", "setup_rising")
                                   for table in ("fall_constraint", "rise_constraint")]
    table = constraints[("D", "CLK", "setup_rising", "rise_constraint")]
    assert table["index_1"][0] == 0.0186 and table["index_2"][-1] == 2.5074
    assert len(table["values"]) == len(table["index_1"])
    assert all(len(row) == len(table["index_2"]) for row in table["values"])
    delays = liberty.written_tables(COMMITTED, "sg13g2_dfrbp_1", delays=True)
    assert ("Q", "CLK", "rising_edge", "cell_rise") in delays
    assert not any(key[2].startswith(("setup", "hold")) for key in delays)


def test_reading_a_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.written_tables(tmp_path / "none.lib", "sg13g2_dfrbp_1")


def test_reading_a_garbled_library_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (sg13g2_dfrbp_1) { pin (D) { timing ( { } }\n")
    with pytest.raises(Exception):
        liberty.written_tables(path, "sg13g2_dfrbp_1")


def test_reading_a_library_without_the_cell_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (x) {\n  cell (sg13g2_inv_1) {\n    area : 1;\n  }\n}\n")
    with pytest.raises(LibertyError, match="no cell sg13g2_dfrbp_1"):
        liberty.written_tables(path, "sg13g2_dfrbp_1")


# conditional arcs

def test_conditional_arc_carries_when_and_sdf_cond(tmp_path):
    cell = load("dfrbp")
    arc = next(arc for arc in cell["timing"] if arc["timing_type"] == "rising_edge")
    cell["timing"].append({**arc, "when": "D", "sdf_cond": "D == 1'b1"})
    path = tmp_path / "case.lib"
    liberty.write_cell(cell, path)
    text = path.read_text()
    assert text.count('        when : "D";\n        sdf_cond : "D == 1\'b1";\n') == 1


def test_sdf_cond_without_when_fails(tmp_path):
    cell = load("dfrbp")
    arc = next(arc for arc in cell["timing"] if arc["timing_type"] == "rising_edge")
    arc["sdf_cond"] = "D == 1'b1"
    assert_cell_rejected(cell, tmp_path, "sdf_cond is written only beside a when")


def test_written_tables_key_a_conditional_arc_by_its_condition(tmp_path):
    parts = tmp_path / "parts"
    liberty.write_header(load("header"), load("corner"), "umsel_tt", parts / "header.lib", "make lib")
    cell = load("dfrbp")
    arc = next(arc for arc in cell["timing"] if arc["timing_type"] == "rising_edge")
    conditional = json.loads(json.dumps({**arc, "when": "D", "sdf_cond": "D == 1'b1"}))
    for table in conditional["tables"].values():
        table["values"] = [[value + 1 for value in row] for row in table["values"]]
    cell["timing"].append(conditional)
    liberty.write_cell(cell, parts / "case.lib")
    merged = tmp_path / "merged.lib"
    liberty.merge(parts / "header.lib", [parts / "case.lib"], merged)
    tables = liberty.written_tables(merged, "case_dfrbp", delays=True)
    plain = tables[(arc["pin"], arc["related_pin"], "rising_edge", "cell_rise")]
    when = tables[(arc["pin"], arc["related_pin"], "rising_edge when D", "cell_rise")]
    assert when["values"][0][0] == plain["values"][0][0] + 1
