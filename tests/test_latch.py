import re
from pathlib import Path

import pytest
from side_by_side import side_by_side

from umsel import cells, constraint, kit, netlist
from umsel.constraint import Check
from umsel.spice import SpiceError

CORNER = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}
CASES = Path(__file__).parent / "cases" / "latch"
FAST, SLOW = 0.0186, 2.5074


@pytest.fixture(scope="module")
def latch():
    return cells.load()["sg13g2_dlhq_1"]


@pytest.fixture(scope="module")
def converted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    ports = netlist.convert(kit.kit_cdl(), "sg13g2_dlhq_1", folder / "sg13g2_dlhq_1.sp")
    return folder / "sg13g2_dlhq_1.sp", ports


def make_setup(path, ports, root, cache=None):
    return constraint.Setup(corner=CORNER, netlists={"sg13g2_dlhq_1": str(path)}, ports={"sg13g2_dlhq_1": ports},
                            preset_slew=FAST, slowest_data_slew=SLOW, root=root, workers=2, cache=cache)


def check_of(kind, edge):
    return Check("sg13g2_dlhq_1", "D", "GATE", kind, edge, (), "falling")


def blocks(text):
    """Each point's block of a rendered deck, by its data slew."""
    found = {}
    for match in re.finditer(r"\* point \d+: data slew (\S+) ns.*?\n(.*?)(?=\* point |\.endc)", text, re.S):
        found[float(match.group(1))] = match.group(2)
    return found


# cell list and deck content

def test_the_latch_is_constrained_on_gate_falling(latch):
    found = {(check.kind, check.edge): check.timing_type for check in constraint.checks(latch)}
    assert found == {("setup", "rise"): "setup_falling", ("setup", "fall"): "setup_falling",
                     ("hold", "rise"): "hold_falling", ("hold", "fall"): "hold_falling"}


def test_latch_arcs_are_d_to_q_through_the_open_latch_and_gate_to_q(latch):
    arcs = {(arc.related, arc.timing_type): arc for arc in cells.arcs(latch)}
    assert set(arcs) == {("D", "combinational"), ("GATE", "rising_edge")}
    assert arcs[("D", "combinational")].timing_sense == "positive_unate"
    assert arcs[("D", "combinational")].side == {"GATE": 1}


@pytest.mark.parametrize("order", [[FAST, SLOW], [SLOW, FAST]])
def test_each_data_slew_takes_its_own_d_to_q_reference_in_both_orders(latch, converted, tmp_path, order):
    """Second review, case 2: the reference follows the data slew, not the clock slew."""
    setup = make_setup(*converted, tmp_path)
    references = {slew: {"q": delay} for slew, delay in zip(order, [1.5e-10, 6.5e-10])}
    points = [(slew, FAST) for slew in order]
    text, expected = constraint.deck(latch, check_of("setup", "rise"), points, setup, neighbour=False,
                                     references=references)
    # the known references, each under the index of its own data slew
    known = dict(re.findall(r"\* reference at data slew (\S+) ns, from an earlier deck\nlet (refc\d+)_q", text))
    values = dict(re.findall(r"let (refc\d+)_q = (\S+)", text))
    by_slew = {float(slew): float(values[name]) for slew, name in known.items()}
    assert by_slew == pytest.approx({slew: delays["q"] for slew, delays in references.items()})
    for slew, block in blocks(text).items():
        used = re.search(r"let ref_q = (refc\d+)_q", block).group(1)
        assert float(values[used]) == pytest.approx(references[slew]["q"])
    assert not [name for name in expected if name.startswith("ref_")]


def test_a_latch_hold_is_judged_on_the_peak_excursion(latch, converted, tmp_path):
    setup = make_setup(*converted, tmp_path)
    text, _ = constraint.deck(latch, check_of("hold", "rise"), [(FAST, FAST)], setup, references={FAST: {"q": 1e-10}})
    body = text[text.index(".control"):]
    # D rises after GATE falls; the stored 0 must stay within 10 % of the swing
    assert "meas tran m_top_q max v(q) from=$&tfree to=$&tlast" in body
    assert "let okv = shv gt 1 - band / supply" in body
    assert "let target = 0.9" in body
    assert "let tdat = tc + off" in body


def test_a_latch_setup_times_its_limit_from_the_d_edge(latch, converted, tmp_path):
    setup = make_setup(*converted, tmp_path)
    text, _ = constraint.deck(latch, check_of("setup", "fall"), [(FAST, FAST)], setup, references={FAST: {"q": 1e-10}})
    body = text[text.index(".control"):]
    assert "let lim = tdat + 1.1 * ref_q" in body
    assert "(m_lvl_q lt half) & (m_top_q lt band)" in body
    assert "let target = 0.5" in body


@pytest.mark.parametrize("criterion, expected", [("pushout", 0.9), ("passfail", 0.5)])
def test_steady_targets_apply_to_the_latch_hold_only(latch, criterion, expected):
    dfrbp = cells.load()["sg13g2_dfrbp_1"]
    assert constraint.target(latch, check_of("hold", "rise"), criterion) == expected
    assert constraint.target(latch, check_of("setup", "rise"), criterion) == constraint.CRITERIA[criterion]["target"]
    hold = Check("sg13g2_dfrbp_1", "D", "CLK", "hold", "rise", (("RESET_B", 1),))
    assert constraint.target(dfrbp, hold, criterion) == constraint.CRITERIA[criterion]["target"]


# ngspice

