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
    "m1":      (2.5,  44),
    "replica": (2.5,  1),
    "m2":      (1.25, 64),
    "m3":      (2.5,  50),
    "m4":      (2.5,  50),
    "mid":     (2.5,  1),
    "enable":  (1.0,  1),
    "clamp":   (1.0,  1),
    "switch":  (3.0,  8),
}

# cap_mim_m3_1: w and l
MIM = {
    "cin":      (42,   42),
    "cbcg":     (30,   30),
    "cdec":     (30,   30),
    "ccasg_cg": (20,   20),
    "cc":       (22,   22),
    "ccasg_cs": (20,   20),
    "c1":       (13.5, 13.5),
    "c2":       (16,   16),
    "ctank":    (6,    6),
    "unit":     (4.25, 4.25),
}

# res_high_po: w, total l and straight segments in series
RES = {
    "r1":       (2.85, 5.5,  1),
    "rdec":     (5.73, 0.5,  1),
    "rcasg_cg": (0.69, 20,   2),
    "rsh":      (0.69, 10,   5),
    "riscg":    (0.69, 41,   4),
    "riscs":    (0.69, 41,   5),
    "rmid":     (0.35, 50,   5),
    "ren":      (0.35, 100,  10),
    "rcasg_cs": (0.69, 20,   2),
    "rdeg":     (1.41, 1.5,  1),
    "rout":     (1.41, 7.47, 1),
    "rgate":    (0.35, 20,   1),
    "rkeep":    (0.35, 100,  5),
}

# parallel copies, besides cin and cbcg, which are drawn as pairs
COUNT = {"rdec": 2, "rdeg": 5}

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


def stripe(cell, x, y_bottom, y_top, vias):
    centre = x + (STRIPE - CONTACT) / 2
    via_x = x + (STRIPE - 0.15) / 2
    box(cell, "li", centre, y_bottom + STRIPE_END, centre + CONTACT,
        y_top - STRIPE_END)
    box(cell, "met1", x, y_bottom + STRIPE_END, x + STRIPE, y_top - STRIPE_END)
    for y in positions(y_bottom + LICON_END, y_top - LICON_END,
                       *CUTS["licon"]):
        box(cell, "licon", centre, y, centre + CONTACT, y + CONTACT)
    for y in positions(y_bottom + MCON_END, y_top - MCON_END, *CUTS["mcon"]):
        box(cell, "mcon", centre, y, centre + CONTACT, y + CONTACT)
    for y in positions(*vias, *CUTS["via"]):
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
    for sx, net in zip(xs, nets):
        if net in down:
            stripe(cell, sx, y, top, (y + VIA_END, y + REACH - 0.085))
            box(cell, "met2", sx, y - RING[1], sx + STRIPE, y + REACH)
        else:
            stripe(cell, sx, y, top, (top - REACH + 0.085, top - VIA_END))
            box(cell, "met2", sx, top - REACH, sx + STRIPE, row_top + RING[1])

    # gates
    # A gate on the net of a stripe beside it is tied to that stripe on li.
    # LVS drops a dummy only when its gate, source and drain are one net.
    tied = [gates[k] in (nets[k], nets[k + 1]) for k in range(len(gates))]
    strapped = [k for k in range(len(gates)) if not tied[k]]
    for k, gate_x in enumerate(gx):
        if tied[k]:
            box(cell, "poly", gate_x, y - STRAP[1], gate_x + GATE,
                top + ENDCAP)
        else:
            box(cell, "poly", gate_x, y - STRAP[0], gate_x + GATE,
                top + STRAP[0])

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
        metal_bottom = band(y, top, -1, STRAP_MET1)[0]
        metal_top = band(y, top, 1, STRAP_MET1)[1]
        for side in spec.get("columns", ("west", "east")):
            a, b = spec.get("column", COLUMN)
            columns[side] = box(cell, "met1", *(
                (x - b, metal_bottom, x - a, metal_top) if side == "west"
                else (right + a, metal_bottom, right + b, metal_top)))
        west = columns["west"].left if "west" in columns else cut_left - 0.06
        east = columns["east"].right if "east" in columns \
            else cut_right + 0.06
        for side in (-1, 1):
            strap = band(y, top, side, STRAP)
            cut = band(y, top, side, STRAP_CUT)
            box(cell, "poly", cut_left - 0.05, strap[0], cut_right + 0.05,
                strap[1])
            for k in strapped:
                centre = gx[k] + GATE / 2 - CONTACT / 2
                box(cell, "licon", centre, cut[0], centre + CONTACT, cut[1])
                box(cell, "mcon", centre, cut[0], centre + CONTACT, cut[1])
            low, high = band(y, top, side, STRAP_LI)
            box(cell, "li", cut_left, low, cut_right, high)
            low, high = band(y, top, side, STRAP_MET1)
            box(cell, "met1", west, low, east, high)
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


def mim_pair(cell, x, y, name, strips):
    """Two MIMs one above the other with both plates joined. Returns the
    joined top plate and strips."""
    w, l = MIM[name]
    upper = y + l + PAIR_GAP
    lower_plate, lower = mim_cap(cell, x, y, name, strips)
    upper_plate, higher = mim_cap(cell, x, upper, name, strips)
    box(cell, "met3", x - MIM_ENCLOSURE, y + l, x + w + MIM_ENCLOSURE, upper)
    plate = box(cell, "met4", lower_plate.left, lower_plate.bottom,
                upper_plate.right, upper_plate.top)
    joined = {}
    for side in strips:
        a, b = lower[side], higher[side]
        joined[side] = box(cell, "met4", min(a.left, b.left),
                           min(a.bottom, b.bottom), max(a.right, b.right),
                           max(a.top, b.top))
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

# The stages stand side by side, each a column: the input capacitors at the
# west edge, the CG rows over their gate bypass, the bias tree, the CS rows
# and the trim bank with the output at the east edge. Pins sit on the edges
# in the package's bond order.
VSS_BUS         = 4.0
EDGE_GAP        = 1.5
RF_STRIP        = 3.0
BUNDLE          = 3.0
COLUMN_GAP      = 1.5
MIM_GAP         = 1.6
FEED            = 1.2
BYPASS          = 1.5
TRUNK           = 3.0
LINE            = 0.6
LINE_PITCH      = 1.0
GROUND_LINE     = 2.0
REPLICA_DUMMIES = 2


