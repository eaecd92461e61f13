import dataclasses
import math
from pathlib import Path

import pytest
from side_by_side import side_by_side

from umsel import capacitance, cells, kit, netlist
from umsel.capacitance import CapacitanceError, deck, measure, plan, read, states, worst
from umsel.spice import Job, run

CASES = Path(__file__).parent / "cases" / "capacitance"
CELL_LIST = Path(__file__).parent.parent / "cells" / "sg13g2.toml"
CORNER = {"name": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}
VDD = CORNER["vdd"]
SWEEP_STEPS = 48


@pytest.fixture(scope="module")
def cell_list():
    return cells.load(CELL_LIST)


def good_values(runs, vdd=VDD, capacitance_pf=0.002):
    """Values as ngspice would print them for a well-behaved cell."""
    values = {}
    for item in runs:
        charge = capacitance_pf * 1e-12 * vdd
        values[f"charge_{item.index}"] = -charge if item.edge == "rise" else charge
        for output, level in item.before.items():
            values[f"before_{item.index}_{output.lower()}"] = level * vdd
        for output, level in item.after.items():
            values[f"after_{item.index}_{output.lower()}"] = level * vdd
    return values


# worst state

@pytest.mark.parametrize("order", [["low", "high"], ["high", "low"]])
def test_worst_takes_largest_rise_and_fall_separately(order):
    figures = {"low": {"rise": 0.0030, "fall": 0.0021}, "high": {"rise": 0.0031, "fall": 0.0020}}
    result = worst({label: figures[label] for label in order})
    assert result["rise_capacitance"] == 0.0031
    assert result["fall_capacitance"] == 0.0021
    assert result["capacitance"] == pytest.approx(0.0026)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_picks_larger_of_two_in_either_order(order):
    values = [0.0015, 0.0016]
    pin_states = {f"s{index}": {"rise": values[index], "fall": values[index]} for index in order}
    result = worst(pin_states)
    assert result["rise_capacitance"] == 0.0016
    assert result["fall_capacitance"] == 0.0016


def test_worst_without_a_fall_figure_raises():
    with pytest.raises(CapacitanceError, match="state B1: no fall figure"):
        worst({"B0": {"rise": 0.002, "fall": 0.002}, "B1": {"rise": 0.002}})


def test_worst_of_nothing_raises():
    with pytest.raises(CapacitanceError, match="no states"):
        worst({})


# reading figures

def test_read_converts_charge_to_pf(cell_list):
    runs = plan(cell_list["sg13g2_inv_1"], VDD)
    figures = read(good_values(runs), runs, VDD, "sg13g2_inv_1")
    assert figures == {"A": {"none": {"rise": pytest.approx(0.002), "fall": pytest.approx(0.002)}}}


def test_missing_charge_raises(cell_list):
    runs = plan(cell_list["sg13g2_inv_1"], VDD)
    values = good_values(runs)
    del values["charge_1"]
    with pytest.raises(CapacitanceError, match="A fall in state none: no figure charge_1"):
        read(values, runs, VDD, "sg13g2_inv_1")


def test_missing_output_level_raises(cell_list):
    runs = plan(cell_list["sg13g2_inv_1"], VDD)
    values = good_values(runs)
    del values["after_0_y"]
    with pytest.raises(CapacitanceError, match="no figure after_0_y"):
        read(values, runs, VDD, "sg13g2_inv_1")


@pytest.mark.parametrize("edge_index", [0, 1])
def test_negative_figure_raises(cell_list, edge_index):
    runs = plan(cell_list["sg13g2_inv_1"], VDD)
    values = good_values(runs)

    # just past zero
    values[f"charge_{edge_index}"] = -values[f"charge_{edge_index}"] * 1e-6
    with pytest.raises(CapacitanceError, match=r"gives -[0-9.e-]+ pF"):
        read(values, runs, VDD, "sg13g2_inv_1")

    # just inside
    values[f"charge_{edge_index}"] = -values[f"charge_{edge_index}"]
    assert read(values, runs, VDD, "sg13g2_inv_1")["A"]["none"][runs[edge_index].edge] > 0


def test_non_finite_figure_raises(cell_list):
    runs = plan(cell_list["sg13g2_inv_1"], VDD)
    values = good_values(runs)
    values["charge_0"] = math.nan
    with pytest.raises(CapacitanceError, match="charge_0 gives nan pF"):
        read(values, runs, VDD, "sg13g2_inv_1")


