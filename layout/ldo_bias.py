# Bias block: Vgs/R mirror, start-up, detectors and pd level shift

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import (M1, M2, M3, M4, M5, TM1, GATPOLY, PSD, NWELL, THICKGATEOX,  # noqa: E402
                 place, rect, gate_contact, via_stack, pin, new_layout, write)

W, H = 60.0, 139.83       # outline: the top row's height, at most 60 um wide
STRAP_VSS = 4.0           # vss Metal5 strap along the bottom edge
STRAP_VIN = H - 10.0      # vin TopMetal1 strap along the top edge
PITCH = 0.38              # finger pitch beyond l
DROP = 0.3                # Metal3 lanes and Metal2 tracks, one via wide
TRACK_PITCH = 0.8         # Metal2 tracks: 0.3 um wide, 0.5 um apart
BAR = (0.18, 0.48)        # gate bar past the Activ
PAD = (0.3, 0.8)          # gate riser past the Activ: Metal2 area 0.15 um2
WELL = 0.7                # NWell around P+ and ties
TAP_GAP = 0.6             # Activ from a row's far edge to its tap

# Floorplan, 60 x 139.83 um: vss strap (Metal5) along the bottom, vin strap (TopMetal1) along
# the top. Top row PA under the vin strap: XMRP, the mirror PMOS M3 M4 XMON XMDC as one gate
# of eight fingers (drains M3 XMON M4 XMDC M3 from the left, so M3 and M4 share a centroid),
# XMVQ, XMPH, XMCP. Left: XMDF upright along the edge, the rppd serpentine of 16 segments with
# a dummy at each end, XCC under it on the vss strap. Right: N1 (M1 and XMOP as A B B A,
# XMRM beside them), L0, L1 and L2 (the logic, inverter pairs stacked on shared lanes, with
# XMS far from the mirror), the three small MIMs with XCS above them, and a well column with
# XMVP and XMLP upright. Routes: Metal3 lanes up and down, Metal2 tracks across in three
# channels.

# Metal2 channels: one track a net, from the lowest up
C0 = ["resistor_top", "follower_gate", "ibias_p", "mirror_gate", "supply_ref"]
CL = ["pd", "power_down", "sense", "supply_ok", "follower_gate", "idle", "ready", "fault",
      "enable", "started", "startup_source"]
CT = ["fault", "sense", "enable", "mirror_gate", "follower_gate", "supply_ref"]
Y_C0, Y_CL, Y_CT = 16.4, 35.8, 112.4
CHANNELS = {"c0": (Y_C0, C0), "cl": (Y_CL, CL), "ct": (Y_CT, CT)}

# rows: Activ far edge (next to the row's tap)
Y_N1 = 5.0                # big NMOS, far edge bottom on the vss strap's tie
Y_L0 = 31.2               # NMOS, far edge top, gates down to C0
Y_L1 = 33.4               # small NMOS, far edge bottom, gates up to CL
Y_L2 = 47.3               # small PMOS, far edge top, gates down to CL
Y_PA = 129.4              # mirror PMOS row, far edge top under the vin strap
X_R = 29.4                # right column's first device

# Metal3 express lanes in the right-hand well column, Metal4 pins at the right edge
EXPRESS = {"mirror_gate": 56.9, "supply_ref": 57.5, "ibias_p": 58.1, "ready": 58.7,
           "follower_gate": 59.3}
PIN_Y = {"ibias_n": 93.39, "ibias_p": 106.19, "ready": 107.79}
X_PD = 54.35              # pd from the top edge to the level shifter


def snap(v):
    return round(v / 0.005) * 0.005


