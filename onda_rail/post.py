import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from onda_rail import measure
from onda_rail.checker import CheckerError, check_bits, lock_lag, received_by_bit, sample_bits
from onda_rail.prbs import prbs
from onda_rail.rawfile import RawFileError, read_raw, require
from onda_rail.stimulus import tx_startup_bits

PLAN_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

RECEIVER_KEYS = ("vdd", "tstop", "swing")
TRANSMITTER_KEYS = ("vdd", "tstop")
BIT_KEYS = ("rate", "t0", "te", "bits", "preamble")
CHECKER_KEYS = BIT_KEYS + ("order", "lag_min", "lag_max")
PLAN_KEYS = {
    "prbs7": RECEIVER_KEYS + CHECKER_KEYS,
    "delay": RECEIVER_KEYS + ("seg", "rise_at", "fall_at", "segments"),
    "cm_sweep": RECEIVER_KEYS + ("seg", "rise_at", "fall_at", "segments"),
    "duty": RECEIVER_KEYS + ("period", "settle", "periods"),
    "offset": RECEIVER_KEYS,
    "tx_tran": TRANSMITTER_KEYS + BIT_KEYS,
    "tx_startup": TRANSMITTER_KEYS + CHECKER_KEYS + ("ramp", "vcmref"),
    "loopback": TRANSMITTER_KEYS + CHECKER_KEYS,
    "rx_wake": RECEIVER_KEYS + ("rate", "te", "lead_bits", "wake", "en_at", "off_from", "count_from",
                                "bits", "lock", "lag_min", "lag_max"),
    "tx_wake": TRANSMITTER_KEYS + ("rate", "t0", "te", "off_start", "off_stop", "settle", "judged", "vcmref"),
    "tx_modes": TRANSMITTER_KEYS + ("rate", "t0", "te", "lo_rise", "lo_fall", "settle", "judged", "vcmref"),
}
INTEGER_KEYS = ("bits", "preamble", "order", "lag_min", "lag_max", "segments", "periods", "lead_bits",
                "wake", "lock", "judged")


class PlanError(Exception):
    pass


def read_plan(path, bench):
    if not os.path.isfile(path):
        raise PlanError(f"{path}: no such file")
    plan = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = PLAN_LINE.match(line)
            if not match:
                raise PlanError(f"{path}:{number}: not a 'key = number' line")
            key, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise PlanError(f"{path}:{number}: {key} is {text!r}, not a number")
            if not math.isfinite(value):
                raise PlanError(f"{path}:{number}: {key} is not finite")
            if key in plan:
                raise PlanError(f"{path}:{number}: {key} is given twice")
            plan[key] = value

    for key in PLAN_KEYS[bench]:
        if key not in plan:
            raise PlanError(f"{path}: no {key} for bench {bench}")
    for key in INTEGER_KEYS:
        if key in plan:
            if plan[key] != round(plan[key]):
                raise PlanError(f"{path}: {key} is {plan[key]}, not a whole number")
            plan[key] = int(round(plan[key]))
    return plan


def figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")


def note(bench, text):
    print(f"{bench}: {text}", file=sys.stderr)


# benches

def post_prbs7(plan, raw):
    time, vectors = read_raw(raw, plan["tstop"])
    inp, inn, clock, data, current = require(vectors, "v(inp)", "v(inn)", "v(clk)", "v(dout)", "i(vdd)")

    tb = 1.0 / plan["rate"]
    t0 = plan["t0"]
    bits = prbs(plan["order"], plan["bits"])
    result = check_bits(
        time, clock, data, plan["vdd"], bits, t0, tb,
        plan["preamble"], plan["lag_min"], plan["lag_max"],
    )
    if result.preamble_mismatches:
        note("prbs7", f"{result.preamble_mismatches} preamble bits differ at the locked lag")

    swing = measure.received_swing(time, inp, inn, bits, t0, tb)
    start = t0 + plan["preamble"] * tb
    stop = t0 + (plan["preamble"] + result.compared) * tb
    power = measure.supply_power(time, current, plan["vdd"], start, stop)

    figure("errors", result.errors)
    figure("bits", result.compared)
    figure("lag", result.lag)
    figure("swing_mv", swing * 1e3)
    figure("power_mw", power * 1e3)


