import dataclasses
import re
from pathlib import Path

import pytest

from umsel import cells, kit, netlist
from umsel.logic import (LogicError, asserted_states, check, clear_preset_vars, expected, figure, judge,
                         measure_asserted, near_rail, needs_asserted, preset_levels, read_asserted, states,
                         stored_outputs, waves)
from umsel.spice import SpiceError, parse_values

CASES = Path(__file__).parent / "cases" / "logic"
CORNER = {"name": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}
VDD = CORNER["vdd"]


@pytest.fixture(scope="module")
def cell_list():
    return cells.load()


def case_values(name: str) -> dict[str, float]:
    return parse_values((CASES / name).read_text())


# rail band

@pytest.mark.parametrize("level, measured, passes", [
    (1, VDD - 0.121, False),
    (1, VDD - 0.119, True),
    (0, 0.121, False),
    (0, 0.119, True),
    (0, -0.121, False),
    (1, VDD + 0.119, True),
])
def test_rail_band(level, measured, passes):
    assert near_rail(measured, level, VDD) is passes


@pytest.mark.parametrize("index, measured, passes", [
    (0, VDD - 0.121, False),
    (0, VDD - 0.119, True),
    (3, 0.121, False),
    (3, 0.119, True),
])
def test_judge_band_both_rails(cell_list, index, measured, passes):
    values = case_values("nand2_pass.txt")
    values[f"out_{index}_y"] = measured
    if passes:
        assert len(judge(cell_list["sg13g2_nand2_1"], values, VDD)) == 4
    else:
        label = "A=0 B=0" if index == 0 else "A=1 B=1"
        with pytest.raises(LogicError, match=f"{label}: Y is"):
            judge(cell_list["sg13g2_nand2_1"], values, VDD)


def test_judge_lists_every_mismatch(cell_list):
    values = case_values("nand2_pass.txt")
    values["out_1_y"] = 0.0
    values["out_3_y"] = VDD
    with pytest.raises(LogicError) as caught:
        judge(cell_list["sg13g2_nand2_1"], values, VDD)
    message = str(caught.value)
    assert "2 logic mismatches" in message
    assert "A=0 B=1: Y is 0 V, expected 1" in message
    assert "A=1 B=1: Y is 1.2 V, expected 0" in message
    assert len(caught.value.rows) == 4


def test_judge_rows(cell_list):
    rows = judge(cell_list["sg13g2_nand2_1"], case_values("nand2_pass.txt"), VDD)
    assert [row.state for row in rows] == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert [row.expected["Y"] for row in rows] == [1, 1, 1, 0]
    assert rows[3].measured["Y"] == pytest.approx(2.172178e-07)


@pytest.mark.parametrize("name", ["nand2_missing.txt", "nand2_garbled.txt"])
def test_missing_figure_raises(cell_list, name):
    with pytest.raises(LogicError, match="no figure out_2_y for Y at A=1 B=0"):
        judge(cell_list["sg13g2_nand2_1"], case_values(name), VDD)


# flip-flop states

def test_flipflop_expected_levels(cell_list):
    cell = cell_list["sg13g2_dfrbp_1"]
    every = states(cell)
    assert len(every) == 16
    assert list(every[0]) == ["IQ", "CLK", "D", "RESET_B"]
    for state in every:
        got = expected(cell, state)
        value = state["IQ"] if state["RESET_B"] else 0
        assert got == {"Q": value, "Q_N": 1 - value}, state


def test_flipflop_clock_moves_before_data(cell_list):
    cell = cell_list["sg13g2_dfrbp_1"]
    state = {"IQ": 1, "CLK": 1, "D": 0, "RESET_B": 0}
    text, held, read, stop = waves(cell, state, VDD)

    def last_change(pin):
        points = [[float(number) for number in point.split()] for point in text[pin]]
        return points[-2][0]

    assert text["D"][0] == "0 1.2"
    assert last_change("CLK") == pytest.approx(held)
    assert last_change("D") > last_change("CLK")
    assert last_change("RESET_B") == last_change("D")
    assert read == pytest.approx(last_change("D") + 1.02e-9)
    assert stop > read


