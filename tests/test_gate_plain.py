import json
import re

import numpy as np
import pytest

import gate_plain
from umsel import spice
from gate_plain import (
    GatePlainError, crossing, enables, fill, judge, lead, least_passing, library_value, place, read_boundaries,
    read_waveform, render, written_value,
)

VDD = gate_plain.VDD
REFERENCE = 0.1
TC = 2.0
STOP = 4.0

SMALL_LIB = """\
library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 1.263");
  }
  cell (sg13g2_slgcp_1) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (GATE) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 1.263");
          values ("-0.0311, -0.0122", "-0.1741, -0.1553");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 1.263");
          values ("-0.0302, -0.0117", "0.1235, 0.1420");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 1.263");
          values ("0.0459, 0.0712", "0.2401, 0.2188");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 1.263");
          values ("0.0443, 0.0301", "0.0873, 0.0650");
        }
      }
    }
  }
}
"""

POINTS = {
    (0.0186, 0.0186): (0.0459, 0.0443, -0.0311, -0.0302),
    (2.5074, 0.0186): (0.2401, 0.0873, -0.1741, 0.1235),
    (0.0186, 1.263): (0.0712, 0.0301, -0.0122, -0.0117),
}


@pytest.fixture
def small_lib(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIB)
    return path


# written value

@pytest.mark.parametrize("point, expected", POINTS.items())
def test_library_reads_every_table(small_lib, point, expected):
    found = tuple(library_value(small_lib, timing_type, table, point=point)
                  for timing_type in ("setup_rising", "hold_rising")
                  for table in ("rise_constraint", "fall_constraint"))
    assert found == pytest.approx(expected)


def test_library_in_picoseconds(tmp_path):
    text = SMALL_LIB.replace('"1ns"', '"1ps"').replace("0.0186,", "18.6,").replace("0.0459,", "45.9,")
    (tmp_path / "ps.lib").write_text(text)
    assert library_value(tmp_path / "ps.lib", "setup_rising", "rise_constraint", point=(0.0186, 0.0186)) \
        == pytest.approx(0.0459)


def test_library_other_time_unit_raises(tmp_path):
    (tmp_path / "us.lib").write_text(SMALL_LIB.replace('"1ns"', '"1us"'))
    with pytest.raises(GatePlainError, match="neither 1ns nor 1ps"):
        library_value(tmp_path / "us.lib", "setup_rising", "rise_constraint")


def test_library_missing_file_raises(tmp_path):
    with pytest.raises(GatePlainError, match="Liberty file not found"):
        library_value(tmp_path / "nothing.lib", "setup_rising", "rise_constraint")


def test_library_garbled_raises(tmp_path):
    (tmp_path / "garbled.lib").write_text(SMALL_LIB[:700])
    with pytest.raises(GatePlainError, match="does not parse"):
        library_value(tmp_path / "garbled.lib", "setup_rising", "rise_constraint")


def test_library_missing_cell_raises(tmp_path):
    (tmp_path / "other.lib").write_text(SMALL_LIB.replace("sg13g2_slgcp_1", "sg13g2_dlhq_1"))
    with pytest.raises(GatePlainError, match="no cell sg13g2_slgcp_1"):
        library_value(tmp_path / "other.lib", "setup_rising", "rise_constraint")


def test_library_missing_pin_raises(tmp_path):
    (tmp_path / "other.lib").write_text(SMALL_LIB.replace("pin (GATE)", "pin (SCE)"))
    with pytest.raises(GatePlainError, match="no pin GATE"):
        library_value(tmp_path / "other.lib", "setup_rising", "rise_constraint")


def test_library_setup_against_clk_falling_raises(tmp_path):
    (tmp_path / "other.lib").write_text(SMALL_LIB.replace("setup_rising", "setup_falling"))
    with pytest.raises(GatePlainError, match="no setup_rising timing group related to CLK"):
        library_value(tmp_path / "other.lib", "setup_rising", "rise_constraint")


