import dataclasses
import json
import os
from pathlib import Path

import pytest

from umsel import cells, delay, kit, netlist
from umsel.cells import Arc, Async, Cell, CellError
from umsel.delay import DelayError
from umsel.spice import Job, run_all

CORNER = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}
CASES = Path(__file__).parent / "cases"
SCAN = "sg13g2_sdfbbp_1"
EXISTING = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1",
            "sg13g2_dlhq_1", "sg13g2_slgcp_1"]


def make_setup():
    return delay.Setup(corner=CORNER, netlists={}, ports={}, preset_slew=0.0186)


def test_inverter_stimulus_gives_both_edges_in_order():
    arc = Arc("sg13g2_inv_1", "A", "Y", "combinational", "negative_unate", {}, ["fall", "rise"])
    waves, edges, stop = delay.stimulus(arc, ["A"], 0.3294, 0.0234, make_setup())
    assert [edge["sense"] for edge in edges] == ["fall", "rise"]
    ramp = 0.3294e-9 / 0.6
    times = [float(value) for value in waves.pwl("A")[0::2]]
    assert times[2] - times[1] == pytest.approx(ramp)
    assert float(edges[0]["t50"]) == pytest.approx(times[1] + ramp / 2)
    assert float(edges[0]["first"]) == pytest.approx(0.96) and float(edges[0]["second"]) == pytest.approx(0.24)
    assert float(edges[1]["first"]) == pytest.approx(0.24)
    assert stop > float(edges[1]["settled"])


def test_clock_to_q_data_is_settled_before_each_measured_edge():
    arc = Arc("sg13g2_dfrbp_1", "CLK", "Q", "rising_edge", "non_unate", {"RESET_B": 1}, ["rise", "fall"],
              data="D", clock="CLK")
    waves, edges, _ = delay.stimulus(arc, ["CLK", "D", "RESET_B"], 2.5074, 0.3, make_setup())
    data = [float(value) for value in waves.pwl("D")]
    data_edges = list(zip(data[0::2], data[1::2]))
    starts = [float(edge["start"]) for edge in edges]
    # D reaches 1 before the first measured clock edge starts and 0 before the second
    assert data_edges[2] == (pytest.approx(data_edges[2][0]), 1.2)
    assert data_edges[2][0] < starts[0] and data_edges[4][0] < starts[1]


def clock_stop(cell, kind, scan=False):
    arc = Arc(cell, "CLK", "Q", "rising_edge", "non_unate", {}, ["rise", "fall"], data="D", clock="CLK",
              kind=kind, scan=scan)
    return delay.stimulus(arc, ["CLK", "D"], 0.0186, 0.3, make_setup())[2]


def test_only_the_plain_flip_flops_settle_at_half_the_rule():
    # at 0.3 pF the full rule settles 50 ns/pF x 0.3 pF = 15 ns and half of it 7.5 ns; a clock arc
    # waits out the preset and both measured edges, so it ends 3 x 7.5 = 22.5 ns sooner at half
    plain = clock_stop("sg13g2_dfrbp_1", "flipflop")
    assert clock_stop("sg13g2_sdfbbp_1", "flipflop", scan=True) - plain == pytest.approx(22.5e-9)
    assert clock_stop("sg13g2_dlhq_1", "latch") - plain == pytest.approx(22.5e-9)
    assert clock_stop("sg13g2_dfrbp_1", "") - plain == pytest.approx(22.5e-9)


def test_a_reset_arc_settles_at_15_ns_a_pf_after_its_measured_edge():
    arc = Arc("sg13g2_dfrbp_1", "RESET_B", "Q", "clear", "positive_unate", {"CLK": 1, "D": 0}, ["fall"],
              clock="CLK", store={"D": 1, "RESET_B": 1})
    _, edges, stop = delay.stimulus(arc, ["CLK", "D", "RESET_B"], 0.0186, 0.3, make_setup())
    # the ramp (31 ps) and 0.5 ns, then 15 ns/pF x 0.3 pF = 4.5 ns
    assert stop - float(edges[0]["start"]) == pytest.approx(0.031e-9 + 0.5e-9 + 4.5e-9)


