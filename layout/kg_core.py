"""kg_core: the drawn core of kedgegain (circuit/kg_core.spice): kg_degen, kg_switch, kg_boost,
kg_lshift and kg_mirror in one column about one vertical axis, with the wiring between them.

    python3 layout/kg_core.py          # writes build/layout/kg_core.gds (and prints the ports)

Floorplan, north to south; every block is centred on the axis of its own a/b symmetry, so that
the wiring of side b is the mirror image of side a's (side a west):

    kg_degen     the string and the loads (86.4 x 149.2 um, the core's width); its 16 string
                 lines, OUTP and OUTN (the loads' ends) and its VDD bar are at its south edge
    fan-in       8 met3 tracks that bring the string lines onto the switch taps (2 um pitch);
                 no line's met2 drop meets another's riser (a line takes a lower track than the
                 one whose drop its riser would meet); OUTP and OUTN turn in from the side lanes
                 on met4 at the top track, under kg_degen's output risers
    kg_switch    mirrored north-south: its taps face the string, its gates and fb buses face
                 south; fba and fbb go west and east on met3 and down onto kg_boost's fb verticals
    s-channel    s0..s7 on met2 to the west edge
    kg_boost     bias and cascode-gate tracks leave its west edge on met2 (cgob, cgb its east
                 edge); VDD enters its two side straps on met2
    side lanes   between kg_boost (and the switch) and the side edges, from the edge in: OUT on
                 met4, the VDD trunk on met3 (a shield between the two), A on met3 up to the
                 fan-in track of the string end's line
    channel A    kg_boost's south ports and kg_lshift's: d (one jog), A (out to its lane), n3
                 and vip to the side edges, x and xc down beside kg_lshift, OUTP/OUTN on one
                 met4 track out to their lanes (OUTP west, OUTN east: they never cross)
    kg_lshift    mirrored north-south: its ports face kg_boost, its VDD rail and vg1 face south
    channel B    x, xc and the Mg gates (g3) between the side verticals and kg_mirror's north
                 end (xa and xca change order here); vg1 to the west edge
    kg_mirror    its p-tap ring is the core's south edge (VSS)

Layers of the wiring: met2 runs east-west and met3 north-south, so that two wires that cross
are always on two layers; met4 carries OUTP/OUTN (channel A, the side lanes, the top fan-in
track) and the VDD feed of kg_lshift's rail. VDD: met3 trunks in the side lanes, fed to
kg_degen's VDD bar (met3, extended to both side edges), kg_boost's side straps (met2, via1) and
kg_lshift's rail (met4, via3). VSS: met1 straps on the axis join the p-tap rings and strips of
the five blocks from kg_degen's ring down to kg_mirror's.

Ports (every one labelled on metal at the outline):
    west edge   s0..s7, vbpc vbp vb3 vcf vcf2 (kg_boost's tracks), cgoa cga, g3a n3a, vip, vg1,
                VDD (kg_degen's bar), OUTP (its lane)
    east edge   cgob cgb, g3b n3b, vin, OUTN (its lane)
    south edge  VSS (kg_mirror's ring)
"""
import argparse
import datetime
import sys
from pathlib import Path

import gdstk

try:
    from . import mos as M
    from . import tech
    from . import degen as DG
    from . import switch as SW
    from . import boost as BO
    from . import mirror as MI
    from . import lshift as LS
except ImportError:  # run as a script from layout/
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import mos as M
    import tech
    import degen as DG
    import switch as SW
    import boost as BO
    import mirror as MI
    import lshift as LS

PORTS = ("VDD VSS vip vin s0 s1 s2 s3 s4 s5 s6 s7 vbp vbpc vg1 vcf vcf2 vb3 n3a g3a n3b g3b "
         "cgoa cga cgob cgb OUTP OUTN").split()