def replica_pairs():
    """M1's fingers with the replica at the east end of the same diffusion
    and REPLICA_DUMMIES on each side of it, as many at M1's west end."""
    _, nf1 = NFET["m1"]
    ends = REPLICA_DUMMIES
    return (dummies("SOURCE", ends) +
            fingers("SOURCE", "BIAS_CG", "CASC", nf1) +
            dummies("SOURCE", ends) + [("TOP", "TOP")] + dummies("TOP", ends))


def filter_bottom():
    """capm bottom of M2's gate filter, over the input capacitors."""
    cin_l = MIM["cin"][1]
    top = VSS_BUS + EDGE_GAP + 2 * cin_l + PAIR_GAP
    return top + MIM_ENCLOSURE + CAPM_CLEAR


def draw_rows(cell, plan):
    w1, _ = NFET["m1"]
    w2, nf2 = NFET["m2"]
    w3, nf3 = NFET["m3"]
    w4, nf4 = NFET["m4"]
    if NFET["replica"] != (w1, 1):
        raise ValueError("the replica is one finger of M1")
    cbcg_w, cbcg_l = MIM["cbcg"]

    # --------------------------------------------------------------------------
    # CG rows
    # --------------------------------------------------------------------------

    # M2 is the wider row, so it overhangs M1 to the west, clear of the
    # replica's drain segment at the east end of their shared bus.
    west = STRIP_GAP + RF_STRIP + MIM["cin"][0] + MIM_ENCLOSURE + COLUMN_GAP
    m1 = dict(x=0, first="SOURCE", pairs=replica_pairs())
    m2 = device(west + SIDE[1], "CASC", "CASG_CG", "INTERSTAGE", nf2,
                columns=("west",))
    m2_right = m2["x"] + island_width(m2)
    replica_drain = REPLICA_DUMMIES * PITCH + STRIPE
    m1["x"] = m2_right + 0.45 + replica_drain - island_width(m1)
    m1_right = m1["x"] + island_width(m1)
    if m1["x"] < m2["x"]:
        raise ValueError("M2 must be wider than M1")

    # The bypass sits under M1 with both gate feeds landing on its plate
    # and its strips under the ring's ends, the supply decoupling under it.
    # M1's row stands on the bypass or on the input column, whichever is
    # higher, so that the ground line of M2's gate filter over the input
    # capacitors passes under M1's source bus.
    bypass_x = m1["x"] - COLUMN[1] - FEED
    east = bypass_x + max(cbcg_w, MIM["cdec"][0]) + STRIP_GAP + BYPASS
    cdec_y = VSS_BUS + 0.5 + STRIP_GAP + STRIP
    bypass_y = cdec_y + MIM["cdec"][1] + MIM_GAP
    filter_y = filter_bottom()
    y1 = max(bypass_y + 2 * cbcg_l + PAIR_GAP + CAPM_CLEAR,
             filter_y + GROUND_LINE + 0.6) + BUS + RING[1]
    y2 = y1 + w1 + 2 * RING[1] + BUS
    span = {"CASC": (m2["x"], m2_right)}
    row1 = nfet_row(cell, y1, w1, [m1], {"SOURCE"}, span, (west, east))
    row2 = nfet_row(cell, y2, w2, [m2], {"CASC"}, span, (west, east))
    height = max(y2 + w2 + RING[1] + BUS + BUNDLE,
                 filter_y + MIM["ccasg_cg"][1] + MIM_ENCLOSURE + 0.5)

    # ring ends
    for lower, upper in zip(row1["sides"], row2["sides"]):
        box(cell, "met4", lower.left, lower.bottom, lower.right, upper.top)

    # --------------------------------------------------------------------------
    # CS rows
    # --------------------------------------------------------------------------

    # M4's gate column drops through M3's row, where M3 has none, and past
    # the coupling capacitor, so a wider capacitor moves the rows east.
    cs_west = east + COLUMN_GAP + bias_width() + COLUMN_GAP
    y4 = y2 + w2 - w4
    y3 = y4 - 2 * RING[1] - BUS - w3
    m3 = device(0, "DEGEN", "BIAS_CS", "CASC_CS", nf3, columns=("west",))
    m4 = device(0, "CASC_CS", "CASG_CS", "TANK", nf4, columns=("east",))
    width = island_width(m3)
    cc_right = cs_west + cc_offset() + MIM["cc"][0]
    x = max(cs_west + SIDE[1], cc_right + 0.5 - COLUMN[0] - width)
    m3["x"] = m4["x"] = x
    span = {"CASC_CS": (x, x + width)}
    row3 = nfet_row(cell, y3, w3, [m3], {"DEGEN"}, span, (cs_west, 0))
    row4 = nfet_row(cell, y4, w4, [m4], {"CASC_CS"}, span, (cs_west, 0))
    for lower, upper in zip(row3["sides"], row4["sides"]):
        box(cell, "met4", lower.left, lower.bottom, lower.right, upper.top)

    plan.update(row1=row1, row2=row2, row3=row3, row4=row4, height=height,
                cg_west=west, cg_east=east, bypass_x=bypass_x,
                bypass_y=bypass_y, cdec_y=cdec_y, cs_west=cs_west,
                cs_east=row3["ring"].right)


def draw_input(cell, plan):
    cin_w, cin_l = MIM["cin"]
    cbcg_w, cbcg_l = MIM["cbcg"]
    row1 = plan["row1"]
    west, east = plan["cg_west"], plan["cg_east"]

    # --------------------------------------------------------------------------
    # Input capacitors
    # --------------------------------------------------------------------------

    # The bottom plates face RFIN, whose strip runs along the west edge.
    cin_x, cin_y = STRIP_GAP + RF_STRIP, VSS_BUS + EDGE_GAP
    source_plate, cin_strips = mim_pair(cell, cin_x, cin_y, "cin",
                                        {"left": RF_STRIP})

    # M1's source bus runs west on met2 and met3, under the ring's end and
    # the gate feed, and drops onto the capacitors' plate.
    bus = row1["buses"]["SOURCE"]
    drop = source_plate.right - TRUNK - 1.0
    box(cell, "met2", drop, bus.bottom, bus.left + 1.0, bus.top)
    box(cell, "met3", drop, bus.bottom, bus.left + 1.0, bus.top)
    via_stack(cell, drop, bus.bottom, drop + TRUNK, bus.top, "met3", "met4")
    box(cell, "met4", drop, source_plate.top - 1.0, drop + TRUNK, bus.top)

    # --------------------------------------------------------------------------
    # Gate bypass
    # --------------------------------------------------------------------------

    # Both of M1's gate columns stack to met4 and widen onto the bypass
    # plate below.
    x, y = plan["bypass_x"], plan["bypass_y"]
    bias_plate, strips = mim_pair(cell, x, y, "cbcg", {
        "left": x - STRIP_GAP - west, "right": east - x - cbcg_w - STRIP_GAP})
    columns = row1["islands"][0]["columns"]
    for side, grow in (("west", -1), ("east", 1)):
        column = columns[side]
        stack_box(cell, column)
        outer = max(column.left - 2.0, strips["left"].right + 0.5) \
            if grow < 0 else min(column.right + 2.0, strips["right"].left - 0.5)
        box(cell, "met4", min(outer, column.left), bias_plate.top - 1.0,
            max(outer, column.right), column.bottom + 0.5)

    # ring ends
    # Each end of the CG rings drops to its bypass strip, and the west one
    # goes on down to the ground bus.
    for side, strip in zip(row1["sides"], (strips["left"], strips["right"])):
        box(cell, "met4", side.left, strip.top - 1.0, side.right, side.bottom)
    left = strips["left"]
    box(cell, "met4", left.left, 0, left.left + TRUNK, left.bottom)

    plan.update(source_plate=source_plate, rfin=cin_strips["left"],
                bypass_strips=strips)


