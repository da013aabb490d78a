"""Ground bounce ratio, five-segment over single-segment mode, edge by edge."""

import numpy as np

from measure import waveform

WINDOW = 20e-9
SETTLE = 0.83e-6
MODES = ("five", "single")
LOADS = ("load", "noload")


def peak_to_peak(time, ground, edges):
    """Largest peak-to-peak ground within the window after any of the edges."""
    worst = None
    for edge in edges:
        inside = (time >= edge) & (time <= edge + WINDOW)
        if np.count_nonzero(inside) < 2:
            raise waveform.WaveformError(f"no samples within {WINDOW:g} s of the edge at {edge:g} s")
        swing = ground[inside].max() - ground[inside].min()
        worst = swing if worst is None else max(worst, swing)
    if worst is None:
        raise waveform.WaveformError("no edge after the settling time")
    return worst


def edge_swings(time, ground, pwm, settle=SETTLE):
    """Peak-to-peak ground after rising and after falling PWM edges from the fourth period on."""
    level = (pwm.max() + pwm.min()) / 2
    rising = waveform.crossings(time, pwm, level, rising=True)
    falling = waveform.crossings(time, pwm, level, rising=False)
    return {
        "rise": peak_to_peak(time, ground, rising[rising > settle]),
        "fall": peak_to_peak(time, ground, falling[falling > settle]),
    }


def ratios(five, single):
    """Ratio per edge, and the larger of the two as the figure."""
    per_edge = {}
    for edge in ("rise", "fall"):
        if single[edge] <= 0:
            raise waveform.WaveformError(f"single-segment {edge} bounce is {single[edge]:g} V")
        per_edge[edge] = five[edge] / single[edge]
    return per_edge, max(per_edge.values())


def main():
    swings = {}
    for load in LOADS:
        for mode in MODES:
            data = waveform.read(waveform.run_file(f"bounce_{mode}_{load}.txt"), ["time", "v(vss)", "v(pwm)"])
            swings[mode, load] = edge_swings(data["time"], data["v(vss)"], data["v(pwm)"])
            for edge in ("rise", "fall"):
                print(f"bounce_{mode}_{load}_{edge}_mv = {1e3 * swings[mode, load][edge]:.2f}")
    for load in LOADS:
        per_edge, worst = ratios(swings["five", load], swings["single", load])
        suffix = "" if load == "load" else "_noload"
        for edge in ("rise", "fall"):
            print(f"ratio{suffix}_{edge}_pct = {100 * per_edge[edge]:.1f}")
        print(f"ratio{suffix}_pct = {100 * worst:.1f}")


if __name__ == "__main__":
    waveform.run(main)
