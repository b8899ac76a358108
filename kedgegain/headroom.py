"""Device facts of the node-A window, at every process and temperature line, from direct
operating points of the devices of the current netlists, at their currents.

    python3 -m kedgegain.headroom      (from the repository root; `make gmid` runs it after
                                        kedgegain.gmid)

Exact sizes, no interpolation: one ngspice deck per line (tt 27 C; tt, ss, ff, sf, fs at -10 and
70 C) holds every device below, each on its own nodes; one `op` solves them all and one `ac` at
1 Hz gives M1's g_m/g_ds. Printed as markdown to stdout and to build/gmid/headroom.md.

The devices (circuit/kg_lshift, kg_boost, kg_mirror, kg_switch), each as one finger of the
total width; the netlists draw them as fingers (M1 2 x 5/4 over 6 x 5/1.5, the Mg/Mc unit
2 x 5/2, MA 3 x 5/1, Mf 2 x 4/2), whose model bin can differ from the one-finger device's, so
these are design facts; the window's signed figure is the whole-circuit headroom bench:
- M1, the self-cascode pair: pfet_01v8_lvt 10/4 (A to m) over 30/1.5 (m to d), both gates at
  vip, one n-well at the upper source A. 1.0 uA is pushed into A, whose only DC path is the pair;
  d is held at D_NOM (its tt value; also D_SWEEP for the sensitivity) and vip at VIP_LO, VIP_HI.
  Read: V_SG = A - vip, the lower device's V_SD - V_DSsat, and the pair's g_m/g_ds: a 1 V AC
  on the gate of one copy and on the drain of a twin move A (its current held) by g_m/(g_m+g_ds)
  and g_ds/(g_m+g_ds), so g_m/g_ds is the ratio of the two.
- the Mg/Mc unit: nfet_01v8_lvt 10/2 over its own 75 kOhm source resistor (res_high_po_0p69,
  l = 158) at 2 uA, and at 0.75 and 3.25 uA (the signal's extremes, +-1.25 uA a unit): its gate
  voltage is n3. Its drain follows x (a VCVS from MA's gate below), as in the circuit.
- MA, nfet_01v8_lvt 15/1 at 0.7 uA: V_GS = x. Mf, nfet_01v8_lvt 8/2 at 0.2 uA, source at d,
  bulk at VSS: V_GS (vcf = d + V_GS).
- the native switch nfet_03v3_nvt (R_on, off-leakage, V_T), as before, and its V_T with its
  source at A of the highest input (V_SB = A), for the switch drive.

Forcing a current at a fixed V_DS: the drain sits on a voltage source; a current source pushes
the target current into the gate node and a current-controlled current source (gain 1, sensing
that drain source) pulls the drain current back out of it. The gate node has no other DC path,
so the operating point is the gate voltage at which the device carries the target; the script
checks that every forced device carries its target (an operating point can fail silently), and
refuses a failed run.

Then the window table: one row per line at the supply the specification gives it (1.62 V; ff at
70 C at 1.98 V, and at 1.62 V as an extra row): A at both input ends, the lower M1 device's
margin at the lowest input, VDD - A at the highest input, n3, x, and the switch drive
VDD - A - V_T(native).

Sizes are W/L in um, one finger; a size with no model bin in the kit is reported and replaced
by the nearest legal one (the native switches only).
"""

import os
import sys
import time

import numpy as np

from kedgegain import gmid

OUT = gmid.BUILD / "headroom.md"
JOBS = 2                            # ngspice processes at once (the machine is shared)
VDD_LOW, VDD_HIGH = 1.62, 1.98      # switch gate: supply at slow/skew lines, and at ff
SW_LEVELS = (0.35, 0.7, 1.0, 1.3)   # tap/fb voltages the native switch passes
SW_DV = 0.01                        # drain-source difference for R_on
LEAK_VS, LEAK_VD = 0.35, 0.45       # off-leakage bias (gate 0, bulk 0)
VTH_VSB = (0.0, 0.7, 1.3)