def test_library_hold_against_another_pin_raises(tmp_path):
    text = SMALL_LIB.replace('related_pin : "CLK";\n        timing_type : hold_rising',
                             'related_pin : "SCE";\n        timing_type : hold_rising')
    (tmp_path / "other.lib").write_text(text)
    with pytest.raises(GatePlainError, match="no hold_rising timing group related to CLK"):
        library_value(tmp_path / "other.lib", "hold_rising", "rise_constraint")


def test_library_repeated_timing_group_raises(tmp_path):
    (tmp_path / "other.lib").write_text(SMALL_LIB.replace("hold_rising", "setup_rising"))
    with pytest.raises(GatePlainError, match="2 groups for setup_rising"):
        library_value(tmp_path / "other.lib", "setup_rising", "rise_constraint")


def test_library_missing_table_raises(tmp_path):
    (tmp_path / "other.lib").write_text(SMALL_LIB.replace("rise_constraint", "rise_transition"))
    with pytest.raises(GatePlainError, match="no rise_constraint table"):
        library_value(tmp_path / "other.lib", "hold_rising", "rise_constraint")


def test_library_values_of_the_wrong_shape_raise(tmp_path):
    (tmp_path / "other.lib").write_text(SMALL_LIB.replace('"0.0443, 0.0301", "0.0873, 0.0650"', '"0.0443, 0.0301"'))
    with pytest.raises(GatePlainError, match="does not match the indexes"):
        library_value(tmp_path / "other.lib", "setup_rising", "fall_constraint")


@pytest.mark.parametrize("point", [(2.5074 * (1 + 2e-5), 0.0186), (2.5074, 0.0186 * (1 - 2e-5)), (0.51636, 0.0186)])
def test_library_point_off_the_grid_raises(small_lib, point):
    with pytest.raises(GatePlainError, match="is not a point of index"):
        library_value(small_lib, "setup_rising", "rise_constraint", point=point)


def test_library_point_within_grid_tolerance_reads(small_lib):
    point = (2.5074 * (1 + 0.5e-5), 0.0186 * (1 - 0.5e-5))
    assert library_value(small_lib, "setup_rising", "rise_constraint", point=point) == pytest.approx(0.2401)


def test_library_variable_names_the_library(small_lib):
    environment = {"UMSEL_GATE_LIB": str(small_lib)}
    assert written_value("hold_rising", "fall_constraint", environment) == pytest.approx(-0.0117)


def test_default_library_is_the_committed_one(monkeypatch):
    seen = []
    monkeypatch.setattr(gate_plain, "library_value", lambda path, *arguments: seen.append(path) or 0.0)
    written_value("setup_rising", "rise_constraint", {})
    assert seen == [gate_plain.DEFAULT_LIBRARY]


def test_point_is_on_the_kit_grid():
    assert all(any(gate_plain.on_grid(slew, value) for value in gate_plain.GRID) for slew in gate_plain.POINT)


# stimulus

@pytest.mark.parametrize("check, edge, expected", [
    ("setup", "rise", True), ("setup", "fall", False), ("hold", "rise", False), ("hold", "fall", True),
])
def test_stored_enable(check, edge, expected):
    assert enables(check, edge) is expected


@pytest.mark.parametrize("check, edge", [("recovery", "rise"), ("setup", "rising")])
def test_unknown_check_or_edge_raises(check, edge):
    with pytest.raises(GatePlainError, match="neither"):
        enables(check, edge)


@pytest.mark.parametrize("offset", [0.3, 0.0, -0.4])
def test_setup_places_gate_ahead_and_hold_behind(offset):
    tdat, tc = place(2.5074, 0.0186, lead("setup", offset))
    assert tc - tdat == pytest.approx(offset)
    tdat, tc = place(2.5074, 0.0186, lead("hold", offset))
    assert tdat - tc == pytest.approx(offset)


