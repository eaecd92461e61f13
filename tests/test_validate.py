import pytest

from umsel import validate
from umsel.validate import Unseen, ValidateError

# four corners that all differ
TABLE = {"index_1": [0.0, 1.0, 2.0], "index_2": [0.0, 2.0],
         "values": [[0.10, 0.20], [0.30, 0.50], [0.40, 0.90]]}


def test_interpolated_in_last_interval_of_both_axes():
    # x = 1.5 between rows 1 and 2, y = 1.0 half way: (0.30+0.50)/2 and (0.40+0.90)/2, then the mean
    rows = validate.judge("t", TABLE, {(1.5, 1.0): 0.525})
    assert rows[0].table == pytest.approx(0.525)
    assert rows[0].ok


def test_just_past_relative_bound_fails_and_just_inside_passes():
    # 5 % of 0.2 ns is 10 ps, above the 3 ps floor
    inside = Unseen("t", 0, 0, 0.2 + 0.0099, 0.2)
    past = Unseen("t", 0, 0, 0.2 + 0.0101, 0.2)
    assert inside.ok and not past.ok


def test_just_past_absolute_bound_fails_and_just_inside_passes():
    inside = Unseen("t", 0, 0, 0.010 + 0.00299, 0.010)
    past = Unseen("t", 0, 0, 0.010 + 0.00301, 0.010)
    assert inside.ok and not past.ok


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_largest_share_of_bound_in_both_orders(order):
    small = Unseen("t", 0.1, 0.1, 0.2010, 0.2)
    large = Unseen("t", 0.2, 0.2, 0.0100, 0.0125)
    rows = [small, large] if order == 0 else [large, small]
    assert validate.worst(rows) is large


def test_missing_result_fails():
    with pytest.raises(ValidateError):
        validate.judge("t", TABLE, {})
    with pytest.raises(ValidateError):
        validate.judge("t", TABLE, {(0.5, 0.5): float("nan")})
    with pytest.raises(ValidateError):
        validate.worst([])


def test_garbled_table_fails():
    garbled = {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0], "values": [[0.1, 0.2]]}
    with pytest.raises(ValueError):
        validate.judge("t", garbled, {(0.5, 0.5): 0.1})


def test_unseen_points_avoid_grid_and_probes_and_reach_both_last_intervals():
    index_1 = [0.0186, 0.51636, 1.263, 2.5074]
    index_2 = [0.0186, 0.51636, 1.263, 2.5074]
    probes = [(0.889, 0.0186, 0, 0, False), (0.0186, 1.885, 0, 0, False)]
    points = validate.unseen_points(index_1, index_2, probes, seed=7)
    assert len(points) == 2
    assert index_1[-2] < points[0][0] < index_1[-1]
    assert index_2[-2] < points[1][1] < index_2[-1]
    for x, y in points:
        assert x not in index_1 and y not in index_2
        assert x not in (0.889, 0.0186) and y not in (0.0186, 1.885)
    assert validate.unseen_points(index_1, index_2, probes, seed=7) == points


def test_unseen_points_need_two_per_axis():
    with pytest.raises(ValidateError):
        validate.unseen_points([0.1], [0.1, 0.2], [], seed=1)
    with pytest.raises(ValidateError):
        validate.unseen_points([0.1, 0.2], [0.1, 0.2], [], seed=1, count=1)


# stored probes beside the judged library

@pytest.fixture
def dfrbp():
    from umsel import cells
    return cells.load()["sg13g2_dfrbp_1"]


def write_probes(tmp_path, stored):
    import json
    (tmp_path / "lib.probes.json").write_text(json.dumps(stored))
    return tmp_path / "lib.lib"


def test_stored_probes_are_read_by_written_table(tmp_path, dfrbp):
    from umsel import constraint
    stored = {check.label: [[0.1, 0.2, 1]] for check in constraint.checks(dfrbp)}
    stored["generated"] = "by a test"
    probes = validate.stored_probes(write_probes(tmp_path, stored), dfrbp)
    assert probes["sg13g2_dfrbp_1.D.setup_rising.rise_constraint"] == [[0.1, 0.2, 1]]
    assert len(probes) == 4


def test_missing_probe_file_fails(tmp_path, dfrbp):
    with pytest.raises(ValidateError, match="not found"):
        validate.stored_probes(tmp_path / "lib.lib", dfrbp)


def test_probe_file_without_a_table_fails(tmp_path, dfrbp):
    from umsel import constraint
    stored = {check.label: [] for check in constraint.checks(dfrbp)[1:]}
    with pytest.raises(ValidateError, match="no probes stored for sg13g2_dfrbp_1.D.setup.rise"):
        validate.stored_probes(write_probes(tmp_path, stored), dfrbp)


def test_garbled_probe_file_fails(tmp_path, dfrbp):
    (tmp_path / "lib.probes.json").write_text("{ not json")
    with pytest.raises(ValueError):
        validate.stored_probes(tmp_path / "lib.lib", dfrbp)