# M1, the self-cascode pair (kg_lshift)
PFET_LVT = "pfet_01v8_lvt"
M1_UPPER, M1_LOWER = (10, 4), (30, 1.5)
I_M1 = 1.0e-6
VIP_LO, VIP_HI = 0.165, 0.475       # 0.32 +- 0.03 +- 0.125 V
D_NOM = 0.24                        # M1's drain d at tt (kg_boost: R_d and the vcf replica)
D_SWEEP = (0.21, 0.24, 0.29)        # 0.25-0.29 V at res high
M1_POINTS = [(vip, d) for vip in (VIP_LO, VIP_HI) for d in D_SWEEP]

# The Mg/Mc unit (kg_mirror): nfet_01v8_lvt 10/2 over R_s
NFET_LVT = "nfet_01v8_lvt"
MG = (10, 2)
RS_MODEL, RS_L = "sky130_fd_pr__res_high_po_0p69", 158     # 75 kOhm
I_MG = (0.75e-6, 2.0e-6, 3.25e-6)   # DC 2 uA (I_f / 2 units), +-1.25 uA of signal

# (key, device, W, L, |ID|, |V_DS|, V_SB) of the single forced devices
FORCED = [
    ("ma", NFET_LVT, 15, 1, 0.7e-6, 0.9, 0.0),     # 3 x 5/1; drain at cg = x + V_GS(Mcas), ~0.9 V at tt
    ("mf", NFET_LVT, 8, 2, 0.2e-6, 0.12, D_NOM),   # source at d, drain at mf ~ d + 0.12 V (tt)
]
FORCED_LABEL = {"ma": "MA 15/1, 0.7 µA (x)", "mf": "Mf 8/2, 0.2 µA, V_SB = d"}

# The window table's rows: (corner, supply) as the specification gives them, and ff 70 C at
# the low supply as an extra row.
WINDOW_ROWS = [(c, VDD_HIGH if c == "ff_70" else VDD_LOW) for c in gmid.CORNERS]
WINDOW_ROWS.insert([c for c, _ in WINDOW_ROWS].index("ff_70") + 1, ("ff_70", VDD_LOW))

# Native switch sizes asked for, and what is simulated in their place when the kit has no
# bin: nfet_03v3_nvt is modelled only for 0.5 <= L < 0.908 um. The circuit's is 1/0.9
# (kg_switch); SW_CIRCUIT is its size for the V_T at the top tap.
NATIVE = "nfet_03v3_nvt"
SW_ASKED = ((1.0, 1.0), (0.5, 2.0))
SW_CIRCUIT = (1.0, 0.9)


def switch_sizes():
    """(label, W, L, n in series) of the simulated native switches, and the notes."""
    notes, sizes = [], []
    lmax = max(b[1] for b in gmid.model_bins(NATIVE))
    l_legal = np.floor((lmax - 1e-3) * 10) / 10          # 0.9 um, the longest on a 0.1 grid
    for w, l in SW_ASKED:
        if gmid.has_bin(NATIVE, w, l):
            sizes.append((f"{w:g}/{l:g}", w, l, 1))
            continue
        n = max(1, int(round(l / l_legal)))                  # series devices nearest to L
        notes.append(f"{NATIVE} W/L = {w:g}/{l:g}: no model bin (L < {lmax:g} um only); "
                     f"simulated as {w:g}/{l_legal:g}"
                     + (f", and as {n} x {w:g}/{l_legal:g} in series (L = {n * l_legal:g} um)"
                        if n > 1 else ""))
        sizes.append((f"{w:g}/{l_legal:g}", w, l_legal, 1))
        if n > 1:
            sizes.append((f"{n}x{w:g}/{l_legal:g}", w, l_legal, n))
    return sizes, notes


def _pol(device):
    return 1.0 if gmid.DEVICES[device]["pol"] == "n" else -1.0


def _mos(name, d, g, s, b, device, w, l):
    return f"{name} {d} {g} {s} {b} {gmid.full_name(device)} w={w:g} l={l:g} {gmid.diffusion(w)}"


def _m1_key(vip, d):
    return f"{round(vip * 1e3)}_{round(d * 1e3)}"


def _mg_key(cur):
    return f"mg{round(cur * 1e8)}"


