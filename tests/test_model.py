# ============================================================================
# tests/test_model.py    real-number model, output response fit, parameters
# ============================================================================

from dataclasses import replace

import numpy as np
import pytest

from korlith import model, model_runs, spectrum, waveform
from pulses import closed_form_band, sampled

CASES = model.ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def rectangles(tau_ps, step_ps=0.25, response=None, tau_table=None, conductance=None, share=0.0):
    """Rectangle windows at every code, each branch conducting as much as
    the load, h_out = 2 so that a lone branch gives its rail."""
    tau = np.full((model.CODES, model.WINDOWS), float(tau_ps)) if tau_table is None else tau_table
    zeros = np.zeros((model.CODES, model.WINDOWS))
    return model.Parameters(step_ps=step_ps, share=share, conductance=conductance or (1.0,) * model.WINDOWS,
                            response=response or model.Response((), (2.0,)),
                            d0_ps=np.full(model.CODES, 300.0), tau_ps=tau, width_ps=np.array(tau, dtype=float),
                            rise_ps=zeros, fall_ps=zeros)


def one_pulse(program, parameters, folder, code=16, rails=model.RAILS, enabled=True):
    path = model.write_parameters(folder / "params.txt", parameters)
    capture = model.run(program, path, folder / "capture.txt", code, code, rails=rails, enabled=enabled)
    time, voltage, _ = model.read_capture(capture)
    return time, voltage


# ==== Model against the closed form ===========================================
@pytest.mark.parametrize("name", ["korlith_7ghz", "asymmetric_5ghz"])
def test_rectangles_give_closed_form(program, shapes, tmp_path, name):
    shape = shapes[name]
    rails = [abs(weight) for weight in shape["weights"]]
    time, voltage = one_pulse(program, rectangles(shape["tau_ps"]), tmp_path, rails=rails)
    low, high = closed_form_band(shape["weights"], shape["tau_ps"] * 1e-12)
    figures = spectrum.measure(time, voltage)
    assert figures.f0_ghz == pytest.approx((low + high) / 2e9, rel=0.01)
    assert figures.bw10_ghz == pytest.approx((high - low) / 1e9, rel=0.01)


def test_lobes_in_order_and_sign(program, tmp_path):
    time, voltage = one_pulse(program, rectangles(71), tmp_path)
    assert waveform.lobes(voltage) == [1, -1, 1, -1, 1, -1]
    top = max(model.RAILS)
    assert np.max(voltage) == pytest.approx(top, rel=1e-6)
    assert np.min(voltage) == pytest.approx(-top, rel=1e-6)
    start = 1e-9 + 300e-12
    assert time[np.argmax(np.abs(voltage) > 0.1)] == pytest.approx(start, abs=2e-12)
    assert time[np.argmax(voltage > 0.9 * top)] == pytest.approx(start + 2 * 71e-12, abs=2e-12)


def test_code_picks_its_row(program, tmp_path):
    tau = np.full((model.CODES, model.WINDOWS), 71.0)
    tau[20] = 142.0
    slots = model.code_captures(program, rectangles(71, tau_table=tau), tmp_path)
    narrow = spectrum.measure(*slots[19]).f0_ghz
    wide = spectrum.measure(*slots[20]).f0_ghz
    assert narrow / wide == pytest.approx(2.0, rel=0.01)


def test_disabled_part_fires_nothing(program, tmp_path):
    _, voltage = one_pulse(program, rectangles(71), tmp_path, enabled=False)
    assert np.max(np.abs(voltage)) == 0.0


def test_output_response_runs_as_fitted(program, tmp_path):
    response = model.Response((1.2, -0.5), (0.1, 0.2))
    parameters = rectangles(71, step_ps=1.0, response=response)
    time, voltage = one_pulse(program, parameters, tmp_path)
    source = np.zeros_like(time)
    edges = 1e-9 + 300e-12 + 71e-12 * np.arange(7)
    for branch in range(6):
        inside = (time >= edges[branch]) & (time < edges[branch + 1])
        source[inside] = model.SIGNS[branch] * model.RAILS[branch] / 2
    assert np.max(np.abs(response.apply(source) - voltage)) < 0.02 * np.max(np.abs(voltage))


