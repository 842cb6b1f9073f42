# ============================================================================
# korlith/model.py    model parameters, Icarus runs and captures
# ============================================================================

import math
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import environment, spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "korlith.sv", ROOT / "model" / "korlith_bench.sv"]
CODES = 32
WINDOWS = 6
SIGNS = (1, -1, 1, -1, 1, -1)
RAILS = environment.branch_rails()
FORMAT = 3
SLOT_PS = 6000.0
LEAD_PS = 1000.0


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Response:
    """y[k] = sum feedback[i] y[k-i] (i from 1) + sum feedforward[j] u[k-j]."""
    feedback: tuple
    feedforward: tuple

    def apply(self, source):
        return filtered(self.feedforward, (1.0, *[-value for value in self.feedback]), source)

    def poles(self):
        return np.roots([1.0, *[-value for value in self.feedback]])

    def gain(self):
        return sum(self.feedforward) / (1.0 - sum(self.feedback))


@dataclass(frozen=True)
class Parameters:
    step_ps: float
    share: float                         # a switch conducts while EP is above this share of its swing
    conductance: tuple                   # of branches 1 to 6, in units of the antenna load
    response: Response
    d0_ps: np.ndarray                    # per code
    tau_ps: np.ndarray                   # code by window, start to start
    width_ps: np.ndarray                 # code by window, EP rise to EP fall at half swing
    rise_ps: np.ndarray                  # code by window, full linear ramp of the EP rise
    fall_ps: np.ndarray                  # code by window, full linear ramp of the EP fall
    source: str = field(default="")

    def with_tau(self, tau_ps):
        """The same part with other windows. Each EP stops on the edge that
        starts the next window, so a width moves with its tau."""
        tau_ps = np.asarray(tau_ps, dtype=float)
        return replace(self, tau_ps=tau_ps, width_ps=np.asarray(self.width_ps) + tau_ps - np.asarray(self.tau_ps))


# ==== Parameter file ==========================================================
TABLES = ("tau_ps", "width_ps", "rise_ps", "fall_ps")