def corner_deck(corner, raw_name, ac_raw_name, guesses):
    """The deck of one line; guesses: gate voltages of the FORCED devices (table_guesses)."""
    lines = gmid.deck_header("headroom device facts", corner)
    saves = []
    nodesets = [(f"g_{k}", v + dict((f[0], f[6]) for f in FORCED)[k]) for k, v in guesses.items()]
    # M1 pair: 1.0 uA pushed into A; gate at vip, drain at d. Twin "g" carries the AC on its
    # gate, twin "d" on its drain.
    (wu, lu), (wl, ll) = M1_UPPER, M1_LOWER
    for vip, d in M1_POINTS:
        for tw in ("g", "d"):
            k = f"{_m1_key(vip, d)}{tw}"
            lines += [f"* M1 pair, vip = {vip:g} V, d = {d:g} V, AC on the {tw}",
                      f"vg_m1_{k} g_m1_{k} 0 dc {vip:g}" + (" ac 1" if tw == "g" else ""),
                      f"vd_m1_{k} d_m1_{k} 0 dc {d:g}" + (" ac 1" if tw == "d" else ""),
                      f"i_m1_{k} 0 a_m1_{k} {I_M1:g}",
                      _mos(f"xu_m1_{k}", f"m_m1_{k}", f"g_m1_{k}", f"a_m1_{k}", f"a_m1_{k}",
                           PFET_LVT, wu, lu),
                      _mos(f"xl_m1_{k}", f"d_m1_{k}", f"g_m1_{k}", f"m_m1_{k}", f"a_m1_{k}",
                           PFET_LVT, wl, ll)]
            nodesets += [(f"a_m1_{k}", vip + 0.6), (f"m_m1_{k}", vip + 0.45)]
            saves.append(f"v(a_m1_{k})")
            if tw == "g":
                saves += [f"v(m_m1_{k})", f"i(vd_m1_{k})",
                          gmid.probe(f"xl_m1_{k}", PFET_LVT, "vdsat")]
    # single forced devices: source at V_SB (bulk 0), drain V_DS above it
    for key, dev, w, l, cur, vds, vsb in FORCED:
        sg = _pol(dev)
        lines += [f"* {dev} {w:g}/{l:g} at {cur * 1e6:g} uA, V_DS {vds:g} V, V_SB {vsb:g} V",
                  f"vs_{key} s_{key} 0 {sg * vsb:g}",
                  f"vd_{key} d_{key} 0 {sg * (vsb + vds):g}",
                  f"i_{key} 0 g_{key} {sg * cur:g}",
                  f"f_{key} g_{key} 0 vd_{key} -1",
                  _mos(f"x_{key}", f"d_{key}", f"g_{key}", f"s_{key}", "0", dev, w, l)]
        saves += [f"v(g_{key})", f"i(vd_{key})", gmid.probe(f"x_{key}", dev, "vdsat")]
    # Mg/Mc unit over its source resistor, its drain at x (MA's gate voltage)
    for cur in I_MG:
        key = _mg_key(cur)
        lines += [f"* Mg/Mc unit at {cur * 1e6:g} uA, drain at x",
                  f"e_{key} dx_{key} 0 g_ma 0 1",
                  f"vd_{key} d_{key} dx_{key} 0",
                  f"i_{key} 0 g_{key} {cur:g}",
                  f"f_{key} g_{key} 0 vd_{key} -1",
                  _mos(f"x_{key}", f"d_{key}", f"g_{key}", f"s_{key}", "0", NFET_LVT, *MG),
                  f"xr_{key} s_{key} 0 0 {RS_MODEL} l={RS_L:g}"]
        nodesets.append((f"g_{key}", 0.45 + cur * 75e3))
        saves += [f"v(g_{key})", f"v(s_{key})", f"i(vd_{key})"]
    # native switch of the circuit with its source at A of the highest input (V_SB = A)
    a_hi = f"a_m1_{_m1_key(VIP_HI, D_NOM)}g"
    lines += ["* native switch at the top tap: source at A (highest input), V_GS 0.3, V_DS 0.05 V",
              f"e_vta s_vta 0 {a_hi} 0 1",
              "vg_vta g_vta s_vta 0.3",
              "vd_vta d_vta s_vta 0.05",
              _mos("x_vta", "d_vta", "g_vta", "s_vta", "0", NATIVE, *SW_CIRCUIT)]
    saves.append(gmid.probe("x_vta", NATIVE, "vth"))
    # native switch, bulk at 0
    sizes, _ = switch_sizes()
    lines += ["", "* native switch: gates", f"vgon1 gon1 0 {VDD_LOW:g}",
              f"vgon2 gon2 0 {VDD_HIGH:g}"]
    for si, (label, w, l, n) in enumerate(sizes):
        def chain(key, d, g, s):
            nodes = [d] + [f"m{j}_{key}" for j in range(1, n)] + [s]
            return [_mos(f"x{j}_{key}", nodes[j], g, nodes[j + 1], "0", NATIVE, w, l)
                    for j in range(n)]
        lines.append(f"* native {label}")
        for gi, gate in ((1, "gon1"), (2, "gon2")):
            for vi, v in enumerate(SW_LEVELS):
                key = f"ron{si}_{gi}_{vi}"
                lines += [f"vs_{key} s_{key} 0 {v - SW_DV / 2:g}",
                          f"vd_{key} d_{key} 0 {v + SW_DV / 2:g}"]
                lines += chain(key, f"d_{key}", gate, f"s_{key}")
                saves.append(f"i(vd_{key})")
        key = f"leak{si}"
        lines += [f"vs_{key} s_{key} 0 {LEAK_VS:g}", f"vd_{key} d_{key} 0 {LEAK_VD:g}"]
        lines += chain(key, f"d_{key}", "0", f"s_{key}")
        saves += [f"i(vd_{key})", gmid.probe(f"x0_{key}", NATIVE, "ibd")]
        key = f"off{si}"
        lines += [f"vs_{key} s_{key} 0 {LEAK_VS:g}"]
        lines += chain(key, f"s_{key}", "0", f"s_{key}")
        saves += [gmid.probe(f"x{j}_{key}", NATIVE, "gds") for j in range(n)]
        if n == 1:
            for vi, vsb in enumerate(VTH_VSB):
                key = f"vth{si}_{vi}"
                lines += [f"vs_{key} s_{key} 0 {vsb:g}",
                          f"vg_{key} g_{key} 0 {vsb + 0.3:g}",
                          f"vd_{key} d_{key} 0 {vsb + 0.05:g}"]
                lines += chain(key, f"d_{key}", f"g_{key}", f"s_{key}")
                saves.append(gmid.probe(f"x0_{key}", NATIVE, "vth"))
    lines.append("")
    lines += [f".nodeset v({n})={v:.4f}" for n, v in nodesets]
    lines.append("")
    for i in range(0, len(saves), 4):
        lines.append(".save " + " ".join(saves[i:i + 4]))
    # g_m/g_ds: A's swing with the gate driven over its swing with the drain driven
    ac = []
    for vip, d in M1_POINTS:
        k = _m1_key(vip, d)
        ac.append(f"let gmgds_{k} = mag(v(a_m1_{k}g)) / mag(v(a_m1_{k}d))")
    # the ratios are real: copied into a new plot, they are written as a real raw file
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", "op",
              f"write {raw_name}", "ac lin 1 1 1"] + ac + ["setplot new"]
    names = [f"gmgds_{_m1_key(vip, d)}" for vip, d in M1_POINTS]
    lines += [f"let {n} = ac1.{n}" for n in names]
    lines += [f"write {ac_raw_name} " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines)


