import json
import shutil
from pathlib import Path

import pytest

from umsel import cells, characterise, constraint
from umsel.characterise import CharacteriseError
from umsel.liberty import LibertyError

LIBRARY = Path(__file__).parent.parent / "liberty" / "umsel_tt.lib"


@pytest.fixture
def dfrbp():
    return cells.load()["sg13g2_dfrbp_1"]


@pytest.fixture
def seeded(tmp_path, dfrbp):
    library = tmp_path / "umsel_tt.lib"
    shutil.copy(LIBRARY, library)
    stored = {check.label: [[0.1, 0.2, 1]] for check in constraint.checks(dfrbp)}
    (tmp_path / "umsel_tt.probes.json").write_text(json.dumps({"generated": "by a test", **stored}))
    return library


def test_probes_lie_beside_their_library():
    from umsel.workspace import probes_path
    assert probes_path(Path("liberty/umsel_tt.lib")) == Path("liberty/umsel_tt.probes.json")


def test_seed_gives_each_table_its_grid_values_and_probes(seeded, dfrbp):
    seeds = characterise.read_seed(seeded, dfrbp)
    assert len(seeds) == 4
    for check, seed in seeds.items():
        assert len(seed["values"]) == len(seed["index_1"]) * len(seed["index_2"])
        assert seed["probes"] == [(0.1, 0.2, 1)]
        corner = (seed["index_1"][0], seed["index_2"][0])
        assert -1 < seed["values"][corner] < 1


def test_seed_without_its_probes_fails(seeded, dfrbp):
    (seeded.parent / "umsel_tt.probes.json").unlink()
    with pytest.raises(CharacteriseError, match="needs its stored probes"):
        characterise.read_seed(seeded, dfrbp)


def test_seed_without_a_table_fails(seeded, dfrbp):
    text = seeded.read_text()
    seeded.write_text(text.replace("timing_type : hold_rising", "timing_type : removal_rising"))
    with pytest.raises(CharacteriseError, match="no hold_rising"):
        characterise.read_seed(seeded, dfrbp)


def test_seed_with_a_table_given_twice_fails(seeded, dfrbp):
    text = seeded.read_text()
    seeded.write_text(text.replace("timing_type : hold_rising", "timing_type : setup_rising"))
    with pytest.raises(LibertyError, match="two setup_rising rise_constraint tables from CLK to D"):
        characterise.read_seed(seeded, dfrbp)


def test_seed_without_probes_of_a_table_fails(seeded, dfrbp):
    path = seeded.parent / "umsel_tt.probes.json"
    stored = json.loads(path.read_text())
    del stored["sg13g2_dfrbp_1.D.hold.fall.RESET_B1"]
    path.write_text(json.dumps(stored))
    with pytest.raises(CharacteriseError, match="no probes stored for sg13g2_dfrbp_1.D.hold.fall"):
        characterise.read_seed(seeded, dfrbp)


def test_merged_probes_keep_every_table_once(tmp_path):
    (tmp_path / "a.json").write_text(json.dumps({"a.D.setup": [[0.1, 0.2, 1]]}))
    (tmp_path / "b.json").write_text(json.dumps({"b.D.setup": [[0.3, 0.4, 2]]}))
    out = characterise.merge_probes([tmp_path / "a.json", tmp_path / "b.json"], tmp_path / "m.json", "make lib")
    merged = json.loads(out.read_text())
    assert merged["a.D.setup"] == [[0.1, 0.2, 1]] and merged["b.D.setup"] == [[0.3, 0.4, 2]]
    assert "make lib" in merged["generated"]
    with pytest.raises(CharacteriseError, match="stored twice"):
        characterise.merge_probes([tmp_path / "a.json", tmp_path / "a.json"], tmp_path / "m.json", "make lib")


def test_seed_with_a_garbled_probe_file_fails(seeded, dfrbp):
    (seeded.parent / "umsel_tt.probes.json").write_text("{ not json")
    with pytest.raises(ValueError):
        characterise.read_seed(seeded, dfrbp)


def test_merging_a_garbled_probe_file_fails(tmp_path):
    (tmp_path / "a.json").write_text("[1, 2")
    with pytest.raises(ValueError):
        characterise.merge_probes([tmp_path / "a.json"], tmp_path / "m.json", "make lib")


# seeded delay grids

