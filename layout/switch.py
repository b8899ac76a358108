"""kg_switch: the 2 x 8 native selector switches (circuit/kg_switch.spice), drawn.

16 single-finger nfet_03v3_nvt (W = w, L = l) in one row, each in its own diffusion, in one
thick-oxide (hvi) area with one p-tap ring to VSS around the row (the switches' bulk is the
substrate). Left stripe of each switch: its tap T (source side); right stripe: fb (drain side).

    north edge   s0..s7 on met2 (one riser of each gate net runs up to the edge)
                 gate tracks s_c on met3 (join the two gates of code c)
                 fba, fbb buses on met3: fba from the west edge to its last switch, fbb from
                 its first switch to the east edge (labelled at those edges); one track
                 when the order keeps the two sides apart (the default), else two
                 p-tap ring (VSS, met1), the 16 switches
    south edge   the 16 tap ports on met2, one vertical line from each source stripe

The x order of the switches (and so of the tap ports along the south edge) is `order`; the
default is the string's order from Aa to Ab: ta0 .. ta7, tb7 .. tb0, which lets the tap lines
of kg_degen arrive without crossing.
"""

import gdstk

try:
    from . import mos as M
    from . import tech
except ImportError:  # run as a script from layout/
    import mos as M
    import tech

PORTS = ("ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 fba fbb "
         "s0 s1 s2 s3 s4 s5 s6 s7 VSS").split()
STRING_ORDER = [f"ta{c}" for c in range(8)] + [f"tb{c}" for c in range(7, -1, -1)]

KIND = "nfet_03v3_nvt"
RISER_W = 0.28       # met2 risers: via2 0.2 + 2 x 0.04 (via2.4)
TRACK_H = 0.33       # met3 tracks: via2 0.2 + 2 x 0.065 (m3.4)
TRACK_PITCH = 0.70   # met3 0.33 + 0.37 space (m3.2 is 0.3)
VIA_H = 0.26         # via1 landing on a stripe: via1 0.15 + 2 x 0.055 (via.4a)


