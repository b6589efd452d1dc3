import shutil
from pathlib import Path

import numpy as np
import pytest

from onda_rail.rawfile import RawFileError, read_raw, require

CASES = Path(__file__).parent / "cases"
STOP = 10e-9


@pytest.fixture
def rc_run(tmp_path, ngspice):
    shutil.copy(CASES / "rc_tran.sp", tmp_path)
    ngspice("rc_tran.sp", tmp_path)
    return tmp_path


def header_size(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


def test_ngspice_file(rc_run):
    time, vectors = read_raw(rc_run / "rc.raw", STOP)
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(STOP, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    assert {"time", "v(inp)", "v(inn)", "i(vdd)", "vdd#branch"} <= set(vectors)

    # pulse high from 1.1 ns to 3.1 ns, rc of 1 ns behind it
    assert np.interp(2e-9, time, vectors["v(inp)"]) == pytest.approx(1.0)
    assert np.interp(0.5e-9, time, vectors["v(inp)"]) == pytest.approx(0.0)
    assert np.interp(3.1e-9, time, vectors["v(inn)"]) == pytest.approx(1 - np.exp(-2.0), abs=0.01)

    # the source delivers 0.5 mA into 3.6 kohm, so its branch current is negative
    assert np.allclose(vectors["i(vdd)"], -0.5e-3, rtol=1e-6)


def test_ascii_matches_binary(rc_run):
    time, vectors = read_raw(rc_run / "rc.raw", STOP)
    ascii_time, ascii_vectors = read_raw(rc_run / "rc_ascii.raw", STOP)
    assert np.allclose(ascii_time, time, rtol=1e-12, atol=0)
    assert np.allclose(ascii_vectors["v(inn)"], vectors["v(inn)"], rtol=1e-12, atol=1e-15)


def test_cut_at_record_boundary_fails(rc_run):
    data = (rc_run / "rc.raw").read_bytes()
    record = 4 * 8
    body = len(data) - header_size(data)
    assert body % record == 0
    cut = rc_run / "cut.raw"
    cut.write_bytes(data[:header_size(data) + (body // record // 2) * record])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut, STOP)
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_cut_inside_record_fails(rc_run):
    data = (rc_run / "rc.raw").read_bytes()
    cut = rc_run / "cut.raw"
    cut.write_bytes(data[:-3])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_cut_ascii_fails(rc_run):
    lines = (rc_run / "rc_ascii.raw").read_text().splitlines(keepends=True)
    cut = rc_run / "cut.raw"
    cut.write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_trailing_bytes_fail(rc_run):
    data = (rc_run / "rc.raw").read_bytes()
    longer = rc_run / "long.raw"
    longer.write_bytes(data + b"\0" * 32)
    with pytest.raises(RawFileError, match="after the declared"):
        read_raw(longer)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Points: ", b"No. Pts: "),
        (b"No. Variables: 4", b"No. Variables: 5"),
        (b"No. Variables: 4", b"No. Variables: four"),
        (b"Flags: real", b"Flags: complex"),
        (b"\t2\tv(inn)", b"\t7\tv(inn)"),
        (b"Title:", b"\x89\xff\x00garbage"),
    ],
)
def test_garbled_header_fails(rc_run, old, new):
    data = (rc_run / "rc.raw").read_bytes()
    assert old in data[:header_size(data)]
    garbled = rc_run / "garbled.raw"
    garbled.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(garbled)


def test_point_count_larger_than_data_fails(rc_run):
    data = (rc_run / "rc.raw").read_bytes()
    _, vectors = read_raw(rc_run / "rc.raw")
    points = len(vectors["time"])
    garbled = rc_run / "garbled.raw"
    old = f"No. Points: {points}\n".encode()
    garbled.write_bytes(data.replace(old, f"No. Points: {points + 1}\n".encode(), 1))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(garbled)


def test_not_finite_data_fails(rc_run):
    data = bytearray((rc_run / "rc.raw").read_bytes())
    start = header_size(data) + 8 * 4 * 10 + 8
    data[start:start + 8] = np.array([np.nan]).tobytes()
    garbled = rc_run / "garbled.raw"
    garbled.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="finite"):
        read_raw(garbled)


def test_short_of_planned_stop_fails(rc_run):
    with pytest.raises(RawFileError, match="short of the planned stop"):
        read_raw(rc_run / "rc.raw", 10.2e-9)
    with pytest.raises(RawFileError, match="past the planned stop"):
        read_raw(rc_run / "rc.raw", 9.8e-9)
    read_raw(rc_run / "rc.raw", 10.00001e-9)


def test_missing_file_and_vector(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "none.raw")
    with pytest.raises(RawFileError, match="v\\(clk\\)"):
        require({"v(inp)": np.zeros(2)}, "v(inp)", "v(clk)")


def test_consistent_cut_fails_on_stop(rc_run):
    # a record cut at a boundary with its point count rewritten to match
    data = (rc_run / "rc.raw").read_bytes()
    _, vectors = read_raw(rc_run / "rc.raw")
    points = len(vectors["time"])
    keep = points - 100
    head = data[:header_size(data)].replace(
        f"No. Points: {points}\n".encode(), f"No. Points: {keep}\n".encode(), 1
    )
    cut = rc_run / "cut.raw"
    cut.write_bytes(head + data[header_size(data):header_size(data) + keep * 4 * 8])
    time, _ = read_raw(cut)
    assert len(time) == keep
    with pytest.raises(RawFileError, match="short of the planned stop"):
        read_raw(cut, STOP)
