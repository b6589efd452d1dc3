import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from onda_rail import measure
from onda_rail.model import FALLING, RISING, FrontEnd, Lane, ModelError, PadNetwork, Sampler, pin_edges
from onda_rail.prbs import prbs
from onda_rail.rawfile import RawFileError, read_raw, require

BIT = 2.5e-9
SOURCE_RISE = 100e-12
SOURCE_OHM = 50.0
BOND_HENRY = 2e-9

SWING = 0.1
OFFSET = 0.015
STEP_SWING = 0.2
FIXED_LEVELS = ("0.1", "0.2", "0.9", "vdd-0.3")
COMPARE_LEVEL = "0.2"

# table levels at the pins, mV: 100 mV data with +-15 mV of offset gives 35 and 65,
# and the 200 mV step falls between 80 and 120
TABLE_LEVELS = (35, 65, 80, 120)
MEMORY_PAIRS = ((35, 65), (65, 35))
HOLD_BITS = 2
SETTLE = 25e-9

SWEEP_SEGMENT = 12e-9
SWEEP_RISE_AT = 5e-9
SWEEP_FALL_AT = 8.5e-9

PRBS15_BITS = 32767
PREAMBLE = 16

DELTA_FIRST = -0.6e-9
DELTA_LAST = 0.4e-9
DELTA_STEP = 10e-12

PLAN_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


@dataclass
class Setting:
    root: str
    folder: str
    header: str
    netlist: str
    vdd: float
    process: str
    seed: int


def setting_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    return Setting(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                   os.environ["SIGNOFF_PROCESS"], int(seed))


def common_mode(text, vdd):
    if text.startswith("vdd"):
        return round(vdd + float(text[3:]), 6)
    return float(text)


def clock_phase(root):
    """Source bit boundary to the bench clock edge, as the prbs7 bench sets it."""
    path = os.path.join(root, "benches", "prbs7.sp")
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.param\s+tphase\s*=\s*([0-9.]+)n\s*$", line.strip())
            if match:
                return float(match.group(1)) * 1e-9
    raise BenchError(f"{path}: no .param tphase")


# level sequences

