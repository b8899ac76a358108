"""kg_lshift: the PMOS level-shifter pair M1a, M1b with their I1 sources (circuit/kg_lshift.spice),
drawn as two mirror images about the block's vertical centre line (side a west, side b east).

Per side, from the centre line outwards:

    M1 well   one n-well tied to A (its n-tap ring, met1), holding both devices of the
              self-cascode: the lower device M1l (30/1.5, 6 fingers of 5 um) in the south row, the
              upper device M1u (10/4, 2 fingers of 5 um) in the north row, each row with one dummy
              finger at each end (gate, both stripes and so the whole dummy on one net: M1l's on
              m1, M1u's on A).
              Gate bars face each other between the rows and are joined by one met1 plate (vip).
              d on a met2 bus over the south part of M1l, m1 on a met2 bus over its north part,
              joined to M1u's m1 stripe; A on a met2 bus over the north part of M1u, and the
              n-tap ring, to which M1u's outer stripes are tied on met1.
    R1        sky130_fd_pr__res_high_po_0p35, l = 180 um in 12 bars of 15 um (passives.res_bar),
              one dummy bar each side (tied to VSS), both heads at its north end: the outer bar
              to VDD (met3 rail), the inner one to p1 (met2, to P1's sources).
    P1        pfet_01v8 8/4 (2 fingers of 4/4, stripes p1 A p1) north of the M1 wells; P1a and P1b
              share one n-well at VDD (its n-tap ring).

Shared: a p-tap ring (VSS, met1) around the block, which is R1's body terminal; the VDD rail on
met3 along the north edge; vg1 on met2, joining both P1 gate bars and leaving at the north edge
on the centre line. The two M1 wells are 1.27 um apart (nwell.2a), as is each from P1's well.

Ports (Rect in ports, labelled unless labels=False): vipa, da, Aa and Ab, db, vipb on met2 lines
ending at the south edge; vg1 on met2 at the north edge; VDD on the met3 rail; VSS on the ring's
met1 (south side).
"""

import gdstk

try:
    from . import mos as M
    from . import passives as P
    from . import tech
except ImportError:  # run as a script from layout/
    import mos as M
    import passives as P
    import tech

PORTS = "VDD vipa vipb Aa Ab da db vg1 VSS".split()

KIND_M1 = "pfet_01v8_lvt"
KIND_P1 = "pfet_01v8"
WF = 5.0                     # M1 finger width: 30/1.5 = 6 x 5, 10/4 = 2 x 5 (one row height)
L_UP, NF_UP = 4.0, 2         # M1u 10/4 (source A, drain m1)
L_LO, NF_LO = 1.5, 6         # M1l 30/1.5 (source m1, drain d)
WF_P1, L_P1, NF_P1 = 4.0, 4.0, 2   # P1 8/4 (source p1, drain A)
R1_W, R1_L, R1_SEG = 0.35, 180.0, 12   # R1: 12 bars of 15 um, about as tall as the two wells
Y_UP = 6.3                   # M1u row above M1l (diff at 0..5): gate bars 0.33 apart (poly.2
                             # 0.21) and their npc 0.27 apart (npc.2)
LINE_W = 0.30                # met2 port lines (m2.1 0.14; room for via1 pads)
LINE_PITCH = 0.80            # vip and d lines west of the well (m2.2 0.14)
P1_GAP = 0.35                # P1a, P1b diffusions each this far from the centre line (psdm
                             # 0.45 apart, psd.2 0.38)
RING_GAP = 0.50              # VSS ring to the n-wells (difftap.11 0.13 would do)
RES_LINE_GAP = 0.80          # R1's rpm to the vip line


def _mirror_rect(r):
    return M.Rect(r.layer, -r.x1, r.y0, -r.x0, r.y1)


