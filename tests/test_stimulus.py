import re
import shutil
from pathlib import Path

import numpy as np

from onda_rail import stimulus
from onda_rail.prbs import prbs
from onda_rail.rawfile import read_raw

CASES = Path(__file__).parent / "cases"


def pwl_lines(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(name + " "))
    points = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        assert line.startswith("+ ")
        assert len(line) < 80
        points.append(line[2:].split())
    return points


def test_prbs7_include_text():
    text = stimulus.prbs7_include()
    assert "\nvdiff ndiff 0 PWL(\n" in text
    points = pwl_lines(text, "vdiff")
    assert points[0] == ["0", "-1"]
    for time, _ in points[1:]:
        assert re.fullmatch(r"\{t0\+\d+\*tb(\+te)?\}", time)
    assert "vcmsrc" not in text


def test_step_includes_text():
    delay = stimulus.delay_include()
    assert pwl_lines(delay, "vcmw")[-1] == ["{3*seg+1n}", "{vdd-0.3}"]
    assert len(pwl_lines(delay, "vdiff")) == 1 + 4 * 4
    sweep = stimulus.cm_sweep_include()
    assert len(pwl_lines(sweep, "vdiff")) == 1 + 4 * 32
    assert pwl_lines(sweep, "vcmw")[-1] == ["{31*seg+1n}", "{min(1.65,", "vdd-0.3)}"]


def test_prbs7_include_in_ngspice(tmp_path, ngspice):
    stimulus.write_all(tmp_path)
    shutil.copy(CASES / "prbs7_source.sp", tmp_path)
    ngspice("prbs7_source.sp", tmp_path)

    time, vectors = read_raw(tmp_path / "prbs7_source.raw", 362e-9)
    t0, tb, te = 2e-9, 2.5e-9, 100e-12
    centres = t0 + (np.arange(143) + 0.5) * tb
    levels = np.interp(centres, time, vectors["v(ndiff)"])
    assert np.allclose(np.abs(levels), 1.0)
    assert np.array_equal((levels > 0).astype(int), prbs(7, 143))

    # first change is bit 6, halfway through its edge at te/2
    assert abs(np.interp(t0 + 6 * tb + te / 2, time, vectors["v(ndiff)"])) < 1e-3
    assert np.interp(t0 + 6 * tb + 0.9 * te, time, vectors["v(ndiff)"]) > 0.7


def test_step_includes_in_ngspice(tmp_path, ngspice):
    stimulus.write_all(tmp_path)
    shutil.copy(CASES / "steps_source.sp", tmp_path)
    seg, rise_at, fall_at = 20e-9, 5e-9, 12e-9

    expected = {
        "delay.inc": [0.1, 0.2, 0.9, 1.5],
        "cm_sweep.inc": [min(0.1 + 0.05 * i, 1.5) for i in range(32)],
    }
    for name, levels in expected.items():
        shutil.copy(tmp_path / name, tmp_path / "steps.inc")
        ngspice("steps_source.sp", tmp_path)
        time, vectors = read_raw(tmp_path / "steps_source.raw", 640e-9)
        starts = np.arange(len(levels)) * seg
        common = np.interp(starts + 3e-9, time, vectors["v(ncm)"])
        assert np.allclose(common, levels, atol=1e-9)
        ramp = np.interp(starts[1:] + 0.5e-9, time, vectors["v(ncm)"])
        assert np.allclose(ramp, 0.5 * (np.array(levels[1:]) + np.array(levels[:-1])), atol=1e-9)
        differential = vectors["v(ndiff)"]
        assert np.allclose(np.interp(starts + rise_at - 1e-9, time, differential), -1)
        assert np.allclose(np.interp(starts + rise_at + 1e-9, time, differential), 1)
        assert np.allclose(np.interp(starts + fall_at + 1e-9, time, differential), -1)
