import numpy as np
import pytest

from measure import bounce, waveform


def ringing(rise_amplitude, fall_amplitude):
    """PWM at 10 MHz, ground rings after each edge with its own amplitude."""
    time = np.arange(0, 400e-9, 20e-12)
    pwm = np.where(np.mod(time, 100e-9) < 40e-9, 3.0, 0.0)
    ground = np.zeros_like(time)
    for period in range(4):
        for start, amplitude in ((period * 100e-9, rise_amplitude), (period * 100e-9 + 40e-9, fall_amplitude)):
            after = time - start - 1e-9
            active = (after >= 0) & (after < 30e-9)
            ground += np.where(active, amplitude * np.sin(2 * np.pi * 252e6 * after) * np.exp(-after / 10e-9), 0.0)
    return time, ground, pwm


def write_case(path, rise_amplitude, fall_amplitude, inductor, columns=bounce.COLUMNS):
    """Five PWM periods from 0.53 us with rings after each edge and a steady inductor current."""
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
    current = np.full_like(time, -inductor)
    rows = np.column_stack([time, ground, pwm, current])
    np.savetxt(path, rows, header=" ".join(columns), comments="")
    return str(path)


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


SWING = 2 * np.exp(-0.5 / 2.52)


def test_edges_are_told_apart():
    swings = bounce.edge_swings(*ringing(0.10, 0.04), settle=100e-9)
    assert swings["rise"] > 2 * swings["fall"]
    assert swings["rise"] == pytest.approx(0.2 * np.exp(-0.5 / 2.52), rel=0.1)


@pytest.mark.parametrize("amplitudes", [(0.03, 0.09), (0.09, 0.03)])
def test_worst_of_the_edges_is_taken_in_both_orders(amplitudes):
    print("checking that the largest swing counts whether it follows the first or the second edge")
    time = np.arange(0, 100e-9, 20e-12)
    ground = np.zeros_like(time)
    edges = np.array([10e-9, 50e-9])
    for edge, amplitude in zip(edges, amplitudes):
        after = time - edge
        ground += np.where((after >= 0) & (after < 20e-9), amplitude * np.sin(2 * np.pi * 252e6 * after), 0.0)
    assert bounce.peak_to_peak(time, ground, edges) == pytest.approx(2 * 0.09, rel=0.02)


def test_worst_edge_is_taken_in_both_orders():
    five = {"rise": 0.06, "fall": 0.03}
    single = {"rise": 0.10, "fall": 0.10}
    assert bounce.ratios(five, single)[1] == pytest.approx(0.6)
    five = {"rise": 0.03, "fall": 0.06}
    assert bounce.ratios(five, single)[1] == pytest.approx(0.6)


def test_ratio_is_per_edge_not_of_the_largest():
    five = {"rise": 0.09, "fall": 0.05}
    single = {"rise": 0.10, "fall": 0.20}
    per_edge, worst = bounce.ratios(five, single)
    assert per_edge["rise"] == pytest.approx(0.9)
    assert worst == pytest.approx(0.9)


def test_silent_single_mode_fails():
    with pytest.raises(waveform.WaveformError):
        bounce.ratios({"rise": 0.1, "fall": 0.1}, {"rise": 0.0, "fall": 0.1})


def test_no_edge_fails():
    time = np.arange(0, 400e-9, 20e-12)
    with pytest.raises(waveform.WaveformError):
        bounce.peak_to_peak(time, np.zeros_like(time), np.array([]))


def test_inductor_mean_over_the_read_period():
    print("checking the mean inductor current, sign and window")
    time = np.arange(0.5e-6, 0.93e-6, 20e-12)
    current = np.where(time >= bounce.SETTLE, -0.050, -0.020)
    assert bounce.inductor_mean(time, current) == pytest.approx(0.050, rel=1e-3)