def test_reset_stimulus_stores_one_then_sets_the_side_state():
    arc = Arc("sg13g2_dfrbp_1", "RESET_B", "Q", "clear", "positive_unate", {"CLK": 1, "D": 0}, ["fall"],
              clock="CLK", store={"D": 1, "RESET_B": 1})
    waves, edges, _ = delay.stimulus(arc, ["CLK", "D", "RESET_B"], 0.0186, 0.001, make_setup())
    clock = [float(value) for value in waves.pwl("CLK")]
    data = [float(value) for value in waves.pwl("D")]
    # the clock rises again before D falls, so the flop keeps its 1
    assert clock[-1] == pytest.approx(1.2)
    assert clock[-2] < data[-2]
    assert float(edges[0]["start"]) > data[-2]


def figures(level, sense="fall", delay_s=1e-10, slew_s=5e-11):
    return {f"settle_{sense}_0": level, f"cell_{sense}_0": delay_s, f"{sense}_transition_0": slew_s}


def test_settled_output_just_inside_passes_and_just_past_fails():
    arc = Arc("c", "A", "Y", "combinational", "negative_unate", {}, ["fall"])
    assert delay.read_point(figures(0.0239), arc, 0, 1.2)["cell_fall"] == pytest.approx(0.1)
    with pytest.raises(DelayError):
        delay.read_point(figures(0.0241), arc, 0, 1.2)
    arc_rise = Arc("c", "A", "Y", "combinational", "positive_unate", {}, ["rise"])
    assert delay.read_point(figures(1.1761, "rise"), arc_rise, 0, 1.2)
    with pytest.raises(DelayError):
        delay.read_point(figures(1.1759, "rise"), arc_rise, 0, 1.2)


def test_missing_or_bad_figure_fails():
    arc = Arc("c", "A", "Y", "combinational", "negative_unate", {}, ["fall"])
    values = figures(0.0)
    del values["cell_fall_0"]
    with pytest.raises(KeyError):
        delay.read_point(values, arc, 0, 1.2)
    with pytest.raises(DelayError):
        delay.read_point(figures(0.0, slew_s=-1e-12), arc, 0, 1.2)


@pytest.mark.parametrize("order", [0, 1])
def test_group_keeps_the_slowest_side_state_in_both_orders(order, monkeypatch):
    slow = Arc("c", "R", "Q", "clear", "positive_unate", {"CLK": 0}, ["fall"])
    fast = Arc("c", "R", "Q", "clear", "positive_unate", {"CLK": 1}, ["fall"])
    arcs = [slow, fast] if order == 0 else [fast, slow]
    delays = {slow.label: 2e-10, fast.label: 1e-10}

    def fake_run_all(jobs, **_):
        class Result:
            def __init__(self, values):
                self.values, self.seconds, self.cached = values, 0.0, False
        return [Result(figures(0.0, delay_s=delays[owner.label])) for owner in arcs for _ in jobs[:1]]

    monkeypatch.setattr(delay, "deck", lambda arc, inputs, chunk, setup: ("* deck", []))
    monkeypatch.setattr(delay, "run_all", fake_run_all)
    group = delay.ArcGroup(arcs, ["R", "CLK"], make_setup())
    group.simulate([(0.1, 0.01)])
    assert group.points[(0.1, 0.01)]["cell_fall"] == pytest.approx(0.2)
    assert group.worst[(0.1, 0.01)]["cell_fall"] == slow.label


def test_rerun_at_a_tenth_of_reltol_and_a_quarter_of_the_step_adds_its_runs(monkeypatch):
    arc = Arc("c", "A", "Y", "combinational", "negative_unate", {}, ["fall", "rise"])
    setup = delay.Setup(corner=CORNER, netlists={"c": "c.sp"}, ports={"c": ["A", "Y", "VDD", "VSS"]},
                        preset_slew=0.0186, reltol=2e-4, step_scale=0.5, runs=[("earlier", None)])
    decks = []

    def fake_run_all(jobs, **_):
        class Result:
            def __init__(self, values):
                self.values, self.seconds, self.cached = values, 0.0, False
        decks.extend(job.deck for job in jobs)
        return [Result({**figures(0.0), **figures(1.2, "rise")}) for _ in jobs]

    monkeypatch.setattr(delay, "run_all", fake_run_all)
    group = delay.ArcGroup([arc], ["A"], setup)
    found = group.rerun((0.3294, 0.0648))
    assert found == {"cell_fall": pytest.approx(0.1), "fall_transition": pytest.approx(0.05),
                     "cell_rise": pytest.approx(0.1), "rise_transition": pytest.approx(0.05)}

    # a 17.2 ps output step at half scale is 8.6 ps, and a quarter of that in the rerun
    assert len(decks) == 1
    assert ".options reltol=2e-05 abstol=1e-13" in decks[0].splitlines()
    assert [line.split()[-1] for line in decks[0].splitlines() if line.startswith("tran ")] == ["2.15e-12"]

    # the rerun's run joins the caller's list, and the caller's settings and points stay as they were
    assert len(setup.runs) == 2 and setup.runs[0] == ("earlier", None)
    assert setup.runs[1][0].startswith("delay_c_A_Y_0_") and setup.runs[1][1].values["cell_fall_0"] == 1e-10
    assert (setup.reltol, setup.step_scale, group.points) == (2e-4, 0.5, {})


