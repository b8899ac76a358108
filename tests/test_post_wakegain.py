"""Tests of the post script's wakegain command on synthetic raw files (tests/cases/rawgen.py
wake_run), written into the bench folder (tmp_path) as wakegain_<code>.raw. Most tests call
kedgegain.post.main in this process; one runs `python3 -m kedgegain.post` as the bench does."""

import math
import re

import numpy as np
import pytest

from cases import rawgen
from test_post_more import failed, post, post_command, split

TSTOP = 1640e-6
ARGS = ["--tstop", str(TSTOP), "--vdd", "1.8", "--wakes", "3", "--f0", "2000",
        "--delay", "50e-6", "--window", "50e-6", "--settled-after", "400e-6"]


def db(x):
    return 20 * math.log10(x)


def write(folder, code=6, **kw):
    plot = rawgen.wake_run(code=code, **kw)
    rawgen.write_raw(folder / f"wakegain_{code}.raw", [plot])
    return plot


def run(folder, *codes, extra=()):
    return post(folder, "wakegain", "--codes", *map(str, codes), *ARGS, *extra)


def figures(res):
    assert res.returncode == 0, res.stderr
    figs, notes = split(res.stdout)
    assert all(n == "wake_gain_err_db" for n, _ in figs)
    return [v for _, v in figs], notes


def gains(notes):
    """(g_wake, g_settled) of each wake-up's note line, in order."""
    pat = re.compile(r"wake window .*?: g ([0-9.]+),.*settled window .*?: g ([0-9.]+),")
    return [tuple(map(float, m.groups())) for m in map(pat.search, notes) if m]


# --------------------------------------------------------------------------- known answers

def test_known_gain_step_after_wake_up(tmp_path):
    """+2 % gain over the second wake-up's window: 0.1720 dB, the settled gain 10 dB."""
    write(tmp_path, code=6, steps=[0.0, 0.02, 0.0])
    vals, notes = figures(run(tmp_path, 6))
    assert vals == [pytest.approx(db(1.02), abs=2e-4)]       # not 10 log10, not 2x
    g = gains(notes)
    assert len(g) == 3
    g_nom = 10 ** (10 / 20)
    for k, (g_w, g_s) in enumerate(g):
        assert g_s == pytest.approx(g_nom, rel=1e-5)           # output over input, not inverse
        assert g_w == pytest.approx(g_nom * (1.02 if k == 1 else 1.0), rel=1e-5)


def test_phase_lag_is_not_read_as_a_wake_error(tmp_path):
    """A settled output 1 us late (0.72 deg at 2 kHz) and no wake-up error: 0 dB. Each
    settled window is at its wake window's phase of the tone; a fit over a window at another
    phase would read up to 0.2 dB here (seen in the settled gains' spread)."""
    write(tmp_path, code=7, lag=1e-6)
    vals, notes = figures(run(tmp_path, 7))
    assert vals[0] == pytest.approx(0.0, abs=2e-4)
    spread = float(re.search(r"spread ([0-9.]+) dB", notes[-1]).group(1))
    assert spread > 0.1


def test_known_step_with_lag(tmp_path):
    write(tmp_path, code=0, steps=[-0.01, 0.0, 0.0], lag=1e-6)
    vals, _ = figures(run(tmp_path, 0))
    assert vals == [pytest.approx(abs(db(0.99)), abs=2e-4)]


@pytest.mark.parametrize("steps", [[0.004, -0.02, 0.01], [0.01, -0.02, 0.004],
                                   [-0.01, 0.03, 0.0], [0.0, 0.03, -0.01]])
def test_worst_wake_up_picked_in_either_order(tmp_path, steps):
    write(tmp_path, code=3, steps=steps)
    vals, notes = figures(run(tmp_path, 3))
    assert vals == [pytest.approx(max(abs(db(1 + s)) for s in steps), abs=2e-4)]
    errs = [float(re.search(r"error ([-+0-9.e]+) dB", n).group(1)) for n in notes[:3]]
    np.testing.assert_allclose(errs, [db(1 + s) for s in steps], atol=2e-4)


