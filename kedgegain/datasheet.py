"""Write doc/datasheet.md and its plots from the runs that made the figures.

    python3 -m kedgegain.datasheet [--run build/signoff/kedgegain] [--core build/signoff/kg_core]
                                   [--psrr-samples build/psrr_samples]
                                   [--montecarlo doc/montecarlo.md] [--crossings doc/crossings.md]
                                   [--out doc/datasheet.md] [--date D]

Reads, and nothing else:
- RUN/spec/values.csv, the figures of `signoff run signoff/kedgegain.toml`, and each bench's
  own run folder RUN/spec/BENCH/CORNER/ (post.log for the per-code figures; bw_<c>.raw and
  bw.raw for the AC responses; noise_density.raw for the noise density; the test-pass raw file
  for the timing diagram), and RUN/netlists/ for which blocks were extracted;
  run.log for the figures a deck echoes that no row judges (the bias bench's supply current,
  the psrr bench's per-code figures);
- CORE/spec/values.csv, the drawn core's area and core_symmetry row (`signoff run
  signoff/kg_core.toml`), and CORE/spec/core_cmdm/CORNER/run.log for its per-code figures;
- build/psrr_samples (`make psrr-samples`: the psrr bench on mismatch samples at tt), each
  sample's run.sp (mismatch on, its seed) and run.log; if that folder is missing the datasheet
  says so, with no figure;
- doc/montecarlo.md (written by `make mc`) for the model's Monte Carlo spread, and
  doc/crossings.md (written by `make crossings`) for the supply current at the crossings;
- the circuit netlists (circuit/*.spice), for the area estimate of the blocks not drawn.

Every figure names its run and says whether it comes from the extracted core, the schematic or
the model. A missing run folder, table, figure or raw file stops the script with an error: the
datasheet is then left as it was (the sample run alone is optional, and said to be missing).
The plots are written beside the datasheet (doc/ds_*.png).
"""

from __future__ import annotations

import argparse
import csv
import datetime
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from kedgegain import rawfile, results

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot"]
CORNER_TEXT = {
    "tt": "tt, 1.8 V, 27 °C",
    "ss_cold": "ss, 1.62 V, −10 °C, res/cap high",
    "sf_cold": "sf, 1.62 V, −10 °C, res/cap high",
    "fs_hot": "fs, 1.62 V, 70 °C, res/cap high",
    "ff_hot": "ff, 1.98 V, 70 °C, res/cap low",
}
THD_CODES = [(0, 0.25), (4, 0.25), (7, 0.125)]   # benches/thd.sp: codes and Vpp, in its order
DRAWN = ["kg_lshift", "kg_boost", "kg_switch", "kg_degen", "kg_mirror"]
NOT_DRAWN = ["kg_insel", "kg_dec", "kg_bias", "kg_cmrep"]


class DatasheetError(RuntimeError):
    """A run, table, figure or file that the datasheet needs is missing or unreadable."""


# ---- reading the runs ------------------------------------------------------------------------

def values(run: Path) -> dict[str, list[tuple[str, float]]]:
    """RUN/spec/values.csv as {row: [(where, value), ...]} in file order."""
    path = run / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    out: dict[str, list[tuple[str, float]]] = defaultdict(list)
    for r in rows:
        if r.get("value", "") == "":
            continue
        try:
            out[r["row"]].append((r["where"], float(r["value"])))
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: unreadable line {r}") from None
    return out


def need(vals, row: str) -> list[tuple[str, float]]:
    if not vals.get(row):
        raise DatasheetError(f"no figure of row {row} in the run")
    return vals[row]


def logged_figures(path: Path, name: str) -> list[float]:
    """The values printed as 'name = x' lines in a log, in order."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    try:
        vals = [float(m.group(1)) for m in re.finditer(rf"^{name} = (\S+)$", text, re.M)]
    except ValueError:
        raise DatasheetError(f"{path}: a '{name} =' line holds no number") from None
    if not vals:
        raise DatasheetError(f"{path}: no '{name} =' line")
    return vals


def post_figures(run: Path, bench: str, corner: str, name: str) -> list[float]:
    """The values printed as 'name = x' by a bench's post script, in order."""
    return logged_figures(run / "spec" / bench / corner / "post.log", name)


def deck_figures(run: Path, bench: str, folder: str, name: str) -> list[float]:
    """The values a bench's deck echoed as 'name = x' into its run.log (figures that no row
    judges), in order; folder is the run's folder under RUN/spec/BENCH/ (e.g. tt_temp_-10.0)."""
    return logged_figures(run / "spec" / bench / folder / "run.log", name)


def at_temps(vals, row: str) -> dict[tuple[str, float], float]:
    """A row run with at = {temp = [...]}: {(corner, temp): value}; each pair once."""
    out = {}
    for where, v in need(vals, row):
        m = re.match(r"^(\S+) temp=(-?[\d.]+)$", where)
        if not m or (m.group(1), float(m.group(2))) in out:
            raise DatasheetError(f"{row}: where '{where}' is not one corner and temperature")
        out[(m.group(1), float(m.group(2)))] = v
    return out


def gains_by_code(run: Path, corner: str) -> dict[int, float]:
    """Each code's gain (dB) from the gain bench's post log; the code is read from the gain's
    nearest nominal value (-2 + 2 code), and each code must appear once."""
    out = {}
    for g in post_figures(run, "gain", corner, "gain_db"):
        c = int(round((g + 2.0) / 2.0))
        if c in out or not 0 <= c <= 7 or abs(g - (-2 + 2 * c)) > 0.5:
            raise DatasheetError(f"gain run at {corner}: gain {g} dB does not name one code")
        out[c] = g
    if sorted(out) != list(range(8)):
        raise DatasheetError(f"gain run at {corner}: codes {sorted(out)}")
    return out


def netlist_kinds(run: Path) -> tuple[list[str], list[str]]:
    files = sorted(p.name for p in (run / "netlists").glob("*.spice"))
    schem = [f[:-len(".schematic.spice")] for f in files if f.endswith(".schematic.spice")]
    extr = [f[:-len(".spice")] for f in files if not f.endswith(".schematic.spice")]
    if not files:
        raise DatasheetError(f"{run}/netlists: no netlist recorded")
    return extr, schem