def measure_steps(plan, raw, bench):
    time, vectors = read_raw(raw, plan["tstop"])
    inp, inn, output = require(vectors, "v(inp)", "v(inn)", "v(rxo)")
    edges = measure.step_delays(
        time, inp, inn, output, plan["vdd"],
        plan["seg"], plan["rise_at"], plan["fall_at"], plan["segments"],
    )
    for edge in edges:
        if edge.failure:
            kind = "rising" if edge.direction == measure.RISING else "falling"
            note(bench, f"{kind} edge of segment {edge.segment + 1} {edge.failure}, delay set to the window")
    common_modes = [
        measure.segment_common_mode(time, inp, inn, plan["seg"], segment)
        for segment in range(plan["segments"])
    ]
    return edges, common_modes


def post_delay(plan, raw):
    edges, common_modes = measure_steps(plan, raw, "delay")
    figure("spread_ps", measure.delay_spread(edges) * 1e12)
    for edge in edges:
        prefix = "rise" if edge.direction == measure.RISING else "fall"
        figure(f"{prefix}_ps_{edge.segment + 1}", edge.delay * 1e12)
    for segment, level in enumerate(common_modes):
        figure(f"cm_mv_{segment + 1}", level * 1e3)


def post_cm_sweep(plan, raw):
    edges, common_modes = measure_steps(plan, raw, "cm_sweep")
    slowest = measure.slowest_edge(edges)
    delays = [edge.delay for edge in edges]
    figure("spread_ps", measure.delay_spread(edges) * 1e12)
    figure("slowest_cm_mv", common_modes[slowest.segment] * 1e3)
    figure("max_ps", max(delays) * 1e12)
    figure("min_ps", min(delays) * 1e12)


def post_duty(plan, raw):
    time, vectors = read_raw(raw, plan["tstop"])
    (output,) = require(vectors, "v(rxo)")
    duty = measure.duty_cycle(time, output, plan["vdd"], plan["period"], plan["settle"], plan["periods"])
    if duty == 0.0:
        note("duty", "output edges missing or out of period, duty set to 0")
    figure("duty_pct", duty * 100)


def post_offset(plan, raw):
    _, vectors = read_raw(raw)
    inp, inn, output = require(vectors, "v(inp)", "v(inn)", "v(rxo)")
    value, crossed = measure.offset(inp - inn, output, plan["vdd"])
    if not crossed:
        note("offset", "output never rises through vdd/2, offset set to the sweep end")
    figure("offset_mv", value * 1e3)


# transmitter benches

SETTLE_BAND = 10e-3


def record_window(time, start, stop):
    stop = min(stop, time[-1])
    if start >= stop:
        raise ValueError(f"window from {start:.6g} s to {stop:.6g} s is empty")
    return start, stop


def check_lane(bench, plan, time, clock, data):
    bits = prbs(plan["order"], plan["bits"])
    result = check_bits(
        time, clock, data, plan["vdd"], bits, plan["t0"], 1.0 / plan["rate"],
        plan["preamble"], plan["lag_min"], plan["lag_max"],
    )
    if result.preamble_mismatches:
        note(bench, f"{result.preamble_mismatches} preamble bits differ at the locked lag")
    return result


def lane_swing(bench, time, inp, inn, start, stop):
    """Peak-to-peak differential at the lane's pins, from the medians of its two levels."""
    low, high = measure.settled_levels(time, inp - inn, start, stop)
    if low is None or high is None:
        side = "below" if low is None else "above"
        note(bench, f"pin differential never goes {side} zero, swing set to 0")
        return 0.0
    return high - low


def lane_figures(result):
    figure("errors", result.errors)
    figure("bits", result.compared)
    figure("lag", result.lag)


