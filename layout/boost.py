"""kg_boost: the gm-boost stages of kedgegain, sides a and b (circuit/kg_boost.spice), drawn.

    python3 layout/boost.py        # writes build/lay_b/kg_boost.gds, .spice (no C lines), .ports
    kg_boost(labels=True) -> (cell, ports)   # ports: name -> Rect of the port's metal, um,
                                             # the block's lower left corner at (0, 0)

Side a is drawn west of the centre line; side b is its mirror image about that vertical line,
so every net of b sees the same geometry as its twin in a. The cell is flat. One side, from the
west edge to the centre line:

    west channel   fb's met3 vertical (fba: up to the north edge, down to Mcas's drain bus);
                   the VDD strap (met1) joining the two n-tap strips
    outer column   north: p-tap strip (VSS, the whole width), n-tap strip (VDD)
                   I_f: one p-diffusion, W = 16 a finger, stripes fb pf VDD pf VDD pf fb: the
                     two cascode fingers (16/2 on vbpc, = 8 x 4/2) at the ends, the four source
                     fingers (16/4 on vbp, = 8 x 8/4) between; gate bars south; fb bus (north)
                     and pf bus (middle) on met2
                   PMOS tracks vbp, vbpc (met2)
                   MAL: 4 fingers 0.42/4 on vbp, stripes VDD cgo VDD cgo VDD; bar north
                   n-tap strip (VDD)
                   I3: one row a device (1/20, vb3), as many as the netlist stacks, in series
                     through met2 jumpers at alternate row ends; gate bars south, joined by one
                     met1 line down to the vb3 track
                   NMOS tracks x, cg, cgo, vcf2, vcf, vb3 (met2)
                   NMOS rows (nfet_01v8_lvt, bars north, implants merged over the band):
                     Mcas 4 x 5/1 (x fb x fb x), Mc_cas 2 x 5/1 (xc OUT xc) at Mcas's finger
                     width, MA 3 x 5/1 (VSS cgo VSS cgo), Mf + Mf2 in one diffusion (2 x 4/2 on vcf
                     and 1 x 4/2 on vcf2: mf d mf n3)
                   south: p-tap strip (VSS, the whole width)
    inner column   Rz and R_d (res_high_po_0p35, passives.res_bar, an odd number of bars that
                   fits the block's height; l from the netlist): n3 and d at their south heads,
                   nz (Rz) and VSS (R_d) at their north heads; a met1 VSS strap on the centre
                   line joins the two p-tap strips
    capacitors     Ccg 8 x 8 over I3 and Cc 14 x 14 over I_f on one VSS plate (met3 strap
                   between them, up to the north p-tap); Cxd and Cxn 7 x 7 over the inner
                   column on one vcf plate with side b's pair (met3 tab to the vcf track).
                   Top plates reach their nets on met4 and land on met3 1.34 um or more from
                   every capm (Magic capm.11; sky130A_mr capm.2b_a is 1.2 from capm + 0.14):
                   Ccg on the cg track, Cc on Rz's north head, Cxn on the n3 spine, Cxd on
                   the d bus. Every capm is 2.5 um or more inside the block's outline, so a
                   parent's met3 may run along any edge.

Ports (side a; side b is the mirror image, on the east):
    south edge, met3 stubs     xa, xca, OUTP, da, n3a (n3a is the spine that also lifts n3 to
                               I3 and takes Cxn's top plate)
    north edge, met3           fba (the west channel's vertical, from y = 5.35 to the top)
    west edge, met2 tracks     cga, cgoa; the bias tracks vcf2, vcf, vb3, vbp, vbpc run the whole
                               width and end on both edges (labelled on the west)
    VDD                        met1, side a's north n-tap strip (side b's joins it on met2)
    VSS                        met1, the north p-tap strip
Met4 over the block is taken by the MIM top plates and their links.
"""

import math
import os

import gdstk

try:
    from . import mos as M
    from . import passives as P
    from . import tech
except ImportError:  # run as a script from layout/
    import mos as M
    import passives as P
    import tech

PORTS = ("VDD n3a n3b da db fba fbb xa xb xca xcb OUTP OUTN cgoa cgob cga cgb vbp vbpc vcf "
         "vcf2 vb3 VSS").split()
NK = "nfet_01v8_lvt"
PK = "pfet_01v8"

# ---- placement (um, side a; x = 0 is the west edge, y = 0 the south edge) ------------------
XO0 = 3.0            # outer column: west edge of I_f's diffusion and of the NMOS rows
FBX = 0.7            # fb's met3 vertical (centre), west channel
VW = 0.4             # met3 verticals: via2 0.2 + 2 x 0.085 (m3.5) fits, m3.1 0.3
VDDX = (1.6, 1.9)    # VDD strap on met1 in the west channel
BUS_H = 0.4          # met2 buses over the fingers (via1 0.15 + 2 x 0.055, via2 0.2 + 2 x 0.04)
TRK_H = 0.3          # met2 tracks (via1 0.26, via2 0.28 with their enclosures)
TRK_P = 0.6          # track pitch: 0.3 space (m2.2 0.14)
CAP_KEEP = 1.34      # other met3 to a capm: Magic capm.11 1.34; sky130A_mr capm.2b_a 1.2 + 0.14

