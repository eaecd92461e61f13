import math

import pytest

from umsel import crosscheck
from umsel.crosscheck import CrossCheckError

# share goes from 0.5 at the pushout point to 0.9 some 80 ps further out
WIDTH = 0.080 / math.log(9)
ROOT = 0.1234


def logistic(x, centre, width=WIDTH):
    return 1.0 / (1.0 + math.exp(-(x - centre) / width))


class Recorder:
    def __init__(self, shares):
        self.shares = shares
        self.offsets = []

    def __call__(self, offset):
        self.offsets.append(offset)
        return self.shares(offset)


def two_outputs(first, second):
    return Recorder(lambda x: {"Q": logistic(x, first), "Q_N": logistic(x, second)})


# objective

def test_objective_is_ruled_by_the_least_share_in_both_orders():
    assert crosscheck.objective({"Q": 0.7, "Q_N": 0.4}) == pytest.approx(0.01)
    assert crosscheck.objective({"Q": 0.4, "Q_N": 0.7}) == pytest.approx(0.01)
    assert crosscheck.objective({"Q": 0.5}) == 0.0
    assert crosscheck.objective({"Q": 0.9}, target=0.8) == pytest.approx(0.01)


@pytest.mark.parametrize("shares", [{}, {"Q": float("nan")}, {"Q": 0.6, "Q_N": float("inf")}, {"Q": "high"}, None])
def test_objective_rejects_empty_or_garbled_shares(shares):
    with pytest.raises(CrossCheckError):
        crosscheck.objective(shares)


# search on synthetic responses

@pytest.mark.parametrize("first, second", [(ROOT - 0.02, ROOT), (ROOT, ROOT - 0.02)])
def test_search_finds_the_root_of_the_worse_output(first, second):
    evaluate = two_outputs(first, second)
    found = crosscheck.nelder_mead(evaluate, start=ROOT + 0.300, step=0.075, bisection=ROOT)
    assert abs(found.value - ROOT) <= 0.0005
    assert found.counted
    assert found.agrees
    assert abs(found.figure - 0.5) <= 0.002


def test_search_from_an_offset_off_the_bisection_grid():
    evaluate = two_outputs(ROOT, ROOT - 0.03)
    found = crosscheck.nelder_mead(evaluate, start=ROOT + 0.2871, step=0.075, bisection=ROOT)
    assert abs(found.value - ROOT) <= 0.0005
    assert found.counted and found.agrees


def test_search_converges_when_one_side_never_switches():
    def shares(x):
        return {"Q": 0.0 if x < ROOT - 0.020 else logistic(x, ROOT), "Q_N": logistic(x, ROOT - 0.01)}

    found = crosscheck.nelder_mead(Recorder(shares), start=ROOT + 0.300, step=0.075, bisection=ROOT)
    assert abs(found.value - ROOT) <= 0.0005
    assert found.counted


def test_figure_off_its_target_is_not_counted():
    def shares(x):
        return {"Q": 0.4 * logistic(x, ROOT), "Q_N": logistic(x, ROOT)}

    found = crosscheck.nelder_mead(Recorder(shares), start=ROOT + 0.300, step=0.075, bisection=ROOT)
    assert not found.counted
    assert not found.agrees
    assert found.figure <= 0.4
    assert "more than 0.002" in found.message


def test_agreement_limit_against_the_bisection():
    evaluate = two_outputs(ROOT, ROOT - 0.02)
    near = crosscheck.nelder_mead(evaluate, start=ROOT + 0.300, step=0.075, bisection=ROOT + 0.0004)
    far = crosscheck.nelder_mead(evaluate, start=ROOT + 0.300, step=0.075, bisection=ROOT + 0.0006)
    assert near.counted and near.agrees
    assert far.counted and not far.agrees
    assert "from the bisection" in far.message


# evaluation count

def test_count_is_one_per_distinct_offset():
    evaluate = two_outputs(ROOT, ROOT - 0.02)
    found = crosscheck.nelder_mead(evaluate, start=ROOT + 0.300, step=0.075, bisection=ROOT)
    assert found.evaluations == len(evaluate.offsets)
    assert len(set(evaluate.offsets)) == len(evaluate.offsets)
    assert found.evaluations <= 60


def test_repeated_offset_is_not_run_again(monkeypatch):
    minimize = crosscheck.minimize
    calls = []

    def counting(cost, *args, **kwargs):
        def counted(point):
            calls.append(float(point[0]))
            return cost(point)
        return minimize(counted, *args, **kwargs)

    monkeypatch.setattr(crosscheck, "minimize", counting)
    evaluate = two_outputs(ROOT, ROOT - 0.02)
    found = crosscheck.nelder_mead(evaluate, start=ROOT + 0.300, step=0.075, bisection=ROOT)
    assert len(calls) > len(set(calls))
    assert found.evaluations == len(evaluate.offsets) == len(set(calls))