# ------------------------------------------------------------------------------
# Bias tree
# ------------------------------------------------------------------------------

# The bias column's nets run on met4 tracks over its devices. Each device
# terminal reaches its track on a met3 stub or level, or on met2 where a
# met3 stub from the same resistor's other end passes over it.
ISLAND_GAP = 1.2
BIAS_SIDE  = (NARROW[1] + 0.4, NARROW[1] + 0.9)
VDD_TRUNK  = 2.0
TRACK      = 0.8
TRACK_GAP  = 0.5
INTER      = 2.0
R1_SLOT    = res_width("r1") + 1.5
TRACKS     = ("TOP", "ENB", "IREF", "EN", "MID")
ABOVE      = ("TOP", "ENB", "EN", "IREF", "VDD")
BIAS_RES   = ("riscg", "riscs", "rsh", "rmid", "ren")


def bias_islands(x):
    """The enable inverter, the clamp and the MID follower, west to east."""
    specs = []
    for name, source, gate, drain in (
            ("enable", "VSS1", "EN", "ENB"),
            ("clamp", "VSS1", "ENB", "TOP"),
            ("mid", "MID", "IREF", "VDD")):
        w, nf = NFET[name]
        specs.append(device(x, source, gate, drain, nf, columns=("west",),
                            column=NARROW, w=w))
        x += island_width(specs[-1]) + ISLAND_GAP
    return specs


def bias_width():
    islands = bias_islands(BIAS_SIDE[1])
    row = islands[-1]["x"] + island_width(islands[-1]) + BIAS_SIDE[1]
    tracks = BIAS_SIDE[1] - BIAS_SIDE[0] + len(TRACKS) * (TRACK + TRACK_GAP)
    devices = max(row, tracks, *(res_width(name) for name in BIAS_RES))
    rdec = COUNT["rdec"] * (RES["rdec"][0] + RES_SPACE)
    return max(R1_SLOT + devices + TRACK_GAP + INTER, rdec)


def north_lines(plan):
    """Heights of the IREF and EN lines over the CG rows."""
    top = plan["row2"]["buses"]["INTERSTAGE"].top
    return {net: top + 0.5 + k * (LINE + 0.5)
            for k, net in enumerate(("IREF", "EN"))}