def post_tx_tran(plan, raw):
    time, vectors = read_raw(raw, plan["tstop"])
    outp, outn, termp, termn, current = require(
        vectors, "v(outp)", "v(outn)", "v(termp)", "v(termn)", "i(vdd)"
    )
    tb = 1.0 / plan["rate"]
    start, stop = record_window(time, plan["t0"] + plan["preamble"] * tb, plan["tstop"])
    window = stop - start

    differential = termp - termn
    low, high = measure.settled_levels(time, differential, start, stop)
    levels = low is not None and high is not None
    edges = measure.transitions(time, differential, low, high, start, stop) if levels else []
    incomplete = [edge for edge in edges if not edge.complete]
    if not edges:
        note("tx_tran", "no transition in the window, transition set to the window")
        worst = window
    elif incomplete:
        note("tx_tran", f"edge at {incomplete[0].zero:.6g} s never reaches 20% or 80%, transition set to the window")
        worst = window
    else:
        worst = max(edge.duration for edge in edges)
    if levels:
        swing = high - low
    else:
        side = "below" if low is None else "above"
        note("tx_tran", f"differential never goes {side} zero, vod set to 0")
        swing = 0.0

    median, lowest, highest = measure.excursion(time, 0.5 * (outp + outn), start, stop)
    power = measure.supply_power(time, current, plan["vdd"], start, stop)

    figure("transition_ps", worst * 1e12)
    figure("vod_mv", swing / 2 * 1e3)
    figure("cm_dip_mv", (median - lowest) * 1e3)
    figure("cm_spike_mv", (highest - median) * 1e3)
    figure("cm_ripple_mv", (highest - lowest) * 1e3)
    figure("power_mw", power * 1e3)


def post_tx_startup(plan, raw):
    time, vectors = read_raw(raw, plan["tstop"])
    outp, outn, inp, inn, clock, data = require(
        vectors, "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(rclk)", "v(dout)"
    )
    result = check_lane("tx_startup", plan, time, clock, data)

    tb = 1.0 / plan["rate"]
    t0 = plan["t0"]
    ramp = plan["ramp"]

    # bit intervals on the t0 grid from the first that starts once the supply is up
    first = math.ceil((ramp - t0) / tb - 1e-3)
    if first > 0:
        raise ValueError(f"ramp ends at {ramp:.6g} s, after bit 0")
    since_ramp = measure.bit_means(time, 0.5 * (outp + outn), t0, tb, first, plan["bits"] - first)
    from_t0 = since_ramp[-first:]
    compared = from_t0[plan["preamble"]:plan["preamble"] + result.compared]
    settled = measure.settled_from(since_ramp, np.mean(compared), SETTLE_BAND)
    if settled is None:
        note("tx_startup", "common mode never settles, settling set to the time from ramp to tstop")
        settle = min(plan["tstop"], time[-1]) - ramp
    else:
        settle = t0 + (first + settled) * tb - ramp

    start, stop = record_window(time, t0 + plan["preamble"] * tb, t0 + (plan["preamble"] + result.compared) * tb)
    swing = lane_swing("tx_startup", time, inp, inn, start, stop)

    farthest = measure.farthest(from_t0, plan["vcmref"])
    lane_figures(result)
    figure("cm_mv", farthest * 1e3)
    figure("settle_ns", settle * 1e9)
    figure("swing_mv", swing * 1e3)


def post_loopback(plan, raw):
    time, vectors = read_raw(raw, plan["tstop"])
    inp, inn, clock, data = require(vectors, "v(inp)", "v(inn)", "v(rclk)", "v(dout)")
    result = check_lane("loopback", plan, time, clock, data)

    tb = 1.0 / plan["rate"]
    start = plan["t0"] + plan["preamble"] * tb
    start, stop = record_window(time, start, start + result.compared * tb)
    swing = lane_swing("loopback", time, inp, inn, start, stop)
    common = measure.time_mean(time, 0.5 * (inp + inn), start, stop)

    lane_figures(result)
    figure("swing_mv", swing * 1e3)
    figure("cm_mv", common * 1e3)


# receiver power-down

