import numpy as np
import pytest

from onda_rail.stimulus import tx_startup_bits
from synthetic import TB, VDD, ramps, write_plan, write_raw
from test_post import assert_unreadable, run_post

LEAD_BITS = 10
EN_AT = 20e-9
OFF_FROM = 10e-9
COUNT_FROM = 120e-9
COUNT = 64
LOCK = 16
EN_DELAY = 150e-12
PHASE = 0.8
NAMES = ["time", "v(en)", "v(clk)", "v(dout)", "v(rxo)", "i(vdd)"]


def sent_bits():
    return tx_startup_bits(LEAD_BITS)


def wake_record(received, lag=1, off_current=0.3e-6, bumps=(), wake=True, en_rises=True, step=TB / 50):
    """A lane that is off until EN_AT, then returns received[n - lag] at clock edge n; bumps are
    (start, height) triangles of 2 ns on rxo while it is off."""
    first = int(np.ceil(COUNT_FROM / TB - 1e-6))
    stop = (first + COUNT + 3) * TB if wake else EN_AT
    time = np.arange(0.0, stop + step / 2, step)

    enable = ramps(time, [(EN_AT + EN_DELAY - 50e-12, VDD)], 0.0, 100e-12) if en_rises else np.zeros_like(time)

    clock_changes, data_changes = [], []
    state = 0
    edge = EN_AT + PHASE * TB
    while edge < stop:
        clock_changes += [(edge, VDD), (edge + TB / 2, 0.0)]
        n = int(np.floor(edge / TB))
        bit = int(received[n - lag]) if 0 <= n - lag < len(received) else 0
        if bit != state:
            data_changes.append((edge + 150e-12, VDD * bit))
            state = bit
        edge += TB
    clock = ramps(time, clock_changes, 0.0, 30e-12)
    data = ramps(time, data_changes, 0.0, 40e-12)

    output = np.where(time < EN_AT, 0.01, data)
    for start, height in bumps:
        output = output + height * np.clip(1.0 - np.abs(time - start - 1e-9) / 1e-9, 0.0, 1.0)

    # a start-up spike before the window and the running lane after it must not count
    current = np.where(time < EN_AT + EN_DELAY, -off_current, -600e-6)
    current = current - 50e-6 * ((time > 2e-9) & (time < 4e-9))
    return time, enable, clock, data, output, current


def wake_run(folder, received=None, names=NAMES, wake=True, **options):
    received = sent_bits() if received is None else received
    time, enable, clock, data, output, current = wake_record(received, wake=wake, **options)
    columns = {"time": time, "v(en)": enable, "v(clk)": clock, "v(dout)": data, "v(rxo)": output,
               "i(vdd)": current}
    write_raw(folder / "rx_wake.raw", names, [columns[name] for name in names])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": float(time[-1]), "swing": 0.1, "rate": 1 / TB, "te": 100e-12,
        "lead_bits": LEAD_BITS, "wake": int(wake), "en_at": EN_AT, "off_from": OFF_FROM,
        "count_from": COUNT_FROM, "bits": COUNT, "lock": LOCK, "lag_min": 0, "lag_max": 2,
    })
    return time


def garbled_until(bit):
    """The sent bits, inverted from the first bit after en rises up to bit."""
    received = sent_bits().copy()
    awake = int(np.ceil((EN_AT + EN_DELAY) / TB))
    received[awake:bit] = 1 - received[awake:bit]
    return received


