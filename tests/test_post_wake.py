"""Tests of the post script's wake command (wake-up from power-down) on synthetic raw files,
written at test time by tests/cases/rawgen.py."""

import math

import numpy as np
import pytest

from cases import rawgen
from test_post import figures, post

VDD = 1.8
EDGE = 10e-6       # the PD falling edge of the synthetic records
TSTOP = 160e-6
OUTP, OUTN = 0.91, 0.90


def wake_plot(outp, outn, tstop=TSTOP, pd=None, npoints=3000):
    """v(pd) falls from VDD to 0 in 5 ns at EDGE (or as `pd(t)` gives); outputs as given."""
    t = rawgen.ngspice_like_time(tstop, npoints)
    t = np.sort(np.r_[t, EDGE, EDGE + 5e-9])
    v_pd = pd(t) if pd is not None else VDD * (1 - np.clip((t - EDGE) / 5e-9, 0, 1))
    data = {"time": t, "v(pd)": v_pd, "v(outp)": outp(t), "v(outn)": outn(t)}
    names = ["time", "v(pd)", "v(outp)", "v(outn)"]
    return rawgen.RawPlot(rawgen.PLOT_TRAN,
                          [(n, "time" if n == "time" else "voltage") for n in names], data)


def settle(final, tau, start=VDD, t0=EDGE):
    """At `start` until t0 (the outputs sit at VDD in power-down), then an exponential to
    `final` with time constant tau."""
    return lambda t: final + (start - final) * np.exp(-np.maximum(t - t0, 0) / tau)


def write(folder, code, outp, outn, **kw):
    rawgen.write_raw(folder / f"wake_{code}.raw", [wake_plot(outp, outn, **kw)])


def wake(folder, *extra, codes=("0", "7")):
    return post(folder, "wake", "--tstop", str(TSTOP), "--vdd", str(VDD), "--codes", *codes,
                *extra)


def split(stdout):
    lines = stdout.strip().splitlines()
    notes = [ln for ln in lines if ln.startswith("#")]
    return figures("\n".join(ln for ln in lines if not ln.startswith("#"))), notes


def failed(res, match):
    assert res.returncode == 1
    assert res.stdout == ""
    assert match in res.stderr


def test_wake_known_times_in_code_order(tmp_path):
    """Each output falls from VDD to its value with tau; it enters +/- 1 mV at
    tau ln((VDD - final) / 1 mV) after the edge. Code 0 has the slower OUTN (3 us), code 7 the
    slower OUTP (2 us): each code's figure is its later output, printed in the order asked."""
    write(tmp_path, 0, settle(OUTP, 1e-6), settle(OUTN, 3e-6))
    write(tmp_path, 7, settle(OUTP, 2e-6), settle(OUTN, 0.5e-6))
    res = wake(tmp_path)
    assert res.returncode == 0, res.stderr
    figs, notes = split(res.stdout)
    t0 = 3 * math.log((VDD - OUTN) / 1e-3)
    t7 = 2 * math.log((VDD - OUTP) / 1e-3)
    assert figs == [("wake_us", pytest.approx(t0, rel=2e-3)),
                    ("wake_us", pytest.approx(t7, rel=2e-3))]
    assert notes[0].startswith("# code 0: PD edge at ")
    assert "settled outp 0.910000 V, outn 0.900000 V" in notes[0]
    res = wake(tmp_path, codes=("7", "0"))
    assert split(res.stdout)[0] == [("wake_us", pytest.approx(t7, rel=2e-3)),
                                    ("wake_us", pytest.approx(t0, rel=2e-3))]


def test_wake_band_is_the_tolerance(tmp_path):
    """--tol 2e-3 reads tau ln((VDD - final) / 2 mV); a factor of 2 in the band moves it."""
    write(tmp_path, 0, settle(OUTP, 4e-6), settle(OUTN, 1e-6))
    res = wake(tmp_path, "--tol", "2e-3", codes=("0",))
    assert res.returncode == 0, res.stderr
    assert split(res.stdout)[0] == [("wake_us", pytest.approx(4 * math.log((VDD - OUTP) / 2e-3),
                                                              rel=2e-3))]


def test_wake_reports_the_last_entry(tmp_path):
    """OUTP settles, then leaves its band from 40 to 45 us: the wake-up ends at 45 us."""
    def outp(t):
        v = settle(OUTP, 1e-6)(t)
        return np.where((t > 40e-6) & (t < 45e-6), OUTP + 0.005, v)
    write(tmp_path, 0, outp, settle(OUTN, 1e-6))
    res = wake(tmp_path, codes=("0",))
    assert res.returncode == 0, res.stderr
    assert split(res.stdout)[0] == [("wake_us", pytest.approx(35.0, abs=0.2))]


def test_wake_settled_value_is_the_run_end_not_a_guess(tmp_path):
    """An output that drifts by 3 mV over the final 10 us has not settled: no figure."""
    def outn(t):
        return settle(OUTN, 1e-6)(t) + np.where(t > 150e-6, 3e-3 * (t - 150e-6) / 10e-6, 0.0)
    write(tmp_path, 0, settle(OUTP, 1e-6), outn)
    failed(wake(tmp_path, codes=("0",)), "v(outn) still moves by 2.9")


def test_wake_no_pd_edge_fails(tmp_path):
    """PD held low through the record (the circuit was never powered down): no edge."""
    write(tmp_path, 0, settle(OUTP, 1e-6), settle(OUTN, 1e-6), pd=lambda t: 0 * t)
    failed(wake(tmp_path, codes=("0",)), "v(pd) must start above 0.9 V")


def test_wake_two_pd_edges_fail(tmp_path):
    """PD falls, rises and falls again: not the record asked for."""
    def pd(t):
        return np.where((t < EDGE) | ((t > 50e-6) & (t < 60e-6)), VDD, 0.0)
    write(tmp_path, 0, settle(OUTP, 1e-6), settle(OUTN, 1e-6), pd=pd)
    failed(wake(tmp_path, codes=("0",)), "crosses 0.9 V 2 time(s) down and 1 time(s) up")


def test_wake_short_run_fails(tmp_path):
    write(tmp_path, 0, settle(OUTP, 1e-6), settle(OUTN, 1e-6), tstop=100e-6)
    failed(wake(tmp_path, codes=("0",)), "short of the stop time")


def test_wake_truncated_file_fails(tmp_path):
    write(tmp_path, 0, settle(OUTP, 1e-6), settle(OUTN, 1e-6))
    path = tmp_path / "wake_0.raw"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    res = wake(tmp_path, codes=("0",))
    assert res.returncode == 1 and res.stdout == ""


def test_wake_missing_node_and_file_fail(tmp_path):
    plot = wake_plot(settle(OUTP, 1e-6), settle(OUTN, 1e-6))
    plot.variables = [v for v in plot.variables if v[0] != "v(outn)"]
    rawgen.write_raw(tmp_path / "wake_0.raw", [plot])
    failed(wake(tmp_path, codes=("0",)), "v(outn)")
    write(tmp_path, 0, settle(OUTP, 1e-6), settle(OUTN, 1e-6))
    failed(wake(tmp_path, codes=("0", "7")), "wake_7.raw")


def test_wake_nan_fails(tmp_path):
    def outp(t):
        v = settle(OUTP, 1e-6)(t)
        v[len(v) // 2] = np.nan
        return v
    write(tmp_path, 0, outp, settle(OUTN, 1e-6))
    res = wake(tmp_path, codes=("0",))
    assert res.returncode == 1 and res.stdout == ""
