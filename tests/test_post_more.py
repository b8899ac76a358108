"""Tests of the post script's gain, step, bw, loop and startup commands on synthetic raw files,
written into the bench folder (tmp_path) under the names the benches give them. Most tests call
kedgegain.post.main in this process (fast); one runs `python3 -m kedgegain.post` as a bench
does."""

import contextlib
import io
import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cases import rawgen
from kedgegain.post import main
from test_measure import two_pole_pm

ROOT = Path(__file__).resolve().parents[1]
F0 = 2000.0
ERRORS = [0.05, -0.10, 0.02, 0.0, -0.20, 0.15, 0.01, -0.03]


def post(folder, *args):
    """main(args) run in `folder`, as the bench's post line runs there."""
    out, err, here = io.StringIO(), io.StringIO(), os.getcwd()
    try:
        os.chdir(folder)
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            rc = main(list(args))
    finally:
        os.chdir(here)
    return SimpleNamespace(returncode=rc, stdout=out.getvalue(), stderr=err.getvalue())


def post_command(folder, *args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "kedgegain.post", *args], cwd=folder,
                          env=env, capture_output=True, text=True, timeout=120)


def split(stdout):
    """(figures as (name, value), note lines): a note starts with '#'."""
    figs, notes = [], []
    for line in stdout.strip().splitlines():
        if line.startswith("#"):
            notes.append(line)
            continue
        name, value = line.split(" = ")
        assert value.strip() == value and "e" not in value.lower()   # plain decimal
        figs.append((name, float(value)))
    return figs, notes


def failed(res, match):
    assert res.returncode == 1 and res.stdout == "", res.stdout
    assert match in res.stderr, res.stderr


# --------------------------------------------------------------------------- gain

def write_gain(folder, code, gain, vin=1.0, flip=False):
    """gain_<code>.raw as `ac lin 1 2000 2000` writes it: inputs 0.32 V dc + vin/2 ac each
    side (antiphase), outputs 0.9 V +/- gain*vin/2."""
    h = -gain if flip else gain
    vectors = {"v(outp)": h * vin / 2, "v(outn)": -h * vin / 2,
               "v(inp)": vin / 2, "v(inn)": -vin / 2}
    rawgen.write_raw(folder / f"gain_{code}.raw", [rawgen.ac_plot([F0], vectors)])


def test_gain_each_code(tmp_path):
    for c, e in enumerate(ERRORS):
        write_gain(tmp_path, c, 10 ** ((-2 + 2 * c + e) / 20))
    res = post_command(tmp_path, "gain", "--codes", *map(str, range(8)), "--f0", "2000")
    assert res.returncode == 0, res.stderr
    figs, _ = split(res.stdout)
    assert [n for n, _ in figs] == ["gain_db", "gain_err_db"] * 8
    np.testing.assert_allclose([v for _, v in figs[0::2]],
                               [-2 + 2 * c + e for c, e in enumerate(ERRORS)], atol=1e-5)
    np.testing.assert_allclose([v for _, v in figs[1::2]], ERRORS, atol=1e-5)


def test_gain_of_exactly_4(tmp_path):
    """A gain of 4 is 12.0412 dB, and 0.0412 dB above code 7's nominal +12 dB; the input
    amplitude does not matter."""
    write_gain(tmp_path, 7, 4.0, vin=0.3)
    res = post(tmp_path, "gain", "--codes", "7")
    assert res.returncode == 0, res.stderr
    figs, _ = split(res.stdout)
    assert figs == [("gain_db", pytest.approx(12.0412, abs=1e-4)),
                    ("gain_err_db", pytest.approx(0.0412, abs=1e-4))]


def test_gain_flipped_output_fails(tmp_path):
    write_gain(tmp_path, 0, 1.0)
    write_gain(tmp_path, 1, 1.26, flip=True)
    failed(post(tmp_path, "gain", "--codes", "0", "1"), "not in phase")


def test_gain_missing_file_fails(tmp_path):
    for c in range(7):
        write_gain(tmp_path, c, 10 ** ((-2 + 2 * c) / 20))
    failed(post(tmp_path, "gain"), "gain_7.raw: cannot read")


def test_gain_nan_fails(tmp_path):
    write_gain(tmp_path, 0, 0.8)
    plot = rawgen.ac_plot([F0], {"v(outp)": np.nan, "v(outn)": -0.4, "v(inp)": 0.5,
                                 "v(inn)": -0.5})
    rawgen.write_raw(tmp_path / "gain_1.raw", [plot])
    failed(post(tmp_path, "gain", "--codes", "0", "1"), "NaN")


