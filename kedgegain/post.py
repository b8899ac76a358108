"""Post-processing of kedgegain benches: reads the raw files a bench wrote, prints figures.

    python3 -m kedgegain.post thd  RAW --f0 2000 --tstop T [--nodes outp outn]
    python3 -m kedgegain.post func RAW --f0 2000 --tstop T --vin-amp A --vdd V
    python3 -m kedgegain.post gain [--codes 0 1 2 3 4 5 6 7] [--f0 2000]
    python3 -m kedgegain.post step [--f0 2000]
    python3 -m kedgegain.post bw
    python3 -m kedgegain.post loop --levels 0.165 0.32 0.475 [--codes 0 .. 7] [--rep-levels L ..]
                                   [--t2k]
    python3 -m kedgegain.post startup --ramp 10e-6 --tstop 300e-6 [--tol 0.01]
    python3 -m kedgegain.post wake --tstop 160e-6 --vdd V [--codes 0 7] [--tol 1e-3] [--final 10e-6]
    python3 -m kedgegain.post testpass RAW --f0 2000 --tstop T --vin-amp A --vdd V --tck P
                                   --settle S [--settle-tol 1e-3]
    python3 -m kedgegain.post wakegain --tstop T --vdd V --wakes N [--codes 0 .. 7] [--f0 2000]
                                   [--delay 50e-6] [--window 50e-6] [--settled-after 400e-6]
                                   [--min-swing 0.01] [--gain-tol 1.0]
    python3 -m kedgegain.post track --tstop T --vdd V [--caps 1p 2p 4p] [--full-scale 1.0]
                                   [--bits 10] [--f-rout 1000]

Each figure is printed as 'name = number' (plain decimal, no unit), one a line; lines that start
with '#' are readable notes, not figures. Any error (unreadable or short raw file, missing node,
code order, NaN, too few periods, a figure that cannot be measured) prints a message on stderr
and exits with status 1, so no figure is printed from a broken run. gain, step, bw, loop,
startup, wake, wakegain and track read fixed file names from the current directory, where the
bench wrote them, or from the folder given before the subcommand with --dir (signoff passes
$SIGNOFF_DIR); thd, func and testpass read RAW there too when it is a relative name.

thd:  for each transient plot in RAW (one a code, e.g. written with appendwrite), in file order:
      thd_dbc of v(p) - v(n) over the whole periods after the first `--skip` of the record.
func: one transient in which the G pins step through codes 0..7. For each code window (from
      the G pins, threshold vdd/2), the first `--skip` of the window is settling; over the whole
      periods of the rest,
          gain_db(c) = 20 log10( A_out / A_in ),  A = fundamental amplitude of
                       v(outp) - v(outn) and v(inp) - v(inn),
      and  gain_err_db = gain_db(c) - (-2 + 2c)  is printed for c = 0..7, then once
          out_dc_v = (1 / T) * integral of (v(outp) + v(outn)) / 2 dt  over the whole run.
      The measured input amplitude must be within 10 % of --vin-amp (a factor-2 slip between
      peak and peak-to-peak, or a wrong node, stops the run), and the output must be in phase
      with the input (OUTP - OUTN = +G (INP - INN)).
gain: gain_<c>.raw for each code c, an AC plot with v(outp) v(outn) v(inp) v(inn). For each
      code, in the order given:
          gain_db     = 20 log10 | (v(outp) - v(outn)) / (v(inp) - v(inn)) |  at f0
          gain_err_db = gain_db - (-2 + 2c)
      The phase of the ratio at f0 must be within 90 deg of 0 (not a flipped output).
step: step_hi.raw and step_lo.raw, AC plots with hd (differential output) and hi (differential
      input): step_err_db = G_hi - G_lo - 2, G = 20 log10 |hd / hi| at f0, signed. Each phase
      must be within 90 deg of 0, as in gain.
bw:   bw.raw, an AC sweep with hd (differential gain): bw_khz, the -3 dB frequency against the
      gain at the lowest frequency (measure.f3db), in kHz; gain_lf_db, 20 log10 |hd| there.
loop: loop_<lp>_<md>_<level>_<c>.raw for lp in boost, acasc; md in dm, cm; each --levels entry
      exactly as written (the bench's string of the number, e.g. 0.32) and each code. Each holds
      t, the return ratio T(f). For lp, level, code, md in that order: a note line
      '# <lp> <md> vip=<level> code <c>: pm ... deg at ... Hz' (with |T| at 2 kHz under --t2k),
      then pm_deg (boost) or acasc_pm_deg (acasc) = measure.phase_margin. Then, for each
      --rep-levels entry, loop_rep_<level>.raw (the single common-mode replica loop): a note
      line and rep_pm_deg.
startup: startup_op.raw (operating point: v(outp) v(outn), the intended values) and startup.raw
      (transient to --tstop: v(vdd) v(outp) v(outn)). For each output, the time it last enters
      its intended value +/- --tol (measure.settle_time); t_on_us = (the later of the two)
      - --ramp, in us, floored at 0. An output outside its band at the end of the record is an
      error (the bias settled in a wrong state). A note line gives the final values against
      the intended ones.
wake: wake_<c>.raw for each --codes entry, a transient to --tstop with v(pd) v(outp) v(outn):
      the circuit powered down, then PD falls (and the reference starts) once. The PD edge is
      the one time v(pd) falls through vdd/2 (it must start above, end below, and cross once).
      Each output's settled value is its mean over the record's final --final seconds, in
      which it must move by no more than --tol (else it has not settled: an error); the time
      it last enters settled +/- --tol is measure.settle_time's. Per code, in the order given:
      wake_us = (the later of the two outputs) - (the PD edge), in us, floored at 0, after a
      note line with the edge, the settled values and each output's time.
testpass: one transient in test mode: the sequencer's netlist drives TSEL and the G pins, the
      tone is on TIN. TSEL (threshold vdd/2) must be low at the record's start and, once it
      rises, stay high to the end: the pass starts there. From that point the G pins must
      step through codes 0..7 (measure.code_windows), each window one TCK period (--tck,
      within 1 %), and STROBE must be high in code 0's window and low in the others' (away
      from the edges by --settle). In each window the first --settle seconds are the code step's settling;
      over the whole periods of the tone in the rest (the last N = floor((window - settle)
      f0) periods before the next step),
          gain_db(c) = 20 log10( A_out / A_in ),  A = fundamental amplitude of
                       v(outp) - v(outn) and v(tin) - v(inn),
      and  gain_err_db = gain_db(c) - (-2 + 2c)  is printed for c = 0..7. The input
      amplitude and the output's phase are checked as in func. Settling, measured and
      checked: a least-squares fit of DC and harmonics 1..--nharm of f0 over those periods,
      extended back to the window's start; the code step has settled at the first time point
      after the last one where |v_out - fit| exceeds --settle-tol times the fitted
      fundamental amplitude. A note line gives it for each code; a settling time longer than
      --settle, or an output still outside the band at the period's end, is an error (the
      reading would include it). The reading and the fit leave out the window's stop, the
      first time point of the next code.
wakegain: wakegain_<c>.raw for each code c, one transient to --tstop with v(pd), the G pins,
      v(inp) v(inn) v(outp) v(outn), a tone of --f0 on the input. The record starts powered
      down (PD above vdd/2) and ends awake; the wake-ups are PD's falling crossings of vdd/2
      (linearly interpolated), and there must be exactly --wakes of them. The G pins must hold
      code c through the record (threshold vdd/2). Each fit window is --window long and is
      resampled on a uniform grid (linear interpolation; ngspice's uneven steps weight no part
      of it more); over it, by least squares,
          v(outp) - v(outn) = g * (v(inp) - v(inn)) + offset.
      For wake-up k (PD falling at t_k), g_wake(k) is the fit over the window from
      t_k + --delay; PD must stay low to that window's end. g_settled(k) is the same fit over
      a window a whole number of tone periods later (so at the same phase of the tone: a fit
      over part of a period reads the output's small phase lag as a gain change, a different
      one at each phase), the first such one that starts at least --settled-after after the
      last wake-up; it must end inside the record. Per code, in the order given,
          wake_gain_err_db = max over k of | 20 log10( g_wake(k) / g_settled(k) ) |
      with a note line for each wake-up (edge time and tone phase, both windows, both gains,
      the input's swing and the error) and one with the settled gains at the wake-ups'
      phases. Refused: a window with fewer than WAKE_MIN_POINTS time points, an input whose
      swing (max - min) in a window is under --min-swing volts, g <= 0 (the output not in
      phase with the input), and a settled gain more than --gain-tol dB from the code's
      nominal -2 + 2c dB (a wrong node, input and output swapped, or another code run).
track: a SAR ADC's sampler on each output, reset to VSS and then switched on for the track
      phase. track_<cap>.raw for each --caps entry, in the order given (the bench's sampling
      capacitors, default 1p 2p 4p): one transient to --tstop with v(rst1) and v(trk1) (the
      reset and track gates of the sampler unit read), v(outp), v(outn), and v(sp1), v(sn1)
      (that unit's capacitor top plates on OUTP and OUTN). With vd = v(outp) - v(outn) and
      vs = v(sp1) - v(sn1):
          t_on  = the time v(trk1) rises through vdd/2 (low at the record's start, one rising
                  crossing, high at its end); v(rst1) must be high at the start and below
                  vdd/2 from t_on - --gap on (the reset is off before the track gate opens)
          true  = mean of vd over [t_on - --pre, t_on - --gap], the undisturbed output
          LSB   = --full-scale / 2^--bits   (full scale: the differential output's whole range)
          t_s   = measure.settle_time(vs from t_on on, true, LSB / 2)
      and  track_<cap>_us = (t_s - t_on) in us  is printed for each cap. Refused: vd moving by
      more than LSB / 4 (peak to peak) in the window before t_on (not steady), a true value
      outside half the full scale +/- 10 % (the bench drives the top of the range: a swapped
      node, a wrong sign or another code), a top plate more than --reset-tol from VSS in that
      window (not reset, or a node swapped), vs outside the band at the record's end (never
      settles), or settling within --hold of the record's end (the record does not show vs
      staying there). A note line gives true, LSB / 2 and each output's lowest point.
      Then rout_p.raw and rout_n.raw, AC plots of a current injected into OUTP (OUTN) through
      a 0 V sense source: v(outp) and i(vinjp) (v(outn), i(vinjn)). For each output,
          Z = v(out) / i(inj)  at --f-rout,  |Z| = 10^(gain_db / 20) (measure.gain_db),
      whose phase must be within 90 deg of 0 (a passive output: a flipped injection or sense
      source stops the run); a note line gives both, and  rout_kohm = max(|Z_p|, |Z_n|) / 1e3
      (measure.worst) is printed once.
"""

