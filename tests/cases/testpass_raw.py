"""Test-input generator for `kedgegain.post testpass`: a synthetic test-mode transient, written
at test time into pytest's tmp_path (nothing it makes is committed).

Before the pass (t < td) the IP is in normal mode: TSEL low, G at GAIN = 7, no output tone.
At td TSEL rises and the G pins step through `codes`, one TCK period T each; STROBE is high in
the periods whose code is in `strobe_codes`. TIN carries the tone; the differential output is
G(c) * (v(tin) - v(inn)) with G(c) = 10^((-2 + 2c + err_c)/20), a third harmonic at -60 dBc,
and a settling tail 0.05 V * exp(-(t - t_step) / tau); the amplifier answers each code step
0.5 us after the G pins start to move (t_step).
"""

from __future__ import annotations

import numpy as np

from cases import rawgen

DELAY = 0.5e-6       # from the G pins' step to the amplifier's answer
NAMES = ["time", "v(g2)", "v(g1)", "v(g0)", "v(tsel)", "v(strobe)", "v(tin)", "v(inn)",
         "v(outp)", "v(outn)"]


def testpass_run(tck: float = 1.05e-3, td: float = 20e-6, f0: float = 2000.0,
                 vin_amp: float = 0.125, vdd: float = 1.8, codes=None, gain_err_db=None,
                 tau: float = 1e-6, strobe_codes=(0,), tsel: str = "pass",
                 points_per_period: int = 5000, swap_outputs: bool = False,
                 seed: int = 5) -> rawgen.RawPlot:
    """tsel: 'pass' (rises at td), 'never' (stays low) or 'always' (high from t = 0)."""
    codes = list(range(8)) if codes is None else list(codes)
    err = [0.0] * len(codes) if gain_err_db is None else list(gain_err_db)
    tstop = td + len(codes) * tck
    t = rawgen.ngspice_like_time(tstop, points_per_period * (len(codes) + 1), seed=seed)
    # G pins: GAIN (7) before td, then one code a period; edges 20 ns, skewed up to 0.2 us
    pins = rawgen.ramp_bits(t + tck - td, [7] + codes, tck, vdd, edge=20e-9,
                            skew=(0.0, 0.1e-6, 0.2e-6))
    k = np.floor((t - td) / tck).astype(int)           # period index; -1 before the pass
    k = np.minimum(k, len(codes) - 1)
    in_pass = k >= 0
    v_tsel = {"pass": np.where(in_pass, vdd, 0.0), "never": np.zeros_like(t),
              "always": np.full_like(t, vdd)}[tsel]
    code_at = np.where(in_pass, np.array(codes)[np.maximum(k, 0)], -1)
    v_strobe = np.where(np.isin(code_at, list(strobe_codes)) & in_pass, vdd, 0.0)
    vin = rawgen.tone(t, vin_amp, f0)
    gains = np.array([10 ** ((-2 + 2 * c + e) / 20) for c, e in zip(codes, err)])
    ka = np.minimum(np.floor((t - td - DELAY) / tck).astype(int), len(codes) - 1)
    answers = ka >= 0
    g = np.where(answers, gains[np.maximum(ka, 0)], 0.0)
    t_step = td + DELAY + np.maximum(ka, 0) * tck
    tail = np.where(answers, 0.05 * np.exp(-np.maximum(t - t_step, 0.0) / tau), 0.0)
    vout = g * (vin + vin_amp * 1e-3 * np.sin(3 * 2 * np.pi * f0 * t + 1.0)) + tail
    outp, outn = 0.9 + vout / 2, 0.9 - vout / 2
    if swap_outputs:
        outp, outn = outn, outp
    data = {"time": t, **pins, "v(tsel)": v_tsel, "v(strobe)": v_strobe,
            "v(tin)": 0.32 + vin, "v(inn)": np.full_like(t, 0.32), "v(outp)": outp,
            "v(outn)": outn}
    return rawgen.RawPlot(rawgen.PLOT_TRAN,
                          [(n, "time" if n == "time" else "voltage") for n in NAMES], data)


def cut(plot: rawgen.RawPlot, t_end: float) -> rawgen.RawPlot:
    """The same plot stopped at t_end (a run that ended early)."""
    keep = plot.data["time"] <= t_end
    data = {k: v[keep] for k, v in plot.data.items()}
    return rawgen.RawPlot(plot.name, plot.variables, data)