def test_model_runs_as_its_python_form(program, tmp_path):
    """Ramps, overlapping windows, a conduction share and unequal
    conductances in Icarus against model.conduction and model.drive."""
    tau = np.full((model.CODES, model.WINDOWS), 62.0)
    parameters = replace(rectangles(62, step_ps=1.0, response=model.Response((1.5, -0.6), (0.05, 0.08, 0.02)),
                                    conductance=(0.7, 1.3, 2.1, 2.1, 1.3, 0.7), share=0.4),
                         width_ps=tau + 35.0, rise_ps=np.full_like(tau, 42.0), fall_ps=np.full_like(tau, 31.0))
    time, voltage = one_pulse(program, parameters, tmp_path)
    starts = 1e-9 + 300e-12 + 62e-12 * np.arange(6)
    grid = np.arange(0.0, time[-1], 1e-12)
    conducting = np.array([model.conduction(grid, start, 42e-12, start + 97e-12, 31e-12, 0.4) for start in starts])
    expected = parameters.response.apply(model.drive(conducting, parameters.conductance))
    captured = np.interp(grid, time, voltage)
    assert np.max(np.abs(captured - expected)) < 0.01 * np.max(np.abs(expected))


# ==== Output response fit =====================================================
def test_fit_recovers_known_poles():
    radius, turn = 0.97, 2 * np.pi * 7e9 * 1e-12
    feedback = (2 * radius * np.cos(turn), -radius ** 2)
    known = model.Response(feedback, (0.02, 0.03, 0.01))
    time = np.arange(0, 1500e-12, 1e-12)
    source = model.window(time, 300e-12, 700e-12, 40e-12, 30e-12)
    fitted = model.fit_response(source, known.apply(source), poles=2, zeros=2)
    poles = sorted(fitted.poles(), key=np.angle)
    assert abs(poles[-1]) == pytest.approx(radius, rel=0.02)
    assert np.angle(poles[-1]) == pytest.approx(turn, rel=0.02)
    assert fitted.gain() == pytest.approx(known.gain(), rel=0.02)


def test_fit_refuses_empty_record():
    with pytest.raises(model.ModelError):
        model.fit_response(np.zeros(500), np.zeros(500))
    with pytest.raises(model.ModelError):
        model.fit_response(np.ones(10), np.ones(12))


# ==== Parameter files =========================================================
def test_parameters_read_back(tmp_path):
    parameters = replace(rectangles(68, response=model.Response((1.1, -0.3), (0.2, 0.0)), share=0.35,
                                    conductance=(0.5, 1.0, 1.5, 2.0, 2.5, 3.0)),
                         width_ps=np.full((model.CODES, model.WINDOWS), 101.0))
    path = model.write_parameters(tmp_path / "params.txt", parameters)
    back = model.read_parameters(path)
    assert np.allclose(back.tau_ps, parameters.tau_ps)
    assert np.allclose(back.width_ps, 101.0)
    assert back.response.feedback == pytest.approx(parameters.response.feedback)
    assert back.conductance == pytest.approx(parameters.conductance)
    assert back.share == pytest.approx(0.35)


def test_share_delays_conduction(program, tmp_path):
    """EP ramps over 20 ps; with half its swing needed, a branch starts to
    conduct at the half crossing and fully 10 ps later."""
    ramps = np.full((model.CODES, model.WINDOWS), 20.0)
    parameters = replace(rectangles(71, step_ps=0.25, share=0.5), rise_ps=ramps, fall_ps=ramps)
    time, voltage = one_pulse(program, parameters, tmp_path)
    start = 1e-9 + 300e-12
    rail = model.RAILS[0]
    assert np.all(voltage[time < start] == 0.0)
    # conduction 0.5 at 5 ps: the output is 2 V 0.5 / 1.5
    assert np.interp(start + 5e-12, time, voltage) == pytest.approx(2 * rail * 0.5 / 1.5, rel=0.02)
    assert np.interp(start + 20e-12, time, voltage) == pytest.approx(rail, rel=1e-6)


def test_overlapping_branches_share_the_load(program, tmp_path):
    """Branches 1 and 2 both conducting give the weighted mean of their
    rails against the load, not the sum of two lobes."""
    tau = np.full((model.CODES, model.WINDOWS), 71.0)
    parameters = replace(rectangles(71), width_ps=tau + 20.0)
    time, voltage = one_pulse(program, parameters, tmp_path)
    start = 1e-9 + 300e-12
    both = (time > start + 71e-12 + 1e-12) & (time < start + 91e-12 - 1e-12)
    assert np.all(voltage[both] == pytest.approx(2 * (model.RAILS[0] - model.RAILS[1]) / 3, rel=1e-6))