@pytest.mark.parametrize("ahead", [0.3, 0.0, -0.4])
@pytest.mark.parametrize("slews", [(2.5074, 0.0186), (0.0186, 2.5074)])
def test_both_inputs_rest_for_the_first_nanosecond(ahead, slews):
    tdat, tc = place(*slews, ahead)
    assert tdat - gate_plain.ramp(slews[0]) / 2 >= gate_plain.REST - 1e-12
    assert tc - gate_plain.ramp(slews[1]) / 2 >= gate_plain.REST - 1e-12


# judging a run

def waveform(enabled, delay=REFERENCE, bump=0.0, bump_from=3.0, bump_to=3.05, stop=STOP, tc=TC):
    """GCLK rising over 40 ps centred on tc + delay when enabled, low otherwise, then pushed `bump` V
    towards the other rail between bump_from and bump_to."""
    corners = [tc + delay - 0.02, tc + delay + 0.02, bump_from - 1e-6, bump_from, bump_to, bump_to + 1e-6]
    times = np.unique(np.concatenate((np.linspace(0.0, stop, 4001), [t for t in corners if 0 < t < stop])))
    volts = VDD * np.clip((times - corners[0]) / 0.04, 0.0, 1.0) if enabled else np.zeros_like(times)
    volts[(times >= bump_from) & (times <= bump_to)] += -bump if enabled else bump
    return times, volts


ENABLING = [("setup", "rise"), ("hold", "fall")]
DISABLING = [("setup", "fall"), ("hold", "rise")]


@pytest.mark.parametrize("check, edge", ENABLING)
@pytest.mark.parametrize("factor, expected", [(1.0999, True), (1.1001, False)])
def test_judge_delay_limit(check, edge, factor, expected):
    times, volts = waveform(True, factor * REFERENCE)
    assert judge(times, volts, check, edge, TC, REFERENCE, STOP) is expected


@pytest.mark.parametrize("check, edge", ENABLING)
@pytest.mark.parametrize("dip, expected", [(0.0999 * VDD, True), (0.1001 * VDD, False)])
def test_judge_high_band(check, edge, dip, expected):
    times, volts = waveform(True, bump=dip)
    assert judge(times, volts, check, edge, TC, REFERENCE, STOP) is expected


@pytest.mark.parametrize("shift, expected", [(-0.0001, True), (0.0001, False)])
def test_judge_high_band_starts_two_delays_after_clk(shift, expected):
    start = TC + 2 * REFERENCE
    times, volts = waveform(True, bump=0.5 * VDD, bump_from=start - 0.05, bump_to=start + shift)
    assert judge(times, volts, "setup", "rise", TC, REFERENCE, STOP) is expected


def test_judge_late_drop_before_the_end_fails():
    times, volts = waveform(True)
    volts[times >= STOP - 0.001] = 0.0
    assert not judge(times, volts, "hold", "fall", TC, REFERENCE, STOP)


@pytest.mark.parametrize("check, edge", DISABLING)
@pytest.mark.parametrize("glitch, expected", [(0.0999 * VDD, True), (0.1001 * VDD, False)])
def test_judge_low_band(check, edge, glitch, expected):
    times, volts = waveform(False, bump=glitch)
    assert judge(times, volts, check, edge, TC, REFERENCE, STOP) is expected


@pytest.mark.parametrize("shift, expected", [(-0.0001, True), (0.0001, False)])
def test_judge_low_band_starts_at_one_nanosecond(shift, expected):
    times, volts = waveform(False, bump=0.5 * VDD, bump_from=0.9, bump_to=gate_plain.REST + shift)
    assert judge(times, volts, "setup", "fall", TC, REFERENCE, STOP) is expected


def test_judge_low_band_runs_to_the_end():
    times, volts = waveform(False, bump=0.5 * VDD, bump_from=STOP - 0.002, bump_to=STOP - 0.001)
    assert not judge(times, volts, "hold", "rise", TC, REFERENCE, STOP)


