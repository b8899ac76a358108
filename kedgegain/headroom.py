"""Device facts of the headroom table, at every corner, from direct operating points.

    python3 -m kedgegain.headroom      (from the repository root)

Exact sizes, no interpolation: one ngspice deck per corner holds every device below, each
on its own nodes, and one `op` solves them all. Printed as markdown to stdout and to
build/gmid/headroom.md, one row per corner in each table.

Forcing a current at a fixed V_DS: the drain sits on a voltage source; a current source
pushes the target current into the gate node and a current-controlled current source
(gain 1, sensing that drain source) pulls the drain current back out of it. The gate node
has no other DC path, so the operating point is the gate voltage at which the device carries
the target; the script checks that it does (an operating point can fail silently).

Sizes are W/L in um, one finger, bulk at source unless named; a size with no model bin in
the kit is reported and replaced by the nearest legal one.
"""

import os
import pathlib
import sys
import time

import numpy as np

from kedgegain import gmid

OUT = gmid.BUILD / "headroom.md"
VDS_FORCE = 0.3                     # |V_DS| of every forced-current device
VDD_LOW, VDD_HIGH = 1.62, 1.98      # switch gate: supply at slow/skew lines, and at ff
SW_LEVELS = (0.35, 0.7, 1.0, 1.3)   # tap/fb voltages the native switch passes
SW_DV = 0.01                        # drain-source difference for R_on
LEAK_VS, LEAK_VD = 0.35, 0.45       # off-leakage bias (gate 0, bulk 0)
VTH_VSB = (0.0, 0.7, 1.3)

# (label, device, W, L, |ID|) of every forced-current device
FORCED = []
for _w, _l in ((40, 2), (10, 4), (6, 4), (4, 4), (4, 8), (2, 4), (2, 8)):
    FORCED.append((f"plvt{_w}_{_l}", "pfet_01v8_lvt", _w, _l, 0.5e-6))
FORCED += [
    ("nlvt60_10", "nfet_01v8_lvt", 60, 10, 4e-6),
    ("nlvt40_10", "nfet_01v8_lvt", 40, 10, 4e-6),
    ("nlvt80_4", "nfet_01v8_lvt", 80, 4, 4e-6),
    ("n60_10", "nfet_01v8", 60, 10, 4e-6),
    ("nlvt4_4_lo", "nfet_01v8_lvt", 4, 4, 0.25e-6),
    ("nlvt4_4_hi", "nfet_01v8_lvt", 4, 4, 1e-6),
    ("p2_4_lo", "pfet_01v8", 2, 4, 0.5e-6),
    ("p2_4_hi", "pfet_01v8", 2, 4, 4e-6),
    ("plvt2_4_hi", "pfet_01v8_lvt", 2, 4, 4e-6),
]

# Native switch sizes asked for, and what is simulated in their place when the kit has no
# bin: nfet_03v3_nvt is modelled only for 0.5 <= L < 0.908 um.
NATIVE = "nfet_03v3_nvt"
SW_ASKED = ((1.0, 1.0), (0.5, 2.0))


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


def corner_deck(corner, raw_name, nodesets):
    lines = gmid.deck_header("headroom device facts", corner)
    saves = []
    # forced current at |V_DS| = 0.3 V, bulk at source (source and bulk at 0)
    for key, dev, w, l, cur in FORCED:
        s = _pol(dev)
        lines += [f"* {dev} {w:g}/{l:g} at {cur * 1e6:g} uA",
                  f"vd_{key} d_{key} 0 {s * VDS_FORCE:g}",
                  f"i_{key} 0 g_{key} {s * cur:g}",
                  f"f_{key} g_{key} 0 vd_{key} -1",
                  _mos(f"x_{key}", f"d_{key}", f"g_{key}", "0", "0", dev, w, l)]
        saves += [f"v(g_{key})", f"i(vd_{key})", gmid.probe(f"x_{key}", dev, "vdsat")]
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
    if nodesets:
        lines.append("")
        lines += [f".nodeset v(g_{k})={v:.4f}" for k, v in nodesets.items()]
    lines.append("")
    for i in range(0, len(saves), 4):
        lines.append(".save " + " ".join(saves[i:i + 4]))
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", "op",
              f"write {raw_name}", ".endc", ".end", ""]
    return "\n".join(lines)


def table_guesses(corner):
    """Gate voltages from the gm/ID tables (vgs_at), or {} when they are not built."""
    out = {}
    for key, dev, w, l, cur in FORCED:
        try:
            out[key] = _pol(dev) * gmid.vgs_at(dev, corner, w, l, cur, VDS_FORCE)
        except FileNotFoundError:
            return {}
        except ValueError:
            continue
    return out


