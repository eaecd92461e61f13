import json
import shutil
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from umsel import cells, constraint, grid, kit, liberty, validate
from umsel.constraint import Search
from umsel.liberty import LibertyError
from umsel.validate import POINTS, Unseen, ValidateError
from umsel.workspace import CONSTRAINT_TEMPLATE

ROOT = Path(__file__).parent.parent
LIBRARY = ROOT / "liberty" / "umsel_tt.lib"
PROBES = ROOT / "liberty" / "umsel_tt.probes.json"

# four corners that all differ
TABLE = {"index_1": [0.0, 1.0, 2.0], "index_2": [0.0, 2.0],
         "values": [[0.10, 0.20], [0.30, 0.50], [0.40, 0.90]]}
POINT = (1.5, 1.0)


@pytest.fixture(scope="module")
def kit_axes():
    template = kit.read_header(kit.kit_liberty("tt"))["templates"][CONSTRAINT_TEMPLATE]
    return template["index_1"], template["index_2"]


@pytest.fixture(scope="module")
def cell_list():
    return cells.load()


def held(low=0.1, high=0.2, runs=2):
    return Search(high, low, runs, [], True)


def searched(value, runs=6):
    return Search(value, value - 1e-4, runs, [], False)


# the window of one point

def test_window_is_centred_on_the_interpolated_value():
    # x = 1.5 between rows 1 and 2, y = 1.0 half way: (0.30+0.50)/2 and (0.40+0.90)/2, then the mean
    interpolated, low, high = validate.window(TABLE, POINT)
    assert interpolated == pytest.approx(0.525)
    assert (low, high) == grid.window(0.525, validate.UNSEEN_REL, validate.UNSEEN_ABS)
    assert low < interpolated < high


def test_a_held_point_has_no_measured_value():
    row = validate.judge("t", TABLE, {"a": {POINT: held()}})[0]
    assert row.held and row.ok and row.measured is None and row.error is None
    assert row.table == pytest.approx(0.525)


@pytest.mark.parametrize("table, ok", [(0.2 + 0.0099, True), (0.2 + 0.0101, False)])
def test_relative_bound(table, ok):
    # the bound follows the measured value: 5 % of 0.2 ns is 10 ps, above the 3 ps floor
    assert Unseen("t", 0, 0, table, 0, 0, 0.2).ok is ok


@pytest.mark.parametrize("table, ok", [(0.010 + 0.00299, True), (0.010 + 0.00301, False)])
def test_absolute_bound(table, ok):
    assert Unseen("t", 0, 0, table, 0, 0, 0.010).ok is ok


# side states of one written table, whose maximum it holds

@pytest.mark.parametrize("reverse", [False, True])
def test_window_holds_when_one_state_holds_and_the_other_lies_below(reverse):
    _, low, high = validate.window(TABLE, POINT)
    states = [("a", {POINT: held(low, high)}), ("b", {POINT: searched(low - 0.05)})]
    rows = validate.judge("t", TABLE, dict(reversed(states) if reverse else states))
    assert rows[0].held and rows[0].ok and rows[0].runs == 8


@pytest.mark.parametrize("reverse", [False, True])
def test_window_misses_when_one_state_holds_and_the_other_lies_above(reverse):
    # the high end must pass in every state
    _, low, high = validate.window(TABLE, POINT)
    states = [("a", {POINT: held(low, high)}), ("b", {POINT: searched(high + 0.02)})]
    row = validate.judge("t", TABLE, dict(reversed(states) if reverse else states))[0]
    assert not row.held and not row.ok
    assert row.measured == pytest.approx(high + 0.02)


