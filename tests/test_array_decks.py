import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["array_idle_read", "array_halfsel", "array_write"]


def circuit(name):
    deck = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text().replace("\n+", " ")
    return [line for line in deck[:deck.index(".control")].split("\n")
            if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("name", DECKS)
def test_array_deck_has_the_real_rail_and_dac(name):
    lines = circuit(name)
    assert any(line.startswith("xvcl ") and line.endswith(" anicol_vcl_gen") for line in lines)
    assert any(line.startswith("xdac ") and line.endswith(" anicol_dac_core") for line in lines)
    # no source drives the rail or a control line of the array directly
    sources = [line.split() for line in lines if line[0].lower() == "v"]
    assert all(words[1].lower() != "vcl" for words in sources)
    assert all(words[1].lower() != "vclsrc" for words in sources)


@pytest.mark.parametrize("name", DECKS)
def test_array_deck_edges_are_not_faster_than_100_ps(name):
    for line in circuit(name):
        if "pwl(" not in line:
            continue
        times = [float(word[:-1]) * 1e-9 for word in re.findall(r"(\d+(?:\.\d+)?n)\b", line)]
        steps = [later - earlier for earlier, later in zip(times, times[1:]) if later > earlier]
        assert min(steps) > 0.099e-9, line
