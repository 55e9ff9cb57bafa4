# ============================================================================
# test_afe_offset_bench.py : the offset bench's decks start at their own code
# ============================================================================

import importlib.util
import re
from pathlib import Path

from rxlane import nodesets

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("afe_offset_bench", ROOT / "benches" / "afe_offset.py")
afe_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(afe_offset)

ENV = {"corner": "tt", "header": "header.spice", "vdd": 0.7}


def starts(deck):
    return dict(re.findall(r"v\(([^)]+)\)=([-0-9.]+)", deck))


def test_each_gain_deck_sets_its_own_code_and_starts():
    for code in (0, 5, 15):
        deck = afe_offset.gain_deck(ENV, Path("nominal.net"), code)
        values = starts(deck)
        # thermometer bits at or below the code are high, and the gate-pole
        # inverters start in that code's state, not code 0's
        assert "Vt%d t%d 0 0.7" % (max(code, 1), max(code, 1)) in deck or code == 0
        for k in range(1, nodesets.GATE_POLES + 1):
            assert float(values["xvga.tb%d" % k]) == (0.7 if code < k else 0.0)
        assert any(name.startswith("xadc.xadc.xs3.") for name in values)
        assert deck.count("ac lin") == 1 and "print gain_code%d" % code in deck


def test_offset_deck_uses_given_starts_before_its_own():
    given = [".nodeset v(adcp)=0.3000"]
    deck = afe_offset.offset_deck(ENV, Path("n.net"), 2, given)
    assert ".nodeset v(adcp)=0.3000" in deck and "xvga.tb" not in deck
    own = starts(afe_offset.offset_deck(ENV, Path("n.net"), 2))
    assert float(own["xvga.tb2"]) == 0.0 and float(own["xvga.tb3"]) == 0.7
