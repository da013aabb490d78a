import pytest

from measure import loop_crossover, waveform


def test_interpolates_in_log_frequency():
    points = [(1000, -6.0, 40.0), (500, 6.0, 60.0), (2000, -12.0, 30.0)]
    frequency, margin = loop_crossover.crossover(points)
    assert frequency == pytest.approx(707.1, rel=1e-3)
    assert margin == pytest.approx(50.0)


def test_unequal_steps_in_both_orders():
    rising = loop_crossover.crossover([(500, 3.0, 70.0), (750, -1.0, 50.0)])
    falling = loop_crossover.crossover([(750, -1.0, 50.0), (500, 3.0, 70.0)])
    assert rising == falling
    assert rising[1] == pytest.approx(55.0)


def test_no_crossing_fails():
    with pytest.raises(waveform.WaveformError):
        loop_crossover.crossover([(500, 3.0, 70.0), (750, 1.0, 50.0)])


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("injection_khz = 500.0\nloop_gain_db = 4.5\n")
    with pytest.raises(waveform.WaveformError):
        loop_crossover.read_run(str(path))


def write_run(folder, name, gain, margin, khz):
    run = folder / "spec" / "loop_injection" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"injection_khz = {khz}\nloop_gain_db = {gain}\nphase_margin_deg = {margin}\n")
    return run


def test_reads_runs_of_a_folder(tmp_path, capsys):
    write_run(tmp_path, "tt_finj_500000", 3.0, 70.0, 500)
    write_run(tmp_path, "tt_finj_750000", -1.0, 50.0, 750)
    loop_crossover.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "tt.phase_margin_deg = 55.0" in printed


def test_run_without_figures_fails(tmp_path):
    write_run(tmp_path, "tt_finj_500000", 3.0, 70.0, 500)
    write_run(tmp_path, "tt_finj_750000", -1.0, 50.0, 750)
    (tmp_path / "spec" / "loop_injection" / "tt_finj_1000000").mkdir()
    with pytest.raises(waveform.WaveformError):
        loop_crossover.main([str(tmp_path)])