from __future__ import annotations

import argparse
import math
import os
import sys

import numpy as np
from scipy.integrate import trapezoid

from . import measure, rawfile

VIN_TOLERANCE = 0.10       # relative; input amplitude check in `func`
MIN_PERIODS = 2            # whole periods left after the settling skip
MAX_PHASE_DEG = 90.0       # |phase| of an AC gain beyond which the output is taken as flipped
LOOPS = ("boost", "acasc")
MODES = ("dm", "cm")
LOOP_FIGURE = {"boost": "pm_deg", "acasc": "acasc_pm_deg"}
T2K_HZ = 2000.0            # frequency of the loop gain shown under --t2k


def _node(plot: rawfile.Plot, node: str) -> np.ndarray:
    name = node.strip().lower()
    if not name.startswith(("v(", "i(")):
        name = f"v({name})"
    return np.real(plot[name])


def _signal(plot: rawfile.Plot, nodes: list[str]) -> np.ndarray:
    if len(nodes) == 1:
        return _node(plot, nodes[0])
    if len(nodes) == 2:
        return _node(plot, nodes[0]) - _node(plot, nodes[1])
    raise measure.MeasureError(f"give one node or a pair, not {len(nodes)}")


def _vector(plot: rawfile.Plot, name: str, path: str) -> np.ndarray:
    """A vector as stored (complex in an AC plot); a missing one is an error naming the file."""
    try:
        return plot[name]
    except KeyError as exc:
        raise rawfile.RawFileError(f"{path}: {exc.args[0]}") from None


def _one_plot(path: str, scale: str | None) -> rawfile.Plot:
    """The only plot of a raw file; `scale` ('frequency', 'time') if it must have that scale."""
    plots = rawfile.read(path)
    if len(plots) != 1:
        raise rawfile.RawFileError(f"{path}: expected one plot, found {len(plots)}")
    plot = plots[0]
    if scale is not None and plot.scale != scale:
        raise rawfile.RawFileError(f"{path}: plot '{plot.name}' has the scale '{plot.scale}', "
                                   f"not '{scale}'")
    return plot


def _ac_gain(path: str, out: list[str], inp: list[str], f0: float) -> float:
    """Gain in dB at f0 of out[0] - out[1] over inp[0] - inp[1] (or single vectors) in the
    AC plot of `path`; its phase there must be within MAX_PHASE_DEG of 0."""
    plot = _one_plot(path, "frequency")
    freq = np.real(plot["frequency"])

    def diff(names):
        v = _vector(plot, names[0], path)
        return v - _vector(plot, names[1], path) if len(names) == 2 else v

    vout, vin = diff(out), diff(inp)
    try:
        phase = measure.gain_phase_deg(freq, vout, vin, f0)
        gain = measure.gain_db(freq, vout, vin, f0)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"{path}: {exc}") from None
    if abs(phase) > MAX_PHASE_DEG:
        raise measure.MeasureError(
            f"{path}: the output is not in phase with the input at {f0:g} Hz (phase "
            f"{phase:.1f} deg): outputs swapped, or an inverting path")
    return gain


