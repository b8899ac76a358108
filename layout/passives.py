"""Passive primitives of the kedgegain core, drawn with gdstk on the sky130A layers of tech.py.

    res_unit()        one sky130_fd_pr__res_high_po_1p41 unit, W = 1.41 um, l = UNIT_L of
                      circuit/gen_kg_degen.py (2.41 um), straight
    res_dummy()       the same unit with both heads joined on met1 (tied to VSS by the block)
    res_bar(w, l, n)  sky130_fd_pr__res_high_po_0p35 / _0p69 of body length l in n straight bars
                      in series, joined head to head on met1 (a folded, compact resistor)
    res_bar_dummy()   one such bar with its heads joined on met1 (a dummy, tied to VSS)
    mim_cap(w, l)     sky130_fd_pr__cap_mim_m3_1 of w x l um: met3 bottom plate, capm, met4 top plate
    ptap_strip(...)   p+ substrate tie strip (tap, licon, li1, mcon, met1) drawn into a cell

Every function returns (cell, pins): pins maps a terminal name to (layer, x, y), a point on that
terminal's metal in the cell's own coordinates. Cells are cached by their parameters, so one
name is one drawing. Coordinates are handled in integer nanometres (the 5 nm grid of x.1b) and
written in um.

The resistor unit lies along x: body (66/13) from x = 0 to x = L, y = -W/2 .. W/2; heads of
HEAD poly beyond each end. The layer stack and the head geometry are those that the kit's Magic
procedure sky130::sky130_fd_pr__res_high_po_1p41_draw draws (read in a scratch run, guard 0):
poly 2.08 um past the poly-resistor id at each end, two 0.19 x 2.0 um licon slots a head, li1 and
a 4 x 6 mcon array, met1; rpm, psdm and npc around the poly. Magic's extraction reads the
length of 66/13 as l (its xpc grows 0.08 um back into the body and l = l + 0.16 adds it).

Rule names and values are the kit's KLayout decks' (libs.tech/klayout/drc/sky130A.lydrc; signoff
runs sky130A_mr.drc, whose names and values agree for every rule cited here except the capm
rules, see mim_cap) unless the comment names Magic's sky130A.tech.
"""
import importlib.util
from pathlib import Path

import gdstk

try:
    from . import mos as M  # imported as layout.passives
    from . import tech
except ImportError:  # run as a script from layout/
    import mos as M
    import tech

# The string's netlist generator: the unit's length and the tap table are read from it, so that
# the drawn units are the netlist's (layout/degen.py reads the tap table from GEN too).
_spec = importlib.util.spec_from_file_location(
    "gen_kg_degen", Path(__file__).resolve().parents[1] / "circuit" / "gen_kg_degen.py")
GEN = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(GEN)

# ---------------------------------------------------------------- units and rule values (nm)
NM = 1e-3  # um per nm


def nm(um):
    """A rule of layout/mos.py's table (um) in this file's integer nm."""
    return int(round(um * 1000))


RES_W = 1410      # sky130_fd_pr__res_high_po_1p41: width fixed by the model (Magic: w>1.40 w<1.42)
RES_L = round(GEN.UNIT_L * 1000)   # body length: gen_kg_degen.py UNIT_L (2.41 um, 833 ohm at tt
                                   # with the heads)
if RES_L % 5:
    raise SystemExit(f"gen_kg_degen.UNIT_L = {GEN.UNIT_L} um is off the 5 nm grid (x.1b)")
HEAD = 2080       # poly past the body; Magic "extend xpc/a xhrpoly 2160" = 2.08 drawn + 0.08 grown
SLOT_L = 2000     # licon.1b/c: licon inside a poly resistor is 0.19 x 2.0 um
SLOT_W = 190      # licon.1b/c
SLOT_Y = 260      # slot inner edge from the unit's axis: slots 0.52 apart (licon.2c: 0.51)
LICON_END = 80    # licon.8a: poly encloses licon by 0.08 on one of two opposite edges (at the end)
LI_END = 80       # li.5: li encloses licon by 0.08 on two opposite edges
MCON = nm(M.MCON)             # ct.1
MCON_SP = nm(M.MCON_SPACE)    # ct.2
M1_ENC = nm(M.M1_MCON_ENC)    # m1.4 (0.06 on the ends, m1.5, holds along x: see the head pad below)
RPM_ENC = 200     # rpm.3: rpm encloses the poly resistor by 0.2
PSDM_ENC = 110    # rpm.4: psdm encloses the poly resistor by 0.11
NPC_ENC = 95      # rpm.5: npc encloses the poly resistor by 0.095
RES_SPACE = 480   # poly.9: poly resistor to poly or diff/tap 0.48 (also Magic res_spacing)

