import json
import math
from pathlib import Path

import pytest

from umsel import constraint, grid
from umsel.constraint import ConstraintError
from umsel.liberty import written_tables

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "fold"
LIBRARY = ROOT / "liberty" / "umsel_tt.lib"


def table(values, index_1=(0.1, 0.2), index_2=(0.1, 0.2, 0.3)):
    return grid.Refined(list(index_1), list(index_2), values)


# the fold itself

@pytest.mark.parametrize("order", [0, 1])
def test_each_entry_is_the_slower_state_in_both_orders(order):
    first = table([[0.1, 0.5, 0.3], [0.2, 0.1, 0.9]])
    second = table([[0.2, 0.4, 0.3], [0.1, 0.3, 0.8]])
    states = [("a", first), ("b", second)][::1 if order == 0 else -1]
    folded, origin = constraint.fold(dict(states))
    assert folded.values == [[0.2, 0.5, 0.3], [0.2, 0.3, 0.9]]
    assert origin[0][:2] == ["b", "a"] and origin[1] == ["a", "b", "a"]


def test_a_state_missing_a_point_fails():
    with pytest.raises(ConstraintError, match="misses a point"):
        constraint.fold({"a": table([[0.1, 0.5, 0.3], [0.2, 0.1, 0.9]]), "b": table([[0.2, 0.4, 0.3], [0.1, 0.3]])})


@pytest.mark.parametrize("garbled", [float("nan"), "0.3", None, True])
def test_a_state_with_a_garbled_entry_fails(garbled):
    with pytest.raises(ConstraintError, match="not a constraint"):
        constraint.fold({"a": table([[0.1, 0.5, 0.3], [0.2, 0.1, 0.9]]),
                         "b": table([[0.2, 0.4, garbled], [0.1, 0.3, 0.8]])})


def test_states_on_other_grids_fail():
    with pytest.raises(ConstraintError, match="another grid"):
        constraint.fold({"a": table([[0.1, 0.5, 0.3], [0.2, 0.1, 0.9]]),
                         "b": table([[0.2, 0.4, 0.3], [0.1, 0.3, 0.8]], index_1=(0.1, 0.25))})


# the committed per-state tables against the committed library

def cases():
    found = sorted(CASES.glob("*.json"))
    assert found, f"no per-state tables in {CASES}: make lib writes them"
    return found


@pytest.mark.parametrize("path", cases(), ids=lambda path: path.stem)
def test_the_committed_states_fold_to_the_committed_table(path):
    """The side-state fold of sg13g2_sdfbbp_1 takes the slowest state, on a value."""
    case = json.loads(path.read_text())
    assert case["generated"].startswith("by make lib")
    states = {label: grid.Refined(data["index_1"], data["index_2"], data["values"])
              for label, data in case["states"].items()}
    assert len(states) == 2

    # the states differ by more than the constraint bound at some entry, so a wrong fold shows
    first, second = states.values()
    spread = max(abs(a - b) - grid.bound(max(a, b), constraint.CONSTRAINT_REL, constraint.CONSTRAINT_ABS)
                 for row_a, row_b in zip(first.values, second.values) for a, b in zip(row_a, row_b))
    assert spread > 0

    folded, origin = constraint.fold(states)
    assert origin == case["origin"]
    written = written_tables(LIBRARY, case["cell"])[(case["pin"], case["related"], case["timing_type"], case["table"])]
    assert written["index_1"] == pytest.approx(folded.index_1, rel=1e-5)
    assert written["index_2"] == pytest.approx(folded.index_2, rel=1e-5)
    for row_written, row_folded in zip(written["values"], folded.values):
        for value, expected in zip(row_written, row_folded):
            assert math.isclose(value, expected, rel_tol=1e-5, abs_tol=1e-9), (value, expected)
