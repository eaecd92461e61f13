from pathlib import Path

import pytest

from umsel import counter_sim, mapping, workspace
from umsel.counter_sim import CounterSimError, Trial

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "counter_sim"
TINY = CASES / "tiny.v"
COMMITTED = ROOT / "liberty" / "umsel_tt.lib"
CORNER = workspace.CORNERS["tt"]

# port orders unlike the kit's, so that a line in the kit's order shows the order was not taken from here
PORTS = {
    "sg13g2_inv_1": ["VSS", "A", "VDD", "Y"],
    "sg13g2_nand2_1": ["B", "Y", "VDD", "A", "VSS"],
    "sg13g2_dfrbpq_1": ["RESET_B", "D", "VSS", "CLK", "VDD", "Q"],
}
NETLISTS = {cell: Path(f"/nowhere/{cell}.sp") for cell in PORTS}


@pytest.fixture(scope="module")
def library():
    return counter_sim.read_library(COMMITTED)


def tiny_with(tmp_path: Path, old: str, new: str) -> Path:
    text = TINY.read_text()
    assert old in text
    path = tmp_path / "changed.v"
    path.write_text(text.replace(old, new, 1))
    return path


def instances(path: Path, library, ports=PORTS) -> list[str]:
    design = counter_sim.read_verilog(path)
    return counter_sim.instance_lines(design, library, ports, counter_sim.Nets(design))


# Liberty

def test_flop_pins_come_from_its_ff_group(library):
    flop = library["sg13g2_dfrbpq_1"]
    assert (flop.data, flop.state) == ("D", "Q")
    assert flop.supplies == ("VDD", "VSS")
    assert library["sg13g2_inv_1"].data is None


# Verilog to SPICE

def test_tiny_netlist_is_read():
    design = counter_sim.read_verilog(TINY)
    assert design.module == "tiny"
    assert design.inputs == ["clk", "rst_n", "en"]
    assert design.outputs == ["count[3]", "count[2]", "count[1]", "count[0]"]
    assert [(instance.name, instance.cell) for instance in design.instances] == [
        ("_2_", "sg13g2_nand2_1"), ("_3_", "sg13g2_inv_1"), ("_4_", "sg13g2_dfrbpq_1")]
    assert design.instances[2].pins == {"CLK": "clk", "D": "_1_", "Q": "count[0]", "RESET_B": "rst_n"}


def test_instances_take_the_subcircuit_port_order(library):
    assert instances(TINY, library) == [
        "x_2_ en _0_ vdd count_0_ vss sg13g2_nand2_1",
        "x_3_ vss _0_ vdd count_3_ sg13g2_inv_1",
        "x_4_ rst_n count_3_ vss clk vdd count_0_ sg13g2_dfrbpq_1",
    ]


def test_the_kit_port_order_gives_other_lines(library):
    kit = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
           "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}
    assert instances(TINY, library, kit)[1:] == [
        "x_3_ count_3_ _0_ vdd vss sg13g2_inv_1",
        "x_4_ count_0_ clk count_3_ rst_n vdd vss sg13g2_dfrbpq_1",
    ]


def test_assigns_join_nets_under_the_port_name(library):
    design = counter_sim.read_verilog(TINY)
    nets = counter_sim.Nets(design)
    assert nets.node("_1_", "test") == "count_3_"
    assert nets.node("count[2]", "test") == "vss"
    assert nets.node("count[1]", "test") == "vss"


def test_a_net_tied_both_ways_fails(tmp_path):
    path = tiny_with(tmp_path, "assign count[2] = count[1];", "assign count[2] = count[1];\n  assign count[2] = 1'b1;")
    with pytest.raises(CounterSimError, match="both 1'b0 and 1'b1"):
        counter_sim.Nets(counter_sim.read_verilog(path))


def test_cell_missing_from_the_library_fails(tmp_path, library):
    path = tiny_with(tmp_path, "sg13g2_inv_1 _3_", "sg13g2_nor2_1 _3_")
    with pytest.raises(CounterSimError, match="sg13g2_nor2_1 is not in the library"):
        instances(path, library)


def test_cell_without_a_subcircuit_fails(library):
    ports = {cell: order for cell, order in PORTS.items() if cell != "sg13g2_inv_1"}
    with pytest.raises(CounterSimError, match="no subcircuit of sg13g2_inv_1"):
        instances(TINY, library, ports)


