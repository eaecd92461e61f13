import dataclasses
import re

import pytest
from side_by_side import side_by_side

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


def make_setup(converted, root, cache=None):
    folder, ports = converted
    return constraint.Setup(corner=CORNER, netlists={"sg13g2_dfrbp_1": str(folder / "sg13g2_dfrbp_1.sp")},
                            ports={"sg13g2_dfrbp_1": ports}, preset_slew=0.0186, slowest_data_slew=2.5074,
                            root=root, workers=2, cache=cache)


def control(text):
    return text[text.index(".control"):]


# the module's searches that hold one core each and need nothing from one another, run two at a
# time; the searches of later tests that run the same decks take their results from the cache

POINT = (0.0186, 0.0186)
SLOW_DATA = (2.5074, 0.0186)
# the outputs that a setup fall search judges, and their order
PICKS = {"q": ["Q"], "q_n": ["Q_N"], "both": ["Q", "Q_N"], "swapped": ["Q_N", "Q"]}


@pytest.fixture(scope="module")
def searched(dfrbp, converted, tmp_path_factory, spice_cache):
    """Nelder-Mead at SLOW_DATA after its search, the setup rise search at POINT, and the setup fall
    answer at POINT of each pick of outputs, each on one core and two at a time."""
    root = tmp_path_factory.mktemp("searched")

    def table(name, kind, edge, cell=dfrbp):
        check = Check("sg13g2_dfrbp_1", "D", "CLK", kind, edge, SIDE)
        return constraint.Table(cell, check, make_setup(converted, root / name, spice_cache))

    def nelder_mead():
        slow = table("nelder_mead", "setup", "fall")
        search = slow.simulate([SLOW_DATA], neighbour=False)[0]
        return search, *slow.nelder_mead(SLOW_DATA)

    def setup_rise():
        fast = table("setup_rise", "setup", "rise")
        return fast, fast.simulate([POINT], neighbour=False)[0]

    def judged(pick):
        # a cell of these outputs alone is judged on them alone, in this order
        return lambda: table(f"pick_{'_'.join(pick)}", "setup", "fall",
                             dataclasses.replace(dfrbp, outputs=pick)).simulate([POINT], neighbour=False)[0].value

    return side_by_side({"nelder_mead": nelder_mead, "setup_rise": setup_rise,
                         **{name: judged(pick) for name, pick in PICKS.items()}})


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
                       f"status_{number}": status, f"held_{number}": 0,
                       f"offset_{number}_1": 3e-10, f"pass_{number}_1": 1,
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
def test_a_bracket_end_that_does_not_capture_is_an_outcome(setup_rise):
    """Design review finding 6: at (18.6 ps, 18.6 ps) the 0 ps end does not capture; the search goes on."""
    # setup rise at (0.0186, 0.0186), searched from the study's bracket
    _, search = setup_rise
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
def test_unequal_outputs_in_both_orders_give_the_worse_answer(dfrbp, searched):
    """The search passes only when every output passes, whatever their order."""
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "fall", SIDE)
    outputs = {out["name"]: out for out in constraint.observed(dfrbp, check)}
    answers = {}
    for name, pick in PICKS.items():
        # the searched cell judges the picked outputs of the flip-flop alone, in the picked order
        assert constraint.observed(dataclasses.replace(dfrbp, outputs=pick), check) == [outputs[pin] for pin in pick]
        answers[name] = searched[name].result()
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
def test_sweep_reports_a_step_that_does_not_capture(dfrbp, converted, tmp_path, spice_cache):
    setup = make_setup(converted, tmp_path, spice_cache)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", SIDE)
    steps = constraint.Table(dfrbp, check, setup).sweep((0.0186, 0.0186), [0.3, 0.0])
    assert steps[0].captured and steps[0].passed
    assert 0.1 < steps[0].delays["Q"] < 0.3 and 0.1 < steps[0].delays["Q_N"] < 0.3
    # at 0 ps the new value is not captured: no crossing to time, so no delay, and no error
    assert not steps[1].captured and not steps[1].passed and steps[1].delays == {}
    assert steps[1].shares["Q"] < 0.1


