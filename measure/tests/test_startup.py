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


def fast_run(settle_pp, settle_np):
    """A 7.5 us run whose bias probes reach their final value at the given times."""
    time = np.linspace(0, 7.5e-6, 7501)
    clock = np.where((time % 100e-9) < 50e-9, 1.2, 0.0)
    saw = 0.44 + 0.33 * (time % 100e-9) / 100e-9
    return {
        "time": time,
        "v(clk)": clock,
        "v(vsaw)": saw,
        "i(vpp)": np.where(time < settle_pp, 5e-6, 10e-6),
        "i(vnp)": np.where(time < settle_np, -5e-6, -10e-6),
        "startup": np.full_like(time, 5e-12),
    }


@pytest.mark.parametrize("settle_pp, settle_np", [(2.05e-6, 3.05e-6), (3.05e-6, 2.05e-6)])
def test_later_bias_line_sets_the_settling(settle_pp, settle_np):
    figures = startup.ramp_figures(fast_run(settle_pp, settle_np), 1e-6, (6.5e-6, 7.5e-6))
    # the later line reaches 10 uA at 3.05 us, the last window touching the low part starts at 3.0 us
    assert figures["bias"] == pytest.approx(2.1e-6, abs=1e-12)
    assert figures["saw"] == 0
    assert figures["period"] == pytest.approx(100e-9, rel=1e-6)
    assert figures["bottom"] == pytest.approx(0.44, abs=1e-3)
    assert figures["top"] == pytest.approx(0.77, abs=5e-3)


def run_figures(saw, bias, branch, bottom, top, period):
    return {"saw": saw, "bias": bias, "branch": branch, "bottom": bottom, "top": top, "period": period, "unit": 10e-6}


EARLY = run_figures(0.2e-6, 0.3e-6, 4e-12, 0.44, 0.77, 100e-9)
LATE = run_figures(1.5e-6, 2.5e-6, 9e-12, 0.42, 0.79, 125e-9)


@pytest.mark.parametrize("fast, slow", [(EARLY, LATE), (LATE, EARLY)])
def test_summary_takes_the_worse_run(fast, slow):
    figures = startup.summary(fast, slow)
    assert figures["saw_settle_us"] == pytest.approx(1.5)
    assert figures["bias_settle_us"] == pytest.approx(2.5)
    assert figures["startup_current_ua"] == pytest.approx(9e-6)
    assert figures["saw_bottom_v"] == pytest.approx(0.42)
    assert figures["saw_top_v"] == pytest.approx(0.79)


def test_frequency_comes_from_the_slow_ramp():
    figures = startup.summary(EARLY, LATE)
    assert figures["fsw_untrimmed_mhz"] == pytest.approx(8.0)
    assert figures["fsw_fast_ramp_mhz"] == pytest.approx(10.0)


def test_flat_clock_fails():
    data = fast_run(2e-6, 2e-6)
    data["v(clk)"] = np.full_like(data["time"], 1.2)
    with pytest.raises(waveform.WaveformError):
        startup.ramp_figures(data, 1e-6, (6.5e-6, 7.5e-6))
