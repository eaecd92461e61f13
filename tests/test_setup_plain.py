from pathlib import Path

import pytest

import setup_plain
from setup_plain import PlainSetupError, agree, bisect, judge, library_constraint, parse, render

CASES = Path(__file__).parent / "cases" / "setup_plain"
SMALL_LIB = CASES / "small.lib"
LIBRARY = Path(__file__).parent.parent / "liberty" / "umsel_tt.lib"
VDD = setup_plain.VDD
REFERENCE = (180.0, 140.0)


def threshold(edge, calls=None):
    def passes(offset):
        if calls is not None:
            calls.append(offset)
        return offset >= edge
    return passes


# bisection

def test_bisect_lands_just_above_the_edge():
    result = bisect(threshold(37.3))
    assert 37.3 <= result <= 37.4


def test_bisect_moves_down_when_zero_passes():
    calls = []
    result = bisect(threshold(-412.6, calls))
    assert -412.6 <= result <= -412.5
    assert -300.0 in calls and -600.0 in calls


def test_bisect_edge_at_the_upper_end_passes():
    assert 299.9 <= bisect(threshold(300.0)) <= 300.0


def test_bisect_edge_just_past_the_upper_end_fails():
    with pytest.raises(PlainSetupError, match="300 ps does not pass"):
        bisect(threshold(300.05))


def test_bisect_never_passing_fails_after_one_call():
    calls = []
    with pytest.raises(PlainSetupError, match="does not pass"):
        bisect(lambda offset: calls.append(offset) or False)
    assert len(calls) == 1


def test_bisect_always_passing_fails_after_bounded_calls():
    calls = []
    with pytest.raises(PlainSetupError, match="no failing offset"):
        bisect(lambda offset: calls.append(offset) or True, max_moves=10)
    assert len(calls) == 12


# judging a trial

def run_values(q_delay=150.0, qn_delay=120.0, q_end=VDD, qn_end=0.0):
    clock = setup_plain.CLOCK_MID * 1e-12
    return {
        "q_stored": 0.0, "qn_stored": VDD, "t_clock": clock,
        "t_q": None if q_delay is None else clock + q_delay * 1e-12,
        "t_qn": None if qn_delay is None else clock + qn_delay * 1e-12,
        "q_end": q_end, "qn_end": qn_end,
    }


def test_judge_passes_a_clean_capture():
    assert judge(run_values(), REFERENCE)


@pytest.mark.parametrize("factor, expected", [(1.0999, True), (1.1001, False)])
def test_judge_delay_limit_on_q(factor, expected):
    assert judge(run_values(q_delay=factor * REFERENCE[0]), REFERENCE) is expected


@pytest.mark.parametrize("factor, expected", [(1.0999, True), (1.1001, False)])
def test_judge_delay_limit_on_q_n(factor, expected):
    assert judge(run_values(qn_delay=factor * REFERENCE[1]), REFERENCE) is expected


@pytest.mark.parametrize("late", ["q", "q_n"])
def test_judge_one_late_output_fails_either_way(late):
    q_delay = 1.2 * REFERENCE[0] if late == "q" else 100.0
    qn_delay = 1.2 * REFERENCE[1] if late == "q_n" else 100.0
    assert not judge(run_values(q_delay=q_delay, qn_delay=qn_delay), REFERENCE)


@pytest.mark.parametrize("missing", ["q", "q_n"])
def test_judge_output_that_never_crossed_fails(missing):
    values = run_values(q_delay=None if missing == "q" else 150.0, qn_delay=None if missing == "q_n" else 120.0)
    assert not judge(values, REFERENCE)


@pytest.mark.parametrize("level, expected", [(0.9001, True), (0.8999, False)])
def test_judge_final_level_on_q(level, expected):
    assert judge(run_values(q_end=level * VDD), REFERENCE) is expected


@pytest.mark.parametrize("level, expected", [(0.0999, True), (0.1001, False)])
def test_judge_final_level_on_q_n(level, expected):
    assert judge(run_values(qn_end=level * VDD), REFERENCE) is expected


def test_misplaced_clock_edge_raises():
    values = run_values()
    values["t_clock"] += 2e-12
    with pytest.raises(PlainSetupError, match="CLK crossed 50 %"):
        judge(values, REFERENCE)


def test_failed_store_raises():
    values = run_values()
    values["q_stored"] = 0.5 * VDD
    with pytest.raises(PlainSetupError, match="did not leave Q low"):
        setup_plain.check_stored(values, "deck")


# ngspice output

GOOD_OUTPUT = """\
  Measurements for Transient Analysis

q_stored            =  5.484783e-08
qn_stored           =  1.200000e+00
t_clock             =   2.00000e-09
t_q                 =   2.17890e-09
t_qn                =   2.13650e-09
q_end               =  1.200000e+00
qn_end              =  5.747885e-08
Total analysis time (seconds) = 0.62
"""