@pytest.mark.spice
def test_nelder_mead_agrees_with_the_bisection_at_the_slow_data_corner(searched):
    """Design review finding 4: setup fall at (2.5074 ns, 18.6 ps), pushout near 630 ps."""
    # the search and Nelder-Mead of the fixture's table at SLOW_DATA
    search, result, start, step = searched["nelder_mead"].result()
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


# the guess for a search

def plane(x, y):
    # the four corners of [0, 2] x [0, 2] all differ
    return 0.1 + 0.2 * x + 0.3 * y


def parabola_in_x(x, y):
    return 0.1 + 0.05 * x * x + 0.3 * y + 0.01 * x * y


GRID = [0.0, 1.0, 2.0]


def known_of(function):
    return {(x, y): function(x, y) for x in GRID for y in GRID}


def test_guess_off_the_grid_in_both_axes_is_linear():
    # no grid line runs through (1.5, 0.5), so the triangulation gives the plane exactly
    assert constraint.interpolate(known_of(plane), (1.5, 0.5)) == pytest.approx(plane(1.5, 0.5))


@pytest.mark.parametrize("point", [(1.5, 2.0), (1.5, 0.0), (0.5, 1.0)])
def test_guess_on_a_grid_line_follows_the_curve_in_the_last_interval(point):
    # a cubic through the line's answers is exact for a parabola, where bilinear would miss
    found = constraint.interpolate(known_of(parabola_in_x), point)
    assert found == pytest.approx(parabola_in_x(*point), abs=1e-12)
    assert abs(grid.bilinear(GRID, GRID, [[parabola_in_x(x, y) for y in GRID] for x in GRID], *point)
               - parabola_in_x(*point)) > 1e-3


def test_guess_corrects_by_the_residual_on_the_crossing_line():
    # a new row x = 1.5 with one answer at y = 0: the column estimates at y = 1 and 2 take its offset
    known = known_of(parabola_in_x)
    bump = 0.004
    known[(1.5, 0.0)] = parabola_in_x(1.5, 0.0) + bump
    assert constraint.interpolate(known, (1.5, 2.0)) == pytest.approx(parabola_in_x(1.5, 2.0) + bump, abs=1e-12)


@pytest.mark.parametrize("near, far", [(0.004, 0.001), (0.001, 0.004)])
def test_guess_takes_the_residual_of_the_nearest_crossing_line_below(near, far):
    # rows x = 0, 1, 2 of the plane at y = 0, 1 and 3, and a new column x = 1.5 with answers at
    # y = 0 (residual `far`) and y = 1 (residual `near`), both below the point (1.5, 3). Along the
    # row y = 3 the cubic gives the plane exactly, 0.1 + 0.2 * 1.5 + 0.3 * 3 = 1.3, and no crossing
    # line lies above, so the guess is 1.3 plus the residual at y = 1: 1.304 or 1.301.
    # The column x = 1.5 has no answer around y = 3, so only the row makes a guess.
    known = {(x, y): plane(x, y) for x in GRID for y in (0.0, 1.0, 3.0)}
    known[(1.5, 0.0)] = plane(1.5, 0.0) + far
    known[(1.5, 1.0)] = plane(1.5, 1.0) + near
    assert constraint.interpolate(known, (1.5, 3.0)) == pytest.approx(1.3 + near, abs=1e-12)


def test_no_guess_from_too_few_answers_or_outside_them():
    assert constraint.interpolate({(0.0, 0.0): 0.1, (1.0, 0.0): 0.2, (0.0, 1.0): 0.3}, (0.5, 0.5)) is None
    assert constraint.interpolate(known_of(plane), (3.0, 3.0)) is None


# guesses, seeds and windows in the deck

