# Transient boost: droop, line and rise paths, slow paths, clamp and return path

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from kit import (M1, M2, M3, M4, M5, TM1, GATPOLY, PSD, NWELL, THICKGATEOX,  # noqa: E402
                 place, rect, gate_contact, via_stack, pin, new_layout, write)

W, H = 115.0, 139.83      # outline of the leaf in the macro's top row
PITCH = 0.38              # finger pitch beyond l: contact and its two spaces to poly
TAP = 1.0                 # ntap1 and ptap1 width (NBL.a)
TAP_GAP = 0.6             # Activ from a row's far edge to its tap
SIDE = 0.6                # tap past the row's end devices
GAP = 0.8                 # Activ between two devices in a row
WELL = 0.7                # NWell around P+ and ties
WELL_BREAK = 4.6          # devices of two wells of different nets: taps, NWell and 2 um of PWell (NW.b1 1.8)
DROP = 0.3                # Metal3 drops and Metal4 tracks: narrow metal, one via
LANE = 0.6                # drop pitch inside a device's slot
BAR = (0.18, 0.48)        # gate bar past the Activ
PAD = (0.3, 0.8)          # gate pad past the Activ
TRACK_PITCH = 0.8         # Metal4 tracks: 0.3 um wide, 0.5 um apart
CLEAR = 0.4               # gate pads to the nearest track
X0 = 12.6                 # devices start right of the spine
RIGHT = W - 2.4           # devices end left of the vref and ibias_b lines

# left spine: one Metal3 line a net that two strips or a tap row share, vss and vin 1 um wide
SPINE_NETS = ["vss", "vin", "soft_n", "low_switch", "bias_p", "held_a"]
SPINE = {"vss": 1.0, "vin": 2.6}
SPINE.update({net: 3.95 + 0.8 * i for i, net in enumerate(SPINE_NETS[2:])})
# right edge: Metal3 lines from the pins' stubs down to the strips
RIGHT_LINES = {"vref": W - 0.55, "ibias_b": W - 1.55}
VREF_STUB, IBIAS_B_STUB = (105.39, 105.69), (106.99, 107.29)
GATE_PIN, FB_PIN = (34.6, 35.6), (17.9, 18.9)
BAND = (92.0, 109.5)      # Metal4 kept free for the macro's lines to the core


def snap(v):
    """Round to the 5 nm grid."""
    return round(v / 0.005) * 0.005


class Mos:
    """One PCell of a device: nets, fingers, its slot in a row and its drops."""

    def __init__(self, name, d, g, s, nf, wf, l, flat=False, lanes=None):
        self.name, self.d, self.g, self.s = name, d, g, s
        self.nf, self.wf, self.l, self.flat, self.lanes = nf, wf, l, flat, lanes

    def width(self):
        return 10.0 + 0.98 if self.flat else self.nf * (self.l + PITCH) + 0.3


class Loads:
    """A comparator's load mirror as one group of 1 um fingers of L 12 turned upright:
    diode (B) and output (A) fingers in the order given, gates joined across the middle,
    sources tied to the tap below, drains collected on two Metal2 lines above."""

    PITCH = 2.1           # finger pitch: Activ 1 um, gate contact and poly space beside it

    def __init__(self, order, a, b, l=12.0):
        self.order, self.a, self.b, self.l = order, a, b, l
        self.flat, self.lanes = False, None
        self.wf = self.l + 0.68 + 1.4 - PAD[1]    # height to the upper drain line, less the pad

    def width(self):
        return 1.18 + (len(self.order) - 1) * self.PITCH + 1.6


def draw_loads(blk, strip, m, x):
    """Draw a Loads group in a bottom NMOS row from x; return its right edge."""
    cell, far = blk.cell, strip.far_b
    top = far + m.l + 0.68                    # upper end of the fingers' Activ
    ym = far + 0.34 + m.l / 2                 # gate line across the middle
    ya, yb = top + 0.4, top + 1.1             # drain lines, A below B
    xs = []
    for k, kind in enumerate(m.order):
        X = snap(x + 1.18 + k * m.PITCH)
        xs.append(X)
        place(cell, "nmosHV", {"w": "1u", "l": "%gu" % m.l, "ng": "1"}, X, far, rot=90)
        rect(cell, GATPOLY, X + 0.1, ym - 0.15, X + 0.6, ym + 0.15)
        gate_contact(cell, X + 0.45, ym)
        rect(cell, M1, X - 0.58, far - TAP_GAP - 0.2, X - 0.42, far + 0.2)      # source to the tap
        yl = ya if kind == "A" else yb
        rect(cell, M1, X - 0.65, top - 0.23, X - 0.35, yl + 0.3)
        via_stack(cell, X - 0.65, yl, X - 0.35, yl + 0.3, M1, M2)
    link = xs[-1] + 1.0
    rect(cell, M1, xs[0] + 0.3, ym - 0.15, link + 0.15, ym + 0.15)
    rect(cell, M2, xs[0] - 0.65, ya, xs[-1] - 0.35, ya + 0.3)
    rect(cell, M2, xs[0] - 0.65, yb, link + 0.15, yb + 0.3)
    via_stack(cell, link - 0.15, ym - 0.15, link + 0.15, ym + 0.15, M1, M2)
    rect(cell, M2, link - 0.15, ym - 0.15, link + 0.15, yb + 0.3)
    for net, lx, yl in ((m.a, xs[0] - 0.5, ya), (m.b, link, yb)):
        via_stack(cell, lx - DROP / 2, yl, lx + DROP / 2, yl + 0.3, M2, M3)
        blk.drop_to(strip, net, lx, yl, yl + 0.3)
    return x + m.width()


