"""The long Monte Carlo of the model: each code's gain-error spread, each step's error sigma and
the yield against +-0.3 dB, at every corner whose model-bench run is given; written to
doc/montecarlo.md beside the transistors' 30-sample step sigma, with two checks of the kit's own
draws that say whether and why the two agree.

    python3 -m kedgegain.montecarlo --runs build/signoff/kedgegain/spec/model/tt ... \
        --step-run build/signoff/kedgegain [--samples 10000] [--seed 1] [--kit-seeds 300] \
        [--out doc/montecarlo.md]       (`make mc` runs this on the last `make signoff` run)

--runs: folders of model bench runs (the signoff run's spec/model/C, or the folder of a
`signoff sim signoff/kedgegain.toml model --corner C` run); each must hold one
model_params.json (written by kedgegain.model_bench), whose parameters (unit mismatch from the
kit's coefficients, copy-ratio sensitivities and the common factors from the block runs) feed
kedgegain.model.sample. A folder without it (a failed run) is listed as a failure in the document
and the script exits with status 1 after writing it.

--step-run: the folder of a 30-sample run of the step bench at tt (`signoff sim
signoff/kedgegain.toml step --corner tt`). From it:
  (a) the transistors' sigma of each step (spec/values.csv, rows gain_step_sigma);
  (b) the string's unit resistances that the kit drew in each of its samples: each sample's
      deck (spec/step/*_step_1_sample_N/run.sp, the netlist and seed of that sample) is run
      again with its .control block replaced by an operating point that writes the resistance
      (body + head) of every unit of the string, found by walking the extracted kg_core from Aa
      to Ab; the steps' errors from those resistances alone, 20 log10(R_conv(s-1)/R_conv(s)),
      show how much of the transistors' sigma is the string's draw.
--kit-seeds N: (c) the kit's draws of the string alone: circuit/kg_degen.spice under the tt run's
  header with the kit's mismatch switched on (MC_MM_SWITCH=1, as signoff's samples), seeds
  1..N, every unit's resistance read and the steps' sigma taken over the N seeds.

Gain error of a code: 20 log10 |G| - (-2 + 2c) dB with every unit, finger and source resistor
drawn (kedgegain.model.sample); step error: G(s) - G(s-1) - 2 dB. Yield: the share of samples in
which every code's error is within +-0.3 dB (the gain_error row's limit).
A failed ngspice run or a missing vector stops the script (status 1).
"""

from __future__ import annotations

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from . import model as M
from . import rawfile

LIMIT_DB = 0.3             # the gain_error row's bound
SAMPLES = 10000
SEED = 1
KIT_SEEDS = 300
CORNERS = ("tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot")
ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
_FAILURE = re.compile(r"^\s*error\b|no such vector|is not available|simulation interrupted|"
                      r"singular matrix|could not find a valid modelname", re.I | re.M)


class MonteCarloError(RuntimeError):
    pass


# --------------------------------------------------------------------------- inputs

def find_params(folder: Path) -> Path | None:
    hits = sorted(Path(folder).glob("**/model_params.json"))
    if len(hits) > 1:
        raise MonteCarloError(f"{folder}: more than one model_params.json: {hits}")
    return hits[0] if hits else None


def step_sigmas(values_csv: Path) -> dict[int, tuple[float, int]]:
    """{step: (the transistors' sigma, samples)} from a step bench's spec/values.csv."""
    out: dict[int, tuple[float, int]] = {}
    with open(values_csv, newline="") as fh:
        for row in csv.DictReader(fh):
            if row.get("row") != "gain_step_sigma":
                continue
            where = row.get("where", "")
            m = re.search(r"step=([0-9.]+)", where)
            n = re.search(r"sigma of (\d+) samples", where)
            if not (m and n):
                raise MonteCarloError(f"{values_csv}: cannot read the step and samples of '{where}'")
            v = float(row["value"])
            if not math.isfinite(v):
                raise MonteCarloError(f"{values_csv}: a non-finite sigma at {where}")
            out[int(float(m.group(1)))] = (v, int(n.group(1)))
    if sorted(out) != list(range(1, 8)):
        raise MonteCarloError(f"{values_csv}: gain_step_sigma for steps {sorted(out)}, not 1..7")
    return out


# --------------------------------------------------------------------------- ngspice