VIA1 = nm(M.VIA1)             # via.1a
VIA1_SP = nm(M.VIA1_SPACE)    # via.2
VIA1_M1 = 85      # via.4a 0.055; 0.085 kept on every side so that m1.5-like ends hold too
VIA1_M2 = 85      # m2.4 0.055, m2.5 0.085 on two opposite edges: 0.085 kept all round
VIA2 = nm(M.VIA2)             # via2.1a
VIA2_SP = nm(M.VIA2_SPACE)    # via2.2
VIA2_M2 = 85      # via2.4 0.04, via2.5 0.085 on two opposite edges
VIA2_M3 = 85      # m3.4 0.065, m3.5 0.085 on two opposite edges
VIA3 = nm(M.VIA3)             # via3.1a
VIA3_SP = nm(M.VIA3_SPACE)    # via3.2
M2_W = nm(M.M2_W)             # m2.1
M2_SP = nm(M.M2_SPACE)        # m2.2
M3_W = nm(M.M3_W)             # m3.1
M3_SP = nm(M.M3_SPACE)        # m3.2

LICON = nm(M.LICON)           # licon.1
LICON_SP = nm(M.LICON_SPACE)  # licon.2
TAP_LICON = 120   # licon.7: tap encloses licon by 0.12 on one of two opposite edges
PSDM_TAP = 125    # psd.5a: psdm encloses p+ tap by 0.125 (Magic psd surround)

CAPM_MIN = 1000   # capm.1
CAPM_M3 = 200     # capm.3 0.14 (Magic: "Metal3 must surround MiM cap by 0.14"); 0.2 as Magic draws
CAPM_VIA3 = 200   # Magic "surround mimcc mimcap 80" + via3.4 0.06 = 0.14; 0.2 kept
M4_VIA3 = 65      # m4.3 0.065; m4.5 0.085 on two opposite edges, kept on all by the 0.1 below
M4_CAPM_IN = 100  # met4 top plate stays 0.1 inside capm, over the via3 array


def _um(v):
    return round(v * NM, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle given in nm (any corner order) on layer (layer, datatype)."""
    xa, xb = sorted((x0, x1))
    ya, yb = sorted((y0, y1))
    for v in (xa, xb, ya, yb):
        if v % 5:
            raise ValueError(f"off the 5 nm grid (x.1b): {v} nm on {layer}")
    cell.add(gdstk.rectangle((_um(xa), _um(ya)), (_um(xb), _um(yb)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, text, layer_label, layer_pin, x0, y0, x1, y1):
    """A port: a pin rectangle on the metal's pin layer and its text at the centre."""
    rect(cell, layer_pin, x0, y0, x1, y1)
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    cx -= cx % 5
    cy -= cy % 5
    cell.add(gdstk.Label(text, (_um(cx), _um(cy)), layer=layer_label[0], texttype=layer_label[1]))
    return (cx, cy)


def cut_array(cell, layer, x0, y0, x1, y1, size, space, enc):
    """Square cuts of size nm, space nm apart, centred in the box (x0..x1, y0..y1) shrunk by
    enc on every side. Returns the number of cuts; at least one must fit."""
    pitch = size + space
    nx = (x1 - x0 - 2 * enc + space) // pitch
    ny = (y1 - y0 - 2 * enc + space) // pitch
    if nx < 1 or ny < 1:
        raise ValueError(f"no {layer} cut fits in {(x0, y0, x1, y1)}")
    wx = nx * pitch - space
    wy = ny * pitch - space
    sx = x0 + (x1 - x0 - wx) // 2
    sy = y0 + (y1 - y0 - wy) // 2
    sx -= sx % 5
    sy -= sy % 5
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, sx + i * pitch, sy + j * pitch,
                 sx + i * pitch + size, sy + j * pitch + size)
    return nx * ny


