"""kg_degen: the tapped res_high_po string and the two loads, one common-centroid array.

    python3 layout/degen.py            # writes build/lay_r/kg_degen.gds
    draw_degen() -> (cell, ports)      # ports: name -> (layer, x, y) in um, a point on the port's metal

Netlist: circuit/kg_degen.spice (circuit/gen_kg_degen.py): 136 units Aa -> Ab with taps ta1..ta7
(P_A units from Aa) and tb1..tb7 (P_B units from Ab), two loads of 108 units VDD -> OUTP and
VDD -> OUTN. Every unit is passives.res_unit(); the dummies are passives.res_dummy() on VSS.

Floorplan. The units lie along x, in 12 columns of 38 slots (pitch 11.5 um in x, 1.89 um in y:
the unit's 10.995 um of poly and 1.41 um width, 0.48 um apart, poly.9). Columns -1 and 10 and
slots -1 and 36 are dummies, a ring around the active 10 x 36. Active columns, left to right:

    col   0   1    2   3   4    5    6   7   8    9
          L   Sa1  L   L   Sa2  Sb2  L   L   Sb1  L

- L (load): both loads in ABBA order up the column (OUTP's load at slots 0,3,4,7,..,35; OUTN's at
  1,2,5,6,..,34), 18 units each, so each column holds the two loads with one centroid (its
  centre). Six load columns, symmetric about the array's centre line: each load's centroid is
  the array's centre.
- Sa1/Sa2: string units 1..34 (slot k) and 35..68 (slot 69-k); slots 0 and 35 are dummies.
  Sb1/Sb2 are their images through the array's centre point (col 9-c, slot 35-s, heads swapped):
  b-unit k (k units from Ab) sits opposite a-unit k, so the section selected by every code,
  the units past ta_c and tb_c, has its centroid at the array's centre.
Units of one load in a column are joined on met2 straps along two x-tracks of the head column
(OUTP's load on track O, OUTN's on track I; the string's on I), each head with one via1 array:
every unit has the same head contacts. A load strap spans 1 or 3 slots (4 or 8 squares of
0.9 um met2), a string strap 1 slot: at the kit's 0.125 ohm/sq for met2 the difference is
about 0.4 ohm a unit against 1852, 0.02 % of the ratio. Column segments are chained through
met3 links in a channel below and one above the array (load columns alternate direction),
risers on met2. 104 dummies: columns -1 and 10, slots -1 and 36, slots 0 and 35 of the
string columns, each with met1 over both heads, tied to the p-tap ring (VSS).

Ports. The 16 string lines (Aa, ta1..ta7, Ab, tb1..tb7) run on met2 the full height of their
column, whatever the height of their node, so that the a and b lines carry equal wire
capacitance, and end at the bottom edge (pins there). Five body tracks per column carry met2,
string lines or VSS lines, so that every unit has the same metal over it. OUTP and OUTN leave
at the top edge on met2, VDD is a met3 bar along the top edge; VSS is the p-tap ring (met1)
around the units. The block is 139.525 x 81.720 um, lower-left corner at (0, 0).
"""
import importlib.util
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
PX = 11500                          # column pitch: 10.995 poly + 0.505 (poly.9 0.48)
NSLOT = 36                          # active slots a column (0..35); dummies at -1 and 36
NCOL = 10                           # active columns (0..9); dummies at -1 and 10
KIND = ["L", "Sa1", "L", "L", "Sa2", "Sb2", "L", "L", "Sb1", "L"]
W2 = P.RES_W // 2

# Body-region met2 lines (the 16 string lines and the mid-string link), 0.3 wide, 0.6 pitch,
# between the inner head tracks (m2.2 0.14 to track I): tracks 0..10 in unit x.
LINE_W = 300
LINE_X0 = P.TRACK_I[1] - P.HEAD + P.M2_SP   # 0.15 um into the body
LINE_PITCH = 600
N_LINES = 11
if LINE_X0 + LINE_PITCH * (N_LINES - 1) + LINE_W + P.M2_SP > P.RES_L - (P.TRACK_I[1] - P.HEAD):
    raise SystemExit("body tracks: the last line comes within m2.2 of the right head's track I")
# Every active column carries met2 lines on the same five body tracks (a set that is its own
# image, i <-> 10 - i), so that every unit, string or load, has the same metal over its body;
# a track that carries no string line carries a VSS line. Body-track of each string line:
# col 1 and its image col 8, col 4 and its image col 5.
LINE_SET = (0, 3, 5, 7, 10)
LINE_TRACK = {"Aa": (1, 0), "ta1": (1, 3), "ta2": (1, 5), "ta3": (1, 7),
              "Ab": (8, 10), "tb1": (8, 7), "tb2": (8, 5), "tb3": (8, 3),
              "ta4": (4, 0), "ta5": (4, 3), "ta6": (4, 5), "ta7": (4, 7), "mid": (4, 10),
              "tb4": (5, 10), "tb5": (5, 7), "tb6": (5, 5), "tb7": (5, 3)}
