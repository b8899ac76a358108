"""kg_degen: the tapped res_high_po string and the two loads, one common-centroid array.

    python3 layout/degen.py            # writes build/lay_r/kg_degen.gds
    draw_degen() -> (cell, ports)      # ports: name -> (layer, x, y) in um, a point on the port's metal

Netlist: circuit/kg_degen.spice (circuit/gen_kg_degen.py): 272 units Aa -> Ab with taps ta1..ta7
(P_A units from Aa) and tb1..tb7 (P_B units from Ab), two loads of 216 units VDD -> OUTP and
VDD -> OUTN. Every unit is passives.res_unit() (W 1.41, L = UNIT_L = 2.41 um, read from the
generator); the dummies are passives.res_dummy() on VSS.

Floorplan. The units lie along x, one a slot, in 12 columns of 74 slots (pitch 7.075 um in x,
1.89 um in y: the unit's 6.57 um of poly and 1.41 um width, 0.505 and 0.48 um apart, poly.9).
Columns -1 and 10 and slots -1 and 72 are dummies, a ring around the active 10 x 72. Active
columns, left to right:

    col   0   1    2   3   4    5    6   7   8    9
          L   Sa1  L   L   Sa2  Sb2  L   L   Sb1  L

- L (load): both loads in ABBA order up the column, 36 units each, so each column holds the two
  loads with one centroid (its centre). Six load columns, symmetric about the array's centre
  line: each load's centroid is the array's centre. In columns 0, 2, 3 OUTP's load sits at slots
  0,3,4,7,..,71 and OUTN's at 1,2,5,6,..,70; columns 6, 7, 9 are their mirror images (OUTN's
  load at 0,3,4,7,..), so that the two loads, with their straps, links and ends, are mirror
  images of each other about the centre line.
- Sa1/Sa2: string units 1..68 (slot k + 1) and 69..136 (slot 138 - k); slots 0, 1, 70 and 71 are
  dummies. Sb1/Sb2 are their images through the array's centre point (col 9-c, slot 71-s, heads
  swapped): b-unit k (k units from Ab) sits opposite a-unit k, so the section selected by every
  code, the units past ta_c and tb_c, has its centroid at the array's centre.
  Each unit of the former string of 136 (two half-length units now) fills two neighbouring
  slots of the same column, so every tap, those of codes 5 and 7 at odd unit counts included,
  sits on a strap between two slots like any other node.
Units of one load in a column are joined on met2 straps along two x-tracks of the head column
(the load at 0,3,4,7,.. on track O, the other on track I; the string's on I), each head with one
via1 array: every unit has the same head contacts. A load strap spans 1 or 3 slots (4 or 8
squares of 0.9 um met2), a string strap 1 slot: at the kit's 0.125 ohm/sq for met2 the
difference is about 0.4 ohm a unit against 833, 0.05 % of the ratio. Column segments are chained through
met3 links in a channel below and one above the array (load columns alternate direction),
risers on met2. Both loads start at the bottom (VDD) and end at the bottom (OUTP, OUTN): OUTP's
load runs through columns 9 7 6 3 2 0, OUTN's through 0 2 3 6 7 9, so that each output leaves
the array at its own side (OUTP west, OUTN east), next to the amplifier below. 184 dummies:
columns -1 and 10, slots -1 and 72, slots 0, 1, 70 and 71 of the string columns, each with met1
over both heads, tied to the p-tap ring (VSS).

Ports. The 16 string lines (Aa, ta1..ta7, Ab, tb1..tb7) run on met2 the full height of their
column, whatever the height of their node, so that the a and b lines carry equal wire
capacitance, and end at the bottom edge (pins there). Every active column carries five met2
body tracks (0.3 um at 0.45 pitch over the 2.41 um body, between the heads' inner tracks):
string lines, the mid-string link or VSS lines, so that every unit has the same metal over it.
OUTP and OUTN leave at the bottom edge on met2; VDD is a met3 bar along the bottom edge, under
the bottom channel; VSS is the p-tap ring (met1) around the units. The block's size is printed
by python3 layout/degen.py; its lower-left corner is at (0, 0).
"""
import sys
from pathlib import Path

