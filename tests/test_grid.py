import math

import pytest

from umsel.grid import RefineError, bilinear, bound, curvature_estimate, refine, window

DELAY = (0.025, 0.001)
CONSTRAINT = (0.015, 0.0015)

SLEW = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOAD = [0.0005, 0.0515, 0.1025]


class Recorder:
    """Measure callback that evaluates f and keeps every batch."""

    def __init__(self, function):
        self.function = function
        self.batches = []

    def __call__(self, points):
        self.batches.append(list(points))
        return [self.function(x, y) for x, y in points]


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


# bilinear

TABLE_1 = [1.0, 2.0, 4.0]
TABLE_2 = [10.0, 20.0, 40.0]
TABLE = [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [4.0, 9.0, 11.0]]


def test_bilinear_exact_at_grid_points():
    for i, x in enumerate(TABLE_1):
        for j, y in enumerate(TABLE_2):
            assert bilinear(TABLE_1, TABLE_2, TABLE, x, y) == TABLE[i][j]


def test_bilinear_inside_last_interval_of_both_axes():
    # corners 5, 8, 9, 11 with both weights 1/2
    assert bilinear(TABLE_1, TABLE_2, TABLE, 3.0, 30.0) == pytest.approx(8.25, abs=1e-12)


def test_bilinear_extrapolates_past_both_upper_ends():
    # x = 5 on the rows x = 2, 4 gives 11 at y = 20 and 12.5 at y = 40, then y = 50
    assert bilinear(TABLE_1, TABLE_2, TABLE, 5.0, 50.0) == pytest.approx(13.25, abs=1e-12)


def test_bilinear_extrapolates_below_both_lower_ends():
    # y = 0 gives 0 on x = 1 and 1 on x = 2, then x = 0
    assert bilinear(TABLE_1, TABLE_2, TABLE, 0.0, 0.0) == pytest.approx(-1.0, abs=1e-12)


def test_bilinear_single_point_axis():
    assert bilinear([0.5], [1.0, 2.0, 3.0], [[1.0, 3.0, 4.0]], 7.0, 2.5) == pytest.approx(3.5)
    assert bilinear([0.5], [1.0, 2.0, 3.0], [[1.0, 3.0, 4.0]], 0.0, 4.0) == pytest.approx(5.0)


def test_bilinear_shape_mismatch_raises():
    with pytest.raises(ValueError, match="shape"):
        bilinear(TABLE_1, TABLE_2[:2], TABLE, 1.0, 10.0)
    with pytest.raises(ValueError, match="rectangular"):
        bilinear(TABLE_1, TABLE_2, [[1.0, 2.0, 4.0], [3.0, 5.0], [4.0, 9.0, 11.0]], 1.0, 10.0)


def test_bilinear_non_increasing_index_raises():
    with pytest.raises(ValueError, match="index_1 is not strictly increasing"):
        bilinear([1.0, 2.0, 2.0], TABLE_2, TABLE, 1.0, 10.0)
    with pytest.raises(ValueError, match="index_2 is not strictly increasing"):
        bilinear(TABLE_1, [10.0, 40.0, 20.0], TABLE, 1.0, 10.0)


def test_bilinear_garbled_input_raises():
    with pytest.raises(ValueError, match="non-empty"):
        bilinear([], TABLE_2, [], 1.0, 10.0)
    with pytest.raises(ValueError, match="non-finite"):
        bilinear(TABLE_1, TABLE_2, [[1.0, 2.0, 4.0], [3.0, math.nan, 8.0], [4.0, 9.0, 11.0]], 1.0, 10.0)
    with pytest.raises(ValueError, match="x is not finite"):
        bilinear(TABLE_1, TABLE_2, TABLE, math.inf, 10.0)


# bound

@pytest.mark.parametrize(
    "value, rel_abs, expected",
    [
        (0.0401, DELAY, 0.0010025),  # just into the relative part
        (0.0399, DELAY, 0.001),  # just inside the absolute part
        (-0.0401, DELAY, 0.0010025),
        (0.1001, CONSTRAINT, 0.0015015),
        (0.0999, CONSTRAINT, 0.0015),
    ],
)
def test_bound_relative_and_absolute_parts(value, rel_abs, expected):
    assert bound(value, *rel_abs) == pytest.approx(expected, rel=1e-12)


def test_bound_rejects_bad_arguments():
    with pytest.raises(ValueError, match="negative"):
        bound(1.0, -0.025, 0.001)
    with pytest.raises(ValueError, match="value is not finite"):
        bound(math.nan, *DELAY)


# curvature_estimate

