"""Output voltage, its drift and the load-step undershoot from the steady bench."""

import numpy as np

from measure import waveform

WINDOW = (0.6e-6, 1.1e-6)
STEP_TIME = 1.1e-6
STEP_END = 2.5e-6


def level(time, vout, edges, start, stop):
    """Whole-period average over the window, and its slope from the two halves."""
    middle = (start + stop) / 2
    average = waveform.period_average(time, vout, edges, start, stop)
    first = waveform.period_average(time, vout, edges, start, middle)
    second = waveform.period_average(time, vout, edges, middle, stop)
    return average, (second - first) / ((stop - start) / 2)


def reaches(time, end, name):
    if time[-1] < end * (1 - 1e-6):
        raise waveform.WaveformError(f"the {name} run stops at {time[-1]:g} s, before {end:g} s")


def figures(step_run, high_run, lx_level):
    time, vout, lx = step_run
    reaches(time, STEP_END, "step")
    edges = waveform.crossings(time, lx, lx_level, rising=True)
    low, low_slope = level(time, vout, edges, *WINDOW)
    after = time >= STEP_TIME
    undershoot = low - vout[after].min()

    time, vout, lx = high_run
    reaches(time, WINDOW[1], "50 mA")
    edges = waveform.crossings(time, lx, lx_level, rising=True)
    high, high_slope = level(time, vout, edges, *WINDOW)
    first_edge, last_edge, count = waveform.whole_periods(edges, *WINDOW)
    return {
        "vout_low_v": low,
        "vout_high_v": high,
        "drift_low_mv_per_us": low_slope * 1e-3,
        "drift_high_mv_per_us": high_slope * 1e-3,
        "undershoot_mv": undershoot * 1e3,
        "fsw_mhz": count / (last_edge - first_edge) * 1e-6,
    }


def load(name):
    columns = ["time", "v(vout)", "v(lx)", "v(xb.vin)"]
    data = waveform.read(waveform.run_file(name), columns)
    return [data[column] for column in columns]


def main():
    step_time, step_vout, step_lx, step_vin = load("steady_step.txt")
    high_time, high_vout, high_lx, _ = load("steady_high.txt")
    lx_level = np.median(step_vin) / 2
    result = figures((step_time, step_vout, step_lx), (high_time, high_vout, high_lx), lx_level)

    # print each output with its drift beside it
    print(f"vout_v = {result['vout_low_v']:.5f}")
    print(f"vout_drift_mv_per_us = {abs(result['drift_low_mv_per_us']):.4f}")
    print(f"vout_v = {result['vout_high_v']:.5f}")
    print(f"vout_drift_mv_per_us = {abs(result['drift_high_mv_per_us']):.4f}")
    for name in ("vout_low_v", "vout_high_v", "drift_low_mv_per_us", "drift_high_mv_per_us", "undershoot_mv", "fsw_mhz"):
        print(f"{name} = {result[name]:.5g}")


if __name__ == "__main__":
    waveform.run(main)
