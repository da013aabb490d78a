"""Segment currents at both edges, rerun from the bounce bench's decks."""

import os
import re
import subprocess
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import waveform

HERE = os.path.dirname(os.path.abspath(__file__))
SEGMENTS = [f"@n.xstage.xh{index}.xsw.nsg13_hv_pmos[ids]" for index in range(1, 6)]
MODES = {"five": 1, "single": 0}


def widening(folder, mode):
    """Pulse widening that the bounce bench found for a mode at 50 mA."""
    text = open(os.path.join(folder, "run.log")).read()
    match = re.search(rf"^bounce_{mode}_load_widening_ns = (\S+)", text, re.M)
    if not match:
        raise waveform.WaveformError(f"no bounce_{mode}_load_widening_ns in {folder}/run.log")
    return float(match.group(1)) * 1e-9


def rerun(folder, mode, work):
    """Run the bench's own deck once more at its widening, saving lx and the channel currents."""
    deck = open(os.path.join(folder, "run.sp")).read()
    start, end = deck.index(".control"), deck.index(".endc")
    probes = " ".join(["v(lx)", "v(vss)", "v(pwm)"] + SEGMENTS)
    control = (f".save {probes}\n.control\nset wr_singlescale\nset wr_vecnames\n"
               f"alterparam iout = 50m\nalterparam staggered = {MODES[mode]}\nalterparam dw = {widening(folder, mode)}\n"
               f"reset\ntran 20p 0.93u 0 $&stepcap\nwrdata edges_{mode}.txt {probes}\n")
    deck = deck[:start] + control + deck[end:]
    deck = deck.replace(".include cells.spice", f".include {os.path.join(os.path.abspath(folder), 'cells.spice')}")
    path = os.path.join(work, f"edges_{mode}.sp")
    open(path, "w").write(deck)
    spice = os.path.abspath(os.path.join(folder, "..", "..", "..", "spice"))
    print(f"running {mode}-segment mode from {folder}")
    result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=spice))
    if result.returncode != 0:
        raise waveform.WaveformError(f"ngspice failed on {path}: {result.stderr[-500:]}")
    names = ["time", "v(lx)", "v(vss)", "v(pwm)"] + SEGMENTS
    return waveform.read(os.path.join(work, f"edges_{mode}.txt"), names)


def edges(folders, run):
    """lx and the five high-side channel currents at both edges of the fourth period, one row a corner."""
    figure, axes = plt.subplots(len(folders), 2, figsize=(10, 3 * len(folders)), squeeze=False)
    for row, folder in enumerate(folders):
        corner = os.path.basename(os.path.normpath(folder))
        with tempfile.TemporaryDirectory() as work:
            data = rerun(folder, "five", work)
        time = data["time"]
        level = (data["v(pwm)"].max() + data["v(pwm)"].min()) / 2
        rising = waveform.crossings(time, data["v(pwm)"], level, rising=True)
        falling = waveform.crossings(time, data["v(pwm)"], level, rising=False)
        for column, (name, edge) in enumerate((("rising", rising[rising > 0.83e-6][0]),
                                               ("falling", falling[falling > 0.83e-6][0]))):
            axis = axes[row][column]
            window = (time > edge - 1e-9) & (time < edge + 14e-9)
            time_ns = (time[window] - edge) * 1e9
            total = 0
            for index, probe in enumerate(SEGMENTS, start=1):
                current = 1e3 * data[probe][window]
                total = total + current
                axis.plot(time_ns, current, linewidth=1, label=f"segment {index}")
            axis.plot(time_ns, total, color="black", linewidth=1.2, label="sum")
            axis.set_ylabel("current (mA)")
            lx_axis = axis.twinx()
            lx_axis.plot(time_ns, data["v(lx)"][window], color="tab:gray", linestyle="--", label="lx")
            lx_axis.set_ylabel("lx (V)")
            axis.set_title(f"{corner}, {name} PWM edge, five-segment mode, 50 mA", fontsize=9)
            axis.set_xlabel("time after the PWM edge (ns)")
            axis.grid(alpha=0.3)
            if row == 0 and column == 0:
                axis.legend(loc="upper left", fontsize=7)
    figure.suptitle(f"Schematic, bounce bench decks of the {run}", fontsize=9)
    figure.tight_layout()
    path = os.path.join(HERE, "bounce_edges.png")
    figure.savefig(path, dpi=70)
    print(f"wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: edges.py RUN_NAME BOUNCE_RUN_FOLDER [...]")
    edges(sys.argv[2:], sys.argv[1])
