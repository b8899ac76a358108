"""Tests of kedgegain.model (and the bench's pure helpers) against known answers."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from kedgegain import model as M
from kedgegain import model_bench as B

ROOT = Path(__file__).resolve().parents[1]
N_STRING, N_LOAD, P_A, P_B, K_UNITS = M.taps_from_generator()
N_CONV = M.conv_units(N_STRING, P_A, P_B)
INF = math.inf
RU = 833.0                      # ohm: the string's unit at tt (circuit/gen_kg_degen.py)
KT300 = M.K_BOLTZ * 300.0


def ideal(**changes) -> M.CornerParams:
    """Ideal blocks: k = 1/2, T infinite, M1 without output conductance, no other load on the
    outputs, and an output pole far away (1 aF)."""
    values = dict(corner="test", temp_c=27.0, n_string=N_STRING, n_load=N_LOAD, p_a=P_A, p_b=P_B,
                  r_unit=RU, k=0.5, gm1=10e-6, gm1_over_go1=INF, t2k=(INF,) * 8,
                  loop7=None, g_out=0.0, c_out=1e-18, r_d=200e3, gmf=7e-6)
    values.update(changes)
    return M.CornerParams(**values)


# --------------------------------------------------------------------------- gain

def test_generator_tap_table():
    """The string's generator: 272 string units, 216 a load, k = 1/2, n_c = 272 .. 54, and equal
    outer sections at every code (P_A = P_B)."""
    assert (N_STRING, N_LOAD, K_UNITS) == (272, 216, 0.5)
    assert N_CONV == [272, 216, 172, 136, 108, 86, 68, 54]
    assert tuple(P_A) == tuple(P_B)


@pytest.mark.parametrize("code", range(8))
def test_infinite_loop_gain_gives_the_tap_ratio(code):
    """T = inf, g_m1 r_o1 = inf, g_out = 0: G = 2 k N_load / n_c exactly."""
    p = ideal()
    assert M.gain_db(p, code) == pytest.approx(20 * math.log10(N_LOAD / N_CONV[code]), abs=1e-9)
    assert M.gain_error_db(p, 7) == pytest.approx(20 * math.log10(4.0) - 12.0, abs=1e-9)  # +0.0412


def test_loop_gain_100_costs_0_0864_db():
    """A real T of 100: 20 log10(100/101) = -0.0864 dB on that code only."""
    p = ideal(t2k=(INF,) * 7 + (100.0,))
    assert 20 * math.log10(100 / 101) == pytest.approx(-0.0864, abs=5e-5)
    assert M.gain_db(p, 7) - M.gain_db(ideal(), 7) == pytest.approx(-0.08642, abs=1e-5)
    assert M.gain_db(p, 6) == pytest.approx(M.gain_db(ideal(), 6), abs=1e-12)


def test_loop_gain_in_quadrature_costs_almost_nothing():
    """T = 100 at -90 deg (an integrator at 2 kHz): |T/(1+T)| = 100/sqrt(1 + 100^2)."""
    p = ideal(t2k=(INF,) * 7 + (-100j,))
    assert M.gain_db(p, 7) - M.gain_db(ideal(), 7) == pytest.approx(
        20 * math.log10(100 / math.hypot(1, 100)), abs=1e-9)


def test_m1_and_output_load_factors():
    """g_m1/g_o1 = 400: -20 log10(1 + 1/400); g_out R_L = 0.005: -20 log10(1.005)."""
    p = ideal(gm1_over_go1=400.0)
    assert M.gain_db(p, 3) - M.gain_db(ideal(), 3) == pytest.approx(-20 * math.log10(1.0025), abs=1e-9)
    p = ideal(g_out=0.005 / (N_LOAD * RU))
    assert M.gain_db(p, 3) - M.gain_db(ideal(), 3) == pytest.approx(-20 * math.log10(1.005), abs=1e-9)


def test_factor_of_two_in_k_is_caught():
    """k twice the unit-count ratio is refused; a circuit whose units give k = 1 reads +6.02 dB."""
    with pytest.raises(M.ModelError, match="copy ratio"):
        ideal(k=1.0)
    with pytest.raises(M.ModelError, match="copy ratio"):
        ideal(k=0.25)
    p1 = ideal(k=1.0, k_units=1.0)
    for c in range(8):
        assert M.gain_db(p1, c) - M.gain_db(ideal(), c) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_swapped_code_is_caught():
    """Codes 5 and 6 exchanged in the tap table: the taps no longer move inward; refused."""
    pa, pb = list(P_A), list(P_B)
    pa[5], pa[6] = pa[6], pa[5]
    pb[5], pb[6] = pb[6], pb[5]
    with pytest.raises(M.ModelError, match="inward"):
        ideal(p_a=tuple(pa), p_b=tuple(pb))


def test_one_unit_tap_slip_moves_the_gain():
    """Every tap rounded to an even count from its end (the planted layout fault
    taps_on_pair_bounds): codes 5 and 7 select 88 and 56 units, -0.198 and -0.316 dB."""
    even = tuple(2 * (a // 2) for a in P_A)
    p = ideal(p_a=even, p_b=even)
    assert M.gain_db(p, 7) - M.gain_db(ideal(), 7) == pytest.approx(20 * math.log10(54 / 56), abs=1e-9)
    assert M.gain_db(p, 5) - M.gain_db(ideal(), 5) == pytest.approx(20 * math.log10(86 / 88), abs=1e-9)
    assert M.gain_db(p, 4) == pytest.approx(M.gain_db(ideal(), 4), abs=1e-12)


@pytest.mark.parametrize("field, value", [
    ("r_unit", float("nan")), ("r_unit", 0.0), ("r_unit", -RU), ("r_unit", float("inf")),
    ("r_d", 0.0), ("r_d", -1.0), ("c_out", 0.0), ("gm1", float("nan")), ("gmf", -1e-6),
    ("g_out", -1e-9), ("gm1_over_go1", 0.0), ("n_string", 0), ("n_load", -108),
    ("n_load", 108.0), ("k", float("nan")), ("k", 0.0), ("temp_c", float("nan")),
])
def test_bad_parameters_fail(field, value):
    with pytest.raises(M.ModelError):
        ideal(**{field: value})


def test_bad_loop_gain_fails():
    with pytest.raises(M.ModelError):
        ideal(t2k=(INF,) * 7 + (complex(float("nan"), 0),))
    with pytest.raises(M.ModelError):
        ideal(t2k=(INF,) * 7)
    with pytest.raises(M.ModelError):
        M.Loop((1.0, 2.0), (1 + 0j, float("nan")))
    with pytest.raises(M.ModelError):
        M.Loop((2.0, 1.0), (1 + 0j, 1 + 0j))


def test_taps_that_cross_fail():
    with pytest.raises(M.ModelError, match="crossed"):
        ideal(p_a=(0, 28, 50, 68, 82, 93, 102, 140), p_b=(0, 28, 50, 68, 82, 93, 102, 140))


# --------------------------------------------------------------------------- bandwidth and noise

def test_bandwidth_of_an_integrator_loop():
    """T = f_u/(j f) (two poles, one at 0.25 Hz, one far out): T/(1+T) is one pole at f_u."""
    loop = M.two_pole_loop(1e6, 0.25, 1e12, f_min=1.0, f_max=1e9, points=3000)
    p = ideal(loop7=loop)
    assert M.bandwidth_hz(p) == pytest.approx(250e3, rel=2e-3)


def test_bandwidth_of_two_equal_poles():
    """Closed-loop pole and output pole both at F: -3 dB at F sqrt(sqrt(2) - 1)."""
    f = 300e3
    loop = M.two_pole_loop(1e6, f / 1e6, 1e12, f_min=1.0, f_max=1e9, points=3000)
    c_out = (1 / (N_LOAD * RU)) / (2 * math.pi * f)
    p = ideal(loop7=loop, c_out=c_out)
    assert p.f_out == pytest.approx(f)
    assert M.bandwidth_hz(p) == pytest.approx(f * math.sqrt(math.sqrt(2) - 1), rel=3e-3)


def test_noise_of_the_loads_alone():
    """R_L's noise current 4kT/R_L on each output, transfer R_L: 2 * 4kT R_L * (100 kHz - 10 Hz)."""
    rl = N_LOAD * RU
    src = tuple(M.NoiseSource(name=f"R_L {s}", kind="out", side=s, white=4 * KT300 / rl,
                              flicker=0.0) for s in "ab")
    p = ideal(noise=src)
    expect = math.sqrt(2 * 4 * KT300 * rl * (M.F_HI - M.F_LO)) * 1e6
    assert M.noise_uvrms(p) == pytest.approx(expect, rel=1e-4)


