import json
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

import findings_plain
from findings_plain import BY_NAME, FINDINGS, FindingError, judge, parse, read_waveform, run_finding
from setup_plain import library_constraint
from umsel import kit

ROOT = Path(__file__).parent.parent
REPORT = ROOT / "reports" / "findings_tt.json"
LIBRARY = ROOT / "liberty" / "umsel_tt.lib"
VDD = findings_plain.VDD


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Each finding's three runs, made once for this module, with the folder that holds their logs."""
    root = tmp_path_factory.mktemp("findings")
    done = {}

    def get(name):
        if name not in done:
            done[name] = run_finding(BY_NAME[name], root / name), root / name
        return done[name]
    return get


@pytest.fixture(scope="module")
def committed():
    return json.loads(REPORT.read_text(encoding="utf-8"))


def agrees_with_report(result, recorded):
    for label in ("reference", "kit", "ours"):
        assert result[label]["captured"] == recorded[label]["captured"]
        for output, delay in result[label]["delay_ps"].items():
            wanted = recorded[label]["delay_ps"][output]
            assert (delay is None) == (wanted is None)
            if delay is not None:
                assert delay == pytest.approx(wanted, abs=0.01), f"{label} {output}"
    assert result["verdict"] == recorded["verdict"]


def passes_at_our_value(result):
    ours = result["ours"]
    assert ours["captured"] == 1
    assert ours["passes"], ours["fails_by"]
    # our value is the passing end of a 0.1 ps bracket, so its pushout sits just under the limit
    assert 9.5 <= ours["worst_pushout_percent"] <= 10.0


# the five findings

@pytest.mark.spice
def test_scan_enable_hold_at_the_kit_value_captures_the_scan_data(bench, committed):
    result, _ = bench("sdfbbp_1_sce_hold_rise")
    kit_run = result["kit"]
    # SCE has risen far enough before CLK that the flip-flop takes SCD's 0 instead of D's 1
    assert kit_run["captured"] == 0
    assert kit_run["fails_by"] == ["wrong value", "no crossing", "not held"]
    passes_at_our_value(result)
    agrees_with_report(result, committed["findings"]["sdfbbp_1_sce_hold_rise"])


@pytest.mark.spice
def test_dfrbp_2_hold_at_the_kit_value_is_late(bench, committed):
    result, _ = bench("dfrbp_2_d_hold_fall")
    kit_run = result["kit"]
    assert kit_run["captured"] == 1 and all(kit_run["held"].values())
    assert kit_run["fails_by"] == ["pushout above 10 %"]
    assert kit_run["worst_pushout_percent"] > 25
    passes_at_our_value(result)
    agrees_with_report(result, committed["findings"]["dfrbp_2_d_hold_fall"])


@pytest.mark.spice
def test_scan_enable_setup_at_the_kit_value_keeps_the_old_value(bench, committed):
    result, _ = bench("sdfbbp_1_sce_setup_fall")
    kit_run = result["kit"]
    # SCE falls after the clock, so SCD's 0 stays stored
    assert kit_run["captured"] == 0
    assert kit_run["fails_by"] == ["wrong value", "no crossing", "not held"]
    passes_at_our_value(result)
    agrees_with_report(result, committed["findings"]["sdfbbp_1_sce_setup_fall"])


@pytest.mark.spice
def test_dfrbp_1_hold_at_the_kit_value_is_late(bench, committed):
    result, _ = bench("dfrbp_1_d_hold_fall")
    kit_run = result["kit"]
    assert kit_run["captured"] == 1 and all(kit_run["held"].values())
    assert kit_run["fails_by"] == ["pushout above 10 %"]
    assert kit_run["worst_pushout_percent"] > 25
    passes_at_our_value(result)
    agrees_with_report(result, committed["findings"]["dfrbp_1_d_hold_fall"])