def test_output_off_its_rail_raises(cell_list):
    runs = plan(cell_list["sg13g2_inv_1"], VDD)
    values = good_values(runs)
    band = capacitance.RAIL_BAND * VDD

    # run 0 is the rising edge, so Y starts high and ends low
    values["before_0_y"] = VDD - band + 1e-3
    values["after_0_y"] = band - 1e-3
    read(values, runs, VDD, "sg13g2_inv_1")

    values["after_0_y"] = band + 1e-3
    with pytest.raises(CapacitanceError, match="after the edge: after_0_y = 0.121 V, expected 0 V"):
        read(values, runs, VDD, "sg13g2_inv_1")

    values["after_0_y"] = 0.0
    values["before_0_y"] = VDD - band - 1e-3
    with pytest.raises(CapacitanceError, match="before the edge: before_0_y"):
        read(values, runs, VDD, "sg13g2_inv_1")


# states and stimulus

def test_flipflop_states(cell_list):
    dfrbp = cell_list["sg13g2_dfrbp_1"]
    labels = {pin: [label for label, _, _ in states(dfrbp, pin)] for pin in dfrbp.inputs}

    # an asserted RESET_B leaves only the cleared value
    assert labels["D"] == [
        "CLK0_RESET_B0_Q0", "CLK0_RESET_B1_Q0", "CLK0_RESET_B1_Q1",
        "CLK1_RESET_B0_Q0", "CLK1_RESET_B1_Q0", "CLK1_RESET_B1_Q1",
    ]
    assert len(labels["CLK"]) == 6
    assert len(labels["RESET_B"]) == 8


def test_flipflop_expected_outputs(cell_list):
    dfrbp = cell_list["sg13g2_dfrbp_1"]
    runs = {(item.pin, item.edge, item.state): item for item in plan(dfrbp, VDD)}

    # the clock stores a new value only where D differs from Q
    changing = runs[("CLK", "rise", "D1_RESET_B1_Q0")]
    assert changing.before == {"Q": 0, "Q_N": 1}
    assert changing.after == {"Q": 1, "Q_N": 0}
    holding = runs[("CLK", "rise", "D1_RESET_B1_Q1")]
    assert holding.before == holding.after == {"Q": 1, "Q_N": 0}

    clearing = runs[("RESET_B", "fall", "CLK1_D1_Q1")]
    assert clearing.before == {"Q": 1, "Q_N": 0}
    assert clearing.after == {"Q": 0, "Q_N": 1}
    released = runs[("RESET_B", "rise", "CLK1_D1_Q1")]
    assert released.before == released.after == {"Q": 0, "Q_N": 1}


def test_flipflop_clock_moves_before_data(cell_list):
    dfrbp = cell_list["sg13g2_dfrbp_1"]
    item = next(run for run in plan(dfrbp, VDD) if (run.pin, run.edge, run.state) == ("D", "rise", "CLK1_RESET_B1_Q1"))
    clock_high = float(item.waves["CLK"][-2])
    data = item.waves["D"]

    # D holds the preset 1 until the clock is high, then drops to 0 for the measured rise
    assert data[1] == data[3] == "1.2" and data[5] == "0"
    assert clock_high < float(data[2]) < float(item.start) == float(data[6])
    assert data[-1] == "1.2"


def test_latch_states(cell_list):
    dlhq = cell_list["sg13g2_dlhq_1"]
    labels = {pin: [label for label, _, _ in states(dlhq, pin)] for pin in dlhq.inputs}

    # GATE high holds the latch open for both D levels, so the stored value drops out
    assert labels == {"D": ["GATE0_Q0", "GATE0_Q1", "GATE1"], "GATE": ["D0_Q0", "D0_Q1", "D1_Q0", "D1_Q1"]}


def test_latch_expected_outputs(cell_list):
    dlhq = cell_list["sg13g2_dlhq_1"]
    found = {(item.pin, item.edge, item.state): (item.before["Q"], item.after["Q"]) for item in plan(dlhq, VDD)}

    # a closed latch keeps Q, D moves Q through an open one, and an opening GATE passes D
    assert found == {
        ("D", "rise", "GATE0_Q0"): (0, 0), ("D", "fall", "GATE0_Q0"): (0, 0),
        ("D", "rise", "GATE0_Q1"): (1, 1), ("D", "fall", "GATE0_Q1"): (1, 1),
        ("D", "rise", "GATE1"): (0, 1), ("D", "fall", "GATE1"): (1, 0),
        ("GATE", "rise", "D0_Q0"): (0, 0), ("GATE", "fall", "D0_Q0"): (0, 0),
        ("GATE", "rise", "D0_Q1"): (1, 0), ("GATE", "fall", "D0_Q1"): (0, 0),
        ("GATE", "rise", "D1_Q0"): (0, 1), ("GATE", "fall", "D1_Q0"): (1, 1),
        ("GATE", "rise", "D1_Q1"): (1, 1), ("GATE", "fall", "D1_Q1"): (1, 1),
    }


