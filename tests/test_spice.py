import math
import os
from pathlib import Path

import pytest

from umsel.cache import Cache
from umsel.spice import Job, SpiceError, StepError, kit_spiceinit, ngspice_version, parse_values, run, run_all, worker_count, _exit_accepted, _first_failure

CASES = Path(__file__).parent / "cases" / "spice"


def deck(name: str) -> str:
    return (CASES / name).read_text()


def rc_deck(resistance: str) -> str:
    text = deck("rc.sp")
    assert ".param res = 1k" in text
    return text.replace(".param res = 1k", f".param res = {resistance}")


def rc_step(resistance: float) -> float:
    # 1.2 V step at 1.005 ns into 1 pF, read at 2 ns
    return 1.2 * (1 - math.exp(-0.995e-9 / (resistance * 1e-12)))


def ngspice_children() -> list[int]:
    found = []
    for children in Path("/proc/self/task").glob("*/children"):
        for pid in children.read_text().split():
            comm = Path(f"/proc/{pid}/comm")
            if comm.exists() and comm.read_text().strip() == "ngspice":
                found.append(int(pid))
    return found


# parser

def test_meas_line_parses_to_first_number():
    text = "tcq                 =  1.780000e-10 targ=  2.190000e-09 trig=  2.010000e-09\n"
    assert parse_values(text) == {"tcq": 1.78e-10}


def test_echo_lines_parse():
    text = 'tcq_q_3 = 1.78E-10\nv_out = 0.756335\nleak = -3.5e-12\nn = 7\n'
    assert parse_values(text) == {"tcq_q_3": 1.78e-10, "v_out": 0.756335, "leak": -3.5e-12, "n": 7.0}


def test_listings_and_notes_are_not_figures():
    text = "\n".join([
        "q                                   5.9e-08",
        "v(out)[10] = 0.000000e+00",
        "Total analysis time (seconds) = 0.000142811",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "t_rise = ",
        "mode = fast",
    ])
    assert parse_values(text) == {}


@pytest.mark.parametrize("word", ["nan", "-NAN", "inf", "-INF", "Infinity"])
def test_non_finite_value_raises(word):
    with pytest.raises(ValueError, match="tcq_q_3 is not finite"):
        parse_values(f"v_out = 0.75\ntcq_q_3 = {word}\n")


def test_scratch_measures_repeated_by_a_search_are_not_figures():
    text = "m_lvl_q = 1.0e-01\nm_lvl_q = 7.0e-01\nvalue_0 = 1.2e-10\n"
    assert parse_values(text) == {"value_0": 1.2e-10}


def test_same_figure_from_meas_and_echo_is_accepted():
    assert parse_values("v_at = 7.563347e-01\nv_at = 0.756335\n") == {"v_at": 0.756335}


@pytest.mark.parametrize("pair", [(0.75, 0.76), (0.76, 0.75)])
def test_figure_printed_twice_with_different_values_raises(pair):
    with pytest.raises(ValueError, match="v_out printed twice"):
        parse_values(f"v_out = {pair[0]}\nv_out = {pair[1]}\n")


# worker count

def test_worker_count(monkeypatch):
    monkeypatch.setenv("UMSEL_JOBS", "3")
    assert worker_count() == 3
    assert worker_count(2) == 2
    monkeypatch.delenv("UMSEL_JOBS")
    assert worker_count() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("setting", ["two", "0", "-1", ""])
def test_bad_worker_count_raises(monkeypatch, setting):
    monkeypatch.setenv("UMSEL_JOBS", setting)
    with pytest.raises(ValueError, match="UMSEL_JOBS|at least 1"):
        worker_count()


def test_duplicate_job_names_raise(tmp_path):
    jobs = [Job("rc", "", []), Job("rc", "", [])]
    with pytest.raises(ValueError, match="unique: rc"):
        run_all(jobs, workers=1, root=tmp_path)


# runs on the kit

