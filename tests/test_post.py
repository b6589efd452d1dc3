import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import (
    FALL_AT, LEVELS, RISE_AT, SEG, T0, TB, TE, VDD,
    lane_record, prbs_bits, ramps, step_record, write_plan, write_raw,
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
