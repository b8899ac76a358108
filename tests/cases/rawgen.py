"""Test-input generator: ngspice-format raw files and known signals, written at test time
into pytest's tmp_path (nothing it makes is committed).

The writer produces the layout ngspice's `write` gives (checked against a real ngspice file in
tests/test_rawfile.py): Title, Date, Command, Plotname, Flags, No. Variables, No. Points,
Variables (tab-separated index, name, type), then 'Binary:' with little-endian float64 (pairs
for complex) or 'Values:' with ' <p>\\t<value>' / '\\t<value>' lines and a blank line a point.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PLOT_TRAN = "Transient Analysis"
PLOT_AC = "AC Analysis"


@dataclass
class RawPlot:
    """One plot to write: variables in order (the first is the scale) with their arrays."""

    name: str
    variables: list[tuple[str, str]]          # (name, type)
    data: dict[str, np.ndarray]
    complex: bool = False
    title: str = "* kedgegain test case"
    extra: list[str] = field(default_factory=list)   # extra header lines, before Variables


def header(plot: RawPlot, npoints: int | None = None) -> str:
    n = len(plot.data[plot.variables[0][0]]) if npoints is None else npoints
    lines = [
        f"Title: {plot.title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: tests/cases/rawgen.py",
        f"Plotname: {plot.name}",
        f"Flags: {'complex' if plot.complex else 'real'}",
        f"No. Variables: {len(plot.variables)}",
        f"No. Points: {n}",
        *plot.extra,
        "Variables:",
    ]
    for i, (name, kind) in enumerate(plot.variables):
        extra = " grid=3" if kind == "frequency" else ""
        lines.append(f"\t{i}\t{name}\t{kind}{extra}")
    return "\n".join(lines) + "\n"


def _matrix(plot: RawPlot) -> np.ndarray:
    cols = [np.asarray(plot.data[name]) for name, _ in plot.variables]
    dtype = complex if plot.complex else float
    return np.column_stack([c.astype(dtype) for c in cols])


def plot_bytes(plot: RawPlot, binary: bool = True) -> bytes:
    m = _matrix(plot)
    if binary:
        if plot.complex:
            body = np.stack([m.real, m.imag], axis=-1).astype("<f8").tobytes()
        else:
            body = m.astype("<f8").tobytes()
        return header(plot).encode() + b"Binary:\n" + body
    out = [header(plot), "Values:\n"]

    def fmt(x):
        if plot.complex:
            return f"{x.real:.15e},{x.imag:.15e}"
        return f"{x:.15e}"

    for p, row in enumerate(m):
        out.append(f" {p}\t{fmt(row[0])}\n")
        for x in row[1:]:
            out.append(f"\t{fmt(x)}\n")
        out.append("\n")
    return "".join(out).encode()


def write_raw(path: Path, plots: list[RawPlot], binary: bool = True) -> Path:
    """Write plots one after another, as ngspice does with appendwrite."""
    path = Path(path)
    path.write_bytes(b"".join(plot_bytes(p, binary) for p in plots))
    return path


# --------------------------------------------------------------------------- time grids

def ngspice_like_time(tstop: float, npoints: int, seed: int = 1) -> np.ndarray:
    """Non-uniform, increasing time points from 0 to tstop (steps vary 0.3x .. 1.7x), with
    one repeated point, as ngspice leaves at a breakpoint."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, npoints - 1)
    t = np.r_[0.0, np.cumsum(steps)]
    t *= tstop / t[-1]
    t[-1] = tstop
    k = npoints // 3
    t = np.insert(t, k, t[k])          # a breakpoint written twice
    return t


def tone(t, amp: float, f0: float, harmonics: dict[int, float] | None = None,
         dc: float = 0.0, phase: float = 0.3) -> np.ndarray:
    """dc + amp*sin(2 pi f0 t + phase) + sum_k amp*10^(dBc_k/20)*sin(2 pi k f0 t + k phase + 1)."""
    v = dc + amp * np.sin(2 * np.pi * f0 * t + phase)
    for k, dbc in (harmonics or {}).items():
        v = v + amp * 10 ** (dbc / 20) * np.sin(2 * np.pi * k * f0 * t + k * phase + 1.0)
    return v


