"""Clamp reference loop, opened at the feedback gate of the input pair."""

import os
import re
import subprocess
import sys

from measure import waveform

DECK = "benches/clamp_reference_loop.sp"
CELL = "clamp_reference"
FEEDBACK = "rtop"
OUTPUT = "amp"
FIGURES = ("rtop_dc_v", "vbn_dc_v", "dc_gain_db", "unity_gain_mhz", "phase_margin_deg")


def subcircuit(netlist, name):
    """Lines of one subcircuit, from .subckt to .ends, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if body:
                raise waveform.WaveformError(f"subcircuit {name} is defined twice")
            inside = True
        if inside:
            body.append(line)
            if fields and fields[0].lower() == ".ends":
                inside = False
    if not body:
        raise waveform.WaveformError(f"no subcircuit {name} in the netlist")
    if inside:
        raise waveform.WaveformError(f"subcircuit {name} has no .ends")
    return body


def open_loop(netlist, name=CELL):
    """The subcircuit with the feedback gate cut from rtop onto the new port sense.

    The one MOS whose gate is rtop and whose drain is amp is the pair's feedback side.
    """
    body = subcircuit(netlist, name)
    header = body[0].split()
    if "sense" in header or any(re.search(r"\bsense\b", line) for line in body[1:]):
        raise waveform.WaveformError(f"node sense already exists in {name}")
    opened, found = [f"{header[0]} {name}_open {' '.join(header[2:])} {FEEDBACK} sense"], 0
    for line in body[1:]:
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and "mos" in fields[5].lower() \
                and fields[2] == FEEDBACK and fields[1] == OUTPUT:
            fields[2] = "sense"
            line = " ".join(fields)
            found += 1
        opened.append(line)
    if found != 1:
        raise waveform.WaveformError(f"{found} devices of {name} have gate {FEEDBACK} and drain {OUTPUT}, expected 1")
    opened[-1] = f".ends {name}_open"
    return "\n".join(opened) + "\n"


def figures(log):
    """The bench's figures from ngspice's output, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match and match.group(1).lower() in FIGURES:
            name = match.group(1).lower()
            if name in found:
                raise waveform.WaveformError(f"{name} printed twice")
            found[name] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise waveform.WaveformError(f"ngspice printed no {', '.join(missing)}")
    return found


def main():
    folder = waveform.run_file("")
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise waveform.WaveformError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")

    # open the loop in a copy of the cell
    with open(cells) as handle:
        opened = open_loop(handle.read())
    with open(os.path.join(folder, "open.spice"), "w") as handle:
        handle.write(opened)
    print(f"opened {CELL} at the gate on {FEEDBACK}")

    # assemble and run the deck
    with open(DECK) as handle:
        title, *body = handle.read().splitlines()
    deck = os.path.join(folder, "loop.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([title, f".include {header}", f".include {cells}", ".include open.spice", *body]) + "\n")
    print("running the loop deck")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "loop.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-2000:])
        raise waveform.WaveformError(f"ngspice exited with {result.returncode}, see loop.log")

    # report the figures
    for name, value in figures(result.stdout).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    waveform.run(main)
