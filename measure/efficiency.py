"""Efficiency from an energy balance over whole switching periods."""

import numpy as np

from measure import waveform

INDUCTANCE = 2.2e-6
CAPACITANCE = 2.2e-6
WINDOW = (0.7e-6, 1.3e-6)


def efficiency(time, input_power, vout, iload, vcap, iind, start, stop,
               capacitance=CAPACITANCE, inductance=INDUCTANCE):
    """Output energy plus the rise in stored energy, over input energy, in the window."""
    energy_in = waveform.integral(time, input_power, start, stop)
    if energy_in <= 0:
        raise waveform.WaveformError(f"input energy {energy_in:g} J is not positive")
    energy_out = waveform.integral(time, vout * iload, start, stop)

    # correct for the energy left in the filter
    def at(signal, moment):
        return np.interp(moment, time, signal)
    stored = 0.5 * capacitance * (at(vcap, stop) ** 2 - at(vcap, start) ** 2)
    stored += 0.5 * inductance * (at(iind, stop) ** 2 - at(iind, start) ** 2)
    return (energy_out + stored) / energy_in


def main():
    columns = ["time", "v(vout)", "v(lx)", "v(xb.vin)", "vcap", "iind", "iload", "pin"]
    data = waveform.read(waveform.run_file("efficiency.txt"), columns)
    time = data["time"]
    if time[-1] < WINDOW[1] * (1 - 1e-6):
        raise waveform.WaveformError(f"the run stops at {time[-1]:g} s, before {WINDOW[1]:g} s")
    edges = waveform.crossings(time, data["v(lx)"], np.median(data["v(xb.vin)"]) / 2, rising=True)
    first, last, count = waveform.whole_periods(edges, *WINDOW)
    value = efficiency(time, data["pin"], data["v(vout)"], data["iload"], data["vcap"], data["iind"],
                       first, last)
    print(f"efficiency_pct = {100 * value:.3f}")
    print(f"fsw_mhz = {count / (last - first) * 1e-6:.4f}")
    print(f"vout_30ma_v = {waveform.period_average(time, data['v(vout)'], edges, first, last):.5f}")
    print(f"input_mw = {waveform.integral(time, data['pin'], first, last) / (last - first) * 1e3:.4f}")

    # show how far the operating point still moves in the window
    middle = (first + last) / 2
    early = waveform.period_average(time, data["v(vout)"], edges, first, middle)
    late = waveform.period_average(time, data["v(vout)"], edges, middle, last)
    print(f"vout_30ma_drift_mv_per_us = {(late - early) / ((last - first) / 2) * 1e-3:.4f}")
    early = waveform.period_average(time, data["iind"], edges, first, middle)
    late = waveform.period_average(time, data["iind"], edges, middle, last)
    print(f"inductor_ma = {early * 1e3:.3f}")
    print(f"inductor_ma = {late * 1e3:.3f}")


if __name__ == "__main__":
    waveform.run(main)