def test_noise_of_the_string_goes_through_the_gain():
    """The string: 4kT R_tot in series with the input, G^2 at +12 dB (G = 4)."""
    rtot = N_STRING * RU
    src = (M.NoiseSource(name="string", kind="string", side="a", white=4 * KT300 / rtot,
                         flicker=0.0),)
    p = ideal(noise=src)
    expect = 4.0 * math.sqrt(4 * KT300 * rtot * (M.F_HI - M.F_LO)) * 1e6
    assert M.noise_uvrms(p) == pytest.approx(expect, rel=1e-4)


def test_flicker_integral():
    """S = K/f on the output: K R_L^2 ln(100 kHz / 10 Hz)."""
    rl = N_LOAD * RU
    k = 1e-22
    p = ideal(noise=(M.NoiseSource(name="x", kind="out", side="a", white=0.0, flicker=k),))
    expect = math.sqrt(k * rl * rl * math.log(M.F_HI / M.F_LO)) * 1e6
    assert M.noise_uvrms(p) == pytest.approx(expect, rel=1e-3)


def test_transfers_at_plus_12_db():
    """Z_d = k R_L (1 + 2 (R_out + 1/g_m1)/R_conv); Z_A without 1/g_m1; Mf and I3 scaled."""
    p = ideal()
    ru = RU
    z_d = 0.5 * N_LOAD * ru * (1 + 2 * (109 * ru + 1 / 10e-6) / (54 * ru))
    assert M.transfer(p, "d", "a", 7) == pytest.approx(z_d)
    assert M.transfer(p, "a", "b", 7) == pytest.approx(0.5 * N_LOAD * ru * (1 + 2 * 109 / 54))
    assert M.transfer(p, "mf", "a", 7) == pytest.approx(z_d / (7e-6 * 200e3))
    assert M.transfer(p, "i3", "a", 7) == pytest.approx(z_d * (1 + 1 / (7e-6 * 200e3)))
    assert M.transfer(p, "m1", "a", 7) == pytest.approx(4.0 / 10e-6)