@pytest.mark.parametrize("check, edge, judged_as", [
    ("setup", "fall", "rise"), ("setup", "rise", "fall"), ("hold", "fall", "rise"), ("hold", "rise", "fall"),
])
def test_judge_wrong_edge_fails(check, edge, judged_as):
    times, volts = waveform(enables(check, edge))
    assert judge(times, volts, check, edge, TC, REFERENCE, STOP)
    assert not judge(times, volts, check, judged_as, TC, REFERENCE, STOP)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_judge_wrong_check_fails(edge):
    times, volts = waveform(enables("setup", edge))
    assert judge(times, volts, "setup", edge, TC, REFERENCE, STOP)
    assert not judge(times, volts, "hold", edge, TC, REFERENCE, STOP)


def test_judge_run_ending_early_raises():
    times, volts = waveform(True, stop=STOP - 0.01)
    with pytest.raises(GatePlainError, match="before the judged end"):
        judge(times, volts, "setup", "rise", TC, REFERENCE, STOP)


def test_judge_unknown_check_raises():
    times, volts = waveform(True)
    with pytest.raises(GatePlainError, match="neither setup nor hold"):
        judge(times, volts, "removal", "rise", TC, REFERENCE, STOP)


def test_crossing_rising_only():
    times, volts = waveform(True)
    assert crossing(times, volts, 1.0) == pytest.approx(TC + REFERENCE)
    assert crossing(times, VDD - volts, 1.0) is None


def test_crossing_takes_the_first_of_two():
    times, volts = waveform(True, bump=0.8 * VDD, bump_from=3.0, bump_to=3.1)
    assert crossing(times, volts, 1.0) == pytest.approx(TC + REFERENCE)
    assert crossing(times, volts, 3.0) == pytest.approx(3.1, abs=1e-5)


# waveform file

GOOD_WAVEFORM = """\
 time                v(gclk)
 0.000000000000e+00  5.430463053800e-08
 1.000000000000e-09  5.430463026479e-08
 2.000000000000e-09  1.199999882837e+00
"""


def test_waveform_reads_nanoseconds(tmp_path):
    (tmp_path / "gclk.txt").write_text(GOOD_WAVEFORM)
    times, volts = read_waveform(tmp_path / "gclk.txt")
    assert list(times) == pytest.approx([0.0, 1.0, 2.0])
    assert volts[-1] == pytest.approx(1.2, abs=1e-6)


def test_waveform_missing_raises(tmp_path):
    with pytest.raises(GatePlainError, match="was not written"):
        read_waveform(tmp_path / "gclk.txt")


@pytest.mark.parametrize("text, message", [
    (GOOD_WAVEFORM.replace("1.199999882837e+00", "1.19999x882837e+00"), "not a number"),
    (GOOD_WAVEFORM.replace("  1.199999882837e+00", ""), "expected time and v"),
    (GOOD_WAVEFORM.replace("v(gclk)", "v(clk)"), "header"),
    (GOOD_WAVEFORM.replace("2.000000000000e-09", "1.000000000000e-09"), "does not increase"),
    (GOOD_WAVEFORM.replace("5.430463026479e-08", "nan"), "not finite"),
    (GOOD_WAVEFORM.splitlines()[0] + "\n", "fewer than two"),
])
def test_waveform_garbled_raises(tmp_path, text, message):
    (tmp_path / "gclk.txt").write_text(text)
    with pytest.raises(GatePlainError, match=message):
        read_waveform(tmp_path / "gclk.txt")


# deck

def test_render_sets_every_value():
    text = render("fall", 2.5074, 0.0186, 3.1, 3.2, 5.5)
    assert ".param gate_slew=2.5074n clk_slew=0.0186n" in text
    assert ".param tdat=3.1n tc=3.2n" in text
    assert ".param g_old=1.2 g_new=0" in text
    assert ".param tstep=0.005n tstop=5.5n" in text


@pytest.mark.parametrize("slews, expected", [((0.5, 0.5), "0.01n"), ((0.4999, 0.5), "0.005n"), ((0.5, 0.4999), "0.005n")])
def test_render_step_by_slew(slews, expected):
    assert f".param tstep={expected} " in render("rise", *slews, 2.0, 2.1, 5.0)


