"""The output offset's largest shares at tt, device group by device group.

    python3 -m kedgegain.offset_shares     (from the repository root; `make offset-shares`)

The offset bench (benches/offset.sp: both inputs at 0.32 V, code 7, +12 dB) reads OUTP - OUTN.
To first order that offset is a sum over the devices, sum_i S_i * delta_i, of each device's own
mismatch delta_i times the output's sensitivity S_i to it; the kit draws every device's mismatch
independently, so sigma^2 = sum_i (S_i * sigma_i)^2, and a group's share is the quadrature sum
over its devices. The script gets both factors from the kit at tt, 27 C, 1.8 V:

(a) S_i, in a copy of the netlists under build/offset_shares/circuit/ with a 0 V source in
    series with every MOS gate: ngspice's DC sensitivity analysis (`sens v(outp,outn)`) at the
    bench's operating point, nominal models, gives the derivative of OUTP - OUTN with respect to
    each gate source (mV of output per mV at the gate) and to each resistor element (head and
    body: mV of output per % of the resistor). The TOP largest shares are checked by finite
    differences in the same copy: the gate source at +1 mV and -1 mV, or the resistor's elements
    scaled by 1 +- 1 %, one operating point each.
(b) sigma_i, from the kit's mismatch model (tt_mm, fixed seeds): N_COPIES copies of each device
    alone, its drain and bulk on sources at the V_DS and V_BS that (a)'s operating point gives it
    and its drain current forced to (a)'s value, give the sigma of its V_GS (the gate-referred
    mismatch, threshold and current factor together, at that point); N_RES copies of each
    resistor size give the sigma of R in %. Devices of one model and size at the same operating
    point (within OP_TOL) share one set of copies.

The sum over every device is printed beside the bench's own sigma, read from the spec/values.csv
of a `signoff sim` of the offset bench named by --bench (or not compared). The sum is a property of
the schematic netlists, so the bench must have simulated them all (`signoff sim --schematic`): the
run folder's netlists/ must hold no extracted block (a NAME.spice beside the NAME.schematic.spice
ones), else the script stops. An extracted core gives every device another draw at each seed
(signoff renumbers the extracted devices, and ngspice draws in netlist order), so its 30 samples
are another 30, not the same ones. A bench sigma over n samples is itself a draw: the script
prints its 95 % interval (chi-square with n - 1 degrees of freedom) and whether the sum lies in
it. 30 samples leave that interval at 0.80 to 1.34 times the figure, 300 at 0.93 to 1.09
(`make offset-shares` runs 300); a sum outside it would say the first-order sum misses something
(a large-signal effect, or a mismatch that the gate-referred V_GS does not hold).
MOS devices that carry no DC current (the decoder, the input selector, the off switches) get
sigma 0 and are listed with their sensitivity, which shows that a gate offset there moves
nothing.

Output: a markdown table on stdout and in build/offset_shares.md. A failed ngspice run, a
missing vector or a forced copy that does not carry its current stops the script (exit 1).
"""

import argparse
import collections
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np
from scipy import stats

from kedgegain import gmid, results

ROOT = gmid.ROOT
WORK = ROOT / "build" / "offset_shares"
OUT = ROOT / "build" / "offset_shares.md"
BENCH = ROOT / "benches" / "offset.sp"
CIRCUIT = ROOT / "circuit"
CORNER = ("tt", 27.0, 1.8)           # library, temperature, supply: the bench's tt corner
DV_GATE = 1e-3                       # V, the gate step of (a)
DR_REL = 0.01                        # the resistor step of (a)
N_COPIES = 1000                      # copies per MOS class in (b): sigma to about +-2 %
N_RES = 1000                         # copies per resistor class (linear, so cheap): +-2 %
SEED = 1                             # ngspice's seed for (b): SEED + n in the n-th deck
CHUNK = 1                            # classes a deck in (b): 49 in one deck ran 4.6 min
OP_TOL = (0.05, 0.05, 0.05)          # same class: |I_D| within 5 %, V_DS and V_SB within 50 mV
I_OFF = 10e-9                        # A: below this a device "carries no current"