# --------------------------------------------------------------------------- mismatch

def test_unit_sigma_from_the_kit_coefficients():
    """1.41 x 6.835 um unit, body 1633.5 + head 221 ohm: 0.861 % (the kit's 1000-copy run read
    0.856 %)."""
    s = M.unit_sigma_rel(0.0206, 0.063, 1.41, 6.835, 1633.5, 221.0)
    assert s == pytest.approx(0.00861, abs=2e-5)


@pytest.mark.parametrize("n", [1, 4, 27, 108])
def test_section_sigma_scales_as_one_over_sqrt_n(n):
    assert M.section_sigma_rel(0.01, n) == pytest.approx(0.01 / math.sqrt(n))
    assert M.section_sigma_rel(0.01, 4 * n) == pytest.approx(M.section_sigma_rel(0.01, n) / 2)


def test_step_sigma_formula():
    """Step 7 (34 -> 27 units): sigma_u sqrt(7/(34*27)) in dB."""
    assert M.step_sigma_db(0.00861, 34, 27) == pytest.approx(
        20 / math.log(10) * 0.00861 * math.sqrt(7 / (34 * 27)))
    with pytest.raises(M.ModelError):
        M.step_sigma_db(0.01, 27, 34)


def mismatch(**changes):
    values = dict(sigma_unit_rel=0.00861, sigma_vt_finger=0.0, fingers_per_unit=2, mg_units=2,
                  sigma_rs_rel=0.0, c_gate=0.8, d_rs=-0.93)
    values.update(changes)
    return M.Mismatch(**values)