def test_a_fast_input_into_a_heavy_load_steps_by_the_input_ramp():
    # At 18.6 ps and 0.3 pF the input ramp is the faster edge: 18.6 ps / 0.6 = 31 ps full ramp,
    # against 20 ps + 5 ns/pF * 0.3 pF = 1520 ps at the output. A twentieth of 31 ps is 1.55 ps,
    # inside the 0.5 to 20 ps bounds. A step that followed the output edge alone would be
    # 1520 ps / 20 = 76 ps, held at 20 ps.
    arc = Arc("c", "A", "Y", "combinational", "negative_unate", {}, ["fall", "rise"])
    setup = delay.Setup(corner=CORNER, netlists={"c": "c.sp"}, ports={"c": ["A", "Y", "VDD", "VSS"]},
                        preset_slew=0.0186)
    text, _ = delay.deck(arc, ["A"], [(0, 0.0186, 0.3)], setup)
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("tran ")] == ["1.55e-12"]


def test_flipflop_arcs_cover_clock_and_reset():
    dfrbp = cells.load()["sg13g2_dfrbp_1"]
    found = {(arc.related, arc.output, arc.timing_type, arc.timing_sense) for arc in cells.arcs(dfrbp)}
    assert ("CLK", "Q", "rising_edge", "non_unate") in found
    assert ("RESET_B", "Q", "clear", "positive_unate") in found
    assert ("RESET_B", "Q_N", "preset", "negative_unate") in found


# scan flip-flop arcs

@pytest.fixture(scope="module")
def scan():
    return cells.load()[SCAN]


def clock_arcs(cell, output, when=None):
    return [arc for arc in cells.arcs(cell)
            if arc.timing_type == "rising_edge" and arc.output == output and arc.when == when]


def test_scan_clock_arcs_take_each_data_pin_where_it_decides_the_stored_value(scan):
    for output, first_rises in (("Q", True), ("Q_N", False)):
        found = {(arc.data, tuple(sorted(arc.side.items()))): arc.edges for arc in clock_arcs(scan, output)}
        normal = ["rise", "fall"] if first_rises else ["fall", "rise"]
        assert found == {
            ("D", (("RESET_B", 1), ("SCD", 0), ("SCE", 0), ("SET_B", 1))): normal,
            ("D", (("RESET_B", 1), ("SCD", 1), ("SCE", 0), ("SET_B", 1))): normal,
            ("SCD", (("D", 0), ("RESET_B", 1), ("SCE", 1), ("SET_B", 1))): normal,
            ("SCD", (("D", 1), ("RESET_B", 1), ("SCE", 1), ("SET_B", 1))): normal,
            ("SCE", (("D", 0), ("RESET_B", 1), ("SCD", 1), ("SET_B", 1))): normal,
            # SCE rising selects SCD=0 over D=1, so the first measured edge stores 0
            ("SCE", (("D", 1), ("RESET_B", 1), ("SCD", 0), ("SET_B", 1))): normal[::-1],
        }
        assert {arc.clock for arc in clock_arcs(scan, output)} == {"CLK"}
        assert {arc.timing_sense for arc in clock_arcs(scan, output)} == {"non_unate"}