def draw_bias(cell, plan):
    row1, row2 = plan["row1"], plan["row2"]
    west = plan["cg_east"] + COLUMN_GAP
    devices = west + R1_SLOT
    inter = west + bias_width() - INTER
    shared = row1["buses"]["TOP"]
    interstage = row2["buses"]["INTERSTAGE"]
    track = {net: devices + BIAS_SIDE[1] - BIAS_SIDE[0] + TRACK_GAP +
             k * (TRACK + TRACK_GAP) for k, net in enumerate(TRACKS)}
    spans = {}

    def join(net, y, x=None, metal="met3"):
        """A stub or level at y from x to the net's track, cut down to it."""
        left = track[net]
        if x is not None:
            box(cell, metal, min(x, left), y, max(x, left + TRACK), y + LINE)
        via_stack(cell, left, y, left + TRACK, y + LINE, metal, "met4")
        low, high = spans.get(net, (y, y + LINE))
        spans[net] = (min(low, y), max(high, y + LINE))

    def head(end, net, metal="met3"):
        stack = head_stack(cell, end, metal)
        join(net, stack.center().y - LINE / 2, stack.center().x, metal)

    # --------------------------------------------------------------------------
    # Interstage damping
    # --------------------------------------------------------------------------

    # R1 hangs from the INTERSTAGE level under the VDD trunk, which takes its
    # lower head directly. The level runs on across the column on met3 to
    # the INTERSTAGE drop at the east edge.
    r1_y = interstage.top - res_height("r1")
    r1_vdd, r1_inter = resistor(cell, west + 0.2, r1_y, "r1")
    res_implants(cell, west + 0.2, r1_y, west + 0.2 + RES["r1"][0],
                 interstage.top)
    head_stack(cell, r1_vdd, "met4")
    head_stack(cell, r1_inter, "met3")
    box(cell, "met3", interstage.right - 1.0, interstage.bottom, inter + INTER,
        interstage.top)
    via_stack(cell, inter, interstage.bottom, inter + INTER, interstage.top,
              "met3", "met4")

    # --------------------------------------------------------------------------
    # Gate bias of M1
    # --------------------------------------------------------------------------

    # TOP arrives on met2 from the replica's segment, BIAS_CG on met3 from
    # M1's east gate column, one above the other in the shared bus level.
    column = row1["islands"][0]["columns"]["east"]
    box(cell, "met3", column.left, column.top, column.right, shared.top)
    riscg_y = shared.bottom - 0.8 - res_height("riscg")
    top_head, bias_head = resistor(cell, devices, riscg_y, "riscg", "top")
    top_line = box(cell, "met2", shared.right - 0.5, shared.bottom,
                   max(top_head.right, track["TOP"] + TRACK),
                   shared.bottom + LINE)
    bias_line = box(cell, "met3", column.left, shared.top - LINE,
                    bias_head.right, shared.top)
    stack = head_stack(cell, top_head, "met2")
    box(cell, "met2", stack.left, stack.bottom, stack.right, top_line.top)
    stack = head_stack(cell, bias_head, "met3")
    box(cell, "met3", stack.left, stack.bottom, stack.right, bias_line.top)
    join("TOP", top_line.bottom, metal="met2")

    # isolation to M3 and level shift
    riscs_y = riscg_y - RES_BAND - res_height("riscs")
    iref_head, bias_cs = resistor(cell, devices, riscs_y, "riscs", "top")
    head(iref_head, "IREF")
    rsh_y = riscs_y - RES_BAND - res_height("rsh")
    rsh_top, rsh_iref = resistor(cell, devices, rsh_y, "rsh", "top")
    head(rsh_top, "TOP")
    head(rsh_iref, "IREF")
    res_implants(cell, devices, rsh_y, devices + max(
        res_width(name) for name in ("riscg", "riscs", "rsh")),
        riscg_y + res_height("riscg"))

    # --------------------------------------------------------------------------
    # Enable, clamp and MID follower
    # --------------------------------------------------------------------------

    # Each net above the row has a met3 level, which met2 risers from the
    # drains and gate columns reach. MID's level lies below the row.
    levels = {net: rsh_y - RES_BAND - (k + 1) * LINE_PITCH
              for k, net in enumerate(reversed(ABOVE))}
    w_row = max(NFET[name][0] for name in ("enable", "clamp", "mid"))
    y_row = levels[ABOVE[0]] - 0.5 - BUS - RING[1] - w_row
    row = nfet_row(cell, y_row, w_row, bias_islands(devices + BIAS_SIDE[1]),
                   {"VSS1", "MID"}, side=BIAS_SIDE, ties=("VSS1",))
    buses = row["buses"]

    def rise(x, bottom, net):
        box(cell, "met2", x - LINE / 2, bottom, x + LINE / 2,
            levels[net] + LINE)
        via_stack(cell, x - LINE / 2, levels[net], x + LINE / 2,
                  levels[net] + LINE, "met2", "met3")
        return x

    risers = {net: [] for net in ABOVE}
    for item in row["islands"]:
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
        risers[net].append(rise(bus.center().x, bus.top - 0.5, net))
    for net in ("TOP", "ENB", "EN", "IREF"):
        join(net, levels[net], min(risers[net]) - LINE / 2)
        box(cell, "met3", min(risers[net]) - LINE / 2, levels[net],
            max(risers[net]) + LINE / 2, levels[net] + LINE)
    box(cell, "met3", west, levels["VDD"], max(risers["VDD"]) + LINE / 2,
        levels["VDD"] + LINE)
    via_stack(cell, west, levels["VDD"], west + VDD_TRUNK,
              levels["VDD"] + LINE, "met3", "met4")

    # MID and ground below the row
    mid = buses["MID"]
    mid_level = row["ring"].bottom - BUS - 0.5 - LINE
    box(cell, "met2", mid.center().x - LINE / 2, mid_level,
        mid.center().x + LINE / 2, mid.top)
    via_stack(cell, mid.center().x - LINE / 2, mid_level,
              mid.center().x + LINE / 2, mid_level + LINE, "met2", "met3")
    join("MID", mid_level, mid.center().x + LINE / 2)

    # Ground joins the bypass capacitors' bottom plate on met3.
    ground = row["sides"][0]
    strip = plan["bypass_strips"]["right"]
    box(cell, "met3", strip.left + 0.2, ground.bottom, ground.right,
        ground.bottom + 1.0)

    # --------------------------------------------------------------------------
    # MID pull-down and enable resistor
    # --------------------------------------------------------------------------

    rmid_y = mid_level - RES_BAND - res_height("rmid")
    mid_head, mid_ground = resistor(cell, devices, rmid_y, "rmid", "top")
    head(mid_head, "MID")
    # The ring's east end drops on met2 to the pull-down's ground line.
    stack = head_stack(cell, mid_ground, "met3")
    east_end = row["sides"][1]
    box(cell, "met3", strip.left + 0.2, stack.bottom, east_end.right,
        stack.bottom + LINE)
    box(cell, "met2", east_end.left, stack.bottom, east_end.right,
        east_end.bottom)
    cuts(cell, "via2", east_end.left + 0.085, stack.bottom + 0.085,
         east_end.right - 0.085, stack.bottom + LINE - 0.085)
    ren_y = rmid_y - RES_BAND - res_height("ren")
    ren_vdd, ren_enb = resistor(cell, devices, ren_y, "ren", "top")
    stack = head_stack(cell, ren_vdd, "met2")
    box(cell, "met2", west, stack.top - LINE, stack.right, stack.top)
    via_stack(cell, west, stack.top - LINE, west + VDD_TRUNK, stack.top,
              "met2", "met4")
    head(ren_enb, "ENB")
    res_implants(cell, devices, ren_y, devices + max(
        res_width(name) for name in ("rmid", "ren")),
        rmid_y + res_height("rmid"))

    # tracks
    # IREF and EN come down from their north lines, and MID goes up to the
    # IREF line's height on its way to the bank.
    lines = north_lines(plan)
    join("IREF", lines["IREF"])
    join("EN", lines["EN"])
    join("MID", lines["IREF"])
    vdd = box(cell, "met4", west, ren_y, west + VDD_TRUNK, plan["height"])
    plan.update(vdd_trunk=vdd, track=track, track_spans=spans, join=join,
                inter=inter, bias_cs=bias_cs, bias_west=west,
                bias_east=west + bias_width())

# ------------------------------------------------------------------------------
# CS stage passives and supply decoupling
# ------------------------------------------------------------------------------

def cc_offset():
    """From the CS rings' west edge to the coupling capacitor's capm: the
    ring's end, the INTERSTAGE crossing under it and the capm clearance."""
    return SIDE[1] - SIDE[0] + 0.5 + LINE + CAPM_CLEAR + MIM_ENCLOSURE