@pytest.mark.parametrize("reverse", [False, True])
def test_window_misses_when_every_state_lies_below(reverse):
    # the low end must fail in at least one state, and the greater answer is the written one's
    _, low, high = validate.window(TABLE, POINT)
    states = [("a", {POINT: searched(low - 0.01)}), ("b", {POINT: searched(low - 0.04)})]
    row = validate.judge("t", TABLE, dict(reversed(states) if reverse else states))[0]
    assert not row.held and not row.ok
    assert row.measured == pytest.approx(low - 0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_greatest_answer_above_the_window_is_taken(reverse):
    _, low, high = validate.window(TABLE, POINT)
    for other in (searched(high + 0.01), searched(low - 0.02)):
        states = [("a", {POINT: searched(high + 0.03)}), ("b", {POINT: other})]
        row = validate.judge("t", TABLE, dict(reversed(states) if reverse else states))[0]
        assert row.measured == pytest.approx(high + 0.03)


def test_window_holds_when_every_state_holds():
    _, low, high = validate.window(TABLE, POINT)
    assert validate.judge("t", TABLE, {"a": {POINT: held(low, high)}, "b": {POINT: held(low, high)}})[0].held


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_largest_share_of_bound_in_both_orders(order):
    small = Unseen("t", 0.1, 0.1, 0.2010, 0, 0, 0.2)
    large = Unseen("t", 0.2, 0.2, 0.0100, 0, 0, 0.0125)
    window = Unseen("t", 0.3, 0.3, 0.0100, 0.007, 0.013)
    rows = [small, window, large] if order == 0 else [large, window, small]
    assert validate.worst(rows) is large
    assert validate.worst([window]) is window


def test_missing_or_unusable_state_results_fail():
    with pytest.raises(ValidateError, match="no side state"):
        validate.judge("t", TABLE, {})
    with pytest.raises(ValidateError, match="no unseen point"):
        validate.judge("t", TABLE, {"a": {}})
    with pytest.raises(ValidateError, match="other points"):
        validate.judge("t", TABLE, {"a": {POINT: held()}, "b": {(0.5, 0.5): held()}})
    with pytest.raises(ValidateError, match="no usable answer"):
        validate.judge("t", TABLE, {"a": {POINT: searched(float("nan"))}})
    with pytest.raises(ValidateError):
        validate.worst([])


def test_garbled_table_fails():
    garbled = {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0], "values": [[0.1, 0.2]]}
    with pytest.raises(ValueError):
        validate.judge("t", garbled, {"a": {(0.5, 0.5): held()}})


# the fixed points

def test_fixed_points_lie_in_the_first_and_last_kit_intervals(kit_axes):
    for index in kit_axes:
        assert len(index) == 4
    for value, index in zip(POINTS["first"], kit_axes):
        assert index[0] < value < index[1]
    for value, index in zip(POINTS["last"], kit_axes):
        assert index[-2] < value < index[-1]


def test_fixed_points_are_off_every_coordinate_and_probe_of_the_committed_library(kit_axes, cell_list):
    names = [name for name, cell in cell_list.items() if cell.storing]
    stored = json.loads(PROBES.read_text())
    # each cell's tables read once, for the placing and for the count
    written = {name: liberty.written_tables(LIBRARY, name) for name in names}
    judged = 0
    for name in names:
        tables = written[name]
        probes = validate.stored_probes(LIBRARY, cell_list[name])
        for key, table in tables.items():
            label = f"{name}.{key[0]}.{key[2]}.{key[3]}"
            for where, point in POINTS.items():
                validate.place(label, where, point, kit_axes, table, probes[label])
                judged += 1
    assert judged == 2 * sum(len(written[name]) for name in names) > 0
    # and every stored probe coordinate, whichever table it belongs to
    for label, found in stored.items():
        if label in ("generated", "pass_fail"):
            continue
        for x, y, _ in found:
            for point in POINTS.values():
                assert x != pytest.approx(point[0], abs=1e-9) and y != pytest.approx(point[1], abs=1e-9)


GRID = {"index_1": [0.0186, 0.2, 0.51636, 1.263, 2.5074], "index_2": [0.0186, 0.51636, 1.263, 1.8, 2.5074],
        "values": [[0.1] * 5] * 5}


