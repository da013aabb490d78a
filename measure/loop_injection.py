"""Converter loop gain at one injection frequency."""

import os

import numpy as np

from measure import waveform

WINDOW = 4.0e-6
POINTS_PER_PERIOD = 2000


def tone(time, signal, frequency, start, stop):
    """Complex amplitude at the frequency over whole periods, fitted together with a drift."""
    if not time[0] <= start < stop <= time[-1]:
        raise waveform.WaveformError(f"window {start:g} to {stop:g} s lies outside the waveform")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise waveform.WaveformError(f"the window holds {periods:g} periods, not a whole number")
    count = int(round(periods)) * POINTS_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    values = np.interp(grid, time, signal)

    # fit offset, drift and the tone together
    # A detrend ahead of the Fourier sum would take part of the tone with it, because a sine
    # over a few whole periods correlates with a ramp.
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack((np.ones(count), (grid - start) / (stop - start), np.cos(phase), np.sin(phase)))

    # weight by a Hann window, so the switching ripple leaks little into the tone
    weight = np.sqrt(0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count))
    coefficients = np.linalg.lstsq(basis * weight[:, None], values * weight, rcond=None)[0]
    return coefficients[2] - 1j * coefficients[3]


def loop_gain(time, output, sense, frequency, window=WINDOW):
    """T = -V(output)/V(sense) over the last whole injection periods of the run."""
    periods = int(np.floor(window * frequency + 1e-9))
    if periods < 1:
        raise waveform.WaveformError(f"{frequency:g} Hz has no whole period in {window:g} s")
    stop = time[-1]
    start = stop - periods / frequency
    x = tone(time, sense, frequency, start, stop)
    y = tone(time, output, frequency, start, stop)
    if abs(x) < 1e-6:
        raise waveform.WaveformError("no injection seen at sense")
    return -y / x, start, stop


def phase_margin(gain):
    """180 degrees plus the phase of T, folded into (-180, 180]."""
    margin = 180 + np.degrees(np.angle(gain))
    while margin > 180:
        margin -= 360
    while margin <= -180:
        margin += 360
    return margin


def main():
    value = os.environ.get("SIGNOFF_FINJ")
    if not value:
        raise waveform.WaveformError("SIGNOFF_FINJ is not set")
    frequency = float(value)
    columns = ["time", "v(vout)", "v(sense)", "v(xb.xk.verr)"]
    data = waveform.read(waveform.run_file("injection.txt"), columns)
    time = data["time"]
    gain, start, stop = loop_gain(time, data["v(vout)"], data["v(sense)"], frequency)

    # operating point over the window
    inside = (time >= start) & (time <= stop)
    slope = np.polyfit(time[inside], data["v(vout)"][inside], 1)[0]
    verr = data["v(xb.xk.verr)"][inside]
    print(f"injection_khz = {frequency / 1e3:.1f}")
    print(f"window_start_us = {start * 1e6:.3f}")
    print(f"loop_gain_db = {20 * np.log10(abs(gain)):.3f}")
    print(f"loop_phase_deg = {np.degrees(np.angle(gain)):.2f}")
    print(f"phase_margin_deg = {phase_margin(gain):.2f}")
    print(f"vout_mean_v = {np.mean(data['v(vout)'][inside]):.4f}")
    print(f"vout_drift_mv_per_us = {slope * 1e-3:.4f}")
    print(f"verr_low_v = {verr.min():.4f}")
    print(f"verr_high_v = {verr.max():.4f}")


if __name__ == "__main__":
    waveform.run(main)
