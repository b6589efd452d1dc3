import numpy as np
import pytest

from onda_rail.checker import CheckerError, check_bits
from synthetic import T0, TB, VDD, lane_record, prbs_bits

LAG_MIN = 0
LAG_MAX = 4


def check(received, lag=2, **options):
    time, _, _, clock, data = lane_record(received, lag=lag, **options)
    return check_bits(time, clock, data, VDD, prbs_bits(), T0, TB, 16, LAG_MIN, LAG_MAX)


def test_known_sequence():
    result = check(prbs_bits())
    assert (result.errors, result.lag, result.compared) == (0, 2, 127)
    assert result.preamble_mismatches == 0


@pytest.mark.parametrize("lag", range(LAG_MIN, LAG_MAX + 1))
def test_lag_locked_at_each_value(lag):
    result = check(prbs_bits(), lag=lag)
    assert (result.errors, result.lag, result.compared) == (0, lag, 127)


@pytest.mark.parametrize("phase", [0.05, 0.5, 0.95])
def test_clock_phase(phase):
    result = check(prbs_bits(), phase=phase)
    assert (result.errors, result.lag) == (0, 2)


def test_single_error_counted():
    received = prbs_bits().copy()
    received[100] ^= 1
    assert check(received).errors == 1


def test_slip_in_the_middle_is_not_realigned():
    sent = prbs_bits()
    received = np.concatenate((sent[:80], sent[81:], [0]))
    result = check(received)
    assert result.lag == 2
    assert result.compared == 127
    # a checker that realigned would see one or two errors
    assert 15 <= result.errors <= 50


def test_inverted_polarity():
    result = check(1 - prbs_bits())
    assert result.compared == 127
    assert result.errors >= 63


def test_preamble_tie_goes_to_smaller_lag():
    received = np.zeros(143, dtype=int)
    result = check(received)
    assert result.lag == LAG_MIN


def test_short_record_is_unreadable():
    time, _, _, clock, data = lane_record(prbs_bits(), lag=2)
    keep = time <= T0 + 120 * TB
    with pytest.raises(CheckerError, match="127"):
        check_bits(time[keep], clock[keep], data[keep], VDD, prbs_bits(), T0, TB, 16, LAG_MIN, LAG_MAX)


def test_record_one_bit_short_is_unreadable():
    # lag 4 puts the last compared bit at edge 146, so the record must reach it
    time, _, _, clock, data = lane_record(prbs_bits(), lag=4, tail=5)
    assert check_bits(time, clock, data, VDD, prbs_bits(), T0, TB, 16, 0, 4).compared == 127
    keep = time <= T0 + 146 * TB
    with pytest.raises(CheckerError):
        check_bits(time[keep], clock[keep], data[keep], VDD, prbs_bits(), T0, TB, 16, 0, 4)


def test_dead_clock_is_unreadable():
    time, _, _, clock, data = lane_record(prbs_bits())
    with pytest.raises(CheckerError):
        check_bits(time, np.zeros_like(clock), data, VDD, prbs_bits(), T0, TB, 16, LAG_MIN, LAG_MAX)
