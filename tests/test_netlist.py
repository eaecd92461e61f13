import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from umsel import kit
from umsel.netlist import NetlistError, convert, main, pininfo, render, spice_value

CASES = Path(__file__).parent / "cases" / "readers"
BROKEN = CASES / "broken.cdl"


def kit_devices(cell):
    """M lines of one cell in the kit CDL, read directly."""
    lines = kit.kit_cdl().read_text().splitlines()
    start = lines.index(next(line for line in lines if line.split()[:2] == [".SUBCKT", cell]))
    devices = []
    for line in lines[start + 1:]:
        if line.startswith(".ENDS"):
            return devices
        if line.startswith("M"):
            devices.append(line.split())
    raise AssertionError(f"no .ENDS for {cell}")


def check_against_kit(text, cell):
    converted = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    devices = kit_devices(cell)
    assert len(converted) == len(devices)
    for fields in devices:
        name, nodes, model = fields[0], fields[1:5], fields[5]
        parameters = dict(field.split("=") for field in fields[6:])
        out = converted["X" + name]
        assert out[1:5] == nodes and out[5] == model
        assert out[6:] == [f"{key}={parameters[key]}" for key in ("w", "l", "ng", "m")]


# kit cells

def test_inv_1_from_kit(tmp_path):
    out = tmp_path / "sg13g2_inv_1.sp"
    ports = convert(kit.kit_cdl(), "sg13g2_inv_1", out)
    text = out.read_text()

    assert ports == ["Y", "A", "VDD", "VSS"]
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in text
    assert "*.PININFO A:I Y:O VDD:B VSS:B" in text
    assert "XMN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1" in text
    assert "XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1" in text
    assert text.rstrip().endswith(".ends sg13g2_inv_1")
    check_against_kit(text, "sg13g2_inv_1")


def test_dfrbp_1_from_kit(tmp_path):
    out = tmp_path / "sg13g2_dfrbp_1.sp"
    ports = convert(kit.kit_cdl(), "sg13g2_dfrbp_1", out)
    text = out.read_text()

    assert ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    directions = pininfo(kit.kit_cdl(), "sg13g2_dfrbp_1")
    assert directions == {"CLK": "I", "D": "I", "RESET_B": "I", "Q": "O", "Q_N": "O", "VDD": "B", "VSS": "B"}
    assert set(directions) == set(ports)
    assert "*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B" in text
    assert not re.search(r"^M", text, re.MULTILINE)
    assert not re.search(r"\b(as|ad|ps|pd)=", text)
    check_against_kit(text, "sg13g2_dfrbp_1")


def test_antenna_diodes_from_kit():
    text, ports = render(kit.kit_cdl(), "sg13g2_antennanp")
    assert ports == ["A", "VDD", "VSS"]
    assert "XDD1 VSS A dantenna w=780n l=780n m=1" in text
    assert "XDD0 A VDD dpantenna w=1.05u l=1.34u m=1" in text
    assert "a=" not in text and "p=" not in text


# small cases

def test_continuation_lines_and_junction_areas(tmp_path):
    text, ports = render(BROKEN, "good_inv")
    assert ports == ["Y", "A", "VDD", "VSS"]
    assert "XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=2 m=1" in text
    assert "as=" not in text and "ad=" not in text
    assert pininfo(BROKEN, "good_inv") == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}


def test_cell_without_pininfo(tmp_path):
    text, ports = render(BROKEN, "no_pininfo")
    assert ports == ["Y", "A", "VDD", "VSS"] and "PININFO" not in text
    with pytest.raises(NetlistError, match="cell no_pininfo in .* has no \\*.PININFO line"):
        pininfo(BROKEN, "no_pininfo")