@pytest.mark.parametrize("a", [3.0, -3.0])
def test_curvature_estimate_of_parabola(a):
    index = [0.0, 0.5, 1.5, 2.0, 4.0]
    column = [a * x * x + 2.0 * x + 1.0 for x in index]
    expected = [abs(2 * a) * (b - l) ** 2 / 8 for l, b in zip(index, index[1:])]
    assert curvature_estimate(index, column) == pytest.approx(expected, rel=1e-12)


def test_curvature_estimate_takes_larger_end_point_in_both_orders():
    index = [0.0, 1.0, 2.0, 3.0]
    assert curvature_estimate(index, [0.0, 0.0, 0.0, 1.0]) == [0.0, 0.125, 0.125]
    assert curvature_estimate(index, [1.0, 0.0, 0.0, 0.0]) == [0.125, 0.125, 0.0]


def test_curvature_estimate_short_axes():
    assert curvature_estimate([0.0, 1.0], [0.0, 5.0]) == [0.0]
    assert curvature_estimate([0.0], [2.0]) == []


def test_curvature_estimate_garbled_input_raises():
    with pytest.raises(ValueError, match="column has 2 values"):
        curvature_estimate([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(ValueError, match="not strictly increasing"):
        curvature_estimate([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])


# refine on small hand cases

def square(x, y):
    return x * x


def test_refine_hand_case():
    # f'' = 2 and h = 1 give an estimate of 0.25 against half the bound 0.05,
    # and the midpoints miss by 0.25. After the split the estimate is 0.0625
    # and the midpoints miss by 0.0625, which is inside 0.1.
    measure = Recorder(square)
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], measure, 0.0, 0.1)
    assert result.index_1 == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert result.index_2 == [0.0, 1.0]
    assert result.values == [[x * x] * 2 for x in result.index_1]
    assert result.passes == 1
    assert [len(batch) for batch in measure.batches] == [6, 4, 8]
    assert result.measured_count == 18
    assert [probe.missed for probe in result.probes] == [True] * 4 + [False] * 8
    first = result.probes[0]
    assert (first.x, first.y, first.measured, first.interpolated) == (0.5, 0.0, 0.25, 0.5)


def test_refine_probes_only_past_half_the_bound():
    # estimate 0.25 is exactly half of 0.5, so nothing is probed
    measure = Recorder(square)
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], measure, 0.0, 0.5)
    assert result.probes == []
    assert len(measure.batches) == 1

    # just past: probed, and the 0.25 miss is inside the bound
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.4999)
    assert len(result.probes) == 4
    assert not any(probe.missed for probe in result.probes)
    assert result.index_1 == [0.0, 1.0, 2.0]


def test_refine_miss_is_past_the_bound():
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.25)
    assert result.index_1 == [0.0, 1.0, 2.0]
    assert len(result.probes) == 4

    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.2499)
    assert result.index_1 == [0.0, 0.5, 1.0, 1.5, 2.0]


def test_refine_both_axes_measures_crossings():
    measure = Recorder(lambda x, y: x * x + y * y)
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], measure, 0.0, 0.1)
    assert result.index_1 == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert result.index_2 == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert [len(batch) for batch in measure.batches] == [9, 12, 4, 40]
    assert sorted(measure.batches[2]) == [(0.5, 0.5), (0.5, 1.5), (1.5, 0.5), (1.5, 1.5)]
    assert result.measured_count == 65


@pytest.mark.parametrize("function", [lambda x, y: y * x * x, lambda x, y: (1 - y) * x * x])
def test_refine_curvature_on_one_line_only(function):
    # the flat line must not hide the curved one, and each midpoint joins once
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(function), 0.0, 0.1)
    assert result.index_1 == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert [probe.missed for probe in result.probes[:4]].count(True) == 2


@pytest.mark.parametrize(
    "function, probed",
    [(lambda x, y: x * x + 2.0, 0.5), (lambda x, y: (2.0 - x) ** 2 + 2.0, 1.5)],
)
def test_refine_half_bound_from_larger_end_value(function, probed):
    # both intervals estimate 0.25, half bounds are 0.15 (ends 2, 3) and 0.3 (ends 3, 6)
    measure = Recorder(function)
    refine([0.0, 1.0, 2.0], [0.0, 1.0], measure, 0.1, 0.0)
    assert {x for x, y in measure.batches[1]} == {probed}


def test_refine_starting_values_are_not_measured_again():
    measure = Recorder(square)
    values = [[0.0, 0.0], [1.0, 1.0], [4.0, 4.0]]
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], measure, 0.0, 0.1, values=values)
    assert [len(batch) for batch in measure.batches] == [4, 8]
    assert result.measured_count == 12


