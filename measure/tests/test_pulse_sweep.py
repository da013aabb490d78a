import numpy as np
import pytest

from measure import pulse_sweep, waveform

VDD = 3.3


def synthetic(dead_rise=1.0e-9, dead_fall=1.5e-9, swallow_below=1e-9, high_segments=5):
    time = np.arange(100e-9, 2000e-9, 10e-12)
    pwm = np.zeros_like(time)
    high_on = np.zeros_like(time, dtype=bool)
    widths = pulse_sweep.WIDTHS_NS + [pulse_sweep.CLOSING_NS]
    for index, width in enumerate(widths):
        start = pulse_sweep.FIRST + pulse_sweep.PERIOD * index
        pwm[(time >= start) & (time < start + width * 1e-9)] = VDD
        if width * 1e-9 >= swallow_below:
            high_on |= (time >= start + 2e-9) & (time < start + width * 1e-9 + 2e-9)
    low_off = np.zeros_like(time, dtype=bool)
    rise = np.nonzero(np.diff(high_on.astype(int)) > 0)[0]
    fall = np.nonzero(np.diff(high_on.astype(int)) < 0)[0]
    for first, last in zip(rise, fall):
        low_off |= (time >= time[first] - dead_rise) & (time < time[last] + dead_fall)
    data = {"time": time, "v(pwm)": pwm, "v(s_lx)": np.where(high_on, VDD, -0.5)}
    for number, name in enumerate(pulse_sweep.HIGH):
        data[name] = np.where(high_on & (number < high_segments), 0.0, VDD)
    for name in pulse_sweep.LOW:
        data[name] = np.where(low_off, 0.0, VDD)
    return data


def test_clean_sweep():
    figures = pulse_sweep.sweep(synthetic(), VDD)
    assert figures["min_dead_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["overlap_ns"] == 0
    assert figures["partial_pulses"] == 0
    assert figures["high_segments_w0p5"] == 0
    assert figures["high_segments_w1"] == 5
    assert figures["high_on_ns_w10"] == pytest.approx(10.0, abs=0.02)
    assert figures["lx_high_ns_w10"] == pytest.approx(10.0, abs=0.02)
    assert figures["pwm_ns_w99p5"] == pytest.approx(99.5, abs=0.02)
    assert figures["low_segments_w99p5"] == 0
    assert figures["low_segments_w90"] == 5


def test_shorter_edge_wins():
    figures = pulse_sweep.sweep(synthetic(dead_rise=1.5e-9, dead_fall=0.8e-9), VDD)
    assert figures["min_dead_ns"] == pytest.approx(0.8, abs=0.02)


def test_overlap_is_negative():
    figures = pulse_sweep.sweep(synthetic(dead_rise=-0.3e-9), VDD)
    assert figures["min_dead_ns"] == pytest.approx(-0.3, abs=0.02)
    assert figures["overlap_ns"] > 0.2 * 16


def test_partial_pulse_counted():
    figures = pulse_sweep.sweep(synthetic(high_segments=3), VDD)
    assert figures["partial_pulses"] > 0


def test_short_waveform_fails():
    data = synthetic()
    short = {name: values[:20000] for name, values in data.items()}
    with pytest.raises(waveform.WaveformError):
        pulse_sweep.sweep(short, VDD)
