import re
from pathlib import Path

import pytest

from umsel import kit
from umsel.kit import KitError, cell_area, kit_liberty, kit_path, read_header

CASES = Path(__file__).parent / "cases" / "readers"
SMALL_HEADER = CASES / "header_small.lib"

CONSTRAINT_INDEX = [0.0186, 0.51636, 1.263, 2.5074]


# kit location

def test_kit_path_points_into_pdk_root(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit_path() == tmp_path / "ihp-sg13g2"


def test_made_up_kit_name_fails():
    with pytest.raises(KitError, match=r"kit 'nokit' is not supported, umsel only handles ihp-sg13g2"):
        kit_path("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_path()


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit folder .* does not exist"):
        kit_path()
    with pytest.raises(KitError, match="does not exist"):
        kit_liberty("tt")
    assert list(tmp_path.iterdir()) == []


def test_corner_files():
    assert kit_liberty("tt").name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert kit_liberty("ss").name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert kit_liberty("ff").name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(KitError, match="unknown corner 'sf'"):
        kit_liberty("sf")


# Liberty header

def test_typical_header_from_kit():
    header = read_header(kit_liberty("tt"))
    delay = header.pop("templates")["TIMING_DELAY_7x7ds1"]
    assert header == {
        "library": "sg13g2_stdcell_typ_1p20V_25C",
        "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA", "leakage_power_unit": "1pW",
        "pulling_resistance_unit": "1kohm", "capacitive_load_unit": [1.0, "pf"],
        "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
        "slew_derate_from_library": 1.0,
        "nom_process": 1.0, "nom_voltage": 1.2, "nom_temperature": 25.0,
    }
    assert delay["variable_1"] == "input_net_transition"
    assert delay["variable_2"] == "total_output_net_capacitance"
    assert len(delay["index_1"]) == 7 and len(delay["index_2"]) == 7


def test_typical_constraint_template_from_kit():
    template = read_header(kit_liberty("tt"))["templates"]["CONSTRAINT_4x4"]
    assert template == {
        "variable_1": "constrained_pin_transition",
        "variable_2": "related_pin_transition",
        "index_1": CONSTRAINT_INDEX,
        "index_2": CONSTRAINT_INDEX,
    }


@pytest.mark.parametrize("corner, library, voltage, temperature", [
    ("ss", "sg13g2_stdcell_slow_1p08V_125C", 1.08, 125.0),
    ("ff", "sg13g2_stdcell_fast_1p32V_m40C", 1.32, -40.0),
])
def test_other_corner_headers(corner, library, voltage, temperature):
    header = read_header(kit_liberty(corner))
    assert (header["library"], header["nom_voltage"], header["nom_temperature"]) == (library, voltage, temperature)


def test_small_header_is_cut_before_cells():
    header = read_header(SMALL_HEADER)
    assert header["library"] == "demo_typ"
    assert header["templates"]["CONSTRAINT_4x4"]["index_1"] == [0.01, 0.1, 0.5, 2.0]
    assert header["templates"]["TIMING_DELAY_7x7ds1"]["index_2"][-1] == 0.1


def test_header_without_slew_upper_rise_fails():
    with pytest.raises(KitError, match="missing attribute slew_upper_threshold_pct_rise"):
        read_header(CASES / "header_no_slew_upper_rise.lib")


@pytest.mark.parametrize("old, new, words", [
    ("nom_voltage : 1.2;", "nom_voltage : high;", "nom_voltage is not a number: 'high'"),
    ('time_unit : "1ns";', 'time_unit : "ns";', "time_unit is not a unit"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (pf);", "capacitive_load_unit is not (number, unit)"),
    ("nom_process : 1;", "nom_process : 1;\n  nom_process : 2;", "attribute nom_process is given twice"),
    ("lu_table_template (TIMING_DELAY_7x7ds1)", "lu_table_template (TIMING_DELAY_5x5)", "missing lu_table_template TIMING_DELAY_7x7ds1"),
    ("    variable_2 : related_pin_transition;\n", "", "CONSTRAINT_4x4: missing attribute variable_2"),
    ('index_1 ("0.01, 0.1, 0.5, 2");', 'index_1 ("0.01, 0.1, 0.1, 2");', "index_1 is not strictly increasing"),
    ('index_1 ("0.01, 0.1, 0.5, 2");', 'index_1 ("0.01, 0.1, 0.5, 0.4");', "index_1 is not strictly increasing"),
    ('index_1 ("0.01, 0.1, 0.5, 2");', 'index_1 ("0.01, 0.1, x, 2");', "index_1 is not a list of numbers"),
    ("library (demo_typ) {", "library (demo_typ) {{", "does not parse"),
])
def test_garbled_header_fails(tmp_path, old, new, words):
    text = SMALL_HEADER.read_text()
    assert text.count(old) == 1
    broken = tmp_path / "header.lib"
    broken.write_text(text.replace(old, new))
    with pytest.raises(KitError) as caught:
        read_header(broken)
    assert words in str(caught.value)


def test_missing_liberty_file(tmp_path):
    with pytest.raises(KitError, match="Liberty file not found"):
        read_header(tmp_path / "absent.lib")


# LEF area

def test_inv_1_area_matches_lef_size():
    lef = kit.kit_lef().read_text()
    macro = lef[lef.index("MACRO sg13g2_inv_1\n"):]
    width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", macro).groups()
    assert cell_area("sg13g2_inv_1") == round(float(width) * float(height), 4)
    assert cell_area("sg13g2_inv_1") > 0


def test_small_lef():
    lef = CASES / "small.lef"
    assert cell_area("demo_inv", lef) == 6.0
    with pytest.raises(KitError, match="cell demo_site not found"):
        cell_area("demo_site", lef)
    with pytest.raises(KitError, match="cell demo_inverter not found"):
        cell_area("demo_inverter", lef)
    with pytest.raises(KitError, match="demo_no_size has 0 SIZE statements"):
        cell_area("demo_no_size", lef)
    with pytest.raises(KitError, match="demo_two_sizes has 2 SIZE statements"):
        cell_area("demo_two_sizes", lef)
    with pytest.raises(KitError, match="demo_text_size SIZE is not numeric"):
        cell_area("demo_text_size", lef)


def test_unknown_cell_area_fails():
    with pytest.raises(KitError, match="cell sg13g2_nope_1 not found"):
        cell_area("sg13g2_nope_1")


def test_missing_lef_file(tmp_path):
    with pytest.raises(KitError, match="LEF file not found"):
        cell_area("demo_inv", tmp_path / "absent.lef")


# cell_footprint and dont_use

MARKED = """library (marks) {
  cell (case_a) {
    area : 1;
    cell_footprint : "inv";
    pin (A) {
      direction : input;
    }
  }
  cell (case_b) {
    cell_footprint : "gate";
    dont_touch : true;
    dont_use : true;
    leakage_power () {
      when : "A";
      value : 1;
    }
  }
  cell (case_c) {
    /* dont_use : true; */
    pin (Y) {
      dont_use : true;
    }
  }
}
"""


def test_cell_marks_read_the_cell_level_only(tmp_path):
    path = tmp_path / "marks.lib"
    path.write_text(MARKED)
    assert kit.cell_marks("case_a", path) == {"footprint": "inv", "dont_touch": False, "dont_use": False}
    assert kit.cell_marks("case_b", path) == {"footprint": "gate", "dont_touch": True, "dont_use": True}
    assert kit.cell_marks("case_c", path) == {"footprint": None, "dont_touch": False, "dont_use": False}


@pytest.mark.parametrize("old, new, message", [
    ("cell (case_b)", "cell (case_a)", "case_a is defined 2 times"),
    ('    dont_use : true;\n    leakage', '    dont_use : yes;\n    leakage', "garbled dont_use"),
    ('    dont_touch : true;\n', '    dont_touch : true;\n    dont_touch : false;\n', "garbled dont_touch"),
    ('    area : 1;\n', '    area : 1;\n    cell_footprint : "buf";\n', "2 cell_footprint"),
])
def test_garbled_cell_marks_fail(tmp_path, old, new, message):
    path = tmp_path / "marks.lib"
    assert MARKED.count(old) == 1
    path.write_text(MARKED.replace(old, new))
    name = "case_a" if "case_a" in message or "cell_footprint" in message else "case_b"
    with pytest.raises(kit.KitError, match=message):
        kit.cell_marks(name, path)


def test_cell_marks_missing_cell_or_file(tmp_path):
    path = tmp_path / "marks.lib"
    path.write_text(MARKED)
    with pytest.raises(kit.KitError, match="case_z is defined 0 times"):
        kit.cell_marks("case_z", path)
    with pytest.raises(kit.KitError, match="not closed"):
        path.write_text(MARKED[:MARKED.index("      direction : input;")])
        kit.cell_marks("case_a", path)
    with pytest.raises(kit.KitError, match="not found"):
        kit.cell_marks("case_a", tmp_path / "absent.lib")


def test_kit_marks_of_the_listed_cells():
    lib = kit.kit_liberty("tt")
    assert kit.cell_marks("sg13g2_inv_1", lib) == {"footprint": "inv", "dont_touch": False, "dont_use": False}
    assert kit.cell_marks("sg13g2_slgcp_1", lib) == {"footprint": "slgcp", "dont_touch": True, "dont_use": True}
    assert kit.cell_marks("sg13g2_sdfbbp_1", lib) == {"footprint": "sdfbbp", "dont_touch": True, "dont_use": True}


# the index of each kit table

INDEXED = """library (indexed) {
  cell (case_a) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.3, 0.6");
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.3, 0.6");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "SCE";
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.3");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""
TEMPLATE = {"index_1": [0.0186, 2.5074], "index_2": [0.001, 0.3]}


def test_cell_indices_by_arc_and_condition(tmp_path):
    path = tmp_path / "indexed.lib"
    path.write_text(INDEXED)
    indices = kit.cell_indices("case_a", path)
    assert indices[("Y", "A", "combinational", None, "cell_rise")] == ([0.01, 0.1], [0.001, 0.3, 0.6])
    assert indices[("Y", "CLK", "rising_edge", "SCE", "cell_fall")] == ([0.02, 0.2], [0.001, 0.3])
    assert len(indices) == 3


def test_start_index_takes_the_kit_table_else_the_template(tmp_path):
    path = tmp_path / "indexed.lib"
    path.write_text(INDEXED)
    indices = kit.cell_indices("case_a", path)
    keys = [("Y", "A", "combinational", None, kind) for kind in ("cell_rise", "rise_transition")]
    assert kit.start_index(indices, keys, TEMPLATE) == ([0.01, 0.1], [0.001, 0.3, 0.6], "kit")
    other = [("Y", "CLK", "rising_edge", None, "cell_fall")]
    assert kit.start_index(indices, other, TEMPLATE) == ([0.0186, 2.5074], [0.001, 0.3], "template")


def test_start_index_fails_on_tables_that_disagree_or_half_found(tmp_path):
    path = tmp_path / "indexed.lib"
    path.write_text(INDEXED.replace('index_2 ("0.001, 0.3, 0.6");\n          values ("1, 2, 3", "4, 5, 6");\n        }\n      }',
                                    'index_2 ("0.001, 0.3, 0.7");\n          values ("1, 2, 3", "4, 5, 6");\n        }\n      }'))
    indices = kit.cell_indices("case_a", path)
    keys = [("Y", "A", "combinational", None, kind) for kind in ("cell_rise", "rise_transition")]
    with pytest.raises(kit.KitError, match="different indices"):
        kit.start_index(indices, keys, TEMPLATE)
    with pytest.raises(kit.KitError, match="but not"):
        kit.start_index(indices, keys + [("Y", "A", "combinational", None, "cell_fall")], TEMPLATE)


def test_cell_indices_garbled_or_missing(tmp_path):
    path = tmp_path / "indexed.lib"
    path.write_text(INDEXED.replace('index_1 ("0.02, 0.2");', 'index_1 ("0.2, 0.02");'))
    with pytest.raises(kit.KitError, match="not strictly increasing"):
        kit.cell_indices("case_a", path)
    path.write_text(INDEXED)
    with pytest.raises(kit.KitError, match="case_z is defined 0 times"):
        kit.cell_indices("case_z", path)
    with pytest.raises(kit.KitError, match="not found"):
        kit.cell_indices("case_a", tmp_path / "absent.lib")


def test_kit_indices_of_the_stronger_flip_flop():
    indices = kit.cell_indices("sg13g2_dfrbp_2", kit.kit_liberty("tt"))
    assert indices[("Q", "CLK", "rising_edge", None, "cell_rise")][1][-1] == 0.6
    assert indices[("D", "CLK", "setup_rising", None, "rise_constraint")][0][-1] == 2.5074
