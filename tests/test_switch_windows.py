# ============================================================================
# tests/test_switch_windows.py    windows at the switch gates, spread, overlap
# ============================================================================

import numpy as np
import pytest

from korlith import switch_windows

STEP = 0.25e-12
RAMP = 40e-12


def trapezoid(time, rise_at, fall_at, high=1.2):
    """Linear ramps of RAMP, centred on rise_at and fall_at."""
    up = np.clip((time - rise_at) / RAMP + 0.5, 0, 1)
    down = np.clip((time - fall_at) / RAMP + 0.5, 0, 1)
    return high * up * (1 - down)


def gates(starts, stops):
    time = np.arange(0, 2e-9, STEP)
    voltages = [trapezoid(time, start, stop) for start, stop in zip(starts[:6], stops)]
    voltages.append(trapezoid(time, starts[6], 1.9e-9))
    return time, voltages


# ==== Known answers ==============================================================
def test_starts_stops_and_spread():
    starts = 500e-12 + np.array([0, 70, 140, 210, 280, 350, 420]) * 1e-12
    starts[3] += 4e-12
    stops = starts[1:] + 30e-12
    time, voltages = gates(starts, stops)
    found_starts, found_stops = switch_windows.gate_windows(time, voltages, 0.6)
    assert found_starts == pytest.approx(starts, abs=0.01e-12)
    assert found_stops == pytest.approx(stops, abs=0.01e-12)
    # spacings 70, 70, 74, 66, 70, 70 ps
    assert switch_windows.spread_pct(found_starts) == pytest.approx(100 * 8 / 70, rel=1e-6)


def test_overlap_is_time_both_above_half():
    starts = 500e-12 + np.arange(7) * 70e-12
    stops = starts[1:] + np.array([30, 55, 20, 10, 40, 25]) * 1e-12
    overlaps = switch_windows.overlaps(starts, stops)
    assert overlaps * 1e12 == pytest.approx([30, 55, 20, 10, 40])


@pytest.mark.parametrize("lags", [[12, 48, 12, 12, 12, 0], [0, 12, 12, 12, 48, 12]])
def test_worst_overlap_in_either_order(lags):
    starts = 500e-12 + np.arange(7) * 70e-12
    overlaps = switch_windows.overlaps(starts, starts[1:] + np.array(lags) * 1e-12)
    assert overlaps.max() == pytest.approx(48e-12)


def test_gap_counts_as_no_overlap():
    starts = 500e-12 + np.arange(7) * 70e-12
    overlaps = switch_windows.overlaps(starts, starts[1:] - 10e-12)
    assert np.all(overlaps == 0)


def test_starts_before_after_are_ignored():
    starts = 500e-12 + np.arange(7) * 70e-12
    time, voltages = gates(starts, starts[1:] + 30e-12)
    voltages[2] = voltages[2] + trapezoid(time, 100e-12, 200e-12)
    found, _ = switch_windows.gate_windows(time, voltages, 0.6, after=300e-12)
    assert found[2] == pytest.approx(starts[2], abs=0.01e-12)


# ==== Inputs that must fail =====================================================
def test_gate_that_never_rises_fails():
    starts = 500e-12 + np.arange(7) * 70e-12
    time, voltages = gates(starts, starts[1:] + 30e-12)
    voltages[4] = np.zeros_like(time)
    with pytest.raises(switch_windows.WindowError, match="gate 5"):
        switch_windows.gate_windows(time, voltages, 0.6)


def test_nan_or_missing_gate_fails():
    starts = 500e-12 + np.arange(7) * 70e-12
    time, voltages = gates(starts, starts[1:] + 30e-12)
    voltages[1][100] = np.nan
    with pytest.raises(switch_windows.WindowError):
        switch_windows.gate_windows(time, voltages, 0.6)
    with pytest.raises(switch_windows.WindowError):
        switch_windows.gate_windows(time, voltages[:6], 0.6)


def test_starts_out_of_order_fail():
    starts = 500e-12 + np.array([0, 70, 60, 210, 280, 350, 420]) * 1e-12
    with pytest.raises(switch_windows.WindowError):
        switch_windows.spread_pct(starts)
