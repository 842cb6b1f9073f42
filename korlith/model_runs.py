# ============================================================================
# korlith/model_runs.py    long spectra and trim yield on the model
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from . import model, spectrum, trim

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
TRAIN_PERIOD_PS = 5000.0
TRAIN_PULSES = 40
SETTLED_PULSES = 8
ANTENNA_OHM = 50.0
TOLERANCE_PCT = 4.0
PARTS = 200
SEED = 20261222

# Sigma of each tau, % of its mean, and their correlation, from tau_mc (30
# fixed-seed samples, typical, code 16, extracted line; its locked figure
# was -1.66 % with 8.75 % at 3 sigma). tau_mc reads the edges at the baluns
# with stand-in driver loads, not at the switch gates, so the mismatch of the
# edge drivers and pulse gates is not in these figures.
TAU_SIGMA_PCT = (1.99, 2.34, 2.56, 2.23, 2.30, 2.35)
TAU_CORRELATION = (
    (1.00, -0.34,  0.06, -0.06,  0.22,  0.13),
    (-0.34, 1.00, -0.51,  0.12,  0.17, -0.05),
    (0.06, -0.51,  1.00, -0.54, -0.03,  0.07),
    (-0.06, 0.12, -0.54,  1.00, -0.50, -0.01),
    (0.22,  0.17, -0.03, -0.50,  1.00, -0.10),
    (0.13, -0.05,  0.07, -0.01, -0.10,  1.00),
)


def parameters_of(corner, runs):
    """The parameter file that the trim testbench wrote at corner."""
    path = Path(runs) / corner / "spec" / "trim" / corner / "model_params.txt"
    if not path.is_file():
        raise model.ModelError(f"no model parameters for {corner} at {path}; run the trim testbench there first")
    return model.read_parameters(path)


class ModelPart:
    """A part on the tester, simulated by the model: one capture per code written."""

    def __init__(self, program, parameters, folder, name="part"):
        self.program = program
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = model.write_parameters(self.folder / f"{name}_params.txt", parameters)
        self.capture_path = self.folder / f"{name}_capture.txt"
        self.code = None

    def write_code(self, code):
        self.code = code

    def capture(self):
        model.run(self.program, self.path, self.capture_path, self.code, self.code)
        time, voltage, _ = model.read_capture(self.capture_path)
        return time, voltage


def trimmed(program, parameters, folder, name="part"):
    """Production trim of one modelled part; None where the target is out of range."""
    part = ModelPart(program, parameters, folder, name)
    try:
        return trim.trim_part(trim.Part(part.write_code, part.capture, wait=lambda seconds: None))
    except trim.OutOfRange:
        return None


# ==== Spectra =================================================================
def line_spectrum(time, voltage, period_s):
    """Power of each line of a periodic train into the antenna, one-sided, in W.

    The record is cut to whole periods, so every line falls on a bin."""
    grid, samples = spectrum.uniform(time, voltage, float(np.median(np.diff(time))))
    step = grid[1] - grid[0]
    per_period = int(round(period_s / step))
    if abs(per_period * step - period_s) > 1e-3 * step:
        raise spectrum.CaptureError("the sample step does not divide the train period")
    periods = samples.size // per_period - SETTLED_PULSES
    if periods < 4:
        raise spectrum.CaptureError("the train holds too few settled periods")
    record = samples[SETTLED_PULSES * per_period:(SETTLED_PULSES + periods) * per_period]
    coefficients = np.fft.rfft(record)[::periods] / record.size
    frequency = np.arange(coefficients.size) / period_s
    power = 2 * np.abs(coefficients) ** 2 / ANTENNA_OHM
    power[0] /= 2
    return frequency, power


def band(frequency, power):
    """-10 dB band of a line spectrum, edges interpolated between lines."""
    peak = int(np.argmax(power[1:])) + 1
    level = power[peak] / 10
    low = spectrum.band_edge(frequency, power, peak, level, -1)
    high = spectrum.band_edge(frequency, power, peak, level, +1)
    return peak, low, high