# NMOS band
YT_S = 0.4           # south p-tap strip, bottom
YN = 1.0             # NMOS diffusions' bottom (tap 0.3 below: row_margin, difftap.3 0.27)
WN = 5.0             # NMOS finger width (Mcas, Mc_cas, MA)
WF = 4.0             # Mf/Mf2 finger width
ROW_GAP = 0.56       # between NMOS diffusions (difftap.3 0.27); implants merged over the band
T0 = 6.9             # NMOS tracks: x, cg, cgo, vcf2, vcf, vb3 at T0 + k * TRK_P
NTRK = ("x", "cg", "cgo", "vcf2", "vcf", "vb3")

# PMOS band (y of the rows above I3 follow the number of I3 rows)
Y_I3 = 11.0          # I3 row 1 diffusion bottom
I3_P = 1.85          # I3 row pitch: W 1.0 + endcap 0.13 (poly.8) + 0.21 (poly.2) + next bar 0.485
WMAL = 0.42          # MAL finger width: 4 x 0.42/4 (~0.3 uA a side: with MA 3 x 5/1 it holds x at 0.38 V at fs_hot)
MAL_ROW = 0.8        # MAL's row height: kept at the first 0.8 um fingers', so that the resistor bars keep their room
WIF = 16.0           # I_f's finger width: 4 x 16/4 = 64/4 (8 x 8/4), 2 x 16/2 = 32/2 (8 x 4/2)

# inner column: resistors
RZ_X0 = 26.2         # Rz's first bar (poly edge): n-diff 0.525 and nwell well clear (Magic)
RES_Y0 = 3.25        # bodies' south end: heads reach 1.17, 0.48 above the south tap (poly.9)
NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuit",
                       "kg_boost.spice")


def netlist_l(inst):
    """Body length l (um) of resistor `inst` in circuit/kg_boost.spice: the drawn bars follow
    the netlist's value."""
    with open(NETLIST) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0] == inst:
                for t in tok:
                    if t.lower().startswith("l="):
                        return float(t[2:])
    raise ValueError(f"{inst}: no l= in {NETLIST}")


def netlist_mim(inst):
    """Side W (um) of the square MIM `inst` in circuit/kg_boost.spice (W = L)."""
    with open(NETLIST) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0] == inst:
                w = [float(t[2:]) for t in tok if t.upper().startswith("W=")]
                l = [float(t[2:]) for t in tok if t.upper().startswith("L=")]
                if w and l and w[0] == l[0]:
                    return w[0]
    raise ValueError(f"{inst}: no square W=L in {NETLIST}")


def netlist_i3():
    """Number of I3 devices in series on side a (XP3a1, XP3a2, ...)."""
    with open(NETLIST) as f:
        return sum(1 for line in f if line.split()[:1] and line.split()[0].startswith("XP3a"))


def plan(n_i3):
    """y of the PMOS band's rows and strips for n_i3 I3 rows (see the module's docstring)."""
    y = {}
    y["nt1"] = Y_I3 + (n_i3 - 1) * I3_P + 1.0 + 0.3      # n-tap 0.3 above the last I3 row
    y["mal"] = y["nt1"] + M.TAP_W + 0.31                 # MAL 0.3 above the tap (row_margin)
    y["vbp"] = y["mal"] + MAL_ROW + 0.85                 # PMOS tracks: MAL bar + stub + via1
    y["vbpc"] = y["vbp"] + 0.55
    y["if"] = y["vbp"] + 1.4                             # I_f bars 0.32 below its diffusion
    y["nt2"] = y["if"] + WIF + 0.3
    y["pt_n"] = y["nt2"] + M.TAP_W + 0.31                # nwell 0.18 past the n-tap, 0.13 to p-tap
    return {k: M.snap(v) for k, v in y.items()}


def res_segments(l, y_top):
    """Odd number of bars (r1 at the north head) of l um whose bodies fit between RES_Y0 and
    y_top (the north tap): heads 2.08, poly.9 0.48 to the tap."""
    room = y_top - P.RES_SPACE / 1000 - P.HEAD / 1000 - RES_Y0
    n = max(1, math.ceil(l / room - 1e-9))
    return n if n % 2 else n + 1


class Half:
    """Side a's drawing: its cell, its port rectangles (by net name without the side letter),
    the centre line xc and the band heights y (plan())."""

    def __init__(self):
        self.cell = gdstk.Cell("kg_boost_half")
        self.ports = {}
        self.xc = None          # centre line


