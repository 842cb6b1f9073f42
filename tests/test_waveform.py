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


def test_quiet_window_counts_no_lobes(tmp_path, capsys):
    time, voltage = sampled(WEIGHTS, 68e-12, step=1e-12, before=2e-9, after=8e-9)
    ripple = 0.01 * np.sin(2 * np.pi * 3e9 * time) * (time > 6e-9)
    np.savetxt(tmp_path / "capture.txt", np.column_stack([time, voltage + ripple]))
    windows = ["pulse=capture.txt@1:5", "quiet=capture.txt@6:10"]
    assert bench.main(["lobes", *windows, "--whole", "6", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"pulse": "6", "quiet": "0", "partial_windows": "0", "lobes_fewest": "0", "lobes_most": "6"}


def test_partial_window_is_counted(tmp_path, capsys):
    time, voltage = sampled(WEIGHTS, 68e-12, step=1e-12, before=2e-9, after=8e-9)
    cut = np.interp(time - 6e-9, time, voltage, left=0.0) * (time < 6e-9 + 2e-9 + 3 * 68e-12)
    np.savetxt(tmp_path / "capture.txt", np.column_stack([time, voltage + cut]))
    windows = ["whole=capture.txt@1:5", "cut=capture.txt@7:10"]
    assert bench.main(["lobes", *windows, "--whole", "6", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"whole": "6", "cut": "3", "partial_windows": "1", "lobes_fewest": "3", "lobes_most": "6"}


def test_tail_share_of_peak(tmp_path, capsys):
    time, voltage = sampled(WEIGHTS, 68e-12, step=1e-12, before=2e-9, after=8e-9)
    ring = 0.04 * np.sin(2 * np.pi * 2e9 * time) * (time > 6e-9)
    np.savetxt(tmp_path / "capture.txt", np.column_stack([time, 0.5 * voltage + 0.5 * ring]))
    assert bench.main(["tails", "after=capture.txt@6:10", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["after"]) == pytest.approx(4.0, rel=0.02)
    assert float(printed["tail_worst_pct"]) == pytest.approx(4.0, rel=0.02)


@pytest.mark.parametrize("order", [(0.02, 0.05), (0.05, 0.02)])
def test_worst_tail_in_either_order(tmp_path, capsys, order):
    time, voltage = sampled(WEIGHTS, 68e-12, step=1e-12, before=2e-9, after=10e-9)
    first, second = order
    ring = np.where(time < 8e-9, first, second) * np.sin(2 * np.pi * 2e9 * time) * (time > 6e-9)
    np.savetxt(tmp_path / "capture.txt", np.column_stack([time, voltage + ring]))
    windows = ["early=capture.txt@6:8", "late=capture.txt@8:11"]
    assert bench.main(["tails", *windows, "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tail_worst_pct"]) == pytest.approx(5.0, rel=0.02)
    assert float(printed["early"]) == pytest.approx(100 * first, rel=0.02)


def test_tail_of_nan_capture_fails(tmp_path):
    time, voltage = sampled(WEIGHTS, 68e-12, step=1e-12, before=2e-9, after=8e-9)
    voltage[-10] = np.nan
    np.savetxt(tmp_path / "capture.txt", np.column_stack([time, voltage]))
    assert bench.main(["tails", "after=capture.txt@6:10", "--folder", str(tmp_path)]) == 1


def test_lobes_and_tails_in_one_call(tmp_path, capsys):
    time, voltage = sampled(WEIGHTS, 68e-12, step=1e-12, before=2e-9, after=8e-9)
    ring = 0.03 * np.sin(2 * np.pi * 2e9 * time) * (time > 6e-9)
    np.savetxt(tmp_path / "capture.txt", np.column_stack([time, voltage + ring]))
    arguments = ["lobes", "pulse=capture.txt@1:5", "--whole", "6", "--tail", "after=capture.txt@6:10"]
    assert bench.main([*arguments, "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["pulse"] == "6" and printed["lobes_fewest"] == "6"
    assert float(printed["tail_worst_pct"]) == pytest.approx(3.0, rel=0.02)


def test_further_captures_with_the_pulse(tmp_path, capsys):
    for name, tau in (("antenna.txt", 71e-12), ("short.txt", 50e-12)):
        time, voltage = sampled(WEIGHTS, tau, step=1e-12)
        np.savetxt(tmp_path / name, np.column_stack([time, voltage]))
    assert bench.main(["pulse", "--spectrum", "code0=short.txt", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f0_ghz"]) == pytest.approx(6.73, rel=0.01)
    assert float(printed["code0_f0_ghz"]) == pytest.approx(6.73 * 71 / 50, rel=0.01)
    assert float(printed["code0_vpp_v"]) == pytest.approx(2.0, rel=1e-3)


def test_missing_further_capture_fails(tmp_path):
    time, voltage = sampled(WEIGHTS, 71e-12, step=1e-12)
    np.savetxt(tmp_path / "antenna.txt", np.column_stack([time, voltage]))
    assert bench.main(["pulse", "--spectrum", "code0=absent.txt", "--folder", str(tmp_path)]) == 1
    assert bench.main(["pulse", "--spectrum", "garbled", "--folder", str(tmp_path)]) == 1
