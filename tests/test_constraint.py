import re

import pytest

from umsel import cells, constraint, grid, kit, netlist
from umsel.constraint import Check, ConstraintError
from umsel.spice import SpiceError

CORNER = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}
SIDE = (("RESET_B", 1),)


@pytest.fixture(scope="module")
def dfrbp():
    return cells.load()["sg13g2_dfrbp_1"]


@pytest.fixture(scope="module")
def converted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    ports = netlist.convert(kit.kit_cdl(), "sg13g2_dfrbp_1", folder / "sg13g2_dfrbp_1.sp")
    return folder, ports


def make_setup(converted, root):
    folder, ports = converted
    return constraint.Setup(corner=CORNER, netlists={"sg13g2_dfrbp_1": str(folder / "sg13g2_dfrbp_1.sp")},
                            ports={"sg13g2_dfrbp_1": ports}, preset_slew=0.0186, slowest_data_slew=2.5074,
                            root=root, workers=2)


def control(text):
    return text[text.index(".control"):]


# deck content

def test_hold_reference_times_the_same_output_edge_as_the_hold_search(dfrbp, converted, tmp_path):
    """Design review finding 1: the hold reference captures the old value on the searched edge."""
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "hold", "rise", SIDE)
    text, _ = constraint.deck(dfrbp, check, [(0.0186, 0.0186)], setup)
    body = control(text)
    # D rises after the clock, so the old value 0 is captured: Q falls and Q_N rises
    assert re.search(r"meas tran m_cross_q when v\(q\)=\$&half fall=1", body)
    assert re.search(r"meas tran m_cross_q_n when v\(q_n\)=\$&half rise=1", body)
    assert "(m_lvl_q lt half)" in body and "(m_lvl_q_n gt half)" in body
    # the reference moves the data ten reference delays after the clock
    assert "let off = 10 * refmax" in body


def test_setup_captures_the_new_value(dfrbp, converted, tmp_path):
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "fall", SIDE)
    body = control(constraint.deck(dfrbp, check, [(0.0186, 0.0186)], setup)[0])
    assert re.search(r"m_cross_q when v\(q\)=\$&half fall=1", body)
    assert "let off = 10 * refmax" not in body


def test_search_window_sees_a_lost_capture(dfrbp, converted, tmp_path):
    """Second review case 1: the window runs past both ramps plus ten reference delays, and the
    captured level must hold from two reference delays after the clock to the end."""
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "hold", "fall", SIDE)
    body = control(constraint.deck(dfrbp, check, [(2.5074, 2.5074)], setup)[0])
    assert "let tend = tend + 10 * refmax" in body
    assert "let safe = tc + 2 * ref_q" in body
    # hold fall captures 1: Q must not dip below 90 % of the swing up to the end
    assert "meas tran m_bot_q min v(q) from=$&safe to=$&tlast" in body
    assert "(m_bot_q gt supply - band)" in body
    assert "(m_top_q_n lt band)" in body


def test_every_loop_is_limited_by_count(dfrbp, converted, tmp_path):
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", SIDE)
    body = control(constraint.deck(dfrbp, check, [(0.0186, 0.0186)], setup)[0])
    assert f"halve ge {constraint.MAX_HALVINGS}" in body
    assert f"widen gt {constraint.MAX_WIDENINGS}" in body


# reading results

def values_for(points, status=0, value=1e-10, failing=0.9e-10):
    values = {"refstatus": 0}
    for number, _ in enumerate(points):
        values.update({f"value_{number}": value, f"failing_{number}": failing, f"runs_{number}": 2,
                       f"status_{number}": status, f"offset_{number}_1": 3e-10, f"pass_{number}_1": 1,
                       f"offset_{number}_2": 0.0, f"pass_{number}_2": 0})
    return values