def write_parameters(path, parameters):
    """Write the file that korlith_model reads at time 0."""
    d0 = np.asarray(parameters.d0_ps, dtype=float)
    tables = [np.asarray(getattr(parameters, name), dtype=float) for name in TABLES]
    if d0.shape != (CODES,) or any(table.shape != (CODES, WINDOWS) for table in tables):
        raise ModelError("parameter tables must hold 32 codes of 6 windows")
    if len(parameters.conductance) != WINDOWS:
        raise ModelError(f"the model needs {WINDOWS} branches, not {len(parameters.conductance)}")
    numbers = [parameters.step_ps, parameters.share, *d0, *parameters.conductance,
               *parameters.response.feedback, *parameters.response.feedforward]
    numbers += [value for table in tables for value in table.ravel()]
    if not all(math.isfinite(value) for value in numbers):
        raise ModelError("a model parameter is not a finite number")
    tau, width, rise, fall = tables
    if np.any(tau <= 0) or np.any(width <= 0):
        raise ModelError("a window of the model is not positive")
    if np.any(rise < 0) or np.any(fall < 0) or not 0.0 <= parameters.share < 1.0:
        raise ModelError("a ramp is negative or the conduction share lies outside 0 to 1")
    if any(value < 0 for value in parameters.conductance):
        raise ModelError("a branch conductance is negative")
    lines = [f"# written by python3 -m korlith.trimbench{': ' + parameters.source if parameters.source else ''}",
             f"korlith_model_parameters {FORMAT}",
             f"step_fs {1e3 * parameters.step_ps:.6g}",
             f"share {parameters.share:.6g}",
             f"branches {WINDOWS}"]
    for number, value in enumerate(parameters.conductance, 1):
        lines.append(f"branch {number} {value:.8g}")
    response = parameters.response
    lines.append(f"filter {len(response.feedback)} {len(response.feedforward) - 1}")
    lines.append("feedback " + " ".join(f"{value:.12g}" for value in response.feedback))
    lines.append("feedforward " + " ".join(f"{value:.12g}" for value in response.feedforward))
    lines.append(f"codes {CODES}")
    lines.append("# code d0  tau 1..6  width 1..6  rise 1..6  fall 1..6, ps")
    for code in range(CODES):
        lines.append(f"code {code} {d0[code]:.6g}" + "".join("  " + " ".join(f"{value:.6g}" for value in table[code])
                                                          for table in tables))
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ==== Icarus runs ==============================================================
def compile_model(folder):
    """Compile the model and its bench once into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "korlith_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return program


def run(program, parameters_path, capture_path, first_code, last_code, pulses=1,
        period_ps=SLOT_PS, lead_ps=LEAD_PS, rails=RAILS, enabled=True):
    """Fire the model's pulses and return its capture file."""
    arguments = ["vvp", "-n", str(program), f"+capture={capture_path}",
                 f"+first_code={first_code}", f"+last_code={last_code}", f"+pulses={pulses}",
                 f"+period_ps={period_ps}", f"+lead_ps={lead_ps}", f"+en={int(enabled)}"]
    arguments += [f"+vm{branch}={volts}" for branch, volts in enumerate(rails, 1)]
    if parameters_path is not None:
        arguments.append(f"+model_params={parameters_path}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise ModelError(f"model run failed: {log.strip()[-400:]}")
    return Path(capture_path)


def read_capture(path):
    """Time, voltage and code columns of a capture of korlith_bench."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise spectrum.CaptureError(f"cannot read model capture {path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != 3:
        raise spectrum.CaptureError(f"model capture {path} is not three columns of time, voltage and code")
    return data[:, 0], data[:, 1], data[:, 2].astype(int)


def captures_by_code(path):
    """One capture per code, each the whole slot in which that code was set."""
    time, voltage, codes = read_capture(path)
    slots = {}
    for code in np.unique(codes):
        inside = codes == code
        slots[int(code)] = (time[inside], voltage[inside])
    return slots


def code_captures(program, parameters, folder, name="model", rails=RAILS):
    """Write parameters, fire one pulse at every code and return the captures by code."""
    folder = Path(folder)
    path = write_parameters(folder / f"{name}_params.txt", parameters)
    capture = run(program, path, folder / f"{name}_codes.txt", 0, CODES - 1, rails=rails)
    slots = captures_by_code(capture)
    if sorted(slots) != list(range(CODES)):
        raise spectrum.CaptureError(f"model capture {capture} misses codes")
    return slots


# ==== Branch conduction =========================================================
def ramp(time, centre, width):
    if width <= 0:
        return (time >= centre).astype(float)
    return np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def window(time, start, stop, rise, fall):
    """g(t): linear ramps centred on start and stop."""
    return ramp(time, start, rise) * (1.0 - ramp(time, stop, fall))


def conduction(time, start, rise, stop, fall, share):
    """Share of a branch's conductance while EP, a trapezoid through its half
    crossings at start and stop, stays above share of its swing; as
    korlith_model forms it."""
    up = ramp(time, start + share / 2 * rise, (1.0 - share) * rise)
    down = 1.0 - ramp(time, stop - share / 2 * fall, (1.0 - share) * fall)
    return np.minimum(up, down)


def drive(conducting, conductance, rails=RAILS):
    """Open-circuit drive of the bridge: the rails weighted by the branches'
    conductances against the load, six rows of conduction in."""
    conductance = np.asarray(conductance, dtype=float)[:, None]
    weights = np.asarray(SIGNS, dtype=float)[:, None] * np.asarray(rails, dtype=float)[:, None]
    return (weights * conductance * conducting).sum(axis=0) / (1.0 + (conductance * conducting).sum(axis=0))


# ==== Difference equation ======================================================
def filtered(numerator, denominator, source):
    """Direct-form difference equation, denominator[0] = 1.

    The recursion of 1/denominator runs once on an impulse until it has
    decayed below 1e-13 of its peak, and the source is convolved with it by
    FFT, because the fit filters each trial over some 30,000 samples and a
    sample-by-sample loop made the fit take two minutes."""
    values = np.asarray(source, dtype=float)
    numerator = np.array([float(value) for value in numerator])
    feedback = [float(value) for value in denominator[1:]]
    impulse = [1.0]
    peak = 1.0
    while feedback and len(impulse) < values.size:
        total = sum(-weight * impulse[-lag] for lag, weight in enumerate(feedback, 1) if lag <= len(impulse))
        impulse.append(total)
        peak = max(peak, abs(total))
        tail = impulse[-len(feedback) - 1:]
        if len(impulse) > 8 and max(abs(value) for value in tail) < 1e-13 * peak:
            break
    response = np.convolve(np.array(impulse), numerator)[:values.size]
    size = 1 << int(np.ceil(np.log2(values.size + response.size)))
    return np.fft.irfft(np.fft.rfft(values, size) * np.fft.rfft(response, size), size)[:values.size]


def fit_response(source, output, poles=2, zeros=2, rounds=12):
    """Fit y = B/A u on one uniform record (Steiglitz-McBride).

    A plain equation-error fit weights the high frequencies by A(z) and
    biases the poles, so the record is prefiltered by 1/A and the fit is
    repeated until the poles stop moving."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if source.shape != output.shape or source.size < 4 * (poles + zeros + 1):
        raise ModelError("response fit needs one source and one output of equal, sufficient length")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(output))) or not np.any(source):
        raise ModelError("response fit record is empty or not finite")
    denominator = np.array([1.0])
    previous = None
    for _ in range(rounds):
        u = filtered([1.0], denominator, source)
        y = filtered([1.0], denominator, output)
        start = max(poles, zeros)
        count = source.size
        matrix = np.column_stack([y[start - lag:count - lag] for lag in range(1, poles + 1)]
                                 + [u[start - lag:count - lag] for lag in range(zeros + 1)])
        solution, *_ = np.linalg.lstsq(matrix, y[start:], rcond=None)
        feedback = solution[:poles]
        denominator = np.array([1.0, *(-feedback)])
        if np.any(np.abs(np.roots(denominator)) >= 1.0):
            raise ModelError("fitted output response is unstable")
        if previous is not None and np.max(np.abs(feedback - previous)) < 1e-10:
            break
        previous = feedback
    return Response(feedback=tuple(float(value) for value in feedback),
                    feedforward=tuple(float(value) for value in solution[poles:]))


