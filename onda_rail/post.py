import argparse
import math
import os
import re
import sys

from onda_rail import measure
from onda_rail.checker import CheckerError, check_bits
from onda_rail.prbs import prbs
from onda_rail.rawfile import RawFileError, read_raw, require

PLAN_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

COMMON_KEYS = ("vdd", "tstop", "swing")
BENCH_KEYS = {
    "prbs7": ("rate", "t0", "te", "bits", "preamble", "order", "lag_min", "lag_max"),
    "delay": ("seg", "rise_at", "fall_at", "segments"),
    "cm_sweep": ("seg", "rise_at", "fall_at", "segments"),
    "duty": ("period", "settle", "periods"),
    "offset": (),
}
INTEGER_KEYS = ("bits", "preamble", "order", "lag_min", "lag_max", "segments", "periods")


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

    for key in COMMON_KEYS + BENCH_KEYS[bench]:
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


POSTS = {
    "prbs7": post_prbs7,
    "delay": post_delay,
    "cm_sweep": post_cm_sweep,
    "duty": post_duty,
    "offset": post_offset,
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