@pytest.mark.parametrize("where, point, message", [
    ("first", (0.2, 0.3), "lies on a written coordinate"),
    ("last", (1.5, 1.8), "lies on a written coordinate"),
    ("first", (0.3, 0.25), "lies on the line of a stored probe"),
    ("last", (1.6, 2.2), "lies on the line of a stored probe"),
    ("first", (1.5, 0.3), "lies outside the kit's first interval"),
    ("last", (1.5, 0.3), "lies outside the kit's last interval"),
    ("first", (0.0186, 0.3), "lies outside the kit's first interval"),
    ("middle", (0.8, 0.8), "names no kit interval"),
])
def test_a_point_on_a_coordinate_or_probe_or_outside_its_kit_interval_fails(kit_axes, where, point, message):
    probes = [[0.3, 1.263, 1], [1.263, 2.2, 2]]
    with pytest.raises(ValidateError, match=rf"sg13g2_x\.D.*\({point[0]:g}, {point[1]:g}\) {message}"):
        validate.place("sg13g2_x.D.setup_rising.rise_constraint", where, point, kit_axes, GRID, probes)


def test_a_point_off_every_line_passes_its_placing(kit_axes):
    probes = [[0.3, 1.263, 1], [1.263, 2.2, 2]]
    validate.place("t", "first", (0.25, 0.3), kit_axes, GRID, probes)
    validate.place("t", "last", (1.6, 2.0), kit_axes, GRID, probes)


# the check's loop over tables and side states, with the searches stubbed

class StubTable:
    """Stands in for constraint.Table: each side state's constraint at a point is the `answers`
    function of its label and the window's ends, and the window holds as a deck would judge it."""
    answers = None
    made = []

    def __init__(self, cell, check, setup, **_):
        self.check = check
        self.points, self.held = {}, {}
        StubTable.made.append(check.label)

    def judge(self, probes, tag="_probe"):
        verdicts = []
        for x, y, low, high in probes:
            value = StubTable.answers(self.check.label, low, high)
            if low < value <= high:
                self.held[(x, y)] = Search(high, low, 2, [], True)
                verdicts.append(0)
            else:
                self.points[(x, y)] = Search(value, value - 1e-4, 7, [], False)
                verdicts.append(1 if value > high else -1)
        return verdicts


@pytest.fixture
def stub(monkeypatch):
    StubTable.made = []
    monkeypatch.setattr(constraint, "Table", StubTable)
    return StubTable


def written(cell, value=0.2):
    """A flat written table on the kit's grid for every constraint table of a cell."""
    index = [0.0186, 0.51636, 1.263, 2.5074]
    return {(check.pin, check.related, check.timing_type, check.table):
            {"index_1": index, "index_2": index, "values": [[value] * 4 for _ in index]}
            for check in constraint.checks(cell)}


def no_probes(cell):
    return {f"{cell.name}.{check.pin}.{check.timing_type}.{check.table}": [] for check in constraint.checks(cell)}


def first_states(cell):
    """The label of the first side state of every written table of a cell."""
    firsts = {}
    for check in constraint.checks(cell):
        firsts.setdefault((check.pin, check.timing_type, check.table), check.label)
    return set(firsts.values())


@pytest.mark.parametrize("first", [True, False])
def test_every_side_state_of_every_table_is_judged_and_folded(stub, kit_axes, cell_list, first):
    # one state of each table holds at its window and the other lies below it, so the fold holds
    cell = cell_list["sg13g2_sdfbbp_1"]
    chosen = first_states(cell)
    stub.answers = lambda label, low, high: (low + high) / 2 if (label in chosen) == first else low - 0.01
    rows = validate.unseen_constraints(written(cell), cell, None, no_probes(cell), kit_axes)
    tables = {f"{cell.name}.{check.pin}.{check.timing_type}.{check.table}" for check in constraint.checks(cell)}
    assert len(rows) == 2 * len(tables) == 24
    assert {row.label for row in rows} == tables
    assert sorted(stub.made) == sorted(check.label for check in constraint.checks(cell))
    assert all(row.held for row in rows)
    # each point folds a held window (2 runs) and a search (7 runs)
    assert {row.runs for row in rows} == {9}
    assert validate.failures(rows) == []


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("value", [0.2, 0.01])
@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("past", [False, True])
def test_just_inside_holds_and_just_past_misses_above_and_below(stub, kit_axes, cell_list, first, value, side,
                                                                  past):
    # One state of each table lies 0.05 ps inside or past one end of its window, and the other
    # lies far below, at 0.2 ns where the 5 % bound counts and at 10 ps where the 3 ps bound does.
    cell = cell_list["sg13g2_sdfbbp_1"]
    chosen = first_states(cell)
    step = 0.00005 if past else -0.00005

    def answers(label, low, high):
        if (label in chosen) == first:
            return high + step if side == "high" else low - step
        return low - 0.02
    stub.answers = answers
    rows = validate.unseen_constraints(written(cell, value), cell, None, no_probes(cell), kit_axes)
    assert len(rows) == 24
    assert all(row.held is not past for row in rows)
    assert all(row.ok is not past for row in rows)
    if past:
        for row in rows:
            assert row.measured == pytest.approx(row.high + step if side == "high" else row.low - step)
            assert row.error == pytest.approx(abs(row.measured - value))
            assert row.error > row.allowed
        assert len(validate.failures(rows)) == 12
    else:
        assert validate.failures(rows) == []