def test_a_guess_renders_the_step_out_phase(dfrbp, converted, tmp_path):
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", SIDE)
    text, expected = constraint.deck(dfrbp, check, [(0.0186, 0.0186)], setup,
                                     guesses={(0.0186, 0.0186): (0.125684, 0.1e-12)})
    body = control(text)
    assert "let lo = 1.25684e-10" in body and "let hi = 1.25684e-10" in body
    assert "let width = 1e-13" in body
    assert f"let phase = {constraint.PHASES['guess']}" in body
    assert "held_0" in expected


def test_a_window_renders_both_ends_and_the_end_to_run_first(dfrbp, converted, tmp_path):
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", SIDE)
    body = control(constraint.deck(dfrbp, check, [(0.0186, 0.0186)], setup,
                                   windows={(0.0186, 0.0186): (0.12, 0.13, 0.5e-12, "window_high")})[0])
    assert "let lo = 1.2e-10" in body and "let hi = 1.3e-10" in body
    assert f"let phase = {constraint.PHASES['window_high']}" in body


@pytest.mark.parametrize("held", [2, 0.5])
def test_a_garbled_held_flag_fails(held):
    check = Check("c", "D", "CLK", "setup", "rise", ())
    values = values_for([(1, 1)])
    values["held_0"] = held
    with pytest.raises(ConstraintError, match="held flag"):
        constraint.read(values, check, [(1, 1)])


def test_a_missing_held_flag_fails():
    check = Check("c", "D", "CLK", "setup", "rise", ())
    values = values_for([(1, 1)])
    del values["held_0"]
    with pytest.raises(KeyError):
        constraint.read(values, check, [(1, 1)])


def judged_table(dfrbp, converted, tmp_path, monkeypatch, outcomes):
    """A table whose probe searches return the given (value, held) by point, without ngspice."""
    setup = make_setup(converted, tmp_path)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", SIDE)
    table = constraint.Table(dfrbp, check, setup)
    table.refs = {0.0186: {"q": 1.8e-10, "q_n": 1.4e-10}, 2.5074: {"q": 1.8e-10, "q_n": 1.4e-10}}
    seen = []

    class Result:
        def __init__(self, values):
            self.values, self.seconds, self.cached = values, 0.0, False

    def run_all(jobs, **_):
        return [Result(job) for job in jobs]

    def read(values, check, points):
        seen.extend(points)
        return [constraint.Search(outcomes[point][0], outcomes[point][0] - 1e-4, 2, [], outcomes[point][1])
                for point in points]

    monkeypatch.setattr(constraint, "run_all", run_all)
    monkeypatch.setattr(constraint, "read", read)
    return table, seen


def test_judged_windows_give_their_side(dfrbp, converted, tmp_path, monkeypatch):
    outcomes = {(0.1, 0.0186): (0.13, True), (0.2, 0.0186): (0.1301, False), (0.3, 0.0186): (0.12, False)}
    table, seen = judged_table(dfrbp, converted, tmp_path, monkeypatch, outcomes)
    verdicts = table.judge([(0.1, 0.0186, 0.12, 0.13), (0.2, 0.0186, 0.12, 0.13), (0.3, 0.0186, 0.12, 0.13)])
    assert verdicts == [0, 1, -1]
    # a window that held keeps no value; one that missed joins the points
    assert (0.1, 0.0186) in table.held and (0.1, 0.0186) not in table.points
    assert (0.2, 0.0186) in table.points and (0.3, 0.0186) in table.points
    # and none is searched twice
    table.judge([(0.1, 0.0186, 0.12, 0.13), (0.2, 0.0186, 0.12, 0.13)])
    assert len(seen) == 3


def seeded_recheck(dfrbp, converted, tmp_path, monkeypatch, probe_value):
    # a 2 x 1 grid of 0.10 and 0.30 ns, so the probe at the middle interpolates to 0.20 ns
    outcomes = {(0.0186, 0.0186): (0.10, False), (2.5074, 0.0186): (0.30, False),
                (1.263, 0.0186): (probe_value, abs(probe_value - 0.2) < 0.003)}
    table, seen = judged_table(dfrbp, converted, tmp_path, monkeypatch, outcomes)
    table.seed = {(0.0186, 0.0186): 0.10, (2.5074, 0.0186): 0.30}
    return table.refined([0.0186, 2.5074], [0.0186], probes=[(1.263, 0.0186, 1), (2.5074, 0.0186, 1)]), seen