# Device groups, by the leaf cell and the instance name (without the side letter).
# (cell, regex on the instance name) -> group; the first match wins.
GROUPS = [
    ("kg_lshift", r"^xm1", "M1 pair (upper and lower devices)"),
    ("kg_lshift", r"^xp1", "I1: P1"),
    ("kg_lshift", r"^xr1", "I1: R1"),
    ("kg_boost", r"^xrd", "R_d"),
    ("kg_boost", r"^xnf2", "Mf2"),
    ("kg_boost", r"^xnf", "Mf"),
    ("kg_boost", r"^xp3", "I3"),
    ("kg_boost", r"^xrz", "Rz"),
    ("kg_boost", r"^xpfc", "I_f cascodes"),
    ("kg_boost", r"^xpf", "I_f units"),
    ("kg_boost", r"^xnccas", "Mc_cas"),
    ("kg_boost", r"^xncas", "Mcas"),
    ("kg_boost", r"^xna|^xpal", "active-cascode amplifier MA, MAL"),
    ("kg_mirror", r"^xm", "Mg/Mc units"),
    ("kg_mirror", r"^xr", "Mg/Mc R_s"),
    ("kg_switch", r"", "selector switches"),
    ("kg_degen", r"^xrs", "string"),
    ("kg_degen", r"^xrl", "loads R_L"),
    ("kg_bias", r"^xncm|^xrcm", "I_cm units (MOS and R_cm)"),
    ("kg_bias", r"", "bias (shared lines)"),
    ("kg_cmrep", r"", "cmrep replica"),
    ("kg_insel", r"", "input selector"),
    ("kg_dec", r"", "decoder"),
]

# The leaf cells and parents, in the order the deck includes them.
FILES = ["kg_insel", "kg_dec", "kg_lshift", "kg_boost", "kg_mirror", "kg_switch", "kg_degen",
         "kg_bias", "kg_cmrep", "kg_core", "kedgegain_core", "kedgegain"]

_MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)(.*)$",
                  re.I)
_RES = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_\w+)\s+(.*)$", re.I)
_INST = re.compile(r"^(x\S+)\s+(.*\S)\s*$", re.I)
_PARAM = re.compile(r"(\w+)\s*=\s*([-+\d.eE]+)")


class Device:
    def __init__(self, kind, cell, name, model, params, path):
        self.kind, self.cell, self.name, self.model = kind, cell, name, model
        self.params = params
        self.path = path        # the flattened instance, e.g. xdut.xcore.xkg.xls.xm1ua
        self.group = group_of(cell, name)
        self.op = {}
        self.sens = None        # mV of output per mV at the gate, or per % of resistance
        self.sigma = None       # mV of V_GS, or % of R

    @property
    def size(self):
        p = self.params
        if self.kind == "mos":
            return f"{p['w']:g}/{p['l']:g}"
        return f"l={p['l']:g}"


def group_of(cell, name):
    base = name.lower()
    for c, pat, group in GROUPS:
        if c == cell and re.search(pat, base):
            return group
    return f"{cell} (other)"


# ----------------------------------------------------------------------------- netlist copy

def copy_netlists(dest):
    """Write the circuit files into dest with a 0 V source in series with every MOS gate.

    Returns {subckt: [(instance, subckt)]} and {subckt: [(kind, name, model, params)]}.
    """
    dest.mkdir(parents=True, exist_ok=True)
    calls, devices = collections.defaultdict(list), collections.defaultdict(list)
    subckts = set()
    texts = {}
    for stem in FILES:
        texts[stem] = (CIRCUIT / f"{stem}.spice").read_text()
        subckts |= {m.group(1).lower() for m in
                    re.finditer(r"^\.subckt\s+(\S+)", texts[stem], re.M | re.I)}
    for stem in FILES:
        out, cell = [], None
        for line in texts[stem].splitlines():
            body = line.split("$", 1)[0].rstrip()
            low = body.lower()
            if low.startswith(".subckt"):
                cell = low.split()[1]
            elif low.startswith(".ends"):
                cell = None
            m = _MOS.match(body)
            r = _RES.match(body)
            if cell and m:
                name, d, g, s, b, model, rest = m.groups()
                params = {k.lower(): float(v) for k, v in _PARAM.findall(rest)}
                params = {"w": params.get("w"), "l": params.get("l"), "rest": rest.strip()}
                node = f"osg_{name.lower()}"
                out.append(f"{name} {d} {node} {s} {b} {model}{rest}")
                out.append(f"Vos_{name} {node} {g} 0")
                devices[cell].append(("mos", name.lower(), model, params))
                continue
            if cell and r:
                name, a, b2, sub, model, rest = r.groups()
                params = {k.lower(): float(v) for k, v in _PARAM.findall(rest)}
                devices[cell].append(("res", name.lower(), model, params))
            elif cell and low.startswith("x"):
                inst = _INST.match(body)
                target = inst.group(2).split()[-1].lower() if inst else ""
                if target in subckts:
                    calls[cell].append((inst.group(1).lower(), target))
            out.append(line)
        (dest / f"{stem}.spice").write_text("\n".join(out) + "\n")
    return calls, devices