def post_rx_wake(plan, raw):
    time, vectors = read_raw(raw, plan["tstop"])
    enable, clock, data, output, current = require(
        vectors, "v(en)", "v(clk)", "v(dout)", "v(rxo)", "i(vdd)"
    )
    off_from, en_at = plan["off_from"], plan["en_at"]
    current = measure.time_mean(time, -current, off_from, en_at)
    highest = float(np.max(measure.window_samples(time, output, off_from, en_at)))
    figure("off_current_ua", current * 1e6)
    figure("off_rxo_v", highest)
    if not plan["wake"]:
        return

    # bit k of the stimulus starts at k * tb; the lag is locked on the lock bits before the count
    tb = 1.0 / plan["rate"]
    sent = tx_startup_bits(plan["lead_bits"])
    first = math.ceil(plan["count_from"] / tb - 1e-6)
    count = plan["bits"]
    if first + count > len(sent):
        raise ValueError(f"the stimulus holds {len(sent)} bits, {first + count} are needed")
    index, received = sample_bits(time, clock, data, plan["vdd"], 0.0, tb)
    start = first - plan["lock"]
    lag, mismatches = lock_lag(index - start, received, sent[start:], plan["lock"],
                               plan["lag_min"], plan["lag_max"])
    if mismatches:
        note("rx_wake", f"{mismatches} lock bits differ at the locked lag")
    found = received_by_bit(index - start, received, lag, plan["lock"], count)
    if len(found) < count:
        raise CheckerError(f"only {len(found)} of {count} counted bits were sampled at lag {lag}")
    errors = sum(1 for n, bit in found.items() if bit != sent[start + n])

    # wake time: from en crossing vdd/2 to the start of the first bit from which every bit
    # that starts after that crossing, up to the last counted one, is received right
    rises = measure.crossings(time, enable, plan["vdd"] / 2, measure.RISING, off_from)
    end = (first + count) * tb
    if len(rises) == 0:
        note("rx_wake", "en never rises, wake time set to the end of the counted bits")
        wake = end - en_at
    else:
        risen = rises[0]
        awake = math.ceil(risen / tb - 1e-6)
        checked = received_by_bit(index - awake, received, lag, 0, first + count - awake)
        wrong = [checked.get(n) != sent[awake + n] for n in range(first + count - awake)]
        settled = measure.settled_from(np.array(wrong, dtype=float), 0.0, 0.5)
        if settled is None:
            note("rx_wake", "the last counted bit is wrong, wake time set to the end of the counted bits")
            wake = end - risen
        else:
            wake = (awake + settled) * tb - risen

    figure("errors", errors)
    figure("bits", len(found))
    figure("lag", lag)
    figure("wake_ns", wake * 1e9)


# transmitter bits at its own pins

# a bit's swing is the mean of v(outp) - v(outn) over the middle half of the bit, from a quarter to
# three quarters of a bit after its zero crossing, positive for a one, and its common mode is the mean
# of (v(outp) + v(outn)) / 2 over the whole bit. The bits lie on the data's grid shifted by the
# circular mean of the zero crossings in the judged bits, at the data lag whose signs they match best

# the rows' nominal swings and limits, which also mark the bit from which the transmitter has woken
# or changed mode
FULL_SWING = 0.2
LOW_SWING = 0.05
SWING_LIMIT_PCT = 10.0
COMMON_MODE_LIMITS = (0.17, 0.23)
DATA_LAGS = (0, 1, 2)


@dataclass
class Span:
    change: float
    judged_from: float
    nominal: float


@dataclass
class SpanResult:
    worst_pct: float
    farthest: float
    settled: float | None
    end: float