def test_a_seeded_table_keeps_its_grid_and_adds_no_point(dfrbp, converted, tmp_path, monkeypatch):
    """Design review finding 10: a seeded run has exactly the seed's index."""
    refined, seen = seeded_recheck(dfrbp, converted, tmp_path, monkeypatch, 0.2)
    assert refined.index_1 == [0.0186, 2.5074] and refined.index_2 == [0.0186]
    assert refined.values == [[0.10], [0.30]]
    # the probe that joined the grid is not judged again
    assert [(probe.x, probe.y) for probe in refined.probes] == [(1.263, 0.0186)]
    assert (2.5074, 0.0186) in seen and seen.count((2.5074, 0.0186)) == 1


@pytest.mark.parametrize("probe_value", [0.2 + 0.0031, 0.2 - 0.0031])
def test_a_seeded_table_whose_stored_probe_misses_fails_naming_the_interval(dfrbp, converted, tmp_path,
                                                                          monkeypatch, probe_value):
    with pytest.raises(ConstraintError, match=r"index_1 interval \[0\.0186, 2\.5074\] at index_2 = 0\.0186"):
        seeded_recheck(dfrbp, converted, tmp_path, monkeypatch, probe_value)


def test_a_stored_probe_without_an_axis_fails(dfrbp, converted, tmp_path, monkeypatch):
    table, _ = judged_table(dfrbp, converted, tmp_path, monkeypatch, {})
    with pytest.raises(ConstraintError, match="no axis"):
        table.recheck([0.0186, 2.5074], [0.0186], [[0.1], [0.3]], [(1.263, 0.0186, 3)])


@pytest.mark.parametrize("value, on", [(0.0224888, True), (0.02248875, True), (0.0225, False),
                                       (0.02248875 + 2.2e-7, True), (0.02248875 + 2.3e-7, False),
                                       (0.02248875 - 2.3e-7, False)])
def test_a_written_coordinate_is_on_the_grid_to_six_digits(value, on):
    assert constraint.on_grid(value, [0.0186, 0.02248875, 0.0263775]) == on


# the step-out search on the kit, at the fastest corner, where a run is cheapest

@pytest.fixture(scope="module")
def setup_rise(searched):
    """The setup rise table at POINT, searched once from the study's bracket."""
    return searched["setup_rise"].result()


def search_from(setup_rise, dfrbp, start, first_step, root):
    table, _ = setup_rise
    setup = dataclasses.replace(table.setup, root=root, runs=[])
    fresh = constraint.Table(dfrbp, table.check, setup, seed={POINT: start}, seed_step=first_step)
    fresh.refs = table.refs
    return fresh.simulate([POINT], tag=f"_from_{start:.6f}_{first_step:g}")[0]


GUESS_OFFSETS = [2e-3, -2e-3]
SEED_OFFSETS = [0.3e-3, -0.3e-3]
# 12 doublings of 0.001 ps reach about 8 ps, and the answer lies 200 ps above the start
NEVER_CHANGES = (-0.2, 1e-15)


def probe_misses(setup_rise, dfrbp, root):
    # a grid of the two ends of the data slew axis: the probe at 1.263 ns lies tens of ps off
    # their straight line, as the refined tables show, so its window cannot hold
    table, answer = setup_rise
    setup = dataclasses.replace(table.setup, root=root, runs=[])
    seeded = constraint.Table(dfrbp, table.check, setup, seed={POINT: answer.value, (2.5074, 0.0186): 0.5764})
    seeded.refs = table.refs
    return seeded.refined([0.0186, 2.5074], [0.0186], probes=[(1.263, 0.0186, 1)])