class Routes:
    """Metal3 lanes and the Metal2 tracks they land on, drawn per net."""

    def __init__(self, cell):
        self.cell = cell
        self.lanes = []                       # (x, y1, y2, net) for the spacing check
        self.stops = {k: {} for k in CHANNELS}

    def track_y(self, channel, net):
        y0, nets = CHANNELS[channel]
        return y0 + nets.index(net) * TRACK_PITCH

    def lane(self, x, y1, y2, net):
        """Metal3 lane, 0.3 um wide, from y1 to y2."""
        lo, hi = min(y1, y2), max(y1, y2)
        rect(self.cell, M3, x - DROP / 2, lo, x + DROP / 2, hi)
        self.lanes.append((x, lo, hi, net))

    def land(self, x, channel, net):
        """Via2 from a lane at x onto the net's track in the channel."""
        t = self.track_y(channel, net)
        via_stack(self.cell, x - DROP / 2, t, x + DROP / 2, t + DROP, M2, M3)
        self.stops[channel].setdefault(net, []).append(x)
        return t

    def to_track(self, x, y, channel, net):
        """Lane from y to the net's track and the via onto it."""
        t = self.track_y(channel, net)
        self.lane(x, y, t + DROP if t > y else t, net)
        self.land(x, channel, net)

    def tracks(self):
        for channel, nets in self.stops.items():
            for net, xs in nets.items():
                t = self.track_y(channel, net)
                x1, x2 = min(xs) - DROP / 2, max(xs) + DROP / 2
                grow = max(0.0, 0.6 - (x2 - x1)) / 2        # Metal2 area 0.144 um2 (M2.d)
                rect(self.cell, M2, x1 - grow, t, x2 + grow, t + DROP)

    def check(self):
        """Lanes of different nets closer than 0.21 um where their spans overlap."""
        bad = []
        for i, (x, a, b, n) in enumerate(self.lanes):
            for x2, a2, b2, n2 in self.lanes[i + 1:]:
                if n != n2 and abs(x - x2) < DROP + 0.21 - 1e-6 and a < b2 + 0.21 and a2 < b + 0.21:
                    bad.append((n, x, a, b, n2, x2, a2, b2))
        return bad


class Mos:
    """A row device: nf fingers of wf x l um from x0, far edge at far, gate bar on the other side."""

    def __init__(self, cell, nmos, x0, far, bottom, nf, wf, l):
        self.cell, self.nmos, self.x0, self.far, self.bottom = cell, nmos, x0, far, bottom
        self.nf, self.wf, self.l = nf, wf, l
        self.x2 = x0 + nf * (l + PITCH) + 0.3
        y0 = far if bottom else far - wf
        params = {"w": "%gu" % round(nf * wf, 3), "l": "%gu" % l, "ng": str(nf)}
        place(cell, "nmosHV" if nmos else "pmosHV", params, x0, y0)
        self.activ = (y0, y0 + wf)

    def away(self, d1, d2):
        """y range between two distances past the Activ on the gate side."""
        if self.bottom:
            return self.activ[1] + d1, self.activ[1] + d2
        return self.activ[0] - d2, self.activ[0] - d1

    def strip(self, k):
        return self.x0 + 0.15 + k * (self.l + PITCH)

    def finger(self, k):
        return self.x0 + 0.34 + self.l / 2 + k * (self.l + PITCH)

    def gate(self, lane=None, riser=True):
        """Poly bar with a contact a finger, Metal1 across, out to a lane right of the device
        when the gate is short; return the lane of the gate riser."""
        y1, y2 = self.away(*BAR)
        rect(self.cell, GATPOLY, self.x0 + 0.34, y1, self.x2 - 0.34, y2)
        for k in range(self.nf):
            gate_contact(self.cell, self.finger(k), (y1 + y2) / 2)
        if lane is None:
            lane = snap(self.x2 + 0.66)
        rect(self.cell, M1, self.x0, y1, max(self.x2, lane + DROP / 2), y2)
        if not riser:                     # gate joined on its bar to a neighbour's
            return lane
        p1, p2 = self.away(*PAD)
        rect(self.cell, M1, lane - DROP / 2, min(y1, p1), lane + DROP / 2, max(y2, p2))
        via_stack(self.cell, lane - DROP / 2, p1, lane + DROP / 2, p2, M1, M3)
        self.gate_lane = lane
        self.gate_y = p1 if self.bottom else p2    # riser start, channel side
        return lane

    def pad(self, k):
        """Via stack Metal1 to Metal3 on strip k, mid-finger; return (x, y of its channel end)."""
        x = self.strip(k)
        mid = (self.activ[0] + self.activ[1]) / 2
        h = min(0.5, self.wf)
        via_stack(self.cell, x - DROP / 2, mid - h / 2, x + DROP / 2, mid + h / 2, M1, M3)
        return x, mid

    def tie(self, k, y):
        """Metal1 from strip k into the tap whose near edge is at y."""
        x = self.strip(k)
        edge = self.activ[0] if self.bottom else self.activ[1]
        y = y - 0.3 if y < edge else y + 0.3
        rect(self.cell, M1, x - 0.08, min(y, edge), x + 0.08, max(y, edge))