def test_gain_missing_vector_and_wrong_f0_fail(tmp_path):
    rawgen.write_raw(tmp_path / "gain_0.raw",
                     [rawgen.ac_plot([F0], {"v(outp)": 0.4, "v(outn)": -0.4, "v(inp)": 0.5})])
    failed(post(tmp_path, "gain", "--codes", "0"), "no variable 'v(inn)'")
    write_gain(tmp_path, 0, 0.8)
    failed(post(tmp_path, "gain", "--codes", "0", "--f0", "1000"), "outside the sweep")


# --------------------------------------------------------------------------- step

def write_step(folder, g_hi_db, g_lo_db):
    for name, g in (("step_hi", g_hi_db), ("step_lo", g_lo_db)):
        plot = rawgen.ac_plot([F0], {"hd": 10 ** (g / 20) * 1.0, "hi": 1.0 + 0j})
        rawgen.write_raw(folder / f"{name}.raw", [plot])


@pytest.mark.parametrize("g_hi,g_lo,err", [
    (6.13, 4.0, 0.13),           # step too large
    (5.9, 4.0, -0.1),            # step too small
    (4.0, 6.13, -4.13),          # the two files in the wrong order: a large negative error
])
def test_step_error_signed(tmp_path, g_hi, g_lo, err):
    write_step(tmp_path, g_hi, g_lo)
    res = post(tmp_path, "step")
    assert res.returncode == 0, res.stderr
    assert split(res.stdout)[0] == [("step_err_db", pytest.approx(err, abs=1e-5))]


def test_step_missing_file_fails(tmp_path):
    write_step(tmp_path, 6.0, 4.0)
    (tmp_path / "step_lo.raw").unlink()
    failed(post(tmp_path, "step"), "step_lo.raw: cannot read")


# --------------------------------------------------------------------------- bw

BW_F = np.logspace(2, 8, 241)     # ac dec 40 100 100meg


def test_bw_one_pole(tmp_path):
    """A gain of 4 with its pole at 850 kHz reads 850 kHz (neither 425 nor 1700) and 12.04 dB."""
    hd = 4.0 / (1 + 1j * BW_F / 850e3)
    rawgen.write_raw(tmp_path / "bw.raw", [rawgen.ac_plot(BW_F, {"hd": hd})])
    res = post(tmp_path, "bw")
    assert res.returncode == 0, res.stderr
    figs, _ = split(res.stdout)
    assert figs == [("bw_khz", pytest.approx(850.0, rel=0.005)),
                    ("gain_lf_db", pytest.approx(12.0412, abs=1e-4))]


def test_bw_never_falls_fails(tmp_path):
    hd = 4.0 / (1 + 1j * BW_F / 1e9)
    rawgen.write_raw(tmp_path / "bw.raw", [rawgen.ac_plot(BW_F, {"hd": hd})])
    failed(post(tmp_path, "bw"), "never falls 3 dB")


def test_bw_nan_fails(tmp_path):
    hd = 4.0 / (1 + 1j * BW_F / 850e3)
    hd[100] = np.nan
    rawgen.write_raw(tmp_path / "bw.raw", [rawgen.ac_plot(BW_F, {"hd": hd})])
    failed(post(tmp_path, "bw"), "NaN")


# --------------------------------------------------------------------------- loop

LOOP_F = np.logspace(1, 9, 161)   # ac dec 20 10 1g
LEVELS = ["0.165", "0.32", "0.475"]
CODES = list(range(8))


def loop_case(lp, md, level, c):
    """A two-pole return ratio that differs with every file, so a mix-up shows."""
    a0 = 1e3 * (1 + 0.1 * c) * (2.0 if md == "cm" else 1.0)
    p2 = (1e6 if lp == "boost" else 3e6) * (1 + LEVELS.index(level))
    return a0, 1e3, p2


def write_loops(folder, levels=LEVELS, codes=CODES):
    for lp in ("boost", "acasc"):
        for md in ("dm", "cm"):
            for level in levels:
                for c in codes:
                    a0, p1, p2 = loop_case(lp, md, level, c)
                    t = rawgen.return_ratio(LOOP_F, a0, [p1, p2])
                    plot = rawgen.ac_plot(LOOP_F, {"t": t})
                    rawgen.write_raw(folder / f"loop_{lp}_{md}_{level}_{c}.raw", [plot])