@pytest.fixture(scope="module")
def from_answer(setup_rise, dfrbp, tmp_path_factory):
    """The runs of the tests below, each on one core, two at a time: the seeded table whose stored
    probe misses, and the searches by the offset of their start from the setup rise answer (ns) and
    their first step (s)."""
    root = tmp_path_factory.mktemp("from_answer")
    _, answer = setup_rise
    starts = [(0.0, constraint.SEED_STEP), (0.0, constraint.GUESS_STEP), NEVER_CHANGES]
    starts += [(offset, constraint.GUESS_STEP) for offset in GUESS_OFFSETS]
    starts += [(offset, constraint.SEED_STEP) for offset in SEED_OFFSETS]
    work = {"probe_misses": lambda: probe_misses(setup_rise, dfrbp, root / "probe_misses")}
    work.update({(offset, step): lambda offset=offset, step=step, number=number: search_from(
        setup_rise, dfrbp, answer.value + offset, step, root / str(number))
        for number, (offset, step) in enumerate(starts)})
    return side_by_side(work)


@pytest.mark.spice
def test_a_seed_that_still_holds_costs_two_runs(setup_rise, from_answer):
    _, answer = setup_rise
    found = from_answer[(0.0, constraint.SEED_STEP)].result()
    assert found.runs == 2
    assert found.value == pytest.approx(answer.value, abs=1e-6)
    assert found.value - found.failing <= constraint.CLOSED_WIDTH / constraint.NS


@pytest.mark.spice
def test_a_guess_at_the_answer_closes_in_a_few_runs(setup_rise, from_answer):
    _, answer = setup_rise
    found = from_answer[(0.0, constraint.GUESS_STEP)].result()
    assert found.runs <= 4
    assert abs(found.value - answer.value) <= 1e-4 + 1e-9


@pytest.mark.spice
@pytest.mark.parametrize("offset", GUESS_OFFSETS)
def test_a_guess_off_by_more_than_the_first_step_steps_out_and_closes(setup_rise, from_answer, offset):
    _, answer = setup_rise
    found = from_answer[(offset, constraint.GUESS_STEP)].result()
    # the first run is on the wrong side of the answer, the next ones walk towards it
    first, passed = found.trace[0]
    assert first == pytest.approx(answer.value + offset, abs=1e-6)
    assert passed == (offset > 0)
    assert abs(found.value - answer.value) <= 1e-4 + 1e-9
    assert found.value - found.failing <= constraint.CLOSED_WIDTH / constraint.NS


@pytest.mark.spice
@pytest.mark.parametrize("offset", SEED_OFFSETS)
def test_a_seed_off_by_a_third_of_a_ps_ends_at_the_unseeded_answer(setup_rise, from_answer, offset):
    _, answer = setup_rise
    found = from_answer[(offset, constraint.SEED_STEP)].result()
    assert abs(found.value - answer.value) <= 1e-4 + 1e-9


@pytest.mark.spice
def test_a_verdict_that_never_changes_fails_naming_the_point(from_answer):
    # the search from 200 ps below the answer with a first step of 0.001 ps
    with pytest.raises(ConstraintError, match=r"at \(0\.0186, 0\.0186\): verdict did not change in 12 widenings"):
        from_answer[NEVER_CHANGES].result()


@pytest.mark.spice
def test_a_seeded_run_whose_stored_probe_now_misses_fails_naming_the_interval(from_answer):
    # the seeded table of probe_misses, refined on the two ends of the data slew axis
    with pytest.raises(ConstraintError, match=r"index_1 interval \[0\.0186, 2\.5074\] at index_2 = 0\.0186"):
        from_answer["probe_misses"].result()


