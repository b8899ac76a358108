"""Tests of `python3 -m kedgegain.post testpass` on synthetic test-mode runs."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import rawgen
from cases import testpass_raw as tp

ROOT = Path(__file__).resolve().parents[1]
ERRORS = [0.05, -0.10, 0.02, 0.0, -0.20, 0.15, 0.01, -0.03]
TCK = 1.05e-3
TD = 20e-6
TSTOP = TD + 8 * TCK


def post(tmp_path, *args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "kedgegain.post", *args], cwd=tmp_path,
                          env=env, capture_output=True, text=True, timeout=120)


def args(tstop=TSTOP, tck=TCK, settle=40e-6, vin=0.125):
    return ["testpass", "run.raw", "--f0", "2000", "--tstop", repr(tstop), "--vin-amp",
            str(vin), "--vdd", "1.8", "--tck", repr(tck), "--settle", repr(settle)]


def write(tmp_path, plot=None, **kw):
    kw.setdefault("gain_err_db", ERRORS)
    plot = tp.testpass_run(**kw) if plot is None else plot
    rawgen.write_raw(tmp_path / "run.raw", [plot])
    return plot


def figures(stdout):
    out = []
    for line in stdout.strip().splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        out.append((name, float(value)))
    return out


def failed(res, text):
    assert res.returncode != 0 and res.stdout == "", res.stdout
    assert text in res.stderr, res.stderr


def test_testpass_gain_errors(tmp_path):
    write(tmp_path)
    res = post(tmp_path, *args())
    assert res.returncode == 0, res.stderr
    got = figures(res.stdout)
    assert [n for n, _ in got] == ["gain_err_db"] * 8
    np.testing.assert_allclose([v for _, v in got], ERRORS, atol=0.005)
    notes = [ln for ln in res.stdout.splitlines() if ln.startswith("# code")]
    assert len(notes) == 8 and all("settles to 0.10% of the tone" in n for n in notes)


def test_testpass_settling_is_measured(tmp_path):
    """tau = 1 us: the tail falls to 1e-3 of the tone (0.099 V at code 0) ln(0.05/9.9e-5) tau
    after the amplifier answers, 0.5 us after the G pins move."""
    write(tmp_path, tau=1e-6, gain_err_db=None)
    res = post(tmp_path, *args())
    assert res.returncode == 0, res.stderr
    note = next(ln for ln in res.stdout.splitlines() if ln.startswith("# code 0"))
    t_us = float(note.split(" in ")[1].split(" us")[0])
    expect = 0.5 + np.log(0.05 / (1e-3 * 0.125 * 10 ** (-2 / 20)))
    assert t_us == pytest.approx(expect, rel=0.1)


def test_testpass_swapped_codes_fail(tmp_path):
    write(tmp_path, codes=[0, 1, 2, 4, 3, 5, 6, 7])
    failed(post(tmp_path, *args()), "out of order")


def test_testpass_short_run_fails(tmp_path):
    """The run stopped halfway through code 7: short of its stop time."""
    write(tmp_path, plot=tp.cut(tp.testpass_run(gain_err_db=ERRORS), TD + 7.5 * TCK))
    failed(post(tmp_path, *args()), "short of the stop time")


def test_testpass_short_pass_fails(tmp_path):
    """A bench whose stop time itself is half a period short: code 7 is not a whole period."""
    plot = write(tmp_path, plot=tp.cut(tp.testpass_run(gain_err_db=ERRORS), TD + 7.5 * TCK))
    failed(post(tmp_path, *args(tstop=float(plot.data["time"][-1]))),
           "code 7 lasts")


def test_testpass_second_pass_fails(tmp_path):
    write(tmp_path, codes=list(range(8)) + [0], gain_err_db=ERRORS + [0.0])
    failed(post(tmp_path, *args(tstop=TD + 9 * TCK)), "unexpected repeat of [0]")


def test_testpass_wrong_tck_fails(tmp_path):
    write(tmp_path)
    failed(post(tmp_path, *args(tck=1.2e-3)), "not one TCK period")


def test_testpass_late_strobe_fails(tmp_path):
    write(tmp_path, strobe_codes=(1,))
    failed(post(tmp_path, *args()), "STROBE is not high through code 0")


def test_testpass_tsel_never_rises_fails(tmp_path):
    write(tmp_path, tsel="never")
    failed(post(tmp_path, *args()), "TSEL never rises")


def test_testpass_tsel_high_from_start_fails(tmp_path):
    write(tmp_path, tsel="always")
    failed(post(tmp_path, *args()), "TSEL is high at the record's start")


def test_testpass_slow_settling_fails(tmp_path):
    """tau = 10 us settles in ~70 us, after the 40 us skipped (the fit over the periods
    read, 50 us on, absorbs little of it)."""
    write(tmp_path, tau=10e-6)
    failed(post(tmp_path, *args()), "after the 40 us skipped")


def test_testpass_unsettled_reading_fails(tmp_path):
    """tau = 100 us: the output is still settling through the periods read."""
    write(tmp_path, tau=100e-6)
    failed(post(tmp_path, *args()), "does not settle to 0.10% of the tone within its period")


def test_testpass_wrong_input_amplitude_fails(tmp_path):
    write(tmp_path)
    failed(post(tmp_path, *args(vin=0.25)), "input amplitude")


def test_testpass_inverted_output_fails(tmp_path):
    write(tmp_path, swap_outputs=True)
    failed(post(tmp_path, *args()), "not in phase")


def test_testpass_nan_fails(tmp_path):
    plot = tp.testpass_run(gain_err_db=ERRORS)
    plot.data["v(outp)"] = plot.data["v(outp)"].copy()
    plot.data["v(outp)"][20000] = np.nan
    write(tmp_path, plot=plot)
    failed(post(tmp_path, *args()), "NaN")