def test_scan_mode_arcs_are_the_clock_arcs_with_scan_enable_held_high(scan):
    for output in ("Q", "Q_N"):
        conditional = clock_arcs(scan, output, when="SCE")
        assert {arc.sdf_cond for arc in conditional} == {"SCE == 1'b1"}
        plain = [dataclasses.replace(arc, when=None, sdf_cond=None) for arc in conditional]
        assert plain == [arc for arc in clock_arcs(scan, output) if arc.side.get("SCE") == 1]
        assert [arc.data for arc in plain] == ["SCD", "SCD"]
    assert {arc.when for arc in cells.arcs(scan) if arc.timing_type != "rising_edge"} == {None}


def test_scan_set_and_clear_arcs_hold_the_other_pin_inactive(scan):
    groups = {}
    for arc in cells.arcs(scan):
        if arc.timing_type in ("clear", "preset"):
            groups.setdefault((arc.related, arc.output, arc.timing_type, arc.timing_sense), []).append(arc)
    assert sorted(groups) == [("RESET_B", "Q", "clear", "positive_unate"),
                              ("RESET_B", "Q_N", "preset", "negative_unate"),
                              ("SET_B", "Q", "preset", "negative_unate"),
                              ("SET_B", "Q_N", "clear", "positive_unate")]
    for (related, output, _, _), arcs in groups.items():
        other = "SET_B" if related == "RESET_B" else "RESET_B"
        assert len(arcs) == 16
        assert all(arc.side[other] == 1 and related not in arc.side for arc in arcs)
        assert len({tuple(sorted(arc.side.items())) for arc in arcs}) == 16
    # stored through D, as the cell's own presets store Q1 and Q0
    stores = {arc.related: arc.store for arc in cells.arcs(scan) if arc.timing_type in ("clear", "preset")}
    for related, preset in (("RESET_B", "Q1"), ("SET_B", "Q0")):
        assert stores[related] == {pin: level for pin, level in scan.presets[preset][0].items() if pin != "CLK"}


def test_existing_cells_keep_their_arcs():
    listing = json.loads((CASES / "delay" / "arcs.json").read_text())
    assert sorted(listing) == sorted(EXISTING)
    every = cells.load()
    for name, expected in listing.items():
        arcs = cells.arcs(every[name])
        assert [[arc.cell, arc.related, arc.output, arc.timing_type, arc.timing_sense, arc.side, arc.edges]
                for arc in arcs] == expected
        assert {arc.data for arc in arcs if arc.timing_type == "rising_edge"} <= {"D"}


# the stimulus replayed through the cell's own logic

def events(waves):
    """Each input edge as (50 % time, pin, new level), in time order."""
    found = []
    for pin, corners in waves.points.items():
        for (start, old), (end, new) in zip(corners, corners[1:]):
            if old != new:
                found.append(((start + end) / 2, pin, round(new / waves.vdd)))
    return sorted(found)


def stored_at(cell, waves, time):
    """The stored value at `time`, from the input edges before it; None while the power-up value holds."""
    levels = {pin: round(corners[0][1] / waves.vdd) for pin, corners in waves.points.items()}
    stored = None
    for at, pin, level in events(waves):
        if at >= time:
            break
        rising = cell.kind == "flipflop" and pin == cell.clock and level == 1 and levels[pin] == 0
        levels[pin] = level
        if rising:
            stored = cells.evaluate(cells.next_state(cell), levels)
        stored = cell.settled(levels, stored)
    return stored


def output_at(cell, output, waves, time):
    stored = stored_at(cell, waves, time)
    assert stored is not None, f"nothing stored at {time:g} s"
    return stored if cell.function[output] == cell.state[0] else 1 - stored


def sequential_arcs(names):
    every = cells.load()
    return [pytest.param(every[name], arc, id=f"{arc.label}.{arc.data or arc.timing_type}")
            for name in names for arc in cells.arcs(every[name])
            if arc.timing_type in ("rising_edge", "clear", "preset")]


@pytest.mark.parametrize("slew, load", [(0.0186, 0.001), (2.5074, 0.3)])
@pytest.mark.parametrize("cell, arc", sequential_arcs(["sg13g2_dfrbp_1", "sg13g2_dfrbpq_1", "sg13g2_dlhq_1", SCAN]))
def test_each_measured_edge_moves_the_output_as_the_arc_says(cell, arc, slew, load):
    waves, edges, stop = delay.stimulus(arc, cell.inputs, slew, load, make_setup())
    assert len(edges) == len(arc.edges)
    for edge, sense in zip(edges, arc.edges):
        start, settled = float(edge["start"]), float(edge["settled"])
        before = output_at(cell, arc.output, waves, start)
        after = output_at(cell, arc.output, waves, settled)
        assert (before, after) == ((0, 1) if sense == "rise" else (1, 0))
        assert edge["sense"] == sense and settled < stop

    # after the first measured edge only the related pin and the data pin move, and the side pins hold
    first = float(edges[0]["start"])
    for at, pin, level in events(waves):
        if at > first:
            assert pin in (arc.related, arc.data)
    for pin, level in arc.side.items():
        assert waves.level(pin) == level * CORNER["vdd"]


