import pytest

from umsel import cells, delay
from umsel.cells import Arc
from umsel.delay import DelayError

CORNER = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}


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
    arc = Arc("sg13g2_dfrbp_1", "CLK", "Q", "rising_edge", "non_unate", {"RESET_B": 1}, ["rise", "fall"])
    waves, edges, _ = delay.stimulus(arc, ["CLK", "D", "RESET_B"], 2.5074, 0.3, make_setup())
    data = [float(value) for value in waves.pwl("D")]
    data_edges = list(zip(data[0::2], data[1::2]))
    starts = [float(edge["start"]) for edge in edges]
    # D reaches 1 before the first measured clock edge starts and 0 before the second
    assert data_edges[2] == (pytest.approx(data_edges[2][0]), 1.2)
    assert data_edges[2][0] < starts[0] and data_edges[4][0] < starts[1]


def test_reset_stimulus_stores_one_then_sets_the_side_state():
    arc = Arc("sg13g2_dfrbp_1", "RESET_B", "Q", "clear", "positive_unate", {"CLK": 1, "D": 0}, ["fall"])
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


def test_flipflop_arcs_cover_clock_and_reset():
    dfrbp = cells.load()["sg13g2_dfrbp_1"]
    found = {(arc.related, arc.output, arc.timing_type, arc.timing_sense) for arc in cells.arcs(dfrbp)}
    assert ("CLK", "Q", "rising_edge", "non_unate") in found
    assert ("RESET_B", "Q", "clear", "positive_unate") in found
    assert ("RESET_B", "Q_N", "preset", "negative_unate") in found
