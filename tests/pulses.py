# ============================================================================
# tests/pulses.py    sums of rectangular pulses and their closed-form spectrum
# ============================================================================

import numpy as np


def sampled(weights, tau, step=0.5e-12, before=1e-9, after=3e-9):
    time = np.arange(0.0, before + len(weights) * tau + after, step)
    voltage = np.zeros_like(time)
    for index, weight in enumerate(weights):
        start = before + index * tau
        voltage[(time >= start) & (time < start + tau)] = weight
    return time, voltage


def closed_form_band(weights, tau, top_hz=40e9, points=400001):
    """-10 dB band of |sum a_k tau sinc(f tau) exp(-j 2 pi f (k + 1/2) tau)|^2."""
    frequency = np.linspace(1e6, top_hz, points)
    total = np.zeros_like(frequency, dtype=complex)
    for index, weight in enumerate(weights):
        total += weight * tau * np.sinc(frequency * tau) * np.exp(-2j * np.pi * frequency * (index + 0.5) * tau)
    density = np.abs(total) ** 2
    peak = int(np.argmax(density))
    level = density[peak] / 10
    low = peak
    while density[low - 1] >= level:
        low -= 1
    high = peak
    while density[high + 1] >= level:
        high += 1
    return frequency[low], frequency[high]
