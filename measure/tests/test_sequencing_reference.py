import numpy as np
import pytest

from measure import sequencing_reference, waveform

VDD = 3.0
RAMP = 0.2e-9
LOW_OFF = [1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9, 3.0e-9]
HIGH_ON = [4.0e-9, 4.5e-9, 5.0e-9, 5.5e-9, 6.0e-9]
HIGH_OFF = [1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9, 3.0e-9]
LOW_ON = [5.0e-9, 5.5e-9, 6.0e-9, 6.5e-9, 7.0e-9]


def gate(points):
    """Piecewise-linear gate voltage from (time, level) pairs."""
    time = np.linspace(0, 1e-6, 500001)
    points = sorted(points)
    return time, np.interp(time, [p[0] for p in points], [p[1] for p in points])


def switching(low_on=LOW_ON, high_on=HIGH_ON):
    """Gates of five segments a side, switching every 100 ns from 500 ns with a 40 ns pulse."""
    high, low = [], []
    starts = 500e-9 + 100e-9 * np.arange(5)
    for index in range(5):
        hp, lp = [(0, VDD)], [(0, VDD)]
        for start in starts:
            fall = start + 40e-9
            lp += [(start + LOW_OFF[index], VDD), (start + LOW_OFF[index] + RAMP, 0)]
            hp += [(start + high_on[index], VDD), (start + high_on[index] + RAMP, 0)]
            hp += [(fall + HIGH_OFF[index], 0), (fall + HIGH_OFF[index] + RAMP, VDD)]
            lp += [(fall + low_on[index], 0), (fall + low_on[index] + RAMP, VDD)]
        time, value = gate(hp)
        high.append(value)
        low.append(gate(lp)[1])
    return time, high, low


def test_dead_times_of_both_edges():
    time, high, low = switching()
    dead = sequencing_reference.dead_times(time, high, low, VDD)
    assert len(dead) == 8
    # rising: first high gate at 4.04 ns, last low gate at 3.16 ns
    assert dead[0::2] == pytest.approx(np.full(4, 0.88e-9), abs=2e-12)
    # falling: first low gate at 5.04 ns, last high gate at 3.16 ns
    assert dead[1::2] == pytest.approx(np.full(4, 1.88e-9), abs=2e-12)


def test_pulses_and_no_overlap():
    time, high, low = switching()
    assert sequencing_reference.pulses(time, high, VDD) == 4
    assert sequencing_reference.overlap(time, high, low, VDD) == 0


def test_early_low_side_is_negative_dead_time_and_overlap():
    # one low gate turns on 1 ns before the last high gate is off
    time, high, low = switching(low_on=[2.0e-9] + LOW_ON[1:])
    dead = sequencing_reference.dead_times(time, high, low, VDD)
    assert dead[1::2] == pytest.approx(np.full(4, -1.12e-9), abs=2e-12)
    assert sequencing_reference.overlap(time, high, low, VDD) == pytest.approx(4 * 1.12e-9, rel=0.02)


def test_segment_that_never_turns_on_fails():
    time, high, low = switching()
    high[2] = np.full_like(time, VDD)
    with pytest.raises(waveform.WaveformError):
        sequencing_reference.dead_times(time, high, low, VDD)


def test_stage_that_stays_off_fails():
    time = np.linspace(0, 1e-6, 10001)
    off = [np.full_like(time, VDD)] * 5
    with pytest.raises(waveform.WaveformError):
        sequencing_reference.dead_times(time, off, [np.zeros_like(time)] * 5, VDD)


def test_missing_supply_or_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(waveform.WaveformError):
        sequencing_reference.main()
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    with pytest.raises(waveform.WaveformError):
        sequencing_reference.main()


def test_segment_order_does_not_pick_the_edge():
    # the same delays with the segments in reverse order give the same dead times
    forward = sequencing_reference.dead_times(*switching(), VDD)
    time, high, low = switching(low_on=LOW_ON[::-1], high_on=HIGH_ON[::-1])
    reverse = sequencing_reference.dead_times(time, high[::-1], low[::-1], VDD)
    assert reverse == pytest.approx(forward, abs=2e-12)
    # with the low gates turning off in reverse order the last one is still the first segment's
    time, high, low = switching()
    low = low[::-1]
    high_first = sequencing_reference.dead_times(time, high, low, VDD)
    assert high_first[0::2] == pytest.approx(np.full(4, 0.88e-9), abs=2e-12)


def test_edge_times_last_and_first_in_both_orders():
    time = np.linspace(0, 10e-9, 10001)
    early = np.interp(time, [0, 2e-9, 2.2e-9], [VDD, VDD, 0])
    late = np.interp(time, [0, 6e-9, 6.2e-9], [VDD, VDD, 0])
    for gates in ([early, late], [late, early]):
        last = sequencing_reference.edge_times(time, gates, 1.5, False, 0, 10e-9, "last")
        first = sequencing_reference.edge_times(time, gates, 1.5, False, 0, 10e-9, "first")
        assert last == pytest.approx(6.1e-9, abs=2e-12)
        assert first == pytest.approx(2.1e-9, abs=2e-12)


def test_shortest_over_absent_cases_in_both_orders():
    short, long = np.array([1.2e-9, 1.5e-9]), np.array([1.8e-9, 2.0e-9])
    assert sequencing_reference.shortest({"vref": short, "avin": long}) == pytest.approx(1.2e-9)
    assert sequencing_reference.shortest({"vref": long, "avin": short}) == pytest.approx(1.2e-9)
    # the normal case is not one of them
    assert sequencing_reference.shortest({"normal": np.array([0.1e-9]), "vref": long, "avin": long}) == pytest.approx(1.8e-9)
    with pytest.raises(waveform.WaveformError):
        sequencing_reference.shortest({"vref": short})
