import re
from pathlib import Path

import pytest

from umsel import cells, leakage_check
from umsel.__main__ import main
from umsel.leakage_check import KitRow, LeakageCheckError, Unseen

CASES = Path(__file__).parent / "cases" / "leakage"
SMALL = CASES / "small.lib"
KIT = CASES / "kit.lib"
CORNER = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}


def edited(tmp_path, source, *edits):
    text = source.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


# unseen leakage bounds

def test_just_past_two_percent_fails_and_just_inside_passes():
    # 2 % of 100 pW is 2 pW, above the 1 pW floor
    assert Unseen("c", "A", 100.0, 100.0 + 1.99, 1e-12).ok
    assert not Unseen("c", "A", 100.0, 100.0 + 2.01, 1e-12).ok
    assert not Unseen("c", "A", 100.0, 100.0 - 2.01, 1e-12).ok


def test_just_past_one_picowatt_fails_and_just_inside_passes():
    # 2 % of 20 pW is 0.4 pW, below the 1 pW floor
    assert Unseen("c", "A", 20.0, 20.99, 1e-12).ok
    assert not Unseen("c", "A", 20.0, 21.01, 1e-12).ok


def test_the_floor_follows_the_library_unit():
    # 1 pW is 0.001 nW
    assert Unseen("c", "A", 0.020, 0.02099, 1e-9).ok
    assert not Unseen("c", "A", 0.020, 0.02101, 1e-9).ok


# reading a written library

def test_small_library_is_read():
    unit, found = leakage_check.read_library(SMALL, ["sg13g2_inv_1", "sg13g2_dlhq_1"])
    assert unit == "1pW"
    assert found["sg13g2_inv_1"].states == [("!A", 40.0), ("A", 80.0)]
    assert found["sg13g2_inv_1"].total == 60.0
    assert found["sg13g2_dlhq_1"].pins == ["D", "GATE", "Q"]


@pytest.mark.parametrize("edits, message", [
    ((("cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)"),), "no cell sg13g2_inv_1"),
    ((("cell_leakage_power : 60;", ""),), "no cell_leakage_power"),
    ((('when : "!A";', ""),), "needs a when and a value"),
    ((("value : 40;", "value : -40;"),), "is not a leakage power"),
    ((('when : "A";', 'when : "!A";'),), "when !A is written twice"),
    ((('leakage_power_unit : "1pW";', 'leakage_power_unit : "1pJ";'),), "not a power unit"),
    ((('leakage_power_unit : "1pW";', ""),), "not a power unit"),
    ((("value : 40;\n    }", "value : 40;\n"),), "does not parse"),
])
def test_a_missing_or_garbled_library_entry_fails(tmp_path, edits, message):
    with pytest.raises(LeakageCheckError, match=re.escape(message)):
        leakage_check.read_library(edited(tmp_path, SMALL, *edits), ["sg13g2_inv_1"])


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(LeakageCheckError, match="cannot read library"):
        leakage_check.read_library(tmp_path / "none.lib", ["sg13g2_inv_1"])


def test_a_cell_without_leakage_groups_fails(tmp_path):
    text = SMALL.read_text()
    start = text.index("    leakage_power () {\n      when : \"!A\"")
    end = text.index("    pin (A)")
    path = tmp_path / "bare.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LeakageCheckError, match="no leakage_power groups"):
        leakage_check.read_library(path, ["sg13g2_inv_1"])


@pytest.mark.parametrize("old, new, message", [
    ('when : "D&!GATE&Q";', 'when : "D&!GATE|Q";', "cannot read"),
    ('when : "D&!GATE&Q";', 'when : "D&!GATE&QN";', "names QN, which is no pin"),
    ('when : "D&!GATE&Q";', 'when : "D&!GATE";', "does not name Q"),
    ('when : "D&GATE&Q";', 'when : "D&GATE&!Q";', "no preset of the cell list reaches D&GATE&!Q"),
])
def test_unseen_fails_on_a_when_it_cannot_set_before_any_run(tmp_path, old, new, message):
    latch = cells.load()["sg13g2_dlhq_1"]
    library = edited(tmp_path, SMALL, (old, new))
    with pytest.raises(Exception, match=re.escape(message)):
        leakage_check.unseen(library, {"sg13g2_dlhq_1": latch}, {"sg13g2_dlhq_1": tmp_path / "none.sp"},
                             {"sg13g2_dlhq_1": ["Q", "D", "GATE", "VDD", "VSS"]}, CORNER, tmp_path / "runs", None)