def test_latch_gate_moves_before_data(cell_list):
    dlhq = cell_list["sg13g2_dlhq_1"]
    item = next(run for run in plan(dlhq, VDD) if (run.pin, run.edge, run.state) == ("D", "fall", "GATE1"))
    gate = [float(value) for value in item.waves["GATE"]]
    data = [float(value) for value in item.waves["D"]]

    # the Q0 preset opens and closes GATE with D low, GATE opens again, and only then does D rise
    assert gate[1::2] == [VDD, VDD, 0, 0, VDD]
    assert data[1::2] == [0, 0, VDD, VDD, 0]
    assert gate[6] < data[2] and data[6] == float(item.start)


def test_latch_output_that_does_not_follow_raises(cell_list):
    dlhq = cell_list["sg13g2_dlhq_1"]
    runs = plan(dlhq, VDD)
    values = good_values(runs)
    index = next(run.index for run in runs if (run.pin, run.edge, run.state) == ("GATE", "rise", "D1_Q0"))
    band = capacitance.RAIL_BAND * VDD

    values[f"after_{index}_q"] = VDD - band + 1e-3
    read(values, runs, VDD, "sg13g2_dlhq_1")

    values[f"after_{index}_q"] = VDD - band - 1e-3
    with pytest.raises(CapacitanceError, match=f"GATE rise in state D1_Q0, after the edge: after_{index}_q"):
        read(values, runs, VDD, "sg13g2_dlhq_1")


def test_latch_open_on_another_pin_raises(cell_list):
    dlhq = cell_list["sg13g2_dlhq_1"]
    broken = dataclasses.replace(dlhq, latch={**dlhq.latch, "enable": "D"})
    with pytest.raises(CapacitanceError, match="only latches open while GATE is high"):
        plan(broken, VDD)


def test_latch_preset_that_never_opens_raises(cell_list):
    dlhq = cell_list["sg13g2_dlhq_1"]
    broken = dataclasses.replace(dlhq, presets={**dlhq.presets, "Q1": [{"D": 1, "GATE": 0}]})
    with pytest.raises(CapacitanceError, match="preset Q1 never opens the latch"):
        plan(broken, VDD)


def test_latch_without_presets_raises(cell_list):
    broken = dataclasses.replace(cell_list["sg13g2_dlhq_1"], presets={})
    with pytest.raises(CapacitanceError, match="a latch needs presets"):
        plan(broken, VDD)


def test_latch_without_a_state_pair_raises(cell_list):
    broken = dataclasses.replace(cell_list["sg13g2_dlhq_1"], latch={"enable": "GATE", "data_in": "D"})
    with pytest.raises(cells.CellError, match="a latch needs a state pair"):
        plan(broken, VDD)


def test_clock_gate_states(cell_list):
    slgcp = cell_list["sg13g2_slgcp_1"]
    labels = {pin: [label for label, _, _ in states(slgcp, pin)] for pin in slgcp.inputs}

    # CLK low holds the latch open for both levels of GATE or SCE, so the stored value drops out
    assert labels["GATE"] == ["CLK0_SCE0", "CLK0_SCE1", "CLK1_SCE0_IQ0", "CLK1_SCE0_IQ1", "CLK1_SCE1_IQ0", "CLK1_SCE1_IQ1"]
    assert labels["SCE"] == ["CLK0_GATE0", "CLK0_GATE1", "CLK1_GATE0_IQ0", "CLK1_GATE0_IQ1", "CLK1_GATE1_IQ0", "CLK1_GATE1_IQ1"]
    assert labels["CLK"] == [f"GATE{gate}_SCE{scan}_IQ{stored}" for gate in (0, 1) for scan in (0, 1) for stored in (0, 1)]


