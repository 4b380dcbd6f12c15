# OTA: folded cascode with a common-centroid PMOS pair, adaptive tail and sinks, replica cascode

from kit import (ring, M1, M2, M3, M4, M5, GATPOLY, PSD, NWELL, THICKGATEOX,
                 place, rect, gate_contact, via_stack, pin, new_layout, write)

PITCH = 0.38              # finger pitch beyond l: contact and its two spaces to poly
TAP = 1.0                 # ntap1 and ptap1 width (NBL.a)
TAP_GAP = 0.6             # Activ from a row's far edge to its tap: pSD 0.4 from NMOS gates
SIDE_GAP = 0.6            # Activ from a ring's side to the next device
GAP = 0.8                 # Activ between two devices in a row
WELL = 0.7                # NWell around P+ and ties (NW.c1, NW.e1: 0.62)
WELL_GAP = 2.0            # PWell between wells of different nets (NW.b1: 1.8)
STRAP = 0.5               # Metal2 source and drain straps
DROP = 0.3                # Metal3 and Metal5 drops, Metal4 tracks: narrow metal, 1 via
BAR = (0.18, 0.48)        # gate bar past the Activ: poly end to 0.3 um of poly and Metal1
PAD = (0.3, 0.8)          # gate pad past the Activ: 0.3 um off a strap, 0.15 um2 (M2.d)
N_W = 20.0                # tallest NMOS finger: the replica mirror
P_W = 25.0                # tallest PMOS finger: the input pair, in its tail ring
YN = 0.0                  # NMOS row's Activ bottom, over the lower ptap side
RING_N = YN + N_W + PAD[1] + 0.52     # NMOS ring's upper side: Metal1 0.6 um off the gate pads
TRACK_PITCH = 0.8         # Metal4 tracks: 0.3 um wide, 0.5 um apart
# one Metal4 track a net in the channel, from the NMOS row up
TRACKS = ["limit_mid", "replica_n", "ibias_n", "fold_left", "fold_right", "casc_n",
          "clamp_ref", "vout", "vin", "replica_gate", "replica_sense", "limit_gate", "adapt_p",
          "out", "mirror_gate", "tail", "inp", "inn", "ibias_p", "ibias_b", "ready", "replica"]
CHANNEL = RING_N + TAP + 0.8          # lowest track
TRACK = {net: CHANNEL + i * TRACK_PITCH for i, net in enumerate(TRACKS)}
RING_P = P_W + PAD[1] + 0.62          # tail ring's lower side below the PMOS row: Metal1 0.7 um off
YP = TRACK[TRACKS[-1]] + DROP + 0.8 + RING_P + TAP    # PMOS row's Activ top, under the ntaps
BAR_H = 1.1               # vin and vss bars beyond their taps: 2 um of Metal3 with the tap


def snap(v):
    """Round to the 5 nm grid."""
    return round(v / 0.005) * 0.005


class Mos:
    """A placed MOS: Activ span, its row's far edge and direction, its straps."""

    def __init__(self, x, width, wf, l, nmos, flip):
        self.x1, self.x2, self.wf, self.l, self.nmos, self.flip = x, x + width, wf, l, nmos, flip
        self.far, self.dir = (YN, 1) if nmos else (YP, -1)
        self.straps = {}

    def span(self, d1, d2):
        """y range between two distances from the far edge, towards the channel."""
        y1, y2 = self.far + self.dir * d1, self.far + self.dir * d2
        return min(y1, y2), max(y1, y2)

    def strip(self, k):
        """x of source/drain strip k, counted from the PCell's origin."""
        step = k * (self.l + PITCH)
        return self.x2 - 0.15 - step if self.flip else self.x1 + 0.15 + step

    def lane(self, f):
        """x of a drop at fraction f of the width, mirrored with the device."""
        f = 1 - f if self.flip else f
        return snap(self.x1 + DROP / 2 + f * (self.x2 - self.x1 - DROP))


