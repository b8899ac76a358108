"""The model of kedgegain: gain per code, noise, bandwidth and mismatch, from block parameters.

One side of the amplifier (a; b is its mirror image) as a small-signal half circuit, for the
differential mode (the middle of the selected string section R_conv is a virtual ground):

    M1 (source A, gate vip, drain d):   i1 = g_m1 (v_A - v_ip) + g_o1 (v_A - v_d)
    node A:       I1 fixed, so  i1 + i_out = 0          (i_out: from A into the outer section)
    outer section R_out (A -> tap):     v_tap = v_A - R_out i_out
    tap:          i_out = v_tap / (R_conv / 2) + i_sw  (i_sw: through the switch into fb)
    fb:           I_f fixed, so  i_Mg = i_sw            (Mg's signal current, through Mcas)
    copy:         i_Mc = k i_Mg,   v_OUT = -R_L' i_Mc

and the loop d -> Mf -> n3 -> Mg closes through the string back to M1. With T the return ratio
of that loop at its break n3/g3 (the loop bench's two-probe measurement), the closed-loop gain of
code c at frequency f is exactly (asymptotic-gain form, no feed-forward around Mg)

    G(c, f) = 2 k R_L'/R_conv(c) * g_m1/(g_m1 + g_o1) * T_c(f)/(1 + T_c(f)) * 1/(1 + j f/f_out)

    R_conv(c) = n_c R_u,   n_c = N_string - P_A[c] - P_B[c]        (units between the taps)
    R_L = N_load R_u,      R_L' = R_L / (1 + g_out R_L)            (g_out: the other conductance
                                                                    on each output: I_cm, Mc_cas)
    f_out = (1/R_L + g_out) / (2 pi C_out)                         (C_out: 2 pF + wiring)

so 2 k R_L/R_conv(c) = 2 k N_load/n_c is a ratio of integers (the tap ratio) and the rest are
the block figures: k, the copy ratio G_m(Mc)/G_m(Mg) (k = 1/2 by unit count: Mg two units, Mc
one); M1's g_m1/g_o1 (the self-cascode pair, at the folded input's fixed drain d); T_c, which
holds the folded input (R_d, Mf), the string's R_out and R_conv and 1/g_m1. The gain error of a
code is 20 log10 |G(c, 2 kHz)| - (-2 + 2c) dB.

Noise (differential output, integrated over 10 Hz..100 kHz). Each source s has a current noise
density S_s(f) = S_w + K/f^a (A^2/Hz; a is the kit's flicker exponent) at its node and a transfer Z_s (V/A) to OUTP - OUTN; a
single side's source reaches the differential output through its differential half, so

    v_n^2 = sum_s  integral |Z_s|^2 |H_s(f)|^2 (S_w,s + K_s/f^a_s) df

with, per side (R_out,s = P_side[c] R_u; the loop holds Mf's current, hence d, and M1's
current, hence A):

    R_d  (current into d)            Z_d  = k R_L' (1 + 2 (R_out + 1/g_m1)/R_conv)
    Mf   (its channel noise)         Z_d / (g_mf R_d)           (g_mf seen from its source d)
    I3   (into n3)                   Z_d (1 + 1/(g_mf R_d))
    I1   (into A)                    Z_A  = k R_L' (1 + 2 R_out/R_conv)
    M1   (its drain noise current)   |G| / g_m1                 (an input voltage i/g_m1)
    I_f  (into fb), Mg units         k R_L'                     (Mg's current is the loop's)
    Mc, I_cm, R_L (at OUT)           R_L'
    string (4kT/R_tot at its ends)   |G| R_tot                  (voltage 4kT R_tot in series)

and H_s = T/(1+T) * 1/(1 + j f/f_out) for the sources inside the loop, 1/(1 + j f/f_out) for
those at the output node.

Bandwidth: the -3 dB frequency of |T(f)/(1+T(f))| / |1 + j f/f_out| against its value at
100 Hz (the bw bench's reference): the closed-loop pole and the output pole.

Mismatch. A unit resistor (body R_b, head R_h, kit coefficients A_b per sqrt(W L) and A_h per
sqrt(W)) has
    sigma_u / R_u = sqrt((A_b/sqrt(W L))^2 R_b^2 + (A_h/sqrt(W))^2 R_h^2) / (R_b + R_h)
and a section of n units sigma_u/(R_u sqrt(n)). The step error of step s (codes s-1 -> s,
n0 = n_{s-1}, n1 = n_s, m = n0 - n1 units added) depends on the string alone (k and R_L cancel):
    sigma_step = 20/ln(10) * (sigma_u/R_u) * sqrt(m / (n0 n1))   dB.
The copy ratio of a side: Mg's units and Mc share the gate, whose voltage the loop sets, so it
cancels; per unit u (fingers f, source resistor R_s,u), with c_g = dln G_m/dV_G and
d_R = dln G_m/dln R_s of one unit at its operating point (block runs),
    dln k = c_g (mean_Mg dV_T,u - dV_T,Mc) + d_R (dln R_s,Mc - mean_Mg dln R_s,u),
    dV_T,u = mean of its fingers' dV_T,  sigma_VT(finger) = A_VT / sqrt(W_f L_f)
and the differential gain is (k_a R_L,a + k_b R_L,b) / R_conv(c) times the common factors.
"""

