# ============================================================================
# tests/test_core_fit.py    conduction and output response from the core
# ============================================================================

import numpy as np
import pytest

from korlith import core_fit, model

RESPONSE = model.Response((1.93, -0.935), (0.004, 0.006, -0.002, 0.001, 0.0))
PERIOD = 5e-9
TAU_PS = (52.0, 68.0, 90.0)
OVERLAP_PS = 34.0
RISE_PS, FALL_PS = 44.0, 33.0


@pytest.fixture(autouse=True)
def short_records(monkeypatch):
    """These pulses end within 1.2 ns, so the records are cut there to keep the fits short."""
    monkeypatch.setattr(core_fit, "RECORD_PS", (-300.0, 1200.0))


def capture(share, by_kind, tau_ps=TAU_PS):
    """A window run whose antenna is exactly the model form: one trigger per tau."""
    time = np.arange(0.0, PERIOD * len(tau_ps), 1e-12)
    conductance = np.array(by_kind)[core_fit.BRANCH_KIND]
    source = np.zeros_like(time)
    starts, stops = [], []
    for index, tau in enumerate(tau_ps):
        start = index * PERIOD + 1e-9 + tau * 1e-12 * np.arange(6)
        stop = start + (tau + OVERLAP_PS) * 1e-12
        conducting = np.array([model.conduction(time, begin, RISE_PS * 1e-12, end, FALL_PS * 1e-12, share)
                               for begin, end in zip(start, stop)])
        source += model.drive(conducting, conductance)
        starts.append(start)
        stops.append(stop)
    voltage = RESPONSE.apply(source)
    rises = np.full((len(tau_ps), 6), RISE_PS * 1e-12)
    falls = np.full((len(tau_ps), 6), FALL_PS * 1e-12)
    return time, voltage, np.array(starts), rises, np.array(stops), falls


def test_fit_recovers_share_and_conductances():
    found = core_fit.records(*capture(0.55, (0.8, 1.5, 2.5)))
    result = core_fit.fit(found)
    assert result.share == pytest.approx(0.55, abs=0.02)
    assert result.conductance[:3] == pytest.approx((0.8, 1.5, 2.5), rel=0.1)
    assert result.conductance[3:] == result.conductance[2::-1]
    assert result.error_pct < 0.5


def test_low_rail_weaker_than_high_is_kept_in_either_order():
    weak_low = core_fit.fit(core_fit.records(*capture(0.5, (0.6, 1.2, 2.4), TAU_PS[::2])))
    weak_high = core_fit.fit(core_fit.records(*capture(0.5, (2.4, 1.2, 0.6), TAU_PS[::2])))
    assert weak_low.conductance[0] < weak_low.conductance[2]
    assert weak_high.conductance[0] > weak_high.conductance[2]


def test_share_at_the_limit_fails():
    """Rectangular conduction needs a share of 0, below the fit's range."""
    with pytest.raises(model.ModelError, match="limit|misses"):
        core_fit.fit(core_fit.records(*capture(0.0, (1.0, 1.0, 1.0))))


def test_garbled_or_cut_records_fail():
    time, voltage, starts, rises, stops, falls = capture(0.5, (1.0, 1.0, 1.0))
    spoiled = voltage.copy()
    spoiled[1000] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        core_fit.records(time, spoiled, starts, rises, stops, falls)
    with pytest.raises(model.ModelError, match="six windows"):
        core_fit.records(time, voltage, starts[:, :5], rises, stops, falls)
    with pytest.raises(model.ModelError, match="outside"):
        core_fit.records(time[:-4000], voltage[:-4000], starts, rises, stops, falls)
    ringing = voltage + 0.1 * np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(model.ModelError, match="truncated"):
        core_fit.records(time, ringing, starts, rises, stops, falls)
    with pytest.raises(model.ModelError, match="no record"):
        core_fit.fit([])
