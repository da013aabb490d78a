import numpy as np
import pytest

from measure import efficiency, waveform

PERIOD = 100e-9
DUTY = 0.4


def synthetic(target):
    """A converter at 30 mA with inductor ripple and 1 mV of output drift, at a known efficiency."""
    time = np.linspace(0, 3e-6, 300001)
    phase = np.mod(time, PERIOD) / PERIOD
    ripple = np.where(phase < DUTY, phase / DUTY, (1 - phase) / (1 - DUTY)) - 0.5
    iind = 0.030 + 0.033 * ripple
    vcap = 1.2 + 1e-3 * time / time[-1]
    vout = vcap + 0.01 * (iind - 0.030)
    iload = np.full_like(time, 0.030)

    # input power from the balance, so the losses are exactly (1 - target) of it
    stored = efficiency.CAPACITANCE * vcap * np.gradient(vcap, time) + efficiency.INDUCTANCE * iind * np.gradient(iind, time)
    pin = (vout * iload + stored) / target
    return time, pin, vout, iload, vcap, iind


def valley_to_peak(time):
    valley = 5 * PERIOD
    peak = 24 * PERIOD + DUTY * PERIOD
    return valley, peak


def measured(target):
    time, pin, vout, iload, vcap, iind = synthetic(target)
    start, stop = valley_to_peak(time)
    return efficiency.efficiency(time, pin, vout, iload, vcap, iind, start, stop)


def test_known_efficiency_with_drift_and_partial_window():
    assert measured(0.85) == pytest.approx(0.85, abs=0.003)


def test_without_correction_the_window_errs():
    time, pin, vout, iload, vcap, iind = synthetic(0.85)
    start, stop = valley_to_peak(time)
    plain = waveform.integral(time, vout * iload, start, stop) / waveform.integral(time, pin, start, stop)
    assert abs(plain - 0.85) > 0.01


def test_half_efficiency_reads_half():
    assert measured(0.425) == pytest.approx(0.425, abs=0.003)


def test_reversed_input_power_fails():
    time, pin, vout, iload, vcap, iind = synthetic(0.85)
    start, stop = valley_to_peak(time)
    with pytest.raises(waveform.WaveformError):
        efficiency.efficiency(time, -pin, vout, iload, vcap, iind, start, stop)


def test_run_that_stops_before_the_window_ends_fails(tmp_path, monkeypatch):
    time, pin, vout, iload, vcap, iind = synthetic(0.8)
    short = time < 0.75 * efficiency.WINDOW[1]
    lx = np.where(np.mod(time, PERIOD) < DUTY * PERIOD, 3.0, 0.0)
    columns = [time, vout, lx, np.full_like(time, 3.0), vcap, iind, iload, pin]
    header = "time v(vout) v(lx) v(xb.vin) vcap iind iload pin"
    np.savetxt(tmp_path / "efficiency.txt", np.column_stack([c[short] for c in columns]), header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        efficiency.main()