_cache = {}


def _cached(key, build):
    if key not in _cache:
        _cache[key] = build()
    return _cache[key]


# ------------------------------------------------------------------------ resistor unit
# Head pad (met1) and the two via1 tracks across it, measured as u = nm from the poly's outer
# end towards the body (the left head; the right head is the mirror image). The block runs
# met2 straps along x-tracks O (outer) and I (inner) of a head column.
PAD_U = (30, HEAD + 55)          # met1 over the head, as Magic draws (0.03 .. body + 0.055)
TRACK_O = (50, 950)              # met2 track O: 0.9 um wide
TRACK_I = (1190, 2090)           # met2 track I: 0.9 um wide, 0.24 from O (m2.2 0.14)
PAD_Y = 655                      # met1 pad half-height (li1 705 - m1 0.05)
POLY_X0 = -HEAD                  # poly's left end in unit coordinates
POLY_X1 = RES_L + HEAD           # poly's right end
UNIT_LEN = POLY_X1 - POLY_X0     # 6.57 um of poly a unit (2.41 body, 2 x 2.08 head)


def head_x(side, u):
    """Unit x (nm) of a point u nm into the head from the poly end; side 'l' or 'r'."""
    return POLY_X0 + u if side == "l" else POLY_X1 - u


def track_x(side, track):
    """(x0, x1) in unit coordinates of via1 track 'O' or 'I' on head side 'l' or 'r'."""
    u0, u1 = TRACK_O if track == "O" else TRACK_I
    a, b = head_x(side, u0), head_x(side, u1)
    return (min(a, b), max(a, b))


