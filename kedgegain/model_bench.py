"""The model bench: block runs at one corner, the model's parameters from them, and the model's
+12 dB gain against the whole circuit's on transistors at the same corner.

    python3 -m kedgegain.model_bench          (a command bench of signoff/kedgegain.toml)

signoff starts it in the project's root with SIGNOFF_DIR (its run folder), SIGNOFF_HEADER (the
corner's models, temperature and supply) and SIGNOFF_NETLIST (the listed cells: kg_core as
extracted, the other blocks' schematics) set. Every deck below includes those two files; the
whole-circuit decks also include the parents circuit/kedgegain_core.spice and
circuit/kedgegain.spice and the benches' fixture (benches/fixture.spice, benches/static.spice).

Runs (ngspice, one thread, in SIGNOFF_DIR; the two whole-circuit decks step the code by altering
the gain-pin sources and solve with KLU, the block decks, which run .noise, keep Sparse):
  whole.sp   the IP, both inputs at 0.32 V, INP driven (as benches/gain.sp): the operating point
             and AC at 2 kHz of codes 0..7 (gain_<c>.raw); at code 7 the operating point of every
             net (op_7.raw), which places the blocks below, and the differential output port
             with the inputs at AC ground (zout.raw: the output's conductance and capacitance)
  loop.sp    the core with its boost loops broken at n3a/g3a, n3b/g3b (Tian's two injections, in
             antiphase: the differential loop, as benches/loop.sp): T at 2 kHz at every code, and
             T(f) from 10 Hz to 100 MHz at code 7
  kg_lshift  (block, ports at code 7's voltages) M1's g_m and g_o at its drain d; the noise
             current of M1 into d and of I1 into A
  kg_mirror  G_m of Mg and of Mc (k = G_m(Mc)/G_m(Mg)); one unit's dln G_m/dV_G (gate +-1 mV)
             and dln G_m/dln R_s (its resistor +-1 %); the noise currents of Mg and Mc
  kg_boost   Mf's transconductance from d to n3 and R_d; the noise currents of R_d and Mf into
             d, of I3 into n3, of I_f into fb
  kg_bias    the I_cm sinks' output conductance and noise current at OUTP/OUTN
  kg_degen   R_L and R_tot (so R_u), a unit's body and head resistance; the noise of R_L and of
             the string

The mismatch coefficients are the kit's (the models_global.spice that SIGNOFF_HEADER includes):
sw_mm_sky130_fd_pr__res_high_po (body), sw_mm_sky130_fd_pr__res_generic_po_head (head) and
sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt (the Mg/Mc fingers' V_T).

Prints 'gain12_err_db = <model minus transistors at code 7, dB>' and '#' notes (each code's
error both ways, the parameters, the model's noise, bandwidth and mismatch sigmas), and writes
model_params.json (kedgegain.model.params_to_dict) into SIGNOFF_DIR for kedgegain.montecarlo.
Any failed run, missing vector, or parameter the model refuses exits with status 1 and prints
no figure.
"""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import model as M
from . import rawfile

VCM = 0.32                 # V, both inputs (the gain row's common mode)
CODES = range(8)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
DV_GATE = 1e-3             # V, the mirror unit's gate step
DR_REL = 0.01              # the mirror unit's resistor step (relative)
NOISE_SWEEP = "dec 10 10 100k"

_FAILURE = re.compile(r"^\s*error\b|could not find a valid modelname|simulation interrupted|"
                      r"iteration limit|timestep too small|singular matrix|"
                      r"operating point could not|no such vector|is not available|"
                      r"^\s*warning: .*not (found|available)", re.I | re.M)


class BenchError(RuntimeError):
    """A run that failed, or a result the bench cannot use."""


# --------------------------------------------------------------------------- running

