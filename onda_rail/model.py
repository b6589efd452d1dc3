from dataclasses import dataclass, field

import numpy as np

RISING = 1
FALLING = -1


class ModelError(Exception):
    pass


# pad network

@dataclass
class PadNetwork:
    """Differential half circuit: source resistor and bond wire into the pin capacitance (pad and lane)
    and half the termination.

    H(s) = Rp / (L Rp C s^2 + (L + Rs Rp C) s + Rs + Rp)
    """

    source_ohm: float
    bond_henry: float
    pin_farad: float
    load_ohm: float

    def coefficients(self):
        rs, l, c, rp = self.source_ohm, self.bond_henry, self.pin_farad, self.load_ohm
        return l * rp * c, l + rs * rp * c, rs + rp

    @property
    def divider(self):
        return self.load_ohm / (self.source_ohm + self.load_ohm)

    def poles(self):
        a, b, c = self.coefficients()
        root = np.sqrt(complex(b * b - 4 * a * c))
        return (-b + root) / (2 * a), (-b - root) / (2 * a)

    def step(self, t):
        """Pin response to a unit source step, normalised to 1 when settled."""
        t = np.asarray(t, dtype=float)
        p1, p2 = self.poles()
        inside = np.maximum(t, 0.0)
        y = 1 + (p2 * np.exp(p1 * inside) - p1 * np.exp(p2 * inside)) / (p1 - p2)
        return np.where(t > 0, y.real, 0.0)

    def ramp(self, t, rise):
        """Pin response to a unit source ramp of the given rise time, normalised like step()."""
        return (self._step_integral(t) - self._step_integral(np.asarray(t) - rise)) / rise

    def _step_integral(self, t):
        t = np.asarray(t, dtype=float)
        p1, p2 = self.poles()
        inside = np.maximum(t, 0.0)
        y = inside + (p2 / p1 * (np.exp(p1 * inside) - 1) - p1 / p2 * (np.exp(p2 * inside) - 1)) / (p1 - p2)
        return np.where(t > 0, y.real, 0.0)


@dataclass
class PinEdges:
    start: np.ndarray
    direction: np.ndarray
    before: np.ndarray
    after: np.ndarray
    crossing: np.ndarray
    slope: np.ndarray
    gap: np.ndarray


def pin_edges(pad, times, levels, rise, history=2, span=0.6e-9, step=1e-12, chunk=2000):
    """Zero crossings of the pin differential for source steps between settled pin levels.

    levels[k] holds from times[k - 1] onwards; levels[0] is the level before the first step.
    Each crossing sums the responses of its own step and of the steps before it.
    """
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(levels) != len(times) + 1:
        raise ModelError("pin_edges needs one level more than step times")
    change = np.diff(levels)
    direction = np.sign(change).astype(int)
    if np.any(np.sign(levels[:-1]) == np.sign(levels[1:])):
        raise ModelError("a step does not cross zero at the pins")

    count = len(times)
    grid = np.arange(0.0, span, step)
    crossing = np.empty(count)
    slope = np.empty(count)
    for first in range(0, count, chunk):
        index = np.arange(first, min(first + chunk, count))
        waveform = np.tile(levels[index][:, None], (1, len(grid)))
        for back in range(history + 1):
            source = index - back
            valid = source >= 0
            when = times[index][valid, None] + grid[None, :] - times[source[valid]][:, None]
            settled = 1.0 if back else 0.0
            waveform[valid] += change[source[valid]][:, None] * (pad.ramp(when, rise) - settled)

        signed = waveform * direction[index][:, None]
        crossed = signed >= 0
        after = np.argmax(crossed, axis=1)
        rows = np.arange(len(index))
        if np.any(~crossed[rows, after]) or np.any(after == 0):
            raise ModelError("a pin step did not cross zero within the span")
        y1, y2 = waveform[rows, after - 1], waveform[rows, after]
        crossing[index] = times[index] + grid[after - 1] + step * y1 / (y1 - y2)
        slope[index] = np.abs(y2 - y1) / step

    gap = np.full(count, np.inf)
    gap[1:] = np.diff(times)
    return PinEdges(times, direction, levels[:-1], levels[1:], crossing, slope, gap)


# front end and buffer

