"""MOS primitives of the drawn core: finger rows, single devices, taps, vias and labels.

Every device is drawn with its gates vertical (L along x, W along y) and its source/drain
stripes between them; the stripes carry licon, li1, mcon and met1 over the whole finger. Gates
are joined by a poly bar beyond the diffusion (top, bottom or both), contacted to li1 and met1.

Layers and spacings follow what Magic's device procedures in the kit draw
(sky130::sky130_fd_pr__nfet_01v8_draw, ..._nfet_01v8_lvt_draw, ..._pfet_01v8_draw,
..._pfet_01v8_lvt_draw, ..._nfet_03v3_nvt_draw, run in a scratch folder):
  nfet_01v8      diff, poly, nsdm; p-tap (psdm)
  nfet_01v8_lvt  + lvtn around the gates
  pfet_01v8      diff, poly, psdm in nwell; n-tap (nsdm); no implant of its own (hvtp would
                 make it a pfet_01v8_hvt)
  pfet_01v8_lvt  + lvtn around the gates
  nfet_03v3_nvt  thick oxide (hvi over device and its taps), hvntm around the diffusion,
                 lvtn around the gates and the native marker (81/60) around the gates
Rule values are from the kit's KLayout deck (libs.tech/klayout/drc/sky130A.lydrc); a value
that comes from Magic's rules (libs.tech/magic/sky130A.tech) or its generator says so.

Units are um; every coordinate is snapped to the 5 nm manufacturing grid (x.1b).
"""

import math

import gdstk

try:
    from . import tech
except ImportError:  # run as a script from layout/
    import tech

GRID = 0.005

# ---- rule values -------------------------------------------------------------------------
DIFF_TAP_SPACE = 0.27     # difftap.3: diff/tap spacing
MV_DIFF_SPACE = 0.30      # hvdifftap.15a: diff spacing inside hvi
MV_NDIFF_PTAP = 0.38      # hvdifftap.15b is 0.37 (n+ to p+ inside hvi); Magic's nvt generator uses 0.38
MV_DIFF_W = 0.29          # hvdifftap.14: diff width inside hvi
SD_W = 0.29               # poly.7 (s/d >= 0.25) and licon 0.17 + 2 x 0.06 (licon.11 is 0.055)
LICON = 0.17              # licon.1
LICON_SPACE = 0.17        # licon.2
LICON_DIFF_END = 0.06     # licon.5 is 0.04; 0.06 keeps li1 ends 0.17 from the gate bar's li1 (li.3)
LICON_TAP_ALONG = 0.12    # licon.7: tap enclosure of licon on one pair of opposite edges
POLY_LICON_ENC = 0.05     # licon.8
POLY_LICON_ENC2 = 0.08    # licon.8a: on two opposite edges
NPC_LICON_ENC = 0.10      # licon.15
GATE_PC_N = 0.275         # diff edge to poly licon centre: licon.14 (0.19) + licon/2; npc.4 (0.09) met
PLICON_PTAP = 0.235       # poly licon to p+ diff or tap: Magic's licon.9 + psdm.5a
GATE_PC_P = 0.32          # the same for p-diff: Magic's licon.9 + psdm.5a (0.235 to p-diff)
POLY_SPACE = 0.21         # poly.2
POLY_ENDCAP = 0.13        # poly.8
POLY_TAP = 0.055          # poly.5
GATE_TAP = 0.30           # poly.6
LI_W = 0.17               # li.1
LI_SPACE = 0.17           # li.3
LI_LICON_ENC = 0.08       # li.5 (two opposite edges)
MCON = 0.17               # ct.1
MCON_SPACE = 0.19         # ct.2
M1_MCON_ENC = 0.03        # m1.4
M1_MCON_ENC2 = 0.06       # m1.5 (two opposite edges)
M1_W = 0.14               # m1.1
M1_SPACE = 0.14           # m1.2
VIA1 = 0.15               # via.1a
VIA1_SPACE = 0.17         # via.2
M1_VIA1_ENC = 0.055       # via.4a
M1_VIA1_ENC2 = 0.085      # via1.5a (two opposite edges)
M2_VIA1_ENC = 0.055       # m2.4
M2_VIA1_ENC2 = 0.085      # m2.5 (two opposite edges)
M2_W = 0.14               # m2.1
M2_SPACE = 0.14           # m2.2
VIA2 = 0.20               # via2.1a
VIA2_SPACE = 0.20         # via2.2
M2_VIA2_ENC = 0.04        # via2.4
M2_VIA2_ENC2 = 0.085      # via2.5 (two opposite edges)
M3_VIA2_ENC = 0.065       # m3.4
M3_VIA2_ENC2 = 0.085      # m3.5 (two opposite edges)
M3_W = 0.30               # m3.1
M3_SPACE = 0.30           # m3.2
VIA3 = 0.20               # via3.1a
VIA3_SPACE = 0.20         # via3.2
M3_VIA3_ENC = 0.06        # via3.4
M3_VIA3_ENC2 = 0.09       # via3.5 (two opposite edges)
M4_VIA3_ENC = 0.065       # m4.3
M4_VIA3_ENC2 = 0.085      # m4.5 (two opposite edges)
IMP_ENC = 0.125           # n/psdm.5a, 5b: implant enclosure of diff and tap
IMP_MIN = 0.38            # nsdm.1, psdm.1 width; n/psdm.1 spacing
NWELL_ENC = 0.18          # difftap.8 (p-diff), difftap.10 (n-tap)
NWELL_NDIFF = 0.34        # difftap.9
NWELL_PTAP = 0.13         # difftap.11
NWELL_W = 0.84            # nwell.1
NWELL_SPACE = 1.27        # nwell.2a
LVTN_ENC = 0.18           # lvtn.4b: lvtn enclosure of the gate
HVI_ENC = 0.185           # hvdifftap.22 is 0.18; Magic's nvt generator draws 0.185
HVNTM_ENC = 0.185         # hvntm.3
LVID_ENC = 0.10           # native marker around the gate, as Magic's generator writes it (no deck rule)
TAP_W = 0.29              # tap strips: licon 0.17 + 2 x 0.06 across, li1 and met1 the same width

