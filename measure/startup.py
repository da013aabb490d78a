"""Bias and sawtooth settling after a supply ramp."""

import math

import numpy as np

from measure import waveform

RAMP_END = 100e-6
FINAL = (105.5e-6, 106.5e-6)
STEP = 0.1e-6
AVERAGE = 0.2e-6
TOLERANCE = 0.05
RAMPS = ("f", "s")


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


def main():
    columns = ["time"]
    for ramp in RAMPS:
        columns += [f"v(clk_{ramp})", f"v(vsaw_{ramp})", f"i(vpp_{ramp})", f"i(vnp_{ramp})", f"startup_{ramp}"]
    data = waveform.read(waveform.run_file("startup.txt"), columns)
    time = data["time"]

    saw, bias, periods, branch, bottom, top = [], [], {}, [], [], []
    for ramp in RAMPS:
        clock = data[f"v(clk_{ramp})"]
        if clock.max() - clock.min() < 0.5:
            raise waveform.WaveformError(f"saw_clk of the {ramp} ramp swings only {clock.max() - clock.min():.3f} V")
        edges = waveform.crossings(time, clock, (clock.max() + clock.min()) / 2, rising=True)
        settle, periods[ramp] = clock_settle(edges)
        saw.append(settle)
        for probe in ("vpp", "vnp"):
            bias.append(current_settle(time, data[f"i({probe}_{ramp})"])[0])
        branch.append(window(time, data[f"startup_{ramp}"]).mean())
        ramp_wave = window(time, data[f"v(vsaw_{ramp})"])
        bottom.append(ramp_wave.min())
        top.append(ramp_wave.max())

    print(f"bias_settle_us = {1e6 * max(bias):.2f}")
    print(f"saw_settle_us = {1e6 * max(saw):.2f}")
    print(f"startup_current_ua = {1e6 * max(branch):.4g}")
    print(f"saw_bottom_v = {min(bottom):.4f}")
    print(f"saw_top_v = {max(top):.4f}")
    print(f"fsw_untrimmed_mhz = {1e-6 / periods['s']:.4f}")
    print(f"fsw_fast_ramp_mhz = {1e-6 / periods['f']:.4f}")
    print(f"bias_unit_ua = {1e6 * window(time, data['i(vpp_s)']).mean():.3f}")


if __name__ == "__main__":
    waveform.run(main)