def test_fill_unknown_name_raises():
    with pytest.raises(GatePlainError, match="tc_late is set 0 times"):
        fill(gate_plain.DECK.read_text(), {"tc_late": "1n"})


def test_fill_repeated_name_raises():
    with pytest.raises(GatePlainError, match="tc is set 2 times"):
        fill(".param tc=0\n.param tc=1\n", {"tc": "2n"})


# bench without ngspice

def fake_run(delay=0.1, apertures=(0.0123, 0.0456), gate_lag=0.0, clk_lag=0.0, early_level=None):
    """Stands in for umsel.spice.run: a gate that stores GATE's new level when it crosses 50 % at least
    the rise or fall aperture ahead of CLK, with the placements off by the given lags (ns)."""
    def run(job, folder):
        params = dict(re.findall(r"\s(\w+)=(\S+?)n?(?=\s|$)", "\n".join(
            line for line in job.deck.splitlines() if line.startswith(".param"))))
        tdat, tc, stop = float(params["tdat"]), float(params["tc"]), float(params["tstop"])
        old, new = float(params["g_old"]), float(params["g_new"])
        aperture = apertures[0] if new > old else apertures[1]
        stored = new if tdat + aperture <= tc else old
        times, volts = waveform(stored > 0, delay, stop=stop, tc=tc)
        if early_level is not None:
            volts[times <= tc - 0.01] = early_level
        rows = "\n".join(f" {time * 1e-9:.12e}  {volt:.12e}" for time, volt in zip(times, volts))
        (folder / "gclk.txt").write_text(" time                v(gclk)\n" + rows + "\n")
        values = {"gate_lag": gate_lag * 1e-9, "clk_lag": clk_lag * 1e-9}
        return spice.Result(values, 0.0, cached=False)
    return run


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(gate_plain.netlist, "convert", lambda *arguments: None)


def test_bench_reference_and_judging(tmp_path, monkeypatch, no_kit):
    monkeypatch.setattr(gate_plain.spice, "run", fake_run(delay=0.1))
    bench = gate_plain.Bench(tmp_path)
    assert bench.reference == pytest.approx(0.1)
    assert bench.passes("setup", "rise", 0.0124)
    assert not bench.passes("setup", "rise", 0.0122)
    assert bench.passes("hold", "fall", -0.0455)
    assert bench.runs == 4
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "hold_fall_03", "reference", "setup_rise_01", "setup_rise_02"]


def test_boundaries_of_all_four_checks(tmp_path, monkeypatch, no_kit):
    monkeypatch.setattr(gate_plain.spice, "run", fake_run(delay=0.1, apertures=(0.01234, 0.04561)))
    found = gate_plain.boundaries(tmp_path, 0.0186, 0.0186)
    assert found["reference"] == pytest.approx(0.1)
    assert found["setup_rising"] == pytest.approx({"rise_constraint": 0.0124, "fall_constraint": 0.0457})
    assert found["hold_rising"] == pytest.approx({"rise_constraint": -0.0123, "fall_constraint": -0.0456})


@pytest.mark.parametrize("delay, expected", [(0.4999, None), (0.5001, "too long for the 5 ns tail")])
def test_bench_reference_against_the_tail(tmp_path, monkeypatch, no_kit, delay, expected):
    monkeypatch.setattr(gate_plain.spice, "run", fake_run(delay=delay))
    if expected is None:
        assert gate_plain.Bench(tmp_path).reference == pytest.approx(delay)
    else:
        with pytest.raises(GatePlainError, match=expected):
            gate_plain.Bench(tmp_path)


@pytest.mark.parametrize("lags, expected", [
    ({"gate_lag": 0.9e-6}, None),
    ({"gate_lag": -1.1e-6}, "GATE crossed 50 %"),
    ({"clk_lag": -0.9e-6}, None),
    ({"clk_lag": 1.1e-6}, "CLK crossed 50 %"),
])
def test_bench_stimulus_placement(tmp_path, monkeypatch, no_kit, lags, expected):
    monkeypatch.setattr(gate_plain.spice, "run", fake_run(**lags))
    if expected is None:
        gate_plain.Bench(tmp_path)
    else:
        with pytest.raises(GatePlainError, match=expected):
            gate_plain.Bench(tmp_path)