def euler_levels(levels):
    """Alternating pin levels that step once from every negative level to every positive one and back."""
    nodes = [-level for level in levels] + list(levels)
    remaining = {node: [other for other in nodes if other * node < 0] for node in nodes}
    stack, circuit = [nodes[0]], []
    while stack:
        node = stack[-1]
        if remaining[node]:
            stack.append(remaining[node].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def table_sequence(levels, pairs):
    """(level in mV, hold in bits) of one common mode: every settled step, then one-bit pulses."""
    sequence = [(level, HOLD_BITS) for level in euler_levels(levels)]
    for before, after in pairs:
        if sequence[-1][0] < 0:
            sequence += [(after, 2), (-before, 1), (after, 2)]
            sequence += [(-after, 2), (before, 1), (-after, 2)]
        else:
            sequence += [(-after, 2), (before, 1), (-after, 2)]
            sequence += [(after, 2), (-before, 1), (after, 2)]
    return sequence


@dataclass
class PlannedEdge:
    block: int
    start: float
    direction: int
    before: float
    after: float
    gap: float
    stop: float


def table_timeline(common_modes, levels, pairs):
    """Source steps of the table deck: one settled block of steps per common mode."""
    cm_points, diff_points, edges = [], [], []
    time = 0.0
    for block, cm in enumerate(common_modes):
        sequence = table_sequence(levels, pairs)
        cm_points.append((time, cm))
        cm_points.append((time + 1e-9, cm))
        diff_points.append((time, sequence[0][0] * 1e-3))
        hold_start = time
        time += SETTLE
        previous = sequence[0][0]
        for level, hold in sequence[1:]:
            diff_points.append((time, previous * 1e-3))
            diff_points.append((time + SOURCE_RISE, level * 1e-3))
            edges.append(PlannedEdge(block, time, RISING if level > 0 else FALLING,
                                     previous * 1e-3, level * 1e-3, time - hold_start, 0.0))
            hold_start = time
            time += hold * BIT
            previous = level
        time += 3 * BIT
        diff_points.append((time, previous * 1e-3))
    for index, edge in enumerate(edges):
        edge.stop = edges[index + 1].start if index + 1 < len(edges) else time
    return cm_points, diff_points, edges, time


def sweep_timeline(common_modes):
    cm_points, diff_points, edges = [], [], []
    low, high = -(SWING / 2 - OFFSET), SWING / 2 + OFFSET
    diff_points.append((0.0, low))
    for segment, cm in enumerate(common_modes):
        start = segment * SWEEP_SEGMENT
        cm_points.append((start, cm))
        cm_points.append((start + 1e-9, cm))
        for at, before, after, direction in ((SWEEP_RISE_AT, low, high, RISING),
                                              (SWEEP_FALL_AT, high, low, FALLING)):
            diff_points.append((start + at, before))
            diff_points.append((start + at + SOURCE_RISE, after))
            edges.append(PlannedEdge(segment, start + at, direction, before, after, 0.0, 0.0))
    stop = len(common_modes) * SWEEP_SEGMENT
    for index, edge in enumerate(edges):
        edge.stop = edges[index + 1].start if index + 1 < len(edges) else stop
    return cm_points, diff_points, edges, stop


# stimuli

def pwl(name, node, points):
    lines = [f"{name} {node} 0 PWL("]
    last = None
    for time, value in points:
        if last is not None and time <= last:
            time = last + 1e-13
        lines.append(f"+ {time:.6e} {value:.6e}")
        last = time
    lines.append("+ )")
    return "\n".join(lines)


def lane_stimulus(title, cm_points, diff_points, stop, clock):
    """stimulus.inc of benches/model_lane.sp; clock is (period, delay), or None to hold it low."""
    period, delay, high = (BIT, 0.0, "0") if clock is None else (clock[0], clock[1], "{vdd}")
    return "\n".join([
        f"* {title}, written by onda_rail.model_bench",
        f".param tstop={stop:.6e}",
        f".param clock_period={period:.6e} clock_delay={delay:.6e} clock_high={high}",
        pwl("vcmsrc", "ncm", cm_points),
        pwl("vdiff", "ndiff", diff_points),
        "",
    ])


def sampler_stimulus(phase):
    """stimulus.inc of benches/model_sampler.sp: data edges swept across the bench clock,
    one capture a clock, rising tests then falling ones."""
    count = round((DELTA_LAST - DELTA_FIRST) / DELTA_STEP) + 1
    start = 10e-9
    current = 0.0
    points = [(0.0, current)]
    rows = []
    for index in range(2 * count):
        direction = RISING if index < count else FALLING
        delta = DELTA_FIRST + (index % count) * DELTA_STEP
        clock = start + index * BIT + phase
        old = 0.0 if direction == RISING else 1.0
        reset = clock - BIT / 2
        if current != old:
            points += [(reset, current), (reset + SOURCE_RISE, old)]
        points += [(clock + delta, old), (clock + delta + 0.15e-9, 1 - old)]
        current = 1 - old
        rows.append(direction)
    stop = start + 2 * count * BIT + phase + BIT / 2

    text = "\n".join([
        "* data ramp and clock of the sampler run, written by onda_rail.model_bench",
        f".param tstop={stop:.6e}",
        f".param clock_period={BIT:.6e} clock_delay={start + phase:.6e}",
        pwl("vdata", "nramp", points),
        "",
    ])
    return text, rows, start, stop


# runs

def read_plan(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    plan = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = PLAN_LINE.match(line)
            if not match:
                raise BenchError(f"{path}: not a 'key = number' line: {line.strip()}")
            try:
                plan[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number")
    return plan


def run_deck(setting, name, bench, stimulus, raw):
    folder = simulate(setting, name, corner_deck(setting, bench), raw, stimulus)
    plan = read_plan(os.path.join(folder, "plan.txt"))
    if "tstop" not in plan:
        raise BenchError(f"{name}: plan.txt gives no tstop")
    time, vectors = read_raw(os.path.join(folder, raw), plan["tstop"])
    return plan, time, vectors


def simulate(setting, name, text, raw=None, stimulus=None):
    folder = os.path.join(setting.folder, name)
    os.makedirs(folder, exist_ok=True)
    for stale in (raw, "plan.txt", "stimulus.inc"):
        if stale is None:
            continue
        path = os.path.join(folder, stale)
        if os.path.exists(path):
            os.remove(path)
    if stimulus is not None:
        with open(os.path.join(folder, "stimulus.inc"), "w") as handle:
            handle.write(stimulus)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        for line in log:
            if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
                raise BenchError(f"{name}: ngspice reported: {line.strip()}")
    return folder


LEAVES = ("rx_term", "rx_input", "rx_sum", "rx_buf")
NOISE_FIGURES = ("vn_0v2_uv", "vn_1v2_uv")


def corner_deck(setting, bench):
    """A deck of benches/ on this corner's netlist: the leaves' schematic includes give way to it."""
    path = os.path.join(setting.root, "benches", f"{bench}.sp")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:]
            if not any(re.match(rf"^\.include\s+\$ROOT/circuits/{leaf}\.spice\s*$", line) for leaf in LEAVES)]
    text = "\n".join([lines[0], f".include {setting.header}", f".include {setting.netlist}"] + body) + "\n"
    return text.replace("$ROOT", setting.root)


def noise(setting):
    """The project's noise deck, run here on this corner's netlist: input-referred noise at the pins."""
    folder = simulate(setting, "noise", corner_deck(setting, "noise"))

    values = {}
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        for line in log:
            match = PLAN_LINE.match(line)
            if match and match.group(1) in NOISE_FIGURES:
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in NOISE_FIGURES if name not in values or not np.isfinite(values[name])]
    if missing:
        raise BenchError(f"noise: no value for {', '.join(missing)}")
    return values


