"""Measurements of kedgegain from simulated waveforms: gain, bandwidth, phase margin, THD, code
windows, settling.

Every function refuses (MeasureError) empty input and NaN or Inf anywhere in its input, so a
failed simulation never turns into a figure. Transient measurements use whole periods of the
tone only: the record is resampled onto a uniform grid spanning exactly N periods of f0, so the
tone and its harmonics fall on FFT bins N, 2N, 3N, ... with no window and no leakage.
"""

from __future__ import annotations

import math
from typing import Callable, Iterable, Mapping, NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

__all__ = [
    "MeasureError", "gain_db", "gain_phase_deg", "f3db", "phase_margin", "thd_dbc",
    "harmonic_dbc", "tone_amplitude", "tone_phasor", "settle_time", "CodeWindow",
    "code_windows", "step_errors", "gain_errors", "worst",
]


class MeasureError(ValueError):
    """The input cannot give a trustworthy figure."""


# --------------------------------------------------------------------------- input checks

def _array(name: str, x, *, complex_ok: bool = False) -> np.ndarray:
    a = np.asarray(x)
    if a.dtype == object or not (np.issubdtype(a.dtype, np.number) or a.dtype == bool):
        raise MeasureError(f"{name}: not numeric")
    if a.size == 0:
        raise MeasureError(f"{name}: empty")
    if np.iscomplexobj(a) and not complex_ok:
        if np.any(a.imag):
            raise MeasureError(f"{name}: complex where a real array is needed")
        a = a.real
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds NaN or Inf")
    return a


def _scalar(name: str, x, *, positive: bool = True) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{name}: NaN or Inf")
    if positive and v <= 0:
        raise MeasureError(f"{name}: must be positive, got {v}")
    return v


def _same_length(**arrays) -> None:
    lengths = {k: len(v) for k, v in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"arrays differ in length: {lengths}")


# --------------------------------------------------------------------------- AC

def _sweep(freq, minimum: int = 2) -> np.ndarray:
    f = _array("freq", freq)
    if f.ndim != 1 or len(f) < minimum:
        raise MeasureError(f"freq: needs a 1-D sweep of at least {minimum} point"
                           f"{'s' if minimum > 1 else ''}")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("freq: must be positive and strictly increasing")
    return f