def read_parameters(path):
    """Read a parameter file back, as strictly as korlith_model does."""
    try:
        tokens = [token for line in Path(path).read_text().splitlines()
                  if not line.lstrip().startswith("#") for token in line.split()]
    except OSError as error:
        raise ModelError(f"cannot read model parameters {path}: {error}") from error
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise ModelError(f"{path} ends early")
        token = tokens[position]
        position += 1
        if expected is not None and token != expected:
            raise ModelError(f"{path} has {token!r} where {expected!r} belongs")
        return token

    def number():
        token = take()
        try:
            value = float(token)
        except ValueError:
            raise ModelError(f"{path} has {token!r} where a number belongs") from None
        if not math.isfinite(value):
            raise ModelError(f"{path} holds {token}")
        return value

    take("korlith_model_parameters")
    take(str(FORMAT))
    take("step_fs")
    step_ps = number() / 1e3
    take("share")
    share = number()
    take("branches")
    if int(number()) != WINDOWS:
        raise ModelError(f"{path} does not hold {WINDOWS} branches")
    conductance = []
    for index in range(1, WINDOWS + 1):
        take("branch")
        if int(number()) != index:
            raise ModelError(f"{path} lists branches out of order")
        conductance.append(number())
    take("filter")
    poles, zeros = int(number()), int(number())
    take("feedback")
    feedback = tuple(number() for _ in range(poles))
    take("feedforward")
    feedforward = tuple(number() for _ in range(zeros + 1))
    take("codes")
    if int(number()) != CODES:
        raise ModelError(f"{path} does not hold {CODES} codes")
    d0 = np.zeros(CODES)
    tables = {name: np.zeros((CODES, WINDOWS)) for name in TABLES}
    for code in range(CODES):
        take("code")
        if int(number()) != code:
            raise ModelError(f"{path} lists codes out of order")
        d0[code] = number()
        for name in TABLES:
            tables[name][code] = [number() for _ in range(WINDOWS)]
    take("end")
    return Parameters(step_ps=step_ps, share=share, conductance=tuple(conductance),
                      response=Response(feedback, feedforward), d0_ps=d0, **tables)
