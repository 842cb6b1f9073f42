# ============================================================================
# korlith/plots.py    waveform and spectrum plots of a captured pulse
# ============================================================================

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import spectrum  # noqa: E402


def plot(capture, folder, label):
    time, voltage = spectrum.read_capture(capture)
    figures = spectrum.measure(time, voltage)
    grid, samples = spectrum.uniform(time, voltage)
    frequency, density = spectrum.energy_spectrum(grid, samples)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    peak = grid[np.argmax(np.abs(samples))]
    keep = np.abs(grid - peak) < 0.6e-9
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot((grid[keep] - peak) * 1e12, samples[keep], color="tab:blue")
    axes.set_xlabel("time from peak (ps)")
    axes.set_ylabel("antenna voltage (V)")
    axes.set_title(f"{label}: {figures.vpp_v:.2f} Vpp")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "pulse_waveform.png")
    plt.close(figure)

    shown = frequency < 15e9
    decibels = 10 * np.log10(density[shown] / density.max())
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency[shown] / 1e9, decibels, color="tab:red")
    axes.axhline(-10, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(figures.f0_ghz, color="grey", linewidth=0.8)
    axes.set_ylim(-40, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("energy spectrum (dB)")
    axes.set_title(f"{label}: f0 {figures.f0_ghz:.2f} GHz, -10 dB band {figures.bw10_ghz:.2f} GHz")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "pulse_spectrum.png")
    plt.close(figure)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Plot a captured pulse and its energy spectrum.")
    parser.add_argument("capture")
    parser.add_argument("folder")
    parser.add_argument("--label", default="schematic, typical, code 16")
    options = parser.parse_args()
    figures = plot(options.capture, options.folder, options.label)
    print(f"vpp_v = {figures.vpp_v:.4g}")
    print(f"f0_ghz = {figures.f0_ghz:.4g}")
    print(f"bw10_ghz = {figures.bw10_ghz:.4g}")


if __name__ == "__main__":
    main()