from __future__ import annotations

import cmath
import importlib.util
import math
from dataclasses import dataclass, field, fields
from pathlib import Path
from typing import Sequence

import numpy as np

__all__ = [
    "ModelError", "K_BOLTZ", "F_GAIN", "F_LO", "F_HI", "Loop", "NoiseSource", "Mismatch",
    "CornerParams", "taps_from_generator", "conv_units", "tap_ratio", "nominal_db",
    "gain", "gain_db", "gain_error_db", "loop_factor", "bandwidth_hz", "noise_sources",
    "noise_uvrms", "unit_sigma_rel", "section_sigma_rel", "step_sigma_db", "copy_sigma_rel",
    "sample", "two_pole_loop",
]

K_BOLTZ = 1.380649e-23      # J/K
F_GAIN = 2000.0             # Hz, the gain benches' tone
F_LO, F_HI = 10.0, 100e3    # Hz, the noise row's band
F_BW_REF = 100.0            # Hz, the bw bench's reference frequency (its sweep's first point)

ROOT = Path(__file__).resolve().parents[1]


class ModelError(ValueError):
    """Parameters or inputs the model cannot use."""


# --------------------------------------------------------------------------- validation

def _finite(name: str, x, *, positive: bool = False, nonneg: bool = False) -> float:
    if isinstance(x, bool):
        raise ModelError(f"{name}: not a number: {x!r}")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise ModelError(f"{name}: NaN or Inf")
    if positive and v <= 0:
        raise ModelError(f"{name}: must be positive, got {v}")
    if nonneg and v < 0:
        raise ModelError(f"{name}: must not be negative, got {v}")
    return v


def _count(name: str, n) -> int:
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)):
        raise ModelError(f"{name}: a unit count must be an integer, got {n!r}")
    if n <= 0:
        raise ModelError(f"{name}: a unit count must be positive, got {n}")
    return int(n)


def _complex(name: str, z) -> complex:
    try:
        c = complex(z)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a number: {z!r}") from None
    if not (math.isfinite(c.real) and math.isfinite(c.imag)):
        raise ModelError(f"{name}: NaN or Inf")
    return c


# --------------------------------------------------------------------------- the tap table

def taps_from_generator(path: Path | None = None):
    """(N_string, N_load, P_A, P_B, k_units) from circuit/gen_kg_degen.py, the string's generator."""
    path = Path(path) if path else ROOT / "circuit" / "gen_kg_degen.py"
    spec = importlib.util.spec_from_file_location("gen_kg_degen_for_model", path)
    if spec is None or spec.loader is None:
        raise ModelError(f"{path}: cannot load the string's generator")
    g = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(g)
    return g.N_STRING, g.N_LOAD, tuple(g.P_A), tuple(g.P_B), g.K_COPY


