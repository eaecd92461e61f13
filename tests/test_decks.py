"""Rendered decks against their committed text. Renew on purpose with UMSEL_RENEW_DECKS=1."""

import os
from pathlib import Path

import pytest

from umsel import cells, constraint
from umsel.constraint import Check

CASES = Path(__file__).parent / "cases" / "decks"
CORNER = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0}
PORTS = ["CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS"]


def settings():
    return constraint.Setup(corner=CORNER, netlists={"sg13g2_dfrbp_1": "sg13g2_dfrbp_1.sp"},
                            ports={"sg13g2_dfrbp_1": PORTS}, preset_slew=0.0186, slowest_data_slew=2.5074)


def constraint_search():
    # a cold point, a guess and a probe's window, with the reference of the clock slew known
    cell = cells.load()["sg13g2_dfrbp_1"]
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "setup", "rise", (("RESET_B", 1),))
    points = [(0.0186, 0.0186), (0.51636, 0.0186), (0.26748, 0.0186)]
    text, _ = constraint.deck(cell, check, points, settings(),
                              guesses={(0.51636, 0.0186): (0.2, constraint.GUESS_STEP)},
                              windows={(0.26748, 0.0186): (0.15, 0.16, constraint.GUESS_STEP, "window_low")},
                              references={0.0186: {"q": 1.8e-10, "q_n": 1.4e-10}})
    return text


def hold_reference():
    cell = cells.load()["sg13g2_dfrbp_1"]
    check = Check("sg13g2_dfrbp_1", "D", "CLK", "hold", "fall", (("RESET_B", 1),))
    return constraint.deck(cell, check, [], settings(), clocks=[0.0186])[0]


def latch_search(kind):
    # the latch's references follow the data slew; one is known and one is measured in the deck
    cell = cells.load()["sg13g2_dlhq_1"]
    check = Check("sg13g2_dlhq_1", "D", "GATE", kind, "rise", (), "falling")
    setup = constraint.Setup(corner=CORNER, netlists={"sg13g2_dlhq_1": "sg13g2_dlhq_1.sp"},
                             ports={"sg13g2_dlhq_1": ["Q", "D", "GATE", "VDD", "VSS"]}, preset_slew=0.0186,
                             slowest_data_slew=2.5074)
    points = [(0.0186, 0.0186), (2.5074, 0.0186)]
    return constraint.deck(cell, check, points, setup, neighbour=False, references={0.0186: {"q": 1.66e-10}})[0]


DECKS = {"constraint_setup_rise.sp": constraint_search, "constraint_hold_reference.sp": hold_reference,
         "latch_setup_rise.sp": lambda: latch_search("setup"), "latch_hold_rise.sp": lambda: latch_search("hold")}


@pytest.mark.parametrize("name", sorted(DECKS))
def test_rendered_deck_matches_its_case(name):
    text = DECKS[name]()
    case = CASES / name
    if os.environ.get("UMSEL_RENEW_DECKS") == "1":
        case.write_text(text)
    assert case.exists(), f"{case} is missing: renew it with UMSEL_RENEW_DECKS=1"
    assert text == case.read_text()
