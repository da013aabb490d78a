"""Crossover and phase margin from the injection runs in one or more run folders."""

import glob
import os
import re
import sys

import numpy as np

from measure import waveform

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_run(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            found = FIGURE.match(line.strip())
            if found:
                figures[found.group(1)] = float(found.group(2))
    for name in ("injection_khz", "loop_gain_db", "phase_margin_deg"):
        if name not in figures:
            raise waveform.WaveformError(f"{path}: no {name}")
    return figures


def crossover(points):
    """Interpolate 0 dB between the last pair of frequencies that brackets it, log frequency."""
    points = sorted(points)
    if len(points) < 2:
        raise waveform.WaveformError(f"{len(points)} injection frequencies, two or more are needed")
    found = None
    for (f0, g0, p0), (f1, g1, p1) in zip(points[:-1], points[1:]):
        if g0 >= 0 > g1:
            share = g0 / (g0 - g1)
            frequency = 10 ** (np.log10(f0) + share * (np.log10(f1) - np.log10(f0)))
            found = (frequency, p0 + share * (p1 - p0))
    if found is None:
        raise waveform.WaveformError("the loop gain does not fall through 0 dB between the injection frequencies")
    return found


def main(folders):
    runs = {}
    for folder in folders:
        for run in sorted(glob.glob(os.path.join(folder, "spec", "loop_injection", "*"))):
            # a run without its figures fails, because a missing frequency can move the crossover
            log = os.path.join(run, "post.log")
            if not os.path.isfile(log):
                raise waveform.WaveformError(f"{run}: no post.log, the run printed no figures")
            corner = os.path.basename(run).split("_finj_")[0]
            figures = read_run(log)
            runs.setdefault(corner, []).append(
                (figures["injection_khz"], figures["loop_gain_db"], figures["phase_margin_deg"]))
    if not runs:
        raise waveform.WaveformError(f"{' '.join(folders)}: no injection runs")
    for corner, points in sorted(runs.items()):
        print(f"checking {corner}, {len(points)} frequencies")
        frequency, margin = crossover(points)
        print(f"{corner}.crossover_khz = {frequency:.0f}")
        print(f"{corner}.phase_margin_deg = {margin:.1f}")


if __name__ == "__main__":
    waveform.run(lambda: main(sys.argv[1:]))
