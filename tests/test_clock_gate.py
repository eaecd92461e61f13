import pytest
from side_by_side import side_by_side

from umsel import cells, constraint, kit, netlist
from umsel.constraint import Check

CORNER = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}
FAST, SLOW = 0.0186, 2.5074
CELL = "sg13g2_slgcp_1"


@pytest.fixture(scope="module")
def gate():
    return cells.load()[CELL]


@pytest.fixture(scope="module")
def converted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    ports = netlist.convert(kit.kit_cdl(), CELL, folder / f"{CELL}.sp")
    return folder / f"{CELL}.sp", ports


def make_setup(path, ports, root, cache=None):
    return constraint.Setup(corner=CORNER, netlists={CELL: str(path)}, ports={CELL: ports}, preset_slew=FAST,
                            slowest_data_slew=SLOW, root=root, workers=2, cache=cache)


def check_of(kind, edge, pin="GATE"):
    side = (("SCE", 0),) if pin == "GATE" else (("GATE", 0),)
    return Check(CELL, pin, "CLK", kind, edge, side)


def body(gate, check, setup):
    text, _ = constraint.deck(gate, check, [(FAST, FAST)], setup, references={FAST: {"gclk": 7e-11}})
    return text[text.index(".control"):]


# cell list and deck content

def test_gate_and_sce_are_constrained_on_clk_rising_in_their_side_states(gate):
    found = {(check.pin, check.kind, check.edge): (check.timing_type, check.side) for check in constraint.checks(gate)}
    assert len(found) == 8
    assert found[("GATE", "setup", "rise")] == ("setup_rising", (("SCE", 0),))
    assert found[("SCE", "hold", "fall")] == ("hold_rising", (("GATE", 0),))


def test_the_clock_passes_the_gate_in_every_enabling_state(gate):
    arcs = cells.arcs(gate)
    assert {(arc.related, arc.output, arc.timing_type, arc.timing_sense) for arc in arcs} == {
        ("CLK", "GCLK", "combinational", "positive_unate")}
    assert sorted(tuple(sorted(arc.side.items())) for arc in arcs) == [
        (("GATE", 0), ("SCE", 1)), (("GATE", 1), ("SCE", 0)), (("GATE", 1), ("SCE", 1))]


@pytest.mark.parametrize("kind, edge, steady", [("setup", "rise", False), ("setup", "fall", True),
                                                ("hold", "rise", True), ("hold", "fall", False)])
def test_a_disabling_capture_is_steady_and_an_enabling_one_a_transition(gate, kind, edge, steady):
    """First review, finding 3: each of the four cases follows the value the gate captures."""
    check = check_of(kind, edge)
    assert constraint.steady(gate, check) == steady
    assert constraint.target(gate, check) == (0.9 if steady else 0.5)
    assert constraint.target(gate, check, "passfail") == (0.5 if steady else 0.9)


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_an_enabling_capture_passes_gclk_no_more_than_10_percent_late(gate, converted, tmp_path, kind, edge):
    text = body(gate, check_of(kind, edge), make_setup(*converted, tmp_path))
    assert "let lim = tc + 1.1 * ref_gclk" in text
    assert "(m_lvl_gclk gt half) & (m_bot_gclk gt supply - band)" in text
    assert "alter @vclk[pwl] = [ 0 0 $&ca 0 $&cb $&supply ]" in text


@pytest.mark.parametrize("kind, edge", [("setup", "fall"), ("hold", "rise")])
def test_a_disabling_capture_keeps_gclk_low_through_the_high_phase(gate, converted, tmp_path, kind, edge):
    text = body(gate, check_of(kind, edge), make_setup(*converted, tmp_path))
    assert "meas tran m_top_gclk max v(gclk) from=$&tfree to=$&tlast" in text
    assert "let okv = shv gt 1 - band / supply" in text
    assert "lim = tc" not in text


def test_every_gate_reference_times_the_enabled_clock_edge(gate, converted, tmp_path):
    setup = make_setup(*converted, tmp_path)
    for kind, edge in [("setup", "fall"), ("hold", "rise"), ("setup", "rise")]:
        text, expected = constraint.deck(gate, check_of(kind, edge), [], setup, clocks=[FAST])
        assert "meas tran m_cross_gclk when v(gclk)=$&half rise=1 td=$&ca" in text
        assert "alter @vdat[pwl] = [ 0 0 $&da 0 $&db $&supply ]" in text
        assert expected == ["refstatus", "ref_0_gclk"]


# ngspice: each of the four criteria on both sides of its point

CASES = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]


@pytest.fixture(scope="module")
def swept(gate, converted, tmp_path_factory, spice_cache):
    """Each case's sweep of 300 ps on either side of 0 at the fast corner. A sweep holds one
    core, so they run two at a time; their references serve the searches below from the cache."""
    root = tmp_path_factory.mktemp("swept")

    def sweep(kind, edge):
        setup = make_setup(*converted, root / f"{kind}_{edge}", spice_cache)
        return lambda: constraint.Table(gate, check_of(kind, edge), setup).sweep((FAST, FAST), [0.3, -0.3])

    return side_by_side({case: sweep(*case) for case in CASES})


@pytest.mark.spice
@pytest.mark.parametrize("kind, edge", CASES)
def test_each_criterion_passes_far_on_the_safe_side_and_fails_far_on_the_other(gate, swept, kind, edge):
    steps = swept[(kind, edge)].result()
    assert [step.passed for step in steps] == [True, False]
    steady = constraint.steady(gate, check_of(kind, edge))
    # a disabled gate keeps GCLK low, an enabled one lets it rise on time
    if steady:
        assert steps[0].shares["GCLK"] > 0.9 > 0.5 > steps[1].shares["GCLK"]
    else:
        assert steps[0].shares["GCLK"] > 0.5 > 0.1 > steps[1].shares["GCLK"]
        assert steps[0].delays["GCLK"] > 0 and not steps[1].captured


@pytest.mark.spice
def test_gate_searches_close_on_a_bracket_at_the_fast_corner(gate, converted, tmp_path, spice_cache):
    def search(kind, edge):
        setup = make_setup(*converted, tmp_path / f"{kind}_{edge}", spice_cache)
        return lambda: constraint.Table(gate, check_of(kind, edge), setup).simulate([(FAST, FAST)], neighbour=False)[0]

    # the four searches hold one core each, so they run two at a time
    searches = side_by_side({case: search(*case) for case in CASES})
    found = {}
    for kind, edge in CASES:
        search = searches[(kind, edge)].result()
        assert 0 < search.value - search.failing <= 1e-4 + 1e-9
        found[(kind, edge)] = search.value
    # the enable must settle some gate delay before CLK rises, and may move a little before it after
    assert 0 < found[("setup", "rise")] < 0.3 and 0 < found[("setup", "fall")] < 0.3
    assert -0.3 < found[("hold", "rise")] < 0 and -0.3 < found[("hold", "fall")] < 0