def test_clock_gate_expected_outputs(cell_list):
    slgcp = cell_list["sg13g2_slgcp_1"]
    found = {(item.pin, item.edge, item.state): (item.before["GCLK"], item.after["GCLK"]) for item in plan(slgcp, VDD)}

    # A rising CLK closes the latch on GATE|SCE and shows it, a falling CLK drops GCLK from the
    # stored value, and GATE or SCE alone never moves GCLK.
    assert found == {
        ("CLK", "rise", "GATE0_SCE0_IQ0"): (0, 0), ("CLK", "fall", "GATE0_SCE0_IQ0"): (0, 0),
        ("CLK", "rise", "GATE0_SCE0_IQ1"): (0, 0), ("CLK", "fall", "GATE0_SCE0_IQ1"): (1, 0),
        ("CLK", "rise", "GATE0_SCE1_IQ0"): (0, 1), ("CLK", "fall", "GATE0_SCE1_IQ0"): (0, 0),
        ("CLK", "rise", "GATE0_SCE1_IQ1"): (0, 1), ("CLK", "fall", "GATE0_SCE1_IQ1"): (1, 0),
        ("CLK", "rise", "GATE1_SCE0_IQ0"): (0, 1), ("CLK", "fall", "GATE1_SCE0_IQ0"): (0, 0),
        ("CLK", "rise", "GATE1_SCE0_IQ1"): (0, 1), ("CLK", "fall", "GATE1_SCE0_IQ1"): (1, 0),
        ("CLK", "rise", "GATE1_SCE1_IQ0"): (0, 1), ("CLK", "fall", "GATE1_SCE1_IQ0"): (0, 0),
        ("CLK", "rise", "GATE1_SCE1_IQ1"): (0, 1), ("CLK", "fall", "GATE1_SCE1_IQ1"): (1, 0),
        ("GATE", "rise", "CLK0_SCE0"): (0, 0), ("GATE", "fall", "CLK0_SCE0"): (0, 0),
        ("GATE", "rise", "CLK0_SCE1"): (0, 0), ("GATE", "fall", "CLK0_SCE1"): (0, 0),
        ("GATE", "rise", "CLK1_SCE0_IQ0"): (0, 0), ("GATE", "fall", "CLK1_SCE0_IQ0"): (0, 0),
        ("GATE", "rise", "CLK1_SCE0_IQ1"): (1, 1), ("GATE", "fall", "CLK1_SCE0_IQ1"): (1, 1),
        ("GATE", "rise", "CLK1_SCE1_IQ0"): (0, 0), ("GATE", "fall", "CLK1_SCE1_IQ0"): (0, 0),
        ("GATE", "rise", "CLK1_SCE1_IQ1"): (1, 1), ("GATE", "fall", "CLK1_SCE1_IQ1"): (1, 1),
        ("SCE", "rise", "CLK0_GATE0"): (0, 0), ("SCE", "fall", "CLK0_GATE0"): (0, 0),
        ("SCE", "rise", "CLK0_GATE1"): (0, 0), ("SCE", "fall", "CLK0_GATE1"): (0, 0),
        ("SCE", "rise", "CLK1_GATE0_IQ0"): (0, 0), ("SCE", "fall", "CLK1_GATE0_IQ0"): (0, 0),
        ("SCE", "rise", "CLK1_GATE0_IQ1"): (1, 1), ("SCE", "fall", "CLK1_GATE0_IQ1"): (1, 1),
        ("SCE", "rise", "CLK1_GATE1_IQ0"): (0, 0), ("SCE", "fall", "CLK1_GATE1_IQ0"): (0, 0),
        ("SCE", "rise", "CLK1_GATE1_IQ1"): (1, 1), ("SCE", "fall", "CLK1_GATE1_IQ1"): (1, 1),
    }


def test_clock_gate_clock_opens_before_data(cell_list):
    slgcp = cell_list["sg13g2_slgcp_1"]
    item = next(run for run in plan(slgcp, VDD) if (run.pin, run.edge, run.state) == ("CLK", "rise", "GATE0_SCE1_IQ1"))
    clock = [float(value) for value in item.waves["CLK"]]
    gate = [float(value) for value in item.waves["GATE"]]
    scan = [float(value) for value in item.waves["SCE"]]

    # the IQ1 preset raises CLK with GATE high, CLK falls to open the latch, GATE and SCE swap,
    # and only then does the measured CLK rise start
    assert clock[1::2] == [0, 0, VDD, VDD, 0, 0, VDD]
    assert gate[1::2] == [VDD, VDD, 0] and scan[1::2] == [0, 0, VDD]
    assert clock[8] < gate[2] == scan[2] < clock[10] == float(item.start)