def table_guesses(corner):
    """Gate voltages of the single forced devices from the gm/ID tables (vgs_at), or {}."""
    out = {}
    for key, dev, w, l, cur, vds, vsb in FORCED:
        try:
            out[key] = gmid.vgs_at(dev, corner, w, l, cur, vds, vsb)
        except FileNotFoundError:
            return {}
        except ValueError:
            continue
    return out


def facts(corner, vec, acvec):
    def get(name, v=vec):
        name = name.lower()
        if name not in v and f"i({name})" in v:
            name = f"i({name})"      # ngspice names a saved device current i(@m...[ibd])
        if name not in v:
            raise gmid.SimulationError(f"{corner}: {name} missing from the raw file")
        return float(v[name][0])

    def carries(what, i_d, cur):
        if abs(i_d / cur - 1) > 1e-3:
            raise gmid.SimulationError(f"{corner}: {what} carries {i_d:.4g} A, not {cur:.4g} A")

    f = {}
    for vip, d in M1_POINTS:
        k = _m1_key(vip, d)
        carries(f"M1 at vip {vip:g} V, d {d:g} V", get(f"i(vd_m1_{k}g)"), I_M1)
        a, m = get(f"v(a_m1_{k}g)"), get(f"v(m_m1_{k}g)")
        vdsat = abs(get(gmid.probe(f"xl_m1_{k}g", PFET_LVT, "vdsat")))
        f[("m1", vip, d)] = {"vsg": a - vip, "a": a, "margin": (m - d) - vdsat,
                             "gmgds": get(f"gmgds_{k}", acvec)}
    for key, dev, w, l, cur, vds, vsb in FORCED:
        sg = _pol(dev)
        carries(key, -sg * get(f"i(vd_{key})"), cur)
        f[key] = (sg * get(f"v(g_{key})") - vsb, get(gmid.probe(f"x_{key}", dev, "vdsat")))
    for cur in I_MG:
        key = _mg_key(cur)
        carries(f"Mg/Mc unit at {cur * 1e6:g} uA", -get(f"i(vd_{key})"), cur)
        f[("mg", cur)] = (get(f"v(g_{key})"), get(f"v(s_{key})"))
    f["vth_top"] = get(gmid.probe("x_vta", NATIVE, "vth"))
    sizes, _ = switch_sizes()
    for si, (label, w, l, n) in enumerate(sizes):
        for gi in (1, 2):
            for vi, v in enumerate(SW_LEVELS):
                f[("ron", label, gi, v)] = SW_DV / -get(f"i(vd_ron{si}_{gi}_{vi})")
        # channel: the drain terminal current less the drain junction's (ibd, bulk to drain)
        f[("leak", label)] = (-get(f"i(vd_leak{si})")
                              + get(gmid.probe(f"x0_leak{si}", NATIVE, "ibd")))
        g = [get(gmid.probe(f"x{j}_off{si}", NATIVE, "gds")) for j in range(n)]
        f[("goff", label)] = 1.0 / sum(1.0 / x for x in g)
        if n == 1:
            for vi, vsb in enumerate(VTH_VSB):
                f[("vth", label, vsb)] = get(gmid.probe(f"x0_vth{si}_{vi}", NATIVE, "vth"))
    return f