def flatten(calls, devices, top="kedgegain", prefix="xdut"):
    """Every leaf device of the top cell with its flattened instance path."""
    found = []

    def walk(cell, path):
        for kind, name, model, params in devices.get(cell, []):
            found.append(Device(kind, cell, name, model, params, f"{path}.{name}"))
        for inst, sub in calls.get(cell, []):
            walk(sub, f"{path}.{inst}")

    walk(top, prefix)
    if not found:
        raise gmid.SimulationError("no devices found under the top cell")
    return found


# ----------------------------------------------------------------------------- decks

def bench_lines(circuit_dir):
    """The offset bench's circuit lines (its .control block dropped), on the copied netlists.

    The bench includes the parents; signoff supplies the leaf cells, so the copy includes every
    copied file in their place, once."""
    lines, in_control, placed = [], False, False
    text = BENCH.read_text().splitlines()
    for line in text[1:]:
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control or low.startswith(".end"):
            continue
        m = re.match(r"^\.include\s+(\S+)", line.strip(), re.I)
        if m:
            inc = (BENCH.parent / m.group(1)).resolve()
            if inc.parent == CIRCUIT.resolve():
                if not placed:
                    lines += [f".include {circuit_dir / f'{stem}.spice'}" for stem in FILES]
                    placed = True
                continue
            line = f".include {inc}"
        lines.append(line)
    return lines


def header(title, lib):
    process, temp, vdd = CORNER
    return [f"* {title}",
            f".lib {gmid.model_lib()} {lib}",
            f".temp {temp:g}",
            f".param vdd={vdd:g}",
            ""]


def _res_elem(dev, part):
    return f"@r.{dev.path}.x0.{part}[resistance]"


def nominal_deck(devs, circuit_dir, raw):
    lines = header("offset shares: the offset bench's operating point, nominal models", CORNER[0])
    lines += bench_lines(circuit_dir)
    saves = ["v(outp)", "v(outn)"]
    for d in devs:
        if d.kind == "mos":
            saves += [gmid.probe(d.path, d.model, p) for p in ("id", "vds", "vgs", "vbs")]
        else:
            saves += [_res_elem(d, "rhead"), _res_elem(d, "rbody"), f"@r.{d.path}.x0.rbody[i]"]
    lines.append("")
    for i in range(0, len(saves), 4):
        lines.append(".save " + " ".join(saves[i:i + 4]))
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", "op",
              f"write {raw}", ".endc", ".end", ""]
    return "\n".join(lines)


def sens_deck(circuit_dir, raw):
    """ngspice's DC sensitivity of OUTP - OUTN to every element parameter at the operating
    point: among them each gate source's value (V/V) and each resistor element's resistance
    (V/ohm). A .save line would cut the sensitivity plot down to the saved vectors: none here."""
    lines = header("offset shares: DC sensitivities of the offset bench, nominal models", CORNER[0])
    lines += bench_lines(circuit_dir)
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", "op",
              "sens v(outp,outn)", f"write {raw}", ".endc", ".end", ""]
    return "\n".join(lines)


def _pol(dev):
    return -1.0 if "pfet" in dev.model else 1.0