def _ratio_at(freq, vout_complex, vin_complex, f0):
    """The checked sweep, H = vout / vin on it, and f0 inside it.

    A one-point sweep (ngspice's `ac lin 1 f0 f0`) is accepted when its point is f0 (to a
    relative 1e-9).
    """
    f = _sweep(freq, minimum=1)
    vout = _array("vout", vout_complex, complex_ok=True)
    vin = _array("vin", vin_complex, complex_ok=True)
    vout = vout.reshape(-1)
    vin = np.broadcast_to(vin, f.shape) if vin.size == 1 else vin.reshape(-1)
    _same_length(freq=f, vout=vout, vin=vin)
    f0 = _scalar("f0", f0)
    if not f[0] * (1.0 - 1e-9) <= f0 <= f[-1] * (1.0 + 1e-9):
        raise MeasureError(f"f0 = {f0:g} Hz is outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    if np.any(vin == 0):
        raise MeasureError("vin: zero in the sweep, gain undefined")
    return f, vout / vin, f0


def gain_db(freq, vout_complex, vin_complex, f0: float) -> float:
    """Gain in dB at f0 from an AC sweep.

        G(f) = 20 * log10( |vout(f) / vin(f)| )

    interpolated linearly in log10(f) between the two sweep points around f0.
    f0 outside [freq[0], freq[-1]] is refused (no extrapolation); a one-point sweep is read at
    its point, which must be f0.
    """
    f, h, f0 = _ratio_at(freq, vout_complex, vin_complex, f0)
    mag = np.abs(h)
    if np.any(mag == 0):
        raise MeasureError("vout: zero in the sweep, gain in dB undefined")
    g = 20.0 * np.log10(mag)
    return float(np.interp(math.log10(f0), np.log10(f), g))


def gain_phase_deg(freq, vout_complex, vin_complex, f0: float) -> float:
    """Phase of vout / vin at f0, in degrees:

        phi(f) = arg( vout(f) / vin(f) ),  unwrapped from the sweep's lowest frequency

    (so phi(freq[0]) is in (-180, 180]) and interpolated linearly in log10(f) as in gain_db.
    """
    f, h, f0 = _ratio_at(freq, vout_complex, vin_complex, f0)
    if np.any(h == 0):
        raise MeasureError("vout: zero in the sweep, phase undefined")
    phase = np.degrees(np.unwrap(np.angle(h)))
    return float(np.interp(math.log10(f0), np.log10(f), phase))


def f3db(freq, vout_complex, vin_complex=1.0) -> float:
    """-3 dB frequency, relative to the gain at the sweep's lowest frequency.

        G(f) = 20 * log10|vout(f) / vin(f)|,   target = G(freq[0]) - 10 * log10(2)

    (10*log10(2) = 3.0103 dB, so a first-order low pass reads its pole exactly). The first
    crossing of the target, going up in frequency, is interpolated linearly between
    (log10 f, G) points, i.e. in log-log. Raises if the response never falls 3 dB.
    """
    f = _sweep(freq)
    vout = _array("vout", vout_complex, complex_ok=True).reshape(-1)
    vin = _array("vin", vin_complex, complex_ok=True)
    vin = np.broadcast_to(vin, f.shape) if vin.size == 1 else vin.reshape(-1)
    _same_length(freq=f, vout=vout, vin=vin)
    if np.any(vin == 0):
        raise MeasureError("vin: zero in the sweep, gain undefined")
    mag = np.abs(vout / vin)
    if np.any(mag == 0):
        raise MeasureError("vout: zero in the sweep, gain in dB undefined")
    g = 20.0 * np.log10(mag)
    target = g[0] - 10.0 * math.log10(2.0)
    below = np.flatnonzero(g <= target)
    if below.size == 0:
        raise MeasureError(f"the response never falls 3 dB below its low-frequency gain "
                           f"({g[0]:.3f} dB) up to {f[-1]:g} Hz (lowest: {g.min():.3f} dB)")
    i = int(below[0])
    # g[i-1] > target >= g[i]; i >= 1 because g[0] > target.
    x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
    y0, y1 = g[i - 1], g[i]
    x = x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    return float(10.0 ** x)


LOW_FREQUENCY_PHASE_DEG = 45.0    # |arg T| allowed at the lowest frequency of a loop sweep


def phase_margin(freq, t_complex) -> tuple[float, float]:
    """Phase margin of a feedback loop from its return ratio T(f), and its unity-gain frequency.

    T is the loop gain with the sign that makes it positive and real at low frequency for
    negative feedback (the return ratio). Going up in frequency:

        f_u = the first frequency where |T| falls through 1, interpolated linearly between
              (log10 f, 20 log10|T|) points, i.e. in log-log;
        PM  = 180 + phi(f_u),  phi = arg T in degrees, unwrapped from the lowest frequency and
              interpolated linearly in log10 f.

    Returns (PM in degrees, f_u in Hz). Refused: |T| <= 1 at the lowest frequency (no loop gain
    to measure from), |T| never falling to 1 in the sweep, |arg T| > 45 deg at the lowest
    frequency (positive feedback, or a probe with its sign flipped), a zero of T in the sweep.
    """
    f = _sweep(freq)
    h = _array("T", t_complex, complex_ok=True).reshape(-1)
    _same_length(freq=f, T=h)
    mag = np.abs(h)
    if np.any(mag == 0):
        raise MeasureError("T: zero in the sweep, loop gain in dB undefined")
    g = 20.0 * np.log10(mag)
    phase = np.degrees(np.unwrap(np.angle(h)))
    if abs(phase[0]) > LOW_FREQUENCY_PHASE_DEG:
        raise MeasureError(
            f"arg T = {phase[0]:.1f} deg at the lowest frequency {f[0]:g} Hz, not near 0 "
            f"(within {LOW_FREQUENCY_PHASE_DEG:g} deg): positive feedback or a flipped probe")
    if g[0] <= 0:
        raise MeasureError(f"|T| = {g[0]:.3f} dB at the lowest frequency {f[0]:g} Hz: no loop "
                           f"gain above 1 to cross from")
    below = np.flatnonzero(g <= 0)
    if below.size == 0:
        raise MeasureError(f"|T| never falls to 1 (0 dB) up to {f[-1]:g} Hz "
                           f"(lowest: {g.min():.3f} dB)")
    i = int(below[0])
    # g[i-1] > 0 >= g[i]; i >= 1 because g[0] > 0.
    x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
    x = x0 + (0.0 - g[i - 1]) * (x1 - x0) / (g[i] - g[i - 1])
    phi = phase[i - 1] + (x - x0) * (phase[i] - phase[i - 1]) / (x1 - x0)
    return float(180.0 + phi), float(10.0 ** x)


# --------------------------------------------------------------------------- transient tone

def _coherent_spectrum(t, v, f0, periods=None, min_bins: int = 0):
    """Spectrum over the last N whole periods of f0: X[k] = (1/K) sum y[n] e^{-j2pi kn/K}.

    The record's time points are deduplicated (ngspice may repeat a breakpoint), a cubic spline
    through them is sampled on K = N * spp uniform points over [t_end - N/f0, t_end), and the
    one-sided spectrum is returned with N. Harmonic h of f0 sits on bin h*N.
    """
    t = _array("t", t)
    v = _array("v", v)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("t and v must be 1-D")
    _same_length(t=t, v=v)
    f0 = _scalar("f0", f0)
    if len(t) < 4:
        raise MeasureError("record too short: fewer than 4 time points")
    dt = np.diff(t)
    if np.any(dt < 0):
        raise MeasureError("t is not monotonic")
    period = 1.0 / f0
    # Keep the later of two points closer than 1e-9 period (ngspice's breakpoint repeats).
    keep = np.append(dt > 1e-9 * period, True)
    t, v = t[keep], v[keep]
    if len(t) < 4:
        raise MeasureError("record too short: fewer than 4 distinct time points")
    span = t[-1] - t[0]
    avail = int(math.floor(span * f0 * (1.0 + 1e-9)))
    if periods is None:
        n = avail
    else:
        n = int(periods)
        if n != periods or n < 1:
            raise MeasureError(f"periods must be a positive integer, got {periods!r}")
        if n > avail:
            raise MeasureError(f"asked for {n} whole periods, the record holds {avail}")
    if n < 2:
        raise MeasureError(f"the record holds {span * f0:.3f} periods of {f0:g} Hz; "
                           f"at least 2 whole periods are needed")
    t_end = t[-1]
    t_start = max(t_end - n * period, t[0])
    i0 = max(int(np.searchsorted(t, t_start, side="right")) - 4, 0)
    ts, vs = t[i0:], v[i0:]
    step = float(np.median(np.diff(ts)))
    spp = int(min(max(math.ceil(period / step), 64, 2 * min_bins + 2), 8192))
    k = n * spp
    grid = t_end - n * period + np.arange(k) * (n * period / k)
    grid = np.clip(grid, t[0], t_end)
    y = CubicSpline(ts, vs)(grid)
    spectrum = np.fft.rfft(y) / k
    return spectrum, n


def tone_phasor(t, v, f0: float, periods=None) -> complex:
    """Complex amplitude of the fundamental over whole periods: A * e^{j phi} = 2 * X[N].

    v(t) ~ Re(A e^{j phi} e^{j 2 pi f0 (t - t_s)}), t_s the window's start. Two signals taken
    from the same time array share t_s, so their phasors' ratio is their complex gain.
    """
    spectrum, n = _coherent_spectrum(t, v, f0, periods)
    return complex(2.0 * spectrum[n])


def tone_amplitude(t, v, f0: float, periods=None) -> float:
    """Peak amplitude of the fundamental over whole periods: A = 2 * |X[N]|.

    X[N] is the coherent DFT bin of f0 over the last N whole periods (see thd_dbc).
    """
    return abs(tone_phasor(t, v, f0, periods))


def harmonic_dbc(t, v, f0: float, k: int, periods=None) -> float:
    """Level of harmonic k relative to the fundamental, in dBc:

        H_k = 20 * log10( |X[k*N]| / |X[N]| )

    over the last N whole periods of f0 (coherent FFT, no window).
    """
    if int(k) != k or k < 2:
        raise MeasureError(f"harmonic order must be an integer >= 2, got {k!r}")
    k = int(k)
    spectrum, n = _coherent_spectrum(t, v, f0, periods, min_bins=k)
    fund = abs(spectrum[n])
    if fund == 0:
        raise MeasureError("no fundamental at f0")
    if k * n >= len(spectrum):
        raise MeasureError(f"harmonic {k} lies above the resampled Nyquist frequency")
    hk = abs(spectrum[k * n])
    if hk == 0:
        raise MeasureError(f"harmonic {k} is exactly zero; its level in dBc is undefined")
    return 20.0 * math.log10(hk / fund)


def thd_dbc(t, v, f0: float, nharm: int = 9, periods=None) -> float:
    """Total harmonic distortion in dBc over whole periods:

        THD = 10 * log10( sum_{k=2..nharm} |X[k*N]|^2 / |X[N]|^2 )

    The record is resampled onto a uniform grid over its last N whole periods of f0 (all whole
    periods present, or `periods`; at least 2), and X is its FFT with no window, so the
    fundamental is bin N and harmonic k is bin k*N.
    """
    if int(nharm) != nharm or nharm < 2:
        raise MeasureError(f"nharm must be an integer >= 2, got {nharm!r}")
    nharm = int(nharm)
    spectrum, n = _coherent_spectrum(t, v, f0, periods, min_bins=nharm)
    fund = abs(spectrum[n]) ** 2
    if fund == 0:
        raise MeasureError("no fundamental at f0")
    if nharm * n >= len(spectrum):
        raise MeasureError(f"harmonic {nharm} lies above the resampled Nyquist frequency")
    harm = float(sum(abs(spectrum[k * n]) ** 2 for k in range(2, nharm + 1)))
    if harm == 0:
        raise MeasureError("harmonic power is exactly zero; THD in dBc is undefined")
    return 10.0 * math.log10(harm / fund)


# --------------------------------------------------------------------------- settling

def settle_time(t, v, target: float, tol: float) -> float:
    """The time at which v last enters the band |v - target| <= tol and then stays in it:

        i = the last time point outside the band;  t_s = the time between t[i] and t[i+1] at
            which v reaches the band edge it crosses (linear interpolation)

    t[0] when v is never outside. Refused when v is outside the band at the record's end: it
    has not settled (or settled elsewhere) and no settling time exists.
    """
    t = _array("t", t)
    v = _array("v", v)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("t and v must be 1-D")
    _same_length(t=t, v=v)
    if np.any(np.diff(t) < 0):
        raise MeasureError("t is not monotonic")
    target = _scalar("target", target, positive=False)
    tol = _scalar("tol", tol)
    err = v - target
    outside = np.flatnonzero(np.abs(err) > tol)
    if outside.size == 0:
        return float(t[0])
    i = int(outside[-1])
    if i == len(t) - 1:
        raise MeasureError(f"v = {v[-1]:.6g} at the end of the record (t = {t[-1]:.6g} s) is "
                           f"outside {target:.6g} +/- {tol:.6g}: it has not settled there")
    edge = math.copysign(tol, err[i])
    x = (edge - err[i]) / (err[i + 1] - err[i])
    return float(t[i] + x * (t[i + 1] - t[i]))


# --------------------------------------------------------------------------- code windows

class CodeWindow(NamedTuple):
    """A stretch of time in which the G pins hold one code."""

    code: int
    start: float
    stop: float

    @property
    def duration(self) -> float:
        return self.stop - self.start


def _pin(g_pins: Mapping[str, object], bit: int):
    for key, val in g_pins.items():
        k = key.strip().lower()
        if k in (f"g{bit}", f"v(g{bit})"):
            return val
    raise MeasureError(f"G pins: no g{bit} among {sorted(g_pins)}")


def code_windows(t, g_pins: Mapping[str, object], vdd: float,
                 expected: Iterable[int] = range(8), min_window: float = 0.0,
                 glitch: float | None = None) -> list[CodeWindow]:
    """Time windows of each gain code, decoded from the G2, G1, G0 pin voltages.

        bit_i(t) = 1 if v(g_i)(t) > vdd/2 else 0,   code(t) = 4*bit_2 + 2*bit_1 + bit_0

    Runs of one code shorter than `glitch` (default 1e-3 of the record) are the pins' skewed
    edges between two codes and are dropped. The remaining windows, in time order, must hold
    exactly the codes in `expected` (default 0..7, in that order) and each must last at least
    `min_window` seconds; otherwise MeasureError says which code is missing, extra, out of
    order, or short. A window runs from the first time point of its code to the first time
    point of the next run (the record's end for the last).
    """
    t = _array("t", t)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("t: needs at least 2 time points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t is not monotonic")
    vdd = _scalar("vdd", vdd)
    min_window = _scalar("min_window", min_window, positive=False)
    span = float(t[-1] - t[0])
    if span <= 0:
        raise MeasureError("t: the record has zero length")
    glitch = 1e-3 * span if glitch is None else _scalar("glitch", glitch, positive=False)
    code = np.zeros(len(t), dtype=int)
    for bit in (2, 1, 0):
        g = _array(f"g{bit}", _pin(g_pins, bit))
        if g.ndim != 1:
            raise MeasureError(f"g{bit}: must be 1-D")
        _same_length(t=t, **{f"g{bit}": g})
        code += (g > vdd / 2.0).astype(int) << bit

    edges = np.flatnonzero(np.diff(code)) + 1
    starts = np.r_[0, edges]
    stops = np.r_[edges, len(t) - 1]
    runs = [CodeWindow(int(code[s]), float(t[s]), float(t[e])) for s, e in zip(starts, stops)]
    kept = [r for r in runs if r.duration >= glitch]
    windows: list[CodeWindow] = []
    for r in kept:
        if windows and windows[-1].code == r.code:
            raise MeasureError(f"code {r.code} is broken by a glitch inside its window "
                               f"(at {windows[-1].stop:.6g} s)")
        windows.append(r)

    want = [int(c) for c in expected]
    got = [w.code for w in windows]
    if got != want:
        missing = [c for c in want if c not in got]
        extra = [c for c in got if c not in want]
        repeated = sorted({c for c in got if c in want and got.count(c) > want.count(c)})
        why = []
        if missing:
            why.append(f"missing {missing}")
        if extra:
            why.append(f"unexpected {extra}")
        if repeated:
            why.append(f"unexpected repeat of {repeated}")
        if not why:
            why.append("out of order")
        raise MeasureError(f"code windows {got} do not match the expected order {want}: "
                           + ", ".join(why))
    for w in windows:
        if w.duration < min_window:
            raise MeasureError(f"code {w.code} lasts {w.duration:.6g} s, shorter than the "
                               f"minimum window {min_window:.6g} s")
    return windows


# --------------------------------------------------------------------------- gain table

def _gains(gains_db, minimum: int = 1) -> np.ndarray:
    g = _array("gains_db", gains_db)
    if g.ndim != 1:
        raise MeasureError("gains_db: must be 1-D")
    if len(g) < minimum:
        raise MeasureError(f"gains_db: needs at least {minimum} values")
    return g.astype(float)


def step_errors(gains_db, nominal_step: float = 2.0) -> np.ndarray:
    """Error of each gain step, for codes c = 1 .. n-1:

        e[c-1] = G[c] - G[c-1] - nominal_step      (dB)
    """
    g = _gains(gains_db, minimum=2)
    step = _scalar("nominal_step", nominal_step, positive=False)
    return np.diff(g) - step


def gain_errors(gains_db, nominal: Callable[[int], float] = lambda c: -2.0 + 2.0 * c) -> np.ndarray:
    """Error of each code's gain against its nominal value:

        e[c] = G[c] - nominal(c),   nominal(c) = -2 + 2c dB by default
    """
    g = _gains(gains_db)
    ref = np.array([float(nominal(c)) for c in range(len(g))])
    if not np.all(np.isfinite(ref)):
        raise MeasureError("nominal: gives NaN or Inf")
    return g - ref


def worst(values) -> tuple[float, int]:
    """The value of largest magnitude and its index: i* = argmax_i |x_i| (first on a tie)."""
    x = _array("values", values)
    if x.ndim != 1:
        raise MeasureError("values: must be 1-D")
    i = int(np.argmax(np.abs(x)))
    return float(x[i]), i
