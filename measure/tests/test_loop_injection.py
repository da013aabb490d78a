import numpy as np
import pytest

from measure import loop_injection, waveform


def signals(gain, frequency=1e6, stop=6e-6, drift=0.5e3):
    time = np.sort(np.concatenate((np.linspace(0, stop, 24001), np.random.default_rng(1).uniform(0, stop, 3000))))
    sense = 1.2 + 2e-3 * np.sin(2 * np.pi * frequency * time) + 1e-3 * np.sin(2 * np.pi * 8.27e6 * time)
    output_tone = -gain * 2e-3 * np.exp(2j * np.pi * frequency * time)
    output = 1.2 + output_tone.imag + drift * 1e-3 * time * 1e6 * 1e-3
    sense = sense + drift * 1e-3 * time * 1e6 * 1e-3
    return time, output, sense


@pytest.mark.parametrize("gain", [2 * np.exp(-1j * np.radians(120)), 0.5 * np.exp(-1j * np.radians(150))])
def test_gain_and_phase(gain):
    time, output, sense = signals(gain)
    measured, start, stop = loop_injection.loop_gain(time, output, sense, 1e6)
    assert abs(measured) == pytest.approx(abs(gain), rel=2e-3)
    assert np.degrees(np.angle(measured)) == pytest.approx(np.degrees(np.angle(gain)), abs=0.2)
    assert (start, stop) == pytest.approx((2e-6, 6e-6))


def test_margin_from_phase():
    assert loop_injection.phase_margin(np.exp(-1j * np.radians(120))) == pytest.approx(60)
    assert loop_injection.phase_margin(np.exp(-1j * np.radians(200))) == pytest.approx(-20)


def test_whole_periods_at_odd_frequency():
    time, output, sense = signals(0.8 * np.exp(-1j * np.radians(130)), frequency=0.75e6)
    measured, start, stop = loop_injection.loop_gain(time, output, sense, 0.75e6)
    assert (stop - start) * 0.75e6 == pytest.approx(3)
    assert abs(measured) == pytest.approx(0.8, rel=2e-3)


def test_short_waveform_fails():
    time, output, sense = signals(1.0, stop=1e-6)
    with pytest.raises(waveform.WaveformError):
        loop_injection.loop_gain(time, output, sense, 1e6)


def test_no_injection_fails():
    time, output, sense = signals(1.0)
    with pytest.raises(waveform.WaveformError):
        loop_injection.loop_gain(time, output, np.full_like(sense, 1.2), 1e6)