def test_unseen_command_fails_on_a_library_without_the_cell(tmp_path, capsys):
    code = main(["leakage-check", str(SMALL), "sg13g2_dfrbp_1"])
    assert code == 1
    assert "unseen leakage check FAILED" in capsys.readouterr().out


# against the kit

def test_kit_literals_take_both_ands_and_spaces():
    assert leakage_check.literals("!D * !GATE", ["D", "GATE", "Q"], "t") == {"D": 0, "GATE": 0}
    assert leakage_check.literals("A&!Y", ["A", "Y"], "t") == {"A": 1, "Y": 0}


@pytest.mark.parametrize("when, message", [
    ("A|B", "cannot read"), ("(A)&B", "cannot read"), ("A&&B", "cannot read"), ("", "empty"),
    ("A&C", "names C, which is no pin"), ("A&!A", "names A twice"),
])
def test_garbled_kit_when_fails(when, message):
    with pytest.raises(LeakageCheckError, match=re.escape(message)):
        leakage_check.literals(when, ["A", "B"], "t")


def test_our_states_against_the_kit_case():
    rows = leakage_check.against_kit(SMALL, KIT, ["sg13g2_inv_1", "sg13g2_dlhq_1"])
    by_state = {(row.cell, row.when): row for row in rows}
    assert by_state[("sg13g2_inv_1", "!A")].kit_when == "!A&Y"
    assert by_state[("sg13g2_inv_1", "A")].error == pytest.approx(0.2)
    # a kit state that names fewer pins matches, and the most specific match wins
    assert by_state[("sg13g2_dlhq_1", "!D&!GATE&!Q")].kit_when == "!D * !GATE"
    assert by_state[("sg13g2_dlhq_1", "!D&!GATE&!Q")].error == pytest.approx(0.5)
    assert by_state[("sg13g2_dlhq_1", "!D&!GATE&Q")].kit_when == "!D&!GATE&Q"
    assert by_state[("sg13g2_dlhq_1", "D&GATE&Q")].error == pytest.approx(1 / 3)
    uncovered = [row.when for row in rows if row.kit is None]
    assert uncovered == ["!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q"]
    assert leakage_check.median_error(rows) == pytest.approx(0.2)
    assert leakage_check.worst(rows)[0].when == "!D&!GATE&!Q"


@pytest.mark.parametrize("order", [0, 1])
def test_the_most_specific_kit_state_wins_in_both_orders(order):
    kit = [("!D&!GATE", 2e-10, {"D": 0, "GATE": 0}), ("!D&!GATE&Q", 4e-10, {"D": 0, "GATE": 0, "Q": 1})]
    kit = kit if order == 0 else kit[::-1]
    assert leakage_check.match({"D": 0, "GATE": 0, "Q": 1}, kit, "t") == ("!D&!GATE&Q", 4e-10)
    assert leakage_check.match({"D": 0, "GATE": 0, "Q": 0}, kit, "t") == ("!D&!GATE", 2e-10)
    assert leakage_check.match({"D": 1, "GATE": 0, "Q": 0}, kit, "t") is None


def test_two_kit_states_that_match_equally_fail():
    kit = [("!D&Q", 2e-10, {"D": 0, "Q": 1}), ("!GATE&Q", 3e-10, {"GATE": 0, "Q": 1})]
    with pytest.raises(LeakageCheckError, match="match equally"):
        leakage_check.match({"D": 0, "GATE": 0, "Q": 1}, kit, "t")


def test_a_kit_state_of_zero_fails(tmp_path):
    kit = edited(tmp_path, KIT, ("value : 50;", "value : 0;"))
    with pytest.raises(LeakageCheckError, match="no error is defined"):
        leakage_check.against_kit(SMALL, kit, ["sg13g2_inv_1"])