def _hz(f: float) -> str:
    """A frequency to 3 significant digits in Hz, kHz, MHz or GHz."""
    f = float(f"{f:.3g}")
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if f >= scale:
            return f"{f / scale:.3g} {unit}"
    return f"{f:.3g} Hz"


def _transients(path: str, tstop: float) -> list[rawfile.Plot]:
    plots = [p for p in rawfile.read(path) if p.scale == "time"]
    if not plots:
        raise rawfile.RawFileError(f"{path}: holds no transient plot")
    for p in plots:
        rawfile.require_stop(p, tstop)
    return plots


def _tone_gain_db(code, t, vin, vout, f0, vin_amp) -> float:
    """One code window's gain, 20 log10(A_out / A_in) of the tone's fundamental; the input's
    amplitude must be within VIN_TOLERANCE of vin_amp and the output in phase with it."""
    p_in = measure.tone_phasor(t, vin, f0)
    p_out = measure.tone_phasor(t, vout, f0)
    a_in, a_out = abs(p_in), abs(p_out)
    if abs(a_in - vin_amp) > VIN_TOLERANCE * vin_amp:
        raise measure.MeasureError(
            f"code {code}: input amplitude {a_in:.6g} V differs from --vin-amp "
            f"{vin_amp:.6g} V by more than {VIN_TOLERANCE:.0%}")
    if a_out == 0 or (p_out / p_in).real <= 0:
        raise measure.MeasureError(f"code {code}: the output is not in phase with the "
                                   f"input (outputs swapped, or no output)")
    return 20.0 * math.log10(a_out / a_in)


def _after(t: np.ndarray, start: float, stop: float, skip: float):
    """Index range of the part of [start, stop] after its first `skip` fraction."""
    t_from = start + skip * (stop - start)
    i0 = int(np.searchsorted(t, t_from, side="left"))
    i1 = int(np.searchsorted(t, stop, side="right"))
    return i0, i1


def _emit(out: list[str], name: str, value: float) -> None:
    """Queue one figure; nothing is printed until every figure of the run is in hand."""
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    out.append(f"{name} = {value:.6f}")


def _note(out: list[str], text: str) -> None:
    """Queue one readable line; it starts with '#' so it is never read as a figure."""
    out.append("# " + " ".join(text.split()))


def cmd_thd(args, out: list[str]) -> None:
    for plot in _transients(args.raw, args.tstop):
        t = np.real(plot["time"])
        v = _signal(plot, args.nodes)
        i0, i1 = _after(t, t[0], t[-1], args.skip)
        _emit(out, "thd_dbc", measure.thd_dbc(t[i0:i1], v[i0:i1], args.f0, nharm=args.nharm))


def cmd_func(args, out: list[str]) -> None:
    plots = _transients(args.raw, args.tstop)
    if len(plots) != 1:
        raise rawfile.RawFileError(f"{args.raw}: expected one transient, found {len(plots)}")
    plot = plots[0]
    t = np.real(plot["time"])
    g = {f"g{b}": _node(plot, n) for b, n in zip((2, 1, 0), args.g_nodes)}
    vin = _signal(plot, args.in_nodes)
    vout = _signal(plot, args.out_nodes)
    vcm = 0.5 * (_node(plot, args.out_nodes[0]) + _node(plot, args.out_nodes[1]))
    min_window = MIN_PERIODS / (args.f0 * (1.0 - args.skip))
    windows = measure.code_windows(t, g, args.vdd, expected=range(8), min_window=min_window)
    gains = []
    for w in windows:
        i0, i1 = _after(t, w.start, w.stop, args.skip)
        gains.append(_tone_gain_db(w.code, t[i0:i1], vin[i0:i1], vout[i0:i1], args.f0,
                                   args.vin_amp))
    for err in measure.gain_errors(gains):
        _emit(out, "gain_err_db", float(err))
    vcm = measure._array("output common mode", vcm)
    _emit(out, "out_dc_v", float(trapezoid(vcm, t) / (t[-1] - t[0])))


def cmd_gain(args, out: list[str]) -> None:
    for c in args.codes:
        g = _ac_gain(f"gain_{c}.raw", ["v(outp)", "v(outn)"], ["v(inp)", "v(inn)"], args.f0)
        _emit(out, "gain_db", g)
        _emit(out, "gain_err_db", g - (-2.0 + 2.0 * c))


def cmd_step(args, out: list[str]) -> None:
    g_hi = _ac_gain("step_hi.raw", ["hd"], ["hi"], args.f0)
    g_lo = _ac_gain("step_lo.raw", ["hd"], ["hi"], args.f0)
    _emit(out, "step_err_db", float(measure.step_errors([g_lo, g_hi])[0]))


def cmd_bw(args, out: list[str]) -> None:
    plot = _one_plot("bw.raw", "frequency")
    freq = np.real(plot["frequency"])
    hd = _vector(plot, "hd", "bw.raw")
    _emit(out, "bw_khz", measure.f3db(freq, hd) / 1e3)
    _emit(out, "gain_lf_db", measure.gain_db(freq, hd, 1.0, freq[0]))


def _margin(path: str, t2k: bool):
    """Phase margin, unity-gain frequency and (if asked) |T| at T2K_HZ in dB of one loop file."""
    plot = _one_plot(path, "frequency")
    freq = np.real(plot["frequency"])
    t = _vector(plot, "t", path)
    try:
        pm, fu = measure.phase_margin(freq, t)
        return pm, fu, (measure.gain_db(freq, t, 1.0, T2K_HZ) if t2k else None)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"{path}: {exc}") from None


def cmd_loop(args, out: list[str]) -> None:
    for lp in LOOPS:
        for level in args.levels:
            for c in args.codes:
                for md in MODES:
                    pm, fu, t2k = _margin(f"loop_{lp}_{md}_{level}_{c}.raw", args.t2k)
                    text = f"{lp} {md} vip={level} code {c}: pm {pm:.1f} deg at {_hz(fu)}"
                    if t2k is not None:
                        text += f", T({_hz(T2K_HZ)}) {t2k:.1f} dB"
                    _note(out, text)
                    _emit(out, LOOP_FIGURE[lp], pm)
    for level in args.rep_levels:
        pm, fu, _ = _margin(f"loop_rep_{level}.raw", False)
        _note(out, f"rep vip={level}: pm {pm:.1f} deg at {_hz(fu)}")
        _emit(out, "rep_pm_deg", pm)