class Runner:
    def __init__(self, root: Path, work: Path, header: Path, netlist: Path):
        self.root, self.work, self.header, self.netlist = root, work, header, netlist
        (work / ".spiceinit").write_text(SPICEINIT)

    def prelude(self, title: str, whole: bool) -> list[str]:
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        if whole:
            lines += [f".include {self.root / 'circuit' / 'kedgegain_core.spice'}",
                      f".include {self.root / 'circuit' / 'kedgegain.spice'}",
                      f".include {self.root / 'benches' / 'fixture.spice'}",
                      f".include {self.root / 'benches' / 'static.spice'}"]
        return lines

    def run(self, name: str, lines: list[str]) -> str:
        deck = self.work / f"{name}.sp"
        deck.write_text("\n".join(lines + [".end"]) + "\n")
        proc = subprocess.run(["ngspice", "-b", deck.name],
            cwd=self.work, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        (self.work / f"{name}.log").write_text(log)
        bad = _FAILURE.search(log)
        if proc.returncode != 0 or bad:
            why = bad.group(0).strip() if bad else f"exit status {proc.returncode}"
            raise BenchError(f"{deck.name}: ngspice failed ({why}); see {name}.log")
        return log

    def plot(self, raw: str) -> rawfile.Plot:
        plots = rawfile.read(self.work / raw)
        if len(plots) != 1:
            raise BenchError(f"{raw}: expected one plot, found {len(plots)}")
        return plots[0]


def vec(plot: rawfile.Plot, name: str) -> np.ndarray:
    for key in (name, f"v({name})", name.replace("v(", "").rstrip(")")):
        if key in plot:
            return plot[key]
    raise BenchError(f"plot '{plot.name}' has no vector {name}")


def scalar(plot: rawfile.Plot, name: str, index: int = 0) -> complex:
    return complex(vec(plot, name)[index])


# --------------------------------------------------------------------------- netlist facts

def subckt_lines(netlist: Path, name: str) -> list[str]:
    """The element lines of one .subckt in the netlist (continuations joined, comments dropped)."""
    text = netlist.read_text().splitlines()
    out, inside = [], False
    for raw in text:
        line = raw.split("$")[0].rstrip()
        low = line.lower().split()
        if not low:
            continue
        if low[0] == ".subckt" and len(low) > 1 and low[1] == name.lower():
            inside = True
            continue
        if inside and low[0] == ".ends":
            return out
        if inside and not line.lstrip().startswith("*"):
            if line.lstrip().startswith("+") and out:
                out[-1] += " " + line.lstrip()[1:]
            else:
                out.append(line.strip())
    raise BenchError(f"{netlist}: no complete .subckt {name}")


def kv(tokens: list[str]) -> dict[str, str]:
    return {k.lower(): v for k, _, v in (t.partition("=") for t in tokens if "=" in t)}


def mirror_geometry(netlist: Path) -> dict:
    """From kg_mirror's schematic: the fingers of each unit (W, L), the units a side, the source
    resistor's model and length."""
    units: dict[str, list[tuple[float, float, str]]] = {}
    res: dict[str, tuple[str, float]] = {}
    for line in subckt_lines(netlist, "kg_mirror"):
        tok = line.split()
        p = kv(tok)
        if "nfet" in line:
            drain, gate, source = tok[1], tok[2], tok[3]
            units.setdefault(source, []).append((float(p["w"]), float(p["l"]), drain))
        elif "res_high_po" in line:
            res[tok[1]] = (tok[4], float(p["l"]))
    mg = [s for s, f in units.items() if f[0][2].lower() == "xa"]
    mc = [s for s, f in units.items() if f[0][2].lower() == "xca"]
    if len(mc) != 1 or not mg:
        raise BenchError(f"kg_mirror: expected Mg units and one Mc unit on side a, found "
                         f"{len(mg)} and {len(mc)}")
    sizes = {f[:2] for s in mg + mc for f in units[s]}
    counts = {len(units[s]) for s in mg + mc}
    if len(sizes) != 1 or len(counts) != 1:
        raise BenchError(f"kg_mirror: the Mg and Mc units are not one unit size: {sizes}, {counts}")
    rmodels = {res[s] for s in mg + mc if s in res}
    if len(rmodels) != 1 or any(s not in res for s in mg + mc):
        raise BenchError("kg_mirror: each unit needs its own source resistor, all of one size")
    (w, l), = sizes
    (rmodel, rl), = rmodels
    return {"w": w, "l": l, "fingers": counts.pop(), "mg_units": len(mg), "rs_model": rmodel,
            "rs_l": rl, "mc_unit": mc[0], "mg_unit": mg[0]}


def degen_geometry(netlist: Path) -> dict:
    lines = subckt_lines(netlist, "kg_degen")
    models = {(t.split()[4], kv(t.split())["l"]) for t in lines if "res_high_po" in t}
    if len(models) != 1:
        raise BenchError(f"kg_degen: expected one unit size, found {models}")
    (model, l), = models
    m = re.search(r"_(\d)p(\d+)$", model)
    if not m:
        raise BenchError(f"kg_degen: cannot read the unit's width from {model}")
    return {"model": model, "w": float(f"{m.group(1)}.{m.group(2)}"), "l": float(l)}


def kit_mismatch(header: Path) -> dict[str, float]:
    """The kit's matching constants, from the models_global.spice that the header includes."""
    inc = [ln.split(None, 1)[1].strip().strip('"') for ln in header.read_text().splitlines()
           if ln.lower().startswith(".include") and ln.strip().endswith("models_global.spice")]
    if len(inc) != 1:
        raise BenchError(f"{header}: expected one models_global.spice include, found {len(inc)}")
    text = Path(inc[0]).read_text()
    want = {"body": "sw_mm_sky130_fd_pr__res_high_po",
            "head": "sw_mm_sky130_fd_pr__res_generic_po_head",
            "vt_nlvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"}
    out = {}
    for key, name in want.items():
        m = re.search(rf"^\+?\s*{name}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not m:
            raise BenchError(f"{inc[0]}: no {name}")
        out[key] = float(m.group(1))
    mf = re.search(r"^\.param\s+mismatch_factor\s*=\s*([0-9.eE+-]+)", header.read_text(), re.M | re.I)
    out["mismatch_factor"] = float(mf.group(1)) if mf else 1.0
    out["source"] = inc[0]
    return out


# --------------------------------------------------------------------------- decks

def set_code(code: str = "$c") -> list[str]:
    """Control lines that put the gain pins at a code by altering static.spice's Vg2..Vg0 (VDD or
    0), so that the circuit is parsed once rather than once a code (alterparam and reset)."""
    return ["  let vdd_ = @vdd[dc]", f"  let c_ = {code}",
            "  let b2_ = vdd_*floor(c_/4)",
            "  let b1_ = vdd_*(floor(c_/2)-2*floor(c_/4))",
            "  let b0_ = vdd_*(c_-2*floor(c_/2))",
            "  alter vg2 dc=$&b2_", "  alter vg1 dc=$&b1_", "  alter vg0 dc=$&b0_"]


def whole_deck(r: Runner) -> list[str]:
    lines = r.prelude("kedgegain model bench: the whole circuit, gain at 2 kHz and output port",
                      True)
    lines += [
        "XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain",
        f"Vinp inp_s 0 dc {VCM} ac 1",
        f"Vinn inn_s 0 dc {VCM}",
        "* differential test current into OUTP and out of OUTN (off in the gain runs)",
        "Iout OUTN OUTP dc 0 ac 0",
        ".options klu",
        ".control",
        "foreach c " + " ".join(str(c) for c in CODES),
        *set_code(),
        "  ac lin 1 2000 2000",
        "  write gain_{$c}.raw v(outp) v(outn) v(inp) v(inn)",
        "  destroy all",
        "end",
        *set_code("7"),
        "op",
        "write op_7.raw",
        "alter vinp acmag=0",
        "alter iout acmag=1",
        "ac lin 1 2000 2000",
        "write zout_lo.raw v(outp) v(outn)",
        "ac lin 1 1meg 1meg",
        "write zout_hi.raw v(outp) v(outn)",
        ".endc",
    ]
    return lines


def loop_deck(r: Runner) -> list[str]:
    lines = r.prelude("kedgegain model bench: differential boost loop T by two injections", True)
    lines += [
        "XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN n3a g3a n3b g3b cga cga cgb cgb "
        "vrep vrep kedgegain_core",
        f"Vinp inp_s 0 dc {VCM}",
        f"Vinn inn_s 0 dc {VCM}",
        "Vla n3a g3a dc 0 ac 0",
        "Ila 0 g3a dc 0 ac 0",
        "Vlb n3b g3b dc 0 ac 0",
        "Ilb 0 g3b dc 0 ac 0",
        ".options klu",
        ".control",
    ]

    def tian(sweep: str, out: str) -> list[str]:
        return [
            "  alter vla acmag=1", "  alter vlb acmag=1", "  alter vlb acphase=180",
            f"  ac {sweep}", "  set p1 = $curplot",
            "  let tv = -(v(n3a)-v(n3b))/(v(g3a)-v(g3b))",
            "  alter vla acmag=0", "  alter vlb acmag=0", "  alter vlb acphase=0",
            "  alter ila acmag=1", "  alter ilb acmag=1", "  alter ilb acphase=180",
            f"  ac {sweep}",
            "  let il = i(vla)-i(vlb)", "  let ti = -il/(il+2)",
            "  let t = ({$p1}.tv*ti-1)/({$p1}.tv+ti+2)",
            f"  write {out} t",
            "  alter ila acmag=0", "  alter ilb acmag=0", "  alter ilb acphase=0",
            "  destroy all",
        ]
    lines += ["foreach c " + " ".join(str(c) for c in CODES), *set_code()]
    lines += tian("lin 1 2000 2000", "loop2k_{$c}.raw")
    lines += ["end", *set_code("7")]
    lines += tian("dec 20 10 100meg", "loop7.raw")
    lines += [".endc"]
    return lines


def forced(name: str, node: str, value: float, ac: bool = False) -> str:
    return f"V{name} {node} 0 dc {value:.9g}" + (" ac 0" if ac else "")


def noise_lines(runs: list[tuple[str, str, str]]) -> list[str]:
    """One .noise a (output source, input source, raw name); each writes its spectra plot (the
    plot before the integrated one that ngspice leaves current)."""
    out = []
    for vout, vin, raw in runs:
        out += [f"alter {vin} acmag=1",
                f"noise v(n_v{vout}) {vin} {NOISE_SWEEP} 1",
                "setplot previous",
                f"write {raw}",
                f"alter {vin} acmag=0"]
    return out


def ammeters(nodes: list[str]) -> list[str]:
    """A 1 V/A current-controlled source per forced node: the .noise output of its current."""
    return [f"H{n} n_v{n} 0 V{n} 1" for n in nodes]


# --------------------------------------------------------------------------- the blocks

def op_value(op: rawfile.Plot, net: str) -> float:
    return float(np.real(vec(op, net.lower())[0]))


def block_lshift(r: Runner, op, vdd) -> dict:
    v = {"vipa": op_value(op, "xdut.xcore.vip"), "vipb": op_value(op, "xdut.xcore.vin"),
         "aa": op_value(op, "xdut.xcore.xkg.aa"), "ab": op_value(op, "xdut.xcore.xkg.ab"),
         "da": op_value(op, "xdut.xcore.xkg.da"), "db": op_value(op, "xdut.xcore.xkg.db"),
         "vg1": op_value(op, "xdut.xcore.vg1")}
    lines = r.prelude("kedgegain model bench: block kg_lshift at code 7's operating point", False)
    lines += [forced("vdd", "vdd", vdd)] + [forced(n, n, x, ac=True) for n, x in v.items()]
    lines += ammeters(["da", "db", "aa", "ab"])
    lines += ["X1 vdd vipa vipb aa ab da db vg1 0 m1a m1b p1a p1b kg_lshift", ".control", "op",
              "write lshift_op.raw i(vda) i(vaa)",
              "alter vvipa acmag=1", "ac lin 1 2000 2000", "write lshift_gm.raw i(vda)",
              "alter vvipa acmag=0", "alter vda acmag=1", "ac lin 1 2000 2000",
              "write lshift_go.raw i(vda)", "alter vda acmag=0"]
    lines += noise_lines([("da", "vvipa", "noise_lshift_da.raw"),
                          ("db", "vvipb", "noise_lshift_db.raw"),
                          ("aa", "vvipa", "noise_lshift_aa.raw"),
                          ("ab", "vvipb", "noise_lshift_ab.raw")])
    lines += [".endc"]
    r.run("block_lshift", lines)
    i_m1 = float(np.real(scalar(r.plot("lshift_op.raw"), "i(vda)")))
    gm = -float(np.real(scalar(r.plot("lshift_gm.raw"), "i(vda)")))
    go = -float(np.real(scalar(r.plot("lshift_go.raw"), "i(vda)")))
    if not (gm > 0 and go > 0):
        raise BenchError(f"kg_lshift: g_m1 = {gm:.4g} S, g_o1 = {go:.4g} S: expected both > 0")
    return {"gm1": gm, "go1": go, "i_m1": i_m1, "v": v}


def block_mirror(r: Runner, op, geo) -> dict:
    v = {"g3a": op_value(op, "xdut.n3a"), "g3b": op_value(op, "xdut.n3b"),
         "xa": op_value(op, "xdut.xcore.xkg.xa"), "xb": op_value(op, "xdut.xcore.xkg.xb"),
         "xca": op_value(op, "xdut.xcore.xkg.xca"), "xcb": op_value(op, "xdut.xcore.xkg.xcb")}
    rc = f"@r.x1.x{geo['mc_unit'].replace('s', 'r', 1)}.x0"   # sca1 -> xrca1
    lines = r.prelude("kedgegain model bench: block kg_mirror at code 7's operating point", False)
    lines += [forced(n, n, x, ac=True) for n, x in v.items()]
    lines += ammeters(["xa", "xb", "xca", "xcb"])
    lines += ["X1 g3a g3b xa xb xca xcb 0 sga1 sgb1 sca1 scb1 kg_mirror", ".control", "op",
              f"let rb = {rc}.rbody[resistance]", f"let rh = {rc}.rhead[resistance]",
              "write mirror_op.raw i(vxa) i(vxca) rb rh",
              f"let rp = rb + {DR_REL}*(rb+rh)", f"let rm = rb - {DR_REL}*(rb+rh)",
              "set rbv = \"$&rb\"", "set rpv = \"$&rp\"", "set rmv = \"$&rm\"",
              "alter vg3a acmag=1", "ac lin 1 2000 2000", "write mirror_ac.raw i(vxa) i(vxca)"]
    g0 = v["g3a"]
    for tag, dv in (("gp", DV_GATE), ("gm", -DV_GATE)):
        lines += [f"alter vg3a dc={g0 + dv:.9g}", "ac lin 1 2000 2000",
                  f"write mirror_{tag}.raw i(vxca)"]
    lines += [f"alter vg3a dc={g0:.9g}"]
    for tag in ("rp", "rm"):
        lines += [f"alter {rc}.rbody[resistance] = ${tag}v", "ac lin 1 2000 2000",
                  f"write mirror_{tag}.raw i(vxca)"]
    lines += [f"alter {rc}.rbody[resistance] = $rbv", "alter vg3a acmag=0"]
    lines += noise_lines([("xa", "vg3a", "noise_mirror_xa.raw"),
                          ("xb", "vg3b", "noise_mirror_xb.raw"),
                          ("xca", "vg3a", "noise_mirror_xca.raw"),
                          ("xcb", "vg3b", "noise_mirror_xcb.raw")])
    lines += [".endc"]
    r.run("block_mirror", lines)
    opp = r.plot("mirror_op.raw")
    ac = r.plot("mirror_ac.raw")
    gmg, gmc = scalar(ac, "i(vxa)"), scalar(ac, "i(vxca)")
    k = abs(gmc / gmg)

    def lng(raw):
        return math.log(abs(scalar(r.plot(raw), "i(vxca)")))
    c_gate = (lng("mirror_gp.raw") - lng("mirror_gm.raw")) / (2 * DV_GATE)
    d_rs = (lng("mirror_rp.raw") - lng("mirror_rm.raw")) / (math.log1p(DR_REL) - math.log1p(-DR_REL))
    return {"k": k, "gm_mg": abs(gmg), "gm_mc": abs(gmc), "c_gate": c_gate, "d_rs": d_rs,
            "i_mg": abs(float(np.real(scalar(opp, "i(vxa)")))),
            "i_mc": abs(float(np.real(scalar(opp, "i(vxca)")))),
            "rs_body": float(np.real(scalar(opp, "rb"))), "rs_head": float(np.real(scalar(opp, "rh"))),
            "v": v}


def block_boost(r: Runner, op, vdd) -> dict:
    nets = {"n3a": "xdut.n3a", "n3b": "xdut.n3b", "da": "xdut.xcore.xkg.da",
            "db": "xdut.xcore.xkg.db", "fba": "xdut.xcore.xkg.fba", "fbb": "xdut.xcore.xkg.fbb",
            "xa": "xdut.xcore.xkg.xa", "xb": "xdut.xcore.xkg.xb", "xca": "xdut.xcore.xkg.xca",
            "xcb": "xdut.xcore.xkg.xcb", "outp": "outp", "outn": "outn", "cgoa": "xdut.cga",
            "cgob": "xdut.cgb", "cga": "xdut.cga", "cgb": "xdut.cgb", "vbp": "ibias",
            "vbpc": "xdut.xcore.vbpc", "vcf": "xdut.xcore.vcf", "vcf2": "xdut.xcore.vcf2",
            "vb3": "xdut.xcore.vb3"}
    v = {n: op_value(op, h) for n, h in nets.items()}
    lines = r.prelude("kedgegain model bench: block kg_boost at code 7's operating point", False)
    lines += [forced("vdd", "vdd", vdd)] + [forced(n, n, x, ac=True) for n, x in v.items()]
    lines += ammeters(["da", "db", "n3a", "n3b", "fba", "fbb"])
    lines += ["X1 vdd n3a n3b da db fba fbb xa xb xca xcb outp outn cgoa cgob cga cgb vbp vbpc "
              "vcf vcf2 vb3 0 mfa mfb pfa pfb p3a1 p3b1 kg_boost", ".control",
              "alter vda acmag=1", "ac lin 1 2000 2000", "write boost_d.raw i(vda) i(vn3a)",
              "alter vda acmag=0"]
    lines += noise_lines([("da", "vda", "noise_boost_da.raw"), ("db", "vdb", "noise_boost_db.raw"),
                          ("n3a", "vda", "noise_boost_n3a.raw"),
                          ("n3b", "vdb", "noise_boost_n3b.raw"),
                          ("fba", "vda", "noise_boost_fba.raw"),
                          ("fbb", "vdb", "noise_boost_fbb.raw")])
    lines += [".endc"]
    r.run("block_boost", lines)
    d = r.plot("boost_d.raw")
    gmf = float(np.real(scalar(d, "i(vn3a)")))
    g_rd = -float(np.real(scalar(d, "i(vda)"))) - gmf
    if not (gmf > 0 and g_rd > 0):
        raise BenchError(f"kg_boost: g_mf = {gmf:.4g} S, 1/R_d = {g_rd:.4g} S: expected both > 0")
    return {"gmf": gmf, "r_d": 1.0 / g_rd, "v": v}


def block_bias(r: Runner, op, vdd) -> dict:
    nets = {"ibias": "ibias", "vbn": "xdut.xcore.vbn", "vbpc": "xdut.xcore.vbpc",
            "vbn2": "xdut.xcore.vbn2", "vg1": "xdut.xcore.vg1", "vcf": "xdut.xcore.vcf",
            "vcf2": "xdut.xcore.vcf2", "vb3": "xdut.xcore.vb3", "vrep": "xdut.vrep",
            "outp": "outp", "outn": "outn"}
    v = {n: op_value(op, h) for n, h in nets.items()}
    lines = r.prelude("kedgegain model bench: block kg_bias at code 7's operating point", False)
    lines += [forced("vdd", "vdd", vdd)] + [forced(n, n, x, ac=True) for n, x in v.items()]
    lines += ammeters(["outp", "outn"])
    lines += ["X1 vdd 0 0 ibias vbn vbpc vbn2 vg1 vcf vcf2 vb3 vrep outp outn 0 0 kg_bias", ".control",
              "alter voutp acmag=1", "ac lin 1 2000 2000", "write bias_out.raw i(voutp)",
              "alter voutp acmag=0"]
    lines += noise_lines([("outp", "voutp", "noise_bias_outp.raw"),
                          ("outn", "voutn", "noise_bias_outn.raw")])
    lines += [".endc"]
    r.run("block_bias", lines)
    g_cm = -float(np.real(scalar(r.plot("bias_out.raw"), "i(voutp)")))
    if not g_cm > 0:
        raise BenchError(f"kg_bias: the I_cm sinks' output conductance {g_cm:.4g} S: expected > 0")
    return {"g_cm": g_cm, "v": v}


def block_degen(r: Runner, op, vdd) -> dict:
    nets = {"aa": "xdut.xcore.xkg.aa", "ab": "xdut.xcore.xkg.ab", "outp": "outp", "outn": "outn"}
    v = {n: op_value(op, h) for n, h in nets.items()}
    taps = " ".join(f"t{s}{c}" for s in "ab" for c in range(1, 8))
    lines = r.prelude("kedgegain model bench: block kg_degen at code 7's operating point", False)
    lines += [forced("vdd", "vdd", vdd)] + [forced(n, n, x, ac=True) for n, x in v.items()]
    lines += ammeters(["outp", "outn", "ab"])
    lines += [f"X1 aa ab {taps} vdd outp outn 0 kg_degen", ".control", "op",
              "let rb = @r.x1.xrs001.x0.rbody[resistance]",
              "let rh = @r.x1.xrs001.x0.rhead[resistance]",
              "write degen_op.raw rb rh",
              "alter voutp acmag=1", "ac lin 1 2000 2000", "write degen_rl.raw i(voutp)",
              "alter voutp acmag=0", "alter vab acmag=1", "ac lin 1 2000 2000",
              "write degen_rtot.raw i(vab)", "alter vab acmag=0"]
    lines += noise_lines([("outp", "voutp", "noise_degen_outp.raw"),
                          ("outn", "voutn", "noise_degen_outn.raw"),
                          ("ab", "vaa", "noise_degen_ab.raw")])
    lines += [".endc"]
    r.run("block_degen", lines)
    rl = -1.0 / float(np.real(scalar(r.plot("degen_rl.raw"), "i(voutp)")))
    rtot = -1.0 / float(np.real(scalar(r.plot("degen_rtot.raw"), "i(vab)")))
    opp = r.plot("degen_op.raw")
    if not (rl > 0 and rtot > 0):
        raise BenchError(f"kg_degen: R_L = {rl:.6g}, R_tot = {rtot:.6g}: expected both > 0")
    return {"r_load": rl, "r_tot": rtot, "u_body": float(np.real(scalar(opp, "rb"))),
            "u_head": float(np.real(scalar(opp, "rh"))), "v": v}


# --------------------------------------------------------------------------- noise groups

MOS_PARTS = {"id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd",
             "rg", "rs"}


def device_spectra(plot: rawfile.Plot) -> dict[str, np.ndarray]:
    """{instance name in the block: summed density A^2/Hz} from a noise spectra plot of a block
    instantiated as X1 (MOS totals and resistor elements, not their parts)."""
    out: dict[str, np.ndarray] = {}
    for name in plot.variables:
        # MOS: onoise.m.x1.<inst>.msky130_... (parts: .id, .1overf, ...); resistors:
        # onoise_r.x1.<inst>.x0.rbody (parts: _thermal, _1overf)
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
            continue
        if name.endswith(("_thermal", "_1overf")):
            continue
        tok = name[len("onoise."):].split(".")
        if len(tok) < 3 or tok[1] != "x1":
            continue
        leaf = tok[-1]
        if leaf in MOS_PARTS:
            continue
        if not (leaf.startswith("msky130") or leaf in ("rbody", "rhead")):
            continue
        dens = np.real(plot[name]) ** 2
        out[tok[2]] = out.get(tok[2], 0.0) + dens
    if not out:
        raise BenchError(f"plot '{plot.name}': no device noise densities")
    return out


# (block raw file stem, output, instance regex, transfer kind, name)
GROUPS = [
    ("noise_boost_d{s}", r"^xrd{s}$", "d", "R_d"),
    ("noise_boost_d{s}", r"^xnf{s}_\d+$", "mf", "Mf"),
    ("noise_boost_n3{s}", r"^xp3{s}\d$", "i3", "I3"),
    ("noise_lshift_d{s}", r"^xm1[ul]{s}_\d+$", "m1", "M1"),
    ("noise_lshift_a{s}", r"^x(r1{s}|p1{s}_\d+)$", "a", "I1 (R1 and P1)"),
    ("noise_boost_fb{s}", r"^xpf(c)?{s}\d$", "fb", "I_f"),
    ("noise_mirror_x{s}", r"^x(mg{s}\d_\d+|rg{s}\d)$", "fb", "Mg (with R_s)"),
    ("noise_mirror_xc{s}", r"^x(mc{s}1_\d+|rc{s}1)$", "out", "Mc (with R_s)"),
    ("noise_bias_out{o}", r"^x(ncm{o}\d|rcm{o}\d)$", "out", "I_cm"),
    ("noise_degen_out{o}", r"^xrl{O}\d+$", "out", "R_L"),
]


def noise_groups(r: Runner) -> tuple[list[M.NoiseSource], list[str]]:
    """Each group's density from the block spectra, fitted as white + flicker/f."""
    sources, notes = [], []
    for side in "ab":
        o = "p" if side == "a" else "n"
        for stem, rx, kind, name in GROUPS:
            fmt = dict(s=side, o=o, O=o.upper())
            plot = r.plot(stem.format(**fmt) + ".raw")
            f = np.real(vec(plot, "frequency"))
            spectra = device_spectra(plot)
            pat = re.compile(rx.format(**fmt).lower())
            members = [k for k in spectra if pat.match(k)]
            if not members:
                raise BenchError(f"noise group {name} side {side}: no device matches {pat.pattern}")
            s = sum(spectra[k] for k in members)
            sources.append(fit_source(f"{name} {side}", kind, side, f, s, notes))
        # the string: one group for the whole of it (its ends Aa/Ab; counted once, side a)
    plot = r.plot("noise_degen_ab.raw")
    f = np.real(vec(plot, "frequency"))
    spectra = device_spectra(plot)
    members = [k for k in spectra if re.match(r"^xrs\d+$", k)]
    if not members:
        raise BenchError("noise group string: no string unit in noise_degen_ab.raw")
    sources.append(fit_source("string", "string", "a", f, sum(spectra[k] for k in members), notes))
    return sources, notes


def fit_source(name, kind, side, f, s, notes) -> M.NoiseSource:
    """S(f) = white + flicker/f^a, least squares on the relative error over the block's grid
    (a flat spectrum, within 2 %, is white alone). The fit must integrate within 5 % of the
    spectrum itself over 10 Hz..100 kHz."""
    if s[0] <= s[-1] * 1.02:
        white, flicker, a = float(np.mean(s)), 0.0, 1.0
    else:
        def resid(x):
            return (math.exp(x[0]) + math.exp(x[1]) / f ** x[2]) / s - 1.0
        x0 = [math.log(s[-1]), math.log(max(s[0] - s[-1], 1e-300) * f[0]), 1.0]
        sol = least_squares(resid, x0, bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 2.0]))
        if not sol.success:
            raise BenchError(f"noise group {name}: the white + 1/f^a fit did not converge")
        white, flicker, a = math.exp(sol.x[0]), math.exp(sol.x[1]), float(sol.x[2])
    fitted = white + flicker / f ** a
    err = float(np.max(np.abs(fitted / s - 1.0)))
    integ = float(np.trapezoid(s, f))
    integ_fit = float(np.trapezoid(fitted, f))
    if abs(integ_fit / integ - 1.0) > 0.05:
        raise BenchError(f"noise group {name}: white + 1/f^a integrates {integ_fit / integ - 1:+.1%} "
                         f"off the block's spectrum (worst point {err:.1%})")
    corner = (flicker / white) ** (1.0 / a) if white and flicker else 0.0
    notes.append(f"{name}: white {white:.3g} A2/Hz, flicker {flicker:.3g}/f^{a:.2f} (corner "
                 f"{corner:.3g} Hz); fit within {err:.1%}, integral {integ_fit / integ - 1:+.2%}")
    return M.NoiseSource(name=name, kind=kind, side=side, white=white, flicker=flicker, exponent=a)