def test_loop_phase_margins_in_order(tmp_path):
    write_loops(tmp_path)
    names = sorted(p.name for p in tmp_path.iterdir())
    assert len(names) == 96
    assert "loop_boost_dm_0.165_0.raw" in names and "loop_acasc_cm_0.32_7.raw" in names
    res = post(tmp_path, "loop", "--levels", *LEVELS, "--codes", *map(str, CODES))
    assert res.returncode == 0, res.stderr
    figs, notes = split(res.stdout)
    order = [(lp, level, c, md) for lp in ("boost", "acasc") for level in LEVELS
             for c in CODES for md in ("dm", "cm")]
    assert [n for n, _ in figs] == ["pm_deg"] * 48 + ["acasc_pm_deg"] * 48
    want = [two_pole_pm(*loop_case(lp, md, level, c))[0] for lp, level, c, md in order]
    np.testing.assert_allclose([v for _, v in figs], want, atol=0.5)
    assert len(notes) == 96
    assert notes[0].startswith("# boost dm vip=0.165 code 0: pm 51.9 deg at 786 kHz")
    assert "T(" not in notes[0]
    assert notes[-1].startswith("# acasc cm vip=0.475 code 7: pm ")


def test_loop_t2k_note(tmp_path):
    write_loops(tmp_path, levels=["0.32"], codes=[0])
    res = post(tmp_path, "loop", "--levels", "0.32", "--codes", "0", "--t2k")
    assert res.returncode == 0, res.stderr
    _, notes = split(res.stdout)
    # T = 1000 / ((1 + jf/1 kHz)(1 + jf/2 MHz)): |T(2 kHz)| = 1000 / |1 + 2j| nearly, 53.0 dB.
    pm, fu = two_pole_pm(1e3, 1e3, 2e6)
    t2k = 20 * math.log10(abs(rawgen.return_ratio(2e3, 1e3, [1e3, 2e6])))
    assert round(t2k, 1) == 53.0
    assert len(notes) == 4
    assert notes[0] == (f"# boost dm vip=0.32 code 0: pm {pm:.1f} deg at {fu / 1e3:.3g} kHz, "
                        f"T(2 kHz) {t2k:.1f} dB")


def test_loop_level_names_are_literal(tmp_path):
    """The levels name the files as written: 0.320 is not the bench's 0.32."""
    write_loops(tmp_path, levels=["0.32"], codes=[0])
    failed(post(tmp_path, "loop", "--levels", "0.320", "--codes", "0"),
           "loop_boost_dm_0.320_0.raw: cannot read")


def test_loop_missing_file_fails(tmp_path):
    write_loops(tmp_path, levels=["0.32"], codes=[0, 1])
    (tmp_path / "loop_acasc_cm_0.32_1.raw").unlink()
    failed(post(tmp_path, "loop", "--levels", "0.32", "--codes", "0", "1"),
           "loop_acasc_cm_0.32_1.raw: cannot read")


@pytest.mark.parametrize("spoil,match", [
    (lambda t: -t, "flipped probe"),
    (lambda t: t / 2e3, "no loop gain above 1"),
    (lambda t: np.where(np.arange(len(t)) == 80, np.nan, t), "NaN"),
])
def test_loop_bad_file_fails(tmp_path, spoil, match):
    write_loops(tmp_path, levels=["0.32"], codes=[0])
    t = spoil(rawgen.return_ratio(LOOP_F, 1e3, [1e3, 1e6]))
    rawgen.write_raw(tmp_path / "loop_boost_cm_0.32_0.raw", [rawgen.ac_plot(LOOP_F, {"t": t})])
    res = post(tmp_path, "loop", "--levels", "0.32", "--codes", "0")
    failed(res, match)
    assert "loop_boost_cm_0.32_0.raw" in res.stderr


# --------------------------------------------------------------------------- startup

RAMP = 10e-6
TSTOP = 300e-6
OUTP, OUTN = 0.92, 0.88


def write_startup(folder, outp, outn, tstop=TSTOP, op=(OUTP, OUTN)):
    rawgen.write_raw(folder / "startup_op.raw",
                     [rawgen.op_plot({"v(outp)": op[0], "v(outn)": op[1]})])
    t = rawgen.ngspice_like_time(tstop, 1500)
    data = {"time": t, "v(vdd)": 1.8 * np.clip(t / RAMP, 0, 1), "v(outp)": outp(t),
            "v(outn)": outn(t)}
    names = ["time", "v(vdd)", "v(outp)", "v(outn)"]
    plot = rawgen.RawPlot(rawgen.PLOT_TRAN,
                          [(n, "time" if n == "time" else "voltage") for n in names], data)
    rawgen.write_raw(folder / "startup.raw", [plot])


def settle(final, tau, t0=RAMP):
    """0 until t0, then final (1 - e^{-(t - t0)/tau})."""
    return lambda t: final * (1 - np.exp(-np.maximum(t - t0, 0) / tau))