NO_CROSSING = """\
  Measurements for Transient Analysis

Error: measure  t_q  when(WHEN) : out of interval
 .meas tran t_q when v(q)=0.6 rise=1 td=1984.500p failed!
q_stored            =  5.484783e-08
qn_stored           =  1.200000e+00
t_clock             =   2.00000e-09
t_qn                =   2.13650e-09
q_end               =  5.430710e-08
qn_end              =  1.200000e+00
"""


def test_parse_reads_every_measure():
    values = parse(GOOD_OUTPUT, "deck")
    assert values["t_q"] == pytest.approx(2.1789e-9)
    assert values["qn_end"] == pytest.approx(5.747885e-8)
    assert set(values) == set(setup_plain.MEASURES)


def test_parse_takes_a_failed_crossing_as_none():
    values = parse(NO_CROSSING, "deck")
    assert values["t_q"] is None
    assert not judge(values, REFERENCE)


def test_parse_missing_measure_raises():
    text = GOOD_OUTPUT.replace("q_end               =  1.200000e+00\n", "")
    with pytest.raises(PlainSetupError, match="no figure for measure q_end"):
        parse(text, "deck")


def test_parse_failed_level_measure_raises():
    text = GOOD_OUTPUT.replace("q_end               =  1.200000e+00\n", " .meas tran q_end find v(q) at=4000p failed!\n")
    with pytest.raises(PlainSetupError, match="no figure for measure q_end"):
        parse(text, "deck")


def test_parse_garbled_number_raises():
    text = GOOD_OUTPUT.replace("2.17890e-09", "2.17x90e-09")
    with pytest.raises(PlainSetupError, match="t_q is not a number"):
        parse(text, "deck")


def test_parse_aborted_run_raises():
    text = GOOD_OUTPUT + "doAnalyses: TRAN:  Timestep too small; time = 4e-09\nrun simulation(s) aborted\n"
    with pytest.raises(PlainSetupError, match="Timestep too small"):
        parse(text, "deck")


# deck

def test_render_places_data_ahead_of_clock():
    text = render(125.0, 1800.0)
    assert "{" not in text and "}" not in text
    assert "vd d 0 pwl(0 0 1859.500p 0 1890.500p 1.2)" in text
    assert ".tran 3.000p 3800.000p" in text


def test_render_negative_offset_runs_past_the_data_ramp():
    assert ".tran 3.000p 4120.000p" in render(-300.0, 1800.0)


def test_render_data_just_clear_of_the_store_pulse():
    render(1222.4, 1800.0)


def test_render_data_too_close_to_the_store_pulse_raises():
    with pytest.raises(PlainSetupError, match="before the store pulse has settled"):
        render(1222.6, 1800.0)


def test_simulate_without_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PlainSetupError, match="ngspice is not on PATH"):
        setup_plain.simulate(tmp_path, "trial", render(125.0, 1800.0))


# library

def test_library_constraint_reads_the_grid_point():
    assert library_constraint(SMALL_LIB) == pytest.approx(91.2)
    assert library_constraint(SMALL_LIB, table="fall_constraint") == pytest.approx(87.1)


def test_library_constraint_index_order_is_data_then_clock():
    assert library_constraint(SMALL_LIB, point=(0.5, 0.0186)) == pytest.approx(240.5)
    assert library_constraint(SMALL_LIB, point=(0.0186, 0.5)) == pytest.approx(73.3)


def test_library_missing_file_raises(tmp_path):
    with pytest.raises(PlainSetupError, match="Liberty file not found"):
        library_constraint(tmp_path / "nothing.lib")


def test_library_missing_table_raises(tmp_path):
    text = SMALL_LIB.read_text().replace("timing_type : setup_rising;", "timing_type : setup_falling;")
    (tmp_path / "other.lib").write_text(text)
    with pytest.raises(PlainSetupError, match="no setup_rising timing group"):
        library_constraint(tmp_path / "other.lib")


def test_library_point_off_the_grid_raises():
    with pytest.raises(PlainSetupError, match="is not a grid point"):
        library_constraint(SMALL_LIB, point=(0.0187, 0.0186))


def test_library_garbled_raises(tmp_path):
    (tmp_path / "garbled.lib").write_text(SMALL_LIB.read_text()[:400])
    with pytest.raises(PlainSetupError, match="does not parse"):
        library_constraint(tmp_path / "garbled.lib")


# agreement bound

@pytest.mark.parametrize("sign", [1, -1])
def test_agree_relative_bound_above_100_ps(sign):
    assert agree(125.0 + sign * 2.49, 125.0)
    assert not agree(125.0 + sign * 2.51, 125.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_agree_absolute_bound_below_100_ps(sign):
    assert agree(50.0 + sign * 1.99, 50.0)
    assert not agree(50.0 + sign * 2.01, 50.0)


# the plain simulation against the written library

@pytest.mark.spice
def test_plain_setup_matches_library(tmp_path):
    library = library_constraint(LIBRARY)
    plain, bench = setup_plain.setup_time(tmp_path)
    assert bench.runs <= 20
    assert agree(plain, library), (
        f"plain setup {plain:.2f} ps, library setup_rising rise_constraint {library:.2f} ps "
        f"(reference delays {bench.reference} ps)")