import gdstk

try:
    from . import passives as P
    from . import tech
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import passives as P
    import tech

# ---------------------------------------------------------------- array geometry (nm)
PY = P.RES_W + P.RES_SPACE          # 1.89 um slot pitch: poly.9 0.48 between units
PX = P.UNIT_LEN + 505               # column pitch: 6.57 poly + 0.505 (poly.9 0.48; the heads'
                                    # met2 tracks 0.605 apart, m2.2)
NSLOT = 72                          # active slots a column (0..71); dummies at -1 and 72
NCOL = 10                           # active columns (0..9); dummies at -1 and 10
KIND = ["L", "Sa1", "L", "L", "Sa2", "Sb2", "L", "L", "Sb1", "L"]
W2 = P.RES_W // 2

# Body-region met2 lines (the 16 string lines, the mid-string link and VSS lines), 0.3 wide,
# 0.45 pitch (0.15 apart, m2.2 0.14), five over the 2.41 um body, centred on it: 0.145 from the
# heads' inner tracks I (m2.2).
LINE_W = 300
LINE_PITCH = 450
N_LINES = 5
LINE_SPAN = LINE_PITCH * (N_LINES - 1) + LINE_W
LINE_X0 = (P.RES_L - LINE_SPAN) // 10 * 5                  # 0.155 um into the body
if LINE_X0 - (P.TRACK_I[1] - P.HEAD) < P.M2_SP:
    raise SystemExit("body tracks: the outer lines come within m2.2 of the heads' track I")
if (P.RES_L - LINE_SPAN) % 10:
    raise SystemExit("body tracks: the set of lines cannot be centred on the body (5 nm grid)")
# Every active column carries met2 lines on all five body tracks (a set that is its own image,
# i <-> 4 - i), so that every unit, string or load, has the same metal over its body; a track
# that carries no string line carries a VSS line. Body track of each string line: col 1 and its
# image col 8, col 4 and its image col 5 (the mid link's image, col 5 track 0, is a VSS line).
LINE_SET = tuple(range(N_LINES))
LINE_TRACK = {"Aa": (1, 0), "ta1": (1, 1), "ta2": (1, 2), "ta3": (1, 3),
              "Ab": (8, 4), "tb1": (8, 3), "tb2": (8, 2), "tb3": (8, 1),
              "ta4": (4, 0), "ta5": (4, 1), "ta6": (4, 2), "ta7": (4, 3), "mid": (4, 4),
              "tb4": (5, 4), "tb5": (5, 3), "tb6": (5, 2), "tb7": (5, 1)}
if any(t not in LINE_SET for _, t in LINE_TRACK.values()):
    raise SystemExit("LINE_TRACK: a string line off the five body tracks")
for _a, _b in [("Aa", "Ab")] + [(f"ta{c}", f"tb{c}") for c in range(1, 8)]:
    if LINE_TRACK[_b] != (NCOL - 1 - LINE_TRACK[_a][0], N_LINES - 1 - LINE_TRACK[_a][1]):
        raise SystemExit(f"LINE_TRACK: the line of {_b} is not the image of {_a}'s")

RING_GAP = P.RES_SPACE              # poly.9: tap 0.48 from the poly resistors
CH_GAP = 600                        # from the ring's metal to the first channel track
CH_W = 500                          # met3 link width (m3.1 0.3)
CH_PITCH = 900                      # 0.4 between links (m3.2 0.3)
EDGE = 600                          # channel's last track to the block's edge
VDD_W = 1000                        # the VDD bar on met3
STUB_W = 500                        # met3 stub from a node to its line

# the unit and the tap table, read from the netlist generator so that the layout follows it
G = P.GEN

N_STRING = G.N_STRING
N_LOAD = G.N_LOAD
HALF = N_STRING // 2
Q = HALF // 2                       # string units a column: 68
S_LO = (NSLOT - Q) // 2             # string columns: units at slots S_LO..S_HI (2..69)
S_HI = S_LO + Q - 1
if (N_STRING, N_LOAD, HALF, Q) != (272, 216, 136, 68) or P.RES_L != 2410:
    raise SystemExit("degen.py is drawn for 272 string units of 2.41 um (136 a side, 68 a "
                     "column) and 216-unit loads (36 of each in each of six columns)")