def netlist_word(run: Path) -> str:
    """'extracted core' if the run simulated kg_core's extracted netlist, else 'schematic'."""
    extr, _ = netlist_kinds(run)
    return "extracted core" if "kg_core" in extr else "schematic"


def code_figures(log: Path, stem: str, freqs) -> dict[int, dict[str, float]]:
    """Per-code figures that a deck echoed as 'STEM_c<code>_<f>_db = x' into its log (the psrr
    and core_cmdm benches): {code: {f: x}} for codes 0..7 and each f in freqs; each name must be
    printed exactly once."""
    out: dict[int, dict[str, float]] = {}
    for c in range(8):
        for f in freqs:
            name = f"{stem}_c{c}_{f}_db"
            vals = logged_figures(log, name)
            if len(vals) != 1:
                raise DatasheetError(f"{log}: {len(vals)} '{name} =' lines, not one")
            out.setdefault(c, {})[f] = vals[0]
    return out


def sample_runs(run: Path, bench: str, corner: str) -> list[tuple[int, Path]]:
    """The mismatch samples of a `signoff sim --samples N` run: [(seed, folder)] for each
    RUN/spec/BENCH/CORNER_sample_K/, in seed order. Each deck must have the kit's mismatch on
    (.param MC_MM_SWITCH=1) and a seed of its own (.option seed=K)."""
    base = run / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"{base}: no such run folder")
    out = []
    for d in base.iterdir():
        if not re.fullmatch(rf"{re.escape(corner)}_sample_\d+", d.name):
            continue
        try:
            deck = (d / "run.sp").read_text()
        except OSError as exc:
            raise DatasheetError(f"{d}/run.sp: cannot read ({exc.strerror})") from None
        if not re.search(r"^\.param MC_MM_SWITCH=1\s*$", deck, re.M):
            raise DatasheetError(f"{d}/run.sp: mismatch is not on (no '.param MC_MM_SWITCH=1')")
        m = re.search(r"^\.option seed=(\d+)\s*$", deck, re.M)
        if not m:
            raise DatasheetError(f"{d}/run.sp: no '.option seed='")
        out.append((int(m.group(1)), d))
    if not out:
        raise DatasheetError(f"{base}: no {corner}_sample_N folder")
    seeds = [k for k, _ in out]
    if len(set(seeds)) != len(seeds):
        raise DatasheetError(f"{base}: two samples share a seed")
    return sorted(out)


def spread(xs) -> tuple[float, float, float]:
    """Mean, sigma (n - 1) and worst (the greatest, the least rejection) of dB figures."""
    if len(xs) < 2:
        raise DatasheetError(f"{len(xs)} samples: too few for a sigma")
    a = np.asarray(xs, dtype=float)
    return float(a.mean()), float(a.std(ddof=1)), float(a.max())


def raw_plot(path: Path):
    try:
        plots = rawfile.read(path)
    except (OSError, rawfile.RawFileError) as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    if not plots:
        raise DatasheetError(f"{path}: no plot")
    return plots[0]


def ac_response(run: Path, corner: str, code: int):
    name = "bw.raw" if code == 7 else f"bw_{code}.raw"
    p = raw_plot(run / "spec" / "bw" / corner / name)
    f = np.real(p[p.scale])
    h = np.asarray(p["hd"])
    return f, 20 * np.log10(np.abs(h))


def noise_density(run: Path, corner: str):
    p = raw_plot(run / "spec" / "noise" / corner / "noise_density.raw")
    return np.real(p[p.scale]), np.real(np.asarray(p["onoise_spectrum"]))


def montecarlo_codes(path: Path) -> dict[str, dict[int, tuple[float, float, float, float]]]:
    """doc/montecarlo.md's table of each code's gain error: {corner: {code: (mean, sigma, low,
    high)}}, from cells 'mean / sigma / low..high' under the columns 'code 0' .. 'code 7'."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    out: dict[str, dict[int, tuple[float, float, float, float]]] = {}
    head = None
    for ln in lines:
        if not ln.startswith("|"):
            head = None
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if head is None:
            if "code 0" in cells:
                head = cells
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        row = {}
        for h, c in zip(head, cells):
            m = re.fullmatch(r"code (\d)", h)
            if not m:
                continue
            v = re.fullmatch(r"([+-]?[\d.]+) / ([\d.]+) / ([+-]?[\d.]+)\.\.([+-]?[\d.]+)", c)
            if not v:
                raise DatasheetError(f"{path}: unreadable cell '{c}'")
            row[int(m.group(1))] = tuple(float(x) for x in v.groups())
        if row:
            out[cells[0]] = row
        if out and len(out) == len(CORNERS):
            break
    if sorted(out) != sorted(CORNERS) or any(sorted(r) != list(range(8)) for r in out.values()):
        raise DatasheetError(f"{path}: no per-code table for every corner")
    return out


def crossing_worst(path: Path, row: str) -> tuple[float, str]:
    """The worst figure of a row over the crossings in doc/crossings.md, with its crossing."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None
    best = None
    section = None
    for ln in text.splitlines():
        if ln.startswith("## ") and ":" in ln:
            section = ln[3:].split(":")[0]
        m = re.match(rf"^\| {row}( \(.*?\))? \| [^|]+ \| [^|]+ \| (\S+) \|", ln)
        if m and section:
            v = float(m.group(2))
            if best is None or v > best[0]:
                best = (v, section)
    if best is None:
        raise DatasheetError(f"{path}: no '{row}' line")
    return best


def crossing_run(path: Path) -> tuple[str, str]:
    """(date, commit) of the crossings run, from the first line that crossings/run.py writes."""
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise DatasheetError(f"{path}: cannot read its first line") from None
    m = re.search(r" on (\d{4}-\d{2}-\d{2})[ \d:]*, at commit (\w+)", first)
    if not m:
        raise DatasheetError(f"{path}: no 'on DATE, at commit C' in its first line")
    return m.group(1), m.group(2)


# ---- the area estimate of the blocks not drawn -------------------------------------------------

_DEV = re.compile(r"^X\S+\s.*?sky130_fd_pr__(\S+)\s(.*)$", re.I)


