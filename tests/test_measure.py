import numpy as np
import pytest

from onda_rail import measure
from synthetic import (
    FALL_AT, LEVELS, RISE_AT, SEG, T0, TB, VDD, lane_record, prbs_bits, ramps, step_record, tx_record,
)

PS = 1e-12
RISE_WINDOW = FALL_AT - RISE_AT
FALL_WINDOW = SEG - FALL_AT + RISE_AT
LAST_FALL_WINDOW = SEG - FALL_AT


def edges_of(rise, fall, **options):
    time, inp, inn, output = step_record(np.array(rise) * PS, np.array(fall) * PS, **options)
    edges = measure.step_delays(time, inp, inn, output, VDD, SEG, RISE_AT, FALL_AT, len(LEVELS))
    return edges, (time, inp, inn)


def delays(edges, direction):
    return [edge.delay / PS for edge in edges if edge.direction == direction]


def test_crossings_are_direction_aware():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert list(measure.crossings(time, values, 0.5, measure.RISING)) == [0.25, 2.25]
    assert list(measure.crossings(time, values, 0.5, measure.FALLING)) == [1.75, 3.75]
    assert list(measure.crossings(time, values, 0.5, measure.RISING, start=1.0)) == [2.25]


def test_known_delay_within_a_picosecond():
    edges, _ = edges_of([123] * 4, [77] * 4)
    assert all(not edge.failure for edge in edges)
    assert delays(edges, measure.RISING) == pytest.approx([123] * 4, abs=1)
    assert delays(edges, measure.FALLING) == pytest.approx([77] * 4, abs=1)
    assert measure.delay_spread(edges) / PS == pytest.approx(0, abs=1)