def test_read_gives_nanoseconds_and_trace():
    check = Check("c", "D", "CLK", "setup", "rise", ())
    found = constraint.read(values_for([(1, 1)]), check, [(1, 1)])
    assert found[0].value == pytest.approx(0.1)
    assert found[0].trace == [(0.3, True), (0.0, False)]


@pytest.mark.parametrize("status", [1, 2, 7])
def test_a_search_that_hit_its_limit_fails(status):
    check = Check("c", "D", "CLK", "setup", "rise", ())
    with pytest.raises(ConstraintError):
        constraint.read(values_for([(1, 1)], status=status), check, [(1, 1)])


def test_a_reference_that_did_not_switch_fails():
    check = Check("c", "D", "CLK", "setup", "rise", ())
    values = values_for([(1, 1)])
    values["refstatus"] = 3
    with pytest.raises(ConstraintError):
        constraint.read(values, check, [(1, 1)])


def test_a_missing_figure_fails():
    check = Check("c", "D", "CLK", "setup", "rise", ())
    values = values_for([(1, 1)])
    del values["value_0"]
    with pytest.raises(KeyError):
        constraint.read(values, check, [(1, 1)])


def test_failing_end_above_passing_end_fails():
    check = Check("c", "D", "CLK", "setup", "rise", ())
    with pytest.raises(ConstraintError):
        constraint.read(values_for([(1, 1)], value=1e-10, failing=2e-10), check, [(1, 1)])


# fold over side states

@pytest.mark.parametrize("order", [0, 1])
def test_fold_takes_the_elementwise_maximum_in_both_orders(order):
    first = grid.Refined([0.1, 0.2], [0.1, 0.2], [[0.1, 0.5], [0.3, 0.2]])
    second = grid.Refined([0.1, 0.2], [0.1, 0.2], [[0.2, 0.4], [0.1, 0.6]])
    tables = {"a": first, "b": second} if order == 0 else {"b": second, "a": first}
    folded, origin = constraint.fold(tables)
    assert folded.values == [[0.2, 0.5], [0.3, 0.6]]
    assert origin == [["b", "a"], ["a", "b"]]


def test_fold_refuses_different_grids_and_nothing():
    first = grid.Refined([0.1, 0.2], [0.1, 0.2], [[0.1, 0.5], [0.3, 0.2]])
    second = grid.Refined([0.1, 0.3], [0.1, 0.2], [[0.1, 0.5], [0.3, 0.2]])
    with pytest.raises(ConstraintError):
        constraint.fold({"a": first, "b": second})
    with pytest.raises(ConstraintError):
        constraint.fold({})


def test_snake_order_keeps_neighbours_together():
    points = [(x, y) for x in (1, 2) for y in (3, 4, 5)]
    assert constraint.order(points) == [(1, 3), (1, 4), (1, 5), (2, 5), (2, 4), (2, 3)]


# simulations

@pytest.mark.spice
def test_a_bracket_end_that_does_not_capture_is_an_outcome(dfrbp, converted, tmp_path):
    """Design review finding 6: at (18.6 ps, 18.6 ps) the 0 ps end does not capture; the search goes on."""
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", SIDE)
    search = constraint.Table(dfrbp, check, setup).simulate([(0.0186, 0.0186)], neighbour=False)[0]
    assert (0.0, False) in search.trace
    assert search.failing < search.value
    assert search.value - search.failing <= 1e-4 + 1e-9
    assert 0.05 < search.value < 0.3


@pytest.mark.spice
def test_a_reference_whose_output_never_switches_is_an_error(dfrbp, converted, tmp_path):
    """Design review finding 6: a failed meas where a capture was expected raises, never a default."""
    setup = make_setup(converted, tmp_path)
    # with RESET_B low the flop is held clear, so the reference capture of a 1 never happens
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", (("RESET_B", 0),))
    with pytest.raises(SpiceError):
        constraint.Table(dfrbp, check, setup).simulate([(0.0186, 0.0186)], neighbour=False)