def test_clock_gate_output_that_does_not_follow_raises(cell_list):
    slgcp = cell_list["sg13g2_slgcp_1"]
    runs = plan(slgcp, VDD)
    band = capacitance.RAIL_BAND * VDD
    captured = next(run.index for run in runs if (run.pin, run.edge, run.state) == ("CLK", "rise", "GATE0_SCE1_IQ0"))
    dropped = next(run.index for run in runs if (run.pin, run.edge, run.state) == ("CLK", "fall", "GATE0_SCE0_IQ1"))

    # SCE alone enables the gate, and the stored enable shows before CLK falls
    for name, where in [(f"after_{captured}_gclk", "CLK rise in state GATE0_SCE1_IQ0, after the edge"),
                        (f"before_{dropped}_gclk", "CLK fall in state GATE0_SCE0_IQ1, before the edge")]:
        values = good_values(runs)
        values[name] = VDD - band + 1e-3
        read(values, runs, VDD, "sg13g2_slgcp_1")

        values[name] = VDD - band - 1e-3
        with pytest.raises(CapacitanceError, match=f"{where}: {name}"):
            read(values, runs, VDD, "sg13g2_slgcp_1")


@pytest.mark.parametrize("enable", ["CLK", "!GATE"])
def test_clock_gate_open_on_another_level_raises(cell_list, enable):
    slgcp = cell_list["sg13g2_slgcp_1"]
    broken = dataclasses.replace(slgcp, latch={**slgcp.latch, "enable": enable})
    with pytest.raises(CapacitanceError, match="only clock gates open while CLK is low"):
        plan(broken, VDD)


def test_clock_gate_preset_that_never_opens_raises(cell_list):
    slgcp = cell_list["sg13g2_slgcp_1"]
    broken = dataclasses.replace(slgcp, presets={**slgcp.presets, "IQ1": [{"CLK": 1, "GATE": 1, "SCE": 0}]})
    with pytest.raises(CapacitanceError, match="preset IQ1 never opens the latch"):
        plan(broken, VDD)


def test_clock_gate_function_with_an_unknown_pin_raises(cell_list):
    broken = dataclasses.replace(cell_list["sg13g2_slgcp_1"], function={"GCLK": "CLK&EN"})
    with pytest.raises(cells.CellError, match="function 'CLK&EN' names an unknown pin"):
        plan(broken, VDD)


def test_deck_layout(cell_list, tmp_path):
    inv = cell_list["sg13g2_inv_1"]
    runs = plan(inv, VDD)
    text, expected = deck(inv, tmp_path / "sg13g2_inv_1.sp", ["Y", "A", "VDD", "VSS"], CORNER, runs)
    lines = text.splitlines()
    assert lines[0] == "umsel capacitance deck sg13g2_inv_1 tt"
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert "xdut y a vdd vss sg13g2_inv_1" in lines
    assert "cl_y y 0 0.001p" in lines
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert expected == ["charge_0", "before_0_y", "after_0_y", "charge_1", "before_1_y", "after_1_y"]
    assert not any(">" in line or "<" in line for line in lines)


def test_the_charge_is_taken_over_the_measured_ramp_alone(cell_list, tmp_path):
    dfrbp = cell_list["sg13g2_dfrbp_1"]
    runs = plan(dfrbp, VDD)
    text, _ = deck(dfrbp, tmp_path / "sg13g2_dfrbp_1.sp", ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
                   CORNER, runs)
    ramp = capacitance.SLEW / 0.6 * 1e-9
    preset = capacitance.PRESET_SLEW / 0.6 * 1e-9
    assert capacitance.SLEW != capacitance.PRESET_SLEW
    for item in runs:
        assert float(item.ramp_end) - float(item.start) == pytest.approx(ramp, rel=1e-4)
        assert (f"meas tran charge_{item.index} integ i(v{item.pin.lower()}) from={item.start} "
                f"to={item.ramp_end}") in text.splitlines()
        # the last ramp of every wave: the measured edge on the pin, presets elsewhere
        for pin, wave in item.waves.items():
            points = [float(value) for value in wave]
            times, levels = points[0::2], points[1::2]
            ramps = [(t1 - t0) for t0, t1, v0, v1 in zip(times, times[1:], levels, levels[1:]) if v0 != v1]
            if pin == item.pin:
                assert ramps[-1] == pytest.approx(ramp, rel=1e-4) and times[-2] == pytest.approx(float(item.start))
                ramps = ramps[:-1]
            assert all(value == pytest.approx(preset, rel=1e-4) for value in ramps)