def _draw_unit(cell, implants):
    W2 = RES_W // 2
    rect(cell, tech.POLYRES, 0, -W2, RES_L, W2)
    rect(cell, tech.POLY, POLY_X0, -W2, POLY_X1, W2)
    for x0, x1 in ((-SLOT_L, 0), (RES_L, RES_L + SLOT_L)):
        # licon slots run from the body edge outwards, as Magic draws them
        for y0 in (-SLOT_Y - SLOT_W, SLOT_Y):
            rect(cell, tech.LICON, x0, y0, x1, y0 + SLOT_W)
    for side in ("l", "r"):
        # li1 over the head: 0.08 past the slot at both ends (li.5)
        a, b = head_x(side, 0), head_x(side, HEAD + LI_END)
        rect(cell, tech.LI1, a, -W2, b, W2)
        # 4 x 6 mcon array at Magic's positions: 0.095 + 0.36 k from the body edge,
        # rows at +-0.18 and +-0.54 (ct.1, ct.2)
        for k in range(6):
            c = HEAD - 95 - 360 * k      # mcon centre, u from the poly end
            for yc in (-540, -180, 180, 540):
                xa = head_x(side, c - MCON // 2)
                xb = head_x(side, c + MCON // 2)
                rect(cell, tech.MCON, xa, yc - MCON // 2, xb, yc + MCON // 2)
        a, b = head_x(side, PAD_U[0]), head_x(side, PAD_U[1])
        rect(cell, tech.MET1, a, -PAD_Y, b, PAD_Y)
    if implants:
        draw_res_implants(cell, POLY_X0, -W2, POLY_X1, W2)


def draw_res_implants(cell, x0, y0, x1, y1):
    """rpm, psdm and npc around a poly-resistor field whose poly spans (x0, y0)-(x1, y1)."""
    rect(cell, tech.RPM, x0 - RPM_ENC, y0 - RPM_ENC, x1 + RPM_ENC, y1 + RPM_ENC)      # rpm.3
    rect(cell, tech.PSDM, x0 - PSDM_ENC, y0 - PSDM_ENC, x1 + PSDM_ENC, y1 + PSDM_ENC)  # rpm.4
    rect(cell, tech.NPC, x0 - NPC_ENC, y0 - NPC_ENC, x1 + NPC_ENC, y1 + NPC_ENC)      # rpm.5


def res_unit(implants=False):
    """One sky130_fd_pr__res_high_po_1p41 unit (W 1.41, l = RES_L), body along x.

    implants=False leaves rpm/psdm/npc to the array, which draws them merged over all units
    (units 1.89 um apart would otherwise leave rpm 0.08 um gaps, rpm.2 0.84). Pins r0 (left
    head) and r1 (right head) are on met1; the substrate terminal is the block's p-tap."""
    def build():
        c = gdstk.Cell("kg_res_unit" + ("_imp" if implants else ""))
        _draw_unit(c, implants)
        return c
    cell = _cached(("res_unit", implants), build)
    pins = {"r0": (tech.MET1, _um(head_x("l", HEAD // 2)), 0.0),
            "r1": (tech.MET1, _um(head_x("r", HEAD // 2)), 0.0)}
    return cell, pins


def res_dummy(implants=False):
    """The unit with met1 over its whole length, joining both heads: tied to VSS by the block,
    LVS drops it as a shorted dummy."""
    def build():
        c = gdstk.Cell("kg_res_dummy" + ("_imp" if implants else ""))
        _draw_unit(c, implants)
        rect(c, tech.MET1, head_x("l", PAD_U[0]), -PAD_Y, head_x("r", PAD_U[0]), PAD_Y)
        return c
    cell = _cached(("res_dummy", implants), build)
    return cell, {"d": (tech.MET1, _um(RES_L // 2), 0.0)}


# ------------------------------------------------------------------------ narrow bars
# sky130_fd_pr__res_high_po_0p35 and _0p69, drawn as the kit's Magic procedures
# sky130::sky130_fd_pr__res_high_po_0p35_draw / _0p69_draw draw them (read in a scratch run,
# guard 0, nx 1 and 2): poly of the model's width, 66/13 over the body, poly 2.08 past it at each
# end (the same HEAD as the 1p41 unit); one 0.19 x 2.0 licon slot a head on the bar's axis, from
# the body edge outwards; li1 the poly's width from 0.08 inside the body to the poly's end; one
# (0p35) or two (0p69, at +-0.18) columns of six mcons, 0.095 + 0.36 k from the body edge; met1
# 0.25 (0p35) or 0.59 (0p69) wide from 0.055 inside the body to 0.03 short of the poly's end.
# Bars stand side by side at the procedure's nx pitch, w + 0.48 (poly.9); its rpm is one
# rectangle over all bars (rpm.3 0.2 past the poly, rpm.1a 1.27 wide at least), psdm 0.11
# (rpm.4), npc 0.095 (rpm.5; one rectangle: the procedure's per-bar npc leave 0.29, npc.2 0.27).
NARROW = {
    350: dict(model="sky130_fd_pr__res_high_po_0p35", m1_half=125, mcon_x=(0,)),
    690: dict(model="sky130_fd_pr__res_high_po_0p69", m1_half=295, mcon_x=(-180, 180)),
}
BAR_SPACE = RES_SPACE      # poly.9 0.48 between bars (Magic res_spacing 0.48)
BAR_PAD = (-55, HEAD - 30)  # met1 head pad, nm from the body edge outwards (as Magic draws)
RPM_MIN = 1270             # rpm.1a
BAR_LMIN = 500             # the procedure's lmin (0.5 um a bar)


def res_bar_geom(w, l, segments=1, dummies=False):
    """The drawn geometry of res_bar(w, l, segments, dummies), in um.

    Returns a dict: model, w, seg_l (body length of one bar), pitch (bar centre to centre),
    bars (list of bar centre x, the dummies' included, left to right), active (indices of the
    resistor's bars in bars), poly (x0, y0, x1, y1 of the poly field), implant (the rpm box, the
    cell's outline), pads {name: (x0, y0, x1, y1)} of the met1 head pads of r0 and r1, and
    l_drawn (segments x seg_l, what Magic extracts)."""
    wn = round(w * 1000)
    if wn not in NARROW:
        raise ValueError(f"res_bar: w = {w}: the narrow res_high_po models are 0.35 and 0.69 um")
    ln = round(l * 1000)
    seg = round(ln / segments / 5) * 5          # x.1b: each bar's body on the 5 nm grid
    if seg < BAR_LMIN:
        raise ValueError(f"res_bar: {segments} bars of {seg} nm: under the 0.5 um minimum")
    pitch = wn + BAR_SPACE
    nb = segments + (2 if dummies else 0)
    xs = [wn // 2 + i * pitch for i in range(nb)]   # bar centres; bar 0's poly starts at x = 0
    if dummies:
        xs = [x - pitch for x in xs]                # bar 0 of the resistor still starts at x = 0
    active = list(range(1, segments + 1)) if dummies else list(range(segments))
    px0, px1 = xs[0] - wn // 2, xs[-1] + wn // 2
    py0, py1 = -HEAD, seg + HEAD
    ix0, ix1 = px0 - RPM_ENC, px1 + RPM_ENC
    if ix1 - ix0 < RPM_MIN:                         # rpm.1a: widen about the field's centre
        grow = -(-(RPM_MIN - (ix1 - ix0)) // 10) * 5   # half the shortfall, up to 5 nm
        ix0, ix1 = ix0 - grow, ix1 + grow
    m1h = NARROW[wn]["m1_half"]
    x_first, x_last = xs[active[0]], xs[active[-1]]
    pad_bot = (-BAR_PAD[1], -BAR_PAD[0])            # y range of a bottom pad
    pad_top = (seg + BAR_PAD[0], seg + BAR_PAD[1])  # y range of a top pad
    r1y = pad_top if segments % 2 else pad_bot

    def u(v):
        return round(v * NM, 4)
    pads = {"r0": (u(x_first - m1h), u(pad_bot[0]), u(x_first + m1h), u(pad_bot[1])),
            "r1": (u(x_last - m1h), u(r1y[0]), u(x_last + m1h), u(r1y[1]))}
    return dict(model=NARROW[wn]["model"], w=u(wn), seg_l=u(seg), pitch=u(pitch),
                bars=[u(x) for x in xs], active=active,
                poly=(u(px0), u(py0), u(px1), u(py1)),
                implant=(u(ix0), u(py0 - RPM_ENC), u(ix1), u(py1 + RPM_ENC)),
                pads=pads, l_drawn=u(seg * segments))


def _draw_bar(cell, xc, wn, seg):
    """One narrow bar centred on x = xc (nm), body y = 0 .. seg: poly, 66/13, licon slots, li1,
    mcons and the two met1 head pads (no implants)."""
    h = wn // 2
    spec = NARROW[wn]
    rect(cell, tech.POLYRES, xc - h, 0, xc + h, seg)
    rect(cell, tech.POLY, xc - h, -HEAD, xc + h, seg + HEAD)
    for ya, yb in ((-SLOT_L, 0), (seg, seg + SLOT_L)):               # licon.1b/c slot
        rect(cell, tech.LICON, xc - SLOT_W // 2, ya, xc + SLOT_W // 2, yb)
    rect(cell, tech.LI1, xc - h, -HEAD, xc + h, LI_END)              # li.5: 0.08 past the slot
    rect(cell, tech.LI1, xc - h, seg - LI_END, xc + h, seg + HEAD)
    for k in range(6):                                               # ct.1, ct.2
        c = 95 + 360 * k
        for mx in spec["mcon_x"]:
            for yc in (-c, seg + c):
                rect(cell, tech.MCON, xc + mx - MCON // 2, yc - MCON // 2,
                     xc + mx + MCON // 2, yc + MCON // 2)
    m = spec["m1_half"]                                              # m1.4 0.03 across, m1.5 ends
    rect(cell, tech.MET1, xc - m, -BAR_PAD[1], xc + m, -BAR_PAD[0])
    rect(cell, tech.MET1, xc - m, seg + BAR_PAD[0], xc + m, seg + BAR_PAD[1])


def res_bar(w, l, segments=1, dummies=False, implants=True):
    """A narrow poly resistor: sky130_fd_pr__res_high_po_0p35 (w = 0.35) or _0p69 (w = 0.69) of
    total body length l um, drawn as `segments` vertical bars of l / segments (snapped to the
    5 nm grid) side by side at w + 0.48 (poly.9), in series: bar i's top head joins bar i+1's
    top head for even i, the bottom heads for odd i, on met1 across the 0.48 gap. Magic extracts
    one resistor a bar (l = the bar's 66/13 length); LVS merges them into one of the summed l.

    Coordinates: bar 0 of the resistor has its poly's left edge at x = 0 and its body from
    y = 0 to y = seg_l; the heads reach 2.08 um below 0 and above seg_l. Pins (layer, x, y), the
    passives' convention, at the centre of a head's met1 pad (0.25 x 2.105 um for 0p35,
    0.59 x 2.105 for 0p69; res_bar_geom gives the boxes):
      r0  the bottom head of the first (leftmost) bar
      r1  the free head of the last bar: its top head if segments is odd, its bottom one if even
      the substrate terminal is the parent's p-tap (VSS): a tap 0.48 from the poly (poly.9).
    dummies=True adds one bar at each end, at the same pitch, its two heads joined on met1
    along the bar: pins d0 (west dummy) and d1 (east dummy), for the parent to tie to VSS
    (LVS drops them as shorted). implants=False leaves rpm, psdm and npc to the parent, which
    draws them over several blocks with draw_res_implants() (rpm.2: blocks closer than 0.84 um
    need one rpm); res_bar_geom(...)["poly"] is the field that call takes (in um)."""
    g = res_bar_geom(w, l, segments, dummies)
    wn = round(w * 1000)
    seg = round(g["seg_l"] * 1000)

    def build():
        name = (f"kg_rbar_{wn}_{round(l * 1000)}_{segments}" + ("d" if dummies else "")
                + ("" if implants else "_ni"))
        c = gdstk.Cell(name)
        xs = [round(x * 1000) for x in g["bars"]]
        m = NARROW[wn]["m1_half"]
        for x in xs:
            _draw_bar(c, x, wn, seg)
        act = [xs[i] for i in g["active"]]
        for i in range(len(act) - 1):          # head-to-head joins on met1
            xa, xb = act[i], act[i + 1]
            ya, yb = ((seg + BAR_PAD[0], seg + BAR_PAD[1]) if i % 2 == 0
                      else (-BAR_PAD[1], -BAR_PAD[0]))
            rect(c, tech.MET1, xa - m, ya, xb + m, yb)
        if dummies:                            # dummy bars: met1 from head to head
            for i in (0, len(xs) - 1):
                rect(c, tech.MET1, xs[i] - m, -BAR_PAD[1], xs[i] + m, seg + BAR_PAD[1])
        if implants:
            px0, py0, px1, py1 = (round(v * 1000) for v in g["poly"])
            ix0, _, ix1, _ = (round(v * 1000) for v in g["implant"])
            rect(c, tech.RPM, ix0, py0 - RPM_ENC, ix1, py1 + RPM_ENC)          # rpm.3, rpm.1a
            rect(c, tech.PSDM, px0 - PSDM_ENC, py0 - PSDM_ENC, px1 + PSDM_ENC, py1 + PSDM_ENC)
            rect(c, tech.NPC, px0 - NPC_ENC, py0 - NPC_ENC, px1 + NPC_ENC, py1 + NPC_ENC)
        return c
    cell = _cached(("res_bar", wn, round(l * 1000), segments, dummies, implants), build)
    pins = {}
    for n in ("r0", "r1"):           # pad centres, on the 5 nm grid
        x0, y0, x1, y1 = (round(v * 1000) for v in g["pads"][n])
        pins[n] = (tech.MET1, _um(_grid((x0 + x1) // 2)), _um(_grid((y0 + y1) // 2)))
    if dummies:
        for n, i in (("d0", 0), ("d1", -1)):
            pins[n] = (tech.MET1, g["bars"][i], _um(_grid(seg // 2)))
    return cell, pins


def _grid(v):
    return v - v % 5


def res_bar_dummy(w, seg_l, implants=False):
    """One bar of res_bar's geometry (w = 0.35 or 0.69, body seg_l um), its two heads joined by
    met1 along the bar: a dummy for the ends of a bar array, tied to VSS by the parent (LVS
    drops it as shorted). Same coordinates as res_bar (poly's left edge x = 0, body y = 0 ..
    seg_l); pin d at the bar's centre on met1."""
    wn = round(w * 1000)
    if wn not in NARROW:
        raise ValueError(f"res_bar_dummy: w = {w}: 0.35 or 0.69 um")
    seg = round(seg_l * 1000 / 5) * 5

    def build():
        c = gdstk.Cell(f"kg_rbar_dummy_{wn}_{seg}" + ("" if implants else "_ni"))
        _draw_bar(c, wn // 2, wn, seg)
        m = NARROW[wn]["m1_half"]
        rect(c, tech.MET1, wn // 2 - m, -BAR_PAD[1], wn // 2 + m, seg + BAR_PAD[1])
        if implants:       # rpm widened to rpm.1a's 1.27 about the bar, psdm and npc as usual
            g = (RPM_MIN - wn) // 2
            rect(c, tech.RPM, -g, -HEAD - RPM_ENC, wn + g, seg + HEAD + RPM_ENC)
            rect(c, tech.PSDM, -PSDM_ENC, -HEAD - PSDM_ENC, wn + PSDM_ENC, seg + HEAD + PSDM_ENC)
            rect(c, tech.NPC, -NPC_ENC, -HEAD - NPC_ENC, wn + NPC_ENC, seg + HEAD + NPC_ENC)
        return c
    cell = _cached(("res_bar_dummy", wn, seg, implants), build)
    return cell, {"d": (tech.MET1, _um(wn // 2), _um(_grid(seg // 2)))}


# ------------------------------------------------------------------------ substrate tie
PTAP_W = TAP_LICON * 2 + LICON   # 0.41 um: licon.7 0.12 each side of a 0.17 licon


def ptap_strip(cell, x0, y0, x1, y1, psdm=True):
    """A p+ tap strip (tap, licons, li1, mcons, met1) filling (x0, y0)-(x1, y1) nm, one of its
    sides PTAP_W. psdm=False when the caller's psdm already covers it by 0.125 (psd.5a)."""
    rect(cell, tech.TAP, x0, y0, x1, y1)
    rect(cell, tech.LI1, x0, y0, x1, y1)          # li.5: 0.12 > 0.08 across the licons
    rect(cell, tech.MET1, x0, y0, x1, y1)         # m1.4/m1.5: 0.12 across the mcons
    # licons along the strip, 0.12 inside the tap (licon.7), 0.17 apart (licon.2); mcons 0.12
    # inside li1 and met1 (m1.4 0.03, m1.5 0.06), 0.19 apart (ct.2)
    cut_array(cell, tech.LICON, x0, y0, x1, y1, LICON, LICON_SP, TAP_LICON)
    cut_array(cell, tech.MCON, x0, y0, x1, y1, MCON, MCON_SP, 120)
    if psdm:
        rect(cell, tech.PSDM, x0 - PSDM_TAP, y0 - PSDM_TAP, x1 + PSDM_TAP, y1 + PSDM_TAP)


# ------------------------------------------------------------------------ MIM capacitor
def mim_cap(w, l):
    """sky130_fd_pr__cap_mim_m3_1 of w x l um (w along x, l along y), origin at capm's centre.

    Bottom plate: met3, CAPM_M3 past capm on every side (pin 'c1' on met3, at its left edge).
    Top plate: capm, a full via3 array 0.2 inside it and met4 over the array (pin 'c0' on met4).
    The schematic's first terminal is the top plate (c0), the second the bottom plate (c1).
    Around it: met3 of another net 1.2 um from the bottom plate grown by 0.14 (sky130A_mr.drc
    capm.2b_a; Magic capm.11: 1.34 from capm), via3 on met3 0.14 from capm (capm.5).
    sky130A.lydrc writes its capm rules on met2/via2 and has capm.6, which flags a capm over
    40 um in both sides (45 x 45); sky130A_mr.drc, which signoff runs, has neither."""
    wn, ln = round(w * 1000), round(l * 1000)
    if wn % 10 or ln % 10:
        raise ValueError("mim_cap: w and l on a 10 nm grid, so that capm's half sides are on 5 nm")
    if wn < CAPM_MIN or ln < CAPM_MIN:
        raise ValueError("mim_cap: capm.1, 1 um minimum")

    def build():
        c = gdstk.Cell(f"kg_mim_{w:g}x{l:g}".replace(".", "p"))
        hx, hy = wn // 2, ln // 2
        rect(c, tech.CAPM, -hx, -hy, hx, hy)
        rect(c, tech.MET3, -hx - CAPM_M3, -hy - CAPM_M3, hx + CAPM_M3, hy + CAPM_M3)
        cut_array(c, tech.VIA3, -hx, -hy, hx, hy, VIA3, VIA3_SP, CAPM_VIA3)
        m = M4_CAPM_IN
        rect(c, tech.MET4, -hx + m, -hy + m, hx - m, hy - m)
        return c
    cell = _cached(("mim", wn, ln), build)
    pins = {"c0": (tech.MET4, 0.0, 0.0),
            "c1": (tech.MET3, _um(-wn // 2 - CAPM_M3 // 2), 0.0)}
    return cell, pins


# ------------------------------------------------------------------------ test cells
def test_res_cell():
    """kg_t_res: one unit with its implants, a p-tap below it for VSS, ports r0 r1 VSS on met1."""
    top = gdstk.Cell("kg_t_res")
    unit, _ = res_unit(implants=False)
    top.add(gdstk.Reference(unit))
    W2 = RES_W // 2
    # tap 0.48 below the poly (poly.9), psdm merged with the resistor's so that the 0.38
    # psdm spacing never arises
    ty1 = -W2 - RES_SPACE
    ty0 = ty1 - PTAP_W
    tx0, tx1 = 0, RES_L
    ptap_strip(top, tx0, ty0, tx1, ty1, psdm=False)
    rect(top, tech.RPM, POLY_X0 - RPM_ENC, -W2 - RPM_ENC, POLY_X1 + RPM_ENC, W2 + RPM_ENC)
    rect(top, tech.NPC, POLY_X0 - NPC_ENC, -W2 - NPC_ENC, POLY_X1 + NPC_ENC, W2 + NPC_ENC)
    rect(top, tech.PSDM, POLY_X0 - PSDM_ENC, ty0 - PSDM_TAP, POLY_X1 + PSDM_ENC, W2 + PSDM_ENC)
    for name, side in (("r0", "l"), ("r1", "r")):
        a, b = head_x(side, PAD_U[0] + 200), head_x(side, PAD_U[1] - 200)
        label(top, name, tech.MET1_LABEL, tech.MET1_PIN, a, -300, b, 300)
    label(top, "VSS", tech.MET1_LABEL, tech.MET1_PIN, tx0 + 200, ty0 + 50, tx1 - 200, ty1 - 50)
    return top


def test_mim_cell(w, l):
    """kg_t_mimWxL: one MIM, ports c0 (top plate, met4) and c1 (bottom plate, met3)."""
    top = gdstk.Cell(f"kg_t_mim{w:g}x{l:g}".replace(".", "p"))
    cap, _ = mim_cap(w, l)
    top.add(gdstk.Reference(cap))
    hx, hy = round(w * 1000) // 2, round(l * 1000) // 2
    label(top, "c0", tech.MET4_LABEL, tech.MET4_PIN, -500, -500, 500, 500)
    x0 = -hx - CAPM_M3
    label(top, "c1", tech.MET3_LABEL, tech.MET3_PIN, x0, -hy, x0 + 150, hy)
    return top


def write(cell, path):
    lib = gdstk.Library("kedgegain", unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(path)


if __name__ == "__main__":
    import argparse
    from pathlib import Path
    ap = argparse.ArgumentParser(description="Write the passive test cells' GDS.")
    ap.add_argument("-o", "--outdir", default="build/lay_r")
    args = ap.parse_args()
    out = Path(args.outdir)
    out.mkdir(parents=True, exist_ok=True)
    write(test_res_cell(), str(out / "kg_t_res.gds"))
    for w, l in ((8, 8), (30, 30), (45, 45)):
        c = test_mim_cell(w, l)
        write(c, str(out / f"{c.name}.gds"))
