import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sta" / "sdf_round_trip.tcl"
SCAN_LIB = Path(__file__).parent / "cases" / "sta" / "scan_flop.lib"
PASS = "SDF round trip: PASS"
SCAN_ARC = re.compile(r"      timing \(\) \{\n        related_pin : \"CLK\";\n        when : \"SCE\";\n.*?\n      \}\n",
                      re.S)


def run(liberty, sdf):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH, so the SDF round trip cannot be checked")
    env = {key: value for key, value in os.environ.items() if not key.startswith("UMSEL_")}
    env.update(UMSEL_LIBERTY=str(liberty), UMSEL_SDF=str(sdf))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                            env=env, capture_output=True, text=True, timeout=60, cwd=ROOT)
    lines = result.stdout.strip().splitlines()
    return result, (lines[-1] if lines else ""), result.stdout + result.stderr


def fails(liberty, sdf, says):
    result, last, output = run(liberty, sdf)
    assert result.returncode != 0, output
    assert last.startswith("SDF round trip: FAIL"), output
    assert says in output, output
    return output


def test_scan_arcs_reach_the_sdf_under_their_cond(tmp_path):
    sdf = tmp_path / "scan_flop.sdf"
    result, last, output = run(SCAN_LIB, sdf)
    assert result.returncode == 0 and last == PASS, output
    assert "Warning" not in output
    # OpenSTA 3.1 writes the COND entry of each output before its unconditional one
    text = sdf.read_text()
    for output_pin in ("Q", "Q_N"):
        assert (f"    (COND SCE == 1'b1\n     (IOPATH CLK {output_pin} (0.3200::0.3200)))\n"
                f"    (IOPATH CLK {output_pin} (0.3000::0.3000))\n") in text


def test_read_back_gives_the_scan_arcs_the_unconditional_delay(tmp_path):
    # A limit of the round trip, not of the library: the unconditional IOPATH comes after the COND
    # one, and read_sdf applies it to every arc of the pin pair, the conditional one too.
    _, _, output = run(SCAN_LIB, tmp_path / "scan_flop.sdf")
    arcs = output[output.index("== annotated arcs"):]
    assert "CLK -> Q Reg Clk to Q\n  Condition: SCE\n  ^ -> ^ 0.30:0.30\n  ^ -> v 0.30:0.30\n" in arcs


def test_library_without_the_scan_arcs_fails(tmp_path):
    text = SCAN_LIB.read_text()
    assert len(SCAN_ARC.findall(text)) == 2
    library = tmp_path / "no_scan_arcs.lib"
    library.write_text(SCAN_ARC.sub("", text))
    output = fails(library, tmp_path / "scan_flop.sdf", "FAIL: no (COND SCE == 1'b1 (IOPATH CLK Q ...))")
    assert "no (COND SCE == 1'b1 (IOPATH CLK Q_N ...))" in output


def test_when_without_sdf_cond_writes_no_cond(tmp_path):
    text = SCAN_LIB.read_text()
    library = tmp_path / "no_sdf_cond.lib"
    library.write_text(text.replace("        sdf_cond : \"SCE == 1'b1\";\n", ""))
    sdf = tmp_path / "scan_flop.sdf"
    fails(library, sdf, "FAIL: no (COND SCE == 1'b1 (IOPATH CLK Q ...))")
    assert "COND" not in sdf.read_text()


def test_missing_library_fails(tmp_path):
    output = fails(tmp_path / "absent.lib", tmp_path / "scan_flop.sdf", "not found")
    assert output.strip().endswith(f"SDF round trip: FAIL: library {tmp_path / 'absent.lib'} not found")