def conv_units(n_string: int, p_a: Sequence[int], p_b: Sequence[int]) -> list[int]:
    """n_c = N_string - P_A[c] - P_B[c]: the units of the section each code selects."""
    return [n_string - a - b for a, b in zip(p_a, p_b)]


def nominal_db(code: int) -> float:
    """The specification's gain of a code: -2 + 2 code dB."""
    return -2.0 + 2.0 * code


# --------------------------------------------------------------------------- loop gain T(f)

@dataclass(frozen=True)
class Loop:
    """The differential boost loop's return ratio T(f) at one code, as measured at the break
    n3/g3 (points on a rising frequency grid); between points log|T| and the phase are
    interpolated linearly in log f. Outside the grid it is not defined."""

    f_hz: tuple
    t: tuple   # complex T at each f

    def __post_init__(self):
        f = [_finite(f"loop frequency {i}", x, positive=True) for i, x in enumerate(self.f_hz)]
        t = [_complex(f"loop T {i}", z) for i, z in enumerate(self.t)]
        if len(f) < 2 or len(f) != len(t):
            raise ModelError("loop: needs at least two points, as many T as frequencies")
        if any(b <= a for a, b in zip(f, f[1:])):
            raise ModelError("loop: frequencies must rise")
        if any(z == 0 for z in t):
            raise ModelError("loop: T is zero at a point")
        object.__setattr__(self, "f_hz", tuple(f))
        object.__setattr__(self, "t", tuple(t))

    def __call__(self, f) -> np.ndarray:
        f = np.atleast_1d(np.asarray(f, dtype=float))
        lf = np.log(np.asarray(self.f_hz))
        if np.any(f < self.f_hz[0] * (1 - 1e-9)) or np.any(f > self.f_hz[-1] * (1 + 1e-9)):
            raise ModelError(f"loop: T asked outside {self.f_hz[0]:g}..{self.f_hz[-1]:g} Hz")
        t = np.asarray(self.t)
        mag = np.interp(np.log(f), lf, np.log(np.abs(t)))
        ph = np.interp(np.log(f), lf, np.unwrap(np.angle(t)))
        return np.exp(mag + 1j * ph)

    def crossover(self) -> tuple[float, float]:
        """(f_u, phase margin in degrees) at the first fall of |T| through 1."""
        t = np.asarray(self.t)
        mag = np.log(np.abs(t))
        ph = np.unwrap(np.angle(t))
        lf = np.log(np.asarray(self.f_hz))
        for i in range(len(t) - 1):
            if mag[i] >= 0 > mag[i + 1]:
                x = mag[i] / (mag[i] - mag[i + 1])
                fu = math.exp(lf[i] + x * (lf[i + 1] - lf[i]))
                phu = ph[i] + x * (ph[i + 1] - ph[i])
                return fu, 180.0 + math.degrees(phu)
        raise ModelError("loop: |T| does not fall through 1 on its grid")


def two_pole_loop(t0: float, f1: float, f2: float, f_min=1.0, f_max=1e9, points=400) -> Loop:
    """T(f) = T0 / ((1 + j f/f1)(1 + j f/f2)) sampled on a log grid (a loop with known answers)."""
    f = np.geomspace(f_min, f_max, points)
    t = t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    return Loop(tuple(f), tuple(t))


def loop_factor(t) -> complex:
    """T / (1 + T): the closed loop's share of the ideal gain (T = inf gives 1)."""
    t = complex(t)
    if cmath.isinf(t):
        return 1.0 + 0.0j
    if t == -1:
        raise ModelError("T = -1: the loop oscillates")
    return t / (1.0 + t)


# --------------------------------------------------------------------------- parameters

