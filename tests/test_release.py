import json
import shutil
from pathlib import Path

import pytest

from umsel import kit, leakage_check, release
from umsel.liberty import written_tables
from umsel.release import Entry, ReleaseError

ROOT = Path(__file__).parent.parent
# rows of signoff's kit comparison (build/signoff/umsel/models/reference.tt.csv) of the committed library
EXCERPT = Path(__file__).parent / "fixtures" / "release" / "reference_excerpt.csv"
LIBRARY = ROOT / "liberty" / "umsel_tt.lib"
NAMES = ["sg13g2_inv_1", "sg13g2_dfrbp_1"]


def entry(ours, kit_value, table="rise_constraint", label="D", index="0 0"):
    return Entry("sg13g2_dfrbp_1", f"CLK-{label}", "hold_rising", table, index, ours, kit_value)


# the kit comparison

def test_reference_rows_are_read_with_their_condition(tmp_path):
    entries = release.read_reference(EXCERPT)
    assert len(entries) == 6
    path = tmp_path / "reference.csv"
    path.write_text(EXCERPT.read_text() + "sg13g2_sdfbbp_1,CLK-Q@SCE,rising_edge,cell_fall,0 0,235.678,249.614\n")
    conditional = release.read_reference(path)[-1]
    assert conditional.pins == ("Q", "CLK")
    assert conditional.label == "sg13g2_sdfbbp_1 Q from CLK rising_edge when SCE cell_fall"


def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "reference.csv"
    lines = EXCERPT.read_text().splitlines()
    path.write_text("\n".join(",".join(line.split(",")[:-1]) for line in lines) + "\n")
    with pytest.raises(ReleaseError, match="columns"):
        release.read_reference(path)


@pytest.mark.parametrize("row", [
    "sg13g2_dfrbp_1,CLK-D,hold_rising,fall_constraint,11 0,-280.805\n",
    "sg13g2_dfrbp_1,CLK-D,hold_rising,fall_constraint,11 0,-280.805,x\n",
    "sg13g2_dfrbp_1,CLK D,hold_rising,fall_constraint,11 0,-280.805,-414.72\n",
    "sg13g2_dfrbp_1,CLK-D,hold_rising,fall_constraint,,-280.805,-414.72\n",
    "sg13g2_dfrbp_1,CLK-D,hold_rising,fall_constraint,11 0,nan,-414.72\n",
])
def test_a_garbled_row_fails(tmp_path, row):
    path = tmp_path / "reference.csv"
    path.write_text(EXCERPT.read_text() + row)
    with pytest.raises(ReleaseError, match="garbled|not a number|not finite"):
        release.read_reference(path)


def test_a_missing_comparison_fails(tmp_path):
    with pytest.raises(ReleaseError, match="not found"):
        release.read_reference(tmp_path / "absent.csv")


# the bounds

@pytest.mark.parametrize("ours, kit_value, found", [
    (100.0, 105.0, False), (100.0, 105.01, True), (100.0, 95.0, False), (100.0, 94.99, True),
    (10.0, 13.0, False), (10.0, 13.01, True), (-10.0, -13.0, False), (-10.0, -13.01, True),
])
def test_constraint_findings_just_inside_and_past_the_bound(ours, kit_value, found):
    assert release.is_finding(ours, kit_value, release.CONSTRAINT_REL, release.CONSTRAINT_ABS) == found
    assert bool(release.constraint_findings([entry(ours, kit_value)])) == found


@pytest.mark.parametrize("ours, kit_value, found", [
    (100.0, 102.0, False), (100.0, 102.01, True), (10.0, 11.0, False), (10.0, 11.01, True),
])
def test_leakage_findings_just_inside_and_past_the_bound(ours, kit_value, found):
    row = leakage_check.KitRow("sg13g2_inv_1", "A", ours * 1e-12, "A", kit_value * 1e-12)
    assert bool(release.leakage_findings([row])) == found


# picking the worst

@pytest.mark.parametrize("order", [1, -1])
def test_the_most_optimistic_entry_of_a_table_in_either_order(order):
    first = entry(-100.0, -180.0, index="1 1")
    second = entry(-100.0, -200.0, index="2 2")
    pessimistic = entry(-100.0, 50.0, index="3 3")
    picked = release.most_optimistic([first, second, pessimistic][::order])
    assert picked == [second]
    worst = release.constraint_findings([first, second, pessimistic][::order])[0].worst
    assert worst == pessimistic


@pytest.mark.parametrize("order", [1, -1])
def test_the_most_optimistic_tables_in_either_order(order):
    tables = [entry(-100.0, -100.0 - 10 * step, label=f"P{step}") for step in range(1, 8)]
    picked = release.most_optimistic(tables[::order], count=5)
    assert [item.pins[0] for item in picked] == ["P7", "P6", "P5", "P4", "P3"]


def test_summary_takes_the_median_and_the_largest_by_size_in_either_order():
    for values in ([-3.0, 1.0, 2.0, 10.0, -12.0], [-12.0, 10.0, 2.0, 1.0, -3.0]):
        found = release.summarise(values)
        assert (found.count, found.median, found.largest, found.optimistic) == (5, 1.0, -12.0, 2)
        assert found.p90 == 12.0
    with pytest.raises(ReleaseError):
        release.summarise([])