@pytest.mark.parametrize("level, expected", [(0.0999 * VDD, None), (0.1001 * VDD, "before CLK rises")])
def test_bench_gclk_high_before_clk_raises(tmp_path, monkeypatch, no_kit, level, expected):
    monkeypatch.setattr(gate_plain.spice, "run", fake_run(early_level=level))
    if expected is None:
        gate_plain.Bench(tmp_path)
    else:
        with pytest.raises(GatePlainError, match=expected):
            gate_plain.Bench(tmp_path)


def test_bench_reference_never_switching_raises(tmp_path, monkeypatch, no_kit):
    monkeypatch.setattr(gate_plain.spice, "run", fake_run(delay=50.0))
    with pytest.raises(GatePlainError, match="never rose"):
        gate_plain.Bench(tmp_path)


# search

def threshold(edge, calls=None):
    def passes(offset):
        if calls is not None:
            calls.append(offset)
        return offset >= edge
    return passes


@pytest.mark.parametrize("edge, expected", [(0.01234, 0.0124), (-0.01234, -0.0123), (0.0123, 0.0123)])
def test_least_passing_lands_on_the_grid_above_the_edge(edge, expected):
    assert least_passing(threshold(edge), -1.0, 1.0) == pytest.approx(expected, abs=1e-12)


def test_least_passing_with_a_passing_low_end_raises():
    calls = []
    with pytest.raises(GatePlainError, match="passes, so the boundary lies below"):
        least_passing(threshold(-2.0, calls), -1.0, 1.0)
    assert calls == [-1.0]


def test_least_passing_with_a_missing_high_end_raises():
    with pytest.raises(GatePlainError, match="does not pass, so the boundary lies above"):
        least_passing(threshold(1.0001), -1.0, 1.0)


def test_least_passing_counts_its_runs():
    calls = []
    least_passing(threshold(0.3, calls), -1.0, 1.0)
    assert 2 + 14 <= len(calls) <= 2 + 15


# recorded boundaries

def write_record(folder, **changes):
    entry = {"index_1": 2.5074, "index_2": 0.0186, "reference": 0.08,
             "setup_rising": {"rise_constraint": 0.1, "fall_constraint": 0.2},
             "hold_rising": {"rise_constraint": -0.1, "fall_constraint": 0.05}}
    entry.update(changes)
    record = {"cell": "sg13g2_slgcp_1", "command": "python3 tests/gate_plain.py", "points": [entry]}
    path = folder / "boundaries.json"
    path.write_text(json.dumps(record))
    return path


def test_record_reads_the_point(tmp_path):
    found = read_boundaries(write_record(tmp_path), point=(2.5074, 0.0186))
    assert found["setup_rising"] == {"rise_constraint": 0.1, "fall_constraint": 0.2}
    assert found["hold_rising"]["fall_constraint"] == 0.05
    assert found["reference"] == 0.08


def test_record_missing_raises(tmp_path):
    with pytest.raises(GatePlainError, match="boundary file not found"):
        read_boundaries(tmp_path / "nothing.json")


def test_record_garbled_raises(tmp_path):
    (tmp_path / "boundaries.json").write_text('{"cell": "sg13g2_slgcp_1", "points": [')
    with pytest.raises(GatePlainError, match="cannot read boundary file"):
        read_boundaries(tmp_path / "boundaries.json")


def test_record_without_points_raises(tmp_path):
    (tmp_path / "boundaries.json").write_text('{"cell": "sg13g2_slgcp_1"}')
    with pytest.raises(GatePlainError, match="list of points"):
        read_boundaries(tmp_path / "boundaries.json")


def test_record_other_point_raises(tmp_path):
    with pytest.raises(GatePlainError, match="no entry at"):
        read_boundaries(write_record(tmp_path, index_1=1.263), point=(2.5074, 0.0186))