def node_name(n):
    """String node n (0..N_STRING from Aa), named as the netlist names it."""
    for c in range(1, 8):
        if n == G.P_A[c]:
            return f"ta{c}"
        if n == N_STRING - G.P_B[c]:
            return f"tb{c}"
    return {0: "Aa", N_STRING: "Ab"}.get(n, f"ns{n:03d}")


def unit_origin(col, slot):
    """nm position of the unit's origin (body's left end, on its axis) in field coordinates."""
    return ((col + 1) * PX + P.HEAD, (slot + 1) * PY + W2)


def slot_y(slot):
    return unit_origin(0, slot)[1]


def track_abs(col, side, track):
    x0, x1 = P.track_x(side, track)
    ox = unit_origin(col, 0)[0]
    return ox + x0, ox + x1


def line_abs(col, i):
    ox = unit_origin(col, 0)[0]
    x0 = ox + LINE_X0 + LINE_PITCH * i
    return x0, x0 + LINE_W


FIELD_X1 = (NCOL + 2) * PX - (PX - P.UNIT_LEN)   # poly field: x 0..FIELD_X1
FIELD_Y1 = (NSLOT + 2) * PY - P.RES_SPACE        # y 0..FIELD_Y1


# ---------------------------------------------------------------- what sits where
def plan():
    """Units, straps, free ends and the string's node positions.

    Returns dict with
      units:  {(col, slot): (net_kind, track)}   active units; net_kind 'LP', 'LN' or 'S'
      straps: [(col, side, track, s_lo, s_hi, net)]
      ends:   {(col, side, track, slot): net}    heads that leave their column segment
      snode:  {n: ('strap', col, side, track, s_lo, s_hi) | ('end', col, side, track, slot)}
      lends:  {(net_kind, col, 'lo' | 'hi'): (col, side, track, slot)}  each load's ends
    The order in which the column segments are chained is drawn in _draw (the channel links).
    """
    units, straps, ends, snode, lends = {}, [], {}, {}, {}
    for col, kind in enumerate(KIND):
        if kind == "L":
            # ABBA: the load at slots 0,3,4,7,.. strapped on track O with its ends on the left
            # head, the other at 1,2,5,6,.. on track I, ends on the right; in the right half
            # the mirror image (OUTN's load on O, ends right; OUTP's on I, ends left), so that
            # the two loads, their links and their ends are mirror images of each other
            outer = [s for s in range(NSLOT) if s % 4 in (0, 3)]
            inner = [s for s in range(NSLOT) if s % 4 in (1, 2)]
            if col < NCOL // 2:
                sets = (("LP", outer, "O", "l"), ("LN", inner, "I", "r"))
            else:
                sets = (("LN", outer, "O", "r"), ("LP", inner, "I", "l"))
            for net, slots, track, eside in sets:
                other = "r" if eside == "l" else "l"
                for s in slots:
                    units[(col, s)] = (net, track)
                for i, (s0, s1) in enumerate(zip(slots, slots[1:])):
                    straps.append((col, other if i % 2 == 0 else eside, track, s0, s1,
                                   (net, col, i)))
                for end, slot in (("lo", slots[0]), ("hi", slots[-1])):
                    ends[(col, eside, track, slot)] = (net, col, end)
                    lends[(net, col, end)] = (col, eside, track, slot)
            continue
        # string column: Q units at slots S_LO..S_HI
        half = kind[1]               # 'a' or 'b'
        part = int(kind[2])          # 1 (outer units) or 2 (inner units)
        for s in range(S_LO, S_HI + 1):
            units[(col, s)] = ("S", "I")
        for s in range(S_LO, S_HI):
            # pair (s, s+1): Sa columns strap on the right for even s - S_LO, Sb (the images)
            # on the left
            first = (s - S_LO) % 2 == 0
            side = ("r" if first else "l") if half == "a" else ("l" if first else "r")
            # string node between the two units
            if half == "a":
                # a-unit k at slot S_LO + k - 1 (Sa1) or at slot S_HI + 1 + Q - k (Sa2)
                n = s - S_LO + 1 if part == 1 else Q + S_HI - s
            else:
                # the image strap (NSLOT-2-s, NSLOT-1-s) in Sa1/Sa2 joins a-node m; here the
                # b-node m, string node N_STRING - m
                si = NSLOT - 2 - s
                m = si - S_LO + 1 if part == 1 else Q + S_HI - si
                n = N_STRING - m
            straps.append((col, side, "I", s, s + 1, ("S", n)))
            snode[n] = ("strap", col, side, "I", s, s + 1)
        eside = "l" if half == "a" else "r"
        if half == "a":
            # Sa1: Aa at slot S_LO, node Q at S_HI; Sa2: a-unit Q+1 at S_HI (node Q), the mid
            # node HALF at S_LO
            n_lo, n_hi = (0, Q) if part == 1 else (HALF, Q)
        else:
            # Sb1: b-unit Q at slot S_LO (b-node Q), b-unit 1 at S_HI (Ab);
            # Sb2: b-unit Q+1 at slot S_LO (b-node Q), b-unit HALF at S_HI (the mid node)
            n_lo, n_hi = (N_STRING - Q, N_STRING) if part == 1 else (N_STRING - Q, HALF)
        for slot, n in ((S_LO, n_lo), (S_HI, n_hi)):
            ends[(col, eside, "I", slot)] = ("S", n)
            # nodes Q and N_STRING - Q end two columns each: their lines are drawn in Sa1 and Sb1
            if part == 1:
                snode[n] = ("end", col, eside, "I", slot)
            else:
                snode.setdefault(n, ("end", col, eside, "I", slot))
    return dict(units=units, straps=straps, ends=ends, snode=snode, lends=lends)


