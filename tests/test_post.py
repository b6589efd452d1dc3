import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from onda_rail.prbs import prbs
from onda_rail.rawfile import read_raw

from synthetic import (
    FALL_AT, LEVELS, RISE_AT, SEG, T0, TB, TE, VDD,
    glitch, lane_record, prbs_bits, ramps, step_record, tx_bit_record, tx_record, write_plan, write_raw,
)

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PS = 1e-12


def run_post(bench, folder):
    result = subprocess.run(
        [sys.executable, "-m", "onda_rail.post", bench, "--dir", str(folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray output line {line!r}"
        assert match.group(1) not in figures
        figures[match.group(1)] = float(match.group(2))
    return result, figures


def assert_unreadable(bench, folder, reason):
    result, figures = run_post(bench, folder)
    assert result.returncode == 2
    assert figures == {}
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert reason in lines[0]


# run folders

def prbs7_run(folder, received=None, lag=2, names=None):
    received = prbs_bits() if received is None else received
    time, inp, inn, clock, data = lane_record(received, lag=lag)
    current = -0.5e-3 - 0.2e-3 * (data > VDD / 2)
    columns = {
        "time": time, "v(inp)": inp, "v(inn)": inn, "v(clk)": clock,
        "v(dout)": data, "v(rxo)": data, "i(vdd)": current,
    }
    names = list(columns) if names is None else names
    write_raw(folder / "prbs7.raw", names, [columns[name] for name in names])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": float(time[-1]), "swing": 0.1, "rate": 1 / TB, "t0": T0, "te": TE,
        "bits": 143, "preamble": 16, "order": 7, "lag_min": 0, "lag_max": 4,
    })
    return time, data, current


def step_run(folder, bench, rise, fall, levels=LEVELS, **options):
    time, inp, inn, output = step_record(np.array(rise) * PS, np.array(fall) * PS, levels=levels, **options)
    write_raw(folder / f"{bench}.raw", ["time", "v(inp)", "v(inn)", "v(rxo)"], [time, inp, inn, output])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": float(time[-1]), "swing": 0.2, "seg": SEG, "rise_at": RISE_AT,
        "fall_at": FALL_AT, "segments": len(levels),
    })


def duty_run(folder, high_fraction, period=5e-9, stop=120e-9):
    step = 5e-12
    time = np.arange(0, stop + step / 2, step)
    changes = []
    for start in np.arange(1.3e-9, stop, period):
        changes += [(start, VDD), (start + high_fraction * period, 0.0)]
    output = ramps(time, changes, 0.0, 50e-12)
    differential = 0.05 * (2 * output / VDD - 1)
    write_raw(folder / "duty.raw", ["time", "v(inp)", "v(inn)", "v(rxo)"],
              [time, 0.2 + differential / 2, 0.2 - differential / 2, output])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": stop, "swing": 0.1, "period": period, "settle": 20e-9, "periods": 20,
    })


def offset_run(folder, offset):
    sweep = np.linspace(-0.1, 0.1, 201)
    differential = 0.5 * sweep
    output = VDD / 2 * (1 + np.tanh((differential - offset) / 0.002))
    write_raw(folder / "offset.raw", ["v(v-sweep)", "v(inp)", "v(inn)", "v(rxo)"],
              [sweep, 0.2 + differential / 2, 0.2 - differential / 2, output],
              plotname="DC transfer characteristic")
    write_plan(folder / "plan.txt", {"vdd": VDD, "tstop": 0.0, "swing": 0.1})


# prbs7

def test_prbs7_clean(tmp_path):
    time, data, current = prbs7_run(tmp_path)
    result, figures = run_post("prbs7", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"errors", "bits", "lag", "swing_mv", "power_mw"}
    assert figures["errors"] == 0
    assert figures["bits"] == 127
    assert figures["lag"] == 2
    assert figures["swing_mv"] == pytest.approx(100, abs=0.01)

    start, stop = T0 + 16 * TB, T0 + 143 * TB
    inside = (time >= start) & (time <= stop)
    expected = VDD * np.mean(-current[inside]) * 1e3
    assert figures["power_mw"] == pytest.approx(expected, rel=2e-3)
    assert 0.9 < figures["power_mw"] < 1.26


def test_prbs7_inverted_fails_with_exit_0(tmp_path):
    prbs7_run(tmp_path, received=1 - prbs_bits())
    result, figures = run_post("prbs7", tmp_path)
    assert result.returncode == 0
    assert figures["errors"] >= 63
    assert figures["bits"] == 127


def test_prbs7_slip(tmp_path):
    sent = prbs_bits()
    prbs7_run(tmp_path, received=np.concatenate((sent[:100], sent[101:], [0])), lag=3)
    result, figures = run_post("prbs7", tmp_path)
    assert result.returncode == 0
    assert figures["lag"] == 3
    assert figures["errors"] >= 10


