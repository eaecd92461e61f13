import copy

import pytest

from umsel import compare
from umsel.compare import CompareError

SETUP = ("D", "CLK", "setup_rising", "rise_constraint")
DELAY = ("Q", "CLK", "rising_edge", "cell_rise")


def table(values):
    return {"index_1": [0.0186, 2.5074], "index_2": [0.0186, 2.5074], "values": values}


def library():
    return {"sg13g2_dfrbp_1": {SETUP: table([[0.1, 0.2], [0.3, 0.4]]), DELAY: table([[0.5, 0.6], [0.7, 0.8]])}}


def moved(by, at=(1, 0), key=SETUP):
    new = copy.deepcopy(library())
    new["sg13g2_dfrbp_1"][key]["values"][at[0]][at[1]] += by
    return new


def test_identical_libraries_change_nothing():
    rows, problems = compare.changes(library(), library())
    assert problems == []
    assert [(row.kind, row.largest, row.entries) for row in rows] == [
        ("rising_edge cell_rise", 0.0, 4), ("setup_rising rise_constraint", 0.0, 4)]


@pytest.mark.parametrize("by", [0.049e-3, -0.049e-3])
def test_a_change_just_within_the_limit_passes(by, tmp_path):
    rows, problems = compare.changes(library(), moved(by))
    change = next(row for row in rows if row.kind == "setup_rising rise_constraint")
    assert change.largest == pytest.approx(0.049e-3)
    assert change.largest <= compare.LIMIT
    assert "(2.5074, 0.0186)" in change.where


def test_the_largest_change_is_kept_whichever_comes_first():
    first = moved(0.02e-3, at=(0, 0))
    first["sg13g2_dfrbp_1"][SETUP]["values"][1][1] += 0.07e-3
    second = moved(0.07e-3, at=(0, 0))
    second["sg13g2_dfrbp_1"][SETUP]["values"][1][1] += 0.02e-3
    for new, where in ((first, "(2.5074, 2.5074)"), (second, "(0.0186, 0.0186)")):
        change = next(row for row in compare.changes(library(), new)[0] if row.kind.startswith("setup"))
        assert change.largest == pytest.approx(0.07e-3)
        assert where in change.where


def write(path, tables):
    """A small library in the writer's form, with one constraint and one delay table."""
    def group(name, values):
        rows = ", ".join(f'"{", ".join(f"{value:.6f}" for value in row)}"' for row in values)
        return (f'        {name} (constraint_2x2) {{ index_1 ("0.0186, 2.5074"); index_2 ("0.0186, 2.5074"); '
                f'values ({rows}); }}\n')
    cell = tables["sg13g2_dfrbp_1"]
    path.write_text(
        'library (test) {\n  cell (sg13g2_dfrbp_1) {\n'
        '    pin (D) {\n      direction : input;\n      timing () {\n        related_pin : "CLK";\n'
        '        timing_type : setup_rising;\n' + group("rise_constraint", cell[SETUP]["values"]) +
        '      }\n    }\n    pin (Q) {\n      direction : output;\n      timing () {\n        related_pin : "CLK";\n'
        '        timing_type : rising_edge;\n' + group("cell_rise", cell[DELAY]["values"]) +
        '      }\n    }\n  }\n}\n')
    return path


def test_the_command_fails_past_the_limit_and_passes_within(tmp_path, capsys):
    old = write(tmp_path / "old.lib", library())
    assert compare.main([str(old), str(write(tmp_path / "within.lib", moved(0.04e-3)))]) == 0
    assert compare.main([str(old), str(write(tmp_path / "past.lib", moved(0.06e-3)))]) == 1
    assert "1 table kinds past 0.05 ps" in capsys.readouterr().out


def test_the_command_reads_a_change_of_ns_as_ns(tmp_path, capsys):
    # 0.2 ps written as 0.0002 ns: a reader that took ps for ns would pass it
    old = write(tmp_path / "old.lib", library())
    assert compare.main([str(old), str(write(tmp_path / "new.lib", moved(0.2e-3, key=DELAY)))]) == 1
    assert "| rising_edge cell_rise | 4 | 0.2000 |" in capsys.readouterr().out


def test_a_changed_grid_fails():
    new = library()
    new["sg13g2_dfrbp_1"][SETUP]["index_1"] = [0.0186, 1.2, 2.5074]
    new["sg13g2_dfrbp_1"][SETUP]["values"] = [[0.1, 0.2], [0.25, 0.3], [0.3, 0.4]]
    assert compare.changes(library(), new)[1] == ["sg13g2_dfrbp_1 D from CLK setup_rising rise_constraint: "
                                                  "the grid changed"]


@pytest.mark.parametrize("side", ["old", "new"])
def test_a_table_or_cell_on_one_side_only_fails(side):
    fewer = library()
    del fewer["sg13g2_dfrbp_1"][SETUP]
    old, new = (fewer, library()) if side == "old" else (library(), fewer)
    assert compare.changes(old, new)[1] == [f"sg13g2_dfrbp_1 D from CLK setup_rising rise_constraint: only in the "
                                            f"{'new' if side == 'old' else 'old'} library"]
    assert compare.changes({}, library())[1] == ["sg13g2_dfrbp_1: only in the new library"]


def test_a_short_row_fails():
    new = library()
    new["sg13g2_dfrbp_1"][SETUP]["values"][1] = [0.3]
    with pytest.raises(CompareError, match="do not fill the 2 x 2 grid"):
        compare.changes(library(), new)


def test_a_missing_or_garbled_library_fails(tmp_path, capsys):
    old = write(tmp_path / "old.lib", library())
    assert compare.main([str(old), str(tmp_path / "absent.lib")]) == 1
    (tmp_path / "garbled.lib").write_text("library (test) { cell (x) { pin (")
    assert compare.main([str(old), str(tmp_path / "garbled.lib")]) == 1
    assert capsys.readouterr().out.count("compare FAILED") == 2