W2 = 0.30          # met2 wires (m2.1 0.14)
W3 = 0.40          # met3 verticals (m3.1 0.3; via2 pad 0.33 fits)
W3T = 0.33         # fan-in met3 tracks: a via2 pad's width (0.2 + 2 x 0.065)
W4 = 0.40          # met4 wires (m4.1 0.3)
P2 = 0.80          # met2 track pitch in channels A and B: 0.5 between wires, via pads 0.28
P3F = 0.70         # fan-in met3 track pitch: 0.37 between tracks (m3.2 0.3)
PS = 0.60          # s-channel met2 pitch (no vias there)
PV = 2.00          # pitch of the x, xc and g3 verticals beside kg_lshift: at 0.8 the wiring
                   # added 3.6 fF between g3a and xa, at 2.0 it adds 1.0 (extracted)
LANE_OUT = 0.35    # OUT's met4 vertical beside kg_boost: its centre from the side edge
LANE_VDD = 2.00    # the VDD trunk (met3), between OUT and A: a shield between the two, 1.2 um
                   # clear of OUT (1.0 um wide and 0.55 clear it coupled 2.6 fF to each OUT)
LANE_A = 3.80      # the string end's line A (met3) up to the fan-in, 1.35 um clear of VDD
FAN_CLEAR = 0.45   # a string line's met2 drop to another line's switch riser: 0.15 + 0.14
                   # half widths and m2.2 0.14 (rounded up)
GAP = 0.60         # block edge to the centre of the first track of a channel
W_VSS = 0.50       # met1 VSS straps
W_VDD = 0.50       # met3 VDD trunks (about 30 uA)