def test_prbs7_missing_vector(tmp_path):
    prbs7_run(tmp_path, names=["time", "v(inp)", "v(inn)", "v(dout)", "v(rxo)", "i(vdd)"])
    assert_unreadable("prbs7", tmp_path, "v(clk)")


def test_prbs7_truncated(tmp_path):
    prbs7_run(tmp_path)
    raw = tmp_path / "prbs7.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - 7 * 8 * 500])
    assert_unreadable("prbs7", tmp_path, "truncated")


def test_prbs7_stopped_early(tmp_path):
    time, _, _ = prbs7_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    later = float(time[-1]) + 5e-9
    (tmp_path / "plan.txt").write_text(re.sub(r"tstop = \S+", f"tstop = {later:.6g}", plan))
    assert_unreadable("prbs7", tmp_path, "short of the planned stop")


def test_prbs7_record_too_short_for_127_bits(tmp_path):
    # the lane never clocks the last bits in, though the file itself is whole
    time, _, _ = prbs7_run(tmp_path, lag=2)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(plan.replace("lag_min = 0", "lag_min = 4").replace("lag_max = 4", "lag_max = 5"))
    result, _ = run_post("prbs7", tmp_path)
    assert result.returncode == 2
    assert "127" in result.stderr


# delay and cm_sweep

