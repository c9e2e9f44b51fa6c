# ----------------------------------------------------------------------------
# test_bench_bias.py  every bench draws its bias through .param ibias
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from domgm import render

ROOT = Path(__file__).resolve().parents[1]
SIZINGS = [ROOT / "design" / cell / "sizing.json" for cell in ("miller_ota", "folded_ota", "tia_slice")]

PARAM = re.compile(r"^\.param\s+ibias\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def bias_faults(deck):
    """Faults of one deck: no ibias parameter, or a bias source with a literal value."""
    faults = []
    if not PARAM.search(deck):
        faults.append("no .param ibias")
    sources = 0
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("i"):
            continue
        if not any(node.lower().startswith("ib") for node in fields[1:3]):
            continue
        sources += 1
        if fields[3] != "{ibias}":
            faults.append(f"{fields[0]} draws {' '.join(fields[3:])}")
    if not sources:
        faults.append("no bias source")
    return faults


def benches():
    for path in SIZINGS:
        sizing = render.load_sizing(path)
        for name, text in render.texts(sizing).items():
            if name.startswith("benches/"):
                yield f"{sizing['cell']}/{name}", text


BENCHES = dict(benches())


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_bench_draws_its_bias_from_the_parameter(name):
    assert bias_faults(BENCHES[name]) == []


def test_every_cell_has_benches():
    cells = {name.split("/")[0] for name in BENCHES}
    assert cells == {"miller_ota", "folded_ota", "tia_slice"}


# ---- the check itself ------------------------------------------------------
GOOD = """title
.param ibias = 10u
Ibias  ibias  0      {ibias}
"""


def test_good_deck_passes():
    assert bias_faults(GOOD) == []


def test_literal_bias_fails():
    deck = GOOD.replace("{ibias}", "10u")
    assert bias_faults(deck) == ["Ibias draws 10u"]


def test_second_literal_source_fails():
    deck = GOOD + "Ibias2 ibias2 0      11u\n"
    assert bias_faults(deck) == ["Ibias2 draws 11u"]


def test_missing_parameter_fails():
    deck = GOOD.replace(".param ibias = 10u\n", "")
    assert bias_faults(deck) == ["no .param ibias"]


def test_deck_without_bias_source_fails():
    assert bias_faults("title\n.param ibias = 10u\n") == ["no bias source"]
