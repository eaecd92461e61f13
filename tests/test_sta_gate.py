import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sta" / "clock_gate.tcl"
NETLIST = ROOT / "sta" / "clock_gate.v"
GATE_LIB = Path(__file__).parent / "cases" / "sta" / "gate.lib"
PASS = "clock gate STA: PASS"
SUMMARY = re.compile(r"^(.+?)\s{2,}(\S+(?: via \S+)?)\s+slack\s+(-?\d+\.\d+) ns$", re.M)

# constant tables of the fixture's sg13g2_slgcp_1, one per rise and fall
GATE_SETUP = ('values ("0.071, 0.071", "0.071, 0.071");', 'values ("0.083, 0.083", "0.083, 0.083");')
GATE_HOLD = ('values ("0.012, 0.012", "0.012, 0.012");', 'values ("0.017, 0.017", "0.017, 0.017");')
SCE_SETUP = ('values ("0.064, 0.064", "0.064, 0.064");', 'values ("0.076, 0.076", "0.076, 0.076");')
SCE_HOLD = ('values ("0.021, 0.021", "0.021, 0.021");', 'values ("0.026, 0.026", "0.026, 0.026");')
GCLK_RISE = ('values ("0.09, 0.9", "0.3, 1.2");',)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the clock-gate run cannot be checked")
    return path


def run(liberty, netlist=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("UMSEL_")}
    if liberty is not None:
        env["UMSEL_LIBERTY"] = str(liberty)
    if netlist is not None:
        env["UMSEL_STA_NETLIST"] = str(netlist)
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                            env=env, capture_output=True, text=True, timeout=120, cwd=ROOT)
    lines = result.stdout.strip().splitlines()
    return result, (lines[-1] if lines else ""), result.stdout + result.stderr


def passes(liberty, netlist=None):
    result, last, output = run(liberty, netlist)
    assert result.returncode == 0, output
    assert last == PASS, output
    return output


def fails(liberty, netlist=None, says=""):
    result, last, output = run(liberty, netlist)
    assert result.returncode != 0, output
    assert last.startswith("clock gate STA: FAIL"), output
    assert says in output, output
    return output


def patched(tmp_path, source, *edits):
    text = source.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / f"case{source.suffix}"
    path.write_text(text)
    return path


def gate_patched(tmp_path, old, new):
    text = GATE_LIB.read_text()
    cell = text.index("cell (sg13g2_slgcp_1)")
    assert old in text[cell:], old
    path = tmp_path / "gate_case.lib"
    path.write_text(text[:cell] + text[cell:].replace(old, new, 1))
    return path


def shifted(line, delta):
    return re.sub(r"-?\d+\.\d+", lambda number: f"{float(number.group()) + delta:.6f}", line)


def without_group(text, start, end):
    first = text.index(start)
    last = text.index(end, first) + len(end)
    return text[:first] + text[last:]


def summary(output):
    return {(check, where): float(slack) for check, where, slack in SUMMARY.findall(output)}


@pytest.fixture(scope="module")
def report():
    return passes(GATE_LIB)


@pytest.fixture(scope="module")
def slacks(report):
    return summary(report)


# the fixture passes

def test_fixture_passes_with_every_check(slacks):
    assert set(slacks) == {
        ("clock-gating setup", "gate/GATE"), ("clock-gating hold", "gate/GATE"),
        ("clock-gating setup", "gate/SCE"), ("clock-gating hold", "gate/SCE"),
        ("register setup", "gated_reg/D via gate/GCLK"), ("register hold", "gated_reg/D via gate/GCLK"),
    }
    assert all(slack > 0 for slack in slacks.values())


def test_report_names_the_gating_end_point(report):
    assert report.count("rising clock gating-check end-point clocked by clk") == 4
    assert "gate/GCLK (sg13g2_slgcp_1)" in report


# slack just past zero

# Each table moves by the slack and 1 ps, so the worst edge ends 1 ps either
# side of zero. A later GCLK rise makes the gated register's hold tighter.
LIMITS = {
    "gate_setup": ("clock-gating setup", "gate/GATE", GATE_SETUP, "clock-gating setup check on gate/GATE violated"),
    "gate_hold": ("clock-gating hold", "gate/GATE", GATE_HOLD, "clock-gating hold check on gate/GATE violated"),
    "sce_setup": ("clock-gating setup", "gate/SCE", SCE_SETUP, "clock-gating setup check on gate/SCE violated"),
    "sce_hold": ("clock-gating hold", "gate/SCE", SCE_HOLD, "clock-gating hold check on gate/SCE violated"),
    "register_hold": ("register hold", "gated_reg/D via gate/GCLK", GCLK_RISE,
                      "register hold path to gated_reg/D violated"),
}