def R(c, layer, x0, y0, x1, y1):
    return M.rect(c, layer, x0, y0, x1, y1)


def via12(c, x, y, lo="v", hi="h"):
    return M.via_at(c, 1, x, y, lo, hi)


def via23(c, x, y, lo="h", hi="v"):
    return M.via_at(c, 2, x, y, lo, hi)


def via34(c, x, y, lo="v", hi="v"):
    return M.via_at(c, 3, x, y, lo, hi)


def mixed_row(c, kind, wf, pieces, x, y, bars):
    """One diffusion of pieces with their own gate length: pieces = [(l, gate_nets,
    stripe_nets)], a piece's last stripe is the next one's first. Returns a mos.Row whose
    stripes, gates and bars cover all pieces; one nitride cut joins the pieces' bar cuts
    (npc.2: cuts of two pieces would stand 0.25 apart)."""
    out = M.Row()
    out.kind, out.wf = kind, wf
    cx = x
    rows = []
    for l, g, s in pieces:
        r = M.finger_row(c, kind, wf, l, g, s, x=cx, y=y, bars=bars)
        rows.append(r)
        cx = r.diff.x1 - M.SD_W
        skip = 1 if out.stripes else 0
        out.stripes += r.stripes[skip:]
        out.stripe_net += r.stripe_net[skip:]
        out.gates += r.gates
        out.gate_net += r.gate_net
        for n, b in r.bars.items():
            out.bars.setdefault(n, []).extend(b)
    out.diff = M.Rect(tech.DIFF, rows[0].diff.x0, y, rows[-1].diff.x1, y + wf)
    pc = M.gate_pc(kind)
    yc = y + wf + pc if bars == "top" else y - pc
    h = M.LICON / 2 + M.NPC_LICON_ENC
    R(c, tech.NPC, out.gates[0][0] - 0.02, yc - h, out.gates[-1][1] + 0.02, yc + h)
    return out


def stripe_x(row, net):
    return [s.cx for s, n in zip(row.stripes, row.stripe_net) if n == net]


def bar_of(row, net):
    return row.bars[net][0]


