import json
import re

import numpy as np
import pytest

import latch_plain
from umsel import spice
from latch_plain import (
    LatchPlainError, crossing, data_time, fill, judge, library_value, point_value, read_waveform, render,
    written_value,
)

VDD = latch_plain.VDD
REFERENCE = 0.15
TDAT = 1.5
STOP = 4.0

SMALL_LIB = """\
library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.5");
    index_2 ("0.0186, 0.5");
  }
  cell (sg13g2_dlhq_1) {
    pin (GATE) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ("-0.031, -0.012", "-0.074, -0.055");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ("0.0959, 0.0712", "0.2401, 0.2188");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ("0.0443, 0.0301", "0.1873, 0.1650");
        }
      }
    }
  }
}
"""


@pytest.fixture
def small_lib(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIB)
    return path


def write_point(folder, **changes):
    data = {"cell": "sg13g2_dlhq_1", "index_1": 0.0186, "index_2": 0.0186,
            "rise_constraint": 0.0959, "fall_constraint": 0.0443}
    data.update(changes)
    path = folder / "point.json"
    path.write_text(json.dumps(data))
    return path


# point file

def test_point_file_reads_both_tables(tmp_path):
    path = write_point(tmp_path)
    assert point_value(path, "rise_constraint") == pytest.approx(0.0959)
    assert point_value(path, "fall_constraint") == pytest.approx(0.0443)


def test_point_file_missing_raises(tmp_path):
    with pytest.raises(LatchPlainError, match="point file not found"):
        point_value(tmp_path / "nothing.json", "rise_constraint")


def test_point_file_garbled_raises(tmp_path):
    path = tmp_path / "point.json"
    path.write_text('{"cell": "sg13g2_dlhq_1", "index_1": 0.0186,')
    with pytest.raises(LatchPlainError, match="cannot read point file"):
        point_value(path, "rise_constraint")


def test_point_file_not_an_object_raises(tmp_path):
    path = tmp_path / "point.json"
    path.write_text("[0.0959, 0.0443]")
    with pytest.raises(LatchPlainError, match="expected a JSON object"):
        point_value(path, "rise_constraint")


@pytest.mark.parametrize("key", ["index_1", "index_2"])
def test_point_file_other_point_raises(tmp_path, key):
    path = write_point(tmp_path, **{key: 0.0186 * (1 + 2e-5)})
    with pytest.raises(LatchPlainError, match=f"{key} is"):
        point_value(path, "rise_constraint")


def test_point_file_within_grid_tolerance_reads(tmp_path):
    path = write_point(tmp_path, index_1=0.0186 * (1 + 0.5e-5), index_2=0.0186 * (1 - 0.5e-5))
    assert point_value(path, "rise_constraint") == pytest.approx(0.0959)


def test_point_file_other_cell_raises(tmp_path):
    path = write_point(tmp_path, cell="sg13g2_dfrbp_1")
    with pytest.raises(LatchPlainError, match="cell is 'sg13g2_dfrbp_1'"):
        point_value(path, "rise_constraint")


@pytest.mark.parametrize("value", [None, "0.0959", True, float("nan")])
def test_point_file_bad_value_raises(tmp_path, value):
    data = {"cell": "sg13g2_dlhq_1", "index_1": 0.0186, "index_2": 0.0186, "fall_constraint": 0.0443}
    if value is not None:
        data["rise_constraint"] = value
    path = tmp_path / "point.json"
    path.write_text(json.dumps(data))
    with pytest.raises(LatchPlainError, match="rise_constraint is missing or not a finite number"):
        point_value(path, "rise_constraint")


# library

def test_library_reads_both_tables(small_lib):
    assert library_value(small_lib, "rise_constraint") == pytest.approx(0.0959)
    assert library_value(small_lib, "fall_constraint") == pytest.approx(0.0443)


def test_library_index_order_is_data_then_gate(small_lib):
    assert library_value(small_lib, "rise_constraint", point=(0.5, 0.0186)) == pytest.approx(0.2401)
    assert library_value(small_lib, "rise_constraint", point=(0.0186, 0.5)) == pytest.approx(0.0712)