def read_nominal(devs, vec):
    """Each device's operating point from the nominal raw file (ngspice reports a p-channel's
    id, vds, vgs, vbs with its sign turned, as magnitudes in the n-channel sense)."""
    def get(name):
        for key in (name.lower(), f"i({name.lower()})"):
            if key in vec:
                return float(vec[key][0])
        raise gmid.SimulationError(f"{name} missing from the nominal raw file")

    for d in devs:
        if d.kind == "mos":
            d.op = {p: get(gmid.probe(d.path, d.model, p)) for p in ("id", "vds", "vgs", "vbs")}
        else:
            d.op = {"rhead": get(_res_elem(d, "rhead")), "rbody": get(_res_elem(d, "rbody")),
                    "i": get(f"@r.{d.path}.x0.rbody[i]")}
    return float(vec["v(outp)"][0] - vec["v(outn)"][0])


def read_sens_raw(path):
    """The one-point sensitivity plot: {name: value}. ngspice writes NaN for some model
    parameters that nothing here uses, so finiteness is checked per value read (read_sens)."""
    text = pathlib.Path(path).read_text()
    head, sep, body = text.partition("\nValues:\n")
    nvar = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    npts = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not (sep and nvar and npts) or int(npts.group(1)) != 1 or "Flags: real" not in head:
        raise gmid.SimulationError(f"{path}: not a one-point real raw file")
    names = [line.split()[1].lower()
             for line in head.split("\nVariables:\n", 1)[1].strip("\n").split("\n")]
    tokens = body.split()
    if len(names) != int(nvar.group(1)) or len(tokens) != len(names) + 1 or tokens[0] != "0":
        raise gmid.SimulationError(f"{path}: truncated or garbled")
    return dict(zip(names, (float(t) for t in tokens[1:])))


def read_sens(devs, vec):
    """S of each device: mV of output per mV at its gate, or per % of its resistance."""
    def get(name):
        if name not in vec:
            raise gmid.SimulationError(f"{name} missing from the sensitivity raw file")
        if not math.isfinite(vec[name]):
            raise gmid.SimulationError(f"{name} is not finite in the sensitivity raw file")
        return vec[name]

    for d in devs:
        if d.kind == "mos":
            cell_path, name = d.path.rsplit(".", 1)
            d.sens = get(f"v(v.{cell_path}.vos_{name})")
        else:
            dv = (get(f"v(r.{d.path}.x0.rhead)") * d.op["rhead"]
                  + get(f"v(r.{d.path}.x0.rbody)") * d.op["rbody"])
            d.sens = dv * DR_REL * 1e3          # V per unit change -> mV per %


def classes(devs):
    """Devices that share one set of mismatch copies: one model and size, an operating point
    within OP_TOL of the class's first device; resistors by model and length."""
    out = []
    for d in devs:
        if d.kind == "mos" and abs(d.op["id"]) < I_OFF:
            d.sigma = 0.0
            continue
        for c in out:
            r = c[0]
            if r.kind != d.kind or r.model != d.model or r.size != d.size:
                continue
            if d.kind == "res":
                c.append(d)
                break
            ri, rv, rb = abs(r.op["id"]), r.op["vds"], r.op["vbs"]
            if (abs(abs(d.op["id"]) / ri - 1) <= OP_TOL[0] and abs(d.op["vds"] - rv) <= OP_TOL[1]
                    and abs(d.op["vbs"] - rb) <= OP_TOL[2]):
                c.append(d)
                break
        else:
            out.append([d])
    return out


def _forward(op):
    """(V_DS, V_GS, V_BS) with the terminal at the lower potential (n-channel sense) as the
    source: a device whose current runs backwards (a switch) is copied the other way round."""
    vds, vgs, vbs = op["vds"], op["vgs"], op["vbs"]
    if vds < 0:
        return -vds, vgs - vds, vbs - vds
    return vds, vgs, vbs


def _copies(dev):
    return N_COPIES if dev.kind == "mos" else N_RES