# --------------------------------------------------------------------------- main

def transistor_gains(r: Runner) -> list[float]:
    out = []
    for c in CODES:
        p = r.plot(f"gain_{c}.raw")
        ratio = (scalar(p, "v(outp)") - scalar(p, "v(outn)")) / (scalar(p, "v(inp)") - scalar(p, "v(inn)"))
        if abs(math.degrees(math.atan2(ratio.imag, ratio.real))) > 90:
            raise BenchError(f"gain_{c}.raw: the output is not in phase with the input")
        out.append(20 * math.log10(abs(ratio)))
    return out


def build(root: Path, work: Path, header: Path, netlist: Path, env: dict) -> tuple:
    r = Runner(root, work, header, netlist)
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    corner = env.get("SIGNOFF_CORNER") or "unnamed"
    n_string, n_load, p_a, p_b, k_units = M.taps_from_generator(root / "circuit" / "gen_kg_degen.py")
    geo_m = mirror_geometry(netlist)
    geo_d = degen_geometry(netlist)
    kit = kit_mismatch(header)

    r.run("whole", whole_deck(r))
    g_tr = transistor_gains(r)
    op = r.plot("op_7.raw")
    r.run("loop", loop_deck(r))
    t2k = tuple(complex(vec(r.plot(f"loop2k_{c}.raw"), "t")[0]) for c in CODES)
    lp = r.plot("loop7.raw")
    loop7 = M.Loop(tuple(np.real(vec(lp, "frequency"))), tuple(vec(lp, "t")))

    ls = block_lshift(r, op, vdd)
    mi = block_mirror(r, op, geo_m)
    bo = block_boost(r, op, vdd)
    bi = block_bias(r, op, vdd)
    de = block_degen(r, op, vdd)

    y_side = {}
    for tag in ("lo", "hi"):
        z = r.plot(f"zout_{tag}.raw")
        zdm = scalar(z, "v(outp)") - scalar(z, "v(outn)")
        y_side[tag] = (2.0 / zdm, float(np.real(vec(z, "frequency"))[0]))  # 1 A in at OUTP, out at OUTN
    r_load = de["r_load"]
    g_out = float(np.real(y_side["lo"][0])) - 1.0 / r_load
    c_out = float(np.imag(y_side["hi"][0])) / (2 * math.pi * y_side["hi"][1])

    sources, fit_notes = noise_groups(r)
    r_unit = r_load / n_load
    sigma_u = M.unit_sigma_rel(kit["body"] * kit["mismatch_factor"],
                               kit["head"] * kit["mismatch_factor"], geo_d["w"], geo_d["l"],
                               de["u_body"], de["u_head"])
    w_rs = float(re.search(r"_(\d)p(\d+)$", geo_m["rs_model"]).group(0)[1:].replace("p", "."))
    sigma_rs = M.unit_sigma_rel(kit["body"] * kit["mismatch_factor"],
                                kit["head"] * kit["mismatch_factor"], w_rs, geo_m["rs_l"],
                                mi["rs_body"], mi["rs_head"])
    mm = M.Mismatch(sigma_unit_rel=sigma_u,
                    sigma_vt_finger=kit["vt_nlvt"] * kit["mismatch_factor"]
                    / math.sqrt(geo_m["w"] * geo_m["l"]),
                    fingers_per_unit=geo_m["fingers"], mg_units=geo_m["mg_units"],
                    sigma_rs_rel=sigma_rs, c_gate=mi["c_gate"], d_rs=mi["d_rs"])
    p = M.CornerParams(corner=corner, temp_c=temp, n_string=n_string, n_load=n_load, p_a=p_a,
                       p_b=p_b, r_unit=r_unit, k=mi["k"], gm1=ls["gm1"],
                       gm1_over_go1=ls["gm1"] / ls["go1"], t2k=t2k, loop7=loop7, g_out=g_out,
                       c_out=c_out, r_d=bo["r_d"], gmf=bo["gmf"], noise=tuple(sources),
                       mismatch=mm, k_units=1.0 / geo_m["mg_units"])
    facts = {"ls": ls, "mi": mi, "bo": bo, "bi": bi, "de": de, "kit": kit, "geo_m": geo_m,
             "geo_d": geo_d, "fit_notes": fit_notes, "k_units_generator": k_units}
    return p, g_tr, facts


