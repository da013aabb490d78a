import numpy as np
import pytest

from measure import plain, waveform


def write_ringing(path, rise_amplitude, fall_amplitude):
    """Five PWM periods from 0.53 us, ground rings after each edge with its own amplitude."""
    time = np.arange(0.5e-6, 0.93e-6, 20e-12)
    phase = np.mod(time - 0.5305e-6, 100e-9)
    pwm = np.where((time >= 0.5305e-6) & (phase < 40e-9), 3.0, 0.0)
    ground = np.zeros_like(time)
    for period in range(5):
        rise = 0.5305e-6 + period * 100e-9
        for start, amplitude in ((rise, rise_amplitude), (rise + 40e-9, fall_amplitude)):
            after = time - start - 1e-9
            active = (after >= 0) & (after < 30e-9)
            ground += np.where(active, amplitude * np.sin(2 * np.pi * 252e6 * after) * np.exp(-after / 10e-9), 0.0)
    rows = "\n".join(f"{t:.12e} {g:.9e} {p:.6e}" for t, g, p in zip(time, ground, pwm))
    path.write_text(" time v(vss) v(pwm)\n" + rows + "\n")
    return str(path)


def test_known_swings_per_edge(tmp_path):
    print("checking a 100 mV rising and 40 mV falling ring")
    swings = plain.swings(write_ringing(tmp_path / "plain_load.txt", 0.10, 0.04))
    expected = 2 * np.exp(-0.5 / 2.52)
    assert swings["rise"] == pytest.approx(0.10 * expected, rel=0.1)
    assert swings["fall"] == pytest.approx(0.04 * expected, rel=0.1)


def test_starting_edges_are_skipped(tmp_path):
    print("checking that only edges after 0.83 us count")
    path = write_ringing(tmp_path / "plain_load.txt", 0.05, 0.05)
    data = waveform.read(path, ["time", "v(vss)", "v(pwm)"])
    data["v(vss)"][data["time"] < 0.83e-6] *= 10
    rows = np.column_stack([data["time"], data["v(vss)"], data["v(pwm)"]])
    np.savetxt(path, rows, header=" time v(vss) v(pwm)", comments="")
    assert plain.swings(path)["rise"] < 0.1


def test_missing_file_fails(tmp_path):
    print("checking that a missing waveform fails")
    with pytest.raises(waveform.WaveformError):
        plain.swings(str(tmp_path / "plain_noload.txt"))


def test_garbled_file_fails(tmp_path):
    print("checking that a truncated waveform fails")
    path = tmp_path / "plain_noload.txt"
    path.write_text(" time v(vss) v(pwm)\n0.5e-6 0 0\n0.6e-6 0.01\n0.7e-6 0 3\n")
    with pytest.raises(waveform.WaveformError):
        plain.swings(str(path))


def test_run_ending_before_settling_fails(tmp_path):
    print("checking that a run ending before 0.83 us fails")
    time = np.arange(0.5e-6, 0.8e-6, 20e-12)
    pwm = np.where(np.mod(time - 0.5305e-6, 100e-9) < 40e-9, 3.0, 0.0)
    path = tmp_path / "plain_load.txt"
    rows = np.column_stack([time, np.zeros_like(time), pwm])
    np.savetxt(path, rows, header=" time v(vss) v(pwm)", comments="")
    with pytest.raises(waveform.WaveformError):
        plain.swings(str(path))


def test_printed_figures(tmp_path, monkeypatch, capsys):
    print("checking the printed names and millivolts")
    write_ringing(tmp_path / "plain_load.txt", 0.10, 0.04)
    write_ringing(tmp_path / "plain_noload.txt", 0.03, 0.06)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    plain.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    millivolts = 2e3 * np.exp(-0.5 / 2.52)
    assert figures["plain_load_rise_mv"] == pytest.approx(0.10 * millivolts, rel=0.1)
    assert figures["plain_load_fall_mv"] == pytest.approx(0.04 * millivolts, rel=0.1)
    assert figures["plain_noload_rise_mv"] == pytest.approx(0.03 * millivolts, rel=0.1)
    assert figures["plain_noload_fall_mv"] == pytest.approx(0.06 * millivolts, rel=0.1)