def test_every_code_in_order(tmp_path):
    worst = [0.01, 0.002, 0.03, 0.0, 0.015, 0.005, 0.025, 0.001]
    for c, s in enumerate(worst):
        write(tmp_path, code=c, steps=[s / 2, -s, s / 3], seed=10 + c)
    vals, _ = figures(run(tmp_path, *range(8)))
    np.testing.assert_allclose(vals, [abs(db(1 - s)) for s in worst], atol=2e-4)


def test_as_the_bench_runs_it(tmp_path):
    for c in (0, 7):
        write(tmp_path, code=c, steps=[0.0, 0.0, -0.005])
    res = post_command(tmp_path, "--dir", str(tmp_path), "wakegain", "--codes", "0", "7",
                       *ARGS)
    vals, _ = figures(res)
    np.testing.assert_allclose(vals, [abs(db(0.995))] * 2, atol=2e-4)


# --------------------------------------------------------------------------- refusals

def test_missing_pd_edge(tmp_path):
    write(tmp_path, wakes=(10e-6, 690e-6))
    failed(run(tmp_path, 6), "2 PD falling edges, not 3")


def test_extra_pd_edge(tmp_path):
    write(tmp_path, wakes=(10e-6, 350e-6, 520e-6, 690e-6), awake=120e-6)
    failed(run(tmp_path, 6), "4 PD falling edges, not 3")


def test_record_not_starting_powered_down(tmp_path):
    plot = rawgen.wake_run()
    plot.data["v(pd)"][:50] = 0.0
    rawgen.write_raw(tmp_path / "wakegain_6.raw", [plot])
    failed(run(tmp_path, 6), "does not start powered down")


def test_pd_rising_inside_the_window(tmp_path):
    write(tmp_path, awake=80e-6)
    failed(run(tmp_path, 6), "before its window ends")


def test_truncated_file(tmp_path):
    write(tmp_path)
    path = tmp_path / "wakegain_6.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    failed(run(tmp_path, 6), "wakegain_6.raw")


def test_short_record(tmp_path):
    write(tmp_path, tstop=1500e-6, npoints=11000)
    failed(run(tmp_path, 6), "short of the stop time")


def test_last_stretch_too_short(tmp_path):
    write(tmp_path, tstop=1400e-6, npoints=10000)
    res = post(tmp_path, "wakegain", "--codes", "6", "--tstop", "1400e-6", "--vdd", "1.8",
               "--wakes", "3")
    failed(res, "the last awake stretch is too short")


def test_missing_node(tmp_path):
    plot = rawgen.wake_run()
    plot.variables = [v for v in plot.variables if v[0] != "v(inn)"]
    rawgen.write_raw(tmp_path / "wakegain_6.raw", [plot])
    failed(run(tmp_path, 6), "no variable 'v(inn)'")


def test_missing_file(tmp_path):
    write(tmp_path, code=6)
    res = run(tmp_path, 6, 7)
    assert res.returncode == 1 and res.stdout == ""


def test_nan(tmp_path):
    plot = rawgen.wake_run()
    plot.data["v(outp)"][5000] = np.nan
    rawgen.write_raw(tmp_path / "wakegain_6.raw", [plot])
    failed(run(tmp_path, 6), "NaN")


def test_input_swing_too_small(tmp_path):
    """An edge at 50 us puts the window on the tone's crest (90 deg): 3 mV of swing."""
    write(tmp_path, wakes=(50e-6, 350e-6, 690e-6))
    failed(run(tmp_path, 6), "too little for the fit")


def test_output_out_of_phase(tmp_path):
    write(tmp_path, swap_outputs=True)
    failed(run(tmp_path, 6), "not in phase with the input")


def test_another_code_on_the_pins(tmp_path):
    write(tmp_path, code=6, pins_code=5)
    failed(run(tmp_path, 6), "not code 6")


def test_settled_gain_far_from_nominal(tmp_path):
    """Code 6's record filed as code 4 with code 4's pins: 4 dB from its nominal."""
    plot = rawgen.wake_run(code=6, pins_code=4)
    rawgen.write_raw(tmp_path / "wakegain_4.raw", [plot])
    failed(run(tmp_path, 4), "from code 4's 6 dB")


def test_bad_arguments(tmp_path):
    write(tmp_path)
    failed(run(tmp_path, 6, extra=["--settled-after", "80e-6"]),
           "--settled-after must be at least")
    failed(run(tmp_path, 6, extra=["--window", "0"]), "window: must be positive")
