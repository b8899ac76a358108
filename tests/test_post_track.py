"""Tests of the post script's track command (a SAR sampler's track time per capacitor, and the
output resistance) on synthetic raw files written by tests/cases/rawgen.py into the bench folder
(tmp_path) under the names benches/track.sp gives them."""

import math

import numpy as np
import pytest

from cases import rawgen
from test_post_more import failed, post, post_command, split

TSTOP = 41.1e-6
VDD = 1.8
T_RST, T_TRK, EDGE = 1.0e-6, 1.1e-6, 5e-9
T_ON = T_TRK + EDGE / 2           # the track gate's crossing of vdd/2
OUTP0, OUTN0 = 1.15, 0.65         # the undisturbed outputs: 0.5 V differential, full scale / 2
HALF_LSB = 1.0 / 1024 / 2         # full scale 1.0 V, 10 bits
E0 = 0.25                         # differential kick at the connect (2 pF beside 2 pF)
TAUS = {"1p": 0.5e-6, "2p": 0.8e-6, "4p": 1.6e-6}
NAMES = ["time", "v(rst1)", "v(trk1)", "v(outp)", "v(outn)", "v(sp1)", "v(sn1)"]


def expected_us(tau, e0=E0, half_lsb=HALF_LSB):
    """vs - true = -e0 exp(-(t - t_on)/tau) enters +/- half_lsb at tau ln(e0 / half_lsb)."""
    return tau * math.log(e0 / half_lsb) * 1e6


def track_plot(tau, e0=E0, tstop=TSTOP, npoints=20000, offset=0.0, swap=None, drop=None,
               outp0=OUTP0, outn0=OUTN0):
    """A sampler's record: reset until T_RST, the track gate at T_TRK (5 ns edges). At t_on
    OUTN drops by 0.325 V and OUTP by 0.325 V + e0, both recover as one exponential, and the
    top plates follow the outputs (an ideal switch), so that
    (sp1 - sn1) - true = -e0 exp(-(t - t_on)/tau) + offset."""
    t = rawgen.ngspice_like_time(tstop, npoints, seed=5)
    rst = VDD * (1 - np.clip((t - T_RST) / EDGE, 0, 1))
    trk = VDD * np.clip((t - T_TRK) / EDGE, 0, 1)
    on = t >= T_ON
    decay = np.where(on, np.exp(-np.maximum(t - T_ON, 0) / tau), 0.0)
    a_n = 0.325                                   # OUTN's common drop
    outp = outp0 - (a_n + e0) * decay + np.where(on, offset, 0.0)
    outn = outn0 - a_n * decay
    data = {"time": t, "v(rst1)": rst, "v(trk1)": trk, "v(outp)": outp, "v(outn)": outn,
            "v(sp1)": np.where(on, outp, 0.0), "v(sn1)": np.where(on, outn, 0.0)}
    for a, b in (swap or []):
        data[a], data[b] = data[b], data[a]
    names = [n for n in NAMES if n != drop]
    return rawgen.RawPlot(rawgen.PLOT_TRAN,
                          [(n, "time" if n == "time" else "voltage") for n in names], data)


def write_rout(folder, zp=200e3, zn=230e3, flip=False):
    """rout_p.raw, rout_n.raw: 1 A injected through the sense source, v(out) = Z (2 pF beside
    R: a small negative phase at 1 kHz)."""
    for side, r in (("p", zp), ("n", zn)):
        z = r / (1 + 2j * math.pi * 1e3 * r * 2e-12)
        vectors = {f"v(out{side})": -z if flip else z, f"i(vinj{side})": 1.0}
        rawgen.write_raw(folder / f"rout_{side}.raw", [rawgen.ac_plot([1e3], vectors)])


def write_all(folder, taus=TAUS, **kw):
    for cap, tau in taus.items():
        rawgen.write_raw(folder / f"track_{cap}.raw", [track_plot(tau, **kw)])
    write_rout(folder)