def test_monte_carlo_sections_follow_the_unit_count():
    """Resistors only: each code's sigma is sqrt(sigma_u^2/n_c + sigma_u^2/(2 N_load)), each
    step's is the nested-section formula; 20 000 samples, within 4 %."""
    p = ideal(mismatch=mismatch())
    g = M.sample(p, 20000, seed=1)
    su = 0.00861
    db = 20 / math.log(10)
    for c in range(8):
        expect = db * su * math.sqrt(1 / N_CONV[c] + 1 / (2 * N_LOAD))
        assert np.std(g[:, c]) == pytest.approx(expect, rel=0.04)
    steps = np.diff(g, axis=1)
    for s in range(1, 8):
        assert np.std(steps[:, s - 1]) == pytest.approx(
            M.step_sigma_db(su, N_CONV[s - 1], N_CONV[s]), rel=0.04)


def test_monte_carlo_copy_ratio():
    """The copy ratio alone (no resistor spread): each code's sigma is copy_sigma/sqrt(2)."""
    mm = mismatch(sigma_unit_rel=0.0, sigma_vt_finger=1.725e-3, sigma_rs_rel=0.002)
    p = ideal(mismatch=mm)
    g = M.sample(p, 20000, seed=2)
    expect = 20 / math.log(10) * M.copy_sigma_rel(mm) / math.sqrt(2)
    assert np.std(g[:, 7]) == pytest.approx(expect, rel=0.04)
    # the steps do not see the copy ratio: k and R_L cancel
    assert np.max(np.abs(np.diff(g, axis=1) - np.diff(g, axis=1).mean(axis=0))) < 1e-9


def test_monte_carlo_is_seeded():
    p = ideal(mismatch=mismatch(sigma_vt_finger=1.7e-3, sigma_rs_rel=0.002))
    assert np.array_equal(M.sample(p, 500, seed=7), M.sample(p, 500, seed=7))
    assert not np.array_equal(M.sample(p, 500, seed=7), M.sample(p, 500, seed=8))


def test_bad_mismatch_fails():
    with pytest.raises(M.ModelError):
        mismatch(sigma_unit_rel=float("nan"))
    with pytest.raises(M.ModelError):
        mismatch(fingers_per_unit=0)
    with pytest.raises(M.ModelError):
        M.sample(ideal(), 100, seed=1)


def test_parameters_round_trip_through_json():
    loop = M.two_pole_loop(1e5, 100.0, 1e6, points=50)
    src = (M.NoiseSource(name="x", kind="d", side="b", white=1e-25, flicker=1e-22, exponent=1.2),)
    p = ideal(loop7=loop, noise=src, mismatch=mismatch(), t2k=tuple(complex(100, -1000) for _ in range(8)))
    q = M.params_from_dict(json.loads(json.dumps(M.params_to_dict(p))))
    assert q == p


# --------------------------------------------------------------------------- bench helpers

def test_mirror_geometry_of_the_schematic():
    """kg_mirror: Mg two units a side, Mc one, each two fingers of 5/2 over its own 0p69 l=158."""
    g = B.mirror_geometry(ROOT / "circuit" / "kg_mirror.spice")
    assert (g["mg_units"], g["fingers"], g["w"], g["l"]) == (2, 2, 5.0, 2.0)
    assert (g["rs_model"], g["rs_l"]) == ("sky130_fd_pr__res_high_po_0p69", 158.0)


def test_degen_geometry_of_the_schematic():
    g = B.degen_geometry(ROOT / "circuit" / "kg_degen.spice")
    assert (g["w"], g["l"]) == (1.41, 2.41)


def test_fit_recovers_white_and_flicker():
    f = np.geomspace(10, 1e5, 41)
    s = 5e-26 + 3e-22 / f ** 1.2
    notes = []
    src = B.fit_source("x", "mf", "a", f, s, notes)
    assert src.white == pytest.approx(5e-26, rel=1e-3)
    assert src.flicker == pytest.approx(3e-22, rel=1e-3)
    assert src.exponent == pytest.approx(1.2, abs=1e-3)
    flat = B.fit_source("r", "d", "a", f, np.full_like(f, 8e-26), notes)
    assert (flat.white, flat.flicker) == (pytest.approx(8e-26), 0.0)