def test_flipflop_judge_rows(cell_list):
    rows = judge(cell_list["sg13g2_dfrbp_1"], case_values("dfrbp_pass.txt"), VDD)
    assert len(rows) == 16
    assert rows[13].label == "IQ=1 CLK=1 D=0 RESET_B=1"
    assert rows[13].measured["Q"] > 0.9 * VDD and rows[13].held["Q"] > 0.9 * VDD


@pytest.mark.parametrize("name, level, message", [
    ("held_9_q", 0.0, "IQ=1 CLK=0 D=0 RESET_B=1: after the preset Q is 0 V, expected 1"),
    ("out_13_q", 0.0, "IQ=1 CLK=1 D=0 RESET_B=1: Q is 0 V, expected 1"),
    ("out_4_q_n", 0.0, "IQ=0 CLK=1 D=0 RESET_B=0: Q_N is 0 V, expected 1"),
])
def test_flipflop_mismatch_names_the_state(cell_list, name, level, message):
    values = case_values("dfrbp_pass.txt")
    values[name] = level
    with pytest.raises(LogicError, match="1 logic mismatches") as caught:
        judge(cell_list["sg13g2_dfrbp_1"], values, VDD)
    assert message in str(caught.value)


def test_missing_preset_raises(cell_list):
    cell = cell_list["sg13g2_dfrbp_1"]
    broken = dataclasses.replace(cell, presets={"Q0": cell.presets["Q0"]})
    with pytest.raises(LogicError, match="no preset Q1 to store IQ=1"):
        waves(broken, {"IQ": 1, "CLK": 0, "D": 0, "RESET_B": 1}, VDD)


# latch states