def test_figures(tmp_path):
    wake_run(tmp_path, received=garbled_until(30))
    result, figures = run_post("rx_wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"off_current_ua", "off_rxo_v", "errors", "bits", "lag", "wake_ns"}
    assert figures["off_current_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["off_rxo_v"] == pytest.approx(0.01, abs=1e-4)
    assert figures["errors"] == 0
    assert figures["bits"] == 64
    assert figures["lag"] == 1
    assert figures["wake_ns"] == pytest.approx(30 * TB * 1e9 - (EN_AT + EN_DELAY) * 1e9, abs=0.01)


def test_awake_at_once(tmp_path):
    wake_run(tmp_path)
    result, figures = run_post("rx_wake", tmp_path)
    assert result.returncode == 0, result.stderr
    awake = np.ceil((EN_AT + EN_DELAY) / TB) * TB
    assert figures["wake_ns"] == pytest.approx((awake - EN_AT - EN_DELAY) * 1e9, abs=0.01)
    assert 0 < figures["wake_ns"] < TB * 1e9


def test_off_record_alone(tmp_path):
    wake_run(tmp_path, wake=False, off_current=0.8e-6)
    result, figures = run_post("rx_wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"off_current_ua", "off_rxo_v"}
    assert figures["off_current_ua"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("bumps, expected", [
    (((12e-9, 0.05), (15e-9, 0.3)), 0.31),
    (((12e-9, 0.3), (15e-9, 0.05)), 0.31),
    (((5e-9, 0.9),), 0.01),
])
def test_highest_rxo_in_both_orders(tmp_path, bumps, expected):
    # a bump before the window does not count
    wake_run(tmp_path, wake=False, bumps=bumps)
    result, figures = run_post("rx_wake", tmp_path)
    assert result.returncode == 0
    assert figures["off_rxo_v"] == pytest.approx(expected, abs=2e-3)


def test_errors_in_the_counted_bits(tmp_path):
    received = sent_bits().copy()
    first = int(np.ceil(COUNT_FROM / TB - 1e-6))
    wrong = [first + 3, first + 20, first + 50]
    received[wrong] = 1 - received[wrong]
    wake_run(tmp_path, received=received)
    result, figures = run_post("rx_wake", tmp_path)
    assert result.returncode == 0
    assert figures["errors"] == 3
    assert figures["wake_ns"] == pytest.approx(((first + 51) * TB - EN_AT - EN_DELAY) * 1e9, abs=0.01)


def test_lane_that_never_wakes(tmp_path):
    wake_run(tmp_path, received=np.zeros_like(sent_bits()))
    result, figures = run_post("rx_wake", tmp_path)
    assert result.returncode == 0
    first = int(np.ceil(COUNT_FROM / TB - 1e-6))
    assert figures["errors"] == int(np.sum(sent_bits()[first:first + COUNT]))
    assert figures["wake_ns"] == pytest.approx(((first + COUNT) * TB - EN_AT - EN_DELAY) * 1e9, abs=0.01)
    assert "last counted bit" in result.stderr


def test_en_never_rises(tmp_path):
    wake_run(tmp_path, en_rises=False)
    result, figures = run_post("rx_wake", tmp_path)
    assert result.returncode == 0
    first = int(np.ceil(COUNT_FROM / TB - 1e-6))
    assert figures["wake_ns"] == pytest.approx(((first + COUNT) * TB - EN_AT) * 1e9, abs=0.01)
    assert "en never rises" in result.stderr


def test_record_too_short_for_the_counted_bits(tmp_path):
    wake_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(plan.replace("lag_min = 0", "lag_min = 3").replace("lag_max = 2", "lag_max = 4"))
    result, _ = run_post("rx_wake", tmp_path)
    assert result.returncode == 2
    assert "counted bits" in result.stderr


def test_missing_vector(tmp_path):
    wake_run(tmp_path, names=["time", "v(clk)", "v(dout)", "v(rxo)", "i(vdd)"])
    assert_unreadable("rx_wake", tmp_path, "v(en)")


def test_truncated(tmp_path):
    wake_run(tmp_path)
    raw = tmp_path / "rx_wake.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - 6 * 8 * 100])
    assert_unreadable("rx_wake", tmp_path, "truncated")


def test_plan_without_a_key(tmp_path):
    wake_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(plan.replace("count_from", "counted_from"))
    assert_unreadable("rx_wake", tmp_path, "no count_from")
