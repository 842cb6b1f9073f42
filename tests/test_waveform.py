# ============================================================================
# tests/test_waveform.py    lobe count and capture figures
# ============================================================================

import numpy as np
import pytest

from korlith import bench, spectrum, waveform
from pulses import sampled

WEIGHTS = [0.22, -0.69, 1.0, -1.0, 0.69, -0.22]


def test_six_alternating_lobes():
    time, voltage = sampled(WEIGHTS, 68e-12)
    assert waveform.lobes(voltage) == [1, -1, 1, -1, 1, -1]


def test_inverted_pulse_starts_negative():
    time, voltage = sampled([-weight for weight in WEIGHTS], 68e-12)
    assert waveform.lobes(voltage) == [-1, 1, -1, 1, -1, 1]


def test_small_lobes_are_not_counted():
    time, voltage = sampled([0.05, -0.69, 1.0, -1.0, 0.69, -0.05], 68e-12)
    assert len(waveform.lobes(voltage)) == 4


def test_dip_inside_a_lobe_counts_once():
    time, voltage = sampled([1.0, 0.0, 1.0, -1.0], 68e-12)
    assert waveform.lobes(voltage) == [1, -1]


def test_same_sign_neighbours_merge():
    time, voltage = sampled([0.5, 1.0, -1.0], 68e-12)
    assert len(waveform.lobes(voltage)) == 2


@pytest.mark.parametrize("voltage", [np.zeros(100), np.array([]), np.array([0.0, np.nan, 1.0])])
def test_bad_capture_fails(voltage):
    with pytest.raises(spectrum.CaptureError):
        waveform.lobes(voltage)


def test_pulse_figures_from_file(tmp_path, capsys):
    time, voltage = sampled(WEIGHTS, 71e-12, step=1e-12)
    np.savetxt(tmp_path / "antenna.txt", np.column_stack([time, 0.5 * voltage]))
    assert bench.main(["pulse", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lobes"]) == 6
    assert float(printed["vpp_v"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["f0_ghz"]) == pytest.approx(6.73, rel=0.01)


def test_missing_capture_fails(tmp_path):
    assert bench.main(["pulse", "--folder", str(tmp_path)]) == 1


def test_lobes_in_windows(tmp_path, capsys):
    time, voltage = sampled(WEIGHTS, 68e-12, step=1e-12, before=2e-9, after=8e-9)
    later = np.interp(time - 6e-9, time, voltage, left=0.0)
    np.savetxt(tmp_path / "capture.txt", np.column_stack([time, voltage + 0.5 * later]))
    windows = ["first=capture.txt@1:5", "second=capture.txt@7:10"]
    assert bench.main(["lobes", *windows, "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"first": "6", "second": "6"}


def test_window_past_the_capture_fails(tmp_path):
    time, voltage = sampled(WEIGHTS, 68e-12, step=1e-12)
    np.savetxt(tmp_path / "capture.txt", np.column_stack([time, voltage]))
    assert bench.main(["lobes", "late=capture.txt@1:50", "--folder", str(tmp_path)]) == 1
    assert bench.main(["lobes", "garbled", "--folder", str(tmp_path)]) == 1