def spectra(runs, folder):
    program = model.compile_model(folder)
    lines = ["# written by make spectra (python3 -m korlith.model_runs spectra): model, 200 MHz trains",
             "# corner      code  f0_pulse_ghz  f0_train_ghz  bw10_train_ghz  peak_line_ghz  peak_line_dbm  vpp_v"]
    for corner in CORNERS:
        try:
            parameters = parameters_of(corner, runs)
        except model.ModelError as error:
            lines.append(f"{corner:<12}  failed: {error}")
            continue
        result = trimmed(program, parameters, folder / corner, "search")
        if result is None:
            lines.append(f"{corner:<12}  failed: 7.0 GHz outside the model's code range")
            continue
        path = model.write_parameters(folder / corner / "train_params.txt", parameters)
        capture = model.run(program, path, folder / corner / "train.txt", result.code, result.code,
                            pulses=TRAIN_PULSES, period_ps=TRAIN_PERIOD_PS)
        time, voltage, _ = model.read_capture(capture)
        frequency, power = line_spectrum(time, voltage, TRAIN_PERIOD_PS * 1e-12)
        peak, low, high = band(frequency, power)
        decibels = 10 * np.log10(power[peak] / 1e-3)
        lines.append(f"{corner:<12}  {result.code:>4}  {result.f0_ghz:>12.4f}  {(low + high) / 2e9:>12.4f}  "
                     f"{(high - low) / 1e9:>14.4f}  {frequency[peak] / 1e9:>13.2f}  {decibels:>13.2f}  "
                     f"{np.ptp(voltage):>5.3f}")
    return lines


# ==== Yield ===================================================================
def draws(parts, seed=SEED):
    """Relative tau errors of every part, one row of six windows a part."""
    sigma = np.array(TAU_SIGMA_PCT) / 100
    covariance = np.array(TAU_CORRELATION) * np.outer(sigma, sigma)
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(np.zeros(model.WINDOWS), covariance, size=parts, method="cholesky")


def yield_of(program, parameters, errors, folder):
    codes, passed, missed = [], 0, 0
    for index, error in enumerate(errors):
        part = parameters.with_tau(parameters.tau_ps * (1 + error))
        result = trimmed(program, part, folder, "part")
        if result is None:
            missed += 1
            codes.append(None)
            continue
        codes.append(result.code)
        if abs(result.f0_ghz - trim.TARGET_GHZ) <= TOLERANCE_PCT / 100 * trim.TARGET_GHZ:
            passed += 1
    return passed, missed, codes


def yields(runs, folder, parts=PARTS):
    program = model.compile_model(folder)
    errors = draws(parts)
    lines = [f"# written by make yield (python3 -m korlith.model_runs yield): model, {parts} parts, seed {SEED}",
             f"# tau sigma per window {', '.join(f'{value:.2f}' for value in TAU_SIGMA_PCT)} % (tau_mc)",
             "# corner      parts  within_4pct  share_pct  out_of_range  codes (code:parts)"]
    for corner in CORNERS:
        try:
            parameters = parameters_of(corner, runs)
        except model.ModelError as error:
            lines.append(f"{corner:<12}  failed: {error}")
            continue
        passed, missed, codes = yield_of(program, parameters, errors, folder / corner)
        histogram = {}
        for code in codes:
            if code is not None:
                histogram[code] = histogram.get(code, 0) + 1
        spread = " ".join(f"{code}:{histogram[code]}" for code in sorted(histogram))
        lines.append(f"{corner:<12}  {parts:>5}  {passed:>11}  {100 * passed / parts:>9.1f}  {missed:>12}  {spread}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="long spectra and trim yield on the model")
    parser.add_argument("job", choices=("spectra", "yield"))
    parser.add_argument("--runs", default="build/model", help="folder of the trim testbench runs by corner")
    parser.add_argument("--out", required=True, help="record to write")
    parser.add_argument("--parts", type=int, default=PARTS)
    options = parser.parse_args(arguments)
    folder = Path(options.runs).resolve() / options.job
    folder.mkdir(parents=True, exist_ok=True)
    if options.job == "spectra":
        lines = spectra(options.runs, folder)
    else:
        lines = yields(options.runs, folder, options.parts)
    Path(options.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if any("failed" in line for line in lines) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, spectrum.CaptureError, trim.TrimError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        sys.exit(1)
