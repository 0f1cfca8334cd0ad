# ==============================================================================
# taigate_core.py
# Taigate core layout in klayout.db
# ==============================================================================

import math
import os

import klayout.db as db

# ==============================================================================
# Device sizes
# ==============================================================================

# nfet_01v8 at l = 0.15: finger width and fingers
NFET = {
    "m1":      (2.5, 48),
    "replica": (2.5, 1),
    "m2":      (2.5, 48),
    "m3":      (2.5, 50),
    "m4":      (2.5, 50),
    "mid":     (2.5, 1),
    "enable":  (1.0, 1),
    "clamp":   (1.0, 1),
    "cut":     (1.0, 1),
    "switch":  (3.0, 8),
}

# cap_mim_m3_1: w and l
MIM = {
    "cin":      (42,   42),
    "cbcg":     (30,   30),
    "cdec":     (30,   30),
    "ccasg_cg": (20,   20),
    "cenf":     (14,   14),
    "cc":       (22,   22),
    "ccasg_cs": (20,   20),
    "c1":       (16,   16),
    "c2":       (15,   15),
    "unit":     (4.25, 4.25),
}

# res_high_po: w, total l and straight segments in series
RES = {
    "r1":       (2.85, 3.0,  1),
    "rdec":     (5.73, 0.52, 1),
    "rcasg_cg": (0.69, 20,   2),
    "rsh":      (0.69, 4.0,  4),
    "riscg":    (0.69, 41,   5),
    "riscs":    (0.69, 41,   5),
    "renf":     (0.35, 10,   1),
    "renp":     (0.35, 200,  5),
    "ren":      (0.35, 100,  5),
    "rmid":     (0.35, 50,   5),
    "rcasg_cs": (0.69, 20,   2),
    "rdeg":     (1.41, 1.5,  1),
    "rout":     (1.41, 7.47, 1),
    "rtop":     (0.35, 2,    1),
    "rbot":     (0.35, 100,  5),
    "rgate":    (0.35, 20,   1),
    "rkeep":    (0.35, 100,  5),
}

# parallel copies
COUNT = {"cin": 3, "cbcg": 2, "rdec": 2, "rdeg": 14}

# trim bank units from the left, by bit
BANK = [2, 1, 2, 0, 2, 1, 2]

# ==============================================================================
# Layers and cuts
# ==============================================================================

LAYERS = {
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "poly_rs": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "subcut":  (81, 53),
}

LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and space
CUTS = {
    "licon": (0.17, 0.17),
    "mcon":  (0.17, 0.19),
    "via":   (0.15, 0.17),
    "via2":  (0.20, 0.20),
    "via3":  (0.20, 0.20),
}

# metal, the cut above it and that cut's enclosure
STACK = [
    ("met1", "via",  0.085),
    ("met2", "via2", 0.085),
    ("met3", "via3", 0.09),
    ("met4", None,   0),
]

GRID = 0.005

# ==============================================================================
# Primitives
# ==============================================================================

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    shape = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)
    return shape


def label(cell, metal, shape, text):
    centre = db.DTrans(snap(shape.center().x), snap(shape.center().y))
    cell.shapes(cell.layout().layer(*LABELS[metal])).insert(
        db.DText(text, centre))


def positions(start, stop, size, space):
    count = max(1, int((stop - start + space + 1e-6) / (size + space)))
    slack = stop - start - count * size - (count - 1) * space
    first = start + math.floor(slack / 2 / GRID + 1e-6) * GRID
    return [first + k * (size + space) for k in range(count)]


def cuts(cell, cut, x1, y1, x2, y2):
    size, space = CUTS[cut]
    for x in positions(x1, x2, size, space):
        for y in positions(y1, y2, size, space):
            box(cell, cut, x, y, x + size, y + size)


def via_stack(cell, x1, y1, x2, y2, bottom="met1", top="met4"):
    names = [metal for metal, _, _ in STACK]
    levels = STACK[names.index(bottom):names.index(top) + 1]
    for metal, cut, enclosure in levels:
        shape = box(cell, metal, x1, y1, x2, y2)
        if metal != top:
            cuts(cell, cut, x1 + enclosure, y1 + enclosure, x2 - enclosure,
                 y2 - enclosure)
    return shape


def stack_box(cell, shape, bottom="met1", top="met4"):
    return via_stack(cell, shape.left, shape.bottom, shape.right, shape.top,
                     bottom, top)

# ==============================================================================
# nfet rows
# ==============================================================================

# Vertical offsets are measured outwards from the diffusion's top or bottom
# edge, horizontal ones outwards from an island's end.
GATE       = 0.15
STRIPE     = 0.29
PITCH      = GATE + STRIPE
CONTACT    = 0.17
IMPLANT    = 0.125
STRIPE_END = 0.08
LICON_END  = 0.16
MCON_END   = 0.14
VIA_END    = 0.165
REACH      = 0.72
STRAP      = (0.10, 0.45)
STRAP_CUT  = (0.19, 0.36)
STRAP_LI   = (0.11, 0.44)
STRAP_MET1 = (0.13, 0.42)
STRAP_NPC  = (0.09, 0.46)
ENDCAP     = 0.13
END_PAD    = 0.18
TAP        = 0.29
RING       = (0.65, 1.45)
COLUMN     = (0.30, 1.30)
NARROW     = (0.30, 0.62)
SIDE       = (1.70, 2.70)
BUS        = 1.5


def fingers(source, gate, drain, count):
    """Gate and right-hand stripe of each finger after a source stripe."""
    return [(gate, source if k % 2 else drain) for k in range(count)]


def dummies(net, count):
    return [(net, net)] * count


def device(x, source, gate, drain, count, **options):
    """An island of one device with a dummy at each end."""
    body = fingers(source, gate, drain, count)
    pairs = dummies(source, 1) + body + dummies(body[-1][1], 1)
    return dict(x=x, first=source, pairs=pairs, **options)


def island_width(island):
    return len(island["pairs"]) * PITCH + STRIPE


def band(y_bottom, y_top, side, offsets):
    near, far = offsets
    if side < 0:
        return y_bottom - far, y_bottom - near
    return y_top + near, y_top + far


def stripe(cell, x, y_bottom, y_top, vias, metal=None):
    """Source or drain stripe with li, met1 over `metal` (the whole stripe
    by default) and vias to met2 over `vias`, if given."""
    centre = x + (STRIPE - CONTACT) / 2
    via_x = x + (STRIPE - 0.15) / 2
    low, high = metal or (y_bottom + STRIPE_END, y_top - STRIPE_END)
    box(cell, "li", centre, y_bottom + STRIPE_END, centre + CONTACT,
        y_top - STRIPE_END)
    box(cell, "met1", x, low, x + STRIPE, high)
    for y in positions(y_bottom + LICON_END, y_top - LICON_END,
                       *CUTS["licon"]):
        box(cell, "licon", centre, y, centre + CONTACT, y + CONTACT)
    edge = MCON_END - STRIPE_END
    for y in positions(low + edge, high - edge, *CUTS["mcon"]):
        box(cell, "mcon", centre, y, centre + CONTACT, y + CONTACT)
    for y in positions(*vias, *CUTS["via"]) if vias else ():
        box(cell, "via", via_x, y, via_x + 0.15, y + 0.15)


def tap_strip(cell, x1, y1, x2, y2, inset):
    """Tap with its implant, li and contacts. Contacts keep `inset` from
    the ends, so that crossing strips keep the licon and mcon spacings."""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    box(cell, "li", x1, y1, x2, y2)
    margin = (TAP - CONTACT) / 2
    if x2 - x1 > y2 - y1:
        area = (x1 + inset, y1 + margin, x2 - inset, y2 - margin)
    else:
        area = (x1 + margin, y1 + inset, x2 - margin, y2 - inset)
    cuts(cell, "licon", *area)
    cuts(cell, "mcon", *area)


def ptap_ring(cell, outer, inner):
    """p-tap ring between two boxes. The taps lie along the inner edge, the
    met1 fills the band, and each vertical side is stacked to met4. Returns
    the two side stacks."""
    x1, y1, x2, y2 = outer.left, outer.bottom, outer.right, outer.top
    u1, v1, u2, v2 = inner.left, inner.bottom, inner.right, inner.top

    # taps
    # Rows end 0.12 um inside the tap (licon.7), and the side columns stop
    # short of the rows to keep the licon and mcon spacings at the corners.
    tap_strip(cell, u1 - TAP, v1 - TAP, u2 + TAP, v1, 0.12)
    tap_strip(cell, u1 - TAP, v2, u2 + TAP, v2 + TAP, 0.12)
    tap_strip(cell, u1 - TAP, v1, u1, v2, 0.19)
    tap_strip(cell, u2, v1, u2 + TAP, v2, 0.19)

    # metal
    box(cell, "met1", x1, y1, x2, v1)
    box(cell, "met1", x1, v2, x2, y2)
    sides = []
    for a, b in ((x1, u1), (u2, x2)):
        box(cell, "met1", a, y1, b, y2)
        sides.append(via_stack(cell, a, v1 + TAP, b, v2 - TAP))
    return sides