def measure_edges(time, vectors, edges, out_level, vdd):
    """Pin, out and rxo crossing of every planned edge and the slope of out at its trip point;
    None where an edge is missing or reversed."""
    inp, inn, out, rxo = require(vectors, "v(inp)", "v(inn)", "v(xlane.out)", "v(rxo)")
    differential = inp - inn
    found = []
    for edge in edges:
        old_high = edge.direction == FALLING
        if (measure.value_at(time, rxo, edge.start) >= vdd / 2) != old_high:
            found.append(None)
            continue
        pin = measure.crossings(time, differential, 0.0, edge.direction, edge.start, edge.stop)
        if len(pin) == 0:
            found.append(None)
            continue
        trip = measure.crossings(time, out, out_level, edge.direction, pin[0], edge.stop)
        if len(trip) == 0:
            found.append(None)
            continue
        output = measure.crossings(time, rxo, vdd / 2, edge.direction, trip[0], edge.stop)
        if len(output) == 0:
            found.append(None)
            continue
        slope = abs(measure.value_at(time, out, trip[0] + 5e-12) - measure.value_at(time, out, trip[0] - 5e-12)) / 10e-12
        found.append((pin[0], trip[0], output[0], slope))
    return found


def sweep(setting, trip):
    levels = []
    cm = 0.1
    while cm <= setting.vdd - 0.3 + 1e-9:
        levels.append(round(cm, 3))
        cm += 0.05
    cm_points, diff_points, edges, stop = sweep_timeline(levels)
    stimulus = lane_stimulus("common-mode sweep", cm_points, diff_points, stop, None)
    plan, time, vectors = run_deck(setting, "sweep", "model_lane", stimulus, "lane.raw")
    found = measure_edges(time, vectors, edges, trip, setting.vdd)
    worst = np.zeros(len(levels))
    for edge, result in zip(edges, found):
        delay = np.inf if result is None else result[2] - result[0]
        worst[edge.block] = max(worst[edge.block], delay)
    return levels, worst