@dataclass(frozen=True)
class NoiseSource:
    """One source of the noise budget: density S(f) = white + flicker/f^a (A^2/Hz) into its node
    (a: the kit's flicker exponent, 1.2 for nfet_01v8_lvt), its transfer kind (which Z of the
    module's table it reaches the output through), its side."""

    name: str
    kind: str          # 'd' 'mf' 'i3' 'a' 'm1' 'fb' 'out' 'string'
    side: str          # 'a' or 'b'
    white: float       # A^2/Hz
    flicker: float     # A^2 Hz^(a-1) (S = flicker / f^a)
    exponent: float = 1.0

    KINDS = ("d", "mf", "i3", "a", "m1", "fb", "out", "string")

    def __post_init__(self):
        if self.kind not in self.KINDS:
            raise ModelError(f"noise source {self.name}: unknown transfer kind {self.kind!r}")
        if self.side not in ("a", "b"):
            raise ModelError(f"noise source {self.name}: side must be 'a' or 'b'")
        _finite(f"noise source {self.name} white density", self.white, nonneg=True)
        _finite(f"noise source {self.name} flicker coefficient", self.flicker, nonneg=True)
        a = _finite(f"noise source {self.name} flicker exponent", self.exponent, positive=True)
        if not 0.5 <= a <= 2.0:
            raise ModelError(f"noise source {self.name}: flicker exponent {a} outside 0.5..2")

    def density(self, f) -> np.ndarray:
        """S(f) = white + flicker / f^a."""
        f = np.asarray(f, dtype=float)
        return self.white + self.flicker / f ** self.exponent


@dataclass(frozen=True)
class Mismatch:
    """The mismatch figures of one corner (per instance, from the kit's coefficients and the
    block runs' operating points)."""

    sigma_unit_rel: float     # sigma_u / R_u of one string or load unit
    sigma_vt_finger: float    # V, one Mg/Mc finger
    fingers_per_unit: int     # fingers of one Mg or Mc unit (they share its source resistor)
    mg_units: int             # Mg units a side (Mc: one unit a side)
    sigma_rs_rel: float       # sigma / R of one unit's source resistor
    c_gate: float             # 1/V: dln G_m / dV_G of one unit
    d_rs: float               # dln G_m / dln R_s of one unit

    def __post_init__(self):
        _finite("sigma_unit_rel", self.sigma_unit_rel, nonneg=True)
        _finite("sigma_vt_finger", self.sigma_vt_finger, nonneg=True)
        _count("fingers_per_unit", self.fingers_per_unit)
        _count("mg_units", self.mg_units)
        _finite("sigma_rs_rel", self.sigma_rs_rel, nonneg=True)
        _finite("c_gate", self.c_gate)
        _finite("d_rs", self.d_rs)