def track(folder, *extra):
    return post(folder, "track", "--tstop", str(TSTOP), "--vdd", str(VDD), *extra)


# --------------------------------------------------------------------------- known answers

def test_track_known_exponential(tmp_path):
    """Each capacitor's record settles as one exponential: tau ln(0.25 V / 0.488 mV), printed in
    the fixed order 1p 2p 4p, to 0.2 % (a factor of 2 in tau, or a whole LSB as the band,
    moves it by 11 % or more)."""
    write_all(tmp_path)
    res = track(tmp_path)
    assert res.returncode == 0, res.stderr
    figs, notes = split(res.stdout)
    assert [n for n, _ in figs] == ["track_1p_us", "track_2p_us", "track_4p_us", "rout_kohm"]
    for (name, value), tau in zip(figs, TAUS.values()):
        assert value == pytest.approx(expected_us(tau), rel=2e-3), name
    assert figs[1][1] == pytest.approx(4.990, abs=0.01)
    assert any("true 0.500000 V" in n for n in notes)


def test_track_resolution_and_full_scale(tmp_path):
    """--bits 11 halves the band: tau ln 2 longer. With --full-scale 2.0 the 0.5 V drive is
    no longer at half the full scale, which is refused."""
    write_all(tmp_path)
    figs, _ = split(track(tmp_path, "--bits", "11").stdout)
    assert figs[1][1] == pytest.approx(expected_us(0.8e-6, half_lsb=HALF_LSB / 2), rel=2e-3)
    failed(track(tmp_path, "--full-scale", "2.0"), "not within 10% of half the full scale")


def test_track_caps_order_given(tmp_path):
    write_all(tmp_path)
    figs, _ = split(track(tmp_path, "--caps", "4p", "1p").stdout)
    assert [n for n, _ in figs] == ["track_4p_us", "track_1p_us", "rout_kohm"]
    assert figs[0][1] == pytest.approx(expected_us(1.6e-6), rel=2e-3)


@pytest.mark.parametrize("zp, zn", [(200e3, 230e3), (230e3, 200e3)])
def test_rout_picks_the_larger_in_both_orders(tmp_path, zp, zn):
    write_all(tmp_path)
    write_rout(tmp_path, zp, zn)
    res = track(tmp_path)
    figs, notes = split(res.stdout)
    assert dict(figs)["rout_kohm"] == pytest.approx(230.0, rel=1e-3)
    assert any(f"outp {zp / 1e3:.2f} kOhm" in n and f"outn {zn / 1e3:.2f} kOhm" in n
               for n in notes)


def test_track_as_the_bench_runs_it(tmp_path):
    write_all(tmp_path)
    res = post_command(tmp_path.parent, "--dir", str(tmp_path), "track", "--tstop", str(TSTOP),
                       "--vdd", str(VDD))
    assert res.returncode == 0, res.stderr
    figs, _ = split(res.stdout)
    assert dict(figs)["track_2p_us"] == pytest.approx(expected_us(0.8e-6), rel=2e-3)


# --------------------------------------------------------------------------- refusals

def test_swapped_outputs_fail(tmp_path):
    write_all(tmp_path, swap=[("v(outp)", "v(outn)")])
    failed(track(tmp_path), "outputs swapped")


def test_swapped_plates_never_settle(tmp_path):
    write_all(tmp_path, swap=[("v(sp1)", "v(sn1)")])
    failed(track(tmp_path), "never settles")


def test_plate_and_output_swapped_fail(tmp_path):
    """The plates read as the outputs: 0 V differential before the connect."""
    write_all(tmp_path, swap=[("v(sp1)", "v(outp)"), ("v(sn1)", "v(outn)")])
    failed(track(tmp_path), "= 0 V before the sampler connects")