def device_area(cell: str) -> float:
    """Sum of the gate areas (W L) of the MOS devices and of the bodies (w l) of the resistors
    and MIM capacitors of one leaf netlist, in um2; subcircuits of the project are not followed."""
    text = (ROOT / "circuit" / f"{cell}.spice").read_text()
    total = 0.0
    for ln in text.splitlines():
        m = _DEV.match(ln.strip())
        if not m:
            continue
        p = dict((k.lower(), v) for k, v in re.findall(r"(\w+)=([\d.eE+-]+)", m.group(2)))
        if "w" in p and "l" in p:
            total += float(p["w"]) * float(p["l"]) * float(p.get("mult", 1))
        elif "l" in p and m.group(1).startswith("res_"):
            width = {"res_high_po_0p35": 0.35, "res_high_po_0p69": 0.69,
                     "res_high_po_1p41": 1.41}.get(m.group(1).split()[0], 0.35)
            total += width * float(p["l"])
    return total


def mos_count(cell: str) -> int:
    text = (ROOT / "circuit" / f"{cell}.spice").read_text()
    return sum(1 for ln in text.splitlines()
               if ln[:1] in "Xx" and re.search(r"sky130_fd_pr__[np]fet", ln))


# ---- plots -------------------------------------------------------------------------------------

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 100})
    return plt


def plot_gain(path: Path, gains: dict[str, dict[int, float]]):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.0, 2.8))
    for corner, g in gains.items():
        ax.plot(range(8), [g[c] - (-2 + 2 * c) for c in range(8)], "o-", ms=3, label=corner)
    ax.axhline(0.3, color="k", lw=0.6, ls="--")
    ax.axhline(-0.3, color="k", lw=0.6, ls="--")
    ax.set_xlabel("code")
    ax.set_ylabel("gain error at 2 kHz (dB)")
    ax.set_ylim(-0.35, 0.35)
    ax.grid(alpha=0.3)
    ax.legend(ncol=5, fontsize=6, loc="upper center")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_ac(path: Path, curves: dict[int, tuple[np.ndarray, np.ndarray]]):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.0, 2.8))
    for code, (f, db) in sorted(curves.items()):
        ax.semilogx(f, db, lw=1, label=f"code {code}")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("OUTP − OUTN over INP − INN (dB)")
    ax.set_xlim(100, 1e7)
    ax.set_ylim(-30, 16)
    ax.grid(alpha=0.3, which="both")
    ax.legend(ncol=4, fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_noise(path: Path, curves: dict[str, tuple[np.ndarray, np.ndarray]]):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.0, 2.8))
    for corner, (f, v) in curves.items():
        ax.loglog(f, v * 1e9, lw=1, label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/√Hz), +12 dB")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_thd(path: Path, thd: dict[str, list[float]]):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.0, 2.6))
    x = np.arange(len(THD_CODES))
    w = 0.8 / max(1, len(thd))
    for i, (corner, vals) in enumerate(thd.items()):
        ax.bar(x + (i - (len(thd) - 1) / 2) * w, vals, w, label=corner)
    ax.axhline(-55, color="k", lw=0.6, ls="--")
    ax.set_xticks(x, [f"code {c}, {a} Vpp" for c, a in THD_CODES])
    ax.set_ylabel("THD at 2 kHz (dBc)")
    ax.set_ylim(-95, -40)
    ax.invert_yaxis()
    ax.grid(alpha=0.3, axis="y")
    ax.legend(ncol=5, fontsize=6, loc="lower center")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_timing(path: Path, t, traces: dict[str, np.ndarray], vdd: float):
    """A timing diagram: each logic trace as a 0/1 strip, G as its code value."""
    plt = _plt()
    names = list(traces)
    fig, axes = plt.subplots(len(names), 1, sharex=True, figsize=(5.0, 0.45 * len(names) + 0.8))
    for ax, name in zip(axes, names):
        y = traces[name]
        ax.plot(t * 1e3, y, lw=0.9, drawstyle="steps-post")
        ax.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=7)
        ax.set_yticks([0, 7] if name == "G" else [])
        for s in ("top", "right", "left"):
            ax.spines[s].set_visible(False)
    axes[-1].set_xlabel("time (ms)")
    fig.tight_layout(h_pad=0.1)
    fig.savefig(path)
    plt.close(fig)


# ---- the datasheet -----------------------------------------------------------------------------

def fmt(x: float, nd: int = 3) -> str:
    if x == 0:
        return "0"
    return f"{x:.{nd}g}" if abs(x) >= 1e-3 else f"{x:.2e}"


def per_corner(vals, row: str) -> dict[str, list[float]]:
    out: dict[str, list[float]] = defaultdict(list)
    for where, v in need(vals, row):
        out[where.split()[0]].append(v)
    return out


def command_notes(run: Path, bench: str, corner: str = "tt") -> list[str]:
    path = run / "spec" / bench / corner / "command.log"
    try:
        return [ln[2:].strip() for ln in path.read_text().splitlines() if ln.startswith("# ")]
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None