@pytest.mark.spice
def test_ngspice_version():
    assert "ngspice" in ngspice_version()


@pytest.mark.spice
def test_rc_deck_parses(tmp_path):
    result = run(Job("rc", deck("rc.sp"), ["v_out"]), tmp_path)
    assert not result.cached
    assert result.values["v_out"] == pytest.approx(rc_step(1e3), rel=1e-3)
    assert (tmp_path / "rc.sp").read_text() == deck("rc.sp")
    assert (tmp_path / "rc.log").exists()
    assert (tmp_path / ".spiceinit").read_text() == kit_spiceinit()
    assert kit_spiceinit().splitlines()[-1] == "set num_threads=1"


@pytest.mark.spice
def test_missing_name_raises_with_deck_and_log(tmp_path):
    cache = Cache(tmp_path / "cache")
    with pytest.raises(SpiceError) as caught:
        run(Job("rc_missing", deck("rc.sp"), ["v_out", "v_missing"]), tmp_path / "run", cache)
    message = str(caught.value)
    assert str(tmp_path / "run" / "rc_missing.sp") in message
    assert "v_missing" in message
    assert "v_out = 0.75" in message
    assert not any((tmp_path / "cache").rglob("*.json"))


@pytest.mark.spice
def test_failing_meas_raises(tmp_path):
    with pytest.raises(SpiceError, match="meas_fail.sp") as caught:
        run(Job("meas_fail", deck("meas_fail.sp"), ["t_rise"]), tmp_path)
    assert "out of interval" in str(caught.value)


@pytest.mark.spice
def test_nan_raises(tmp_path):
    with pytest.raises(SpiceError, match="i_in is not finite"):
        run(Job("nan", deck("nan.sp"), ["i_in"]), tmp_path)


@pytest.mark.spice
def test_non_zero_exit_raises(tmp_path):
    with pytest.raises(SpiceError, match="status 3"):
        run(Job("status", deck("status.sp"), ["v_a"]), tmp_path)


@pytest.mark.spice
@pytest.mark.parametrize("line", [
    "Error: something broke",
    "doAnalyses: TRAN:  Timestep too small",
    "warning: singular matrix",
    "no convergence in step",
])
def test_failure_message_raises(tmp_path, line):
    text = deck("message.sp").replace("MESSAGE", line)
    with pytest.raises(SpiceError, match="ngspice reported"):
        run(Job("message", text, ["v_a"]), tmp_path)


@pytest.mark.spice
def test_second_run_is_served_from_cache(tmp_path):
    cache = Cache(tmp_path / "cache")
    job = Job("rc", deck("rc.sp"), ["v_out"])
    first = run(job, tmp_path / "run", cache)
    assert not first.cached

    log = tmp_path / "run" / "rc.log"
    log.unlink()
    second = run(job, tmp_path / "run", cache)
    assert second.cached
    assert second.values == first.values
    # the seconds of the run that made the values, not of the cache read
    assert second.seconds == first.seconds > 0
    assert not log.exists()


@pytest.mark.spice
def test_run_all_keeps_job_order(tmp_path):
    resistances = {"rc_1k": 1e3, "rc_2k": 2e3, "rc_4k": 4e3}
    jobs = [Job(name, rc_deck(name[3:]), ["v_out"]) for name in resistances]
    results = run_all(jobs, workers=2, root=tmp_path)

    values = [result.values["v_out"] for result in results]
    expected = [rc_step(resistance) for resistance in resistances.values()]
    assert values == pytest.approx(expected, rel=1e-3)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["w0", "w1"]
    assert sorted(path.name for path in tmp_path.glob("w*/*.log")) == ["rc_1k.log", "rc_2k.log", "rc_4k.log"]


@pytest.mark.spice
def test_run_all_raises_first_failure_after_others_finish(tmp_path):
    jobs = [
        Job("rc_1k", rc_deck("1k"), ["v_out"]),
        Job("meas_fail", deck("meas_fail.sp"), ["t_rise"]),
        Job("rc_2k", rc_deck("2k"), ["v_out"]),
    ]
    with pytest.raises(SpiceError, match="meas_fail.sp"):
        run_all(jobs, workers=2, root=tmp_path)
    assert ngspice_children() == []


