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
    "m1":      (2.5,  64),
    "m2":      (1.25, 64),
    "m3":      (2.5,  50),
    "m4":      (2.5,  50),
    "replica": (2.5,  1),
    "switch":  (3.0,  8),
}

# cap_mim_m3_1: w and l
MIM = {
    "cin":   (42,   42),
    "cbcg":  (30,   30),
    "cdec":  (30,   30),
    "cc":    (22,   22),
    "c1":    (13.5, 13.5),
    "c2":    (16,   16),
    "ctank": (6,    6),
    "unit":  (4.25, 4.25),
}

# res_high_po: w, total l and straight segments in series
RES = {
    "r1":    (2.85, 5.5,  1),
    "rdeg":  (1.41, 1.5,  1),
    "rout":  (1.41, 7.47, 1),
    "rsh":   (0.69, 10,   5),
    "riscg": (0.69, 41,   5),
    "riscs": (0.69, 41,   5),
    "rmid":  (0.69, 19,   1),
    "rtop":  (0.35, 2,    1),
    "rbot":  (0.35, 100,  5),
    "rgate": (0.35, 20,   1),
    "rkeep": (0.35, 100,  5),
}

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


def stack_on(cell, shape, top):
    """Stack from met1 on a resistor head, widened to hold the cuts."""
    return via_stack(cell, shape.left - 0.05, shape.bottom, shape.right + 0.05,
                     shape.top, "met1", top)

# ==============================================================================
# nfet rows
# ==============================================================================

# Stripe offsets are measured from the diffusion edge, strap and ring offsets
# outwards from its top or bottom edge.
GATE        = 0.15
STRIPE      = 0.29
PITCH       = GATE + STRIPE
CONTACT     = 0.17
IMPLANT     = 0.125
STRIPE_END  = 0.08
LICON_END   = 0.16
MCON_END    = 0.14
VIA_END     = 0.165
REACH       = 0.6
STRAP       = (0.10, 0.45)
STRAP_CUT   = (0.19, 0.36)
STRAP_LI    = (0.11, 0.44)
STRAP_MET1  = (0.13, 0.42)
STRAP_NPC   = (0.09, 0.46)
ENDCAP      = 0.13
DUMMY_PAD   = 0.33
TAP_WIDTH   = 0.29
RING        = (0.65, 0.65 + TAP_WIDTH)
COLUMN      = (0.30, 0.62)
RING_WIDE   = 0.82
RING_NARROW = 0.50
BUS         = 2.0
PAD         = 0.8
PAD_GAP     = 0.45


def island_width(nf):
    return (nf + 2) * PITCH + STRIPE


def gap(pitches):
    return pitches * PITCH - STRIPE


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
    for y in positions(y_bottom + LICON_END, y_top - LICON_END, *CUTS["licon"]):
        box(cell, "licon", centre, y, centre + CONTACT, y + CONTACT)
    for y in positions(y_bottom + MCON_END, y_top - MCON_END, *CUTS["mcon"]):
        box(cell, "mcon", centre, y, centre + CONTACT, y + CONTACT)
    for y in positions(*vias, *CUTS["via"]):
        box(cell, "via", via_x, y, via_x + 0.15, y + 0.15)


def ptap_ring(cell, ring):
    x1, y1, x2, y2 = ring.left, ring.bottom, ring.right, ring.top
    for side in [(x1, y1, x2, y1 + TAP_WIDTH), (x1, y2 - TAP_WIDTH, x2, y2),
                 (x1, y1, x1 + TAP_WIDTH, y2), (x2 - TAP_WIDTH, y1, x2, y2)]:
        box(cell, "tap", *side)
        box(cell, "psdm", side[0] - IMPLANT, side[1] - IMPLANT,
            side[2] + IMPLANT, side[3] + IMPLANT)
        box(cell, "li", *side)
        box(cell, "met1", *side)

    # contacts
    # Rows end 0.12 um inside the tap (licon.7), and the side columns stop
    # short of the rows to keep the licon and mcon spacings at the corners.
    inset = (TAP_WIDTH - CONTACT) / 2
    for row in [(x1 + 0.12, y1 + inset, x2 - 0.12, y1 + TAP_WIDTH - inset),
                (x1 + 0.12, y2 - TAP_WIDTH + inset, x2 - 0.12, y2 - inset),
                (x1 + inset, y1 + TAP_WIDTH + 0.19, x1 + TAP_WIDTH - inset,
                 y2 - TAP_WIDTH - 0.19),
                (x2 - TAP_WIDTH + inset, y1 + TAP_WIDTH + 0.19, x2 - inset,
                 y2 - TAP_WIDTH - 0.19)]:
        cuts(cell, "licon", *row)
        cuts(cell, "mcon", *row)


