import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from umsel import cells, kit, leakage, leakage_check, liberty, logic, netlist
from umsel.leakage import LeakageError
from umsel.spice import Job, SpiceError, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "leakage"
CORNER = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}
VDD = CORNER["vdd"]


@pytest.fixture(scope="module")
def cell_list():
    return cells.load()


def whens(chosen):
    return [state.when for state in chosen]


# state lists

def test_combinational_cells_have_one_state_a_vector(cell_list):
    assert whens(leakage.states(cell_list["sg13g2_inv_1"])) == ["!A", "A"]
    assert whens(leakage.states(cell_list["sg13g2_nand2_1"])) == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_latch_with_gate_high_stores_only_its_data(cell_list):
    chosen = leakage.states(cell_list["sg13g2_dlhq_1"])
    assert whens(chosen) == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]
    assert [state.preset for state in chosen] == [0, 1, 0, 0, 1, 0]


def test_flip_flop_with_clear_asserted_stores_only_zero(cell_list):
    chosen = leakage.states(cell_list["sg13g2_dfrbp_1"])
    assert len(chosen) == 12
    cleared = [state.when for state in chosen if state.inputs["RESET_B"] == 0]
    assert cleared == ["!CLK&!D&!RESET_B&!Q&Q_N", "!CLK&D&!RESET_B&!Q&Q_N",
                       "CLK&!D&!RESET_B&!Q&Q_N", "CLK&D&!RESET_B&!Q&Q_N"]
    for state in chosen:
        if state.inputs["RESET_B"] == 1:
            assert state.outputs == {"Q": state.preset, "Q_N": 1 - state.preset}


def test_clock_gate_with_clock_low_stores_its_enable(cell_list):
    chosen = leakage.states(cell_list["sg13g2_slgcp_1"])
    assert whens(chosen) == [
        "!CLK&!GATE&!SCE&!GCLK", "!CLK&!GATE&SCE&!GCLK", "!CLK&GATE&!SCE&!GCLK", "!CLK&GATE&SCE&!GCLK",
        "CLK&!GATE&!SCE&!GCLK", "CLK&!GATE&!SCE&GCLK", "CLK&!GATE&SCE&!GCLK", "CLK&!GATE&SCE&GCLK",
        "CLK&GATE&!SCE&!GCLK", "CLK&GATE&!SCE&GCLK", "CLK&GATE&SCE&!GCLK", "CLK&GATE&SCE&GCLK",
    ]


def test_clear_and_preset_together_need_measured_levels():
    cell = cells.load(CASES / "sdfbbp.toml")["sg13g2_sdfbbp_1"]
    with pytest.raises(LeakageError, match="clear and preset are both active at CLK=0 D=0 RESET_B=0"):
        leakage.states(cell)
    with pytest.raises(LeakageError, match="must give L or H"):
        leakage.states(cell, {"Q": "H", "Q_N": "1"})

    chosen = leakage.states(cell, {"Q": "H", "Q_N": "L"})
    # 16 vectors each with both, clear only and preset only asserted, and 16 that store either value
    assert len(chosen) == 16 * 3 + 16 * 2
    both = [state for state in chosen if state.inputs["RESET_B"] == 0 and state.inputs["SET_B"] == 0]
    assert len(both) == 16 and all(state.outputs == {"Q": 1, "Q_N": 0} for state in both)

    # a written when is set again without the measured levels, and the op judges its outputs
    for state in chosen:
        assert leakage.reach(cell, state.when).levels == state.levels
    with pytest.raises(LeakageError, match="no preset of the cell list reaches"):
        leakage.reach(cell, "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q&!Q_N")


def test_outputs_that_hide_the_stored_value_fail(cell_list):
    hidden = dataclasses.replace(cell_list["sg13g2_dlhq_1"], outputs=["Q"], function={"Q": "D"})
    with pytest.raises(LeakageError, match="do not name the stored value"):
        leakage.states(hidden)


