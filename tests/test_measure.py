"""Tests of kedgegain.measure against signals with known answers."""

import math

import numpy as np
import pytest

from scipy.optimize import brentq

from cases import rawgen
from kedgegain import measure as m
from kedgegain.rawfile import read

F0 = 2000.0
AMP = 0.125


def record(periods, npoints=8000, seed=1):
    return rawgen.ngspice_like_time(periods / F0, npoints, seed=seed)


# --------------------------------------------------------------------------- THD

@pytest.mark.parametrize("periods", [10.0, 10.37, 7.81])
def test_third_harmonic_minus_40_dbc(periods):
    """A sine with a -40 dBc third harmonic (and a DC level), whole and non-whole periods."""
    t = record(periods)
    v = rawgen.tone(t, AMP, F0, {3: -40.0}, dc=0.9)
    assert m.harmonic_dbc(t, v, F0, 3) == pytest.approx(-40.0, abs=0.5)
    assert m.thd_dbc(t, v, F0) == pytest.approx(-40.0, abs=0.5)
    assert m.tone_amplitude(t, v, F0) == pytest.approx(AMP, rel=1e-4)


def test_third_harmonic_half_amplitude_reads_minus_46():
    """A factor of 2 in the harmonic (6 dB) is not read as -40."""
    t = record(10.37)
    v = rawgen.tone(t, AMP, F0, {3: -46.0206})
    assert m.thd_dbc(t, v, F0) == pytest.approx(-46.0206, abs=0.5)


def test_thd_sums_harmonics_2_to_nharm():
    """-50 dBc at k = 2 and 9: THD = 10 log10(2e-5) = -46.99 dBc; with nharm = 8, -50."""
    t = record(12.5, npoints=20000)
    v = rawgen.tone(t, AMP, F0, {2: -50.0, 9: -50.0})
    assert m.thd_dbc(t, v, F0, nharm=9) == pytest.approx(10 * math.log10(2e-5), abs=0.05)
    assert m.thd_dbc(t, v, F0, nharm=8) == pytest.approx(-50.0, abs=0.05)
    assert m.harmonic_dbc(t, v, F0, 9) == pytest.approx(-50.0, abs=0.05)


def test_thd_uses_the_last_whole_periods():
    """A loud start (settling) before the last 4 periods is left out with periods=4."""
    t = record(10.0)
    v = rawgen.tone(t, AMP, F0, {3: -60.0})
    v = v + np.where(t < 5.5 / F0, 0.05 * np.sin(2 * np.pi * 3 * F0 * t), 0.0)
    assert m.thd_dbc(t, v, F0, periods=4) == pytest.approx(-60.0, abs=0.5)
    assert m.thd_dbc(t, v, F0) > -40.0
    with pytest.raises(m.MeasureError, match="holds 10"):
        m.thd_dbc(t, v, F0, periods=11)


def test_pure_sine_floor_on_ngspice_like_grid():
    """Resampling a non-uniform record adds no distortion at the -65 dBc level."""
    t = record(8.0, npoints=2000)
    assert m.thd_dbc(t, rawgen.tone(t, AMP, F0), F0) < -100.0


@pytest.mark.parametrize("periods", [1.0, 1.97])
def test_fewer_than_two_periods_fails(periods):
    t = record(periods, npoints=500)
    v = rawgen.tone(t, AMP, F0, {3: -40.0})
    with pytest.raises(m.MeasureError, match="at least 2 whole periods"):
        m.thd_dbc(t, v, F0)
    with pytest.raises(m.MeasureError, match="at least 2 whole periods"):
        m.tone_amplitude(t, v, F0)


def test_two_periods_suffice():
    t = record(2.0, npoints=500)
    v = rawgen.tone(t, AMP, F0, {3: -40.0})
    assert m.harmonic_dbc(t, v, F0, 3) == pytest.approx(-40.0, abs=0.5)


def test_non_monotonic_time_fails():
    t = record(4.0)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(m.MeasureError, match="monotonic"):
        m.thd_dbc(t, rawgen.tone(t, AMP, F0), F0)


# --------------------------------------------------------------------------- AC

def low_pass(k, fc, f):
    return k / (1 + 1j * f / fc)


FREQ = np.logspace(1, 7, 121)    # 20 points a decade, as the benches sweep