def test_refine_garbled_input_raises():
    with pytest.raises(ValueError, match="shape"):
        refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.1, values=[[0.0, 0.0]])
    with pytest.raises(RefineError, match="returned 1 values for 6 points"):
        refine([0.0, 1.0, 2.0], [0.0, 1.0], lambda points: [0.0], 0.0, 0.1)
    with pytest.raises(RefineError, match="returned nan"):
        refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(lambda x, y: math.nan), 0.0, 0.1)
    with pytest.raises(ValueError, match="negative"):
        refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), -0.1, 0.1)


# limits

def test_refine_max_points():
    # abs_ = 0.1 grows the 3-point axis to 5
    refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.1, max_points=5)
    with pytest.raises(RefineError, match="index_1 would grow to 5 points, above the limit of 4"):
        refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.1, max_points=4)


def bent(x, y):
    # x^2 up to 12, then its tangent, so the interval past 12 holds at its midpoint
    return x * x if x <= 12.0 else 24.0 * x - 144.0


@pytest.mark.parametrize("along", [1, 2])
def test_refine_default_limit_takes_exactly_25_points(along):
    # 13 points and 12 missed midpoints give 25; one straight interval more would give 26
    def measure(points):
        return [bent(x, y) if along == 1 else bent(y, x) for x, y in points]

    def run(count):
        index = [float(k) for k in range(count)]
        indices = (index, [0.0, 1.0]) if along == 1 else ([0.0, 1.0], index)
        return refine(*indices, measure, 0.0, 0.1)

    result = run(13)
    grown = result.index_1 if along == 1 else result.index_2
    assert len(grown) == 25 and grown[-2:] == [11.5, 12.0]

    # off both grids in the last interval: x^2 at 11.75 against 138.0625, 1/16 off
    x, y = (11.75, 0.5) if along == 1 else (0.5, 11.75)
    assert bilinear(result.index_1, result.index_2, result.values, x, y) == pytest.approx(138.125, abs=1e-9)

    with pytest.raises(RefineError, match=f"index_{along} would grow to 26 points, above the limit of 25$"):
        run(14)


def test_refine_max_passes():
    # abs_ = 0.05 needs two passes: the h = 0.5 midpoints miss by 0.0625
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.05, max_passes=2)
    assert result.passes == 2
    assert len(result.index_1) == 9
    with pytest.raises(RefineError, match="after 1 passes"):
        refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.05, max_passes=1)


# finding 8 of the design review

def parabola(x, y):
    return 0.05 * x * x + 0.3 * y


@pytest.mark.parametrize("rel_abs", [DELAY, CONSTRAINT])
def test_refine_adds_only_missed_probes(rel_abs):
    measure = Recorder(parabola)
    result = refine(SLEW, LOAD, measure, *rel_abs)

    added_1 = set(result.index_1) - set(SLEW)
    added_2 = set(result.index_2) - set(LOAD)
    missed = {probe.x for probe in result.probes if probe.missed}
    kept = [probe for probe in result.probes if not probe.missed]
    assert added_1
    assert added_1 == missed
    assert not added_2

    # probes that held are reported, and only added when another probe
    # at the same midpoint missed
    assert kept
    for probe in kept:
        assert abs(probe.measured - probe.interpolated) <= bound(probe.measured, *rel_abs)
        assert (probe.x in result.index_1) == (probe.x in missed)

    # final table holds the bound on every line and cell centre
    for x in result.index_1 + midpoints(result.index_1):
        for y in result.index_2 + midpoints(result.index_2):
            error = abs(bilinear(result.index_1, result.index_2, result.values, x, y) - parabola(x, y))
            assert error <= bound(parabola(x, y), *rel_abs)


def kink(x, y):
    return max(x, 0.5)


def test_refine_ends_probes_the_outer_intervals_that_the_estimate_misses():
    # f'' at x = 1 is 0.5, an estimate of 0.0625 against half the bound 0.1, so only the end rule
    # probes x = 0.5, where the kink leaves the interpolation 0.25 off
    plain = refine([0.0, 1.0, 2.0, 3.0], [0.0, 1.0], Recorder(kink), 0.0, 0.2)
    assert plain.index_1 == [0.0, 1.0, 2.0, 3.0] and plain.probes == []

    measure = Recorder(kink)
    result = refine([0.0, 1.0, 2.0, 3.0], [0.0, 1.0], measure, 0.0, 0.2, ends=True)
    assert result.index_1 == [0.0, 0.5, 1.0, 2.0, 3.0]
    assert result.index_2 == [0.0, 1.0]
    assert result.passes == 1
    missed = sorted((probe.x, probe.y) for probe in result.probes if probe.missed)
    assert missed == [(0.5, 0.0), (0.5, 1.0)]
    # the last interval of axis 1, the one interval of axis 2, and the new first interval held
    held = {(probe.x, probe.y) for probe in result.probes if not probe.missed}
    assert {(2.5, 0.0), (2.5, 1.0), (0.0, 0.5), (3.0, 0.5), (0.25, 0.0), (0.25, 1.0)} <= held