if any(t not in LINE_SET for _, t in LINE_TRACK.values()):
    raise SystemExit("LINE_TRACK: a string line off the five body tracks")

RING_GAP = P.RES_SPACE              # poly.9: tap 0.48 from the poly resistors
CH_GAP = 600                        # from the ring's metal to the first channel track
CH_W = 500                          # met3 link width (m3.1 0.3)
CH_PITCH = 900                      # 0.4 between links (m3.2 0.3)
EDGE = 600                          # channel's last track to the block's edge
VDD_W = 1000                        # the VDD bar on met3
STUB_W = 500                        # met3 stub from a node to its line

# the tap table, read from the netlist generator so that the layout follows it
_spec = importlib.util.spec_from_file_location(
    "gen_kg_degen", Path(__file__).resolve().parents[1] / "circuit" / "gen_kg_degen.py")
G = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(G)

N_STRING = G.N_STRING
N_LOAD = G.N_LOAD
HALF = N_STRING // 2
if (N_STRING, N_LOAD, HALF) != (136, 108, 68):
    raise SystemExit("degen.py is drawn for 136 string units (68 a side) and 108-unit loads")


def node_name(n):
    """String node n (0..136 from Aa), named as the netlist names it."""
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
    The order in which the column segments are chained is drawn in _draw (the channel links).
    """
    units, straps, ends, snode = {}, [], {}, {}
    for col, kind in enumerate(KIND):
        if kind == "L":
            a = [s for s in range(NSLOT) if s % 4 in (0, 3)]       # OUTP's load, track O
            b = [s for s in range(NSLOT) if s % 4 in (1, 2)]       # OUTN's load, track I
            for s in a:
                units[(col, s)] = ("LP", "O")
            for s in b:
                units[(col, s)] = ("LN", "I")
            for i, (s0, s1) in enumerate(zip(a, a[1:])):
                straps.append((col, "r" if i % 2 == 0 else "l", "O", s0, s1, ("LP", col, i)))
            for i, (s0, s1) in enumerate(zip(b, b[1:])):
                straps.append((col, "l" if i % 2 == 0 else "r", "I", s0, s1, ("LN", col, i)))
            ends[(col, "l", "O", a[0])] = ("LP", col, "lo")
            ends[(col, "l", "O", a[-1])] = ("LP", col, "hi")
            ends[(col, "r", "I", b[0])] = ("LN", col, "lo")
            ends[(col, "r", "I", b[-1])] = ("LN", col, "hi")
            continue
        # string column: 34 units at slots 1..34
        half = kind[1]               # 'a' or 'b'
        part = int(kind[2])          # 1 (outer units) or 2 (inner units)
        for s in range(1, NSLOT - 1):
            units[(col, s)] = ("S", "I")
        for s in range(1, NSLOT - 2):
            # pair (s, s+1): Sa columns strap on the right for odd s, Sb (the images) on the left
            odd = s % 2 == 1
            side = ("r" if odd else "l") if half == "a" else ("l" if odd else "r")
            # string node between the two units
            if half == "a":
                # a-unit k at slot k (Sa1) or at slot 69 - k (Sa2)
                n = s if part == 1 else 68 - s
            else:
                # b-index j at slot 35 - j (Sb1) or j - 34 (Sb2); b-node j = string node 136 - j
                j = (NSLOT - 1 - (s + 1)) if part == 1 else 34 + s
                n = N_STRING - j
            straps.append((col, side, "I", s, s + 1, ("S", n)))
            snode[n] = ("strap", col, side, "I", s, s + 1)
        eside = "l" if half == "a" else "r"
        lo_slot, hi_slot = 1, NSLOT - 2
        if half == "a":
            n_lo, n_hi = (0, 34) if part == 1 else (68, 34)
        else:
            n_lo, n_hi = (N_STRING - 34, N_STRING) if part == 1 else (N_STRING - 34, HALF)
        # Sb1: b-unit 34 at slot 1 (b-node 34), b-unit 1 at slot 34 (Ab);
        # Sb2: b-unit 35 at slot 1 (b-node 34), b-unit 68 at slot 34 (the mid node 68)
        for slot, n in ((lo_slot, n_lo), (hi_slot, n_hi)):
            ends[(col, eside, "I", slot)] = ("S", n)
            # nodes 34 and 102 end two columns each: their lines are drawn in Sa1 and Sb1
            if part == 1:
                snode[n] = ("end", col, eside, "I", slot)
            else:
                snode.setdefault(n, ("end", col, eside, "I", slot))
    return dict(units=units, straps=straps, ends=ends, snode=snode)


def check_plan(pl):
    """Walk the drawn chains and compare them with the netlist: 136 string units Aa..Ab in
    order, two loads of 108, every tap at its unit boundary."""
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
        raise SystemExit("string: not every unit 1..136 is drawn once")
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
    # string unit n (1..136) position: its two heads carry nodes n-1 and n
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

    lp_order = [0, 2, 3, 6, 7, 9]
    ln_order = [9, 7, 6, 3, 2, 0]
    top, bot = [], []     # (x0, x1, [ends], net)

    def link(chan, ends_, net):
        xs = [x for e in ends_ for x in riser_x(e)]
        chan.append((min(xs), max(xs), ends_, net))

    # loads: column i of the order is entered at the top for even i (VDD side) and left
    # at the bottom, so links alternate bottom, top, bottom, ...
    for name, order, side, track, lo, hi in (("LP", lp_order, "l", "O", 0, NSLOT - 1),
                                             ("LN", ln_order, "r", "I", 1, NSLOT - 2)):
        for i, (c0, c1) in enumerate(zip(order, order[1:])):
            if i % 2 == 0:
                link(bot, [(c0, side, track, lo), (c1, side, track, lo)], f"{name}{i}")
            else:
                link(top, [(c0, side, track, hi), (c1, side, track, hi)], f"{name}{i}")
    # string: ta3 (col 1 top -> col 4 top), tb3 (col 8 bottom -> col 5 bottom),
    # mid node 68: col 4 slot 1 through its body line to the top, to col 5 slot 34
    link(top, [(1, "l", "I", NSLOT - 2), (4, "l", "I", NSLOT - 2)], "ta3")
    link(bot, [(8, "r", "I", 1), (5, "r", "I", 1)], "tb3")
    mx = line_abs(*LINE_TRACK["mid"])
    m5 = track_abs(5, "r", "I")
    top.append((min(mx[0], m5[0]), max(mx[1], m5[1]), [("line", "mid"), (5, "r", "I", NSLOT - 2)],
                "mid"))
    t_top, n_top = _alloc(top)
    t_bot, n_bot = _alloc(bot)

    # vertical stack (field coordinates): bottom channel, ring, field, ring, top channel, VDD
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

    vdd_y = (top_track_y(n_top)[0] + 200, top_track_y(n_top)[0] + 200 + VDD_W)
    y_top = vdd_y[1] + EDGE
    y_bot = bot_track_y(n_bot - 1)[0] - EDGE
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
    # strips, and the string columns' slot-0/35 dummies to the ring-row dummy beside them
    mid_body = P.RES_L // 10 * 5      # body middle on the 5 nm grid
    for col in range(-1, NCOL + 1):
        ox = unit_origin(col, 0)[0]
        x0, x1 = ox + mid_body - 500, ox + mid_body + 500
        R(tech.MET1, x0, ring_lo[1] - 10, x1, slot_y(-1))
        R(tech.MET1, x0, slot_y(NSLOT), x1, ring_hi[0] + 10)
        if 0 <= col < NCOL and KIND[col] != "L":
            R(tech.MET1, x0, slot_y(-1), x1, slot_y(0))
            R(tech.MET1, x0, slot_y(NSLOT - 1), x1, slot_y(NSLOT))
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
                    R(tech.MET2, lx0, slot_y(1) - P.PAD_Y, lx1, yb)
                    via2(lx0, lx1, (ya + yb) // 2)
                    continue
                ex0, ex1 = riser_x(e)
                far = yb if chan is top else ya
                riser(e, far)
                via2(ex0, ex1, (ya + yb) // 2)

    # ---- VDD bar: OUTP's load enters column 0 at its top end, OUTN's column 9
    R(tech.MET3, track_abs(0, "l", "O")[0], vdd_y[0], track_abs(9, "r", "I")[1], vdd_y[1])
    for e in ((0, "l", "O", NSLOT - 1), (9, "r", "I", NSLOT - 2)):
        riser(e, vdd_y[1])
        via2(*riser_x(e), (vdd_y[0] + vdd_y[1]) // 2)
    vx0 = track_abs(0, "l", "O")[0]
    vx1 = track_abs(9, "r", "I")[1]
    pin("VDD", tech.MET3_LABEL, tech.MET3_PIN, tech.MET3, vx0, vdd_y[0], vx1, vdd_y[1])

    # ---- OUTP (column 9, slot 35, left head, track O) and OUTN (column 0, slot 34, right, I)
    for name, e in (("OUTP", (9, "l", "O", NSLOT - 1)), ("OUTN", (0, "r", "I", NSLOT - 2))):
        riser(e, y_top)
        x0, x1 = riser_x(e)
        pin(name, tech.MET2_LABEL, tech.MET2_PIN, tech.MET2, x0, y_top - 500, x1, y_top)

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
