import re
import shutil
from pathlib import Path

import numpy as np
import pytest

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


# transmitter data

def point_times(points, t0, tb, te):
    times = []
    for time, _ in points:
        if time == "0":
            times.append(0.0)
            continue
        match = re.fullmatch(r"\{t0([+-]\d+)\*tb(\+te)?\}", time)
        assert match, time
        times.append(t0 + int(match.group(1)) * tb + (te if match.group(2) else 0.0))
    return np.array(times)


def test_tx_prbs7_include_text():
    text = stimulus.tx_prbs7_include()
    assert "\nvdata ndata 0 PWL(\n" in text
    points = pwl_lines(text, "vdata")
    assert points[0] == ["0", "0"]
    assert {value for _, value in points} == {"0", "1"}
    times = point_times(points, 2e-9, 2.5e-9, 100e-12)
    assert np.all(np.diff(times) > 0)


def test_tx_long_include_text():
    text = stimulus.tx_long_include()
    count = stimulus.TX_LONG_BITS
    assert text.splitlines()[0] == f"* prbs7 bits 0 to {count - 1}, 0/1 per bit"
    points = pwl_lines(text, "vdata")
    assert points[0] == ["0", "0"]
    times = point_times(points, 100e-9, 2.5e-9, 100e-12)
    assert np.all(np.diff(times) > 0)
    assert 100e-9 + (count - 5) * 2.5e-9 < times[-1] < 100e-9 + count * 2.5e-9


def test_tx_startup_include_text():
    text = stimulus.tx_startup_include()
    lead = stimulus.LEAD_BITS
    assert text.splitlines()[0] == f".param lead_bits={lead}"
    points = pwl_lines(text, "vdata")
    assert {value for _, value in points} == {"0", "1"}
    tb = 2.5e-9
    times = point_times(points, lead * tb, tb, 100e-12)
    assert times[0] == 0.0
    assert np.all(np.diff(times) > 0)
    assert times[-1] < (lead + 143) * tb


def test_tx_startup_bits():
    bits = stimulus.tx_startup_bits()
    lead = stimulus.LEAD_BITS
    cycle = prbs(7, 127)
    assert len(bits) == lead + 143
    assert np.array_equal(bits[lead:], prbs(7, 143))
    assert bits[lead - 1] == cycle[126]
    assert np.array_equal(bits[:lead], np.tile(cycle, lead // 127 + 1)[-lead:])
    assert list(stimulus.tx_startup_bits(5)[:6]) == list(cycle[122:]) + [cycle[0]]


def bit_levels(time, values, t0, tb, first, count):
    centres = t0 + (np.arange(first, first + count) + 0.5) * tb
    return np.interp(centres, time, values)


def test_tx_prbs7_include_in_ngspice(tmp_path, ngspice):
    stimulus.write_all(tmp_path)
    shutil.copy(CASES / "tx_prbs7_source.sp", tmp_path)
    ngspice("tx_prbs7_source.sp", tmp_path)

    time, vectors = read_raw(tmp_path / "tx_prbs7_source.raw", 362e-9)
    t0, tb, te = 2e-9, 2.5e-9, 100e-12
    levels = bit_levels(time, vectors["v(ndata)"], t0, tb, 0, 143)
    assert np.allclose(levels[levels > 0.5], 1.0)
    assert np.allclose(levels[levels < 0.5], 0.0)
    assert np.array_equal((levels > 0.5).astype(int), prbs(7, 143))

    # bit 6 rises, halfway through its edge at te/2
    assert np.interp(t0 + 6 * tb + te / 2, time, vectors["v(ndata)"]) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(t0 + 6 * tb - te, time, vectors["v(ndata)"]) == pytest.approx(0.0, abs=1e-9)


def test_tx_startup_include_in_ngspice(tmp_path, ngspice):
    stimulus.write_all(tmp_path)
    shutil.copy(CASES / "tx_startup_source.sp", tmp_path)
    ngspice("tx_startup_source.sp", tmp_path)

    tb, te = 2.5e-9, 100e-12
    lead = stimulus.LEAD_BITS
    t0 = lead * tb
    time, vectors = read_raw(tmp_path / "tx_startup_source.raw", (lead + 144) * tb)
    data = vectors["v(ndata)"]
    levels = bit_levels(time, data, t0, tb, -lead, lead + 143)
    assert np.allclose(levels[levels > 0.5], 1.0)
    assert np.allclose(levels[levels < 0.5], 0.0)
    received = (levels > 0.5).astype(int)
    assert np.array_equal(received[lead:], prbs(7, 143))
    assert received[lead - 1] == prbs(7, 127)[126]
    assert np.array_equal(received, stimulus.tx_startup_bits())

    # bit 0 is low after a high bit 126, so the edge into it starts at t0
    assert np.interp(t0 + te / 2, time, data) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(t0 - te, time, data) == pytest.approx(1.0, abs=1e-9)


def test_tx_long_include_in_ngspice(tmp_path, ngspice):
    stimulus.write_all(tmp_path)
    shutil.copy(CASES / "tx_prbs7_long_source.sp", tmp_path)
    ngspice("tx_prbs7_long_source.sp", tmp_path)

    time, vectors = read_raw(tmp_path / "tx_prbs7_long_source.raw", 1.27e-6)
    t0, tb = 100e-9, 2.5e-9
    count = stimulus.TX_LONG_BITS
    levels = bit_levels(time, vectors["v(ndata)"], t0, tb, 0, count)
    assert np.allclose(levels[levels > 0.5], 1.0)
    assert np.allclose(levels[levels < 0.5], 0.0)
    received = (levels > 0.5).astype(int)
    assert np.array_equal(received, prbs(7, count))
    assert np.array_equal(received[127:254], received[:127])

    # static before t0, whatever the first change
    assert np.interp([0.0, t0 - 1e-9, t0 + 5 * tb], time, vectors["v(ndata)"]) == pytest.approx([0, 0, 0], abs=1e-9)
