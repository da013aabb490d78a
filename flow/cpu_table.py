"""Minutes per bench from a sign-off's run folders."""

import os
import sys

# Each run is one ngspice (or command) process on one thread, so its wall time from the command
# file that signoff writes first to the last file that the run or its post script writes is its
# CPU time, stretched by whatever else shares the machine. ngspice prints no time of its own when a
# deck ends with quit.
STARTS = ("run.log.cmd", "command.log.cmd")


def run_minutes(folder):
    """Minutes from the run's command file to the last file written in its folder."""
    names = os.listdir(folder)
    starts = [name for name in STARTS if name in names]
    if not starts:
        raise ValueError(f"{folder}: no command file, the run did not start")
    start = os.path.getmtime(os.path.join(folder, starts[0]))
    end = max(os.path.getmtime(os.path.join(folder, name)) for name in names)
    return (end - start) / 60


def runs_of(folder):
    """Every run folder below this one, a folder that holds a command file."""
    found = []
    for root, _, names in os.walk(folder):
        if any(name in names for name in STARTS):
            found.append(root)
    return sorted(found)


def bench_minutes(signoff_folder):
    """{bench: (runs, minutes, longest run)}; fault runs are listed under 'fault BENCH'."""
    if not os.path.isdir(signoff_folder):
        raise ValueError(f"{signoff_folder}: no such folder")
    table = {}
    for run in runs_of(signoff_folder):
        parts = os.path.relpath(run, signoff_folder).split(os.sep)
        if "spec" not in parts[:-1]:
            continue
        bench = parts[parts.index("spec") + 1]
        name = f"fault {bench}" if parts[0] == "faults" else bench
        minutes = run_minutes(run)
        count, total, longest = table.get(name, (0, 0.0, 0.0))
        table[name] = (count + 1, total + minutes, max(longest, minutes))
    if not table:
        raise ValueError(f"{signoff_folder}: no bench runs")
    return table


def main(folders):
    print("| Configuration | Bench | Runs | Minutes | Longest run (min) |")
    print("|---|---|---|---|---|")
    total = 0.0
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        for bench, (runs, minutes, longest) in sorted(bench_minutes(folder).items()):
            print(f"| {name} | {bench} | {runs} | {minutes:.1f} | {longest:.1f} |")
            total += minutes
    print(f"| all | | | {total:.1f} | |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: cpu_table.py SIGNOFF_FOLDER ...")
    try:
        main(sys.argv[1:])
    except ValueError as error:
        sys.exit(f"cpu_table: {error}")
