# ============================================================================
# korlith/trim.py    production trim search for the tau code
# ============================================================================

import math
import time as clock
from dataclasses import dataclass

from . import spectrum

CODES = 32
TARGET_GHZ = 7.0
SETTLE_S = 2e-6


class TrimError(ValueError):
    pass


class OutOfRange(TrimError):
    """The target lies beyond one end of the code range; nearest is that end's code."""

    def __init__(self, message, nearest):
        super().__init__(message)
        self.nearest = nearest


@dataclass(frozen=True)
class TrimResult:
    code: int
    f0_ghz: float
    step_pct: float
    measured: dict


def _checked(code, f0_ghz):
    if f0_ghz is None or not math.isfinite(f0_ghz):
        raise TrimError(f"f0 at code {code} is not a number")
    return f0_ghz


def search(measure_f0, target_ghz=TARGET_GHZ, codes=CODES):
    """Binary search for the code nearest target. f0 falls as the code rises.

    measure_f0(code) returns f0 in GHz. Every measured pair is checked for
    order, so a part whose f0 does not fall with the code is refused. A
    target beyond either end raises OutOfRange once the bracket reaches it.
    """
    measured = {}

    def f0(code):
        if code not in measured:
            measured[code] = _checked(code, measure_f0(code))
            ordered = sorted(measured.items())
            for (code_a, f_a), (code_b, f_b) in zip(ordered, ordered[1:]):
                if f_b >= f_a:
                    raise TrimError(f"f0 does not fall with the code: {f_a:.4f} GHz at {code_a}, "
                                    f"{f_b:.4f} GHz at {code_b}")
        return measured[code]

    # bisect first and measure an end code only when the bracket reaches it,
    # so the shortest codes, where a fast part's windows are as short as a
    # gate ramp and its pulse degenerates, are not captured on such a part
    lowest, highest = 0, codes - 1
    while highest - lowest > 1:
        middle = (lowest + highest) // 2
        if f0(middle) >= target_ghz:
            lowest = middle
        else:
            highest = middle
    if f0(lowest) < target_ghz:
        raise OutOfRange(f"target {target_ghz} GHz above the range: {measured[lowest]:.4f} GHz at code {lowest}",
                         lowest)
    if f0(highest) > target_ghz:
        raise OutOfRange(f"target {target_ghz} GHz below the range: {measured[highest]:.4f} GHz at code {highest}",
                         highest)

    # keep the nearer of the two codes around the target, not the bracket's end
    if abs(f0(lowest) - target_ghz) <= abs(f0(highest) - target_ghz):
        code = lowest
    else:
        code = highest
    step = 100.0 * (f0(lowest) - f0(highest)) / f0(code)
    return TrimResult(code=code, f0_ghz=measured[code], step_pct=step, measured=dict(measured))


def search_table(f0_by_code, target_ghz=TARGET_GHZ):
    """Search a whole table of f0 per code, after checking all of it."""
    table = [_checked(code, value) for code, value in enumerate(f0_by_code)]
    if len(table) < 2:
        raise TrimError("table needs at least two codes")
    for code in range(1, len(table)):
        if table[code] >= table[code - 1]:
            raise TrimError(f"table is not monotonic at code {code}")
    return search(lambda code: table[code], target_ghz, len(table))


class Part:
    """A part on the tester: write a code, wait for vw to settle, capture a pulse."""

    def __init__(self, write_code, capture, settle_s=SETTLE_S, wait=clock.sleep):
        self.write_code = write_code
        self.capture = capture
        self.settle_s = settle_s
        self.wait = wait

    def f0_ghz(self, code):
        self.write_code(code)
        self.wait(self.settle_s)
        time, voltage = self.capture()
        return spectrum.measure(time, voltage).f0_ghz


def trim_part(part, target_ghz=TARGET_GHZ):
    result = search(part.f0_ghz, target_ghz)
    part.write_code(result.code)
    part.wait(part.settle_s)
    return result
