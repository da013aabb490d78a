import numpy as np
import pytest

from measure import clamp_startup, waveform


def grid():
    return np.linspace(99e-6, 103e-6, 400001)


def test_rising_current_settles_after_three_time_constants():
    time = grid()
    # 100 uA with a 50 ns time constant from the end of the ramp
    current = 100e-6 * (1 - np.exp(-np.maximum(time - 100e-6, 0) / 50e-9))
    settle, final = clamp_startup.settle(time, current)
    assert final == pytest.approx(100e-6, rel=1e-4)
    assert settle == pytest.approx(50e-9 * np.log(20), rel=0.01)


def test_overshoot_settles_from_above():
    time = grid()
    # 30% high at the end of the ramp, 100 ns time constant
    current = 80e-6 * (1 + 0.3 * np.exp(-np.maximum(time - 100e-6, 0) / 100e-9))
    settle, final = clamp_startup.settle(time, current)
    assert final == pytest.approx(80e-6, rel=1e-4)
    assert settle == pytest.approx(100e-9 * np.log(6), rel=0.01)


def test_settled_current_reads_zero():
    time = grid()
    assert clamp_startup.settle(time, np.full_like(time, 90e-6))[0] == 0


def test_dead_or_reversed_current_fails():
    time = grid()
    for current in (np.zeros_like(time), np.full_like(time, -100e-6)):
        with pytest.raises(waveform.WaveformError):
            clamp_startup.settle(time, current)


def test_current_moving_in_the_final_window_fails():
    time = grid()
    current = np.where(time < 102.5e-6, 100e-6, 60e-6)
    with pytest.raises(waveform.WaveformError):
        clamp_startup.settle(time, current)


def test_run_without_samples_after_the_ramp_fails():
    time = np.linspace(90e-6, 99e-6, 1001)
    with pytest.raises(waveform.WaveformError):
        clamp_startup.settle(time, np.full_like(time, 1e-4), final=(95e-6, 96e-6))


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        clamp_startup.main()


def test_waveform_without_a_probe_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "clamp_startup.txt").write_text(" time i(vprobe_f)\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(waveform.WaveformError):
        clamp_startup.main()


def write_run(folder, fast_tau, slow_tau):
    time = np.linspace(99e-6, 103e-6, 40001)
    after = np.maximum(time - 100e-6, 0)
    fast = 100e-6 * (1 - np.exp(-after / fast_tau))
    slow = 100e-6 * (1 - np.exp(-after / slow_tau))
    rows = np.column_stack([time, fast, slow, np.full_like(time, 0.6), np.full_like(time, 0.6)])
    header = " time i(vprobe_f) i(vprobe_s) v(xstage_f.xref.rtop) v(xstage_s.xref.rtop)"
    np.savetxt(folder / "clamp_startup.txt", rows, header=header, comments="")


def test_worst_ramp_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for fast_tau, slow_tau in ((100e-9, 50e-9), (50e-9, 100e-9)):
        write_run(tmp_path, fast_tau, slow_tau)
        clamp_startup.main()
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(printed["settle_us"]) == pytest.approx(0.1 * np.log(20), rel=0.01)
