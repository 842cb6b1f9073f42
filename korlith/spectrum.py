# ============================================================================
# korlith/spectrum.py    centre frequency and bandwidth of a captured pulse
# ============================================================================

from dataclasses import dataclass

import numpy as np


class CaptureError(ValueError):
    pass


@dataclass(frozen=True)
class PulseFigures:
    f0_ghz: float
    bw10_ghz: float
    f_low_ghz: float
    f_high_ghz: float
    peak_ghz: float
    vpp_v: float


# A capture must start and end in the quiet, so the record holds the whole
# pulse and its spectrum is not smeared by a cut.
EDGE_SHARE = 0.05
QUIET_SHARE = 0.02
MIN_SAMPLES = 64


def uniform(time, voltage, step=None):
    """Check a capture and put it on a uniform time grid."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1 or time.size != voltage.size:
        raise CaptureError("time and voltage must be two vectors of one length")
    if time.size < MIN_SAMPLES:
        raise CaptureError(f"capture has {time.size} samples, fewer than {MIN_SAMPLES}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise CaptureError("capture holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise CaptureError("capture time is not strictly increasing")
    if step is None:
        step = np.min(np.diff(time))
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, voltage)


def check_whole(voltage):
    peak = np.max(np.abs(voltage))
    if peak == 0:
        raise CaptureError("capture is flat")
    edge = max(1, int(EDGE_SHARE * voltage.size))
    if np.max(np.abs(voltage[:edge])) > QUIET_SHARE * peak or np.max(np.abs(voltage[-edge:])) > QUIET_SHARE * peak:
        raise CaptureError("capture is truncated: the pulse reaches its first or last 5 %")


def energy_spectrum(time, voltage, resolution_hz=5e6):
    """Energy spectral density on a one-sided frequency grid, from a uniform capture."""
    step = time[1] - time[0]
    points = int(2 ** np.ceil(np.log2(max(voltage.size, 1.0 / (resolution_hz * step)))))
    spectrum = np.fft.rfft(voltage, n=points) * step
    return np.fft.rfftfreq(points, step), np.abs(spectrum) ** 2


def band_edge(frequency, density, start, level, direction):
    """First crossing of level walking from start; linear interpolation between bins.

    A band that stays above the level down to DC has its lower edge at 0 Hz,
    as a pulse with a DC content has. Running off the top of the computed
    spectrum means the capture is sampled too coarsely, which is an error.
    """
    index = start
    while 0 <= index + direction < frequency.size:
        following = index + direction
        if density[following] < level:
            fraction = (density[index] - level) / (density[index] - density[following])
            return frequency[index] + fraction * (frequency[following] - frequency[index])
        index = following
    if direction < 0:
        return 0.0
    raise CaptureError("the -10 dB band runs past the highest computed frequency")


def measure(time, voltage, step=None):
    """f0 as the centre of the -10 dB band of the energy spectrum (FCC), the band and Vpp."""
    grid, samples = uniform(time, voltage, step)
    check_whole(samples)
    frequency, density = energy_spectrum(grid, samples)
    peak = int(np.argmax(density[1:])) + 1
    level = density[peak] / 10.0
    low = band_edge(frequency, density, peak, level, -1)
    high = band_edge(frequency, density, peak, level, +1)
    return PulseFigures(f0_ghz=(low + high) / 2e9, bw10_ghz=(high - low) / 1e9, f_low_ghz=low / 1e9,
                        f_high_ghz=high / 1e9, peak_ghz=frequency[peak] / 1e9,
                        vpp_v=float(np.max(samples) - np.min(samples)))


def read_capture(path):
    """Two columns, time in s and voltage in V, as ngspice wrdata writes them."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CaptureError(f"cannot read capture {path}: {error}") from error
    if data.shape[1] < 2:
        raise CaptureError(f"capture {path} has {data.shape[1]} column, needs time and voltage")
    return data[:, 0], data[:, 1]
