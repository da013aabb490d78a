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