def half():
    """Draw side a (see the module's docstring). Returns a Half."""
    H = Half()
    c = H.cell
    P_ = H.ports
    n_i3 = netlist_i3()
    Y = plan(n_i3)
    H.y = Y

    # ---------------------------------------------------------------- NMOS rows
    x = XO0
    mcas = M.finger_row(c, NK, WN, 1.0, ["cg"] * 4, ["x", "fb", "x", "fb", "x"], x=x, y=YN,
                        bars="top", implants=False)
    x = mcas.diff.x1 + ROW_GAP
    mccas = M.finger_row(c, NK, WN, 1.0, ["cg"] * 2, ["xc", "OUT", "xc"], x=x, y=YN,
                         bars="top", implants=False)
    x = mccas.diff.x1 + ROW_GAP
    ma = M.finger_row(c, NK, WN, 1.0, ["x"] * 3, ["VSS", "cgo", "VSS", "cgo"], x=x, y=YN,
                      bars="top", implants=False)
    # MA's 1 um gates (3 fingers) leave 0.71 um of the band free: kept as a gap, so that the
    # outer column (I_f, I3, MAL above) keeps its width
    x = ma.diff.x1 + ROW_GAP + 2.0 - (1.0 + M.SD_W)
    mf = M.finger_row(c, NK, WF, 2.0, ["vcf", "vcf", "vcf2"], ["mf", "d", "mf", "n3"], x=x,
                      y=YN, bars="top", implants=False)
    xo1 = mf.diff.x1                      # outer column's east edge
    # implants merged over the band (nsdm.1 0.38, lvtn spacing): nsdm 0.125 past the
    # diffusions, lvtn 0.18 past the gates (lvtn.4b)
    R(c, tech.NSDM, XO0 - M.IMP_ENC, YN - M.IMP_ENC, xo1 + M.IMP_ENC, YN + WN + M.IMP_ENC)
    R(c, tech.LVTN, mcas.gates[0][0] - M.LVTN_ENC, YN - M.LVTN_ENC,
      mf.gates[-1][1] + M.LVTN_ENC, YN + WN + M.LVTN_ENC)

    trk = {n: T0 + k * TRK_P for k, n in enumerate(NTRK)}
    ylo = (YN + 0.25, YN + 0.25 + BUS_H)            # low bus
    yhi = (YN + WN - 0.25 - BUS_H, YN + WN - 0.25)  # high bus (wf = 5)
    # Mcas: x low, fb high (out west to the fb vertical)
    M.bus(c, mcas, "x", *ylo)
    M.bus(c, mcas, "fb", *yhi, x0=FBX - VW / 2)
    via23(c, FBX, sum(yhi) / 2)
    # Mc_cas: xc low, OUT high (stretched east for its met3 stub)
    M.bus(c, mccas, "xc", *ylo)
    xs_xc = mccas.diff.x0 + 0.45              # xca stub
    xs_out = mccas.diff.x1 - 0.45             # OUTP stub
    M.bus(c, mccas, "OUT", *yhi, x1=xs_out + 0.2)
    # MA: cgo high, stretched east to its met3 riser; sources down to the south tap
    xs_cgo = stripe_x(ma, "cgo")[0] + 0.55
    M.bus(c, ma, "cgo", *yhi)                 # first to last cgo stripe, past the riser
    yts1 = YT_S + M.TAP_W
    for s, n in zip(ma.stripes, ma.stripe_net):
        if n == "VSS":
            R(c, tech.MET1, s.x0, yts1 - 0.1, s.x1, s.y0)
    # Mf/Mf2: d low (east to R_d), mf middle, n3 high (east to Rz)
    ymid_f = (YN + WF / 2 - BUS_H / 2, YN + WF / 2 + BUS_H / 2)
    yhi_f = (YN + WF - 0.25 - BUS_H, YN + WF - 0.25)
    M.bus(c, mf, "mf", *ymid_f)
    xn3 = stripe_x(mf, "n3")[0]               # n3 spine x (= I3 row 1's east stripe)

    # ---------------------------------------------------------------- NMOS gate tracks
    # x: from Mcas (met3 riser) to MA's bar
    x_xr = stripe_x(mcas, "x")[1]             # x riser over Mcas's middle source stripe
    bma = bar_of(ma, "x")
    R(c, tech.MET2, x_xr - 0.2, trk["x"] - TRK_H / 2, bma.cx + 0.2, trk["x"] + TRK_H / 2)
    # cg: west edge .. between Mcas and Mc_cas, where Ccg's top plate lands
    bc1, bc2 = bar_of(mcas, "cg"), bar_of(mccas, "cg")
    R(c, tech.MET1, bc1.x1 - 0.01, bc1.y0, bc2.x0 + 0.01, bc1.y1)    # Mcas-Mc_cas gate bridge
    cg_land_x = (bc1.cx + bc2.cx) / 2 + 0.3
    R(c, tech.MET2, 0.0, trk["cg"] - TRK_H / 2, cg_land_x + 0.3, trk["cg"] + TRK_H / 2)
    # cgo: west edge .. MA's riser
    R(c, tech.MET2, 0.0, trk["cgo"] - TRK_H / 2, xs_cgo + 0.2, trk["cgo"] + TRK_H / 2)
    # gate stubs: met1 up from each bar to its track, via1 there (met1 crosses the met2
    # tracks below it freely). Mcas's stub stands 0.5 west of the x riser's line.
    for b, n, dx in ((bma, "x", 0.0), (bc1, "cg", -0.5), (bar_of(mf, "vcf"), "vcf", 0.0),
                     (bar_of(mf, "vcf2"), "vcf2", 0.0)):
        xs, yt = b.cx + dx, trk[n]
        R(c, tech.MET1, xs - 0.13, b.y0, xs + 0.13, yt + 0.16)
        via12(c, xs, yt, "v", "h")

    # ---------------------------------------------------------------- PMOS: I3 rows
    i3 = []
    x_i3 = xo1 - (20.0 + 2 * M.SD_W)
    # device k (row k from the south): drain n3 (k = 0) or p_k, source p_k+1 or VDD (last);
    # rows k and k+1 share p_k+1 at the west end for even k, at the east end for odd k
    for k in range(n_i3):
        d_ = "n3" if k == 0 else f"p{k}"
        s_ = "VDD" if k == n_i3 - 1 else f"p{k + 1}"
        west_is_s = (k % 2 == 0)
        stripes = [s_, d_] if west_is_s else [d_, s_]
        r = M.finger_row(c, PK, 1.0, 20.0, ["vb3"], stripes, x=x_i3, y=Y_I3 + k * I3_P,
                         bars="bottom")
        i3.append(r)
    for k in range(n_i3 - 1):            # series jumpers on met2
        side = 0 if k % 2 == 0 else 1
        s0, s1 = i3[k].stripes[side], i3[k + 1].stripes[side]
        via12(c, s0.cx, s0.cy, "v", "v")
        via12(c, s1.cx, s1.cy, "v", "v")
        R(c, tech.MET2, s0.cx - 0.13, s0.cy, s0.cx + 0.13, s1.cy)
    # VDD: the last row's source stripe up to the n-tap strip
    last = i3[-1]
    s = last.stripes[last.stripe_net.index("VDD")]
    R(c, tech.MET1, s.x0, s.y1 - 0.05, s.x1, Y["nt1"] + 0.1)
    # gates: one met1 line over the gates' middle joins the bars, down to the vb3 track
    gx = (i3[0].gates[0][0] + i3[0].gates[0][1]) / 2 - 2.0
    yb3 = bar_of(last, "vb3")
    R(c, tech.MET1, gx - 0.13, trk["vb3"] - 0.16, gx + 0.13, yb3.y1)
    via12(c, gx, trk["vb3"], "v", "h")
    # n3 spine: met3 from the south edge to I3 row 1's east stripe (via1 + via2 there)
    s = i3[0].stripes[1]
    via12(c, s.cx, s.cy, "v", "v")
    via23(c, s.cx, s.cy, "v", "v")
    spine_top = s.cy + 0.75
    P_["n3"] = R(c, tech.MET3, xn3 - VW / 2, 0.0, xn3 + VW / 2, spine_top)
    # n3 at Mf: high bus, east to Rz's south head; via2 to the spine
    M.bus(c, mf, "n3", *yhi_f, x0=xn3 - 0.2)
    via23(c, xn3, sum(yhi_f) / 2)

    # ---------------------------------------------------------------- PMOS: MAL, I_f
    x_mal = xo1 - (4 * 4.0 + 5 * M.SD_W)
    mal = M.finger_row(c, PK, WMAL, 4.0, ["vbp"] * 4, ["VDD", "cgo", "VDD", "cgo", "VDD"],
                       x=x_mal, y=Y["mal"], bars="top")
    ymal = (Y["mal"] + WMAL / 2 - BUS_H / 2, Y["mal"] + WMAL / 2 + BUS_H / 2)
    M.bus(c, mal, "cgo", *ymal)
    for s, n in zip(mal.stripes, mal.stripe_net):
        if n == "VDD":
            R(c, tech.MET1, s.x0, Y["nt1"] + 0.1, s.x1, s.y0 + 0.05)
    # cgo riser: met3 from MA's bus up to MAL's bus (via2 on cgo track and both buses)
    via23(c, xs_cgo, sum(yhi) / 2)
    via23(c, xs_cgo, trk["cgo"])
    via23(c, xs_cgo, sum(ymal) / 2)
    R(c, tech.MET3, xs_cgo - VW / 2, sum(yhi) / 2 - 0.2, xs_cgo + VW / 2, sum(ymal) / 2 + 0.2)

    ifr = mixed_row(c, PK, WIF, [(2.0, ["vbpc"], ["fb", "pf"]),
                                  (4.0, ["vbp"] * 4, ["pf", "VDD", "pf", "VDD", "pf"]),
                                  (2.0, ["vbpc"], ["pf", "fb"])], XO0, Y["if"], "bottom")
    assert abs(ifr.diff.x1 - xo1) < 1e-6, (ifr.diff.x1, xo1)
    yfb = (Y["if"] + WIF - 0.3 - BUS_H, Y["if"] + WIF - 0.3)
    ypf = (Y["if"] + WIF / 2 - BUS_H / 2, Y["if"] + WIF / 2 + BUS_H / 2)
    M.bus(c, ifr, "fb", *yfb, x0=FBX - VW / 2)
    via23(c, FBX, sum(yfb) / 2)
    M.bus(c, ifr, "pf", *ypf)
    for s, n in zip(ifr.stripes, ifr.stripe_net):
        if n == "VDD":
            R(c, tech.MET1, s.x0, s.y1 - 0.05, s.x1, Y["nt2"] + 0.1)
    # PMOS tracks: stubs from MAL's bar (up) and I_f's bars (down)
    bmal = bar_of(mal, "vbp")
    xs = bmal.cx + 2.3
    R(c, tech.MET1, xs - 0.13, bmal.y0, xs + 0.13, Y["vbp"] + 0.16)
    via12(c, xs, Y["vbp"], "v", "h")
    for b in ifr.bars["vbp"]:
        xs = b.cx
        R(c, tech.MET1, xs - 0.13, Y["vbp"] - 0.16, xs + 0.13, b.y1)
        via12(c, xs, Y["vbp"], "v", "h")
    for b in ifr.bars["vbpc"]:
        xs = b.cx
        R(c, tech.MET1, xs - 0.13, Y["vbpc"] - 0.16, xs + 0.13, b.y1)
        via12(c, xs, Y["vbpc"], "v", "h")

    # ---------------------------------------------------------------- wells and taps
    # n-well over I3, MAL and I_f; n-tap strips between I3 and MAL and above I_f, joined on
    # met1 by the strap in the west channel
    nw_y0 = Y_I3 - M.row_margin(PK, True)[0] - 0.1
    R(c, tech.NWELL, VDDX[0] - M.NWELL_ENC, nw_y0, xo1 + M.NWELL_ENC, Y["nt2"] + M.TAP_W + M.NWELL_ENC)
    M.tap_strip(c, VDDX[0], Y["nt1"], xo1, Y["nt1"] + M.TAP_W, ptype=False)
    M.tap_strip(c, VDDX[0], Y["nt2"], xo1, Y["nt2"] + M.TAP_W, ptype=False)
    R(c, tech.MET1, VDDX[0], Y["nt1"], VDDX[1], Y["nt2"] + M.TAP_W)
    P_["VDD"] = M.Rect(tech.MET1, VDDX[0], Y["nt2"], xo1, Y["nt2"] + M.TAP_W)

    # ---------------------------------------------------------------- resistors
    rz_l, rd_l = netlist_l("XRza"), netlist_l("XRda")
    RZ = dict(w=0.35, l=rz_l, segments=res_segments(rz_l, Y["pt_n"]))
    RD = dict(w=0.35, l=rd_l, segments=res_segments(rd_l, Y["pt_n"]))
    H.res = (RZ, RD)
    gz = P.res_bar_geom(**RZ)
    gd = P.res_bar_geom(**RD)
    rz_cell, rz_pins = P.res_bar(**RZ, implants=False)
    rd_cell, rd_pins = P.res_bar(**RD, implants=False)
    rd_x0 = M.snap(RZ_X0 + gz["poly"][2] + P.RES_SPACE / 1000)
    c.add(gdstk.Reference(rz_cell, (RZ_X0, RES_Y0)))
    c.add(gdstk.Reference(rd_cell, (rd_x0, RES_Y0)))
    xc = M.snap(rd_x0 + gd["poly"][2] + P.RES_SPACE / 2000)     # centre line: poly.9 to b's R_d
    H.xc = xc
    # implants over both resistors up to the centre line (b's half continues them)
    py0 = RES_Y0 + min(gz["poly"][1], gd["poly"][1])
    py1 = RES_Y0 + max(gz["poly"][3], gd["poly"][3])
    R(c, tech.RPM, RZ_X0 - 0.2, py0 - 0.2, xc, py1 + 0.2)          # rpm.3
    # psdm 0.11 past the poly (rpm.4), run into the p-taps' psdm south and north (psdm.1 0.38)
    R(c, tech.PSDM, RZ_X0 - 0.11, YT_S, xc, Y["pt_n"] + M.TAP_W)
    R(c, tech.NPC, RZ_X0 - 0.095, py0 - 0.095, xc, py1 + 0.095)    # rpm.5

    def pin(pins, n, x0):
        _, px, py = pins[n]
        return x0 + px, RES_Y0 + py

    rz0, rz1 = pin(rz_pins, "r0", RZ_X0), pin(rz_pins, "r1", RZ_X0)
    rd0, rd1 = pin(rd_pins, "r0", rd_x0), pin(rd_pins, "r1", rd_x0)
    # n3: from Mf's n3 bus east, down to Rz's south head
    R(c, tech.MET2, xn3, yhi_f[0], rz0[0] + 0.13, yhi_f[1])
    yv = RES_Y0 - 1.1
    R(c, tech.MET2, rz0[0] - 0.13, yv, rz0[0] + 0.13, yhi_f[1])
    via12(c, rz0[0], yv, "v", "v")
    # d: low bus at Mf, east under Rz's heads to R_d's south head
    M.bus(c, mf, "d", *ylo, x1=rd0[0] + 0.2)
    yd = sum(ylo) / 2
    via12(c, rd0[0], yd, "v", "h")
    # da stub: met3 from the d bus to the south edge
    xs_d = stripe_x(mf, "d")[0] + 1.2
    via23(c, xs_d, yd)
    P_["d"] = R(c, tech.MET3, xs_d - VW / 2, 0.0, xs_d + VW / 2, yd + 0.2)
    # R_d's north head (VSS): met1 east to the centre strap
    R(c, tech.MET1, rd1[0] - 0.125, rd1[1] - 0.3, xc, rd1[1] + 0.3)

    # ---------------------------------------------------------------- south and north taps
    # (the strips themselves run across both sides: drawn by kg_boost())
    P_["VSS"] = M.Rect(tech.MET1, 0.3, Y["pt_n"], xc, Y["pt_n"] + M.TAP_W)
    # VSS strap on the centre line (met1, 0.26 wide: 0.13 on this side)
    R(c, tech.MET1, xc - 0.13, YT_S, xc, Y["pt_n"] + M.TAP_W)
    # VDD across the inner column on met2 (to side b's n-tap strip)
    via12(c, xo1 - 0.5, Y["nt2"] + M.TAP_W / 2, "h", "h")
    R(c, tech.MET2, xo1 - 0.7, Y["nt2"], xc, Y["nt2"] + M.TAP_W)

    # ---------------------------------------------------------------- bias tracks to the centre
    for n in ("vcf2", "vcf", "vb3"):
        R(c, tech.MET2, 0.0, trk[n] - TRK_H / 2, xc, trk[n] + TRK_H / 2)
    for y in (Y["vbp"], Y["vbpc"]):
        R(c, tech.MET2, 0.0, y - TRK_H / 2, xc, y + TRK_H / 2)

    # ---------------------------------------------------------------- met3 stubs and fb
    # x riser: south edge .. x track (via2 on the x bus and on the track)
    via23(c, x_xr, sum(ylo) / 2)
    via23(c, x_xr, trk["x"])
    P_["x"] = R(c, tech.MET3, x_xr - VW / 2, 0.0, x_xr + VW / 2, trk["x"] + 0.2)
    via23(c, xs_xc, sum(ylo) / 2)
    P_["xc"] = R(c, tech.MET3, xs_xc - VW / 2, 0.0, xs_xc + VW / 2, sum(ylo) / 2 + 0.2)
    via23(c, xs_out, sum(yhi) / 2)
    P_["OUT"] = R(c, tech.MET3, xs_out - VW / 2, 0.0, xs_out + VW / 2, sum(yhi) / 2 + 0.2)
    ytop = Y["pt_n"] + M.TAP_W + M.IMP_ENC
    P_["fb"] = R(c, tech.MET3, FBX - VW / 2, sum(yhi) / 2 - 0.2, FBX + VW / 2, ytop)
    P_["cg"] = M.Rect(tech.MET2, 0.0, trk["cg"] - TRK_H / 2, 1.0, trk["cg"] + TRK_H / 2)
    P_["cgo"] = M.Rect(tech.MET2, 0.0, trk["cgo"] - TRK_H / 2, 1.0, trk["cgo"] + TRK_H / 2)
    for n in ("vcf2", "vcf", "vb3"):
        P_[n] = M.Rect(tech.MET2, 0.0, trk[n] - TRK_H / 2, 1.0, trk[n] + TRK_H / 2)
    P_["vbp"] = M.Rect(tech.MET2, 0.0, Y["vbp"] - TRK_H / 2, 1.0, Y["vbp"] + TRK_H / 2)
    P_["vbpc"] = M.Rect(tech.MET2, 0.0, Y["vbpc"] - TRK_H / 2, 1.0, Y["vbpc"] + TRK_H / 2)

    # ---------------------------------------------------------------- capacitors
    ccg_cell, _ = P.mim_cap(8.0, 8.0)
    CC_W = netlist_mim("XCca")              # Cc's side, from the netlist
    cc_cell, _ = P.mim_cap(CC_W, CC_W)
    cx_cell, _ = P.mim_cap(7.0, 7.0)
    # Ccg over I3: 1.34 from the fb vertical (west), the cgo riser (east) and its own landing
    ccg = (4.0, 10.2, 12.0, 18.2)
    assert ccg[2] <= xs_cgo - VW / 2 - CAP_KEEP and ccg[0] >= FBX + VW / 2 + CAP_KEEP
    # Cc over I_f: 1.6 above Ccg, so that neither plate's met3 edge comes within 1.34 of the
    # other capm (Magic capm.11; sky130A_mr capm.2b: 1.2 between the capms grown by 0.14),
    # and 1.34 above the cgo riser's top
    ymal_top = sum(ymal) / 2 + 0.2
    cc_y0 = M.snap(max(ccg[3] + 1.6, ymal_top + CAP_KEEP))
    cc = (6.0, cc_y0, 6.0 + CC_W, cc_y0 + CC_W)
    assert cc[3] + 0.2 < Y["nt2"], "Cc's plate runs past I_f"
    # Cxd, Cxn over the inner column, 0.42 from the centre line (capm.2a 0.84 to side b's)
    cxd = (xc - 0.42 - 7.0, RES_Y0, xc - 0.42, RES_Y0 + 7.0)
    cxn = (cxd[0], cxd[3] + 0.84, cxd[2], cxd[3] + 7.84)
    for cell_, box in ((ccg_cell, ccg), (cc_cell, cc), (cx_cell, cxd), (cx_cell, cxn)):
        c.add(gdstk.Reference(cell_, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)))
    e = P.CAPM_M3 / 1000
    # VSS plate: Ccg's and Cc's met3 joined by a strap (its edges face no capm), up to the
    # north p-tap strip
    R(c, tech.MET3, ccg[0] + 2.5, ccg[3], ccg[0] + 5.5, cc[1])
    R(c, tech.MET3, cc[0] + 1.0, cc[3], cc[0] + 2.0, Y["pt_n"] + M.TAP_W)
    yv = Y["pt_n"] + M.TAP_W / 2
    via23(c, cc[0] + 1.5, yv, "h", "v")
    via12(c, cc[0] + 2.5, yv, "h", "h")
    R(c, tech.MET2, cc[0] + 1.2, Y["pt_n"], cc[0] + 2.8, Y["pt_n"] + M.TAP_W)
    # vcf plate: Cxd's and Cxn's met3, out to the centre line, and west over the vcf track
    R(c, tech.MET3, cxd[0] - e, cxd[1] - e, xc, cxn[3] + e)
    vx = cxd[0] - e - 0.6
    R(c, tech.MET3, vx - 0.3, trk["vcf"] - 0.3, cxd[0], trk["vcf"] + 0.3)
    via23(c, vx, trk["vcf"])
    # top plates
    m4 = tech.MET4
    # Ccg (cg): met4 down to a met3 island over the cg track
    lx, ly = cg_land_x, trk["cg"]
    R(c, m4, lx - 0.3, ly - 0.3, lx + 0.3, ccg[1] + 0.5)
    via34(c, lx, ly)
    via23(c, lx, ly)
    R(c, tech.MET3, lx - 0.3, ly - 0.3, lx + 0.3, ly + 0.3)
    assert ccg[1] - (ly + 0.3) >= CAP_KEEP
    # Cc (nz): met4 east to Rz's north head
    lx, ly = rz1
    ly = ly + 0.3
    R(c, m4, cc[2] - 0.5, min(ly, cc[3]) - 0.6, lx + 0.3, ly + 0.3)
    via34(c, lx, ly)
    via23(c, lx, ly, "v", "v")
    via12(c, lx, ly, "v", "v")
    R(c, tech.MET3, lx - 0.3, ly - 0.3, lx + 0.3, ly + 0.3)
    # Cxn (n3): met4 west onto the spine's top
    ly = spine_top - 0.3
    via34(c, xn3, ly)
    R(c, m4, xn3 - 0.3, ly - 0.3, cxn[0] + 0.5, max(ly + 0.3, cxn[1] + 0.6))
    # Cxd (d): met4 down to a met3 island on the d bus
    lx = cxd[0] + 0.6
    via34(c, lx, yd)
    via23(c, lx, yd)
    R(c, tech.MET3, lx - 0.3, yd - 0.3, lx + 0.3, yd + 0.3)
    R(c, m4, lx - 0.3, yd - 0.3, lx + 0.3, cxd[1] + 0.5)
    assert cxd[1] - (yd + 0.3) >= CAP_KEEP

    return H