def test_count_stays_within_the_limit_and_is_reported():
    evaluate = two_outputs(ROOT, ROOT - 0.02)
    found = crosscheck.nelder_mead(evaluate, start=ROOT + 0.300, step=0.075, bisection=ROOT, max_evaluations=8)
    assert found.evaluations == len(set(evaluate.offsets)) <= 8
    assert "stopped at 8 evaluations" in found.message


def test_saturated_share_stops_at_the_limit():
    evaluate = Recorder(lambda x: {"Q": 0.4 * logistic(x, ROOT)})
    found = crosscheck.nelder_mead(evaluate, start=ROOT + 0.300, step=0.075, bisection=ROOT, max_evaluations=20)
    assert found.evaluations <= 20
    assert not found.counted
    assert "stopped at 20 evaluations" in found.message


def test_a_failing_run_propagates():
    def evaluate(offset):
        raise RuntimeError("ngspice exited with status 1")

    with pytest.raises(RuntimeError, match="status 1"):
        crosscheck.nelder_mead(evaluate, start=0.3, step=0.075, bisection=0.1)


def test_a_garbled_run_result_is_rejected():
    with pytest.raises(CrossCheckError, match="not finite"):
        crosscheck.nelder_mead(lambda x: {"Q": float("nan")}, start=0.3, step=0.075, bisection=0.1)
    with pytest.raises(CrossCheckError, match="no output shares"):
        crosscheck.nelder_mead(lambda x: {}, start=0.3, step=0.075, bisection=0.1)


@pytest.mark.parametrize("start, step, bisection", [
    (float("nan"), 0.075, 0.1), (0.3, 0.0, 0.1), (0.3, -0.075, 0.1), (0.3, 0.075, None),
])
def test_bad_search_settings_are_rejected(start, step, bisection):
    with pytest.raises(CrossCheckError):
        crosscheck.nelder_mead(two_outputs(ROOT, ROOT), start=start, step=step, bisection=bisection)


# convergence of the numerical settings

@pytest.mark.parametrize("sign", [1, -1])
def test_relative_limit(sign):
    value = 0.1
    assert not crosscheck.convergence(value, value + sign * 0.00101).ok
    held = crosscheck.convergence(value, value + sign * 0.00099)
    assert held.ok
    assert held.allowed == pytest.approx(0.001)
    assert held.moved == pytest.approx(0.00099)


def test_relative_limit_on_a_negative_value():
    assert not crosscheck.convergence(-0.1, -0.1 - 0.00101).ok
    assert crosscheck.convergence(-0.1, -0.1 + 0.00099).ok


@pytest.mark.parametrize("sign", [1, -1])
def test_absolute_floor(sign):
    value = 0.02
    assert not crosscheck.convergence(value, value + sign * 0.00051).ok
    held = crosscheck.convergence(value, value + sign * 0.00049)
    assert held.ok
    assert held.allowed == pytest.approx(0.0005)


@pytest.mark.parametrize("rerun", [None, float("nan"), float("inf")])
def test_missing_rerun_fails(rerun):
    with pytest.raises(CrossCheckError):
        crosscheck.convergence(0.1, rerun)


# estimate from the 10 ps sweep

def sweep(passing):
    return [(round(0.300 - 0.010 * index, 3), passing(round(0.300 - 0.010 * index, 3))) for index in range(31)]


def test_sweep_clean_knee():
    assert crosscheck.sweep_estimate(sweep(lambda x: x >= 0.120)) == pytest.approx(0.120)


def test_sweep_all_passing():
    assert crosscheck.sweep_estimate(sweep(lambda x: True)) == 0.0


def test_sweep_takes_the_top_run_of_passes():
    steps = sweep(lambda x: x >= 0.150 or 0.060 <= x <= 0.080)
    assert crosscheck.sweep_estimate(steps) == pytest.approx(0.150)


def test_sweep_order_does_not_matter():
    steps = sweep(lambda x: x >= 0.150 or 0.060 <= x <= 0.080)
    assert crosscheck.sweep_estimate(steps[::-1]) == pytest.approx(0.150)


def test_sweep_first_step_failing():
    assert crosscheck.sweep_estimate(sweep(lambda x: x < 0.300)) is None


@pytest.mark.parametrize("steps", [
    [],
    [(0.3, True), (0.2,)],
    [(float("nan"), True)],
    [(0.3, "pass")],
    [(0.3, True), (0.3, False)],
])
def test_sweep_rejects_empty_or_garbled_lists(steps):
    with pytest.raises(CrossCheckError):
        crosscheck.sweep_estimate(steps)