def kg_switch(w=1.0, l=0.9, order=None, pitch=2.0, labels=True, name="kg_switch"):
    """Draw kg_switch. w, l: each switch's W and L (um); order: the 16 tap names from west to
    east; pitch: x distance between switches; labels=False leaves the port labels out (for a
    parent that labels the nets itself). Returns (cell, ports), ports[name] = Rect of the port
    shape."""
    order = list(order or STRING_ORDER)
    assert sorted(order) == sorted(STRING_ORDER), "order must hold each tap once"
    cell = gdstk.Cell(name)
    diff_len = 2 * M.SD_W + l
    if pitch - diff_len < M.MV_DIFF_SPACE - 1e-9:                  # hvdifftap.15a
        raise ValueError(f"pitch {pitch} leaves the diffusions closer than 0.30 um")
    rows = []
    for k, tap in enumerate(order):
        side, c = tap[1], int(tap[2])
        rows.append((tap, side, c, M.finger_row(
            cell, KIND, w, l, [f"s{c}"], [tap, f"fb{side}"], x=k * pitch, y=0.0,
            bars="top", implants=False)))
    r0, rn = rows[0][3], rows[-1][3]
    dx0, dx1 = r0.diff.x0, rn.diff.x1
    wf = r0.wf
    # row implants, merged across the row (n/psdm.1, lvtn.2, hvntm.2 spacing would forbid
    # separate ones at this pitch): nsdm and hvntm around every diffusion, lvtn around the
    # gates; the native marker around each gate, as Magic's generator draws it
    M.rect(cell, tech.NSDM, dx0 - M.IMP_ENC, -M.IMP_ENC, dx1 + M.IMP_ENC, wf + M.IMP_ENC)
    M.rect(cell, tech.HVNTM, dx0 - M.HVNTM_ENC, -M.HVNTM_ENC, dx1 + M.HVNTM_ENC,
           wf + M.HVNTM_ENC)
    M.rect(cell, tech.LVTN, r0.gates[0][0] - M.LVTN_ENC, -M.LVTN_ENC,
           rn.gates[-1][1] + M.LVTN_ENC, wf + M.LVTN_ENC)
    for *_, r in rows:
        g0, g1 = r.gates[0]
        M.rect(cell, tech.LVID, g0 - M.LVID_ENC, -M.LVID_ENC, g1 + M.LVID_ENC, wf + M.LVID_ENC)
    # p-tap ring to VSS and the thick-oxide area over it
    _, mtop = M.row_margin(KIND, True)
    _, mbot = M.row_margin(KIND, False)
    ix0, iy0 = dx0 - M.MV_NDIFF_PTAP, -mbot
    ix1, iy1 = dx1 + M.MV_NDIFF_PTAP, wf + mtop
    vss = M.tap_ring(cell, ix0, iy0, ix1, iy1, ptype=True)
    ox0, oy0, ox1, oy1 = ix0 - M.TAP_W, iy0 - M.TAP_W, ix1 + M.TAP_W, iy1 + M.TAP_W
    hx0, hy0 = M.snap(ox0 - M.HVI_ENC), M.snap(oy0 - M.HVI_ENC)
    hx1, hy1 = M.snap(ox1 + M.HVI_ENC), M.snap(oy1 + M.HVI_ENC)
    M.rect(cell, tech.HVI, hx0, hy0, hx1, hy1)

    ports = {}
    # tap lines: via1 on each source stripe, met2 down to the south edge
    y_south = hy0
    for tap, side, c, r in rows:
        s = r.stripes[0]
        M.via_at(cell, 1, s.cx, 0.05 + VIA_H / 2, "v", "v")
        ports[tap] = M.rect(cell, tech.MET2, s.cx - RISER_W / 2, y_south, s.cx + RISER_W / 2,
                            0.05 + VIA_H)
    # tracks above the ring: the fb buses (fba from the west edge to its last drain, fbb from
    # its first drain to the east edge: one track when they do not meet), then s0..s7
    xa = [r.stripes[1].cx for _, sd, _, r in rows if sd == "a"]
    xb = [r.stripes[1].cx for _, sd, _, r in rows if sd == "b"]
    fb_span = {"a": (hx0, max(xa) + 0.185), "b": (min(xb) - 0.185, hx1)}
    shared = fb_span["a"][1] + M.M3_SPACE + 0.1 < fb_span["b"][0]
    y_t = M.snap(oy1 + 0.45)
    track_y = {"fba": y_t}
    if not shared:
        y_t = M.snap(y_t + TRACK_PITCH)
    track_y["fbb"] = y_t
    y_t = M.snap(y_t + TRACK_PITCH)
    for n in [f"s{c}" for c in range(8)]:
        track_y[n] = y_t
        y_t = M.snap(y_t + TRACK_PITCH)
    y_north = M.snap(y_t - TRACK_PITCH + TRACK_H / 2 + 0.45)
    # drain risers: via1 near the top of each drain stripe, met2 up to its fb bus, via2
    for tap, side, c, r in rows:
        d = r.stripes[1]
        M.via_at(cell, 1, d.cx, wf - 0.05 - VIA_H / 2, "v", "v")
        yb = track_y[f"fb{side}"]
        M.rect(cell, tech.MET2, d.cx - RISER_W / 2, wf - 0.05 - VIA_H, d.cx + RISER_W / 2,
               yb + TRACK_H / 2)
        M.via_at(cell, 2, d.cx, yb, "v", "h")
    for side, edge in (("a", "w"), ("b", "e")):
        yb = track_y[f"fb{side}"]
        bx0, bx1 = fb_span[side]
        ports[f"fb{side}"] = M.rect(cell, tech.MET3, bx0, yb - TRACK_H / 2, bx1, yb + TRACK_H / 2)
    # gate risers: via1 on each gate bar, met2 up to its gate track (the westmost of each
    # code on to the north edge), via2 to the track
    gx = {}
    for tap, side, c, r in rows:
        bar = r.bars[f"s{c}"][0]
        x = r.gates[0][0] + (r.gates[0][1] - r.gates[0][0]) / 2
        M.via_at(cell, 1, x, bar.cy, "h", "v")
        gx.setdefault(c, []).append(M.snap(x))
    for c, xs in gx.items():
        yt = track_y[f"s{c}"]
        for i, x in enumerate(sorted(xs)):
            top = y_north if i == 0 else yt + TRACK_H / 2
            rr = M.rect(cell, tech.MET2, x - RISER_W / 2, wf + M.GATE_PC_N - 0.13,
                        x + RISER_W / 2, top)
            if i == 0:
                ports[f"s{c}"] = rr
            M.via_at(cell, 2, x, yt, "v", "h")
        M.rect(cell, tech.MET3, min(xs) - 0.185, yt - TRACK_H / 2, max(xs) + 0.185,
               yt + TRACK_H / 2)
    ports["VSS"] = vss[2]   # west side of the ring (met1); the whole ring is VSS

    # labels: taps at the south edge, gates at the north edge, fba west, fbb east, VSS west
    if not labels:   # a subcell of a parent that labels its own nets
        return cell, M.to_origin(cell, ports)
    for tap, *_ in rows:
        p = ports[tap]
        M.label(cell, tap, tech.MET2, p.cx, p.y0 + 0.15)
    for c in range(8):
        p = ports[f"s{c}"]
        M.label(cell, f"s{c}", tech.MET2, p.cx, p.y1 - 0.15)
    M.label(cell, "fba", tech.MET3, ports["fba"].x0 + 0.2, ports["fba"].cy)
    M.label(cell, "fbb", tech.MET3, ports["fbb"].x1 - 0.2, ports["fbb"].cy)
    M.label(cell, "VSS", tech.MET1, ports["VSS"].cx, ports["VSS"].cy)
    return cell, M.to_origin(cell, ports)


if __name__ == "__main__":
    import argparse

    ap = argparse.ArgumentParser(description="write kg_switch's GDS")
    ap.add_argument("-o", "--out", default="build/lay_m/kg_switch.gds")
    ap.add_argument("--w", type=float, default=1.0)
    ap.add_argument("--l", type=float, default=0.9)
    a = ap.parse_args()
    cell, ports = kg_switch(a.w, a.l)
    print("\n".join(M.write_block(cell, {n: ports[n] for n in PORTS}, a.out)))