def test_delay_figures(tmp_path):
    rise = [120, 180, 140, 300]
    fall = [100, 110, 130, 105]
    step_run(tmp_path, "delay", rise, fall)
    result, figures = run_post("delay", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["spread_ps"] == pytest.approx(180, abs=1)
    for i in range(4):
        assert figures[f"rise_ps_{i + 1}"] == pytest.approx(rise[i], abs=1)
        assert figures[f"fall_ps_{i + 1}"] == pytest.approx(fall[i], abs=1)
        assert figures[f"cm_mv_{i + 1}"] == pytest.approx(LEVELS[i] * 1e3, abs=0.01)
    assert len(figures) == 13


def test_delay_missing_edge_prints_the_window(tmp_path):
    step_run(tmp_path, "delay", [100] * 4, [100] * 4, missing=(2,))
    result, figures = run_post("delay", tmp_path)
    assert result.returncode == 0
    assert figures["rise_ps_3"] == pytest.approx((FALL_AT - RISE_AT) / PS)
    assert figures["spread_ps"] == pytest.approx((SEG - FALL_AT + RISE_AT) / PS)
    assert figures["rise_ps_2"] == pytest.approx(100, abs=1)
    assert "missing" in result.stderr


def test_delay_reversed_edge_prints_the_window(tmp_path):
    step_run(tmp_path, "delay", [100] * 4, [100] * 4, invert=(0,))
    result, figures = run_post("delay", tmp_path)
    assert result.returncode == 0
    assert figures["rise_ps_1"] == pytest.approx((FALL_AT - RISE_AT) / PS)
    assert figures["spread_ps"] >= (FALL_AT - RISE_AT) / PS


@pytest.mark.parametrize("order", [1, -1])
def test_cm_sweep_figures_in_both_orders(tmp_path, order):
    levels = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35][::order]
    rise = [150, 160, 410, 170, 155, 150][::order]
    fall = [140, 145, 150, 160, 380, 150][::order]
    step_run(tmp_path, "cm_sweep", rise, fall, levels=levels)
    result, figures = run_post("cm_sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"spread_ps", "slowest_cm_mv", "max_ps", "min_ps"}
    assert figures["slowest_cm_mv"] == pytest.approx(200, abs=0.01)
    assert figures["max_ps"] == pytest.approx(410, abs=1)
    assert figures["min_ps"] == pytest.approx(140, abs=1)
    assert figures["spread_ps"] == pytest.approx(260, abs=1)


def test_cm_sweep_dead_segment(tmp_path):
    levels = [0.1, 0.15, 0.2, 0.25]
    step_run(tmp_path, "cm_sweep", [100] * 4, [100] * 4, levels=levels, missing=(2,))
    result, figures = run_post("cm_sweep", tmp_path)
    assert result.returncode == 0
    window = (SEG - FALL_AT + RISE_AT) / PS
    assert figures["slowest_cm_mv"] == pytest.approx(200, abs=0.01)
    assert figures["max_ps"] == pytest.approx(window)
    assert figures["spread_ps"] == pytest.approx(window)
    assert figures["min_ps"] == pytest.approx(100, abs=1)


# duty and offset

def test_duty_figure(tmp_path):
    duty_run(tmp_path, 0.4)
    result, figures = run_post("duty", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"duty_pct": pytest.approx(40, abs=0.1)}


def test_duty_stuck_output(tmp_path):
    duty_run(tmp_path, 1.0)
    result, figures = run_post("duty", tmp_path)
    assert result.returncode == 0
    assert figures == {"duty_pct": 0}


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_figure(tmp_path, offset):
    offset_run(tmp_path, offset)
    result, figures = run_post("offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"offset_mv": pytest.approx(offset * 1e3, abs=0.1)}


def test_offset_beyond_the_sweep(tmp_path):
    offset_run(tmp_path, 0.08)
    result, figures = run_post("offset", tmp_path)
    assert result.returncode == 0
    assert figures == {"offset_mv": pytest.approx(50)}


# unreadable input

def test_missing_raw(tmp_path):
    duty_run(tmp_path, 0.5)
    (tmp_path / "duty.raw").unlink()
    assert_unreadable("duty", tmp_path, "no such file")


def test_missing_plan(tmp_path):
    duty_run(tmp_path, 0.5)
    (tmp_path / "plan.txt").unlink()
    assert_unreadable("duty", tmp_path, "no such file")


@pytest.mark.parametrize(
    "line, reason",
    [("periods = twenty", "not a number"), ("periods 20", "not a 'key = number' line"), ("periods = 20.5", "whole")],
)
def test_garbled_plan(tmp_path, line, reason):
    duty_run(tmp_path, 0.5)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(plan.replace("periods = 20\n", line + "\n"))
    assert_unreadable("duty", tmp_path, reason)


def test_plan_without_a_key(tmp_path):
    step_run(tmp_path, "delay", [100] * 4, [100] * 4)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(re.sub(r"fall_at = \S+\n", "", plan))
    assert_unreadable("delay", tmp_path, "no fall_at")


def test_garbled_raw(tmp_path):
    step_run(tmp_path, "delay", [100] * 4, [100] * 4)
    raw = tmp_path / "delay.raw"
    raw.write_bytes(b"\x00\x13garbage" + raw.read_bytes()[40:])
    result, figures = run_post("delay", tmp_path)
    assert result.returncode == 2
    assert figures == {}
    assert len(result.stderr.strip().splitlines()) == 1


def test_no_run_folder():
    result = subprocess.run(
        [sys.executable, "-m", "onda_rail.post", "delay"],
        cwd=ROOT, capture_output=True, text=True, timeout=60, env={"PATH": "/usr/bin:/bin"},
    )
    assert result.returncode == 2
    assert result.stdout == ""


# transmitter runs

TX_START = T0 + 16 * TB


def tx_tran_run(folder, rise=200, fall=200, names=None, **options):
    record = tx_record(rise * PS, fall * PS, **options)
    time = record["time"]

    # a larger glitch and a lower current before the window, which must not count
    record["v(outp)"] = record["v(outp)"] - glitch(time, T0 + 3 * TB, 0.1, 100e-12)
    record["v(outn)"] = record["v(outn)"] - glitch(time, T0 + 3 * TB, 0.1, 100e-12)
    record["i(vdd)"] = -2.2e-3 - 0.1e-3 * np.clip((time - TX_START) / 5e-12, 0.0, 1.0)

    names = list(record) if names is None else names
    write_raw(folder / "tx_tran.raw", names, [record[name] for name in names])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": float(time[-1]), "rate": 1 / TB, "t0": T0, "te": TE, "bits": 143, "preamble": 16,
    })
    return time


def tx_tran_window(time):
    return (time[-1] - TX_START) / PS