def mismatch_deck(groups, raw, seed):
    """N_COPIES (MOS) or N_RES (resistor) copies of each class's first device, alone, with the
    kit's mismatch.

    MOS: source at 0, drain and bulk on sources at the device's V_DS and V_BS, and its drain
    current forced: a current source pushes I_D into the gate node and a current-controlled
    source (gain 1, sensing the drain source) pulls the drain current back out, so the gate
    settles where the copy carries I_D. Resistor: 1 V across it; R = 1 V / I."""
    lines = header("offset shares: mismatch copies of each device class, tt_mm, fixed seed",
                   f"{CORNER[0]}_mm")
    lines.insert(1, f".option seed={seed}")
    saves, nodesets = [], []
    for k, c in enumerate(groups):
        r = c[0]
        for j in range(_copies(r)):
            key = f"{k}_{j}"
            if r.kind == "mos":
                s = _pol(r)
                vds, vgs, vbs = _forward(r.op)
                lines += [f"vd_{key} d_{key} 0 {s * vds:.6g}",
                          f"vb_{key} b_{key} 0 {s * vbs:.6g}",
                          f"i_{key} 0 g_{key} {s * abs(r.op['id']):.6g}",
                          f"f_{key} g_{key} 0 vd_{key} -1",
                          f"x_{key} d_{key} g_{key} 0 b_{key} {r.model} {r.params['rest']}"]
                saves += [f"v(g_{key})", f"i(vd_{key})"]
                nodesets.append(f".nodeset v(g_{key})={s * vgs:.5f}")
            else:
                lines += [f"vr_{key} r_{key} 0 1",
                          f"x_{key} r_{key} 0 0 {r.model} l={r.params['l']:g}"]
                saves.append(f"i(vr_{key})")
    lines += [""] + nodesets + [""]
    for i in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[i:i + 8]))
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", "op",
              f"write {raw}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_mismatch(groups, vec, notes):
    """sigma of V_GS (mV) or of R (%) per class, set on every device of the class; checks
    that each forced copy carries its current; a class whose copies' mean V_GS is off the
    circuit's by more than 4 sigma/sqrt(N) + 1 mV is noted (a wrong operating point would show
    there)."""
    for k, c in enumerate(groups):
        r = c[0]
        if r.kind == "mos":
            s = _pol(r)
            vg, cur = [], abs(r.op["id"])
            for j in range(N_COPIES):
                i_d = -s * float(vec[f"i(vd_{k}_{j})"][0])
                if abs(i_d / cur - 1) > 1e-3:
                    raise gmid.SimulationError(f"copy {j} of {r.path} carries {i_d:.4g} A, "
                                               f"not {cur:.4g} A")
                vg.append(s * float(vec[f"v(g_{k}_{j})"][0]))
            vg = np.array(vg)
            sigma = float(np.std(vg, ddof=1)) * 1e3
            nominal = _forward(r.op)[1]
            off = abs(float(np.mean(vg)) - nominal) * 1e3
            if off > 4 * sigma / math.sqrt(N_COPIES) + 1.0:
                notes.append(f"{r.path.split('.', 2)[-1]} ({gmid.short_name(r.model)} {r.size}, "
                             f"V_DS {_forward(r.op)[0] * 1e3:.3g} mV): the copies' mean V_GS "
                             f"{np.mean(vg):.4f} V against the circuit's {nominal:.4f} V")
        else:
            res = np.array([1.0 / abs(float(vec[f"i(vr_{k}_{j})"][0])) for j in range(N_RES)])
            sigma = float(np.std(res, ddof=1) / np.mean(res)) * 100.0
        for d in c:
            d.sigma = sigma