def test_record_missing_number_raises(tmp_path):
    path = write_record(tmp_path, hold_rising={"rise_constraint": -0.1})
    with pytest.raises(GatePlainError, match="fall_constraint is missing"):
        read_boundaries(path, point=(2.5074, 0.0186))


def test_record_other_cell_raises(tmp_path):
    path = write_record(tmp_path)
    path.write_text(path.read_text().replace("sg13g2_slgcp_1", "sg13g2_dlhq_1"))
    with pytest.raises(GatePlainError, match="expected sg13g2_slgcp_1"):
        read_boundaries(path, point=(2.5074, 0.0186))


def test_main_writes_the_record_and_its_command(tmp_path, monkeypatch):
    seen = []

    def search(root, gate_slew, clk_slew):
        seen.append((gate_slew, clk_slew))
        return {"index_1": gate_slew, "index_2": clk_slew, "reference": 0.08,
                "setup_rising": {"rise_constraint": 0.1, "fall_constraint": 0.2},
                "hold_rising": {"rise_constraint": -0.1, "fall_constraint": 0.05}, "runs": 9}

    monkeypatch.setattr(gate_plain, "boundaries", search)
    monkeypatch.setattr(gate_plain.spice, "ngspice_version", lambda: "ngspice-45")
    output = tmp_path / "found.json"
    gate_plain.main(["--point", "2.5074", "0.0186", "--point", "0.0186", "0.0186", "--output", str(output)])
    assert seen == [(2.5074, 0.0186), (0.0186, 0.0186)]
    record = json.loads(output.read_text())
    assert record["command"] == f"python3 tests/gate_plain.py --point 2.5074 0.0186 --point 0.0186 0.0186 --output {output}"
    assert read_boundaries(output, point=(0.0186, 0.0186))["hold_rising"]["rise_constraint"] == -0.1


def test_main_point_off_the_grid_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(gate_plain, "boundaries", lambda *arguments: pytest.fail("searched off the grid"))
    with pytest.raises(SystemExit):
        gate_plain.main(["--point", "0.5", "0.0186", "--output", str(tmp_path / "found.json")])


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_recorded_rise_and_fall_are_apart_at_the_point(timing_type):
    """The recorded boundaries, each known to one grid step, differ by more than 2 ps."""
    found = read_boundaries()[timing_type]
    apart = abs(found["rise_constraint"] - found["fall_constraint"]) - gate_plain.RESOLUTION
    assert apart > 0.002


# the plain simulation against the written and the recorded values

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return gate_plain.Bench(tmp_path_factory.mktemp("gate_plain"))


@pytest.mark.spice
@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_written_constraint_is_the_boundary(request, timing_type):
    written = written_value(timing_type, "rise_constraint")
    bench = request.getfixturevalue("bench")
    check = gate_plain.CHECKS[timing_type]
    assert bench.passes(check, "rise", written), (
        f"{timing_type} rise_constraint {written:.6g} ns does not pass (reference delay {bench.reference:.6g} ns)")
    missed = written - gate_plain.MISS_STEP
    assert not bench.passes(check, "rise", missed), (
        f"{timing_type} rise_constraint {missed:.6g} ns still passes (reference delay {bench.reference:.6g} ns)")


@pytest.mark.spice
def test_recorded_reference_matches(bench):
    assert bench.reference == pytest.approx(read_boundaries()["reference"], abs=1e-6)


@pytest.mark.spice
@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_recorded_boundary_is_sharp(bench, timing_type, table):
    recorded = read_boundaries()[timing_type][table]
    check, edge = gate_plain.CHECKS[timing_type], gate_plain.TABLES[table]
    assert bench.passes(check, edge, recorded), f"{timing_type} {table} {recorded:.6g} ns does not pass"
    below = recorded - gate_plain.RESOLUTION
    assert not bench.passes(check, edge, below), f"{timing_type} {table} {below:.6g} ns still passes"