def R(cell, layer, x0, y0, x1, y1):
    return M.rect(cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def hwire(cell, layer, y, x0, x1, w, ext=0.0):
    """A horizontal wire of width w centred on y from x0 to x1 (ext past both ends)."""
    return R(cell, layer, min(x0, x1) - ext, y - w / 2, max(x0, x1) + ext, y + w / 2)


def vwire(cell, layer, x, y0, y1, w, ext=0.0):
    return R(cell, layer, x - w / 2, min(y0, y1) - ext, x + w / 2, max(y0, y1) + ext)


class Placed:
    """A block placed in the core: its cell, its offset and whether it is mirrored north-south
    (about its own horizontal centre line); port() maps its ports into core coordinates."""

    def __init__(self, top, cell, ports, x0, y0, flip=False):
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        assert abs(bx0) < 1e-6 and abs(by0) < 1e-6, cell.name + " is not at the origin"
        self.w, self.h = bx1, by1
        self.x0, self.y0, self.flip = M.snap(x0), M.snap(y0), flip
        self.cell, self._ports = cell, ports
        origin = (self.x0, self.y0 + self.h) if flip else (self.x0, self.y0)
        top.add(gdstk.Reference(cell, origin, x_reflection=flip))

    def y(self, y):
        return M.snap(self.y0 + (self.h - y if self.flip else y))

    def port(self, name):
        p = self._ports[name]
        if isinstance(p, M.Rect):
            ya, yb = self.y(p.y0), self.y(p.y1)
            return M.Rect(p.layer, M.snap(p.x0 + self.x0), min(ya, yb),
                          M.snap(p.x1 + self.x0), max(ya, yb))
        layer, x, y = p                                  # kg_degen: (layer, x, y) of a point
        return (layer, M.snap(x + self.x0), self.y(y))

    @property
    def top(self):
        return M.snap(self.y0 + self.h)


def _x(p):
    return p.cx if isinstance(p, M.Rect) else p[1]


def axis(ports, pairs, what):
    """The block's a/b symmetry axis (x in the block) from its first port pair; every pair
    must be mirror images about it, or the wiring of side b would not mirror side a's."""
    ax = M.snap((_x(ports[pairs[0][0]]) + _x(ports[pairs[0][1]])) / 2)
    for a, b in pairs:
        if abs(_x(ports[a]) + _x(ports[b]) - 2 * ax) > 0.006:
            raise SystemExit(f"{what}: {a} and {b} are not mirror images about x = {ax}")
    return ax


BOOST_VDD_Y = 25.0   # kg_boost's side straps are met1 from y 14.15 to 35.59; at 25 no met2 of
                     # the block crosses x 0..1.9 (its bias tracks end at 18.3, the fb bus
                     # starts at 34.3)


def placed_shape(pl, cell, layer, x, y):
    """The bounding box, in core coordinates, of the block's polygon on `layer` that holds the
    block point (x, y)."""
    for poly in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = poly.bounding_box()
        if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6:
            ya, yb = pl.y(y0), pl.y(y1)
            return M.Rect(layer, M.snap(x0 + pl.x0), min(ya, yb), M.snap(x1 + pl.x0), max(ya, yb))
    raise SystemExit(f"{cell.name}: no {layer} shape at ({x}, {y})")


def met1_on_line(cell, x):
    """Lowest and highest y of the block's met1 that crosses the vertical line x (block
    coordinates): its p-tap ring's south and north sides."""
    ys = []
    for poly in cell.get_polygons(layer=tech.MET1[0], datatype=tech.MET1[1]):
        (x0, y0), (x1, y1) = poly.bounding_box()
        if x0 + 0.25 <= x <= x1 - 0.25:
            ys += [y0, y1]
    if not ys:
        raise SystemExit(f"{cell.name}: no met1 across x = {x}")
    return min(ys), max(ys)


def kg_core(name="kg_core"):
    """Draw kg_core; returns (cell, edges), edges = the west and east outline x before the
    cell is moved to the origin."""
    top = gdstk.Cell(name)

    # ---- the blocks, unlabelled, renamed so that no layout cell shares a schematic's name
    dg_c, dg_p = DG.draw_degen(labels=False)
    sw_c, sw_p = SW.kg_switch(labels=False)
    bo_c, bo_p = BO.kg_boost(labels=False)
    mi_c, mi_p = MI.kg_mirror(labels=False)
    ls_c, ls_p = LS.kg_lshift(labels=False)
    for c, n in ((dg_c, "degen"), (sw_c, "switch"), (bo_c, "boost"), (mi_c, "mirror"),
                 (ls_c, "lshift")):
        c.name = f"{name}_{n}"

    taps_a = ["Aa"] + [f"ta{c}" for c in range(1, 8)]        # string lines, kg_degen's names
    taps_b = ["Ab"] + [f"tb{c}" for c in range(1, 8)]
    ax_dg = axis(dg_p, list(zip(taps_a, taps_b)), "kg_degen")
    ax_sw = axis(sw_p, [(f"ta{c}", f"tb{c}") for c in range(8)], "kg_switch")
    ax_bo = axis(bo_p, [("xa", "xb"), ("xca", "xcb"), ("OUTP", "OUTN"), ("da", "db"),
                        ("n3a", "n3b"), ("fba", "fbb")], "kg_boost")
    ax_mi = axis(mi_p, [("xa", "xb"), ("xca", "xcb"), ("g3a", "g3b")], "kg_mirror")
    ax_ls = axis(ls_p, [("vipa", "vipb"), ("da", "db"), ("Aa", "Ab")], "kg_lshift")

    # ---- vertical plan (the axis is x = 0; the core is moved to the origin at the end)
    mi = Placed(top, mi_c, mi_p, -ax_mi, 0.0)
    cB = [M.snap(mi.top + GAP + k * P2) for k in range(4)]       # xc, x, g3, vg1
    ls = Placed(top, ls_c, ls_p, -ax_ls, M.snap(cB[3] + W2 / 2 + 0.6), flip=True)
    m4A = M.snap(ls.top + 0.7)                                   # OUTP west, OUTN east (met4)
    tA = [M.snap(m4A + P2 + k * P2) for k in range(7)]           # vip d n3 g3 xc x A (met2)
    bo = Placed(top, bo_c, bo_p, -ax_bo, M.snap(tA[6] + W2 / 2 + 0.6))
    tS = [M.snap(bo.top + 0.75 + (7 - k) * PS) for k in range(8)]  # s0 (top) .. s7
    sw = Placed(top, sw_c, sw_p, -ax_sw, M.snap(tS[0] + W2 / 2 + 0.45), flip=True)
    tF = [M.snap(sw.top + GAP + k * P3F) for k in range(8)]      # fan-in tracks (fan_tracks)
    dg = Placed(top, dg_c, dg_p, -ax_dg, M.snap(tF[7] + GAP))

    x_w = M.snap(dg.x0)                                          # west edge: kg_degen's
    x_e = M.snap(dg.x0 + dg.w)                                   # east edge
    labels = []                                                  # (name, layer, x, y)

    SIDES = (("a", -1), ("b", 1))       # side, direction of its side edge (west -1, east +1)
    # the lanes between kg_boost's sides and the core's side edges (kg_degen's)
    lane = {s: {k: M.snap((x_w if s == "a" else x_e) - d * v) for k, v in
                (("out", LANE_OUT), ("vdd", LANE_VDD), ("A", LANE_A))} for s, d in SIDES}
    for s, d in SIDES:
        edge_bo = bo.x0 if s == "a" else bo.x0 + bo.w
        if (edge_bo - lane[s]["A"]) * -d < 1.5:
            raise SystemExit(f"side {s}: no lane for A beside kg_boost")

    # ================================================================ fan-in (string -> switch)
    # Each string line drops on met2 from kg_degen's south edge to its met3 track, runs along it
    # to its switch tap and drops on met2 onto the tap. A line whose switch riser would pass
    # within FAN_CLEAR of another's drop takes a lower track than that one; otherwise the
    # tracks follow the taps (Aa, ta1, .. ta7 from the switch up). Side b mirrors side a.
    def fan_tracks(xd, xs):
        n = len(xd)
        below = [{j for j in range(n) if j != k and abs(xs[j] - xd[k]) < FAN_CLEAR}
                 for k in range(n)]
        order = []
        while len(order) < n:
            free = [k for k in range(n) if k not in order and below[k] <= set(order)]
            if not free:
                raise SystemExit("fan-in: two string lines each cross the other's switch riser")
            order.append(free[0])
        return {k: order.index(k) for k in range(n)}

    track_of = {}
    for s, d in SIDES:
        names = taps_a if s == "a" else taps_b
        xd = [dg.port(n)[1] for n in names]
        xs = [sw.port(n if k else ("ta0" if s == "a" else "tb0")).cx for k, n in enumerate(names)]
        track_of[s] = fan_tracks(xd, xs)
    if [track_of["a"][k] for k in range(8)] != [track_of["b"][k] for k in range(8)]:
        raise SystemExit("fan-in: side b's tracks are not side a's")
    for s, d in SIDES:
        names = taps_a if s == "a" else taps_b
        for k, n in enumerate(names):
            _, xd, _ = dg.port(n)
            pt = sw.port(n if k else ("ta0" if s == "a" else "tb0"))
            xs = pt.cx
            yt = tF[track_of[s][k]]
            vwire(top, tech.MET2, xd, yt, dg.y0 + 0.3, W2)         # string line down to its track
            M.via_at(top, 2, xd, yt, "v", "h")
            hwire(top, tech.MET3, yt, xd, xs, W3T, ext=0.185)
            M.via_at(top, 2, xs, yt, "v", "h")
            vwire(top, tech.MET2, xs, pt.y1 - 0.3, yt, pt.x1 - pt.x0)  # down onto the switch tap

    # ================================================================ switch south side
    # s0..s7: each code's riser (west of its switch) on down to its track, then west on met2
    for c in range(8):
        p = sw.port(f"s{c}")
        ys = tS[c]
        vwire(top, tech.MET2, p.cx, ys - W2 / 2, p.y0 + 0.3, p.x1 - p.x0)
        hwire(top, tech.MET2, ys, x_w, p.x1, W2)
        labels.append((f"s{c}", tech.MET2, x_w + 0.2, ys))
    # fba, fbb: met3 from the switch's edges out to kg_boost's fb verticals and down onto them
    for s, d in SIDES:
        ps, pb = sw.port(f"fb{s}"), bo.port(f"fb{s}")
        xs_edge = ps.x0 + 0.1 if s == "a" else ps.x1 - 0.1
        R(top, tech.MET3, pb.x0, pb.y1 - 0.2, pb.x1, ps.y1)
        if s == "a":
            R(top, tech.MET3, pb.x0, ps.y0, xs_edge, ps.y1)
        else:
            R(top, tech.MET3, xs_edge, ps.y0, pb.x1, ps.y1)

    # ================================================================ kg_boost's side edges
    for n in ("vbpc", "vbp", "vb3", "vcf", "vcf2", "cgoa", "cga"):
        p = bo.port(n)
        R(top, tech.MET2, x_w, p.y0, p.x0 + 0.2, p.y1)
        labels.append((n, tech.MET2, x_w + 0.2, p.cy))
    for n in ("cgob", "cgb"):
        p = bo.port(n)
        R(top, tech.MET2, p.x1 - 0.2, p.y0, x_e, p.y1)
        labels.append((n, tech.MET2, x_e - 0.2, p.cy))

    # ================================================================ channel A
    x_vert = {}                                    # side verticals beside kg_lshift (met3)
    for s, d in SIDES:
        edge = x_w if s == "a" else x_e
        # the side verticals beside kg_lshift (g3 nearest, then xc, x), 1.1 um clear of its
        # outline and PV apart: they run side by side for the height of kg_lshift
        xl = ls.x0 if s == "a" else ls.x0 + ls.w
        x_g3v = M.snap(xl + d * 1.1)
        x_xcv = M.snap(x_g3v + d * PV)
        x_xv = M.snap(x_xcv + d * PV)
        x_vert[s] = (x_xcv, x_xv, x_g3v)
        # vip (vin): lshift line up to track 0, out to the side edge
        vn = "vip" if s == "a" else "vin"
        p = ls.port(f"vip{s}")
        vwire(top, tech.MET2, p.cx, p.y1 - 0.3, tA[0] + W2 / 2, p.x1 - p.x0)
        hwire(top, tech.MET2, tA[0], edge, p.cx, W2)
        labels.append((vn, tech.MET2, edge - d * 0.2, tA[0]))
        # d: lshift line up to track 1, one jog onto kg_boost's d stub
        p, q = ls.port(f"d{s}"), bo.port(f"d{s}")
        vwire(top, tech.MET2, p.cx, p.y1 - 0.3, tA[1] + W2 / 2, p.x1 - p.x0)
        hwire(top, tech.MET2, tA[1], p.cx, q.cx, W2, ext=W2 / 2)
        vwire(top, tech.MET3, q.cx, tA[1], q.y0 + 0.3, q.x1 - q.x0, ext=0.0)
        M.via_at(top, 2, q.cx, tA[1], "h", "v")
        # n3: kg_boost's stub down to track 2, out to the side edge
        q = bo.port(f"n3{s}")
        vwire(top, tech.MET3, q.cx, tA[2], q.y0 + 0.3, q.x1 - q.x0)
        M.via_at(top, 2, q.cx, tA[2], "h", "v")
        hwire(top, tech.MET2, tA[2], edge, q.cx, W2)
        labels.append((f"n3{s}", tech.MET2, edge - d * 0.2, tA[2]))
        # g3: from its side vertical (up from channel B) out to the side edge, beside n3
        M.via_at(top, 2, x_g3v, tA[3], "h", "v")
        hwire(top, tech.MET2, tA[3], edge, x_g3v, W2)
        labels.append((f"g3{s}", tech.MET2, edge - d * 0.2, tA[3]))
        # xc, x: kg_boost's stubs down to tracks 4, 5, out to their side verticals
        for n, t, xv in ((f"xc{s}", tA[4], x_xcv), (f"x{s}", tA[5], x_xv)):
            q = bo.port(n)
            vwire(top, tech.MET3, q.cx, t, q.y0 + 0.3, q.x1 - q.x0)
            M.via_at(top, 2, q.cx, t, "h", "v")
            hwire(top, tech.MET2, t, xv, q.cx, W2)
            M.via_at(top, 2, xv, t, "h", "v")
        # A: lshift line up to track 6, out to its lane beside kg_boost, up the lane on met3 to
        # the fan-in track of the string end's line, along it onto that line
        p = ls.port(f"A{s}")
        _, xd, _ = dg.port(f"A{s}")
        xa = lane[s]["A"]
        ya = tF[track_of[s][0]]
        vwire(top, tech.MET2, p.cx, p.y1 - 0.3, tA[6] + W2 / 2, p.x1 - p.x0)
        hwire(top, tech.MET2, tA[6], xa, p.cx, W2, ext=W2 / 2)
        M.via_at(top, 2, xa, tA[6], "h", "v")
        vwire(top, tech.MET3, xa, tA[6], ya, W3)
        hwire(top, tech.MET3, ya, xa, xd, W3T, ext=W3 / 2)
        # OUT: kg_boost's stub down to the met4 track
        on = "OUTP" if s == "a" else "OUTN"
        q = bo.port(on)
        vwire(top, tech.MET3, q.cx, m4A, q.y0 + 0.3, q.x1 - q.x0, ext=0.0)
        M.via_at(top, 3, q.cx, m4A, "v", "h")

    # ================================================================ channel B
    for s, d in SIDES:
        x_xcv, x_xv, x_g3v = x_vert[s]
        for n, t, xv, upto in ((f"xc{s}", cB[0], x_xcv, tA[4]), (f"x{s}", cB[1], x_xv, tA[5]),
                               (f"g3{s}", cB[2], x_g3v, tA[3])):
            q = mi.port(n)
            vwire(top, tech.MET3, q.cx, q.y1 - 0.3, t, q.x1 - q.x0)     # the mirror's vertical up
            M.via_at(top, 2, q.cx, t, "h", "v")
            hwire(top, tech.MET2, t, xv, q.cx, W2)
            M.via_at(top, 2, xv, t, "h", "v")
            vwire(top, tech.MET3, xv, t, upto, W3)                     # up beside kg_lshift
    # vg1: the lshift's line (on the axis) down to its track, west to the edge
    p = ls.port("vg1")
    vwire(top, tech.MET2, p.cx, cB[3] - W2 / 2, p.y0 + 0.3, p.x1 - p.x0)
    hwire(top, tech.MET2, cB[3], x_w, p.x1, W2)
    labels.append(("vg1", tech.MET2, x_w + 0.2, cB[3]))

    # ================================================================ OUTP, OUTN (met4)
    # kg_boost has OUTP on side a (west) and kg_degen's OUTP load ends in its west column: each
    # output runs on met4 from kg_boost's stub out along the channel-A track to its side lane,
    # up the lane beside kg_boost and the switch to the top fan-in track, and in to its load's
    # riser at kg_degen's south edge (met2, via2 and via3 stacked). Labelled on the side edge.
    y_out = tF[7]
    for on, s in (("OUTP", "a"), ("OUTN", "b")):
        q = bo.port(on)
        xo = lane[s]["out"]
        hwire(top, tech.MET4, m4A, q.cx, xo, W4, ext=W4 / 2)
        vwire(top, tech.MET4, xo, m4A, y_out, W4, ext=W4 / 2)
        _, xr, _ = dg.port(on)
        hwire(top, tech.MET4, y_out, xo, xr, W4, ext=W4 / 2)
        # the load's riser (0.9 um met2) on down past kg_degen's south edge
        R(top, tech.MET2, xr - 0.45, y_out - 0.3, xr + 0.45, dg.y0 + 0.3)
        M.via_at(top, 2, xr, y_out, "v", "h")
        R(top, tech.MET3, xr - 0.3, y_out - 0.3, xr + 0.3, y_out + 0.3)
        M.via_at(top, 3, xr, y_out, "v", "h")
        labels.append((on, tech.MET4, xo, M.snap((m4A + y_out) / 2)))

    # ================================================================ VDD
    rail = ls.port("VDD")                              # kg_lshift's rail (met3)
    bar = placed_shape(dg, dg_c, tech.MET3, dg_p["VDD"][1], dg_p["VDD"][2])   # kg_degen's bar
    for s, d in SIDES:
        xt = lane[s]["vdd"]
        vwire(top, tech.MET3, xt, rail.y0, bar.y1, W_VDD)
        # kg_degen's VDD bar (met3, along its south edge), extended over the trunk to the side
        # edge (the VDD port on the west)
        if s == "a":
            R(top, tech.MET3, x_w, bar.y0, bar.x0 + 0.5, bar.y1)
        else:
            R(top, tech.MET3, bar.x1 - 0.5, bar.y0, x_e, bar.y1)
        # kg_lshift's rail: met4 from the trunk, via3 at both ends
        xr = rail.x0 + 0.4 if s == "a" else rail.x1 - 0.4
        hwire(top, tech.MET4, rail.cy, xt, xr, 0.6, ext=0.3)
        M.vias(top, 3, xt - 0.5, rail.cy - 0.3, xt + 0.5, rail.cy + 0.3, "v", "h")
        M.vias(top, 3, xr - 0.3, rail.y0, xr + 0.3, rail.y1, "h", "h")
        # kg_boost's side strap (met1, the n-tap strips' join): met2 from the trunk, via1
        vdd = bo_p["VDD"]
        xs_blk = vdd.x0 + 0.15 if s == "a" else 2 * ax_bo - (vdd.x0 + 0.15)
        strap = placed_shape(bo, bo_c, tech.MET1, xs_blk, BOOST_VDD_Y)
        ys = bo.y(BOOST_VDD_Y)
        hwire(top, tech.MET2, ys, xt, strap.cx, W2, ext=0.2)
        M.via_at(top, 2, xt, ys, "h", "v")
        M.via_at(top, 1, strap.cx, ys, "v", "h")
    labels.append(("VDD", tech.MET3, x_w + 0.2, bar.cy))

    # ================================================================ VSS (met1 on the axis)
    # each block's met1 across the axis: (lowest y, highest y) in core coordinates; a strap
    # joins the top of one block's to the bottom of the next one's
    column = [mi, ls, bo, sw, dg]
    cells = [mi_c, ls_c, bo_c, sw_c, dg_c]
    axes = [ax_mi, ax_ls, ax_bo, ax_sw, ax_dg]
    ext = []
    for pl, c, a in zip(column, cells, axes):
        lo, hi = met1_on_line(c, a)
        ya, yb = pl.y(lo), pl.y(hi)
        ext.append((min(ya, yb), max(ya, yb)))
    for (_, hi), (lo, _) in zip(ext[:-1], ext[1:]):
        vwire(top, tech.MET1, 0.0, hi - 0.15, lo + 0.15, W_VSS)
    vss = mi.port("VSS")
    labels.append(("VSS", tech.MET1, 0.0, vss.cy))

    for n, layer, x, yy in labels:
        M.label(top, n, layer, x, yy)
    return top, (x_w, x_e)


def move_to_origin(cell):
    """Move the top cell's own shapes, references and labels so that its bounding box starts
    at (0, 0); returns the shift."""
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -M.snap(x0), -M.snap(y0)
    for p in cell.polygons:
        p.translate(dx, dy)
    for r in cell.references:
        r.origin = (M.snap(r.origin[0] + dx), M.snap(r.origin[1] + dy))
    for lb in cell.labels:
        lb.origin = (M.snap(lb.origin[0] + dx), M.snap(lb.origin[1] + dy))
    return dx, dy


def main():
    ap = argparse.ArgumentParser(description="write kg_core's GDS")
    ap.add_argument("-o", "--out", default="build/layout/kg_core.gds")
    a = ap.parse_args()
    top, _ = kg_core()
    move_to_origin(top)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(a.out, timestamp=datetime.datetime(2026, 1, 1))   # the same bytes each run
    (x0, y0), (x1, y1) = top.bounding_box()
    w, h = x1 - x0, y1 - y0
    print(f"wrote {a.out}: kg_core {w:.3f} x {h:.3f} um = {w * h:.0f} um2")
    for lb in sorted(top.labels, key=lambda lb: PORTS.index(lb.text)):
        x, y = lb.origin
        edge = ("west" if abs(x - x0) < 0.5 else "east" if abs(x - x1) < 0.5 else
                "north" if abs(y - y1) < 0.5 else "south" if abs(y - y0) < 0.5 else "inside")
        print(f"  {lb.text:5s} layer {lb.layer}  ({x:8.3f}, {y:8.3f})  {edge}")
    missing = set(PORTS) - {lb.text for lb in top.labels}
    if missing:
        raise SystemExit(f"ports without a label: {sorted(missing)}")


if __name__ == "__main__":
    main()