def test_library_in_picoseconds(tmp_path):
    text = SMALL_LIB.replace('"1ns"', '"1ps"').replace("0.0186,", "18.6,").replace("0.0959,", "95.9,")
    (tmp_path / "ps.lib").write_text(text)
    assert library_value(tmp_path / "ps.lib", "rise_constraint") == pytest.approx(0.0959)


def test_library_missing_file_raises(tmp_path):
    with pytest.raises(LatchPlainError, match="Liberty file not found"):
        library_value(tmp_path / "nothing.lib", "rise_constraint")


def test_library_garbled_raises(tmp_path):
    (tmp_path / "garbled.lib").write_text(SMALL_LIB[:600])
    with pytest.raises(LatchPlainError, match="does not parse"):
        library_value(tmp_path / "garbled.lib", "rise_constraint")


def test_library_missing_cell_raises(tmp_path):
    (tmp_path / "other.lib").write_text(SMALL_LIB.replace("sg13g2_dlhq_1", "sg13g2_dfrbp_1"))
    with pytest.raises(LatchPlainError, match="no cell sg13g2_dlhq_1"):
        library_value(tmp_path / "other.lib", "rise_constraint")


def test_library_setup_against_gate_rising_raises(tmp_path):
    (tmp_path / "other.lib").write_text(SMALL_LIB.replace("setup_falling", "setup_rising"))
    with pytest.raises(LatchPlainError, match="no setup_falling timing group"):
        library_value(tmp_path / "other.lib", "rise_constraint")


def test_library_missing_table_raises(tmp_path):
    (tmp_path / "other.lib").write_text(SMALL_LIB.replace("fall_constraint", "fall_transition"))
    with pytest.raises(LatchPlainError, match="no fall_constraint table"):
        library_value(tmp_path / "other.lib", "fall_constraint")


@pytest.mark.parametrize("point", [(0.0186 * (1 + 2e-5), 0.0186), (0.0186, 0.0186 * (1 - 2e-5))])
def test_library_point_off_the_grid_raises(small_lib, point):
    with pytest.raises(LatchPlainError, match="is not a point of index"):
        library_value(small_lib, "rise_constraint", point=point)


def test_library_point_within_grid_tolerance_reads(small_lib):
    point = (0.0186 * (1 + 0.5e-5), 0.0186 * (1 - 0.5e-5))
    assert library_value(small_lib, "rise_constraint", point=point) == pytest.approx(0.0959)


# choice of source

def test_point_file_takes_precedence(tmp_path, small_lib):
    point = write_point(tmp_path, rise_constraint=0.1234)
    environment = {"UMSEL_LATCH_POINT": str(point), "UMSEL_LATCH_LIB": str(small_lib)}
    assert written_value("rise_constraint", environment) == pytest.approx(0.1234)


def test_library_variable_names_the_library(small_lib):
    assert written_value("fall_constraint", {"UMSEL_LATCH_LIB": str(small_lib)}) == pytest.approx(0.0443)


def test_missing_point_file_fails_rather_than_falling_back(tmp_path, small_lib):
    environment = {"UMSEL_LATCH_POINT": str(tmp_path / "nothing.json"), "UMSEL_LATCH_LIB": str(small_lib)}
    with pytest.raises(LatchPlainError, match="point file not found"):
        written_value("rise_constraint", environment)


def test_default_library_is_the_committed_one(monkeypatch):
    seen = []
    monkeypatch.setattr(latch_plain, "library_value", lambda path, table: seen.append(path) or 0.0)
    written_value("rise_constraint", {})
    assert seen == [latch_plain.DEFAULT_LIBRARY]


# judging a run

