# ============================================================================
# tests/test_environment.py    rail values read from the rail deck
# ============================================================================

import pytest

from korlith import environment


def test_rails_of_the_environment():
    values = environment.rail_values()
    assert values == {"low": 0.238, "mid": 0.745, "high": 1.08}
    assert environment.branch_rails() == (0.238, 0.745, 1.08, 1.08, 0.745, 0.238)


def test_rails_follow_the_deck(tmp_path):
    deck = tmp_path / "rails.sp"
    deck.write_text(".param vm_low  = 0.1\n.param vm_mid = 0.5\n.param vm_high = 0.9\n")
    assert environment.branch_rails(deck) == (0.1, 0.5, 0.9, 0.9, 0.5, 0.1)


@pytest.mark.parametrize("text", [
    ".param vm_low = 0.1\n.param vm_mid = 0.5\n",
    ".param vm_low = 0.1\n.param vm_mid = 0.5\n.param vm_high = 0.9\n.param vm_high = 1.0\n",
    ".param vm_low = 0.1\n.param vm_mid = half\n.param vm_high = 0.9\n",
    ".param vm_low = 0.5\n.param vm_mid = 0.1\n.param vm_high = 0.9\n",
])
def test_garbled_rail_deck_fails(tmp_path, text):
    deck = tmp_path / "rails.sp"
    deck.write_text(text)
    with pytest.raises(environment.RailError):
        environment.rail_values(deck)


def test_missing_rail_deck_fails(tmp_path):
    with pytest.raises(environment.RailError):
        environment.rail_values(tmp_path / "absent.sp")
