import numpy as np
import pytest

from measure import steady


def switching(stop):
    time = np.linspace(0, stop, int(stop / 0.1e-9) + 1)
    lx = np.where(np.mod(time, 100e-9) < 40e-9, 3.0, 0.0)
    return time, lx


def middle():
    """Middle of the whole periods inside the read window, where a ramp reads its own level."""
    time, lx = switching(steady.WINDOW[1])
    first, last, _ = steady.waveform.whole_periods(steady.waveform.crossings(time, lx, 1.5), *steady.WINDOW)
    return (first + last) / 2


MIDDLE = middle()


def step_run(low, slope, dip):
    time, lx = switching(steady.STEP_END)
    vout = low + slope * (time - MIDDLE)
    after = (time >= steady.STEP_TIME) & (time < steady.STEP_TIME + 1e-6)
    vout = vout - np.where(after, dip * np.sin(np.pi * (time - steady.STEP_TIME) / 1e-6), 0.0)
    return time, vout, lx


def high_run(high, slope):
    time, lx = switching(steady.WINDOW[1])
    return time, high + slope * (time - MIDDLE), lx


def test_known_levels_drifts_and_undershoot():
    result = steady.figures(step_run(1.200, 2e3, 0.020), high_run(1.190, -1e3), 1.5)
    assert result["vout_low_v"] == pytest.approx(1.200, abs=2e-5)
    assert result["vout_high_v"] == pytest.approx(1.190, abs=2e-5)
    assert result["drift_low_mv_per_us"] == pytest.approx(2.0, abs=0.05)
    assert result["drift_high_mv_per_us"] == pytest.approx(-1.0, abs=0.05)
    # the sine's trough sits 0.5 us after the step, where the ramp has added to the output
    trough = steady.STEP_TIME + 0.5e-6
    assert result["undershoot_mv"] == pytest.approx(20.0 - 2.0 * (trough - MIDDLE) * 1e6, abs=0.3)
    assert result["fsw_mhz"] == pytest.approx(10.0, rel=1e-3)


def test_runs_are_not_swapped():
    result = steady.figures(step_run(1.190, 0, 0.010), high_run(1.210, 0), 1.5)
    assert result["vout_low_v"] == pytest.approx(1.190, abs=2e-5)
    assert result["vout_high_v"] == pytest.approx(1.210, abs=2e-5)


def test_overshoot_is_not_undershoot():
    result = steady.figures(step_run(1.200, 0, -0.020), high_run(1.200, 0), 1.5)
    assert result["undershoot_mv"] == pytest.approx(0.0, abs=0.2)


def test_step_run_cut_short_fails():
    time, vout, lx = step_run(1.200, 0, 0.020)
    short = time < steady.STEP_TIME + 0.5e-6
    with pytest.raises(steady.waveform.WaveformError):
        steady.figures((time[short], vout[short], lx[short]), high_run(1.2, 0), 1.5)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(steady.waveform.WaveformError):
        steady.main()


def test_high_run_cut_short_fails():
    time, vout, lx = high_run(1.200, 0)
    short = time < steady.WINDOW[1] - 0.2e-6
    with pytest.raises(steady.waveform.WaveformError):
        steady.figures(step_run(1.2, 0, 0.020), (time[short], vout[short], lx[short]), 1.5)