@pytest.mark.spice
def test_a_cell_with_one_stored_output_gets_the_setup_of_the_q_side(dfrbp, converted, tmp_path, monkeypatch,
                                                                   spice_cache):
    """A Q-only cell (as sg13g2_dfrbpq_1) runs its references, criterion and fold on Q alone, and so
    finds what the two-output search finds when it judges Q alone; Q_N alone finds another answer."""
    setup = make_setup(converted, tmp_path, spice_cache)
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "fall", SIDE)
    single = dataclasses.replace(dfrbp, outputs=["Q"], function={"Q": "IQ"})
    alone = constraint.Table(single, check, setup).simulate([POINT], neighbour=False)[0].value

    original = constraint.observed
    sides = {}
    for pin in ("Q", "Q_N"):
        monkeypatch.setattr(constraint, "observed",
                            lambda cell, check, pin=pin: [out for out in original(cell, check) if out["name"] == pin])
        sides[pin] = constraint.Table(dfrbp, check, setup).simulate([POINT], neighbour=False, tag=f"_{pin}")[0].value
    monkeypatch.setattr(constraint, "observed", original)
    assert [out["name"] for out in constraint.observed(single, check)] == ["Q"]
    assert alone == pytest.approx(sides["Q"], abs=constraint.RESOLUTION / constraint.NS + 1e-9)
    assert abs(alone - sides["Q_N"]) > 0.5e-3


# the value an edge captures through a side state

@pytest.mark.parametrize("side, kind, edge, expected", [
    ((("D", 1), ("RESET_B", 1), ("SCD", 0), ("SET_B", 1)), "setup", "rise", 0),
    ((("D", 0), ("RESET_B", 1), ("SCD", 1), ("SET_B", 1)), "setup", "rise", 1),
    ((("D", 1), ("RESET_B", 1), ("SCD", 0), ("SET_B", 1)), "hold", "rise", 1),
    ((("D", 0), ("RESET_B", 1), ("SCD", 1), ("SET_B", 1)), "setup", "fall", 0),
])
def test_a_scan_enable_captures_the_input_it_selects(side, kind, edge, expected):
    scan = cells.load()["sg13g2_sdfbbp_1"]
    check = Check("sg13g2_sdfbbp_1", "SCE", "CLK", kind, edge, side)
    assert constraint.captured(scan, check) == expected
    finals = {out["name"]: out["final"] for out in constraint.observed(scan, check)}
    assert finals == {"Q": expected, "Q_N": 1 - expected}


@pytest.mark.parametrize("kind, edge, expected", [("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 0),
                                                  ("hold", "fall", 1)])
def test_a_plain_data_pin_captures_its_own_level(dfrbp, kind, edge, expected):
    assert constraint.captured(dfrbp, Check("sg13g2_dfrbp_1", "D", "CLK", kind, edge, SIDE)) == expected


# a steady share that steps across its target

def stepped(monkeypatch, passing, failing, kind="hold", edge="rise"):
    gate = cells.load()["sg13g2_slgcp_1"]
    check = Check("sg13g2_slgcp_1", "GATE", "CLK", kind, edge, (("SCE", 0),))
    table = constraint.Table(gate, check, None)
    table.points[(0.0186, 0.0186)] = constraint.Search(-0.05, -0.0501, 10, [])
    runs = []

    def sweep(point, offsets, tag=""):
        runs.append(offsets)
        return [constraint.SweepStep(offset, share >= 0.9, True, {"GCLK": share}, {})
                for offset, share in zip(offsets, (passing, failing))]

    monkeypatch.setattr(table, "sweep", sweep)
    return table.step((0.0186, 0.0186)), runs


@pytest.mark.parametrize("passing, failing, found", [
    (0.997, 0.0, True), (0.997, 0.5, True), (0.997, 0.5001, False), (0.8999, 0.0, False), (0.9, 0.5, True)])
def test_a_step_needs_the_passing_end_at_the_target_and_the_failing_end_well_below(monkeypatch, passing, failing,
                                                                                 found):
    jump, runs = stepped(monkeypatch, passing, failing)
    assert runs == [[-0.05, -0.0501]]
    assert (jump == (passing, failing)) if found else jump is None


def test_a_transition_table_is_never_a_step_and_runs_nothing(monkeypatch):
    jump, runs = stepped(monkeypatch, 0.997, 0.0, kind="setup")
    assert jump is None and runs == []
