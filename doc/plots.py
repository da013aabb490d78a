"""Datasheet plots from bench waveforms."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import waveform

HERE = os.path.dirname(os.path.abspath(__file__))


def bounce(folder, run):
    """Die ground against board ground, the fourth period at 50 mA, both modes."""
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for mode, colour in (("single", "tab:red"), ("five", "tab:blue")):
        data = waveform.read(os.path.join(folder, f"bounce_{mode}_load.txt"), ["time", "v(vss)", "v(pwm)"])
        window = (data["time"] > 0.83e-6) & (data["time"] < 0.93e-6)
        time_ns = data["time"][window] * 1e9
        axes[0].plot(time_ns, data["v(pwm)"][window], color=colour, label=f"{mode}-segment")
        axes[1].plot(time_ns, 1e3 * data["v(vss)"][window], color=colour, label=f"{mode}-segment")
    axes[0].set_ylabel("pwm (V)")
    axes[1].set_ylabel("vss (mV)")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="upper right")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Die ground at 50 mA, tt, schematic, bounce bench, {run}", fontsize=9)
    figure.tight_layout()
    path = os.path.join(HERE, "bounce_ground.png")
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")


def steady(folder, run):
    """Output through the 5 to 50 mA step."""
    data = waveform.read(os.path.join(folder, "steady_step.txt"), ["time", "v(vout)"])
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(data["time"] * 1e6, 1e3 * data["v(vout)"])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (mV)")
    axis.grid(alpha=0.3)
    axis.set_title(f"Output through the 5 to 50 mA step, tt, schematic, steady bench, {run}", fontsize=9)
    figure.tight_layout()
    path = os.path.join(HERE, "steady_step.png")
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py BOUNCE_RUN_FOLDER STEADY_RUN_FOLDER RUN_NAME")
    bounce(sys.argv[1], sys.argv[3])
    steady(sys.argv[2], sys.argv[3])
