"""Tests of the post script (python3 -m kedgegain.post) on synthetic raw files."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import rawgen

ROOT = Path(__file__).resolve().parents[1]
ERRORS = [0.05, -0.10, 0.02, 0.0, -0.20, 0.15, 0.01, -0.03]
WIN = 4e-3
TSTOP = 8 * WIN
VIN = 0.0625


def post(tmp_path, *args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "kedgegain.post", *args], cwd=tmp_path,
                          env=env, capture_output=True, text=True, timeout=120)


def figures(stdout):
    out = []
    for line in stdout.strip().splitlines():
        name, value = line.split(" = ")
        assert value.strip() == value and "e" not in value.lower()   # plain decimal
        out.append((name, float(value)))
    return out


def func_args(raw="run.raw", vin=VIN, tstop=TSTOP):
    return ["func", raw, "--f0", "2000", "--tstop", str(tstop), "--vin-amp", str(vin),
            "--vdd", "1.8"]


def write_run(tmp_path, **kw):
    plot = rawgen.pga_run(tstop_window=WIN, vin_amp=VIN, gain_err_db=kw.pop("err", ERRORS),
                          **kw)
    rawgen.write_raw(tmp_path / "run.raw", [plot])
    return plot


def test_func_gain_errors_and_common_mode(tmp_path):
    write_run(tmp_path, vcm=0.85)
    res = post(tmp_path, *func_args())
    assert res.returncode == 0, res.stderr
    got = figures(res.stdout)
    assert [n for n, _ in got] == ["gain_err_db"] * 8 + ["out_dc_v"]
    np.testing.assert_allclose([v for _, v in got[:8]], ERRORS, atol=0.005)
    assert got[8][1] == pytest.approx(0.85, abs=1e-4)


def test_func_ascii_file(tmp_path):
    plot = rawgen.pga_run(tstop_window=WIN, vin_amp=VIN, gain_err_db=ERRORS,
                          npoints_per_window=600)
    rawgen.write_raw(tmp_path / "run.raw", [plot], binary=False)
    res = post(tmp_path, *func_args())
    assert res.returncode == 0, res.stderr
    np.testing.assert_allclose([v for _, v in figures(res.stdout)[:8]], ERRORS, atol=0.005)


def test_func_swapped_codes_fail(tmp_path):
    write_run(tmp_path, codes=[0, 1, 2, 3, 5, 4, 6, 7])
    res = post(tmp_path, *func_args())
    assert res.returncode != 0 and res.stdout == ""
    assert "out of order" in res.stderr


def test_func_missing_code_fails(tmp_path):
    write_run(tmp_path, codes=[0, 1, 2, 3, 4, 5, 6], err=ERRORS[:7])
    res = post(tmp_path, *func_args(tstop=7 * WIN))
    assert res.returncode != 0 and res.stdout == ""
    assert "missing [7]" in res.stderr


def test_func_short_run_fails(tmp_path):
    """The file is well formed but the run stopped before tstop."""
    write_run(tmp_path)
    res = post(tmp_path, *func_args(tstop=TSTOP * 1.25))
    assert res.returncode != 0 and res.stdout == ""
    assert "short of the stop time" in res.stderr


def test_func_truncated_file_fails(tmp_path):
    write_run(tmp_path)
    raw = tmp_path / "run.raw"
    raw.write_bytes(raw.read_bytes()[:-5000])
    res = post(tmp_path, *func_args())
    assert res.returncode != 0 and res.stdout == ""
    assert "truncated" in res.stderr


def test_func_wrong_input_amplitude_fails(tmp_path):
    """--vin-amp given as peak-to-peak (twice the peak) is refused."""
    write_run(tmp_path)
    res = post(tmp_path, *func_args(vin=2 * VIN))
    assert res.returncode != 0 and res.stdout == ""
    assert "input amplitude" in res.stderr


def test_func_inverted_output_fails(tmp_path):
    write_run(tmp_path, swap_outputs=True)
    res = post(tmp_path, *func_args())
    assert res.returncode != 0 and res.stdout == ""
    assert "not in phase" in res.stderr


def test_func_nan_fails(tmp_path):
    plot = rawgen.pga_run(tstop_window=WIN, vin_amp=VIN)
    plot.data["v(outn)"] = plot.data["v(outn)"].copy()
    plot.data["v(outn)"][777] = np.nan
    rawgen.write_raw(tmp_path / "run.raw", [plot])
    res = post(tmp_path, *func_args())
    assert res.returncode != 0 and res.stdout == ""
    assert "NaN" in res.stderr


def test_func_missing_node_fails(tmp_path):
    write_run(tmp_path)
    res = post(tmp_path, *func_args(), "--out-nodes", "outp", "out_n")
    assert res.returncode != 0 and res.stdout == ""
    assert "v(out_n)" in res.stderr


def thd_plot(dbc, tstop=5e-3, seed=1):
    t = rawgen.ngspice_like_time(tstop, 4000, seed=seed)
    vd = rawgen.tone(t, 0.125, 2000.0, {3: dbc})
    vd = vd + 0.02 * np.exp(-t / 1e-4)                   # start-up tail, inside the skip
    data = {"time": t, "v(outp)": 0.9 + vd / 2, "v(outn)": 0.9 - vd / 2}
    return rawgen.RawPlot(rawgen.PLOT_TRAN, [("time", "time"), ("v(outp)", "voltage"),
                                             ("v(outn)", "voltage")], data)


def test_thd_one_line_per_plot(tmp_path):
    levels = [-40.0, -55.0, -66.0]
    rawgen.write_raw(tmp_path / "thd.raw", [thd_plot(d, seed=i) for i, d in enumerate(levels)])
    res = post(tmp_path, "thd", "thd.raw", "--f0", "2000", "--tstop", "5e-3",
               "--nodes", "outp", "outn")
    assert res.returncode == 0, res.stderr
    got = figures(res.stdout)
    assert [n for n, _ in got] == ["thd_dbc"] * 3
    np.testing.assert_allclose([v for _, v in got], levels, atol=0.5)


def test_thd_single_ended_node_reads_differently(tmp_path):
    """v(outp) alone holds half the differential tone and its harmonic: same dBc, so a
    one-node reading is allowed; a missing node is not."""
    rawgen.write_raw(tmp_path / "thd.raw", [thd_plot(-50.0)])
    res = post(tmp_path, "thd", "thd.raw", "--f0", "2000", "--tstop", "5e-3", "--nodes", "outp")
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout)[0][1] == pytest.approx(-50.0, abs=0.5)
    res = post(tmp_path, "thd", "thd.raw", "--f0", "2000", "--tstop", "5e-3",
               "--nodes", "outp", "outm")
    assert res.returncode != 0 and res.stdout == ""


def test_thd_short_plot_fails(tmp_path):
    """The second of two plots stopped early: no figure at all is printed."""
    rawgen.write_raw(tmp_path / "thd.raw", [thd_plot(-50.0), thd_plot(-50.0, tstop=3e-3)])
    res = post(tmp_path, "thd", "thd.raw", "--f0", "2000", "--tstop", "5e-3")
    assert res.returncode != 0 and res.stdout == ""
    assert "plot 'Transient Analysis' stops at" in res.stderr


def test_thd_missing_file_fails(tmp_path):
    res = post(tmp_path, "thd", "none.raw", "--f0", "2000", "--tstop", "5e-3")
    assert res.returncode != 0 and res.stdout == ""
    assert "cannot read" in res.stderr