def facts(corner, vec):
    def get(name):
        name = name.lower()
        if name not in vec and f"i({name})" in vec:
            name = f"i({name})"      # ngspice names a saved device current i(@m...[ibd])
        if name not in vec:
            raise gmid.SimulationError(f"{corner}: {name} missing from the raw file")
        return float(vec[name][0])

    f = {}
    for key, dev, w, l, cur in FORCED:
        s = _pol(dev)
        i_d = -s * get(f"i(vd_{key})")
        if abs(i_d / cur - 1) > 1e-3:
            raise gmid.SimulationError(f"{corner}: {key} carries {i_d:.4g} A, not {cur:.4g} A")
        f[key] = (s * get(f"v(g_{key})"), get(gmid.probe(f"x_{key}", dev, "vdsat")))
    sizes, _ = switch_sizes()
    for si, (label, w, l, n) in enumerate(sizes):
        for gi in (1, 2):
            for vi, v in enumerate(SW_LEVELS):
                f[("ron", label, gi, v)] = SW_DV / -get(f"i(vd_ron{si}_{gi}_{vi})")
        # channel: the drain terminal current less the drain junction's (ibd, bulk to drain)
        f[("leak", label)] = -get(f"i(vd_leak{si})") + get(gmid.probe(f"x0_leak{si}", NATIVE, "ibd"))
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


def report(results, notes, checks):
    corners = list(results)
    lines = ["## Headroom device facts (direct operating points, every corner)", "",
             f"One finger, bulk at source unless named; |V_DS| = {VDS_FORCE:g} V for every "
             "forced current. Cells: V_GS (or V_SG) / V_DSsat in volts (ngspice vdsat).", ""]
    vv = lambda f, k: f"{f[k][0]:.3f} / {f[k][1]:.3f}"
    keys = [k for k, *_ in FORCED if k.startswith("plvt") and not k.endswith("_hi")]
    hdr = [f"{w}/{l}" for k, d, w, l, c in FORCED if k in keys]
    lines += _table("V_SG of pfet_01v8_lvt at 0.5 µA (bulk at source)", hdr,
                    [[_corner_label(c)] + [vv(results[c], k) for k in keys] for c in corners])
    keys = ["nlvt60_10", "nlvt40_10", "nlvt80_4", "n60_10", "nlvt4_4_lo", "nlvt4_4_hi"]
    hdr = ["lvt 60/10, 4 µA", "lvt 40/10, 4 µA", "lvt 80/4, 4 µA", "01v8 60/10, 4 µA",
           "lvt 4/4, 0.25 µA", "lvt 4/4, 1 µA"]
    lines += _table("V_GS of nfet_01v8_lvt and nfet_01v8 (V_SB = 0)", hdr,
                    [[_corner_label(c)] + [vv(results[c], k) for k in keys] for c in corners])
    keys = ["p2_4_lo", "p2_4_hi", "plvt2_4", "plvt2_4_hi"]
    hdr = ["01v8 2/4, 0.5 µA", "01v8 2/4, 4 µA", "lvt 2/4, 0.5 µA", "lvt 2/4, 4 µA"]
    lines += _table("V_SG of pfet_01v8 and pfet_01v8_lvt 2/4 (bulk at source)", hdr,
                    [[_corner_label(c)] + [vv(results[c], k) for k in keys] for c in corners])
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
              "gmin, 1 pS, about 0.45 pA here, on every tap whether the switch is on or off). g_off: small-signal gds at V_DS = 0, source and drain at "
              f"{LEAK_VS:g} V (a stack: its devices in series). V_T: ngspice vth at V_GS = 0.3 V, "
              "V_DS = 0.05 V.", ""]
    if checks:
        hdr = ["worst |Δ| (mV)", "at"]
        rows = [[_corner_label(c), f"{checks[c][0] * 1e3:.1f}", checks[c][1]] for c in corners]
        lines += _table("gm/ID tables (vgs_at) against these operating points", hdr, rows)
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
        for key, dev, w, l, cur in FORCED:
            if not gmid.has_bin(dev, w, l):
                raise gmid.SimulationError(f"{dev} {w:g}/{l:g}: no model bin")
        guesses = {c: table_guesses(c) for c in gmid.CORNERS}
        decks = []
        for c in gmid.CORNERS:
            deck = gmid.BUILD / f"headroom_{c}.spice"
            deck.write_text(corner_deck(c, f"headroom_{c}.raw", guesses[c]))
            decks.append((deck, gmid.BUILD / f"headroom_{c}.raw"))
        vecs = gmid.run_decks(decks)
        results = {c: facts(c, v) for c, v in zip(gmid.CORNERS, vecs)}
    except (gmid.SimulationError, OSError) as exc:
        print(f"headroom: {exc}", file=sys.stderr)
        return 1
    checks = {}
    for c in gmid.CORNERS:
        g = guesses[c]
        if len(g) != len(FORCED):
            checks = {}
            break
        worst = max(((abs(abs(g[k]) - results[c][k][0]), k) for k in g), key=lambda t: t[0])
        _, dev, w, l, cur = next(x for x in FORCED if x[0] == worst[1])
        checks[c] = (worst[0], f"{gmid.short_name(dev)} {w:g}/{l:g}, {cur * 1e6:g} µA")
    text = report(results, notes, checks)
    tmp = OUT.with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, OUT)
    sys.stdout.write(text)
    print(f"\nheadroom: {len(decks)} corners in {time.monotonic() - t0:.0f} s; "
          f"written to {OUT.relative_to(gmid.ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