def check_plan(pl):
    """Walk the drawn chains and compare them with the netlist: N_STRING string units Aa..Ab
    in order, two loads of N_LOAD, every tap at its unit boundary."""
    # unit adjacency: each strap joins two units' heads; ends leave the column
    heads = {}
    for (col, side, track, s0, s1, net) in pl["straps"]:
        for s in (s0, s1):
            key = (col, s, side)
            if key in heads:
                raise SystemExit(f"head used twice: {key}")
            heads[key] = net
    for (col, side, track, slot), net in pl["ends"].items():
        key = (col, slot, side)
        if key in heads:
            raise SystemExit(f"end on a strapped head: {key}")
        heads[key] = net
    for (col, s), (kind, track) in pl["units"].items():
        for side in ("l", "r"):
            if (col, s, side) not in heads:
                raise SystemExit(f"unit head left open: col {col} slot {s} {side}")
    # string: the nodes seen at both heads of each unit must be n-1 and n for some n
    string_nodes = {}
    for (col, side, track, s0, s1, net) in pl["straps"]:
        if net[0] == "S":
            string_nodes[(col, s0, side)] = net[1]
            string_nodes[(col, s1, side)] = net[1]
    for (col, side, track, slot), net in pl["ends"].items():
        if net[0] == "S":
            string_nodes[(col, slot, side)] = net[1]
    seen = set()
    for (col, s), (kind, track) in pl["units"].items():
        if kind != "S":
            continue
        a, b = sorted((string_nodes[(col, s, "l")], string_nodes[(col, s, "r")]))
        if b - a != 1:
            raise SystemExit(f"string unit at col {col} slot {s} joins nodes {a} and {b}")
        seen.add(b)
    if seen != set(range(1, N_STRING + 1)):
        raise SystemExit(f"string: not every unit 1..{N_STRING} is drawn once")
    for name in ["Aa", "Ab"] + [f"t{h}{c}" for h in "ab" for c in range(1, 8)]:
        if not any(node_name(n) == name for n in pl["snode"]):
            raise SystemExit(f"string: node {name} has no place")
    nlp = sum(1 for v in pl["units"].values() if v[0] == "LP")
    nln = sum(1 for v in pl["units"].values() if v[0] == "LN")
    if (nlp, nln) != (N_LOAD, N_LOAD):
        raise SystemExit(f"loads: {nlp} and {nln} units drawn, {N_LOAD} each in the netlist")


