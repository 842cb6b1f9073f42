# ============================================================================
# korlith/figures.py    datasheet plots from a sign-off run
# ============================================================================

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import spectrum  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
F0_LIMITS_GHZ = (6.72, 7.28)
MISMATCH_LIMIT_PCT = 6.0


class RunError(RuntimeError):
    pass


def figure_value(text, name, source):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise RunError(f"{source}: no '{name} = number' line")
    return float(match[1])


def trim_runs(spec):
    """Picked code, f0 and capture of the whole circuit per corner."""
    runs = {}
    for corner in CORNERS:
        folder = spec / "trim" / corner
        log = folder / "command.log"
        if not log.is_file():
            raise RunError(f"{log} missing")
        text = log.read_text()
        runs[corner] = {"code": int(figure_value(text, "code", log)),
                        "f0_ghz": figure_value(text, "f0_ghz", log),
                        "capture": folder / "pulse" / "antenna.txt",
                        "table": folder / "trim_table.txt"}
    return runs


def read_table(path):
    """Code and mean tau in ps from a trim table."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) != 32:
        raise RunError(f"{path}: {len(rows)} codes, expected 32")
    codes = np.array([int(row[0]) for row in rows])
    taus = np.array([[float(value) for value in row[3:9]] for row in rows])
    return codes, taus.mean(axis=1)


def mismatch_samples(spec):
    logs = sorted((spec / "tau_mc").glob("typical_sample_*/run.log"))
    if not logs:
        raise RunError(f"no tau_mc samples under {spec}")
    return np.array([figure_value(log.read_text(), "tau_mismatch_pct", log) for log in logs])


def axes_pair(title_left, title_right):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100)
    left.set_title(title_left)
    right.set_title(title_right)
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    return figure, left, right


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def pulses(runs, folder):
    figure, left, right = axes_pair("antenna voltage at the trimmed code", "energy spectrum")
    for corner, run in runs.items():
        time, voltage = spectrum.read_capture(run["capture"])
        grid, samples = spectrum.uniform(time, voltage)
        peak = grid[np.argmax(np.abs(samples))]
        keep = np.abs(grid - peak) < 0.5e-9
        label = f"{corner}, code {run['code']}"
        left.plot((grid[keep] - peak) * 1e12, samples[keep], label=label)
        frequency, density = spectrum.energy_spectrum(grid, samples)
        shown = frequency < 15e9
        right.plot(frequency[shown] / 1e9, np.maximum(10 * np.log10(density[shown] / density.max()), -40))
    left.set_xlabel("time from peak (ps)")
    left.set_ylabel("V")
    left.legend(fontsize=7)
    right.axhline(-10, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("dB")
    save(figure, folder / "pulse_corners.png")


def trim_results(runs, folder):
    figure, left, right = axes_pair("f0 after trim", "mean tau against code")
    names = list(runs)
    left.plot(range(len(names)), [runs[name]["f0_ghz"] for name in names], "o")
    for limit in F0_LIMITS_GHZ:
        left.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    left.set_xticks(range(len(names)), names, fontsize=7)
    left.set_ylabel("GHz")
    for corner, run in runs.items():
        codes, tau = read_table(run["table"])
        right.semilogy(codes, tau, label=corner)
    right.set_xlabel("code")
    right.set_ylabel("ps")
    right.legend(fontsize=7)
    save(figure, folder / "trim_corners.png")


def mismatch(samples, folder):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(np.arange(1, len(samples) + 1), samples, "o")
    for limit in (-MISMATCH_LIMIT_PCT, MISMATCH_LIMIT_PCT):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("sample")
    axes.set_ylabel("(tau6 - tau1) / mean tau (%)")
    axes.set_title(f"mismatch before trim, sigma {samples.std(ddof=1):.2f} %")
    axes.grid(True, alpha=0.3)
    save(figure, folder / "tau_mismatch.png")


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet figures from a signoff run.")
    parser.add_argument("spec", help="the run's spec folder, build/signoff/korlith/spec")
    parser.add_argument("folder", help="where the PNG files go")
    options = parser.parse_args()
    spec, folder = Path(options.spec), Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = trim_runs(spec)
    pulses(runs, folder)
    trim_results(runs, folder)
    mismatch(mismatch_samples(spec), folder)


if __name__ == "__main__":
    try:
        main()
    except (RunError, spectrum.CaptureError, OSError) as error:
        raise SystemExit(f"figures: {error}")