# when strings

@pytest.mark.parametrize("when, message", [
    ("!CLK&&D&RESET_B&Q&!Q_N", "cannot read"),
    ("!CLK&D&RESET_B&(Q)&!Q_N", "cannot read"),
    ("!CLK&D&RESET_B&Q|!Q_N", "cannot read"),
    ("", "empty"),
    ("!CLK&D&RESET_B&Q&!QN", "names QN, which is no pin"),
    ("!CLK&D&RESET_B&Q&!Q_N&D", "names D twice"),
    ("!CLK&D&Q&!Q_N", "does not name RESET_B"),
    ("!CLK&D&RESET_B&Q", "does not name Q_N"),
])
def test_garbled_when_fails(cell_list, when, message):
    with pytest.raises(LeakageError, match=re.escape(message)):
        leakage.reach(cell_list["sg13g2_dfrbp_1"], when)


@pytest.mark.parametrize("name, when", [
    ("sg13g2_dfrbp_1", "!CLK&D&!RESET_B&Q&!Q_N"),
    ("sg13g2_dfrbp_1", "!CLK&D&RESET_B&Q&Q_N"),
    ("sg13g2_dlhq_1", "D&GATE&!Q"),
    ("sg13g2_slgcp_1", "!CLK&GATE&!SCE&GCLK"),
    ("sg13g2_inv_1", "A&Y"),
])
def test_a_state_no_preset_reaches_fails(cell_list, name, when):
    with pytest.raises(LeakageError, match="no preset|no state has"):
        leakage.reach(cell_list[name], when)


def test_every_listed_state_is_reached_again_by_its_when(cell_list):
    for name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"):
        for state in leakage.states(cell_list[name]):
            assert leakage.reach(cell_list[name], state.when) == state


def test_when_parse_keeps_the_pin_order(cell_list):
    inputs, outputs = leakage.parse_when(cell_list["sg13g2_dfrbp_1"], "!CLK&D&RESET_B&Q&!Q_N")
    assert inputs == {"CLK": 0, "D": 1, "RESET_B": 1} and outputs == {"Q": 1, "Q_N": 0}


@pytest.mark.parametrize("unit, scale", [("1pW", 1e-12), ('"1pW"', 1e-12), ("10nW", 1e-8), ("100uW", 1e-4),
                                         ("1W", 1.0), ("1fW", 1e-15)])
def test_power_units(unit, scale):
    assert leakage.power_scale(unit) == pytest.approx(scale)


@pytest.mark.parametrize("unit", ["1pJ", "2pW", "pW", "", None, "1 pW"])
def test_garbled_power_unit_fails(unit):
    with pytest.raises(LeakageError, match="not a power unit"):
        leakage.power_scale(unit)


# decks

NETLIST = """* converted
.subckt cell Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN0 mid A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XMN1 Y Abar mid VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends cell
"""


