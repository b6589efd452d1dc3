import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from onda_rail import plots
from onda_rail.rawfile import read_raw
from synthetic import T0, TB, TE, VDD, tx_record, write_plan, write_raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def gm_raw(tmp_path, ngspice):
    shutil.copy(CASES / "gm_sweep.sp", tmp_path)
    ngspice("gm_sweep.sp", tmp_path)
    return tmp_path / "gm.raw"


def run_folder(path, gm_raw=None):
    (path / "netlists").mkdir(parents=True)
    (path / "netlists" / "rx_input.spice").write_text("")
    (path / "netlists" / "rx_buf.schematic.spice").write_text("")
    (path / "report.json").write_text(json.dumps({"name": "onda_rail"}))
    if gm_raw is not None:
        for corner in plots.GM_CORNERS:
            (path / "spec" / "gm" / corner).mkdir(parents=True)
            shutil.copy(gm_raw, path / "spec" / "gm" / corner)
    return path


def test_fold_keeps_every_window_whole():
    time = np.linspace(0.0, 10.0, 1001)
    traces = plots.fold(time, time, origin=0.5, period=2.0, start=1.0, stop=10.0)
    assert len(traces) == 3
    for index, (when, values) in enumerate(traces):
        assert when[0] == 0.0 and when[-1] == pytest.approx(2.0)
        assert values[0] == pytest.approx(2.5 + 2.0 * index)
        assert values[-1] == pytest.approx(4.5 + 2.0 * index)


def test_edge_phase_across_the_wrap():
    edges = 3.0 + np.arange(10) * 2.5 + np.where(np.arange(10) % 2, 0.05, -0.05)
    phase = plots.edge_phase(edges, origin=0.5, period=2.5)
    assert min(phase, 2.5 - phase) == pytest.approx(0.0, abs=1e-9)
    assert plots.edge_phase(edges + 1.0, origin=0.5, period=2.5) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        plots.edge_phase([], origin=0.0, period=1.0)


@pytest.mark.parametrize("label, level", [("0.2", 0.2), ("vdd-0.3", 1.32), ("vdd - 0.5", 1.12)])
def test_common_mode_of_a_label(label, level):
    assert plots.common_mode_of(label, 1.62) == pytest.approx(level)


def test_common_mode_label_that_is_not_a_level():
    with pytest.raises(plots.PlotError):
        plots.common_mode_of("vss+0.1", 1.8)


def test_sigma_of_samples():
    assert plots.sigma(np.array([1.0, 2.0, 3.0, 4.0])) == pytest.approx(np.sqrt(5 / 3))
    with pytest.raises(ValueError):
        plots.sigma(np.array([1.0]))


def test_slowest_delay():
    delays = [plots.Delay("delay", "tt", 0.2, 7e-10), plots.Delay("cm_sweep", "ss_hot", 1.2, 9.8e-10)]
    assert plots.slowest(delays).corner == "ss_hot"


def test_gm_vectors_from_ngspice(gm_raw):
    _, vectors = read_raw(gm_raw)
    common_mode, total, shares = plots.gm_vectors(vectors, gm_raw)
    assert common_mode[0] == pytest.approx(0.1) and common_mode[-1] == pytest.approx(1.5)
    assert set(shares) == {"nmos pair", "pmos pair"}
    assert np.allclose(total, shares["nmos pair"] + shares["pmos pair"])
    assert total[0] == pytest.approx(1.2, rel=0.01)


def test_gm_vectors_sorted_by_common_mode(tmp_path):
    sweep = np.linspace(1.5, 0.1, 15)
    path = tmp_path / "gm.raw"
    write_raw(path, ["v(v-sweep)", "cm", "gm_ms", "nmos_ms", "pmos_ms"],
              [sweep, sweep, np.full(15, 1.0), 0.4 * sweep, 1.0 - 0.4 * sweep], plotname="DC transfer characteristic")
    _, vectors = read_raw(path)
    common_mode, total, shares = plots.gm_vectors(vectors, path)
    assert np.all(np.diff(common_mode) > 0)
    assert np.allclose(shares["nmos pair"], 0.4 * common_mode)