def ramp_bits(t, codes: list[int], window: float, vdd: float, edge: float,
              skew: tuple[float, float, float] = (0.0, 0.0, 0.0)) -> dict[str, np.ndarray]:
    """G2, G1, G0 pin voltages stepping through `codes`, one code per `window`, with linear
    edges of `edge` seconds; each pin's edges are delayed by its entry of `skew` (G2, G1, G0),
    so the pins cross vdd/2 at slightly different times, as real drivers do."""
    pins = {}
    for bit, delay in zip((2, 1, 0), skew):
        levels = np.array([(c >> bit) & 1 for c in codes], dtype=float) * vdd
        v = np.full_like(t, levels[0])
        for i in range(1, len(codes)):
            t0 = i * window + delay
            frac = np.clip((t - t0) / edge, 0.0, 1.0)
            v = v + (levels[i] - levels[i - 1]) * frac
        pins[f"v(g{bit})"] = v
    return pins


def pga_run(tstop_window: float = 4e-3, f0: float = 2000.0, vin_amp: float = 0.0625,
            vdd: float = 1.8, codes: list[int] | None = None,
            gain_err_db: list[float] | None = None, vcm: float = 0.9,
            third_dbc: float = -60.0, npoints_per_window: int = 1600,
            swap_outputs: bool = False, seed: int = 3) -> RawPlot:
    """A synthetic PGA transient: codes stepped on the G pins, a tone at INP, and the outputs
    OUTP/OUTN = vcm +/- G(c)*vin/2 with G(c) = 10^((-2 + 2c + err_c)/20), a third harmonic,
    and a settling tail (tau = 2 % of a window) after each code change. The G pins move at
    c * window (edges 2 us, skewed by up to 0.6 us); the outputs follow 3 us later."""
    codes = list(range(8)) if codes is None else codes
    err = [0.0] * len(codes) if gain_err_db is None else gain_err_db
    tstop = tstop_window * len(codes)
    t = ngspice_like_time(tstop, npoints_per_window * len(codes), seed=seed)
    pins = ramp_bits(t, codes, tstop_window, vdd, edge=2e-6, skew=(0.0, 0.3e-6, 0.6e-6))
    vin = tone(t, vin_amp, f0)
    # The amplifier answers a code change 3 us after the pins start to move (causal).
    idx = np.clip(((t - 3e-6) // tstop_window).astype(int), 0, len(codes) - 1)
    g = np.array([10 ** ((-2 + 2 * c + e) / 20) for c, e in zip(codes, err)])[idx]
    t_in = np.maximum(t - idx * tstop_window - 3e-6, 0.0)
    settle = 0.05 * np.exp(-t_in / (0.02 * tstop_window))
    vout = g * (vin + vin_amp * 10 ** (third_dbc / 20)
                * np.sin(3 * 2 * np.pi * f0 * t + 1.0)) + settle
    outp, outn = vcm + vout / 2, vcm - vout / 2
    if swap_outputs:
        outp, outn = outn, outp
    data = {"time": t, "v(inp)": 0.32 + vin, "v(inn)": np.full_like(t, 0.32),
            "v(outp)": outp, "v(outn)": outn, **pins}
    names = ["time", "v(g2)", "v(g1)", "v(g0)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    return RawPlot(PLOT_TRAN, [(n, "time" if n == "time" else "voltage") for n in names], data)


# --------------------------------------------------------------------------- AC and OP plots

PLOT_OP = "Operating Point"


def ac_plot(freq, vectors: dict[str, np.ndarray]) -> RawPlot:
    """An AC plot: the frequency scale, then complex vectors in the order given."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    data = {"frequency": freq.astype(complex)}
    data.update({k: np.broadcast_to(np.asarray(v, dtype=complex), freq.shape)
                 for k, v in vectors.items()})
    variables = [("frequency", "frequency")] + [(k, "voltage") for k in vectors]
    return RawPlot(PLOT_AC, variables, data, complex=True)


def op_plot(values: dict[str, float]) -> RawPlot:
    """An operating-point plot: one point, real values, no scale of its own."""
    data = {k: np.array([float(v)]) for k, v in values.items()}
    return RawPlot(PLOT_OP, [(k, "voltage") for k in values], data)


def return_ratio(freq, a0: float, poles: list[float]) -> np.ndarray:
    """T(f) = a0 / prod_k (1 + j f / p_k): a loop gain, positive and real at low frequency."""
    f = np.asarray(freq, dtype=float)
    t = np.full(f.shape, complex(a0))
    for p in poles:
        t = t / (1 + 1j * f / p)
    return t


# --------------------------------------------------------------------------- wake-up runs

WAKE_NODES = ["time", "v(pd)", "v(g2)", "v(g1)", "v(g0)", "v(inp)", "v(inn)", "v(outp)",
              "v(outn)"]


def wake_run(code: int = 6, wakes: tuple[float, ...] = (10e-6, 350e-6, 690e-6),
             awake: float = 150e-6, tstop: float = 1640e-6, f0: float = 2000.0,
             vin_amp: float = 0.0625, vdd: float = 1.8, steps: list[float] | None = None,
             step_len: float = 120e-6, lag: float = 0.0, vcm: float = 0.9,
             tau: float = 2e-6, npoints: int = 12000, pins_code: int | None = None,
             swap_outputs: bool = False, seed: int = 5) -> RawPlot:
    """A synthetic wakegain record: PD high from t = 0, falling (5 ns edges) at each entry of
    `wakes` and rising `awake` later after every wake-up but the last; the G pins at
    `pins_code` (default `code`); a tone vin_amp sin(2 pi f0 t) on INP over 0.32 V, INN at
    0.32 V. Powered down, both outputs sit at vdd. Awake, OUTP/OUTN = vcm' +/- vd/2, where the
    common mode vcm' falls from vdd to vcm with time constant tau after the edge, and
    vd = g(t) (1 - exp(-(t - t_k) / tau)) vin_amp sin(2 pi f0 (t - lag)), with
    g = 10^((-2 + 2 code) / 20) (1 + steps[k]) for step_len after wake-up k, and the nominal
    gain after that (and in the last stretch's later part)."""
    steps = [0.0] * len(wakes) if steps is None else steps
    pins_code = code if pins_code is None else pins_code
    edge = 5e-9
    t = ngspice_like_time(tstop, npoints, seed=seed)
    pd = np.full_like(t, vdd)
    for k, tw in enumerate(wakes):
        pd = pd - vdd * np.clip((t - tw) / edge, 0.0, 1.0)
        if k < len(wakes) - 1:
            pd = pd + vdd * np.clip((t - tw - awake) / edge, 0.0, 1.0)
    g_nom = 10 ** ((-2 + 2 * code) / 20)
    outp, outn = np.full_like(t, vdd), np.full_like(t, vdd)
    for k, tw in enumerate(wakes):
        stop = tw + awake if k < len(wakes) - 1 else np.inf
        on = (t >= tw) & (t < stop)
        ts = t[on] - tw
        g = np.where(ts < step_len, g_nom * (1.0 + steps[k]), g_nom)
        vd = g * (1.0 - np.exp(-ts / tau)) * vin_amp * np.sin(2 * np.pi * f0 * (t[on] - lag))
        cm = vcm + (vdd - vcm) * np.exp(-ts / tau)
        outp[on], outn[on] = cm + vd / 2, cm - vd / 2
    if swap_outputs:
        outp, outn = outn, outp
    data = {"time": t, "v(pd)": pd, "v(inp)": 0.32 + tone(t, vin_amp, f0, phase=0.0),
            "v(inn)": np.full_like(t, 0.32), "v(outp)": outp, "v(outn)": outn}
    for bit in (2, 1, 0):
        data[f"v(g{bit})"] = np.full_like(t, vdd * ((pins_code >> bit) & 1))
    return RawPlot(PLOT_TRAN, [(n, "time" if n == "time" else "voltage") for n in WAKE_NODES],
                   data)