def test_deck_with_missing_port_raises(cell_list, tmp_path):
    inv = cell_list["sg13g2_inv_1"]
    with pytest.raises(CapacitanceError, match="lack A"):
        deck(inv, tmp_path / "sg13g2_inv_1.sp", ["Y", "VDD", "VSS"], CORNER, plan(inv, VDD))


# against AC admittance
#
# The AC capacitance averaged over a bias sweep of the whole swing, in 25 mV
# steps, is the charge over swing once the pin has settled, with the inversion
# and Miller charge of the switching stage. The average of the 0 V and VDD
# points alone sees neither and came out about 30 % low for both pins here. Our
# figure stops at the ramp's end, before part of the Miller charge has flowed,
# so it lies below the AC average. The two must agree within 25 %, which still
# catches a figure off by a factor of 2.

def ac_capacitance(case: str, cell: str, folder: Path) -> float:
    netlist.convert(kit.kit_cdl(), cell, folder / f"{cell}.sp")
    names = [f"c_{point}" for point in range(SWEEP_STEPS + 1)]
    result = run(Job(case, (CASES / f"{case}.sp").read_text(), names), folder)
    sweep = [result.values[name] for name in names]
    for name, value in zip(names, sweep):
        assert value > 0, f"{case}: {name} = {value} F"
    return (sum(sweep) - (sweep[0] + sweep[-1]) / 2) / SWEEP_STEPS / 1e-12


def transient(cell_list, cell: str, folder: Path) -> dict:
    path = folder / "netlist" / f"{cell}.sp"
    ports = netlist.convert(kit.kit_cdl(), cell, path)
    return measure(cell_list[cell], path, ports, CORNER, folder / "runs", None)


@pytest.fixture(scope="module")
def transients(cell_list, tmp_path_factory):
    """The transient figures of each cell that a test below checks, those of the scan cell's runs
    with set and clear asserted, and the AC capacitances that two tests compare with. Each is one
    deck on one core, so they run two at a time, the longest first; a test's result() gives its
    figures or raises its error."""
    folder = tmp_path_factory.mktemp("transients")
    work = {cell: lambda cell=cell: transient(cell_list, cell, folder / cell)
            for cell in ["sg13g2_dfrbp_1", "sg13g2_slgcp_1"]}
    work["scan_asserted"] = lambda: asserted_figures(cell_list, folder / "scan_asserted")
    work.update({cell: lambda cell=cell: transient(cell_list, cell, folder / cell)
                 for cell in ["sg13g2_dlhq_1", "sg13g2_inv_1"]})
    work.update({case: lambda case=case, cell=cell: ac_capacitance(case, cell, folder / case)
                 for case, cell in [("ac_dfrbp_d", "sg13g2_dfrbp_1"), ("ac_inv_a", "sg13g2_inv_1")]})
    return side_by_side(work)


@pytest.mark.spice
def test_dfrbp_figures_are_the_worst_states(transients):
    figures = transients["sg13g2_dfrbp_1"].result()
    assert set(figures) == {"CLK", "D", "RESET_B"}
    for pin, result in figures.items():
        assert result["rise_capacitance"] == max(state["rise"] for state in result["states"].values())
        assert result["fall_capacitance"] == max(state["fall"] for state in result["states"].values())


# D's first stage draws a quarter of its settled charge after a 40 ps ramp has ended
@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss: signoff/pending crosscheck:ac_admittance:sg13g2_dfrbp_1")
def test_dfrbp_d_matches_ac_admittance(transients):
    figures = transients["sg13g2_dfrbp_1"].result()
    reference = transients["ac_dfrbp_d"].result()
    for label in ("CLK0_RESET_B1_Q0", "CLK0_RESET_B1_Q1"):
        state = figures["D"]["states"][label]
        mean = (state["rise"] + state["fall"]) / 2
        assert abs(mean - reference) <= 0.25 * reference, f"D in {label}: {mean:.5f} pF, AC {reference:.5f} pF"


@pytest.mark.spice
def test_inv_a_matches_ac_admittance(transients):
    figures = transients["sg13g2_inv_1"].result()
    reference = transients["ac_inv_a"].result()
    mean = figures["A"]["capacitance"]
    assert abs(mean - reference) <= 0.25 * reference, f"A: {mean:.5f} pF, AC {reference:.5f} pF"