def run_deck(path: Path, text: str) -> None:
    path.write_text(text)
    (path.parent / ".spiceinit").write_text(SPICEINIT)
    proc = subprocess.run(["ngspice", "-b", path.name],
        cwd=path.parent, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    path.with_suffix(".log").write_text(log)
    bad = _FAILURE.search(log)
    if proc.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit status {proc.returncode}"
        raise MonteCarloError(f"{path}: ngspice failed ({why})")


def read_values(raw: Path, names: list[str]) -> np.ndarray:
    plots = rawfile.read(raw)
    if len(plots) != 1:
        raise MonteCarloError(f"{raw}: expected one plot")
    return np.array([float(np.real(plots[0][n][0])) for n in names])


def string_chain(cells: Path) -> list[str]:
    """The string's unit instances of the extracted kg_core, in order from Aa to Ab."""
    inside, adj = False, {}
    for line in cells.read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = len(t) > 1 and t[1] == "kg_core"
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if inside and t[0][0] in "xX" and len(t) > 4 and "res_high_po" in t[4]:
            a, b = t[1].lower(), t[2].lower()
            adj.setdefault(a, []).append((b, t[0].lower()))
            adj.setdefault(b, []).append((a, t[0].lower()))
    chain, node, used = [], "aa", set()
    while node != "ab":
        nxt = [(b, i) for b, i in adj.get(node, []) if i not in used]
        if len(nxt) != 1:
            raise MonteCarloError(f"{cells}: the string from Aa does not run on alone at {node}")
        node, inst = nxt[0]
        used.add(inst)
        chain.append(inst)
    return chain


def sample_string_draws(step_run: Path, work: Path) -> tuple[np.ndarray, list[int]]:
    """Every string unit's resistance in each sample of the step run (samples x units)."""
    folders = sorted((f for f in Path(step_run).glob("spec/step/*_sample_*")
                      if re.search(r"_step_1(\.0)?_sample_\d+$", f.name)),
                     key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        raise MonteCarloError(f"{step_run}: no step-1 sample folders under spec/step")
    work.mkdir(parents=True, exist_ok=True)
    rows, ids = [], []
    for folder in folders:
        n = int(folder.name.rsplit("_", 1)[1])
        chain = string_chain(folder / "cells.spice")
        text = (folder / "run.sp").read_text()
        head, rest = text.split(".control", 1)
        _, tail = rest.split(".endc", 1)
        head = head.replace(".include cells.spice", f".include {(folder / 'cells.spice').resolve()}")
        lets, names = [], []
        for k, inst in enumerate(chain):
            base = f"@r.xdut.xcore.xkg.{inst}.x0"
            lets.append(f"let u{k} = {base}.rbody[resistance] + {base}.rhead[resistance]")
            names.append(f"u{k}")
        deck = work / f"sample_{n}.sp"
        run_deck(deck, head + ".control\nop\n" + "\n".join(lets) + f"\nwrite sample_{n}.raw "
                 + " ".join(names) + "\n.endc" + tail)
        rows.append(read_values(work / f"sample_{n}.raw", names))
        ids.append(n)
    return np.array(rows), ids


def kit_string_draws(header: Path, seeds: int, work: Path, n_string: int) -> np.ndarray:
    """kg_degen alone under the header with the kit's mismatch on: seeds x units."""
    text = header.read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.M):
        raise MonteCarloError(f"{header}: no '.param MC_MM_SWITCH=0' line to switch the mismatch on")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    if not re.search(r"^\.option seed=\d+\s*$", text, re.M):
        raise MonteCarloError(f"{header}: no '.option seed=' line")
    work.mkdir(parents=True, exist_ok=True)
    names = [f"u{i}" for i in range(1, n_string + 1)]
    lets = [f"let u{i} = @r.x1.xrs{i:03d}.x0.rbody[resistance] + @r.x1.xrs{i:03d}.x0.rhead[resistance]"
            for i in range(1, n_string + 1)]
    rows = []
    for s in range(1, seeds + 1):
        h = re.sub(r"^\.option seed=\d+\s*$", f".option seed={s}", text, flags=re.M)
        deck = work / "degen.sp"
        run_deck(deck, h + f"\n.include {ROOT / 'circuit' / 'kg_degen.spice'}\n"
                 "X1 aa ab t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd op on 0 kg_degen\n"
                 "Va aa 0 1\nVb ab 0 0\nVd vdd 0 1.8\nVp op 0 0.9\nVn on 0 0.9\n.control\nop\n"
                 + "\n".join(lets) + "\nwrite degen.raw " + " ".join(names) + "\n.endc\n.end\n")
        rows.append(read_values(work / "degen.raw", names))
    return np.array(rows)


def step_errors_from_units(units: np.ndarray, p_a, p_b) -> np.ndarray:
    """20 log10(R_conv(s-1)/R_conv(s)) of each draw (draws x steps), R_conv from the units."""
    n = units.shape[1]
    cum = np.concatenate([np.zeros((units.shape[0], 1)), np.cumsum(units, axis=1)], axis=1)
    r = np.stack([cum[:, n - b] - cum[:, a] for a, b in zip(p_a, p_b)], axis=1)
    return 20.0 * np.log10(r[:, :-1] / r[:, 1:])


# --------------------------------------------------------------------------- the Monte Carlo

def corner_stats(p: M.CornerParams, n: int, seed: int) -> dict:
    g = M.sample(p, n, seed)
    err = g - np.array([M.nominal_db(c) for c in p.codes])[None, :]
    steps = np.diff(g, axis=1) - 2.0
    inside = np.all(np.abs(err) <= LIMIT_DB, axis=1)
    nconv = M.conv_units(p.n_string, p.p_a, p.p_b)
    return {
        "mean": err.mean(axis=0), "sigma": err.std(axis=0, ddof=1),
        "p_lo": np.percentile(err, 0.135, axis=0), "p_hi": np.percentile(err, 99.865, axis=0),
        "step_sigma": steps.std(axis=0, ddof=1),
        "step_formula": [M.step_sigma_db(p.mismatch.sigma_unit_rel, nconv[s - 1], nconv[s])
                         for s in range(1, len(nconv))],
        "yield": float(inside.mean()), "fails": int((~inside).sum()),
    }


def chi_range(n: int) -> tuple[float, float]:
    """The 95 % range of a sigma from n samples, as a factor on the true sigma."""
    return (math.sqrt(chi2.ppf(0.025, n - 1) / (n - 1)), math.sqrt(chi2.ppf(0.975, n - 1) / (n - 1)))


def render(args, date, sources, failures, results, trans, draws, kit) -> str:
    L = ["# kedgegain: Monte Carlo of the model", ""]
    L.append(f"Generated by kedgegain/montecarlo.py (the `make mc` target runs it) on {date}, "
             f"command `python3 -m kedgegain.montecarlo {' '.join(args.argv)}`; do not edit by hand. "
             f"{args.samples} samples a corner, numpy's default generator with seed {args.seed}; "
             "each sample draws every string and load unit and each side's Mg and Mc fingers and "
             "source resistors (kedgegain.model.sample), the common factors (M1's g_m/g_o, the "
             "loop gain at 2 kHz, the output's conductance) at the corner's values.")
    L += ["", "Parameter source: the model bench of signoff/kedgegain.toml at each corner (the "
          "run folders below; kedgegain/model_bench.py: block runs of the listed cells at the "
          "corner, the core extracted), one run a corner. Mismatch coefficients: the kit's "
          "(combined/continuous/models_global.spice, as the bench read them).", ""]
    L += ["| corner | run folder | model - transistors at +12 dB | unit sigma | copy-ratio sigma a side |",
          "|---|---|---|---|---|"]
    for corner, folder, agree, p in sources:
        L.append(f"| {corner} | {folder} | {agree:+.4f} dB | {p.mismatch.sigma_unit_rel * 100:.3f} % "
                 f"| {M.copy_sigma_rel(p.mismatch) * 100:.3f} % |")
    for folder, why in failures:
        L.append(f"| failed | {folder} | {why} | | |")
    L.append("")
    if failures:
        L += ["**Failures:** " + "; ".join(f"{f}: {w}" for f, w in failures) + ".", ""]
    L += ["## Gain error of each code (dB)", "",
          "Each cell: mean / sigma / the 0.135 % .. 99.865 % points (the +-3 sigma equivalent).", ""]
    L.append("| corner | " + " | ".join(f"code {c}" for c in range(8)) + " | yield, every code within +-0.3 dB |")
    L.append("|---|" + "---|" * 9)
    for corner, st in results:
        cells = [f"{m:+.3f} / {s:.4f} / {a:+.3f}..{b:+.3f}" for m, s, a, b in
                 zip(st["mean"], st["sigma"], st["p_lo"], st["p_hi"])]
        L.append(f"| {corner} | " + " | ".join(cells)
                 + f" | {st['yield'] * 100:.2f} % ({st['fails']} of {args.samples} outside) |")
    L += ["", "## Step error sigma (dB), steps 1..7 (code s-1 to s)", "",
          "The step sees the string alone (k and R_L cancel): sigma = 20/ln10 * sigma_u * "
          "sqrt(m/(n0 n1)) for nested sections of n0 and n1 units, m = n0 - n1 "
          "(kedgegain.model.step_sigma_db). Each cell: Monte Carlo (formula).", ""]
    L.append("| corner | " + " | ".join(f"step {s}" for s in range(1, 8)) + " |")
    L.append("|---|" + "---|" * 7)
    for corner, st in results:
        L.append(f"| {corner} | " + " | ".join(f"{a:.5f} ({b:.5f})" for a, b in
                                               zip(st["step_sigma"], st["step_formula"])) + " |")
    L += ["", "## Against the transistors at tt", ""]
    tt = dict(results).get("tt")
    n_tr = trans[1][1]
    lo_t, hi_t = chi_range(n_tr)
    lo_k, hi_k = chi_range(kit.shape[0])
    draw_sig = draws["errors"].std(axis=0, ddof=1)
    kit_sig = kit.std(axis=0, ddof=1)
    L.append(f"- transistors: gain_step_sigma of {args.step_run} (the step bench, {n_tr} "
             "fixed-seed mismatch samples at tt, the extracted core);")
    L.append(f"- the same {len(draws['ids'])} samples' string alone: each sample's deck run again "
             "for the resistance of every string unit that the kit drew in it, the step's error "
             "from those resistances alone (20 log10 R_conv(s-1)/R_conv(s));")
    L.append(f"- the kit's draws of the string alone: circuit/kg_degen.spice with the kit's "
             f"mismatch on, seeds 1..{kit.shape[0]};")
    L.append(f"- the 95 % ranges that {n_tr} and {kit.shape[0]} samples allow around the model's "
             "sigma (chi-square).")
    L += ["", "| step | transistors | their samples' string alone | kit draws of the string "
          f"({kit.shape[0]} seeds) | model | 95 % range, {n_tr} samples | 95 % range, "
          f"{kit.shape[0]} seeds |", "|---|---|---|---|---|---|---|"]
    out_t, out_k, worst_draw, low = [], [], 0.0, []
    for s in range(1, 8):
        ts = trans[s][0]
        ds = float(draw_sig[s - 1])
        ks = float(kit_sig[s - 1])
        worst_draw = max(worst_draw, abs(ds / ts - 1.0))
        if tt is None:
            L.append(f"| {s} | {ts:.5f} | {ds:.5f} | {ks:.5f} | no tt run | | |")
            continue
        ms = float(tt["step_sigma"][s - 1])
        in_t = lo_t * ms <= ts <= hi_t * ms
        in_k = lo_k * ms <= ks <= hi_k * ms
        if not in_t:
            out_t.append(s)
            low.append(ts < lo_t * ms)
        if not in_k:
            out_k.append(s)
        L.append(f"| {s} | {ts:.5f}{'' if in_t else ' (outside)'} | {ds:.5f} | "
                 f"{ks:.5f}{'' if in_k else ' (outside)'} | {ms:.5f} | {lo_t * ms:.5f}..{hi_t * ms:.5f} "
                 f"| {lo_k * ms:.5f}..{hi_k * ms:.5f} |")
    L.append("")
    if worst_draw <= 0.05:
        L.append(f"The string's resistances alone give the transistors' step sigma within "
                 f"{worst_draw * 100:.1f} % at every step: the transistors' step error is the "
                 "string's draw, as the model has it (k, R_L and the loop cancel in a step).")
    else:
        L.append(f"The string's resistances alone differ from the transistors' step sigma by up "
                 f"to {worst_draw * 100:.1f} %: something besides the string's draw moves the "
                 "transistors' steps, which the model leaves out.")
    if tt is not None:
        if out_t:
            L.append("The transistors' sigma of step(s) " + ", ".join(map(str, out_t)) +
                     f" is outside the range that {n_tr} samples allow around the model's. "
                     + ("The kit's own draws over "
                        f"{kit.shape[0]} seeds agree with the model at every step, so those "
                        f"{n_tr} samples drew "
                        + ("low" if all(low) else "high" if not any(low) else "low or high")
                        + " there: the model and the transistors "
                        "disagree by the draw, not by the equation or the unit's sigma."
                        if not out_k else
                        "The kit's own draws disagree with the model too, at step(s) "
                        + ", ".join(map(str, out_k)) + ": the model's unit sigma or its step "
                        "equation misses something there."))
        else:
            L.append(f"The transistors' sigma of every step is within the range that {n_tr} "
                     "samples allow around the model's.")
        if not out_t and out_k:
            L.append("The kit's draws over " f"{kit.shape[0]} seeds are outside the model's range "
                     "at step(s) " + ", ".join(map(str, out_k)) + ".")
    L += ["", "Not in this Monte Carlo: the M1 pair, the loop and the output stage's own mismatch "
          "(they move the offset, not the gain, to first order); the kit's mismatch of "
          "nfet_01v8_lvt is V_T alone (its oxide-thickness term is commented out in "
          "models_fet.spice), so the copy "
          "ratio's spread is the fingers' V_T through c_g and the source resistors through d_R.",
          ""]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kedgegain.montecarlo", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--runs", nargs="+", required=True, type=Path)
    ap.add_argument("--step-run", required=True, type=Path)
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--kit-seeds", type=int, default=KIT_SEEDS)
    ap.add_argument("--work", type=Path, default=Path("build/mc/draws"),
                    help="folder for the draw-reading decks (default build/mc/draws)")
    ap.add_argument("--out", type=Path, default=Path("doc/montecarlo.md"))
    args = ap.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if args.samples < 10000:
            raise MonteCarloError(f"--samples {args.samples}: at least 10000 a corner")
        if args.kit_seeds < 30:
            raise MonteCarloError(f"--kit-seeds {args.kit_seeds}: at least 30")
        trans = step_sigmas(args.step_run / "spec" / "values.csv")
        results, failures, sources, seen, tt_header = [], [], [], set(), None
        for folder in args.runs:
            path = find_params(folder)
            if path is None:
                failures.append((str(folder), "no model_params.json: the model bench did not finish"))
                continue
            d = json.loads(path.read_text())
            p = M.params_from_dict(d["params"])
            if p.corner in seen:
                raise MonteCarloError(f"corner {p.corner} given twice")
            seen.add(p.corner)
            if p.corner == "tt":
                tt_header = path.parent / "header.spice"
            g_tr = d["transistor_gain_db"]
            agree = M.gain_error_db(p, 7) - (g_tr[7] - M.nominal_db(7))
            sources.append((p.corner, str(folder), agree, p))
            results.append((p.corner, corner_stats(p, args.samples, args.seed)))
        for c in CORNERS:
            if c not in seen and not any(c in f for f, _ in failures):
                failures.append((c, "no run given for this corner"))
        order = {c: i for i, c in enumerate(CORNERS)}
        results.sort(key=lambda x: order.get(x[0], 99))
        sources.sort(key=lambda x: order.get(x[0], 99))
        if tt_header is None or not tt_header.is_file():
            raise MonteCarloError("the kit's draws need the tt model run's header.spice")
        n_string, _, p_a, p_b, _ = M.taps_from_generator()
        units, ids = sample_string_draws(args.step_run, args.work / "samples")
        draws = {"errors": step_errors_from_units(units, p_a, p_b), "ids": ids}
        kit = step_errors_from_units(kit_string_draws(tt_header, args.kit_seeds,
                                                      args.work / "kit", n_string), p_a, p_b)
        text = render(args, datetime.date.today().isoformat(), sources, failures, results, trans,
                      draws, kit)
        args.out.write_text(text)
    except (MonteCarloError, M.ModelError, rawfile.RawFileError, OSError, ValueError,
            KeyError) as exc:
        print(f"kedgegain.montecarlo: error: {exc}", file=sys.stderr)
        return 1
    for corner, st in results:
        print(f"{corner}: yield {st['yield'] * 100:.2f} %, gain-error sigma "
              f"{st['sigma'].min():.4f}..{st['sigma'].max():.4f} dB, step sigma up to "
              f"{st['step_sigma'].max():.5f} dB")
    if failures:
        print("kedgegain.montecarlo: failures: " + "; ".join(f"{f}: {w}" for f, w in failures),
              file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