def front_end(edges, found, common_modes):
    """Front-end tables of every common mode; None for a common mode with a missing edge."""
    levels = np.array(TABLE_LEVELS) * 1e-3
    size = len(levels)
    result = {}
    for block, cm in enumerate(common_modes):
        picked = [(edge, hit) for edge, hit in zip(edges, found) if edge.block == block]
        if any(hit is None for _, hit in picked):
            result[cm] = None
            continue

        sums = {d: np.zeros((size, size)) for d in (RISING, FALLING)}
        slopes = {d: np.zeros((size, size)) for d in (RISING, FALLING)}
        counts = {d: np.zeros((size, size)) for d in (RISING, FALLING)}
        buffer = {RISING: [], FALLING: []}
        short = []
        for edge, (pin, trip, output, slope) in picked:
            buffer[edge.direction].append((1 / slope, output - trip))
            i = int(np.argmin(abs(levels - abs(edge.before))))
            j = int(np.argmin(abs(levels - abs(edge.after))))
            if edge.gap < 1.5 * BIT:
                short.append((edge.direction, i, j, trip - pin))
                continue
            sums[edge.direction][i, j] += trip - pin
            slopes[edge.direction][i, j] += slope
            counts[edge.direction][i, j] += 1

        table, slope_table, memory, fits = {}, {}, {}, {}
        for d in (RISING, FALLING):
            if np.any(counts[d] == 0):
                raise BenchError(f"the table at {cm} V lacks a settled step")
            table[d] = sums[d] / counts[d]
            slope_table[d] = slopes[d] / counts[d]
            memory[d] = {}
            inverse, delay = np.array(buffer[d]).T
            design = np.vstack([np.ones_like(inverse), inverse]).T
            fits[d] = tuple(float(value) for value in np.linalg.lstsq(design, delay, rcond=None)[0])
        for d, i, j, delay in short:
            memory[d][(levels[i], levels[j])] = delay - table[d][i, j]
        result[cm] = FrontEnd(levels, table, slope_table, memory, fits, BIT)
    return result


def sampler_window(setting, phase):
    stimulus, rows, start, stop = sampler_stimulus(phase)
    plan, time, vectors = run_deck(setting, "sampler", "model_sampler", stimulus, "sampler.raw")
    clock, data, stored = require(vectors, "v(clk)", "v(d)", "v(q)")
    half = setting.vdd / 2
    clock_edges = measure.crossings(time, clock, half, RISING, start)
    if len(clock_edges) < len(rows):
        raise BenchError("sampler: the clock has fewer edges than planned")
    path = float(np.median(clock_edges[:len(rows)] - (start + phase + np.arange(len(rows)) * BIT)))

    window = {}
    for direction in (RISING, FALLING):
        stored_new, stored_old = [], []
        for index, row_direction in enumerate(rows):
            if row_direction != direction:
                continue
            edge = clock_edges[index]
            crossing = measure.crossings(time, data, half, direction, edge - BIT / 2 + 0.2e-9, edge + BIT / 2 - 0.2e-9)
            if len(crossing) != 1:
                raise BenchError("sampler: a data edge is missing")
            delta = crossing[0] - edge
            value = measure.value_at(time, stored, edge + 0.9e-9) > half
            if value == (direction == RISING):
                stored_new.append(delta)
            else:
                stored_old.append(delta)
        if not stored_new or not stored_old:
            raise BenchError("sampler: the sweep does not bracket the flip-flop window")
        early, late = max(stored_new), min(stored_old)
        if early >= late:
            raise BenchError("sampler: stored and missed data edges overlap")
        window[direction] = (early, late)
    return plan["trip"], path, window


def pad_from_table(divider, time, vectors, edges):
    """Pad network with the lane's input capacitance fitted to the measured source-to-pin lag."""
    srcp, srcn, inp, inn = require(vectors, "v(srcp)", "v(srcn)", "v(inp)", "v(inn)")
    source, pins = srcp - srcn, inp - inn
    lags = []
    for edge in edges:
        if edge.gap < 1.5 * BIT:
            continue
        sent = measure.crossings(time, source, 0.0, edge.direction, edge.start, edge.stop)
        received = measure.crossings(time, pins, 0.0, edge.direction, edge.start, edge.stop)
        if len(sent) and len(received):
            lags.append(received[0] - sent[0])
    if not lags:
        raise BenchError("no source crossing to fit the pad network")
    target = float(np.median(lags))
    load = SOURCE_OHM * divider / (1 - divider)

    def lag(capacitance):
        pad = PadNetwork(SOURCE_OHM, BOND_HENRY, capacitance, load)
        t = np.arange(0, 1e-9, 0.1e-12)
        response = pad.ramp(t, SOURCE_RISE)
        return t[np.argmax(response >= 0.5)] - SOURCE_RISE / 2

    low, high = 0.1e-12, 3e-12
    for _ in range(40):
        middle = 0.5 * (low + high)
        if lag(middle) < target:
            low = middle
        else:
            high = middle
    return PadNetwork(SOURCE_OHM, BOND_HENRY, 0.5 * (low + high), load), target