def test_a_cell_the_kit_never_covers_fails(tmp_path):
    # every kit state gives the latch an output that its open enable cannot hold
    kit = edited(tmp_path, KIT, ('when : "!D * !GATE";', 'when : "D&GATE&!Q";'),
                 ('when : "!D&!GATE&Q";', 'when : "!D&GATE&Q";'), ('when : "D&GATE&Q";', 'when : "D * GATE * !Q";'))
    with pytest.raises(LeakageCheckError, match="no state of sg13g2_dlhq_1 has a kit state"):
        leakage_check.against_kit(SMALL, kit, ["sg13g2_dlhq_1"])


def test_a_cell_missing_from_the_kit_fails(tmp_path):
    kit = edited(tmp_path, KIT, ("cell (sg13g2_dlhq_1)", "cell (sg13g2_dlhq_2)"))
    with pytest.raises(LeakageCheckError, match="no cell sg13g2_dlhq_1"):
        leakage_check.against_kit(SMALL, kit, ["sg13g2_dlhq_1"])


def rows_with(*errors):
    return [KitRow("c", f"S{index}", 1.0 + error, "K", 1.0) for index, error in enumerate(errors)]


def test_median_just_past_the_limit_fails_and_just_inside_passes():
    assert leakage_check.verdict(rows_with(0.1, 0.4999, 0.9)) == (pytest.approx(0.4999), True)
    assert leakage_check.verdict(rows_with(0.1, 0.5001, 0.9)) == (pytest.approx(0.5001), False)


@pytest.mark.parametrize("errors", [(0.1, 0.3, 0.9, 0.05), (0.9, 0.05, 0.3, 0.1)])
def test_median_and_worst_in_both_orders(errors):
    rows = rows_with(*errors)
    assert leakage_check.median_error(rows) == pytest.approx(0.2)
    assert [row.error for row in leakage_check.worst(rows, 2)] == pytest.approx([0.9, 0.3])


def test_uncovered_states_stay_out_of_the_median():
    rows = rows_with(0.1, 0.3) + [KitRow("c", "S9", 5.0)]
    assert leakage_check.median_error(rows) == pytest.approx(0.2)
    with pytest.raises(LeakageCheckError, match="no state has a kit state"):
        leakage_check.median_error([KitRow("c", "S9", 5.0)])


def test_report_names_the_worst_and_the_uncovered_states(tmp_path):
    rows = leakage_check.against_kit(SMALL, KIT, ["sg13g2_inv_1", "sg13g2_dlhq_1"])
    text = leakage_check.kit_markdown(rows, SMALL, KIT)
    assert "The median error over 5 states is 20.0 % (limit 50 %)." in text
    assert "| sg13g2_dlhq_1 | !D&!GATE&!Q | !D * !GATE | 300.00 | 200.00 | 50.0 % |" in text
    assert "| sg13g2_dlhq_1 | D&!GATE&Q | 380.00 |" in text


def test_histogram_is_the_same_file_on_every_run(tmp_path):
    rows = leakage_check.against_kit(SMALL, KIT, ["sg13g2_inv_1", "sg13g2_dlhq_1"])
    first = leakage_check.histogram(rows, tmp_path / "a.png").read_bytes()
    second = leakage_check.histogram(rows, tmp_path / "b.png").read_bytes()
    assert first == second
    assert first.startswith(b"\x89PNG") and b"tEXt" not in first and b"tIME" not in first


@pytest.mark.parametrize("errors, ends, count", [([3.0, 20.0], [50.0, 52.5], 22), ([12.0, 61.0], [60.0, 62.5], 26)])
def test_histogram_bins_are_two_and_a_half_percent_wide_past_the_limit_and_the_worst(errors, ends, count):
    bins = leakage_check.histogram_bins(errors)
    assert (bins[:3], bins[-2:], len(bins)) == ([0.0, 2.5, 5.0], ends, count)


def test_kit_command_fails_on_a_library_without_the_cell(tmp_path, capsys):
    code = main(["leakage-kit", "--out", str(tmp_path), str(SMALL), "sg13g2_dfrbp_1"])
    assert code == 1
    assert "kit leakage check FAILED" in capsys.readouterr().out