def cmd_startup(args, out: list[str]) -> None:
    op = _one_plot("startup_op.raw", None)
    if op.points != 1:
        raise rawfile.RawFileError(f"startup_op.raw: expected one operating point, found "
                                   f"{op.points} points")
    plots = _transients("startup.raw", args.tstop)
    if len(plots) != 1:
        raise rawfile.RawFileError(f"startup.raw: expected one transient, found {len(plots)}")
    plot = plots[0]
    t = np.real(plot["time"])
    vdd = np.real(_vector(plot, "v(vdd)", "startup.raw"))
    final, intended, entries = {}, {}, {}
    for node in ("outp", "outn"):
        v = np.real(_vector(plot, f"v({node})", "startup.raw"))
        v_op = _vector(op, f"v({node})", "startup_op.raw")
        intended[node] = float(measure._array(f"intended v({node})", v_op)[0])
        final[node] = float(v[-1])
        if not abs(final[node] - intended[node]) <= args.tol:
            raise measure.MeasureError(
                f"v({node}) ends at {final[node]:.6f} V, outside {intended[node]:.6f} "
                f"+/- {args.tol:g} V: the bias settled in a wrong state, or not yet")
        entries[node] = measure.settle_time(t, v, intended[node], args.tol)
    _note(out, f"final outp {final['outp']:.6f} V / outn {final['outn']:.6f} V vs intended "
               f"{intended['outp']:.6f} V / {intended['outn']:.6f} V "
               f"(vdd {float(vdd[-1]):.4f} V at {t[-1] * 1e6:g} us)")
    t_on = max(entries.values()) - args.ramp
    _emit(out, "t_on_us", max(t_on, 0.0) * 1e6)


def _crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[list[float], list[float]]:
    """Times where v crosses `level` (linear interpolation between the two points around each
    crossing): (falling, rising). A point at the level counts as below it."""
    high = v > level
    falls, rises = [], []
    for i in np.flatnonzero(high[1:] != high[:-1]):
        t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
        tc = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)
        (falls if high[i] else rises).append(tc)
    return falls, rises


def _one_edge(t: np.ndarray, v: np.ndarray, level: float, what: str, falling: bool) -> float:
    """The one time at which v falls (or rises) through `level`, from _crossings: v must start
    on the other side, end on this one and cross exactly once, or the record is not the one
    asked for."""
    above = v > level
    falls, rises = _crossings(t, v, level)
    if falling and (not above[0] or above[-1]):
        raise measure.MeasureError(f"{what} must start above {level:.4g} V and end below it "
                                   f"(it starts at {v[0]:.4g} V and ends at {v[-1]:.4g} V)")
    if not falling and above[0]:
        raise measure.MeasureError(f"{what} is high at the record's start")
    if not falling and not above[-1]:
        raise measure.MeasureError(f"{what} never rises (or falls again) before the end")
    if len(falls if falling else rises) != 1 or len(rises if falling else falls) != 0:
        raise measure.MeasureError(f"{what} crosses {level:.4g} V {len(falls)} time(s) down and "
                                   f"{len(rises)} time(s) up: expected one "
                                   f"{'falling' if falling else 'rising'} edge")
    return (falls if falling else rises)[0]


def cmd_wake(args, out: list[str]) -> None:
    for c in args.codes:
        path = f"wake_{c}.raw"
        plots = _transients(path, args.tstop)
        if len(plots) != 1:
            raise rawfile.RawFileError(f"{path}: expected one transient, found {len(plots)}")
        plot = plots[0]
        t = np.real(plot["time"])
        pd = np.real(_vector(plot, "v(pd)", path))
        t_edge = _one_edge(t, pd, args.vdd / 2.0, f"{path}: v(pd)", falling=True)
        if not t[-1] - args.final > t_edge:
            raise measure.MeasureError(f"{path}: the final {args.final:g} s of the record start "
                                       f"before the PD edge at {t_edge:g} s")
        fin = t >= t[-1] - args.final
        settled, entry = {}, {}
        for node in ("outp", "outn"):
            v = np.real(_vector(plot, f"v({node})", path))
            v = measure._array(f"v({node})", v)
            spread = float(np.ptp(v[fin]))
            if spread > args.tol:
                raise measure.MeasureError(
                    f"{path}: v({node}) still moves by {spread * 1e3:.3f} mV over the final "
                    f"{args.final * 1e6:g} us: it has not settled by the end of the run")
            settled[node] = float(np.mean(v[fin]))
            entry[node] = measure.settle_time(t, v, settled[node], args.tol)
        t_wake = max(max(entry.values()) - t_edge, 0.0)
        _note(out, f"code {c}: PD edge at {t_edge * 1e6:.3f} us; settled outp "
                   f"{settled['outp']:.6f} V, outn {settled['outn']:.6f} V (last "
                   f"{args.final * 1e6:g} us); within {args.tol * 1e3:g} mV from "
                   f"{(entry['outp'] - t_edge) * 1e6:.2f} / {(entry['outn'] - t_edge) * 1e6:.2f} us")
        _emit(out, "wake_us", t_wake * 1e6)


TCK_TOLERANCE = 0.01       # relative; each code window of `testpass` lasts one TCK period


def _settling(t: np.ndarray, v: np.ndarray, t_start: float, t_fit: float, f0: float,
              nharm: int, tol: float) -> tuple[float, float]:
    """Settling of one code step: (time from t_start, fitted fundamental amplitude).

    v is fitted over t >= t_fit by least squares to  a0 + sum_{k=1..nharm} (a_k cos + b_k sin)
    (2 pi k f0 t); the fit is extended back over t >= t_start. Settled: the first time point
    after the last one where |v - fit| > tol * sqrt(a_1^2 + b_1^2); t_start if none; infinite
    if v is outside that band at its last point.
    """
    w = t >= t_start
    tw, vw = t[w], v[w]

    def basis(x):
        cols = [np.ones_like(x)]
        for k in range(1, nharm + 1):
            cols += [np.cos(2 * np.pi * k * f0 * x), np.sin(2 * np.pi * k * f0 * x)]
        return np.column_stack(cols)

    fit = tw >= t_fit
    if int(np.count_nonzero(fit)) < 4 * (2 * nharm + 1):
        raise measure.MeasureError(f"too few time points ({int(np.count_nonzero(fit))}) to fit "
                                   f"{nharm} harmonics of the tone")
    coef, *_ = np.linalg.lstsq(basis(tw[fit]), vw[fit], rcond=None)
    amp = float(math.hypot(coef[1], coef[2]))
    if not amp > 0:
        raise measure.MeasureError("no tone at the output")
    over = np.flatnonzero(np.abs(vw - basis(tw) @ coef) > tol * amp)
    if over.size == 0:
        return 0.0, amp
    i = int(over[-1])
    if i == len(tw) - 1:
        return math.inf, amp                 # still outside the band at the window's end
    return float(tw[i + 1] - t_start), amp


