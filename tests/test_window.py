import pytest

from umsel import window
from umsel.window import Window, WindowError

# sg13g2_dlhq_1 D rise_constraint at 47dd972, data slews from 1.263 ns and GATE slews to 0.04971 ns:
# the hold table has the data slew 1.8852 ns, the setup table does not
LATCH_SETUP = {"index_1": [1.263, 2.5074], "index_2": [0.0186, 0.04971],
               "values": [[0.289896, 0.281048], [0.376917, 0.36745]]}
LATCH_HOLD = {"index_1": [1.263, 1.8852, 2.5074], "index_2": [0.0186, 0.04971],
              "values": [[-0.286449, -0.277554], [-0.334236, -0.324985], [-0.37367, -0.36412]]}


def test_the_latch_pair_closes_between_the_setup_grid_points():
    rows = window.widths("latch", LATCH_SETUP, LATCH_HOLD)
    worst = window.narrowest(rows)
    # setup interpolated half way, 0.3334065 ns, against the hold written there, -0.334236 ns
    assert (worst.x, worst.y) == (1.8852, 0.0186)
    assert worst.width == pytest.approx(-0.0008295, abs=1e-9)
    assert all(row.width > 0 for row in rows if row.x != 1.8852)


def flat(value, index_1=(0.0, 1.0), index_2=(0.0, 2.0)):
    return {"index_1": list(index_1), "index_2": list(index_2),
            "values": [[value] * len(index_2) for _ in index_1]}


@pytest.mark.parametrize("dip, narrowest", [(-0.0001, -0.0001), (0.0001, 0.0001)])
def test_a_pair_just_past_zero_at_a_cell_midpoint_only(dip, narrowest):
    # the setup corners all differ; the hold follows minus the setup with 10 ps to spare, except at
    # the middle of the setup's cell, where it alone has a grid point
    setup = {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0], "values": [[0.1, 0.2], [0.3, 0.4]]}
    hold_values = [[-0.1 + 0.01, -0.15 + 0.01, -0.2 + 0.01],
                   [-0.2 + 0.01, -0.25 + dip, -0.3 + 0.01],
                   [-0.3 + 0.01, -0.35 + 0.01, -0.4 + 0.01]]
    hold = {"index_1": [0.0, 0.5, 1.0], "index_2": [0.0, 1.0, 2.0], "values": hold_values}
    rows = window.widths("pair", setup, hold)
    at_setup_points = [row.width for row in rows if row.x in (0.0, 1.0) and row.y in (0.0, 2.0)]
    assert min(at_setup_points) == pytest.approx(0.01)
    worst = window.narrowest(rows)
    assert (worst.x, worst.y) == (0.5, 1.0)
    assert worst.width == pytest.approx(narrowest)


def test_a_shared_grid_just_below_zero_at_a_cell_midpoint():
    # on one grid the corners decide, so a midpoint below zero needs a corner below zero too
    setup = {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0], "values": [[0.1, 0.2], [0.3, 0.4]]}
    hold = {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0], "values": [[-0.1, -0.2], [-0.3, -0.4001]]}
    worst = window.narrowest(window.widths("pair", setup, hold))
    assert (worst.x, worst.y) == (1.0, 2.0)
    assert worst.width == pytest.approx(-0.0001)


@pytest.mark.parametrize("setup_value, hold_value", [(0.30, -0.29), (-0.29, 0.30)])
def test_unequal_setup_and_hold_in_both_orders(setup_value, hold_value):
    rows = window.widths("pair", flat(setup_value), flat(hold_value))
    assert window.narrowest(rows).width == pytest.approx(0.01)
    rows = window.widths("pair", flat(setup_value - 0.0101), flat(hold_value))
    assert window.narrowest(rows).width == pytest.approx(-0.0001)


@pytest.mark.parametrize("order", [0, 1])
def test_narrowest_picks_the_least_width_in_both_orders(order):
    wide = Window("t", 0.0, 0.0, 0.3, -0.2)
    narrow = Window("t", 1.0, 1.0, 0.3, -0.29)
    assert window.narrowest([wide, narrow] if order == 0 else [narrow, wide]) is narrow