@pytest.mark.spice
def test_inv_a_matches_a_plain_ramp_testbench(transients, tmp_path):
    """The charge over the measured ramp, from a deck written apart, edge by edge."""
    netlist.convert(kit.kit_cdl(), "sg13g2_inv_1", tmp_path / "sg13g2_inv_1.sp")
    plain = run(Job("ramp_inv_a", (CASES / "ramp_inv_a.sp").read_text(), ["q_rise", "q_fall"]), tmp_path)
    expected = {"rise": -plain.values["q_rise"] / VDD / 1e-12, "fall": plain.values["q_fall"] / VDD / 1e-12}
    figures = transients["sg13g2_inv_1"].result()["A"]
    for edge in ("rise", "fall"):
        assert figures[f"{edge}_capacitance"] == pytest.approx(expected[edge], rel=0.01)
    # a swapped edge would be off by more than that
    assert abs(expected["rise"] - expected["fall"]) > 0.01 * expected["rise"]


@pytest.mark.spice
def test_latch_pins(cell_list, transients):
    figures = transients["sg13g2_dlhq_1"].result()
    assert set(figures) == {"D", "GATE"}
    for pin, result in figures.items():
        assert set(result["states"]) == {label for label, _, _ in states(cell_list["sg13g2_dlhq_1"], pin)}
        for edge in ("rise", "fall"):
            value = result[f"{edge}_capacitance"]
            assert math.isfinite(value) and value > 0
            assert value == max(state[edge] for state in result["states"].values())
        print(f"sg13g2_dlhq_1 {pin}: {result['capacitance'] * 1e3:.4f} fF "
              f"(rise {result['rise_capacitance'] * 1e3:.4f}, fall {result['fall_capacitance'] * 1e3:.4f})")


@pytest.mark.spice
def test_clock_gate_pins(cell_list, transients):
    figures = transients["sg13g2_slgcp_1"].result()
    assert set(figures) == {"CLK", "GATE", "SCE"}

    # the kit's Liberty figures, printed beside ours and never checked against them
    shipped = {"CLK": "4.98 fF", "GATE": "1.93 fF"}
    for pin, result in figures.items():
        assert set(result["states"]) == {label for label, _, _ in states(cell_list["sg13g2_slgcp_1"], pin)}
        for edge in ("rise", "fall"):
            value = result[f"{edge}_capacitance"]
            assert math.isfinite(value) and value > 0
            assert value == max(state[edge] for state in result["states"].values())
        print(f"sg13g2_slgcp_1 {pin}: {result['capacitance'] * 1e3:.4f} fF "
              f"(rise {result['rise_capacitance'] * 1e3:.4f}, fall {result['fall_capacitance'] * 1e3:.4f}), "
              f"kit {shipped.get(pin, 'not given')}")


# set and clear asserted together

SCAN = "sg13g2_sdfbbp_1"
MEASURED = {"Q": "H", "Q_N": "L"}


def scan_run(runs, pin, edge, state):
    return next(item for item in runs if (item.pin, item.edge, item.state) == (pin, edge, state))


def test_scan_states(cell_list):
    sdfbbp = cell_list[SCAN]
    found = {pin: states(sdfbbp, pin) for pin in sdfbbp.inputs}

    # both presets where both pins are asserted, the other one's forced value where one is
    both = [preset for _, side, preset in found["D"] if side["RESET_B"] == side["SET_B"] == 0]
    assert sorted(both) == ["Q0"] * 8 + ["Q1"] * 8
    assert {preset for _, side, preset in found["RESET_B"] if side["SET_B"] == 0} == {"Q1"}
    assert {preset for _, side, preset in found["SET_B"] if side["RESET_B"] == 0} == {"Q0"}
    assert [len(found[pin]) for pin in sdfbbp.inputs] == [48] * 6
    assert len(plan(sdfbbp, VDD, MEASURED)) == 576


@pytest.mark.parametrize("levels", [{"Q": "H", "Q_N": "L"}, {"Q": "L", "Q_N": "H"}])
def test_scan_expected_outputs(cell_list, levels):
    runs = plan(cell_list[SCAN], VDD, levels)
    measured = {output: int(level == "H") for output, level in levels.items()}

    # releasing one pin leaves the other one's forced value
    released = scan_run(runs, "SET_B", "rise", "CLK1_D0_RESET_B0_SCD1_SCE0_Q0")
    assert released.before == measured and released.after == {"Q": 0, "Q_N": 1}
    released = scan_run(runs, "RESET_B", "rise", "CLK0_D1_SCD0_SCE1_SET_B0_Q1")
    assert released.before == measured and released.after == {"Q": 1, "Q_N": 0}

    # asserting the second pin
    asserted = scan_run(runs, "SET_B", "fall", "CLK0_D0_RESET_B0_SCD0_SCE0_Q0")
    assert asserted.before == {"Q": 0, "Q_N": 1} and asserted.after == measured

    # a clock or data edge under both keeps the measured levels
    for pin in ("CLK", "D"):
        for stored in ("Q0", "Q1"):
            label = f"{'D0' if pin == 'CLK' else 'CLK1'}_RESET_B0_SCD1_SCE1_SET_B0_{stored}"
            for edge in ("rise", "fall"):
                found = scan_run(runs, pin, edge, label)
                assert found.before == found.after == measured


