import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from umsel import liberty

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sta" / "design_rules.tcl"
COMMITTED = ROOT / "liberty" / "umsel_tt.lib"
CASES = Path(__file__).parent / "cases" / "liberty"
VIOLATION = re.compile(r"^Pin (\S+) [\^v]\n(max slew|max capacitance)\s+(-?[\d.]+)\n(?:slew|capacitance)\s+(-?[\d.]+)\n"
                       r"-+\nSlack\s+(-?[\d.]+) \(VIOLATED\)", re.MULTILINE)


def violations(library):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH, so the design-rule checks cannot be run")
    env = {key: value for key, value in os.environ.items() if not key.startswith("UMSEL_")}
    env["UMSEL_LIBERTY"] = str(library)
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=env, capture_output=True,
                         text=True, timeout=120, cwd=ROOT)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"^(Warning|Error)", output, re.MULTILINE), output
    found = {}
    for pin, check, limit, actual, slack in VIOLATION.findall(run.stdout):
        found[(check, pin)] = (float(limit), float(actual))
    return found


def limits(library):
    """Each pin's own limit, or the library default where it has none."""
    parsed = parse_liberty(Path(library).read_text())
    default = {"max_transition": float(parsed["default_max_transition"]),
               "max_capacitance": float(parsed["default_max_capacitance"])}

    def limit(cell, pin, key):
        group = parsed.get_group("cell", cell).get_group("pin", pin)
        return float(group[key]) if group[key] is not None else default[key]
    return limit


def expected(library):
    limit = limits(library)
    return {
        ("max slew", "u1/A"): (limit("sg13g2_inv_1", "A", "max_transition"), 4.0),
        ("max slew", "r1/RESET_B"): (limit("sg13g2_dfrbp_1", "RESET_B", "max_transition"), 4.0),
        ("max slew", "r1/D"): limit("sg13g2_dfrbp_1", "D", "max_transition"),
        ("max slew", "u1/Y"): limit("sg13g2_inv_1", "Y", "max_transition"),
        ("max slew", "r1/Q"): limit("sg13g2_dfrbp_1", "Q", "max_transition"),
        ("max capacitance", "u1/Y"): limit("sg13g2_inv_1", "Y", "max_capacitance"),
        ("max capacitance", "r1/Q"): (limit("sg13g2_dfrbp_1", "Q", "max_capacitance"), 1.0),
    }


def assert_reported(library):
    found = violations(library)
    assert found, f"{library}: no design-rule violation reported"
    for key, wanted in expected(library).items():
        assert key in found, (key, found)
        limit, actual = found[key]
        if isinstance(wanted, tuple):
            wanted, load_or_slew = wanted
            assert actual == pytest.approx(load_or_slew, abs=1e-4), key
        assert limit == pytest.approx(wanted, abs=1e-4), key
        assert actual > limit


def case_library(tmp_path, strip_limits=False):
    def load(name):
        return json.loads((CASES / f"{name}.json").read_text())

    inverter, flop = load("inv"), load("dfrbp")
    inverter["name"], flop["name"] = "sg13g2_inv_1", "sg13g2_dfrbp_1"
    # the inverter's own range differs from the flip-flop's, which sets the defaults
    for kind, table in inverter["timing"][0]["tables"].items():
        table["index_1"], table["index_2"] = [0.02, 0.2, 1.5], [0.001, 0.01, 0.2]
    parts = tmp_path / "parts"
    liberty.write_header(load("header"), load("corner"), "umsel_tt", parts / "header.lib", "make lib")
    liberty.write_cell(inverter, parts / "inv.lib")
    liberty.write_cell(flop, parts / "dfrbp.lib")
    library = tmp_path / "umsel_tt.lib"
    liberty.merge(parts / "header.lib", [parts / "inv.lib", parts / "dfrbp.lib"], library)
    if strip_limits:
        text = re.sub(r"^\s*(default_)?max_(transition|capacitance) : .*\n", "", library.read_text(),
                      flags=re.MULTILINE)
        library.write_text(text)
    return library


def test_case_library_reports_every_limit(tmp_path):
    library = case_library(tmp_path)
    found = violations(library)
    assert found[("max slew", "u1/A")][0] == pytest.approx(1.5)
    assert found[("max slew", "u1/Y")][0] == pytest.approx(1.0)
    assert found[("max capacitance", "u1/Y")][0] == pytest.approx(0.2)
    assert found[("max capacitance", "r1/Q")][0] == pytest.approx(0.1)
    assert_reported(library)


def test_library_without_limits_reports_none(tmp_path):
    library = case_library(tmp_path, strip_limits=True)
    assert "max_transition" not in library.read_text()
    assert violations(library) == {}
    with pytest.raises(AssertionError, match="no design-rule violation"):
        assert_reported(library)


def test_committed_library_reports_every_limit():
    assert_reported(COMMITTED)
