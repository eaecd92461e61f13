from pathlib import Path

import pytest

from umsel import paths, spice
from umsel.grid import bilinear
from umsel.liberty import library_tables
from umsel.mapping import map_counter

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "paths"
COMMITTED = ROOT / "liberty" / "umsel_tt.lib"
AROUND_LIMIT = CASES / "around_limit.txt"
VDD = 1.2


def case_paths(text=None):
    text = AROUND_LIMIT.read_text() if text is None else text
    return paths.read_paths(text, "case", "case").paths


def edited(old, new):
    text = AROUND_LIMIT.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


# limit and worst path

def test_a_path_just_past_the_limit_fails_and_one_just_inside_passes():
    found = case_paths()
    rows = paths.compare(found, {"case.a.b.rise.max": 1.0, "case.a.c.fall.min": 1.0})
    assert [row.path.name for row in rows] == ["case.a.b.rise.max", "case.a.c.fall.min"]
    assert rows[0].error == pytest.approx(0.1001) and rows[1].error == pytest.approx(0.0999)
    assert paths.failures(rows) == ["path case.a.b.rise.max: error 10.01% over 10%"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_report_puts_the_worse_path_first(order, tmp_path):
    found = case_paths()
    # errors of 4 % and 9 %
    measured = {"case.a.b.rise.max": 1.1001 / 1.04, "case.a.c.fall.min": 0.9001 / 0.91}
    rows = paths.compare(found[::order], measured)
    assert rows[0].path.name == "case.a.c.fall.min"
    assert rows[0].error == pytest.approx(0.09) and rows[1].error == pytest.approx(0.04)
    markdown, _ = paths.write_report(rows, {}, COMMITTED, tmp_path / "paths")
    table = [line for line in markdown.read_text().splitlines() if line.startswith("| `")]
    assert table[0].startswith("| `case.a.c.fall.min` (worst)")
    assert paths.failures(rows) == []


# inputs that must stop the run

def test_a_path_without_an_ngspice_arrival_fails():
    found = case_paths()
    with pytest.raises(paths.PathsError, match="case.a.c.fall.min has no ngspice arrival"):
        paths.compare(found, {"case.a.b.rise.max": 1.0})


def test_a_path_line_without_its_arrival_fails():
    with pytest.raises(paths.PathsError, match="case.a.b.rise.max has no arrival"):
        case_paths(edited("\tmax\t1.10010\t", "\tmax\t\t"))


@pytest.mark.parametrize("old, new, says", [
    ("g sg13g2_inv_1 A Y fall 0.03000", "g sg13g2_inv_1 A Y fal 0.03000", "garbled arc of path case.a.b.rise.max"),
    ("\tfall\tmin\t", "\tfall min\t", "garbled path line"),
    ("sdc\t5.0\t0.1\t0.005", "sdc\t5.0\t0.1", "garbled sdc line"),
])
def test_a_garbled_line_fails(old, new, says):
    with pytest.raises(paths.PathsError, match=says):
        case_paths(edited(old, new))


WIRE_AND_SAME = "wire\tcase.x.b.rise.max\nsame\tcase.a.d.rise.max\tcase.a.b.rise.max\n"


def test_wire_and_repeat_lines_are_kept():
    listed = paths.read_paths(AROUND_LIMIT.read_text() + WIRE_AND_SAME, "case", "case")
    assert [path.name for path in listed.paths] == ["case.a.b.rise.max", "case.a.c.fall.min"]
    assert listed.wires == ["case.x.b.rise.max"]
    assert listed.repeats == [("case.a.d.rise.max", "case.a.b.rise.max")]


@pytest.mark.parametrize("line, says", [
    ("wire\n", "garbled wire line"),
    ("wire\ta\tb\n", "garbled wire line"),
    ("same\tcase.a.d.rise.max\n", "garbled same line"),
    ("same\tcase.a.d.rise.max\tcase.a.e.rise.max\n", "timed as case.a.e.rise.max, which is not listed"),
])
def test_a_garbled_or_dangling_note_fails(line, says):
    with pytest.raises(paths.PathsError, match=says):
        paths.read_paths(AROUND_LIMIT.read_text() + line, "case", "case")


# the one edge of an input port

@pytest.mark.parametrize("points, edge", [
    ([(0.0, 0.0), (1.667e-10, VDD), (3.0e-10, VDD)], "rise"),
    ([(0.0, VDD), (1.667e-10, 0.0), (3.0e-10, 0.0)], "fall"),
])
def test_an_input_source_gives_its_edge(points, edge):
    start, ramp, found = paths.input_edge(points, VDD, "case")
    assert (start, found) == (0.0, edge) and ramp == pytest.approx(1.667e-10)


@pytest.mark.parametrize("points", [
    [(0.0, 0.0), (1e-10, VDD), (2e-10, VDD), (3e-10, 0.0)],
    [(0.0, 0.0), (1e-10, 0.6)],
    [(0.0, 0.0), (1e-9, 0.0)],
])
def test_an_input_source_of_another_shape_fails(points):
    with pytest.raises(paths.PathsError, match="not one from rail to rail"):
        paths.input_edge(points, VDD, "case")


# one real path against a hand sum of the library's arcs

@pytest.fixture(scope="module")
def counter_paths(tmp_path_factory):
    """sta/paths.tcl on the counter mapped onto the committed library."""
    folder = tmp_path_factory.mktemp("paths")
    netlist = map_counter(COMMITTED, folder / "synth").netlist
    ports_file = folder / "cell_ports.sp"
    ports_file.write_text("".join(f".subckt {cell} A Y VDD VSS\n.ends {cell}\n" for cell in
                                  ("sg13g2_inv_1", "sg13g2_nand2_1")) +
                          ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends sg13g2_dfrbpq_1\n")
    models = folder / "models.sp"
    models.write_text(".lib cornerMOSlv.lib mos_tt\n")
    text = paths.run_sta(COMMITTED, netlist, "counter", folder / "counter", ports_file, models)
    listed = paths.read_paths(text, "counter", "counter")
    return listed.sdc, listed.paths


@pytest.mark.parametrize("name", ["counter._49_._49_.rise.max", "counter._49_._49_.fall.max"])
def test_a_short_path_is_the_sum_of_its_arcs(counter_paths, name):
    sdc, found = counter_paths
    assert sdc.transition not in paths.index_values(COMMITTED)
    path = next(path for path in found if path.name == name)
    assert path.arcs[0].instance == "_49_" and path.arcs[-1].to_pin == "Y" and len(path.arcs) > 1
    tables = library_tables(COMMITTED, delays=True)

    # OpenSTA keeps the worst slew of a pin over every arc into it, so the sum takes the reported slews.
    assert path.arcs[0].slew == sdc.transition
    arrival = 0.0
    for arc in path.arcs:
        timing = "rising_edge" if arc.from_pin == "CLK" else "combinational"
        delay = tables[arc.cell][(arc.to_pin, arc.from_pin, timing, f"cell_{arc.edge}")]
        arrival += bilinear(delay["index_1"], delay["index_2"], delay["values"], arc.slew, arc.load)
    assert path.arcs[-1].edge == path.edge
    # within the rounding of the report; one arc of the other edge moves the sum by 2.6 ps or more
    assert path.arrival == pytest.approx(arrival, abs=0.2e-3)


# a deck that cannot switch

def test_a_path_that_does_not_switch_in_ngspice_fails(tmp_path, spice_cache):
    path = paths.TimedPath("case", "case.clk.reg.rise.max", "clock", "clk", "reg", "reg/CLK", "rise", "max", 0.1,
                       "deck.sp", ())
    # the clock reaches no node of the deck, so reg/CLK stays low
    deck = "\n".join([
        "* a path whose end is held low",
        f"v1 clk 0 pwl(0 0 0.4167n 0 0.5833n {VDD} 3n {VDD} 3.1n 0 5.4167n 0 5.5833n {VDD})",
        "R1 reg/CLK 0 1k",
        ".tran 1p 8n",
        ".meas tran before find v(reg/CLK) at=5.5n",
        ".meas tran arrival trig v(clk) val=0.6 rise=2 targ v(reg/CLK) val=0.6 rise=1 td=5.5n",
        ".end",
    ]) + "\n"
    with pytest.raises(paths.PathsError, match="path case.clk.reg.rise.max cannot be measured in ngspice"):
        paths.measure([path], [spice.Job(path.name, deck, ["before", "arrival"])], tmp_path / "runs", VDD,
                      spice_cache)


# one path deck against the whole counter

@pytest.fixture(scope="module")
def counter_decks(tmp_path_factory):
    """sta/paths.tcl on the counter mapped onto the committed library, with the real cell files."""
    folder = tmp_path_factory.mktemp("decks")
    netlist = map_counter(COMMITTED, folder / "synth").netlist
    instances = paths.instance_cells(netlist)
    models, cells_file, ports_file, ports = paths.cell_files(set(instances.values()), "tt", folder)
    text = paths.run_sta(COMMITTED, netlist, "counter", folder / "counter", ports_file, models)
    listed = paths.read_paths(text, "counter", "counter")
    sdc, found = listed.sdc, listed.paths
    roles = paths.cell_roles(COMMITTED, set(instances.values()))

    def arrival(name, spice_cache):
        path = next(path for path in found if path.name == name)
        prepared, _ = paths.prepare_deck((folder / "counter" / path.deck).read_text(), path, sdc, roles, ports,
                                         instances, models, cells_file, VDD)
        measured = paths.measure([path], [spice.Job(name, prepared, ["before", "arrival"])], folder / "runs", VDD,
                                 spice_cache)
        return measured[name]
    return arrival


def test_the_path_deck_meets_the_whole_counter_run_of_the_same_path(counter_decks, spice_cache):
    """Q_0 rising to D_3 rising, launched at 0110 to 0111, is the path that counting sensitises; the
    committed record holds its arrival from the whole counter."""
    import json

    record = json.loads((ROOT / "reports" / "checks_tt.json").read_text())["checks"]["counter_period"]["arrival"]
    assert (record["launch_pin"], record["capture"], record["capture_edge"]) == ("_46_/Q", "_49_", "rise")
    whole = record["d_arrival_ns"]
    rise = counter_decks("counter._46_._49_.rise.max", spice_cache)
    fall = counter_decks("counter._46_._49_.fall.max", spice_cache)
    # the same edge within 5 %, and the other edge further off than that
    assert abs(rise - whole) <= 0.05 * whole
    assert abs(fall - whole) > 0.05 * whole


# input paths: one buffer from a port into the D pins of eight registers

@pytest.fixture(scope="module")
def fanout(tmp_path_factory):
    """sta/paths.tcl on sta/fanout.v with the committed library and the real cell files."""
    folder = tmp_path_factory.mktemp("fanout")
    netlist = ROOT / "sta" / "fanout.v"
    instances = paths.instance_cells(netlist)
    models, cells_file, ports_file, ports = paths.cell_files(set(instances.values()), "tt", folder)
    text = paths.run_sta(COMMITTED, netlist, "fanout", folder / "fanout", ports_file, models)
    listed = paths.read_paths(text, "fanout", "fanout")
    roles = paths.cell_roles(COMMITTED, set(instances.values()))

    def prepared(name):
        path = next(path for path in listed.paths if path.name == name)
        deck, _ = paths.prepare_deck((folder / "fanout" / path.deck).read_text(), path, listed.sdc, roles, ports,
                                     instances, models, cells_file, VDD)
        return path, deck
    return listed, instances, prepared, cells_file


def test_an_input_path_is_the_buffer_arc_at_the_sum_of_its_pins(fanout):
    listed, instances, _, _ = fanout
    tables = library_tables(COMMITTED, delays=True)
    from liberty.parser import parse_liberty

    library = parse_liberty(COMMITTED.read_text())
    rise_caps = {}
    for group in library.get_groups("cell"):
        for pin in group.get_groups("pin"):
            if str(pin.args[0]).strip('"') == "D":
                rise_caps[str(group.args[0]).strip('"')] = float(pin["rise_capacitance"])
    load = sum(rise_caps[instances[f"reg{number}"]] for number in range(8))

    path = next(path for path in listed.paths if path.name == "fanout.d.reg0.rise.max")
    assert path.kind == "input" and path.launch == "d" and len(path.arcs) == 1
    assert path.arcs[0].load == pytest.approx(load, abs=1e-5)
    delay = tables["sg13g2_buf_1"][("X", "A", "combinational", "cell_rise")]
    # the port's own edge adds nothing: the input delay is 0
    assert path.arrival == pytest.approx(bilinear(delay["index_1"], delay["index_2"], delay["values"],
                                                  listed.sdc.transition, load), abs=0.2e-3)


def test_the_other_pins_of_the_net_are_timed_with_the_first(fanout):
    listed, _, _, _ = fanout
    assert ("fanout.d.reg7.rise.max", "fanout.d.reg0.rise.max") in listed.repeats
    assert ("fanout.clk.reg7.rise.max", "fanout.clk.reg0.rise.max") in listed.repeats
    timed = {path.name for path in listed.paths}
    assert not {name for name, _ in listed.repeats} & timed


def test_an_input_deck_triggers_on_its_port_and_holds_the_capturing_clock_low(fanout):
    _, _, prepared, _ = fanout
    path, deck = prepared("fanout.d.reg0.fall.max")
    assert ".meas tran arrival trig v(d) val=0.6000 fall=1 targ v(reg0/D) val=0.6000 fall=1" in deck
    assert "xcapture capture_Q capture_Q_N capture_CLK reg0/D capture_RESET_B capture_VDD capture_VSS " \
           "sg13g2_dfrbp_1" in deck
    assert "vcapture_CLK capture_CLK 0 0.000" in deck and "vcapture_RESET_B capture_RESET_B 0 1.200" in deck


def test_a_scan_register_captures_on_its_end_pin(fanout):
    listed, instances, _, _ = fanout
    path = paths.TimedPath("fanout", "fanout.d.reg2.rise.max", "input", "d", "reg2", "reg2/D", "rise", "max",
                           0.1, "deck.sp", ())
    roles = paths.cell_roles(COMMITTED, {"sg13g2_sdfbbp_1"})
    ports = ("Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS".split(),
             {"Q": "O", "Q_N": "O", "CLK": "I", "D": "I", "RESET_B": "I", "SCD": "I", "SCE": "I", "SET_B": "I",
              "VDD": "B", "VSS": "B"})
    lines = paths._capture_lines(path, "sg13g2_sdfbbp_1", roles["sg13g2_sdfbbp_1"], ports, None, VDD)
    assert lines[0] == ("xcapture capture_Q capture_Q_N capture_CLK reg2/D capture_RESET_B capture_SCD capture_SCE "
                        "capture_SET_B capture_VDD capture_VSS sg13g2_sdfbbp_1")
    assert "vcapture_SET_B capture_SET_B 0 1.200" in lines and "vcapture_SCE capture_SCE 0 0.000" in lines


@pytest.mark.spice
def test_the_input_deck_meets_a_plain_testbench(fanout, tmp_path, spice_cache):
    """The same net in a deck written apart, for both edges."""
    import shutil

    listed, _, prepared, cells_file = fanout
    folder = tmp_path / "plain"
    folder.mkdir()
    shutil.copy(cells_file, folder / "cells.sp")
    plain = spice.run(spice.Job("data_fanout", (CASES / "data_fanout.sp").read_text(),
                                ["rise_arrival", "fall_arrival"]), folder)
    measured = {}
    for edge in ("rise", "fall"):
        path, deck = prepared(f"fanout.d.reg0.{edge}.max")
        measured[edge] = paths.measure([path], [spice.Job(path.name, deck, ["before", "arrival"])],
                                       tmp_path / "runs", VDD, spice_cache)[path.name]
    # the same edge within 0.5 ps, and the two edges further apart than that
    for edge in ("rise", "fall"):
        assert measured[edge] == pytest.approx(plain.values[f"{edge}_arrival"] * 1e9, abs=0.5e-3)
    assert abs(plain.values["rise_arrival"] - plain.values["fall_arrival"]) * 1e9 > 0.5e-3