class Block:
    """The cell with its drops and tracks kept per net for the strips' channels."""

    def __init__(self, cell):
        self.cell = cell
        self.points = {}      # (strip, net) -> x of drops onto its track
        self.metal3 = []      # (net, box) of every drop, for the check of shorts
        self.nwell, self.taps = [], []

    def m3(self, net, x1, y1, x2, y2):
        rect(self.cell, M3, x1, y1, x2, y2)
        self.metal3.append((net, db.DBox(x1, y1, x2, y2)))

    def drop_to(self, strip, net, x, y1, y2):
        """Metal3 from y1..y2 at x to the net's track, with the via onto it."""
        t = strip.track[net]
        self.m3(net, x - DROP / 2, min(y1, t), x + DROP / 2, max(y2, t + DROP))
        via_stack(self.cell, x - DROP / 2, t, x + DROP / 2, t + DROP, M3, M4)
        self.points.setdefault((strip.name, net), []).append(x)


class Strip:
    """Two rows of devices facing one channel of Metal4 tracks."""

    def __init__(self, name, y0, rows, tracks, right=()):
        self.name, self.rows, self.tracks, self.right = name, rows, tracks, right
        (kb, gb), (kt, gt) = rows
        wb = max(m.wf if not m.flat else 1.18 for _, ms in gb for m in ms)
        wt = max(m.wf if not m.flat else 1.18 for _, ms in gt for m in ms)
        self.far_b = y0 + TAP + TAP_GAP
        first = self.far_b + wb + PAD[1] + CLEAR
        self.track = {net: snap(first + i * TRACK_PITCH) for i, net in enumerate(tracks)}
        last = first + TRACK_PITCH * (len(tracks) - 1) + DROP
        self.far_t = snap(last + CLEAR + PAD[1] + wt)
        self.top = self.far_t + TAP_GAP + TAP
        self.wb, self.wt = wb, wt


def draw_mos(blk, strip, kind, side, m, x):
    """Place one device at slot x in a row; sources or drains on the row's tap net are tied
    to the tap by Metal1, the others strapped on Metal2; drop the gate and the straps."""
    cell = blk.cell
    far, sgn = (strip.far_b, 1) if side == "b" else (strip.far_t, -1)
    tapnet = m.tapnet
    span = lambda d1, d2: (min(far + sgn * d1, far + sgn * d2), max(far + sgn * d1, far + sgn * d2))  # noqa: E731
    terms = [("g", m.g)] + [(t, n) for t, n in (("s", m.s), ("d", m.d)) if n != tapnet]
    slot = max(m.width(), LANE * len(terms))
    dx = (slot - m.width()) / 2
    ax = snap(x + dx)               # device's left edge
    lanes = m.lanes or [0.15 + i * (slot - DROP) / max(1, len(terms) - 1) for i in range(len(terms))]
    if len(terms) == 1 and m.lanes is None:
        lanes = [slot / 2]
    lanes = [snap(x + f) for f in lanes]
    params = {"w": "%gu" % round(m.nf * m.wf, 3), "l": "%gu" % m.l, "ng": str(m.nf)}
    pcell = "nmosHV" if kind == "n" else "pmosHV"
    if m.flat:
        return draw_flat(blk, strip, kind, side, m, x, slot, params, pcell, terms)
    place(cell, pcell, params, ax, span(0, m.wf)[0])
    ax2 = ax + m.width()

    # gate bar: poly, a contact a finger, Metal1 across the slot
    y1, y2 = span(m.wf + BAR[0], m.wf + BAR[1])
    rect(cell, GATPOLY, ax + 0.34, y1, ax2 - 0.34, y2)
    for k in range(m.nf):
        gate_contact(cell, ax + 0.34 + m.l / 2 + k * (m.l + PITCH), (y1 + y2) / 2)
    rect(cell, M1, min(x, ax), y1, max(x + slot, ax2), y2)

    # sources (even strips) and drains (odd strips)
    strapped = [t for t, n in terms if t != "g"]
    two = len(strapped) == 2
    h = STRAP_H = 0.5
    if two and m.wf < 2.0:
        h = snap((m.wf - 0.22) / 2)
    pad = 0.145 if h >= 0.29 and m.wf >= 1.0 else 0.16
    straps = {}
    for first, t in ((0, "s"), (1, "d")):
        strips = [ax + 0.15 + k * (m.l + PITCH) for k in range(first, m.nf + 1, 2)]
        if t not in strapped:
            y1, y2 = span(-(TAP_GAP + 0.2), 0)
            for sx in strips:
                rect(cell, M1, sx - 0.08, y1, sx + 0.08, y2)
            continue
        if two and m.wf < 2.0:
            c = 0.0 if t == "s" else m.wf - h
        else:
            centre = 0.5 if not two else (0.25 if t == "s" else 0.75)
            h = min(STRAP_H, m.wf)
            c = snap(centre * m.wf - h / 2)
        y1, y2 = span(c, c + h)
        for sx in strips:
            via_stack(cell, sx - pad, y1, sx + pad, y2, M1, M2)
        rect(cell, M2, min(x, ax), y1, max(x + slot, ax2), y2)
        straps[t] = (y1, y2)

    # drops
    for (t, net), lx in zip(terms, lanes):
        if t == "g":
            y1, y2 = span(m.wf + BAR[0], m.wf + PAD[1])
            rect(cell, M1, lx - DROP / 2, y1, lx + DROP / 2, y2)
            (y1, y2), bottom = span(m.wf + PAD[0], m.wf + PAD[1]), M1
        else:
            (y1, y2), bottom = straps[t], M2
        via_stack(cell, lx - DROP / 2, y1, lx + DROP / 2, y2, bottom, M3)
        blk.drop_to(strip, net, lx, y1, y2)
    return x + slot