def build(run: Path, core: Path, mc: Path, crossings: Path, out: Path, date: str,
          samples: Path = Path("build/psrr_samples")) -> str:
    vals = values(run)
    cvals = values(core)
    extr, schem = netlist_kinds(run)
    where_x = results.describe(extr, schem, ROOT / "circuit")
    runname = f"`signoff run signoff/kedgegain.toml` of {date}"
    X = f"[extracted core; {run.name} run]"
    doc = out.parent
    L: list[str] = []
    add = L.append

    add("# kedgegain — datasheet")
    add("")
    add(f"Generated by `python3 -m kedgegain.datasheet` (kedgegain/datasheet.py, `make datasheet`) "
        f"from {runname} (folder {run}), `signoff run signoff/kg_core.toml` (folder {core}), "
        f"`make psrr-samples` (folder {samples}), {mc} and {crossings}; do not edit. Figures "
        f"marked *extracted core* are from transistor "
        f"netlists with the drawn core extracted (netlists: {where_x}); *schematic* marks a figure from "
        f"netlists with no drawn block in it; *model* marks kedgegain/model.py. Corners: "
        + "; ".join(f"{c} = {t}" for c, t in CORNER_TEXT.items()) + ".")
    add("")
    add("## What it is")
    add("")
    add("A programmable gain amplifier for SKY130 between a photodiode transimpedance stage and a "
        "10-bit SAR ADC: single-ended input against the TIA's reference level, differential output "
        "held at VDD/2, gain −2 to +12 dB in eight 2 dB steps (gain = −2 + 2·code dB, code on "
        "G2..G0), under 30 µA at 1.8 V. Gm-boosted degeneration: a PMOS level-shifter pair drives "
        "a tapped res_high_po string and grounded boost loops force the input across the selected "
        "section, so the gain is a ratio of identical resistor units. A small test sequencer "
        "(rtl/kedgegain_seq.sv, sky130_fd_sc_hd) steps the eight codes from a tester clock.")
    add("")
    add("## Pins")
    add("")
    add("| pin | dir | function |")
    add("|---|---|---|")
    for p, d, f in [
            ("VDD, VSS", "supply", "1.62–1.98 V"),
            ("INP", "in", "signal from the TIA: 0.32 V ± 30 mV common mode, ≤ 0.25 Vpp"),
            ("INN", "in", "the TIA's reference level, held at INP's common mode; a DC difference "
             "between INP and INN is amplified with the signal and counts against the input range"),
            ("TIN", "in", "tester input, selected when TSEL = 1"),
            ("TSEL", "in", "1 = tester input (from the sequencer)"),
            ("G2, G1, G0", "in", "gain code, binary, VDD-level logic"),
            ("PD", "in", "1 = power down, VDD-level logic; the reference may be off while PD is high"),
            ("IBIAS", "in", "reference: 1.0 µA pulled out of the pin (held at VDD in power-down)"),
            ("OUTP, OUTN", "out", "OUTP − OUTN = G·(INP − INN); each for 2 pF (the ADC); at VDD "
             "through R_L in power-down"),
            ("sequencer: TCK, RST_N, TEST, GAIN[2:0]", "in",
             "tester clock, asynchronous reset (active low), test mode, gain code in normal use"),
            ("sequencer: G[2:0], TSEL, STROBE", "out", "to the IP's G2..G0 and TSEL; STROBE marks code 0")]:
        add(f"| {p} | {d} | {f} |")
    add("")
    add("## Operating conditions")
    add("")
    add("| quantity | range |")
    add("|---|---|")
    add("| supply VDD | 1.62 to 1.98 V (1.8 V typical) |")
    add("| temperature | −10 to 70 °C |")
    add("| input common mode | 0.29 to 0.35 V (0.32 V typical), INP and INN alike |")
    add("| input signal | ≤ 0.25 Vpp single-ended: INP − INN within ±0.125 V, a DC difference "
        "included (≤ 0.125 Vpp at +12 dB for the THD figure) |")
    add("| load | 2 pF on each output |")
    add("| reference | 1.0 µA out of IBIAS |")
    add("")

    # gain
    gains = {c: gains_by_code(run, c) for c in CORNERS}
    plot_gain(doc / "ds_gain.png", gains)
    sig = {}
    for where, v in need(vals, "gain_step_sigma"):
        m = re.search(r"step=(\d)", where)
        if not m:
            raise DatasheetError(f"gain_step_sigma: where '{where}' names no step")
        sig[int(m.group(1))] = v
    mcc = montecarlo_codes(mc)
    add("## Gain")
    add("")
    add(f"AC at 2 kHz, both inputs at 0.32 V (gain bench) {X}. Step error σ: the 2 dB step from "
        "code − 1 to code, 30 fixed-seed mismatch samples at tt (step bench) [extracted core]. "
        f"Monte Carlo: the model's spread ({mc}) [model].")
    add("")
    add("| code | nominal (dB) | tt (dB) | least over corners | greatest | step error σ (dB) "
        "| MC σ at tt (dB) | MC 0.135–99.865 % over corners (dB) |")
    add("|---|---|---|---|---|---|---|---|")
    for c in range(8):
        g = [gains[k][c] for k in CORNERS]
        lo = min(mcc[k][c][2] for k in CORNERS)
        hi = max(mcc[k][c][3] for k in CORNERS)
        step = f"{sig[c]:.4f}" if c in sig else "—"
        add(f"| {c} | {-2 + 2 * c:+d} | {gains['tt'][c]:.3f} | {min(g):.3f} | {max(g):.3f} | "
            f"{step} | {mcc['tt'][c][1]:.4f} | {lo:+.3f} to {hi:+.3f} (error) |")
    add("")
    add("![gain error per code at each corner](ds_gain.png)")
    add("")
    gcm = need(vals, "gain_error_cm")
    tcm = need(vals, "thd_cm")
    wg = min(gcm, key=lambda x: x[1])
    wt = max(tcm, key=lambda x: x[1])
    add("## Input range")
    add("")
    add(f"With both inputs at the ends of the common-mode range (0.29 and 0.35 V), every code's "
        f"gain error is within {wg[1]:.3f} dB (worst at {wg[0]}) and THD within {wt[1]:.1f} dBc "
        f"(worst at {wt[0]}; the signal then spans 0.165 to 0.475 V) {X}.")
    add("")
    ocm = per_corner(vals, "output_common_mode")
    add("## Output common mode")
    add("")
    add(f"Held at VDD/2 by a replica (kg_cmrep): mean of (OUTP + OUTN)/2 over the func run {X}: "
        + ", ".join(f"{c} {ocm[c][0]:.3f} V" for c in CORNERS) + ".")
    add("")
    add_rejection(add, vals, run, cvals, core, samples)
    noise = per_corner(vals, "noise")
    curves = {c: noise_density(run, c) for c in ("tt", "fs_hot")}
    plot_noise(doc / "ds_noise.png", curves)
    add("## Noise")
    add("")
    add(f"Differential output noise at +12 dB, integrated 10 Hz to 100 kHz (.noise) {X}: "
        + ", ".join(f"{c} {noise[c][0]:.1f} µVrms" for c in CORNERS)
        + " (limit 250). Input-referred at +12 dB: divide by 3.98. The kit's poly resistors "
          "carry no 1/f term in .noise; doc/design-notes.md § 2.1 bounds it (0.2–7 µVrms).")
    add("")
    add("![output noise density at +12 dB](ds_noise.png)")
    add("")
    thd = {c: v for c, v in per_corner(vals, "thd").items()}
    plot_thd(doc / "ds_thd.png", {c: thd[c] for c in CORNERS})
    add("## Distortion")
    add("")
    add(f"THD at 2 kHz, input at 0.32 V common mode, transient with a coherent FFT {X}:")
    add("")
    add("| corner | " + " | ".join(f"code {c}, {a} Vpp" for c, a in THD_CODES) + " |")
    add("|---|" + "---|" * len(THD_CODES))
    for c in CORNERS:
        add(f"| {c} | " + " | ".join(f"{v:.1f} dBc" for v in thd[c]) + " |")
    add("")
    add("![THD per code](ds_thd.png)")
    add("")
    bw = per_corner(vals, "bandwidth")
    plot_ac(doc / "ds_ac.png", {c: ac_response(run, "tt", c) for c in range(8)})
    add("## Bandwidth")
    add("")
    add(f"−3 dB bandwidth at +12 dB with 2 pF on each output {X}: "
        + ", ".join(f"{c} {bw[c][0]:.1f} kHz" for c in CORNERS) + " (limit 150). The AC response "
        "of every code at tt (bw bench) is below.")
    add("")
    add("![AC response per code, tt](ds_ac.png)")
    add("")
    caps = ("1p", "2p", "4p")
    track = {c: {cap: post_figures(run, "track", c, f"track_{cap}_us")[0] for cap in caps}
             for c in CORNERS}
    rout = {c: post_figures(run, "track", c, "rout_kohm")[0] for c in CORNERS}
    add("## Output drive")
    add("")
    add("Each output is resistive: R_L from VDD with the copy Mc and the I_cm sink as current "
        "sinks, so its output resistance is about R_L, and the ADC's sampling capacitor, switched "
        "onto the output, settles through it. Output resistance, the larger of the two outputs, "
        f"|Z| at 1 kHz (track bench) {X}: "
        + ", ".join(f"{c} {rout[c]:.0f} kΩ" for c in CORNERS) + ".")
    add("")
    add(f"Track time of a SAR sampler (track bench) {X}: a sampling capacitor C_s on each output "
        "(kit MIM capacitors through a kit CMOS switch of at most 2.1 kΩ), reset to VSS and then "
        "switched onto the output, the 2 pF load kept; +12 dB at full swing (INP 0.125 V above "
        "INN, 0.5 V differential out); the least track time after which the sampled difference "
        "stays within half an LSB of a 10-bit converter over a 1.0 V differential full scale "
        "(±0.49 mV) of the output's value just before the switch closed:")
    add("")
    add("| corner | C_s = 1 pF | C_s = 2 pF | C_s = 4 pF |")
    add("|---|---|---|---|")
    for c in CORNERS:
        add(f"| {c} | " + " | ".join(f"{track[c][cap]:.2f} µs" for cap in caps) + " |")
    add("")
    add(f"The 2 pF case is held at most 10 µs at every corner (row track_time). With 4 pF the "
        f"time reaches {max(track[c]['4p'] for c in CORNERS):.2f} µs; the kick of a reset "
        "capacitor takes the lower output's cascode out of saturation for about a microsecond, "
        "after which the sampled value settles as R_out × (2 pF + C_s + wiring).")
    add("")
    idd = need(vals, "supply_current")[0][1]
    cw, cwhere = crossing_worst(crossings, "supply_current")
    temps = (-10.0, 70.0)
    bias_idd = {(c, t): deck_figures(run, "bias", f"{c}_temp_{t:g}", "idd_ua")[0]
                for c in CORNERS for t in temps}
    bw_key = max(bias_idd, key=bias_idd.get)
    add("## Supply current")
    add("")
    add(f"{idd:.2f} µA at tt, 1.8 V, 27 °C, everything from VDD including the 1.0 µA reference "
        f"(idd bench) {X}. At every corner at both temperature ends, after a normal power-up "
        f"(bias bench, mean over the last 50 µs of its run) {X}:")
    add("")
    temp_table(add, bias_idd, temps, "µA")
    cdate, ccommit = crossing_run(crossings)
    cnote = (f", run of {cdate} at commit {ccommit}" if cdate == date else
             f"; that run is of the circuit at commit {ccommit}, {cdate}, before the one above, "
             "and was not rerun since")
    add(f"The most: {bias_idd[bw_key]:.2f} µA at {bw_key[0]}, {bw_key[1]:g} °C; at the crossings "
        f"of the ranges {cw:.1f} µA at {cwhere} (`make crossings`, {crossings}{cnote}) "
        "[extracted core]. "
        "The output branches hold OUT at VDD/2, so their current goes as VDD / R_L, and the "
        "resistor-set bias branches as 1/R: the fast corner with low resistors at 1.98 V draws "
        "the most.")
    add("")
    add_power_down(add, vals, run, X, idd, bias_idd[bw_key])
    off = need(vals, "offset_sigma")[0][1]
    add("## Offset")
    add("")
    add(f"Untrimmed differential output offset at +12 dB, σ over 30 fixed-seed mismatch samples at "
        f"tt: {off:.2f} mV (offset bench) {X}. The stretch aim of 5 mV is not met; the shares by "
        "device are in doc/design-notes.md § 4.1.")
    add("")
    pm = need(vals, "loop_phase_margin")
    apm = need(vals, "cascode_phase_margin")
    rpm = need(vals, "replica_phase_margin")
    st = per_corner(vals, "startup")
    hm = per_corner(vals, "headroom_margin")
    add("## Stability, start-up and headroom")
    add("")
    add(f"Boost loops, every code, differential and common mode, vip 0.165/0.32/0.475 V: ≥ "
        f"{min(v for _, v in pm):.1f}°; active cascodes ≥ {min(v for _, v in apm):.1f}°; output "
        f"common-mode replica ≥ {min(v for _, v in rpm):.1f}° (loop bench) {X}. Start-up from the "
        f"supply ramp's end to both outputs within 10 mV: ≤ {max(v[0] for v in st.values()):.2f} µs "
        f"(startup bench); once the bias runs, the start-up device carries at most "
        f"{max(v for _, v in need(vals, 'startup_release')) * 1e3:.1f} pA and the PMOS cascodes on "
        f"vbpc keep at least {min(v for _, v in need(vals, 'bias_cascode_margin')):.1f} mV above "
        f"V_DSsat, at every corner at −10 and 70 °C (bias bench). Least V_DS − V_DSsat of the "
        f"node-A window: "
        + ", ".join(f"{c} {hm[c][0]:.1f} mV" for c in CORNERS) + " (headroom bench).")
    add("")

    # test mode
    tp = per_corner(vals, "test_pass")["tt"]
    period, (settle, settle_tol), traces, t_tp = test_mode(run, vdd=1.8)
    plot_timing(doc / "ds_timing.png", t_tp, traces, 1.8)
    add("## Test mode and its timing")
    add("")
    add("TEST high starts a pass on the first rising TCK edge at which TEST is high: the sequencer "
        "sets TSEL = 1 (the IP takes TIN) and G = 0 with STROBE high; each following rising edge "
        "steps G by one, 0 … 7, and wraps to 0 with STROBE high again. TEST falling, or RST_N "
        "low, at any point of a pass ends test mode at once, without a TCK edge: TSEL = 0, "
        "STROBE = 0, G = GAIN; TEST rising again starts a new pass at code 0. In normal mode "
        "G = GAIN through one multiplexer a bit (no TCK needed). TEST and RST_N are asynchronous "
        "to TCK: change them away from the rising edge (rtl/kedgegain_seq.sv).")
    add("")
    add(f"Timing (testpass bench: the sequencer's synthesised netlist, the kit's standard cells at "
        f"transistor level, driving the IP at tt) {X}: TCK period ≥ {period * 1e3:g} ms "
        f"(≤ {1 / period:.0f} Hz); it holds a code step's settling (at most {settle * 1e6:.1f} µs to "
        f"{settle_tol} % of the tone, measured in the run; the tester skips 40 µs) and two whole "
        f"periods of a "
        f"2 kHz tone. The pass at that period reads each code's gain within "
        f"{max(abs(v) for v in tp):.3f} dB of nominal (" + ", ".join(f"{v:+.3f}" for v in tp)
        + " dB, codes 0..7).")
    add("")
    add("![test-mode timing: one pass](ds_timing.png)")
    add("")
    seqf = per_corner(vals, "sequencer_bench")["tt"][0]
    setup = per_corner(vals, "sequencer_setup_slack")["tt"][0]
    hold = per_corner(vals, "sequencer_hold_slack")["tt"][0]
    route = per_corner(vals, "sequencer_route")["tt"][0]
    fnotes = command_notes(run, "flow")
    area_note = next((n for n in fnotes if n.startswith("core area")), None)
    if area_note is None:
        raise DatasheetError("flow run: no 'core area' note")
    m = re.search(r"core area ([\d.]+) um2, die area ([\d.]+) um2", area_note)
    if not m:
        raise DatasheetError(f"flow run: unreadable note '{area_note}'")
    seq_core, seq_die = float(m.group(1)), float(m.group(2))
    add(f"Sequencer checks: self-checking Icarus bench and reset test, {seqf:g} failures (seq "
        f"bench); routed through the stock OpenROAD flow (sky130hd) at a 100 ns TCK: worst setup "
        f"slack {setup:.2f} ns, hold {hold:.3f} ns (slow and fast Liberty, 5 % derate), "
        f"{route:g} route and antenna violations (flow bench).")
    add("")

    # model
    ma = per_corner(vals, "model_agreement")
    add("## The model")
    add("")
    add("kedgegain/model.py gives each code's gain from the tap ratios, the copy ratio, the boost "
        "loop's gain, M1's g_m/g_ds and the output conductance, with parameters from block runs "
        f"at each corner (model bench). Model minus transistors on the +12 dB gain [model "
        f"against the extracted core; {run.name} run]: "
        + ", ".join(f"{c} {ma[c][0]:+.4f} dB" for c in CORNERS) + f" (limit ±0.1). Its "
        f"Monte Carlo ({mc}) [model] is in the gain table above.")
    add("")

    # area
    core_area = per_corner(cvals, "core_area")
    ca = next(iter(core_area.values()))[0]
    drawn_dev = sum(device_area(c) for c in DRAWN)
    factor = ca / drawn_dev
    # blocks of minimum-size devices (the selector's gates, the decoder) are bounded below by
    # standard-cell density instead: sky130_fd_sc_hd's nand2_1, 4 transistors in 3.75 um2
    est = {c: max(device_area(c) * factor, mos_count(c) * 3.75 / 4) for c in NOT_DRAWN}
    add("## Area")
    add("")
    add("| part | area (µm²) | source |")
    add("|---|---|---|")
    add(f"| kg_core (level shifter, boost, switches, string, mirror, wiring) | {ca:.0f} | drawn, "
        f"bounding box [extracted core; {core.name} run] |")
    for c, a in est.items():
        how = (f"its device area ({device_area(c):.0f} µm²) times the drawn core's ratio of box "
               f"to device area ({factor:.2f})" if a > mos_count(c) * 3.75 / 4 else
               f"{mos_count(c)} transistors at standard-cell density (nand2_1: 4 in 3.75 µm²)")
        add(f"| {c} | {a:.0f} | estimate, not drawn: {how} |")
    add(f"| kedgegain_seq | {seq_die:.0f} | routed die (core {seq_core:.0f} µm²), flow bench |")
    total = ca + sum(est.values()) + seq_die
    add(f"| total | {total:.0f} | of which {ca:.0f} drawn; the rest estimated or routed apart |")
    add("")
    add("![the drawn core](kg_core.png)")
    add("")
    return "\n".join(L)