@pytest.mark.spice
@pytest.mark.parametrize("order", [[FAST, SLOW], [SLOW, FAST]])
def test_searches_at_two_data_slews_measure_unequal_references(latch, converted, tmp_path, spice_cache, order):
    setup = make_setup(*converted, tmp_path, spice_cache)
    table = constraint.Table(latch, check_of("setup", "rise"), setup)
    table.reference(order)
    assert set(table.refs) == {FAST, SLOW}
    # a slow D edge reaches Q later
    assert table.refs[SLOW]["q"] > 2 * table.refs[FAST]["q"] > 0


@pytest.mark.spice
def test_a_latch_reference_whose_q_never_moves_fails(latch, converted, tmp_path):
    _, ports = converted
    setup = make_setup(CASES / "stuck_dlhq_1.sp", ports, tmp_path)
    with pytest.raises(SpiceError):
        constraint.Table(latch, check_of("setup", "rise"), setup).simulate([(FAST, FAST)], neighbour=False)


@pytest.mark.spice
def test_latch_setup_and_hold_close_on_a_bracket_at_the_fast_corner(latch, converted, tmp_path):
    def search(kind):
        setup = make_setup(*converted, tmp_path / kind)
        return lambda: constraint.Table(latch, check_of(kind, "rise"), setup).simulate([(FAST, FAST)], neighbour=False)[0]

    # the two searches hold one core each, so they run side by side
    searches = side_by_side({kind: search(kind) for kind in ("setup", "hold")})
    setup_rise, hold_rise = searches["setup"].result(), searches["hold"].result()
    for search in (setup_rise, hold_rise):
        assert 0 < search.value - search.failing <= 1e-4 + 1e-9
    # D may still move a little before GATE falls, and must arrive some D-to-Q time before it
    assert -0.3 < hold_rise.value < 0 < setup_rise.value < 0.3


# the wrong-edge fault

@pytest.mark.spice
def test_the_wrong_edge_fault_ends_on_a_number_that_the_plain_testbench_rejects(wrong_edge_build, tmp_path):
    """Design review finding 5: the patched search widens until it ends, so the catch is on a value."""
    import json
    import math

    import latch_plain

    # tests/faults/latch_setup_gate_rising.patch applied to a copy of umsel and cells, and the copy's
    # `umsel point --out point.json sg13g2_dlhq_1 D 0.0186 0.0186`, started with the session
    applied = wrong_edge_build.applied
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = wrong_edge_build.built()
    assert built.returncode == 0, built.stdout + built.stderr
    found = json.loads(wrong_edge_build.out.read_text())

    # the search ran past the GATE-high phase that follows the rising edge
    for table in ("rise_constraint", "fall_constraint"):
        assert math.isfinite(found[table]) and found[table] < -0.5
    bench = latch_plain.Bench(tmp_path / "bench", "rise")
    assert not bench.passes(found["rise_constraint"])


# cell list

def write_list(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


LATCH_ENTRY = """
[cell.x]
kind = "latch"
inputs = ["D", "GATE"]
outputs = ["Q"]
function = { Q = "IQ" }
clock = "GATE"
"""


def test_a_latch_without_its_group_fails(tmp_path):
    with pytest.raises(cells.CellError, match="latch needs"):
        cells.load(write_list(tmp_path, LATCH_ENTRY + 'latch = { state = ["IQ", "IQN"], enable = "GATE" }\n'))


def test_a_constraint_on_an_unknown_related_edge_fails(tmp_path):
    text = LATCH_ENTRY + 'latch = { state = ["IQ", "IQN"], enable = "GATE", data_in = "D" }\n' + \
        '[[cell.x.constraint]]\npin = "D"\nrelated = "GATE"\nedge = "fall"\nside = {}\n'
    with pytest.raises(cells.CellError, match="related edge 'fall'"):
        cells.load(write_list(tmp_path, text))


@pytest.mark.parametrize("levels, stored, expected", [
    ({"D": 1, "GATE": 1}, 0, 1), ({"D": 0, "GATE": 1}, 1, 0), ({"D": 1, "GATE": 0}, 0, 0), ({"D": 0, "GATE": 0}, 1, 1)])
def test_an_open_latch_takes_d_and_a_closed_one_keeps_its_value(latch, levels, stored, expected):
    assert latch.settled(levels, stored) == expected
    assert latch.transparent(levels) == bool(levels["GATE"])


# sweeps of a held output

def sweep_values(captured, delay):
    values = {"refstatus": 0, "runs_0": 1, "offset_0_1": -9e-11, "pass_0_1": 1, "captured_0_1": captured,
              "share_0_1_q": 0.95}
    if delay:
        values["delay_0_1_q"] = 1.6e-10
    return values


def test_a_held_latch_step_needs_no_delay_but_a_timed_step_does(latch):
    check = check_of("hold", "rise")
    outputs = constraint.observed(latch, check)
    steps = constraint.read_sweep(sweep_values(1, False), check, outputs, 0, timed=False)
    assert steps[0].captured and steps[0].delays == {}
    with pytest.raises(constraint.ConstraintError, match="printed no delay_0_1_q"):
        constraint.read_sweep(sweep_values(1, False), check, outputs, 0, timed=True)
    assert constraint.read_sweep(sweep_values(1, True), check, outputs, 0)[0].delays == {"Q": pytest.approx(0.16)}


def test_a_point_of_a_cell_without_that_check_fails():
    from umsel.characterise import CharacteriseError, point
    with pytest.raises(CharacteriseError, match="no setup check on A"):
        point("sg13g2_inv_1", "A", "setup", (FAST, FAST), Path("unused.json"))