def waveform(edge, delay, dip=0.0, dip_from=3.0, dip_to=3.05, stop=STOP, tdat=TDAT):
    """Q moving over 40 ps centred on tdat + delay, then pulled `dip` V back towards the old level
    between dip_from and dip_to."""
    old, new = latch_plain.levels(edge)
    corners = [tdat + delay - 0.02, tdat + delay + 0.02, dip_from - 1e-6, dip_from, dip_to, dip_to + 1e-6]
    times = np.unique(np.concatenate((np.linspace(0.0, stop, 4001), [t for t in corners if t < stop])))
    fraction = np.clip((times - corners[0]) / 0.04, 0.0, 1.0)
    volts = old + (new - old) * fraction
    volts[(times >= dip_from) & (times <= dip_to)] -= np.sign(new - old) * dip
    return times, volts


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, expected", [(1.0999, True), (1.1001, False)])
def test_judge_delay_limit(edge, factor, expected):
    times, volts = waveform(edge, factor * REFERENCE)
    assert judge(times, volts, edge, TDAT, TDAT + 0.05, REFERENCE, STOP) is expected


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("dip, expected", [(0.0999 * VDD, True), (0.1001 * VDD, False)])
def test_judge_band_depth(edge, dip, expected):
    times, volts = waveform(edge, REFERENCE, dip=dip)
    assert judge(times, volts, edge, TDAT, TDAT + 0.05, REFERENCE, STOP) is expected


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("overshoot, expected", [(0.0999 * VDD, True), (0.1001 * VDD, False)])
def test_judge_band_overshoot(edge, overshoot, expected):
    times, volts = waveform(edge, REFERENCE, dip=-overshoot)
    assert judge(times, volts, edge, TDAT, TDAT + 0.05, REFERENCE, STOP) is expected


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("shift, expected", [(-0.0001, True), (0.0001, False)])
def test_judge_band_start_after_the_later_edge(edge, shift, expected):
    """Q back in the band just before max(tdat, tc) + 2 ref passes, just after fails."""
    tc = TDAT + 0.3
    start = tc + 2 * REFERENCE
    times, volts = waveform(edge, REFERENCE, dip=0.5 * VDD, dip_from=start - 0.05, dip_to=start + shift)
    assert judge(times, volts, edge, TDAT, tc, REFERENCE, STOP) is expected


@pytest.mark.parametrize("shift, expected", [(-0.0001, True), (0.0001, False)])
def test_judge_band_start_with_gate_ahead_of_data(shift, expected):
    tc = TDAT - 0.3
    start = TDAT + 2 * REFERENCE
    times, volts = waveform("rise", REFERENCE, dip=0.5 * VDD, dip_from=start - 0.05, dip_to=start + shift)
    assert judge(times, volts, "rise", TDAT, tc, REFERENCE, STOP) is expected


def test_judge_late_flip_before_the_end_fails():
    times, volts = waveform("rise", REFERENCE)
    volts[times >= STOP - 0.001] = 0.0
    assert not judge(times, volts, "rise", TDAT, TDAT + 0.05, REFERENCE, STOP)


@pytest.mark.parametrize("edge, judged_as", [("fall", "rise"), ("rise", "fall")])
def test_judge_wrong_edge_fails(edge, judged_as):
    times, volts = waveform(edge, REFERENCE)
    assert judge(times, volts, edge, TDAT, TDAT + 0.05, REFERENCE, STOP)
    assert not judge(times, volts, judged_as, TDAT, TDAT + 0.05, REFERENCE, STOP)


def test_judge_run_ending_early_raises():
    times, volts = waveform("rise", REFERENCE, stop=STOP - 0.01)
    with pytest.raises(LatchPlainError, match="before the judged end"):
        judge(times, volts, "rise", TDAT, TDAT + 0.05, REFERENCE, STOP)


def test_judge_unknown_edge_raises():
    times, volts = waveform("rise", REFERENCE)
    with pytest.raises(LatchPlainError, match="neither rise nor fall"):
        judge(times, volts, "rising", TDAT, TDAT + 0.05, REFERENCE, STOP)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_crossing_towards_the_new_level(edge):
    times, volts = waveform(edge, REFERENCE)
    assert crossing(times, volts, edge, TDAT) == pytest.approx(TDAT + REFERENCE)
    assert crossing(times, volts, "fall" if edge == "rise" else "rise", TDAT) is None