def draw_cs_passives(cell, plan):
    row3, row4 = plan["row3"], plan["row4"]
    west, east = plan["cs_west"], plan["cs_east"]
    degen = row3["buses"]["DEGEN"]
    m3_column = row3["islands"][0]["columns"]["west"]
    m4_column = row4["islands"][0]["columns"]["east"]

    # degeneration
    # The units hang from the DEGEN bus, their lower heads on one VSS2 bar
    # that both ring ends reach.
    rdeg_w = RES["rdeg"][0]
    count = COUNT["rdeg"]
    width = count * rdeg_w + (count - 1) * RES_SPACE
    x0 = (degen.left + degen.right - width) / 2
    y0 = degen.bottom - 1.0 - res_height("rdeg")
    lows = []
    for k in range(count):
        low, high = resistor(cell, x0 + k * (rdeg_w + RES_SPACE), y0, "rdeg")
        stack = head_stack(cell, high, "met2")
        box(cell, "met2", stack.left, stack.bottom, stack.right, degen.bottom)
        lows.append(low)
    res_implants(cell, x0, y0, x0 + width, y0 + res_height("rdeg"))
    bar = box(cell, "met1", west, lows[0].bottom, east, lows[0].top)
    for side in row3["sides"]:
        via_stack(cell, side.left, bar.bottom, side.right, bar.top)
        box(cell, "met4", side.left, bar.bottom, side.right, side.bottom)

    # coupling capacitor
    # Both ring ends drop to the ground bus, so INTERSTAGE passes under the
    # west one on met3. M3's west gate column and the BIAS_CS line from the
    # bias column both join the bottom plate on met3.
    cc_w, cc_l = MIM["cc"]
    west_trunk = row3["sides"][0]
    cc_x = west + cc_offset()
    cc_y = bar.bottom - CAPM_CLEAR - cc_l
    plate, _ = mim_cap(cell, cc_x, cc_y, "cc", {})
    box(cell, "met4", west_trunk.left - COLUMN_GAP + 0.5, 0, west_trunk.right,
        bar.top)
    stack_box(cell, m3_column, "met1", "met3")
    jog = cc_y + cc_l + CAPM_CLEAR
    box(cell, "met3", m3_column.left, jog, m3_column.right, m3_column.bottom)
    box(cell, "met3", m3_column.left, jog, cc_x + 1.0, jog + LINE)
    box(cell, "met3", cc_x + 0.4, cc_y + cc_l, cc_x + 1.0, jog + LINE)
    bias_cs = head_stack(cell, plan["bias_cs"], "met3")
    box(cell, "met3", bias_cs.left, bias_cs.bottom, cc_x, bias_cs.top)
    inter = plan["inter"]
    turn = plate.top - 1.0 - 2 * INTER
    box(cell, "met4", inter, turn, inter + INTER, plan["row2"]["buses"][
        "INTERSTAGE"].top)
    under = (west_trunk.left - COLUMN_GAP - INTER,
             west_trunk.right + 0.5 + LINE)
    box(cell, "met4", inter, turn, under[0] + INTER, turn + 2 * INTER)
    via_stack(cell, under[0], turn, under[0] + INTER, turn + 2 * INTER,
              "met3", "met4")
    box(cell, "met3", under[0], turn, under[1], turn + 2 * INTER)
    via_stack(cell, under[1] - LINE, turn, under[1], turn + 2 * INTER, "met3",
              "met4")
    box(cell, "met4", under[1] - LINE, turn, plate.left + 1.0,
        turn + 2 * INTER)

    # cascode gate filter
    # M4's east gate column drops through M3's row, where M3 has none, onto
    # the capacitor's plate. The resistor from EN hangs under the plate.
    cap_w, cap_l = MIM["ccasg_cs"]
    right = m4_column.right
    cap_x, cap_y = right - cap_w, cc_y - MIM_ENCLOSURE - CAPM_CLEAR - cap_l
    cap_plate, strips = mim_cap(cell, cap_x, cap_y, "ccasg_cs",
                                {"left": STRIP})
    stack_box(cell, m4_column)
    box(cell, "met4", m4_column.left, cap_plate.top - 1.0, m4_column.right,
        m4_column.bottom)
    res_x = cap_x + 1.0
    res_y = cap_y - MIM_ENCLOSURE - CAPM_CLEAR - res_height("rcasg_cs")
    en_head, gate_head = resistor(cell, res_x, res_y, "rcasg_cs", "top")
    res_implants(cell, res_x, res_y, res_x + res_width("rcasg_cs"),
                 res_y + res_height("rcasg_cs"))
    stack = head_stack(cell, gate_head, "met4")
    box(cell, "met4", stack.left, stack.bottom, stack.right,
        cap_plate.bottom + 1.0)
    stack = head_stack(cell, en_head, "met3")
    plan["join"]("EN", stack.center().y - LINE / 2, stack.right, "met3")
    strip = strips["left"]
    box(cell, "met4", strip.left, 0, strip.right, strip.bottom)

    # ground
    # The east ring end widens into a trunk beside the capacitors down to
    # the ground bus.
    side = row3["sides"][1]
    trunk = side.left
    box(cell, "met4", trunk, 0, east + 1.5, bar.top)
    plan.update(cs_trunk=(trunk, east + 1.5))


def draw_supply(cell, plan):
    """The supply decoupling capacitor under the CG stage, its damping
    resistors under the bias column and the VDD trunk's tab onto it."""
    cdec_w, cdec_l = MIM["cdec"]
    x, y = plan["bypass_x"], plan["cdec_y"]
    plate, strips = mim_cap(cell, x, y, "cdec", {"bottom": STRIP})
    vdd = plan["vdd_trunk"]
    box(cell, "met4", plate.right - 1.0, y + cdec_l / 2 - 2.0, vdd.right,
        y + cdec_l / 2 + 2.0)
    box(cell, "met4", vdd.left, y + cdec_l / 2 - 2.0, vdd.right, vdd.bottom)

    # damping resistors
    # DECAY runs east from the strip onto both lower heads, and the upper
    # heads share a met2 bar that drops to the ground bus east of them.
    rdec_w = RES["rdec"][0]
    x0 = plan["bias_west"]
    y0 = strips["bottom"].top + 0.5
    decay = strips["bottom"]
    uppers = []
    for k in range(COUNT["rdec"]):
        low, high = resistor(cell, x0 + k * (rdec_w + RES_SPACE), y0, "rdec")
        stack = head_stack(cell, low, "met4")
        box(cell, "met4", decay.left, decay.bottom, stack.right, decay.top)
        box(cell, "met4", stack.left, decay.bottom, stack.right, stack.top)
        uppers.append(head_stack(cell, high, "met2"))
    drop = uppers[-1].right + 0.5
    box(cell, "met2", uppers[0].left, uppers[0].bottom, drop + LINE,
        uppers[0].top)
    box(cell, "met2", drop, 0.5, drop + LINE, uppers[0].top)
    via_stack(cell, drop, 0.5, drop + LINE, VSS_BUS - 0.5, "met2", "met4")
    res_implants(cell, x0, y0, x0 + COUNT["rdec"] * (rdec_w + RES_SPACE) -
                 RES_SPACE, y0 + res_height("rdec"))


# ------------------------------------------------------------------------------
# Trim bank
# ------------------------------------------------------------------------------