# a late step after the stop time

LATE = 'doAnalyses: TRAN:  Timestep too small; time = {}, timestep = 6.25e-24: trouble with node "vvss#branch"'


@pytest.mark.parametrize("stop, failed, accepted", [
    ("3.158e-09", "3.158e-09", True),
    ("3.15800e-09", "3.15803e-09", True),
    ("3.158e-09", "3.15804e-09", False),
    ("3.158e-09", "3.157e-09", False),
    ("3.157e-09", "3.158e-09", False),
])
def test_a_failed_step_is_accepted_only_at_the_echoed_stop_time(stop, failed, accepted):
    text = f"stop time {stop}\n{LATE.format(failed)}\n"
    assert (_first_failure(text) is None) == accepted


@pytest.mark.parametrize("text", [
    LATE.format("3.158e-09") + "\n",
    "stop time 3.158e-09x\n" + LATE.format("3.158e-09") + "\n",
    "stop time 3.158e-09\nError: no such vector tend\n",
    "stop time 3.158e-09\n" + LATE.format("3.158e-09x") + "\n",
])
def test_a_failed_step_without_its_stop_time_or_another_error_still_fails(text):
    assert _first_failure(text) is not None


def test_the_stop_time_of_the_run_that_failed_is_the_one_compared():
    text = "stop time 3.158e-09\nstop time 4.2e-09\n" + LATE.format("3.158e-09") + "\n"
    assert _first_failure(text) is not None


@pytest.mark.parametrize("status, text, accepted", [
    (0, "", True),
    (1, "stop time 3.158e-09\n" + LATE.format("3.158e-09") + "\n", True),
    (1, "stop time 3.158e-09\n" + LATE.format("3.158e-09") + "\nError: incomplete or empty netlist\n", True),
    (1, "stop time 3.158e-09\nError: incomplete or empty netlist\n", False),
    (1, "stop time 3.158e-09\n" + LATE.format("3.157e-09") + "\n", False),
    (1, "stop time 3.158e-09\n" + LATE.format("3.158e-09") + "\nError: no such vector x\n", False),
    (1, "", False),
    (2, "stop time 3.158e-09\n" + LATE.format("3.158e-09") + "\n", False),
])
def test_a_nonzero_exit_is_accepted_only_after_a_late_step_at_the_last_stop(status, text, accepted):
    assert _exit_accepted(status, text) == accepted


def test_a_deck_whose_last_run_ends_in_a_late_step_gives_its_values(tmp_path):
    result = run(Job("late_step", deck("late_step.sp"), ["rise_transition", "settle_rise"]), tmp_path)
    assert result.values["rise_transition"] == pytest.approx(1.618924e-10)
    assert result.values["settle_rise"] == pytest.approx(1.2)


def test_the_same_late_step_without_its_echoed_stop_time_fails(tmp_path):
    text = deck("late_step.sp").replace('echo "stop time 5.55e-09"\n', "")
    with pytest.raises(SpiceError, match="exited with status 1"):
        run(Job("late_step", text, ["rise_transition", "settle_rise"]), tmp_path)


def test_a_step_failure_before_the_stop_time_is_a_step_error(tmp_path):
    text = deck("late_step.sp").replace('echo "stop time 5.55e-09"', 'echo "stop time 6e-09"')
    with pytest.raises(StepError, match="exited with status 1"):
        run(Job("early_step", text, ["rise_transition", "settle_rise"]), tmp_path)


def test_another_failure_is_no_step_error(tmp_path):
    with pytest.raises(SpiceError) as raised:
        run(Job("meas_fail", deck("meas_fail.sp"), ["t_rise"]), tmp_path)
    assert not isinstance(raised.value, StepError)