def test_crossing_takes_the_first_of_two():
    times, volts = waveform("rise", REFERENCE, dip=0.8 * VDD, dip_from=2.0, dip_to=2.1)
    assert crossing(times, volts, "rise", TDAT) == pytest.approx(TDAT + REFERENCE)
    assert crossing(times, volts, "rise", 2.0) == pytest.approx(2.1, abs=1e-5)


# waveform file

GOOD_WAVEFORM = """\
 time                v(q)
 0.000000000000e+00  5.430468976797e-08
 1.000000000000e-09  5.430469043888e-08
 2.000000000000e-09  1.199999882837e+00
"""


def test_waveform_reads_nanoseconds(tmp_path):
    (tmp_path / "q.txt").write_text(GOOD_WAVEFORM)
    times, volts = read_waveform(tmp_path / "q.txt")
    assert list(times) == pytest.approx([0.0, 1.0, 2.0])
    assert volts[-1] == pytest.approx(1.2, abs=1e-6)


def test_waveform_missing_raises(tmp_path):
    with pytest.raises(LatchPlainError, match="was not written"):
        read_waveform(tmp_path / "q.txt")


@pytest.mark.parametrize("text, message", [
    (GOOD_WAVEFORM.replace("1.199999882837e+00", "1.19999x882837e+00"), "not a number"),
    (GOOD_WAVEFORM.replace("  1.199999882837e+00", ""), "expected time and v"),
    (GOOD_WAVEFORM.replace("v(q)", "v(d)"), "header"),
    (GOOD_WAVEFORM.replace("2.000000000000e-09", "1.000000000000e-09"), "does not increase"),
    (GOOD_WAVEFORM.replace("5.430469043888e-08", "nan"), "not finite"),
    (GOOD_WAVEFORM.splitlines()[0] + "\n", "fewer than two"),
])
def test_waveform_garbled_raises(tmp_path, text, message):
    (tmp_path / "q.txt").write_text(text)
    with pytest.raises(LatchPlainError, match=message):
        read_waveform(tmp_path / "q.txt")


# deck

def test_render_sets_every_value():
    text = render("fall", 0.0186, 0.0186, 1.031, 0.0443, 2.5)
    assert ".param data_slew=0.0186n gate_slew=0.0186n" in text
    assert ".param tdat=1.031n offset=0.0443n" in text
    assert ".param d_old=1.2 d_new=0" in text
    assert ".param tstep=0.005n tstop=2.5n" in text


@pytest.mark.parametrize("slews, expected", [((0.5, 0.5), "0.01n"), ((0.4999, 0.5), "0.005n"), ((0.5, 0.4999), "0.005n")])
def test_render_step_by_slew(slews, expected):
    assert f".param tstep={expected} " in render("rise", *slews, 2.0, 0.1, 5.0)


def test_fill_unknown_name_raises():
    with pytest.raises(LatchPlainError, match="tc_late is set 0 times"):
        fill(latch_plain.DECK.read_text(), {"tc_late": "1n"})


def test_fill_repeated_name_raises():
    with pytest.raises(LatchPlainError, match="offset is set 2 times"):
        fill(".param offset=0\n.param offset=1\n", {"offset": "2n"})


@pytest.mark.parametrize("offset", [0.3, 0.0, -0.4])
def test_both_inputs_rest_for_the_first_nanosecond(offset):
    data_slew, gate_slew = 0.0186, 0.5
    tdat = data_time(data_slew, gate_slew, offset)
    assert tdat - latch_plain.ramp(data_slew) / 2 >= latch_plain.GATE_HIGH - 1e-12
    assert tdat + offset - latch_plain.ramp(gate_slew) / 2 >= latch_plain.GATE_HIGH - 1e-12


# bench without ngspice