def temp_table(add, table: dict[tuple[str, float], float], temps, unit: str) -> None:
    """A table of one figure at each corner (rows) and temperature end (columns)."""
    add("| corner | " + " | ".join(f"{t:g} °C" for t in temps) + " |")
    add("|---|" + "---|" * len(temps))
    for c in CORNERS:
        add(f"| {c} | " + " | ".join(f"{table[(c, t)]:.2f} {unit}" for t in temps) + " |")
    add("")


PSRR_FREQS = {"1k": "1 kHz", "100k": "100 kHz"}     # benches/psrr.sp: psrr_c<code>_<f>_db
SUPPLY_REJECTION_MAX_DB = -60.0                      # the supply_rejection row's max
CMDM_FREQS = {"2k": "2 kHz", "100k": "100 kHz"}     # benches/core_cmdm.sp: cmdm_c<code>_<f>_db


def run_date(folder: Path) -> str:
    """The date of a signoff sim run: its results table's time."""
    path = folder / "spec" / "values.csv"
    try:
        return datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read ({exc.strerror})") from None


def add_rejection(add, vals, run: Path, cvals, core: Path, samples: Path) -> None:
    """The supply and common-mode rejection section: the supply_rejection row's run per code and
    corner (psrr bench), the same bench on the mismatch samples of `make psrr-samples` at tt
    (mean, sigma, worst per code and frequency), and the core_symmetry row's run per code and
    corner (core_cmdm bench, signoff/kg_core.toml). Each figure names its run and netlist; a
    missing sample run is said so in the datasheet, with no figure."""
    label = f"[{netlist_word(run)}; {run.name} run]"
    row = per_corner(vals, "supply_rejection")
    psrr = {}
    for c in CORNERS:
        if len(row[c]) != 2 * 8:
            raise DatasheetError(f"supply_rejection at {c}: {len(row[c])} values, not 16")
        psrr[c] = code_figures(run / "spec" / "psrr" / c / "run.log", "psrr", PSRR_FREQS)
        if abs(max(row[c]) - max(v for fv in psrr[c].values() for v in fv.values())) > 1e-3:
            raise DatasheetError(f"psrr run at {c}: the per-code figures do not hold the row's worst")
    worst_c = max(CORNERS, key=lambda c: max(row[c]))
    add("## Supply and common-mode rejection")
    add("")
    add(f"Supply rejection (psrr bench): an AC source on VDD, the 1.0 µA reference ideal, both "
        f"inputs at 0.32 V with no AC; 20 log10 |OUTP − OUTN| per volt on VDD, every code, "
        f"nominal (no mismatch) {label}. Row supply_rejection: at most "
        f"{SUPPLY_REJECTION_MAX_DB:g} dB at every code, both frequencies and every corner; worst "
        f"{max(row[worst_c]):.1f} dB at {worst_c}.")
    add("")
    for f, ftext in PSRR_FREQS.items():
        add(f"| code | " + " | ".join(f"{c}, {ftext}" for c in CORNERS) + " |")
        add("|---|" + "---|" * len(CORNERS))
        for code in range(8):
            add(f"| {code} | " + " | ".join(f"{psrr[c][code][f]:.1f} dB" for c in CORNERS) + " |")
        add("")
    if not samples.exists():
        add(f"On mismatch: no sample run, {samples} is missing (`make psrr-samples` writes it); "
            "no figure.")
        add("")
    else:
        runs = sample_runs(samples, "psrr", "tt")
        figs = [code_figures(d / "run.log", "psrr", PSRR_FREQS) for _, d in runs]
        seeds = [k for k, _ in runs]
        seed_text = (f"seeds {seeds[0]}–{seeds[-1]}" if seeds == list(range(seeds[0], seeds[-1] + 1))
                     else "seeds " + ", ".join(map(str, seeds)))
        slabel = f"[{netlist_word(samples)}; {samples.name} run]"
        add(f"On mismatch: the psrr bench on {len(runs)} fixed-seed mismatch samples at tt "
            f"({seed_text}, the kit's mismatch on; `signoff sim signoff/kedgegain.toml psrr "
            f"--corner tt --samples {len(runs)}`, `make psrr-samples`, folder {samples}, "
            f"{run_date(samples)}) {slabel}. Mean, σ (n − 1) and worst (the greatest) of the dB "
            f"figures over the {len(runs)} samples:")
        add("")
        add("| code | " + " | ".join(f"{t} mean | {t} σ | {t} worst" for t in PSRR_FREQS.values())
            + " |")
        add("|---|" + "---|" * (3 * len(PSRR_FREQS)))
        worst = None
        for code in range(8):
            cells = []
            for f in PSRR_FREQS:
                mean, sig, w = spread([g[code][f] for g in figs])
                cells += [f"{mean:.1f} dB", f"{sig:.1f} dB", f"{w:.1f} dB"]
                if worst is None or w > worst[0]:
                    worst = (w, code, f)
            add(f"| {code} | " + " | ".join(cells) + " |")
        add("")
        than = ("above (worse than)" if worst[0] > SUPPLY_REJECTION_MAX_DB else "within")
        add(f"Worst sample over the codes and both frequencies: {worst[0]:.1f} dB (code "
            f"{worst[1]}, {PSRR_FREQS[worst[2]]}) {slabel}, {than} the "
            f"{SUPPLY_REJECTION_MAX_DB:g} dB that the supply_rejection row holds for the nominal "
            "circuit. The nominal figures give the balance of the two sides as designed; the "
            "samples give what mismatch between the sides leaves.")
        add("")
    crow = per_corner(cvals, "core_symmetry")
    ccorners = list(crow)
    cmdm = {}
    for c in ccorners:
        if len(crow[c]) != 2 * 8:
            raise DatasheetError(f"core_symmetry at {c}: {len(crow[c])} values, not 16")
        cmdm[c] = code_figures(core / "spec" / "core_cmdm" / c / "run.log", "cmdm", CMDM_FREQS)
    clabel = f"[{netlist_word(core)}; {core.name} run]"
    add(f"Common-mode rejection of the core (core_cmdm bench, `signoff run signoff/kg_core.toml`): "
        f"both inputs driven together through the TIA's 1 kΩ, 20 log10 |(OUTP − OUTN) / v_in|, "
        f"every code, nominal {clabel}. Row core_symmetry: at most −40 dB; worst "
        f"{max(max(v) for v in crow.values()):.1f} dB. Each cell is "
        + " / ".join(CMDM_FREQS.values()) + ":")
    add("")
    add("| code | " + " | ".join(ccorners) + " |")
    add("|---|" + "---|" * len(ccorners))
    for code in range(8):
        add(f"| {code} | " + " | ".join(
            " / ".join(f"{cmdm[c][code][f]:.1f}" for f in CMDM_FREQS) + " dB" for c in ccorners)
            + " |")
    add("")


