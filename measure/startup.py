"""Bias and sawtooth settling after a supply ramp."""

import math

import numpy as np

from measure import waveform

# run file, end of the supply ramp and final window of each run
RUNS = {
    "fast": ("startup_fast.txt", 1e-6, (6.5e-6, 7.5e-6)),
    "slow": ("startup_slow.txt", 100e-6, (105.5e-6, 106.5e-6)),
}
RAMP_END = RUNS["slow"][1]
FINAL = RUNS["slow"][2]
STEP = 0.1e-6
AVERAGE = 0.2e-6
TOLERANCE = 0.05
COLUMNS = ["time", "v(clk)", "v(vsaw)", "i(vpp)", "i(vnp)", "startup"]


def round_up(delay):
    """Delay after the ramp, rounded up to the step."""
    return max(0.0, math.ceil(delay / STEP - 1e-6)) * STEP


def clock_settle(edges, ramp_end=RAMP_END, final=FINAL):
    """Time after the ramp from which every period lies within 5% of the final one."""
    last = edges[(edges >= final[0]) & (edges <= final[1])]
    if len(last) < 3:
        raise waveform.WaveformError(f"{len(last)} clock edges in the final window")
    period = (last[-1] - last[0]) / (len(last) - 1)
    after = edges[edges >= ramp_end]
    if len(after) < 2:
        raise waveform.WaveformError(f"{len(after)} clock edges after the ramp")
    unsettled = ramp_end
    if after[0] - ramp_end > 1.5 * period:
        unsettled = after[0]
    for start, stop in zip(after[:-1], after[1:]):
        if abs((stop - start) / period - 1) > TOLERANCE:
            unsettled = stop
    return round_up(unsettled - ramp_end), period


def current_settle(time, current, ramp_end=RAMP_END, final=FINAL):
    """Time after the ramp from which the current, over two periods, lies within 5% of its final value."""
    target = waveform.integral(time, current, *final) / (final[1] - final[0])
    if target == 0:
        raise waveform.WaveformError("final bias current is zero")
    unsettled = ramp_end
    count = int(round((final[1] - AVERAGE - ramp_end) / STEP)) + 1
    for index in range(count):
        start = min(ramp_end + index * STEP, final[1] - AVERAGE)
        value = waveform.integral(time, current, start, start + AVERAGE) / AVERAGE
        if abs(value / target - 1) > TOLERANCE:
            unsettled = start + STEP
    return round_up(unsettled - ramp_end), target


def window(time, signal, final=FINAL):
    inside = (time >= final[0]) & (time <= final[1])
    if np.count_nonzero(inside) < 2:
        raise waveform.WaveformError("no samples in the final window")
    return signal[inside]


def ramp_figures(data, ramp_end, final):
    """Settling and final figures of one run."""
    time = data["time"]
    clock = data["v(clk)"]
    if clock.max() - clock.min() < 0.5:
        raise waveform.WaveformError(f"saw_clk swings only {clock.max() - clock.min():.3f} V")
    edges = waveform.crossings(time, clock, (clock.max() + clock.min()) / 2, rising=True)
    saw, period = clock_settle(edges, ramp_end, final)
    bias = max(current_settle(time, data[probe], ramp_end, final)[0] for probe in ("i(vpp)", "i(vnp)"))
    ramp_wave = window(time, data["v(vsaw)"], final)
    return {
        "saw": saw,
        "bias": bias,
        "period": period,
        "branch": window(time, data["startup"], final).mean(),
        "bottom": ramp_wave.min(),
        "top": ramp_wave.max(),
        "unit": window(time, data["i(vpp)"], final).mean(),
    }


def summary(fast, slow):
    """Worst settling, branch current and ramp extremes over both runs; frequency and unit current of the slow run."""
    both = (fast, slow)
    return {
        "bias_settle_us": 1e6 * max(run["bias"] for run in both),
        "saw_settle_us": 1e6 * max(run["saw"] for run in both),
        "startup_current_ua": 1e6 * max(run["branch"] for run in both),
        "saw_bottom_v": min(run["bottom"] for run in both),
        "saw_top_v": max(run["top"] for run in both),
        "fsw_untrimmed_mhz": 1e-6 / slow["period"],
        "fsw_fast_ramp_mhz": 1e-6 / fast["period"],
        "bias_unit_ua": 1e6 * slow["unit"],
    }


FORMATS = {
    "bias_settle_us": "{:.2f}",
    "saw_settle_us": "{:.2f}",
    "startup_current_ua": "{:.4g}",
    "saw_bottom_v": "{:.4f}",
    "saw_top_v": "{:.4f}",
    "fsw_untrimmed_mhz": "{:.4f}",
    "fsw_fast_ramp_mhz": "{:.4f}",
    "bias_unit_ua": "{:.3f}",
}


def main():
    runs = {}
    for name, (path, ramp_end, final) in RUNS.items():
        data = waveform.read(waveform.run_file(path), COLUMNS)
        runs[name] = ramp_figures(data, ramp_end, final)
    for key, value in summary(runs["fast"], runs["slow"]).items():
        print(f"{key} = {FORMATS[key].format(value)}")


if __name__ == "__main__":
    waveform.run(main)