def fd_deck(circuit_dir, checked):
    """The finite-difference check of S on the largest shares: +-1 mV at a gate source, or
    every element of a resistor scaled by 1 +- 1 %, one operating point each; prints
    fdp_<k> and fdm_<k>, OUTP - OUTN in V at the two steps."""
    lines = header("offset shares: finite-difference check of the largest sensitivities",
                   CORNER[0])
    lines += bench_lines(circuit_dir)
    lines += ["", ".save v(outp) v(outn)", "", ".control", "set num_threads=1"]
    for k, d in enumerate(checked):
        if d.kind == "mos":
            cell_path, name = d.path.rsplit(".", 1)
            src = f"v.{cell_path}.vos_{name}"
            steps = [(f"alter {src} dc = {sgn * DV_GATE:g}",) for sgn in (1, -1)]
            restore = [f"alter {src} dc = 0"]
        else:
            def elem(part, f):
                return f"alter {_res_elem(d, part)} = {d.op[part] * f:.12g}"
            steps = [(elem("rhead", 1 + sgn * DR_REL), elem("rbody", 1 + sgn * DR_REL))
                     for sgn in (1, -1)]
            restore = [elem("rhead", 1.0), elem("rbody", 1.0)]
        for tag, step in zip(("p", "m"), steps):
            lines += list(step) + ["op", "let t_ = v(outp) - v(outn)", f'echo "fd{tag}_{k} = $&t_"']
        lines += restore
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck):
    """Run one deck in batch mode (no .spiceinit) beside its files; keep its log and return it;
    raise on a non-zero exit or an error in the log (raw files are read by the caller)."""
    deck = pathlib.Path(deck)
    proc = subprocess.run(["ngspice", "-b", "-n", deck.name],
        cwd=deck.parent, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    deck.with_suffix(".log").write_text(log)
    bad = gmid._FAILURE.search(log)
    if proc.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit status {proc.returncode}"
        raise gmid.SimulationError(f"{deck}: ngspice failed ({why}); "
                                   f"see {deck.with_suffix('.log')}")
    return log


def run_all(decks, jobs):
    """Logs of the decks, in order, at most `jobs` ngspice processes at once."""
    for deck in decks:
        for raw in pathlib.Path(deck).parent.glob(pathlib.Path(deck).stem + ".raw"):
            raw.unlink()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run_ngspice, decks))


def fd_values(log, checked):
    """Central differences: mV out per mV at the gate, or per % of resistance."""
    found = {(m.group(1), int(m.group(2))): float(m.group(3))
             for m in re.finditer(r"^fd([pm])_(\d+) = (\S+)\s*$", log, re.M)}
    out = []
    for k, d in enumerate(checked):
        if ("p", k) not in found or ("m", k) not in found:
            raise gmid.SimulationError(f"fd.sp: the finite difference of {d.path} is missing")
        step = 2 * DV_GATE * 1e3 if d.kind == "mos" else 2 * DR_REL * 100
        out.append((found[("p", k)] - found[("m", k)]) * 1e3 / step)
    return out


# ----------------------------------------------------------------------------- report

def bench_sigma(path):
    """The offset_sigma row of a `signoff sim` run from its spec/values.csv, or None:
    {"value": mV, "where": ..., "n": samples}. The run folder (two levels above the file) must
    name its netlists, and all of them must be schematics: the shares are the schematic's."""
    if path is None:
        return None
    path = pathlib.Path(path)
    with open(path, newline="") as f:
        row = next((r for r in csv.DictReader(f) if r.get("row") == "offset_sigma"), None)
    if row is None:
        raise gmid.SimulationError(f"{path}: no offset_sigma row")
    n = re.search(r"sigma of (\d+) samples", row.get("where", ""))
    if not n:
        raise gmid.SimulationError(f"{path}: the offset_sigma row names no sample count "
                                   f"({row.get('where', '')!r})")
    run = path.parent.parent
    if not (run / "netlists").is_dir():
        raise gmid.SimulationError(f"{run}: no netlists/ folder, so the bench's netlists are "
                                   "unknown; compare a `signoff sim --schematic` run")
    extracted, schematic = results.netlists(run)
    if extracted:
        raise gmid.SimulationError(
            f"{path}: the bench simulated {', '.join(extracted)} extracted; the shares are the "
            "schematic's, and an extracted block draws other values at every seed: rerun the "
            "bench with `signoff sim ... --schematic`")
    if not schematic:
        raise gmid.SimulationError(f"{run}/netlists: no netlist in it")
    return {"value": float(row["value"]), "where": row.get("where", ""), "n": int(n.group(1))}