def island(cell, y, w, spec, down, row_top):
    """Draws one island and returns its stripes, gate net and columns."""
    x, first, pairs = spec["x"], spec["first"], spec["pairs"]
    w = spec.get("w", w)
    top = y + w
    nets = [first] + [net for _, net in pairs]
    gates = [net for net, _ in pairs]
    xs = [x + k * PITCH for k in range(len(nets))]
    gx = [x + STRIPE + k * PITCH for k in range(len(gates))]
    right = xs[-1] + STRIPE

    # diffusion
    box(cell, "diff", x, y, right, top)
    box(cell, "nsdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, top + IMPLANT)

    # stripes
    # A stripe meets met2 only near its own bus, which keeps source and drain
    # met2 from running side by side along the fingers.
    # With `short` set, a stripe keeps met1 only near its own bus, so that
    # source and drain met1 do not face each other along the fingers.
    short = spec.get("short", False)
    for sx, net in zip(xs, nets):
        if net in down:
            metal = (y + STRIPE_END, y + REACH + STRIPE_END) if short \
                else None
            stripe(cell, sx, y, top, (y + VIA_END, y + REACH - 0.085), metal)
            box(cell, "met2", sx, y - RING[1], sx + STRIPE, y + REACH)
        else:
            metal = (top - REACH - STRIPE_END, top - STRIPE_END) if short \
                else None
            stripe(cell, sx, y, top, (top - REACH + 0.085, top - VIA_END),
                   metal)
            box(cell, "met2", sx, top - REACH, sx + STRIPE, row_top + RING[1])

    # gates
    # A gate on the net of a stripe beside it is tied to that stripe on li.
    # LVS drops a dummy only when its gate, source and drain are one net.
    # `straps` names the ends at which the gates are contacted.
    tied = [gates[k] in (nets[k], nets[k + 1]) for k in range(len(gates))]
    strapped = [k for k in range(len(gates)) if not tied[k]]
    sides = spec.get("straps", (-1, 1))
    for k, gate_x in enumerate(gx):
        if tied[k]:
            box(cell, "poly", gate_x, y - STRAP[1], gate_x + GATE,
                top + ENDCAP)
        else:
            box(cell, "poly", gate_x,
                y - (STRAP[0] if -1 in sides else ENDCAP), gate_x + GATE,
                top + (STRAP[0] if 1 in sides else ENDCAP))

    # straps
    columns = {}
    gate_net = None
    if strapped:
        gate_net = gates[strapped[0]]
        if any(gates[k] != gate_net for k in strapped) or \
                strapped != list(range(strapped[0], strapped[-1] + 1)):
            raise ValueError("an island takes one run of strapped gates")
        cut_left = gx[strapped[0]] + GATE / 2 - CONTACT / 2
        cut_right = gx[strapped[-1]] + GATE / 2 + CONTACT / 2
        metal_bottom = band(y, top, -1, STRAP_MET1)[0] if -1 in sides \
            else top - 0.5
        metal_top = band(y, top, 1, STRAP_MET1)[1] if 1 in sides else y + 0.5
        for side in spec.get("columns", ("west", "east")):
            a, b = spec.get("column", COLUMN)
            columns[side] = box(cell, "met1", *(
                (x - b, metal_bottom, x - a, metal_top) if side == "west"
                else (right + a, metal_bottom, right + b, metal_top)))
        west = columns["west"].left if "west" in columns else cut_left - 0.06
        east = columns["east"].right if "east" in columns \
            else cut_right + 0.06
        for side in sides:
            strap = band(y, top, side, STRAP)
            cut = band(y, top, side, STRAP_CUT)
            box(cell, "poly", cut_left - 0.05, strap[0], cut_right + 0.05,
                strap[1])
            for k in strapped:
                centre = gx[k] + GATE / 2 - CONTACT / 2
                box(cell, "licon", centre, cut[0], centre + CONTACT, cut[1])
                box(cell, "mcon", centre, cut[0], centre + CONTACT, cut[1])
            low, high = band(y, top, side, STRAP_LI)
            if spec.get("patches"):
                for k in strapped:
                    centre = gx[k] + GATE / 2 - CONTACT / 2
                    box(cell, "li", centre, low, centre + CONTACT, high)
            else:
                box(cell, "li", cut_left, low, cut_right, high)
            low, high = band(y, top, side, STRAP_MET1)
            box(cell, "met1", west, low, east, high)
        if 1 in sides:
            low, high = band(y, top, 1, STRAP_NPC)
            box(cell, "npc", cut_left - 0.10, low, cut_right + 0.10, high)

    # tied gates
    # Each run of tied gates on one net shares a poly pad under the
    # diffusion. Its contacts sit under the run's inner stripes, or under
    # the end stripe where a lone dummy ends the island.
    strap = band(y, top, -1, STRAP)
    cut = band(y, top, -1, STRAP_CUT)
    local = band(y, top, -1, STRAP_LI)
    k = 0
    while k < len(gates):
        if not tied[k]:
            k += 1
            continue
        net, last = gates[k], k
        while last + 1 < len(gates) and tied[last + 1] and \
                gates[last + 1] == net:
            last += 1
        pad = [gx[k], gx[last] + GATE]
        drops = [j for j in range(k + 1, last + 1) if nets[j] == net]
        contacts = [xs[j] + (STRIPE - CONTACT) / 2 for j in drops]
        for end, j in ((0, k), (1, last + 1)):
            if j in (0, len(nets) - 1) and nets[j] == net:
                drops.append(j)
                if not contacts:
                    if end == 0:
                        pad[0] -= END_PAD
                        contacts.append(pad[0] + 0.08)
                    else:
                        pad[1] += END_PAD
                        contacts.append(pad[1] - 0.08 - CONTACT)
        box(cell, "poly", pad[0], strap[0], pad[1], strap[1])
        for cx in contacts:
            box(cell, "licon", cx, cut[0], cx + CONTACT, cut[1])
        lefts = [xs[j] + (STRIPE - CONTACT) / 2 for j in drops] + contacts
        box(cell, "li", min(lefts), local[0], max(lefts) + CONTACT, local[1])
        for j in drops:
            centre = xs[j] + (STRIPE - CONTACT) / 2
            box(cell, "li", centre, local[0], centre + CONTACT, y + STRIPE_END)
        k = last + 1
    low, high = band(y, top, -1, STRAP_NPC)
    box(cell, "npc", x - 0.02, low, right + 0.02, high)
    return dict(xs=xs, nets=nets, right=right, gate=gate_net,
                columns=columns)


def nfet_row(cell, y, w, islands, down, spans=None, extent=None, side=SIDE,
             ties=()):
    """Islands on one poly pitch in one p-tap ring. Stripes on the nets in
    `down` drop to the bottom bus, the others rise to the top bus, each bus
    cut into one met2 and met3 segment a net. `spans` widens a segment that
    another row shares, `extent` widens the ring, and the bottom segments
    of the nets in `ties` are joined to the ring. Returns the buses by net,
    the islands, the ring box and its two side stacks."""
    top = y + w
    drawn = [island(cell, y, w, spec, down, top) for spec in islands]

    # buses
    reach = {}
    for index, item in enumerate(drawn):
        for sx, net in zip(item["xs"], item["nets"]):
            left, right = reach.get((index, net), (sx, sx + STRIPE))
            reach[index, net] = (min(left, sx), max(right, sx + STRIPE))
    buses = {}
    for (_, net), (left, right) in reach.items():
        left, right = (spans or {}).get(net, (left, right))
        level = band(y, top, -1 if net in down else 1, (RING[1], RING[1] + BUS))
        buses[net] = via_stack(cell, left, level[0], right, level[1], "met2",
                               "met3")
        if net in ties:
            box(cell, "met2", left, y - RING[1], right, y - RING[0])
            cuts(cell, "via", left + 0.085, y - RING[1] + 0.085, right - 0.085,
                 y - RING[0] - 0.085)

    # substrate ring
    west = islands[0]["x"] - side[1]
    east = drawn[-1]["right"] + side[1]
    if extent:
        west, east = min(west, extent[0]), max(east, extent[1])
    outer = db.DBox(snap(west), snap(y - RING[1]), snap(east),
                    snap(top + RING[1]))
    inner = db.DBox(snap(west + side[1] - side[0]), snap(y - RING[0]),
                    snap(east - side[1] + side[0]), snap(top + RING[0]))
    sides = ptap_ring(cell, outer, inner)
    return dict(buses=buses, islands=drawn, ring=outer, sides=sides)

# ------------------------------------------------------------------------------
# Stacked cascode
# ------------------------------------------------------------------------------

# M2 stands on M1's diffusion. Each finger runs source, M1 gate, cascode
# stripe, M2 gate and drain, mirrored about every source and drain stripe.
# M1's gates are contacted at both ends and M2's at the north end only.
# Offsets are from the diffusion's edges as above.
CASC_STRAP  = (0.40, 0.63)
CASC_LI     = 0.80
SPLIT       = 0.77
SPLIT_REACH = 1.41
SOURCE_TOP  = 0.85
DRAIN       = 0.90
DRAIN_LINE  = (0.16, 0.80)
PAD_EDGE    = 0.06
G2_STRAP    = (0.66, 1.01)
G2_CUT      = (0.75, 0.92)
G2_LI       = (0.67, 1.00)
G2_MET1     = (0.69, 0.98)
G2_NPC      = (0.09, 1.02)
RING_NORTH  = (1.25, 2.05)


def cascode_pairs():
    """M1 and M2 finger by finger with two dummies at the west end and the
    replica between two dummies a side at the east end."""
    _, count = NFET["m1"]
    if NFET["m2"] != NFET["m1"] or count % 2:
        raise ValueError("M2 stacks on M1, an even number of fingers")
    stacks = []
    for _ in range(count // 2):
        stacks += [("BIAS_CG", "CASC"), ("CASG_CG", "INTERSTAGE"),
                   ("CASG_CG", "CASC"), ("BIAS_CG", "SOURCE")]
    ends = REPLICA_DUMMIES
    return (dummies("SOURCE", ends) + stacks + dummies("SOURCE", ends) +
            [("TOP", "TOP")] + dummies("TOP", ends))


def runs(gates, wanted):
    """First and last index of each run of adjacent gates on net `wanted`."""
    found, k = [], 0
    while k < len(gates):
        if gates[k] != wanted:
            k += 1
            continue
        last = k
        while last + 1 < len(gates) and gates[last + 1] == wanted:
            last += 1
        found.append((k, last))
        k = last + 1
    return found


def cascode_island(cell, x, y):
    """Draws the stacked row's diffusion, stripes and gates. Returns the
    stripes, the gate columns, M2's gate line and the drain riser."""
    w, _ = NFET["m1"]
    top = y + w
    pairs = cascode_pairs()
    nets = ["SOURCE"] + [net for _, net in pairs]
    gates = [net for net, _ in pairs]
    xs = [x + k * PITCH for k in range(len(nets))]
    gx = [x + STRIPE + k * PITCH for k in range(len(gates))]
    right = xs[-1] + STRIPE
    tied = [gates[k] in (nets[k], nets[k + 1]) for k in range(len(gates))]

    # The replica's source stripe reaches SOURCE through the dummies' li
    # pad, which leaves room between the SOURCE and TOP bus segments.
    bridge = nets.index("TOP") - 1

    box(cell, "diff", x, y, right, top)
    box(cell, "nsdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, top + IMPLANT)

    # cascode strap
    casc = [k for k, net in enumerate(nets) if net == "CASC"]
    west, east = xs[casc[0]], xs[casc[-1]] + STRIPE
    box(cell, "met1", west, y + CASC_STRAP[0], east, y + CASC_STRAP[1])

    # stripes
    for k, (sx, net) in enumerate(zip(xs, nets)):
        crossed = west < sx < east
        low = y + SPLIT if crossed else y + STRIPE_END
        if net == "CASC":
            centre = sx + (STRIPE - CONTACT) / 2
            box(cell, "li", centre, y + STRIPE_END, centre + CONTACT,
                y + CASC_LI)
            for cy in positions(y + LICON_END, y + CASC_LI - 0.08,
                                *CUTS["licon"]):
                box(cell, "licon", centre, cy, centre + CONTACT, cy + CONTACT)
            box(cell, "mcon", centre, y + CASC_STRAP[0] + 0.03,
                centre + CONTACT, y + CASC_STRAP[1] - 0.03)
        elif net == "INTERSTAGE":
            stripe(cell, sx, y, top, (top - DRAIN_LINE[1] + 0.085,
                                      top - DRAIN_LINE[0] - 0.085),
                   (top - DRAIN, top - STRIPE_END))
        elif k == bridge:
            stripe(cell, sx, y, top, None)
        else:
            reach = y + (SPLIT_REACH if crossed else REACH)
            stripe(cell, sx, y, top, (low + VIA_END - STRIPE_END,
                                      reach - 0.085),
                   (low, top - SOURCE_TOP if crossed else top - STRIPE_END))
            box(cell, "met2", sx, y - RING[1], sx + STRIPE, reach)

    # drain line
    # The drains join on a met2 line over the top of the diffusion, clear
    # of the source met1, and one riser at its east end leaves the ring.
    drains = [sx for sx, net in zip(xs, nets) if net == "INTERSTAGE"]
    box(cell, "met2", drains[0], top - DRAIN_LINE[1], drains[-1] + STRIPE,
        top - DRAIN_LINE[0])
    drain_riser = box(cell, "met2", drains[-1], top - DRAIN_LINE[1],
                      drains[-1] + STRIPE, top + RING_NORTH[1] + LINE_TALL)

    # gates
    for k, gate_x in enumerate(gx):
        if tied[k]:
            low, high = y - STRAP[1], top + ENDCAP
        elif gates[k] == "BIAS_CG":
            low, high = y - STRAP[1], top + STRAP[1]
        else:
            low, high = y - ENDCAP, top + G2_STRAP[1]
        box(cell, "poly", gate_x, low, gate_x + GATE, high)

    # M1 gate pads
    # Each pair of M1 gates about a source stripe shares a pad at each end,
    # with a contact on each gate.
    columns = {}
    m1_runs = runs(gates, "BIAS_CG")
    metal_bottom = band(y, top, -1, STRAP_MET1)[0]
    metal_top = band(y, top, 1, STRAP_MET1)[1]
    columns["west"] = box(cell, "met1", x - COLUMN[1], metal_bottom,
                          x - COLUMN[0], metal_top)
    columns["east"] = box(cell, "met1", right + COLUMN[0], metal_bottom,
                          right + COLUMN[1], metal_top)
    for side in (-1, 1):
        pad = band(y, top, side, STRAP)
        cut = band(y, top, side, STRAP_CUT)
        local = band(y, top, side, STRAP_LI)
        for first, last in m1_runs:
            box(cell, "poly", gx[first] - PAD_EDGE, pad[0],
                gx[last] + GATE + PAD_EDGE, pad[1])
            lefts = [gx[k] + GATE / 2 - CONTACT / 2 for k in
                     range(first, last + 1)]
            for cx in lefts:
                box(cell, "licon", cx, cut[0], cx + CONTACT, cut[1])
                box(cell, "mcon", cx, cut[0], cx + CONTACT, cut[1])
            box(cell, "li", lefts[0], local[0], lefts[-1] + CONTACT, local[1])
        low, high = band(y, top, side, STRAP_MET1)
        box(cell, "met1", columns["west"].left, low, columns["east"].right,
            high)

    # M2 gate strap
    m2 = [k for k, net in enumerate(gates) if net == "CASG_CG"]
    lefts = [gx[k] + GATE / 2 - CONTACT / 2 for k in m2]
    box(cell, "poly", lefts[0] - 0.05, top + G2_STRAP[0],
        lefts[-1] + CONTACT + 0.05, top + G2_STRAP[1])
    for cx in lefts:
        box(cell, "licon", cx, top + G2_CUT[0], cx + CONTACT, top + G2_CUT[1])
        box(cell, "mcon", cx, top + G2_CUT[0], cx + CONTACT, top + G2_CUT[1])
    box(cell, "li", lefts[0], top + G2_LI[0], lefts[-1] + CONTACT,
        top + G2_LI[1])
    casg = box(cell, "met1", lefts[0] - 0.06, top + G2_MET1[0],
               columns["east"].right, top + G2_MET1[1])

    # implants over the contacts
    box(cell, "npc", x - 0.02, y - STRAP_NPC[1], right + 0.02,
        y - STRAP_NPC[0])
    box(cell, "npc", gx[m1_runs[0][0]] - PAD_EDGE - 0.1, top + G2_NPC[0],
        gx[m1_runs[-1][1]] + GATE + PAD_EDGE + 0.1, top + G2_NPC[1])

    # dummy and replica ties
    # Each run of tied gates shares a poly pad under the diffusion, with its
    # contacts under the run's inner stripes.
    strap = band(y, top, -1, STRAP)
    cut = band(y, top, -1, STRAP_CUT)
    local = band(y, top, -1, STRAP_LI)
    for net in ("SOURCE", "TOP"):
        for first, last in runs([g if tied[k] else None
                                 for k, g in enumerate(gates)], net):
            drops = [j for j in range(first, last + 2) if nets[j] == net and
                     (first < j <= last or j in (0, len(nets) - 1, bridge))]
            box(cell, "poly", gx[first], strap[0], gx[last] + GATE, strap[1])
            inner = [j for j in drops if first < j <= last]
            for j in inner:
                cx = xs[j] + (STRIPE - CONTACT) / 2
                box(cell, "licon", cx, cut[0], cx + CONTACT, cut[1])
            lefts = [xs[j] + (STRIPE - CONTACT) / 2 for j in drops]
            box(cell, "li", min(lefts), local[0], max(lefts) + CONTACT,
                local[1])
            for cx in lefts:
                box(cell, "li", cx, local[0], cx + CONTACT, y + STRIPE_END)
    return dict(xs=xs, nets=nets, right=right, columns=columns, casg=casg,
                bridge=bridge, drain_riser=drain_riser)


def cascode_row(cell, x, y, extent=None):
    """The stacked row in its p-tap ring, with the SOURCE and TOP bus
    segments south of it. Returns the buses, the island, the ring and its
    two side stacks."""
    w, _ = NFET["m1"]
    top = y + w
    item = cascode_island(cell, x, y)

    # buses
    reach = {}
    for k, (sx, net) in enumerate(zip(item["xs"], item["nets"])):
        if net in ("CASC", "INTERSTAGE") or k == item["bridge"]:
            continue
        left, right = reach.get(net, (sx, sx + STRIPE))
        reach[net] = (min(left, sx), max(right, sx + STRIPE))
    buses = {}
    for net, (left, right) in reach.items():
        buses[net] = via_stack(cell, left, y - RING[1] - BUS, right,
                               y - RING[1], "met2", "met3")

    # substrate ring
    west, east = x - SIDE[1], item["right"] + SIDE[1]
    if extent:
        west, east = min(west, extent[0]), max(east, extent[1])
    outer = db.DBox(snap(west), snap(y - RING[1]), snap(east),
                    snap(top + RING_NORTH[1]))
    band_width = SIDE[1] - SIDE[0]
    inner = db.DBox(snap(west + band_width), snap(y - RING[0]),
                    snap(east - band_width), snap(top + RING_NORTH[0]))
    sides = ptap_ring(cell, outer, inner)
    return dict(buses=buses, island=item, ring=outer, sides=sides)

# ==============================================================================
# MIM capacitors
# ==============================================================================

# Magic keeps every met3 that is not a MIM's own bottom plate 1.34 um from
# its capm (capm.11), which sets the gaps around the MIMs below.
MIM_ENCLOSURE = 0.2
STRIP_GAP     = 0.4
STRIP         = 0.6
CAPM_CLEAR    = 1.4
PAIR_GAP      = 1.0


def mim_cap(cell, x, y, name, strips):
    """capm corner at (x, y) and a bottom-plate strip on each side named in
    `strips` (left, right, bottom, top) with its width. Returns the top-plate
    met4 and the strips by side."""
    w, l = MIM[name]
    box(cell, "capm", x, y, x + w, y + l)
    grow = {side: strips.get(side, MIM_ENCLOSURE - STRIP_GAP) + STRIP_GAP
            for side in ("left", "bottom", "right", "top")}
    box(cell, "met3", x - grow["left"], y - grow["bottom"],
        x + w + grow["right"], y + l + grow["top"])
    cuts(cell, "via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    plate = box(cell, "met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)

    # strips
    # A strip's met4 stays 0.5 um off the top plate's, which is wide and so
    # needs 0.4 um (m4.5ab).
    found = {}
    for side, width in strips.items():
        near, far = STRIP_GAP, STRIP_GAP + width
        area = {
            "left":   (x - far, y - 0.1, x - near, y + l + 0.1),
            "right":  (x + w + near, y - 0.1, x + w + far, y + l + 0.1),
            "bottom": (x - 0.1, y - far, x + w + 0.1, y - near),
            "top":    (x - 0.1, y + l + near, x + w + 0.1, y + l + far),
        }[side]
        cuts(cell, "via3", area[0] + 0.1, area[1] + 0.1, area[2] - 0.1,
             area[3] - 0.1)
        found[side] = box(cell, "met4", *area)
    return plate, found


def mim_stack(cell, x, y, name, count, strips):
    """`count` MIMs one above the other with both plates joined. Returns the
    joined top plate and strips."""
    w, l = MIM[name]
    plates, found = [], []
    for k in range(count):
        bottom = y + k * (l + PAIR_GAP)
        plate, side = mim_cap(cell, x, bottom, name, strips)
        plates.append(plate)
        found.append(side)
        if k:
            box(cell, "met3", x - MIM_ENCLOSURE, bottom - PAIR_GAP,
                x + w + MIM_ENCLOSURE, bottom)
    plate = box(cell, "met4", plates[0].left, plates[0].bottom,
                plates[-1].right, plates[-1].top)
    joined = {}
    for side in strips:
        parts = [item[side] for item in found]
        joined[side] = box(cell, "met4", min(a.left for a in parts),
                           min(a.bottom for a in parts),
                           max(a.right for a in parts),
                           max(a.top for a in parts))
    return plate, joined

# ==============================================================================
# Poly resistors
# ==============================================================================

RES_HEAD       = 2.08
RES_SLOT       = 2.0
RES_SLOT_WIDTH = 0.19
RES_SLOT_PITCH = 0.71
RES_GAP        = 0.5
RES_SPACE      = 0.8
RES_BAND       = 1.3


def res_width(name):
    w, _, segments = RES[name]
    return segments * w + (segments - 1) * RES_GAP


def res_length(name):
    return RES[name][1] / RES[name][2]


def res_height(name):
    return res_length(name) + 2 * RES_HEAD


def res_implants(cell, x1, y1, x2, y2):
    """psdm, npc and rpm around resistor poly, heads included."""
    box(cell, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box(cell, "npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    half = max((x2 - x1) / 2 + 0.2, 0.635)
    middle = (x1 + x2) / 2
    box(cell, "rpm", middle - half, y1 - 0.2, middle + half, y2 + 0.2)


def res_head(cell, x, y, w, direction):
    """Poly, licon slots, li and met1 from the body edge at y outwards.
    Returns the met1 box."""
    far = y + direction * RES_HEAD
    box(cell, "poly", x, min(y, far), x + w, max(y, far))

    # slots
    # A slot ends flush with the body edge, and li overlaps the body by
    # 0.08 um, which gives the 2.16 um head that Magic asks for (licon.1c).
    slots = int((w - 0.16 - RES_SLOT_WIDTH) // RES_SLOT_PITCH) + 1
    left = x + snap((w - (slots - 1) * RES_SLOT_PITCH - RES_SLOT_WIDTH) / 2)
    edge = y + direction * RES_SLOT
    for i in range(slots):
        sx = left + i * RES_SLOT_PITCH
        box(cell, "licon", sx, min(y, edge), sx + RES_SLOT_WIDTH, max(y, edge))
    box(cell, "li", x, min(y - direction * 0.08, far), x + w,
        max(y - direction * 0.08, far))

    size, space = CUTS["mcon"]
    xs = positions(x + 0.06, x + w - 0.06, size, space)
    ys = positions(min(y, edge), max(y, edge), size, space)
    for cx in xs:
        for cy in ys:
            box(cell, "mcon", cx, cy, cx + size, cy + size)
    return box(cell, "met1", xs[0] - 0.06, ys[0] - 0.06, xs[-1] + size + 0.06,
               ys[-1] + size + 0.06)


def resistor(cell, x, y, name, start="bottom"):
    """RES[name] as straight segments side by side, the lower head's outer
    edge at y, joined head to head on met1. The chain starts at the bottom
    or top head of the left segment. Returns the met1 heads of both ends."""
    w, l, segments = RES[name]
    length = snap(l / segments)
    if abs(length * segments - l) > 1e-6:
        raise ValueError(f"{name}: {l} um does not split into {segments}")
    body = y + RES_HEAD
    heads = []
    for i in range(segments):
        sx = x + i * (w + RES_GAP)
        box(cell, "poly", sx, body, sx + w, body + length)
        box(cell, "poly_rs", sx, body, sx + w, body + length)
        heads.append((res_head(cell, sx, body, w, -1),
                      res_head(cell, sx, body + length, w, 1)))

    # joins
    first = 0 if start == "bottom" else 1
    for i in range(segments - 1):
        end = 1 - first if i % 2 == 0 else first
        a, b = heads[i][end], heads[i + 1][end]
        box(cell, "met1", a.left, a.bottom, b.right, a.top)
    return heads[0][first], heads[-1][first if segments % 2 == 0 else 1 - first]


def head_stack(cell, head, top):
    """Stack from met1 on a resistor head, widened to hold the cuts."""
    return via_stack(cell, head.left - 0.05, head.bottom, head.right + 0.05,
                     head.top, "met1", top)

# ==============================================================================
# Core
# ==============================================================================

# The stages stand side by side: the input capacitors at the west edge, the
# stacked CG row over its gate bypass with the bias tree under its east end,
# the CS stage beside its coupling capacitor, and the trim bank with the
# output at the east edge. Pins sit on the edges in the package's bond order.
VSS_BUS         = 4.0
EDGE_GAP        = 1.5
RF_STRIP        = 3.0
NORTH           = 8.5
COLUMN_GAP      = 1.5
MIM_GAP         = 1.6
BYPASS_STRIP    = 2.0
HOP             = 1.2
LINE            = 0.6
LINE_PITCH      = 1.0
LINE_TALL       = 0.8
PIN             = 4.0
PIN_GAP         = 0.5
TRACK           = 0.8
TRACK_GAP       = 0.5
TRUNK           = 2.0
NORTH_GAP       = 3.6
REPLICA_DUMMIES = 2

# ------------------------------------------------------------------------------
# Input capacitors
# ------------------------------------------------------------------------------

def draw_input(cell, plan):
    """The input capacitors stacked along the west edge, their bottom
    plates on the RFIN strip."""
    cin_w, cin_l = MIM["cin"]
    count = COUNT["cin"]
    cin_x, cin_y = STRIP_GAP + RF_STRIP, VSS_BUS + EDGE_GAP
    plate, strips = mim_stack(cell, cin_x, cin_y, "cin", count,
                              {"left": RF_STRIP})
    top = cin_y + count * cin_l + (count - 1) * PAIR_GAP
    plan.update(source_plate=plate, rfin=strips["left"], cin_top=top,
                cin_right=cin_x + cin_w, height=snap(top + NORTH))


# ------------------------------------------------------------------------------
# CG stage
# ------------------------------------------------------------------------------

def draw_cg(cell, plan):
    """The stacked row, its gate bypass and the links to the input
    capacitors, the bias tree and the north edge."""
    height = plan["height"]
    w, _ = NFET["m1"]
    cbcg_w, cbcg_l = MIM["cbcg"]

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    # The SOURCE link climbs to met4 in the gap beside the input capacitors,
    # the bypass's ground strip runs down the same gap below it, and M1's
    # west gate column stands over the bypass plate just east of both.
    hop = plan["cin_right"] + CAPM_CLEAR
    bypass_x = hop + STRIP_GAP + BYPASS_STRIP
    x = bypass_x + 0.1 + COLUMN[1]
    y = height - NORTH_GAP - (w + RING_NORTH[1] + BUS)
    top = y + w
    row = cascode_row(cell, x, y)
    island = row["island"]
    source = row["buses"]["SOURCE"]
    bypass_top = source.bottom - CAPM_CLEAR
    bypass_y = bypass_top - COUNT["cbcg"] * cbcg_l - \
        (COUNT["cbcg"] - 1) * PAIR_GAP

    # --------------------------------------------------------------------------
    # Source link
    # --------------------------------------------------------------------------

    box(cell, "met2", hop, source.bottom, source.left + 1.0, source.top)
    box(cell, "met3", hop, source.bottom, source.left + 1.0, source.top)
    via_stack(cell, hop, source.bottom, hop + HOP, source.top, "met3", "met4")
    box(cell, "met4", plan["source_plate"].right - 2.0, source.bottom,
        hop + HOP, source.top)

    # --------------------------------------------------------------------------
    # Gate bypass
    # --------------------------------------------------------------------------

    # The west gate column drops straight onto the plate. The east one joins
    # it through a wide band under the row, which the TOP and CASG lines
    # cross on met2 and met3.
    plate, strips = mim_stack(cell, bypass_x, bypass_y, "cbcg",
                              COUNT["cbcg"], {"left": BYPASS_STRIP})
    strip = strips["left"]
    box(cell, "met4", strip.left, 0, strip.right, strip.bottom)
    ring = row["ring"]
    columns = island["columns"]
    for column in columns.values():
        stack_box(cell, column)
    west = columns["west"]
    box(cell, "met4", west.left, plate.top - 1.0, west.right,
        west.bottom + 0.5)
    east = columns["east"]
    band = box(cell, "met4", plate.right - 2.0, plate.top - 2.5, east.right,
               ring.bottom - 0.4)
    box(cell, "met4", east.left, band.bottom, east.right, east.bottom + 0.5)

    # --------------------------------------------------------------------------
    # Ring ends
    # --------------------------------------------------------------------------

    # The west end rises to the VSS1 tab on the north edge, and a met3 line
    # over the input capacitors takes it on to the corner tab. It also drops
    # past the SOURCE link onto the bypass's ground strip. The east end runs
    # down to the ground bus as the bias tree's trunk.
    west_end, east_end = row["sides"]
    vss1_tab = box(cell, "met4", west_end.left, west_end.bottom,
                   west_end.right, height)
    box(cell, "met4", hop + HOP + 0.4, strip.top - 1.0, west.left - 0.4,
        west_end.bottom + 0.5)
    corner = box(cell, "met4", 0, height - PIN, PIN, height)
    line_y = plan["cin_top"] + CAPM_CLEAR
    via_stack(cell, corner.left, line_y, corner.right, line_y + LINE_TALL,
              "met3", "met4")
    box(cell, "met3", 0, line_y, west_end.right, line_y + LINE_TALL)
    box(cell, "met4", corner.left, line_y, corner.right, corner.top)
    trunk = box(cell, "met4", east_end.left, 0, east_end.right + TRUNK,
                east_end.top)

    # --------------------------------------------------------------------------
    # North side
    # --------------------------------------------------------------------------

    # M2's gate line rises above the east column and leaves the ring east
    # under the INTERSTAGE level, which runs on east on met3.
    casg = island["casg"]
    riser = box(cell, "met2", east.left, casg.bottom, east.right,
                top + RING_NORTH[1] - 0.1)
    cuts(cell, "via", east.left + 0.085, casg.bottom + 0.055,
         east.right - 0.085, casg.top - 0.055)
    turn = (top + 1.1, top + 1.75)
    drain = island["drain_riser"]
    level = (top + RING_NORTH[1], top + RING_NORTH[1] + LINE_TALL)
    via_stack(cell, drain.left - 0.15, level[0], drain.right + 0.15,
              level[1], "met2", "met3")

    plan.update(row=row, drain=drain, band=band, trunk=trunk,
                vss1_tab=vss1_tab, casg_riser=riser, casg_turn=turn,
                inter_level=level, bypass_right=bypass_x + cbcg_w,
                channel=trunk.right + TRACK_GAP)

# ------------------------------------------------------------------------------
# Bias tree
# ------------------------------------------------------------------------------

# The bias tree stands under the east end of the CG row, between the gate
# bypass and the ring's east trunk. Its nets run on met4 tracks in the
# channel east of the trunk, and each device terminal reaches its track on
# a met3 stub or level. R1 hangs from the INTERSTAGE level in a slot beside
# the VDD track, where no other net's level crosses, so that a longer R1
# still fits. The INTERSTAGE pin rises between the IREF and EN tracks.
TRACKS     = ("CASG_CG", "TOP", "IREF", "INTERSTAGE", "EN", "ENF", "ENB",
              "MID", "R1", "VDD")
ABOVE      = ("VDD", "ENF", "ENB", "TOP")
ISLAND_GAP = 1.2
BIAS_SIDE  = (NARROW[1] + 0.4, NARROW[1] + 0.9)
RES_BAND   = 1.3
R1_SLOT    = RES["r1"][0] + 2 * TRACK_GAP
BAND       = (("renp", "ENF", "VSS1"), ("rmid", "MID", "VSS1"),
              ("ren", "VDD", "ENB"), ("renf", "EN", "ENF"))
VDD_TRACK  = 2.0


def bias_islands(x):
    """The enable inverter, the replica clamp and the MID follower."""
    specs = []
    for name, source, gate, drain in (
            ("enable", "VSS1", "ENF", "ENB"),
            ("clamp", "VSS1", "ENB", "TOP"),
            ("mid", "MID", "ENF", "VDD")):
        w, nf = NFET[name]
        specs.append(device(x, source, gate, drain, nf, columns=("west",),
                            column=NARROW, w=w))
        x += island_width(specs[-1]) + ISLAND_GAP
    return specs


def draw_bias(cell, plan):
    band = plan["band"]
    west = plan["bypass_right"] + CAPM_CLEAR + 0.1
    track = {}
    x = plan["channel"]
    for net in TRACKS:
        track[net] = x
        x += {"R1": R1_SLOT, "VDD": VDD_TRACK,
              "INTERSTAGE": PIN / 2}.get(net, TRACK) + TRACK_GAP
    spans = {}

    def join(net, y, x=None, metal="met3", tall=LINE):
        """A stub or level at y from x to the net's track, cut up to met4."""
        left = track[net]
        width = VDD_TRACK if net == "VDD" else TRACK
        if x is not None:
            box(cell, metal, min(x, left), y, max(x, left + width), y + tall)
        via_stack(cell, left, y, left + width, y + tall, metal, "met4")
        low, high = spans.get(net, (y, y + tall))
        spans[net] = (min(low, y), max(high, y + tall))

    def head(end, net):
        stack = head_stack(cell, end, "met3")
        join(net, stack.center().y - LINE / 2, stack.center().x)

    def rise(end, net, y):
        """Takes a head on met2 to a met3 level at y and on to the track."""
        stack = head_stack(cell, end, "met2")
        box(cell, "met2", stack.left, min(stack.bottom, y), stack.right,
            max(stack.top, y + LINE))
        cuts(cell, "via2", stack.left + 0.085, y + 0.085, stack.right - 0.085,
             y + LINE - 0.085)
        join(net, y, stack.left)

    # --------------------------------------------------------------------------
    # Interstage damping
    # --------------------------------------------------------------------------

    # R1's lower head reaches the VDD track beside its slot on met3.
    level = plan["inter_level"]
    r1_x = track["R1"] + TRACK_GAP
    r1_y = level[1] - res_height("r1")
    r1_vdd, r1_inter = resistor(cell, r1_x, r1_y, "r1")
    res_implants(cell, r1_x, r1_y, r1_x + RES["r1"][0], level[1])
    stack = head_stack(cell, r1_inter, "met3")
    box(cell, "met3", stack.left, stack.bottom, stack.right, level[1])
    head(r1_vdd, "VDD")
    inter = box(cell, "met3", plan["drain"].left - 0.15, level[0], x,
                level[1])

    # --------------------------------------------------------------------------
    # Replica lines
    # --------------------------------------------------------------------------

    # TOP leaves its bus segment east under the trunk, and M2's gate line
    # turns east over the ring's corner onto its track.
    top_bus = plan["row"]["buses"]["TOP"]
    box(cell, "met3", top_bus.right - 1.0, top_bus.bottom, track["TOP"],
        top_bus.bottom + LINE_TALL)
    join("TOP", top_bus.bottom, tall=LINE_TALL)
    riser = plan["casg_riser"]
    turn = plan["casg_turn"]
    box(cell, "met2", riser.left, turn[0], track["CASG_CG"], turn[1])
    join("CASG_CG", turn[0], metal="met2", tall=turn[1] - turn[0])

    # --------------------------------------------------------------------------
    # Gate bias of M1 and level shift
    # --------------------------------------------------------------------------

    # The isolation resistor's BIAS_CG head climbs into the bypass band.
    # RSHIFT's IREF head reaches its track on a level over the resistor.
    riscg_top = band.bottom - 2.0
    riscg_y = riscg_top - res_height("riscg")
    bias_head, top_head = resistor(cell, west, riscg_y, "riscg", "top")
    stack = head_stack(cell, bias_head, "met4")
    box(cell, "met4", stack.left, stack.bottom, stack.right, band.bottom + 1.0)
    head(top_head, "TOP")
    rsh_x = west + res_width("riscg") + RES_SPACE
    rsh_y = riscg_top - res_height("rsh")
    iref_head, shift_top = resistor(cell, rsh_x, rsh_y, "rsh", "top")
    rise(iref_head, "IREF", riscg_top + 0.6)
    head(shift_top, "TOP")
    res_implants(cell, west, riscg_y, rsh_x + res_width("rsh"), riscg_top)

    # --------------------------------------------------------------------------
    # Enable, clamp and MID follower
    # --------------------------------------------------------------------------

    # Each net over the row has a met3 level, which met2 risers from the
    # drains and gate columns reach. MID's level lies under the row.
    levels = {net: riscg_y - RES_BAND - (k + 1) * LINE_PITCH
              for k, net in enumerate(reversed(ABOVE))}
    w_row = max(NFET[name][0] for name in ("enable", "clamp", "mid"))
    y_row = levels[ABOVE[0]] - 0.5 - BUS - RING[1] - w_row
    row = nfet_row(cell, y_row, w_row, bias_islands(west + BIAS_SIDE[1]),
                   {"VSS1", "MID"}, side=BIAS_SIDE, ties=("VSS1",))
    buses = row["buses"]
    risers = {net: [] for net in ABOVE}
    for item in row["islands"]:
        if item["gate"] is None:
            continue
        column = item["columns"]["west"]
        cuts(cell, "via", column.left + 0.085, column.bottom + 0.1,
             column.right - 0.085, column.top - 0.1)
        box(cell, "met2", column.left, column.bottom, column.right,
            levels[item["gate"]] + LINE)
        via_stack(cell, column.left, levels[item["gate"]], column.right,
                  levels[item["gate"]] + LINE, "met2", "met3")
        risers[item["gate"]].append(column.center().x)
    for net in ("ENB", "TOP", "VDD"):
        bus = buses[net]
        x = bus.center().x
        box(cell, "met2", x - LINE / 2, bus.top - 0.5, x + LINE / 2,
            levels[net] + LINE)
        via_stack(cell, x - LINE / 2, levels[net], x + LINE / 2,
                  levels[net] + LINE, "met2", "met3")
        risers[net].append(x)
    for net in ABOVE:
        join(net, levels[net], min(risers[net]) - LINE / 2)

    # MID and ground under the row
    mid = buses["MID"]
    mid_level = row["ring"].bottom - BUS - 0.5 - LINE
    box(cell, "met2", mid.center().x - LINE / 2, mid_level,
        mid.center().x + LINE / 2, mid.top)
    via_stack(cell, mid.center().x - LINE / 2, mid_level,
              mid.center().x + LINE / 2, mid_level + LINE, "met2", "met3")
    join("MID", mid_level, mid.center().x - LINE / 2)
    trunk = plan["trunk"]
    for side in row["sides"]:
        box(cell, "met4", side.left, side.bottom, trunk.right,
            side.bottom + TRUNK)

    # --------------------------------------------------------------------------
    # Resistor band
    # --------------------------------------------------------------------------

    # The enable, MID and enable filter resistors stand side by side under
    # the row. Each head reaches its track on a met2 riser and a met3
    # level of its own, and the VSS1 heads drop to a met4 bar.
    upper = {"VDD": mid_level - LINE_PITCH, "EN": mid_level - 2 * LINE_PITCH,
             "ENF": mid_level - 3 * LINE_PITCH, "MID": mid_level}
    band_top = upper["ENF"] - RES_BAND
    bottom = band_top - max(res_height(name) for name, _, _ in BAND)
    lower = {"ENB": bottom - LINE_PITCH, "ENF": bottom - 2 * LINE_PITCH}
    bar = box(cell, "met4", west, bottom - 4 * LINE_PITCH, trunk.right,
              bottom - 3 * LINE_PITCH)
    x = west
    for name, high, low in BAND:
        first, last = resistor(cell, x, band_top - res_height(name), name,
                               "top")
        rise(first, high, upper[high])
        if low == "VSS1":
            stack = head_stack(cell, last, "met4")
            box(cell, "met4", stack.left, bar.bottom, stack.right, stack.top)
        else:
            rise(last, low, lower[low])
        x += res_width(name) + RES_SPACE
    res_implants(cell, west, bottom, x - RES_SPACE, band_top)

    plan.update(track=track, track_spans=spans, join=join, bias_west=west,
                bias_east=track["VDD"] + VDD_TRACK, inter_line=inter)

# ------------------------------------------------------------------------------
# Filters and supply decoupling
# ------------------------------------------------------------------------------

def draw_lower(cell, plan):
    """The supply decoupling and M2's gate filter under the bypass, and the
    enable filter capacitor and the damping resistors under the bias tree.
    VDD, ENF and CASG_CG reach them on met3 corridors under the tracks."""
    join = plan["join"]
    west = plan["bias_west"]
    trunk = plan["trunk"]
    x = plan["bypass_right"] - MIM["cbcg"][0]

    # --------------------------------------------------------------------------
    # Supply decoupling
    # --------------------------------------------------------------------------

    # DECAY runs east on the bottom strip onto both damping resistors,
    # whose upper heads share a met2 bar down to the ground bus.
    cdec_w, cdec_l = MIM["cdec"]
    cdec_y = VSS_BUS + 0.5 + STRIP_GAP + STRIP
    vdd_plate, strips = mim_cap(cell, x, cdec_y, "cdec", {"bottom": STRIP})
    decay = strips["bottom"]
    rdec_w = RES["rdec"][0]
    uppers = []
    for k in range(COUNT["rdec"]):
        low, high = resistor(cell, west + k * (rdec_w + RES_SPACE), cdec_y,
                             "rdec")
        stack = head_stack(cell, low, "met4")
        box(cell, "met4", decay.left, decay.bottom, stack.right, decay.top)
        box(cell, "met4", stack.left, decay.bottom, stack.right, stack.top)
        uppers.append(head_stack(cell, high, "met2"))
    res_implants(cell, west, cdec_y, uppers[-1].right - 0.05,
                 cdec_y + res_height("rdec"))
    ground = box(cell, "met2", uppers[0].left, uppers[0].bottom,
                 trunk.right, uppers[0].top)
    via_stack(cell, trunk.left, ground.bottom, trunk.right, ground.top,
              "met2", "met4")
    vdd_y = ground.top + 1.0
    join("VDD", vdd_y, west)
    via_stack(cell, west, vdd_y, west + TRACK, vdd_y + LINE, "met3", "met4")
    box(cell, "met4", vdd_plate.right - 1.0, vdd_y, west + TRACK,
        vdd_y + LINE)

    # --------------------------------------------------------------------------
    # Gate filter of M2 and enable filter capacitor
    # --------------------------------------------------------------------------

    # The filter resistor's heads stand side by side at its foot: ENF
    # arrives on met3 and CASG_CG on met4 over the ENF head, on its way to
    # the capacitor's plate.
    cap_y = cdec_y + cdec_l + MIM_GAP
    cap_plate, cap_strips = mim_cap(cell, x, cap_y, "ccasg_cg",
                                    {"left": STRIP})
    res_x = x + MIM["ccasg_cg"][0] + CAPM_CLEAR
    casg_head, enf_head = resistor(cell, res_x, cap_y, "rcasg_cg")
    res_implants(cell, res_x, cap_y, res_x + res_width("rcasg_cg"),
                 cap_y + res_height("rcasg_cg"))
    enf_stack = head_stack(cell, enf_head, "met3")
    casg_stack = head_stack(cell, casg_head, "met4")
    enf_y = enf_stack.bottom + 0.1
    casg_y = enf_y + LINE + 0.5
    join("ENF", enf_y, enf_stack.left)
    join("CASG_CG", casg_y, west)
    via_stack(cell, west, casg_y, west + TRACK, casg_y + LINE, "met3", "met4")
    box(cell, "met4", cap_plate.right - 1.0, casg_y, west + TRACK,
        casg_y + LINE)
    box(cell, "met4", casg_stack.left, casg_y, casg_stack.right,
        casg_stack.top)

    # The enable filter capacitor sits under both corridors, its plate
    # reached from the ENF corridor and its bottom strip joined to the trunk.
    cenf_w, cenf_l = MIM["cenf"]
    cenf_y = enf_y - CAPM_CLEAR - cenf_l
    cenf_x = x + MIM["cdec"][0] + MIM_ENCLOSURE + CAPM_CLEAR
    enf_plate, strips = mim_cap(cell, cenf_x, cenf_y, "cenf",
                                {"right": STRIP})
    drop = cenf_x + 1.5
    via_stack(cell, drop, enf_y, drop + TRACK, enf_y + LINE, "met3", "met4")
    box(cell, "met4", drop, enf_plate.top - 1.0, drop + TRACK, enf_y + LINE)
    strip = strips["right"]
    box(cell, "met4", strip.left, strip.bottom, trunk.right, strip.top)
    if cenf_y - MIM_ENCLOSURE - CAPM_CLEAR < vdd_y + LINE:
        raise ValueError("the enable filter capacitor overlaps VDD's line")


# ------------------------------------------------------------------------------
# CS stage
# ------------------------------------------------------------------------------

# The coupling capacitor stands at the top of the column beside M3's and
# M4's rows, its plate fed from the INTERSTAGE level and its bottom plate
# reaching under the ring's west end to M3's gate column.
def draw_cs(cell, plan):
    height = plan["height"]
    join = plan["join"]
    west = plan["bias_east"] + COLUMN_GAP
    level = plan["inter_level"]
    w3, nf3 = NFET["m3"]
    w4, nf4 = NFET["m4"]
    cc_w, cc_l = MIM["cc"]

    # --------------------------------------------------------------------------
    # Coupling capacitor
    # --------------------------------------------------------------------------

    cc_x = west + MIM_ENCLOSURE
    cc_y = level[0] - CAPM_CLEAR - cc_l
    plate, _ = mim_cap(cell, cc_x, cc_y, "cc", {})
    feed = (cc_x + 0.5, cc_x + 0.5 + TRUNK)
    box(cell, "met3", plan["inter_line"].right - 1.0, level[0], feed[1],
        level[1])
    via_stack(cell, feed[0], level[0], feed[1], level[1], "met3", "met4")
    box(cell, "met4", feed[0], plate.top - 1.0, feed[1], level[1])

    # --------------------------------------------------------------------------
    # Rows
    # --------------------------------------------------------------------------

    x = cc_x + cc_w + CAPM_CLEAR + SIDE[1]
    m3 = device(x, "DEGEN", "BIAS_CS", "CASC_CS", nf3, columns=("west",),
                short=True, straps=(-1,), patches=True)
    m4 = device(x, "CASC_CS", "CASG_CS", "TANK", nf4, columns=("east",),
                short=True)
    tank_top = height - NORTH_GAP
    y4 = tank_top - BUS - RING[1] - w4
    y3 = y4 - 2 * RING[1] - BUS - w3
    width = island_width(m3)
    rdeg_w = RES["rdeg"][0]
    count = COUNT["rdeg"]
    units = count * rdeg_w + (count - 1) * RES_GAP
    span = {"CASC_CS": (x, x + width), "DEGEN": (x, max(x + width,
                                                       x + units))}
    row3 = nfet_row(cell, y3, w3, [m3], {"DEGEN"}, span)
    row4 = nfet_row(cell, y4, w4, [m4], {"CASC_CS"}, span)
    for lower, upper in zip(row3["sides"], row4["sides"]):
        box(cell, "met4", lower.left, lower.bottom, lower.right, upper.top)

    # BIAS_CS
    # M3's west gate column drops on met3 out of the ring and meets a tongue
    # of the coupling capacitor's bottom plate under the ring's west end.
    degen = row3["buses"]["DEGEN"]
    column = row3["islands"][0]["columns"]["west"]
    stack_box(cell, column, "met1", "met3")
    box(cell, "met3", cc_x + cc_w, degen.bottom, column.right,
        degen.bottom + LINE_TALL)
    box(cell, "met3", column.left, degen.bottom, column.right, column.bottom)

    # isolation resistor to M3's gate
    # Its BIAS_CS head meets the bottom plate's south edge, and its IREF
    # head reaches the track on met3.
    riscs_x = cc_x + 1.0
    riscs_top = cc_y - MIM_ENCLOSURE + 0.2
    riscs_y = riscs_top - res_height("riscs")
    bias_head, iref_head = resistor(cell, riscs_x, riscs_y, "riscs", "top")
    res_implants(cell, riscs_x, riscs_y, riscs_x + res_width("riscs"),
                 riscs_top)
    stack = head_stack(cell, bias_head, "met3")
    box(cell, "met3", stack.left, stack.bottom, stack.right, riscs_top)
    stack = head_stack(cell, iref_head, "met3")
    join("IREF", stack.center().y - LINE / 2, stack.right)

    # --------------------------------------------------------------------------
    # Degeneration
    # --------------------------------------------------------------------------

    # The units hang from the DEGEN bus, which runs on east beyond the row
    # to reach them all, and their lower heads share one VSS2 bar that both
    # ring ends reach.
    x0 = degen.left
    y0 = degen.bottom - 1.0 - res_height("rdeg")
    lows = []
    for k in range(count):
        low, high = resistor(cell, x0 + k * (rdeg_w + RES_GAP), y0, "rdeg")
        stack = head_stack(cell, high, "met2")
        box(cell, "met2", stack.left, stack.bottom, stack.right, degen.bottom)
        lows.append(low)
    res_implants(cell, x0, y0, x0 + units, y0 + res_height("rdeg"))
    ring = row3["ring"]
    bar = box(cell, "met1", ring.left, lows[0].bottom, ring.right,
              lows[0].top)
    for side in row3["sides"]:
        via_stack(cell, side.left, bar.bottom, side.right, bar.top)
        box(cell, "met4", side.left, 0, side.right, side.bottom)

    # --------------------------------------------------------------------------
    # Cascode gate filter
    # --------------------------------------------------------------------------

    # M4's east gate column drops through M3's row, where M3 has none, onto
    # the capacitor's plate. The resistor from ENF stands beside the plate.
    m4_column = row4["islands"][0]["columns"]["east"]
    cap_w, cap_l = MIM["ccasg_cs"]
    cap_x = m4_column.right - cap_w
    cap_y = y0 - CAPM_CLEAR - MIM_ENCLOSURE - cap_l
    cap_plate, strips = mim_cap(cell, cap_x, cap_y, "ccasg_cs",
                                {"bottom": STRIP})
    stack_box(cell, m4_column)
    box(cell, "met4", m4_column.left, cap_plate.top - 1.0, m4_column.right,
        m4_column.bottom)
    strip = strips["bottom"]
    east_end = row3["sides"][1]
    box(cell, "met4", strip.left, strip.bottom, east_end.right, strip.top)
    res_x = cap_x - CAPM_CLEAR - MIM_ENCLOSURE - res_width("rcasg_cs")
    res_y = cap_y
    enf_head, gate_head = resistor(cell, res_x, res_y, "rcasg_cs")
    res_implants(cell, res_x, res_y, res_x + res_width("rcasg_cs"),
                 res_y + res_height("rcasg_cs"))
    stack = head_stack(cell, gate_head, "met4")
    box(cell, "met4", stack.left, stack.bottom, cap_plate.left + 1.0,
        stack.top)
    stack = head_stack(cell, enf_head, "met2")

    # ground plane
    # Both ring ends meet on a met4 plane under the filter, which reaches
    # the ground bus, and the east trunk widens up to the bank.
    cs_east = max(ring.right, degen.right)
    box(cell, "met4", row3["sides"][0].left, 0, east_end.right, strip.bottom)
    box(cell, "met4", east_end.left, 0, cs_east + 1.0, east_end.top)

    plan.update(cs_enf=stack, row3=row3, row4=row4, cs_west=west,
                cs_east=cs_east)


# ------------------------------------------------------------------------------
# Trim bank
# ------------------------------------------------------------------------------

# One unit cell fills a 3 x 9 array. The units take the middle row in the
# order of BANK, dummies with both plates on VSS2 ring them, and each unit's
# switch and resistors stand in the column under it. The bank is drawn top
# down from its gate lines in a cell of its own and placed mirrored, so that
# the array meets the TANK line at the top of the block and the gate lines
# face the gate dividers under the bank.
TAB        = 1.1
UNIT_GAP   = (1.6, 2.5)
PAD        = 0.8
PAD_GAP    = 0.45
TANK_LINE  = 1.5
TANK_GAP   = 1.5
EXIT       = 1
BANK_LINES = ("MID", "GATE0", "GATE1", "GATE2")


def bank_pitch():
    unit_w, unit_l = MIM["unit"]
    switch = device(0, "VSS2", "GATE", "SW", NFET["switch"][1])
    return (max(unit_w + UNIT_GAP[0], island_width(switch) + NARROW[1] + 0.5),
            unit_l + UNIT_GAP[1])


def draw_bank(cell, plan):
    layout = cell.layout()
    bank = layout.create_cell("trim_bank")
    unit_w, unit_l = MIM["unit"]
    switch_w, switch_nf = NFET["switch"]
    pitch_x, pitch_y = bank_pitch()
    columns = len(BANK) + 2
    ax = 0

    # Top down in the bank's own frame: gate lines, resistors, switches and
    # the array.
    lines_y = -1.5 - (len(BANK_LINES) - 1) * LINE_PITCH
    band_y = lines_y - 0.9 - max(res_height("rkeep"), res_height("rgate"))
    pad_y = band_y - 0.9 - PAD
    row_height = switch_w + 2 * (RING[1] + BUS)
    drain_bottom = pad_y - PAD_GAP - row_height
    ay = drain_bottom - 0.5 - TAB - 2 * pitch_y - unit_l

    unit = layout.create_cell("trim_unit")
    box(unit, "capm", 0, 0, unit_w, unit_l)
    box(unit, "met3", -MIM_ENCLOSURE, -MIM_ENCLOSURE, unit_w + MIM_ENCLOSURE,
        unit_l + TAB)
    cuts(unit, "via3", 0.2, 0.2, unit_w - 0.2, unit_l - 0.2)
    box(unit, "met4", 0.1, 0.1, unit_w - 0.1, unit_l - 0.1)
    bank.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(ax, ay),
                                  db.DVector(pitch_x, 0),
                                  db.DVector(0, pitch_y), columns, 3))

    def origin(column, row):
        return ax + column * pitch_x, ay + row * pitch_y

    def strap(a, b):
        (ux, uy), (vx, vy) = origin(*a), origin(*b)
        if uy == vy:
            return box(bank, "met4", ux + unit_w - 0.1, uy + 1.0, vx + 0.1,
                       uy + unit_l - 1.0)
        return box(bank, "met4", ux + 1.0, uy + unit_l - 0.1,
                   ux + unit_w - 1.0, vy + 0.1)

    # dummies
    # The ring of straps is left open where TANK enters the middle row.
    ring = [(c, 0) for c in range(columns)] + [(columns - 1, 1)] + \
        [(c, 2) for c in reversed(range(columns))] + [(0, 1), (0, 0)]
    for a, b in zip(ring, ring[1:]):
        if {a, b} != {(EXIT, 0), (EXIT + 1, 0)}:
            strap(*sorted([a, b]))
    for ux, uy in (origin(c, r) for c, r in ring[:-1]):
        cuts(bank, "via3", ux + 0.5, uy + unit_l + 0.7, ux + unit_w - 0.5,
             uy + unit_l + 0.9)
        box(bank, "met4", ux + 0.1, uy + unit_l - 1.0, ux + unit_w - 0.1,
            uy + unit_l + 1.0)

    # tank
    # TANK enters the middle row between two dummies from its line, which
    # runs along the array from the CS stage to the output divider.
    for column in range(1, len(BANK)):
        strap((column, 1), (column + 1, 1))
    below = ay - MIM_ENCLOSURE - TANK_GAP
    ux, uy = origin(EXIT, 1)
    box(bank, "met4", ux + unit_w + 0.4, below - TANK_LINE, ux + unit_w + 1.2,
        uy + 1.0)
    tank = db.DBox(snap(ax), snap(below - TANK_LINE),
                   snap(origin(columns - 1, 0)[0] + unit_w), snap(below))

    # switches
    # The row is drawn upright in its own cell and placed mirrored, so that
    # its drain buses face the array and its gate pads the resistors.
    switch_cell = layout.create_cell("trim_switches")
    islands = [device(origin(c, 1)[0] + 0.2, "VSS2", f"GATEF{c}", f"SW{c}",
                      switch_nf, columns=("west",), column=NARROW)
               for c in range(1, len(BANK) + 1)]
    row = nfet_row(switch_cell, 0, switch_w, islands,
                   {"VSS2"}, side=BIAS_SIDE, ties=("VSS2",))
    pads = []
    for item in row["islands"]:
        column = item["columns"]["west"]
        cuts(switch_cell, "via", column.left + 0.085, column.bottom + 0.1,
             column.right - 0.085, column.top - 0.1)
        top = -RING[1] - BUS - PAD_GAP
        box(switch_cell, "met2", column.left, top, column.right, column.top)
        centre = column.center().x
        pads.append(box(switch_cell, "met2", centre - PAD / 2, top - PAD,
                        centre + PAD / 2, top))
    flip = db.DTrans(db.DTrans.M0, db.DVector(
        0, drain_bottom + switch_w + RING[1] + BUS))
    bank.insert(db.DCellInstArray(switch_cell.cell_index(), flip))
    switch_ring = flip * row["ring"]
    drains = [flip * row["buses"][f"SW{c}"] for c in range(1, len(BANK) + 1)]
    pads = [flip * pad for pad in pads]

    # units
    levels = {net: lines_y + k * LINE_PITCH
              for k, net in enumerate(BANK_LINES)}
    risers = []
    for index, bit in enumerate(BANK):
        ux, uy = origin(index + 1, 1)
        tab = uy + unit_l
        drain, pad = drains[index], pads[index]

        # bottom plate to switch drain
        line = (ux + 1.2, ux + 2.0)
        cuts(bank, "via2", line[0] + 0.1, tab + 0.4, line[1] - 0.1, tab + 1.0)
        box(bank, "met2", line[0], tab + 0.3, line[1], drain.top)

        # gate feed
        feed, feed_end = resistor(bank, pad.center().x - RES["rgate"][0] / 2,
                                  band_y, "rgate")
        head_stack(bank, feed, "met2")
        box(bank, "met2", pad.left, pad.top - 0.5, pad.right, feed.top)
        risers.append((f"GATE{bit}", feed_end))

        # drain keeper
        keep, keep_end = resistor(bank, ux + 0.6, band_y, "rkeep")
        head_stack(bank, keep, "met4")
        via_stack(bank, ux + 0.5, drain.bottom, ux + 1.2, drain.top, "met3",
                  "met4")
        box(bank, "met4", ux + 0.5, drain.bottom, ux + 1.2, keep.top)
        risers.append(("MID", keep_end))
    left = min(pad.center().x for pad in pads) - RES["rgate"][0] / 2
    res_implants(bank, left, band_y, origin(len(BANK), 1)[0] + 0.6 +
                 res_width("rkeep"), band_y + max(res_height("rkeep"),
                                                  res_height("rgate")))

    # lines
    for net, head in risers:
        y = levels[net]
        riser = head_stack(bank, head, "met2")
        box(bank, "met2", riser.left, min(riser.bottom, y), riser.right,
            max(riser.top, y + 0.5))
        cuts(bank, "via2", riser.left + 0.085, y + 0.05, riser.right - 0.085,
             y + 0.45)
    # Every line spans the bank, so that the gate dividers under it can
    # reach their own line anywhere.
    ends = {}
    for net, y in levels.items():
        ends[net] = box(bank, "met3", ax - 1.5, y,
                        origin(columns - 1, 0)[0] + unit_w, y + 0.5)

    # placement
    # The TANK line meets M4's TANK bus level.
    tank_bus = plan["row4"]["buses"]["TANK"]
    x0 = plan["cs_east"] + CAPM_CLEAR
    y0 = tank_bus.top + tank.bottom
    place = db.DTrans(db.DTrans.M0, db.DVector(x0, y0))
    cell.insert(db.DCellInstArray(bank.cell_index(), place))
    plan.update(bank_tank=place * tank, bank_lines={
        net: place * line for net, line in ends.items()},
        switch_ring=place * switch_ring, bank_x=x0, bank_east=x0 + origin(
            columns - 1, 0)[0] + unit_w, bank_bottom=y0,
        array=[place * db.DBox(*origin(c, r), origin(c, r)[0] + unit_w,
                               origin(c, r)[1] + unit_l)
               for c in (0, columns - 1) for r in range(3)])


# ------------------------------------------------------------------------------
# Gate dividers
# ------------------------------------------------------------------------------

# Under the bank, one slot a bit: the 100 kohm half and the 3 kohm top
# resistor share a met2 bar to the bit's gate line, and the cut switch
# under them returns the divider to VSS2. Each bit's trim line arrives from
# the east on met3 at its top resistor's foot. The feet step down from
# bit 2 to bit 0, so that each line passes the other slots and descents
# clear of their heads.
DIVIDER_STAGGER = 2.5


def draw_dividers(cell, plan):
    pitch_x, _ = bank_pitch()
    lines = plan["bank_lines"]
    bits = range(3)
    slot_top = plan["bank_bottom"] - 1.5
    rbot_y = slot_top - res_height("rbot")
    feet = {}
    xs = []
    for bit in bits:
        x = plan["bank_x"] + (bit + 1) * pitch_x + 0.5
        xs.append(x)
        gate, low = resistor(cell, x, rbot_y, "rbot", "top")
        top_x = x + res_width("rbot") + RES_SPACE
        top_y = slot_top - res_height("rtop") - (2 - bit) * DIVIDER_STAGGER
        joint, trim = resistor(cell, top_x, top_y, "rtop", "top")
        gate_stack = head_stack(cell, gate, "met2")
        joint_stack = head_stack(cell, joint, "met2")
        line = lines[f"GATE{bit}"]
        box(cell, "met2", gate_stack.left, gate_stack.bottom, gate_stack.right,
            line.top)
        cuts(cell, "via2", gate_stack.left + 0.085, line.bottom + 0.05,
             gate_stack.right - 0.085, line.top - 0.05)
        bar = slot_top + 0.3
        box(cell, "met2", gate_stack.left, bar, joint_stack.right, bar + LINE)
        box(cell, "met2", joint_stack.left, joint_stack.bottom,
            joint_stack.right, bar + LINE)
        feet[bit] = head_stack(cell, trim, "met3")
        plan.setdefault("divider_lows", []).append(low)
    res_implants(cell, xs[0], rbot_y, xs[-1] + res_width("rbot") + RES_SPACE +
                 RES["rtop"][0], slot_top)

    # cut switches
    w, nf = NFET["cut"]
    islands = [device(x + 0.5, "VSS2", "ENF", f"LOW{bit}", nf,
                      columns=("west",), column=NARROW, w=w)
               for bit, x in zip(bits, xs)]
    y_row = rbot_y - 1.0 - BUS - RING[1] - w
    row = nfet_row(cell, y_row, w, islands, {"VSS2"}, side=BIAS_SIDE,
                   ties=("VSS2",))
    for bit, low in enumerate(plan["divider_lows"]):
        bus = row["buses"][f"LOW{bit}"]
        stack = head_stack(cell, low, "met2")
        box(cell, "met2", stack.left, bus.top - 0.5, stack.right, stack.top)
        box(cell, "met2", bus.left, bus.top - 0.5, stack.right, bus.top)
    enf_y = row["ring"].bottom - BUS - 0.5 - LINE
    for item in row["islands"]:
        column = item["columns"]["west"]
        cuts(cell, "via", column.left + 0.085, column.bottom + 0.1,
             column.right - 0.085, column.top - 0.1)
        box(cell, "met2", column.left, enf_y, column.right, column.top)
        via_stack(cell, column.left - 0.1, enf_y, column.right + 0.1,
                  enf_y + LINE, "met2", "met3")
    enf = box(cell, "met3", plan["bank_x"] - 1.0, enf_y,
              row["islands"][-1]["columns"]["west"].right, enf_y + LINE)
    west_end, east_end = row["sides"]
    box(cell, "met4", west_end.left - 1.0, 0, west_end.right, west_end.top)
    box(cell, "met4", east_end.left, 0, east_end.right + 1.0, east_end.top)
    plan.update(trim_feet=feet, cut_enf=enf)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# C1 hangs from the east end of the TANK line with C2 under it, the two
# plates joined on C1's bottom strip, which runs on east as the RFOUT tab
# over Rout's upper head. The trim lines come down between the bank and C1.
# The VSS2 strap on the east edge passes under the RFOUT tab on met3.
TRIM_LINES = ("TRIM0", "TRIM1", "TRIM2")
EAST_STRAP = 2.0


def draw_output(cell, plan):
    tank_line = plan["bank_tank"]
    descents = {net: plan["bank_east"] + CAPM_CLEAR + k * LINE_PITCH
                for k, net in enumerate(reversed(TRIM_LINES))}
    c1_w, c1_l = MIM["c1"]
    c2_w, c2_l = MIM["c2"]
    c1_x = max(descents.values()) + LINE + CAPM_CLEAR
    c1_y = tank_line.bottom - 0.5 - c1_l
    c1_plate, strips = mim_cap(cell, c1_x, c1_y, "c1", {"bottom": STRIP})
    joint = strips["bottom"]

    # TANK line
    tank_bus = plan["row4"]["buses"]["TANK"]
    via_stack(cell, tank_bus.right - TRUNK, tank_bus.bottom, tank_bus.right,
              tank_bus.top, "met3", "met4")
    line = box(cell, "met4", tank_bus.right - TRUNK, tank_line.bottom,
               c1_x + TRUNK, tank_line.top)
    box(cell, "met4", c1_x + 0.1, c1_plate.top - 1.0, c1_x + TRUNK,
        tank_line.top)

    # divider
    c2_y = joint.bottom - CAPM_CLEAR - c2_l
    c2_plate, strips = mim_cap(cell, c1_x, c2_y, "c2", {"bottom": STRIP})
    ground = strips["bottom"]
    box(cell, "met4", c1_x + 1.0, c2_plate.top - 1.0, c1_x + c2_w - 1.0,
        joint.top)

    # damping
    r_x = c1_x + max(c1_w, c2_w) + MIM_ENCLOSURE + CAPM_CLEAR
    r_top = joint.bottom
    r_y = r_top - res_height("rout")
    low, high = resistor(cell, r_x, r_y, "rout")
    res_implants(cell, r_x, r_y, r_x + RES["rout"][0], r_top)
    stack = head_stack(cell, high, "met4")
    east = stack.right + 0.4 + EAST_STRAP
    strap_x = east - EAST_STRAP
    tab = (r_top - PIN, joint.top)
    rfout_pin = box(cell, "met4", c2_plate.right + 0.5, tab[0], east, tab[1])
    stack = head_stack(cell, low, "met4")
    box(cell, "met4", stack.left, stack.bottom, strap_x, stack.top)
    box(cell, "met4", ground.left, 0, ground.right, ground.top)
    box(cell, "met4", ground.left, ground.bottom, strap_x, ground.top)

    # east strap
    # It runs the whole east edge, from the VSS2 tab at the north corner to
    # the ground bus, and dips to met3 under the RFOUT tab.
    height = plan["height"]
    box(cell, "met4", strap_x, tab[1] + 0.5, east, height)
    box(cell, "met4", strap_x, 0, east, tab[0] - 0.5)
    via_stack(cell, strap_x, tab[0] - 1.5, east, tab[0] - 0.5, "met3",
              "met4")
    via_stack(cell, strap_x, tab[1] + 0.5, east, tab[1] + 1.5, "met3",
              "met4")
    box(cell, "met3", strap_x, tab[0] - 1.5, east, tab[1] + 1.5)
    plan.update(east=east, rfout_pin=rfout_pin, tank_line=line,
                descents=descents)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Pins, in the package's bond order around the block:
#   north  VSS1 SOURCE VSS1 IREF INTERSTAGE EN VDD TRIM0 TANK TRIM1 TRIM2
#   east   VSS2 RFOUT VSS2
#   south  VSS2 and VSS1 buses
#   west   VSS1 RFIN
SOUTH_LINES = ("ENF", "MID")


def draw_edges(cell, plan):
    height, east = plan["height"], plan["east"]
    track = plan["track"]
    spans = plan["track_spans"]
    pins = {}

    # --------------------------------------------------------------------------
    # Bias tracks and south lines
    # --------------------------------------------------------------------------

    # IREF, EN and VDD rise to their pins. ENF and MID run east along the
    # south edge, ENF to the cut switches and MID up to the bank's line.
    south = {net: VSS_BUS + 1.0 + k * LINE_PITCH
             for k, net in enumerate(SOUTH_LINES)}
    for net in ("IREF", "EN", "VDD"):
        low, _ = spans[net]
        spans[net] = (low, height)
    for net, y in south.items():
        plan["join"](net, y)
    risers = {"ENF": (plan["bank_x"] - 0.2, plan["cut_enf"]),
              "MID": (plan["bank_lines"]["MID"].left + 0.1,
                      plan["bank_lines"]["MID"])}
    enf = plan["cs_enf"]
    box(cell, "met2", enf.left, south["ENF"], enf.right, enf.top)
    cuts(cell, "via2", enf.left + 0.085, south["ENF"] + 0.085,
         enf.right - 0.085, south["ENF"] + LINE - 0.085)
    for net, (x, target) in risers.items():
        y = south[net]
        box(cell, "met3", track[net], y, x + LINE, y + LINE)
        box(cell, "met2", x, y, x + LINE, target.top)
        for level in (y, target.bottom):
            cuts(cell, "via2", x + 0.085, level + 0.085, x + LINE - 0.085,
                 level + min(LINE, target.height()) - 0.085)
    for net, (low, high) in spans.items():
        width = VDD_TRACK if net == "VDD" else TRACK
        box(cell, "met4", track[net], low, track[net] + width, high)
        if net in ("IREF", "EN", "VDD"):
            pins[net] = box(cell, "met4", track[net], height - PIN,
                            track[net] + width, height)

    # --------------------------------------------------------------------------
    # Ground buses and VSS2 links
    # --------------------------------------------------------------------------

    box(cell, "met4", 0, 0, plan["bias_east"], VSS_BUS)
    box(cell, "met4", plan["cs_west"], 0, east, VSS_BUS)

    # The switch ring's west end and the bank's west dummies join the CS
    # stage's east trunk, and the switch ring's east end widens into a
    # trunk down to the ground bus beside the bank.
    trunk = plan["row3"]["sides"][1]
    ring = plan["switch_ring"]
    middle = ring.center().y
    box(cell, "met4", trunk.left, middle - 1.0, ring.left + BIAS_SIDE[1] -
        BIAS_SIDE[0], middle + 1.0)
    box(cell, "met4", ring.right - (BIAS_SIDE[1] - BIAS_SIDE[0]) - 1.0, 0,
        plan["bank_east"] + CAPM_CLEAR - 0.4, ring.top)
    for dummy in plan["array"][:3]:
        box(cell, "met4", trunk.left, dummy.bottom + 1.0, dummy.left + 1.0,
            dummy.top - 1.0)

    # --------------------------------------------------------------------------
    # Trim lines
    # --------------------------------------------------------------------------

    # Each trim pin drops to a met3 line over the TANK line, which runs east
    # and down beside the bank to its divider's foot. TRIM0 has the longest
    # run and the line furthest from TANK.
    tank_line = plan["tank_line"]
    pitch_x, _ = bank_pitch()
    stub = plan["bank_x"] + EXIT * pitch_x
    pins["TANK"] = box(cell, "met4", stub, tank_line.bottom, stub + PIN / 2,
                       height)
    places = {"TRIM0": stub - PIN_GAP - PIN,
              "TRIM1": stub + PIN / 2 + PIN_GAP,
              "TRIM2": stub + PIN / 2 + 2 * PIN_GAP + PIN}
    for k, net in enumerate(reversed(TRIM_LINES)):
        y = tank_line.top + 0.6 + k * LINE_PITCH
        x = places[net]
        pins[net] = box(cell, "met4", x, y, x + PIN, height)
        via_stack(cell, x, y, x + PIN, y + LINE, "met3", "met4")
        down = plan["descents"][net]
        foot = plan["trim_feet"][int(net[-1])]
        level = foot.center().y - LINE / 2
        box(cell, "met3", x, y, down + LINE, y + LINE)
        box(cell, "met3", down, level, down + LINE, y + LINE)
        box(cell, "met3", foot.left, level, down + LINE, level + LINE)

    # --------------------------------------------------------------------------
    # North and west pins
    # --------------------------------------------------------------------------

    level = plan["inter_level"]
    inter = track["INTERSTAGE"]
    via_stack(cell, inter, level[0], inter + PIN / 2, level[1], "met3",
              "met4")
    pins["INTERSTAGE"] = box(cell, "met4", inter, level[0], inter + PIN / 2,
                             height)
    source = plan["source_plate"]
    middle = (source.left + source.right) / 2
    pins["SOURCE"] = box(cell, "met4", middle - PIN, source.top - 1.0,
                         middle + PIN, height)
    vss1 = plan["vss1_tab"]
    box(cell, "met4", vss1.right - PIN, height - PIN, vss1.right, height)
    pins["RFIN"] = plan["rfin"]
    pins["VSS1"] = box(cell, "met4", 0, 0, RF_STRIP, VSS_BUS)
    pins["VSS2"] = box(cell, "met4", east - EAST_STRAP, 0, east, VSS_BUS)
    pins["RFOUT"] = plan["rfout_pin"]
    for net, shape in pins.items():
        label(cell, "met4", shape, net)

    # substrate region
    # The CS stage, the bank and the output tap their own substrate under
    # 81/53, so that Magic keeps VSS2 apart from VSS1.
    boundary = (plan["bias_east"] + plan["cs_west"]) / 2
    box(cell, "subcut", boundary, 0, east, height)

STEPS = [draw_input, draw_cg, draw_bias, draw_lower, draw_cs, draw_bank,
         draw_dividers, draw_output, draw_edges]

def draw_core(layout):
    cell = layout.create_cell("taigate_core")
    plan = {}
    for step in STEPS:
        step(cell, plan)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core(layout)
    path = os.path.join("build", "layout", "taigate_core.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    size = cell.dbbox()
    print(f"taigate_core: {size.width():.2f} x {size.height():.2f} um, "
          f"{size.width() * size.height() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
