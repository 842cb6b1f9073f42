# ============================================================================
# tests/test_spectrum.py    f0, bandwidth and capture checks
# ============================================================================

import numpy as np
import pytest

from korlith import spectrum
from pulses import closed_form_band, sampled


@pytest.mark.parametrize("name", ["korlith_7ghz", "asymmetric_5ghz"])
def test_matches_closed_form(shapes, name):
    shape = shapes[name]
    tau = shape["tau_ps"] * 1e-12
    low, high = closed_form_band(shape["weights"], tau)
    figures = spectrum.measure(*sampled(shape["weights"], tau))
    assert figures.f0_ghz == pytest.approx((low + high) / 2e9, rel=0.01)
    assert figures.bw10_ghz == pytest.approx((high - low) / 1e9, rel=0.01)
    assert figures.f0_ghz == pytest.approx(shape["nominal_ghz"], rel=0.1)
    if "fcc_f0_ghz" in shape:
        assert figures.f0_ghz == pytest.approx(shape["fcc_f0_ghz"], rel=0.01)


def test_band_edges_in_order(shapes):
    shape = shapes["korlith_7ghz"]
    figures = spectrum.measure(*sampled(shape["weights"], shape["tau_ps"] * 1e-12))
    assert figures.f_low_ghz < figures.peak_ghz < figures.f_high_ghz
    assert figures.bw10_ghz > 3.5


def test_vpp_of_known_shape(shapes):
    shape = shapes["korlith_7ghz"]
    time, voltage = sampled(shape["weights"], shape["tau_ps"] * 1e-12)
    assert spectrum.measure(time, 0.55 * voltage).vpp_v == pytest.approx(1.1, rel=1e-6)


@pytest.mark.parametrize("name", ["korlith_7ghz", "asymmetric_5ghz"])
def test_polarity_and_order_do_not_matter(shapes, name):
    shape = shapes[name]
    tau = shape["tau_ps"] * 1e-12
    plain = spectrum.measure(*sampled(shape["weights"], tau))
    inverted = spectrum.measure(*sampled([-weight for weight in shape["weights"]], tau))
    reversed_order = spectrum.measure(*sampled(shape["weights"][::-1], tau))
    for other in (inverted, reversed_order):
        assert other.f0_ghz == pytest.approx(plain.f0_ghz, rel=1e-3)
        assert other.bw10_ghz == pytest.approx(plain.bw10_ghz, rel=1e-3)
        assert other.vpp_v == pytest.approx(plain.vpp_v, rel=1e-6)


def test_twice_the_width_is_told_apart(shapes):
    shape = shapes["korlith_7ghz"]
    tau = shape["tau_ps"] * 1e-12
    narrow = spectrum.measure(*sampled(shape["weights"], tau))
    wide = spectrum.measure(*sampled(shape["weights"], 2 * tau))
    low, high = closed_form_band(shape["weights"], 2 * tau)
    assert wide.f0_ghz == pytest.approx((low + high) / 2e9, rel=0.01)
    assert narrow.f0_ghz / wide.f0_ghz == pytest.approx(2.0, rel=0.01)


def test_uneven_time_grid(shapes):
    shape = shapes["korlith_7ghz"]
    tau = shape["tau_ps"] * 1e-12
    time, voltage = sampled(shape["weights"], tau, step=0.25e-12)
    keep = np.ones(time.size, dtype=bool)
    keep[1::3] = False
    figures = spectrum.measure(time[keep], voltage[keep], step=0.5e-12)
    low, high = closed_form_band(shape["weights"], tau)
    assert figures.f0_ghz == pytest.approx((low + high) / 2e9, rel=0.01)


def test_truncated_capture_fails(shapes):
    shape = shapes["korlith_7ghz"]
    time, voltage = sampled(shape["weights"], shape["tau_ps"] * 1e-12)
    cut = np.searchsorted(time, 1.2e-9)
    with pytest.raises(spectrum.CaptureError, match="truncated"):
        spectrum.measure(time[:cut], voltage[:cut])
    start = np.searchsorted(time, 1.25e-9)
    with pytest.raises(spectrum.CaptureError, match="truncated"):
        spectrum.measure(time[start:], voltage[start:])


def test_nan_capture_fails(shapes):
    shape = shapes["korlith_7ghz"]
    time, voltage = sampled(shape["weights"], shape["tau_ps"] * 1e-12)
    voltage[3000] = np.nan
    with pytest.raises(spectrum.CaptureError, match="NaN"):
        spectrum.measure(time, voltage)


@pytest.mark.parametrize("time, voltage, message", [
    (np.arange(10.0), np.zeros(10), "fewer"),
    (np.arange(100.0), np.zeros(99), "one length"),
    (np.arange(100.0)[::-1], np.zeros(100), "increasing"),
    (np.arange(100.0), np.zeros(100), "flat"),
])
def test_garbled_capture_fails(time, voltage, message):
    with pytest.raises(spectrum.CaptureError, match=message):
        spectrum.measure(time, voltage)


def test_capture_file(tmp_path, shapes):
    shape = shapes["korlith_7ghz"]
    time, voltage = sampled(shape["weights"], shape["tau_ps"] * 1e-12, step=1e-12)
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([time, voltage]))
    assert spectrum.measure(*spectrum.read_capture(good)).f0_ghz == pytest.approx(6.73, rel=0.01)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 0.1\n1e-12 not-a-number\n")
    with pytest.raises(spectrum.CaptureError):
        spectrum.read_capture(garbled)
    with pytest.raises(spectrum.CaptureError):
        spectrum.read_capture(tmp_path / "missing.txt")


def test_band_reaching_dc():
    # one rectangle of width T: |sinc(f T)|^2 falls to 0.1 at f T = 0.7380
    width = 100e-12
    figures = spectrum.measure(*sampled([1.0], width))
    assert figures.f_low_ghz == 0.0
    assert figures.f_high_ghz == pytest.approx(0.7380 / width / 1e9, rel=0.01)
    assert figures.f0_ghz == pytest.approx(0.3690 / width / 1e9, rel=0.01)


def test_band_past_the_sampled_range_fails():
    # a sign change at every sample puts the peak at the Nyquist frequency
    time = np.arange(2000) * 1e-12
    voltage = np.zeros_like(time)
    voltage[1000:1016] = [1.0, -1.0] * 8
    with pytest.raises(spectrum.CaptureError, match="highest computed frequency"):
        spectrum.measure(time, voltage)