def fake_run(delay=0.15, data_error=0.0, gate_error=0.0, start_level=None):
    """Stands in for umsel.spice.run: Q follows D after `delay` ns, placements off by the given errors."""
    def run(job, folder):
        params = dict(re.findall(r"\s(\w+)=(\S+?)n?(?=\s|$)", "\n".join(
            line for line in job.deck.splitlines() if line.startswith(".param"))))
        tdat, offset, stop = float(params["tdat"]), float(params["offset"]), float(params["tstop"])
        edge = "rise" if float(params["d_new"]) > 0 else "fall"
        times, volts = waveform(edge, delay, stop=stop, tdat=tdat)
        if start_level is not None:
            volts[times <= tdat] = start_level
        rows = "\n".join(f" {time * 1e-9:.12e}  {volt:.12e}" for time, volt in zip(times, volts))
        (folder / "q.txt").write_text(" time                v(q)\n" + rows + "\n")
        values = {"data_mid": (tdat + data_error) * 1e-9, "gate_mid": (tdat + offset + gate_error) * 1e-9}
        return spice.Result(values, 0.0, cached=False)
    return run


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(latch_plain.netlist, "convert", lambda *arguments: None)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_reference_and_judging(tmp_path, monkeypatch, no_kit, edge):
    monkeypatch.setattr(latch_plain.spice, "run", fake_run(delay=0.15))
    bench = latch_plain.Bench(tmp_path, edge)
    assert bench.reference == pytest.approx(0.15)
    assert bench.passes(0.1)
    assert bench.runs == 2
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"check_{edge}_01", f"reference_{edge}"]


@pytest.mark.parametrize("delay, expected", [(0.2999, None), (0.3001, "too long for the 3 ns tail")])
def test_bench_reference_against_the_tail(tmp_path, monkeypatch, no_kit, delay, expected):
    monkeypatch.setattr(latch_plain.spice, "run", fake_run(delay=delay))
    if expected is None:
        assert latch_plain.Bench(tmp_path, "rise").reference == pytest.approx(delay)
    else:
        with pytest.raises(LatchPlainError, match=expected):
            latch_plain.Bench(tmp_path, "rise")


@pytest.mark.parametrize("errors, expected", [
    ({"data_error": 0.9e-5}, None),
    ({"data_error": -1.1e-5}, "D crossed 50 %"),
    ({"gate_error": 0.9e-5}, None),
    ({"gate_error": 1.1e-5}, "GATE crossed 50 %"),
])
def test_bench_stimulus_placement(tmp_path, monkeypatch, no_kit, errors, expected):
    monkeypatch.setattr(latch_plain.spice, "run", fake_run(**errors))
    if expected is None:
        latch_plain.Bench(tmp_path, "rise")
    else:
        with pytest.raises(LatchPlainError, match=expected):
            latch_plain.Bench(tmp_path, "rise")


def test_bench_q_not_at_the_old_level_raises(tmp_path, monkeypatch, no_kit):
    monkeypatch.setattr(latch_plain.spice, "run", fake_run(start_level=0.1001 * VDD))
    with pytest.raises(LatchPlainError, match="not the old level"):
        latch_plain.Bench(tmp_path, "rise")


def test_bench_reference_never_switching_raises(tmp_path, monkeypatch, no_kit):
    monkeypatch.setattr(latch_plain.spice, "run", fake_run(delay=50.0))
    with pytest.raises(LatchPlainError, match="never crossed"):
        latch_plain.Bench(tmp_path, "rise")


# the plain simulation against the written value

@pytest.mark.spice
@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_written_setup_is_the_boundary(tmp_path, table):
    written = written_value(table)
    bench = latch_plain.Bench(tmp_path, latch_plain.TABLES[table])
    assert bench.passes(written), (
        f"{table} {written:.6g} ns does not pass (reference delay {bench.reference:.6g} ns)")
    assert not bench.passes(written - latch_plain.MISS_STEP), (
        f"{table} {written - latch_plain.MISS_STEP:.6g} ns still passes (reference delay {bench.reference:.6g} ns)")
    assert bench.runs == 3
