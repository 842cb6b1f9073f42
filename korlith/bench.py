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


def window_lobes(folder, windows):
    """Lobes inside time windows of captures, each given as NAME=FILE@START:STOP in ns."""
    figures = {}
    for window in windows:
        match = re.fullmatch(r"(\w+)=([\w.]+)@([\d.]+):([\d.]+)", window)
        if not match:
            raise spectrum.CaptureError(f"window {window!r} is not NAME=FILE@START:STOP")
        name, capture, start, stop = match.groups()
        time, voltage = spectrum.read_capture(Path(folder) / capture)
        inside = (time >= float(start) * 1e-9) & (time <= float(stop) * 1e-9)
        if not np.any(inside) or time[-1] < float(stop) * 1e-9:
            raise spectrum.CaptureError(f"capture {capture} does not cover {start} to {stop} ns")
        figures[name] = len(waveform.lobes(voltage[inside]))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the figures of a testbench capture.")
    parser.add_argument("kind", choices=["pulse", "lobes"])
    parser.add_argument("windows", nargs="*")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    try:
        if options.kind == "pulse":
            figures = pulse_figures(options.folder)
        else:
            figures = window_lobes(options.folder, options.windows)
    except spectrum.CaptureError as error:
        print(f"capture error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