@dataclass(frozen=True)
class CornerParams:
    """The model's parameters at one corner. Counts from the netlist generator, the rest from
    block runs at the corner (kedgegain.model_bench). Validated on construction: a NaN, a zero or
    negative resistance, conductance ratio or unit count, or a tap table that does not move
    inward with the code, raises ModelError."""

    corner: str
    temp_c: float
    n_string: int
    n_load: int
    p_a: tuple
    p_b: tuple
    r_unit: float            # ohm: one unit, string or load, at the corner
    k: float                 # copy ratio G_m(Mc)/G_m(Mg), from the mirror block
    gm1: float               # S: M1 pair's transconductance (gate to drain current)
    gm1_over_go1: float      # the pair's g_m/g_o at the folded input's drain voltage
    t2k: tuple               # complex T(2 kHz) of each code, codes 0..7
    loop7: Loop | None       # T(f) at code 7 (+12 dB), for the bandwidth and the noise band
    g_out: float             # S: other conductance on each output besides R_L
    c_out: float             # F: each output's capacitance to ground (2 pF and wiring)
    r_d: float               # ohm: the folded input's sink
    gmf: float               # S: Mf's transconductance seen from its source d
    noise: tuple = ()        # NoiseSource entries
    mismatch: Mismatch | None = None
    k_units: float = 0.5     # the unit-count ratio Mc/Mg that k must be near
    k_tolerance: float = 0.1 # relative: a measured k further off is refused

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("corner: a name is needed")
        _finite("temp_c", self.temp_c)
        _count("n_string", self.n_string)
        _count("n_load", self.n_load)
        if len(self.p_a) != len(self.p_b) or len(self.p_a) < 2:
            raise ModelError("tap table: P_A and P_B need one entry a code, at least two codes")
        for side, p in (("P_A", self.p_a), ("P_B", self.p_b)):
            for c, n in enumerate(p):
                if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
                    raise ModelError(f"tap table {side}[{c}]: a unit count >= 0 is needed, got {n!r}")
            if p[0] != 0:
                raise ModelError(f"tap table {side}[0] must be 0 (code 0 uses the string's ends)")
            if any(b <= a for a, b in zip(p, p[1:])):
                raise ModelError(f"tap table {side}: taps must move inward with the code "
                                 f"(a swapped or repeated code): {list(p)}")
        for c, n in enumerate(conv_units(self.n_string, self.p_a, self.p_b)):
            if n <= 0:
                raise ModelError(f"tap table: code {c} selects {n} units (taps crossed)")
        _finite("r_unit", self.r_unit, positive=True)
        _finite("k", self.k, positive=True)
        _finite("k_units", self.k_units, positive=True)
        _finite("k_tolerance", self.k_tolerance, positive=True)
        if abs(self.k / self.k_units - 1.0) > self.k_tolerance:
            raise ModelError(f"copy ratio k = {self.k:.6g} is more than {self.k_tolerance:.0%} "
                             f"off the unit-count ratio {self.k_units:.6g}")
        _finite("gm1", self.gm1, positive=True)
        if not (isinstance(self.gm1_over_go1, (int, float)) and self.gm1_over_go1 == math.inf):
            _finite("gm1_over_go1", self.gm1_over_go1, positive=True)
        if len(self.t2k) != len(self.p_a):
            raise ModelError(f"t2k: one loop gain a code ({len(self.p_a)}), got {len(self.t2k)}")
        for c, t in enumerate(self.t2k):
            if not (isinstance(t, (int, float, complex)) and cmath.isinf(complex(t))):
                _complex(f"t2k[{c}]", t)
        if self.loop7 is not None and not isinstance(self.loop7, Loop):
            raise ModelError("loop7: a Loop is needed")
        _finite("g_out", self.g_out, nonneg=True)
        _finite("c_out", self.c_out, positive=True)
        _finite("r_d", self.r_d, positive=True)
        _finite("gmf", self.gmf, positive=True)
        for s in self.noise:
            if not isinstance(s, NoiseSource):
                raise ModelError("noise: NoiseSource entries are needed")
        if self.mismatch is not None and not isinstance(self.mismatch, Mismatch):
            raise ModelError("mismatch: a Mismatch is needed")

    # derived quantities
    @property
    def codes(self) -> range:
        return range(len(self.p_a))

    @property
    def r_load(self) -> float:
        """R_L = N_load R_u."""
        return self.n_load * self.r_unit

    @property
    def r_load_eff(self) -> float:
        """R_L' = R_L / (1 + g_out R_L): the load with the output's other conductance."""
        return self.r_load / (1.0 + self.g_out * self.r_load)

    def r_conv(self, code: int) -> float:
        """R_conv(c) = n_c R_u."""
        return conv_units(self.n_string, self.p_a, self.p_b)[code] * self.r_unit

    def r_out(self, code: int, side: str) -> float:
        """R_out of one side: the outer section, P_side[c] units."""
        return (self.p_a if side == "a" else self.p_b)[code] * self.r_unit

    @property
    def f_out(self) -> float:
        """f_out = (1/R_L + g_out) / (2 pi C_out): the output pole."""
        return (1.0 / self.r_load + self.g_out) / (2.0 * math.pi * self.c_out)

    def replace(self, **changes) -> "CornerParams":
        """A copy with some fields changed (validated again)."""
        values = {f.name: getattr(self, f.name) for f in fields(self)}
        values.update(changes)
        return CornerParams(**values)


# --------------------------------------------------------------------------- gain

