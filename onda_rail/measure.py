from dataclasses import dataclass

import numpy as np

RISING = 1
FALLING = -1


def crossings(time, values, level, direction, start=None, stop=None):
    """Times where values cross level in the given direction, linearly interpolated."""
    above = values >= level
    if direction == RISING:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t1, t2 = time[index], time[index + 1]
    y1, y2 = values[index], values[index + 1]
    found = t1 + (level - y1) * (t2 - t1) / (y2 - y1)

    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found < stop]
    return found


def value_at(time, values, when):
    return np.interp(when, time, values)


def time_mean(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop]."""
    slack = 1e-5 * abs(time[-1])
    if start < time[0] or start >= stop or stop > time[-1] + slack:
        raise ValueError(f"mean over {start:.6g} s to {stop:.6g} s is outside the record")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.interp(span_time, time, values)
    area = np.sum(0.5 * (span_values[1:] + span_values[:-1]) * np.diff(span_time))
    return area / (stop - start)


# step delay

@dataclass
class Edge:
    segment: int
    direction: int
    start: float
    window: float
    delay: float
    failure: str = ""


def edge_delay(time, differential, output, vdd, direction, start, stop):
    """Delay from the pin crossing to the output crossing of one step, or the failure."""
    half = vdd / 2
    before = value_at(time, output, start)
    if (before >= half) == (direction == RISING):
        return None, "reversed"

    pin = crossings(time, differential, 0.0, direction, start, stop)
    if len(pin) == 0:
        return None, "no pin crossing"

    out = crossings(time, output, half, direction, pin[0], stop)
    if len(out) == 0:
        return None, "missing"
    return out[0] - pin[0], ""


def step_delays(time, inp, inn, output, vdd, seg, rise_at, fall_at, segments):
    """Measure the rising and falling step delay of every segment."""
    differential = inp - inn
    end = time[-1]
    steps = []
    for i in range(segments):
        steps.append((i, RISING, i * seg + rise_at))
        steps.append((i, FALLING, i * seg + fall_at))

    edges = []
    for number, (segment, direction, start) in enumerate(steps):
        if number + 1 < len(steps):
            stop = steps[number + 1][2]
        else:
            stop = end
        stop = min(stop, end)
        window = stop - start
        if window <= 0:
            raise ValueError(f"step at {start:.6g} s lies outside the record")

        delay, failure = edge_delay(time, differential, output, vdd, direction, start, stop)
        if failure:
            delay = window
        edges.append(Edge(segment, direction, float(start), float(window), float(delay), failure))
    return edges


def delay_spread(edges):
    """Worst of the rising and the falling delay spread; a failed edge sets it to its window."""
    failed = [edge.window for edge in edges if edge.failure]
    if failed:
        return max(failed)

    spread = 0.0
    for direction in (RISING, FALLING):
        delays = [edge.delay for edge in edges if edge.direction == direction]
        if delays:
            spread = max(spread, max(delays) - min(delays))
    return spread


def slowest_edge(edges):
    return max(edges, key=lambda edge: edge.delay)


def segment_common_mode(time, inp, inn, seg, segment, ramp=1e-9):
    start = segment * seg + ramp
    stop = min((segment + 1) * seg, time[-1])
    return time_mean(time, 0.5 * (inp + inn), start, stop)


# duty cycle

def duty_cycle(time, output, vdd, period, settle, periods, tolerance=0.1):
    """Fraction of time the output is high over a whole number of periods, 0 when edges are missing."""
    half = vdd / 2
    stop = settle + periods * period
    if stop > time[-1] + 1e-5 * abs(time[-1]):
        raise ValueError(f"duty window ends at {stop:.6g} s, after the record")
    stop = min(stop, time[-1])

    rises = crossings(time, output, half, RISING, settle, stop)
    falls = crossings(time, output, half, FALLING, settle, stop)
    if min(len(rises), len(falls)) < max(1, periods - 1):
        return 0.0
    for edges in (rises, falls):
        intervals = np.diff(edges)
        if np.any(np.abs(intervals - period) > tolerance * period):
            return 0.0

    changes = np.sort(np.concatenate((rises, falls)))
    marks = np.concatenate(([settle], changes, [stop]))
    state = rises[0] > falls[0]
    high_time = 0.0
    for first, second in zip(marks[:-1], marks[1:]):
        if state:
            high_time += second - first
        state = not state
    return high_time / (stop - settle)


# dc offset

def offset(differential, output, vdd):
    """Pin differential at which the output rises through vdd/2, or the sweep end that bounds it."""
    order = np.argsort(differential, kind="stable")
    x = differential[order]
    y = output[order]
    found = crossings(x, y, vdd / 2, RISING)
    if len(found) == 0:
        if y[0] >= vdd / 2:
            return x[0], False
        return x[-1], False
    return found[0], True


# received swing and supply power

def received_swing(time, inp, inn, bits, t0, tb, sample=0.9):
    """Settled pin differential of ones minus that of zeros, from bits equal to the bit before."""
    differential = inp - inn
    ones = []
    zeros = []
    for k in range(1, len(bits)):
        when = t0 + (k + sample) * tb
        if bits[k] != bits[k - 1] or when > time[-1]:
            continue
        level = value_at(time, differential, when)
        (ones if bits[k] else zeros).append(level)
    if not ones or not zeros:
        raise ValueError("no settled bits of both values to measure the swing")
    return np.mean(ones) - np.mean(zeros)


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from the supply source, whose branch current is negative when it delivers."""
    return vdd * time_mean(time, -current, start, stop)


