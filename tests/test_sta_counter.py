from pathlib import Path

import pytest

from umsel.mapping import MappingError, map_counter, time_counter

TINY = Path(__file__).parent / "cases" / "mapping" / "tiny.lib"
SETUP = '''      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.1"); }
        fall_constraint (scalar) { values ("0.1"); }
      }
'''
HOLD = SETUP.replace("setup_rising", "hold_rising").replace('"0.1"', '"0"')


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The counter mapped onto the tiny library."""
    return map_counter(TINY, tmp_path_factory.mktemp("mapped")).netlist


def patched(tmp_path, old, new):
    text = TINY.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new))
    return path


def fails(liberty, netlist, tmp_path, says):
    with pytest.raises(MappingError, match="counter STA: FAIL"):
        time_counter(liberty, netlist, tmp_path)
    report = (tmp_path / "sta_counter.txt").read_text()
    assert says in report, report
    return report


def test_tiny_library_times_the_counter(netlist, tmp_path):
    report = time_counter(TINY, netlist, tmp_path).read_text()
    assert report.splitlines()[-1] == "counter STA: PASS"
    assert "Warning" not in report
    assert "register setup" in report and "register hold" in report


def test_planted_warning_fails(netlist, tmp_path):
    # on the buffer's arc, which OpenSTA reads with a warning and goes on
    arc = 'related_pin : "A";\n        timing_sense : positive_unate;'
    library = patched(tmp_path, arc, arc.replace("positive_unate", "positive"))
    fails(library, netlist, tmp_path, "Warning 1245")


def test_library_lacking_a_cell_fails(netlist, tmp_path):
    text = TINY.read_text()
    start = text.index("  cell (sg13g2_nand2_1)")
    library = tmp_path / "no_nand2.lib"
    library.write_text(text[:start] + text[text.index("  cell (", start + 1):])
    fails(library, netlist, tmp_path, "module sg13g2_nand2_1 not found")


def test_flop_without_checks_leaves_no_register_path(netlist, tmp_path):
    library = patched(tmp_path, SETUP + HOLD, "")
    report = fails(library, netlist, tmp_path, "FAIL: no register-to-register setup path")
    assert "FAIL: no register-to-register hold path" in report


def test_unclocked_register_leaves_unconstrained_endpoints(netlist, tmp_path):
    text = netlist.read_text()
    case = tmp_path / "unclocked.v"
    case.write_text(text.replace(".CLK(clk)", ".CLK(en)", 1))
    fails(TINY, case, tmp_path, "unconstrained endpoints")


def test_missing_library_fails(netlist, tmp_path):
    fails(tmp_path / "absent.lib", netlist, tmp_path, "not found")