def test_plate_not_reset_fails(tmp_path):
    """OUTN's capacitor left at 0.3 V (its reset never acted): refused, not measured."""
    write_all(tmp_path)
    plot = track_plot(0.8e-6)
    t = plot.data["time"]
    plot.data["v(sn1)"] = np.where(t < T_ON, 0.3, plot.data["v(sn1)"])
    rawgen.write_raw(tmp_path / "track_2p.raw", [plot])
    failed(track(tmp_path), "v(sn1) is 300 mV from VSS")


def test_track_offset_never_settles(tmp_path):
    """A sampled voltage that ends 1 mV (two half LSBs) from the true value has not settled."""
    write_all(tmp_path, offset=1e-3)
    failed(track(tmp_path), "never settles")


def test_track_settling_at_the_end_fails(tmp_path):
    """tau 4 us settles at 25 us, within --hold 20 us of the 41.1 us end."""
    write_all(tmp_path, taus={"1p": 0.5e-6, "2p": 4e-6, "4p": 1.6e-6})
    failed(track(tmp_path, "--hold", "20e-6"), "within --hold")


def test_track_truncated_fails(tmp_path):
    write_all(tmp_path)
    raw = tmp_path / "track_2p.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    failed(track(tmp_path), "track_2p.raw")


def test_track_garbled_fails(tmp_path):
    write_all(tmp_path)
    raw = tmp_path / "track_1p.raw"
    raw.write_bytes(raw.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    res = track(tmp_path)
    assert res.returncode == 1 and res.stdout == ""
    assert "track_1p.raw" in res.stderr


def test_track_short_record_fails(tmp_path):
    write_all(tmp_path, tstop=30e-6, npoints=15000)
    failed(track(tmp_path), "short of the stop time")


@pytest.mark.parametrize("node", ["v(sn1)", "v(trk1)", "v(outn)"])
def test_track_missing_node_fails(tmp_path, node):
    write_all(tmp_path, drop=node)
    failed(track(tmp_path), f"no variable '{node}'")


def test_track_missing_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "track_4p.raw").unlink()
    failed(track(tmp_path), "track_4p.raw: cannot read")


def test_track_nan_fails(tmp_path):
    write_all(tmp_path)
    plot = track_plot(0.8e-6)
    plot.data["v(sp1)"][len(plot.data["time"]) // 2] = np.nan
    rawgen.write_raw(tmp_path / "track_2p.raw", [plot])
    failed(track(tmp_path), "NaN")


def test_track_gate_never_rising_fails(tmp_path):
    write_all(tmp_path)
    plot = track_plot(0.8e-6)
    plot.data["v(trk1)"] = np.zeros_like(plot.data["time"])
    rawgen.write_raw(tmp_path / "track_2p.raw", [plot])
    failed(track(tmp_path), "never rises")


def test_reset_overlapping_track_fails(tmp_path):
    write_all(tmp_path)
    plot = track_plot(0.8e-6)
    plot.data["v(rst1)"] = np.full_like(plot.data["time"], VDD)
    rawgen.write_raw(tmp_path / "track_2p.raw", [plot])
    failed(track(tmp_path), "still high")


def test_rout_flipped_injection_fails(tmp_path):
    write_all(tmp_path)
    write_rout(tmp_path, flip=True)
    failed(track(tmp_path), "flipped")


def test_rout_missing_node_fails(tmp_path):
    write_all(tmp_path)
    rawgen.write_raw(tmp_path / "rout_n.raw",
                     [rawgen.ac_plot([1e3], {"v(outp)": 2e5, "i(vinjn)": 1.0})])
    failed(track(tmp_path), "no variable 'v(outn)'")


def test_rout_wrong_frequency_fails(tmp_path):
    write_all(tmp_path)
    failed(track(tmp_path, "--f-rout", "2000"), "outside the sweep")


def test_track_bad_caps_fail(tmp_path):
    write_all(tmp_path)
    failed(track(tmp_path, "--caps", "2p", "2p"), "repeats")
    failed(track(tmp_path, "--caps", "2pF"), "capacitances in pF")