def draw_flat(blk, strip, kind, side, m, x, slot, params, pcell, terms):
    """A one-finger 10 um device turned on its side: source strip at the tap, drain strip
    towards the channel, the gate contacted past the Activ's end."""
    cell = blk.cell
    if side == "b":
        X, Y, sgn = x + 10.0, strip.far_b, 1
        place(cell, pcell, params, X, Y, rot=90)
        gx = X + 0.45
    else:
        X, Y, sgn = x + 0.98, strip.far_t, -1
        place(cell, pcell, params, X, Y, rot=270)
        gx = X - 0.45
    yy = lambda a, b: (min(Y + sgn * a, Y + sgn * b), max(Y + sgn * a, Y + sgn * b))  # noqa: E731
    y1, y2 = yy(0.34, 0.84)
    rect(cell, GATPOLY, min(gx, X) - 0.15 if side == "b" else gx - 0.15, y1,
         gx + 0.15 if side == "b" else X + 0.2, y2)
    gate_contact(cell, gx, (y1 + y2) / 2)
    xs = {"g": gx}
    left = X - 10.0 if side == "b" else X
    xs["s"], xs["d"] = [snap(left + f) for f in (m.lanes or (2.0, 8.0))]
    ys = {"g": ((y1 + y2) / 2 - 0.15, (y1 + y2) / 2 + 0.15), "s": yy(0.0, 0.3), "d": yy(0.88, 1.18)}
    for t, net in terms:
        lx = xs[t]
        via_stack(cell, lx - 0.25, ys[t][0], lx + 0.25, ys[t][1], M1, M3)   # 0.15 um2 pads
        blk.drop_to(strip, net, lx, *ys[t])
    return x + slot


def draw_row(blk, strip, side, kind, groups):
    """Devices of one row left to right, a tap segment a group, NWell round PMOS groups."""
    cell = blk.cell
    far = strip.far_b if side == "b" else strip.far_t
    ty = far - TAP_GAP - TAP if side == "b" else far + TAP_GAP
    wmax = strip.wb if side == "b" else strip.wt
    x = X0
    if side in strip.right:
        x = RIGHT - row_width(groups)
    for gi, (tapnet, items) in enumerate(groups):
        if gi:
            x += WELL_BREAK - GAP
        gx1 = x
        if tapnet not in ("vss", "vin"):
            # riser from the group's tap to its net's track
            x += SIDE + DROP / 2
            via_stack(cell, x - DROP / 2, ty + 0.08, x + DROP / 2, ty + TAP - 0.08, M1, M3)
            blk.drop_to(strip, tapnet, x, ty + 0.08, ty + TAP - 0.08)
            x += DROP / 2 + GAP
        for m in items:
            m.tapnet = tapnet
            if isinstance(m, Loads):
                x = draw_loads(blk, strip, m, x) + GAP
            else:
                x = draw_mos(blk, strip, kind, side, m, x) + GAP
        gx2 = x - GAP
        tx1, tx2 = (X0 if gi == 0 else gx1) - SIDE, gx2 + SIDE
        name = "ptap1" if kind == "n" else "ntap1"
        place(cell, name, {"w": "1u", "l": "%gu" % round(tx2 - tx1, 3)}, tx2, ty, rot=90)
        mx1 = SPINE[tapnet] - 0.5 if gi == 0 and tapnet in SPINE and tapnet in ("vss", "vin") else tx1 + 0.08
        rect(cell, M1, mx1, ty + 0.08, tx2 - 0.08, ty + TAP - 0.08)
        blk.taps.append((tapnet, tx1, tx2, ty, ty + TAP))
        if mx1 < tx1:
            via_stack(cell, mx1, ty + 0.08, mx1 + 1.0, ty + TAP - 0.08, M1, M3)
            blk.points.setdefault(("tap", tapnet), []).append((ty + 0.08, ty + TAP - 0.08))
        if kind == "p":
            low = far - wmax if side == "t" else far
            rect(cell, PSD, gx1 - 0.18, low - BAR[1] - 0.22, gx2 + 0.18, far + 0.4)
            blk.nwell.append((tx1 - WELL, min(low, ty) - WELL, tx2 + WELL, max(far, ty + TAP) + WELL))
        if x > RIGHT + GAP:
            raise ValueError("row of %s past the right edge: %.2f" % (strip.name, x - GAP))
    return x - GAP