def test_gm_vectors_missing_a_pair_fail(tmp_path):
    path = tmp_path / "gm.raw"
    write_raw(path, ["v(v-sweep)", "cm", "gm_ms", "nmos_ms"], [np.arange(3.0), np.arange(3.0), np.ones(3), np.ones(3)])
    _, vectors = read_raw(path)
    with pytest.raises(plots.PlotError, match="pmos_ms"):
        plots.gm_vectors(vectors, path)


def test_absent_gm_runs_fail_unless_named(tmp_path, capsys):
    folder = run_folder(tmp_path / "run")
    others = ["--skip-absent", "cm_sweep", "--skip-absent", "delay", "--skip-absent", "prbs7",
              "--skip-absent", "offset", "--skip-absent", "tx_tran", "--skip-absent", "tx_startup"]
    assert plots.main([str(folder), "--out", str(tmp_path), *others]) == 2
    assert "no runs of the gm bench" in capsys.readouterr().err
    assert plots.main([str(folder), "--out", str(tmp_path), *others, "--skip-absent", "gm"]) == 0
    assert not (tmp_path / "gm_vs_cm.png").exists()


def test_gm_plot_from_ngspice(tmp_path, gm_raw, capsys):
    folder = run_folder(tmp_path / "run", gm_raw)
    others = ["--skip-absent", "cm_sweep", "--skip-absent", "delay", "--skip-absent", "prbs7",
              "--skip-absent", "offset", "--skip-absent", "tx_tran", "--skip-absent", "tx_startup"]
    assert plots.main([str(folder), "--out", str(tmp_path), *others]) == 0
    assert (tmp_path / "gm_vs_cm.png").stat().st_size > 0
    shutil.rmtree(folder / "spec" / "gm" / "sf_cold")
    assert plots.main([str(folder), "--out", str(tmp_path), *others, "--skip-absent", "gm"]) == 2
    assert "no run at sf_cold" in capsys.readouterr().err


def tx_tran_folder(path):
    folder = path / "spec" / "tx_tran" / "tt"
    folder.mkdir(parents=True)
    record = tx_record(150e-12, 150e-12)
    names = ["time", "v(outp)", "v(outn)", "v(termp)", "v(termn)"]
    write_raw(folder / "tx_tran.raw", names, [record[name] for name in names])
    write_plan(folder / "plan.txt", {
        "vdd": VDD, "tstop": float(record["time"][-1]), "rate": 1 / TB, "t0": T0, "te": TE,
        "bits": 143, "preamble": 16,
    })
    return folder


def test_transmitter_eye(tmp_path):
    folder = run_folder(tmp_path / "run")
    tx_tran_folder(folder)
    run = plots.Run(folder, "caption")
    path = tmp_path / "tx_eye.png"
    plots.plot_differential_eye(run, "tx_tran", "tt", "termp", "termn", "title", path)
    assert path.stat().st_size > 0
    with pytest.raises(plots.PlotError, match="no run at ss_hot"):
        plots.plot_differential_eye(run, "tx_tran", "ss_hot", "termp", "termn", "title", path)
    with pytest.raises(Exception, match="v\\(inp\\)"):
        plots.plot_differential_eye(run, "tx_tran", "tt", "inp", "inn", "title", path)


def test_caption_names_the_extracted_cells(tmp_path):
    caption = plots.run_caption(run_folder(tmp_path))
    assert caption.endswith("rx_input extracted, the other leaves simulated as schematics")


def test_caption_when_every_cell_is_extracted(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "netlists" / "rx_buf.schematic.spice").unlink()
    (folder / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice").write_text("")
    caption = plots.run_caption(folder)
    assert caption == "signoff run signoff/onda_rail.toml, every leaf and every kit cell extracted"