# flavours: implants and markers
KINDS = {
    "nfet_01v8":     dict(p=False, lvt=False, mv=False, native=False),
    "nfet_01v8_lvt": dict(p=False, lvt=True,  mv=False, native=False),
    "pfet_01v8":     dict(p=True,  lvt=False, mv=False, native=False),
    "pfet_01v8_lvt": dict(p=True,  lvt=True,  mv=False, native=False),
    "nfet_03v3_nvt": dict(p=False, lvt=True,  mv=True,  native=True),
}
# shortest L: the kit's model bins (libs.ref/sky130_fd_pr/spice/*__tt.pm3.spice); thick oxide
# hvpoly.13 (0.5)
LMIN = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35,
        "nfet_03v3_nvt": 0.5}


# ---- geometry helpers ----------------------------------------------------------------------
def snap(v):
    """Nearest point of the 5 nm grid."""
    return round(round(v / GRID) * GRID, 4)


def snap_up(v):
    return round(math.ceil(v / GRID - 1e-6) * GRID, 4)


class Rect:
    """An axis-parallel rectangle on one layer (a terminal or a wire)."""

    def __init__(self, layer, x0, y0, x1, y1):
        self.layer = layer
        self.x0, self.y0 = min(x0, x1), min(y0, y1)
        self.x1, self.y1 = max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Rect({self.layer}, {self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


def rect(cell, layer, x0, y0, x1, y1):
    """Draw a rectangle (snapped to the grid) and return it."""
    r = Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=layer[0], datatype=layer[1]))
    return r


def ring(cell, layer, x0, y0, x1, y1, w):
    """A closed ring of width w whose outer edge is the box (x0, y0, x1, y1)."""
    outer = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)))
    inner = gdstk.rectangle((snap(x0 + w), snap(y0 + w)), (snap(x1 - w), snap(y1 - w)))
    for p in gdstk.boolean(outer, inner, "not", layer=layer[0], datatype=layer[1]):
        cell.add(p)


def cut_row(cell, layer, size, space, x0, x1, y0, y1):
    """Fill the span (x0..x1, y0..y1) with as many square cuts as fit, centred; return them."""
    pitch = size + space
    nx = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1)
    ny = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1)
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for a {size} um cut on {layer} in {x1 - x0:.3f} x {y1 - y0:.3f}")
    sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    cuts = []
    for i in range(nx):
        for j in range(ny):
            cuts.append(rect(cell, layer, sx + i * pitch, sy + j * pitch,
                             sx + i * pitch + size, sy + j * pitch + size))
    return cuts