FRAME_HZ = 100.0          # the example duty-cycled frame: 100 frames a second,
WINDOWS = 4               # four receive windows a frame,
WINDOW_S = 50e-6          # each 50 us long and preceded by its wake-up


def add_power_down(add, vals, run: Path, X: str, idd_tt: float, idd_max: float) -> None:
    """The power-down section: the current with PD high, the outputs and inputs then, the
    wake-up per corner and code, and the average current of an example frame (a calculation)."""
    temps = (-10.0, 70.0)
    ipd = at_temps(vals, "pd_current")
    diff = at_temps(vals, "pd_outputs")
    iin = at_temps(vals, "pd_input_current")
    wake = per_corner(vals, "wake_time")
    for c in CORNERS:
        if len(wake[c]) != 2:
            raise DatasheetError(f"wake_time at {c}: {len(wake[c])} values, not 2 (codes 0, 7)")
    add("## Power-down and wake-up")
    add("")
    add("PD = 1 powers the IP down: every bias line is pulled to the rail that turns its devices "
        "off, the boost nodes are clamped to VSS and the start-up is held off; the reference "
        "current may be off (IBIAS is then held at VDD; a reference left running draws its 1 µA "
        "from VDD through the IP). Both outputs go to VDD through R_L. Nothing is in series with "
        "the signal path. In test mode PD is low.")
    add("")
    add(f"Supply current with PD high and the reference off, from a transient (pd bench: PD rises "
        f"at 20 µs, mean over 300–400 µs) {X}:")
    add("")
    temp_table(add, ipd, temps, "nA")
    add(f"In power-down the outputs differ by at most {max(diff.values()):.4f} mV, and INP, INN "
        f"and TIN draw at most {max(iin.values()) * 1e3:.0f} pA (pd bench, every corner at both "
        f"temperature ends) {X}.")
    add("")
    add(f"Wake-up: PD falls and the reference current starts at the same edge; the time until "
        f"both outputs are within 1 mV of their settled values, read from the end of the same run "
        f"(wake bench) {X}:")
    add("")
    add("| corner | code 0 | code 7 |")
    add("|---|---|---|")
    for c in CORNERS:
        add(f"| {c} | {wake[c][0]:.1f} µs | {wake[c][1]:.1f} µs |")
    add("")
    wg = max(v for _, v in need(vals, "wake_gain"))
    within = "under 0.000001 dB (the post script prints 6 decimals)" if wg == 0 else f"within {wg:.6f} dB"
    add(f"Gain right after wake-up (wakegain bench, tt): a 2 kHz tone of 0.125 Vpp, three wake-ups "
        f"a code at different phases of the tone; each code's gain 50 µs after each wake-up, a "
        f"least-squares fit of output against input over the next 50 µs, against the same fit at "
        f"the same phase of the tone late in the run: {within} at every code (limit 0.05 dB) {X}.")
    add("")
    tw_tt = max(wake["tt"])
    tw = max(max(v) for v in wake.values())
    on = WINDOWS * FRAME_HZ
    for label, t_w, i_on, i_pd in (
            ("at tt", tw_tt, idd_tt, max(ipd[("tt", t)] for t in temps) * 1e-3),
            ("with the worst wake-up, supply and power-down current of any corner and "
             "temperature end", tw, idd_max, max(ipd.values()) * 1e-3)):
        duty = on * (t_w * 1e-6 + WINDOW_S)
        avg = duty * i_on + (1 - duty) * i_pd
        add(f"- Example frame, {label} [calculation from the figures above]: {FRAME_HZ:g} Hz, "
            f"{WINDOWS} receive windows of {WINDOW_S * 1e6:g} µs each preceded by its wake-up of "
            f"{t_w:.1f} µs: on {duty * 100:.2f} % of the time at {i_on:.2f} µA (the supply current "
            f"taken over the whole wake-up as well), {i_pd * 1e3:.2f} nA otherwise: "
            f"{avg:.3f} µA on average.")
    add("")


