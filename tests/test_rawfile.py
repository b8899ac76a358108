"""Tests of kedgegain.rawfile: real ngspice output, synthetic files, and broken files."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cases import rawgen
from kedgegain import measure
from kedgegain.rawfile import RawFileError, read, require_stop

CASES = Path(__file__).parent / "cases"


def tran_plot(tstop=1e-3, n=400, upper=False):
    t = rawgen.ngspice_like_time(tstop, n)
    names = ["time", "v(g2)", "v(outp)"]
    if upper:
        names = ["time", "V(G2)", "V(OUTP)"]
    data = {names[0]: t, names[1]: np.where(t > tstop / 2, 1.8, 0.0),
            names[2]: rawgen.tone(t, 0.1, 2000.0, dc=0.9)}
    return rawgen.RawPlot(rawgen.PLOT_TRAN, [(names[0], "time"), (names[1], "voltage"),
                                             (names[2], "voltage")], data)


def ac_plot(n=41):
    f = np.logspace(1, 7, n)
    h = 0.5 / (1 + 1j * f / 150e3)
    return rawgen.RawPlot(rawgen.PLOT_AC, [("frequency", "frequency"), ("v(in)", "voltage"),
                                           ("v(out)", "voltage")],
                          {"frequency": f.astype(complex), "v(in)": np.ones(n, complex),
                           "v(out)": h}, complex=True)


# --------------------------------------------------------------------------- real ngspice

def run_ngspice(workdir: Path) -> None:
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the real-format check cannot run")
    deck = CASES / "rc_divider.cir"
    res = subprocess.run([exe, "-b", str(deck)], cwd=workdir, capture_output=True, text=True,
                         timeout=120)
    if res.returncode != 0:
        pytest.fail(f"ngspice failed ({res.returncode}):\n{res.stdout}\n{res.stderr}")


def test_real_ngspice_file(tmp_path):
    """A tiny RC deck run with ngspice -b, written in binary (two plots) and ascii."""
    run_ngspice(tmp_path)
    plots = read(tmp_path / "rc_divider.raw")
    assert [p.name for p in plots] == ["Transient Analysis", "AC Analysis"]
    tran, ac = plots
    assert tran.variables == ["time", "v(in)", "v(out)"]
    assert ac.variables == ["frequency", "v(in)", "v(out)"]
    assert not tran.is_complex and ac.is_complex
    assert ac["v(out)"].dtype == complex and ac["frequency"].dtype == float
    assert ac.points == 121 and ac["frequency"][0] == pytest.approx(10.0)
    assert ac["frequency"][-1] == pytest.approx(1e7)
    # Known answers of the deck: DC gain 0.5 (-6.0206 dB), pole at 150 kHz.
    f = ac["frequency"]
    assert measure.gain_db(f, ac["v(out)"], ac["v(in)"], 100.0) == pytest.approx(-6.0206, abs=0.01)
    assert measure.f3db(f, ac["v(out)"], ac["v(in)"]) == pytest.approx(150e3, rel=0.01)
    # Transient: 6 periods of 0.1 V at 2 kHz through the divider.
    require_stop(tran, 3e-3)
    with pytest.raises(RawFileError, match="short of the stop time"):
        require_stop(tran, 3.1e-3)
    amp = measure.tone_amplitude(tran["time"], tran["v(out)"], 2000.0)
    assert amp == pytest.approx(0.05 / abs(1 + 1j * 2e3 / 150e3), rel=1e-3)
    # A linear circuit: the measurement adds no distortion at the -65 dBc level.
    assert measure.thd_dbc(tran["time"], tran["v(out)"], 2000.0) < -75.0
    # The ascii file of the same transient holds the same numbers (15 significant digits).
    (asc,) = read(tmp_path / "rc_divider_ascii.raw")
    assert asc.variables == tran.variables and asc.points == tran.points
    for name in tran.variables:
        np.testing.assert_allclose(asc[name], tran[name], rtol=1e-13, atol=1e-18)


def test_generator_matches_ngspice_layout(tmp_path):
    """The test generator's files have ngspice's layout: rewriting the plots that ngspice wrote
    gives the same bytes, except the Date and Command lines."""
    run_ngspice(tmp_path)

    def strip(blob: bytes) -> bytes:
        keep = [ln for ln in blob.split(b"\n")
                if not ln.startswith((b"Date:", b"Command:"))]
        return b"\n".join(keep)

    for name, binary in (("rc_divider.raw", True), ("rc_divider_ascii.raw", False)):
        real = (tmp_path / name).read_bytes()
        plots = []
        for p in read(tmp_path / name):
            types = ["frequency" if v == "frequency" else ("time" if v == "time" else "voltage")
                     for v in p.variables]
            data = {v: (p[v].astype(complex) if p.is_complex else p[v]) for v in p.variables}
            plots.append(rawgen.RawPlot(p.name, list(zip(p.variables, types)), data,
                                        complex=p.is_complex, title=p.title))
        mine = b"".join(rawgen.plot_bytes(p, binary) for p in plots)
        assert strip(mine) == strip(real), name


# --------------------------------------------------------------------------- synthetic

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_multi_plot(tmp_path, binary):
    tr, ac = tran_plot(), ac_plot()
    path = rawgen.write_raw(tmp_path / "two.raw", [tr, ac], binary=binary)
    plots = read(path)
    assert [p.name for p in plots] == [rawgen.PLOT_TRAN, rawgen.PLOT_AC]
    a, b = plots
    assert a.scale == "time" and b.scale == "frequency"
    np.testing.assert_allclose(a["v(outp)"], tr.data["v(outp)"], rtol=1e-14)
    np.testing.assert_allclose(b["v(out)"], ac.data["v(out)"], rtol=1e-14)
    assert b["v(out)"].dtype == complex


@pytest.mark.parametrize("binary", [True, False])
def test_names_are_lower_case(tmp_path, binary):
    path = rawgen.write_raw(tmp_path / "u.raw", [tran_plot(upper=True)], binary=binary)
    (p,) = read(path)
    assert p.variables == ["time", "v(g2)", "v(outp)"]
    assert p["V(OUTP)"] is p["v(outp)"]
    with pytest.raises(KeyError, match="v\\(outn\\)"):
        p["v(outn)"]


@pytest.mark.parametrize("cut", [8, 1000, 6000])
def test_truncated_binary_fails(tmp_path, cut):
    path = rawgen.write_raw(tmp_path / "t.raw", [tran_plot()], binary=True)
    blob = path.read_bytes()
    path.write_bytes(blob[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


def test_truncated_binary_second_plot_fails(tmp_path):
    path = rawgen.write_raw(tmp_path / "t.raw", [tran_plot(), ac_plot()], binary=True)
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(RawFileError, match="plot 2: truncated"):
        read(path)


def test_truncated_in_header_fails(tmp_path):
    path = rawgen.write_raw(tmp_path / "t.raw", [tran_plot()], binary=True)
    blob = path.read_bytes()
    path.write_bytes(blob[:blob.index(b"Variables:\n") + 20])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


@pytest.mark.parametrize("lines", [1, 3, 40])
def test_truncated_ascii_fails(tmp_path, lines):
    path = rawgen.write_raw(tmp_path / "t.raw", [tran_plot()], binary=False)
    text = path.read_text().rstrip("\n").split("\n")
    path.write_text("\n".join(text[:-lines]) + "\n")
    with pytest.raises(RawFileError, match="truncated|garbled data"):
        read(path)


def test_truncated_ascii_whole_points_fails(tmp_path):
    """Whole points dropped from the end (the file still ends on a point boundary)."""
    path = rawgen.write_raw(tmp_path / "t.raw", [tran_plot()], binary=False)
    text = path.read_text()
    cut = text.index("\n 390\t")
    path.write_text(text[:cut + 1])
    with pytest.raises(RawFileError, match="truncated.*390 whole points"):
        read(path)


def test_truncated_ascii_first_of_two_plots_fails(tmp_path):
    tr = tran_plot()
    head = rawgen.header(tr, npoints=tr.data["time"].size + 5).encode()
    body = rawgen.plot_bytes(tr, binary=False)
    body = head + body[body.index(b"Values:\n"):]
    path = tmp_path / "t.raw"
    path.write_bytes(body + rawgen.plot_bytes(ac_plot(), binary=False))
    with pytest.raises(RawFileError, match="truncated.*new plot"):
        read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "e.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read(tmp_path / "none.raw")


def test_short_but_well_formed_fails_require_stop(tmp_path):
    """A run that stopped early (timestep too small) at 0.6 ms of 1 ms: the file is complete
    and reads, but require_stop refuses it."""
    short = tran_plot(tstop=0.6e-3, n=240)
    path = rawgen.write_raw(tmp_path / "short.raw", [short])
    (p,) = read(path)
    assert p.points == 241
    with pytest.raises(RawFileError, match="short of the stop time"):
        require_stop(p, 1e-3)
    require_stop(p, 0.6e-3)
    full = read(rawgen.write_raw(tmp_path / "full.raw", [tran_plot(tstop=1e-3)]))[0]
    require_stop(full, 1e-3)


def test_require_stop_refuses_non_transient(tmp_path):
    (p,) = read(rawgen.write_raw(tmp_path / "ac.raw", [ac_plot()]))
    with pytest.raises(RawFileError, match="not a transient"):
        require_stop(p, 1e-3)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
@pytest.mark.parametrize("binary", [True, False])
def test_non_finite_data_fails(tmp_path, bad, binary):
    tr = tran_plot()
    tr.data["v(outp)"] = tr.data["v(outp)"].copy()
    tr.data["v(outp)"][123] = bad
    path = rawgen.write_raw(tmp_path / "n.raw", [tr], binary=binary)
    with pytest.raises(RawFileError, match="NaN or Inf.*v\\(outp\\).*point 123"):
        read(path)


def test_non_finite_complex_fails(tmp_path):
    ac = ac_plot()
    ac.data["v(out)"] = ac.data["v(out)"].copy()
    ac.data["v(out)"][5] = complex(0.1, np.nan)
    with pytest.raises(RawFileError, match="NaN or Inf"):
        read(rawgen.write_raw(tmp_path / "n.raw", [ac]))


@pytest.mark.parametrize("old,new,match", [
    ("No. Points: 401", "No. Points: 4O1", "not an integer"),
    ("No. Variables: 3", "No. Variables: three", "not an integer"),
    ("Flags: real", "Flags: real forward", "flags"),
    ("Plotname: Transient Analysis", "Plotname Transient Analysis", "garbled header"),
    ("Date:", "Dat e:", "garbled header"),
    ("\t1\tv(g2)\tvoltage", "\t2\tv(g2)\tvoltage", "garbled variable"),
    ("\t2\tv(outp)\tvoltage", "\t2\tv(g2)\tvoltage", "appears twice"),
    ("No. Points: 401", "No. Points: 0", "no points"),
    ("Title:", "Tilte:", "garbled header"),
])
@pytest.mark.parametrize("binary", [True, False])
def test_garbled_header_fails(tmp_path, old, new, match, binary):
    tr = tran_plot()
    assert tr.data["time"].size == 401
    blob = rawgen.plot_bytes(tr, binary=binary)
    head_end = blob.index(b"Binary:" if binary else b"Values:")
    head = blob[:head_end].decode()
    assert old in head
    path = tmp_path / "g.raw"
    path.write_bytes(head.replace(old, new, 1).encode() + blob[head_end:])
    with pytest.raises(RawFileError, match=match):
        read(path)


@pytest.mark.parametrize("old,new", [
    ("\t1.800000000000000e+00\n", "\t1.8000000000000x0e+00\n"),   # a letter in a number
    ("\t1.800000000000000e+00\n", "\t1.8 0.0\n"),                 # two values on one line
    ("\n 200\t", "\n 201\t"),                                     # point index out of sequence
])
def test_garbled_ascii_data_fails(tmp_path, old, new):
    blob = rawgen.plot_bytes(tran_plot(), binary=False).decode()
    assert old in blob
    path = tmp_path / "g.raw"
    path.write_text(blob.replace(old, new, 1))
    with pytest.raises(RawFileError, match="garbled data"):
        read(path)


def test_extra_data_after_points_fails(tmp_path):
    """More values than No. Points (a header that undercounts) is refused, ascii and binary."""
    tr = tran_plot()
    for binary in (True, False):
        blob = rawgen.plot_bytes(tr, binary=binary)
        key = b"No. Points: 401"
        path = tmp_path / f"x{binary}.raw"
        path.write_bytes(blob.replace(key, b"No. Points: 400", 1))
        with pytest.raises(RawFileError, match="garbled"):
            read(path)


def test_trailing_garbage_after_binary_plot_fails(tmp_path):
    path = rawgen.write_raw(tmp_path / "t.raw", [tran_plot()], binary=True)
    path.write_bytes(path.read_bytes() + b"junk that is not a header\n")
    with pytest.raises(RawFileError, match="garbled header"):
        read(path)