def test_branch_conductance_scales_its_lobe(program, tmp_path):
    stronger = rectangles(71, conductance=tuple(3.0 if number == 3 else 1.0 for number in range(1, 7)))
    time, voltage = one_pulse(program, stronger, tmp_path)
    start = 1e-9 + 300e-12
    third = (time > start + 2 * 71e-12 + 1e-12) & (time < start + 3 * 71e-12 - 1e-12)
    assert np.all(voltage[third] == pytest.approx(2 * 0.75 * model.RAILS[2], rel=1e-6))


def test_width_moves_with_tau():
    parameters = replace(rectangles(70), width_ps=np.full((model.CODES, model.WINDOWS), 105.0))
    longer = parameters.with_tau(parameters.tau_ps * 1.1)
    assert np.allclose(longer.width_ps, 112.0)


@pytest.mark.parametrize("case", ["model_garbled.txt", "model_truncated.txt", "model_missing.txt"])
def test_bad_parameter_file_is_fatal(program, tmp_path, case):
    with pytest.raises(model.ModelError):
        model.run(program, CASES / case, tmp_path / "capture.txt", 16, 16)
    with pytest.raises(model.ModelError):
        model.read_parameters(CASES / case)


def test_no_parameter_file_is_fatal(program, tmp_path):
    with pytest.raises(model.ModelError, match="model_params"):
        model.run(program, None, tmp_path / "capture.txt", 16, 16)


def test_nan_parameter_is_refused(tmp_path):
    tau = np.full((model.CODES, model.WINDOWS), 71.0)
    tau[3, 2] = np.nan
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "params.txt", rectangles(71, tau_table=tau))


def test_garbled_capture_fails(tmp_path):
    path = tmp_path / "capture.txt"
    path.write_text("# time_s vout_v code\n0 0.1\n")
    with pytest.raises(spectrum.CaptureError):
        model.read_capture(path)


# ==== Trim and spectra on the model ===========================================
def test_trim_on_model_keeps_nearer_code(program, tmp_path):
    tau = 60.0 * 1.02 ** np.arange(model.CODES)
    table = np.repeat(tau[:, None], model.WINDOWS, axis=1)
    weights = [sign * volts for sign, volts in zip(model.SIGNS, model.RAILS)]
    f0 = []
    for width in tau:
        low, high = closed_form_band(weights, width * 1e-12)
        f0.append((low + high) / 2e9)
    expected = min(range(model.CODES), key=lambda code: abs(f0[code] - 7.0))
    result = model_runs.trimmed(program, rectangles(60, tau_table=table), tmp_path)
    assert result.code == expected
    assert result.f0_ghz == pytest.approx(f0[expected], rel=0.01)


def test_line_spectrum_of_a_train(shapes):
    shape = shapes["korlith_7ghz"]
    tau, period = shape["tau_ps"] * 1e-12, 5e-9
    step = 0.5e-12
    single_time, single = sampled(shape["weights"], tau, step=step, before=1e-9, after=4e-9 - 6 * tau)
    train = np.tile(single[:int(round(period / step))], 16)
    time = np.arange(train.size) * step
    frequency, power = model_runs.line_spectrum(time, train, period)
    assert frequency[1] == pytest.approx(200e6, rel=1e-9)
    peak, low, high = model_runs.band(frequency, power)
    closed_low, closed_high = closed_form_band(shape["weights"], tau)
    assert (low + high) / 2 == pytest.approx((closed_low + closed_high) / 2, rel=0.01)
    # line power is 2 |X(f)|^2 / T^2 / R for a one-sided spectrum
    line = frequency[peak]
    spectrum_at = sum(weight * tau * np.sinc(line * tau) * np.exp(-2j * np.pi * line * (k + 0.5) * tau)
                      for k, weight in enumerate(shape["weights"]))
    assert power[peak] == pytest.approx(2 * abs(spectrum_at) ** 2 / period ** 2 / 50, rel=0.02)


def test_short_or_misaligned_train_fails():
    time = np.arange(0, 20e-9, 1e-12)
    voltage = np.sin(2 * np.pi * 7e9 * time)
    with pytest.raises(spectrum.CaptureError, match="few"):
        model_runs.line_spectrum(time, voltage, 5e-9)
    with pytest.raises(spectrum.CaptureError, match="divide"):
        grid = np.arange(0, 200e-9, 0.3e-12)
        model_runs.line_spectrum(grid, np.sin(2 * np.pi * 7e9 * grid), 5e-9)


def test_missing_corner_run_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no model parameters"):
        model_runs.parameters_of("typical", tmp_path)