# via level: (cut layer, size, space, (lower metal, enclosure, enclosure on two opposite
# edges), (upper metal, ...)): via.1a via.2 via.4a via1.5a m2.4 m2.5 | via2.1a via2.2 via2.4
# via2.5 m3.4 m3.5 | via3.1a via3.2 via3.4 via3.5 m4.3 m4.5
VIAS = {1: (tech.VIA1, VIA1, VIA1_SPACE, (tech.MET1, M1_VIA1_ENC, M1_VIA1_ENC2),
            (tech.MET2, M2_VIA1_ENC, M2_VIA1_ENC2)),
        2: (tech.VIA2, VIA2, VIA2_SPACE, (tech.MET2, M2_VIA2_ENC, M2_VIA2_ENC2),
            (tech.MET3, M3_VIA2_ENC, M3_VIA2_ENC2)),
        3: (tech.VIA3, VIA3, VIA3_SPACE, (tech.MET3, M3_VIA3_ENC, M3_VIA3_ENC2),
            (tech.MET4, M4_VIA3_ENC, M4_VIA3_ENC2))}


def vias(cell, level, x0, y0, x1, y1, lo_dir="v", hi_dir="h"):
    """As many cuts of via `level` (1: met1-met2, 2: met2-met3, 3: met3-met4) as fit in the box
    (x0, y0, x1, y1) less the larger enclosure, centred, with a pad on each metal around them:
    the plain enclosure across the wire and the two-edge one at its ends, along the wire's
    direction ("h" or "v") on that metal. Returns the cuts."""
    layer, size, space, lo, hi = VIAS[level]
    e = max(lo[1], hi[1])
    cuts = cut_row(cell, layer, size, space, x0 + e, x1 - e, y0 + e, y1 - e)
    _pad(cell, cuts, *lo, lo_dir)
    _pad(cell, cuts, *hi, hi_dir)
    return cuts


def via_at(cell, level, x, y, lo_dir="v", hi_dir="h"):
    """One cut of via `level` centred on (x, y), with its two pads (as vias())."""
    layer, size, _, lo, hi = VIAS[level]
    c = rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return (_pad(cell, [c], *lo, lo_dir), _pad(cell, [c], *hi, hi_dir))


def _pad(cell, cuts, layer, enc, enc2, direction):
    """One pad over a group of cuts: enc across the wire, enc2 at its two ends."""
    x0 = min(c.x0 for c in cuts)
    y0 = min(c.y0 for c in cuts)
    x1 = max(c.x1 for c in cuts)
    y1 = max(c.y1 for c in cuts)
    ex, ey = (enc2, enc) if direction == "h" else (enc, enc2)
    return rect(cell, layer, x0 - ex, y0 - ey, x1 + ex, y1 + ey)


def label(cell, text, layer, x, y):
    """A port label: text on the metal's label purpose (x/5) and a small pin shape (x/16)."""
    lab = {tech.LI1: tech.LI1_LABEL, tech.MET1: tech.MET1_LABEL, tech.MET2: tech.MET2_LABEL,
           tech.MET3: tech.MET3_LABEL, tech.MET4: tech.MET4_LABEL}[layer]
    pin = {tech.LI1: tech.LI1_PIN, tech.MET1: tech.MET1_PIN, tech.MET2: tech.MET2_PIN,
           tech.MET3: tech.MET3_PIN, tech.MET4: tech.MET4_PIN}[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lab[0], texttype=lab[1]))
    cell.add(gdstk.rectangle((snap(x) - 0.005, snap(y) - 0.005), (snap(x) + 0.005, snap(y) + 0.005),
                             layer=pin[0], datatype=pin[1]))


def to_origin(cell, ports):
    """Move a flat block so that its bounding box's lower left corner is (0, 0); the port
    rectangles move with it."""
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for p in cell.polygons:
        p.translate(dx, dy)
    for lb in cell.labels:
        lb.origin = (snap(lb.origin[0] + dx), snap(lb.origin[1] + dy))
    return {n: r.moved(dx, dy) for n, r in ports.items()}


def write_block(cell, ports, out, extra=(), width=4):
    """Write one block's GDS to out (its folder made) and return the lines that describe it:
    its size and box, the extra lines, and each port's layer and rectangle."""
    import os
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    lines = [f"{cell.name} {x1 - x0:.3f} x {y1 - y0:.3f} um, box ({x0:.3f}, {y0:.3f}) ({x1:.3f}, {y1:.3f})"]
    lines += list(extra)
    for n, p in ports.items():
        lines.append(f"  {n:{width}s} {p.layer} ({p.x0:.3f}, {p.y0:.3f}) ({p.x1:.3f}, {p.y1:.3f})")
    return lines


