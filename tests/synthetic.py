import numpy as np

from onda_rail.prbs import prbs

VDD = 1.8
RATE = 400e6
TB = 1 / RATE
T0 = 2e-9
TE = 100e-12
SEG = 20e-9
RISE_AT = 5e-9
FALL_AT = 12e-9
LEVELS = [0.1, 0.2, 0.9, 1.5]


def ramps(time, changes, initial, edge):
    """Piecewise-linear waveform that moves to each (start, level) over edge seconds."""
    values = np.full_like(time, float(initial))
    previous = initial
    for start, level in changes:
        values += (level - previous) * np.clip((time - start) / edge, 0.0, 1.0)
        previous = level
    return values


def write_raw(path, names, columns, plotname="Transient Analysis", points=None):
    """Write a binary raw file laid out as ngspice writes it."""
    data = np.column_stack(columns).astype("<f8")
    kinds = {"time": "time"}
    lines = [
        "Title: synthetic record",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data) if points is None else points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii"))
        handle.write(data.tobytes())


def write_plan(path, values):
    with open(path, "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} = {value:.6g}\n" if isinstance(value, float) else f"{key} = {value}\n")


# prbs7 record

def prbs_bits():
    return prbs(7, 143)


def lane_record(received, lag=2, phase=0.6, clock_to_q=150e-12, tail=None, step=None, t0=T0):
    """Time, pins, clock and flip-flop output of a lane that returns received[n - lag] at edge n."""
    step = TB / 50 if step is None else step
    tail = lag + 2 if tail is None else tail
    stop = t0 + (len(received) + tail) * TB
    time = np.arange(0.0, stop + step / 2, step)

    sent = prbs_bits()
    levels = 2.0 * sent - 1.0
    changes = [(t0 + k * TB, levels[k]) for k in range(1, len(sent)) if sent[k] != sent[k - 1]]
    differential = 0.05 * ramps(time, changes, levels[0], TE)
    inp = 0.2 + differential / 2
    inn = 0.2 - differential / 2

    clock_changes = []
    data_changes = []
    state = 0
    edge = t0 + (phase - 2) * TB
    while edge < stop:
        clock_changes.append((edge, VDD))
        clock_changes.append((edge + TB / 2, 0.0))
        n = int(np.floor((edge - t0) / TB))
        bit = received[n - lag] if 0 <= n - lag < len(received) else 0
        if bit != state:
            data_changes.append((edge + clock_to_q, VDD * bit))
            state = bit
        edge += TB
    clock = ramps(time, clock_changes, 0.0, 30e-12)
    data = ramps(time, data_changes, 0.0, 40e-12)
    return time, inp, inn, clock, data


# transmitter records

def shaped(time, changes, initial):
    """Piecewise-linear waveform that moves to each level over its own edge, from (start, level, edge)."""
    values = np.full_like(time, float(initial))
    previous = initial
    for start, level, edge in changes:
        values += (level - previous) * np.clip((time - start) / edge, 0.0, 1.0)
        previous = level
    return values


def glitch(time, start, depth, width):
    """Triangle of the given depth, from start to start + width, peaking halfway."""
    return depth * np.clip(1.0 - np.abs(time - start - width / 2) / (width / 2), 0.0, 1.0)


def ringing(time, start, amplitude, period=200e-12, decay=300e-12):
    after = np.clip(time - start, 0.0, None)
    return amplitude * np.sin(2 * np.pi * after / period) * np.exp(-after / decay)


def tx_record(rise, fall, high=0.23, low=-0.17, dip=0.04, spike=0.015, ring=0.0, bits=None, runt=None,
              step=5e-12):
    """Transmitter pins and termination, with linear 0% to 100% edges of rise and fall seconds at the termination."""
    # the pins have faster edges and their own common mode, which dips then spikes at every edge
    bits = prbs_bits() if bits is None else np.asarray(bits)
    stop = T0 + (len(bits) + 2) * TB
    time = np.arange(0.0, stop + step / 2, step)
    levels = np.where(bits == 1, high, low)
    if runt is not None:
        levels[runt] = (high + low) / 2

    changes = []
    pin_changes = []
    rings = np.zeros_like(time)
    common = np.full_like(time, 0.2)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        start = T0 + k * TB
        edge = rise if bits[k] else fall
        changes.append((start, levels[k], edge))
        pin_changes.append((start, levels[k], 50e-12))
        rings += ringing(time, start + edge, (1.0 if bits[k] else -1.0) * ring * (high - low))
        common -= glitch(time, start, dip, 100e-12)
        common += glitch(time, start + 100e-12, spike, 100e-12)

    differential = shaped(time, changes, levels[0]) + rings
    pins = shaped(time, pin_changes, levels[0])
    return {
        "time": time,
        "v(outp)": common + pins / 2, "v(outn)": common - pins / 2,
        "v(termp)": 0.25 + differential / 2, "v(termn)": 0.25 - differential / 2,
    }


# step record

def step_record(rise_delays, fall_delays, levels=LEVELS, invert=(), missing=(), pin_delay=33e-12, step=5e-12):
    """Pins and buffer output of the delay bench with the given delays in seconds per segment."""
    segments = len(levels)
    stop = segments * SEG
    time = np.arange(0.0, stop + step / 2, step)

    common = [(i * SEG, levels[i]) for i in range(1, segments)]
    cm = ramps(time, common, levels[0], 1e-9)

    steps = []
    output_changes = []
    for i in range(segments):
        output_changes.append((i * SEG + 2e-9, VDD if i in invert else 0.0))
        for at, level, delays in ((RISE_AT, 1.0, rise_delays), (FALL_AT, -1.0, fall_delays)):
            start = i * SEG + at + pin_delay
            steps.append((start, level))
            if i in missing:
                continue
            logic = level > 0
            if i in invert:
                logic = not logic
            crossing = start + TE / 2 + delays[i]
            output_changes.append((crossing - 20e-12, VDD if logic else 0.0))
    differential = 0.2 * ramps(time, steps, -1.0, TE) / 2
    initial = VDD if 0 in invert else 0.0
    output = ramps(time, output_changes, initial, 40e-12)
    return time, cm + differential / 2, cm - differential / 2, output


# transmitter bits

def tx_bit_record(swings, commons, t0, phase, stop, lag=0, bits=None, shifts=None, edge=50e-12, step=10e-12):
    """Pins whose bit k, from t0 + k*TB + phase (+ shifts[k]), carries data bit k - lag at swings[k] and commons[k]."""
    count = len(swings)
    bits = prbs(7, count) if bits is None else np.asarray(bits)
    time = np.arange(0.0, stop + step / 2, step)
    data = np.array([bits[max(k - lag, 0)] for k in range(count)])
    levels = np.where(data == 1, 1.0, -1.0) * np.asarray(swings, dtype=float)
    starts = t0 + np.arange(count) * TB + phase - edge / 2
    if shifts is not None:
        starts = starts + np.asarray(shifts)
    differential = shaped(time, [(start, level, edge) for start, level in zip(starts[1:], levels[1:])], levels[0])
    common = shaped(time, [(start, level, edge) for start, level in zip(starts[1:], commons[1:])], commons[0])
    return time, common + differential / 2, common - differential / 2