# One unit cell fills a 3 x 9 array. The units take the middle row in the
# order of BANK, dummies with both plates on VSS2 ring them, and each unit's
# switch and resistors stand in the column above it.
TAB       = 1.1
UNIT_GAP  = (1.6, 2.5)
PAD       = 0.8
PAD_GAP   = 0.45
TANK_LINE = 2.0
EXIT      = 1


def draw_bank(cell, plan):
    layout = cell.layout()
    row4 = plan["row4"]
    unit_w, unit_l = MIM["unit"]
    switch_w, switch_nf = NFET["switch"]
    switch = device(0, "VSS2", "GATE", "SW", switch_nf)
    pitch_x = max(unit_w + UNIT_GAP[0],
                  island_width(switch) + NARROW[1] + 0.5)
    pitch_y = unit_l + UNIT_GAP[1]
    columns = len(BANK) + 2
    tank_x = plan["cs_trunk"][1] + 0.5
    ax = tank_x + TANK_LINE + 1.5

    # Top-down from the north edge: trim pins, lines, resistors, switches
    # and the array.
    lines_y = plan["height"] - 1.5 - 4 * LINE_PITCH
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
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(ax, ay),
                                  db.DVector(pitch_x, 0),
                                  db.DVector(0, pitch_y), columns, 3))

    def origin(column, row):
        return ax + column * pitch_x, ay + row * pitch_y

    def strap(a, b):
        (ux, uy), (vx, vy) = origin(*a), origin(*b)
        if uy == vy:
            return box(cell, "met4", ux + unit_w - 0.1, uy + 1.0, vx + 0.1,
                       uy + unit_l - 1.0)
        return box(cell, "met4", ux + 1.0, uy + unit_l - 0.1,
                   ux + unit_w - 1.0, vy + 0.1)

    # dummies
    # The ring of straps is left open where TANK enters from below.
    ring = [(c, 0) for c in range(columns)] + [(columns - 1, 1)] + \
        [(c, 2) for c in reversed(range(columns))] + [(0, 1), (0, 0)]
    for a, b in zip(ring, ring[1:]):
        if {a, b} != {(EXIT, 0), (EXIT + 1, 0)}:
            strap(*sorted([a, b]))
    for ux, uy in (origin(c, r) for c, r in ring[:-1]):
        cuts(cell, "via3", ux + 0.5, uy + unit_l + 0.7, ux + unit_w - 0.5,
             uy + unit_l + 0.9)
        box(cell, "met4", ux + 0.1, uy + unit_l - 1.0, ux + unit_w - 0.1,
            uy + unit_l + 1.0)

    # tank
    # TANK leaves M4's drain bus eastwards, drops between the CS stage and
    # the bank, and rises into the middle row between two bottom dummies.
    for column in range(1, len(BANK)):
        strap((column, 1), (column + 1, 1))
    bus = row4["buses"]["TANK"]
    via_stack(cell, bus.right - 2.0, bus.bottom, bus.right, bus.top, "met3",
              "met4")
    box(cell, "met4", bus.right - 2.0, bus.bottom, tank_x + TANK_LINE,
        bus.top)
    below = ay - MIM_ENCLOSURE - 0.5
    descent = box(cell, "met4", tank_x, below - TANK_LINE, tank_x + TANK_LINE,
                  bus.top)
    ux, uy = origin(EXIT, 1)
    box(cell, "met4", tank_x, below - TANK_LINE, ux + unit_w + 1.2, below)
    box(cell, "met4", ux + unit_w + 0.4, below - TANK_LINE, ux + unit_w + 1.2,
        uy + 1.0)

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
    cell.insert(db.DCellInstArray(switch_cell.cell_index(), flip))
    switch_ring = flip * row["ring"]
    drains = [flip * row["buses"][f"SW{c}"] for c in range(1, len(BANK) + 1)]
    pads = [flip * pad for pad in pads]

    # units
    levels = {net: lines_y + k * LINE_PITCH
              for k, net in enumerate(("MID", "TRIM0", "TRIM1", "TRIM2"))}
    risers = []
    for index, bit in enumerate(BANK):
        ux, uy = origin(index + 1, 1)
        tab = uy + unit_l
        drain, pad = drains[index], pads[index]

        # bottom plate to switch drain
        line = (ux + 1.2, ux + 2.0)
        cuts(cell, "via2", line[0] + 0.1, tab + 0.4, line[1] - 0.1, tab + 1.0)
        box(cell, "met2", line[0], tab + 0.3, line[1], drain.top)

        # gate feed
        feed, feed_end = resistor(cell, pad.center().x - RES["rgate"][0] / 2,
                                  band_y, "rgate")
        head_stack(cell, feed, "met2")
        box(cell, "met2", pad.left, pad.top - 0.5, pad.right, feed.top)
        risers.append((f"TRIM{bit}", feed_end))

        # drain keeper
        keep, keep_end = resistor(cell, ux + 0.6, band_y, "rkeep")
        head_stack(cell, keep, "met4")
        via_stack(cell, ux + 0.5, drain.bottom, ux + 1.2, drain.top, "met3",
                  "met4")
        box(cell, "met4", ux + 0.5, drain.bottom, ux + 1.2, keep.top)
        risers.append(("MID", keep_end))
    left = min(pad.center().x for pad in pads) - RES["rgate"][0] / 2
    res_implants(cell, left, band_y, origin(len(BANK), 1)[0] + 0.6 +
                 res_width("rkeep"), band_y + max(res_height("rkeep"),
                                                  res_height("rgate")))

    # lines
    for net, head in risers:
        y = levels[net]
        riser = head_stack(cell, head, "met2")
        box(cell, "met2", riser.left, min(riser.bottom, y), riser.right,
            max(riser.top, y + 0.5))
        cuts(cell, "via2", riser.left + 0.085, y + 0.05, riser.right - 0.085,
             y + 0.45)
    ends = {}
    for net, y in levels.items():
        xs = [x for name, head in risers if name == net
              for x in (head.left, head.right)]
        ends[net] = box(cell, "met3", min(xs) - 0.3, y, max(xs) + 0.3,
                        y + 0.5)

    plan.update(bank_east=origin(columns - 1, 0)[0] + unit_w,
                tank_descent=descent, tank_below=below - TANK_LINE,
                switch_ring=switch_ring, bank_lines=ends,
                corner=origin(columns - 1, 0), unit_pitch=(pitch_x, pitch_y))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

EAST_STRAP = 2.0


