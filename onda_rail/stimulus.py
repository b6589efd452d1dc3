import argparse
import os
import sys

import numpy as np

from onda_rail.prbs import prbs

PRBS_ORDER = 7
PRBS_BITS = 143
DELAY_LEVELS = ["0.1", "0.2", "0.9", "{vdd-0.3}"]
SWEEP_SEGMENTS = 32
RAMP = "1n"

# a 1 us supply ramp and 400 ns of settling at 400 Mb/s; in the sign-off run the common mode
# settled at most 315 ns after the ramp (ss_hot)
LEAD_BITS = 560

# PRBS7 for the wake and mode benches: 1 us after en and 66 more bits at 400 Mb/s, or 228 bits
TX_LONG_BITS = 466

# ngspice rejects very long PWL lines, so every point gets its own continuation line


def pwl_source(name, node, points):
    lines = [f"{name} {node} 0 PWL("]
    for time, value in points:
        lines.append(f"+ {time} {value}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def level(bit):
    return "1" if bit else "-1"


def logic_level(bit):
    return "1" if bit else "0"


def bit_start(k):
    if k < 0:
        return f"t0-{-k}*tb"
    return f"t0+{k}*tb"


def prbs_points(bits, first=0, levels=level):
    """PWL points of bits numbered from first, each change starting at its bit boundary."""
    points = [("0", levels(bits[0]))]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            start = bit_start(first + n)
            points.append((f"{{{start}}}", levels(bits[n - 1])))
            points.append((f"{{{start}+te}}", levels(bits[n])))
    return points


def step_points(segments):
    points = [("0", "-1")]
    for i in range(segments):
        points.append((f"{{{i}*seg+rise_at}}", "-1"))
        points.append((f"{{{i}*seg+rise_at+te}}", "1"))
        points.append((f"{{{i}*seg+fall_at}}", "1"))
        points.append((f"{{{i}*seg+fall_at+te}}", "-1"))
    return points


def common_mode_points(levels):
    points = [("0", levels[0])]
    for i in range(1, len(levels)):
        points.append((f"{{{i}*seg}}", levels[i - 1]))
        points.append((f"{{{i}*seg+{RAMP}}}", levels[i]))
    return points


def prbs7_include():
    bits = prbs(PRBS_ORDER, PRBS_BITS)
    return "* prbs7 bits 0 to 142, +1/-1 per bit\n" + pwl_source("vdiff", "ndiff", prbs_points(bits))


def tx_prbs7_include():
    bits = prbs(PRBS_ORDER, PRBS_BITS)
    return "* prbs7 bits 0 to 142, 0/1 per bit\n" + pwl_source(
        "vdata", "ndata", prbs_points(bits, levels=logic_level)
    )


def tx_long_include(count=TX_LONG_BITS):
    bits = prbs(PRBS_ORDER, count)
    return f"* prbs7 bits 0 to {count - 1}, 0/1 per bit\n" + pwl_source(
        "vdata", "ndata", prbs_points(bits, levels=logic_level)
    )


def tx_startup_bits(lead_bits=LEAD_BITS):
    """PRBS7 bits -lead_bits to 142, those before bit 0 taken from the sequence's earlier cycles."""
    period = prbs(PRBS_ORDER, 2**PRBS_ORDER - 1)
    numbers = np.arange(-lead_bits, PRBS_BITS)
    return period[numbers % len(period)]


def tx_startup_include(lead_bits=LEAD_BITS):
    # the deck sets t0={lead_bits*tb}, so the first bit starts at time 0
    bits = tx_startup_bits(lead_bits)
    return (
        f".param lead_bits={lead_bits}\n"
        f"* prbs7 bits -{lead_bits} to 142, 0/1 per bit, periodic before bit 0\n"
        + pwl_source("vdata", "ndata", prbs_points(bits, first=-lead_bits, levels=logic_level))
    )


def segment_include(title, levels):
    return (
        f"* {title}\n"
        + pwl_source("vcmw", "ncm", common_mode_points(levels))
        + pwl_source("vdiff", "ndiff", step_points(len(levels)))
    )


def delay_include():
    return segment_include("step delay at four common modes", DELAY_LEVELS)


def cm_sweep_include():
    levels = [f"{{min({0.1 + 0.05 * i:.2f}, vdd-0.3)}}" for i in range(SWEEP_SEGMENTS)]
    return segment_include("step delay across common mode", levels)


def write_all(folder):
    os.makedirs(folder, exist_ok=True)
    files = {
        "prbs7.inc": prbs7_include(),
        "delay.inc": delay_include(),
        "cm_sweep.inc": cm_sweep_include(),
        "tx_prbs7.inc": tx_prbs7_include(),
        "tx_startup.inc": tx_startup_include(),
        "tx_prbs7_long.inc": tx_long_include(),
    }
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    return sorted(files)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onda_rail.stimulus")
    parser.add_argument("outdir")
    args = parser.parse_args(argv)
    for name in write_all(args.outdir):
        print(os.path.join(args.outdir, name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