# transmitter output

# medians are taken on a uniform grid, because ngspice crowds its steps into
# the edges and a median of its own samples would lean towards the transitions
GRID_POINTS = 100001


def uniform_samples(time, values, start, stop, points=GRID_POINTS):
    return np.interp(np.linspace(start, stop, points), time, values)


def window_samples(time, values, start, stop):
    """Raw samples inside (start, stop), with the interpolated values at both ends."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate(([ends[0]], values[inside], [ends[1]]))


def settled_levels(time, differential, start, stop):
    """Time-weighted medians of the differential below and above zero, None for a side it never reaches."""
    samples = uniform_samples(time, differential, start, stop)
    below = samples[samples < 0]
    above = samples[samples > 0]
    low = float(np.median(below)) if len(below) else None
    high = float(np.median(above)) if len(above) else None
    return low, high


@dataclass
class Transition:
    direction: int
    zero: float
    duration: float | None
    complete: bool


def transitions(time, differential, low, high, start, stop, low_fraction=0.2, high_fraction=0.8):
    """20% to 80% time of every edge that crosses zero inside [start, stop), None where a level is never reached."""
    # each edge is bounded by the crossings nearest its zero crossing, so ringing
    # about the 20% or 80% level cannot shorten it
    span = high - low
    found = []
    for direction in (RISING, FALLING):
        if direction == RISING:
            begin_level, end_level = low + low_fraction * span, low + high_fraction * span
        else:
            begin_level, end_level = low + high_fraction * span, low + low_fraction * span
        begins = crossings(time, differential, begin_level, direction)
        ends = crossings(time, differential, end_level, direction)
        for zero in crossings(time, differential, 0.0, direction, start, stop):
            before = begins[begins <= zero]
            after = ends[ends >= zero]
            if len(before) and len(after):
                found.append(Transition(direction, float(zero), float(after[0] - before[-1]), True))
            else:
                found.append(Transition(direction, float(zero), None, False))
    found.sort(key=lambda transition: transition.zero)
    return found


def excursion(time, values, start, stop):
    """Time-weighted median of a waveform over [start, stop], with its lowest and highest sample."""
    median = float(np.median(uniform_samples(time, values, start, stop)))
    samples = window_samples(time, values, start, stop)
    return median, float(np.min(samples)), float(np.max(samples))


# start-up

def bit_means(time, values, t0, tb, first, count):
    """Mean of a waveform over each bit interval t0 + k*tb to t0 + (k+1)*tb, k from first on."""
    return np.array([
        time_mean(time, values, t0 + k * tb, t0 + (k + 1) * tb) for k in range(first, first + count)
    ])


def farthest(values, reference):
    return values[int(np.argmax(np.abs(np.asarray(values) - reference)))]


def settled_from(values, reference, band):
    """Index from which every value lies within band of reference, or None if the last does not."""
    outside = np.nonzero(np.abs(np.asarray(values) - reference) > band)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(values) - 1:
        return None
    return int(outside[-1]) + 1


# transmitter bits

def bit_phase(time, differential, t0, tb, windows):
    """Circular mean, in [0, tb), of the differential's zero crossings in the windows after the t0 grid; None without one."""
    found = [
        crossings(time, differential, 0.0, direction, start, stop)
        for start, stop in windows for direction in (RISING, FALLING)
    ]
    found = np.concatenate(found)
    if len(found) == 0:
        return None
    angle = np.angle(np.mean(np.exp(2j * np.pi * (found - t0) / tb)))
    return float((angle / (2 * np.pi) * tb) % tb)


def bit_levels(time, differential, common, starts, tb, settled=(0.25, 0.75)):
    """Mean differential over the settled part of each bit, and mean common mode over the whole bit."""
    first, last = settled
    levels = np.array([time_mean(time, differential, start + first * tb, start + last * tb) for start in starts])
    commons = np.array([time_mean(time, common, start, start + tb) for start in starts])
    return levels, commons


def data_lag(levels, bits, pins, lags):
    """Lag, among lags, at which the pins' bits pins (numbers on the data grid) best carry bits in their sign."""
    best = None
    for lag in lags:
        numbers = np.asarray(pins) - lag
        if numbers[0] < 0 or numbers[-1] >= len(bits):
            raise ValueError(f"pin bits {pins[0]} to {pins[-1]} at lag {lag} fall outside the {len(bits)} data bits")
        score = np.sum(np.where(bits[numbers] == 1, 1.0, -1.0) * levels)
        if best is None or score > best[0]:
            best = (score, lag)
    return best[1]


def within_from(inside):
    """Index from which every entry is true, or None if the last is not."""
    outside = np.nonzero(~np.asarray(inside, dtype=bool))[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(inside) - 1:
        return None
    return int(outside[-1]) + 1