def test_fit_refuses_a_spectrum_it_cannot_follow():
    """A bump at 1 kHz is no white + 1/f^a spectrum."""
    f = np.geomspace(10, 1e5, 41)
    s = 1e-26 + 1e-22 / f + 1e-24 * np.exp(-np.log(f / 1e3) ** 2 / 0.05)
    with pytest.raises(B.BenchError):
        B.fit_source("bump", "d", "a", f, s, [])


def test_device_spectra_keeps_totals_and_resistor_elements():
    """MOS totals (not their parts) and resistor elements (not _thermal/_1overf), by instance."""
    from kedgegain.rawfile import Plot
    f = np.array([10.0, 100.0])
    names = ["frequency", "onoise_spectrum",
             "onoise.m.x1.xnfa_1.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.x1.xnfa_1.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise.m.x1.xnfa_1.msky130_fd_pr__nfet_01v8_lvt.1overf",
             "onoise_r.x1.xrda.x0.rbody", "onoise_r.x1.xrda.x0.rhead",
             "onoise_r.x1.xrda.x0.rbody_thermal", "onoise.m.x2.xother.msky130_fd_pr__nfet_01v8"]
    data = {n: np.array([2.0, 1.0]) for n in names}
    data["frequency"] = f
    plot = Plot(name="noise", title="t", flags="real", variables=names,
                types=["frequency"] + ["voltage"] * (len(names) - 1), data=data)
    sp = B.device_spectra(plot)
    assert sorted(sp) == ["xnfa_1", "xrda"]
    assert np.allclose(sp["xnfa_1"], [4.0, 1.0])        # densities are squared
    assert np.allclose(sp["xrda"], [8.0, 2.0])          # body and head add


def test_montecarlo_steps_from_units():
    """Equal units: each step is 20 log10(n0/n1) exactly; the string is walked from Aa to Ab."""
    from kedgegain import montecarlo as MC
    units = np.ones((3, N_STRING))
    e = MC.step_errors_from_units(units, P_A, P_B)
    for s in range(1, 8):
        assert np.allclose(e[:, s - 1], 20 * math.log10(N_CONV[s - 1] / N_CONV[s]))
    lo, hi = MC.chi_range(30)
    assert (lo, hi) == (pytest.approx(0.7439, abs=1e-3), pytest.approx(1.2556, abs=1e-3))


def test_montecarlo_string_chain(tmp_path):
    from kedgegain import montecarlo as MC
    net = tmp_path / "cells.spice"
    net.write_text(".subckt kg_core VDD VSS\n"
                   "X2 n1 n2 VSS sky130_fd_pr__res_high_po_1p41 l=6.835\n"
                   "X0 Aa n1 VSS sky130_fd_pr__res_high_po_1p41 l=6.835\n"
                   "X7 VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=6.835\n"
                   "X5 n2 Ab VSS sky130_fd_pr__res_high_po_1p41 l=6.835\n.ends kg_core\n")
    assert MC.string_chain(net) == ["x0", "x2", "x5"]
    net.write_text(".subckt kg_core VDD VSS\nX0 Aa n1 VSS sky130_fd_pr__res_high_po_1p41 l=1\n"
                   ".ends kg_core\n")
    with pytest.raises(MC.MonteCarloError):
        MC.string_chain(net)


def test_montecarlo_reads_the_step_sigmas(tmp_path):
    from kedgegain import montecarlo as MC
    csv = tmp_path / "values.csv"
    rows = ["row,where,value,unit,netlist"]
    rows += [f'gain_step_sigma,"tt step={s}.0, sigma of 30 samples",{0.001 * s},dB,schematic'
             for s in range(1, 8)]
    csv.write_text("\n".join(rows) + "\n")
    got = MC.step_sigmas(csv)
    assert got[4] == (pytest.approx(0.004), 30)
    csv.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(MC.MonteCarloError):
        MC.step_sigmas(csv)
