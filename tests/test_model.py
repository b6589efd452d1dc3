import numpy as np
import pytest

from onda_rail import model_bench
from onda_rail.model import (FALLING, RISING, FrontEnd, ModelError, PadNetwork, Sampler, bit_errors,
                             pin_edges, sample)
from onda_rail.model_bench import BenchError, PlannedEdge


def integrate_pad(pad, rise, stop, step=0.02e-12):
    """Forward integration of the half circuit's state equations under a source ramp."""
    current, voltage = 0.0, 0.0
    times = np.arange(0.0, stop, step)
    pins = np.empty(len(times))
    for index, t in enumerate(times):
        source = min(t / rise, 1.0) / pad.divider
        current += step * (source - pad.source_ohm * current - voltage) / pad.bond_henry
        voltage += step * (current - voltage / pad.load_ohm) / pad.pin_farad
        pins[index] = voltage
    return times, pins


# pad network

def test_pad_ramp_matches_state_equations():
    pad = PadNetwork(50.0, 2e-9, 0.8e-12, 50.0)
    times, pins = integrate_pad(pad, 100e-12, 0.6e-9)
    closed = pad.ramp(times, 100e-12)
    assert np.max(np.abs(closed - pins)) < 0.01


def test_pad_settles_to_one_and_divider_from_resistors():
    pad = PadNetwork(50.0, 2e-9, 0.8e-12, 150.0)
    assert pad.divider == pytest.approx(0.75)
    assert pad.step(np.array([5e-9]))[0] == pytest.approx(1.0, abs=1e-6)
    assert pad.step(np.array([-1e-12]))[0] == 0.0


def test_pad_capacitance_moves_the_crossing():
    light = PadNetwork(50.0, 2e-9, 0.5e-12, 50.0)
    heavy = PadNetwork(50.0, 2e-9, 1.0e-12, 50.0)
    first = pin_edges(light, [1e-9], [-0.05, 0.05], 100e-12).crossing[0]
    second = pin_edges(heavy, [1e-9], [-0.05, 0.05], 100e-12).crossing[0]
    assert second - first > 10e-12


def test_offset_levels_cross_early_on_the_long_side():
    pad = PadNetwork(50.0, 2e-9, 0.8e-12, 50.0)
    edges = pin_edges(pad, [1e-9, 3.5e-9], [-0.035, 0.065, -0.035], 100e-12)
    rising, falling = edges.crossing - edges.start
    assert rising < falling
    assert list(edges.direction) == [RISING, FALLING]
    assert edges.gap[1] == pytest.approx(2.5e-9)


def test_pin_edges_refuses_a_step_that_does_not_cross():
    pad = PadNetwork(50.0, 2e-9, 0.8e-12, 50.0)
    with pytest.raises(ModelError):
        pin_edges(pad, [1e-9], [0.035, 0.065], 100e-12)


# sampler

def test_sampler_counts_one_late_and_one_early_crossing():
    bit = 2.5e-9
    sampler = Sampler(2.0e-9, {RISING: (-30e-12, -20e-12), FALLING: (-50e-12, -40e-12)})
    bits = np.array([0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1])
    change = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    directions = np.where(bits[change] > 0, RISING, FALLING)
    crossings = change * bit + 0.8e-9

    # bit 3 arrives after its clock; the edge of bit 7 comes before the clock of bit 6
    late = int(np.nonzero(change == 3)[0][0])
    crossings[late] = 3 * bit + 2.1e-9
    early = int(np.nonzero(change == 7)[0][0])
    crossings[early] = 6 * bit + 1.9e-9

    values, uncertain = sample(sampler, 0.0, bit, len(bits), crossings, directions, bits[0])
    wrong = np.nonzero(values != bits)[0]
    assert list(wrong) == [3, 6]
    assert not np.any(uncertain)
    assert bit_errors(values, uncertain, bits, preamble=1, lags=(0,)) == 2


