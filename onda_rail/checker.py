from dataclasses import dataclass

import numpy as np

from onda_rail.measure import RISING, crossings, value_at

COMPARED_BITS = 127


class CheckerError(Exception):
    pass


@dataclass
class CheckResult:
    errors: int
    lag: int
    compared: int
    preamble_mismatches: int


def sample_bits(time, clock, data, vdd, t0, tb):
    """Bit index at the pins and received bit for every rising clock edge."""
    edges = crossings(time, clock, vdd / 2, RISING)
    edges = edges[edges + tb / 2 <= time[-1]]
    received = value_at(time, data, edges + tb / 2) >= vdd / 2
    index = np.floor((edges - t0) / tb).astype(int)
    return index, received.astype(int)


def received_by_bit(index, received, lag, first, count):
    """Map transmitted bit number to the received bit, keeping the first edge of each bit."""
    found = {}
    for n, bit in zip(index, received):
        sent = n - lag
        if first <= sent < first + count and sent not in found:
            found[sent] = bit
    return found


def lock_lag(index, received, bits, preamble, lag_min, lag_max):
    """Lag with the fewest preamble mismatches; a preamble bit that was never sampled counts as one."""
    best = None
    for lag in range(lag_min, lag_max + 1):
        found = received_by_bit(index, received, lag, 0, preamble)
        mismatches = preamble - sum(1 for n, bit in found.items() if bit == bits[n])
        if best is None or mismatches < best[1]:
            best = (lag, mismatches)
    return best


def check_bits(time, clock, data, vdd, bits, t0, tb, preamble, lag_min, lag_max):
    """Lock the lag on the preamble, then count errors in the 127 bits that follow it."""
    bits = np.asarray(bits)
    if len(bits) < preamble + COMPARED_BITS:
        raise CheckerError(f"{len(bits)} transmitted bits, {preamble + COMPARED_BITS} are needed")
    if lag_min > lag_max:
        raise CheckerError(f"lag range {lag_min} to {lag_max} is empty")

    index, received = sample_bits(time, clock, data, vdd, t0, tb)
    lag, mismatches = lock_lag(index, received, bits, preamble, lag_min, lag_max)

    found = received_by_bit(index, received, lag, preamble, COMPARED_BITS)
    if len(found) < COMPARED_BITS:
        raise CheckerError(
            f"only {len(found)} of {COMPARED_BITS} bits after the preamble were sampled at lag {lag}"
        )
    errors = sum(1 for n, bit in found.items() if bit != bits[n])
    return CheckResult(errors, lag, len(found), mismatches)