def comparison_timeline(bits, cm):
    """200 mV steps both ways, then a 100 mV record with +15 mV of offset, all at one common mode."""
    high, low = SWING / 2 + OFFSET, -(SWING / 2 - OFFSET)
    record = {1: high, 0: low}
    first = record[int(bits[0])]
    step = STEP_SWING / 2
    levels = [-step, step, -step] if first > 0 else [step, -step, step]
    t0 = 40e-9
    diff_points = [(0.0, levels[0])]
    planned = []
    for at, before, after in ((20e-9, levels[0], levels[1]), (30e-9, levels[1], levels[2]),
                              (t0, levels[2], first)):
        diff_points += [(at, before), (at + SOURCE_RISE, after)]
        planned.append((at, before, after))
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            before, after = record[int(bits[k - 1])], record[int(bits[k])]
            diff_points += [(t0 + k * BIT, before), (t0 + k * BIT + SOURCE_RISE, after)]
            planned.append((t0 + k * BIT, before, after))
    stop = t0 + (len(bits) + 1) * BIT

    edges = []
    previous = 0.0
    for index, (at, before, after) in enumerate(planned):
        edges.append(PlannedEdge(0, at, RISING if after > before else FALLING, before, after,
                                 at - previous if index else np.inf, 0.0))
        previous = at
    for index, edge in enumerate(edges):
        edge.stop = edges[index + 1].start if index + 1 < len(edges) else stop
    return [(0.0, cm), (stop, cm)], diff_points, edges, stop, t0


def delay_error(setting, table, pad, trip, phase):
    """Worst per-edge error of the model's delay against a whole-lane run of this bench's own."""
    cm = common_mode(COMPARE_LEVEL, setting.vdd)
    bits = prbs(7, 143)
    cm_points, diff_points, edges, stop, t0 = comparison_timeline(bits, cm)
    stimulus = lane_stimulus("whole-lane comparison", cm_points, diff_points, stop, (BIT, t0 + phase))
    plan, time, vectors = run_deck(setting, "compare", "model_lane", stimulus, "lane.raw")
    found = measure_edges(time, vectors, edges, trip, setting.vdd)
    if table is None or any(hit is None for hit in found):
        return 100.0, []

    transistor = np.array([hit[2] - hit[0] for hit in found])
    starts = np.array([edge.start for edge in edges])
    levels = [edges[0].before] + [edge.after for edge in edges]
    pins = pin_edges(pad, starts, levels, SOURCE_RISE)
    pins.gap = np.array([edge.gap for edge in edges])
    model = table.delay(pins)
    error = 100 * np.abs(model - transistor) / transistor
    return float(np.max(error)), list(zip(edges, transistor, model))


def write_comparison(setting, rows):
    path = os.path.join(setting.folder, "compare", "edges.csv")
    with open(path, "w") as handle:
        handle.write("start_ns,direction,before_mv,after_mv,transistor_ps,model_ps,error_pct\n")
        for edge, transistor, model in rows:
            handle.write(f"{edge.start * 1e9:.4f},{edge.direction},{edge.before * 1e3:.1f},"
                         f"{edge.after * 1e3:.1f},{transistor * 1e12:.2f},{model * 1e12:.2f},"
                         f"{100 * (model - transistor) / transistor:.3f}\n")


