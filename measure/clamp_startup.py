"""Clamp reference current after a supply ramp."""

import numpy as np

from measure import waveform

RAMP_END = 100e-6
FINAL = (102e-6, 103e-6)
TOLERANCE = 0.05
RAMPS = ("f", "s")


def settle(time, current, ramp_end=RAMP_END, final=FINAL):
    """Time after the ramp from which the current stays within 5% of its final value, and that value."""
    target = waveform.integral(time, current, *final) / (final[1] - final[0])
    if target <= 0:
        raise waveform.WaveformError(f"final current is {target:.3g} A, the reference did not start")
    after = time >= ramp_end
    if np.count_nonzero(after) < 2 or time[0] > ramp_end:
        raise waveform.WaveformError("no samples after the ramp")
    band = np.abs(current / target - 1) > TOLERANCE
    outside = np.nonzero(band & after)[0]
    if len(outside) == 0:
        return 0.0, target
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > final[0]:
        raise waveform.WaveformError("the current leaves the 5% band inside the final window")

    # interpolate the band edge after the last sample outside
    edge = target * (1 + TOLERANCE * np.sign(current[last] - target))
    t0, t1 = time[last], time[last + 1]
    y0, y1 = current[last], current[last + 1]
    crossing = t0 + (edge - y0) * (t1 - t0) / (y1 - y0)
    return max(0.0, crossing - ramp_end), target


def main():
    columns = ["time", "i(vprobe_f)", "i(vprobe_s)", "v(xstage_f.xref.rtop)", "v(xstage_s.xref.rtop)"]
    data = waveform.read(waveform.run_file("clamp_startup.txt"), columns)
    time = data["time"]

    # the source current enters the probe drain, so it is positive
    results = {}
    for ramp in RAMPS:
        print(f"settling the {'fast' if ramp == 'f' else 'slow'} ramp")
        results[ramp] = settle(time, data[f"i(vprobe_{ramp})"])
    rtop = data["v(xstage_s.xref.rtop)"][(time >= FINAL[0]) & (time <= FINAL[1])]

    print(f"settle_fast_us = {1e6 * results['f'][0]:.4f}")
    print(f"settle_slow_us = {1e6 * results['s'][0]:.4f}")
    print(f"settle_us = {1e6 * max(result[0] for result in results.values()):.4f}")
    print(f"vbn_current_ua = {1e6 * results['s'][1]:.2f}")
    print(f"vbn_current_fast_ua = {1e6 * results['f'][1]:.2f}")
    print(f"rtop_v = {rtop.mean():.4f}")


if __name__ == "__main__":
    waveform.run(main)
