"""kg_mirror: the current-feedback transistors Mg and their copies Mc, both sides, with each unit's
source resistor (circuit/kg_mirror.spice), drawn as one common-centroid MOS row over one
common-centroid resistor row.

Units. Every unit is nfet_01v8_lvt 10/2 over its own R_s = res_high_po_0p69, l = 158 um: Mg two
units a side (ga1, ga2 | gb1, gb2), Mc one (ca1 | cb1). Each unit is drawn as two fingers of
5/2, each finger in a diffusion of its own (source stripe, gate, drain stripe), so that every
finger has the same surroundings; the unit's two fingers share its source node (sga1 ...), which
goes to its own resistor alone.

MOS row (14 finger positions at a pitch of PITCH, west to east):

    D  ga1 gb1 ga1 gb1 ca1 cb1 cb1 ca1 gb2 ga2 gb2 ga2  D

Every device (Mga = ga1 + ga2, Mgb, Mca, Mcb) has its centroid at the row's centre, a and b
alternate, and each side's fingers are their own mirror image (fingers west of the centre have
the source on their west side, those east of it on their east side). D: dummy fingers, gate,
source and drain at VSS. Gate bars on top, met1 stubs up from them to two met2 buses above (g3a,
then g3b): both gate nets reach the fingers alike. Drains on four met2 buses over the fingers'
upper part (xa, xca, xb, xcb, top to bottom); sources joined on met2 over the fingers' foot, on
two levels (ga1, ga2 and cb1 low; gb1, gb2 and ca1, whose join spans cb1's, high).

Resistor row (36 bars of 0.69 x 26.335 um at 1.17 um, plus a dummy bar at each end, heads at
the north end joined on met1 as passives.res_bar draws them):

    bars  0-5   6-11  12-14  15-20  21-23  24-29  30-35
          Rga1  Rgb1  Rca1'  Rcb1   Rca1"  Rgb2   Rga2

Rca1 is two halves of three bars joined at their south heads on met2 under Rcb1; every
resistor's centroid is then the row's centre too (bars 2.5 + 32.5, 8.5 + 26.5, 13 + 22, 17.5).
The row is the mirror image of itself. Each resistor's north heads: one to its unit's source
(met2, straight up to that unit's source join), the other to VSS (met1 up to the p-tap strip
between the two rows).

    north       p-tap ring (VSS)
                g3a/g3b buses, MOS row, p-tap strip (VSS)
                resistor row
    south       p-tap ring (VSS)
    west  edge  g3a, xa, xca: met3 verticals joining the MOS row's met2 buses (ports)
    east  edge  g3b, xb, xcb: the same

Ports: g3a g3b xa xb xca xcb on met3 (labelled at their north ends), VSS on the ring's met1.
"""

import math

import gdstk

try:
    from . import mos as M
    from . import passives as P
    from . import tech
except ImportError:  # run as a script from layout/
    import mos as M
    import passives as P
    import tech

PORTS = "g3a g3b xa xb xca xcb VSS".split()
KIND = "nfet_01v8_lvt"
WF, L = 5.0, 2.0               # finger: half a 10/2 unit
PITCH = 3.17                   # finger pitch: diffusions 0.59 apart (difftap.3 0.27); the row
                               # as wide as the resistor row
# finger sequence: (unit, source side) west to east; unit None is a dummy
SEQ = [None, "ga1", "gb1", "ga1", "gb1", "ca1", "cb1", "cb1", "ca1", "gb2", "ga2", "gb2", "ga2",
       None]
UNITS = {"ga1": ("xa", "g3a"), "ga2": ("xa", "g3a"), "ca1": ("xca", "g3a"),
         "gb1": ("xb", "g3b"), "gb2": ("xb", "g3b"), "cb1": ("xcb", "g3b")}
SRC = {u: "s" + u for u in UNITS}       # source node names of the netlist: sga1 ...
# resistors: (unit, first bar, bars, x-mirrored, role of each free head); mirrored blocks are
# the images of the west ones through the centre line (their bar 0 is their east bar)
R_W, R_L, R_BARS = 0.69, 158.0, 6
RES = [("ga1", 0, 6, False, {"r0": "vss", "r1": "src"}),
       ("gb1", 6, 6, False, {"r0": "vss", "r1": "src"}),
       ("ca1", 12, 3, False, {"r0": "src", "r1": "link"}),
       ("cb1", 15, 6, False, {"r0": "src", "r1": "vss"}),
       ("ca1", 21, 3, True, {"r0": "vss", "r1": "link"}),
       ("gb2", 24, 6, True, {"r0": "vss", "r1": "src"}),
       ("ga2", 30, 6, True, {"r0": "vss", "r1": "src"})]
