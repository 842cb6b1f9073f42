# ============================================================================
# korlith/environment.py    magnitude rails of the test environment
# ============================================================================

import re
from pathlib import Path

RAILS_DECK = Path(__file__).resolve().parent.parent / "benches" / "rails.sp"
KINDS = ("low", "mid", "high")
BRANCH_KINDS = ("low", "mid", "high", "high", "mid", "low")


class RailError(RuntimeError):
    pass


def rail_values(path=RAILS_DECK):
    """Rail voltage of each branch kind, read from the .param lines of the deck."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RailError(f"rail deck unreadable: {error}") from None
    values = {}
    for kind in KINDS:
        found = re.findall(rf"(?m)^\.param\s+vm_{kind}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise RailError(f"{path} must set vm_{kind} exactly once")
        try:
            values[kind] = float(found[0])
        except ValueError:
            raise RailError(f"vm_{kind} in {path} is not a number: {found[0]}") from None
    if not 0 < values["low"] < values["mid"] < values["high"]:
        raise RailError(f"rails in {path} are not rising from low to high: {values}")
    return values


def branch_rails(path=RAILS_DECK):
    """Rail voltage of branches 1 to 6."""
    values = rail_values(path)
    return tuple(values[kind] for kind in BRANCH_KINDS)