@pytest.mark.spice
def test_latch_setup_at_the_kit_value_is_late(bench, committed):
    result, _ = bench("dlhq_1_d_setup_rise")
    kit_run = result["kit"]
    assert kit_run["captured"] == 1 and kit_run["held"]["Q"]
    assert kit_run["fails_by"] == ["pushout above 10 %"]
    assert kit_run["worst_pushout_percent"] > 20
    passes_at_our_value(result)
    agrees_with_report(result, committed["findings"]["dlhq_1_d_setup_rise"])


# hand check of one figure against the printed delays

DELAY_LINE = r"^qn_delay\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)\s*$"


@pytest.mark.spice
def test_pushout_by_hand_from_the_printed_delays(bench):
    result, folder = bench("dfrbp_1_d_hold_fall")
    printed = {}
    for label in ("reference", "kit"):
        text = (folder / label / f"{label}.log").read_text(encoding="utf-8")
        delay, target, trigger = (float(value) for value in re.search(DELAY_LINE, text, re.MULTILINE).groups())
        assert delay == pytest.approx(target - trigger, abs=2e-15)
        printed[label] = delay * 1e12

    by_hand = 100 * (printed["kit"] / printed["reference"] - 1)
    assert result["kit"]["pushout_percent"]["Q_N"] == pytest.approx(by_hand, abs=1e-6)
    # Q_N: 175.2126 ps at the kit's value against 136.3359 ps settled
    assert by_hand == pytest.approx(100 * (175.2126 / 136.3359 - 1), abs=0.01)


@pytest.mark.spice
def test_garbled_or_missing_value_in_a_real_log_fails(bench):
    _, folder = bench("dfrbp_1_d_hold_fall")
    deck = (folder / "kit" / "kit.sp").read_text(encoding="utf-8")
    names = findings_plain.measure_names(deck)
    text = (folder / "kit" / "kit.log").read_text(encoding="utf-8")
    parse(text, names, "kit")

    garbled = re.sub(r"^(qn_delay\s*=\s*)\S+", r"\g<1>1.75x2126e-10", text, flags=re.MULTILINE)
    with pytest.raises(FindingError, match="qn_delay is not a number"):
        parse(garbled, names, "kit")
    missing = re.sub(r"^q_before\s*=.*\n", "", text, flags=re.MULTILINE)
    with pytest.raises(FindingError, match="no figure for measure q_before"):
        parse(missing, names, "kit")


# ngspice output

NAMES = ["clock_mid", "data_mid", "q_before", "qn_before", "q_delay", "qn_delay"]

GOOD_OUTPUT = """\
  Measurements for Transient Analysis

clock_mid           =   4.51000e-09
data_mid            =   4.09528e-09
q_before            =  4.250496e-08
qn_before           =  1.199999e+00
q_delay             =  2.196591e-10 targ=  4.729659e-09 trig=  4.510000e-09
qn_delay            =  1.752126e-10 targ=  4.685213e-09 trig=  4.510000e-09

ngspice-45 done
"""

NO_CROSSING = """\
  Measurements for Transient Analysis

Error: measure  qn_delay  trig(TARG) : out of interval
 .meas tran qn_delay trig v(clk) val=    6.000000000000000e-01     rise=2 targ v(q_n) val=    6.000000000000000e-01     fall=1 td=    4.494500000000000e-09    failed!
clock_mid           =   4.51000e-09
data_mid            =   4.09528e-09
q_before            =  4.250496e-08
qn_before           =  1.199999e+00
q_delay             =  2.196591e-10 targ=  4.729659e-09 trig=  4.510000e-09
"""


def test_parse_reads_every_measure():
    values = parse(GOOD_OUTPUT, NAMES, "deck")
    assert set(values) == set(NAMES)
    assert values["qn_delay"] == pytest.approx(1.752126e-10)


def test_parse_takes_a_delay_that_never_came_as_none():
    assert parse(NO_CROSSING, NAMES, "deck")["qn_delay"] is None


def test_parse_failed_placement_measure_raises():
    text = GOOD_OUTPUT.replace("clock_mid           =   4.51000e-09\n",
                               " .meas tran clock_mid when v(clk)=0.6 rise=2 failed!\n")
    with pytest.raises(FindingError, match="no figure for measure clock_mid"):
        parse(text, NAMES, "deck")