def test_sampler_marks_a_crossing_inside_the_window():
    bit = 2.5e-9
    sampler = Sampler(2.0e-9, {RISING: (-30e-12, -20e-12), FALLING: (-50e-12, -40e-12)})
    bits = np.array([0, 1, 0, 1])
    crossings = np.array([1 * bit + 0.8e-9, 2 * bit + 2.0e-9 - 45e-12, 3 * bit + 0.8e-9])
    directions = np.array([RISING, FALLING, RISING])
    values, uncertain = sample(sampler, 0.0, bit, len(bits), crossings, directions, 0)
    assert list(np.nonzero(uncertain)[0]) == [2]
    assert bit_errors(values, uncertain, bits, preamble=0, lags=(0,)) == 1


# front end

def small_front_end():
    levels = np.array([0.035, 0.065, 0.12])
    grid = np.array([[500e-12, 450e-12, 400e-12],
                     [600e-12, 540e-12, 480e-12],
                     [700e-12, 640e-12, 560e-12]])
    return FrontEnd(levels, {RISING: grid, FALLING: grid + 50e-12},
                    {RISING: np.full((3, 3), 2e9), FALLING: np.full((3, 3), 2e9)},
                    {RISING: {(0.035, 0.065): 10e-12}, FALLING: {(0.065, 0.035): 20e-12}},
                    {RISING: (100e-12, 0.02), FALLING: (110e-12, 0.02)}, 2.5e-9)


def test_front_end_reads_its_table_and_adds_memory_and_buffer():
    front = small_front_end()
    pad = PadNetwork(50.0, 2e-9, 0.8e-12, 50.0)
    edges = pin_edges(pad, [10e-9, 12.5e-9, 20e-9], [-0.035, 0.065, -0.035, 0.065], 100e-12)
    delay = front.delay(edges)
    buffer = 100e-12 + 0.02 / 2e9
    assert delay[0] == pytest.approx(450e-12 + buffer)
    assert delay[1] == pytest.approx(650e-12 + 20e-12 + 110e-12 + 0.02 / 2e9)
    assert delay[2] == pytest.approx(450e-12 + buffer)


def test_front_end_refuses_a_level_outside_its_table():
    front = small_front_end()
    with pytest.raises(ModelError):
        front.settled(RISING, np.array([-0.2]), np.array([0.065]))


# block-bench results

def planned(block, start, direction, before, after, gap):
    return PlannedEdge(block, start, direction, before, after, gap, start + 5e-9)


def test_a_missing_edge_marks_its_common_mode_dead():
    levels = np.array(model_bench.TABLE_LEVELS) * 1e-3
    edges, found = [], []
    start = 0.0
    for block in (0, 1):
        for i, before in enumerate(levels):
            for j, after in enumerate(levels):
                for direction in (RISING, FALLING):
                    sign = 1 if direction == RISING else -1
                    edges.append(planned(block, start, direction, -sign * before, sign * after, 5e-9))
                    found.append((start, start + 500e-12, start + 650e-12, 2e9))
                    start += 5e-9
    found[-1] = None
    tables = model_bench.front_end(edges, found, [0.2, 0.9])
    assert tables[0.2] is not None
    assert tables[0.9] is None


def test_a_table_short_of_a_step_fails():
    edges = [planned(0, 0.0, RISING, -0.035, 0.065, 5e-9)]
    found = [(0.0, 500e-12, 650e-12, 2e9)]
    with pytest.raises(BenchError):
        model_bench.front_end(edges, found, [0.2])


def test_missing_or_garbled_plan_fails(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_plan(str(tmp_path / "plan.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("divider = 0.5\ntstop = \n")
    with pytest.raises(BenchError):
        model_bench.read_plan(str(garbled))


def test_euler_sequence_steps_once_between_every_pair():
    sequence = model_bench.euler_levels((35, 65, 80))
    steps = list(zip(sequence[:-1], sequence[1:]))
    assert len(steps) == len(set(steps)) == 2 * 3 * 3
    assert all(before * after < 0 for before, after in steps)
