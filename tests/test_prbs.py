import numpy as np
import pytest

from onda_rail.prbs import prbs


def period(bits):
    for candidate in range(1, len(bits)):
        if np.array_equal(bits[candidate:], bits[:-candidate]):
            return candidate
    return None


def runs(bits, value):
    lengths = []
    count = 0
    for bit in bits:
        if bit == value:
            count += 1
        elif count:
            lengths.append(count)
            count = 0
    if count:
        lengths.append(count)
    return lengths


def test_prbs7_period_and_balance():
    bits = prbs(7, 3 * 127)
    assert set(np.unique(bits)) == {0, 1}
    assert period(bits) == 127
    one_period = bits[:127]
    assert one_period.sum() == 64
    assert runs(one_period, 1).count(7) == 1
    assert max(runs(one_period, 1)) == 7
    assert max(runs(one_period, 0)) == 6


def test_prbs7_known_start():
    # all-ones seed, x^7 + x^6 + 1
    assert "".join(map(str, prbs(7, 16))) == "0000001000001100"


def test_prbs15_period_and_balance():
    bits = prbs(15, 32767 + 200)
    assert np.array_equal(bits[32767:], bits[:200])
    one_period = bits[:32767]
    assert one_period.sum() == 16384
    assert max(runs(one_period, 1)) == 15
    assert runs(one_period, 1).count(15) == 1
    for shorter in (1, 127, 16383):
        assert not np.array_equal(one_period[:200], one_period[shorter:shorter + 200])


def test_prefix_is_stable():
    assert np.array_equal(prbs(7, 143)[:50], prbs(7, 50))
    assert len(prbs(7, 0)) == 0


def test_unknown_order():
    with pytest.raises(ValueError):
        prbs(8, 10)