def test_internal_nets_in_order(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(NETLIST)
    assert leakage.nets(path, "cell", ["Y", "A", "VDD", "VSS"]) == ["mid", "abar"]
    with pytest.raises(LeakageError, match="no subcircuit other"):
        leakage.nets(path, "other", ["Y", "A", "VDD", "VSS"])
    with pytest.raises(LeakageError, match="cannot read netlist"):
        leakage.nets(tmp_path / "none.sp", "cell", ["Y", "A", "VDD", "VSS"])


def inv_deck(cell_list, tmp_path):
    cell = cell_list["sg13g2_inv_1"]
    path = tmp_path / "inv.sp"
    path.write_text(NETLIST.replace("cell", "sg13g2_inv_1"))
    chosen = leakage.states(cell)
    internal = leakage.nets(path, cell.name, ["Y", "A", "VDD", "VSS"])
    return leakage.deck(cell, path, ["Y", "A", "VDD", "VSS"], CORNER, chosen, internal, "t")


def control(text):
    return text[text.index("\n.control\n"):].splitlines()


def test_every_state_is_an_instance_with_its_own_sources(cell_list, tmp_path):
    text, figures = inv_deck(cell_list, tmp_path)
    for index, level in ((0, 0), (1, 1.2)):
        assert f"vvdd_{index} vdd_{index} 0 1.2" in text
        assert f"vvss_{index} vss_{index} 0 0" in text
        assert f"va_{index} a_{index} 0 pwl(0 {level:g} 1e-09 {level:g})\n" in text
        assert f"xs{index} y_{index} a_{index} vdd_{index} vss_{index} sg13g2_inv_1" in text
        # every undriven node has a nodeset on a parameter of its own, which starts at VDD
        assert f".param nodeset_{index}_0=1.2 nodeset_{index}_1=1.2 nodeset_{index}_2=1.2\n" in text
        assert (f".nodeset v(y_{index})={{nodeset_{index}_0}} v(xs{index}.mid)={{nodeset_{index}_1}} "
                f"v(xs{index}.abar)={{nodeset_{index}_2}}\n") in text
        assert f"alter va_{index} pwl = [ 0 {level:g} ]" in text
        assert f"let inputs_{index} = abs(v(a_{index}) - {level:g})" in text
    assert ".options reltol=0.0001 abstol=1e-13\n" in text and ".options gmin" not in text
    assert figures == ["end_0_0", "end_0_1", "end_0_2", "current_0_vdd", "current_0_vss", "current_0_a", "out_0_y",
                       "inputs_0", "end_1_0", "end_1_1", "end_1_2", "current_1_vdd", "current_1_vss", "current_1_a",
                       "out_1_y", "inputs_1"]


def test_the_op_follows_the_preset_in_one_control_block(cell_list, tmp_path):
    """ngspice 45 keeps the alterparams across a reset but loses the option and source alters made
    before it, so the end voltages go into the nodeset parameters before the reset, and the op
    options and the inputs' levels after it."""
    lines = control(inv_deck(cell_list, tmp_path)[0])
    first = {word: next(number for number, line in enumerate(lines) if line.split(" ", 1)[0] == word)
             for word in ("tran", "alterparam", "reset", "alter", "option", "op")}
    assert [word for word, _ in sorted(first.items(), key=lambda item: item[1])] == \
        ["tran", "alterparam", "reset", "alter", "option", "op"]
    assert [line.split(" ", 1)[0] for line in lines].count("reset") == 1
    assert lines[first["option"]] == "option gmin=1e-15 reltol=1e-06 abstol=1e-15"
    reset = first["reset"]
    assert all(number < reset for number, line in enumerate(lines) if line.startswith(("alterparam", "let end_")))
    assert all(number > reset for number, line in enumerate(lines) if line.startswith(("alter ", "let current_")))


def test_every_nodeset_parameter_takes_its_end_voltage(cell_list, tmp_path):
    lines = control(inv_deck(cell_list, tmp_path)[0])
    for index, nodes in ((0, ["y_0", "xs0.mid", "xs0.abar"]), (1, ["y_1", "xs1.mid", "xs1.abar"])):
        for number, node in enumerate(nodes):
            measured = lines.index(f"let end_{index}_{number} = v({node})[last]")
            assert lines[measured + 1] == f"alterparam nodeset_{index}_{number} = $&end_{index}_{number}"
        assert f"print end_{index}_0 end_{index}_1 end_{index}_2" in lines
        assert f"print current_{index}_vdd current_{index}_vss current_{index}_a out_{index}_y inputs_{index}" in lines



def test_each_analysis_saves_what_its_figures_read(cell_list, tmp_path):
    """Every let searches the saved vectors, so each analysis saves only what its lets read, and a
    vector that a let reads but no save names fails the figure."""
    lines = control(inv_deck(cell_list, tmp_path)[0])
    tran = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    reset = lines.index("reset")

    def vectors(part, word):
        return set(re.findall(r"[vi]\([^)]*\)", " ".join(line for line in part if line.startswith(word))))

    assert vectors(lines[:tran], "save ") == vectors(lines[tran:reset], "let ") == \
        {"v(y_0)", "v(xs0.mid)", "v(xs0.abar)", "v(y_1)", "v(xs1.mid)", "v(xs1.abar)"}
    assert vectors(lines[reset:], "save ") == vectors(lines[reset:], "let ") == \
        {f"{kind}({name}_{index})" for index in (0, 1)
         for kind, name in (("i", "vvdd"), ("i", "vvss"), ("i", "va"), ("v", "y"), ("v", "a"))}
    assert lines.index("destroy all") < reset

def test_ports_beyond_the_pins_and_supplies_fail(cell_list, tmp_path):
    cell = cell_list["sg13g2_inv_1"]
    path = tmp_path / "inv.sp"
    path.write_text(NETLIST.replace("cell", "sg13g2_inv_1"))
    with pytest.raises(LeakageError, match="unknown \\['VPB'\\]"):
        leakage.deck(cell, path, ["Y", "A", "VDD", "VSS", "VPB"], CORNER, leakage.states(cell), [], "t")


# power from the figures

def inv_figures(**changes):
    # A low: VDD delivers 30 pA, 12 pA of it into the input source at 0 V
    # A high: VDD delivers 40 pA and the input 20 pA, all of it leaving through VSS
    values = {"current_0_vdd": -30e-12, "current_0_vss": 18e-12, "current_0_a": 12e-12, "out_0_y": 1.2,
              "inputs_0": 0.0,
              "current_1_vdd": -40e-12, "current_1_vss": 60e-12, "current_1_a": -20e-12, "out_1_y": 1e-7,
              "inputs_1": 2e-16}
    values.update(changes)
    return values


def test_power_is_what_every_source_delivers(cell_list):
    cell = cell_list["sg13g2_inv_1"]
    rows = leakage.judge(cell, leakage.states(cell), inv_figures(), VDD, "1pW")
    assert [row.when for row in rows] == ["!A", "A"]
    assert rows[0].value == pytest.approx(1.2 * 30)
    assert rows[1].value == pytest.approx(1.2 * 40 + 1.2 * 20)
    assert rows[1].delivered == pytest.approx({"VDD": 40e-12, "VSS": -60e-12, "A": 20e-12})

    found = leakage.Leakage(cell.name, "1pW", rows)
    assert found.liberty() == {"cell_leakage_power": pytest.approx((36 + 72) / 2),
                               "states": [{"when": "!A", "value": pytest.approx(36)},
                                          {"when": "A", "value": pytest.approx(72)}]}


def test_values_follow_the_library_unit(cell_list):
    cell = cell_list["sg13g2_inv_1"]
    rows = leakage.judge(cell, leakage.states(cell), inv_figures(), VDD, "1nW")
    assert rows[0].value == pytest.approx(0.036)


def test_outputs_that_disagree_with_the_when_fail(cell_list):
    cell = cell_list["sg13g2_inv_1"]
    with pytest.raises(LeakageError, match=r"A: Y is 0.9 V at the operating point, expected 0"):
        leakage.judge(cell, leakage.states(cell), inv_figures(out_1_y=0.9), VDD, "1pW")

    # a stored value that the op lost is named by its when
    flop = cell_list["sg13g2_dfrbp_1"]
    chosen = [state for state in leakage.states(flop) if state.when == "!CLK&D&RESET_B&Q&!Q_N"]
    values = {"current_0_vdd": -5e-10, "current_0_vss": 5e-10, "current_0_clk": 0.0, "current_0_d": 0.0,
              "current_0_reset_b": 0.0, "out_0_q": 0.0, "out_0_q_n": 1.2, "inputs_0": 0.0}
    with pytest.raises(LeakageError) as caught:
        leakage.judge(flop, chosen, values, VDD, "1pW")
    message = str(caught.value)
    assert "1 of 1 leakage states fail" in message
    assert "!CLK&D&RESET_B&Q&!Q_N: Q is 0 V at the operating point, expected 1" in message
    assert "!CLK&D&RESET_B&Q&!Q_N: Q_N is 1.2 V at the operating point, expected 0" in message


def test_a_missing_figure_or_no_power_fails(cell_list):
    cell = cell_list["sg13g2_inv_1"]
    values = inv_figures()
    del values["current_1_a"]
    with pytest.raises(LeakageError, match="no figure current_1_a at A"):
        leakage.judge(cell, leakage.states(cell), values, VDD, "1pW")
    with pytest.raises(LeakageError, match="!A: the sources deliver 0 W"):
        leakage.judge(cell, leakage.states(cell), inv_figures(current_0_vdd=0.0), VDD, "1pW")
    values = inv_figures()
    del values["inputs_0"]
    with pytest.raises(LeakageError, match="no figure inputs_0 at !A"):
        leakage.judge(cell, leakage.states(cell), values, VDD, "1pW")


def test_an_input_away_from_its_level_fails(cell_list):
    """An input source whose alter did not hold sits at its preset's first level at the op."""
    cell = cell_list["sg13g2_inv_1"]
    with pytest.raises(LeakageError, match=r"A: the inputs are 1.2 V from their levels at the operating point"):
        leakage.judge(cell, leakage.states(cell), inv_figures(inputs_1=1.2), VDD, "1pW")
    assert leakage.judge(cell, leakage.states(cell), inv_figures(inputs_1=0.9e-6), VDD, "1pW")
    with pytest.raises(LeakageError, match="1 of 2 leakage states fail"):
        leakage.judge(cell, leakage.states(cell), inv_figures(inputs_1=1.1e-6), VDD, "1pW")


# ngspice

def converted(tmp_path, name):
    path = tmp_path / f"{name}.sp"
    return path, netlist.convert(kit.kit_cdl(), name, path)


@pytest.fixture(scope="module")
def inv_measured(cell_list, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("inv")
    path, ports = converted(tmp_path, "sg13g2_inv_1")
    return leakage.measure(cell_list["sg13g2_inv_1"], path, ports, CORNER, tmp_path / "runs", None, "1pW")


@pytest.mark.spice
def test_inv_1_states_are_measured_and_differ_beyond_the_unseen_bound(inv_measured):
    low, high = inv_measured.rows
    assert (low.when, high.when) == ("!A", "A")
    # the preset and the operating point of both states are one ngspice run
    assert [name for name, _ in inv_measured.runs] == ["leakage_sg13g2_inv_1_tt"]
    assert inv_measured.mean == pytest.approx((low.value + high.value) / 2)

    # the swapped-leakage fault puts each value under the other when, so each must miss the other
    for written, measured in ((low.value, high.value), (high.value, low.value)):
        assert not leakage_check.Unseen("sg13g2_inv_1", "x", written, measured, 1e-12).ok


@pytest.mark.spice
def test_inv_1_against_lone_devices(inv_measured, tmp_path):
    """Each state against the DC currents of lone devices at the inverter's sizes: the off device
    with its drain at the rail, and the gate current of the on device, which at this oxide is as
    large as the off current. VDD delivers both, and the input delivers the on NMOS gate current."""
    sizes = {}
    path, _ = converted(tmp_path, "sg13g2_inv_1")
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XMN0", "XMP0"):
            parameters = dict(item.split("=") for item in fields if "=" in item)
            sizes[fields[0][2]] = parameters
    deck = (CASES / "inv_lone.sp").read_text()
    for kind, parameters in sizes.items():
        deck = deck.replace(f"{{w{kind.lower()}}}", parameters["w"]).replace(f"{{l{kind.lower()}}}", parameters["l"])
    assert "{" not in deck
    names = ["off_n", "off_p", "gate_n", "gate_p"]
    found = run(Job("inv_lone", deck, names), tmp_path / "lone").values

    by_hand = {"!A": VDD * (found["off_n"] + found["gate_p"]), "A": VDD * (found["off_p"] + found["gate_n"])}
    for row in inv_measured.rows:
        assert row.power == pytest.approx(by_hand[row.when], rel=0.02), (row.when, row.power, by_hand)
    # the states differ by nearly a factor of 2, so swapped states fail the 2 % above
    assert by_hand["A"] > 1.5 * by_hand["!A"]


@pytest.mark.spice
def test_dfrbp_1_every_state_holds_at_its_operating_point(cell_list, tmp_path):
    cell = cell_list["sg13g2_dfrbp_1"]
    path, ports = converted(tmp_path, cell.name)
    found = leakage.measure(cell, path, ports, CORNER, tmp_path / "runs", None, "1pW")
    assert [row.when for row in found.rows] == whens(leakage.states(cell))
    for row in found.rows:
        levels = dict(zip(["Q", "Q_N"], [int(part[0] != "!") for part in row.when.split("&")[3:]]))
        for output, level in levels.items():
            assert logic.near_rail(row.outputs[output], level, VDD)
        assert 0 < row.value and row.delivered["VDD"] > 0
    assert len(found.liberty()["states"]) == 12


@pytest.mark.spice
def test_a_wrong_function_fails_at_the_operating_point(cell_list, tmp_path):
    planted = dataclasses.replace(cell_list["sg13g2_inv_1"], function={"Y": "A"})
    path, ports = converted(tmp_path, "sg13g2_inv_1")
    with pytest.raises(LeakageError) as caught:
        leakage.measure(planted, path, ports, CORNER, tmp_path / "runs", None, "1pW")
    message = str(caught.value)
    assert "2 of 2 leakage states fail" in message
    assert re.search(r"^!A: Y is 1.2 V at the operating point, expected 0$", message, re.MULTILINE)



@pytest.mark.spice
def test_a_preset_that_leaves_no_end_voltage_fails(cell_list, tmp_path):
    """Without its end voltage a nodeset parameter cannot be set, and ngspice says so."""
    cell = cell_list["sg13g2_inv_1"]
    path, ports = converted(tmp_path, cell.name)
    text, figures = leakage.deck(cell, path, ports, CORNER, leakage.states(cell), leakage.nets(path, cell.name, ports),
                                 "umsel no end voltage")
    line = "let end_1_0 = v(y_1)[last]\n"
    assert line in text
    with pytest.raises(SpiceError, match="end_1_0: no such variable"):
        run(Job("no_end", text.replace(line, ""), figures), tmp_path / "runs")

# Liberty readers

def model(cell: cells.Cell, found: dict) -> dict:
    pins = [{"name": pin, "direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002,
             "fall_capacitance": 0.002, **({"clock": True} if pin == cell.clock else {})} for pin in cell.inputs]
    pins += [{"name": pin, "direction": "output", "function": cell.function[pin]} for pin in cell.outputs]
    entry = {"name": cell.name, "area": 10.0, "pins": pins, "timing": [], "leakage": found}
    if cell.ff:
        entry["ff"] = dict(cell.ff)
    if cell.latch:
        entry["latch"] = dict(cell.latch)
    if cell.gating:
        roles = {pin: role for role, pin in cell.gating.items() if role != "type"}
        for pin in entry["pins"]:
            pin["clock_gate"] = roles[pin["name"]]
        entry["clock_gating_integrated_cell"] = cell.gating["type"]
    return entry


@pytest.fixture
def state_library(cell_list, tmp_path):
    """Every cell with its real when strings and made-up values."""
    parts = tmp_path / "parts"
    header = json.loads((ROOT / "tests" / "cases" / "liberty" / "header.json").read_text())
    liberty.write_header(header, {**CORNER, "process": "tt"}, "umsel_tt", parts / "header.lib", "a test")
    files = []
    for name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"):
        chosen = leakage.states(cell_list[name])
        found = {"cell_leakage_power": 100.0,
                 "states": [{"when": state.when, "value": 50.0 + index} for index, state in enumerate(chosen)]}
        files.append(parts / f"{name}.lib")
        liberty.write_cell(model(cell_list[name], found), files[-1])
    merged = tmp_path / "umsel_tt.lib"
    liberty.merge(parts / "header.lib", files, merged)
    return merged


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the library cannot be read with it")
    return path


def test_opensta_reads_every_when_without_a_warning(state_library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {state_library}\n"
                      'puts "cells [llength [get_lib_cells umsel_tt/*]]"\n')
    run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "cells 5" in output, output


@pytest.mark.parametrize("options", ["-lib", ""])
def test_yosys_reads_every_when_without_a_warning(state_library, options):
    run = subprocess.run([tool("yosys"), "-p", f"read_liberty {options} {state_library}"],
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


# unseen leakage on what this tree writes

def inv_library(cell_list, tmp_path, found):
    parts = tmp_path / "parts"
    header = json.loads((ROOT / "tests" / "cases" / "liberty" / "header.json").read_text())
    liberty.write_header(header, {**CORNER, "process": "tt"}, "inv_tt", parts / "header.lib", "a test")
    liberty.write_cell(model(cell_list["sg13g2_inv_1"], found), parts / "inv.lib")
    library = tmp_path / "inv_tt.lib"
    liberty.merge(parts / "header.lib", [parts / "inv.lib"], library)
    return library


@pytest.mark.spice
def test_unseen_leakage_passes_on_the_written_inv_1(cell_list, inv_measured, tmp_path):
    path, ports = converted(tmp_path, "sg13g2_inv_1")
    library = inv_library(cell_list, tmp_path, inv_measured.liberty())
    rows = leakage_check.unseen(library, {"sg13g2_inv_1": cell_list["sg13g2_inv_1"]},
                                {"sg13g2_inv_1": path}, {"sg13g2_inv_1": ports}, CORNER, tmp_path / "check", None)
    assert [row.when for row in rows] == ["!A", "A", "cell_leakage_power"]
    assert all(row.ok for row in rows)


# the swapped-leakage fault

@pytest.mark.spice
def test_the_swapped_leakage_fault_fails_unseen_leakage_on_a_value(cell_list, tmp_path):
    """The patch applied to a copy writes inv_1's two when strings in each other's place, and the
    unseen check of this tree, run on the library that the copy wrote, misses both states."""
    copy = tmp_path / "copy"
    for folder in ("umsel", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / "swapped_leakage.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    path, ports = converted(tmp_path, "sg13g2_inv_1")
    script = (
        "import json\n"
        "from umsel import cells, leakage\n"
        "cell = cells.load()['sg13g2_inv_1']\n"
        f"found = leakage.measure(cell, {str(path)!r}, {ports!r}, {CORNER!r}, {str(tmp_path / 'runs')!r},\n"
        "                         None, '1pW')\n"
        "print(json.dumps(found.liberty()))\n"
    )
    built = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True,
                           env={**os.environ, "PYTHONPATH": str(copy)})
    assert built.returncode == 0, built.stdout + built.stderr
    written = json.loads(built.stdout.strip().splitlines()[-1])
    assert [state["when"] for state in written["states"]] == ["A", "!A"]

    library = inv_library(cell_list, tmp_path, written)
    rows = leakage_check.unseen(library, {"sg13g2_inv_1": cell_list["sg13g2_inv_1"]},
                                {"sg13g2_inv_1": path}, {"sg13g2_inv_1": ports}, CORNER, tmp_path / "check", None)
    by_state = {row.when: row for row in rows}
    assert not by_state["!A"].ok and not by_state["A"].ok
    assert by_state["cell_leakage_power"].ok