def row_width(groups):
    """Width of a row of vss or vin devices as draw_row places them."""
    x = 0.0
    for tapnet, items in groups:
        for m in items:
            terms = 1 + sum(1 for n in (m.s, m.d) if n != tapnet)
            x += max(m.width(), LANE * terms) + GAP
    return x - GAP


def draw_strip(blk, strip):
    (kb, gb), (kt, gt) = strip.rows
    draw_row(blk, strip, "b", kb, gb)
    draw_row(blk, strip, "t", kt, gt)


def tracks(blk, strip, extra):
    """Metal4 track of each net in the strip: across its drops, to the spine or the right."""
    for net in strip.tracks:
        t = strip.track[net]
        xs = list(blk.points.get((strip.name, net), [])) + extra.get((strip.name, net), [])
        if net in SPINE:
            xs.append(SPINE[net])
            via_stack(blk.cell, SPINE[net] - DROP / 2, t, SPINE[net] + DROP / 2, t + DROP, M3, M4)
            blk.points.setdefault(("spine", net), []).append(t)
        if net in RIGHT_LINES:
            xs.append(RIGHT_LINES[net])
            via_stack(blk.cell, RIGHT_LINES[net] - DROP / 2, t, RIGHT_LINES[net] + DROP / 2, t + DROP, M3, M4)
            blk.points.setdefault(("right", net), []).append(t)
        if not xs:
            raise ValueError("track %s in %s has nothing on it" % (net, strip.name))
        if BAND[0] - DROP < t < BAND[1]:
            raise ValueError("track %s of %s in the Metal4 band" % (net, strip.name))
        rect(blk.cell, M4, min(xs) - DROP / 2, t, max(xs) + DROP / 2, t + DROP)


def check_shorts(blk):
    """No two Metal3 drops of different nets closer than the Metal3 space."""
    items = sorted(blk.metal3, key=lambda a: a[1].left)
    bad = []
    for i, (na, a) in enumerate(items):
        for nb, b in items[i + 1:]:
            if b.left > a.right + 0.21:
                break
            if na != nb and a.enlarged(0.209, 0.209).overlaps(b):
                bad.append((na, nb, a, b))
            elif na == nb and 0.005 < abs(a.center().x - b.center().x) < 0.55 and a.enlarged(0.249, 0.249).overlaps(b):
                bad.append((na, nb, a, b))      # vias of one net too close (V3.b)
    for na, nb, a, b in bad:
        print("Metal3 short: %s %s and %s %s" % (na, a, nb, b))
    if bad:
        raise ValueError("%d Metal3 conflicts" % len(bad))


def mim(blk, x, y, size, top, island, tap_y=None, track=None):
    """cap_cmim of size um at (x, y): TopMetal1 top plate out to an island over the top net's
    track at island = (x, y of the track); Metal5 bottom plate, which the caller joins."""
    cell = blk.cell
    place(cell, "cmim", {"w": "%gu" % size, "l": "%gu" % size}, x, y)
    ix, ty = island
    iy = ty + DROP / 2
    via_stack(cell, ix - 0.85, iy - 0.85, ix + 0.85, iy + 0.85, M5, TM1)
    via_stack(cell, ix - DROP / 2, ty, ix + DROP / 2, ty + DROP, M4, M5)
    px = min(max(ix, x + 0.85), x + size - 0.85)
    py = min(max(iy, y + 0.85), y + size - 0.85)
    rect(cell, TM1, min(ix, px) - 0.85, min(iy, py) - 0.85, max(ix, px) + 0.85, max(iy, py) + 0.85)
    return x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6


def plate_to_tap(blk, plate, net):
    """Join a bottom plate to a tap row of its net that it covers, by a via stack on 3 um."""
    x1, y1, x2, y2 = plate
    for tapnet, tx1, tx2, ty1, ty2 in blk.taps:
        a = max(x1 + 1.0, tx1 + 0.5)
        if tapnet == net and y1 <= ty1 and ty2 <= y2 and a + 3.0 < min(x2 - 1.0, tx2 - 0.5):
            via_stack(blk.cell, a, ty1 + 0.08, a + 3.0, ty2 - 0.08, M1, M5)
            return
    raise ValueError("no %s tap under the plate %s" % (net, plate))