def test_refine_ends_add_nothing_where_the_end_probes_hold():
    measure = Recorder(lambda x, y: 0.02 + 0.3 * x + 0.5 * y + 0.7 * x * y)
    result = refine(SLEW, LOAD, measure, *DELAY, ends=True)
    assert result.index_1 == SLEW and result.index_2 == LOAD
    assert result.passes == 0
    # both outer intervals of each axis, along every line of the other
    assert len(result.probes) == 2 * len(LOAD) + 2 * len(SLEW)
    assert not any(probe.missed for probe in result.probes)


def test_refine_bilinear_function_adds_and_probes_nothing():
    measure = Recorder(lambda x, y: 0.02 + 0.3 * x + 0.5 * y + 0.7 * x * y)
    result = refine(SLEW, LOAD, measure, *DELAY)
    assert result.index_1 == SLEW
    assert result.index_2 == LOAD
    assert result.probes == []
    assert result.passes == 0
    assert len(measure.batches) == 1
    assert result.measured_count == len(SLEW) * len(LOAD)


# the window a judged probe must land in

@pytest.mark.parametrize("value, rel_abs", [(0.3, CONSTRAINT), (-0.3, CONSTRAINT), (0.05, CONSTRAINT),
                                            (-0.05, CONSTRAINT), (0.0, CONSTRAINT), (0.2, DELAY)])
def test_window_ends_hold_and_just_past_them_miss(value, rel_abs):
    low, high = window(value, *rel_abs)
    assert low < value < high
    for end, outside in ((low, low - 1e-7), (high, high + 1e-7)):
        assert abs(end - value) <= bound(end, *rel_abs) * (1 + 1e-9)
        assert abs(outside - value) > bound(outside, *rel_abs)


def test_window_relative_part_where_it_is_larger():
    # 1.5 % of the measured value: 0.3 / 0.985 above, 0.3 / 1.015 below
    assert window(0.3, *CONSTRAINT) == pytest.approx((0.3 / 1.015, 0.3 / 0.985), rel=1e-12)
    assert window(0.05, *CONSTRAINT) == pytest.approx((0.0485, 0.0515), rel=1e-12)


def test_window_garbled_input_raises():
    with pytest.raises(ValueError, match="not finite"):
        window(math.nan, *CONSTRAINT)
    with pytest.raises(ValueError, match="negative"):
        window(0.1, -0.01, 0.001)


# probes by line and by judgement

class Judge:
    """Judge callback that decides each probe from f and keeps every batch."""

    def __init__(self, function):
        self.function = function
        self.batches = []

    def __call__(self, probes):
        self.batches.append(list(probes))
        verdicts = []
        for x, y, low, high in probes:
            value = self.function(x, y)
            verdicts.append(1 if value > high else -1 if value < low else 0)
        return verdicts


def curved_on_one_line(x, y):
    # most curved along x on the line y = 2, and nearly straight along y
    return x * x * (1.0 + 0.01 * y * (4.0 - y))


def test_lines_probe_the_most_curved_line_first_and_stop_at_its_miss():
    # the kit lines are y = 0 and y = 4; the line y = 2 is the most curved, so it is probed first,
    # and its misses add the coordinates without a probe on the other lines
    measure = Recorder(curved_on_one_line)
    judge = Judge(curved_on_one_line)
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0, 2.0, 4.0], measure, 0.0, 0.1,
                    values=[[curved_on_one_line(x, y) for y in (0.0, 1.0, 2.0, 4.0)] for x in (0.0, 1.0, 2.0)],
                    lines=([0.0, 2.0], [0.0, 4.0]), judge=judge)
    first = judge.batches[0]
    assert sorted((x, y) for x, y, _, _ in first) == [(0.5, 2.0), (1.5, 2.0)]
    assert all(probe.measured is None for probe in result.probes)
    assert result.index_1 == [0.0, 0.5, 1.0, 1.5, 2.0]
    # the crossings of the new coordinates are measured, never the probes
    assert all(point[0] in (0.5, 1.5) for batch in measure.batches for point in batch)
    assert not {(x, y) for x, y, _, _ in first} - {point for batch in measure.batches for point in batch}