def cmd_testpass(args, out: list[str]) -> None:
    for name in ("tck", "settle", "settle_tol"):
        measure._scalar(name, getattr(args, name))
    if args.nharm < 1:
        raise measure.MeasureError(f"--nharm must be at least 1, got {args.nharm}")
    plots = _transients(args.raw, args.tstop)
    if len(plots) != 1:
        raise rawfile.RawFileError(f"{args.raw}: expected one transient, found {len(plots)}")
    plot = plots[0]
    t = measure._array("time", np.real(plot["time"]))
    half = args.vdd / 2.0
    tsel = measure._array("tsel", _node(plot, args.tsel_node))
    strobe = measure._array("strobe", _node(plot, args.strobe_node))
    high = np.flatnonzero(tsel > half)
    if tsel[0] > half:
        raise measure.MeasureError("TSEL is high at the record's start: no normal mode before "
                                   "the pass")
    if high.size == 0:
        raise measure.MeasureError("TSEL never rises: no test pass in the record")
    i0 = int(high[0])
    if not np.all(tsel[i0:] > half):
        raise measure.MeasureError(f"TSEL falls during the pass (it rose at {t[i0]:.6g} s)")
    _note(out, f"pass starts at {t[i0] * 1e3:.6g} ms (TSEL rises)")
    tp = t[i0:]
    g = {f"g{b}": _node(plot, n)[i0:] for b, n in zip((2, 1, 0), args.g_nodes)}
    vin = _signal(plot, args.in_nodes)[i0:]
    vout = _signal(plot, args.out_nodes)[i0:]
    strobe = strobe[i0:]
    min_window = args.settle + MIN_PERIODS / args.f0
    windows = measure.code_windows(tp, g, args.vdd, expected=range(8), min_window=min_window)
    gains = []
    for w in windows:
        if abs(w.duration - args.tck) > TCK_TOLERANCE * args.tck:
            raise measure.MeasureError(
                f"code {w.code} lasts {w.duration:.6g} s, not one TCK period ({args.tck:.6g} s)")
        # the reading: from the end of the skip up to the window's stop, which is the first
        # time point of the next code and is left out
        i0w = int(np.searchsorted(tp, w.start + args.settle, side="left"))
        i1w = int(np.searchsorted(tp, w.stop, side="left"))
        # STROBE away from both edges of the period (it moves with G at each edge)
        s_read = strobe[i0w:int(np.searchsorted(tp, w.stop - args.settle, side="left"))]
        if w.code == 0 and not np.all(s_read > half):
            raise measure.MeasureError("STROBE is not high through code 0's period")
        if w.code != 0 and not np.all(s_read < half):
            raise measure.MeasureError(f"STROBE is high in code {w.code}'s period")
        gain_db = _tone_gain_db(w.code, tp[i0w:i1w], vin[i0w:i1w], vout[i0w:i1w], args.f0,
                                args.vin_amp)
        # the periods tone_phasor read: the last whole ones before the window's end
        span = float(tp[i1w - 1] - tp[i0w])
        n = int(math.floor(span * args.f0 * (1.0 + 1e-9)))
        t_fit = float(tp[i1w - 1]) - n / args.f0
        sel = slice(0, i1w)
        t_set, _ = _settling(tp[sel], vout[sel], w.start, t_fit, args.f0, args.nharm,
                             args.settle_tol)
        if math.isinf(t_set):
            raise measure.MeasureError(
                f"code {w.code}: the step does not settle to {args.settle_tol:.2%} of the tone "
                f"within its period: the reading after the {args.settle * 1e6:.3g} us skipped "
                f"holds the settling")
        _note(out, f"code {w.code}: {w.duration * 1e3:.6g} ms from {w.start * 1e3:.6g} ms; "
                   f"settles to {args.settle_tol:.2%} of the tone in {t_set * 1e6:.3g} us "
                   f"(skipped {args.settle * 1e6:.3g} us); {n} periods read")
        if t_set > args.settle:
            raise measure.MeasureError(
                f"code {w.code}: the step settles in {t_set * 1e6:.3g} us, after the "
                f"{args.settle * 1e6:.3g} us skipped before the reading")
        gains.append(gain_db)
    for err in measure.gain_errors(gains):
        _emit(out, "gain_err_db", float(err))


WAKE_MIN_POINTS = 20       # time points of the raw file that each wakegain fit window must hold
WAKE_GRID = 501            # uniform points each wakegain fit window is resampled on