@pytest.mark.spice
def test_unequal_outputs_in_both_orders_give_the_worse_answer(dfrbp, converted, tmp_path, monkeypatch):
    """The search passes only when every output passes, whatever their order."""
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "fall", SIDE)
    point = [(0.0186, 0.0186)]
    original = constraint.observed
    answers = {}
    for name, pick in {"q": ["Q"], "q_n": ["Q_N"], "both": ["Q", "Q_N"], "swapped": ["Q_N", "Q"]}.items():
        def observed(cell, check, pick=pick):
            outputs = {out["name"]: out for out in original(cell, check)}
            return [outputs[pin] for pin in pick]
        monkeypatch.setattr(constraint, "observed", observed)
        answers[name] = constraint.Table(dfrbp, check, setup).simulate(point, neighbour=False)[0].value
    monkeypatch.setattr(constraint, "observed", original)
    assert answers["q"] != pytest.approx(answers["q_n"], abs=0.5e-3)
    assert answers["both"] == pytest.approx(max(answers["q"], answers["q_n"]), abs=0.15e-3)
    assert answers["swapped"] == pytest.approx(answers["both"], abs=0.15e-3)


@pytest.mark.parametrize("trace, expected", [
    ([(0.3, True), (0.0, False), (0.15, True)], (0.3, 0.0)),
    ([(0.3, True), (0.0, True), (-0.3, False), (-0.15, True)], (0.0, -0.3)),
    ([(0.3, False), (0.6, False), (1.2, True), (0.9, False)], (1.2, 0.6)),
])
def test_first_bracket_is_the_bracket_when_it_closed(trace, expected):
    assert constraint.first_bracket(trace, width=1.0) == expected


def test_nelder_mead_bracket_is_the_first_one_of_50_ps_or_less():
    trace = [(0.3, False), (0.6, True), (0.45, True), (0.375, True), (0.3375, False), (0.35625, True)]
    # 300 ps, 150 ps, 75 ps wide, then 37.5 ps once 337.5 ps fails
    assert constraint.first_bracket(trace) == (0.375, 0.3375)
    # a narrow first bracket from a neighbour is taken as it is
    assert constraint.first_bracket([(0.13, True), (0.12, False)]) == (0.13, 0.12)


@pytest.mark.parametrize("trace", [[], [(0.3, True), (0.0, True)], [(0.3, False)],
                                   [(0.3, True), (0.0, False)]])
def test_a_search_that_never_closed_has_no_first_bracket(trace):
    with pytest.raises(ConstraintError):
        constraint.first_bracket(trace)


# pass-fail point, sweep and Nelder-Mead

def fake_table(dfrbp, converted, tmp_path, monkeypatch, pushout, pass_fail):
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", SIDE)
    table = constraint.Table(dfrbp, check, setup)
    table.points[(0.0186, 0.0186)] = constraint.Search(pushout, pushout - 1e-4, 3, [(0.3, True), (0.0, False)])
    table.refs[0.0186] = {"q": 1.8e-10, "q_n": 1.4e-10}

    class Result:
        values, seconds, cached = {}, 0.0, False

    monkeypatch.setattr(constraint, "run_all", lambda jobs, **_: [Result()])
    monkeypatch.setattr(constraint, "read", lambda values, check, points: [
        constraint.Search(pass_fail, pass_fail - 1e-4, 5, [])])
    return table


@pytest.mark.parametrize("pushout, pass_fail, wrong", [(0.12, 0.09, False), (0.09, 0.12, True),
                                                      (0.12, 0.12005, False), (0.12, 0.1202, True)])
def test_pass_fail_point_must_not_lie_above_the_pushout_point(dfrbp, converted, tmp_path, monkeypatch,
                                                              pushout, pass_fail, wrong):
    table = fake_table(dfrbp, converted, tmp_path, monkeypatch, pushout, pass_fail)
    if wrong:
        with pytest.raises(ConstraintError, match="above the pushout"):
            table.pass_fail((0.0186, 0.0186))
    else:
        assert table.pass_fail((0.0186, 0.0186)).value == pass_fail