def _side(cell):
    """Draw side a (x < 0, the centre line at x = 0) into cell; return its port shapes and the
    positions the shared parts need."""
    out = {}
    # ---- M1 well: rows, ring, n-well -------------------------------------------------------
    n_up, n_lo = NF_UP + 2, NF_LO + 2                       # with the end dummies
    w_up = n_up * L_UP + (n_up + 1) * M.SD_W
    w_lo = n_lo * L_LO + (n_lo + 1) * M.SD_W
    w_max = max(w_up, w_lo)
    ring_in_e = M.snap(-M.NWELL_SPACE / 2 - M.NWELL_ENC - M.TAP_W)   # nwell.2a / 2 to the axis
    xw = M.snap(ring_in_e - M.DIFF_TAP_SPACE - w_max / 2)             # well centre
    x_up0, x_lo0 = M.snap(xw - w_up / 2), M.snap(xw - w_lo / 2)
    lo = M.finger_row(cell, KIND_M1, WF, L_LO, ["Ad"] + ["vip"] * NF_LO + ["Ad"],
                      ["m1", "m1"] + ["d", "m1"] * (NF_LO // 2) + ["m1"], x=x_lo0, y=0.0,
                      bars="top")
    up = M.finger_row(cell, KIND_M1, WF, L_UP, ["Ad"] + ["vip"] * NF_UP + ["Ad"],
                      ["A", "A", "m1", "A", "A"], x=x_up0, y=Y_UP, bars="bottom")
    _, m_bot = M.row_margin(KIND_M1, False)
    ix0, ix1 = M.snap(xw - w_max / 2 - M.DIFF_TAP_SPACE), ring_in_e
    iy0, iy1 = -m_bot, M.snap(Y_UP + WF + m_bot)
    ring = M.tap_ring(cell, ix0, iy0, ix1, iy1, ptype=False)       # n-tap ring: A
    wx0, wy0 = ix0 - M.TAP_W - M.NWELL_ENC, iy0 - M.TAP_W - M.NWELL_ENC
    wx1, wy1 = ix1 + M.TAP_W + M.NWELL_ENC, iy1 + M.TAP_W + M.NWELL_ENC
    M.rect(cell, tech.NWELL, wx0, wy0, wx1, wy1)                    # difftap.8/.10
    out["m1_well"] = (wx0, wy0, wx1, wy1)
    # M1u's outer stripes (A) to the ring's west and east sides, on met1
    for st, xr in ((up.stripes[0], ix0 - 0.05), (up.stripes[-1], ix1 + 0.05)):
        M.rect(cell, tech.MET1, min(st.x0, xr), st.y0, max(st.x1, xr), st.y1)
    # dummy gates: M1u's (A) to the ring on met1 along their bars; M1l's to their own stripes
    # (m1) with one met1 patch over bar and both stripes, so that each dummy is shorted whole
    bars = sorted(up.bars["Ad"], key=lambda b: b.x0)
    M.rect(cell, tech.MET1, ix0 - 0.05, bars[0].y0, bars[0].x1, bars[0].y1)
    M.rect(cell, tech.MET1, bars[-1].x0, bars[-1].y0, ix1 + 0.05, bars[-1].y1)
    for bar, (sa, sb) in zip(sorted(lo.bars["Ad"], key=lambda b: b.x0),
                             ((lo.stripes[0], lo.stripes[1]), (lo.stripes[-2], lo.stripes[-1]))):
        M.rect(cell, tech.MET1, sa.x0, sa.y1 - 0.3, sb.x1, bar.y1)
    # vip: one met1 plate over both rows' gate bars where they overlap in x
    bl, bu = lo.bars["vip"][0], up.bars["vip"][0]
    px0, px1 = max(bl.x0, bu.x0), min(bl.x1, bu.x1)
    plate = M.rect(cell, tech.MET1, px0, bl.y0, px1, bu.y1)
    # buses: d (south part of M1l), m1 (north part of M1l), A (north part of M1u)
    h, e = 0.26, 0.05
    x_d = M.snap(ix0 - M.TAP_W - 0.35 - LINE_W / 2)               # d line, west of the ring
    x_v = M.snap(x_d - LINE_PITCH)                                   # vip line
    d_bus = M.bus(cell, lo, "d", e, e + h, x0=x_d - LINE_W / 2)
    m1_bus = M.bus(cell, lo, "m1", WF - e - h, WF - e)
    a_bus = M.bus(cell, up, "A", Y_UP + WF - e - h, Y_UP + WF - e)
    # m1: via1 at the foot of M1u's m1 stripe, met2 down across the gate plate to the m1 bus
    sm = up.stripes[up.stripe_net.index("m1")]
    M.vias(cell, 1, sm.x0, Y_UP + e, sm.x1, Y_UP + e + h, "v", "h")
    M.rect(cell, tech.MET2, sm.cx - 0.13, m1_bus.y0, sm.cx + 0.13, Y_UP + e + h)
    out.update(x_d=x_d, x_v=x_v, ring=ring, a_bus=a_bus, xw=xw, d_bus=d_bus,
               plate=plate)
    # ---- P1 --------------------------------------------------------------------------------
    y_p1 = M.snap(wy1 + M.NWELL_SPACE + M.NWELL_ENC + M.TAP_W + m_bot)
    w_p1 = NF_P1 * L_P1 + (NF_P1 + 1) * M.SD_W
    p1 = M.finger_row(cell, KIND_P1, WF_P1, L_P1, ["vg1"] * NF_P1, ["p1", "A", "p1"],
                      x=M.snap(-P1_GAP - w_p1), y=y_p1, bars="top")
    out.update(p1_row=p1, y_p1=y_p1, w_p1=w_p1)
    # A: met2 from M1u's A bus up to P1's drain stripe (via1 at its foot)
    sa = p1.stripes[p1.stripe_net.index("A")]
    M.vias(cell, 1, sa.x0, y_p1 + e, sa.x1, y_p1 + e + h, "v", "h")
    M.rect(cell, tech.MET2, sa.cx - LINE_W / 2, a_bus.y0, sa.cx + LINE_W / 2, y_p1 + e + h)
    # ---- R1: folded 0p35 bars, heads north ---------------------------------------------------
    rcell, rpins = P.res_bar(R1_W, R1_L, R1_SEG, dummies=True)
    g = P.res_bar_geom(R1_W, R1_L, R1_SEG, dummies=True)
    p1_bus_y = (y_p1 + WF_P1 - e - h, y_p1 + WF_P1 - e)
    # body top where P1's p1 bus meets the inner head: bus 0.3 inside the 2.1 um pad
    r_top = M.snap(p1_bus_y[0] - 0.8)
    ox = M.snap(x_v - LINE_W / 2 - RES_LINE_GAP - g["implant"][2])
    ref = gdstk.Reference(rcell, (ox, r_top), x_reflection=True)   # y -> r_top - y
    for poly in ref.get_polygons():
        cell.add(poly)

    def rpt(name):
        _, x, y = rpins[name]
        return M.snap(ox + x), M.snap(r_top - y)
    x_r1, _ = rpt("r1")        # inner (east) bar: p1
    x_r0, _ = rpt("r0")        # outer (west) bar: VDD
    out.update(res_poly=(ox + g["poly"][0], r_top - g["poly"][3], ox + g["poly"][2],
                         r_top - g["poly"][1]), x_r0=x_r0, r_top=r_top, dummies=(rpt("d0")[0], rpt("d1")[0]),
               res_g=g)
    # p1: P1's source stripes on a met2 bus over P1's north part, on west to R1's inner head
    p1_bus = M.bus(cell, p1, "p1", *p1_bus_y, x0=x_r1 - 0.16)
    M.via_at(cell, 1, x_r1, (p1_bus.y0 + p1_bus.y1) / 2, "v", "h")
    # ---- port lines to the south edge (their ends set by the caller) -----------------------
    out["vip_y"] = plate.cy
    M.via_at(cell, 1, px0 + 0.25, plate.cy, "h", "h")
    M.rect(cell, tech.MET2, x_v - LINE_W / 2, plate.cy - 0.13, px0 + 0.25, plate.cy + 0.13)
    return out


def kg_lshift(labels=True, name="kg_lshift"):
    """Draw kg_lshift. labels=False leaves the port labels out (for a parent that labels its
    own nets). Returns (cell, ports), ports[name] = Rect of the port shape, in the cell's
    coordinates (lower left corner at (0, 0))."""
    half = gdstk.Cell(name + "_half")
    s = _side(half)
    cell = gdstk.Cell(name)
    for p in half.polygons:
        cell.add(p.copy())
        cell.add(p.copy().mirror((0, 0), (0, 1)))
    ports = {}
    # ---- VSS ring ------------------------------------------------------------------------------
    rp = s["res_poly"]
    wx0, wy0, wx1, wy1 = s["m1_well"]
    gx0 = M.snap(rp[0] - P.RES_SPACE / 1000)          # poly.9: tap 0.48 from the resistor
    gy0 = M.snap(min(wy0 - RING_GAP, rp[1] - P.RES_SPACE / 1000))
    # P1 well (shared, VDD): ring around both rows
    p1 = s["p1_row"]
    y_p1 = s["y_p1"]
    _, m_top = M.row_margin(KIND_P1, True)
    _, m_bot = M.row_margin(KIND_P1, False)
    qx1 = M.snap(P1_GAP + s["w_p1"] + M.DIFF_TAP_SPACE)
    qy0, qy1 = M.snap(y_p1 - m_bot), M.snap(y_p1 + WF_P1 + m_top)
    vring = M.tap_ring(cell, -qx1, qy0, qx1, qy1, ptype=False)     # n-tap ring: VDD
    n_top = qy1 + M.TAP_W + M.NWELL_ENC
    M.rect(cell, tech.NWELL, -qx1 - M.TAP_W - M.NWELL_ENC, qy0 - M.TAP_W - M.NWELL_ENC,
           qx1 + M.TAP_W + M.NWELL_ENC, n_top)
    gy1 = M.snap(max(n_top + RING_GAP, rp[3] + P.RES_SPACE / 1000))
    vss = M.tap_ring(cell, gx0, gy0, -gx0, gy1, ptype=True)
    # psdm from the ring's to the resistor's, so that no gap under 0.38 is left (psd.2)
    for sx in (1, -1):
        M.rect(cell, tech.PSDM, sx * gx0, rp[1] - P.PSDM_ENC / 1000, sx * rp[0],
               rp[3] + P.PSDM_ENC / 1000)
    y_south = M.snap(gy0 - M.TAP_W)                   # the block's south edge (ring's outer edge)
    ports["VSS"] = vss[0]
    # ---- VDD rail on met3 over the ring's north side; vias from R1's outer heads, P1's ring
    rail = M.rect(cell, tech.MET3, gx0 - M.TAP_W, gy1, -gx0 + M.TAP_W, gy1 + 1.0)
    ports["VDD"] = rail
    y_rv = M.snap(gy1 + 0.5)
    for sx in (1, -1):
        x = sx * s["x_r0"]
        M.via_at(cell, 1, x, M.snap(s["r_top"] + 1.6), "v", "v")
        M.rect(cell, tech.MET2, x - 0.14, M.snap(s["r_top"] + 1.6) - 0.16, x + 0.14, y_rv + 0.14)
        M.via_at(cell, 2, x, y_rv, "v", "h")
        # P1 ring's north side, two via stacks a side
        for xq in (qx1 * 0.25, qx1 * 0.75):
            xq = M.snap(sx * xq)
            nr = vring[1]
            M.via_at(cell, 1, xq, nr.cy, "h", "v")
            M.rect(cell, tech.MET2, xq - 0.14, nr.cy - 0.13, xq + 0.14, y_rv + 0.14)
            M.via_at(cell, 2, xq, y_rv, "v", "h")
    # ---- R1 dummies to the VSS ring's south side -----------------------------------------------
    m = P.NARROW[round(R1_W * 1000)]["m1_half"] / 1000
    y_rbot = M.snap(s["r_top"] - s["res_g"]["seg_l"] - P.BAR_PAD[1] / 1000)
    for sx in (1, -1):
        for xdm in s["dummies"]:
            x = sx * xdm
            M.rect(cell, tech.MET1, x - m, gy0 - 0.05, x + m, y_rbot + 0.3)
    # ---- vg1: met2 over both P1 gate bars, out north on the centre line ------------------------
    bar = p1.bars["vg1"][0]
    for sx in (1, -1):
        M.via_at(cell, 1, sx * bar.cx, bar.cy, "h", "h")
    M.rect(cell, tech.MET2, -abs(bar.cx) - 0.16, bar.cy - 0.13, abs(bar.cx) + 0.16, bar.cy + 0.13)
    ports["vg1"] = M.rect(cell, tech.MET2, -LINE_W / 2, bar.cy - 0.13, LINE_W / 2,
                          gy1 + M.TAP_W + 1.0)
    # ---- south port lines: vip, d (west of the well), A (from the ring's south side) -----------
    for sx, sd in ((1, "a"), (-1, "b")):
        def line(xc, y1):
            r = M.Rect(tech.MET2, xc - LINE_W / 2, y_south, xc + LINE_W / 2, y1)
            return r if sx == 1 else _mirror_rect(r)
        rv = line(s["x_v"], s["vip_y"] + 0.13)
        rd = line(s["x_d"], s["d_bus"].y1)
        ring_s = s["ring"][0]
        ra = line(s["xw"], ring_s.cy)
        for n, r in (("vip" + sd, rv), ("d" + sd, rd), ("A" + sd, ra)):
            ports[n] = M.rect(cell, tech.MET2, r.x0, r.y0, r.x1, r.y1)
        M.via_at(cell, 1, sx * s["xw"], ring_s.cy, "h", "v")
    if not labels:
        return cell, M.to_origin(cell, ports)
    for n in ("vipa", "vipb", "Aa", "Ab", "da", "db"):
        M.label(cell, n, tech.MET2, ports[n].cx, ports[n].y0 + 0.2)
    M.label(cell, "vg1", tech.MET2, ports["vg1"].cx, ports["vg1"].y1 - 0.2)
    M.label(cell, "VDD", tech.MET3, 0.0, ports["VDD"].cy)
    M.label(cell, "VSS", tech.MET1, ports["VSS"].cx, ports["VSS"].cy)
    return cell, M.to_origin(cell, ports)


if __name__ == "__main__":
    import argparse

    ap = argparse.ArgumentParser(description="write kg_lshift's GDS")
    ap.add_argument("-o", "--out", default="build/lay_a/kg_lshift.gds")
    a = ap.parse_args()
    cell, ports = kg_lshift()
    print("\n".join(M.write_block(cell, {n: ports[n] for n in PORTS}, a.out)))