@pytest.mark.parametrize("related, stored", [("RESET_B", 1), ("SET_B", 0)])
def test_scan_clear_stores_one_and_preset_stores_zero_before_the_pin_is_asserted(scan, related, stored):
    for arc in cells.arcs(scan):
        if arc.related != related:
            continue
        waves, edges, _ = delay.stimulus(arc, scan.inputs, 0.3294, 0.0648, make_setup())
        assert stored_at(scan, waves, float(edges[0]["start"])) == stored
        assert stored_at(scan, waves, float(edges[0]["settled"])) == 1 - stored
        assert events(waves)[-1][1:] == (related, 0)


def test_a_clock_arc_without_its_data_pin_fails(scan):
    arc = dataclasses.replace(clock_arcs(scan, "Q")[0], data=None)
    with pytest.raises(DelayError, match="data pin"):
        delay.stimulus(arc, scan.inputs, 0.0186, 0.001, make_setup())


@pytest.mark.parametrize("change", [{"clock": None}, {"store": {}}])
def test_a_clear_arc_without_its_clock_or_store_levels_fails(scan, change):
    arc = next(arc for arc in cells.arcs(scan) if arc.timing_type == "clear")
    with pytest.raises(DelayError, match="store"):
        delay.stimulus(dataclasses.replace(arc, **change), scan.inputs, 0.0186, 0.001, make_setup())


# store levels on made-up cells

def made_cell(inputs, next_state="(D&!SCE)|(SCD&SCE)", clear="!RESET_B", sets=None):
    return Cell("nocell", "flipflop", inputs, ["Q", "Q_N"], {"Q": "IQ", "Q_N": "IQN"}, clock="CLK",
                ff={"state": ["IQ", "IQN"], "next_state": next_state, **({"clear": clear} if clear else {})},
                asyncs=[Async("RESET_B", 0, sets or {"Q": 0, "Q_N": 1})])


@pytest.mark.parametrize("inputs", [["CLK", "D", "RESET_B", "SCD", "SCE"], ["CLK", "SCE", "SCD", "RESET_B", "D"]])
def test_store_levels_take_the_fewest_high_data_pins_in_either_pin_order(inputs):
    # (D, SCD, SCE) = (0, 1, 1) stores 1 too and comes first in the first order
    cell = made_cell(inputs)
    levels = cells.store_levels(cell, cell.asyncs[0])
    assert levels == {"D": 1, "SCD": 0, "SCE": 0, "RESET_B": 1}
    assert list(levels) == [pin for pin in inputs if pin != "CLK"]


def test_store_levels_of_a_clear_that_the_group_does_not_know_fail():
    cell = made_cell(["CLK", "D", "RESET_B", "SCD", "SCE"], clear=None)
    with pytest.raises(CellError, match="forces no stored value"):
        cells.arcs(cell)


def test_a_clear_whose_outputs_disagree_with_the_group_fails():
    cell = made_cell(["CLK", "D", "RESET_B", "SCD", "SCE"], sets={"Q": 1, "Q_N": 0})
    with pytest.raises(CellError, match="sets Q=1"):
        cells.arcs(cell)


def test_a_flop_that_no_data_level_can_set_fails():
    cell = made_cell(["CLK", "D", "RESET_B"], next_state="D&!D")
    with pytest.raises(CellError, match="no data levels store 1"):
        cells.arcs(cell)
    assert cells.clock_states(cell) == []


def test_a_garbled_next_state_fails():
    cell = made_cell(["CLK", "D", "RESET_B"], next_state="D ^ E")
    with pytest.raises(CellError, match="cannot read"):
        cells.arcs(cell)


# delay decks of the existing cells against their committed text; renew on purpose with UMSEL_RENEW_DECKS=1