def island(cell, x, y, w, nf, side):
    """Fingers with a dummy at each end and the gate column on the given
    side. Returns the right diffusion edge and the column."""
    top = y + w
    right = x + island_width(nf)
    gates = [x + STRIPE + j * PITCH for j in range(nf + 2)]
    if side < 0:
        column = (x - COLUMN[1], x - COLUMN[0])
    else:
        column = (right + COLUMN[0], right + COLUMN[1])

    # diffusion
    box(cell, "diff", x, y, right, top)
    box(cell, "nsdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, top + IMPLANT)

    # gates and straps
    cut_left = gates[1] + GATE / 2 - CONTACT / 2
    cut_right = gates[nf] + GATE / 2 + CONTACT / 2
    for gx in gates[1:-1]:
        box(cell, "poly", gx, y - STRAP[0], gx + GATE, top + STRAP[0])
    for end in (-1, 1):
        strap = band(y, top, end, STRAP)
        cut = band(y, top, end, STRAP_CUT)
        local = band(y, top, end, STRAP_LI)
        metal = band(y, top, end, STRAP_MET1)
        box(cell, "poly", cut_left - 0.05, strap[0], cut_right + 0.05, strap[1])
        for gx in gates[1:-1]:
            centre = gx + GATE / 2 - CONTACT / 2
            box(cell, "licon", centre, cut[0], centre + CONTACT, cut[1])
            box(cell, "mcon", centre, cut[0], centre + CONTACT, cut[1])
        box(cell, "li", cut_left, local[0], cut_right, local[1])
        bar = (column[0], cut_right + 0.06) if side < 0 else \
            (cut_left - 0.06, column[1])
        box(cell, "met1", bar[0], metal[0], bar[1], metal[1])

    # dummy gates
    # Each dummy sits on an extra stripe of its neighbour's net and its gate
    # is tied to that stripe on li. LVS drops a dummy only when its gate,
    # source and drain are one net, and keeps one whose gate is on VSS.
    pads = [(gates[0] + GATE - DUMMY_PAD, gates[0] + GATE),
            (gates[-1], gates[-1] + DUMMY_PAD)]
    outer = [(x, gates[0]), (gates[-1] + GATE, right)]
    strap = band(y, top, -1, STRAP)
    cut = band(y, top, -1, STRAP_CUT)
    for gx, (pad_left, pad_right), (edge_left, edge_right) in zip(
            (gates[0], gates[-1]), pads, outer):
        box(cell, "poly", gx, strap[0], gx + GATE, top + ENDCAP)
        box(cell, "poly", pad_left, strap[0], pad_right, strap[1])
        centre = (pad_left + pad_right - CONTACT) / 2
        box(cell, "licon", centre, cut[0], centre + CONTACT, cut[1])
        local = (edge_left + (STRIPE - CONTACT) / 2,
                 edge_right - (STRIPE - CONTACT) / 2)
        box(cell, "li", min(pad_left, local[0]), cut[0],
            max(pad_right, local[1]), cut[1])
        box(cell, "li", local[0], cut[0], local[1], y + STRIPE_END)

    # nitride poly cut
    npc = band(y, top, -1, STRAP_NPC)
    box(cell, "npc", pads[0][0] - 0.02, npc[0], pads[1][1] + 0.02, npc[1])
    npc = band(y, top, 1, STRAP_NPC)
    box(cell, "npc", cut_left - 0.10, npc[0], cut_right + 0.10, npc[1])

    # gate column
    metal = (band(y, top, -1, STRAP_MET1)[0], band(y, top, 1, STRAP_MET1)[1])
    box(cell, "met1", column[0], metal[0], column[1], metal[1])
    cuts(cell, "via", column[0] + 0.085, metal[0] + 0.085, column[1] - 0.085,
         metal[1] - 0.085)
    return right, column


def nfet_row(cell, y, w, islands):
    """Islands on one poly pitch in one p-tap ring, sources down and drains
    up onto met2 and met3 buses. Each island is a dict of x (left diffusion
    edge) and nf, with the options column=1 (gate column on the right), pad=1
    (gate pad above the drain bus), vss (source bus on the ring), diode (gate
    on the drain bus) and source_span or drain_span for a bus that another
    row shares. Returns the source bus, drain bus and gate pad of each island
    and the outer ring box."""
    top = y + w
    ring = (band(y, top, -1, RING), band(y, top, 1, RING))
    source_bus = (ring[0][0] - BUS, ring[0][0])
    drain_bus = (ring[1][1], ring[1][1] + BUS)
    strap_bottom = band(y, top, -1, STRAP_MET1)[0]
    strap_top = band(y, top, 1, STRAP_MET1)[1]
    ports = []

    for device in islands:
        x, nf = device["x"], device["nf"]
        side = device.get("column", -1)
        right, column = island(cell, x, y, w, nf, side)

        # stripes
        # The extra stripe at each end takes its neighbour's net. A stripe
        # meets met2 only near its own bus, which keeps source and drain met2
        # from running side by side along the fingers.
        for k in range(nf + 3):
            sx = x + k * PITCH
            if min(max(k, 1), nf + 1) % 2:
                stripe(cell, sx, y, top, (y + VIA_END, y + REACH - 0.085))
                box(cell, "met2", sx, source_bus[1], sx + STRIPE, y + REACH)
            else:
                stripe(cell, sx, y, top, (top - REACH + 0.085, top - VIA_END))
                box(cell, "met2", sx, top - REACH, sx + STRIPE, drain_bus[0])

        # buses
        # Buses shared with an offset row take one span, so that their cuts
        # coincide.
        span = device.get("source_span", (x, right))
        source = via_stack(cell, span[0], source_bus[0], span[1], source_bus[1],
                           "met2", "met3")
        span = device.get("drain_span", (x, right))
        drain = via_stack(cell, span[0], drain_bus[0], span[1], drain_bus[1],
                          "met2", "met3")

        # gate pad
        centre = (column[0] + column[1]) / 2
        if device.get("pad", -1) < 0:
            pad = (source_bus[0] - PAD_GAP - PAD, source_bus[0] - PAD_GAP)
            box(cell, "met2", column[0], pad[1], column[1], strap_top)
        else:
            pad = (drain_bus[1] + PAD_GAP, drain_bus[1] + PAD_GAP + PAD)
            box(cell, "met2", column[0], strap_bottom, column[1], pad[0])
        gate = via_stack(cell, centre - PAD / 2, pad[0], centre + PAD / 2,
                         pad[1], "met2", "met4")

        # ties
        if device.get("vss"):
            box(cell, "met2", x, ring[0][0], right, ring[0][1])
            cuts(cell, "via", x + 0.085, ring[0][0] + 0.07, right - 0.085,
                 ring[0][1] - 0.07)
        if device.get("diode"):
            box(cell, "met2", column[0], strap_bottom, column[1], drain_bus[1])
            joint = (column[1], x) if side < 0 else (right, column[0])
            box(cell, "met2", joint[0], drain_bus[0], joint[1], drain_bus[1])
        ports.append((source, drain, gate))

    # substrate ring
    first, last = islands[0], islands[-1]
    left = first["x"] - TAP_WIDTH - (
        RING_WIDE if first.get("column", -1) < 0 else RING_NARROW)
    right = last["x"] + island_width(last["nf"]) + TAP_WIDTH + (
        RING_WIDE if last.get("column", -1) > 0 else RING_NARROW)
    outer = db.DBox(snap(left), snap(ring[0][0]), snap(right), snap(ring[1][1]))
    ptap_ring(cell, outer)
    return ports, outer

# ==============================================================================
# MIM capacitors
# ==============================================================================

# Magic keeps every met3 that is not a MIM's own bottom plate 1.34 um from
# its capm (capm.11), which sets the gaps around the MIMs below.
MIM_ENCLOSURE = 0.2
MIM_STRIP     = 1.0
TAB           = 1.1


def mim_cap(cell, x, y, w, l, side="right"):
    """capm corner at (x, y) with the bottom-plate strip on the given side.
    Returns the top-plate and strip met4 boxes."""
    box(cell, "capm", x, y, x + w, y + l)
    grow = dict(left=MIM_ENCLOSURE, bottom=MIM_ENCLOSURE, right=MIM_ENCLOSURE,
                top=MIM_ENCLOSURE)
    grow[side] = MIM_STRIP
    box(cell, "met3", x - grow["left"], y - grow["bottom"],
        x + w + grow["right"], y + l + grow["top"])
    cuts(cell, "via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    top = box(cell, "met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)

    # bottom-plate strip
    # Its met4 stays 0.5 um off the top plate's, which is wide and so needs
    # 0.4 um (m4.5ab).
    strip = {
        "right":  (x + w + 0.4, y - 0.1, x + w + 1.0, y + l + 0.1),
        "left":   (x - 1.0, y - 0.1, x - 0.4, y + l + 0.1),
        "top":    (x - 0.1, y + l + 0.4, x + w + 0.1, y + l + 1.0),
        "bottom": (x - 0.1, y - 1.0, x + w + 0.1, y - 0.4),
    }[side]
    cuts(cell, "via3", strip[0] + 0.1, strip[1] + 0.1, strip[2] - 0.1,
         strip[3] - 0.1)
    return top, box(cell, "met4", *strip)

# ==============================================================================
# Poly resistors
# ==============================================================================

RES_HEAD       = 2.08
RES_SLOT       = 2.0
RES_SLOT_WIDTH = 0.19
RES_SLOT_PITCH = 0.71
RES_GAP        = 0.5


def res_width(name):
    w, _, segments = RES[name]
    return segments * w + (segments - 1) * RES_GAP


def res_length(name):
    return RES[name][1] / RES[name][2]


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


def resistor(cell, x, y, name, start="bottom", implants=False):
    """RES[name] as straight segments side by side, bodies from y upwards,
    joined head to head on met1. The chain starts at the bottom or top head
    of the left segment. Returns the met1 heads of both ends."""
    w, l, segments = RES[name]
    length = snap(l / segments)
    if abs(length * segments - l) > 1e-6:
        raise ValueError(f"{name}: {l} um does not split into {segments}")
    heads = []
    for i in range(segments):
        sx = x + i * (w + RES_GAP)
        box(cell, "poly", sx, y, sx + w, y + length)
        box(cell, "poly_rs", sx, y, sx + w, y + length)
        heads.append((res_head(cell, sx, y, w, -1),
                      res_head(cell, sx, y + length, w, 1)))

    # joins
    first = 0 if start == "bottom" else 1
    for i in range(segments - 1):
        end = 1 - first if i % 2 == 0 else first
        a, b = heads[i][end], heads[i + 1][end]
        box(cell, "met1", a.left, a.bottom, b.right, a.top)
    if implants:
        res_implants(cell, x, y - RES_HEAD, x + res_width(name),
                     y + length + RES_HEAD)
    return heads[0][first], heads[-1][first if segments % 2 == 0 else 1 - first]

# ==============================================================================
# Core
# ==============================================================================

def draw_core(layout):
    cell = layout.create_cell("taigate_core")

    # --------------------------------------------------------------------------
    # Input block
    # --------------------------------------------------------------------------

    # The two input MIMs share both plates, with RFIN on the left strips.
    cin_w, cin_l = MIM["cin"]
    cin_x, cin_y = MIM_STRIP, MIM_ENCLOSURE
    upper_y = cin_y + cin_l + 1.0
    source_plate, rfin = mim_cap(cell, cin_x, cin_y, cin_w, cin_l, "left")
    upper_plate, upper_strip = mim_cap(cell, cin_x, upper_y, cin_w, cin_l,
                                       "left")
    box(cell, "met3", 0, cin_y + cin_l, cin_x + cin_w + MIM_ENCLOSURE, upper_y)
    box(cell, "met4", source_plate.left, source_plate.top, source_plate.right,
        upper_plate.bottom)
    box(cell, "met4", rfin.left, rfin.top, rfin.right, upper_strip.bottom)

    # --------------------------------------------------------------------------
    # Gate bypass
    # --------------------------------------------------------------------------

    # The bypass MIMs share their plates too, and the right strip takes VSS.
    cbcg_w, cbcg_l = MIM["cbcg"]
    cbcg_x = cin_x + cin_w + 3.5
    second_x = cbcg_x + cbcg_w + 1.0
    bias_cg_plate, _ = mim_cap(cell, cbcg_x, MIM_ENCLOSURE, cbcg_w, cbcg_l,
                               "left")
    second_plate, vss_strip = mim_cap(cell, second_x, MIM_ENCLOSURE, cbcg_w,
                                      cbcg_l, "right")
    box(cell, "met3", cbcg_x + cbcg_w, 0, second_x, 2 * MIM_ENCLOSURE + cbcg_l)
    box(cell, "met4", bias_cg_plate.right, bias_cg_plate.bottom,
        second_plate.left, bias_cg_plate.top)
    cbcg_top = MIM_ENCLOSURE + cbcg_l

    # --------------------------------------------------------------------------
    # Transistors
    # --------------------------------------------------------------------------

    # One row holds M1, the replica and M3 on one poly pitch, each island with
    # its dummies. M1's gate column is on its right, so that the M1 and
    # replica gates leave side by side between them.
    finger, nf1 = NFET["m1"]
    nf3 = NFET["m3"][1]
    if {NFET[name][0] for name in ("m1", "replica", "m3")} != {finger}:
        raise ValueError("M1, the replica and M3 must share one finger width")
    w2, nf2 = NFET["m2"]
    w4, nf4 = NFET["m4"]
    band_bottom = cbcg_top + 2.0
    band_top = band_bottom + res_length("riscg") + 2 * RES_HEAD
    y1 = band_top + 0.5 + RING[1] + BUS + PAD_GAP + PAD
    m1_x = cin_x + cin_w + 3.5
    rep_x = m1_x + island_width(nf1) + gap(6)
    m3_x = rep_x + island_width(NFET["replica"][1]) + gap(3)
    m4_x = m3_x + 4 * PITCH
    shared = (m3_x, m4_x + island_width(nf4))
    row, ring1 = nfet_row(cell, y1, finger, [
        dict(x=m1_x, nf=nf1, column=1),
        dict(x=rep_x, nf=NFET["replica"][1], vss=True, diode=True),
        dict(x=m3_x, nf=nf3, drain_span=shared),
    ])
    (source_bus, _, bias_cg_pad), (_, _, top_pad), \
        (degen_bus, _, bias_cs_pad) = row

    # The cascodes sit above, their source buses on the row's drain buses.
    # M4 starts four pitches right of M3 to leave the BIAS_CS line room.
    y2 = y1 + finger + 2 * RING[1] + BUS
    ((_, interstage_bus, m2_gate),), ring2 = nfet_row(
        cell, y2, w2, [dict(x=m1_x, nf=nf2, pad=1)])
    ((_, tank_bus, m4_gate),), ring4 = nfet_row(
        cell, y2, w4, [dict(x=m4_x, nf=nf4, pad=1, source_span=shared)])

    # ring ties
    box(cell, "met1", ring2.left, ring1.top - TAP_WIDTH,
        ring1.left + TAP_WIDTH, ring2.bottom + TAP_WIDTH)
    box(cell, "met1", ring1.right - TAP_WIDTH, ring1.top - TAP_WIDTH,
        ring4.right, ring4.bottom + TAP_WIDTH)

    # SOURCE
    via_stack(cell, source_bus.left, source_bus.bottom, source_bus.right,
              source_bus.top, "met3", "met4")
    source = box(cell, "met4", source_plate.right - 0.5, band_top + 1.0,
                 bias_cg_pad.left - 0.5, source_bus.top)
    box(cell, "met4", source_plate.right - 0.5, source_bus.top - 5.0,
        bias_cg_pad.left - 7.0, source_bus.top)

    # --------------------------------------------------------------------------
    # Bias tree
    # --------------------------------------------------------------------------

    # BIAS_CG runs straight down to the bypass plates.
    box(cell, "met4", bias_cg_pad.left, cbcg_top - 0.5, bias_cg_pad.right,
        bias_cg_pad.top)

    riscg_x = bias_cg_pad.left - 0.95 - res_width("riscg")
    rsh_x = top_pad.left + 0.08
    riscs_x = rsh_x + res_width("rsh") + 1.2
    riscg_cg, riscg_top = resistor(cell, riscg_x, band_bottom + RES_HEAD,
                                   "riscg")
    rsh_top, rsh_iref = resistor(cell, rsh_x, band_top - RES_HEAD -
                                 res_length("rsh"), "rsh", start="top")
    riscs_iref, riscs_cs = resistor(cell, riscs_x, band_bottom + RES_HEAD,
                                    "riscs")
    res_implants(cell, riscg_x, band_bottom, riscs_x + res_width("riscs"),
                 band_top)

    # BIAS_CG end
    stack = stack_on(cell, riscg_cg, "met4")
    box(cell, "met4", stack.left, cbcg_top - 0.5, stack.right, stack.top)

    # TOP
    stack_on(cell, riscg_top, "met2")
    stack_on(cell, rsh_top, "met2")
    box(cell, "met2", riscg_top.left - 0.05, riscg_top.bottom, top_pad.right,
        riscg_top.bottom + 0.6)
    box(cell, "met2", top_pad.left, riscg_top.bottom, top_pad.right,
        top_pad.bottom)

    # BIAS_CS end
    stack_on(cell, riscs_cs, "met2")
    box(cell, "met2", bias_cs_pad.left, riscs_cs.bottom, riscs_cs.right + 0.05,
        riscs_cs.bottom + 0.6)
    box(cell, "met2", bias_cs_pad.left, riscs_cs.bottom, bias_cs_pad.right,
        bias_cs_pad.bottom)

    # IREF
    stack_on(cell, rsh_iref, "met2")
    stack_on(cell, riscs_iref, "met2")
    iref = box(cell, "met2", rsh_iref.left - 0.05, riscs_iref.bottom,
               rsh_iref.right + 0.05, rsh_iref.top)
    box(cell, "met2", rsh_iref.left - 0.05, riscs_iref.bottom,
        riscs_iref.right + 0.05, riscs_iref.bottom + 0.6)

    # --------------------------------------------------------------------------
    # Degeneration and ground
    # --------------------------------------------------------------------------

    rdeg_w, rdeg_l, _ = RES["rdeg"]
    rdeg_pitch = rdeg_w + 0.6
    rdeg_x = degen_bus.right - 0.5 - 5 * rdeg_pitch
    rdeg_y = degen_bus.bottom - 0.5 - RES_HEAD - rdeg_l
    grounded = []
    for index in range(5):
        low, high = resistor(cell, rdeg_x + index * rdeg_pitch, rdeg_y, "rdeg")
        stack_on(cell, high, "met2")
        box(cell, "met2", high.left, high.top, high.right, degen_bus.bottom)
        grounded.append(low)
    res_implants(cell, rdeg_x, rdeg_y - RES_HEAD,
                 rdeg_x + 4 * rdeg_pitch + rdeg_w, rdeg_y + rdeg_l + RES_HEAD)

    # The bypass strip rises as a 5 um met4 column that takes the
    # degeneration current and the row ring.
    vss_x = ring1.right + 0.6
    vss = box(cell, "met4", vss_x, cbcg_top + 0.3, vss_x + 5.0, y1 + 1.5)
    box(cell, "met4", vss_strip.left, vss_strip.top - 5.0, vss_x + 5.0,
        cbcg_top + 0.3)
    heads = grounded[0]
    via_stack(cell, heads.left, heads.bottom, vss_x, heads.top, "met1", "met2")
    via_stack(cell, vss_x, heads.bottom, vss_x + 2.0, heads.top)
    box(cell, "met1", ring1.right - TAP_WIDTH, y1 - 0.5, vss_x + 2.0, y1 + 1.5)
    via_stack(cell, vss_x, y1 - 0.5, vss_x + 2.0, y1 + 1.5)

    # --------------------------------------------------------------------------
    # Interstage
    # --------------------------------------------------------------------------

    # The coupling MIM sits over M2, its BIAS_CS strip on the line that rises
    # from the M3 gate between the cascode rows.
    cc_w, cc_l = MIM["cc"]
    cc_x = bias_cs_pad.left - 0.4 - cc_w
    cc_y = interstage_bus.top + 1.7
    mim_cap(cell, cc_x, cc_y, cc_w, cc_l, "right")
    box(cell, "met4", bias_cs_pad.left, bias_cs_pad.bottom, bias_cs_pad.right,
        cc_y + 1.0)
    via_stack(cell, interstage_bus.left, interstage_bus.bottom,
              interstage_bus.right, interstage_bus.top, "met3", "met4")
    interstage = box(cell, "met4", cc_x + 0.5, interstage_bus.bottom,
                     interstage_bus.right, cc_y + 1.0)

    # damping
    r1_low, r1_high = resistor(cell, m1_x + 1.5, interstage_bus.top + 0.5 +
                               RES_HEAD, "r1", implants=True)
    stack_on(cell, r1_low, "met2")
    box(cell, "met2", r1_low.left, interstage_bus.top - 0.5, r1_low.right,
        r1_low.top)
    r1_vdd = stack_on(cell, r1_high, "met4")

    # --------------------------------------------------------------------------
    # Supply decoupling
    # --------------------------------------------------------------------------

    cdec_w, cdec_l = MIM["cdec"]
    cdec_y = cc_y + cc_l + MIM_ENCLOSURE + 1.6
    vdd, cdec_vss = mim_cap(cell, m1_x, cdec_y, cdec_w, cdec_l, "top")
    box(cell, "met4", m2_gate.left, m2_gate.bottom, m2_gate.right, cdec_y + 2.0)
    box(cell, "met4", m2_gate.left, cdec_y + 0.1, vdd.left + 1.0, cdec_y + 2.0)
    box(cell, "met4", m2_gate.left, r1_vdd.bottom, r1_vdd.right, r1_vdd.top)
    box(cell, "met4", m4_gate.left, m4_gate.bottom, m4_gate.right, cdec_y + 2.0)
    box(cell, "met4", vdd.right - 1.0, cdec_y + 0.1, m4_gate.right,
        cdec_y + 2.0)

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    c1_w, c1_l = MIM["c1"]
    c2_w, c2_l = MIM["c2"]
    ct_w, ct_l = MIM["ctank"]
    c1_x = vss_x + 6.5
    c1_y = tank_bus.top + 0.5 - c1_l
    ct_x = c1_x + c1_w + 1.6
    c2_y = c1_y - MIM_STRIP - 1.5 - c2_l
    _, rfout_strip = mim_cap(cell, c1_x, c1_y, c1_w, c1_l, "bottom")
    tank_plate, ctank_vss = mim_cap(cell, ct_x, tank_bus.top + 0.5 - ct_l,
                                    ct_w, ct_l, "right")
    rfout, c2_vss = mim_cap(cell, c1_x, c2_y, c2_w, c2_l, "bottom")
    via_stack(cell, tank_bus.left, tank_bus.bottom, tank_bus.right,
              tank_bus.top, "met3", "met4")
    tank = box(cell, "met4", m4_gate.right + 0.5, tank_bus.bottom,
               tank_plate.right, tank_bus.top + 1.5)
    box(cell, "met4", c1_x + 2.0, rfout.top - 1.0, c1_x + c1_w - 2.0,
        rfout_strip.top)

    # damping
    rout_low, rout_high = resistor(cell, c1_x + c2_w + 2.0, rfout.top -
                                   RES_HEAD - RES["rout"][1], "rout",
                                   implants=True)
    high = stack_on(cell, rout_high, "met4")
    box(cell, "met4", rfout.right - 1.0, high.bottom, high.right, high.top)
    low = stack_on(cell, rout_low, "met4")
    box(cell, "met4", low.left, c2_vss.bottom, low.right, low.top)
    box(cell, "met4", c2_vss.right - 1.0, c2_vss.bottom, low.right, c2_vss.top)
    box(cell, "met4", vss_strip.left, c2_vss.bottom, c2_vss.left + 1.0,
        c2_vss.top)

    # Ctank's strip reaches the damping resistor below and the bank's dummy
    # ring above.
    box(cell, "met4", ctank_vss.left, low.bottom, ctank_vss.right,
        ctank_vss.bottom)
    box(cell, "met4", low.left, low.bottom, ctank_vss.right, low.bottom + 1.0)

    # --------------------------------------------------------------------------
    # Trim bank
    # --------------------------------------------------------------------------

    # One unit cell fills a 3 x 9 array. The units take the middle row in the
    # order of BANK, dummies with both plates on VSS ring them, and each
    # unit's switch and resistors stand in the column above it.
    unit_w, unit_l = MIM["unit"]
    pitch_x, pitch_y = unit_w + 1.6, unit_l + 2.5
    columns = len(BANK) + 2
    ax = m4_gate.right + 1.5
    ay = tank_bus.top + 2.8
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
    # The ring of straps is left open where TANK leaves downwards.
    exit_column = 1
    ring = [(c, 0) for c in range(columns)] + [(columns - 1, 1)] + \
        [(c, 2) for c in reversed(range(columns))] + [(0, 1), (0, 0)]
    for a, b in zip(ring, ring[1:]):
        if {a, b} != {(exit_column, 0), (exit_column + 1, 0)}:
            strap(*sorted([a, b]))
    for ux, uy in (origin(c, r) for c, r in ring[:-1]):
        cuts(cell, "via3", ux + 0.5, uy + unit_l + 0.7, ux + unit_w - 0.5,
             uy + unit_l + 0.9)
        box(cell, "met4", ux + 0.1, uy + unit_l - 1.0, ux + unit_w - 0.1,
            uy + unit_l + 1.0)
    corner = origin(columns - 1, 0)
    box(cell, "met4", ctank_vss.left, ctank_vss.top - 1.0, ctank_vss.right,
        corner[1] + 2.0)
    box(cell, "met4", corner[0] + 2.0, corner[1] + 0.5, ctank_vss.right,
        corner[1] + 2.0)

    # tank
    for column in range(1, len(BANK)):
        strap((column, 1), (column + 1, 1))
    ux, uy = origin(exit_column, 1)
    box(cell, "met4", ux + unit_w + 0.4, tank.bottom, ux + unit_w + 1.2,
        uy + 1.0)

    # switches
    # The row is drawn upright in its own cell and placed mirrored, so that
    # its drain buses face the array.
    switch_cell = layout.create_cell("trim_switches")
    switch_w, switch_nf = NFET["switch"]
    ports, switch_ring = nfet_row(switch_cell, 0, switch_w, [
        dict(x=origin(c, 1)[0] + 0.2, nf=switch_nf, vss=True)
        for c in range(1, len(BANK) + 1)])
    drain_bottom = origin(0, 2)[1] + unit_l + TAB + 0.5
    flip = db.DTrans(db.DTrans.M0, db.DVector(
        0, drain_bottom + switch_w + RING[1] + BUS))
    cell.insert(db.DCellInstArray(switch_cell.cell_index(), flip))
    switch_ring = flip * switch_ring
    switches = [[flip * shape for shape in port] for port in ports]

    # units
    band_y = max(gate.top for _, _, gate in switches) + 0.9 + RES_HEAD
    risers = []
    for index, bit in enumerate(BANK):
        ux, uy = origin(index + 1, 1)
        tab = uy + unit_l
        _, drain, pad = switches[index]

        # bottom plate to switch drain
        line = (ux + 1.2, ux + 2.0)
        cuts(cell, "via2", line[0] + 0.1, tab + 0.4, line[1] - 0.1, tab + 1.0)
        box(cell, "met2", line[0], tab + 0.3, line[1], drain.top)

        # gate feed
        feed, feed_end = resistor(cell, pad.center().x - RES["rgate"][0] / 2,
                                  band_y, "rgate")
        stack_on(cell, feed, "met2")
        box(cell, "met2", pad.left, pad.top - 0.5, pad.right, feed.top)
        risers.append((f"GATE{bit}", feed_end))

        # drain keeper
        keep, keep_end = resistor(cell, ux + 0.6, band_y, "rkeep")
        stack_on(cell, keep, "met4")
        via_stack(cell, ux + 0.5, drain.bottom, ux + 1.2, drain.top, "met3",
                  "met4")
        box(cell, "met4", ux + 0.5, drain.bottom, ux + 1.2, keep.top)
        risers.append(("MID", keep_end))

    # mid-supply
    ux = origin(0, 1)[0]
    vdd_end, mid_high = resistor(cell, ux + 0.5, band_y, "rmid")
    vss_end, mid_low = resistor(cell, ux + 1.1 + RES["rmid"][0], band_y,
                                "rmid")
    risers += [("MID", mid_high), ("MID", mid_low)]
    stack = stack_on(cell, vdd_end, "met4")
    box(cell, "met4", vdd.right - 1.0, stack.bottom, stack.right, stack.top)

    # Bank ground runs up beside the mid-supply resistors, from the corner
    # dummy past the switch ring to the decoupling strip.
    ground = (ux + 3.2, ux + 4.2)
    box(cell, "met4", ground[0], origin(0, 2)[1] + unit_l, ground[1],
        cdec_vss.top)
    box(cell, "met4", cdec_vss.right - 1.0, cdec_vss.bottom, ground[1],
        cdec_vss.top)
    stack = stack_on(cell, vss_end, "met4")
    box(cell, "met4", stack.left, stack.bottom, ground[1], stack.top)
    middle = switch_ring.center().y
    box(cell, "met1", ground[0], middle - 1.0, switch_ring.left + TAP_WIDTH,
        middle + 1.0)
    via_stack(cell, ground[0], middle - 1.0, ground[1], middle + 1.0)

    # gate dividers
    # Only the first head of each divider may take the VSS bar, so the bar
    # runs on met2 over the other heads.
    bot_x = origin(columns - 1, 1)[0] + 0.2
    bot_pitch = res_width("rbot") + 0.6
    for bit in range(3):
        low, high = resistor(cell, bot_x + bit * bot_pitch, band_y, "rbot")
        cuts(cell, "via", low.left, low.bottom + 0.1, low.right,
             low.bottom + 0.5)
        risers.append((f"GATE{bit}", high))
    box(cell, "met2", switch_ring.right - TAP_WIDTH, low.bottom, low.right,
        low.bottom + 0.6)
    box(cell, "met1", switch_ring.right - TAP_WIDTH, switch_ring.top - 1.0,
        switch_ring.right, low.bottom + 0.6)
    cuts(cell, "via", switch_ring.right - TAP_WIDTH, low.bottom + 0.1,
         switch_ring.right, low.bottom + 0.5)
    band_height = res_length("rkeep") + 2 * RES_HEAD
    res_implants(cell, ux + 0.5, band_y - RES_HEAD,
                 bot_x + 2 * bot_pitch + res_width("rbot"),
                 band_y - RES_HEAD + band_height)

    # trim inputs
    line_y = band_y - RES_HEAD + band_height + 0.9
    levels = {"MID": line_y, "GATE0": line_y + 1.0, "GATE1": line_y + 2.0,
              "GATE2": line_y + 3.0}
    top_y = line_y + 4.0 + RES_HEAD
    trims = []
    for bit in range(3):
        low, high = resistor(cell, bot_x + 1.0 + bit * 1.5, top_y, "rtop")
        risers.append((f"GATE{bit}", low))
        trims.append(high)
    res_implants(cell, bot_x + 1.0, top_y - RES_HEAD, high.right + 0.03,
                 top_y + res_length("rtop") + RES_HEAD)

    # lines
    for net, head in risers:
        y = levels[net]
        riser = stack_on(cell, head, "met2")
        box(cell, "met2", riser.left, min(riser.bottom, y), riser.right,
            max(riser.top, y + 0.5))
        cuts(cell, "via2", riser.left + 0.085, y + 0.05, riser.right - 0.085,
             y + 0.45)
    for net, y in levels.items():
        xs = [x for name, head in risers if name == net
              for x in (head.left, head.right)]
        box(cell, "met3", min(xs) - 0.3, y, max(xs) + 0.3, y + 0.5)

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    for metal, shape, name in [
            ("met4", rfin, "RFIN"), ("met4", source, "SOURCE"),
            ("met4", interstage, "INTERSTAGE"), ("met4", tank, "TANK"),
            ("met4", rfout, "RFOUT"), ("met2", iref, "IREF"),
            ("met1", trims[0], "TRIM0"), ("met1", trims[1], "TRIM1"),
            ("met1", trims[2], "TRIM2"), ("met4", vdd, "VDD"),
            ("met4", vss, "VSS")]:
        label(cell, metal, shape, name)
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