def sigma_interval(sigma, n, level=0.95):
    """The two-sided `level` confidence interval of a standard deviation `sigma` estimated from
    n samples (normal draws): sigma * sqrt((n - 1) / chi2) at the upper and lower quantiles."""
    if n < 2:
        raise ValueError("a sigma needs at least 2 samples")
    dof = n - 1
    lo = sigma * math.sqrt(dof / stats.chi2.ppf(0.5 + level / 2, dof))
    hi = sigma * math.sqrt(dof / stats.chi2.ppf(0.5 - level / 2, dof))
    return lo, hi


def comparison(total, bench):
    """The report's line on the bench: its sigma, the interval, and where the sum lies."""
    if not bench:
        return "- The offset bench itself: not given (--bench VALUES_CSV), not compared."
    lo, hi = sigma_interval(bench["value"], bench["n"])
    inside = lo <= total <= hi
    return (f"- The offset bench itself (signoff sim --schematic, {bench['where']}): "
            f"{bench['value']:.2f} mV, 95 % interval {lo:.2f}–{hi:.2f} mV for {bench['n']} "
            f"samples; the sum {total:.2f} mV lies {'inside' if inside else 'outside'} it"
            + ("." if inside else ": the first-order sum misses part of the offset, or the "
               "bench's draws are not independent."))


def _range(values, fmt):
    lo, hi = min(values), max(values)
    return fmt.format(lo) if abs(hi - lo) <= 0.005 * max(abs(hi), 1e-12) else \
        f"{fmt.format(lo)}–{fmt.format(hi)}"


def report(devs, checked, fd, nominal_mv, bench, netlist_note, notes):
    total = math.sqrt(sum((abs(d.sens) * d.sigma) ** 2 for d in devs))
    groups = collections.OrderedDict()
    for d in devs:
        groups.setdefault(d.group, []).append(d)
    rows = []
    for g, ds in groups.items():
        share = math.sqrt(sum((abs(d.sens) * d.sigma) ** 2 for d in ds))
        cells = []
        for kind, unit_s, unit_sig in (("mos", "mV/mV", "mV"), ("res", "mV/%", "%")):
            k = [d for d in ds if d.kind == kind]
            if not k:
                continue
            live = [d for d in k if d.sigma > 0]
            sig = (_range([d.sigma for d in live], "{:.3g}") + f" {unit_sig}"
                   if live else "no current")
            sizes = sorted({d.size for d in k})
            label = f"{len(k)} {'MOS' if kind == 'mos' else 'R'}"
            if len(sizes) <= 3:
                label += " " + ", ".join(sizes)
            cells.append((label,
                          _range([abs(d.sens) for d in k], "{:.3g}") + f" {unit_s}", sig))
        big = max(ds, key=lambda d: abs(d.sens) * d.sigma)
        rows.append((share, g, cells, big))
    rows.sort(key=lambda r: -r[0])
    out = ["## Offset shares at tt (27 °C, 1.8 V, code 7, both inputs at 0.32 V)", "",
           "Share of a device = |S| × σ. S: the output offset's sensitivity (ngspice `sens` at the "
           "offset bench's operating point: mV out per mV in series with the gate, or per % of "
           "resistance). σ: the device's own mismatch from the kit (tt_mm, seeds "
           f"{SEED}, {SEED + 1}, …, one a deck of {CHUNK} class(es); {N_COPIES} copies of a MOS "
           f"alone at its operating point: σ of V_GS at its current; {N_RES} copies of a "
           "resistor: σ of R). Groups and the total add in quadrature (independent draws). "
           f"MOS devices under {I_OFF * 1e9:g} nA carry no DC current: σ taken as 0.", "",
           "| group | devices | S (magnitude) | σ of one device | share (mV) | share of σ² "
           "| largest device |",
           "|---|---|---|---|---|---|---|"]
    for share, g, cells, big in rows:
        out.append(f"| {g} | " + "; ".join(c[0] for c in cells) + " | "
                   + "; ".join(c[1] for c in cells) + " | " + "; ".join(c[2] for c in cells)
                   + f" | {share:.2f} | {100 * share ** 2 / total ** 2:.1f} % | "
                   + f"{big.path.split('.', 2)[-1]} ({abs(big.sens) * big.sigma:.2f} mV) |")
    out += ["", f"- Sum over all {len(devs)} devices (quadrature): **{total:.2f} mV**.",
            f"- Offset with the nominal models (no mismatch): {nominal_mv:.3f} mV."]
    out.append(comparison(total, bench))
    out.append(f"- Netlists: {netlist_note}.")
    out += ["", f"### The {len(checked)} largest device shares, with a finite-difference check "
            "of S", "",
            "| device | model, W/L or l | I (µA) | S (sens) | S (±1 mV / ±1 %) | σ "
            "| share (mV) |",
            "|---|---|---|---|---|---|---|"]
    for d, s_fd in zip(checked, fd):
        unit_s, unit_sig = ("mV/mV", "mV") if d.kind == "mos" else ("mV/%", "%")
        cur = abs(d.op["id"] if d.kind == "mos" else d.op["i"]) * 1e6
        out.append(f"| {d.path.split('.', 2)[-1]} | {gmid.short_name(d.model)} {d.size} | "
                   f"{cur:.3g} | {d.sens:+.4g} {unit_s} | {s_fd:+.4g} {unit_s} | "
                   f"{d.sigma:.3g} {unit_sig} | {abs(d.sens) * d.sigma:.2f} |")
    out += ["", "Mismatch classes whose copies' mean V_GS is off the circuit's (their devices' S "
            "is in the group table):", ""]
    out += [f"- {n}" for n in notes] if notes else ["- none"]
    return "\n".join(out) + "\n"