def test_missing_or_garbled_tables_fail():
    with pytest.raises(WindowError, match="no window"):
        window.narrowest([])
    with pytest.raises(WindowError, match="has no values"):
        window.widths("pair", {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0]}, flat(0.1))
    with pytest.raises(WindowError, match="different index_2 ranges"):
        window.widths("pair", flat(0.1), flat(0.1, index_2=(0.0, 3.0)))
    with pytest.raises(ValueError):
        window.widths("pair", {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0], "values": [[0.1, 0.2]]}, flat(0.1))


def tables(**pairs):
    return {("D", "CLK", timing_type, "rise_constraint"): table for timing_type, table in pairs.items()}


def test_library_pairs_need_both_tables_and_say_when_they_share_a_grid():
    found = window.library_windows(tables(setup_rising=flat(0.1), hold_rising=flat(0.0)), "cell")
    assert [(label, shared) for label, _, shared in found] == \
        [("cell.D.setup_rising+hold_rising.rise_constraint", True)]
    found = window.library_windows(tables(setup_falling=LATCH_SETUP, hold_falling=LATCH_HOLD), "latch")
    assert [shared for _, _, shared in found] == [False]
    with pytest.raises(WindowError, match="no hold_rising table"):
        window.library_windows(tables(setup_rising=flat(0.1)), "cell")
    with pytest.raises(WindowError, match="no setup_rising table"):
        window.library_windows(tables(hold_rising=flat(0.1)), "cell")


# the command on a written library

def written(tmp_path, setup, hold):
    """A one-cell library whose D setup_falling and hold_falling rise_constraint are the given tables."""
    import json
    from pathlib import Path

    from umsel import liberty

    cases = Path(__file__).parent / "cases" / "liberty"

    def load(name):
        return json.loads((cases / f"{name}.json").read_text())

    cell = load("dfrbp")
    cell["timing"] = [arc for arc in cell["timing"] if arc["timing_type"] in ("rising_edge", "clear", "preset")]
    for timing_type, table in (("setup_falling", setup), ("hold_falling", hold)):
        cell["timing"].append({"pin": "D", "related_pin": "CLK", "timing_type": timing_type,
                               "tables": {"rise_constraint": table}})
    parts = tmp_path / "parts"
    liberty.write_header(load("header"), load("corner"), "umsel_tt", parts / "header.lib", "make lib")
    liberty.write_cell(cell, parts / "cell.lib")
    library = tmp_path / "umsel_tt.lib"
    liberty.merge(parts / "header.lib", [parts / "cell.lib"], library)
    return library


def test_command_fails_on_the_latch_pair(tmp_path, capsys):
    library = written(tmp_path, LATCH_SETUP, LATCH_HOLD)
    assert window.main([str(library), str(tmp_path / "window.md")]) == 1
    out = capsys.readouterr().out
    assert "setup plus hold is -0.83 ps at (1.8852, 0.0186) ns" in out
    assert "the two tables are not on one grid" in out
    assert "| case_dfrbp.D.setup_falling+hold_falling.rise_constraint | 8 | no | -0.83 |" in \
        (tmp_path / "window.md").read_text()


def test_command_passes_a_pair_on_one_grid(tmp_path, capsys):
    # the setup searched at 1.8852 ns as well, 0.96 ps above the hold there
    setup = {**LATCH_HOLD, "values": [[0.289896, 0.281048], [0.3352, 0.3259], [0.376917, 0.36745]]}
    library = written(tmp_path, setup, LATCH_HOLD)
    assert window.main([str(library)]) == 0
    assert "window check passed on 1 pairs" in capsys.readouterr().out


def test_command_fails_on_a_missing_library_or_one_without_pairs(tmp_path, capsys):
    assert window.main([str(tmp_path / "absent.lib")]) == 1
    assert "not found" in capsys.readouterr().err
    library = written(tmp_path, LATCH_SETUP, LATCH_HOLD)
    text = library.read_text()
    library.write_text(text.replace("timing_type : hold_falling;", "timing_type : hold_rising;"))
    assert window.main([str(library)]) == 1
    assert "no hold_falling table" in capsys.readouterr().err