def test_scan_without_measured_levels_raises(cell_list):
    with pytest.raises(CapacitanceError, match="RESET_B, SET_B asserted together, and no output levels were measured"):
        plan(cell_list[SCAN], VDD)


@pytest.mark.parametrize("levels, message", [
    ({"Q": "H"}, "must give each of"),
    ({"Q": "H", "Q_N": "Z"}, "level of Q_N is 'Z', not L or H"),
])
def test_scan_garbled_measured_levels_raise(cell_list, levels, message):
    with pytest.raises(CapacitanceError, match=message):
        plan(cell_list[SCAN], VDD, levels)


@pytest.mark.parametrize("name, passes", [("before", True), ("before", False), ("after", True), ("after", False)])
def test_scan_output_off_the_measured_level_raises(cell_list, name, passes):
    runs = plan(cell_list[SCAN], VDD, MEASURED)
    released = scan_run(runs, "SET_B", "rise", "CLK1_D0_RESET_B0_SCD1_SCE0_Q0")
    values = good_values(runs)
    band = capacitance.RAIL_BAND * VDD

    # Q is high with both asserted and drops once SET_B is released
    figure = f"{name}_{released.index}_q"
    values[figure] = (VDD - band if name == "before" else band) + (1e-3 if (name == "before") == passes else -1e-3)
    if passes:
        read(values, runs, VDD, SCAN)
    else:
        with pytest.raises(CapacitanceError, match=f"SET_B rise in state CLK1_D0_RESET_B0_SCD1_SCE0_Q0, {name} the "
                                                   f"edge: {figure}"):
            read(values, runs, VDD, SCAN)


def test_existing_cells_keep_their_plans(cell_list):
    # a cell with one asynchronous pin needs no measured levels and ignores them
    for name in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1", "sg13g2_inv_1"):
        cell = cell_list[name]
        assert plan(cell, VDD) == plan(cell, VDD, {output: "H" for output in cell.outputs})


def asserted_runs(sdfbbp):
    """The first run of each pin and edge that starts or ends with both asserted, which the
    output checks of read() judge against the measured levels. A PWL list ends in the level
    after the measured edge, two entries after the level before it."""
    chosen = {}
    for item in plan(sdfbbp, VDD, MEASURED):
        end = [item.waves[pin][-1] for pin in ("RESET_B", "SET_B")]
        start = [item.waves[pin][-3] if item.pin == pin else item.waves[pin][-1] for pin in ("RESET_B", "SET_B")]
        if "0 0" in (" ".join(start), " ".join(end)) and (item.pin, item.edge) not in chosen:
            chosen[(item.pin, item.edge)] = item
    return chosen


def asserted_figures(cell_list, folder: Path) -> dict:
    """The figures of the asserted runs, from one deck of them."""
    sdfbbp = cell_list[SCAN]
    path = folder / "netlist" / f"{SCAN}.sp"
    ports = netlist.convert(kit.kit_cdl(), SCAN, path)
    chosen = asserted_runs(sdfbbp)
    text, expected = deck(sdfbbp, path, ports, CORNER, list(chosen.values()))
    result = run(Job("scan_asserted", text, expected), folder / "runs")
    return read(result.values, list(chosen.values()), VDD, SCAN)


@pytest.mark.spice
def test_scan_edges_with_set_and_clear_asserted(cell_list, transients):
    chosen = asserted_runs(cell_list[SCAN])
    assert len(chosen) == 12
    # the deck of the chosen runs, run in the transients fixture
    figures = transients["scan_asserted"].result()
    for (pin, edge), item in chosen.items():
        value = figures[pin][item.state][edge]
        assert math.isfinite(value) and value > 0
        print(f"{SCAN} {pin} {edge} in {item.state}: {value * 1e3:.4f} fF, Q {item.before['Q']} -> {item.after['Q']}")
