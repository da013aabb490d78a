"""CPU minutes per bench from a sign-off's run folders."""

import os
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +(\S+)", re.M)


def run_seconds(folder):
    """ngspice seconds of one run folder, summed over every ngspice log in it."""
    total, found = 0.0, False
    for root, _, names in os.walk(folder):
        for name in sorted(names):
            if not name.endswith(".log"):
                continue
            with open(os.path.join(root, name), errors="replace") as handle:
                for value in ELAPSED.findall(handle.read()):
                    total += float(value)
                    found = True
    if not found:
        raise ValueError(f"{folder}: no ngspice time in any log, the run did not finish")
    return total


def bench_minutes(spec_folder):
    """{bench: (runs, CPU minutes, longest run in minutes)} for every bench folder under spec/."""
    if not os.path.isdir(spec_folder):
        raise ValueError(f"{spec_folder}: no such folder")
    table = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [run_seconds(os.path.join(path, run)) / 60 for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if runs:
            table[bench] = (len(runs), sum(runs), max(runs))
    if not table:
        raise ValueError(f"{spec_folder}: no bench runs")
    return table


def main(folders):
    print("| Bench | Runs | CPU minutes | Longest run (min) |")
    print("|---|---|---|---|")
    total = 0.0
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        for bench, (runs, minutes, longest) in bench_minutes(os.path.join(folder, "spec")).items():
            print(f"| {name} {bench} | {runs} | {minutes:.1f} | {longest:.1f} |")
            total += minutes
    print(f"| all | | {total:.1f} | |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: cpu_table.py SIGNOFF_FOLDER ...")
    try:
        main(sys.argv[1:])
    except ValueError as error:
        sys.exit(f"cpu_table: {error}")