def test_known_delay_on_a_slow_edge():
    # output edge of 400 ps sampled every 5 ps, crossing 123 ps after the pins
    time = np.arange(0, 20e-9, 5e-12)
    differential = 0.1 * ramps(time, [(5e-9, 1.0), (12e-9, -1.0)], -1.0, 100e-12)
    pins = 5e-9 + 50e-12
    output = ramps(time, [(pins + 123e-12 - 200e-12, VDD), (12.05e-9 + 123e-12 - 200e-12, 0.0)], 0.0, 400e-12)
    edges = measure.step_delays(time, differential / 2, -differential / 2, output, VDD, 20e-9, 5e-9, 12e-9, 1)
    assert [edge.delay / PS for edge in edges] == pytest.approx([123, 123], abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_delays_in_both_orders(order):
    rise = [100, 160, 130, 120][::order]
    fall = [300, 310, 305, 320][::order]
    edges, _ = edges_of(rise, fall)
    assert delays(edges, measure.RISING) == pytest.approx(rise, abs=1)
    assert delays(edges, measure.FALLING) == pytest.approx(fall, abs=1)
    # rising spread 60 ps is the worst; mixing the directions would give 220 ps
    assert measure.delay_spread(edges) / PS == pytest.approx(60, abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_falling_spread_is_the_worst(order):
    rise = [100, 110, 105, 100][::order]
    fall = [90, 95, 290, 110][::order]
    edges, _ = edges_of(rise, fall)
    assert measure.delay_spread(edges) / PS == pytest.approx(200, abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_common_mode_in_both_orders(order):
    rise = [100, 120, 480, 150][::order]
    fall = [200, 90, 110, 300][::order]
    edges, (time, inp, inn) = edges_of(rise, fall)
    slowest = measure.slowest_edge(edges)
    assert slowest.delay / PS == pytest.approx(480, abs=1)
    assert slowest.direction == measure.RISING
    level = measure.segment_common_mode(time, inp, inn, SEG, slowest.segment)
    assert level == pytest.approx(LEVELS[::order][2], abs=1e-6)


def test_common_mode_of_each_segment():
    _, (time, inp, inn) = edges_of([100] * 4, [100] * 4)
    levels = [measure.segment_common_mode(time, inp, inn, SEG, i) for i in range(4)]
    assert levels == pytest.approx(LEVELS, abs=1e-6)


def test_missing_edge():
    edges, _ = edges_of([100] * 4, [100] * 4, missing=(1,))
    failed = [(edge.segment, edge.direction, edge.failure) for edge in edges if edge.failure]
    assert failed == [(1, measure.RISING, "missing"), (1, measure.FALLING, "reversed")]
    assert edges[2].delay == pytest.approx(RISE_WINDOW)
    assert edges[3].delay == pytest.approx(FALL_WINDOW)
    assert measure.delay_spread(edges) == pytest.approx(FALL_WINDOW)


def test_reversed_edge():
    edges, _ = edges_of([100] * 4, [100] * 4, invert=(2,))
    failed = [(edge.segment, edge.failure) for edge in edges if edge.failure]
    assert failed == [(2, "reversed"), (2, "reversed")]
    assert edges[4].delay == pytest.approx(RISE_WINDOW)
    assert measure.delay_spread(edges) == pytest.approx(FALL_WINDOW)


def test_reversed_rise_alone_sets_the_spread():
    # equal failing delays must never give a spread of 0
    edges, _ = edges_of([100] * 4, [100] * 4, invert=(3,))
    assert measure.delay_spread(edges) == pytest.approx(max(RISE_WINDOW, LAST_FALL_WINDOW))


def test_all_edges_missing():
    edges, _ = edges_of([100] * 4, [100] * 4, missing=range(4))
    assert all(edge.failure for edge in edges)
    assert [edge.delay for edge in edges] == pytest.approx([edge.window for edge in edges])
    assert measure.delay_spread(edges) == pytest.approx(FALL_WINDOW)


def test_all_edges_inverted():
    edges, _ = edges_of([100] * 4, [100] * 4, invert=range(4))
    assert all(edge.failure == "reversed" for edge in edges)
    assert measure.delay_spread(edges) == pytest.approx(FALL_WINDOW)


def duty_wave(high_fraction, period=5e-9, stop=120e-9, phase=1.3e-9, step=5e-12):
    time = np.arange(0, stop + step / 2, step)
    changes = []
    start = phase
    while start < stop:
        changes.append((start - 25e-12, VDD))
        changes.append((start + high_fraction * period - 25e-12, 0.0))
        start += period
    return time, ramps(time, changes, 0.0, 50e-12)


@pytest.mark.parametrize("phase", [0.0, 0.2e-9, 1.3e-9, 4.9e-9])
def test_duty_of_a_known_waveform(phase):
    time, output = duty_wave(0.4, phase=phase)
    assert measure.duty_cycle(time, output, VDD, 5e-9, 20e-9, 20) == pytest.approx(0.4, abs=0.001)
    time, output = duty_wave(0.6, phase=phase)
    assert measure.duty_cycle(time, output, VDD, 5e-9, 20e-9, 20) == pytest.approx(0.6, abs=0.001)


def test_duty_with_missing_edges():
    time, output = duty_wave(0.5)
    held = output.copy()
    hole = (time > 50e-9) & (time < 61e-9)
    held[hole] = VDD
    assert measure.duty_cycle(time, held, VDD, 5e-9, 20e-9, 20) == 0.0
    assert measure.duty_cycle(time, np.zeros_like(output), VDD, 5e-9, 20e-9, 20) == 0.0
    assert measure.duty_cycle(time, np.full_like(output, VDD), VDD, 5e-9, 20e-9, 20) == 0.0


def test_duty_window_past_the_record():
    time, output = duty_wave(0.5, stop=100e-9)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, output, VDD, 5e-9, 20e-9, 20)


def dc_sweep(offset, polarity=1):
    differential = np.linspace(-0.05, 0.05, 101)
    output = VDD / 2 * (1 + np.tanh(polarity * (differential - offset) / 0.002))
    return differential, output


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_sign_and_value(offset):
    differential, output = dc_sweep(offset)
    value, crossed = measure.offset(differential, output, VDD)
    assert crossed
    assert value == pytest.approx(offset, abs=0.1e-3)
    value, _ = measure.offset(differential[::-1], output[::-1], VDD)
    assert value == pytest.approx(offset, abs=0.1e-3)


def test_offset_without_crossing():
    differential, output = dc_sweep(0.2)
    assert measure.offset(differential, output, VDD) == (pytest.approx(0.05), False)
    differential, output = dc_sweep(-0.2)
    assert measure.offset(differential, output, VDD) == (pytest.approx(-0.05), False)
    differential, output = dc_sweep(0.003, polarity=-1)
    assert measure.offset(differential, output, VDD) == (pytest.approx(-0.05), False)


def test_received_swing():
    time, inp, inn, _, _ = lane_record(prbs_bits())
    assert measure.received_swing(time, inp, inn, prbs_bits(), T0, TB) == pytest.approx(0.1, rel=1e-6)
    assert measure.received_swing(time, inp + 0.01, inn, prbs_bits(), T0, TB) == pytest.approx(0.1, rel=1e-6)


def test_received_swing_skips_bits_after_a_change():
    # every bit after a change overshoots by half, the settled levels are +60 mV and -40 mV
    bits = prbs_bits()
    changed = np.concatenate(([False], bits[1:] != bits[:-1]))
    levels = np.where(bits == 1, 0.06, -0.04) * np.where(changed, 1.5, 1.0)
    time = np.arange(0, T0 + 144 * TB, TB / 100)
    index = np.clip(np.floor((time - T0) / TB).astype(int), 0, 142)
    differential = levels[index]
    swing = measure.received_swing(time, differential, np.zeros_like(time), bits, T0, TB)
    assert swing == pytest.approx(0.1, rel=1e-9)


def test_supply_power():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where(time < 50e-9, -0.5e-3, -1.5e-3)
    assert measure.supply_power(time, current, 1.8, 20e-9, 80e-9) == pytest.approx(1.8e-3, rel=1e-3)
    assert measure.supply_power(time, current, 1.8, 60e-9, 80e-9) == pytest.approx(2.7e-3, rel=1e-6)


# transmitter output

WINDOW = (T0 + 16 * TB, T0 + 145 * TB)


def tx_edges(rise, fall, **options):
    record = tx_record(rise * PS, fall * PS, **options)
    time = record["time"]
    differential = record["v(termp)"] - record["v(termn)"]
    low, high = measure.settled_levels(time, differential, *WINDOW)
    return measure.transitions(time, differential, low, high, *WINDOW), (low, high)


def test_settled_levels_are_time_weighted():
    # ngspice-like record, 100 samples in every 200 ps edge and 10 in every 2.3 ns flat
    time = [0.0]
    for start in np.arange(0, 100e-9, 2.5e-9):
        time += list(start + np.linspace(0, 200e-12, 101)[1:])
        time += list(start + np.linspace(200e-12, 2.5e-9, 11)[1:])
    time = np.array(time)
    changes = [(start, 0.2 if n % 2 == 0 else -0.15) for n, start in enumerate(np.arange(0, 100e-9, 2.5e-9))]
    differential = ramps(time, changes, -0.15, 200e-12)
    low, high = measure.settled_levels(time, differential, 10e-9, 90e-9)
    assert low == pytest.approx(-0.15, abs=1e-3)
    assert high == pytest.approx(0.2, abs=1e-3)


def test_settled_levels_of_a_stuck_output():
    time = np.linspace(0, 100e-9, 1001)
    assert measure.settled_levels(time, np.full_like(time, 0.2), 0, 100e-9) == (None, pytest.approx(0.2))
    assert measure.settled_levels(time, np.full_like(time, -0.2), 0, 100e-9) == (pytest.approx(-0.2), None)


def test_known_transitions():
    edges, (low, high) = tx_edges(300, 100)
    assert (low, high) == (pytest.approx(-0.17, abs=1e-6), pytest.approx(0.23, abs=1e-6))
    rising = [edge.duration / PS for edge in edges if edge.direction == measure.RISING]
    falling = [edge.duration / PS for edge in edges if edge.direction == measure.FALLING]
    assert all(edge.complete for edge in edges)
    assert rising == pytest.approx([180] * len(rising), abs=0.5)
    assert falling == pytest.approx([60] * len(falling), abs=0.5)

    # every edge of bits 16 to 142 whose zero crossing lies inside the window
    bits = prbs_bits()
    assert len(edges) == int(np.sum(bits[16:] != bits[15:-1]))


def test_ringing_does_not_shorten_a_transition():
    # the overshoot rings back below 80%, whose later crossings must be ignored
    edges, _ = tx_edges(300, 100, ring=0.4)
    rising = [edge.duration / PS for edge in edges if edge.direction == measure.RISING]
    falling = [edge.duration / PS for edge in edges if edge.direction == measure.FALLING]
    assert rising == pytest.approx([180] * len(rising), abs=2)
    assert falling == pytest.approx([60] * len(falling), abs=2)


def test_transition_cut_by_the_record_end():
    time = np.linspace(0, 10e-9, 10001)
    differential = ramps(time, [(2e-9, 0.2), (9.8e-9, -0.2)], -0.2, 300e-12)
    edges = measure.transitions(time, differential, -0.2, 0.2, 1e-9, 10e-9)
    assert [edge.complete for edge in edges] == [True, False]
    assert edges[0].duration == pytest.approx(180e-12, abs=1e-13)
    assert edges[1].duration is None


@pytest.mark.parametrize("dip, spike", [(0.04, 0.015), (0.015, 0.04)])
def test_common_mode_excursion_in_both_orders(dip, spike):
    record = tx_record(200e-12, 200e-12, dip=dip, spike=spike)
    common = 0.5 * (record["v(outp)"] + record["v(outn)"])
    median, lowest, highest = measure.excursion(record["time"], common, *WINDOW)
    assert median == pytest.approx(0.2, abs=1e-9)
    assert median - lowest == pytest.approx(dip, abs=1e-6)
    assert highest - median == pytest.approx(spike, abs=1e-6)


def test_excursion_keeps_a_peak_between_grid_points():
    # a 2 ps spike that the uniform grid steps over is still seen in the raw samples
    time = np.array([0.0, 50e-9, 50e-9 + 1e-12, 50e-9 + 2e-12, 100e-9])
    values = np.array([0.2, 0.2, 0.3, 0.2, 0.2])
    assert measure.excursion(time, values, 0, 100e-9) == (pytest.approx(0.2), pytest.approx(0.2), pytest.approx(0.3))


# start-up

def test_bit_means():
    time = np.linspace(0, 100e-9, 100001)
    values = 1e7 * time
    means = measure.bit_means(time, values, 20e-9, 10e-9, -1, 4)
    assert means == pytest.approx([0.15, 0.25, 0.35, 0.45])


@pytest.mark.parametrize("values, expected", [([0.19, 0.2, 0.23], 0.23), ([0.17, 0.2, 0.22], 0.17)])
def test_farthest_in_both_orders(values, expected):
    assert measure.farthest(values, 0.2) == expected
    assert measure.farthest(values[::-1], 0.2) == expected


def test_settled_from():
    assert measure.settled_from([0.3, 0.25, 0.205, 0.2, 0.2], 0.2, 0.01) == 2
    assert measure.settled_from([0.3, 0.205, 0.25, 0.2, 0.2], 0.2, 0.01) == 3
    assert measure.settled_from([0.2, 0.2, 0.2], 0.2, 0.01) == 0
    assert measure.settled_from([0.3, 0.2, 0.18], 0.2, 0.01) is None


# transmitter bits

def square(time, starts, levels, edge=20e-12):
    """Levels[k] from starts[k], each change over edge centred on its start."""
    return ramps(time, [(start - edge / 2, level) for start, level in zip(starts[1:], levels[1:])], levels[0], edge)


@pytest.mark.parametrize("phase", [0.3e-9, 1.9e-9, 2.45e-9])
def test_bit_phase(phase):
    time = np.arange(0, 200e-9, 5e-12)
    bits = prbs_bits()[:70]
    starts = T0 + np.arange(len(bits)) * TB + phase
    differential = square(time, starts, np.where(bits == 1, 0.2, -0.2))
    found = measure.bit_phase(time, differential, T0, TB, [(50e-9, 100e-9), (120e-9, 170e-9)])
    assert found == pytest.approx(phase, abs=1e-12)


def test_bit_phase_across_the_bit_boundary():
    # crossings at 0.1 ns before and after the boundary average to it, not to the middle of the bit
    time = np.arange(0, 100e-9, 5e-12)
    bits = np.arange(39)
    starts = T0 + bits * TB + np.where(bits % 2 == 0, 0.1e-9, -0.1e-9)
    differential = square(time, starts, np.where(bits % 2 == 0, 0.2, -0.2))
    found = measure.bit_phase(time, differential, T0, TB, [(T0, 99e-9)])
    assert min(found, TB - found) == pytest.approx(0, abs=1e-12)


def test_bit_phase_without_a_crossing():
    time = np.linspace(0, 100e-9, 1001)
    assert measure.bit_phase(time, np.full_like(time, 0.1), T0, TB, [(0, 100e-9)]) is None
    assert measure.bit_phase(time, np.sin(time / 10e-9), T0, TB, [(40e-9, 60e-9)]) is None


def test_bit_levels():
    # each bit overshoots by half over its first fifth and its common mode steps by 10 mV a bit
    time = np.arange(0, 60e-9, 5e-12)
    levels = np.array([0.2, -0.2, -0.15, 0.25, 0.2, -0.2])
    commons = np.array([0.2, 0.21, 0.22, 0.23, 0.24, 0.25])
    starts = 10e-9 + np.arange(6) * TB
    differential = square(time, starts, levels, edge=5e-12)
    for start, level in zip(starts, levels):
        differential += 0.5 * level * np.clip(1 - (time - start) / (0.2 * TB), 0, 1) * (time >= start)
    common = square(time, starts, commons, edge=5e-12)
    found, mean_commons = measure.bit_levels(time, differential, common, starts[1:], TB)
    assert found == pytest.approx(levels[1:], abs=1e-6)
    assert mean_commons == pytest.approx(commons[1:], abs=1e-4)


@pytest.mark.parametrize("lag", [0, 1, 2])
def test_data_lag(lag):
    bits = prbs_bits()
    pins = np.arange(60, 124)
    levels = np.where(bits[pins - lag] == 1, 0.2, -0.2) + 0.05
    assert measure.data_lag(levels, bits, pins, (0, 1, 2)) == lag
    assert measure.data_lag(levels, bits, pins, (2, 1, 0)) == lag


def test_data_lag_outside_the_data():
    bits = prbs_bits()
    with pytest.raises(ValueError, match="outside"):
        measure.data_lag(np.ones(4), bits, np.arange(1, 5), (0, 1, 2))
    with pytest.raises(ValueError, match="outside"):
        measure.data_lag(np.ones(4), bits, np.arange(140, 144), (0, 1))


def test_within_from():
    assert measure.within_from([False, True, True]) == 1
    assert measure.within_from([True, False, True, True]) == 2
    assert measure.within_from([True, True]) == 0
    assert measure.within_from([True, True, False]) is None