def test_one_finding_against_a_hand_calculation_from_the_two_tables():
    """sdfbbp_1 SCE hold rise at the slowest slews: the kit's table corner minus ours."""
    ours = written_tables(LIBRARY, "sg13g2_sdfbbp_1")[("SCE", "CLK", "hold_rising", "rise_constraint")]
    theirs = written_tables(kit.kit_liberty("tt"), "sg13g2_sdfbbp_1")[("SCE", "CLK", "hold_rising",
                                                                     "rise_constraint")]
    assert ours["index_1"][10] == ours["index_2"][11] == theirs["index_1"][-1] == theirs["index_2"][-1] == 2.5074
    hand = (theirs["values"][-1][-1] - ours["values"][10][11]) * 1e3
    finding = release.constraint_findings(release.read_reference(EXCERPT))[0]
    assert finding.key == "sg13g2_sdfbbp_1 SCE from CLK hold_rising rise_constraint"
    assert finding.worst.index == "10 11"
    assert finding.worst.error == pytest.approx(hand, abs=0.01)
    assert finding.worst.error == pytest.approx(-240.586, abs=0.01)


def test_classes_of_the_entries():
    kinds = {"sg13g2_dfrbp_1": "flipflop", "sg13g2_inv_1": "combinational"}
    classes = [release.entry_class(item, kinds) for item in release.read_reference(EXCERPT)
               if item.cell != "sg13g2_sdfbbp_1"]
    assert classes == ["hold", "hold", "combinational delay"]
    with pytest.raises(ReleaseError, match="not in the cell list"):
        release.entry_class(entry(1.0, 2.0), {})
    # a delay as a share of ours, a constraint in ps
    delay = release.read_reference(EXCERPT)[-1]
    assert release.signed_error(delay) == pytest.approx(100 * (19.8838 - 18.0556) / 18.0556)


# the run that is described

def judged_report(library=LIBRARY, names=NAMES, name="umsel"):
    return {"name": name, "inputs": {"liberty/umsel_tt.lib": release.sha256(library)},
            "checks": {"logic": {"items": [{"name": f"{cell}/tt/liberty/Y"} for cell in names]}}}


@pytest.fixture
def small_library(tmp_path, monkeypatch):
    """A library of two cells of the committed one, at the path the configuration names."""
    from umsel import liberty

    (tmp_path / "liberty").mkdir()
    text = LIBRARY.read_text()
    cells = {}
    for name in ("sg13g2_inv_1", "sg13g2_dfrbp_1"):
        start = text.index(f"  cell ({name})")
        end = text.index("\n  cell (", start + 1)
        cells[name] = text[start:end + 1]
    header = text[:text.index("  cell (")]
    (tmp_path / "liberty" / "umsel_tt.lib").write_text(header + "".join(cells.values()) + "}\n")
    monkeypatch.chdir(tmp_path)
    assert sorted(liberty.library_tables(Path("liberty/umsel_tt.lib"), delays=True)) == sorted(NAMES)
    return Path("liberty/umsel_tt.lib")


def test_the_run_on_this_library_and_cell_list_is_accepted(small_library):
    release.check_judged(judged_report(small_library), "report.json", "umsel", NAMES, small_library)


def test_a_run_on_another_library_fails(small_library):
    report = judged_report(small_library)
    report["inputs"]["liberty/umsel_tt.lib"] = "0" * 64
    with pytest.raises(ReleaseError, match="judged another"):
        release.check_judged(report, "report.json", "umsel", NAMES, small_library)


def test_a_run_on_another_cell_list_fails(small_library):
    report = judged_report(small_library, names=["sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_nand2_1"])
    with pytest.raises(ReleaseError, match="the run judged"):
        release.check_judged(report, "report.json", "umsel", NAMES, small_library)
    with pytest.raises(ReleaseError, match="the library holds"):
        release.check_judged(judged_report(small_library), "report.json", "umsel", ["sg13g2_inv_1"],
                             small_library)


def test_a_run_of_another_configuration_fails(small_library):
    with pytest.raises(ReleaseError, match="not the configuration's"):
        release.check_judged(judged_report(small_library, name="umsel-ci"), "report.json", "umsel", NAMES,
                             small_library)


def test_the_two_configurations_have_names_of_their_own():
    names = {release.read_config(ROOT / "signoff" / f"{config}.toml")[0] for config in ("umsel", "ci")}
    assert names == {"umsel", "umsel-ci"}


# what ran and what did not

def test_an_arc_kind_neither_built_nor_pending_fails():
    from umsel import cells

    listed = {name: cells.load()[name] for name in ("sg13g2_inv_1", "sg13g2_dfrbp_1")}
    rows = {"spec:corner_ss", "spec:corner_ff", "spec:recovery_removal", "spec:min_pulse_width"}
    found = release.coverage(listed, LIBRARY, rows)
    assert ["sg13g2_dfrbp_1", "recovery and removal", "pending (spec:recovery_removal)",
            "pending (spec:corner_ss)", "pending (spec:corner_ff)"] in found
    assert ["sg13g2_inv_1", "delay and slew", "built", "pending (spec:corner_ss)", "pending (spec:corner_ff)"] in found
    for missing in sorted(rows):
        with pytest.raises(ReleaseError, match="neither"):
            release.coverage(listed, LIBRARY, rows - {missing})