def test_gain_known_answer_minus_6_db():
    h = low_pass(0.5, 150e3, FREQ)
    assert m.gain_db(FREQ, h, 1.0, 1e3) == pytest.approx(20 * math.log10(0.5 / abs(1 + 1j / 150)),
                                                         abs=0.01)
    assert m.gain_db(FREQ, h, 1.0, 1e3) == pytest.approx(-6.02, abs=0.01)
    # vout and vin in their places: swapping them reads +6, a different answer.
    assert m.gain_db(FREQ, np.ones_like(h), h, 1e3) == pytest.approx(6.02, abs=0.01)
    # A differential input of 0.5 V and output of 1 V is +6.02 dB.
    assert m.gain_db(FREQ, 2 * h, np.full_like(h, 0.5), 1e3) == pytest.approx(6.02, abs=0.01)


def test_gain_interpolates_between_sweep_points():
    h = low_pass(1.0, 150e3, FREQ)
    f0 = 150e3 * 10 ** 0.025          # half-way between two points
    exact = 20 * math.log10(abs(low_pass(1.0, 150e3, f0)))
    assert m.gain_db(FREQ, h, 1.0, f0) == pytest.approx(exact, abs=0.02)


@pytest.mark.parametrize("f0", [5.0, 2e7])
def test_gain_outside_sweep_fails(f0):
    with pytest.raises(m.MeasureError, match="outside the sweep"):
        m.gain_db(FREQ, low_pass(1.0, 150e3, FREQ), 1.0, f0)


@pytest.mark.parametrize("fc", [75e3, 150e3, 300e3])
@pytest.mark.parametrize("k", [0.5, 4.0])
def test_f3db_known_answer(fc, k):
    """The pole of a first-order low pass, at any DC gain: 150 kHz reads neither 75 nor 300."""
    assert m.f3db(FREQ, low_pass(k, fc, FREQ)) == pytest.approx(fc, rel=0.01)


def test_f3db_is_relative_to_low_frequency_gain():
    """With a DC gain of 0.5 (-6 dB) the corner is where the gain is -9 dB, not -3 dB."""
    h = low_pass(0.5, 150e3, FREQ)
    fc = m.f3db(FREQ, h)
    assert 20 * math.log10(abs(low_pass(0.5, 150e3, fc))) == pytest.approx(-9.03, abs=0.02)


def test_f3db_with_input_reference():
    h = low_pass(2.0, 150e3, FREQ)
    assert m.f3db(FREQ, h * 0.25, np.full_like(h, 0.25)) == pytest.approx(150e3, rel=0.01)


def test_f3db_never_falls_fails():
    with pytest.raises(m.MeasureError, match="never falls 3 dB"):
        m.f3db(FREQ, low_pass(1.0, 50e6, FREQ))


def test_gain_one_point_sweep_reads_its_point():
    """ngspice's `ac lin 1 2000 2000` gives one point: a gain of exactly 4 is 12.041 dB."""
    f = np.array([2000.0])
    assert m.gain_db(f, np.array([4.0 + 0j]), 1.0, 2000.0) == pytest.approx(12.0412, abs=1e-4)
    assert m.gain_db(f, np.array([0.5j]), np.array([0.25j]), 2000.0) == pytest.approx(6.0206,
                                                                                   abs=1e-4)
    with pytest.raises(m.MeasureError, match="outside the sweep"):
        m.gain_db(f, np.array([4.0 + 0j]), 1.0, 2100.0)


def test_gain_phase_known():
    h = low_pass(2.0, 150e3, FREQ)
    assert m.gain_phase_deg(FREQ, h, 1.0, 150e3) == pytest.approx(-45.0, abs=0.1)
    assert m.gain_phase_deg(FREQ, -h, 1.0, 1e3) == pytest.approx(180.0 - 0.38, abs=0.1)
    assert m.gain_phase_deg(np.array([2e3]), np.array([1j]), 1.0, 2e3) == pytest.approx(90.0)


# --------------------------------------------------------------------------- phase margin

LOOP_F = np.logspace(1, 9, 161)      # 10 Hz to 1 GHz, 20 points a decade, as the loop bench