DECK_PORTS = {"sg13g2_dfrbp_1": ["CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS"],
              "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
              "sg13g2_dlhq_1": ["Q", "D", "GATE", "VDD", "VSS"],
              "sg13g2_slgcp_1": ["GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"]}
DECKS = {
    "delay_dfrbp_clock_q.sp": "sg13g2_dfrbp_1.CLK.Q.RESET_B1",
    "delay_dfrbp_reset_qn.sp": "sg13g2_dfrbp_1.RESET_B.Q_N.CLK1_D0",
    "delay_dfrbpq_reset_q.sp": "sg13g2_dfrbpq_1.RESET_B.Q.CLK0_D1",
    "delay_dlhq_gate_q.sp": "sg13g2_dlhq_1.GATE.Q.none",
    "delay_dlhq_data_q.sp": "sg13g2_dlhq_1.D.Q.GATE1",
    "delay_slgcp_clock.sp": "sg13g2_slgcp_1.CLK.GCLK.GATE0_SCE1",
}


@pytest.mark.parametrize("name", sorted(DECKS))
def test_existing_delay_deck_matches_its_case(name):
    cell_name = DECKS[name].split(".")[0]
    arc = next(arc for arc in cells.arcs(cells.load()[cell_name]) if arc.label == DECKS[name])
    setup = delay.Setup(corner=CORNER, netlists={cell_name: f"{cell_name}.sp"}, ports=DECK_PORTS,
                        preset_slew=0.0186)
    text, _ = delay.deck(arc, cells.load()[cell_name].inputs, [(0, 0.0186, 0.001), (1, 2.5074, 0.3)], setup)
    case = CASES / "decks" / name
    if os.environ.get("UMSEL_RENEW_DECKS") == "1":
        case.write_text(text)
    assert case.exists(), f"{case} is missing: renew it with UMSEL_RENEW_DECKS=1"
    assert text == case.read_text()


# ngspice: one point of every scan arc group at tt

SPICE_STATES = [
    ("CLK", "Q", "rising_edge", {"D": 1, "RESET_B": 1, "SCD": 0, "SET_B": 1}),
    ("CLK", "Q_N", "rising_edge", {"D": 0, "RESET_B": 1, "SCE": 1, "SET_B": 1}),
    ("RESET_B", "Q", "clear", {"CLK": 1, "D": 0, "SCD": 1, "SCE": 1, "SET_B": 1}),
    ("RESET_B", "Q_N", "preset", {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, "SET_B": 1}),
    ("SET_B", "Q", "preset", {"CLK": 1, "D": 1, "RESET_B": 1, "SCD": 0, "SCE": 0}),
    ("SET_B", "Q_N", "clear", {"CLK": 0, "D": 1, "RESET_B": 1, "SCD": 1, "SCE": 1}),
]


@pytest.mark.spice
def test_one_point_of_each_scan_arc_settles_as_expected(scan, tmp_path):
    ports = netlist.convert(kit.kit_cdl(), SCAN, tmp_path / f"{SCAN}.sp")
    setup = delay.Setup(corner=CORNER, netlists={SCAN: str(tmp_path / f"{SCAN}.sp")}, ports={SCAN: ports},
                        preset_slew=0.0186, root=tmp_path / "runs", workers=2)
    chosen = [next(arc for arc in cells.arcs(scan) if (arc.related, arc.output, arc.timing_type, arc.side) == state)
              for state in SPICE_STATES]
    jobs = []
    for number, arc in enumerate(chosen):
        text, expected = delay.deck(arc, scan.inputs, [(0, 0.3294, 0.0648)], setup)
        jobs.append(Job(name=f"scan_{number}", deck=text, expected=expected))
    results = run_all(jobs, workers=2, root=setup.root)
    for arc, result in zip(chosen, results):
        figures = delay.read_point(result.values, arc, 0, CORNER["vdd"])
        assert sorted(figures) == sorted([f"cell_{sense}" for sense in arc.edges] +
                                         [f"{sense}_transition" for sense in arc.edges])
        assert all(0 < value < 2 for value in figures.values()), (arc.label, figures)


# a seeded arc keeps the written grids

