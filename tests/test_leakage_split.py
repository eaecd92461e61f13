import json
import os
import re
from pathlib import Path

import pytest

import umsel.workspace
from umsel import cells, kit, leakage, leakage_split, netlist
from umsel.spice import Job, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "leakage"
INV = "sg13g2_inv_1"
INV_LIBRARY = ROOT / "liberty" / "tt" / f"{INV}.lib"
CORNER = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}
VDD = CORNER["vdd"]


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """Both inverter states through the split deck, each run once."""
    folder = tmp_path_factory.mktemp("split")
    cell = cells.load(ROOT / cells.CELL_LIST)[INV]
    path = folder / f"{INV}.sp"
    ports = netlist.convert(kit.kit_cdl(), INV, path)
    internal = leakage.nets(path, INV, ports)

    found = {}
    for name, when in (("low", "!A"), ("high", "A")):
        state = leakage.reach(cell, when)
        text, figures = leakage_split.deck(cell, path, ports, CORNER, state, internal, f"umsel split {name}")
        values = run(Job(f"split_{name}", text, figures), folder / "runs").values
        found[when] = leakage_split.split(cell, state, values, VDD)
    return {"cell": cell, "netlist": path, "ports": ports, "found": found, "logs": folder / "runs"}


@pytest.fixture
def command(tmp_path, monkeypatch):
    """main on the inverter's states, with the build folder and the library in a scratch folder."""
    monkeypatch.setattr(umsel.workspace, "BUILD", tmp_path / "build")

    def call(library=INV_LIBRARY):
        return leakage_split.main(["--library", str(library), "--out", str(tmp_path / "split.json"), INV])
    return call


def written_as(tmp_path, when: str, value: float) -> Path:
    text = INV_LIBRARY.read_text()
    pattern = re.compile(r"(when : \"" + re.escape(when) + r"\";\s*value : )([0-9.eE+-]+)(;)")
    assert len(pattern.findall(text)) == 1
    path = tmp_path / f"{INV}.lib"
    path.write_text(pattern.sub(lambda match: f"{match.group(1)}{value:.4f}{match.group(3)}", text))
    return path


@pytest.mark.spice
def test_the_shares_add_up_to_the_characterised_total(inverter, tmp_path):
    measured = leakage.measure(inverter["cell"], inverter["netlist"], inverter["ports"], CORNER,
                               tmp_path / "runs", None, "1pW")
    for row in measured.rows:
        found = inverter["found"][row.when]
        assert sum(found["shares"].values()) == pytest.approx(found["total"], rel=1e-12)
        assert found["total"] == pytest.approx(row.value, rel=1e-5)
        # what VDD and the inputs deliver, VSS and the other inputs take
        assert abs(found["balance"]) < 1e-3
        assert set(found["shares"]) == {"VDD", "VSS", "A"}

    # with A high its source delivers the on NMOS gate current at VDD
    assert inverter["found"]["A"]["shares"]["A"] > 0.25 * inverter["found"]["A"]["total"]


@pytest.mark.spice
def test_the_off_device_and_the_shunts_by_hand(inverter, tmp_path):
    """With A low, VDD delivers the off NMOS drain current and the on PMOS gate current, as the
    lone devices of tests/cases/leakage/inv_lone.sp carry them. The shunts add VDD squared times
    1 pS across drain-bulk and drain-source of whichever device is off."""
    sizes = {}
    for line in inverter["netlist"].read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XMN0", "XMP0"):
            sizes[fields[0][2].lower()] = dict(item.split("=") for item in fields if "=" in item)
    deck = (CASES / "inv_lone.sp").read_text()
    for kind, parameters in sizes.items():
        deck = deck.replace(f"{{w{kind}}}", parameters["w"]).replace(f"{{l{kind}}}", parameters["l"])
    lone = run(Job("inv_lone", deck, ["off_n", "gate_p"]), tmp_path / "lone").values

    low = inverter["found"]["!A"]
    assert low["shares"]["VDD"] == pytest.approx(VDD * (lone["off_n"] + lone["gate_p"]) * 1e12, rel=1e-3)
    assert low["shares"]["VDD"] == pytest.approx(low["total"], rel=1e-9)
    for found in inverter["found"].values():
        assert found["shunted"] - found["total"] == pytest.approx(2 * VDD ** 2 * leakage_split.SHUNT * 1e12, rel=0.01)


@pytest.mark.spice
def test_a_garbled_ngspice_output_fails(inverter, command, tmp_path, monkeypatch, capsys):
    log = (inverter["logs"] / "split_low.log").read_text()
    line = re.search(r"^current_0_vdd = (\S+)$", log, re.MULTILINE)
    assert line
    garbled = tmp_path / "garbled.log"
    garbled.write_text(log.replace(line.group(0), f"current_0_vdd = {line.group(1)[:-2]}#1"))
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text(f"#!/bin/sh\ncat {garbled}\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}{os.pathsep}{os.environ['PATH']}")

    assert command() == 1
    output = capsys.readouterr().out
    assert "leakage split FAILED" in output and "no value printed for current_0_vdd" in output
    assert not (tmp_path / "split.json").exists()


@pytest.mark.spice
def test_a_total_just_past_the_written_bound_fails(inverter, command, tmp_path, capsys):
    # 2 % of 40 pW is below the 1 pW floor, so the bound is 1 pW
    total = inverter["found"]["!A"]["total"]
    assert total < 50

    assert command(written_as(tmp_path, "!A", total + 0.995)) == 0
    record = json.loads((tmp_path / "split.json").read_text())
    assert next(iter(record)) == "generated" and "python -m umsel.leakage_split" in record["generated"]
    assert [state["when"] for state in record["states"]] == ["!A", "A"]
    capsys.readouterr()

    (tmp_path / "split.json").unlink()
    assert command(written_as(tmp_path, "!A", total + 1.005)) == 1
    output = capsys.readouterr().out
    assert "leakage split FAILED" in output and "sg13g2_inv_1 !A" in output
    assert not (tmp_path / "split.json").exists()