def netlist_fingerprint():
    import hashlib
    h = hashlib.sha256()
    for stem in FILES:
        h.update((CIRCUIT / f"{stem}.spice").read_bytes())
    return f"circuit/*.spice as read, sha256 {h.hexdigest()[:12]}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--bench", type=pathlib.Path,
                    help="spec/values.csv of a signoff sim --schematic of the offset bench, to compare")
    ap.add_argument("--top", type=int, default=10, help="largest device shares to list and check")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at once (<= 2)")
    args = ap.parse_args(argv)
    jobs = max(1, min(args.jobs, 2))
    t0 = time.monotonic()
    try:
        note, notes = netlist_fingerprint(), []
        bench = bench_sigma(args.bench)
        circ = WORK / "circuit"
        calls, cells = copy_netlists(circ)
        devs = flatten(calls, cells)
        (WORK / "nominal.sp").write_text(nominal_deck(devs, circ, "nominal.raw"))
        (WORK / "sens.sp").write_text(sens_deck(circ, "sens.raw"))
        run_all([WORK / "nominal.sp", WORK / "sens.sp"], jobs)
        vec = gmid.read_raw_ascii(WORK / "nominal.raw")
        svec = read_sens_raw(WORK / "sens.raw")
        nominal_mv = read_nominal(devs, vec) * 1e3
        read_sens(devs, svec)
        del svec
        cls = classes(devs)
        chunks = [cls[i:i + CHUNK] for i in range(0, len(cls), CHUNK)]
        for n, chunk in enumerate(chunks):
            (WORK / f"mismatch_{n}.sp").write_text(mismatch_deck(chunk, f"mismatch_{n}.raw",
                                                                 SEED + n))
        run_all([WORK / f"mismatch_{n}.sp" for n in range(len(chunks))], jobs)
        for n, chunk in enumerate(chunks):
            read_mismatch(chunk, gmid.read_raw_ascii(WORK / f"mismatch_{n}.raw"), notes)
        checked = sorted(devs, key=lambda d: -abs(d.sens) * d.sigma)[:args.top]
        (WORK / "fd.sp").write_text(fd_deck(circ, checked))
        fd = fd_values(run_all([WORK / "fd.sp"], 1)[0], checked)
    except (gmid.SimulationError, OSError, KeyError) as exc:
        print(f"offset_shares: {exc}", file=sys.stderr)
        return 1
    text = report(devs, checked, fd, nominal_mv, bench, note, notes)
    tmp = OUT.with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, OUT)
    sys.stdout.write(text)
    print(f"\noffset_shares: {len(devs)} devices, {len(cls)} mismatch classes, "
          f"{time.monotonic() - t0:.0f} s; written to {OUT.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