def report(p: M.CornerParams, g_tr: list[float], facts: dict) -> list[str]:
    out = []

    def note(text):
        out.append("# " + " ".join(str(text).split()))

    note(f"model bench at {p.corner} ({p.temp_c:g} C): block runs -> parameters -> model; "
         f"transistors: the whole circuit (extracted core) at the same corner, AC at 2 kHz")
    for c in p.codes:
        gm = M.gain_error_db(p, c)
        gt = g_tr[c] - M.nominal_db(c)
        note(f"code {c}: gain error model {gm:+.4f} dB, transistors {gt:+.4f} dB, model - "
             f"transistors {gm - gt:+.4f} dB (tap ratio alone {20 * math.log10(M.tap_ratio(p, c)) - M.nominal_db(c):+.4f}, "
             f"|T(2 kHz)| {20 * math.log10(abs(p.t2k[c])):.1f} dB at "
             f"{math.degrees(math.atan2(p.t2k[c].imag, p.t2k[c].real)):.1f} deg)")
    fu, pm = p.loop7.crossover()
    ls, mi, bo, bi, de = facts["ls"], facts["mi"], facts["bo"], facts["bi"], facts["de"]
    note(f"R_u {p.r_unit:.2f} ohm (R_L {p.r_load / 1e3:.3f} kohm from kg_degen; R_tot/R_u "
         f"{de['r_tot'] / p.r_unit:.3f} units); k {p.k:.6f} (kg_mirror: G_m Mc/Mg; DC currents "
         f"{mi['i_mc'] * 1e6:.4f}/{mi['i_mg'] * 1e6:.4f} uA); g_m1 {p.gm1 * 1e6:.3f} uS, "
         f"g_m1/g_o1 {p.gm1_over_go1:.1f} (kg_lshift, M1 {ls['i_m1'] * 1e6:.3f} uA)")
    note(f"output: g_out {p.g_out * 1e9:.3f} nS besides R_L (of which the I_cm sinks "
         f"{bi['g_cm'] * 1e9:.3f} nS, kg_bias), R_L g_out {p.g_out * p.r_load:.5f} "
         f"({-20 * math.log10(1 + p.g_out * p.r_load):+.4f} dB); C_out {p.c_out * 1e12:.3f} pF; "
         f"output pole {p.f_out / 1e3:.1f} kHz")
    note(f"folded input: R_d {p.r_d / 1e3:.2f} kohm, g_mf {p.gmf * 1e6:.3f} uS (g_mf R_d "
         f"{p.gmf * p.r_d:.3f}); +12 dB loop crosses at {fu / 1e3:.1f} kHz with {pm:.1f} deg")
    note(f"factors at +12 dB: M1 {20 * math.log10(M.m1_factor(p)):+.4f} dB, T/(1+T) "
         f"{20 * math.log10(abs(M.loop_factor(p.t2k[7]))):+.4f} dB, k/k_units "
         f"{20 * math.log10(p.k / p.k_units):+.4f} dB")
    note(f"model bandwidth at +12 dB: {M.bandwidth_hz(p) / 1e3:.1f} kHz (closed loop T/(1+T) and "
         f"the output pole)")
    rows = sorted(M.noise_sources(p), key=lambda x: -x[2])
    total = M.noise_uvrms(p)
    groups: dict[str, float] = {}
    for name, side, v in rows:
        key = name.rsplit(" ", 1)[0] if name != "string" else name
        groups[key] = groups.get(key, 0.0) + v * v
    note(f"model noise at +12 dB, 10 Hz-100 kHz: {total:.1f} uVrms; shares (both sides): " + ", ".join(
        f"{k} {math.sqrt(v) * 1e6:.1f}" for k, v in sorted(groups.items(), key=lambda x: -x[1])))
    mm = p.mismatch
    n = M.conv_units(p.n_string, p.p_a, p.p_b)
    steps = [M.step_sigma_db(mm.sigma_unit_rel, n[s - 1], n[s]) for s in range(1, len(n))]
    note(f"mismatch: unit sigma {mm.sigma_unit_rel * 100:.4f} % (kit body "
         f"{facts['kit']['body']:.4g}/sqrt(W L), head {facts['kit']['head']:.4g}/sqrt(W); body "
         f"{de['u_body']:.1f} + head {de['u_head']:.1f} ohm); step sigma 1..7 "
         + " ".join(f"{s:.5f}" for s in steps) + " dB")
    note(f"copy ratio sigma a side {M.copy_sigma_rel(mm) * 100:.4f} % (V_T {mm.sigma_vt_finger * 1e3:.3f} "
         f"mV a finger, c_g {mm.c_gate:.4g}/V; R_s {mm.sigma_rs_rel * 100:.4f} %, d_R {mm.d_rs:.4f})")
    for line in facts["fit_notes"]:
        note("noise fit: " + line)
    return out