def _line_fit(t: np.ndarray, vin: np.ndarray, vout: np.ndarray, start: float,
              length: float) -> tuple[float, float, float]:
    """Least-squares fit vout = g * vin + offset over [start, start + length], resampled on
    WAKE_GRID uniform points: (g, swing of vin there (max - min), rms residual)."""
    stop = start + length
    if start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"the window {start * 1e6:.6g} .. {stop * 1e6:.6g} us is "
                                   f"outside the record ({t[0] * 1e6:.6g} .. "
                                   f"{t[-1] * 1e6:.6g} us)")
    n = int(np.count_nonzero((t >= start) & (t <= stop)))
    if n < WAKE_MIN_POINTS:
        raise measure.MeasureError(f"the window {start * 1e6:.6g} .. {stop * 1e6:.6g} us holds "
                                   f"{n} time points, fewer than {WAKE_MIN_POINTS}")
    tg = np.linspace(start, stop, WAKE_GRID)
    x = np.interp(tg, t, vin)
    y = np.interp(tg, t, vout)
    basis = np.column_stack([x, np.ones_like(x)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    resid = y - basis @ coef
    return float(coef[0]), float(x.max() - x.min()), float(np.sqrt(np.mean(resid ** 2)))


def cmd_wakegain(args, out: list[str]) -> None:
    for name in ("delay", "window", "settled_after", "min_swing", "gain_tol"):
        measure._scalar(name, getattr(args, name))
    if args.wakes < 1:
        raise measure.MeasureError(f"--wakes must be at least 1, got {args.wakes}")
    if args.settled_after < args.delay + args.window:
        raise measure.MeasureError("--settled-after must be at least --delay + --window, so "
                                   "that the last wake-up's own window is not its reference")
    half = args.vdd / 2.0
    period = 1.0 / args.f0
    for c in args.codes:
        path = f"wakegain_{c}.raw"
        plots = _transients(path, args.tstop)
        if len(plots) != 1:
            raise rawfile.RawFileError(f"{path}: expected one transient, found {len(plots)}")
        plot = plots[0]

        def vec(node):
            name = node.strip().lower()
            if not name.startswith(("v(", "i(")):
                name = f"v({name})"
            return measure._array(f"{path}: {name}", np.real(_vector(plot, name, path)))

        t = measure._array(f"{path}: time", np.real(plot["time"]))
        if np.any(np.diff(t) < 0):
            raise rawfile.RawFileError(f"{path}: time goes backwards")
        pd = vec(args.pd_node)
        for bit, node in zip((2, 1, 0), args.g_nodes):
            level = vec(node) > half
            want = bool((c >> bit) & 1)
            if not np.all(level == want):
                raise measure.MeasureError(f"{path}: G{bit} ({node}) is not held "
                                           f"{'high' if want else 'low'} through the record: "
                                           f"not code {c}")
        vin = vec(args.in_nodes[0]) - vec(args.in_nodes[1])
        vout = vec(args.out_nodes[0]) - vec(args.out_nodes[1])
        if not pd[0] > half:
            raise measure.MeasureError(f"{path}: PD is low at the record's start: the run does "
                                       f"not start powered down")
        if pd[-1] > half:
            raise measure.MeasureError(f"{path}: PD is high at the record's end: no last awake "
                                       f"stretch for the settled gain")
        falls, rises = _crossings(t, pd, half)
        if len(falls) != args.wakes:
            raise measure.MeasureError(f"{path}: {len(falls)} PD falling edges, not "
                                       f"{args.wakes}")
        settled_from = falls[-1] + args.settled_after
        errors, settled = [], []
        for k, tf in enumerate(falls):
            ws = tf + args.delay
            later = [r for r in rises if r > tf]
            if later and later[0] < ws + args.window:
                raise measure.MeasureError(
                    f"{path}: PD rises {(later[0] - tf) * 1e6:.6g} us after wake-up {k + 1}, "
                    f"before its window ends ({(args.delay + args.window) * 1e6:.6g} us)")
            n = math.ceil((settled_from - ws) * args.f0 - 1e-9)
            ss = ws + n * period
            if ss + args.window > t[-1]:
                raise measure.MeasureError(
                    f"{path}: the last awake stretch is too short: wake-up {k + 1}'s settled "
                    f"window would end at {(ss + args.window) * 1e6:.6g} us, after the record's "
                    f"end ({t[-1] * 1e6:.6g} us)")
            fits = {}
            for what, start in (("wake", ws), ("settled", ss)):
                try:
                    g, swing, rms = _line_fit(t, vin, vout, start, args.window)
                except measure.MeasureError as exc:
                    raise measure.MeasureError(f"{path}: wake-up {k + 1}, {what} fit: "
                                               f"{exc}") from None
                if swing < args.min_swing:
                    raise measure.MeasureError(
                        f"{path}: wake-up {k + 1}, {what} window from {start * 1e6:.6g} us: the "
                        f"input swings {swing * 1e3:.4g} mV, under --min-swing "
                        f"{args.min_swing * 1e3:.4g} mV: too little for the fit")
                if not g > 0:
                    raise measure.MeasureError(
                        f"{path}: wake-up {k + 1}, {what} window from {start * 1e6:.6g} us: "
                        f"g = {g:.6g}: the output is not in phase with the input (outputs "
                        f"swapped, or no output)")
                fits[what] = (start, g, swing, rms)
            g_s = fits["settled"][1]
            nominal = -2.0 + 2.0 * c
            if abs(20.0 * math.log10(g_s) - nominal) > args.gain_tol:
                raise measure.MeasureError(
                    f"{path}: settled gain {20.0 * math.log10(g_s):.4f} dB is more than "
                    f"{args.gain_tol:g} dB from code {c}'s {nominal:g} dB (a wrong node, input "
                    f"and output swapped, or another code)")
            err = 20.0 * math.log10(fits["wake"][1] / g_s)
            errors.append(err)
            settled.append(g_s)
            phase = (tf * args.f0 % 1.0) * 360.0
            (w0, g_w, sw_w, rms_w), (s0, _, sw_s, rms_s) = fits["wake"], fits["settled"]
            _note(out, f"code {c} wake-up {k + 1}: PD falls at {tf * 1e6:.4f} us ({phase:.1f} "
                       f"deg of the tone, t f0 mod 1); wake window {w0 * 1e6:.2f} us: g "
                       f"{g_w:.6f}, input swing {sw_w * 1e3:.2f} mV, rms residual "
                       f"{rms_w * 1e6:.1f} uV; settled window {s0 * 1e6:.2f} us: g {g_s:.6f}, "
                       f"input swing {sw_s * 1e3:.2f} mV, rms residual {rms_s * 1e6:.1f} uV; "
                       f"error {err:+.3e} dB")
        spread = 20.0 * math.log10(max(settled) / min(settled))
        _note(out, f"code {c}: settled gains at the wake-ups' phases "
                   f"{', '.join(f'{20.0 * math.log10(g):.5f}' for g in settled)} dB (spread "
                   f"{spread:.5f} dB, the output's phase lag as a partial-period fit reads it)")
        _emit(out, "wake_gain_err_db", max(abs(e) for e in errors))

TRACK_DRIVE_TOLERANCE = 0.10   # relative; the true differential output against full scale / 2
TRACK_STEADY_LSB = 0.25        # peak-to-peak of vd before the sampler connects, in LSB


def _track_time(path: str, args, lsb: float, out: list[str]) -> float:
    """Track time of one sampling capacitor's record, in seconds (see the module's docstring)."""
    plots = _transients(path, args.tstop)
    if len(plots) != 1:
        raise rawfile.RawFileError(f"{path}: expected one transient, found {len(plots)}")
    plot = plots[0]
    t = measure._array("time", np.real(plot["time"]))
    if np.any(np.diff(t) < 0):
        raise rawfile.RawFileError(f"{path}: time is not monotonic")
    vec = {n: measure._array(n, np.real(_vector(plot, f"v({n})", path)))
           for n in ("rst1", "trk1", "outp", "outn", "sp1", "sn1")}
    half = args.vdd / 2.0
    try:
        t_on = _one_edge(t, vec["trk1"], half, "the track gate v(trk1)", falling=False)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"{path}: {exc}") from None
    t_pre, t_gap = t_on - args.pre, t_on - args.gap
    if t_pre < t[0]:
        raise measure.MeasureError(f"{path}: the track gate opens at {t_on * 1e6:.6g} us, less "
                                   f"than --pre ({args.pre * 1e6:.3g} us) after the start")
    if not vec["rst1"][0] > half:
        raise measure.MeasureError(f"{path}: the reset gate v(rst1) is low at the start: the "
                                   f"capacitor was not reset")
    if np.any(vec["rst1"][t >= t_gap] > half):
        raise measure.MeasureError(f"{path}: the reset gate v(rst1) is still high within "
                                   f"{args.gap * 1e9:.3g} ns of the track gate's edge, or later")
    pre = (t >= t_pre) & (t <= t_gap)
    if int(np.count_nonzero(pre)) < 2:
        raise measure.MeasureError(f"{path}: fewer than 2 time points before the sampler "
                                   f"connects")
    vd = vec["outp"] - vec["outn"]
    vs = vec["sp1"] - vec["sn1"]
    true = float(np.mean(vd[pre]))
    swing = float(np.ptp(vd[pre]))
    if swing > TRACK_STEADY_LSB * lsb:
        raise measure.MeasureError(
            f"{path}: v(outp) - v(outn) moves by {swing * 1e3:.4g} mV before the sampler "
            f"connects (more than {TRACK_STEADY_LSB:g} LSB): the output is not steady")
    drive = args.full_scale / 2.0
    if abs(true - drive) > TRACK_DRIVE_TOLERANCE * drive:
        raise measure.MeasureError(
            f"{path}: v(outp) - v(outn) = {true:.6g} V before the sampler connects, not within "
            f"{TRACK_DRIVE_TOLERANCE:.0%} of half the full scale ({drive:.6g} V): outputs "
            f"swapped, or not at full scale")
    for n in ("sp1", "sn1"):
        worst_v = float(np.max(np.abs(vec[n][pre])))
        if worst_v > args.reset_tol:
            raise measure.MeasureError(
                f"{path}: v({n}) is {worst_v * 1e3:.4g} mV from VSS before the sampler "
                f"connects (more than --reset-tol): the capacitor was not reset, or a node "
                f"is swapped")
    i_on = int(np.searchsorted(t, t_on, side="left"))
    try:
        t_s = measure.settle_time(t[i_on:], vs[i_on:], true, lsb / 2.0)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"{path}: the sampled voltage never settles to within "
                                   f"half an LSB: {exc}") from None
    if t_s > t[-1] - args.hold:
        raise measure.MeasureError(
            f"{path}: the sampled voltage settles at {t_s * 1e6:.6g} us, within --hold "
            f"({args.hold * 1e6:.3g} us) of the record's end: the record does not show it "
            f"staying within half an LSB")
    post_on = t >= t_on
    _note(out, f"{path}: true {true:.6f} V, LSB/2 {lsb / 2 * 1e3:.4f} mV, track gate at "
               f"{t_on * 1e6:.6g} us; lowest outp {float(vec['outp'][post_on].min()):.4f} V, "
               f"outn {float(vec['outn'][post_on].min()):.4f} V")
    return t_s - t_on


