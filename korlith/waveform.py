# ============================================================================
# korlith/waveform.py    lobe count of a captured pulse
# ============================================================================

import numpy as np

from .spectrum import CaptureError

LOBE_SHARE = 0.10


def lobes(voltage, share=LOBE_SHARE, reference=None):
    """Signs of the lobes above share of the peak, in time order.

    Neighbouring excursions of one sign count as one lobe, so a lobe that
    dips under the threshold and returns is not counted twice. A reference
    peak from elsewhere in the capture lets a quiet window count no lobes.
    """
    voltage = np.asarray(voltage, dtype=float)
    if voltage.size == 0 or not np.all(np.isfinite(voltage)):
        raise CaptureError("capture is empty or holds NaN")
    peak = np.max(np.abs(voltage)) if reference is None else reference
    if not peak > 0:
        raise CaptureError("capture is flat")
    level = share * peak
    signs = []
    for value in voltage:
        if abs(value) <= level:
            continue
        sign = 1 if value > 0 else -1
        if not signs or signs[-1] != sign:
            signs.append(sign)
    return signs