def test_latch_expected_levels(cell_list):
    cell = cell_list["sg13g2_dlhq_1"]
    every = states(cell)
    assert list(every[0]) == ["IQ", "D", "GATE"]

    # (IQ, D, GATE) -> Q: a closed latch shows IQ, an open one shows D
    table = {
        (0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
        (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1,
    }
    assert len(every) == len(table)
    for state in every:
        assert expected(cell, state) == {"Q": table[state["IQ"], state["D"], state["GATE"]]}, state


def test_latch_gate_opens_before_data_moves(cell_list):
    cell = cell_list["sg13g2_dlhq_1"]
    text, held, read, stop = waves(cell, {"IQ": 1, "D": 0, "GATE": 1}, VDD)

    # the Q1 preset leaves D high and GATE low; GATE opens at the end of it, D drops a step later
    assert text["D"] == ["0 1.2", "3e-09 1.2", "3.02e-09 0"]
    assert text["GATE"] == ["0 1.2", "1e-09 1.2", "1.02e-09 0", "2e-09 0", "2.02e-09 1.2"]
    assert held == pytest.approx(2e-9)
    assert read == pytest.approx(4.02e-9)
    assert stop > read


def test_latch_judge_rows(cell_list):
    rows = judge(cell_list["sg13g2_dlhq_1"], case_values("dlhq_pass.txt"), VDD)
    assert [row.label for row in rows][5] == "IQ=1 D=0 GATE=1"
    assert rows[5].held["Q"] > 0.9 * VDD and rows[5].measured["Q"] < 0.1 * VDD
    assert [row.expected["Q"] for row in rows] == [0, 0, 0, 1, 1, 0, 1, 1]


@pytest.mark.parametrize("name, level, passes, message", [
    ("out_3_q", VDD - 0.119, True, None),
    ("out_3_q", VDD - 0.121, False, "IQ=0 D=1 GATE=1: Q is 1.079 V, expected 1"),
    ("out_5_q", 0.119, True, None),
    ("out_5_q", 0.121, False, "IQ=1 D=0 GATE=1: Q is 0.121 V, expected 0"),
    ("held_6_q", VDD - 0.121, False, "IQ=1 D=1 GATE=0: after the preset Q is 1.079 V, expected 1"),
    ("out_2_q", 0.121, False, "IQ=0 D=1 GATE=0: Q is 0.121 V, expected 0"),
])
def test_latch_band(cell_list, name, level, passes, message):
    values = case_values("dlhq_pass.txt")
    values[name] = level
    if passes:
        assert len(judge(cell_list["sg13g2_dlhq_1"], values, VDD)) == 8
    else:
        with pytest.raises(LogicError, match="1 logic mismatches") as caught:
            judge(cell_list["sg13g2_dlhq_1"], values, VDD)
        assert message in str(caught.value)


def test_latch_garbled_figure_raises(cell_list):
    with pytest.raises(LogicError, match="no figure out_5_q for Q at IQ=1 D=0 GATE=1"):
        judge(cell_list["sg13g2_dlhq_1"], case_values("dlhq_garbled.txt"), VDD)


def test_latch_missing_held_figure_raises(cell_list):
    values = case_values("dlhq_pass.txt")
    del values["held_4_q"]
    with pytest.raises(LogicError, match="no figure held_4_q for Q at IQ=1 D=0 GATE=0"):
        judge(cell_list["sg13g2_dlhq_1"], values, VDD)


@pytest.mark.parametrize("group", [None, {"enable": "GATE", "data_in": "D"}, {"state": ["IQ"], "enable": "GATE", "data_in": "D"}])
def test_latch_without_a_state_pair_raises(cell_list, group):
    broken = dataclasses.replace(cell_list["sg13g2_dlhq_1"], latch=group)
    with pytest.raises(LogicError, match="sg13g2_dlhq_1: a latch needs a state pair"):
        states(broken)


# clock gate states

def test_clock_gate_expected_levels(cell_list):
    cell = cell_list["sg13g2_slgcp_1"]
    every = states(cell)
    assert list(every[0]) == ["IQ", "CLK", "GATE", "SCE"]

    # (IQ, CLK, GATE, SCE) -> GCLK: low while CLK is low, the stored enable while CLK is high
    table = {
        (0, 0, 0, 0): 0, (0, 0, 0, 1): 0, (0, 0, 1, 0): 0, (0, 0, 1, 1): 0,
        (0, 1, 0, 0): 0, (0, 1, 0, 1): 0, (0, 1, 1, 0): 0, (0, 1, 1, 1): 0,
        (1, 0, 0, 0): 0, (1, 0, 0, 1): 0, (1, 0, 1, 0): 0, (1, 0, 1, 1): 0,
        (1, 1, 0, 0): 1, (1, 1, 0, 1): 1, (1, 1, 1, 0): 1, (1, 1, 1, 1): 1,
    }
    assert len(every) == len(table)
    for state in every:
        key = state["IQ"], state["CLK"], state["GATE"], state["SCE"]
        assert expected(cell, state) == {"GCLK": table[key]}, state


def test_clock_gate_clock_opens_before_data_moves(cell_list):
    cell = cell_list["sg13g2_slgcp_1"]
    text, held, read, stop = waves(cell, {"IQ": 1, "CLK": 0, "GATE": 0, "SCE": 1}, VDD)

    # the IQ1 preset closes the latch at 1 ns, CLK opens it again at 2 ns with GATE still high,
    # and GATE and SCE move a step later
    assert text["CLK"] == ["0 0", "1e-09 0", "1.02e-09 1.2", "2e-09 1.2", "2.02e-09 0"]
    assert text["GATE"] == ["0 1.2", "3e-09 1.2", "3.02e-09 0"]
    assert text["SCE"] == ["0 0", "3e-09 0", "3.02e-09 1.2"]
    assert held == pytest.approx(2e-9)
    assert read == pytest.approx(4.02e-9)
    assert stop > read


@pytest.mark.parametrize("value, kept, message", [
    (1, ["IQ0"], "no preset IQ1 to store IQ=1"),
    (0, [], "no preset IQ0 to store IQ=0"),
])
def test_clock_gate_presets_are_named_by_the_state(cell_list, value, kept, message):
    cell = cell_list["sg13g2_slgcp_1"]

    # presets named after the output, as a latch's are, are not taken
    presets = {f"GCLK{level}": cell.presets[f"IQ{level}"] for level in (0, 1)}
    presets.update({name: cell.presets[name] for name in kept})
    broken = dataclasses.replace(cell, presets=presets)
    with pytest.raises(LogicError, match=message):
        waves(broken, {"IQ": value, "CLK": 1, "GATE": 0, "SCE": 0}, VDD)


def test_clock_gate_judge_rows(cell_list):
    rows = judge(cell_list["sg13g2_slgcp_1"], case_values("slgcp_pass.txt"), VDD)
    assert len(rows) == 16
    assert rows[8].label == "IQ=1 CLK=0 GATE=0 SCE=0"

    # CLK is high at the end of the preset, so GCLK shows IQ there even for a vector with CLK low
    assert rows[8].held["GCLK"] > 0.9 * VDD and rows[8].measured["GCLK"] < 0.1 * VDD
    assert [row.expected["GCLK"] for row in rows] == [0] * 12 + [1] * 4


@pytest.mark.parametrize("name, level, passes, message", [
    ("out_12_gclk", VDD - 0.119, True, None),
    ("out_12_gclk", VDD - 0.121, False, "IQ=1 CLK=1 GATE=0 SCE=0: GCLK is 1.079 V, expected 1"),
    ("out_9_gclk", 0.119, True, None),
    ("out_9_gclk", 0.121, False, "IQ=1 CLK=0 GATE=0 SCE=1: GCLK is 0.121 V, expected 0"),
    ("held_8_gclk", VDD - 0.119, True, None),
    ("held_8_gclk", VDD - 0.121, False, "IQ=1 CLK=0 GATE=0 SCE=0: after the preset GCLK is 1.079 V, expected 1"),
    ("held_7_gclk", 0.119, True, None),
    ("held_7_gclk", 0.121, False, "IQ=0 CLK=1 GATE=1 SCE=1: after the preset GCLK is 0.121 V, expected 0"),
])
def test_clock_gate_band(cell_list, name, level, passes, message):
    values = case_values("slgcp_pass.txt")
    values[name] = level
    if passes:
        assert len(judge(cell_list["sg13g2_slgcp_1"], values, VDD)) == 16
    else:
        with pytest.raises(LogicError, match="1 logic mismatches") as caught:
            judge(cell_list["sg13g2_slgcp_1"], values, VDD)
        assert message in str(caught.value)


def test_clock_gate_garbled_figure_raises(cell_list):
    with pytest.raises(LogicError, match="no figure held_12_gclk for GCLK at IQ=1 CLK=1 GATE=0 SCE=0"):
        judge(cell_list["sg13g2_slgcp_1"], case_values("slgcp_garbled.txt"), VDD)


def test_clock_gate_garbled_preset_raises(cell_list):
    cell = cell_list["sg13g2_slgcp_1"]
    broken = dataclasses.replace(cell, presets={**cell.presets, "IQ1": [cell.presets["IQ1"][0], {"CLK": 2}]})
    with pytest.raises(LogicError, match="preset IQ1 sets CLK=2"):
        judge(broken, case_values("slgcp_pass.txt"), VDD)


def test_clock_gate_function_with_an_unknown_pin_raises(cell_list):
    broken = dataclasses.replace(cell_list["sg13g2_slgcp_1"], function={"GCLK": "CLK&EN"})
    with pytest.raises(LogicError, match="sg13g2_slgcp_1: function 'CLK&EN' names an unknown pin"):
        expected(broken, {"IQ": 1, "CLK": 1, "GATE": 0, "SCE": 0})


# inputs that stop the check

def test_missing_netlist_raises(cell_list, tmp_path):
    with pytest.raises(LogicError, match="not found"):
        check(cell_list["sg13g2_inv_1"], tmp_path / "none.sp", ["Y", "A", "VDD", "VSS"], CORNER, tmp_path, None)


def test_ports_without_an_input_raise(cell_list, tmp_path):
    subcircuit = tmp_path / "inv.sp"
    subcircuit.write_text("* empty\n")
    with pytest.raises(LogicError, match="lack A"):
        check(cell_list["sg13g2_inv_1"], subcircuit, ["Y", "VDD", "VSS"], CORNER, tmp_path, None)


def test_corner_without_supply_raises(cell_list, tmp_path):
    subcircuit = tmp_path / "inv.sp"
    subcircuit.write_text("* empty\n")
    corner = {key: value for key, value in CORNER.items() if key != "vdd"}
    with pytest.raises(LogicError, match="lacks vdd"):
        check(cell_list["sg13g2_inv_1"], subcircuit, ["Y", "A", "VDD", "VSS"], corner, tmp_path, None)


def test_without_ngspice_raises(cell_list, tmp_path, monkeypatch):
    subcircuit = tmp_path / "inv.sp"
    subcircuit.write_text("* empty\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="cannot start ngspice"):
        check(cell_list["sg13g2_inv_1"], subcircuit, ["Y", "A", "VDD", "VSS"], CORNER, tmp_path / "runs", None)


# kit cells in ngspice

def converted(tmp_path, name):
    out = tmp_path / f"{name}.sp"
    return out, netlist.convert(kit.kit_cdl(), name, out)


@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    """Each kit cell's netlist, converted once for the module: a planted cell differs from the kit's
    only in its logic description, which decides the judging and not the deck, so its decks are the
    kit cell's text and come from the session's cache."""
    folder = tmp_path_factory.mktemp("kit_netlists")
    found = {}

    def converted_once(name):
        if name not in found:
            found[name] = converted(folder, name)
        return found[name]
    return converted_once


@pytest.mark.spice
@pytest.mark.parametrize("name", [
    "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1",
])
def test_kit_cell_passes(cell_list, kit_netlists, spice_cache, tmp_path, name):
    cell = cell_list[name]
    subcircuit, ports = kit_netlists(name)
    rows = check(cell, subcircuit, ports, CORNER, tmp_path / "runs", spice_cache, workers=2)
    assert len(rows) == len(states(cell))
    for row in rows:
        for output, level in row.expected.items():
            assert near_rail(row.measured[output], level, VDD)


@pytest.mark.spice
def test_wrong_function_fails(cell_list, kit_netlists, spice_cache, tmp_path):
    planted = dataclasses.replace(cell_list["sg13g2_nand2_1"], function={"Y": "A&B"})
    subcircuit, ports = kit_netlists("sg13g2_nand2_1")
    with pytest.raises(LogicError) as caught:
        check(planted, subcircuit, ports, CORNER, tmp_path / "runs", spice_cache, workers=2)
    message = str(caught.value)
    assert "4 logic mismatches" in message
    assert "A=0 B=0: Y is 1.2 V, expected 0" in message
    assert "A=1 B=1: Y is " in message


@pytest.mark.spice
def test_latch_open_on_the_wrong_level_fails(cell_list, kit_netlists, spice_cache, tmp_path):
    cell = cell_list["sg13g2_dlhq_1"]
    planted = dataclasses.replace(cell, latch={**cell.latch, "enable": "!GATE"})
    subcircuit, ports = kit_netlists("sg13g2_dlhq_1")
    with pytest.raises(LogicError) as caught:
        check(planted, subcircuit, ports, CORNER, tmp_path / "runs", spice_cache, workers=2)

    # only the vectors with D unlike the stored value tell the two apart
    message = str(caught.value)
    assert "4 logic mismatches" in message
    for label, level in [("IQ=0 D=1 GATE=0", 1), ("IQ=0 D=1 GATE=1", 0),
                         ("IQ=1 D=0 GATE=0", 0), ("IQ=1 D=0 GATE=1", 1)]:
        assert re.search(f"^{label}: Q is [-0-9.e]+ V, expected {level}$", message, re.MULTILINE), label


@pytest.mark.spice
def test_clock_gate_open_on_the_wrong_level_fails(cell_list, kit_netlists, spice_cache, tmp_path):
    cell = cell_list["sg13g2_slgcp_1"]
    planted = dataclasses.replace(cell, latch={**cell.latch, "enable": "CLK"})
    subcircuit, ports = kit_netlists("sg13g2_slgcp_1")
    with pytest.raises(LogicError) as caught:
        check(planted, subcircuit, ports, CORNER, tmp_path / "runs", spice_cache, workers=2)

    # only the vectors with CLK high and GATE|SCE unlike the stored value tell the two apart
    message = str(caught.value)
    assert "4 logic mismatches" in message
    for label, level in [("IQ=0 CLK=1 GATE=0 SCE=1", 1), ("IQ=0 CLK=1 GATE=1 SCE=0", 1),
                         ("IQ=0 CLK=1 GATE=1 SCE=1", 1), ("IQ=1 CLK=1 GATE=0 SCE=0", 0)]:
        assert re.search(f"^{label}: GCLK is [-0-9.e]+ V, expected {level}$", message, re.MULTILINE), label


# set and clear together

SCAN = "sg13g2_sdfbbp_1"
MEASURED = {"Q": "H", "Q_N": "L"}


def label(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def asserted_values(cell, levels=MEASURED):
    """Figures of the asserted states as a well-behaved cell prints them."""
    values = {}
    for index, state in enumerate(asserted_states(cell)):
        before = stored_outputs(cell, state["IQ"], preset_levels(cell, state["IQ"]))
        for output in cell.outputs:
            values[figure("held", index, output)] = before[output] * VDD
            values[figure("out", index, output)] = VDD if levels[output] == "H" else 0.0
    return values


def scan_values(cell, levels=MEASURED):
    values = {}
    for index, state in enumerate(states(cell)):
        row = expected(cell, state, levels)
        before = stored_outputs(cell, state["IQ"], preset_levels(cell, state["IQ"]))
        for output in cell.outputs:
            values[figure("out", index, output)] = row[output] * VDD
            values[figure("held", index, output)] = before[output] * VDD
    return values


@pytest.mark.parametrize("name, needs", [
    (SCAN, True), ("sg13g2_dfrbp_1", False), ("sg13g2_dlhq_1", False), ("sg13g2_inv_1", False),
])
def test_needs_asserted(cell_list, name, needs):
    assert needs_asserted(cell_list[name]) is needs


def test_asserted_states(cell_list):
    found = asserted_states(cell_list[SCAN])
    assert [label(state) for state in found] == [
        f"IQ={stored} CLK={clock} D=0 RESET_B=0 SCD=0 SCE=0 SET_B=0" for stored in (0, 1) for clock in (0, 1)
    ]


def test_asserted_states_need_two_pins(cell_list):
    with pytest.raises(LogicError, match="sg13g2_dfrbp_1: 1 asynchronous pins"):
        asserted_states(cell_list["sg13g2_dfrbp_1"])


def test_asserted_states_need_clear_and_preset(cell_list):
    cell = cell_list[SCAN]
    broken = dataclasses.replace(cell, ff={key: value for key, value in cell.ff.items() if key != "preset"})
    with pytest.raises(LogicError, match="leaves clear or preset inactive"):
        asserted_states(broken)


@pytest.mark.parametrize("levels", [{"Q": "H", "Q_N": "L"}, {"Q": "L", "Q_N": "H"}, {"Q": "H", "Q_N": "H"}])
def test_read_asserted_levels(cell_list, levels):
    assert read_asserted(cell_list[SCAN], asserted_values(cell_list[SCAN], levels), VDD) == levels


@pytest.mark.parametrize("name, level, result", [
    ("out_0_q", VDD - 0.119, "H"),
    ("out_0_q", VDD - 0.121, None),
    ("out_3_q_n", 0.119, "L"),
    ("out_3_q_n", 0.121, None),
    ("out_2_q_n", -0.121, None),
])
def test_read_asserted_band(cell_list, name, level, result):
    cell = cell_list[SCAN]
    values = asserted_values(cell)
    values[name] = level
    if result is not None:
        assert read_asserted(cell, values, VDD) == MEASURED
        return
    output = "Q_N" if name.endswith("q_n") else "Q"
    where = label(asserted_states(cell)[int(name.split("_")[1])])
    with pytest.raises(LogicError, match="with RESET_B, SET_B asserted together") as caught:
        read_asserted(cell, values, VDD)
    assert f"{where}: {output} is {level:.4g} V, near neither rail" in str(caught.value)


@pytest.mark.parametrize("changed, other, pin", [
    (2, 0, "IQ"),
    (0, 2, "IQ"),
    (1, 0, "CLK"),
    (3, 2, "CLK"),
])
def test_read_asserted_level_that_moves_fails(cell_list, changed, other, pin):
    cell = cell_list[SCAN]
    values = asserted_values(cell)
    values[f"out_{changed}_q"] = 0.0
    every = asserted_states(cell)
    first, second = sorted((changed, other))
    levels = {changed: "L", other: "H"}
    with pytest.raises(LogicError) as caught:
        read_asserted(cell, values, VDD)
    assert (f"Q is {levels[first]} at {label(every[first])} but {levels[second]} at {label(every[second])}, "
            f"so it depends on {pin}") in str(caught.value)


def test_read_asserted_checks_the_preset(cell_list):
    values = asserted_values(cell_list[SCAN])
    values["held_2_q"] = 0.0
    with pytest.raises(LogicError, match="IQ=1 CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 SET_B=0: after the preset Q is 0 V, "
                                         "expected 1"):
        read_asserted(cell_list[SCAN], values, VDD)


def test_read_asserted_missing_figure(cell_list):
    values = asserted_values(cell_list[SCAN])
    del values["out_3_q_n"]
    with pytest.raises(LogicError, match="no figure out_3_q_n for Q_N at IQ=1 CLK=1"):
        read_asserted(cell_list[SCAN], values, VDD)


def test_read_asserted_garbled_figure(cell_list):
    cell = cell_list[SCAN]
    text = "\n".join(f"{name} = {value:.6e}" for name, value in asserted_values(cell).items())
    values = parse_values(text.replace("held_1_q_n = 1.200000e+00", "held_1_q_n = 1.2.0"))
    with pytest.raises(LogicError, match="no figure held_1_q_n for Q_N at IQ=0 CLK=1"):
        read_asserted(cell, values, VDD)


def test_expected_takes_measured_levels(cell_list):
    cell = cell_list[SCAN]
    both = {"IQ": 0, "CLK": 1, "D": 1, "RESET_B": 0, "SCD": 0, "SCE": 1, "SET_B": 0}
    assert expected(cell, both, {"Q": "L", "Q_N": "L"}) == {"Q": 0, "Q_N": 0}
    assert expected(cell, both, MEASURED) == {"Q": 1, "Q_N": 0}

    # one pin asserted still follows the cell list
    cleared = {**both, "SET_B": 1}
    assert expected(cell, cleared, MEASURED) == {"Q": 0, "Q_N": 1}
    with pytest.raises(LogicError, match="clear and preset both active at IQ=0 CLK=1 D=1 RESET_B=0 SCD=0 SCE=1 SET_B=0"):
        expected(cell, both)


@pytest.mark.parametrize("levels, message", [
    ({"Q": "H"}, "must give each of"),
    ({"Q": "H", "Q_N": "L", "Y": "L"}, "must give each of"),
    ({"Q": "H", "Q_N": 0}, "level of Q_N is 0, not L or H"),
    ({"Q": "X", "Q_N": "L"}, "level of Q is 'X', not L or H"),
    (["H", "L"], "must give each of"),
])
def test_garbled_measured_levels(cell_list, levels, message):
    state = {"IQ": 0, "CLK": 0, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0, "SET_B": 0}
    with pytest.raises(LogicError, match=message):
        expected(cell_list[SCAN], state, levels)


def test_scan_judge_every_state(cell_list):
    cell = cell_list[SCAN]
    rows = judge(cell, scan_values(cell), VDD, MEASURED)
    assert len(rows) == 128
    both = [row for row in rows if row.state["RESET_B"] == 0 and row.state["SET_B"] == 0]
    assert len(both) == 32 and all(row.expected == {"Q": 1, "Q_N": 0} for row in both)


@pytest.mark.parametrize("level, passes", [(VDD - 0.119, True), (VDD - 0.121, False)])
def test_scan_judge_band_with_both_asserted(cell_list, level, passes):
    cell = cell_list[SCAN]
    values = scan_values(cell)
    index = next(index for index, state in enumerate(states(cell)) if label(state) ==
                 "IQ=0 CLK=1 D=1 RESET_B=0 SCD=1 SCE=0 SET_B=0")
    values[f"out_{index}_q"] = level
    if passes:
        assert len(judge(cell, values, VDD, MEASURED)) == 128
    else:
        with pytest.raises(LogicError, match="1 logic mismatches") as caught:
            judge(cell, values, VDD, MEASURED)
        assert "IQ=0 CLK=1 D=1 RESET_B=0 SCD=1 SCE=0 SET_B=0: Q is 1.079 V, expected 1" in str(caught.value)


def test_scan_judge_against_other_levels_fails(cell_list):
    cell = cell_list[SCAN]
    with pytest.raises(LogicError, match="64 logic mismatches"):
        judge(cell, scan_values(cell), VDD, {"Q": "L", "Q_N": "H"})


def test_check_without_levels_runs_nothing(cell_list, tmp_path, monkeypatch):
    subcircuit = tmp_path / "sdfbbp.sp"
    subcircuit.write_text("* empty\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"]
    with pytest.raises(LogicError, match="no levels were measured"):
        check(cell_list[SCAN], subcircuit, ports, CORNER, tmp_path / "runs", None)


@pytest.mark.parametrize("levels, written", [
    ({"Q": "H", "Q_N": "L"}, {"clear_preset_var1": "H", "clear_preset_var2": "L"}),
    ({"Q": "L", "Q_N": "H"}, {"clear_preset_var1": "L", "clear_preset_var2": "H"}),
    ({"Q": "H", "Q_N": "H"}, {"clear_preset_var1": "H", "clear_preset_var2": "H"}),
])
def test_clear_preset_vars(cell_list, levels, written):
    assert clear_preset_vars(cell_list[SCAN], levels) == written


def test_clear_preset_vars_need_both_states_shown(cell_list):
    cell = cell_list[SCAN]
    single = dataclasses.replace(cell, outputs=["Q"], function={"Q": "IQ"})
    with pytest.raises(LogicError, match="clear_preset_var2 needs outputs that show IQN at one level, got none"):
        clear_preset_vars(single, {"Q": "H"})
    with pytest.raises(LogicError, match="not L or H"):
        clear_preset_vars(cell, {"Q": "1", "Q_N": "L"})


@pytest.mark.spice
def test_scan_cell_with_set_and_clear_asserted(cell_list, tmp_path):
    cell = cell_list[SCAN]
    subcircuit, ports = converted(tmp_path, SCAN)
    levels = measure_asserted(cell, subcircuit, ports, CORNER, tmp_path / "runs", None, workers=2)
    print(f"{SCAN} with RESET_B and SET_B low: {levels}, {clear_preset_vars(cell, levels)}")

    # SET_B pulls pre_q high whatever RESET_B does
    assert levels == {"Q": "H", "Q_N": "L"}
    rows = check(cell, subcircuit, ports, CORNER, tmp_path / "runs", None, workers=2, asserted=levels)
    assert len(rows) == len(states(cell)) == 128