def test_parse_measure_printed_twice_raises():
    with pytest.raises(FindingError, match="printed twice"):
        parse(GOOD_OUTPUT + "q_before            =  4.250496e-08\n", NAMES, "deck")


def test_parse_aborted_run_raises():
    text = GOOD_OUTPUT + "doAnalyses: TRAN:  Timestep too small; time = 4e-09\nrun simulation(s) aborted\n"
    with pytest.raises(FindingError, match="Timestep too small"):
        parse(text, NAMES, "deck")


def test_simulate_without_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FindingError, match="ngspice is not on PATH"):
        findings_plain.simulate(tmp_path, "run", "title\n.end\n", ("Q",))


# waveform

def write_waveform(folder, rows, header="time v(q) v(q_n)"):
    path = folder / "outputs.txt"
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


def test_read_waveform(tmp_path):
    path = write_waveform(tmp_path, [(0, 0, VDD), (1e-9, VDD, 0)])
    times, volts = read_waveform(path, ("Q", "Q_N"))
    assert list(times) == [0, 1]
    assert list(volts["Q_N"]) == [VDD, 0]


def test_read_waveform_garbled_raises(tmp_path):
    path = write_waveform(tmp_path, [(0, 0, VDD), (1e-9, VDD, 0)])
    path.write_text(path.read_text().replace("1.200000000000e+00", "1.2000x0000000e+00", 1))
    with pytest.raises(FindingError, match="not a number"):
        read_waveform(path, ("Q", "Q_N"))


def test_read_waveform_short_row_raises(tmp_path):
    path = write_waveform(tmp_path, [(0, 0, VDD), (1e-9, VDD)])
    with pytest.raises(FindingError, match="expected 3 columns"):
        read_waveform(path, ("Q", "Q_N"))


def test_read_waveform_missing_raises(tmp_path):
    with pytest.raises(FindingError, match="was not written"):
        read_waveform(tmp_path / "outputs.txt", ("Q", "Q_N"))


def test_read_waveform_wrong_header_raises(tmp_path):
    path = write_waveform(tmp_path, [(0, 0), (1e-9, VDD)], header="time v(q)")
    with pytest.raises(FindingError, match="header"):
        read_waveform(path, ("Q", "Q_N"))


# judging a run

REFERENCE = {"Q": 180.0, "Q_N": 140.0}
TC = 4.0
STOP = 8.0


def capture(q_delay=190.0, qn_delay=150.0, q_end=VDD, drop=None):
    """A run of dfrbp_1 that stores 1: outputs switch at their delays (ps), Q may end elsewhere or drop at a time (ns)."""
    times = np.linspace(0.0, STOP, 8001)
    q = np.where(times >= TC + q_delay / 1000, q_end, 0.0)
    if drop is not None:
        q = np.where(times >= drop, 0.0, q)
    qn = np.where(times >= TC + qn_delay / 1000, 0.0, VDD)
    run = {"delay_ps": {"Q": q_delay, "Q_N": qn_delay}}
    volts = {"Q": q, "Q_N": qn}
    run["captured"] = findings_plain.stored_value(BY_NAME["dfrbp_1_d_hold_fall"], volts)
    return run, times, volts


def judged(run, times, volts):
    return judge(BY_NAME["dfrbp_1_d_hold_fall"], run, times, volts, TC, TC - 0.5, STOP, REFERENCE)


def test_judge_passes_a_clean_capture():
    run = judged(*capture())
    assert run["passes"] and run["fails_by"] == []
    assert run["worst_pushout_percent"] == pytest.approx(100 * (150 / 140 - 1))


@pytest.mark.parametrize("factor, expected", [(1.0999, True), (1.1001, False)])
def test_judge_pushout_limit_on_q_n(factor, expected):
    assert judged(*capture(qn_delay=factor * REFERENCE["Q_N"]))["passes"] is expected


def test_judge_lost_capture_fails_as_not_held():
    run = judged(*capture(drop=6.0))
    assert run["fails_by"] == ["wrong value", "not held"]