def judge_spans(bench, plan, time, outp, outn, spans):
    """Judge the bits after each change: worst swing error, common mode farthest from vcmref, and settling."""
    tb = 1.0 / plan["rate"]
    t0 = plan["t0"]
    judged = plan["judged"]
    differential = outp - outn
    common = 0.5 * (outp + outn)

    windows = [(span.judged_from, span.judged_from + (judged + 1) * tb) for span in spans]
    phase = measure.bit_phase(time, differential, t0, tb, windows)
    if phase is None:
        note(bench, "no zero crossing in the judged bits, bits taken on the data grid")
        phase = 0.0

    # pin bit k starts at t0 + k*tb + phase
    numbers = []
    for span in spans:
        first = math.ceil((span.change - t0 - phase) / tb - 1e-6)
        judged_first = math.ceil((span.judged_from - t0 - phase) / tb - 1e-6)
        numbers.append((np.arange(first, judged_first + judged), judged_first - first))
    measured = []
    for pins, _ in numbers:
        starts = t0 + pins * tb + phase
        measured.append(measure.bit_levels(time, differential, common, starts, tb))

    bits = prbs(7, max(int(pins[-1]) + 1 for pins, _ in numbers))
    judged_pins = np.concatenate([pins[skip:] for pins, skip in numbers])
    judged_levels = np.concatenate([levels[skip:] for (_, skip), (levels, _) in zip(numbers, measured)])
    lag = measure.data_lag(judged_levels, bits, judged_pins, DATA_LAGS)

    results = []
    low, high = COMMON_MODE_LIMITS
    for span, (pins, skip), (levels, commons) in zip(spans, numbers, measured):
        data = pins - lag
        known = data >= 0
        signs = np.where(bits[np.clip(data, 0, None)] == 1, 1.0, -1.0)
        error = 100 * np.abs(signs * levels - span.nominal) / span.nominal
        inside = known & (error <= SWING_LIMIT_PCT) & (commons >= low) & (commons <= high)
        starts = t0 + pins * tb + phase
        settled = measure.within_from(inside)
        results.append(SpanResult(
            worst_pct=float(np.max(error[skip:])),
            farthest=float(measure.farthest(commons[skip:], plan["vcmref"])),
            settled=None if settled is None else float(starts[settled] - span.change),
            end=float(starts[-1] + tb - span.change),
        ))
    return results


def settling(bench, what, result):
    if result.settled is None:
        note(bench, f"{what} is out of limits in the last judged bit, time set to the end of the judged bits")
        return result.end
    return result.settled


def post_tx_wake(plan, raw):
    time, vectors = read_raw(raw, plan["tstop"])
    outp, outn, current = require(vectors, "v(outp)", "v(outn)", "i(vdd)")
    off = measure.time_mean(time, -current, plan["off_start"], plan["off_stop"])

    # en rises at t0, when the data starts
    t0 = plan["t0"]
    (wake,) = judge_spans("tx_wake", plan, time, outp, outn, [Span(t0, t0 + plan["settle"], FULL_SWING)])

    figure("off_current_ua", off * 1e6)
    figure("swing_error_pct", wake.worst_pct)
    figure("cm_mv", wake.farthest * 1e3)
    figure("wake_ns", settling("tx_wake", "the transmitter", wake) * 1e9)


def post_tx_modes(plan, raw):
    time, vectors = read_raw(raw, plan["tstop"])
    outp, outn = require(vectors, "v(outp)", "v(outn)")
    settle = plan["settle"]
    if not plan["t0"] < plan["lo_rise"] < plan["lo_fall"] < plan["tstop"]:
        raise ValueError("lo must rise and then fall inside the record")
    to_low, to_full = judge_spans("tx_modes", plan, time, outp, outn, [
        Span(plan["lo_rise"], plan["lo_rise"] + settle, LOW_SWING),
        Span(plan["lo_fall"], plan["lo_fall"] + settle, FULL_SWING),
    ])
    change_low = settling("tx_modes", "the swing with lo high", to_low)
    change_full = settling("tx_modes", "the full swing", to_full)
    farthest = measure.farthest([to_low.farthest, to_full.farthest], plan["vcmref"])

    figure("swing_error_pct", max(to_low.worst_pct, to_full.worst_pct))
    figure("cm_mv", farthest * 1e3)
    figure("change_ns", max(change_low, change_full) * 1e9)
    figure("change_lo_ns", change_low * 1e9)
    figure("change_full_ns", change_full * 1e9)


POSTS = {
    "prbs7": post_prbs7,
    "delay": post_delay,
    "cm_sweep": post_cm_sweep,
    "duty": post_duty,
    "offset": post_offset,
    "tx_tran": post_tx_tran,
    "tx_startup": post_tx_startup,
    "loopback": post_loopback,
    "rx_wake": post_rx_wake,
    "tx_wake": post_tx_wake,
    "tx_modes": post_tx_modes,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onda_rail.post")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    if not args.dir:
        note(args.bench, "no run folder, give --dir or set SIGNOFF_DIR")
        return 2
    try:
        plan = read_plan(os.path.join(args.dir, "plan.txt"), args.bench)
        POSTS[args.bench](plan, os.path.join(args.dir, f"{args.bench}.raw"))
    except (PlanError, RawFileError, CheckerError, ValueError) as error:
        note(args.bench, str(error))
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
