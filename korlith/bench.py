# ============================================================================
# korlith/bench.py    figures from testbench captures, printed for signoff
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import spectrum, waveform


def pulse_figures(folder):
    time, voltage = spectrum.read_capture(Path(folder) / "antenna.txt")
    figures = spectrum.measure(time, voltage)
    signs = waveform.lobes(voltage)
    return {
        "lobes": len(signs),
        "first_lobe_sign": signs[0],
        "vpp_v": figures.vpp_v,
        "f0_ghz": figures.f0_ghz,
        "bw10_ghz": figures.bw10_ghz,
        "f_low_ghz": figures.f_low_ghz,
    }


def _window(folder, window):
    match = re.fullmatch(r"(\w+)=([\w.]+)@([\d.]+):([\d.]+)", window)
    if not match:
        raise spectrum.CaptureError(f"window {window!r} is not NAME=FILE@START:STOP")
    name, capture, start, stop = match.groups()
    time, voltage = spectrum.read_capture(Path(folder) / capture)
    if not np.all(np.isfinite(voltage)):
        raise spectrum.CaptureError(f"capture {capture} holds NaN")
    inside = (time >= float(start) * 1e-9) & (time <= float(stop) * 1e-9)
    if not np.any(inside) or time[-1] < float(stop) * 1e-9:
        raise spectrum.CaptureError(f"capture {capture} does not cover {start} to {stop} ns")
    return name, voltage[inside], np.max(np.abs(voltage))


def capture_spectra(folder, captures):
    """f0, band and Vpp of further captures, each given as NAME=FILE."""
    figures = {}
    for capture in captures:
        match = re.fullmatch(r"(\w+)=([\w.]+)", capture)
        if not match:
            raise spectrum.CaptureError(f"capture {capture!r} is not NAME=FILE")
        name, path = match.groups()
        time, voltage = spectrum.read_capture(Path(folder) / path)
        measured = spectrum.measure(time, voltage)
        figures[f"{name}_f0_ghz"] = measured.f0_ghz
        figures[f"{name}_bw10_ghz"] = measured.bw10_ghz
        figures[f"{name}_f_low_ghz"] = measured.f_low_ghz
        figures[f"{name}_vpp_v"] = measured.vpp_v
    return figures


def window_lobes(folder, windows, whole=None):
    """Lobes inside time windows of captures, each given as NAME=FILE@START:STOP in ns.

    Lobes count against the peak of the whole capture, so a window without a
    pulse counts none. With whole = N, windows that hold neither 0 nor N
    lobes are counted as partial, and the fewest and most lobes of any
    window are given.
    """
    figures = {}
    for window in windows:
        name, voltage, peak = _window(folder, window)
        figures[name] = len(waveform.lobes(voltage, reference=peak))
    if whole is not None:
        counts = list(figures.values())
        figures["partial_windows"] = sum(count not in (0, whole) for count in counts)
        figures["lobes_fewest"] = min(counts)
        figures["lobes_most"] = max(counts)
    return figures


def window_tails(folder, windows):
    """Largest excursion inside each window as a share of the capture's peak, in %."""
    figures = {}
    for window in windows:
        name, voltage, peak = _window(folder, window)
        if not peak > 0:
            raise spectrum.CaptureError(f"capture of window {name} is flat")
        figures[name] = 100 * np.max(np.abs(voltage)) / peak
    figures["tail_worst_pct"] = max(figures.values())
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the figures of a testbench capture.")
    parser.add_argument("kind", choices=["pulse", "lobes", "tails"])
    parser.add_argument("windows", nargs="*")
    parser.add_argument("--whole", type=int, help="lobes of a whole pulse, to count partial windows")
    parser.add_argument("--tail", action="append", default=[], help="a tail window, with the lobe windows")
    parser.add_argument("--spectrum", action="append", default=[], help="a further capture, with the pulse")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_intermixed_args(arguments)
    try:
        if options.kind == "pulse":
            figures = pulse_figures(options.folder)
            figures.update(capture_spectra(options.folder, options.spectrum))
        elif options.kind == "lobes":
            figures = window_lobes(options.folder, options.windows, options.whole)
            if options.tail:
                figures.update(window_tails(options.folder, options.tail))
        else:
            figures = window_tails(options.folder, options.windows)
    except spectrum.CaptureError as error:
        print(f"capture error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
