"""Ground bounce of five-segment mode over the plain single-switch stage, edge by edge."""

from measure import bounce, waveform

LOAD = bounce.LOADS["load"]


def main():
    five = bounce.case(waveform.run_file("plain_five_load.txt"), bounce.COLUMNS, LOAD, "plain_five_load")
    plain = bounce.case(waveform.run_file("plain_load.txt"), bounce.PLAIN_COLUMNS, LOAD, "plain_load")
    for edge in ("rise", "fall"):
        print(f"plain_five_load_{edge}_mv = {1e3 * five[edge]:.2f}")
        print(f"plain_load_{edge}_mv = {1e3 * plain[edge]:.2f}")
    per_edge, _ = bounce.ratios(five, plain, "plain-stage")
    for edge in ("rise", "fall"):
        print(f"ratio_plain_{edge}_pct = {100 * per_edge[edge]:.1f}")


if __name__ == "__main__":
    waveform.run(main)