def test_a_fixed_point_on_a_written_coordinate_fails_before_any_run(stub, kit_axes, cell_list):
    cell = cell_list["sg13g2_dfrbp_1"]
    points = {"first": (0.12385, 0.37235), "last": (1.5741, 1.4032)}
    tables = written(cell)
    for table in tables.values():
        table["index_1"] = [0.0186, 0.51636, 1.263, 1.5741, 2.5074]
        table["values"] = [[0.2] * 4 for _ in table["index_1"]]
    with pytest.raises(ValidateError, match=r"sg13g2_dfrbp_1\.D\.hold_rising\.fall_constraint: unseen point "
                                            r"\(1\.5741, 1\.4032\) lies on a written coordinate"):
        validate.unseen_constraints(tables, cell, None, no_probes(cell), kit_axes, points)
    assert stub.made == []


def test_a_fixed_point_on_a_stored_probe_fails_before_any_run(stub, kit_axes, cell_list):
    cell = cell_list["sg13g2_dfrbp_1"]
    probes = no_probes(cell)
    probes["sg13g2_dfrbp_1.D.setup_rising.rise_constraint"] = [[0.26748, POINTS["first"][1], 2]]
    with pytest.raises(ValidateError, match=r"sg13g2_dfrbp_1\.D\.setup_rising\.rise_constraint: unseen point "
                                            r"\(0\.12385, 0\.37235\) lies on the line of a stored probe"):
        validate.unseen_constraints(written(cell), cell, None, probes, kit_axes)
    assert stub.made == []


def test_a_missing_table_or_probe_list_fails(stub, kit_axes, cell_list):
    cell = cell_list["sg13g2_dfrbp_1"]
    tables = written(cell)
    del tables[("D", "CLK", "hold_rising", "rise_constraint")]
    with pytest.raises(ValidateError, match="no hold_rising rise_constraint table on D"):
        validate.unseen_constraints(tables, cell, None, no_probes(cell), kit_axes)
    probes = no_probes(cell)
    del probes["sg13g2_dfrbp_1.D.setup_rising.fall_constraint"]
    with pytest.raises(ValidateError, match="no stored probes"):
        validate.unseen_constraints(written(cell), cell, None, probes, kit_axes)


# the command line, on the committed library with the searches stubbed

@pytest.fixture
def command(tmp_path, monkeypatch, stub, cell_list):
    """Runs main in a scratch folder on a copy of the committed library, for the cells it names."""
    import umsel.workspace

    header = kit.read_header(kit.kit_liberty("tt"))
    monkeypatch.setattr(umsel.workspace, "prepare",
                        lambda names, corner: (header, {name: cell_list[name] for name in names}, {}))
    monkeypatch.chdir(tmp_path)
    shutil.copy(LIBRARY, tmp_path / "umsel_tt.lib")
    shutil.copy(PROBES, tmp_path / "umsel_tt.probes.json")

    def run(*names, library="umsel_tt.lib"):
        arguments = Namespace(corner="tt", report="out/unseen.md", liberty=library, cells=list(names))
        return validate.main(arguments)
    return run


def test_main_passes_when_every_window_holds(command, stub, capsys):
    stub.answers = lambda label, low, high: (low + high) / 2
    assert command("sg13g2_dfrbp_1", "sg13g2_inv_1") == 0
    report = Path("out/unseen.md").read_text()
    assert report.count("window (held)") == 8
    assert "passed on 4 tables, 8 of 8 points by window" in capsys.readouterr().out


