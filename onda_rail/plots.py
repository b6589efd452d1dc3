import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onda_rail import measure
from onda_rail.post import PlanError, measure_steps, read_plan
from onda_rail.rawfile import RawFileError, read_raw, require

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("cm_sweep", "delay", "prbs7", "offset", "gm", "tx_tran", "tx_startup")
CORNER_ORDER = ("tt", "ss_cold", "sf_cold", "ss_hot", "ff_cold")
GM_CORNERS = ("tt", "sf_cold")
TYPICAL_COMMON_MODE = 0.2

SIZE = (8, 5)
DPI = 100

LEVEL_LABEL = re.compile(r"^vdd\s*-\s*([0-9.]+)$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


class PlotError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    caption: str


@dataclass
class Delay:
    bench: str
    corner: str
    common_mode: float
    delay: float


# run folder

def bench_runs(run, bench):
    """Run folders of one bench, by name; an absent bench gives an empty dict."""
    folder = run.folder / "spec" / bench
    if not folder.is_dir():
        return {}
    return {entry.name: entry for entry in sorted(folder.iterdir()) if entry.is_dir()}


def needed(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def corner_key(name):
    return (CORNER_ORDER.index(name), name) if name in CORNER_ORDER else (len(CORNER_ORDER), name)


def config_path(name):
    matches = []
    for path in sorted(ROOT.glob("*/*.toml")):
        if path.name.endswith(".limits.toml") or path.parts[-2] == "build":
            continue
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError):
            continue
        if config.get("name", path.stem) == name:
            matches.append(path.relative_to(ROOT))
    return matches[0] if len(matches) == 1 else None


def extracted_cells(folder):
    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise PlotError(f"{netlists}: no such folder, so the run cannot say which cells were extracted")
    cells = []
    for path in sorted(netlists.glob("*.spice")):
        if not path.name.endswith(".schematic.spice"):
            cells.append(path.stem)
    return cells


def run_caption(folder):
    with open(needed(folder / "report.json")) as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as error:
            raise PlotError(f"{folder / 'report.json'}: {error}")
    if "name" not in report:
        raise PlotError(f"{folder / 'report.json'}: no name")
    path = config_path(report["name"])
    caption = f"signoff run {path}" if path else f"signoff run {report['name']}"

    cells = extracted_cells(folder)
    if cells and not list((folder / "netlists").glob("*.schematic.spice")):
        return f"{caption}, every leaf and every kit cell extracted"
    if cells:
        names = ", ".join(cells[:-1]) + " and " + cells[-1] if len(cells) > 1 else cells[0]
        return f"{caption}, {names} extracted, the other leaves simulated as schematics"
    return f"{caption}, every leaf simulated as its schematic"


def common_mode_of(label, vdd):
    """Common mode of a run folder's 'vcm' label, which may be given against the supply."""
    match = LEVEL_LABEL.match(label)
    if match:
        return vdd - float(match.group(1))
    try:
        return float(label)
    except ValueError:
        raise PlotError(f"common mode {label!r} is not a number or 'vdd - number'")


# delay against common mode

def step_runs(run, bench):
    runs = bench_runs(run, bench)
    if not runs:
        raise PlotError(f"{run.folder / 'spec' / bench}: no runs of the {bench} bench")

    delays = []
    curves = {}
    for corner, folder in sorted(runs.items(), key=lambda item: corner_key(item[0])):
        plan = read_plan(str(needed(folder / "plan.txt")), bench)
        edges, common_modes = measure_steps(plan, str(needed(folder / f"{bench}.raw")), bench)
        curves[corner] = (edges, common_modes)
        for edge in edges:
            delays.append(Delay(bench, corner, common_modes[edge.segment], edge.delay))
    return curves, delays


def plot_delay(run, curves, path):
    figure, axes = new_figure()
    styles = ((measure.RISING, "-", "rising"), (measure.FALLING, "--", "falling"))
    for index, (corner, (edges, common_modes)) in enumerate(curves.items()):
        color = f"C{index}"
        for direction, style, _ in styles:
            chosen = [edge for edge in edges if edge.direction == direction]
            levels = [common_modes[edge.segment] for edge in chosen]
            values = [edge.delay * 1e12 for edge in chosen]
            axes.plot(levels, values, style, color=color, marker=".", markersize=4)
        axes.plot([], [], "-", color=color, linewidth=4, label=corner)
    for _, style, kind in styles:
        axes.plot([], [], style, color="black", label=kind)
    axes.set_xlabel("input common mode at the pins (V)")
    axes.set_ylabel("propagation delay, pins to rxo (ps)")
    axes.set_title("Propagation delay against common mode, 200 mV differential step")
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    finish(figure, axes, f"{run.caption}; cm_sweep bench, every corner", path)


# eye diagram

def fold(time, values, origin, period, start, stop):
    """Cut a waveform into windows of one period from origin, each with interpolated ends."""
    first = math.ceil((start - origin) / period - 1e-9)
    last = math.floor((stop - origin) / period + 1e-9)
    traces = []
    for window in range(first, last):
        left = origin + window * period
        right = left + period
        inside = (time > left) & (time < right)
        when = np.concatenate(([left], time[inside], [right]))
        traces.append((when - left, np.interp(when, time, values)))
    return traces


def edge_phase(edges, origin, period):
    """Mean position of the edges within the period, taken around the circle so that a wrap does not split them."""
    if len(edges) == 0:
        raise ValueError("no clock edges to place")
    phases = np.mod(np.asarray(edges) - origin, period)
    offsets = np.mod(phases - phases[0] + period / 2, period) - period / 2
    return float(np.mod(phases[0] + np.mean(offsets), period))


def slowest(delays):
    return max(delays, key=lambda item: item.delay)


def prbs7_run(run, corner, common_mode):
    """The 400 Mb/s PRBS7 run at the corner whose common mode is nearest the one asked for."""
    pattern = re.compile(rf"^{re.escape(corner)}_vcm_(.+)$")
    choices = []
    for name, folder in bench_runs(run, "prbs7").items():
        match = pattern.match(name)
        if not match:
            continue
        plan = read_plan(str(needed(folder / "plan.txt")), "prbs7")
        choices.append((abs(common_mode_of(match.group(1), plan["vdd"]) - common_mode), folder, plan))
    if not choices:
        raise PlotError(f"{run.folder / 'spec' / 'prbs7'}: no 400 Mb/s runs at {corner}")
    _, folder, plan = min(choices, key=lambda choice: choice[0])
    return folder, plan


def plot_eye(run, folder, plan, reason, path):
    time, vectors = read_raw(str(needed(folder / "prbs7.raw")), plan["tstop"])
    (output,) = require(vectors, "v(rxo)")
    period = 1.0 / plan["rate"]
    start = plan["t0"] + plan["preamble"] * period
    traces = fold(time, output, plan["t0"], 2 * period, start, time[-1])
    if not traces:
        raise PlotError(f"{folder / 'prbs7.raw'}: record too short to fold")

    figure, axes = new_figure()
    for when, values in traces:
        axes.plot(when * 1e9, values, color="C0", linewidth=0.6, alpha=0.35)
    if "v(clk)" in vectors:
        edges = measure.crossings(time, vectors["v(clk)"], plan["vdd"] / 2, measure.RISING, start)
        phase = edge_phase(edges, plan["t0"], period)
        for mark in (phase, phase + period):
            axes.axvline(mark * 1e9, color="C3", linestyle="--", linewidth=1)
        axes.plot([], [], color="C3", linestyle="--", label=f"clk rising through vdd/2, {phase * 1e9:.2f} ns")
        axes.legend(loc="center right", fontsize=8)
    axes.axhline(plan["vdd"] / 2, color="gray", linewidth=0.5)

    axes.set_xlim(0, 2 * period * 1e9)
    axes.set_xlabel("time from the source bit boundary, two bits (ns)")
    axes.set_ylabel("rxo (V)")
    place = folder.name.replace("_vcm_", ", ") + " V common mode"
    axes.set_title(f"Eye of rxo, PRBS7 at {plan['rate'] / 1e6:.0f} Mb/s, 100 mV, {place}\n{reason}")
    finish(figure, axes, f"{run.caption}; prbs7 bench, {folder.name}, {len(traces)} windows", path)


# transmitter eyes

def plot_differential_eye(run, bench, corner, positive, negative, title, path):
    """Eye of v(positive) - v(negative) over the bench's judged bits at one corner, two bits wide."""
    runs = bench_runs(run, bench)
    if corner not in runs:
        raise PlotError(f"{run.folder / 'spec' / bench}: no run at {corner}")
    folder = runs[corner]
    plan = read_plan(str(needed(folder / "plan.txt")), bench)
    time, vectors = read_raw(str(needed(folder / f"{bench}.raw")), plan["tstop"])
    plus, minus = require(vectors, f"v({positive})", f"v({negative})")
    period = 1.0 / plan["rate"]
    start = plan["t0"] + plan["preamble"] * period
    traces = fold(time, (plus - minus) * 1e3, plan["t0"], 2 * period, start, time[-1])
    if not traces:
        raise PlotError(f"{folder / (bench + '.raw')}: record too short to fold")

    figure, axes = new_figure()
    for when, values in traces:
        axes.plot(when * 1e9, values, color="C0", linewidth=0.6, alpha=0.35)
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xlim(0, 2 * period * 1e9)
    axes.set_xlabel("time from the data source's bit boundary, two bits (ns)")
    axes.set_ylabel(f"v({positive}) - v({negative}) (mV)")
    axes.set_title(f"{title}, PRBS7 at {plan['rate'] / 1e6:.0f} Mb/s, {corner}")
    finish(figure, axes, f"{run.caption}; {bench} bench, {folder.name}, {len(traces)} windows", path)


# offset histogram

def offset_samples(run):
    runs = bench_runs(run, "offset")
    if not runs:
        raise PlotError(f"{run.folder / 'spec' / 'offset'}: no runs of the offset bench")
    groups = {}
    for name, folder in runs.items():
        match = SAMPLE_FOLDER.match(name)
        if not match:
            raise PlotError(f"{folder}: not a mismatch sample folder")
        plan = read_plan(str(needed(folder / "plan.txt")), "offset")
        _, vectors = read_raw(str(needed(folder / "offset.raw")))
        inp, inn, output = require(vectors, "v(inp)", "v(inn)", "v(rxo)")
        value, crossed = measure.offset(inp - inn, output, plan["vdd"])
        if not crossed:
            print(f"{folder}: rxo never rises through vdd/2, offset set to the sweep end", file=sys.stderr)
        groups.setdefault(match.group(1), []).append(value)
    return {label: np.array(values) for label, values in groups.items()}


def sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    return float(np.std(values, ddof=1))


def plot_offset(run, groups, path):
    every = np.concatenate(list(groups.values())) * 1e3
    bins = np.arange(math.floor(every.min()) - 0.5, math.ceil(every.max()) + 1.0, 1.0)

    figure, axes = new_figure()
    for index, (label, values) in enumerate(sorted(groups.items())):
        millivolts = values * 1e3
        name = label.replace("_vcm_", ", ").replace("_", " ") + " V"
        text = f"{name}: sigma {sigma(millivolts):.2f} mV, mean {np.mean(millivolts):.2f} mV, {len(values)} samples"
        axes.hist(millivolts, bins=bins, histtype="stepfilled", alpha=0.45, color=f"C{index}", label=text)
        axes.hist(millivolts, bins=bins, histtype="step", color=f"C{index}")
    axes.set_xlabel("input offset at the pins (mV)")
    axes.set_ylabel("samples per 1 mV bin")
    axes.set_title("Input offset, fixed-seed mismatch samples")
    axes.legend(fontsize=8)
    finish(figure, axes, f"{run.caption}; offset bench", path)


# transconductance against common mode

def gm_vectors(vectors, path):
    """Common mode, total gm and each pair's share in mS, as benches/gm.sp writes them."""
    try:
        common_mode, total, nmos, pmos = require(vectors, "cm", "gm_ms", "nmos_ms", "pmos_ms")
    except RawFileError as error:
        raise PlotError(f"{path}: {error}")
    order = np.argsort(common_mode, kind="stable")
    return common_mode[order], total[order], {"nmos pair": nmos[order], "pmos pair": pmos[order]}


def gm_runs(run):
    runs = bench_runs(run, "gm")
    if not runs:
        raise PlotError(f"{run.folder / 'spec' / 'gm'}: no runs of the gm bench")
    chosen = {}
    for corner in GM_CORNERS:
        names = [name for name in runs if name == corner or name.startswith(corner + "_")]
        if not names:
            raise PlotError(f"{run.folder / 'spec' / 'gm'}: no run at {corner}")
        for name in names:
            chosen[name] = runs[name]
    return chosen


def plot_gm(run, runs, path):
    figure, axes = new_figure()
    for index, (name, folder) in enumerate(runs.items()):
        raw = needed(folder / "gm.raw")
        _, vectors = read_raw(str(raw))
        common_mode, total, shares = gm_vectors(vectors, raw)
        color = f"C{index}"
        axes.plot(common_mode, total, "-", color=color, label=f"{name}, total")
        for style, (share, values) in zip((":", "--"), sorted(shares.items())):
            axes.plot(common_mode, values, style, color=color, linewidth=1, label=f"{name}, {share}")
        print(f"{raw}: total gm {total.min():.3f} to {total.max():.3f} mS")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("transconductance (mS)")
    axes.set_title("Transconductance of the two input pairs against common mode")
    axes.legend(fontsize=8)
    finish(figure, axes, f"{run.caption}; gm bench, {' and '.join(GM_CORNERS)}", path)


# figures

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    return figure, axes


def finish(figure, axes, caption, path):
    from matplotlib import pyplot

    axes.grid(True, linewidth=0.3)
    axes.title.set_fontsize(10)
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    metadata = {"Software": "python3 -m onda_rail.plots", "Source": caption}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    pyplot.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")


def absent(run, bench, skip):
    if bench in skip and not bench_runs(run, bench):
        print(f"plots: no runs of the {bench} bench in {run.folder}, its plot is skipped as asked", file=sys.stderr)
        return True
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onda_rail.plots")
    parser.add_argument("run", nargs="?", default="build/signoff/onda_rail", help="sign-off run folder")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument(
        "--skip-absent", action="append", default=[], choices=BENCHES, metavar="BENCH",
        help="skip the plot of this bench when the run has none of its runs (repeat for more)",
    )
    args = parser.parse_args(argv)

    top = Path(args.run)
    out = Path(args.out)
    try:
        if not top.is_dir():
            raise PlotError(f"{top}: no such run folder")
        if not out.is_dir():
            raise PlotError(f"{out}: no such folder for the plots")
        run = Run(top, run_caption(top))
        skip = set(args.skip_absent)

        delays = []
        if not absent(run, "cm_sweep", skip):
            curves, found = step_runs(run, "cm_sweep")
            plot_delay(run, curves, out / "delay_vs_cm.png")
            delays += found
        if not absent(run, "delay", skip):
            delays += step_runs(run, "delay")[1]

        if not absent(run, "prbs7", skip):
            folder, plan = prbs7_run(run, "tt", TYPICAL_COMMON_MODE)
            plot_eye(run, folder, plan, "typical corner", out / "eye_tt.png")
            if not delays:
                raise PlotError("no delay or cm_sweep runs to choose the slowest corner from")
            worst = slowest(delays)
            folder, plan = prbs7_run(run, worst.corner, worst.common_mode)
            reason = (
                f"slowest edge of the delay and cm_sweep runs, {worst.delay * 1e12:.0f} ps"
                f" at {worst.corner}, {worst.common_mode:.2f} V"
            )
            plot_eye(run, folder, plan, reason, out / "eye_slow.png")
            print(f"slowest edge: {worst.bench} bench, {worst.corner}, {worst.common_mode:.3f} V,"
                  f" {worst.delay * 1e12:.1f} ps; eye_slow.png shows {folder.name}")

        if not absent(run, "offset", skip):
            groups = offset_samples(run)
            plot_offset(run, groups, out / "offset_histogram.png")
            for label, values in sorted(groups.items()):
                print(f"{label}: sigma {sigma(values) * 1e3:.3f} mV over {len(values)} samples")

        if not absent(run, "gm", skip):
            plot_gm(run, gm_runs(run), out / "gm_vs_cm.png")

        if not absent(run, "tx_tran", skip):
            plot_differential_eye(run, "tx_tran", "tt", "termp", "termn",
                                  "Transmitter output across 100 ohm after the pad legs", out / "tx_eye.png")
        if not absent(run, "tx_startup", skip):
            plot_differential_eye(run, "tx_startup", "tt", "inp", "inn",
                                  "Loopback at the lane's pins once settled after the supply ramp",
                                  out / "loopback_eye.png")
    except (PlotError, PlanError, RawFileError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