@pytest.mark.parametrize("slope, first", [(0.05, 4.0), (-0.05, 0.0)])
def test_lines_probe_the_most_curved_line_first_at_either_end(slope, first):
    # the curvature along x grows with y, or falls with it: the end line with the most goes first
    function = lambda x, y: x * x * (1.2 + slope * y)
    judge = Judge(function)
    values = [[function(x, y) for y in (0.0, 2.0, 4.0)] for x in (0.0, 1.0, 2.0)]
    refine([0.0, 1.0, 2.0], [0.0, 2.0, 4.0], Recorder(function), 0.0, 0.1, values=values,
           lines=([0.0, 2.0], [0.0, 4.0]), judge=judge)
    assert sorted((x, y) for x, y, _, _ in judge.batches[0] if x in (0.5, 1.5)) == [(0.5, first), (1.5, first)]


def kinked_at_one(x, y):
    # curved along x on every line, most on y = 1, and linear along y between the grid lines
    return x * x * (0.3 - 0.1 * abs(y - 1.0))


def test_lines_probe_every_line_that_flags_an_interval_when_the_first_holds():
    # y = 1 is no kit line but the most curved, so its probes go first; they hold (0.075 against
    # 0.08), and then every other line that flagged the interval is probed: the kit lines y = 0, 2
    judge = Judge(kinked_at_one)
    values = [[kinked_at_one(x, y) for y in (0.0, 1.0, 2.0)] for x in (0.0, 1.0, 2.0)]
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], Recorder(kinked_at_one), 0.0, 0.08, values=values,
                    lines=([0.0, 2.0], [0.0, 2.0]), judge=judge)
    splitting_x = [sorted((x, y) for x, y, _, _ in batch if x in (0.5, 1.5)) for batch in judge.batches]
    assert splitting_x[0] == [(0.5, 1.0), (1.5, 1.0)]
    assert splitting_x[1] == [(0.5, 0.0), (0.5, 2.0), (1.5, 0.0), (1.5, 2.0)]
    assert result.index_1 == [0.0, 1.0, 2.0]


def flat_at_three(x, y):
    # curved along y by 0.3 - 0.15 x, so only the line x = 0 flags, and linear along x
    return (0.3 - 0.15 * x) * y * y


def test_lines_probe_axis_2_on_the_lines_of_index_1():
    # x = 0 flags both intervals of index_2 and holds (0.075 against 0.1), so the kit line x = 3
    # is probed next; the lines of index_2 (y = 0, 2) must not be taken as coordinates of index_1
    result = refine([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0], Recorder(flat_at_three), 0.0, 0.1,
                    lines=([0.0, 3.0], [0.0, 2.0]))
    assert sorted((probe.x, probe.y) for probe in result.probes if probe.axis == 2) == \
        [(0.0, 0.5), (0.0, 1.5), (3.0, 0.5), (3.0, 1.5)]
    assert all(probe.axis == 2 and not probe.missed for probe in result.probes)
    assert (result.index_1, result.index_2) == ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0])

    # off both grids in the last interval: -0.075 y^2 at y = 1.5 against -0.16875
    assert bilinear(result.index_1, result.index_2, result.values, 2.5, 1.5) == pytest.approx(-0.1875, abs=1e-12)


def test_lines_judge_each_probe_once():
    judge = Judge(square)
    result = refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.1,
                    lines=([0.0, 1.0, 2.0], [0.0, 1.0]), judge=judge)
    judged = [(x, y) for batch in judge.batches for x, y, _, _ in batch]
    assert len(judged) == len(set(judged))
    assert result.index_1 == [0.0, 0.5, 1.0, 1.5, 2.0]


def test_judged_refinement_matches_measured_refinement():
    function = lambda x, y: 0.05 * x * x + 0.3 * y + 0.02 * x * y * y
    by_measure = refine(SLEW, LOAD, Recorder(function), *CONSTRAINT, lines=(SLEW, LOAD))
    by_judge = refine(SLEW, LOAD, Recorder(function), *CONSTRAINT, lines=(SLEW, LOAD), judge=Judge(function))
    assert by_judge.index_1 == by_measure.index_1
    assert by_judge.index_2 == by_measure.index_2


@pytest.mark.parametrize("answer, fault", [(lambda probes: [0], "returned 1 verdicts"),
                                           (lambda probes: [2] * len(probes), "returned 2 at")])
def test_garbled_judge_raises(answer, fault):
    with pytest.raises(RefineError, match=fault):
        refine([0.0, 1.0, 2.0], [0.0, 1.0], Recorder(square), 0.0, 0.1, lines=([0.0, 2.0], [0.0, 1.0]),
               judge=answer)