# ----------------------------------------------------------------------------- report

def _corner_label(corner):
    process, temp = gmid.CORNERS[corner]
    return f"{process} {temp:g} °C"


def _si(x, unit):
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"),
                          (1.0, ""), (1e3, "k"), (1e6, "M"), (1e9, "G")):
        if abs(x) < scale * 999.5:
            return f"{x / scale:.3g} {prefix}{unit}"
    return f"{x:.3g} {unit}"


def _table(title, header, rows):
    out = [f"### {title}", "", "| corner | " + " | ".join(header) + " |",
           "|---|" + "---|" * len(header)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out + [""]


def _window(f, vdd):
    m1_lo, m1_hi = f[("m1", VIP_LO, D_NOM)], f[("m1", VIP_HI, D_NOM)]
    return {"a_lo": m1_lo["a"], "a_hi": m1_hi["a"], "margin": m1_lo["margin"],
            "top": vdd - m1_hi["a"], "n3": f[("mg", 2.0e-6)][0], "x": f["ma"][0],
            "vt": f["vth_top"], "drive": vdd - m1_hi["a"] - f["vth_top"]}


def report(results, notes, checks):
    corners = list(results)
    lines = ["## Node-A window: device facts (direct operating points, every line)", "",
             "Devices of the current netlists at their currents, each as one finger of the total "
             "width (the netlists draw fingers, whose model bin can differ; the signed window is "
             "the whole-circuit headroom bench); V in volts unless "
             "marked. M1 is the self-cascode pair pfet_01v8_lvt "
             f"{M1_UPPER[0]}/{M1_UPPER[1]} over {M1_LOWER[0]}/{M1_LOWER[1]} (one n-well at A) at "
             f"{I_M1 * 1e6:g} µA, drain d held; d is {D_NOM:g} V at tt.", ""]
    ds = ", ".join(f"{d:g}" for d in D_SWEEP)
    hdr = [f"vip {vip:g}, d {d:g}" for vip, d in M1_POINTS]
    lines += _table(f"M1 pair: V_SG at {I_M1 * 1e6:g} µA (d = {ds} V)", hdr,
                    [[_corner_label(c)] + [f"{results[c][('m1', vip, d)]['vsg']:.3f}"
                                           for vip, d in M1_POINTS] for c in corners])
    hdr = ([f"margin (mV) vip {VIP_LO:g}, d {d:g}" for d in D_SWEEP]
           + [f"g_m/g_ds vip {vip:g}, d {d:g}" for vip, d in M1_POINTS])
    rows = []
    for c in corners:
        f = results[c]
        rows.append([_corner_label(c)]
                    + [f"{f[('m1', VIP_LO, d)]['margin'] * 1e3:.0f}" for d in D_SWEEP]
                    + [f"{f[('m1', vip, d)]['gmgds']:.0f}" for vip, d in M1_POINTS])
    lines += _table("M1 pair: the lower device's V_SD − V_DSsat at the lowest input, and the "
                    "pair's g_m/g_ds (A held)", hdr, rows)
    hdr = ([f"n3 at {i * 1e6:g} µA" for i in I_MG] + ["V_GS at 2 µA", "V_S at 2 µA"]
           + [f"{FORCED_LABEL[k]}: V_GS / V_DSsat" for k, *_ in FORCED])
    rows = []
    for c in corners:
        f = results[c]
        g2, s2 = f[("mg", 2.0e-6)]
        rows.append([_corner_label(c)] + [f"{f[('mg', i)][0]:.3f}" for i in I_MG]
                    + [f"{g2 - s2:.3f}", f"{s2:.3f}"]
                    + [f"{f[k][0]:.3f} / {f[k][1]:.3f}" for k, *_ in FORCED])
    lines += _table(f"Mg/Mc unit nfet_01v8_lvt {MG[0]}/{MG[1]} over R_s (res_high_po_0p69, "
                    f"l = {RS_L:g}, 75 kΩ), drain at x; MA and Mf", hdr, rows)
    sizes, _ = switch_sizes()
    for gi, vg in ((1, VDD_LOW), (2, VDD_HIGH)):
        hdr = [f"{lab} at {v:g} V" for lab, *_ in sizes for v in SW_LEVELS]
        rows = [[_corner_label(c)] + [_si(results[c][("ron", lab, gi, v)], "Ω")
                                      for lab, *_ in sizes for v in SW_LEVELS] for c in corners]
        lines += _table(f"nfet_03v3_nvt switch R_on, gate {vg:g} V, bulk 0, drain and source "
                        f"at the level ±{SW_DV / 2 * 1e3:g} mV", hdr, rows)
    hdr = ([f"I_off {lab}" for lab, *_ in sizes] + [f"g_off {lab}" for lab, *_ in sizes]
           + [f"V_T {lab} V_SB={v:g}" for lab, w, l, n in sizes if n == 1 for v in VTH_VSB])
    rows = []
    for c in corners:
        f = results[c]
        rows.append([_corner_label(c)]
                    + [_si(f[("leak", lab)], "A") for lab, *_ in sizes]
                    + [_si(f[("goff", lab)], "S") for lab, *_ in sizes]
                    + [f"{f[('vth', lab, v)]:.3f}" for lab, w, l, n in sizes if n == 1
                       for v in VTH_VSB])
    lines += _table("nfet_03v3_nvt switch off (gate 0, bulk 0) and threshold", hdr, rows)
    lines += [f"I_off: channel current, gate 0, source {LEAK_VS:g} V, drain {LEAK_VD:g} V (the "
              "drain terminal current less the drain junction's; that junction carries ngspice's "
              "gmin, 1 pS, about 0.45 pA here, on every tap whether the switch is on or off). "
              "g_off: small-signal gds at V_DS = 0, source and drain at "
              f"{LEAK_VS:g} V (a stack: its devices in series). V_T: ngspice vth at V_GS = 0.3 V, "
              "V_DS = 0.05 V.", ""]
    lines += ["## The node-A window (1.62 V; ff 70 °C at 1.98 V, and at 1.62 V as an extra row)",
              "",
              f"A = vip + V_SG(M1) with d = {D_NOM:g} V. Above A at the highest input sit I1 "
              "(R1's drop, ~0.17–0.21 V, plus its PMOS's V_DSsat) and, above fb ≈ A, the I_f "
              "cascode pair (~0.25 V). The switch drive is VDD − A − V_T of the circuit's native "
              f"switch ({SW_CIRCUIT[0]:g}/{SW_CIRCUIT[1]:g}) with its source at A (V_SB = A). n3 "
              "is the Mg/Mc unit's gate at 2 µA; x = V_GS(MA).", ""]
    hdr = [f"A at {VIP_LO:g}", f"A at {VIP_HI:g}", f"M1 lower margin at {VIP_LO:g} (mV)",
           f"VDD − A at {VIP_HI:g}", "n3", "x", f"V_T native at A({VIP_HI:g})", "switch drive"]
    rows = []
    for c, vdd in WINDOW_ROWS:
        w = _window(results[c], vdd)
        rows.append([f"{_corner_label(c)}, {vdd:g} V", f"{w['a_lo']:.3f}", f"{w['a_hi']:.3f}",
                     f"{w['margin'] * 1e3:.0f}", f"{w['top']:.3f}", f"{w['n3']:.3f}",
                     f"{w['x']:.3f}", f"{w['vt']:.3f}", f"{w['drive']:.3f}"])
    lines += _table("Window", hdr, rows)
    if checks:
        hdr = ["worst difference (mV)", "at"]
        rows = [[_corner_label(c), f"{checks[c][0] * 1e3:.1f}", checks[c][1]] for c in corners]
        lines += _table("gm/ID tables (vgs_at) against the single forced devices", hdr, rows)
    else:
        lines += ["gm/ID tables not built (python3 -m kedgegain.gmid): no table check.", ""]
    lines += ["Sizes without a model bin:", ""]
    lines += [f"- {n}" for n in notes] if notes else ["- none"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    t0 = time.monotonic()
    try:
        gmid.BUILD.mkdir(parents=True, exist_ok=True)
        _, notes = switch_sizes()
        need = ([(PFET_LVT, *M1_UPPER), (PFET_LVT, *M1_LOWER), (NFET_LVT, *MG),
                 (NATIVE, *SW_CIRCUIT)] + [(dev, w, l) for _, dev, w, l, *_ in FORCED])
        for dev, w, l in need:
            if not gmid.has_bin(dev, w, l):
                raise gmid.SimulationError(f"{dev} {w:g}/{l:g}: no model bin")
        guesses = {c: table_guesses(c) for c in gmid.CORNERS}
        decks = []
        for c in gmid.CORNERS:
            deck = gmid.BUILD / f"headroom_{c}.spice"
            ac_raw = gmid.BUILD / f"headroom_{c}_ac.raw"
            if ac_raw.exists():
                ac_raw.unlink()
            deck.write_text(corner_deck(c, f"headroom_{c}.raw", ac_raw.name, guesses[c]))
            decks.append((deck, gmid.BUILD / f"headroom_{c}.raw"))
        vecs = gmid.run_decks(decks, JOBS)
        results = {c: facts(c, v, gmid.read_raw_ascii(gmid.BUILD / f"headroom_{c}_ac.raw"))
                   for c, v in zip(gmid.CORNERS, vecs)}
    except (gmid.SimulationError, OSError) as exc:
        print(f"headroom: {exc}", file=sys.stderr)
        return 1
    checks = {}
    for c in gmid.CORNERS:
        g = guesses[c]
        if len(g) != len(FORCED):
            checks = {}
            break
        worst = max(((abs(g[k] - results[c][k][0]), k) for k in g), key=lambda t: t[0])
        _, dev, w, l, cur, *_ = next(x for x in FORCED if x[0] == worst[1])
        checks[c] = (worst[0], f"{gmid.short_name(dev)} {w:g}/{l:g}, {cur * 1e6:g} µA")
    text = report(results, notes, checks)
    tmp = OUT.with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, OUT)
    sys.stdout.write(text)
    print(f"\nheadroom: {len(decks)} lines in {time.monotonic() - t0:.0f} s; "
          f"written to {OUT.relative_to(gmid.ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
