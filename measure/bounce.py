"""Ground bounce ratio, five-segment over single-segment mode, edge by edge."""

import sys

import numpy as np

from measure import waveform

WINDOW = 20e-9
SETTLE = 0.83e-6
PERIOD = 100e-9
HOLD = 1.5e-3
MODES = ("five", "single")
LOADS = {"load": 0.05, "noload": 0.0}
COLUMNS = ["time", "v(vss)", "v(pwm)", "i(b.xboard.bpre)"]
PLAIN_COLUMNS = ["time", "v(p_vss)", "v(p_pwm)", "i(b.xpboard.bpre)"]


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


def inductor_mean(time, current, settle=SETTLE):
    """Mean inductor current over the read period; the precharge source carries it as negative."""
    return -waveform.integral(time, current, settle, settle + PERIOD) / PERIOD


def check_hold(mean, load, name):
    """Fail a case whose pulse-width search left the inductor outside the window around the load."""
    if not abs(mean - load) <= HOLD:
        raise waveform.WaveformError(
            f"{name}: mean inductor current {1e3 * mean:.2f} mA over the read period, more than "
            f"{1e3 * HOLD:g} mA from the {1e3 * load:g} mA load: the pulse-width search did not converge")


def case(path, columns, load, name):
    """Edge swings of one case, once its inductor current is known to hold the load."""
    data = waveform.read(path, columns)
    time, ground, pwm, current = (data[column] for column in columns)
    check_hold(inductor_mean(time, current), load, name)
    return edge_swings(time, ground, pwm)


def ratios(five, reference, name="single-segment"):
    """Five-segment swing over the reference's per edge, and the larger of the two as the figure."""
    per_edge = {}
    for edge in ("rise", "fall"):
        if reference[edge] <= 0:
            raise waveform.WaveformError(f"{name} {edge} bounce is {reference[edge]:g} V")
        per_edge[edge] = five[edge] / reference[edge]
    return per_edge, max(per_edge.values())


def main(load="load"):
    if load not in LOADS:
        raise waveform.WaveformError(f"unknown load {load}; expected one of {', '.join(LOADS)}")
    swings = {}
    for mode in MODES:
        name = f"bounce_{mode}_{load}"
        swings[mode] = case(waveform.run_file(f"{name}.txt"), COLUMNS, LOADS[load], name)
        for edge in ("rise", "fall"):
            print(f"{name}_{edge}_mv = {1e3 * swings[mode][edge]:.2f}")
    per_edge, worst = ratios(swings["five"], swings["single"])
    suffix = "" if load == "load" else f"_{load}"
    for edge in ("rise", "fall"):
        print(f"ratio{suffix}_{edge}_pct = {100 * per_edge[edge]:.1f}")
    print(f"ratio{suffix}_pct = {100 * worst:.1f}")
    if load == "noload":
        name = "plain_noload"
        plain = case(waveform.run_file(f"{name}.txt"), PLAIN_COLUMNS, LOADS[load], name)
        for edge in ("rise", "fall"):
            print(f"{name}_{edge}_mv = {1e3 * plain[edge]:.2f}")


if __name__ == "__main__":
    waveform.run(lambda: main(*sys.argv[1:2]))