def startup(folder, *extra):
    return post(folder, "startup", "--ramp", "10e-6", "--tstop", "300e-6", *extra)


def test_startup_known_time(tmp_path):
    """OUTN is the slower one (tau 20 us): it enters 0.88 V +/- 10 mV at 20 us ln(88) after
    the ramp; --tol 0.02 halves the band and reads 20 us ln(44)."""
    write_startup(tmp_path, settle(OUTP, 8e-6), settle(OUTN, 20e-6))
    res = startup(tmp_path)
    assert res.returncode == 0, res.stderr
    figs, notes = split(res.stdout)
    assert figs == [("t_on_us", pytest.approx(20 * math.log(88), rel=2e-3))]
    assert notes[0].startswith("# final outp 0.920000 V / outn 0.880000 V vs intended "
                               "0.920000 V / 0.880000 V")
    res = startup(tmp_path, "--tol", "0.02")
    assert split(res.stdout)[0] == [("t_on_us", pytest.approx(20 * math.log(44), rel=2e-3))]


def test_startup_reports_the_last_entry(tmp_path):
    """OUTP settles in 50 us, then leaves the band from 150 to 170 us: t_on is 170 us - ramp."""
    def outp(t):
        v = settle(OUTP, 5e-6)(t)
        return np.where((t > 150e-6) & (t < 170e-6), OUTP + 0.05, v)
    write_startup(tmp_path, outp, settle(OUTN, 5e-6))
    res = startup(tmp_path)
    assert res.returncode == 0, res.stderr
    assert split(res.stdout)[0] == [("t_on_us", pytest.approx(160.0, abs=0.5))]


def test_startup_already_there_is_zero(tmp_path):
    """Outputs inside their bands before the ramp ends: t_on floors at 0."""
    write_startup(tmp_path, settle(OUTP, 1e-6, t0=0), settle(OUTN, 1e-6, t0=0))
    res = startup(tmp_path)
    assert res.returncode == 0, res.stderr
    assert split(res.stdout)[0] == [("t_on_us", 0.0)]


def test_startup_ends_outside_fails(tmp_path):
    """The bias settles 30 mV off on OUTN (a wrong state): no figure."""
    write_startup(tmp_path, settle(OUTP, 5e-6), settle(OUTN - 0.03, 5e-6))
    failed(startup(tmp_path), "v(outn) ends at 0.850000 V, outside 0.880000")


def test_startup_short_run_fails(tmp_path):
    write_startup(tmp_path, settle(OUTP, 5e-6), settle(OUTN, 5e-6), tstop=200e-6)
    failed(startup(tmp_path), "short of the stop time")


def test_startup_missing_op_fails(tmp_path):
    write_startup(tmp_path, settle(OUTP, 5e-6), settle(OUTN, 5e-6))
    (tmp_path / "startup_op.raw").unlink()
    failed(startup(tmp_path), "startup_op.raw: cannot read")


def test_startup_nan_fails(tmp_path):
    def outp(t):
        v = settle(OUTP, 5e-6)(t)
        v[700] = np.nan
        return v
    write_startup(tmp_path, outp, settle(OUTN, 5e-6))
    failed(startup(tmp_path), "NaN")


def test_loop_replica_levels(tmp_path):
    """The single replica loop: one rep_pm_deg per --rep-levels entry, after the pair loops."""
    write_loops(tmp_path, levels=["0.32"], codes=[0])
    for level, p2 in (("0.165", 1e6), ("0.475", 4e6)):
        t = rawgen.return_ratio(LOOP_F, 1e3, [1e3, p2])
        rawgen.write_raw(tmp_path / f"loop_rep_{level}.raw", [rawgen.ac_plot(LOOP_F, {"t": t})])
    res = post(tmp_path, "loop", "--levels", "0.32", "--codes", "0",
               "--rep-levels", "0.165", "0.475")
    assert res.returncode == 0, res.stderr
    figs, notes = split(res.stdout)
    assert [n for n, _ in figs] == ["pm_deg"] * 2 + ["acasc_pm_deg"] * 2 + ["rep_pm_deg"] * 2
    want = [two_pole_pm(1e3, 1e3, p2)[0] for p2 in (1e6, 4e6)]
    np.testing.assert_allclose([v for _, v in figs[-2:]], want, atol=0.5)
    assert notes[-1].startswith("# rep vip=0.475: pm ")


def test_loop_replica_missing_fails(tmp_path):
    write_loops(tmp_path, levels=["0.32"], codes=[0])
    failed(post(tmp_path, "loop", "--levels", "0.32", "--codes", "0", "--rep-levels", "0.32"),
           "loop_rep_0.32.raw: cannot read")