@pytest.mark.parametrize("inductor", [0.0480, 0.0520])
def test_search_outside_the_window_fails(tmp_path, inductor):
    print(f"checking that {1e3 * inductor:g} mA against a 50 mA load fails")
    path = write_case(tmp_path / "bounce_five_load.txt", 0.03, 0.06, inductor)
    with pytest.raises(waveform.WaveformError, match="did not converge"):
        bounce.case(path, bounce.COLUMNS, 0.05, "bounce_five_load")


def test_search_inside_the_window_passes(tmp_path):
    path = write_case(tmp_path / "bounce_five_load.txt", 0.03, 0.06, 0.0510)
    swings = bounce.case(path, bounce.COLUMNS, 0.05, "bounce_five_load")
    assert swings["fall"] == pytest.approx(0.06 * SWING, rel=0.1)


def test_unconverged_single_mode_fails_the_run(tmp_path, monkeypatch):
    print("checking that the bench exits non-zero when one mode's search did not converge")
    write_case(tmp_path / "bounce_five_load.txt", 0.03, 0.06, 0.050)
    write_case(tmp_path / "bounce_single_load.txt", 0.06, 0.10, 0.0460)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        waveform.run(bounce.main)
    assert stop.value.code == 1


def test_missing_mode_fails(tmp_path, monkeypatch):
    write_case(tmp_path / "bounce_five_load.txt", 0.03, 0.06, 0.050)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        bounce.main()


def test_missing_current_column_fails(tmp_path):
    path = write_case(tmp_path / "bounce_five_load.txt", 0.03, 0.06, 0.050,
                      columns=["time", "v(vss)", "v(pwm)", "v(lx)"])
    with pytest.raises(waveform.WaveformError):
        bounce.case(path, bounce.COLUMNS, 0.05, "bounce_five_load")


def test_printed_figures(tmp_path, monkeypatch, capsys):
    print("checking the printed names, millivolts and ratios")
    write_case(tmp_path / "bounce_five_load.txt", 0.03, 0.06, 0.050)
    write_case(tmp_path / "bounce_single_load.txt", 0.10, 0.08, 0.0505)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bounce.main()
    found = figures(capsys.readouterr().out)
    assert found["bounce_five_load_rise_mv"] == pytest.approx(30 * SWING, rel=0.1)
    assert found["bounce_single_load_fall_mv"] == pytest.approx(80 * SWING, rel=0.1)
    assert found["ratio_rise_pct"] == pytest.approx(30.0, abs=0.5)
    assert found["ratio_fall_pct"] == pytest.approx(75.0, abs=0.5)
    assert found["ratio_pct"] == pytest.approx(75.0, abs=0.5)
    assert "ratio_noload_pct" not in found


def test_noload_figures(tmp_path, monkeypatch, capsys):
    print("checking the no-load run, plain stage included, against a zero load")
    write_case(tmp_path / "bounce_five_noload.txt", 0.02, 0.03, 0.0005)
    write_case(tmp_path / "bounce_single_noload.txt", 0.04, 0.05, -0.0005)
    write_case(tmp_path / "plain_noload.txt", 0.05, 0.06, 0.0, columns=bounce.PLAIN_COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bounce.main("noload")
    found = figures(capsys.readouterr().out)
    assert found["ratio_noload_rise_pct"] == pytest.approx(50.0, abs=0.5)
    assert found["ratio_noload_pct"] == pytest.approx(60.0, abs=0.5)
    assert found["plain_noload_fall_mv"] == pytest.approx(60 * SWING, rel=0.1)
    assert "ratio_pct" not in found


def test_noload_search_outside_the_window_fails(tmp_path, monkeypatch):
    write_case(tmp_path / "bounce_five_noload.txt", 0.02, 0.03, 0.0)
    write_case(tmp_path / "bounce_single_noload.txt", 0.04, 0.05, 0.0)
    write_case(tmp_path / "plain_noload.txt", 0.05, 0.06, 0.002, columns=bounce.PLAIN_COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError, match="plain_noload"):
        bounce.main("noload")


def test_unknown_load_fails():
    with pytest.raises(waveform.WaveformError):
        bounce.main("half")
