from pathlib import Path

import pytest

from umsel import mapping
from umsel.mapping import Mapped, MappingError, check, map_counter, read_cells, read_netlist

CASES = Path(__file__).parent / "cases" / "mapping"
TINY = CASES / "tiny.lib"
LIBRARY = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"}
FLOPS = frozenset({"sg13g2_dfrbp_1"})


def without_flop(tmp_path: Path) -> Path:
    text = TINY.read_text()
    cut = text.index("  cell (sg13g2_dfrbp_1)")
    path = tmp_path / "no_flop.lib"
    path.write_text(text[:cut] + "}\n")
    return path


def mapped(counts: dict[str, int]) -> Mapped:
    return Mapped(counts, FLOPS, Path("counter_mapped.v"), Path("yosys.log"))


# library reading

def test_tiny_library_cells():
    cells, flops = read_cells(TINY)
    assert cells == LIBRARY
    assert flops == FLOPS


def test_garbled_liberty_fails():
    with pytest.raises(MappingError, match="cannot parse"):
        read_cells(CASES / "garbled.lib")


# Yosys runs

def test_counter_maps_to_three_cells(tmp_path):
    result = map_counter(TINY, tmp_path)
    check(result, LIBRARY)
    assert set(result.counts) == LIBRARY
    assert result.counts["sg13g2_dfrbp_1"] == 4
    assert result.flops == 4
    assert (tmp_path / "counter_mapped.v").is_file()


def test_library_without_flop_leaves_flops_unmapped(tmp_path):
    with pytest.raises(MappingError, match=r"\$_DFF"):
        map_counter(without_flop(tmp_path), tmp_path / "out")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="not found"):
        map_counter(tmp_path / "absent.lib", tmp_path / "out")


def test_yosys_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys not found"):
        map_counter(TINY, tmp_path / "out")


def test_main_prints_counts(tmp_path, capsys):
    assert mapping.main([str(TINY), str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sg13g2_dfrbp_1  4" in out


def test_main_fails_on_missing_liberty(tmp_path, capsys):
    assert mapping.main([str(tmp_path / "absent.lib"), str(tmp_path)]) != 0
    assert "not found" in capsys.readouterr().err


# check

def test_check_passes_library_cells():
    check(mapped({"sg13g2_dfrbp_1": 1, "sg13g2_inv_1": 1}), LIBRARY)


def test_check_rejects_one_generic_cell():
    with pytest.raises(MappingError, match=r"\$_NOT_ x1"):
        check(mapped({"sg13g2_dfrbp_1": 4, "sg13g2_nand2_1": 13, "$_NOT_": 1}), LIBRARY)


def test_check_rejects_generic_flop():
    with pytest.raises(MappingError, match=r"\$_DFF_PN0_ x4"):
        check(mapped({"$_DFF_PN0_": 4, "sg13g2_inv_1": 9}), LIBRARY)


def test_check_rejects_cell_outside_library():
    with pytest.raises(MappingError, match="sg13g2_nor2_1"):
        check(mapped({"sg13g2_dfrbp_1": 4, "sg13g2_nor2_1": 1}), LIBRARY)


def test_check_rejects_no_flops():
    with pytest.raises(MappingError, match="no flip-flops"):
        check(mapped({"sg13g2_inv_1": 9, "sg13g2_nand2_1": 13}), LIBRARY)


# netlist reading

def test_netlist_lists_generic_cells():
    counts = read_netlist(CASES / "unmapped.v")
    assert counts == {"$_NOT_": 1, "$_DFF_PN0_": 1, "sg13g2_nand2_1": 1, "sg13g2_dfrbp_1": 1}
    with pytest.raises(MappingError, match="unmapped"):
        check(mapped(counts), LIBRARY)


def test_netlist_with_expression_fails():
    with pytest.raises(MappingError, match="expression"):
        read_netlist(CASES / "expression.v")