@pytest.mark.parametrize(
    "cell, line, words",
    [
        ("missing_bulk", 13, "found 5 fields"),
        ("unknown_model", 20, "unknown device model 'sg13_xx_pmos'"),
        ("missing_w", 25, "missing w"),
        ("missing_l", 31, "missing l"),
        ("text_width", 37, "w='7x40n' is not a number"),
        ("half_finger", 43, "ng=1.5 must be a whole number"),
        ("pins_differ", 48, "differ from the .SUBCKT ports"),
        ("bad_direction", 54, "bad *.PININFO entry 'Y:X'"),
        ("resistor_inside", 62, "unsupported device 'R0'"),
        ("extra_parameter", 72, "unexpected parameter 'nf'"),
        ("no_ends", 76, "no .ENDS"),
    ],
)
def test_garbled_cell_writes_nothing(tmp_path, cell, line, words):
    out = tmp_path / f"{cell}.sp"
    with pytest.raises(NetlistError) as caught:
        convert(BROKEN, cell, out)
    message = str(caught.value)
    assert f"line {line} " in message and f"cell {cell}" in message and words in message
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell_writes_nothing(tmp_path):
    with pytest.raises(NetlistError, match="cell sg13g2_nope_1 not found"):
        convert(kit.kit_cdl(), "sg13g2_nope_1", tmp_path / "out.sp")
    with pytest.raises(NetlistError, match="cell sg13g2_nope_1 not found"):
        pininfo(kit.kit_cdl(), "sg13g2_nope_1")
    assert list(tmp_path.iterdir()) == []


def test_missing_cdl_file(tmp_path):
    with pytest.raises(NetlistError, match="CDL file not found"):
        convert(tmp_path / "absent.cdl", "good_inv", tmp_path / "out.sp")
    assert list(tmp_path.iterdir()) == []


def test_failed_convert_keeps_old_output(tmp_path):
    out = tmp_path / "cell.sp"
    convert(BROKEN, "good_inv", out)
    before = out.read_text()
    with pytest.raises(NetlistError):
        convert(BROKEN, "missing_w", out)
    assert out.read_text() == before
    assert [path.name for path in tmp_path.iterdir()] == ["cell.sp"]


def test_spice_value():
    assert spice_value("740.00n") == pytest.approx(740e-9)
    assert spice_value("1.12u") == pytest.approx(1.12e-6)
    assert spice_value("2meg") == pytest.approx(2e6)
    assert spice_value("1e-3") == pytest.approx(1e-3)
    for text in ("", "n", "1.2.3", "7x40n", "1uu", "nan"):
        with pytest.raises(ValueError):
            spice_value(text)


# command line

def test_main_writes_each_cell(tmp_path, capsys):
    out = tmp_path / "netlists"
    assert main(["--cdl", str(BROKEN), "--out", str(out), "good_inv"]) == 0
    assert [path.name for path in out.iterdir()] == ["good_inv.sp"]
    assert main(["--out", str(out), "sg13g2_inv_1", "sg13g2_dfrbp_1"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["good_inv.sp", "sg13g2_dfrbp_1.sp", "sg13g2_inv_1.sp"]


def test_main_fails_before_writing(tmp_path, capsys):
    out = tmp_path / "netlists"
    assert main(["--cdl", str(BROKEN), "--out", str(out), "good_inv", "missing_l"]) == 1
    assert "missing l" in capsys.readouterr().err
    assert not out.exists()


# ngspice

@pytest.mark.spice
def test_inv_1_runs_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    ports = convert(kit.kit_cdl(), "sg13g2_inv_1", tmp_path / "sg13g2_inv_1.sp")
    nets = {"Y": "y", "A": "a", "VDD": "vdd", "VSS": "vss"}

    spiceinit = (kit.kit_path() / "libs.tech/ngspice/.spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (tmp_path / "inv.sp").write_text(
        "* sg13g2_inv_1 operating point\n"
        ".lib cornerMOSlv.lib mos_tt\n"
        ".include sg13g2_inv_1.sp\n"
        f"X1 {' '.join(nets[port] for port in ports)} sg13g2_inv_1\n"
        "VDD vdd 0 1.2\n"
        "VSS vss 0 0\n"
        "VA a 0 0\n"
        ".control\n"
        "op\n"
        "echo \"low_input $&v(y)\"\n"
        "alter VA dc=1.2\n"
        "op\n"
        "echo \"high_input $&v(y)\"\n"
        ".endc\n"
        ".end\n"
    )

    run = subprocess.run(
        ["ngspice", "-b", "inv.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
        env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"},
    )
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(low_input|high_input) (\S+)$", run.stdout, re.MULTILINE))
    assert set(values) == {"low_input", "high_input"}, run.stdout + run.stderr
    assert float(values["low_input"]) == pytest.approx(1.2, abs=0.01)
    assert float(values["high_input"]) == pytest.approx(0.0, abs=0.01)