def draw_output(cell, plan):
    """The output divider, its damping resistor and the fixed tank
    capacitor under the bank, and the bank's ground on the east edge."""
    descent = plan["tank_descent"]
    east = plan["bank_east"] + 0.5 + EAST_STRAP
    c1_w, c1_l = MIM["c1"]
    c2_w, c2_l = MIM["c2"]
    ct_w, ct_l = MIM["ctank"]

    # divider
    # C2 sits on the ground bus at the east edge, its top plate the RFOUT
    # pin. C1 hangs under the TANK line and passes RFOUT east on its strip.
    c2_x = east - 1.0 - c2_w
    c2_y = VSS_BUS + 0.5 + STRIP_GAP + STRIP
    rfout, strips = mim_cap(cell, c2_x, c2_y, "c2", {"bottom": STRIP})
    strip = strips["bottom"]
    box(cell, "met4", strip.left, 0, strip.right, strip.bottom)
    c1_x = descent.right + STRIP_GAP + 0.1
    c1_y = plan["tank_below"] - 0.5 - c1_l
    tank, strips = mim_cap(cell, c1_x, c1_y, "c1", {"right": STRIP})
    strip = strips["right"]
    box(cell, "met4", strip.left, rfout.top - 1.0, strip.right, strip.top)
    box(cell, "met4", strip.left, rfout.top - 1.0, rfout.right,
        rfout.top - 0.1)
    box(cell, "met4", descent.left, tank.top - 2.0, tank.left + 1.0,
        tank.top)
    rfout_pin = box(cell, "met4", rfout.right - 1.0, rfout.center().y - 2.0,
                    east, rfout.center().y + 2.0)

    # fixed tank capacitor
    ct_x = descent.right + STRIP_GAP + 0.1
    ct_y = c1_y - MIM_ENCLOSURE - CAPM_CLEAR - STRIP_GAP - STRIP - ct_l
    ct_plate, strips = mim_cap(cell, ct_x, ct_y, "ctank", {"bottom": STRIP})
    strip = strips["bottom"]
    box(cell, "met4", strip.left, 0, strip.right, strip.bottom)
    box(cell, "met4", descent.left, ct_plate.top - 2.0, descent.right,
        descent.bottom)
    box(cell, "met4", descent.left, ct_plate.top - 2.0, ct_plate.left + 1.0,
        ct_plate.top)

    # damping
    # Rout stands west of C2, RFOUT on its upper head and VSS2 below.
    r_x = c2_x - MIM_ENCLOSURE - CAPM_CLEAR - RES["rout"][0]
    r_y = c2_y + c2_l - res_height("rout")
    low, high = resistor(cell, r_x, r_y, "rout")
    res_implants(cell, r_x, r_y, r_x + RES["rout"][0],
                 r_y + res_height("rout"))
    stack = head_stack(cell, high, "met4")
    box(cell, "met4", stack.left, stack.bottom, rfout.left + 1.0, stack.top)
    stack = head_stack(cell, low, "met4")
    box(cell, "met4", stack.left, 0, stack.right, stack.top)

    # bank ground
    # A strap on the east edge takes the dummy ring and the switch ring's
    # east end, and the switch ring's west end reaches the CS stage's
    # ground trunk on met3 under the TANK line.
    corner_x, corner_y = plan["corner"]
    pitch_x, pitch_y = plan["unit_pitch"]
    strap = box(cell, "met4", east - EAST_STRAP, rfout.top + 0.6, east,
                plan["switch_ring"].top)
    unit_w, unit_l = MIM["unit"]
    for row in range(3):
        y = corner_y + row * pitch_y
        box(cell, "met4", corner_x + unit_w - 1.0, y + 1.0, strap.left,
            y + unit_l - 1.0)
    # The strap also drops to the ground bus west of Rout, under the RFOUT
    # line on met3, so that both VSS2 pieces of the east edge meet there.
    link = (r_x - 0.5 - TRUNK, r_x - 0.5)
    box(cell, "met4", link[0], strap.bottom, strap.right,
        strap.bottom + TRUNK)
    over = rfout.top + 0.5
    below = rfout.top - 1.5
    box(cell, "met4", link[0], over, link[1], strap.bottom + TRUNK)
    via_stack(cell, link[0], over, link[1], over + 1.0, "met3", "met4")
    box(cell, "met3", link[0], below - 1.0, link[1], over + 1.0)
    via_stack(cell, link[0], below - 1.0, link[1], below, "met3", "met4")
    box(cell, "met4", link[0], 0, link[1], below)

    ring = plan["switch_ring"]
    middle = ring.center().y
    via_stack(cell, ring.right, middle - 1.0, strap.left, middle + 1.0,
              "met1", "met3")
    via_stack(cell, strap.left, middle - 1.0, strap.right, middle + 1.0)
    trunk = plan["cs_trunk"]
    via_stack(cell, trunk[1], middle - 1.0, ring.left, middle + 1.0,
              "met1", "met3")
    via_stack(cell, trunk[0], middle - 1.0, trunk[1], middle + 1.0)
    plan.update(east=east, rfout_pin=rfout_pin)

# ------------------------------------------------------------------------------
# Cascode gate of M2
# ------------------------------------------------------------------------------

PIN       = 4.0
PIN_GAP   = 0.5
LINE_TALL = 1.0