def test_tx_tran_figures(tmp_path):
    tx_tran_run(tmp_path, rise=300, fall=100)
    result, figures = run_post("tx_tran", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert set(figures) == {"transition_ps", "vod_mv", "cm_dip_mv", "cm_spike_mv", "cm_ripple_mv", "power_mw"}
    assert figures["transition_ps"] == pytest.approx(180, abs=0.5)
    assert figures["vod_mv"] == pytest.approx(200, abs=0.01)
    assert figures["cm_dip_mv"] == pytest.approx(40, abs=0.01)
    assert figures["cm_spike_mv"] == pytest.approx(15, abs=0.01)
    assert figures["cm_ripple_mv"] == pytest.approx(55, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.8 * 2.3, rel=1e-4)


@pytest.mark.parametrize("rise, fall", [(300, 100), (100, 300), (250, 240), (240, 250)])
def test_tx_tran_worst_edge_in_both_orders(tmp_path, rise, fall):
    tx_tran_run(tmp_path, rise=rise, fall=fall)
    result, figures = run_post("tx_tran", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["transition_ps"] == pytest.approx(0.6 * max(rise, fall), abs=0.5)


def test_tx_tran_ringing(tmp_path):
    tx_tran_run(tmp_path, rise=300, fall=100, ring=0.4)
    result, figures = run_post("tx_tran", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["transition_ps"] == pytest.approx(180, abs=2)
    assert figures["vod_mv"] == pytest.approx(200, abs=2)


@pytest.mark.parametrize("dip, spike", [(0.04, 0.015), (0.015, 0.04)])
def test_tx_tran_dip_and_spike_in_both_orders(tmp_path, dip, spike):
    tx_tran_run(tmp_path, dip=dip, spike=spike)
    result, figures = run_post("tx_tran", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cm_dip_mv"] == pytest.approx(dip * 1e3, abs=0.01)
    assert figures["cm_spike_mv"] == pytest.approx(spike * 1e3, abs=0.01)
    assert figures["cm_ripple_mv"] == pytest.approx((dip + spike) * 1e3, abs=0.01)


@pytest.mark.parametrize("first, side", [(0, "below"), (5, "below"), (143, "above")])
def test_tx_tran_no_transition(tmp_path, first, side):
    # the output is low until bit first and high after it, so any edge comes before the window
    bits = np.zeros(143, dtype=int)
    bits[first:] = 1
    time = tx_tran_run(tmp_path, bits=bits)
    result, figures = run_post("tx_tran", tmp_path)
    assert result.returncode == 0
    assert figures["transition_ps"] == pytest.approx(tx_tran_window(time), rel=1e-6)
    assert figures["vod_mv"] == 0
    assert "no transition in the window" in result.stderr
    assert f"never goes {side} zero" in result.stderr


def test_tx_tran_runt_pulse(tmp_path):
    # a one-bit pulse to the middle level crosses zero but never 80%, so each of
    # its edges runs to the next full edge of the same direction
    bits = prbs_bits()
    runt = next(k for k in range(40, 140) if bits[k] and not bits[k - 1] and not bits[k + 1])
    tx_tran_run(tmp_path, rise=200, fall=200, runt=runt)
    result, figures = run_post("tx_tran", tmp_path)
    assert result.returncode == 0, result.stderr

    next_rise = next(k for k in range(runt + 1, 143) if bits[k] and not bits[k - 1])
    last_fall = max(k for k in range(1, runt) if bits[k - 1] and not bits[k])
    rising = (next_rise - runt) * TB + 160e-12 - 80e-12
    falling = (runt + 1 - last_fall) * TB + 120e-12 - 40e-12
    assert figures["transition_ps"] == pytest.approx(max(rising, falling) / PS, abs=1)
    assert figures["transition_ps"] > 2 * TB / PS


def test_tx_tran_plan_without_a_key(tmp_path):
    tx_tran_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(re.sub(r"preamble = \S+\n", "", plan))
    assert_unreadable("tx_tran", tmp_path, "no preamble")


def test_swing_still_needed_by_the_receiver_benches(tmp_path):
    prbs7_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(re.sub(r"swing = \S+\n", "", plan))
    assert_unreadable("prbs7", tmp_path, "no swing")


# start-up

START_T0 = 60 * TB
START_RAMP = 20 * TB
SETTLE = 45e-9


def startup_common(time, bump=False, drift=False, marks=()):
    """Pin common mode that rises with the supply, falls linearly from 0.3 V to 0.2 V over 50 ns, then holds."""
    common = np.interp(time, [0.0, START_RAMP, START_RAMP + 50e-9], [0.0, 0.3, 0.2])
    edge = 5e-12
    if bump:
        common += 0.03 * ramps(time, [(START_T0 - 2 * TB, 1.0), (START_T0, 0.0)], 0.0, edge)
    if drift:
        common += np.interp(time, [START_T0, START_T0 + 143 * TB], [-0.02, 0.02])
    for bit, offset in marks:
        start = START_T0 + bit * TB
        common += offset * ramps(time, [(start, 1.0), (start + TB, 0.0)], 0.0, edge)
    return common


def startup_run(folder, received=None, ramp=START_RAMP, names=None, **options):
    received = prbs_bits() if received is None else received
    time, inp, inn, clock, data = lane_record(received, step=5e-12, t0=START_T0)
    common = startup_common(time, **options)
    pins = 4 * (inp - inn)

    # the lane's pins see 20 mV more on inp during the preamble, which the swing must leave out
    early = 0.02 * (time < START_T0 + 16 * TB)
    columns = {
        "time": time, "v(outp)": common + pins / 2, "v(outn)": common - pins / 2,
        "v(inp)": inp + early, "v(inn)": inn, "v(rclk)": clock, "v(clk)": clock, "v(dout)": data,
    }
    names = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(rclk)", "v(dout)"] if names is None else names
    write_raw(folder / "tx_startup.raw", names, [columns[name] for name in names])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": float(time[-1]), "rate": 1 / TB, "t0": START_T0, "te": TE,
        "bits": 143, "preamble": 16, "order": 7, "lag_min": 0, "lag_max": 4, "ramp": ramp, "vcmref": 0.2,
    })
    return time


def test_tx_startup_figures(tmp_path):
    startup_run(tmp_path)
    result, figures = run_post("tx_startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert set(figures) == {"errors", "bits", "lag", "cm_mv", "settle_ns", "swing_mv"}
    assert (figures["errors"], figures["bits"], figures["lag"]) == (0, 127, 2)
    assert figures["cm_mv"] == pytest.approx(200, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(SETTLE * 1e9, abs=0.01)
    assert figures["swing_mv"] == pytest.approx(100, abs=0.01)


def test_tx_startup_settling_on_the_bit_grid(tmp_path):
    # a ramp 1 ns late is counted from the next bit boundary of the t0 grid
    startup_run(tmp_path, ramp=START_RAMP + 1e-9)
    result, figures = run_post("tx_startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(SETTLE * 1e9 - 1, abs=0.01)


def test_tx_startup_settles_only_once_it_stays(tmp_path):
    # two bits 30 mV high just before t0 leave the band after it was entered
    startup_run(tmp_path, bump=True)
    result, figures = run_post("tx_startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx((START_T0 - START_RAMP) * 1e9, abs=0.01)


def test_tx_startup_never_settles(tmp_path):
    time = startup_run(tmp_path, drift=True)
    result, figures = run_post("tx_startup", tmp_path)
    assert result.returncode == 0
    assert figures["settle_ns"] == pytest.approx((time[-1] - START_RAMP) * 1e9, rel=1e-6)
    assert "never settles" in result.stderr
    assert figures["cm_mv"] == pytest.approx(180, abs=0.2)


@pytest.mark.parametrize("marks, expected", [
    (((60, -0.008), (100, 0.009)), 209),
    (((60, -0.009), (100, 0.008)), 191),
    (((100, -0.008), (60, 0.009)), 209),
    (((100, -0.009), (60, 0.008)), 191),
])
def test_tx_startup_farthest_common_mode_in_both_orders(tmp_path, marks, expected):
    startup_run(tmp_path, marks=marks)
    result, figures = run_post("tx_startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cm_mv"] == pytest.approx(expected, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(SETTLE * 1e9, abs=0.01)


def test_tx_startup_inverted_data(tmp_path):
    startup_run(tmp_path, received=1 - prbs_bits())
    result, figures = run_post("tx_startup", tmp_path)
    assert result.returncode == 0
    assert figures["errors"] >= 63
    assert figures["bits"] == 127


@pytest.mark.parametrize("key", ["ramp", "vcmref", "order"])
def test_tx_startup_plan_without_a_key(tmp_path, key):
    startup_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(re.sub(rf"{key} = \S+\n", "", plan))
    assert_unreadable("tx_startup", tmp_path, f"no {key}")


def test_tx_startup_ramp_after_t0(tmp_path):
    startup_run(tmp_path, ramp=START_T0 + TB)
    assert_unreadable("tx_startup", tmp_path, "after bit 0")


# loopback

def loopback_run(folder, received=None, names=None):
    received = prbs_bits() if received is None else received
    time, inp, inn, clock, data = lane_record(received, step=10e-12)

    # 10 mV on inp alone, and a common mode 50 mV higher before the compared bits
    early = 0.05 * (time < T0 + 16 * TB)
    columns = {
        "time": time, "v(inp)": inp + 0.01 + early, "v(inn)": inn + early, "v(rclk)": clock, "v(dout)": data,
    }
    names = list(columns) if names is None else names
    write_raw(folder / "loopback.raw", names, [columns[name] for name in names])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": float(time[-1]), "rate": 1 / TB, "t0": T0, "te": TE,
        "bits": 143, "preamble": 16, "order": 7, "lag_min": 0, "lag_max": 4,
    })


def test_loopback_figures(tmp_path):
    loopback_run(tmp_path)
    result, figures = run_post("loopback", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert set(figures) == {"errors", "bits", "lag", "swing_mv", "cm_mv"}
    assert (figures["errors"], figures["bits"], figures["lag"]) == (0, 127, 2)
    assert figures["swing_mv"] == pytest.approx(100, abs=0.01)
    assert figures["cm_mv"] == pytest.approx(205, abs=0.1)


def test_loopback_errors(tmp_path):
    received = prbs_bits().copy()
    received[[40, 41, 90]] ^= 1
    loopback_run(tmp_path, received=received)
    result, figures = run_post("loopback", tmp_path)
    assert result.returncode == 0
    assert (figures["errors"], figures["bits"], figures["lag"]) == (3, 127, 2)


def test_loopback_plan_without_a_key(tmp_path):
    loopback_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(re.sub(r"lag_max = \S+\n", "", plan))
    assert_unreadable("loopback", tmp_path, "no lag_max")


# wake

WAKE_T0 = 100e-9
WAKE_SETTLE = 1e-6
WAKE_STOP = WAKE_T0 + WAKE_SETTLE + 66 * TB
WAKE_BITS = 466
PHASE = 1.9e-9


def wake_swings():
    """Swing that rises to 200 mV over 200 bits, so that bit 180 is the first within 10%."""
    return 0.2 * np.minimum(1.0, (np.arange(WAKE_BITS) + 0.5) / 200)


def wake_commons():
    return 0.2 * np.minimum(1.0, (np.arange(WAKE_BITS) + 0.5) / 190)


def wake_run(folder, swings=None, commons=None, phase=PHASE, lag=0, names=None, **options):
    swings = wake_swings() if swings is None else swings
    commons = wake_commons() if commons is None else commons
    time, outp, outn = tx_bit_record(swings, commons, WAKE_T0, phase, WAKE_STOP, lag=lag, **options)

    # 0.4 uA over the last 60 ns with en low, far more before and after, which must not count
    current = -ramps(time, [(40e-9, 0.4e-6), (WAKE_T0, 2.2e-3)], 5e-3, 5e-12)
    columns = {"time": time, "v(outp)": outp, "v(outn)": outn, "i(vdd)": current}
    names = list(columns) if names is None else names
    write_raw(folder / "tx_wake.raw", names, [columns[name] for name in names])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": float(time[-1]), "rate": 1 / TB, "t0": WAKE_T0, "te": TE,
        "off_start": 50e-9, "off_stop": WAKE_T0, "settle": WAKE_SETTLE, "judged": 64, "vcmref": 0.2,
    })
    return time


def test_tx_wake_figures(tmp_path):
    wake_run(tmp_path)
    result, figures = run_post("tx_wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert set(figures) == {"off_current_ua", "swing_error_pct", "cm_mv", "wake_ns"}
    assert figures["off_current_ua"] == pytest.approx(0.4, rel=1e-4)
    assert figures["swing_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["cm_mv"] == pytest.approx(200, abs=1e-3)
    assert figures["wake_ns"] == pytest.approx((180 * TB + PHASE) * 1e9, abs=1e-3)


@pytest.mark.parametrize("phase, lag, spread", [
    (1.9e-9, 0, 0.0), (0.3e-9, 1, 0.0), (2.45e-9, 0, 0.1e-9), (0.05e-9, 1, 0.1e-9),
])
def test_tx_wake_bit_grid_from_the_crossings(tmp_path, phase, lag, spread):
    # crossings alternately early and late around a phase near the bit boundary must not
    # average to the middle of the bit
    shifts = spread * np.where(np.arange(WAKE_BITS) % 2 == 0, 1.0, -1.0)
    wake_run(tmp_path, phase=phase, lag=lag, shifts=shifts)
    result, figures = run_post("tx_wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["swing_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["wake_ns"] == pytest.approx((180 * TB + phase) * 1e9, abs=spread * 1e9 + 1e-3)


@pytest.mark.parametrize("first, second, worst", [(0.215, 0.187, 7.5), (0.187, 0.215, 7.5), (0.21, 0.183, 8.5)])
def test_tx_wake_worst_bit_in_both_orders(tmp_path, first, second, worst):
    swings = wake_swings()
    swings[[410, 440]] = first, second
    wake_run(tmp_path, swings=swings)
    result, figures = run_post("tx_wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["swing_error_pct"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("first, second, farthest", [
    (0.185, 0.222, 222), (0.222, 0.185, 222), (0.176, 0.222, 176), (0.222, 0.176, 176),
])
def test_tx_wake_farthest_common_mode_in_both_orders(tmp_path, first, second, farthest):
    commons = wake_commons()
    commons[[420, 450]] = first, second
    wake_run(tmp_path, commons=commons)
    result, figures = run_post("tx_wake", tmp_path)
    assert result.returncode == 0, result.stderr

    # the bit mean takes in half of each 50 ps edge into and out of the bit
    assert figures["cm_mv"] == pytest.approx(farthest, abs=0.3)


def test_tx_wake_settles_only_once_it_stays(tmp_path):
    # a bit with its common mode out of limits after the swing is up moves the wake time past it
    commons = wake_commons()
    commons[300] = 0.235
    wake_run(tmp_path, commons=commons)
    result, figures = run_post("tx_wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wake_ns"] == pytest.approx((301 * TB + PHASE) * 1e9, abs=1e-3)


def test_tx_wake_overshoot_outside_the_settled_part(tmp_path):
    # 40% overshoot over the first fifth of every bit is not the driven level
    time = wake_run(tmp_path)
    raw = tmp_path / "tx_wake.raw"
    _, vectors = read_raw(raw)
    starts = WAKE_T0 + np.arange(WAKE_BITS) * TB + PHASE
    overshoot = sum(glitch(time, start, 0.4 * 0.2, 0.2 * TB) for start in starts[400:])
    write_raw(raw, ["time", "v(outp)", "v(outn)", "i(vdd)"],
              [time, vectors["v(outp)"] + overshoot, vectors["v(outn)"], vectors["i(vdd)"]])
    result, figures = run_post("tx_wake", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["swing_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["cm_mv"] == pytest.approx(204, abs=0.1)


def test_tx_wake_never_settles(tmp_path):
    swings = wake_swings()
    swings[463] = 0.25
    wake_run(tmp_path, swings=swings)
    result, figures = run_post("tx_wake", tmp_path)
    assert result.returncode == 0
    assert figures["swing_error_pct"] == pytest.approx(25, abs=1e-3)
    assert figures["wake_ns"] == pytest.approx((464 * TB + PHASE) * 1e9, abs=1e-3)
    assert "out of limits in the last judged bit" in result.stderr


def test_tx_wake_stuck_output(tmp_path):
    wake_run(tmp_path, swings=np.zeros(WAKE_BITS))
    result, figures = run_post("tx_wake", tmp_path)
    assert result.returncode == 0
    assert figures["swing_error_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["wake_ns"] == pytest.approx(464 * TB * 1e9, abs=1e-3)
    assert "no zero crossing" in result.stderr


def test_tx_wake_inverted_data(tmp_path):
    wake_run(tmp_path, bits=1 - prbs(7, WAKE_BITS))
    result, figures = run_post("tx_wake", tmp_path)
    assert result.returncode == 0
    assert figures["swing_error_pct"] >= 100


@pytest.mark.parametrize("key", ["off_start", "judged", "vcmref"])
def test_tx_wake_plan_without_a_key(tmp_path, key):
    wake_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(re.sub(rf"{key} = \S+\n", "", plan))
    assert_unreadable("tx_wake", tmp_path, f"no {key}")


# mode changes

MODES_T0 = 5e-9
LO_RISE = MODES_T0 + 16 * TB
LO_FALL = LO_RISE + 106 * TB
MODES_STOP = LO_FALL + 106 * TB
MODES_BITS = 228


def modes_swings(to_low=10, to_full=30):
    """Full swing, then 100 mV for to_low bits after lo rises, 50 mV, then 20 mV for to_full bits after it falls, 200 mV."""
    swings = np.full(MODES_BITS, 0.2)
    swings[16:16 + to_low] = 0.1
    swings[16 + to_low:122] = 0.05
    swings[122:122 + to_full] = 0.02
    return swings


def modes_run(folder, swings=None, commons=None, names=None):
    swings = modes_swings() if swings is None else swings
    if commons is None:
        # the common mode jumps after lo rises, before the judged bits
        commons = np.full(MODES_BITS, 0.2)
        commons[16:22] = 0.4
    time, outp, outn = tx_bit_record(swings, commons, MODES_T0, PHASE, MODES_STOP)
    columns = {"time": time, "v(outp)": outp, "v(outn)": outn}
    names = list(columns) if names is None else names
    write_raw(folder / "tx_modes.raw", names, [columns[name] for name in names])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": float(time[-1]), "rate": 1 / TB, "t0": MODES_T0, "te": TE,
        "lo_rise": LO_RISE, "lo_fall": LO_FALL, "settle": 100e-9, "judged": 64, "vcmref": 0.2,
    })
    return time


def test_tx_modes_figures(tmp_path):
    modes_run(tmp_path)
    result, figures = run_post("tx_modes", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert set(figures) == {"swing_error_pct", "cm_mv", "change_ns", "change_lo_ns", "change_full_ns"}
    assert figures["swing_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["cm_mv"] == pytest.approx(200, abs=1e-3)
    assert figures["change_lo_ns"] == pytest.approx((10 * TB + PHASE) * 1e9, abs=1e-3)
    assert figures["change_full_ns"] == pytest.approx((30 * TB + PHASE) * 1e9, abs=1e-3)
    assert figures["change_ns"] == figures["change_full_ns"]


def test_tx_modes_longer_change_in_both_orders(tmp_path):
    modes_run(tmp_path, swings=modes_swings(to_low=30, to_full=10))
    result, figures = run_post("tx_modes", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["change_ns"] == pytest.approx((30 * TB + PHASE) * 1e9, abs=1e-3)
    assert figures["change_lo_ns"] == figures["change_ns"]
    assert figures["change_full_ns"] == pytest.approx((10 * TB + PHASE) * 1e9, abs=1e-3)


@pytest.mark.parametrize("low_bit, full_bit, worst", [(0.054, 0.188, 8.0), (0.053, 0.184, 8.0), (0.046, 0.22, 10.0)])
def test_tx_modes_worst_bit_of_its_own_mode(tmp_path, low_bit, full_bit, worst):
    # each bit is judged against its own mode's swing, 50 mV with lo high
    swings = modes_swings()
    swings[[80, 190]] = low_bit, full_bit
    modes_run(tmp_path, swings=swings)
    result, figures = run_post("tx_modes", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["swing_error_pct"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("first, second, farthest", [(0.18, 0.225, 225), (0.225, 0.18, 225), (0.174, 0.225, 174)])
def test_tx_modes_farthest_common_mode_in_both_windows(tmp_path, first, second, farthest):
    commons = np.full(MODES_BITS, 0.2)
    commons[[90, 200]] = first, second
    modes_run(tmp_path, commons=commons)
    result, figures = run_post("tx_modes", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cm_mv"] == pytest.approx(farthest, abs=0.3)


def test_tx_modes_driver_stopped_after_lo_falls(tmp_path):
    swings = modes_swings()
    swings[122:] = 0.005
    commons = np.full(MODES_BITS, 0.2)
    commons[122:] = 0.01
    modes_run(tmp_path, swings=swings, commons=commons)
    result, figures = run_post("tx_modes", tmp_path)
    assert result.returncode == 0
    assert figures["swing_error_pct"] == pytest.approx(97.5, abs=1e-3)
    assert figures["cm_mv"] == pytest.approx(10, abs=0.05)
    assert figures["change_full_ns"] == pytest.approx((104 * TB + PHASE) * 1e9, abs=1e-3)
    assert figures["change_ns"] == figures["change_full_ns"]
    assert figures["change_lo_ns"] == pytest.approx((10 * TB + PHASE) * 1e9, abs=1e-3)
    assert "the full swing is out of limits" in result.stderr


def test_tx_modes_lo_out_of_order(tmp_path):
    modes_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    plan = re.sub(r"lo_fall = \S+", f"lo_fall = {LO_RISE - TB:.6g}", plan)
    (tmp_path / "plan.txt").write_text(plan)
    assert_unreadable("tx_modes", tmp_path, "lo must rise and then fall")


@pytest.mark.parametrize("key", ["lo_rise", "lo_fall", "settle", "judged"])
def test_tx_modes_plan_without_a_key(tmp_path, key):
    modes_run(tmp_path)
    plan = (tmp_path / "plan.txt").read_text()
    (tmp_path / "plan.txt").write_text(re.sub(rf"{key} = \S+\n", "", plan))
    assert_unreadable("tx_modes", tmp_path, f"no {key}")


# unreadable transmitter records: the bench's run, the vectors of a record with one missing, that
# vector, and how many bytes of whole records the truncated file loses
UNREADABLE = {
    "tx_tran": (tx_tran_run, ["time", "v(outp)", "v(outn)", "v(termp)", "i(vdd)"], "v(termn)", 6 * 8 * 300),
    "tx_startup": (startup_run, ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(clk)", "v(dout)"], "v(rclk)",
                   7 * 8 * 1000),
    "tx_wake": (lambda folder, names=None: wake_run(folder, names=names), ["time", "v(outp)", "i(vdd)"], "v(outn)",
                3 * 8 * 1000),
    "tx_modes": (lambda folder, names=None: modes_run(folder, names=names), ["time", "v(outp)"], "v(outn)",
                 3 * 8 * 1000),
    "loopback": (loopback_run, ["time", "v(inp)", "v(rclk)", "v(dout)"], "v(inn)", 5 * 8 * 100),
}


@pytest.mark.parametrize("bench", sorted(UNREADABLE))
def test_transmitter_missing_raw(tmp_path, bench):
    UNREADABLE[bench][0](tmp_path)
    (tmp_path / f"{bench}.raw").unlink()
    assert_unreadable(bench, tmp_path, "no such file")


@pytest.mark.parametrize("bench", sorted(UNREADABLE))
def test_transmitter_truncated(tmp_path, bench):
    run, _, _, lost = UNREADABLE[bench]
    run(tmp_path)
    raw = tmp_path / f"{bench}.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - lost])
    assert_unreadable(bench, tmp_path, "truncated")


@pytest.mark.parametrize("bench", sorted(UNREADABLE))
def test_transmitter_missing_vector(tmp_path, bench):
    run, names, missing, _ = UNREADABLE[bench]
    run(tmp_path, names=names)
    assert_unreadable(bench, tmp_path, missing)
