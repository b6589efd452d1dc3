import numpy as np

# feedback taps (x^a + x^b + 1) of the usual PRBS family
TAPS = {
    7: (7, 6),
    9: (9, 5),
    11: (11, 9),
    15: (15, 14),
    20: (20, 3),
    23: (23, 18),
    31: (31, 28),
}


def prbs(order, length):
    """Bits of the PRBS of the given order from an all-ones seed, as a numpy array of 0 and 1."""
    if order not in TAPS:
        raise ValueError(f"no polynomial for PRBS order {order}")
    if length < 0:
        raise ValueError("length must not be negative")

    first, second = TAPS[order]
    mask = (1 << order) - 1
    state = mask
    bits = np.zeros(length, dtype=np.int8)
    for k in range(length):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[k] = bit
    return bits