def test_on_grids_simulates_the_union_once_and_reads_each_quantity_on_its_own_grid(monkeypatch):
    from umsel import cells, delay

    arc = next(arc for arc in cells.arcs(cells.load()["sg13g2_inv_1"]))
    group = delay.ArcGroup([arc], ["A"], delay.Setup(corner={"vdd": 1.2}, netlists={}, ports={}, preset_slew=0.0186))
    asked = []

    def simulate(points):
        asked.append(list(points))
        for x, y in points:
            group.points[(x, y)] = {name: 10 * x + y + number for number, name in enumerate(delay.QUANTITIES)}

    monkeypatch.setattr(group, "simulate", simulate)
    grids = {"cell_rise": ([0.1, 0.2], [0.01, 0.02]), "rise_transition": ([0.1, 0.3], [0.02]),
             "cell_fall": ([0.1, 0.2], [0.01, 0.02]), "fall_transition": ([0.2], [0.01, 0.03])}
    tables = group.on_grids(grids)
    assert len(asked) == 1 and len(asked[0]) == len(set(asked[0])) == 6
    assert tables["rise_transition"].index_1 == [0.1, 0.3]
    assert tables["rise_transition"].values == [[pytest.approx(1.02 + 1)], [pytest.approx(3.02 + 1)]]
    assert tables["fall_transition"].values == [[pytest.approx(2.01 + 3), pytest.approx(2.03 + 3)]]
    del grids["cell_fall"]
    with pytest.raises(delay.DelayError, match="no grid for cell_fall"):
        group.on_grids(grids)


# a deck that ngspice stops short with "Timestep too small" runs again at a smaller maximum step

def stand_in(failures):
    """run_all in place of ngspice: each named job raises a step error as often as failures gives, and
    every other job returns settled edges whose delay is the job's maximum step."""
    from umsel.spice import Result, StepError

    calls = []

    def run(jobs, workers=None, root=None, cache=None):
        calls.append([job.name for job in jobs])
        for job in jobs:
            if failures.get(job.name, 0) > 0:
                failures[job.name] -= 1
                raise StepError("ngspice reported 'Timestep too small'", Path(f"{job.name}.sp"))
        results = []
        for job in jobs:
            step = float(job.deck.split("tran 1e-12 ")[1].split()[2])
            values = {}
            for name in job.expected:
                values[name] = 1.2 if name.startswith("settle_rise") else 0.0 if name.startswith("settle") else step
            results.append(Result(values, 1.0, cached=False))
        return results

    return run, calls


def inverter_group(tmp_path):
    arc = Arc("sg13g2_inv_1", "A", "Y", "combinational", "negative_unate", {}, ["fall", "rise"])
    setup = delay.Setup(corner=CORNER, netlists={"sg13g2_inv_1": "sg13g2_inv_1.sp"},
                        ports={"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}, preset_slew=0.0186, root=tmp_path)
    return delay.ArcGroup([arc], ["A"], setup)


def test_a_step_failure_runs_the_deck_again_at_a_smaller_step(tmp_path, monkeypatch):
    group = inverter_group(tmp_path)
    points = [(0.0186, 0.001), (2.5074, 0.3)]
    run, calls = stand_in({})
    monkeypatch.setattr(delay, "run_all", run)
    group.simulate(points)
    name = calls[0][0]
    plain = group.points[(2.5074, 0.3)]["cell_fall"]

    group = inverter_group(tmp_path)
    run, calls = stand_in({name: 1})
    monkeypatch.setattr(delay, "run_all", run)
    group.simulate(points)
    assert calls == [[name], [f"{name}_step1"]]
    assert group.stepped == [name]
    assert group.points[(2.5074, 0.3)]["cell_fall"] == pytest.approx(plain * 0.9, rel=0.02)


def test_a_deck_that_fails_at_every_step_share_fails(tmp_path, monkeypatch):
    from umsel.spice import StepError

    group = inverter_group(tmp_path)
    run, calls = stand_in({})
    monkeypatch.setattr(delay, "run_all", run)
    group.simulate([(0.0186, 0.001)])
    name = calls[0][0]

    group = inverter_group(tmp_path)
    failures = {name: 1, f"{name}_step1": 1, f"{name}_step2": 1}
    run, calls = stand_in(failures)
    monkeypatch.setattr(delay, "run_all", run)
    with pytest.raises(StepError):
        group.simulate([(0.0186, 0.001)])
    assert calls == [[name], [f"{name}_step1"], [f"{name}_step2"]]