def tap_ratio(p: CornerParams, code: int) -> float:
    """2 k N_load / n_c with k = the unit-count ratio: the gain of ideal blocks."""
    return 2.0 * p.k_units * p.n_load / conv_units(p.n_string, p.p_a, p.p_b)[code]


def m1_factor(p: CornerParams) -> float:
    """g_m1 / (g_m1 + g_o1) = 1 / (1 + 1/(g_m1 r_o1))."""
    return 1.0 / (1.0 + 1.0 / p.gm1_over_go1)


def gain(p: CornerParams, code: int, f: float = F_GAIN, t=None) -> complex:
    """G(c, f) = 2 k R_L'/R_conv(c) * g_m1/(g_m1+g_o1) * T/(1+T) * 1/(1 + j f/f_out).
    T is the code's measured T(2 kHz) at f = 2 kHz, else T(f) of the +12 dB loop (code 7
    only) unless given."""
    if code not in p.codes:
        raise ModelError(f"code {code} is not one of {list(p.codes)}")
    f = _finite("f", f, positive=True)
    if t is None:
        if abs(f - F_GAIN) < 1e-9 * F_GAIN:
            t = p.t2k[code]
        elif code == len(p.p_a) - 1 and p.loop7 is not None:
            t = complex(p.loop7(f)[0])
        else:
            raise ModelError(f"T of code {code} at {f:g} Hz is not among the parameters")
    return (2.0 * p.k * p.r_load_eff / p.r_conv(code) * m1_factor(p) * loop_factor(t)
            / (1.0 + 1j * f / p.f_out))


def gain_db(p: CornerParams, code: int, f: float = F_GAIN) -> float:
    return 20.0 * math.log10(abs(gain(p, code, f)))


def gain_error_db(p: CornerParams, code: int) -> float:
    """20 log10 |G(c, 2 kHz)| - (-2 + 2c)."""
    return gain_db(p, code) - nominal_db(code)


# --------------------------------------------------------------------------- bandwidth

def _closed_loop(p: CornerParams, f) -> np.ndarray:
    if p.loop7 is None:
        raise ModelError("the +12 dB loop's T(f) is not among the parameters")
    t = p.loop7(f)
    return t / (1.0 + t) / (1.0 + 1j * np.asarray(f) / p.f_out)