def test_main_fails_and_reports_the_measured_error_when_a_window_misses(command, stub, capsys):
    stub.answers = lambda label, low, high: high + 0.001 if ".D.setup.rise." in label else (low + high) / 2
    assert command("sg13g2_dfrbp_1") == 1
    report = Path("out/unseen.md").read_text()
    assert report.count("window (held)") == 6 and report.count("| search |") == 2
    output = capsys.readouterr().out
    assert "FAILED" in output and "sg13g2_dfrbp_1.D.setup_rising.rise_constraint" in output


@pytest.mark.parametrize("damage", ["library", "probes", "garbled", "cell"])
def test_main_fails_when_its_input_is_missing_or_garbled(command, stub, capsys, damage):
    stub.answers = lambda label, low, high: (low + high) / 2
    if damage == "library":
        Path("umsel_tt.lib").unlink()
    elif damage == "probes":
        Path("umsel_tt.probes.json").unlink()
    elif damage == "garbled":
        Path("umsel_tt.probes.json").write_text("{ not json")
    else:
        text = Path("umsel_tt.lib").read_text()
        Path("umsel_tt.lib").write_text(text.replace("cell (sg13g2_dlhq_1)", "cell (sg13g2_dlhq_9)"))
    assert command("sg13g2_dfrbp_1", "sg13g2_dlhq_1") == 1
    assert "unseen constraint check FAILED" in capsys.readouterr().out
    assert not Path("out/unseen.md").exists()


def test_main_fails_on_a_crash_and_without_a_constraint_table(command, stub, capsys):
    def crash(label, low, high):
        raise RuntimeError("ngspice stopped")
    stub.answers = crash
    assert command("sg13g2_dfrbp_1") == 1
    assert "ngspice stopped" in capsys.readouterr().out
    assert command("sg13g2_inv_1") == 1
    assert "none of sg13g2_inv_1 has a constraint table" in capsys.readouterr().out


# stored probes beside the judged library

@pytest.fixture
def dfrbp(cell_list):
    return cell_list["sg13g2_dfrbp_1"]


def write_probes(tmp_path, stored):
    (tmp_path / "lib.probes.json").write_text(json.dumps(stored))
    return tmp_path / "lib.lib"


def test_stored_probes_are_read_by_written_table(tmp_path, dfrbp):
    stored = {check.label: [[0.1, 0.2, 1]] for check in constraint.checks(dfrbp)}
    stored["generated"] = "by a test"
    probes = validate.stored_probes(write_probes(tmp_path, stored), dfrbp)
    assert probes["sg13g2_dfrbp_1.D.setup_rising.rise_constraint"] == [[0.1, 0.2, 1]]
    assert len(probes) == 4


def test_missing_probe_file_fails(tmp_path, dfrbp):
    with pytest.raises(ValidateError, match="not found"):
        validate.stored_probes(tmp_path / "lib.lib", dfrbp)


def test_probe_file_without_a_table_fails(tmp_path, dfrbp):
    stored = {check.label: [] for check in constraint.checks(dfrbp)[1:]}
    with pytest.raises(ValidateError, match="no probes stored for sg13g2_dfrbp_1.D.setup.rise"):
        validate.stored_probes(write_probes(tmp_path, stored), dfrbp)


def test_garbled_probe_file_fails(tmp_path, dfrbp):
    (tmp_path / "lib.probes.json").write_text("{ not json")
    with pytest.raises(ValueError):
        validate.stored_probes(tmp_path / "lib.lib", dfrbp)


def test_missing_library_fails(tmp_path, dfrbp, kit_axes):
    with pytest.raises(LibertyError, match="not found"):
        validate.check_library(tmp_path / "none.lib", {dfrbp.name: dfrbp}, None, kit_axes)


# the check and the characterisation

@pytest.mark.parametrize("module, other", [("umsel.validate", "umsel.characterise"),
                                           ("umsel.characterise", "umsel.validate")])
def test_check_and_characterisation_do_not_import_each_other(module, other):
    code = f"import sys, {module}; sys.exit({other!r} in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0
