"""Driver response to PWM pulses from 0.5 ns to T - 0.5 ns."""

import os

import numpy as np

from measure import waveform

WIDTHS_NS = [0.5, 0.75, 1, 1.5, 2, 3, 5, 10, 50, 90, 95, 97, 98, 99, 99.25, 99.5]
CLOSING_NS = 50
FIRST = 200e-9
PERIOD = 100e-9
STEP = 5e-12
THRESHOLD = 0.6
NEAREST = 20e-9
HIGH = ["v(xs_s.gp1)", "v(xs_s.gp2)", "v(xs_s.gp3)", "v(xs_s.gp4)", "v(s_gp5)"]
LOW = ["v(xs_s.gn1)", "v(xs_s.gn2)", "v(xs_s.gn3)", "v(xs_s.gn4)", "v(s_gn5)"]


def label(width):
    return f"w{width:g}".replace(".", "p")


def edges(grid, state):
    """Rising and falling times of a sampled logic state."""
    change = np.diff(state.astype(int))
    return grid[1:][change > 0], grid[1:][change < 0]


def dead_times(grid, high_on, low_on):
    """Dead time at every switch turn-on, negative where the other switch was still on."""
    high_rise, high_fall = edges(grid, high_on)
    low_rise, low_fall = edges(grid, low_on)
    times = []
    for rise, fall, other_on in ((high_rise, low_fall, low_on), (low_rise, high_fall, high_on)):
        for moment in rise:
            near = fall[np.abs(fall - moment) <= NEAREST]
            if len(near):
                times.append(moment - near[np.argmin(np.abs(near - moment))])
            elif other_on[np.searchsorted(grid, moment)]:
                times.append(-NEAREST)
    return np.array(times)


def duration(grid, state, start, stop):
    inside = (grid >= start) & (grid < stop)
    return np.count_nonzero(state[inside]) * (grid[1] - grid[0])


def segments(grid, states, start, stop):
    """Segments whose gate crossed its threshold towards on inside the window."""
    count = 0
    for state in states:
        rise, _ = edges(grid, state)
        if np.any((rise >= start) & (rise < stop)):
            count += 1
    return count


def sweep(data, vdd, widths=WIDTHS_NS, closing=CLOSING_NS):
    time = data["time"]
    stop = FIRST + PERIOD * (len(widths) + 1)
    if time[0] > FIRST - PERIOD / 2 or time[-1] < stop - PERIOD / 2:
        raise waveform.WaveformError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, short of the sweep")
    grid = np.arange(FIRST - PERIOD / 2, stop - PERIOD / 2, STEP)
    high = [np.interp(grid, time, data[name]) < vdd - THRESHOLD for name in HIGH]
    low = [np.interp(grid, time, data[name]) > THRESHOLD for name in LOW]
    high_on = np.any(high, axis=0)
    low_on = np.any(low, axis=0)
    pwm = np.interp(grid, time, data["v(pwm)"]) > vdd / 2
    lx = np.interp(grid, time, data["v(s_lx)"]) > vdd / 2

    dead = dead_times(grid, high_on, low_on)
    if len(dead) == 0:
        raise waveform.WaveformError("no switch turned on during the sweep")
    figures = {
        "min_dead_ns": dead.min() * 1e9,
        "overlap_ns": np.count_nonzero(high_on & low_on) * STEP * 1e9,
        "partial_pulses": 0,
    }

    # each width, its pulse and the gap after it
    following = list(widths[1:]) + [closing]
    for index, width in enumerate(widths):
        start = FIRST + PERIOD * index
        gap_start = start + width * 1e-9
        gap_stop = start + PERIOD + following[index] * 1e-9
        name = label(width)
        high_count = segments(grid, high, start, start + PERIOD)
        low_count = segments(grid, low, gap_start, gap_stop)
        if high_count not in (0, 5) or low_count not in (0, 5):
            figures["partial_pulses"] += 1
        figures[f"pwm_ns_{name}"] = duration(grid, pwm, start, start + PERIOD) * 1e9
        figures[f"high_segments_{name}"] = high_count
        figures[f"high_on_ns_{name}"] = duration(grid, high_on, start, start + PERIOD) * 1e9
        figures[f"lx_high_ns_{name}"] = duration(grid, lx, start, start + PERIOD) * 1e9
        figures[f"low_segments_{name}"] = low_count
        figures[f"low_on_ns_{name}"] = duration(grid, low_on, gap_start, gap_stop) * 1e9
    return figures


def main():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise waveform.WaveformError("SIGNOFF_VDD is not set")
    data = waveform.read(waveform.run_file("pulse_sweep.txt"), ["time", "v(pwm)", "v(s_lx)"] + HIGH + LOW)
    for name, figure in sweep(data, float(value)).items():
        print(f"{name} = {figure:.4g}" if isinstance(figure, float) else f"{name} = {figure}")


if __name__ == "__main__":
    waveform.run(main)