def test_subcircuit_port_without_a_connection_fails(library):
    ports = dict(PORTS, sg13g2_inv_1=["VSS", "A", "VDD", "Y", "BODY"])
    with pytest.raises(CounterSimError, match="port BODY"):
        instances(TINY, library, ports)


def test_open_input_fails(tmp_path, library):
    path = tiny_with(tmp_path, ".B(en)", ".B()")
    with pytest.raises(CounterSimError, match="input B not connected"):
        instances(path, library)


@pytest.mark.parametrize("old, new, line", [
    (".A(_0_),", ".A(_0_)", 19),
    ("assign count[1] = 1'h0", "assign count[1] 1'h0", 29),
    ("assign count[2] = count[1]", "assign count[2] = ~count[1]", 30),
    ("  wire _1_;", "  wire _1_ _5_;", 13),
])
def test_garbled_line_fails_with_its_number(tmp_path, old, new, line):
    path = tiny_with(tmp_path, old, new)
    with pytest.raises(CounterSimError, match=rf"changed\.v:{line}: cannot read"):
        counter_sim.read_verilog(path)


def test_netlist_without_endmodule_fails(tmp_path):
    path = tiny_with(tmp_path, "endmodule", "")
    with pytest.raises(CounterSimError, match="no endmodule"):
        counter_sim.read_verilog(path)


def test_deck_drives_and_loads_the_ports(library):
    design = counter_sim.read_verilog(TINY)
    text = counter_sim.deck(design, library, PORTS, NETLISTS, 2.0, CORNER, edges=3)
    lines = text.splitlines()
    assert lines[1] == ".lib cornerMOSlv.lib mos_tt"
    assert ".include /nowhere/sg13g2_dfrbpq_1.sp" in lines
    assert "vrst_n rst_n 0 pwl(0.0000n 0 1.0000n 0 1.1667n 1.2)" in lines
    assert "ven en 0 1.2" in lines
    clock = next(line for line in lines if line.startswith("vclk clk 0 pwl("))
    assert "1.9167n 0 2.0833n 1.2 2.9167n 1.2 3.0833n 0 3.9167n 0 4.0833n 1.2" in clock
    assert [line for line in lines if line.startswith("cload")] == [
        "cload0 count_0_ 0 0.005p", "cload1 vss 0 0.005p", "cload2 vss 0 0.005p", "cload3 count_3_ 0 0.005p"]
    assert "meas tran bit3_after3 find v(count_3_) at=7.9167n" in lines
    assert "tran 1e-12 8n 0 5e-12" in lines


def test_the_ramp_is_the_sta_slew_over_its_share():
    assert counter_sim.FULL_RAMP == pytest.approx(0.1 / 0.6)
    assert counter_sim.LOAD == 0.005


def test_missing_port_fails(tmp_path, library):
    path = tiny_with(tmp_path, "input en;", "input enable;")
    design = counter_sim.read_verilog(path)
    with pytest.raises(CounterSimError, match="no port en"):
        counter_sim.deck(design, library, PORTS, NETLISTS, 2.0, CORNER)


# counting

COUNTS = [count % 16 for count in range(17)]


def test_counting_through_the_wrap_passes():
    assert counter_sim.counting_problems(COUNTS) == []


def test_a_skipped_value_fails():
    skipped = COUNTS[:5] + [count + 1 for count in COUNTS[5:-1]] + [1]
    assert counter_sim.counting_problems(skipped)[0] == "after edge 5: count 6 where 5 is due"


def test_no_wrap_fails():
    assert counter_sim.counting_problems(COUNTS[:-1] + [15]) == ["after edge 16: count 15 where 0 is due"]


def test_a_short_trace_fails():
    assert counter_sim.counting_problems(COUNTS[:-1]) == ["16 strobes where 17 are needed"]


def test_an_unsettled_bit_fails():
    assert counter_sim.count_value([1.2, 0.0, 0.0, 0.0], 1.2) == 1
    assert counter_sim.count_value([1.2, 0.6, 0.0, 0.0], 1.2) is None
    assert counter_sim.counting_problems(COUNTS[:3] + [None] + COUNTS[4:]) == ["after edge 3: a bit has not settled"]


# period search

def threshold(smallest: float):
    def batch(periods: list[float]) -> list[Trial]:
        return [Trial(period, period >= smallest, "") for period in periods]
    return batch


