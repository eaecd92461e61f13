from pathlib import Path

import pytest

from umsel import mapping
from umsel.mapping import Mapped, MappingError, check, map_counter, read_cells, read_netlist

CASES = Path(__file__).parent / "cases" / "mapping"
TINY = CASES / "tiny.lib"
LIBRARY = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_1", "sg13g2_dfrbp_1"}
FLOPS = frozenset({"sg13g2_dfrbp_1"})


def without_flop(tmp_path: Path) -> Path:
    text = TINY.read_text()
    cut = text.index("  cell (sg13g2_dfrbp_1)")
    path = tmp_path / "no_flop.lib"
    path.write_text(text[:cut] + "}\n")
    return path


def cell_of(text: str, name: str) -> str:
    start = text.index(f"  cell ({name})")
    return text[start:text.index("  cell (", start + 1)]


def without_buffer(tmp_path: Path) -> Path:
    """The inverter, NAND2 and flip-flop alone: two combinational cell classes."""
    text = TINY.read_text()
    path = tmp_path / "no_buffer.lib"
    path.write_text(text.replace(cell_of(text, "sg13g2_buf_1"), ""))
    return path


def nor_for_buffer(tmp_path: Path) -> Path:
    """Three combinational cell classes with a NOR2 in place of the buffer."""
    text = TINY.read_text()
    nor = cell_of(text, "sg13g2_nand2_1").replace("sg13g2_nand2_1", "sg13g2_nor2_1").replace("!(A&B)", "!(A|B)")
    path = tmp_path / "nor_for_buffer.lib"
    path.write_text(text.replace(cell_of(text, "sg13g2_buf_1"), nor))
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

def test_counter_maps_onto_the_library(tmp_path):
    result = map_counter(TINY, tmp_path)
    check(result, LIBRARY)
    assert {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"} <= set(result.counts) <= LIBRARY
    assert result.counts["sg13g2_dfrbp_1"] == 4
    assert result.flops == 4
    assert (tmp_path / "counter_mapped.v").is_file()


def test_two_cell_classes_are_refused(tmp_path):
    with pytest.raises(MappingError, match="ABC refused the library: Library with only 2 cell classes"):
        map_counter(without_buffer(tmp_path), tmp_path / "out")


def test_no_buffer_crashes_abc(tmp_path):
    with pytest.raises(MappingError, match="ABC crashed: ERROR: ABC failed with status"):
        map_counter(nor_for_buffer(tmp_path), tmp_path / "out")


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


def test_main_prints_counts_and_times_the_counter(tmp_path, capsys):
    assert mapping.main([str(TINY), str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sg13g2_dfrbp_1  4" in out
    assert f"counter STA: PASS ({tmp_path / 'sta_counter.txt'})" in out


def test_main_fails_on_the_refusal(tmp_path, capsys):
    assert mapping.main([str(without_buffer(tmp_path)), str(tmp_path / "out")]) == 1
    assert "ABC refused the library" in capsys.readouterr().err


def test_main_fails_on_an_unmapped_cell(tmp_path, capsys, monkeypatch):
    # a run that left an inverter and a flip-flop to Yosys's generic cells
    netlist = CASES / "unmapped.v"
    monkeypatch.setattr(mapping, "map_counter", lambda liberty, out_dir: Mapped(
        read_netlist(netlist), FLOPS, netlist, tmp_path / "yosys.log"))
    assert mapping.main([str(TINY), str(tmp_path)]) == 1
    assert "unmapped cells in" in capsys.readouterr().err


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


# ABC's Liberty reader

LIBERTY_CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.fixture
def written(tmp_path):
    """The writer's two-cell case library: one combinational cell and one flip-flop."""
    import json

    from umsel import liberty

    def load(name):
        return json.loads((LIBERTY_CASES / f"{name}.json").read_text())

    parts = tmp_path / "parts"
    liberty.write_header(load("header"), load("corner"), "umsel_tt", parts / "header.lib", "make lib")
    liberty.write_cell(load("inv"), parts / "case_inv.lib")
    liberty.write_cell(load("dfrbp"), parts / "case_dfrbp.lib")
    merged = tmp_path / "umsel_tt.lib"
    liberty.merge(parts / "header.lib", [parts / "case_inv.lib", parts / "case_dfrbp.lib"], merged)
    return merged


def resized_template(written, tmp_path):
    """The case library with a template whose index is longer than its tables', which ABC asserts on."""
    text = written.read_text()
    old = '  lu_table_template (delay_3x3) {\n    variable_1 : input_net_transition;\n' \
          '    variable_2 : total_output_net_capacitance;\n    index_1 ("0.02, 0.2, 1");'
    assert text.count(old) == 1
    path = tmp_path / "resized.lib"
    path.write_text(text.replace(old, old.replace('"0.02, 0.2, 1"', '"0.02, 0.2, 1, 2"')))
    return path


def test_abc_reads_written_library(written):
    read = mapping.abc_reads(written)
    assert (read.library, read.cells, read.skipped) == ("umsel_tt", 1, 1)
    assert read.notes == ("Library with only 1 cell classes cannot be used.",)


def test_abc_read_fails_on_its_assertion(written, tmp_path):
    with pytest.raises(MappingError, match=r"Assertion .*Vec_FltSize\(vIndex1\)"):
        mapping.abc_reads(resized_template(written, tmp_path))


def test_abc_read_fails_on_garbled_and_missing_files(tmp_path):
    with pytest.raises(MappingError, match="exited with"):
        mapping.abc_reads(CASES / "garbled.lib")
    with pytest.raises(MappingError, match="not found"):
        mapping.abc_reads(tmp_path / "absent.lib")


@pytest.mark.parametrize("printed", ["", 'Library "other" from "/tmp/other.lib" has 3 cells (0 skipped: 0 seq)'])
def test_abc_read_fails_without_its_own_summary(written, tmp_path, monkeypatch, printed):
    # a stand-in yosys-abc that exits 0 and says nothing of the library it was given
    stand_in = tmp_path / "bin" / "yosys-abc"
    stand_in.parent.mkdir()
    stand_in.write_text(f"#!/bin/sh\necho '{printed}'\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", str(stand_in.parent))
    with pytest.raises(MappingError, match="printed no summary"):
        mapping.abc_reads(written)


def test_abc_read_fails_without_the_tool(written, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys-abc not found"):
        mapping.abc_reads(written)


def test_mapping_fails_on_a_crash_of_abcs_reader(written, tmp_path):
    with pytest.raises(MappingError, match=r"ABC crashed: .*Assertion"):
        map_counter(resized_template(written, tmp_path), tmp_path / "out")


def test_read_lib_command_fails_on_any_library(written, tmp_path, capsys):
    assert mapping.main(["read-lib", str(written)]) == 0
    assert "ABC read passed on 1 libraries" in capsys.readouterr().out
    assert mapping.main(["read-lib", str(written), str(tmp_path / "absent.lib")]) == 1
    assert "failed on 1 of 2" in capsys.readouterr().err
