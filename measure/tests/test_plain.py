import numpy as np
import pytest

from measure import bounce, plain, waveform
from measure.tests.test_bounce import SWING, figures, write_case


def write_pair(folder, five, stage, five_inductor=0.050, plain_inductor=0.050):
    """The plain bench's two waveform files: five-segment mode and the plain stage."""
    write_case(folder / "plain_five_load.txt", *five, five_inductor)
    write_case(folder / "plain_load.txt", *stage, plain_inductor, columns=bounce.PLAIN_COLUMNS)


def test_known_ratios_per_edge(tmp_path, monkeypatch, capsys):
    print("checking five-segment over plain stage, each edge on its own")
    write_pair(tmp_path, (0.06, 0.13), (0.13, 0.18))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    plain.main()
    found = figures(capsys.readouterr().out)
    assert found["plain_load_rise_mv"] == pytest.approx(130 * SWING, rel=0.1)
    assert found["plain_five_load_fall_mv"] == pytest.approx(130 * SWING, rel=0.1)
    assert found["ratio_plain_rise_pct"] == pytest.approx(100 * 6 / 13, abs=0.5)
    assert found["ratio_plain_fall_pct"] == pytest.approx(100 * 13 / 18, abs=0.5)


def test_edges_are_not_swapped(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, (0.09, 0.03), (0.10, 0.20))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    plain.main()
    found = figures(capsys.readouterr().out)
    assert found["ratio_plain_rise_pct"] == pytest.approx(90.0, abs=0.5)
    assert found["ratio_plain_fall_pct"] == pytest.approx(15.0, abs=0.5)


def test_starting_edges_are_skipped(tmp_path):
    print("checking that only edges after 0.83 us count")
    path = write_case(tmp_path / "plain_load.txt", 0.05, 0.05, 0.05, columns=bounce.PLAIN_COLUMNS)
    data = waveform.read(path, bounce.PLAIN_COLUMNS)
    data["v(p_vss)"][data["time"] < 0.83e-6] *= 10
    rows = np.column_stack([data[column] for column in bounce.PLAIN_COLUMNS])
    np.savetxt(path, rows, header=" ".join(bounce.PLAIN_COLUMNS), comments="")
    assert bounce.case(path, bounce.PLAIN_COLUMNS, 0.05, "plain_load")["rise"] < 0.1


@pytest.mark.parametrize("five_inductor, plain_inductor", [(0.0470, 0.050), (0.050, 0.0535)])
def test_unconverged_search_fails_the_run(tmp_path, monkeypatch, five_inductor, plain_inductor):
    print("checking that either stage outside the 1.5 mA window fails the run")
    write_pair(tmp_path, (0.06, 0.13), (0.13, 0.18), five_inductor, plain_inductor)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        waveform.run(plain.main)
    assert stop.value.code == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    print("checking that a missing waveform fails")
    write_case(tmp_path / "plain_five_load.txt", 0.06, 0.13, 0.05)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        plain.main()


def test_garbled_file_fails(tmp_path):
    print("checking that a truncated waveform fails")
    path = tmp_path / "plain_load.txt"
    path.write_text(" ".join(bounce.PLAIN_COLUMNS) + "\n0.5e-6 0 0 -0.05\n0.6e-6 0.01 -0.05\n0.7e-6 0 3 -0.05\n")
    with pytest.raises(waveform.WaveformError):
        bounce.case(str(path), bounce.PLAIN_COLUMNS, 0.05, "plain_load")


def test_run_ending_before_the_read_period_ends_fails(tmp_path):
    print("checking that a run ending before 0.93 us fails")
    time = np.arange(0.5e-6, 0.9e-6, 20e-12)
    pwm = np.where(np.mod(time - 0.5305e-6, 100e-9) < 40e-9, 3.0, 0.0)
    path = tmp_path / "plain_load.txt"
    rows = np.column_stack([time, np.zeros_like(time), pwm, np.full_like(time, -0.05)])
    np.savetxt(path, rows, header=" ".join(bounce.PLAIN_COLUMNS), comments="")
    with pytest.raises(waveform.WaveformError):
        bounce.case(str(path), bounce.PLAIN_COLUMNS, 0.05, "plain_load")


def test_silent_plain_stage_fails():
    with pytest.raises(waveform.WaveformError):
        bounce.ratios({"rise": 0.1, "fall": 0.1}, {"rise": 0.1, "fall": 0.0}, "plain-stage")
