# ============================================================================
# tests/test_trim.py    trim search on synthetic tables and pulses
# ============================================================================

import math

import pytest

from korlith import trim
from pulses import sampled


def smooth_table(cases):
    return [cases["smooth"]["start_ghz"] * cases["smooth"]["ratio"] ** code for code in range(trim.CODES)]


def test_smooth_table_brackets_target(trim_cases):
    table = smooth_table(trim_cases)
    lower = trim_cases["boundary"]["lower_code"]
    assert table[lower] >= 7.0 > table[lower + 1]


@pytest.mark.parametrize("share, expected_offset", [(0.1, 0), (0.9, 1), (0.4, 0), (0.6, 1)])
def test_nearer_code_is_kept(trim_cases, share, expected_offset):
    table = smooth_table(trim_cases)
    lower = trim_cases["boundary"]["lower_code"]
    target = table[lower] - share * (table[lower] - table[lower + 1])
    result = trim.search_table(table, target)
    assert result.code == lower + expected_offset
    assert result.f0_ghz == table[result.code]


def test_target_just_below_a_code_boundary(trim_cases):
    table = smooth_table(trim_cases)
    lower = trim_cases["boundary"]["lower_code"]
    result = trim.search_table(table, table[lower] - 1e-6)
    assert result.code == lower
    result = trim.search_table(table, table[lower + 1] + 1e-6)
    assert result.code == lower + 1


def test_step_is_reported(trim_cases):
    result = trim.search_table(smooth_table(trim_cases), 7.0)
    assert result.step_pct == pytest.approx(100 * (1 / trim_cases["smooth"]["ratio"] - 1), rel=0.05)


def test_exact_end_codes_are_reachable(trim_cases):
    table = smooth_table(trim_cases)
    assert trim.search_table(table, table[0]).code == 0
    assert trim.search_table(table, table[-1]).code == trim.CODES - 1


def test_all_codes_above_target_fails(trim_cases):
    table = smooth_table(trim_cases)
    with pytest.raises(trim.TrimError, match="below the range"):
        trim.search_table(table, min(table) - 0.1)


def test_all_codes_below_target_fails(trim_cases):
    table = smooth_table(trim_cases)
    with pytest.raises(trim.TrimError, match="above the range"):
        trim.search_table(table, max(table) + 0.1)


def test_non_monotonic_table_fails(trim_cases):
    table = smooth_table(trim_cases)
    table[20], table[21] = table[21], table[20]
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.search_table(table, 7.0)


def test_nan_entry_fails(trim_cases):
    table = smooth_table(trim_cases)
    table[5] = math.nan
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.search_table(table, 7.0)


def test_search_refuses_rising_part():
    measured = {0: 8.0, 31: 6.0, 15: 8.5}
    with pytest.raises(trim.TrimError, match="does not fall"):
        trim.search(lambda code: measured.get(code, 7.5), 7.0)


class FakePart:
    """Pulses of the first six-pulse shape whose tau grows 1.5 % a code."""

    def __init__(self):
        self.code = None
        self.log = []

    def write(self, code):
        self.code = code
        self.log.append(("write", code))

    def wait(self, seconds):
        self.log.append(("wait", seconds))

    def capture(self):
        self.log.append(("capture", self.code))
        tau = 55e-12 * 1.015 ** self.code
        return sampled([0.22, -0.69, 1.0, -1.0, 0.69, -0.22], tau, step=1e-12)


def test_part_is_trimmed_with_settling():
    fake = FakePart()
    part = trim.Part(fake.write, fake.capture, wait=fake.wait)
    result = trim.trim_part(part)
    tau = 0.478 / 7.0e9
    expected = round(math.log(tau / 55e-12) / math.log(1.015))
    assert abs(result.code - expected) <= 1
    assert abs(result.f0_ghz - 7.0) / 7.0 < 0.01
    for position, entry in enumerate(fake.log):
        if entry[0] == "write":
            assert fake.log[position + 1] == ("wait", trim.SETTLE_S)
    assert fake.log[-2:] == [("write", result.code), ("wait", trim.SETTLE_S)]


def test_part_with_nan_capture_fails():
    fake = FakePart()

    def broken():
        time, voltage = fake.capture()
        voltage[100] = math.nan
        return time, voltage

    part = trim.Part(fake.write, broken, wait=fake.wait)
    with pytest.raises(Exception, match="NaN"):
        trim.trim_part(part)


def test_largest_step_of_the_window_table():
    import numpy as np

    from korlith import trimbench
    codes = np.array(trimbench.WINDOW_CODES, dtype=float)
    steep_last = 40e-12 * 1.03 ** codes
    steep_last[-1] = steep_last[-2] * 1.05 ** (codes[-1] - codes[-2])
    steep_first = 40e-12 * 1.03 ** codes
    steep_first[0] = steep_first[1] / 1.05 ** (codes[1] - codes[0])
    for taus in (steep_last, steep_first):
        windows = np.repeat(taus[:, None], 6, axis=1)
        assert trimbench.largest_step(windows) == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("table, nearest", [([6.9, 6.8, 6.7, 6.6], 0), ([7.4, 7.3, 7.2, 7.1], 3)])
def test_out_of_range_names_the_nearest_end(table, nearest):
    with pytest.raises(trim.OutOfRange) as raised:
        trim.search_table(table)
    assert raised.value.nearest == nearest
    assert isinstance(raised.value, trim.TrimError)


def test_degenerate_shortest_codes_are_not_captured(trim_cases):
    falling = smooth_table(trim_cases)
    lower = trim_cases["boundary"]["lower_code"]
    falling[:3] = [4.0, 5.0, 6.0]
    result = trim.search(lambda code: falling[code], 7.0)
    assert result.code in (lower, lower + 1)
    assert 0 not in result.measured
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.search_table(falling, 7.0)


def test_target_beyond_the_shortest_codes_still_fails(trim_cases):
    falling = smooth_table(trim_cases)
    falling[:3] = [4.0, 5.0, 6.0]
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: falling[code], max(falling) + 0.1)