def test_mode(run: Path, vdd: float):
    """The TCK period of the testpass run (its deck's .param T), the settling the post script
    measured, and the logic traces of the run for the timing diagram."""
    folder = run / "spec" / "testpass" / "tt"
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").exists() else ""
    m = re.search(r"^\.param\s+T=([\d.]+)(m|u)?", deck, re.M)
    if not m:
        raise DatasheetError(f"{folder}/run.sp: no '.param T='")
    period = float(m.group(1)) * {"m": 1e-3, "u": 1e-6, None: 1.0}[m.group(2)]
    post = (folder / "post.log").read_text() if (folder / "post.log").exists() else ""
    s = re.findall(r"settles to ([\d.]+)% of the tone in ([\d.]+) (ns|us|ms)", post)
    if len(s) != 8:
        raise DatasheetError(f"{folder}/post.log: {len(s)} settling figures, not 8")
    settle = max(float(v) * {"ns": 1e-9, "us": 1e-6, "ms": 1e-3}[u] for _, v, u in s)
    settle_tol = s[0][0]
    p = raw_plot(folder / "testpass.raw")
    t = np.real(p[p.scale])
    th = vdd / 2
    bits = {n: (np.real(p[f"v({n})"]) > th).astype(float) for n in ("g2", "g1", "g0", "tsel", "strobe")}
    traces = {"TSEL": bits["tsel"], "STROBE": bits["strobe"],
              "G": 4 * bits["g2"] + 2 * bits["g1"] + bits["g0"]}
    if "v(tck)" in p:
        traces = {"TCK": (np.real(p["v(tck)"]) > th).astype(float), **traces}
    return period, (settle, settle_tol), traces, t


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/kedgegain")
    ap.add_argument("--core", default="build/signoff/kg_core")
    ap.add_argument("--psrr-samples", default="build/psrr_samples",
                    help="the psrr bench's mismatch samples (make psrr-samples)")
    ap.add_argument("--montecarlo", default="doc/montecarlo.md")
    ap.add_argument("--crossings", default="doc/crossings.md")
    ap.add_argument("--out", default="doc/datasheet.md")
    ap.add_argument("--date", default=None, help="the run's date (default: its report's time)")
    a = ap.parse_args(argv)
    run, core = Path(a.run), Path(a.core)
    date = a.date
    if date is None:
        rep = run / "report.json"
        if not rep.exists():
            print(f"datasheet: {rep} missing: not a signoff run folder", file=sys.stderr)
            return 1
        date = datetime.date.fromtimestamp(rep.stat().st_mtime).isoformat()
    out = Path(a.out)
    try:
        text = build(run, core, Path(a.montecarlo), Path(a.crossings), out, date,
                     Path(a.psrr_samples))
    except (DatasheetError, OSError, KeyError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    out.write_text(text + "\n")
    print(f"datasheet: wrote {out} and its plots in {out.parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