def pad_slope(pad, swing):
    edges = pin_edges(pad, [0.0], [-swing / 2, swing / 2], SOURCE_RISE)
    return float(edges.slope[0])


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    try:
        setting = setting_from_environment()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        return run(setting)
    except (BenchError, RawFileError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


def run(setting):
    phase = clock_phase(setting.root)

    # buffer trip, clock path and flip-flop window
    trip, clock_path, window = sampler_window(setting, phase)
    sampler = Sampler(phase + clock_path, window)

    # common-mode sweep and the slowest common mode
    sweep_levels, sweep_worst = sweep(setting, trip)
    slowest = sweep_levels[int(np.argmax(sweep_worst))]
    fixed = [common_mode(text, setting.vdd) for text in FIXED_LEVELS]
    common_modes = fixed + ([slowest] if slowest not in fixed else [])

    # front-end tables
    cm_points, diff_points, edges, stop = table_timeline(common_modes, TABLE_LEVELS,
                                                         MEMORY_PAIRS)
    stimulus = lane_stimulus("front-end tables", cm_points, diff_points, stop, None)
    plan, time, vectors = run_deck(setting, "table", "model_lane", stimulus, "lane.raw")
    found = measure_edges(time, vectors, edges, trip, setting.vdd)
    tables = front_end(edges, found, common_modes)
    pad, pin_lag = pad_from_table(plan["divider"], time, vectors, edges)

    # jitter from the larger of the two noise estimates; where a common mode has no edge the
    # lane is broken and its noise means nothing, so every bit there counts as an error instead
    dead = [cm for cm in common_modes if tables[cm] is None]
    if dead:
        print("model: no edge at " + ", ".join(f"{cm:g} V" for cm in dead)
              + "; the noise deck is not run", file=sys.stderr)
        noise_values, noise_volt = {}, 0.0
    else:
        noise_values = noise(setting)
        noise_volt = max(noise_values.values()) * 1e-6

    # prbs15 at the four common modes and the slowest one, once each where they coincide
    bits = prbs(15, PRBS15_BITS + PREAMBLE)
    errors, margins = {}, {}
    for cm in common_modes:
        table = tables[cm]
        if table is None:
            errors[cm], margins[cm] = PRBS15_BITS, -BIT
            continue
        lane = Lane(pad, table, sampler, noise_volt, SOURCE_RISE, seed=setting.seed)
        errors[cm], margins[cm] = lane.errors(bits, 5e-9, BIT, SWING, OFFSET, PREAMBLE)

    figure("prbs15_errors", sum(errors.values()))
    for cm in common_modes:
        figure(f"prbs15_errors_{round(cm * 1000)}mv", errors[cm])
        figure(f"margin_{round(cm * 1000)}mv_ps", margins[cm] * 1e12)
    # model_delay is judged at the typical corner alone, so its comparison transient runs only there
    if setting.process == "tt":
        worst, rows = delay_error(setting, tables[common_mode(COMPARE_LEVEL, setting.vdd)], pad, trip, phase)
        figure("delay_error_pct", worst)
        write_comparison(setting, rows)
    figure("slowest_cm_v", slowest)
    for name, value in noise_values.items():
        figure(name, value)
    if noise_values:
        figure("jitter_rms_ps", noise_volt / pad_slope(pad, SWING) * 1e12)
    figure("divider", plan["divider"])
    figure("pin_capacitance_ff", pad.pin_farad * 1e15)
    figure("pin_lag_ps", pin_lag * 1e12)
    typical = tables[common_mode(COMPARE_LEVEL, setting.vdd)]
    if typical is not None:
        for direction, name, before, after in ((RISING, "rise", -0.035, 0.065), (FALLING, "fall", 0.065, -0.035)):
            edge = pin_edges(pad, [0.0], [before, after], SOURCE_RISE)
            figure(f"front_end_{name}_ps", float(typical.settled(direction, np.array([before]), np.array([after]))[0]) * 1e12)
            figure(f"delay_{name}_ps", float(typical.delay(edge)[0]) * 1e12)
            figure(f"buffer_{name}_t0_ps", typical.buffer[direction][0] * 1e12)
            figure(f"buffer_{name}_k_mv", typical.buffer[direction][1] * 1e3)
    figure("clock_path_ps", clock_path * 1e12)
    for direction, name in ((RISING, "rise"), (FALLING, "fall")):
        figure(f"setup_{name}_ps", -window[direction][0] * 1e12)
        figure(f"hold_{name}_ps", window[direction][1] * 1e12)
    figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