@pytest.mark.parametrize("first, second", [(0.8123, 3.2071), (3.2071, 0.8123)])
def test_search_finds_each_threshold_within_a_picosecond(first, second):
    for smallest in (first, second):
        found, trials = counter_sim.smallest_period(threshold(smallest))
        assert smallest <= found < smallest + counter_sim.RESOLUTION
        assert len(trials) <= counter_sim.MAX_RUNS


def test_search_widens_upwards_and_downwards():
    found, trials = counter_sim.smallest_period(threshold(7.3))
    assert 7.3 <= found < 7.301
    assert [trial.period for trial in trials[:3]] == [5.0, 0.5, 10.0]
    found, trials = counter_sim.smallest_period(threshold(0.41))
    assert 0.41 <= found < 0.411
    assert [trial.period for trial in trials[:3]] == [5.0, 0.5, round(counter_sim.SHORTEST_PERIOD, 6)]


def test_search_runs_two_periods_a_round_at_the_thirds():
    calls = []

    def batch(periods):
        calls.append(periods)
        return [Trial(period, period >= 0.7411, "") for period in periods]

    found, trials = counter_sim.smallest_period(batch, low=0.395, high=0.877)
    assert 0.7411 <= found < 0.7421
    assert calls[0] == [0.877, 0.395]
    assert all(len(periods) == 2 for periods in calls[1:-1])
    assert calls[1] == [round(0.395 + 0.482 / 3, 6), round(0.395 + 2 * 0.482 / 3, 6)]
    # a threefold shrink a round: about log3(482) rounds after the first
    assert len(calls) <= 9


def test_search_stops_at_its_run_limit():
    with pytest.raises(CounterSimError, match="within 5 runs"):
        counter_sim.smallest_period(threshold(1.0), limit=5)


def test_search_that_always_passes_fails():
    with pytest.raises(CounterSimError, match="shortest period"):
        counter_sim.smallest_period(threshold(0.0))


# period gate

@pytest.mark.parametrize("sta, passed", [
    (0.9001, True),   # optimistic by 9.99 %
    (0.8999, False),  # optimistic by 10.01 %
    (1.0999, True),   # pessimistic by 9.99 %
    (1.1001, True),   # pessimistic by 10.01 %, which the gate allows
])
def test_gate_fails_only_an_optimistic_sta(sta, passed):
    assert counter_sim.gate(1.0, sta) is passed


def test_gate_is_relative_to_ngspice():
    assert counter_sim.gate(2.0, 1.81)
    assert not counter_sim.gate(2.0, 1.79)


def test_missing_netlist_exits_1(tmp_path):
    assert counter_sim.main(["--liberty", str(COMMITTED), "--netlist", str(tmp_path / "none.v"),
                             "--out", str(tmp_path / "out.json")]) == 1


# ngspice

def test_the_mapped_counter_counts_in_ngspice_and_miscounts_too_fast(tmp_path, library):
    mapped = mapping.map_counter(COMMITTED, tmp_path / "synth")
    design = counter_sim.read_verilog(mapped.netlist)
    path = counter_sim.sensitised_path(design, library)
    cells = sorted({instance.cell for instance in design.instances})
    _, _, ports = workspace.prepare(cells, "tt")
    netlists = {cell: workspace.BUILD / "netlists" / f"{cell}.sp" for cell in cells}

    # 0.5 ns is well below the counter's period, so the check must catch a miscount there
    (safe, _), (fast, _) = counter_sim.simulate(design, library, ports, netlists, CORNER,
                                                [(2.0, None), (0.5, None)], tmp_path / "runs", edges=3)
    assert safe.passed, safe.detail
    assert not fast.passed
    assert path.launch != path.capture


def test_an_optimistic_sta_exits_1(tmp_path, monkeypatch):
    arrival = {"launch_pin": "_46_/Q", "capture": "_49_", "d_arrival_ns": 0.666, "launch_edge": 7,
               "counts": "0110 to 0111"}
    found = {"arrival": arrival, "ngspice_period_ns": 1.0, "sta_period_ns": 0.85, "difference_ns": -0.15,
             "difference_share": -0.15, "search": [], "seconds": 1.0}
    for sta, status in ((0.85, 1), (0.95, 0)):
        result = dict(found, sta_period_ns=sta, passed=counter_sim.gate(1.0, sta))
        monkeypatch.setattr(counter_sim, "characterise", lambda *args: result)
        out = tmp_path / f"{sta}.json"
        assert counter_sim.main(["--liberty", "any.lib", "--netlist", "any.v", "--out", str(out)]) == status
        assert out.is_file()