def test_a_seeded_delay_arc_keeps_the_grid_of_each_written_table():
    from umsel import cells
    from umsel.characterise import CharacteriseError, delay_grids
    from umsel.liberty import written_tables

    library = Path(__file__).parent.parent / "liberty" / "umsel_tt.lib"
    written = written_tables(library, "sg13g2_dfrbp_1", delays=True)
    arc = next(arc for arc in cells.arcs(cells.load()["sg13g2_dfrbp_1"]) if arc.output == "Q_N"
               and arc.timing_type == "rising_edge")
    quantities = ["cell_fall", "fall_transition", "cell_rise", "rise_transition"]
    grids = delay_grids(written, arc, quantities, "lib")
    for quantity in quantities:
        table = written[("Q_N", "CLK", "rising_edge", quantity)]
        assert grids[quantity] == (table["index_1"], table["index_2"])
    # the written tables of one arc need not share a grid
    assert len({tuple(map(tuple, grid)) for grid in grids.values()}) > 1
    del written[("Q_N", "CLK", "rising_edge", "cell_rise")]
    with pytest.raises(CharacteriseError, match="no rising_edge cell_rise from CLK to Q_N"):
        delay_grids(written, arc, quantities, "lib")


def test_the_scan_mode_arcs_form_groups_of_their_own():
    groups = characterise.delay_groups(cells.load()["sg13g2_sdfbbp_1"])
    keys = [(group[0].related, group[0].output, group[0].timing_type, group[0].when) for group in groups]
    assert len(keys) == len(set(keys))
    for output in ("Q", "Q_N"):
        plain = next(group for group in groups if group[0].output == output and group[0].related == "CLK"
                     and group[0].when is None)
        scan_mode = next(group for group in groups if group[0].output == output and group[0].when == "SCE")
        assert len(plain) == 6 and len(scan_mode) == 2
        assert all(arc.side["SCE"] == 1 and arc.timing_type == "rising_edge" for arc in scan_mode)


def test_a_seeded_scan_mode_arc_takes_the_grid_of_its_conditional_table():
    from umsel.characterise import delay_grids

    scan_mode = next(arc for arc in cells.arcs(cells.load()["sg13g2_sdfbbp_1"]) if arc.when == "SCE")
    written = {(scan_mode.output, "CLK", "rising_edge", "cell_rise"): {"index_1": [1.0], "index_2": [2.0]},
               (scan_mode.output, "CLK", "rising_edge when SCE", "cell_rise"): {"index_1": [3.0], "index_2": [4.0]}}
    assert delay_grids(written, scan_mode, ["cell_rise"], "lib") == {"cell_rise": ([3.0], [4.0])}
    del written[(scan_mode.output, "CLK", "rising_edge when SCE", "cell_rise")]
    with pytest.raises(CharacteriseError, match="no rising_edge when SCE cell_rise"):
        delay_grids(written, scan_mode, ["cell_rise"], "lib")


def test_setup_and_hold_of_one_data_edge_share_one_grid():
    from umsel.characterise import shared_grids
    from umsel.grid import Refined

    def grid(index_1, index_2):
        return Refined(list(index_1), list(index_2), [[0.0] * len(index_2) for _ in index_1])

    grids = {
        ("D", "CLK", "setup_rising", "rise_constraint"): [grid((0.1, 1.0), (0.1, 2.0)), grid((0.1, 0.5, 1.0), (0.1, 2.0))],
        ("D", "CLK", "hold_rising", "rise_constraint"): [grid((0.1, 1.0), (0.1, 0.7, 2.0))],
        ("D", "CLK", "setup_rising", "fall_constraint"): [grid((0.1, 0.3, 1.0), (0.1, 2.0))],
        ("D", "CLK", "hold_rising", "fall_constraint"): [grid((0.1, 1.0), (0.1, 2.0))],
        ("SCE", "CLK", "hold_rising", "rise_constraint"): [grid((0.1, 0.9, 1.0), (0.1, 2.0))],
    }
    unions = shared_grids(grids)
    rise = ([0.1, 0.5, 1.0], [0.1, 0.7, 2.0])
    assert unions[("D", "CLK", "setup_rising", "rise_constraint")] == rise
    assert unions[("D", "CLK", "hold_rising", "rise_constraint")] == rise
    # the other data edge and the other pin keep their own
    assert unions[("D", "CLK", "hold_rising", "fall_constraint")] == ([0.1, 0.3, 1.0], [0.1, 2.0])
    assert unions[("SCE", "CLK", "hold_rising", "rise_constraint")] == ([0.1, 0.9, 1.0], [0.1, 2.0])