def draw_cg_cascode(cell, plan):
    """M2's gate filter above the input capacitors, with the west edge's
    second ground and SOURCE pieces beside it."""
    cin_top = plan["source_plate"].top + 0.1
    cap_w, cap_l = MIM["ccasg_cg"]
    row2 = plan["row2"]
    level = row2["buses"]["INTERSTAGE"]

    # west edge
    # The second VSS1 piece joins the filter capacitor's bottom plate on
    # met3, which runs on east into the bypass capacitors' plate. The
    # SOURCE arm rises over it from the input capacitors.
    ground = box(cell, "met4", 0, cin_top + CAPM_CLEAR, RF_STRIP,
                 cin_top + CAPM_CLEAR + PIN)
    arm = (RF_STRIP + PIN_GAP, RF_STRIP + PIN_GAP + PIN)
    source = box(cell, "met4", 0, ground.top + PIN_GAP, arm[1],
                 ground.top + PIN_GAP + PIN)
    box(cell, "met4", arm[0], cin_top - 1.0, arm[1], source.top)
    cap_x = arm[1] + STRIP_GAP + 2.0
    cap_y = filter_bottom()
    plate, _ = mim_cap(cell, cap_x, cap_y, "ccasg_cg", {})
    via_stack(cell, ground.left + 0.2, ground.bottom, ground.right - 0.2,
              ground.top, "met3", "met4")
    low = cap_y - MIM_ENCLOSURE
    box(cell, "met3", ground.left + 0.2, low, cap_x, ground.top)
    strip = plan["bypass_strips"]["left"]
    ceiling = plan["row1"]["buses"]["SOURCE"].bottom - 0.6
    box(cell, "met3", cap_x + cap_w, low, strip.left + 1.0, ceiling)
    box(cell, "met3", strip.left, strip.top - 1.0, strip.left + 1.0, ceiling)

    # gate line
    # CASG_CG leaves M2's west gate column on met3 through the INTERSTAGE
    # level and rises to met4 clear of the capacitor.
    column = row2["islands"][0]["columns"]["west"]
    stack_box(cell, column, "met1", "met3")
    line = (level.bottom, level.bottom + LINE_TALL)
    rise = cap_x + cap_w + CAPM_CLEAR + 0.1
    box(cell, "met3", rise, line[0], column.right, line[1])
    box(cell, "met3", column.left, column.top, column.right, line[1])
    via_stack(cell, rise, line[0], rise + LINE_TALL, line[1], "met3", "met4")
    box(cell, "met4", plate.right - 1.0, min(plate.top - 1.0, line[0]),
        rise + LINE_TALL, line[1])

    # filter resistor
    res_x = rise + LINE_TALL + RES_SPACE
    res_y = line[0] - 1.0 - res_height("rcasg_cg")
    casg, en = resistor(cell, res_x, res_y, "rcasg_cg", "top")
    res_implants(cell, res_x, res_y, res_x + res_width("rcasg_cg"),
                 res_y + res_height("rcasg_cg"))
    stack = head_stack(cell, casg, "met3")
    box(cell, "met3", stack.left, stack.bottom, stack.right, line[1])
    en_head = head_stack(cell, en, "met2")
    plan.update(source_pin=source, en_head=en_head,
                pins_x=en_head.right + RES_SPACE)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def draw_edges(cell, plan):
    """Ground buses, the north lines, the pins and their labels, and the CS
    stage's own substrate region."""
    height, east = plan["height"], plan["east"]
    track = plan["track"]
    interstage = plan["row2"]["buses"]["INTERSTAGE"]

    # tracks
    for net, (low, high) in plan["track_spans"].items():
        box(cell, "met4", track[net], low, track[net] + TRACK, high)

    # ground buses
    vss1 = box(cell, "met4", 0, 0, plan["bias_east"], VSS_BUS)
    vss2 = box(cell, "met4", plan["cs_west"], 0, east, VSS_BUS)

    # north lines
    # IREF and EN run from their pins over the CG rows to the bias column's
    # tracks, and MID runs from its track over the CS rows to the bank.
    lines = north_lines(plan)
    pins = {}
    x = plan["pins_x"]
    for net, y in lines.items():
        pins[net] = box(cell, "met4", x, y, x + PIN, height)
        via_stack(cell, x, y, x + PIN, y + LINE, "met3", "met4")
        x += PIN + PIN_GAP
    en = plan["en_head"]
    box(cell, "met3", pins["IREF"].left, lines["IREF"], track["IREF"] + TRACK,
        lines["IREF"] + LINE)
    box(cell, "met3", en.left, lines["EN"], track["EN"] + TRACK,
        lines["EN"] + LINE)
    box(cell, "met2", en.left, en.bottom, en.right, lines["EN"] + LINE)
    cuts(cell, "via2", en.left + 0.085, lines["EN"] + 0.1, en.right - 0.085,
         lines["EN"] + LINE - 0.1)

    # MID comes down west of the bank's other lines onto its own.
    mid = plan["bank_lines"]["MID"]
    y = lines["IREF"]
    x = min(line.left for line in plan["bank_lines"].values()) - 1.0
    box(cell, "met3", track["MID"], y, x + LINE, y + LINE)
    box(cell, "met3", x, mid.bottom, x + LINE, y + LINE)
    box(cell, "met3", x, mid.bottom, mid.right, mid.top)

    # pins
    # RF, coil and supply pins are met4 tabs on the edges in the package's
    # bond order, and the trim pins rise from their lines.
    for net in ("INTERSTAGE", "TANK"):
        bus = plan["row2" if net == "INTERSTAGE" else "row4"]["buses"][net]
        x = bus.right - 2.5 - PIN
        via_stack(cell, x, bus.bottom, x + PIN, bus.top, "met3", "met4")
        pins[net] = box(cell, "met4", x, bus.bottom, x + PIN, height)

    # Each trim line reaches out on met3 under its own pin, the three pins
    # side by side over the middle of the bank.
    trims = ("TRIM0", "TRIM1", "TRIM2")
    middle = plan["bank_lines"]["MID"].center().x
    for k, net in enumerate(trims):
        line = plan["bank_lines"][net]
        x = middle + (k - (len(trims) - 1) / 2) * (PIN + PIN_GAP) - PIN / 2
        box(cell, "met3", min(x, line.left), line.bottom,
            max(x + PIN, line.right), line.top)
        via_stack(cell, x, line.bottom, x + PIN, line.top, "met3", "met4")
        pins[net] = box(cell, "met4", x, line.bottom, x + PIN, height)

    # The VDD trunk and the ground buses are labelled on tabs at their ends
    # on the edge.
    vdd = plan["vdd_trunk"]
    pins.update(RFIN=plan["rfin"], SOURCE=plan["source_pin"],
                RFOUT=plan["rfout_pin"],
                VDD=box(cell, "met4", vdd.left, height - PIN, vdd.right,
                        height),
                VSS1=box(cell, "met4", 0, 0, RF_STRIP, VSS_BUS),
                VSS2=box(cell, "met4", east - EAST_STRAP, 0, east, VSS_BUS))
    for net, shape in pins.items():
        label(cell, "met4", shape, net)

    # substrate region
    # The CS stage, the bank and the output tap their own substrate under
    # 81/53, so that Magic keeps VSS2 apart from VSS1.
    boundary = (plan["bias_east"] + plan["cs_west"]) / 2
    box(cell, "subcut", boundary, 0, east, height)


def draw_core(layout):
    cell = layout.create_cell("taigate_core")
    plan = {}
    draw_rows(cell, plan)
    draw_input(cell, plan)
    draw_bias(cell, plan)
    draw_cs_passives(cell, plan)
    draw_supply(cell, plan)
    draw_bank(cell, plan)
    draw_output(cell, plan)
    draw_cg_cascode(cell, plan)
    draw_edges(cell, plan)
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