@pytest.mark.parametrize("limit", LIMITS)
@pytest.mark.parametrize("margin", [-0.001, 0.001], ids=["inside", "past"])
def test_slack_just_past_zero(tmp_path, slacks, limit, margin):
    check, where, tables, message = LIMITS[limit]
    delta = slacks[(check, where)] + margin
    library = patched(tmp_path, GATE_LIB, *[(table, shifted(table, delta)) for table in tables])
    if margin < 0:
        assert 0 < summary(passes(library))[(check, where)] < 0.002
    else:
        output = fails(library, says=message)
        assert re.search(message + r", slack -0\.00(09|10|11) ns", output), output


@pytest.mark.parametrize("table", GATE_SETUP, ids=["rise", "fall"])
def test_one_late_edge_fails(tmp_path, table):
    library = patched(tmp_path, GATE_LIB, (table, shifted(table, 6.0)))
    fails(library, says="clock-gating setup check on gate/GATE violated")


def test_sce_late_with_gate_met_fails(tmp_path):
    library = patched(tmp_path, GATE_LIB, *[(table, shifted(table, 6.0)) for table in SCE_SETUP])
    output = fails(library, says="clock-gating setup check on gate/SCE violated")
    assert "check on gate/GATE violated" not in output


# planted library faults

def test_gate_without_setup_and_hold_groups_fails(tmp_path):
    text = GATE_LIB.read_text()
    cell = text.index("cell (sg13g2_slgcp_1)")
    body = text[cell:]
    for kind in ("setup_rising", "hold_rising"):
        body = without_group(body, f'      timing () {{\n        related_pin : "CLK";\n        timing_type : {kind};',
                             "        }\n      }\n")
    library = tmp_path / "no_gate_checks.lib"
    library.write_text(text[:cell] + body)
    output = fails(library, says="FAIL: clock-gating setup check on gate/GATE is unconstrained")
    assert "FAIL: clock-gating hold check on gate/GATE is unconstrained" in output
    assert "check on gate/SCE is unconstrained" not in output


def test_gate_with_recovery_in_place_of_setup_fails(tmp_path):
    library = gate_patched(tmp_path, "timing_type : setup_rising;", "timing_type : recovery_rising;")
    fails(library, says="gate/GATE ends a recovery check, not setup")


def test_gate_without_enable_pin_flag_fails(tmp_path):
    library = patched(tmp_path, GATE_LIB, ("      clock_gate_enable_pin : true;\n", ""))
    fails(library, says="pin GATE has no clock_gate_enable_pin : true")


def test_gate_without_integrated_cell_fails(tmp_path):
    library = patched(tmp_path, GATE_LIB, ('    clock_gating_integrated_cell : "latch_posedge_precontrol";\n', ""))
    output = fails(library, says="OpenSTA does not time gate/GATE as a clock-gating check")
    assert 'no clock_gating_integrated_cell : "latch_posedge_precontrol"' in output


def test_library_warning_fails(tmp_path):
    library = gate_patched(tmp_path, "timing_sense : positive_unate;", "timing_sense : positive;")
    fails(library, says="Warning 1245")


def test_missing_library_fails(tmp_path):
    fails(tmp_path / "absent.lib", says="not found")


def test_unset_library_fails():
    result, last, output = run(None)
    assert result.returncode != 0, output
    assert last == "clock gate STA: FAIL: UMSEL_LIBERTY names no library", output


def test_garbled_library_fails(tmp_path):
    text = GATE_LIB.read_text()
    library = tmp_path / "garbled.lib"
    library.write_text(text[:text.index("cell (sg13g2_slgcp_1)") + 200])
    fails(library, says="syntax error")


# planted netlist faults

def test_register_on_raw_clock_fails(tmp_path):
    netlist = patched(tmp_path, NETLIST, ("gated_reg (.CLK(gated_clk)", "gated_reg (.CLK(clk)"))
    output = fails(GATE_LIB, netlist, says="no register-to-register setup path captured through gate/GCLK")
    assert "no register-to-register hold path captured through gate/GCLK" in output


def test_gate_on_data_input_fails(tmp_path):
    netlist = patched(tmp_path, NETLIST, ("gate (.CLK(clk)", "gate (.CLK(d)"))
    output = fails(GATE_LIB, netlist, says="clock-gating setup check on gate/GATE is unconstrained")
    assert "clock-gating hold check on gate/SCE is unconstrained" in output


def test_gate_enable_tied_high_fails(tmp_path):
    netlist = patched(tmp_path, NETLIST, (".GATE(enable_q)", ".GATE(1'b1)"))
    output = fails(GATE_LIB, netlist, says="no clock-gating setup check on gate/GATE")
    assert "no clock-gating hold check on gate/GATE" in output


def test_netlist_warning_fails(tmp_path):
    netlist = patched(tmp_path, NETLIST, (".GCLK(gated_clk));", ".GCLK(gated_clk), .TE(scan_enable));"))
    fails(GATE_LIB, netlist, says="Warning 201")


# the fixture's latch form, read by Yosys

@pytest.mark.parametrize("options", ["-lib", ""])
def test_yosys_reads_gate_without_warning(options):
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty {options} {GATE_LIB}"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Imported 2 cell types" in output, output
    assert not re.search(r"^(warning|error)", output, re.I | re.M), output