def test_sweep_of_a_deck_that_errors_names_the_deck(dfrbp, converted, tmp_path, monkeypatch):
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", SIDE)
    table = constraint.Table(dfrbp, check, setup)
    table.refs[0.0186] = {"q": 1.8e-10, "q_n": 1.4e-10}
    original = constraint.deck

    def broken(*arguments, **keywords):
        text, expected = original(*arguments, **keywords)
        return text.replace("tran 1e-12", "tran -1e-12", 1), expected

    monkeypatch.setattr(constraint, "deck", broken)
    with pytest.raises(SpiceError, match=r"sweep_sweep_sg13g2_dfrbp_1_D_setup_rise_RESET_B1_\w+\.sp"):
        table.sweep((0.0186, 0.0186), [0.3])


@pytest.mark.spice
def test_sweep_reports_a_step_that_does_not_capture(dfrbp, converted, tmp_path):
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", SIDE)
    steps = constraint.Table(dfrbp, check, setup).sweep((0.0186, 0.0186), [0.3, 0.0])
    assert steps[0].captured and steps[0].passed
    assert 0.1 < steps[0].delays["Q"] < 0.3 and 0.1 < steps[0].delays["Q_N"] < 0.3
    # at 0 ps the new value is not captured: no crossing to time, so no delay, and no error
    assert not steps[1].captured and not steps[1].passed and steps[1].delays == {}
    assert steps[1].shares["Q"] < 0.1


@pytest.mark.spice
def test_nelder_mead_agrees_with_the_bisection_at_the_slow_data_corner(dfrbp, converted, tmp_path):
    """Design review finding 4: setup fall at (2.5074 ns, 18.6 ps), pushout near 630 ps."""
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "fall", SIDE)
    table = constraint.Table(dfrbp, check, setup)
    point = (2.5074, 0.0186)
    search = table.simulate([point], neighbour=False)[0]
    result, start, step = table.nelder_mead(point)
    assert start > search.value > start - 4 * step
    assert result.counted, result.message
    assert abs(result.value - search.value) <= 5e-4
    assert result.agrees


@pytest.mark.parametrize("data_slew, clock_slew, step", [(0.5, 0.5, 10e-12), (0.4999, 2.5, 5e-12),
                                                         (2.5, 0.4999, 5e-12), (0.0186, 0.0186, 5e-12)])
def test_larger_step_only_where_both_edges_are_slow(converted, tmp_path, data_slew, clock_slew, step):
    setup = make_setup(converted, tmp_path)
    assert constraint.max_step(data_slew, clock_slew, setup) == pytest.approx(step)
    setup.step_scale = 0.25
    assert constraint.max_step(data_slew, clock_slew, setup) == pytest.approx(step / 4)


@pytest.mark.parametrize("value, rerun, fails", [
    (0.2, 0.2 + 0.00199, False), (0.2, 0.2 + 0.00201, True),        # 1 % of 200 ps
    (0.2, 0.2 - 0.00201, True),
    (-0.03, -0.03 + 0.00049, False), (-0.03, -0.03 - 0.00051, True),  # the 0.5 ps floor
])
def test_table_fails_when_the_tighter_rerun_moves_past_the_bound(dfrbp, converted, tmp_path, monkeypatch,
                                                                  value, rerun, fails):
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "hold", "rise", SIDE)
    table = constraint.Table(dfrbp, check, setup)
    table.points[(0.0186, 0.0186)] = constraint.Search(value, value - 1e-4, 9, [])
    monkeypatch.setattr(table, "rerun", lambda point: rerun)
    if fails:
        with pytest.raises(ConstraintError, match="tighter rerun moved"):
            table.convergence((0.0186, 0.0186))
    else:
        assert table.convergence((0.0186, 0.0186)).ok