def bandwidth_hz(p: CornerParams, points: int = 4000) -> float:
    """-3 dB frequency of T/(1+T) * 1/(1 + j f/f_out) at +12 dB, against its value at 100 Hz."""
    ref = abs(_closed_loop(p, F_BW_REF)[0])
    f = np.geomspace(max(F_BW_REF, p.loop7.f_hz[0]), p.loop7.f_hz[-1], points)
    h = np.abs(_closed_loop(p, f)) / ref
    below = np.nonzero(h < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        raise ModelError("the closed loop does not fall by 3 dB on the loop's grid")
    i = below[0]
    if i == 0:
        raise ModelError("the closed loop is already 3 dB down at its first point")
    # interpolate in log f between the last point above and the first below
    y0, y1 = 20 * math.log10(h[i - 1]), 20 * math.log10(h[i])
    x = (-10 * math.log10(2.0) - y0) / (y1 - y0)
    return float(math.exp(math.log(f[i - 1]) + x * (math.log(f[i]) - math.log(f[i - 1]))))


# --------------------------------------------------------------------------- noise

def transfer(p: CornerParams, kind: str, side: str, code: int) -> float:
    """|Z| (V/A) from a source of the given kind on one side to OUTP - OUTN (module docstring)."""
    rl = p.r_load_eff
    rc = p.r_conv(code)
    ro = p.r_out(code, side)
    z_d = p.k * rl * (1.0 + 2.0 * (ro + 1.0 / p.gm1) / rc)
    g = abs(gain(p, code))
    if kind == "d":
        return z_d
    if kind == "mf":
        return z_d / (p.gmf * p.r_d)
    if kind == "i3":
        return z_d * (1.0 + 1.0 / (p.gmf * p.r_d))
    if kind == "a":
        return p.k * rl * (1.0 + 2.0 * ro / rc)
    if kind == "m1":
        return g / p.gm1
    if kind == "fb":
        return p.k * rl
    if kind == "out":
        return rl
    if kind == "string":
        return g * p.n_string * p.r_unit
    raise ModelError(f"unknown transfer kind {kind!r}")


def noise_sources(p: CornerParams, code: int | None = None, points: int = 400):
    """[(name, side, integrated output noise in V rms)] of every source, 10 Hz..100 kHz."""
    code = len(p.p_a) - 1 if code is None else code
    f = np.geomspace(F_LO, F_HI, points)
    out_shape = np.abs(1.0 / (1.0 + 1j * f / p.f_out)) ** 2
    if code == len(p.p_a) - 1 and p.loop7 is not None:
        loop_shape = np.abs(_closed_loop(p, f)) ** 2
    else:
        loop_shape = out_shape
    rows = []
    for s in p.noise:
        z = transfer(p, s.kind, s.side, code)
        shape = out_shape if s.kind == "out" else loop_shape
        v2 = np.trapezoid(z * z * shape * s.density(f), f)
        rows.append((s.name, s.side, math.sqrt(v2)))
    return rows


def noise_uvrms(p: CornerParams, code: int | None = None) -> float:
    """sqrt(sum of every source's power), in uV rms."""
    if not p.noise:
        raise ModelError("no noise sources among the parameters")
    return 1e6 * math.sqrt(sum(v * v for _, _, v in noise_sources(p, code)))


# --------------------------------------------------------------------------- mismatch

def unit_sigma_rel(a_body: float, a_head: float, w: float, l: float, r_body: float,
                   r_head: float) -> float:
    """sigma_u/R_u = sqrt((A_b/sqrt(W L))^2 R_b^2 + (A_h/sqrt(W))^2 R_h^2) / (R_b + R_h)."""
    for n, v in (("a_body", a_body), ("a_head", a_head)):
        _finite(n, v, nonneg=True)
    for n, v in (("w", w), ("l", l), ("r_body", r_body)):
        _finite(n, v, positive=True)
    _finite("r_head", r_head, nonneg=True)
    sb = a_body / math.sqrt(w * l) * r_body
    sh = a_head / math.sqrt(w) * r_head
    return math.hypot(sb, sh) / (r_body + r_head)


def section_sigma_rel(sigma_u_rel: float, n_units: int) -> float:
    """sigma/R of a section of n equal units: sigma_u/(R_u sqrt(n))."""
    return _finite("sigma_u_rel", sigma_u_rel, nonneg=True) / math.sqrt(_count("n_units", n_units))


def step_sigma_db(sigma_u_rel: float, n0: int, n1: int) -> float:
    """sigma of 20 log10(R(n0)/R(n1)) for nested sections n0 > n1: 20/ln10 sigma_u sqrt(m/(n0 n1))."""
    n0, n1 = _count("n0", n0), _count("n1", n1)
    if n0 <= n1:
        raise ModelError(f"step: the lower code's section ({n0}) must hold more units than {n1}")
    return 20.0 / math.log(10.0) * _finite("sigma_u_rel", sigma_u_rel, nonneg=True) \
        * math.sqrt((n0 - n1) / (n0 * n1))


def copy_sigma_rel(m: Mismatch) -> float:
    """sigma(dln k) of one side: c_g^2 sigma_VT,u^2 (1 + 1/n_g) + d_R^2 sigma_Rs^2 (1 + 1/n_g)."""
    svt_u = m.sigma_vt_finger / math.sqrt(m.fingers_per_unit)
    spread = 1.0 + 1.0 / m.mg_units
    return math.sqrt(spread * ((m.c_gate * svt_u) ** 2 + (m.d_rs * m.sigma_rs_rel) ** 2))


def sample(p: CornerParams, n: int, seed: int, chunk: int = 2000):
    """Monte Carlo of the gains: n draws (numpy's default generator, `seed`), each drawing every
    string and load unit, and each side's Mg and Mc fingers and source resistors. Returns
    gains_db (n x codes): the model's gain of each code with the common factors (M1, T, g_out)
    at their nominal values."""
    if p.mismatch is None:
        raise ModelError("no mismatch figures among the parameters")
    n = _count("samples", n)
    m = p.mismatch
    rng = np.random.default_rng(seed)
    ncodes = len(p.p_a)
    lo = np.array(p.p_a)
    hi = p.n_string - np.array(p.p_b)           # the section of code c is units lo[c]..hi[c]-1
    common = np.array([m1_factor(p) * abs(loop_factor(p.t2k[c]) / (1 + 1j * F_GAIN / p.f_out))
                       for c in p.codes])
    out = np.empty((n, ncodes))
    done = 0
    while done < n:
        b = min(chunk, n - done)
        units = 1.0 + m.sigma_unit_rel * rng.standard_normal((b, p.n_string))
        cum = np.concatenate([np.zeros((b, 1)), np.cumsum(units, axis=1)], axis=1)
        r_conv = (cum[:, hi] - cum[:, lo]) * p.r_unit              # b x codes
        k_side = []
        r_l_side = []
        for _ in ("a", "b"):
            r_l = p.r_unit * (p.n_load + m.sigma_unit_rel * np.sqrt(p.n_load)
                              * rng.standard_normal(b))
            vt = rng.standard_normal((b, m.mg_units + 1, m.fingers_per_unit)) * m.sigma_vt_finger
            vt_u = vt.mean(axis=2)                                  # per unit
            rs = rng.standard_normal((b, m.mg_units + 1)) * m.sigma_rs_rel
            dlnk = (m.c_gate * (vt_u[:, :m.mg_units].mean(axis=1) - vt_u[:, m.mg_units])
                    + m.d_rs * (rs[:, m.mg_units] - rs[:, :m.mg_units].mean(axis=1)))
            k_side.append(p.k * np.exp(dlnk))
            r_l_side.append(r_l / (1.0 + p.g_out * r_l))
        g = (k_side[0][:, None] * r_l_side[0][:, None] + k_side[1][:, None] * r_l_side[1][:, None]) \
            / r_conv * common[None, :]
        out[done:done + b] = 20.0 * np.log10(g)
        done += b
    return out


# --------------------------------------------------------------------------- storage

def params_to_dict(p: CornerParams) -> dict:
    """A JSON-ready dict of the parameters (complex numbers as [re, im])."""
    def cplx(z):
        z = complex(z)
        return [z.real, z.imag]
    d = {f.name: getattr(p, f.name) for f in fields(p)}
    d["p_a"], d["p_b"] = list(p.p_a), list(p.p_b)
    d["t2k"] = [cplx(t) for t in p.t2k]
    d["loop7"] = None if p.loop7 is None else {"f_hz": list(p.loop7.f_hz),
                                                "t": [cplx(t) for t in p.loop7.t]}
    d["noise"] = [{f.name: getattr(s, f.name) for f in fields(s)} for s in p.noise]
    d["mismatch"] = None if p.mismatch is None else {f.name: getattr(p.mismatch, f.name)
                                                      for f in fields(p.mismatch)}
    return d


def params_from_dict(d: dict) -> CornerParams:
    """The inverse of params_to_dict (validated as any CornerParams)."""
    try:
        d = dict(d)
        d["p_a"], d["p_b"] = tuple(d["p_a"]), tuple(d["p_b"])
        d["t2k"] = tuple(complex(re, im) for re, im in d["t2k"])
        lp = d.get("loop7")
        d["loop7"] = None if lp is None else Loop(tuple(lp["f_hz"]),
                                                  tuple(complex(re, im) for re, im in lp["t"]))
        d["noise"] = tuple(NoiseSource(**s) for s in d.get("noise", ()))
        mm = d.get("mismatch")
        d["mismatch"] = None if mm is None else Mismatch(**mm)
        return CornerParams(**d)
    except (KeyError, TypeError) as exc:
        raise ModelError(f"parameters: {exc}") from None