def mos(cell, x, nf, wf, l, nmos, s="tie", d="strap", flip=False):
    """Place nf fingers of wf x l um from x; gate bar on the channel side. Sources (even
    strips) and drains (odd strips) are each tied to the row's tap by Metal1 ("tie") or
    collected on a Metal2 strap inside the fingers ("strap"). Return the device."""
    width = nf * (l + PITCH) + 0.3
    dev = Mos(x, width, wf, l, nmos, flip)
    y0 = dev.span(0, wf)[0]
    params = {"w": "%gu" % round(nf * wf, 3), "l": "%gu" % l, "ng": str(nf)}
    kind = "nmosHV" if nmos else "pmosHV"
    if flip:
        place(cell, kind, params, dev.x2, y0, rot=180, mirror=True)
    else:
        place(cell, kind, params, x, y0)

    # gate bar: poly, a contact a finger, Metal1 across the device
    y1, y2 = dev.span(wf + BAR[0], wf + BAR[1])
    rect(cell, GATPOLY, x + 0.34, y1, dev.x2 - 0.34, y2)
    for k in range(nf):
        gate_contact(cell, x + 0.34 + l / 2 + k * (l + PITCH), (y1 + y2) / 2)
    rect(cell, M1, x, y1, dev.x2, y2)

    # sources and drains: Metal1 stubs to the tap, or a Metal2 strap
    strapped = [t for t, mode in (("s", s), ("d", d)) if mode == "strap"]
    centres = [0.5] if len(strapped) == 1 else [0.25, 0.75]
    h = min(STRAP, wf)
    pad = 0.145 if h == STRAP else 0.16     # Metal1 under a Via1: 0.09 um2 on a narrow finger
    for first, t, mode in ((0, "s", s), (1, "d", d)):
        strips = [dev.strip(k) for k in range(first, nf + 1, 2)]
        if mode == "tie":
            y1, y2 = dev.span(-(TAP_GAP + 0.2), 0)
            for sx in strips:
                rect(cell, M1, sx - 0.08, y1, sx + 0.08, y2)
        else:
            c = snap(centres[strapped.index(t)] * wf - h / 2)
            y1, y2 = dev.span(c, c + h)
            for sx in strips:
                via_stack(cell, sx - pad, y1, sx + pad, y2, M1, M2)
            rect(cell, M2, x, y1, dev.x2, y2)
            dev.straps[t] = (y1, y2)
    return dev


def riser(cell, x, y1, y2, bottom, layer, net):
    """Via stack from bottom to layer on x, y1..y2, a line on layer to the net's track and
    the vias onto it; return x."""
    t = TRACK[net]
    via_stack(cell, x - DROP / 2, y1, x + DROP / 2, y2, bottom, layer)
    rect(cell, layer, x - DROP / 2, min(y1, t), x + DROP / 2, max(y2, t + DROP))
    lo, hi = (M3, M4) if layer == M3 else (M4, M5)
    via_stack(cell, x - DROP / 2, t, x + DROP / 2, t + DROP, lo, hi)
    return x


def drop(cell, dev, term, f, net):
    """Drop a device's gate ("g") or strap ("s", "d") at lane f to its net's track: Metal3
    up from the NMOS row, Metal5 down from the PMOS row; return x."""
    x = dev.lane(f)
    if term == "g":
        y1, y2 = dev.span(dev.wf + BAR[0], dev.wf + PAD[1])
        rect(cell, M1, x - DROP / 2, y1, x + DROP / 2, y2)
        (y1, y2), bottom = dev.span(dev.wf + PAD[0], dev.wf + PAD[1]), M1
    else:
        (y1, y2), bottom = dev.straps[term], M2
    return riser(cell, x, y1, y2, bottom, M3 if dev.nmos else M5, net)


def track(cell, net, xs, x1=None, x2=None):
    """Metal4 track of a net across its drops, out to x1 or x2 for a port."""
    t = TRACK[net]
    left = min(xs) - DROP / 2 if x1 is None else x1
    right = max(xs) + DROP / 2 if x2 is None else x2
    rect(cell, M4, left, t, right, t + DROP)


def port(cell, net, x1):
    """Label 1 um of a net's track from x1 as its port; return (layer, box)."""
    t = TRACK[net]
    return M4, pin(cell, M4, x1, t, x1 + 1.0, t + DROP, net)