def centroids(pl):
    """Centroid (col, slot) of each load and of every code's selected string section."""
    def mean(pts):
        return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    out = {}
    for k in ("LP", "LN"):
        out[k] = mean([cs for cs, v in pl["units"].items() if v[0] == k])
    # string unit n (1..N_STRING) position: its two heads carry nodes n-1 and n
    pos = {}
    nodes = {}
    for (col, side, track, s0, s1, net) in pl["straps"]:
        if net[0] == "S":
            nodes[(col, s0, side)] = nodes[(col, s1, side)] = net[1]
    for (col, side, track, slot), net in pl["ends"].items():
        if net[0] == "S":
            nodes[(col, slot, side)] = net[1]
    for (col, s), v in pl["units"].items():
        if v[0] == "S":
            pos[max(nodes[(col, s, "l")], nodes[(col, s, "r")])] = (col, s)
    for c in range(8):
        lo, hi = G.P_A[c], N_STRING - G.P_B[c]
        out[f"code{c}"] = mean([pos[n] for n in range(lo + 1, hi + 1)])
    return out


# ---------------------------------------------------------------- channels
def _alloc(links):
    """Greedy interval colouring of channel links: [(x0, x1, ...)] -> track index each."""
    order = sorted(range(len(links)), key=lambda i: links[i][0])
    ends = []   # last x1 per track
    out = [0] * len(links)
    for i in order:
        x0, x1 = links[i][0], links[i][1]
        for t, e in enumerate(ends):
            if x0 > e + P.M3_SP + 400:
                ends[t] = x1
                out[i] = t
                break
        else:
            ends.append(x1)
            out[i] = len(ends) - 1
    return out, len(ends)


_drawn = {}


def draw_degen(labels=True):
    """The block cell and its ports {name: (layer, x, y)} (um, a point on the port's metal;
    the block's lower-left corner is at (0, 0)). labels=False leaves out the text and pin
    shapes, for a parent that labels its own ports; either way the cell is named kg_degen,
    and a second call returns the same cell."""
    if labels not in _drawn:
        _drawn[labels] = _draw(labels)
    cell, ports = _drawn[labels]
    return cell, dict(ports)