def test_judge_output_short_of_the_rail_fails():
    run = judged(*capture(q_end=0.85 * VDD))
    assert run["captured"] is None
    assert "wrong value" in run["fails_by"] and "not held" in run["fails_by"]


def test_judge_missing_crossing_fails():
    run, times, volts = capture()
    run["delay_ps"]["Q"] = None
    assert judged(run, times, volts)["fails_by"] == ["no crossing"]


# deck

def test_render_sets_every_placement():
    finding = BY_NAME["dfrbp_1_d_hold_fall"]
    text = findings_plain.render(finding, 4.51, -0.28, 8.1)
    assert ".param tc=4.51n constraint=-0.28n" in text
    assert ".param tstep=0.005n tstop=8.1n" in text


def test_fill_missing_param_raises():
    with pytest.raises(FindingError, match=r"\.param tc is set 0 times"):
        findings_plain.fill("title\n.param vdd=1.2\n.end\n", {"tc": "1n"})


@pytest.mark.parametrize("finding", FINDINGS, ids=lambda finding: finding.name)
def test_no_measured_ramp_starts_before_the_preset_has_settled(finding):
    values = (findings_plain.reference_constraint(finding), finding.kit / 1000, finding.ours / 1000)
    tc = findings_plain.clock_time(finding, values)
    assert tc - findings_plain.ramp(finding.clock_slew) / 2 >= finding.free - 1e-12
    for constraint in values:
        tdat = findings_plain.data_time(finding, tc, constraint)
        assert tdat - findings_plain.ramp(finding.data_slew) / 2 >= finding.free - 1e-12


@pytest.mark.parametrize("finding", FINDINGS, ids=lambda finding: finding.name)
def test_every_deck_has_the_measures_that_are_read(finding):
    names = findings_plain.measure_names((findings_plain.CASES / finding.deck).read_text(encoding="utf-8"))
    assert set(findings_plain.required(finding)) <= set(names)


# the committed report and the rows it came from

def test_committed_report_matches_the_findings(committed):
    assert next(iter(committed)) == "generated"
    assert committed["generated"].startswith("by python tests/findings_plain.py --out reports/findings_tt.json")
    assert list(committed["findings"]) == [finding.name for finding in FINDINGS]
    for finding in FINDINGS:
        recorded = committed["findings"][finding.name]
        assert recorded["row"] == finding.row()
        assert recorded["verdict"] == ("passes" if recorded["kit"]["passes"] else "fails")


def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def kit_constraint(finding):
    """The kit's entry in ps, interpolated on its table at the finding's point."""
    library = parse_liberty(kit.kit_liberty("tt").read_text(encoding="utf-8"))
    cell = next(group for group in library.get_groups("cell") if _plain(group.args[0]) == finding.cell)
    pin = next(group for group in cell.get_groups("pin") if _plain(group.args[0]) == finding.pin)
    timing = [group for group in pin.get_groups("timing")
              if _plain(group.get("related_pin")) == finding.related
              and _plain(group.get("timing_type")) == finding.timing_type]
    assert len(timing) == 1
    table = timing[0].get_groups(finding.table)[0]
    rows, columns = (np.ravel(table.get_array(name)).astype(float) for name in ("index_1", "index_2"))
    values = np.atleast_2d(table.get_array("values")).astype(float)
    along_columns = [np.interp(finding.clock_slew, columns, row) for row in values]
    return float(np.interp(finding.data_slew, rows, along_columns)) * 1000


@pytest.mark.kit
@pytest.mark.parametrize("finding", FINDINGS, ids=lambda finding: finding.name)
def test_rows_hold_the_written_and_the_kit_entries(finding):
    ours = library_constraint(LIBRARY, cell=finding.cell, pin=finding.pin, related=finding.related,
                              timing_type=finding.timing_type, table=finding.table,
                              point=(finding.data_slew, finding.clock_slew))
    assert ours == pytest.approx(finding.ours, abs=1e-3)
    assert kit_constraint(finding) == pytest.approx(finding.kit, abs=1e-3)
