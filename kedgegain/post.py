"""Post-processing of kedgegain benches: reads the raw file a bench wrote, prints figures.

    python3 -m kedgegain.post thd  RAW --f0 2000 --tstop T [--nodes outp outn]
    python3 -m kedgegain.post func RAW --f0 2000 --tstop T --vin-amp A --vdd V

Each figure is printed as 'name = number' (plain decimal, no unit), one a line. Any error
(unreadable or short raw file, missing node, code order, NaN, too few periods) prints a message
on stderr and exits with status 1, so no figure is printed from a broken run.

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
"""

from __future__ import annotations

import argparse
import math
import sys

import numpy as np
from scipy.integrate import trapezoid

from . import measure, rawfile

VIN_TOLERANCE = 0.10       # relative; input amplitude check in `func`
MIN_PERIODS = 2            # whole periods left after the settling skip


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


def _transients(path: str, tstop: float) -> list[rawfile.Plot]:
    plots = [p for p in rawfile.read(path) if p.scale == "time"]
    if not plots:
        raise rawfile.RawFileError(f"{path}: holds no transient plot")
    for p in plots:
        rawfile.require_stop(p, tstop)
    return plots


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
        p_in = measure.tone_phasor(t[i0:i1], vin[i0:i1], args.f0)
        p_out = measure.tone_phasor(t[i0:i1], vout[i0:i1], args.f0)
        a_in, a_out = abs(p_in), abs(p_out)
        if abs(a_in - args.vin_amp) > VIN_TOLERANCE * args.vin_amp:
            raise measure.MeasureError(
                f"code {w.code}: input amplitude {a_in:.6g} V differs from --vin-amp "
                f"{args.vin_amp:.6g} V by more than {VIN_TOLERANCE:.0%}")
        if a_out == 0 or (p_out / p_in).real <= 0:
            raise measure.MeasureError(f"code {w.code}: the output is not in phase with the "
                                       f"input (outputs swapped, or no output)")
        gains.append(20.0 * math.log10(a_out / a_in))
    for err in measure.gain_errors(gains):
        _emit(out, "gain_err_db", float(err))
    vcm = measure._array("output common mode", vcm)
    _emit(out, "out_dc_v", float(trapezoid(vcm, t) / (t[-1] - t[0])))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kedgegain.post", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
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
    args = ap.parse_args(argv)
    try:
        for name in ("f0", "tstop") + (("vin_amp", "vdd") if args.cmd == "func" else ()):
            measure._scalar(name, getattr(args, name))
        if not 0.0 <= args.skip < 1.0:
            raise measure.MeasureError(f"--skip must be in [0, 1), got {args.skip}")
        out: list[str] = []
        args.run(args, out)
    except (rawfile.RawFileError, measure.MeasureError, KeyError, OSError) as exc:
        print(f"kedgegain.post {args.cmd}: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
