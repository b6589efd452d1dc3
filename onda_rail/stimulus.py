import argparse
import os
import sys

from onda_rail.prbs import prbs

PRBS_ORDER = 7
PRBS_BITS = 143
DELAY_LEVELS = ["0.1", "0.2", "0.9", "{vdd-0.3}"]
SWEEP_SEGMENTS = 32
RAMP = "1n"

# ngspice rejects very long PWL lines, so every point gets its own continuation line


def pwl_source(name, node, points):
    lines = [f"{name} {node} 0 PWL("]
    for time, value in points:
        lines.append(f"+ {time} {value}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def level(bit):
    return "1" if bit else "-1"


def prbs_points(bits):
    points = [("0", level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            points.append((f"{{t0+{k}*tb}}", level(bits[k - 1])))
            points.append((f"{{t0+{k}*tb+te}}", level(bits[k])))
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