def tap_row(cell, name, x1, x2, y):
    """Horizontal tap PCell with Activ x1..x2, y..y+1, Metal1 over it."""
    place(cell, name, {"w": "1u", "l": "%gu" % round(x2 - x1, 3)}, x2, y, rot=90)
    rect(cell, M1, x1 + 0.08, y + 0.08, x2 - 0.08, y + 0.92)


def column_mos(cell, nmos, x, y, w, l):
    """Device turned upright: Activ x..x+w, y..y+l+0.68; strips at its lower and upper ends."""
    params = {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}
    place(cell, "nmosHV" if nmos else "pmosHV", params, x + w, y, rot=90)
    return (y + 0.15, y + l + 0.53)      # centres of the lower and upper strips


def column_gate(cell, x, y):
    """Gate contact left of an upright device whose poly starts 0.18 left of its Activ at x."""
    rect(cell, GATPOLY, x - 0.8, y - 0.15, x - 0.18, y + 0.15)
    gate_contact(cell, x - 0.65, y)
    return x - 0.65


def draw(layout):
    cell = layout.create_cell("ldo_bias")
    r = Routes(cell)
    pins = {}

    # ---- power straps and ties
    via_stack(cell, 0.0, 0.0, W, STRAP_VSS, M1, M5)
    tap_row(cell, "ptap1", 0.5, W - 0.5, 1.5)
    pins["vss"] = (M5, pin(cell, M5, 0.0, 0.0, W, STRAP_VSS, "vss"))
    rect(cell, TM1, 0.0, STRAP_VIN, W, H)
    pins["vin"] = (TM1, pin(cell, TM1, 0.0, STRAP_VIN, W, H, "vin"))

    # ---- N1: M1 and XMOP as A B B A, XMRM beside them, one gate bar on resistor_top
    m1 = Mos(cell, True, X_R, Y_N1, True, 4, 10.0, 4.0)
    mrm = Mos(cell, True, m1.x2 + 0.8, Y_N1, True, 1, 10.0, 2.0)
    lane_rt = m1.gate(lane=snap(m1.finger(1)))
    mrm.gate(lane=snap(mrm.finger(0)), riser=False)
    y1, y2 = m1.away(*BAR)
    rect(cell, M1, m1.x2, y1, mrm.x0, y2)
    r.to_track(lane_rt, m1.gate_y, "c0", "resistor_top")
    for k in (1, 3):
        m1.tie(k, STRAP_VSS - 0.2)
    mrm.tie(0, STRAP_VSS - 0.2)
    for k, net in ((0, "follower_gate"), (2, "ibias_p"), (4, "follower_gate")):
        x, y = m1.pad(k)
        r.to_track(x, y, "c0", net)
    x_reg, y_reg = mrm.pad(1)            # regulating: up to XMRV's source in L1

    # ---- L0: XMVD XMVN (supply_ref bar) and M2, gates down to C0; shared tap above
    tap_l0 = Y_L0 + TAP_GAP
    mvd = Mos(cell, True, X_R, Y_L0, False, 1, 2.0, 4.0)
    mvn = Mos(cell, True, 34.7, Y_L0, False, 1, 2.0, 4.0)
    m2 = Mos(cell, True, 44.0, Y_L0, False, 2, 10.0, 2.0)
    lane_sref = mvd.gate(lane=snap(mvd.finger(0)))
    mvn.gate(lane=snap(mvn.finger(0)), riser=False)
    y1, y2 = mvd.away(*BAR)
    rect(cell, M1, mvd.x2, y1, mvn.x0, y2)
    sx = mvd.strip(1)
    rect(cell, M1, sx - 0.08, y2, sx + 0.08, mvd.activ[0])      # diode: drain onto the bar
    r.to_track(lane_sref, mvd.gate_y, "c0", "supply_ref")
    mvd.tie(0, tap_l0)
    mvn.tie(0, tap_l0)
    x_sok_l0, y_sok_l0 = mvn.pad(1)
    m2.gate(lane=snap(m2.finger(0)))
    r.to_track(m2.gate_lane, m2.gate_y, "c0", "follower_gate")
    for k, net in ((0, "resistor_top"), (1, "mirror_gate"), (2, "resistor_top")):
        x, y = m2.pad(k)
        r.to_track(x, y, "c0", net)
    tap_row(cell, "ptap1", X_R, 53.2, tap_l0)

    # ---- L1 (NMOS, gates up) and L2 (PMOS, gates down) face CL; inverters share lanes
    tap_l2 = Y_L2 + TAP_GAP
    lower, upper = {}, {}
    slots = [  # x0, lower device (w, l, net d, net g), upper device (w, l, net d, net g, dx)
        (29.4, ("XMCS", 0.5, 0.5, "sense", "power_down"), ("XMRR", 0.5, 0.5, "fault", "enable", 0.0)),
        (31.8, ("XMI1N", 0.5, 0.5, "idle", "sense"), ("XMI1P", 2.0, 0.5, "idle", "sense", 0.0)),
        (34.2, ("XMI2N", 1.0, 0.5, "started", "idle"), ("XMI2P", 0.5, 1.0, "started", "idle", -0.5)),
        (36.6, ("XMRN", 1.0, 0.5, "ready", "fault"), ("XMRQ", 1.0, 0.5, "ready", "fault", 0.0)),
        (39.0, ("XMPIN", 0.5, 0.5, "power_down", "enable"), ("XMPIP", 1.0, 0.5, "power_down", "enable", 0.0)),
        (41.4, ("XMLI", 1.0, 0.5, "enable", "pd"), ("XMSE", 0.5, 0.5, "startup_source", "power_down", 0.0)),
        (47.7, ("XMCB", 0.5, 0.5, "follower_gate", "power_down"), None),
        (50.4, ("XMRV", 1.0, 0.5, "fault", "supply_ok"), ("XMRS", 0.5, 0.5, "fault", "started", 0.0)),
    ]
    for x0, low, up in slots:
        name, w, l, nd, ng = low
        dev = Mos(cell, True, x0, Y_L1, True, 1, w, l)
        dev.gate()
        lower[name] = dev
        if up:
            uname, uw, ul, und, ung, dx = up
            udev = Mos(cell, False, x0 + dx, Y_L2, False, 1, uw, ul)
            udev.gate()
            udev.tie(0, tap_l2)
            upper[uname] = udev
            for (lx, ly, ln), (ux, uy, un) in (
                    ((dev.pad(1)) + (nd,), (udev.pad(1)) + (und,)),
                    ((dev.gate_lane, dev.gate_y, ng), (udev.gate_lane, udev.gate_y, ung))):
                assert abs(lx - ux) < 1e-6, (name, uname, lx, ux)
                if ln == un:                 # inverter: one lane from gate to gate or drain to drain
                    r.lane(lx, ly, uy, ln)
                    r.land(lx, "cl", ln)
                else:
                    r.to_track(lx, ly, "cl", ln)
                    r.to_track(ux, uy, "cl", un)
        elif name == "XMCB":
            r.to_track(dev.gate_lane, dev.gate_y, "cl", ng)
        else:
            x, y = dev.pad(1)
            r.to_track(x, y, "cl", nd)
            if name != "XMRV":
                r.to_track(dev.gate_lane, dev.gate_y, "cl", ng)
        if name != "XMRV":
            dev.tie(0, tap_l0 + 1.0)
    mrv = lower["XMRV"]
    x, y = mrv.pad(0)                    # regulating: one lane from XMRM's drain
    assert abs(x - x_reg) < 1e-6, (x, x_reg)
    r.lane(x, y_reg, y, "regulating")
    r.lane(x_sok_l0, y_sok_l0, r.track_y("cl", "supply_ok") + DROP, "supply_ok")
    r.land(x_sok_l0, "cl", "supply_ok")

    # XMS: start-up device in L2, its drain on XMCB's lane, away from the mirror
    ms = Mos(cell, False, 44.2, Y_L2, False, 1, 1.2, 4.0)
    ms.gate(lane=46.4)
    r.to_track(ms.gate_lane, ms.gate_y, "cl", "started")
    x, y = ms.pad(0)
    r.to_track(x, y, "cl", "startup_source")
    x, y = ms.pad(1)
    mcb = lower["XMCB"]
    xl, yl = mcb.pad(1)
    assert abs(x - xl) < 1e-6, (x, xl)
    r.lane(x, yl, y, "follower_gate")
    r.land(x, "cl", "follower_gate")
    tap_row(cell, "ntap1", X_R, 53.4, tap_l2)
    rect(cell, PSD, X_R - 0.18, Y_L2 - 2.0 - BAR[1] - 0.22, upper["XMRS"].x2 + 0.18, Y_L2 + 0.4)
    rect(cell, NWELL, X_R - WELL, Y_L2 - 2.0 - WELL, W, tap_l2 + 2.3)   # nBuLay over the tap

    # through lanes from CL up past L2: fault, sense, enable to CT; idle to its MIM
    top_ct = {n: r.track_y("ct", n) for n in CT}
    for dev, term, net in ((upper["XMRR"], 1, "fault"), (upper["XMI1P"], "g", "sense"),
                           (upper["XMPIP"], "g", "enable")):
        x = dev.gate_lane if term == "g" else dev.strip(term)
        y = dev.activ[1] if term != "g" else dev.gate_y
        r.lane(x, y - 0.25, top_ct[net] + DROP, net)
        r.land(x, "ct", net)

    # MIMs XCF (fault), XCI (idle), XCE (enable): bottom plates on one vin sheet
    cap_y, stack_y = 54.5, 51.0
    caps = ((upper["XMRR"].strip(1), 2.0, "fault"), (upper["XMI2P"].gate_lane, 2.0, "idle"),
            (upper["XMPIP"].gate_lane, 5.0, "enable"))
    for x, size, net in caps:
        if net == "idle":
            r.lane(x, upper["XMI2P"].gate_y, stack_y + 2.0, net)
        via_stack(cell, x - DROP / 2, stack_y, x + DROP / 2, stack_y + 2.0, M3, M5)
        via_stack(cell, x - 1.0, stack_y, x + 1.0, stack_y + 2.0, M5, TM1)
        place(cell, "cmim", {"w": "%gu" % size, "l": "%gu" % size}, x - 1.0, cap_y)
        rect(cell, TM1, x - 0.82, stack_y, x + 0.82, cap_y + size - 0.18)   # TM1.a over the plate
        if size > 2.0:                   # plate's TM1 wider than the stack: fill the notch (TM1.b)
            rect(cell, TM1, x - 1.02, stack_y, x - 0.98 + size, cap_y)
    sheet = (caps[0][0] - 1.6, cap_y - 0.6, 45.5, cap_y + max(c[1] for c in caps) + 0.6)
    rect(cell, M5, *sheet)
    via_stack(cell, 43.5, tap_l2 + 0.08, 45.5, tap_l2 + 0.92, M1, M5)
    rect(cell, M5, 43.0, tap_l2 + 0.08, 45.5, sheet[3])

    # ---- well column on the right: XMVP and XMLP upright, ntap along the edge
    col_x = 56.0
    rect(cell, NWELL, 54.0, 6.3, W, H - 8.13)
    place(cell, "ntap1", {"w": "1u", "l": "124u"}, 58.3, 7.0)
    rect(cell, M1, 58.38, 7.08, 59.22, 130.92)
    lo, hi = column_mos(cell, False, col_x, 8.0, 0.3, 13.0)            # XMVP
    via_stack(cell, col_x, lo - 0.4, col_x + 0.3, lo + 0.1, M1, M3)
    r.to_track(col_x + 0.15, lo, "cl", "supply_ok")
    rect(cell, M1, col_x, hi - 0.08, 58.4, hi + 0.08)
    gx = column_gate(cell, col_x, 9.0)
    via_stack(cell, gx - 0.15, 8.9, gx + 0.15, 9.4, M1, M3)
    r.to_track(gx, 9.4, "cl", "idle")
    lo, hi = column_mos(cell, False, col_x, 52.0, 0.3, 50.0)           # XMLP
    via_stack(cell, col_x, lo - 0.4, col_x + 0.3, lo + 0.1, M1, M3)
    r.to_track(col_x + 0.15, lo - 0.4, "cl", "enable")
    rect(cell, M1, col_x, hi - 0.08, 58.4, hi + 0.08)
    gx = column_gate(cell, col_x, 101.0)
    rect(cell, M1, X_PD - 0.15, 100.85, gx + 0.15, 101.15)
    via_stack(cell, X_PD - 0.15, 100.75, X_PD + 0.15, 101.25, M1, M3)
    r.to_track(X_PD, H, "cl", "pd")
    pins["pd"] = (M3, pin(cell, M3, X_PD - 0.5, H - 1.0, X_PD + 0.5, H, "pd"))
    rect(cell, M3, X_PD - 0.5, H - 1.0, X_PD + 0.5, H)
    rect(cell, M1, 53.0, tap_l2 + 0.08, 58.4, tap_l2 + 0.92)           # L2's tap onto the column

    # ---- PA: XMRP, mirror (M3 M4 XMON XMDC in one gate), XMVQ, XMPH, XMCP; ntap above
    tap_pa = Y_PA + TAP_GAP
    mrp = Mos(cell, False, 1.0, Y_PA, False, 1, 2.0, 4.0)
    mir = Mos(cell, False, 6.48, Y_PA, False, 8, 10.0, 4.0)
    mvq = Mos(cell, False, mir.x2 + 0.8, Y_PA, False, 1, 4.0, 4.0)
    mph = Mos(cell, False, mvq.x2 + 0.8, Y_PA, False, 1, 2.0, 0.5)
    mcp = Mos(cell, False, 50.5, Y_PA, False, 1, 0.5, 0.5)
    for dev in (mrp, mir, mvq):
        dev.gate(lane=snap(dev.finger(0)))
        r.to_track(dev.gate_lane, dev.gate_y, "ct", "mirror_gate")
    for dev in (mrp, mvq, mph, mcp):
        dev.tie(0, tap_pa)
    for k in (1, 3, 5, 7):
        mir.tie(k, tap_pa)
    for dev, k, net in ((mrp, 1, "fault"), (mvq, 1, "supply_ref"), (mcp, 1, "mirror_gate"),
                        (mir, 0, "mirror_gate"), (mir, 4, "follower_gate"), (mir, 6, "sense"),
                        (mir, 8, "mirror_gate")):
        x, y = dev.pad(k)
        r.to_track(x, y, "ct", net)
    x, y = mir.pad(2)                                   # ibias_n: down to its Metal4 pin line
    r.lane(x, y, PIN_Y["ibias_n"], "ibias_n")
    via_stack(cell, x - DROP / 2, PIN_Y["ibias_n"], x + DROP / 2, PIN_Y["ibias_n"] + DROP, M3, M4)
    rect(cell, M4, x - DROP / 2, PIN_Y["ibias_n"], W, PIN_Y["ibias_n"] + DROP)
    mph.gate()
    r.lane(mph.gate_lane, r.track_y("cl", "supply_ok"), mph.gate_y, "supply_ok")     # down to CL
    r.land(mph.gate_lane, "cl", "supply_ok")
    x, y = mph.pad(1)                                   # ibias_p: down to its Metal4 pin line
    r.lane(x, y, PIN_Y["ibias_p"], "ibias_p")
    via_stack(cell, x - DROP / 2, PIN_Y["ibias_p"], x + DROP / 2, PIN_Y["ibias_p"] + DROP, M3, M4)
    rect(cell, M4, x - DROP / 2, PIN_Y["ibias_p"], W, PIN_Y["ibias_p"] + DROP)
    mcp.gate()
    r.to_track(mcp.gate_lane, mcp.gate_y, "ct", "enable")
    tap_row(cell, "ntap1", 1.0, 57.9, tap_pa)
    rect(cell, M1, 57.8, tap_pa + 0.08, 58.4, tap_pa + 0.92)
    rect(cell, PSD, mrp.x0 - 0.18, Y_PA - 10.0 - BAR[1] - 0.22, mcp.x2 + 0.18, Y_PA + 0.4)
    rect(cell, NWELL, 0.3, Y_PA - 10.0 - WELL, W, tap_pa + 1.0 + WELL)

    # vin: via stacks from the strap onto the top tap row, clear of the pd line
    for x1, x2 in ((1.0, 53.2), (55.5, 59.2)):
        via_stack(cell, x1, tap_pa + 0.08, x2, tap_pa + 0.92, M1, M3)
        via_stack(cell, x1, tap_pa + 0.08, x2, STRAP_VIN + 3.6, M3, M5)
        via_stack(cell, x1, STRAP_VIN + 0.2, x2, STRAP_VIN + 3.6, M5, TM1)

    # ---- express lanes in the column
    for net in ("mirror_gate", "supply_ref", "follower_gate"):
        x = EXPRESS[net]
        r.lane(x, r.track_y("c0", net), r.track_y("ct", net) + DROP, net)
        r.land(x, "c0", net)
        r.land(x, "ct", net)
    r.land(EXPRESS["follower_gate"], "cl", "follower_gate")
    x = EXPRESS["ibias_p"]
    r.lane(x, r.track_y("c0", "ibias_p"), PIN_Y["ibias_p"] + DROP, "ibias_p")
    r.land(x, "c0", "ibias_p")
    via_stack(cell, x - DROP / 2, PIN_Y["ibias_p"], x + DROP / 2, PIN_Y["ibias_p"] + DROP, M3, M4)
    x = EXPRESS["ready"]
    r.lane(x, r.track_y("cl", "ready"), PIN_Y["ready"] + DROP, "ready")
    r.land(x, "cl", "ready")
    via_stack(cell, x - DROP / 2, PIN_Y["ready"], x + DROP / 2, PIN_Y["ready"] + DROP, M3, M4)
    rect(cell, M4, W - 2.0, PIN_Y["ready"], W, PIN_Y["ready"] + DROP)
    for net, y in PIN_Y.items():
        pins[net] = (M4, pin(cell, M4, W - 2.0, y, W, y + DROP, net))

    # ---- left: XMDF upright along the edge, the rppd serpentine, XCC under it
    mdf_x = 0.6
    lo, hi = column_mos(cell, True, mdf_x, 4.8, 0.3, 100.0)            # XMDF
    rect(cell, M1, mdf_x, STRAP_VSS - 0.2, mdf_x + 0.3, lo + 0.08)
    via_stack(cell, mdf_x, hi - 0.1, mdf_x + 0.3, hi + 0.4, M1, M3)
    r.to_track(mdf_x + 0.15, hi + 0.4, "ct", "sense")
    rect(cell, GATPOLY, mdf_x + 0.3, 104.45, 1.6, 104.75)
    gate_contact(cell, 1.45, 104.6)
    via_stack(cell, 1.3, 104.45, 1.6, 104.95, M1, M3)
    r.lane(1.45, 104.95, tap_pa + 0.92, "vin")        # gate up onto the top tap row's Metal3
    place(cell, "ptap1", {"w": "1u", "l": "10u"}, 1.8, 88.0)           # tie for XMDF's upper end
    via_stack(cell, 1.88, 92.3, 2.72, 92.8, M1, M2)

    res_y = 28.0
    xs = [3.6 + 1.4 * i for i in range(18)]
    for x in xs:
        place(cell, "rppd", {"w": "0.5u", "l": "73u", "b": "0"}, x, res_y)
    bot, top = (res_y - 0.43, res_y - 0.13), (res_y + 73.13, res_y + 73.43)
    for k in range(1, 16):              # segment k to k+1: tops after odd k, bottoms after even k
        y = top if k % 2 else bot
        rect(cell, M1, xs[k] + 0.02, y[0], xs[k + 1] + 0.48, y[1])
    x = xs[1] + 0.25                    # resistor_top: segment 1's lower head down to C0
    via_stack(cell, x - 0.15, bot[1] - 0.5, x + 0.15, bot[1], M1, M3)
    r.to_track(x, bot[1] - 0.5, "c0", "resistor_top")
    for i in (0, 16, 17):               # vss: segment 16's lower end, both ends of the dummies
        rect(cell, M1, xs[i] + 0.02, STRAP_VSS - 0.2, xs[i] + 0.48, bot[1])
    for i in (0, 17):
        x = xs[i] + 0.25
        via_stack(cell, x - 0.15, top[0], x + 0.15, top[0] + 0.5, M1, M3)
        via_stack(cell, x - 0.15, bot[1] - 0.5, x + 0.15, bot[1], M1, M3)
        r.lane(x, bot[1] - 0.5, top[0] + 0.5, "vss")
    rect(cell, M2, 1.88, 92.3, xs[0] + 0.4, 92.8)
    via_stack(cell, xs[0] + 0.1, 92.3, xs[0] + 0.4, 92.8, M2, M3)

    # XCS (sense) above the small MIMs: bottom plate on the right dummy's vss lane, top plate
    # down to the sense lane under it
    x_vss, x_sense = xs[17] + 0.25, upper["XMI1P"].gate_lane
    cs_y = 70.0
    place(cell, "cmim", {"w": "8u", "l": "8u"}, x_vss - 0.25, cs_y)
    via_stack(cell, x_vss - DROP / 2, cs_y + 2.0, x_vss + DROP / 2, cs_y + 6.0, M3, M5)
    via_stack(cell, x_sense - DROP / 2, cs_y - 3.5, x_sense + DROP / 2, cs_y - 1.5, M3, M5)
    via_stack(cell, x_sense - 1.0, cs_y - 3.5, x_sense + 1.0, cs_y - 1.5, M5, TM1)
    rect(cell, TM1, x_sense - 0.82, cs_y - 3.5, x_sense + 0.82, cs_y + 7.82)

    cc = (4.0, 5.4)                     # XCC: Metal5 plate onto the vss strap, top plate to C0
    place(cell, "cmim", {"w": "18u", "l": "18u"}, *cc)
    rect(cell, M5, cc[0] - 0.6, 0.0, cc[0] + 18.6, cc[1])
    sx = 24.6
    via_stack(cell, sx - DROP / 2, 16.0, sx + DROP / 2, 18.0, M3, M5)
    via_stack(cell, sx - 1.0, 16.0, sx + 1.0, 18.0, M5, TM1)
    rect(cell, TM1, cc[0] + 17.0, 16.0, sx + 1.0, 18.0)
    r.land(sx, "c0", "follower_gate")

    # vss for the L0/L1 tap row
    rect(cell, M1, 53.0, tap_l0 + 0.08, 53.9, tap_l0 + 0.92)
    via_stack(cell, 53.6, tap_l0 + 0.08, 53.9, tap_l0 + 0.92, M1, M3)
    r.lane(53.75, STRAP_VSS - 0.5, tap_l0 + 0.92, "vss")

    # thick oxide over every device
    rect(cell, THICKGATEOX, 0.1, STRAP_VSS + 0.3, W - 0.1, tap_pa + 1.0 + WELL)

    r.tracks()
    return cell, pins, r


if __name__ == "__main__":
    layout = new_layout()
    cell, pins, routes = draw(layout)
    for bad in routes.check():
        print("lane conflict:", bad)
    write(layout, cell, "build/gds/ldo_bias.gds")
    box = cell.dbbox()
    print("wrote build/gds/ldo_bias.gds, %.2f x %.2f um" % (box.width(), box.height()))