@dataclass
class FrontEnd:
    """Delay from the pin crossing to the trip point of out, and the slope of out there, at one
    corner and common mode, followed by rx_buf.

    table[direction] and slope[direction] are indexed by the settled pin level before and after the
    edge (magnitudes, ascending in levels) and interpolated in the reciprocal of the level. A step
    one bit after the step before it adds memory[direction][(before, after)], taken at the nearest
    pair. rx_buf adds buffer[direction] = (t0, k) as t0 + k / slope of out.
    """

    levels: np.ndarray
    table: dict
    slope: dict
    memory: dict
    buffer: dict
    bit: float

    def settled(self, direction, before, after, grid=None):
        u = 1.0 / self.levels
        ub, ua = 1.0 / np.abs(before), 1.0 / np.abs(after)
        low, high = u.min(), u.max()
        slack = 1e-6 * (high - low)
        if np.any((ub < low - slack) | (ub > high + slack) | (ua < low - slack) | (ua > high + slack)):
            raise ModelError("an edge level lies outside the front-end table")

        order = np.argsort(u)
        u = u[order]
        grid = (self.table if grid is None else grid)[direction][np.ix_(order, order)]
        i = np.clip(np.searchsorted(u, ub) - 1, 0, len(u) - 2)
        j = np.clip(np.searchsorted(u, ua) - 1, 0, len(u) - 2)
        wb = (ub - u[i]) / (u[i + 1] - u[i])
        wa = (ua - u[j]) / (u[j + 1] - u[j])
        return ((1 - wb) * (1 - wa) * grid[i, j] + wb * (1 - wa) * grid[i + 1, j]
                + (1 - wb) * wa * grid[i, j + 1] + wb * wa * grid[i + 1, j + 1])

    def extra(self, direction, before, after, gap):
        pairs = list(self.memory[direction])
        points = np.array(pairs)
        result = np.zeros(len(before))
        short = gap < 1.5 * self.bit
        for n in np.nonzero(short)[0]:
            distance = np.hypot(points[:, 0] - abs(before[n]), points[:, 1] - abs(after[n]))
            result[n] = self.memory[direction][pairs[int(np.argmin(distance))]]
        return result

    def delay(self, edges):
        """Pin crossing to rxo crossing for every edge: front end, memory and buffer."""
        total = np.empty(len(edges.crossing))
        for direction in (RISING, FALLING):
            pick = edges.direction == direction
            before, after, gap = edges.before[pick], edges.after[pick], edges.gap[pick]
            start, per_slope = self.buffer[direction]
            slope = self.settled(direction, before, after, self.slope)
            total[pick] = (self.settled(direction, before, after)
                           + self.extra(direction, before, after, gap)
                           + start + per_slope / slope)
        return total


# sampler

@dataclass
class Sampler:
    """Bench clock and flip-flop: data crossing rxo at the clock crossing plus delta is stored
    when delta <= window[d][0], missed when delta >= window[d][1], and uncertain between."""

    clock_offset: float
    window: dict


def sample(sampler, t0, bit, count, crossings, directions, first_level):
    """Value stored at each clock and whether a data crossing fell inside the window."""
    order = np.argsort(crossings)
    crossings = np.asarray(crossings)[order]
    directions = np.asarray(directions)[order]
    clocks = t0 + np.arange(count) * bit + sampler.clock_offset

    early = np.array([sampler.window[d][0] for d in directions])
    late = np.array([sampler.window[d][1] for d in directions])

    # a crossing is stored when it lies at or before clock + early; the two windows differ by
    # tens of ps, far less than the spacing of crossings, so both shifted lists stay sorted
    stored = np.searchsorted(crossings - early, clocks, side="right")
    levels = np.concatenate(([first_level], (directions > 0).astype(int)))
    values = levels[stored]

    # crossings between clock + early and clock + late leave the stored value uncertain
    upper = np.searchsorted(crossings - late, clocks, side="left")
    uncertain = upper > stored
    return values, uncertain


def window_margin(sampler, t0, bit, count, crossings, directions):
    """Least distance from any data crossing to the flip-flop window of the clock nearest to it."""
    clocks = t0 + np.arange(count) * bit + sampler.clock_offset
    early = np.array([sampler.window[d][0] for d in directions])
    late = np.array([sampler.window[d][1] for d in directions])
    nearest = np.clip(np.searchsorted(clocks, crossings), 1, count - 1)
    margin = np.full(len(crossings), np.inf)
    for shift in (-1, 0):
        clock = clocks[nearest + shift]
        margin = np.minimum(margin, np.maximum(clock + early - crossings, crossings - clock - late))
    return float(np.min(margin))


def bit_errors(values, uncertain, bits, preamble, lags=(0, 1, 2)):
    """Errors after the preamble at the best latency, uncertain samples counting as errors."""
    best = None
    count = len(bits)
    for lag in lags:
        received = values[preamble + lag:count]
        sent = bits[preamble:count - lag]
        wrong = (received != sent) | uncertain[preamble + lag:count]
        errors = int(np.sum(wrong))
        if best is None or errors < best:
            best = errors
    return best


# the lane

@dataclass
class Lane:
    pad: PadNetwork
    front_end: FrontEnd
    sampler: Sampler
    noise_volt: float
    source_rise: float
    seed: int = 1
    rng: np.random.Generator = field(init=False)

    def __post_init__(self):
        self.rng = np.random.default_rng(self.seed)

    def edges(self, bits, t0, bit, swing, offset):
        """Pin edges of a bit record at the given pin swing and offset, its first bit held before t0."""
        bits = np.asarray(bits)
        change = np.nonzero(bits[1:] != bits[:-1])[0] + 1
        levels = np.where(bits[np.concatenate(([0], change))] > 0, swing / 2, -swing / 2) + offset
        return pin_edges(self.pad, t0 + change * bit, levels, self.source_rise)

    def jitter(self, edges):
        return self.rng.normal(0.0, 1.0, len(edges.crossing)) * self.noise_volt / edges.slope

    def output_crossings(self, edges):
        return edges.crossing + self.front_end.delay(edges) + self.jitter(edges)

    def errors(self, bits, t0, bit, swing, offset, preamble):
        """Bit errors after the preamble, and the least timing margin to the flip-flop window."""
        edges = self.edges(bits, t0, bit, swing, offset)
        crossings = self.output_crossings(edges)
        values, uncertain = sample(self.sampler, t0, bit, len(bits), crossings, edges.direction,
                                   int(bits[0]))
        margin = window_margin(self.sampler, t0, bit, len(bits), crossings, edges.direction)
        return bit_errors(values, uncertain, np.asarray(bits), preamble), margin