def tap(cell, name, x1, x2, y):
    """One horizontal tap PCell with its Activ on x1..x2, y..y+1, and Metal1 over it."""
    place(cell, name, {"w": "1u", "l": "%gu" % round(x2 - x1, 3)}, x2, y, rot=90)
    rect(cell, M1, x1 + 0.08, y + 0.08, x2 - 0.08, y + TAP - 0.08)



def well(cell, devs, x1, y1, x2, y2):
    """pSD over PMOS devices, NWell round the Activ x1, y1, x2, y2 of them and their tap."""
    low = YP - max(d.wf for d in devs)
    rect(cell, PSD, min(d.x1 for d in devs) - 0.18, low - BAR[1] - 0.22,
         max(d.x2 for d in devs) + 0.18, YP + 0.4)
    rect(cell, NWELL, x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)


def draw(layout):
    cell = layout.create_cell("ldo_ota")
    pins = {}

    # PMOS row, left vin well: ibias_p mirror (8 um fingers, L 2), adaptive tail (10 um, L 4)
    x = 0.0
    pmos = []
    for nf, wf, l in ((4, 8, 2),            # XMBP, ibias_p diode
                      (4, 8, 2),            # XMLS, limiter reference
                      (2, 8, 2),            # XMGNS, cascode bias
                      (2, 8, 2),            # XMBB, boost bias
                      (2, 8, 2),            # XMCRS, clamp reference
                      (10, 8, 2),           # XMTF, fixed tail
                      (4, 10, 4),           # XMTA, adaptive tail
                      (2, 10, 4)):          # XMAD, its diode
        pmos.append(mos(cell, x, nf, wf, l, False))
        x = pmos[-1].x2 + GAP
    MBP, MLS, MGNS, MBB, MCRS, MTF, MTA, MAD = pmos
    VIN_L = pmos

    # PMOS row, tail well: dummy, XM1 A, XM2 B, XM2 B, XM1 A, dummy, 7 fingers of 25 um each
    ring_l = MAD.x2 + WELL + WELL_GAP + WELL
    x = ring_l + TAP + SIDE_GAP
    pair = []
    for nf, flip, s, d in ((1, False, "tie", "tie"), (7, False, "tie", "strap"),
                           (7, False, "tie", "strap"), (7, True, "tie", "strap"),
                           (7, True, "tie", "strap"), (1, True, "tie", "tie")):
        pair.append(mos(cell, x, nf, P_W, 1, False, s, d, flip))
        x = pair[-1].x2 + GAP
    DUM_L, M1A, M2B, M2B_, M1A_, DUM_R = pair
    ring_r = DUM_R.x2 + SIDE_GAP + TAP

    # PMOS row, right vin well: loads XMLL XMLR as A B B A of 2 fingers of 15 um, XMRDY
    x = ring_r + WELL + WELL_GAP + WELL
    loads = []
    for flip in (False, False, True, True):
        loads.append(mos(cell, x, 2, 15, 3, False, flip=flip))
        x = loads[-1].x2 + GAP
    MLL, MLR, MLR_, MLL_ = loads
    MRDY = mos(cell, x, 1, 2, 0.5, False)
    VIN_R = loads + [MRDY]

    # PMOS row, vout well and replica well: replica drain diode XMRD, replica cascode XMRC
    VIN_X = MRDY.x2 + WELL + WELL_GAP / 2           # vin riser between the wells
    MRD = mos(cell, MRDY.x2 + 2 * WELL + WELL_GAP, 1, 3, 1, False)
    MRC = mos(cell, MRD.x2 + 2 * WELL + WELL_GAP, 1, 16, 1, False)

    # NMOS row, left to right: bias diodes and limiter, replica mirror, folding sinks,
    # cascodes, clamp
    x = 0.0
    nmos = []
    for nf, wf, l, s in ((1, 4, 8, "tie"),          # XMBN, ibias_n diode
                         (1, 0.3, 30, "tie"),       # XMRDF, replica drain floor
                         (1, 0.3, 7.5, "tie"),      # XMGN, cascode bias diode
                         (1, 1, 2, "tie"),          # XMCRD, clamp diode
                         (1, 7.2, 4, "tie"),        # XMLB, limiter reference, lower
                         (2, 7.25, 1, "strap"),     # XMLT, limiter reference, upper
                         (8, 10, 1, "strap"),       # XMLIM, replica current limiter
                         (1, 5, 4, "tie"),          # XMRDS, replica drain diode's sink
                         (5, 20, 4, "tie"),         # XMAF, adaptive tail's copy
                         (2, 20, 4, "tie")):        # XMRN, replica diode
        nmos.append(mos(cell, x, nf, wf, l, True, s))
        x = nmos[-1].x2 + GAP
    MBN, MRDF, MGN, MCRD, MLB, MLT, MLIM, MRDS, MAF, MRN = nmos
    # adaptive sinks XMSAL XMSAR as A B B A A B B A A B, 20 um fingers as the replica diode
    sinks = []
    for nf in (1, 2, 2, 2, 2, 1):
        sinks.append(mos(cell, x, nf, 20, 4, True))
        x = sinks[-1].x2 + GAP
    SAL, SAR = sinks[0::2], sinks[1::2]
    # fixed sinks XMSFL XMSFR as A B B A, cascodes XMCNL XMCNR, clamp XMCL
    fixed = []
    for flip in (False, False, True, True):
        fixed.append(mos(cell, x, 1, 8, 8, True, flip=flip))
        x = fixed[-1].x2 + GAP
    SFL, SFR = [fixed[0], fixed[3]], [fixed[1], fixed[2]]
    MCNL = mos(cell, x, 1, 10, 1, True, "strap")
    MCNR = mos(cell, MCNL.x2 + GAP, 1, 10, 1, True, "strap")
    MCL = mos(cell, MCNR.x2 + GAP, 6, 4, 2, True, "strap")

    # vss: ptap ring round the NMOS row
    rn = (-SIDE_GAP - TAP, YN - TAP_GAP - TAP, MCL.x2 + SIDE_GAP + TAP, RING_N + TAP)
    ring(cell, "ptap1", *rn)

    # tail: ntap ring round the pair
    rp = (ring_l, YP - RING_P - TAP, ring_r, YP + TAP_GAP + TAP)
    ring(cell, "ntap1", *rp)
    well(cell, pair, *rp)

    # vin: taps over both vin wells
    for devs in (VIN_L, VIN_R):
        tap(cell, "ntap1", devs[0].x1, devs[-1].x2, YP + TAP_GAP)
        low = YP - max(d.wf for d in devs)
        well(cell, devs, devs[0].x1, low, devs[-1].x2, YP + TAP_GAP + TAP)

    # vout and replica: taps over their own wells
    for dev in (MRD, MRC):
        tap(cell, "ntap1", dev.x1, dev.x2, YP + TAP_GAP)
        well(cell, [dev], dev.x1, YP - dev.wf, dev.x2, YP + TAP_GAP + TAP)

    # thick oxide over all
    act = cell.dbbox_per_layer(layout.layer(1, 0)).enlarged(WELL, WELL)
    rect(cell, THICKGATEOX, act.left, act.bottom, act.right, act.top)
    LEFT, RIGHT = act.left, act.right

    # tail: pair's ring to the tail devices
    rx, ry = rp[0] + TAP / 2, rp[1] + TAP / 2
    xs = [riser(cell, rx, ry - 0.42, ry + 0.42, M1, M5, "tail")]
    xs += [drop(cell, MTF, "d", 0.75, "tail"), drop(cell, MTA, "d", 0.75, "tail")]
    track(cell, "tail", xs)
    for dum in (DUM_L, DUM_R):
        x, y = dum.lane(0.5), dum.span(P_W + BAR[0], P_W + BAR[1])[1]
        rect(cell, M1, x - DROP / 2, rp[1] + TAP - 0.5, x + DROP / 2, y)

    # inp: XM1 gates out right
    xs = [drop(cell, d, "g", 0.3, "inp") for d in (M1A, M1A_)]
    track(cell, "inp", xs, x2=RIGHT)
    pins["inp"] = port(cell, "inp", RIGHT - 1.0)

    # inn: XM2 gates out left
    xs = [drop(cell, d, "g", 0.3, "inn") for d in (M2B, M2B_)]
    track(cell, "inn", xs, x1=LEFT)
    pins["inn"] = port(cell, "inn", LEFT)

    # fold_left: XM1 drains, left sinks, left cascode
    xs = [drop(cell, d, "d", 0.7, "fold_left") for d in (M1A, M1A_)]
    xs += [drop(cell, d, "d", 0.75, "fold_left") for d in SAL + SFL]
    xs += [drop(cell, MCNL, "s", 0.0, "fold_left")]
    track(cell, "fold_left", xs)

    # fold_right: XM2 drains, right sinks, right cascode
    xs = [drop(cell, d, "d", 0.7, "fold_right") for d in (M2B, M2B_)]
    xs += [drop(cell, d, "d", 0.75, "fold_right") for d in SAR + SFR]
    xs += [drop(cell, MCNR, "s", 0.0, "fold_right")]
    track(cell, "fold_right", xs)

    # mirror_gate: left cascode, load diodes and gates
    xs = [drop(cell, MCNL, "d", 1.0, "mirror_gate")]
    xs += [drop(cell, d, "d", 0.75, "mirror_gate") for d in (MLL, MLL_)]
    xs += [drop(cell, d, "g", 0.25, "mirror_gate") for d in loads]
    track(cell, "mirror_gate", xs)

    # out: right cascode, right loads, ready pull-up, out right
    xs = [drop(cell, MCNR, "d", 1.0, "out"), drop(cell, MRDY, "d", 1.0, "out")]
    xs += [drop(cell, d, "d", 0.75, "out") for d in (MLR, MLR_)]
    track(cell, "out", xs, x2=RIGHT)
    pins["out"] = port(cell, "out", RIGHT - 1.0)

    # ready: pull-up gate out left
    xs = [drop(cell, MRDY, "g", 0.0, "ready")]
    track(cell, "ready", xs, x1=LEFT)
    pins["ready"] = port(cell, "ready", LEFT)

    # casc_n: cascode gates, bias source and diode
    xs = [drop(cell, d, "g", 0.5, "casc_n") for d in (MCNL, MCNR)]
    xs += [drop(cell, MGNS, "d", 0.75, "casc_n")]
    xs += [drop(cell, MGN, "g", 0.25, "casc_n"), drop(cell, MGN, "d", 0.75, "casc_n")]
    track(cell, "casc_n", xs)

    # ibias_n: diode, fixed sinks, replica diode's floor, in left
    xs = [drop(cell, MBN, "g", 0.25, "ibias_n"), drop(cell, MBN, "d", 0.75, "ibias_n")]
    xs += [drop(cell, d, "g", 0.25, "ibias_n") for d in SFL + SFR]
    xs += [drop(cell, MRDF, "g", 0.25, "ibias_n")]
    track(cell, "ibias_n", xs, x1=LEFT)
    pins["ibias_n"] = port(cell, "ibias_n", LEFT)

    # ibias_p: diode and its copies, out left
    xs = [drop(cell, MBP, "d", 0.75, "ibias_p")]
    xs += [drop(cell, d, "g", 0.25, "ibias_p") for d in (MBP, MLS, MGNS, MBB, MCRS, MTF)]
    track(cell, "ibias_p", xs, x1=LEFT)
    pins["ibias_p"] = port(cell, "ibias_p", LEFT)

    # ibias_b: boost bias source out left
    xs = [drop(cell, MBB, "d", 0.75, "ibias_b")]
    track(cell, "ibias_b", xs, x1=LEFT)
    pins["ibias_b"] = port(cell, "ibias_b", LEFT)

    # adapt_p: adaptive tail gate, its diode, the replica copy
    xs = [drop(cell, MTA, "g", 0.25, "adapt_p")]
    xs += [drop(cell, MAD, "g", 0.25, "adapt_p"), drop(cell, MAD, "d", 0.75, "adapt_p")]
    xs += [drop(cell, MAF, "d", 0.75, "adapt_p")]
    track(cell, "adapt_p", xs)

    # replica_n: replica diode, mirror gates, limiter source
    xs = [drop(cell, MRN, "g", 0.25, "replica_n"), drop(cell, MRN, "d", 0.75, "replica_n")]
    xs += [drop(cell, d, "g", 0.25, "replica_n") for d in [MAF, MRDS] + sinks]
    xs += [drop(cell, MLIM, "s", 0.0, "replica_n")]
    track(cell, "replica_n", xs)

    # replica_gate: drain diode, its sinks, cascode gate
    xs = [drop(cell, MRD, "g", 0.5, "replica_gate"), drop(cell, MRD, "d", 1.0, "replica_gate")]
    xs += [drop(cell, MRC, "g", 0.5, "replica_gate")]
    xs += [drop(cell, d, "d", 0.75, "replica_gate") for d in (MRDS, MRDF)]
    track(cell, "replica_gate", xs)

    # replica_sense: cascode drain to limiter drain
    xs = [drop(cell, MRC, "d", 1.0, "replica_sense")]
    xs += [drop(cell, MLIM, "d", 1.0, "replica_sense")]
    track(cell, "replica_sense", xs)

    # limit_gate: limiter gate, its source and diode
    xs = [drop(cell, MLIM, "g", 0.5, "limit_gate"), drop(cell, MLS, "d", 0.75, "limit_gate")]
    xs += [drop(cell, MLT, "g", 0.5, "limit_gate"), drop(cell, MLT, "d", 1.0, "limit_gate")]
    track(cell, "limit_gate", xs)

    # limit_mid: stacked diodes
    xs = [drop(cell, MLT, "s", 0.0, "limit_mid")]
    xs += [drop(cell, MLB, "g", 0.25, "limit_mid"), drop(cell, MLB, "d", 0.75, "limit_mid")]
    track(cell, "limit_mid", xs)

    # clamp_ref: source, diode, follower gate
    xs = [drop(cell, MCRS, "d", 0.75, "clamp_ref")]
    xs += [drop(cell, MCRD, "g", 0.25, "clamp_ref"), drop(cell, MCRD, "d", 0.75, "clamp_ref")]
    xs += [drop(cell, MCL, "g", 0.5, "clamp_ref")]
    track(cell, "clamp_ref", xs)

    # vout: drain diode's well, clamp source, out right
    x = MRD.lane(0.0)
    xs = [riser(cell, x, YP + TAP_GAP + 0.08, YP + TAP_GAP + TAP - 0.08, M1, M5, "vout")]
    xs += [drop(cell, MCL, "s", 0.0, "vout")]
    track(cell, "vout", xs, x2=RIGHT)
    pins["vout"] = port(cell, "vout", RIGHT - 1.0)

    # replica: cascode's well out right
    x = MRC.lane(0.0)
    xs = [riser(cell, x, YP + TAP_GAP + 0.08, YP + TAP_GAP + TAP - 0.08, M1, M5, "replica")]
    track(cell, "replica", xs, x2=RIGHT)
    pins["replica"] = port(cell, "replica", RIGHT - 1.0)

    # vin: clamp drain to the top bar over the vin taps
    top = YP + TAP_GAP + TAP + BAR_H
    for devs in (VIN_L, VIN_R):
        via_stack(cell, devs[0].x1 + 0.08, YP + TAP_GAP + 0.08, devs[-1].x2 - 0.08,
                  YP + TAP_GAP + TAP - 0.08, M1, M3)
    rect(cell, M3, LEFT, YP + TAP_GAP + 0.08, VIN_X + DROP / 2, top)
    xs = [drop(cell, MCL, "d", 1.0, "vin"), riser(cell, VIN_X, top - 1.0, top, M3, M5, "vin")]
    track(cell, "vin", xs)
    pins["vin"] = (M3, pin(cell, M3, LEFT, top - 1.0, VIN_X + DROP / 2, top, "vin"))

    # vss: bar under the NMOS ring
    via_stack(cell, rn[0] + 0.08, rn[1] + 0.08, rn[2] - 0.08, rn[1] + TAP - 0.08, M1, M3)
    rect(cell, M3, rn[0], rn[1] - BAR_H, rn[2], rn[1] + TAP - 0.08)
    pins["vss"] = (M3, pin(cell, M3, rn[0], rn[1] - BAR_H, rn[2], rn[1] - BAR_H + 1.0, "vss"))
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    cell, pins = draw(layout)
    write(layout, cell, "build/gds/ldo_ota.gds")