def _draw(labels):
    pl = plan()
    check_plan(pl)
    cell = gdstk.Cell("kg_degen")
    unit, _ = P.res_unit(implants=False)
    dummy, _ = P.res_dummy(implants=False)

    # ---- channel links (computed first: they set the block's height)
    def riser_x(e):
        col, side, track, slot = e
        return track_abs(col, side, track)

    # Both loads enter at the bottom (VDD) and leave at the bottom (OUT): column i of the
    # order is entered at the bottom for even i and left at the top, so links alternate
    # top, bottom, top, ...; OUTP's load ends in column 0 (west), OUTN's in column 9 (east).
    lp_order = [9, 7, 6, 3, 2, 0]
    ln_order = [0, 2, 3, 6, 7, 9]
    top, bot = [], []     # (x0, x1, [ends], net)

    def link(chan, ends_, net):
        xs = [x for e in ends_ for x in riser_x(e)]
        chan.append((min(xs), max(xs), ends_, net))

    le = pl["lends"]
    for name, order in (("LP", lp_order), ("LN", ln_order)):
        for i, (c0, c1) in enumerate(zip(order, order[1:])):
            end = "hi" if i % 2 == 0 else "lo"
            link(top if end == "hi" else bot, [le[(name, c0, end)], le[(name, c1, end)]],
                 f"{name}{i}")
    # string: node Q (ta3, col 1 top -> col 4 top), node N_STRING - Q (tb3, col 8 bottom ->
    # col 5 bottom), mid node: col 4 slot S_LO through its body line to the top, to col 5 slot S_HI
    link(top, [(1, "l", "I", S_HI), (4, "l", "I", S_HI)], node_name(Q))
    link(bot, [(8, "r", "I", S_LO), (5, "r", "I", S_LO)], node_name(N_STRING - Q))
    mx = line_abs(*LINE_TRACK["mid"])
    m5 = track_abs(5, "r", "I")
    top.append((min(mx[0], m5[0]), max(mx[1], m5[1]), [("line", "mid"), (5, "r", "I", S_HI)],
                "mid"))
    t_top, n_top = _alloc(top)
    t_bot, n_bot = _alloc(bot)

    # vertical stack (field coordinates): edge, VDD bar, bottom channel, ring, field, ring,
    # top channel, edge
    ring_lo = (-RING_GAP - P.PTAP_W, -RING_GAP)
    ring_hi = (FIELD_Y1 + RING_GAP, FIELD_Y1 + RING_GAP + P.PTAP_W)
    ring_l = (-RING_GAP - P.PTAP_W, -RING_GAP)
    ring_r = (FIELD_X1 + RING_GAP, FIELD_X1 + RING_GAP + P.PTAP_W)

    def bot_track_y(t):
        y1 = ring_lo[0] - CH_GAP - t * CH_PITCH
        return y1 - CH_W, y1

    def top_track_y(t):
        y0 = ring_hi[1] + CH_GAP + t * CH_PITCH
        return y0, y0 + CH_W

    vdd_y = (bot_track_y(n_bot)[1] - 200 - VDD_W, bot_track_y(n_bot)[1] - 200)
    y_top = top_track_y(n_top - 1)[1] + EDGE
    y_bot = vdd_y[0] - EDGE
    x_lo = ring_l[0] - P.PSDM_TAP
    x_hi = ring_r[1] + P.PSDM_TAP
    OX, OY = -x_lo, -y_bot      # block origin at its lower-left corner
    OX -= OX % 5
    OY -= OY % 5

    def R(layer, x0, y0, x1, y1):
        P.rect(cell, layer, x0 + OX, y0 + OY, x1 + OX, y1 + OY)

    def cuts(layer, x0, y0, x1, y1, size, space, enc):
        return P.cut_array(cell, layer, x0 + OX, y0 + OY, x1 + OX, y1 + OY, size, space, enc)

    def pin(name, lab, pinlayer, metal, x0, y0, x1, y1):
        if labels:
            cx, cy = P.label(cell, name, lab, pinlayer, x0 + OX, y0 + OY, x1 + OX, y1 + OY)
        else:
            cx, cy = (x0 + x1) // 2 + OX, (y0 + y1) // 2 + OY
            cx, cy = cx - cx % 5, cy - cy % 5       # as P.label places the text
        ports[name] = (metal, P._um(cx), P._um(cy))

    ports = {}

    def via1(x0, x1, slot):
        y = slot_y(slot)
        cuts(tech.VIA1, x0, y - P.PAD_Y, x1, y + P.PAD_Y, P.VIA1, P.VIA1_SP, P.VIA1_M2)

    def via2(x0, x1, yc):
        cuts(tech.VIA2, x0, yc - 185, x1, yc + 185, P.VIA2, P.VIA2_SP, 50)

    # ---- units
    for col in range(-1, NCOL + 1):
        for slot in range(-1, NSLOT + 1):
            ox, oy = unit_origin(col, slot)
            c = unit if (col, slot) in pl["units"] else dummy
            cell.add(gdstk.Reference(c, (P._um(ox + OX), P._um(oy + OY))))

    # ---- implants over the whole poly field and the ring
    R(tech.RPM, -P.RPM_ENC, -P.RPM_ENC, FIELD_X1 + P.RPM_ENC, FIELD_Y1 + P.RPM_ENC)    # rpm.3
    R(tech.NPC, -P.NPC_ENC, -P.NPC_ENC, FIELD_X1 + P.NPC_ENC, FIELD_Y1 + P.NPC_ENC)    # rpm.5
    R(tech.PSDM, ring_l[0] - P.PSDM_TAP, ring_lo[0] - P.PSDM_TAP,
      ring_r[1] + P.PSDM_TAP, ring_hi[1] + P.PSDM_TAP)                                  # psd.5a

    # ---- p-tap ring (VSS)
    for x0, y0, x1, y1 in ((ring_l[0], ring_lo[0], ring_r[1], ring_lo[1]),
                           (ring_l[0], ring_hi[0], ring_r[1], ring_hi[1]),
                           (ring_l[0], ring_lo[1], ring_l[1], ring_hi[0]),
                           (ring_r[0], ring_lo[1], ring_r[1], ring_hi[0])):
        P.ptap_strip(cell, x0 + OX, y0 + OY, x1 + OX, y1 + OY, psdm=False)

    # ---- dummies to VSS: met1 from each ring-row dummy to the ring, columns -1/10 to the side
    # strips, and the string columns' dummies (slots 0..S_LO-1 and S_HI+1..NSLOT-1) to the
    # ring-row dummy beside them
    mid_body = P.RES_L // 10 * 5      # body middle on the 5 nm grid
    for col in range(-1, NCOL + 1):
        ox = unit_origin(col, 0)[0]
        x0, x1 = ox + mid_body - 500, ox + mid_body + 500
        R(tech.MET1, x0, ring_lo[1] - 10, x1, slot_y(-1))
        R(tech.MET1, x0, slot_y(NSLOT), x1, ring_hi[0] + 10)
        if 0 <= col < NCOL and KIND[col] != "L":
            R(tech.MET1, x0, slot_y(-1), x1, slot_y(S_LO - 1))
            R(tech.MET1, x0, slot_y(S_HI + 1), x1, slot_y(NSLOT))
    for slot in range(-1, NSLOT + 1):
        y = slot_y(slot)
        lx = unit_origin(-1, 0)[0] + P.POLY_X0 + P.PAD_U[0] + 10
        R(tech.MET1, ring_l[1] - 10, y - 300, lx, y + 300)
        rx = unit_origin(NCOL, 0)[0] + P.POLY_X1 - P.PAD_U[0] - 10
        R(tech.MET1, rx, y - 300, ring_r[0] + 10, y + 300)

    # ---- via1 on every active head, on the unit's track
    for (col, s), (kind, track) in pl["units"].items():
        for side in ("l", "r"):
            x0, x1 = track_abs(col, side, track)
            via1(x0, x1, s)

    # ---- met2 straps and end pads
    for (col, side, track, s0, s1, net) in pl["straps"]:
        x0, x1 = track_abs(col, side, track)
        R(tech.MET2, x0, slot_y(s0) - P.PAD_Y, x1, slot_y(s1) + P.PAD_Y)
    for (col, side, track, slot) in pl["ends"]:
        x0, x1 = track_abs(col, side, track)
        y = slot_y(slot)
        R(tech.MET2, x0, y - P.PAD_Y, x1, y + P.PAD_Y)

    # ---- channel links, risers and their via2
    def riser(e, y_far):
        col, side, track, slot = e
        x0, x1 = track_abs(col, side, track)
        y = slot_y(slot)
        R(tech.MET2, x0, min(y, y_far), x1, max(y, y_far))

    for chan, tracks, ty in ((top, t_top, top_track_y), (bot, t_bot, bot_track_y)):
        for (x0, x1, ends_, net), t in zip(chan, tracks):
            ya, yb = ty(t)
            # 0.1 past the end cuts: m3.4 0.065 where a cut sits 0.05 inside a 0.3 line
            R(tech.MET3, x0 - 100, ya, x1 + 100, yb)
            for e in ends_:
                if e[0] == "line":
                    lx0, lx1 = line_abs(*LINE_TRACK[e[1]])
                    R(tech.MET2, lx0, slot_y(S_LO) - P.PAD_Y, lx1, yb)
                    via2(lx0, lx1, (ya + yb) // 2)
                    continue
                ex0, ex1 = riser_x(e)
                far = yb if chan is top else ya
                riser(e, far)
                via2(ex0, ex1, (ya + yb) // 2)

    # ---- VDD bar (bottom edge): OUTP's load enters column 9 at its bottom end (left head,
    # track I, slot 1), OUTN's column 0 (right head, track I, slot 1)
    vdd_in = (le[("LP", lp_order[0], "lo")], le[("LN", ln_order[0], "lo")])
    vx0 = min(riser_x(e)[0] for e in vdd_in)
    vx1 = max(riser_x(e)[1] for e in vdd_in)
    R(tech.MET3, vx0, vdd_y[0], vx1, vdd_y[1])
    for e in vdd_in:
        riser(e, vdd_y[0])
        via2(*riser_x(e), (vdd_y[0] + vdd_y[1]) // 2)
    pin("VDD", tech.MET3_LABEL, tech.MET3_PIN, tech.MET3, vx0, vdd_y[0], vx1, vdd_y[1])

    # ---- OUTP (column 0, slot 0, left head, track O) and OUTN (column 9, slot 0, right head,
    # track O), down to the bottom edge under the VDD bar
    for name, e in (("OUTP", le[("LP", lp_order[-1], "lo")]),
                    ("OUTN", le[("LN", ln_order[-1], "lo")])):
        riser(e, y_bot)
        x0, x1 = riser_x(e)
        pin(name, tech.MET2_LABEL, tech.MET2_PIN, tech.MET2, x0, y_bot, x1, y_bot + 500)

    # ---- the 16 string lines: full column height on met2, a met3 stub from the node
    for n, where in sorted(pl["snode"].items()):
        name = node_name(n)
        if n == HALF:
            name = "mid"
        if name not in LINE_TRACK:
            continue
        lx0, lx1 = line_abs(*LINE_TRACK[name])
        if where[0] == "strap":
            _, col, side, track, s0, s1 = where
            yc = (slot_y(s0) + slot_y(s1)) // 2
        else:
            _, col, side, track, slot = where
            yc = slot_y(slot)
        if col != LINE_TRACK[name][0]:
            raise SystemExit(f"line {name} is drawn in column {LINE_TRACK[name][0]}, "
                             f"its node in column {col}")
        tx0, tx1 = track_abs(col, side, track)
        via2(tx0, tx1, yc)
        via2(lx0, lx1, yc)
        sx0, sx1 = min(tx0, lx0) - 100, max(tx1, lx1) + 100   # m3.4 past the line's cut
        R(tech.MET3, sx0, yc - STUB_W // 2, sx1, yc + STUB_W // 2)
        if name == "mid":
            continue        # drawn with the top channel
        R(tech.MET2, lx0, y_bot, lx1, FIELD_Y1)
        pin(name, tech.MET2_LABEL, tech.MET2_PIN, tech.MET2, lx0, y_bot, lx1, y_bot + 500)

    # ---- VSS lines on the body tracks that carry no string line, via1 to the bottom ring
    used = set(LINE_TRACK.values())
    for col in range(NCOL):
        for t in LINE_SET:
            if (col, t) in used:
                continue
            lx0, lx1 = line_abs(col, t)
            R(tech.MET2, lx0, ring_lo[0], lx1, FIELD_Y1)
            cuts(tech.VIA1, lx0, ring_lo[0], lx1, ring_lo[1], P.VIA1, P.VIA1_SP, 75)

    # ---- VSS on the ring's met1 (bottom-left corner)
    pin("VSS", tech.MET1_LABEL, tech.MET1_PIN, tech.MET1, ring_l[0], ring_lo[0],
        ring_l[0] + 2000, ring_lo[1])
    return cell, ports


def report():
    pl = plan()
    check_plan(pl)
    cen = centroids(pl)
    centre = ((NCOL - 1) / 2, (NSLOT - 1) / 2)
    lines = [f"array centre (col, slot) = {centre}"]
    for k, v in cen.items():
        lines.append(f"{k:6s} centroid col {v[0]:.3f} slot {v[1]:.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", "--output", default="build/lay_r/kg_degen.gds")
    ap.add_argument("--centroids", action="store_true", help="print each section's centroid")
    args = ap.parse_args()
    if args.centroids:
        print(report())
    cell, ports = draw_degen()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    P.write(cell, args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {args.output}: kg_degen {x1 - x0:.3f} x {y1 - y0:.3f} um, "
          f"lower-left ({x0:.3f}, {y0:.3f})")
    for k, (layer, x, y) in ports.items():
        print(f"  {k:5s} {layer} ({x:.3f}, {y:.3f})")
