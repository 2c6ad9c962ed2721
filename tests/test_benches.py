import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def stage_decks():
    """Every deck that runs the whole stage, with the text of its supply source."""
    decks = []
    for path in sorted(list(BENCHES.glob("*.sp")) + list(BENCHES.glob("*.cir"))):
        lines = path.read_text().splitlines()
        if any(re.match(r"xdut\s.*\skirb\s*$", line) for line in lines):
            supply = next(line for line in lines if line.startswith("vdd vdd 0 "))
            decks.append((path.name, lines, supply))
    return decks


DECKS = stage_decks()
# a supply that ramps from 0 V starts every node at 0 V
RAMPED = [deck for deck in DECKS if "pwl(0 0 " in deck[2]]
POWERED = [deck for deck in DECKS if deck not in RAMPED]


def test_every_stage_deck_is_found():
    assert {"stage.sp", "settle.sp", "offset.cir", "standby.sp"} <= {name for name, _, _ in POWERED}
    assert {"startup.sp", "biasramp.sp"} <= {name for name, _, _ in RAMPED}


@pytest.mark.parametrize("name,lines,supply", POWERED, ids=[name for name, _, _ in POWERED])
def test_top_plates_are_held_at_the_initial_point(name, lines, supply):
    """With the supply on at t = 0 and both phases low, the top plates float in the operating point."""
    held = [line for line in lines if line.lower().startswith(".ic ")]
    assert any("v(xdut.topp)" in line and "v(xdut.topn)" in line for line in held), name