N_BARS = 36
DRAINS = ["xa", "xca", "xb", "xcb"]   # bus order, top to bottom over the fingers
BUS_H = 0.40           # drain buses on met2 (via1 landing 0.26, m2.4)
BUS_SPACE = 0.30       # met2 space between buses (m2.2 is 0.14; more keeps coupling low)
SRC_LEVELS = ((0.10, 0.40), (0.70, 1.00))   # source joins: y over the fingers' foot
GBUS_STEP = 0.50       # g3b bus above the g3a bus (met2 0.26 + 0.24 space)
VERT_W = 0.40          # met3 verticals (m3.1 0.3; 0.4 takes a via2 with m3.4 on both sides)
VERT_PITCH = 0.80      # met3 0.4 + 0.4 space (m3.2 0.3)
LINE_W = 0.30          # met2 source lines down to the resistors


def kg_mirror(labels=True, name="kg_mirror"):
    """Draw kg_mirror. labels=False leaves the port labels out (for a parent that labels its own
    nets). Returns (cell, ports), ports[name] = Rect of the port shape, in the cell's coordinates
    (lower left corner at (0, 0))."""
    cell = gdstk.Cell(name)
    ports = {}
    g = P.res_bar_geom(R_W, R_L, R_BARS)
    seg = g["seg_l"]
    bp = g["pitch"]                                   # 1.17: bar pitch (w + poly.9)
    wn = round(R_W * 1000)
    m1h = P.NARROW[wn]["m1_half"] / 1000
    head = P.HEAD / 1000

    def bar_x(b):                                     # bar centre, the array's centre at x = 0
        return M.snap((b - (N_BARS - 1) / 2) * bp)

    # ---- resistor row: body y = 0 .. seg, joined heads north ---------------------------------
    head_pin = {}                                     # (unit, role) -> (x, y)
    for unit, b0, nb, mirrored, roles in RES:
        rcell, rpins = P.res_bar(R_W, R_L * nb / R_BARS, nb, implants=False)
        gb = P.res_bar_geom(R_W, R_L * nb / R_BARS, nb)
        if abs(gb["seg_l"] - seg) > 1e-6:
            raise ValueError("the halves of Rca1 must have the units' bar length")
        # flipped (heads of the cell's south end to the north): y -> seg - y; a mirrored block
        # also x -> -x (a half turn), its bar 0 at bar b0 + nb - 1
        if not mirrored:
            ox = bar_x(b0) - R_W / 2
            ref = gdstk.Reference(rcell, (ox, seg), x_reflection=True)
            sx = 1
        else:
            ox = bar_x(b0 + nb - 1) + R_W / 2
            ref = gdstk.Reference(rcell, (ox, seg), rotation=math.pi)
            sx = -1
        for poly in ref.get_polygons():
            cell.add(poly)
        for pin, role in roles.items():
            _, px, py = rpins[pin]
            head_pin.setdefault((unit, role), []).append((M.snap(ox + sx * px), M.snap(seg - py)))
    # dummy bars at both ends
    dcell, _ = P.res_bar_dummy(R_W, seg)
    for b in (-1, N_BARS):
        ref = gdstk.Reference(dcell, (bar_x(b) - R_W / 2, 0.0))
        for poly in ref.get_polygons():
            cell.add(poly)
    fx0, fx1 = bar_x(-1) - R_W / 2, bar_x(N_BARS) + R_W / 2          # poly field
    fy0, fy1 = -head, seg + head
    P.draw_res_implants(cell, round(fx0 * 1000), round(fy0 * 1000), round(fx1 * 1000),
                        round(fy1 * 1000))
    # Rca1's halves: their south heads joined on met2 under Rcb1
    (xl, yl), (xr, _) = sorted(head_pin[("ca1", "link")])
    for x in (xl, xr):
        M.via_at(cell, 1, x, yl, "v", "h")
    M.rect(cell, tech.MET2, xl - 0.16, yl - 0.13, xr + 0.16, yl + 0.13)

    # ---- p-tap strip between the rows, MOS row above it --------------------------------------
    res_sp = P.RES_SPACE / 1000
    y_strip = M.snap(fy1 + res_sp)                    # poly.9: tap 0.48 from the resistors
    _, m_bot = M.row_margin(KIND, False)
    y0 = M.snap(y_strip + M.TAP_W + m_bot)            # MOS diffusions y0 .. y0 + WF
    npos = len(SEQ)
    xs = [M.snap((p - (npos - 1) / 2) * PITCH) for p in range(npos)]
    dw = 2 * M.SD_W + L                                # one finger's diffusion
    rows = []
    for p, u in enumerate(SEQ):
        west = p < npos // 2                           # source on the side away from the centre
        if u is None:
            gn, sn = "VSS", ["VSS", "VSS"]
        else:
            gn = UNITS[u][1]
            sn = [SRC[u], UNITS[u][0]] if west else [UNITS[u][0], SRC[u]]
        r = M.finger_row(cell, KIND, WF, L, [gn], sn, x=M.snap(xs[p] - dw / 2), y=y0,
                         bars="top", implants=False)
        rows.append(r)
    mx0, mx1 = rows[0].diff.x0, rows[-1].diff.x1
    # implants merged over the row (nsdm.2 / lvtn.2 spacing would forbid separate ones)
    M.rect(cell, tech.NSDM, mx0 - M.IMP_ENC, y0 - M.IMP_ENC, mx1 + M.IMP_ENC, y0 + WF + M.IMP_ENC)
    M.rect(cell, tech.LVTN, rows[0].gates[0][0] - M.LVTN_ENC, y0 - M.LVTN_ENC,
           rows[-1].gates[0][1] + M.LVTN_ENC, y0 + WF + M.LVTN_ENC)
    pc = M.GATE_PC_N
    y_bar = y0 + WF + pc
    y_g3a = y_bar + GBUS_STEP
    y_g3b = y_g3a + GBUS_STEP
    m_top = M.snap_up(max(M.row_margin(KIND, True)[1],
                          pc + 2 * GBUS_STEP + M.VIA1 / 2 + M.M1_VIA1_ENC2 + M.M1_SPACE))
    # ring around both rows; strip between them
    ix1 = M.snap_up(max(fx1 + res_sp, mx1 + M.DIFF_TAP_SPACE))
    ix0 = -ix1
    iy0 = M.snap(fy0 - res_sp)
    iy1 = M.snap(y0 + WF + m_top)
    ring = M.tap_ring(cell, ix0, iy0, ix1, iy1, ptype=True)
    M.tap_strip(cell, ix0, y_strip, ix1, y_strip + M.TAP_W, ptype=True, cut_inset=0.25)
    # psdm over the resistor field out to the ring and the strip, so that no psdm gap under
    # 0.38 is left between them (psd.2)
    M.rect(cell, tech.PSDM, ix0, iy0, ix1, y_strip)
    ox0, oy0, ox1, oy1 = ix0 - M.TAP_W, iy0 - M.TAP_W, ix1 + M.TAP_W, iy1 + M.TAP_W

    # ---- resistor heads: VSS heads up to the strip on met1 -----------------------------------
    for (u, role), pts in head_pin.items():
        if role != "vss":
            continue
        for x, y in pts:
            M.rect(cell, tech.MET1, x - m1h, y, x + m1h, y_strip + 0.05)
    # dummy bars up to the strip on met1
    for b in (-1, N_BARS):
        x = bar_x(b)
        M.rect(cell, tech.MET1, x - m1h, seg, x + m1h, y_strip + 0.05)

    # ---- MOS: gate buses, drain buses, source joins ------------------------------------------
    bus_rects = {n: [] for n in DRAINS + ["g3a", "g3b"]}
    stripes = {}                                       # net -> list of stripe Rects
    for r in rows:
        for s, n in zip(r.stripes, r.stripe_net):
            stripes.setdefault(n, []).append(s)
    for i, n in enumerate(DRAINS):
        yt = y0 + WF - 0.25 - i * (BUS_H + BUS_SPACE)
        ss = stripes[n]
        for s in ss:
            M.vias(cell, 1, s.x0, yt - BUS_H, s.x1, yt, "v", "h")
        bus_rects[n].append(M.rect(cell, tech.MET2, min(s.x0 for s in ss), yt - BUS_H,
                                   max(s.x1 for s in ss), yt))
    for net, yb in (("g3a", y_g3a), ("g3b", y_g3b)):
        xb = []
        for r in rows:
            for bar in r.bars.get(net, []):
                M.rect(cell, tech.MET1, bar.cx - 0.13, bar.y0, bar.cx + 0.13, yb)
                M.via_at(cell, 1, bar.cx, yb, "v", "h")
                xb.append(bar.cx)
        bus_rects[net].append(M.rect(cell, tech.MET2, min(xb) - 0.16, yb - 0.13,
                                     max(xb) + 0.16, yb + 0.13))
    # dummies: stripes down to the strip, gate bars out to the ring's sides, on met1
    for r, xr in ((rows[0], ix0 - 0.05), (rows[-1], ix1 + 0.05)):
        for s in r.stripes:
            M.rect(cell, tech.MET1, s.x0, y_strip + 0.05, s.x1, s.y0)
        bar = r.bars["VSS"][0]
        M.rect(cell, tech.MET1, min(xr, bar.x0), bar.y0, max(xr, bar.x1), bar.y1)
    # source joins: the unit's source stripes and its resistor's source head, on met2 over the
    # fingers' foot; interleaved units on different levels (ga1's join spans gb1's fingers)
    level = {"ga1": 0, "ga2": 0, "cb1": 0, "gb1": 1, "gb2": 1, "ca1": 1}
    spans = []
    for u in UNITS:
        ss = stripes[SRC[u]]
        (xh, yh), = head_pin[(u, "src")]
        ya, yb = SRC_LEVELS[level[u]]
        ya, yb = y0 + ya, y0 + yb
        for s in ss:
            M.vias(cell, 1, s.x0, ya, s.x1, yb, "v", "h")
        jx0 = min(min(s.x0 for s in ss), xh - LINE_W / 2)
        jx1 = max(max(s.x1 for s in ss), xh + LINE_W / 2)
        M.rect(cell, tech.MET2, jx0, ya, jx1, yb)
        spans.append((level[u], jx0, jx1, u))
        # straight down to the resistor's head, via1 there
        M.via_at(cell, 1, xh, yh + 0.6, "v", "v")
        M.rect(cell, tech.MET2, xh - LINE_W / 2, yh + 0.6 - 0.16, xh + LINE_W / 2, yb)
        spans.append((-1, xh - LINE_W / 2, xh + LINE_W / 2, u + " line"))
    # no two joins of one level (nor a line and a lower join) may meet (m2.2)
    for a in spans:
        for b in spans:
            if a is b or a[3].split()[0] == b[3].split()[0]:
                continue
            same = a[0] == b[0] and a[0] >= 0
            crossing = a[0] == -1 and b[0] >= 0 and b[0] <= level[a[3].split()[0]]
            if (same or crossing) and a[1] < b[2] + M.M2_SPACE and b[1] < a[2] + M.M2_SPACE:
                raise ValueError(f"source routing: {a[3]} meets {b[3]}")

    # ---- met3 verticals: a nets west, b nets east; the met2 buses run out to them ------------
    verts = {"w": ["g3a", "xa", "xca"], "e": ["g3b", "xb", "xcb"]}
    for side, nets in verts.items():
        for k, n in enumerate(nets):
            if side == "w":
                xc = M.snap(ox0 - 0.5 - VERT_W / 2 - k * VERT_PITCH)
            else:
                xc = M.snap(ox1 + 0.5 + VERT_W / 2 + k * VERT_PITCH)
            for b in bus_rects[n]:
                if side == "w":
                    M.rect(cell, tech.MET2, xc - 0.2, b.y0, b.x0 + 0.01, b.y1)
                else:
                    M.rect(cell, tech.MET2, b.x1 - 0.01, b.y0, xc + 0.2, b.y1)
                M.via_at(cell, 2, xc, b.cy, "h", "v")
            ports[n] = M.rect(cell, tech.MET3, xc - VERT_W / 2, y_strip, xc + VERT_W / 2, oy1)
    ports["VSS"] = ring[0]
    if not labels:   # a subcell of a parent that labels its own nets
        return cell, M.to_origin(cell, ports)
    for n in PORTS[:-1]:
        p = ports[n]
        M.label(cell, n, tech.MET3, p.cx, p.y1 - 0.2)
    M.label(cell, "VSS", tech.MET1, ring[0].cx, ring[0].cy)
    return cell, M.to_origin(cell, ports)


if __name__ == "__main__":
    import argparse

    ap = argparse.ArgumentParser(description="write kg_mirror's GDS")
    ap.add_argument("-o", "--out", default="build/lay_a/kg_mirror.gds")
    a = ap.parse_args()
    cell, ports = kg_mirror()
    fingers = "fingers: " + " ".join(u or "D" for u in SEQ)
    print("\n".join(M.write_block(cell, {n: ports[n] for n in PORTS}, a.out, [fingers])))
