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


def _save(x, y, labels, path, marks=()):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(x, y, color="tab:blue")
    for kind, value in marks:
        (axes.axhline if kind == "h" else axes.axvline)(value, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(labels[2])
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return axes


def plot(capture, folder, label):
    time, voltage = spectrum.read_capture(capture)
    figures = spectrum.measure(time, voltage)
    grid, samples = spectrum.uniform(time, voltage)
    frequency, density = spectrum.energy_spectrum(grid, samples)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    peak = grid[np.argmax(np.abs(samples))]
    keep = np.abs(grid - peak) < 0.6e-9
    _save((grid[keep] - peak) * 1e12, samples[keep],
          ("time from peak (ps)", "antenna voltage (V)", f"{label}: {figures.vpp_v:.2f} Vpp"),
          folder / "pulse_waveform.png")

    shown = frequency < 15e9
    decibels = np.maximum(10 * np.log10(density[shown] / density.max()), -40)
    _save(frequency[shown] / 1e9, decibels,
          ("frequency (GHz)", "energy spectrum (dB)",
           f"{label}: f0 {figures.f0_ghz:.2f} GHz, -10 dB band {figures.bw10_ghz:.2f} GHz"),
          folder / "pulse_spectrum.png", marks=(("h", -10), ("v", figures.f0_ghz)))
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