def draw(layout):
    cell = layout.create_cell("ldo_boost")
    blk = Block(cell)
    pins = {}

    # S1, slow path: both comparators, their load mirrors upright under their pairs
    s1 = Strip("s1", 4.6, [
        ("n", [("vss", [
            # diode B and output A fingers: A B A B A A B A B A, 4 : 6
            Loads("ABABAABABA", "low_decision", "low_ref"),      # XNL4, XNL3
            Loads("ABABAABABA", "high_decision", "high_ref"),    # XNH4, XNH3
            Mos("XNHC", "high_switch", "ibias_b", "vss", 6, 1, 4),
            Mos("XNVC", "vout_switch", "ibias_b", "vss", 10, 2, 2)])]),
        ("p", [("vin", [
            Mos("XPTL", "tail_low", "bias_p", "vin", 3, 2, 4),
            Mos("XPTH", "tail_high", "bias_p", "vin", 3, 2, 4),
            Mos("XPSS", "soft_n", "bias_p", "vin", 1, 2, 8)]),
            # pairs in common centroid with dummies, D A B B A D, in their tails' wells
            ("tail_low", [
                Mos("DL1", "tail_low", "tail_low", "tail_low", 1, 14, 2),
                Mos("XPL1", "low_decision", "fb", "tail_low", 1, 14, 2),
                Mos("XPL2", "low_ref", "vref", "tail_low", 1, 14, 2),
                Mos("XPL2", "low_ref", "vref", "tail_low", 1, 14, 2),
                Mos("XPL1", "low_decision", "fb", "tail_low", 1, 14, 2),
                Mos("DL2", "tail_low", "tail_low", "tail_low", 1, 14, 2)]),
            ("tail_high", [
                Mos("DH1", "tail_high", "tail_high", "tail_high", 1, 14, 2),
                Mos("XPH1", "high_ref", "fb", "tail_high", 1, 14, 2),
                Mos("XPH2", "high_decision", "vref", "tail_high", 1, 14, 2),
                Mos("XPH2", "high_decision", "vref", "tail_high", 1, 14, 2),
                Mos("XPH1", "high_ref", "fb", "tail_high", 1, 14, 2),
                Mos("DH2", "tail_high", "tail_high", "tail_high", 1, 14, 2)])])],
        ["ibias_b", "high_switch", "vout_switch", "vin", "held_n", "soft_n", "bias_p", "low_ref",
         "low_decision", "high_ref", "high_decision", "tail_low", "tail_high", "vref", "fb"])

    # S2, outputs onto gate and vout, clamp at the right end, return path
    s2 = Strip("s2", s1.top + WELL + 0.7, [
        ("n", [("vss", [
            Mos("XRHA", "held_n", "high_decision", "held_a", 1, 1, 0.5),
            Mos("XRBN", "ret_bias", "held_n", "vss", 1, 1, 0.5),
            Mos("XRBK", "ret_bias", "high_decision", "vss", 1, 1, 0.5),
            Mos("XRBD", "ret_bias", "ret_bias", "vss", 1, 1, 1),
            Mos("XNVS", "vout", "high_decision", "vout_switch", 1, 2, 0.5),
            Mos("XNLS", "gate", "low_decision", "low_switch", 1, 2, 0.5),
            # droop output mirror: diode fingers among the outputs
            Mos("XND2", "gate", "sink_mirror", "vss", 3, 1, 0.5),
            Mos("XND1", "sink_mirror", "sink_mirror", "vss", 1, 1, 0.5),
            Mos("XND2", "gate", "sink_mirror", "vss", 6, 1, 0.5),
            Mos("XND1", "sink_mirror", "sink_mirror", "vss", 1, 1, 0.5),
            Mos("XND2", "gate", "sink_mirror", "vss", 3, 1, 0.5),
            Mos("XRS3", "gate", "ret_bias", "vss", 8, 1, 1),
            Mos("XNHS", "source_mirror", "high_decision", "high_switch", 1, 1, 0.5),
            # output sink mirror: diode fingers among the outputs
            Mos("XNVO", "vout", "vout_mirror", "vss", 4, 1, 0.5),
            Mos("XNVD", "vout_mirror", "vout_mirror", "vss", 1, 1, 0.5),
            Mos("XNVO", "vout", "vout_mirror", "vss", 8, 1, 0.5, lanes=[1.2, 7.19]),
            Mos("XNVD", "vout_mirror", "vout_mirror", "vss", 1, 1, 0.5, lanes=[1.05, 1.05]),
            Mos("XNVO", "vout", "vout_mirror", "vss", 4, 1, 0.5, lanes=[0.15, 2.0]),
            Mos("XNCV", "clamp", "vout_mirror", "vss", 1, 2, 5),
            Mos("XRBS", "ret_bias", "clamp", "vss", 1, 1, 0.5),
            Mos("XNCR", "clamp", "ibias_b", "vss", 1, 1, 5)])]),
        ("p", [("vin", [
            Mos("XRHP", "held_n", "vss", "vin", 1, 0.3, 50, lanes=[13.6, 50.53]),
            Mos("XRBP", "ret_bias", "bias_p", "ret_h", 2, 2, 4),
            Mos("XRBH", "ret_h", "held_n", "ret_c", 1, 2, 0.5),
            # rise output mirror: diode and vout copy among the gate fingers
            Mos("XPR2", "gate", "source_mirror", "vin", 3, 2, 0.5),
            Mos("XPR1", "source_mirror", "source_mirror", "vin", 1, 2, 0.5),
            Mos("XPRV", "vout_mirror", "source_mirror", "vin", 1, 2, 0.5),
            Mos("XPR2", "gate", "source_mirror", "vin", 6, 2, 0.5),
            Mos("XPRV", "vout_mirror", "source_mirror", "vin", 1, 2, 0.5),
            Mos("XPR1", "source_mirror", "source_mirror", "vin", 1, 2, 0.5),
            Mos("XPR2", "gate", "source_mirror", "vin", 3, 2, 0.5),
            Mos("XRBC", "ret_c", "clamp", "vin", 1, 2, 0.5),
            Mos("XPSH", "source_mirror", "clamp", "vin", 2, 2, 0.5),
            # clamp replica: eight fingers of the pass array's, beside the core
            Mos("XPREP", "clamp", "gate", "vin", 8, 2.5, 0.5)])])],
        ["gate", "low_switch", "low_decision", "high_switch", "vout_switch", "high_decision",
         "held_a", "ibias_b", "vss", "sink_mirror", "vout", "ret_bias", "held_n", "vout_mirror",
         "clamp", "source_mirror", "bias_p", "ret_h", "ret_c"], right=("b",))

    # S3, droop, line and rise front ends, bias of the common gates
    s3 = Strip("s3", s2.top + WELL + 0.7, [
        ("n", [("vss", [
            Mos("XNCG", "droop_drain", "cg_n", "droop_source", 1, 10, 0.5, flat=True),
            Mos("XNLG", "line_drain", "cg_n", "line_source", 1, 10, 0.5, flat=True, lanes=(4.0, 8.0)),
            Mos("XNDS", "droop_source", "ibias_b", "vss", 2, 1, 4, lanes=[0.15, 6.0]),
            Mos("XNLB", "line_source", "ibias_b", "vss", 1, 1, 4),
            Mos("XNRT", "rise_drain", "ibias_b", "vss", 3, 1, 4, lanes=[0.15, 11.0]),
            # rise mirror: diode and droop-side copy among the outputs
            Mos("XNR2", "source_mirror", "rise_drain", "vss", 2, 1, 0.5),
            Mos("XNR1", "rise_drain", "rise_drain", "vss", 1, 1, 0.5),
            Mos("XNDR", "droop_source", "rise_drain", "vss", 1, 1, 0.5),
            Mos("XNR2", "source_mirror", "rise_drain", "vss", 2, 1, 0.5),
            Mos("XNCP", "cg_p", "ibias_b", "vss", 1, 1, 4),
            Mos("XNCN", "cg_n", "cg_n", "vss", 1, 1, 16),
            Mos("XNBP", "bias_p", "ibias_b", "vss", 1, 1, 4)])]),
        ("p", [("vin", [
            Mos("XPLZ", "line_drain", "bias_p", "vin", 2, 2, 4),
            # line mirror
            Mos("XPLM", "sink_mirror", "line_drain", "vin", 2, 1, 0.5),
            Mos("XPLD", "line_drain", "line_drain", "vin", 1, 1, 0.5),
            Mos("XPLM", "sink_mirror", "line_drain", "vin", 2, 1, 0.5),
            Mos("XPDT", "droop_drain", "bias_p", "vin", 3, 2, 4),
            # droop mirror: diode and rise-side copy among the outputs
            Mos("XPD2", "sink_mirror", "droop_drain", "vin", 2, 1, 0.5),
            Mos("XPD1", "droop_drain", "droop_drain", "vin", 1, 1, 0.5),
            Mos("XPRD", "rise_source", "droop_drain", "vin", 1, 1, 0.5),
            Mos("XPD2", "sink_mirror", "droop_drain", "vin", 2, 1, 0.5),
            Mos("XPRS", "rise_source", "bias_p", "vin", 2, 2, 4),
            Mos("XPCG", "rise_drain", "cg_p", "rise_source", 1, 10, 0.5, flat=True, lanes=(2.0, 8.5)),
            Mos("XPCN", "cg_n", "bias_p", "vin", 1, 2, 4, lanes=[0.15, 2.5]),
            Mos("XPCP", "cg_p", "cg_p", "vin", 1, 2, 16),
            Mos("XPBIAS", "bias_p", "bias_p", "vin", 1, 2, 4, lanes=[0.15, 3.0])])])],
        ["cg_n", "cg_p", "ibias_b", "source_mirror", "rise_drain", "droop_drain", "line_drain",
         "bias_p", "sink_mirror", "line_source", "droop_source", "rise_source"])

    # S4, the fb-low sink: forty units in four pieces, its channel over the Metal4 band
    y4 = BAND[1] + 0.1 - (TAP + TAP_GAP + 1 + PAD[1] + CLEAR)
    s4 = Strip("s4", y4, [
        ("n", [("vss", [Mos("XNLC", "low_switch", "soft_n", "vss", 10, 1, 4),
                        Mos("XNLC", "low_switch", "soft_n", "vss", 10, 1, 4)])]),
        ("n", [("vss", [Mos("XNLC", "low_switch", "soft_n", "vss", 10, 1, 4),
                        Mos("XNLC", "low_switch", "soft_n", "vss", 10, 1, 4)])])],
        ["soft_n", "low_switch"])

    # S5, memory of the fb-high decision, the soft-start diode and the ibias_b diode
    s5 = Strip("s5", s4.top + 0.6, [
        ("n", [("vss", [Mos("XRHB", "held_a", "ibias_b", "vss", 4, 1, 4),
                        Mos("XNSS", "soft_n", "soft_n", "vss", 1, 1, 8)])]),
        ("n", [("vss", [Mos("XNBIAS", "ibias_b", "ibias_b", "vss", 2, 1, 4)])])],
        ["ibias_b", "held_a", "soft_n"])
    strips = [s1, s2, s3, s4, s5]
    if s5.top > H - 6.0:
        raise ValueError("strips end at %.2f" % s5.top)
    for s in strips:
        draw_strip(blk, s)

    # thick oxide over all devices
    act = cell.dbbox_per_layer(layout.layer(1, 0)).enlarged(WELL, WELL)
    rect(cell, THICKGATEOX, act.left, act.bottom, act.right, act.top)
    for x1, y1, x2, y2 in blk.nwell:
        rect(cell, NWELL, x1, y1, x2, y2)

    # MIMs: (x, y, size, top net, island x, strip of the island's track)
    extra = {}

    def cap(x, y, size, top, ix, strip):
        extra.setdefault((strip.name, top), []).append(ix)
        return mim(blk, x, y, size, top, (ix, strip.track[top]))

    y_a = 5.8                 # TopMetal1 1.64 um over the vout strap
    plate = cap(14.0, y_a, 20, "ibias_b", 36.25, s1)           # XCBN
    rect(cell, M5, plate[0], 0.0, plate[2], plate[3])          # vss: down to the strap
    plate = cap(39.0, y_a, 15, "soft_n", 56.25, s1)            # XCSS
    rect(cell, M5, plate[0], 0.0, plate[2], plate[3])
    for x, ix, top in ((59.0, 71.25, "bias_p"), (74.0, 86.25, "held_n")):   # XCBP, XCRH
        plate = cap(x, y_a, 10, top, ix, s1)
        vx, vt = plate[0] + 5.6, s1.track["vin"]
        rect(cell, M5, vx - 0.5, plate[3] - 1.0, vx + 0.5, vt + DROP + 0.1)
        via_stack(cell, vx - DROP / 2, vt, vx + DROP / 2, vt + DROP, M4, M5)
        extra.setdefault(("s1", "vin"), []).append(vx)
    top_b = s3.far_b - TAP_GAP - TAP - 0.6 - 0.6               # under the S3 taps
    plate = cap(14.0, top_b - 20, 20, "cg_n", 24.25, s3)       # XCCN
    plate = (plate[0], s2.far_b - TAP_GAP - TAP, plate[2], plate[3])
    rect(cell, M5, *plate)
    plate_to_tap(blk, plate, "vss")
    plate = cap(38.0, top_b - 14, 14, "cg_p", 45.05, s3)       # XCCP
    plate_to_tap(blk, plate, "vin")
    y_c = s3.track["rise_source"] + DROP / 2 + 0.85 + 0.8 + 0.6
    y_c = snap(y_c + 0.2)
    plate = cap(21.0, y_c, 26, "line_source", 34.0, s3)        # XCL
    vy = s4.far_t - 2.0                                        # over S4's upper row, clear of tracks
    rect(cell, M5, SPINE["vin"] - 0.65, vy, plate[0] + 1.0, vy + 1.3)
    via_stack(cell, SPINE["vin"] - 0.5, vy, SPINE["vin"] + 0.5, vy + 1.3, M3, M5)
    c1 = cap(50.5, y_c, 26, "droop_source", 63.0, s3)          # XC1
    c2 = cap(78.1, y_c, 32, "rise_source", 100.0, s3)          # XC2
    if c2[3] > 125.0:
        raise ValueError("C2's plate reaches %.2f" % c2[3])
    rect(cell, M5, c1[2], c1[1], c2[0], c1[3])                 # one vout plate

    # vout: TopMetal1 riser from the bottom strap to the C1-C2 plate, the output sinks on it
    rx = (89.0, 92.0)
    riser_top = y_c - 0.04 - 1.64
    rect(cell, TM1, rx[0], 0.0, rx[1], riser_top)
    rect(cell, M5, rx[0] - 0.4, riser_top - 1.5, rx[1] + 0.4, c2[1] + 0.1)
    via_stack(cell, rx[0], riser_top - 1.5, rx[1], riser_top, M5, TM1)
    ox, oy = sum(rx) / 2, s2.track["vout"]
    via_stack(cell, ox - 0.85, oy + DROP / 2 - 0.85, ox + 0.85, oy + DROP / 2 + 0.85, M5, TM1)
    via_stack(cell, ox - DROP / 2, oy, ox + DROP / 2, oy + DROP, M4, M5)
    extra.setdefault(("s2", "vout"), []).append(ox)

    # S1 to S2 and S2 to S3: nets of two strips straight up through the rows between them
    for net, x, a, b in (("low_decision", 19.0, s1, s2), ("high_decision", 19.8, s1, s2),
                         ("high_switch", 20.6, s1, s2), ("vout_switch", 21.4, s1, s2),
                         ("held_n", 22.2, s1, s2),
                         ("sink_mirror", 44.02, s2, s3), ("source_mirror", 88.0, s2, s3)):
        lo, hi = a.track[net], b.track[net]
        blk.m3(net, x - DROP / 2, lo, x + DROP / 2, hi + DROP)
        for t in (lo, hi):
            via_stack(cell, x - DROP / 2, t, x + DROP / 2, t + DROP, M3, M4)
        extra.setdefault((a.name, net), []).append(x)
        extra.setdefault((b.name, net), []).append(x)

    # tracks, the gate and fb pins at the right edge
    extra.setdefault(("s2", "gate"), []).append(W - 0.25)
    extra.setdefault(("s1", "fb"), []).append(W - 0.25)
    for s in strips:
        tracks(blk, s, extra)
    check_shorts(blk)
    gt = s2.track["gate"]
    via_stack(cell, W - 0.5, gt, W, gt + DROP, M4, M5)
    rect(cell, M5, W - 0.5, GATE_PIN[0], W, gt + DROP)
    rect(cell, M5, W - 2.0, GATE_PIN[0], W, GATE_PIN[1])
    pins["gate"] = (M5, pin(cell, M5, W - 2.0, GATE_PIN[0], W, GATE_PIN[1], "gate"))
    ft = s1.track["fb"]
    via_stack(cell, W - 0.5, ft, W, ft + DROP, M4, M5)
    rect(cell, M5, W - 0.5, FB_PIN[0], W, ft + DROP)
    if GATE_PIN[0] - (ft + DROP) < 2.0:
        raise ValueError("fb's Metal5 within 2 um of the gate pin")
    rect(cell, M5, W - 2.0, FB_PIN[0], W, FB_PIN[1])
    pins["fb"] = (M5, pin(cell, M5, W - 2.0, FB_PIN[0], W, FB_PIN[1], "fb"))

    # spine: a Metal3 line a net from its lowest to its highest joint
    for net, x in SPINE.items():
        ys = blk.points.get(("spine", net), [])
        taps = blk.points.get(("tap", net), [])
        lo = [y for y in ys] + [a for a, b in taps]
        hi = [y + DROP for y in ys] + [b for a, b in taps]
        half = 0.5 if net in ("vss", "vin") else DROP / 2
        if net == "vss":
            lo.append(0.2)
            via_stack(cell, x - half, 0.2, x + half, 3.8, M3, M5)
        if net == "vin":
            hi.append(H - 0.2)
            via_stack(cell, x - 0.65, H - 9.8, x + 0.65, H - 0.2, M3, TM1)
        if len(lo) < 2:
            raise ValueError("spine line %s joins %d places" % (net, len(lo)))
        rect(cell, M3, x - half, min(lo), x + half, max(hi))

    # right edge: vref from the top pin and ibias_b, with their Metal4 stubs
    for net, stub, top in (("vref", VREF_STUB, H), ("ibias_b", IBIAS_B_STUB, None)):
        x = RIGHT_LINES[net]
        ys = blk.points[("right", net)] + [stub[0]]
        hi = top if top is not None else max(ys) + DROP
        rect(cell, M3, x - DROP / 2, min(ys), x + DROP / 2, hi)
        rect(cell, M4, W - 2.0, stub[0], W, stub[1])
        via_stack(cell, x - DROP / 2, stub[0], x + DROP / 2, stub[1], M3, M4)
        pins[net + "_stub"] = (M4, pin(cell, M4, W - 2.0, stub[0], W, stub[1], net))
    rect(cell, M3, W - 1.05, H - 1.0, W - 0.05, H)
    pins["vref"] = (M3, pin(cell, M3, W - 1.05, H - 1.0, W - 0.05, H, "vref"))

    # power straps: vin on top, vss and vout along the bottom
    rect(cell, TM1, 0.0, H - 10.0, W, H)
    pins["vin"] = (TM1, pin(cell, TM1, 0.0, H - 10.0, W, H, "vin"))
    rect(cell, M5, 0.0, 0.0, W, 4.0)
    pins["vss"] = (M5, pin(cell, M5, 0.0, 0.0, W, 4.0, "vss"))
    rect(cell, TM1, 0.0, 0.0, W, 4.0)
    pins["vout"] = (TM1, pin(cell, TM1, 0.0, 0.0, W, 4.0, "vout"))
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    cell, _ = draw(layout)
    path = "build/gds/ldo_boost.gds"
    write(layout, cell, path)
    box = cell.dbbox()
    print("wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))
