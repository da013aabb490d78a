import numpy as np
import pytest

from measure import startup, waveform


def edges_with_slow_start(slow_until):
    """Rising edges at 120 ns until slow_until, then at 100 ns up to the end of the run."""
    slow = np.arange(100.01e-6, slow_until, 120e-9)
    fast = np.arange(slow[-1] + 100e-9, 106.6e-6, 100e-9)
    return np.concatenate((slow, fast))


def test_clock_settles_at_the_end_of_the_last_long_period():
    edges = edges_with_slow_start(102.3e-6)
    settle, period = startup.clock_settle(edges)
    assert period == pytest.approx(100e-9, rel=1e-6)
    # the last 120 ns period ends at 102.29 us
    assert settle == pytest.approx(2.3e-6, abs=1e-12)


def test_settled_clock_reads_zero():
    edges = np.arange(100.02e-6, 106.6e-6, 100e-9)
    assert startup.clock_settle(edges)[0] == 0


def test_late_first_edge_counts():
    edges = np.arange(101.03e-6, 106.6e-6, 100e-9)
    assert startup.clock_settle(edges)[0] == pytest.approx(1.1e-6, abs=1e-12)


def test_dead_clock_fails():
    with pytest.raises(waveform.WaveformError):
        startup.clock_settle(np.array([100.5e-6]))


def test_current_settles_where_it_enters_the_band():
    time = np.linspace(99e-6, 106.6e-6, 76001)
    # 10 uA final, 30% low until 103.05 us
    current = np.where(time < 103.05e-6, 7e-6, 10e-6)
    settle, final = startup.current_settle(time, current)
    assert final == pytest.approx(10e-6, rel=1e-6)
    # the last window still touching the low part starts at 103.0 us
    assert settle == pytest.approx(3.1e-6, abs=1e-12)


def test_current_sign_does_not_matter():
    time = np.linspace(99e-6, 106.6e-6, 76001)
    current = np.where(time < 101.55e-6, -5e-6, -10e-6)
    assert startup.current_settle(time, current)[0] == pytest.approx(1.6e-6, abs=1e-12)


def test_zero_current_fails():
    time = np.linspace(99e-6, 106.6e-6, 1001)
    with pytest.raises(waveform.WaveformError):
        startup.current_settle(time, np.zeros_like(time))


def test_rounding_is_up():
    assert startup.round_up(0.21e-6) == pytest.approx(0.3e-6)
    assert startup.round_up(0.3e-6) == pytest.approx(0.3e-6)
    assert startup.round_up(-1e-9) == 0


def test_clock_without_edges_after_the_ramp_fails():
    with pytest.raises(waveform.WaveformError):
        startup.clock_settle(np.arange(90e-6, 99.9e-6, 100e-9), final=(95e-6, 99e-6))
