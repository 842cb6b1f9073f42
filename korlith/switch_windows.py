# ============================================================================
# korlith/switch_windows.py    windows at the switch gates, spread and overlap
# ============================================================================

import numpy as np


class WindowError(ValueError):
    pass


def crossings(time, voltage, level, rising=True):
    """Every crossing of level in one direction, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.shape != voltage.shape or not np.all(np.isfinite(voltage)):
        raise WindowError("a gate record is empty, uneven or not finite")
    below, above = voltage[:-1] < level, voltage[1:] >= level
    if not rising:
        below, above = voltage[:-1] >= level, voltage[1:] < level
    index = np.nonzero(below & above)[0]
    share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + share * (time[index + 1] - time[index])


def gate_windows(time, gates, level, after=0.0):
    """Starts of the seven gates (EP1 to EP6, then the short stage's gate) and
    the stops of EP1 to EP6, the first crossings of level after time after."""
    if len(gates) != 7:
        raise WindowError(f"seven gates are needed, not {len(gates)}")
    starts, stops = [], []
    for number, voltage in enumerate(gates, 1):
        rises = crossings(time, voltage, level)
        rises = rises[rises > after]
        if rises.size == 0:
            raise WindowError(f"gate {number} never rises through {level:.3f} V")
        starts.append(rises[0])
        if number <= 6:
            falls = crossings(time, voltage, level, rising=False)
            falls = falls[falls > rises[0]]
            if falls.size == 0:
                raise WindowError(f"gate {number} never falls after it rises")
            stops.append(falls[0])
    return np.array(starts), np.array(stops)


def spread_pct(starts):
    """(max - min) / mean of the six start-to-start spacings, in %."""
    spacings = np.diff(np.asarray(starts, dtype=float))
    if spacings.size != 6 or not np.all(spacings > 0):
        raise WindowError("the starts do not give six rising spacings")
    return 100 * (spacings.max() - spacings.min()) / spacings.mean()


def overlaps(starts, stops):
    """Time for which EP(n) and EP(n+1) both stay above half swing, n = 1 to 5."""
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if starts.size != 7 or stops.size != 6:
        raise WindowError("overlaps need seven starts and six stops")
    return np.maximum(stops[:5] - starts[1:6], 0.0)