def mirror_rect(r, xc):
    return M.Rect(r.layer, 2 * xc - r.x1, r.y0, 2 * xc - r.x0, r.y1)


def kg_boost(labels=True, name="kg_boost"):
    """Draw kg_boost. labels=False leaves the port labels out (for a parent that labels its
    own nets). Returns (cell, ports), ports[name] = Rect of the port's metal, the block's
    lower left corner at (0, 0)."""
    H = half()
    xc = H.xc
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(H.cell))
    top.add(gdstk.Reference(H.cell, (2 * xc, 0.0), rotation=math.pi, x_reflection=True))
    top.flatten()
    # p-tap strips (VSS) along the south and north edges, across both sides
    for y in (YT_S, H.y["pt_n"]):
        M.tap_strip(top, 0.3, y, 2 * xc - 0.3, y + M.TAP_W, ptype=True)
    pa = H.ports
    ports = {}
    side = {"a": lambda r: r, "b": lambda r: mirror_rect(r, xc)}
    for s in ("a", "b"):
        f = side[s]
        ports["n3" + s] = f(pa["n3"])
        ports["d" + s] = f(pa["d"])
        ports["fb" + s] = f(pa["fb"])
        ports["x" + s] = f(pa["x"])
        ports["xc" + s] = f(pa["xc"])
        ports["OUTP" if s == "a" else "OUTN"] = f(pa["OUT"])
        ports["cgo" + s] = f(pa["cgo"])
        ports["cg" + s] = f(pa["cg"])
    for n in ("vbp", "vbpc", "vcf", "vcf2", "vb3", "VDD"):
        ports[n] = pa[n]
    v = pa["VSS"]
    ports["VSS"] = M.Rect(v.layer, v.x0, v.y0, 2 * xc - v.x0, v.y1)     # the whole strip
    if labels:
        for n in PORTS:
            r = ports[n]
            if n in ("VDD", "VSS"):
                M.label(top, n, r.layer, r.x0 + 0.5, r.cy)
            elif r.layer == tech.MET3 and n.startswith("fb"):
                M.label(top, n, r.layer, r.cx, r.y1 - 0.3)
            elif r.layer == tech.MET3:
                M.label(top, n, r.layer, r.cx, r.y0 + 0.2)
            else:
                M.label(top, n, r.layer, r.cx, r.cy)
    return top, M.to_origin(top, ports)


def _schematic(src, dst):
    """The netlist for LVS: kg_boost.spice without its estimated wire loads (C lines)."""
    with open(src) as f, open(dst, "w") as g:
        for line in f:
            if line[:1] in ("C", "c"):
                continue
            g.write(line)


if __name__ == "__main__":
    import argparse

    ap = argparse.ArgumentParser(description="write kg_boost's GDS")
    ap.add_argument("-o", "--out", default="build/lay_b/kg_boost.gds")
    a = ap.parse_args()
    cell, ports = kg_boost()
    lines = M.write_block(cell, {n: ports[n] for n in PORTS}, a.out, width=5)
    _schematic(NETLIST, os.path.splitext(a.out)[0] + ".spice")
    with open(os.path.splitext(a.out)[0] + ".ports", "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