def _rout(side: str, f0: float) -> tuple[float, float]:
    """|Z| in ohms and its phase in degrees at f0 from rout_<side>.raw."""
    path = f"rout_{side}.raw"
    plot = _one_plot(path, "frequency")
    freq = np.real(plot["frequency"])
    v = _vector(plot, f"v(out{side})", path)
    i = _vector(plot, f"i(vinj{side})", path)
    try:
        phase = measure.gain_phase_deg(freq, v, i, f0)
        z = 10.0 ** (measure.gain_db(freq, v, i, f0) / 20.0)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"{path}: {exc}") from None
    if abs(phase) > MAX_PHASE_DEG:
        raise measure.MeasureError(
            f"{path}: the output impedance's phase is {phase:.1f} deg at {f0:g} Hz, not near "
            f"0: the injection or its sense source is flipped")
    return z, phase


def cmd_track(args, out: list[str]) -> None:
    for name in ("full_scale", "pre", "gap", "hold", "reset_tol", "f_rout"):
        measure._scalar(name, getattr(args, name))
    if args.bits < 1:
        raise measure.MeasureError(f"--bits must be at least 1, got {args.bits}")
    if args.gap >= args.pre:
        raise measure.MeasureError(f"--gap ({args.gap:g} s) must be shorter than --pre "
                                   f"({args.pre:g} s)")
    for cap in args.caps:
        if not (cap.endswith("p") and cap[:-1].isdigit() and int(cap[:-1]) > 0):
            raise measure.MeasureError(f"--caps entries are capacitances in pF such as 2p, "
                                       f"got {cap!r}")
    if len(set(args.caps)) != len(args.caps):
        raise measure.MeasureError(f"--caps repeats a capacitor: {args.caps}")
    lsb = args.full_scale / 2.0 ** args.bits
    times = [(cap, _track_time(f"track_{cap}.raw", args, lsb, out)) for cap in args.caps]
    z = {side: _rout(side, args.f_rout) for side in ("p", "n")}
    _note(out, f"R_out at {_hz(args.f_rout)}: outp {z['p'][0] / 1e3:.2f} kOhm "
               f"({z['p'][1]:.2f} deg), outn {z['n'][0] / 1e3:.2f} kOhm ({z['n'][1]:.2f} deg)")
    for cap, t_track in times:
        _emit(out, f"track_{cap}_us", t_track * 1e6)
    worst_z, _ = measure.worst([z["p"][0], z["n"][0]])
    _emit(out, "rout_kohm", worst_z / 1e3)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kedgegain.post", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", default=None,
                    help="folder holding the bench's raw files (signoff passes $SIGNOFF_DIR); "
                         "relative file names are read there (default: the current folder)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("raw", help="raw file written by the bench")
    common.add_argument("--f0", type=float, required=True, help="tone frequency, Hz")
    common.add_argument("--tstop", type=float, required=True, help="transient stop time, s")
    common.add_argument("--skip", type=float, default=0.4,
                        help="fraction of each record (thd) or code window (func) skipped "
                             "for settling (default 0.4)")
    p = sub.add_parser("thd", parents=[common], help="THD of each transient plot")
    p.add_argument("--nodes", nargs="+", default=["outp", "outn"])
    p.add_argument("--nharm", type=int, default=9)
    p.set_defaults(run=cmd_thd)
    p = sub.add_parser("func", parents=[common], help="gain error of codes 0..7 in one run")
    p.add_argument("--vin-amp", type=float, required=True, help="input tone amplitude, V peak")
    p.add_argument("--vdd", type=float, required=True, help="supply, V (G pin threshold vdd/2)")
    p.add_argument("--g-nodes", nargs=3, default=["g2", "g1", "g0"])
    p.add_argument("--in-nodes", nargs="+", default=["inp", "inn"])
    p.add_argument("--out-nodes", nargs=2, default=["outp", "outn"])
    p.set_defaults(run=cmd_func)
    p = sub.add_parser("gain", help="gain and gain error of each code from gain_<c>.raw")
    p.add_argument("--codes", nargs="+", type=int, default=list(range(8)))
    p.add_argument("--f0", type=float, default=2000.0, help="frequency, Hz (default 2000)")
    p.set_defaults(run=cmd_gain)
    p = sub.add_parser("step", help="gain-step error from step_hi.raw and step_lo.raw")
    p.add_argument("--f0", type=float, default=2000.0, help="frequency, Hz (default 2000)")
    p.set_defaults(run=cmd_step)
    p = sub.add_parser("bw", help="-3 dB bandwidth and low-frequency gain from bw.raw")
    p.set_defaults(run=cmd_bw)
    p = sub.add_parser("loop", help="phase margin of each loop_<lp>_<md>_<level>_<c>.raw")
    p.add_argument("--levels", nargs="+", required=True,
                   help="input levels exactly as the bench wrote them in the file names")
    p.add_argument("--codes", nargs="+", type=int, default=list(range(8)))
    p.add_argument("--rep-levels", nargs="*", default=[],
                   help="levels of the single common-mode replica loop, loop_rep_<level>.raw "
                        "(figure rep_pm_deg)")
    p.add_argument("--t2k", action="store_true",
                   help=f"show |T| at {T2K_HZ:g} Hz in each note line")
    p.set_defaults(run=cmd_loop)
    p = sub.add_parser("startup", help="start-up time from startup_op.raw and startup.raw")
    p.add_argument("--ramp", type=float, required=True, help="supply ramp time, s")
    p.add_argument("--tstop", type=float, required=True, help="transient stop time, s")
    p.add_argument("--tol", type=float, default=0.01,
                   help="band around each intended output, V (default 0.01)")
    p.set_defaults(run=cmd_startup)
    p = sub.add_parser("wake", help="wake-up time from power-down of each wake_<c>.raw")
    p.add_argument("--tstop", type=float, required=True, help="transient stop time, s")
    p.add_argument("--vdd", type=float, required=True, help="supply, V (PD threshold vdd/2)")
    p.add_argument("--codes", nargs="+", type=int, default=[0, 7])
    p.add_argument("--tol", type=float, default=1e-3,
                   help="band around each output's settled value, V (default 1e-3)")
    p.add_argument("--final", type=float, default=10e-6,
                   help="the record's final stretch whose mean is the settled value, s "
                        "(default 10e-6)")
    p.set_defaults(run=cmd_wake)
    p = sub.add_parser("testpass", help="gain error of codes 0..7 in one test-mode pass")
    p.add_argument("raw", help="raw file written by the bench")
    p.add_argument("--f0", type=float, required=True, help="tone frequency, Hz")
    p.add_argument("--tstop", type=float, required=True, help="transient stop time, s")
    p.add_argument("--vin-amp", type=float, required=True, help="input tone amplitude, V peak")
    p.add_argument("--vdd", type=float, required=True, help="supply, V (pin threshold vdd/2)")
    p.add_argument("--tck", type=float, required=True, help="TCK period, s")
    p.add_argument("--settle", type=float, required=True,
                   help="time skipped after each code step before the reading, s")
    p.add_argument("--settle-tol", type=float, default=1e-3,
                   help="settling band, a fraction of the tone's amplitude (default 1e-3)")
    p.add_argument("--nharm", type=int, default=9,
                   help="harmonics of f0 in the settling fit (default 9)")
    p.add_argument("--g-nodes", nargs=3, default=["g2", "g1", "g0"])
    p.add_argument("--in-nodes", nargs="+", default=["tin", "inn"])
    p.add_argument("--out-nodes", nargs=2, default=["outp", "outn"])
    p.add_argument("--tsel-node", default="tsel")
    p.add_argument("--strobe-node", default="strobe")
    p.set_defaults(run=cmd_testpass)
    p = sub.add_parser("wakegain", help="gain right after each wake-up against the settled "
                                        "gain, from wakegain_<c>.raw")
    p.add_argument("--codes", nargs="+", type=int, default=list(range(8)))
    p.add_argument("--f0", type=float, default=2000.0, help="tone frequency, Hz (default 2000)")
    p.add_argument("--tstop", type=float, required=True, help="transient stop time, s")
    p.add_argument("--vdd", type=float, required=True, help="supply, V (pin threshold vdd/2)")
    p.add_argument("--wakes", type=int, required=True,
                   help="PD falling edges each record must hold")
    p.add_argument("--delay", type=float, default=50e-6,
                   help="from the PD edge to the start of the wake window, s (default 50e-6)")
    p.add_argument("--window", type=float, default=50e-6,
                   help="length of each fit window, s (default 50e-6)")
    p.add_argument("--settled-after", type=float, default=400e-6,
                   help="the settled windows start at least this long after the last PD edge, "
                        "s (default 400e-6)")
    p.add_argument("--min-swing", type=float, default=0.01,
                   help="least swing (max - min) of the input in a window, V (default 0.01)")
    p.add_argument("--gain-tol", type=float, default=1.0,
                   help="settled gain's largest distance from the code's nominal, dB "
                        "(default 1.0)")
    p.add_argument("--pd-node", default="pd")
    p.add_argument("--g-nodes", nargs=3, default=["g2", "g1", "g0"])
    p.add_argument("--in-nodes", nargs=2, default=["inp", "inn"])
    p.add_argument("--out-nodes", nargs=2, default=["outp", "outn"])
    p.set_defaults(run=cmd_wakegain)
    p = sub.add_parser("track", help="SAR sampler track time per capacitor, and R_out")
    p.add_argument("--tstop", type=float, required=True, help="transient stop time, s")
    p.add_argument("--vdd", type=float, required=True, help="supply, V (gate threshold vdd/2)")
    p.add_argument("--caps", nargs="+", default=["1p", "2p", "4p"],
                   help="sampling capacitors, as in the file names track_<cap>.raw and the "
                        "figures track_<cap>_us, in print order (default 1p 2p 4p)")
    p.add_argument("--full-scale", type=float, default=1.0,
                   help="differential output full-scale range, V (default 1.0 = 2 x 4 x 0.125)")
    p.add_argument("--bits", type=int, default=10, help="converter resolution (default 10)")
    p.add_argument("--pre", type=float, default=0.5e-6,
                   help="window before the track gate's edge that gives the true value, s "
                        "(default 0.5e-6)")
    p.add_argument("--gap", type=float, default=20e-9,
                   help="end of that window before the edge, s (default 20e-9)")
    p.add_argument("--hold", type=float, default=10e-6,
                   help="least time the record must run on after the track time, s "
                        "(default 10e-6)")
    p.add_argument("--reset-tol", type=float, default=0.01,
                   help="largest |top plate| before the track phase, V (default 0.01)")
    p.add_argument("--f-rout", type=float, default=1000.0,
                   help="frequency of the output resistance, Hz (default 1000)")
    p.set_defaults(run=cmd_track)
    args = ap.parse_args(argv)
    try:
        for name in ("f0", "tstop", "vin_amp", "vdd", "tol", "final"):
            if hasattr(args, name):
                measure._scalar(name, getattr(args, name))
        if hasattr(args, "skip") and not 0.0 <= args.skip < 1.0:
            raise measure.MeasureError(f"--skip must be in [0, 1), got {args.skip}")
        if hasattr(args, "ramp"):
            ramp = measure._scalar("ramp", args.ramp, positive=False)
            if not 0.0 <= ramp < args.tstop:
                raise measure.MeasureError(f"--ramp must be in [0, tstop), got {ramp:g}")
        if hasattr(args, "codes"):
            if any(not 0 <= c <= 7 for c in args.codes) or len(set(args.codes)) != len(args.codes):
                raise measure.MeasureError(f"--codes must be distinct codes 0..7, got {args.codes}")
        if hasattr(args, "levels"):
            for level in args.levels:
                measure._scalar("level", level, positive=False)
            if len(set(args.levels)) != len(args.levels):
                raise measure.MeasureError(f"--levels repeats a level: {args.levels}")
        if args.dir is not None:
            os.chdir(args.dir)
        out: list[str] = []
        args.run(args, out)
    except (rawfile.RawFileError, measure.MeasureError, KeyError, OSError) as exc:
        print(f"kedgegain.post {args.cmd}: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