def main(argv=None) -> int:
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                          "SIGNOFF_VDD", "SIGNOFF_TEMP")}
    except KeyError as exc:
        print(f"kedgegain.model_bench: error: {exc.args[0]} is not set (run it through signoff)",
              file=sys.stderr)
        return 1
    env["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", "")
    root = Path.cwd()
    work = Path(env["SIGNOFF_DIR"])
    try:
        if not (root / "circuit" / "kedgegain_core.spice").is_file():
            raise BenchError(f"{root}: not the project's root (no circuit/kedgegain_core.spice)")
        p, g_tr, facts = build(root, work, Path(env["SIGNOFF_HEADER"]),
                               Path(env["SIGNOFF_NETLIST"]), env)
        notes = report(p, g_tr, facts)
        err = M.gain_error_db(p, 7) - (g_tr[7] - M.nominal_db(7))
        if not math.isfinite(err):
            raise BenchError("gain12_err_db is not finite")
        (work / "model_params.json").write_text(json.dumps(
            {"params": M.params_to_dict(p), "transistor_gain_db": g_tr,
             "corner": p.corner, "run_dir": str(work)}, indent=1))
    except (BenchError, M.ModelError, rawfile.RawFileError, OSError, ValueError, KeyError,
            IndexError) as exc:
        print(f"kedgegain.model_bench: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(notes))
    print(f"gain12_err_db = {err:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
