"""Switching, dead time and overlap with vref or avin absent."""

import os

import numpy as np

from measure import waveform

CASES = ("normal", "vref", "avin")
ABSENT = ("vref", "avin")
PERIOD = 100e-9
FIRST_PULSE = 500e-9
MEASURED = (600e-9, 1000e-9)
THRESHOLD = 0.6
HIGH = [f"v(xstage.gp{index})" for index in range(1, 5)] + ["v(gp5)"]
LOW = [f"v(xstage.gn{index})" for index in range(1, 5)] + ["v(gn5)"]


def crossing(time, signal, level, rising, start, stop):
    """First crossing of the level inside the window, or None."""
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise waveform.WaveformError(f"no samples between {start:g} and {stop:g} s")
    found = waveform.crossings(time[inside], signal[inside], level, rising)
    return found[0] if len(found) else None


def edge_times(time, gates, level, rising, start, stop, which):
    """Crossing time of each gate in the window; the last or first of them."""
    times = [crossing(time, gate, level, rising, start, stop) for gate in gates]
    if any(value is None for value in times):
        missing = [str(index + 1) for index, value in enumerate(times) if value is None]
        raise waveform.WaveformError(f"gates {', '.join(missing)} do not cross {level:.2f} V between {start:g} and {stop:g} s")
    return max(times) if which == "last" else min(times)


def dead_times(time, high, low, vdd, window=MEASURED, width=None):
    """Dead time of every edge whose PWM pulse starts inside the window, rising then falling, in s."""
    if width is None:
        width = 120e-9 / vdd
    high_level = vdd - THRESHOLD
    result = []
    start = FIRST_PULSE + PERIOD * np.ceil((window[0] - FIRST_PULSE) / PERIOD - 1e-6)
    while start + PERIOD <= window[1] + 1e-12:
        fall = start + width
        low_off = edge_times(time, low, THRESHOLD, False, start, fall, "last")
        high_on = edge_times(time, high, high_level, False, start, fall, "first")
        high_off = edge_times(time, high, high_level, True, fall, start + PERIOD, "last")
        low_on = edge_times(time, low, THRESHOLD, True, fall, start + PERIOD, "first")
        result += [high_on - low_off, low_on - high_off]
        start += PERIOD
    if not result:
        raise waveform.WaveformError("no whole PWM period in the measured window")
    return np.array(result)


def pulses(time, high, vdd, window=MEASURED):
    """High-side turn-ons inside the window, counted where the lowest gate falls through the threshold."""
    lowest = np.min(np.vstack(high), axis=0)
    inside = (time >= window[0]) & (time < window[1])
    return len(waveform.crossings(time[inside], lowest[inside], vdd - THRESHOLD, rising=False))


def overlap(time, high, low, vdd, window=MEASURED):
    """Time in which a high-side and a low-side gate are both past their thresholds."""
    both = (np.min(np.vstack(high), axis=0) < vdd - THRESHOLD) & (np.max(np.vstack(low), axis=0) > THRESHOLD)
    return waveform.integral(time, both.astype(float), *window)


def shortest(dead):
    """Shortest dead time over the cases with vref or avin absent."""
    missing = [case for case in ABSENT if case not in dead]
    if missing:
        raise waveform.WaveformError(f"no dead times for the {', '.join(missing)} case")
    return min(dead[case].min() for case in ABSENT)


def supply_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise waveform.WaveformError("SIGNOFF_VDD is not set")
    return float(value)


def main():
    vdd = supply_vdd()
    columns = ["time"] + HIGH + LOW + ["i(vsense)", "v(xstage.vbn)"]
    expected = int(round((MEASURED[1] - MEASURED[0]) / PERIOD))
    dead = {}
    for case in CASES:
        print(f"measuring the {case} case")
        data = waveform.read(waveform.run_file(f"sequencing_{case}.txt"), columns)
        time = data["time"]
        high = [data[name] for name in HIGH]
        low = [data[name] for name in LOW]
        dead[case] = dead_times(time, high, low, vdd)
        inside = (time >= MEASURED[0]) & (time <= MEASURED[1])

        # the sense source's current flows from the die's vin into the stage
        print(f"pulses_{case} = {pulses(time, high, vdd)}")
        print(f"dead_{case}_ns = {1e9 * dead[case].min():.4f}")
        print(f"dead_rise_{case}_ns = {1e9 * dead[case][0::2].min():.4f}")
        print(f"dead_fall_{case}_ns = {1e9 * dead[case][1::2].min():.4f}")
        print(f"overlap_{case}_ns = {1e9 * overlap(time, high, low, vdd):.4f}")
        print(f"vin_peak_{case}_ma = {1e3 * data['i(vsense)'][inside].max():.2f}")
        print(f"vbn_{case}_v = {data['v(xstage.vbn)'][inside].max():.4f}")

    print(f"pulses_expected = {expected}")
    print(f"min_dead_ns = {1e9 * shortest(dead):.4f}")


if __name__ == "__main__":
    waveform.run(main)
