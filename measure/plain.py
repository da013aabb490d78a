"""Ground bounce of the plain single-switch stage."""

from measure import bounce, waveform

SETTLE = 0.83e-6
LOADS = ("load", "noload")


def swings(path):
    data = waveform.read(path, ["time", "v(vss)", "v(pwm)"])
    return bounce.edge_swings(data["time"], data["v(vss)"], data["v(pwm)"], settle=SETTLE)


def main():
    for load in LOADS:
        print(f"reading plain_{load}.txt")
        edges = swings(waveform.run_file(f"plain_{load}.txt"))
        for edge in ("rise", "fall"):
            print(f"plain_{load}_{edge}_mv = {1e3 * edges[edge]:.2f}")


if __name__ == "__main__":
    waveform.run(main)