def two_pole_pm(a0, p1, p2):
    """|T(f_u)| = 1 for T = a0 / ((1 + jf/p1)(1 + jf/p2)): with x = f_u^2,
        x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0,
        PM = 180 - atan(f_u/p1) - atan(f_u/p2)  (degrees)."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2)), fu


@pytest.mark.parametrize("a0,p1,p2", [(1e3, 1e3, 1e6), (1e3, 1e3, 0.5e6), (300.0, 1e4, 8e6)])
def test_phase_margin_two_poles_known_answer(a0, p1, p2):
    pm, fu = two_pole_pm(a0, p1, p2)
    got_pm, got_fu = m.phase_margin(LOOP_F, rawgen.return_ratio(LOOP_F, a0, [p1, p2]))
    assert got_pm == pytest.approx(pm, abs=0.5)
    assert got_fu == pytest.approx(fu, rel=0.01)


def test_phase_margin_unwraps_past_minus_180():
    """Four poles: the phase at f_u is below -180 deg, so the margin is negative (unstable);
    a wrapped phase would read it as a margin above 180 deg."""
    poles = [1e3, 2e5, 3e5, 4e5]
    t = rawgen.return_ratio(LOOP_F, 1e4, poles)
    fu = brentq(lambda f: abs(rawgen.return_ratio(f, 1e4, poles)) - 1, 1e3, 1e9)
    pm = 180 - sum(math.degrees(math.atan(fu / p)) for p in poles)
    assert pm < -30
    got_pm, got_fu = m.phase_margin(LOOP_F, t)
    assert got_pm == pytest.approx(pm, abs=0.5)
    assert got_fu == pytest.approx(fu, rel=0.01)


def test_phase_margin_first_crossing():
    """A loop that falls through 1, then peaks above 1 again: the first crossing counts."""
    t = rawgen.return_ratio(LOOP_F, 1e3, [1e3, 1e6]) * (1 + 1j * LOOP_F / 1e7) ** 2
    pm, fu = two_pole_pm(1e3, 1e3, 1e6)
    got_pm, got_fu = m.phase_margin(LOOP_F, t)
    assert got_fu == pytest.approx(fu, rel=0.02)
    assert got_pm == pytest.approx(pm + 2 * math.degrees(math.atan(fu / 1e7)), abs=0.5)


@pytest.mark.parametrize("make,match", [
    (lambda t: -t, "positive feedback or a flipped probe"),
    (lambda t: 1j * t, "not near 0"),
    (lambda t: t * 1e-3 * 0.9, "no loop gain above 1"),
    (lambda t: t[:60], "never falls to 1"),
])
def test_phase_margin_refusals(make, match):
    t = make(rawgen.return_ratio(LOOP_F, 1e3, [1e3, 1e6]))
    with pytest.raises(m.MeasureError, match=match):
        m.phase_margin(LOOP_F[:len(t)], t)


# --------------------------------------------------------------------------- settling

def test_settle_time_exponential():
    """v = 1 - e^{-t/tau} enters 1 +/- 0.01 at tau ln(100)."""
    tau = 10e-6
    t = rawgen.ngspice_like_time(100e-6, 2000)
    v = 1.0 - np.exp(-t / tau)
    assert m.settle_time(t, v, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert m.settle_time(t, v, 1.0, 0.02) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_last_entry():
    """Inside from 20 us, out again from 50 to 60 us (a dip through the lower edge): the last
    entry, at 60 us, counts."""
    t = np.linspace(0, 100e-6, 1001)
    v = np.where(t < 20e-6, 0.5, 0.9)
    v = np.where((t > 50e-6) & (t < 60e-6), 0.85, v)
    assert m.settle_time(t, v, 0.9, 0.01) == pytest.approx(60e-6, abs=0.1e-6)
    assert m.settle_time(t, np.full_like(t, 0.905), 0.9, 0.01) == 0.0


def test_settle_time_ends_outside_fails():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(m.MeasureError, match="has not settled"):
        m.settle_time(t, np.where(t < 90e-6, 0.9, 0.92), 0.9, 0.01)


# --------------------------------------------------------------------------- code windows

VDD = 1.8
WIN = 4e-3


def g_run(codes, npoints=3000, skew=(0.0, 0.3e-6, 0.6e-6)):
    t = rawgen.ngspice_like_time(WIN * len(codes), npoints)
    return t, rawgen.ramp_bits(t, codes, WIN, VDD, edge=2e-6, skew=skew)


def test_code_windows_in_order():
    """Eight codes with skewed pin edges (glitch codes at the edges are dropped)."""
    t, pins = g_run(list(range(8)), npoints=200000)
    code = sum(((pins[f"v(g{b})"] > VDD / 2).astype(int) << b) for b in (2, 1, 0))
    runs = 1 + np.count_nonzero(np.diff(code))
    assert runs > 8                   # the skew leaves glitch codes in the raw decode
    w = m.code_windows(t, pins, VDD, min_window=3e-3)
    assert [x.code for x in w] == list(range(8))
    for c, x in enumerate(w):
        assert x.start == pytest.approx(c * WIN, abs=3e-6)
        assert x.stop == pytest.approx((c + 1) * WIN, abs=3e-6)


@pytest.mark.parametrize("codes,match", [
    ([0, 1, 3, 2, 4, 5, 6, 7], "out of order"),
    ([1, 0, 2, 3, 4, 5, 6, 7], "out of order"),
    ([0, 1, 2, 3, 4, 5, 7, 6], "out of order"),
    ([0, 1, 2, 3, 4, 6, 7], "missing \\[5\\]"),
    ([0, 1, 2, 3, 4, 5, 6], "missing \\[7\\]"),
    ([0, 1, 2, 3, 4, 5, 6, 7, 0], "unexpected"),
])
def test_code_windows_wrong_order_fails(codes, match):
    t, pins = g_run(codes)
    with pytest.raises(m.MeasureError, match=match):
        m.code_windows(t, pins, VDD)


def test_code_windows_short_window_fails():
    t, pins = g_run(list(range(8)))
    with pytest.raises(m.MeasureError, match="shorter than the minimum"):
        m.code_windows(t, pins, VDD, min_window=1.1 * WIN)


def test_code_windows_glitch_inside_window_fails():
    t, pins = g_run(list(range(8)), npoints=20000)
    g2 = pins["v(g2)"].copy()
    g2[(t > 1.5 * WIN) & (t < 1.5 * WIN + 20e-6)] = VDD    # code 1 -> 5 -> 1 mid-window
    pins["v(g2)"] = g2
    with pytest.raises(m.MeasureError, match="glitch inside"):
        m.code_windows(t, pins, VDD)


def test_code_windows_threshold_is_half_vdd():
    """Pins at 0.8 V read as 0 with VDD = 1.8 V, so codes 1..7 are missing."""
    t, pins = g_run(list(range(8)))
    low = {k: v * (0.8 / VDD) for k, v in pins.items()}
    with pytest.raises(m.MeasureError, match="missing"):
        m.code_windows(t, low, VDD)
    assert [w.code for w in m.code_windows(t, low, 1.5)] == list(range(8))


def raw_g_file(tmp_path, codes):
    t, pins = g_run(codes)
    data = {"time": t, **pins, "v(outp)": rawgen.tone(t, 0.3, F0, dc=0.9)}
    names = ["time", "v(g2)", "v(g1)", "v(g0)", "v(outp)"]
    plot = rawgen.RawPlot(rawgen.PLOT_TRAN,
                          [(n, "time" if n == "time" else "voltage") for n in names], data)
    (p,) = read(rawgen.write_raw(tmp_path / "codes.raw", [plot]))
    return p


def test_swapped_code_order_from_raw_file_fails(tmp_path):
    """Codes 3 and 4 swapped on the G pins, read back from an ngspice-format raw file."""
    p = raw_g_file(tmp_path, [0, 1, 2, 4, 3, 5, 6, 7])
    g = {k: p[k] for k in ("v(g2)", "v(g1)", "v(g0)")}
    with pytest.raises(m.MeasureError, match="out of order"):
        m.code_windows(p["time"], g, VDD)


def test_code_order_from_raw_file(tmp_path):
    p = raw_g_file(tmp_path, list(range(8)))
    g = {k: p[k] for k in ("v(g2)", "v(g1)", "v(g0)")}
    assert [w.code for w in m.code_windows(p["time"], g, VDD)] == list(range(8))


def test_code_windows_missing_pin_fails():
    t, pins = g_run(list(range(8)))
    del pins["v(g1)"]
    with pytest.raises(m.MeasureError, match="no g1"):
        m.code_windows(t, pins, VDD)


# --------------------------------------------------------------------------- gain table

NOMINAL = np.arange(8) * 2.0 - 2.0


def test_step_errors_known():
    g = NOMINAL + np.array([0.0, 0.1, 0.1, -0.2, 0.0, 0.0, 0.05, 0.0])
    np.testing.assert_allclose(m.step_errors(g), [0.1, 0.0, -0.3, 0.2, 0.0, 0.05, -0.05],
                               atol=1e-12)


@pytest.mark.parametrize("errors,value,index", [
    ([0.05, -0.25, 0.1], -0.25, 1),
    ([0.1, -0.25, 0.05], -0.25, 1),
    ([-0.25, 0.1, 0.05], -0.25, 0),
    ([0.05, 0.1, -0.25], -0.25, 2),
    ([0.3, -0.1], 0.3, 0),
    ([-0.1, 0.3], 0.3, 1),
    ([-0.3, 0.1], -0.3, 0),
    ([0.1, -0.3], -0.3, 1),
])
def test_worst_picks_largest_magnitude_in_both_orders(errors, value, index):
    assert m.worst(errors) == (pytest.approx(value), index)


def test_worst_step_error_in_both_orders():
    """Unequal step errors, the worst early in one table and late in the other."""
    steps_a = np.array([0.02, -0.15, 0.05, 0.01, -0.03, 0.04, 0.0])
    for steps in (steps_a, steps_a[::-1]):
        g = np.r_[-2.0, -2.0 + np.cumsum(2.0 + steps)]
        e = m.step_errors(g)
        np.testing.assert_allclose(e, steps, atol=1e-12)
        value, i = m.worst(e)
        assert value == pytest.approx(-0.15)
        assert i == int(np.argmin(steps))


def test_gain_errors_known():
    g = NOMINAL + np.array([0.01, -0.02, 0.0, 0.3, 0.0, 0.0, 0.0, -0.1])
    np.testing.assert_allclose(m.gain_errors(g), [0.01, -0.02, 0.0, 0.3, 0.0, 0.0, 0.0, -0.1],
                               atol=1e-12)
    np.testing.assert_allclose(m.gain_errors(g, nominal=lambda c: 2.0 * c), g - 2 * np.arange(8))


def test_step_errors_need_two_gains():
    with pytest.raises(m.MeasureError, match="at least 2"):
        m.step_errors([1.0])


# --------------------------------------------------------------------------- refusals

def _tv():
    t = record(6.0, npoints=600)
    return t, rawgen.tone(t, AMP, F0, {3: -40.0})


def _calls(bad_t=None, bad_v=None, empty=False):
    t, v = _tv()
    h = low_pass(0.5, 150e3, FREQ)
    tl = rawgen.return_ratio(FREQ, 1e3, [1e3, 1e6])
    f = FREQ.copy()
    g = NOMINAL.copy()
    pins = rawgen.ramp_bits(t, list(range(8)), t[-1] / 8, VDD, edge=1e-6)
    if empty:
        t = v = f = h = g = tl = np.array([])
        pins = {k: np.array([]) for k in pins}
    if bad_t is not None:
        t = t.copy()
        t[len(t) // 2] = bad_t
        f = f.copy()
        f[len(f) // 2] = bad_t
    if bad_v is not None:
        v, h, g, tl = v.copy(), h.copy(), g.copy(), tl.copy()
        v[len(v) // 2] = bad_v
        h[len(h) // 2] = bad_v
        tl[len(tl) // 2] = bad_v
        g[len(g) // 2] = bad_v
        pins = dict(pins)
        pins["v(g1)"] = pins["v(g1)"].copy()
        pins["v(g1)"][len(t) // 2] = bad_v
    return {
        "gain_db": lambda: m.gain_db(f, h, 1.0, 1e3),
        "gain_phase_deg": lambda: m.gain_phase_deg(f, h, 1.0, 1e3),
        "f3db": lambda: m.f3db(f, h),
        "phase_margin": lambda: m.phase_margin(f, tl),
        "settle_time": lambda: m.settle_time(t, v, 0.0, 0.2),
        "thd_dbc": lambda: m.thd_dbc(t, v, F0),
        "harmonic_dbc": lambda: m.harmonic_dbc(t, v, F0, 3),
        "tone_amplitude": lambda: m.tone_amplitude(t, v, F0),
        "code_windows": lambda: m.code_windows(t, pins, VDD),
        "step_errors": lambda: m.step_errors(g),
        "gain_errors": lambda: m.gain_errors(g),
        "worst": lambda: m.worst(g),
    }


NAMES = list(_calls().keys())


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_values_fail(name, bad):
    with pytest.raises(m.MeasureError, match="NaN or Inf"):
        _calls(bad_v=bad)[name]()


@pytest.mark.parametrize("name", ["gain_db", "gain_phase_deg", "f3db", "phase_margin",
                                  "thd_dbc", "harmonic_dbc", "tone_amplitude", "code_windows",
                                  "settle_time"])
def test_non_finite_scale_fails(name):
    with pytest.raises(m.MeasureError, match="NaN or Inf"):
        _calls(bad_t=np.nan)[name]()


@pytest.mark.parametrize("name", NAMES)
def test_empty_input_fails(name):
    with pytest.raises(m.MeasureError, match="empty"):
        _calls(empty=True)[name]()


def test_refusal_inputs_are_otherwise_good():
    """The refusal tests change one value only: unchanged, every call gives a figure."""
    for name, call in _calls().items():
        call()


@pytest.mark.parametrize("f0", [0.0, -2000.0, np.nan, np.inf])
def test_bad_tone_frequency_fails(f0):
    t, v = _tv()
    with pytest.raises(m.MeasureError):
        m.thd_dbc(t, v, f0)