def bbox(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


# ---- taps ------------------------------------------------------------------------------------
def tap_strip(cell, x0, y0, x1, y1, ptype=True, metal=True, implant=True, cut_inset=0.0):
    """A p-tap (ptype, substrate/VSS) or n-tap (n-well) strip with licon, li1 and met1 along it;
    cut_inset keeps its contacts that far from its ends (where it joins a ring's contacts).
    Returns the met1 (or li1) rectangle."""
    rect(cell, tech.TAP, x0, y0, x1, y1)
    if implant:
        rect(cell, tech.PSDM if ptype else tech.NSDM,
             x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
    horiz = (x1 - x0) >= (y1 - y0)
    full = (x0, y0, x1, y1)
    e = cut_inset
    if horiz:
        x0, x1 = x0 + e, x1 - e
    else:
        y0, y1 = y0 + e, y1 - e
    if horiz:
        cut_row(cell, tech.LICON, LICON, LICON_SPACE, x0 + LICON_TAP_ALONG, x1 - LICON_TAP_ALONG,
                y0 + (y1 - y0 - LICON) / 2, y0 + (y1 - y0 + LICON) / 2)
    else:
        cut_row(cell, tech.LICON, LICON, LICON_SPACE, x0 + (x1 - x0 - LICON) / 2,
                x0 + (x1 - x0 + LICON) / 2, y0 + LICON_TAP_ALONG, y1 - LICON_TAP_ALONG)
    r = rect(cell, tech.LI1, *full)
    if metal:
        if horiz:
            cut_row(cell, tech.MCON, MCON, MCON_SPACE, x0 + M1_MCON_ENC2, x1 - M1_MCON_ENC2,
                    y0 + (y1 - y0 - MCON) / 2, y0 + (y1 - y0 + MCON) / 2)
        else:
            cut_row(cell, tech.MCON, MCON, MCON_SPACE, x0 + (x1 - x0 - MCON) / 2,
                    x0 + (x1 - x0 + MCON) / 2, y0 + M1_MCON_ENC2, y1 - M1_MCON_ENC2)
        r = rect(cell, tech.MET1, *full)
    return r


def tap_ring(cell, x0, y0, x1, y1, ptype=True, metal=True, w=TAP_W):
    """A closed tap ring whose inner edge is the box (x0, y0, x1, y1); returns the four met1
    (or li1) sides as rectangles (south, north, west, east)."""
    ox0, oy0, ox1, oy1 = x0 - w, y0 - w, x1 + w, y1 + w
    lay = [tech.TAP, tech.LI1] + ([tech.MET1] if metal else [])
    for L in lay:
        ring(cell, L, ox0, oy0, ox1, oy1, w)
    ring(cell, tech.PSDM if ptype else tech.NSDM, ox0 - IMP_ENC, oy0 - IMP_ENC, ox1 + IMP_ENC,
         oy1 + IMP_ENC, w + 2 * IMP_ENC)
    c = (w - LICON) / 2
    # south and north sides run the full width; west and east sides between them
    for (ya, yb) in ((oy0, y0), (y1, oy1)):
        cut_row(cell, tech.LICON, LICON, LICON_SPACE, ox0 + LICON_TAP_ALONG, ox1 - LICON_TAP_ALONG,
                ya + c, yb - c)
    for (xa, xb) in ((ox0, x0), (x1, ox1)):
        cut_row(cell, tech.LICON, LICON, LICON_SPACE, xa + c, xb - c, y0 + LICON_SPACE - c,
                y1 - LICON_SPACE + c)
    m = (w - MCON) / 2
    if metal:
        for (ya, yb) in ((oy0, y0), (y1, oy1)):
            cut_row(cell, tech.MCON, MCON, MCON_SPACE, ox0 + M1_MCON_ENC2, ox1 - M1_MCON_ENC2,
                    ya + m, yb - m)
        for (xa, xb) in ((ox0, x0), (x1, ox1)):
            cut_row(cell, tech.MCON, MCON, MCON_SPACE, xa + m, xb - m, y0 + MCON_SPACE - m,
                    y1 - MCON_SPACE + m)
    L = tech.MET1 if metal else tech.LI1
    return [Rect(L, ox0, oy0, ox1, y0), Rect(L, ox0, y1, ox1, oy1),
            Rect(L, ox0, oy0, x0, oy1), Rect(L, x1, oy0, ox1, oy1)]


# ---- finger rows -----------------------------------------------------------------------------
class Row:
    """A drawn row of fingers: its diffusion box, the met1 stripe of every s/d stripe (by index),
    the met1 gate bars (by net), and the nets of stripes and gates."""

    def __init__(self):
        self.diff = None
        self.stripes = []       # Rect on met1, one for each s/d stripe, left to right
        self.stripe_net = []
        self.gates = []         # (x0, x1) of every gate, left to right
        self.gate_net = []
        self.bars = {}          # gate net -> list of met1 bar Rects
        self.extent = None      # (x0, y0, x1, y1) of everything drawn (poly bars included)
        self.kind = None
        self.wf = None
        self.l = None


def gate_pc(kind):
    return GATE_PC_P if KINDS[kind]["p"] else GATE_PC_N


def row_margin(kind, side_has_bar):
    """Distance from the diffusion's top (or bottom) edge to the outer edge of what the row
    draws there (poly bar and its li1/met1), and to the nearest tap's inner edge."""
    pc = gate_pc(kind)
    if side_has_bar:
        drawn = pc + LICON / 2 + POLY_LICON_ENC2                      # poly bar edge
        tap = max(pc + LICON / 2 + POLY_LICON_ENC2 + POLY_TAP,         # poly.5
                  pc + 0.13 + M1_SPACE,                                # met1 bar (0.26) to met1 tap (m1.2)
                  pc + LICON / 2 + LI_SPACE,                           # li1 bar to li1 tap (li.3)
                  pc + LICON / 2 + PLICON_PTAP,                        # poly licon to p-tap
                  GATE_TAP)
    else:
        drawn = POLY_ENDCAP
        tap = max(POLY_ENDCAP + POLY_TAP, GATE_TAP)
    mv = KINDS[kind]["mv"]
    tap = max(tap, MV_NDIFF_PTAP if mv else DIFF_TAP_SPACE)
    return snap_up(drawn), snap_up(tap)


def finger_row(cell, kind, wf, l, gate_nets, stripe_nets, x=0.0, y=0.0, bars="top",
               sd_w=SD_W, implants=True):
    """Draw one diffusion with len(gate_nets) fingers of width wf and length l.

    gate_nets[i] is the net of finger i; stripe_nets[j] (len = fingers + 1) the net of s/d
    stripe j. Consecutive fingers of one gate net share a poly bar (and its li1/met1 bar).
    bars: "top", "bottom" or "both". The diffusion's lower left corner is at (x, y).
    Implants (nsdm/psdm, lvtn, hvntm, native marker) are drawn over this row; the well, hvi and
    taps are the caller's (see mos()).
    """
    k = KINDS[kind]
    nf = len(gate_nets)
    assert len(stripe_nets) == nf + 1
    wf, l = snap(wf), snap(l)
    if l < LMIN[kind] - 1e-9:
        raise ValueError(f"{kind}: L = {l} is under the model's minimum {LMIN[kind]}")
    if wf < (MV_DIFF_W if k["mv"] else 0.42) - 1e-9:
        raise ValueError(f"{kind}: W per finger {wf} is under 0.42 um")
    r = Row()
    r.kind, r.wf, r.l = kind, wf, l
    pitch = sd_w + l
    xd1 = x + nf * l + (nf + 1) * sd_w
    r.diff = rect(cell, tech.DIFF, x, y, xd1, y + wf)
    pc = gate_pc(kind)
    top = bars in ("top", "both")
    bot = bars in ("bottom", "both")
    gy0 = y - (pc + LICON / 2 + POLY_LICON_ENC2 if bot else POLY_ENDCAP)
    gy1 = y + wf + (pc + LICON / 2 + POLY_LICON_ENC2 if top else POLY_ENDCAP)
    # gates
    for i in range(nf):
        gx0 = x + sd_w + i * pitch
        rect(cell, tech.POLY, gx0, gy0, gx0 + l, gy1)
        r.gates.append((snap(gx0), snap(gx0 + l)))
        r.gate_net.append(gate_nets[i])
    # s/d stripes: licon column, li1, mcon column, met1 (0.26 wide: room for via1, via.4a)
    for j in range(nf + 1):
        sx0 = x + j * pitch
        cxm = sx0 + sd_w / 2
        lc = cut_row(cell, tech.LICON, LICON, LICON_SPACE, cxm - LICON / 2, cxm + LICON / 2,
                     y + LICON_DIFF_END, y + wf - LICON_DIFF_END)
        # li1 0.08 past the end contacts (li.5), at least over the whole finger
        rect(cell, tech.LI1, cxm - LI_W / 2, min(y, lc[0].y0 - LI_LICON_ENC), cxm + LI_W / 2,
             max(y + wf, lc[-1].y1 + LI_LICON_ENC))
        cut_row(cell, tech.MCON, MCON, MCON_SPACE, cxm - MCON / 2, cxm + MCON / 2,
                y + M1_MCON_ENC2, y + wf - M1_MCON_ENC2)
        r.stripes.append(rect(cell, tech.MET1, cxm - 0.13, y, cxm + 0.13, y + wf))
        r.stripe_net.append(stripe_nets[j])
    # gate bars: groups of consecutive fingers of one net
    groups = []
    for i in range(nf):
        if groups and groups[-1][0] == gate_nets[i] and groups[-1][2] == i - 1:
            groups[-1][2] = i
        else:
            groups.append([gate_nets[i], i, i])
    sides = ([("top", y + wf + pc)] if top else []) + ([("bot", y - pc)] if bot else [])
    for side, yc in sides:
        npc_x, last_x1 = [], None
        for net, i0, i1 in groups:
            bx0, bx1 = r.gates[i0][0], r.gates[i1][1]
            if bx1 - bx0 < LICON + 2 * POLY_LICON_ENC:     # a lone short gate: widen its head
                grow = (LICON + 2 * POLY_LICON_ENC - (bx1 - bx0)) / 2
                bx0, bx1 = bx0 - grow, bx1 + grow
            if last_x1 is not None and bx0 - last_x1 < POLY_SPACE - 1e-9:   # poly.2
                raise ValueError(f"poly bars {bx0 - last_x1:.3f} um apart: lone fingers of "
                                 f"L = {l} with different gate nets cannot stand side by side")
            last_x1 = bx1
            rect(cell, tech.POLY, bx0, yc - LICON / 2 - POLY_LICON_ENC2, bx1,
                 yc + LICON / 2 + POLY_LICON_ENC2)
            inset = max(POLY_LICON_ENC, min(LI_LICON_ENC, (bx1 - bx0 - LICON) / 2))
            cuts = cut_row(cell, tech.LICON, LICON, LICON_SPACE, bx0 + inset, bx1 - inset,
                           yc - LICON / 2, yc + LICON / 2)
            lx0 = min(c.x0 for c in cuts) - LI_LICON_ENC
            lx1 = max(c.x1 for c in cuts) + LI_LICON_ENC
            rect(cell, tech.LI1, lx0, yc - LI_W / 2, lx1, yc + LI_W / 2)
            npc_x += [min(c.x0 for c in cuts), max(c.x1 for c in cuts)]
            mcuts = cut_row(cell, tech.MCON, MCON, MCON_SPACE, lx0, lx1, yc - MCON / 2,
                            yc + MCON / 2)
            mx0 = min(min(c.x0 for c in mcuts) - M1_MCON_ENC2, lx0)
            mx1 = max(max(c.x1 for c in mcuts) + M1_MCON_ENC2, lx1)
            bar = rect(cell, tech.MET1, mx0, yc - 0.13, mx1, yc + 0.13)
            r.bars.setdefault(net, []).append(bar)
        # one nitride cut over every poly contact of this side (npc.2: merge if closer than 0.27)
        rect(cell, tech.NPC, min(npc_x) - NPC_LICON_ENC, yc - LICON / 2 - NPC_LICON_ENC,
             max(npc_x) + NPC_LICON_ENC, yc + LICON / 2 + NPC_LICON_ENC)
    gx0, gx1 = r.gates[0][0], r.gates[-1][1]
    if implants:
        rect(cell, tech.PSDM if k["p"] else tech.NSDM, x - IMP_ENC, y - IMP_ENC,
             xd1 + IMP_ENC, y + wf + IMP_ENC)
        if k["lvt"]:
            rect(cell, tech.LVTN, gx0 - LVTN_ENC, y - LVTN_ENC, gx1 + LVTN_ENC, y + wf + LVTN_ENC)
        if k["mv"]:
            rect(cell, tech.HVNTM, x - HVNTM_ENC, y - HVNTM_ENC, xd1 + HVNTM_ENC,
                 y + wf + HVNTM_ENC)
        if k["native"]:
            rect(cell, tech.LVID, gx0 - LVID_ENC, y - LVID_ENC, gx1 + LVID_ENC, y + wf + LVID_ENC)
    r.extent = (x, gy0, xd1, gy1)
    return r


def bus(cell, row, net, y0, y1, x0=None, x1=None):
    """A met2 bus across the row from y0 to y1 (over the diffusion), with via1 down to every
    s/d stripe of `net`. Returns the met2 rectangle."""
    xs = [s for s, n in zip(row.stripes, row.stripe_net) if n == net]
    if not xs:
        raise ValueError(f"no stripe of net {net}")
    bx0 = min(s.x0 for s in xs) if x0 is None else x0
    bx1 = max(s.x1 for s in xs) if x1 is None else x1
    for s in xs:
        vias(cell, 1, s.x0, y0, s.x1, y1, "v", "h")
    return rect(cell, tech.MET2, bx0, y0, bx1, y1)


# ---- a single device -------------------------------------------------------------------------
class Device:
    """A drawn device: its cell, terminal rectangles (d, g, s, b; first entry the one to wire
    to), its outline and the row it was drawn from."""

    def __init__(self, cell, terms, box, row):
        self.cell, self.terms, self.box, self.row = cell, terms, box, row

    def __repr__(self):
        return f"Device({self.cell.name}, box={self.box}, terms={self.terms})"


def mos(kind, w, l, nf=1, *, name=None, gate="top", tap="ring", strap=True, sd_first="s",
        tie=None):
    """One device of flavour `kind` (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt,
    nfet_03v3_nvt): nf fingers of W = w/nf and length l.

    gate:  "top", "bottom" or "both": the end(s) where the poly bar joins and contacts the gates.
    tap:   "ring": a closed tap ring (p-tap to the substrate for NMOS; n-tap for PMOS, which then
           sits in its own n-well: tie the ring to VDD, or to a signal such as the source);
           "none": no tap (NMOS: the block's taps; PMOS: the n-well is still drawn, and a block
           must contact it).
    strap: with nf > 1, join drains and sources on met2 over the diffusion (d bus near the top,
           s bus near the bottom); needs W per finger >= 0.66 um.
    sd_first: net of the leftmost stripe ("s" or "d").
    tie:   "s" ties the ring to the source: met1 from the outer source stripe(s) to the ring's
           west/east side (the input pair's PMOS, whose own n-well sits at its source A).

    Returns a Device. Its terms: d, s on met2 (strapped) or met1 stripes, g the met1 gate bar(s),
    b the tap ring's met1 sides (south, north, west, east). The cell's origin is the lower left
    corner of the diffusion.
    """
    if kind.startswith("sky130_fd_pr__"):
        kind = kind[len("sky130_fd_pr__"):]
    k = KINDS[kind]
    wf = snap(w / nf)
    if abs(wf * nf - w) > 1e-6:
        raise ValueError(f"W = {w} does not split into {nf} fingers on the 5 nm grid")
    name = name or (f"{kind}_w{w:g}_l{l:g}_nf{nf}_{gate[0]}{tap[0]}{sd_first}"
                     + (f"_tie{tie}" if tie else "")).replace(".", "p")
    cell = gdstk.Cell(name)
    other = "d" if sd_first == "s" else "s"
    stripe_nets = [sd_first if j % 2 == 0 else other for j in range(nf + 1)]
    row = finger_row(cell, kind, wf, l, ["g"] * nf, stripe_nets, bars=gate)
    x0, y0, x1, y1 = row.diff.x0, row.diff.y0, row.diff.x1, row.diff.y1
    terms = {"d": [], "s": [], "g": list(row.bars.get("g", [])), "b": []}
    if nf > 1 and strap:
        h, e = 0.26, 0.05   # bus height (via1 + 2 x 0.055); inset keeps via pads off the bar
        if wf < 2 * (h + e) + M2_SPACE - 1e-9:
            raise ValueError("strap needs W per finger >= 0.76 um; draw with strap=False")
        terms["d"].append(bus(cell, row, "d", y1 - e - h, y1 - e))
        terms["s"].append(bus(cell, row, "s", y0 + e, y0 + e + h))
    for s, n in zip(row.stripes, row.stripe_net):
        terms[n].append(s)
    top = gate in ("top", "both")
    bot = gate in ("bottom", "both")
    _, mt = row_margin(kind, top)
    _, mb = row_margin(kind, bot)
    ms = MV_NDIFF_PTAP if k["mv"] else DIFF_TAP_SPACE
    ix0, iy0, ix1, iy1 = x0 - ms, y0 - mb, x1 + ms, y1 + mt
    if tap == "ring":
        terms["b"] = tap_ring(cell, ix0, iy0, ix1, iy1, ptype=not k["p"])
        ox0, oy0, ox1, oy1 = ix0 - TAP_W, iy0 - TAP_W, ix1 + TAP_W, iy1 + TAP_W
        if tie:
            ends = [(row.stripes[0], row.stripe_net[0], ix0 - 0.05),
                    (row.stripes[-1], row.stripe_net[-1], ix1 + 0.05)]
            tied = [e for e in ends if e[1] == tie]
            if not tied:
                raise ValueError(f"tie={tie}: no outer stripe of that net")
            for st, _, xr in tied:
                rect(cell, tech.MET1, min(st.x0, xr), st.y0, max(st.x1, xr), st.y1)
    elif tie:
        raise ValueError("tie needs tap='ring'")
    else:
        ox0, oy0, ox1, oy1 = row.extent
    if k["p"]:
        if tap == "ring":
            rect(cell, tech.NWELL, ox0 - NWELL_ENC, oy0 - NWELL_ENC, ox1 + NWELL_ENC,
                 oy1 + NWELL_ENC)
        else:
            rect(cell, tech.NWELL, x0 - NWELL_ENC, y0 - NWELL_ENC, x1 + NWELL_ENC,
                 y1 + NWELL_ENC)
    if k["mv"]:
        rect(cell, tech.HVI, ox0 - HVI_ENC, oy0 - HVI_ENC, ox1 + HVI_ENC, oy1 + HVI_ENC)
    return Device(cell, terms, bbox(cell), row)


# ---- single-device check cells ---------------------------------------------------------------
def device_check_cell(kind, w, l, nf, name, tie=None, gate="top"):
    """A cell holding one device with met2 pads on d, g, s and a met1 label on b (unless the
    ring is tied to the source), for a stand-alone extraction and LVS of the flavour."""
    dev = mos(kind, w, l, nf, name=name + "_dev", gate=gate, tap="ring", tie=tie)
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(dev.cell))
    t = dev.terms
    # gate: via1 on the bar, met2 pad
    g = t["g"][0]
    via_at(top, 1, g.cx, g.cy, "h", "v")
    label(top, "g", tech.MET2, g.cx, g.cy)
    for n in ("d", "s"):
        r = t[n][0]
        if r.layer == tech.MET1:
            via_at(top, 1, r.cx, r.cy, "v", "v")
            label(top, n, tech.MET2, r.cx, r.cy)
        else:
            label(top, n, tech.MET2, r.cx, r.cy)
    if not tie:
        b = t["b"][0]
        label(top, "b", tech.MET1, b.cx, b.cy)
    return top, dev


if __name__ == "__main__":
    import argparse
    import os

    ap = argparse.ArgumentParser(description="write single-device check cells (GDS + SPICE)")
    ap.add_argument("outdir")
    a = ap.parse_args()
    os.makedirs(a.outdir, exist_ok=True)
    # every flavour; fingers and straps; both gate ends; a PMOS ring tied to its source
    cases = [dict(kind="nfet_01v8", w=2.0, l=0.5, nf=2),
             dict(kind="nfet_01v8_lvt", w=30.0, l=4.0, nf=4),
             dict(kind="pfet_01v8", w=4.0, l=1.0, nf=2),
             dict(kind="pfet_01v8_lvt", w=20.0, l=4.0, nf=2),
             dict(kind="nfet_03v3_nvt", w=1.0, l=0.9, nf=1),
             dict(kind="nfet_03v3_nvt", w=4.0, l=0.9, nf=2),
             dict(kind="nfet_01v8", w=0.42, l=0.15, nf=1),
             dict(kind="pfet_01v8_lvt", w=2.4, l=0.35, nf=3),
             dict(kind="pfet_01v8_lvt", w=20.0, l=4.0, nf=4, tie="s"),
             dict(kind="pfet_01v8", w=6.0, l=0.5, nf=3, gate="both"),
             dict(kind="nfet_01v8_lvt", w=8.0, l=1.0, nf=4, gate="bottom")]
    names = []
    for c in cases:
        kind, w, l, nf, tie = c["kind"], c["w"], c["l"], c["nf"], c.get("tie")
        name = f"chk_{kind}_{len(names)}"
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top, dev = device_check_cell(kind, w, l, nf, name, tie=tie, gate=c.get("gate", "top"))
        lib.add(top, *top.dependencies(True))
        lib.write_gds(os.path.join(a.outdir, name + ".gds"))
        ports, b = ("d g s", "s") if tie else ("d g s b", "b")
        with open(os.path.join(a.outdir, name + ".spice"), "w") as f:
            f.write(f"* {kind} W={w} L={l} nf={nf}\n.subckt {name} {ports}\n")
            f.write(f"X0 d g s {b} sky130_fd_pr__{kind} W={w} L={l} nf={nf}\n.ends {name}\n")
        names.append(name)
    print(" ".join(names))
