# Pass device: 240 fingers of sg13_hv_pmos in five rows, with a one-finger replica

from kit import (ring, M1, M2, M3, M4, GATPOLY, PSD, NWELL, THICKGATEOX,
                 place, rect, gate_contact, via_stack, pin, new_layout, write)

ROWS = 5                  # 240 fingers as 5 rows of two halves of 24
NG = 24                   # fingers per half row
FINGER = "60u"            # 24 fingers of 2.5 um
PITCH_F = 0.88            # PCell finger pitch: 0.5 um gate, 0.38 um contact
HALF = NG * PITCH_F + 0.30    # width of one half's Activ
GAP = 2.18                # replica's Activ 1.18 um with 0.5 um each side
ROW = 3.5                 # row pitch: 2.5 um finger, gate bar, poly space
RIGHT = HALF + GAP        # left edge of the right half
WIDTH = RIGHT + HALF      # array width
MID = 2                   # middle row, holds the replica
REP_X = HALF + 0.5        # replica's Activ
OUT_Y = (0.0, 1.1)        # vout strap in a row, on Metal2
IN_Y = (1.4, 2.5)         # vin strap in a row, on Metal2
BAR_Y = (2.68, 2.98)      # gate bar: poly and Metal1 above the Activ
COLS = 8                  # Metal3 columns a half, alternately vin and vout
COL_W, COL_S = 2.0, 0.6   # Metal3 columns: 2 um wide, wide-metal space kept
PAD = 0.145               # half of the 0.29 um Metal1 pad under a Via1
POLY = (0.34, 0.59)       # first gate's left edge and centre in the PCell
COLLECT = (-2.0, -1.0)    # gate collector on Metal2, left of the array
TOP = (ROWS - 1) * ROW + BAR_Y[1]   # top of the last gate bar
TAP = 1.0                 # ntap1 and ptap1 width (NBL.a)
WELL = 0.7                # NWell and thick oxide around the ntap ring (NW.e1)


def strip_x(x0, k):
    """Centre of source/drain strip k of a PCell at x0."""
    return x0 + 0.15 + k * PITCH_F



def draw(layout):
    cell = layout.create_cell("ldo_pass")
    pins = {}

    # fingers and centre replica
    for r in range(ROWS):
        y0 = r * ROW
        for x0 in (0.0, RIGHT):
            place(cell, "pmosHV", {"w": FINGER, "l": "0.5u", "ng": str(NG)}, x0, y0)
        if r == MID:
            place(cell, "pmosHV", {"w": "2.5u", "l": "0.5u", "ng": "1"}, REP_X, y0)
    rect(cell, PSD, -0.18, -0.4, WIDTH + 0.18, TOP + 0.2)

    # gate: poly bar, Metal1 strap
    for r in range(ROWS):
        y0 = r * ROW
        rect(cell, GATPOLY, POLY[0], y0 + BAR_Y[0], WIDTH - POLY[0], y0 + BAR_Y[1])
        gates = [x0 + POLY[1] + k * PITCH_F for x0 in (0.0, RIGHT) for k in range(NG)]
        if r == MID:
            gates.append(REP_X + POLY[1])
        for x in gates:
            gate_contact(cell, x, y0 + sum(BAR_Y) / 2)
        rect(cell, M1, COLLECT[0], y0 + BAR_Y[0], WIDTH - POLY[0], y0 + BAR_Y[1])
        via_stack(cell, COLLECT[0], y0 + BAR_Y[0], COLLECT[1], y0 + BAR_Y[1], M1, M2)
    rect(cell, M2, COLLECT[0], BAR_Y[0], COLLECT[1], TOP)

    # vin: even strips
    for r in range(ROWS):
        y0 = r * ROW
        for x0 in (0.0, RIGHT):
            for k in range(0, NG + 1, 2):
                x = strip_x(x0, k)
                via_stack(cell, x - PAD, y0 + IN_Y[0], x + PAD, y0 + IN_Y[1], M1, M2)
        if r == MID:
            x = strip_x(REP_X, 0)
            via_stack(cell, x - PAD, y0 + IN_Y[0], x + PAD, y0 + IN_Y[1], M1, M2)
        rect(cell, M2, 0.0, y0 + IN_Y[0], WIDTH, y0 + IN_Y[1])

    # vout: odd strips
    for r in range(ROWS):
        y0 = r * ROW
        for x0 in (0.0, RIGHT):
            for k in range(1, NG, 2):
                x = strip_x(x0, k)
                via_stack(cell, x - PAD, y0 + OUT_Y[0], x + PAD, y0 + OUT_Y[1], M1, M2)
            rect(cell, M2, x0, y0 + OUT_Y[0], x0 + HALF, y0 + OUT_Y[1])

    # vin: ntap ring, NWell
    nx1, ny1, nx2, ny2 = COLLECT[0] - 0.6 - TAP, -1.4 - TAP, WIDTH + 1.0 + TAP, TOP + 1.2 + TAP
    ring(cell, "ntap1", nx1, ny1, nx2, ny2)
    rect(cell, NWELL, nx1 - WELL, ny1 - WELL, nx2 + WELL, ny2 + WELL)
    rect(cell, THICKGATEOX, nx1 - WELL, ny1 - WELL, nx2 + WELL, ny2 + WELL)

    # vss: ptap ring
    d = WELL + 1.0 + TAP
    px1, py1, px2, py2 = nx1 - d, ny1 - d, nx2 + d, ny2 + d
    ring(cell, "ptap1", px1, py1, px2, py2)

    # vin and vout columns
    col_top = (ROWS - 1) * ROW + IN_Y[1]          # top of the vout columns
    bar_in = (col_top + COL_S, py2)               # vin bar, over the top ntap row
    bar_out = (py1, -COL_S)                       # vout bar, below the vin columns
    for x0 in (0.0, RIGHT):
        for c in range(COLS):
            x = x0 + (HALF - COLS * COL_W - (COLS - 1) * COL_S) / 2 + c * (COL_W + COL_S)
            strap = IN_Y if c % 2 == 0 else OUT_Y
            if c % 2 == 0:
                rect(cell, M3, x, 0.0, x + COL_W, bar_in[0])
            else:
                rect(cell, M3, x, bar_out[1], x + COL_W, col_top)
            for r in range(ROWS):
                y0 = r * ROW
                via_stack(cell, x, y0 + strap[0], x + COL_W, y0 + strap[1], M2, M3)

    # vin: top bar
    rect(cell, M3, 0.0, bar_in[0], WIDTH, bar_in[1])
    via_stack(cell, 0.0, ny2 - TAP + 0.08, WIDTH, ny2 - 0.08, M1, M3)
    pins["vin"] = (M3, pin(cell, M3, 0.0, py2 - 1.0, WIDTH, py2, "vin"))

    # vout: bottom bar
    rect(cell, M3, 0.0, bar_out[0], WIDTH, bar_out[1])
    pins["vout"] = (M3, pin(cell, M3, 0.0, py1, WIDTH, py1 + 1.0, "vout"))

    # gate: out left
    gy = MID * ROW + sum(BAR_Y) / 2
    rect(cell, M2, px1, gy - 0.5, COLLECT[1], gy + 0.5)
    pins["gate"] = (M2, pin(cell, M2, px1, gy - 0.5, px1 + 1.0, gy + 0.5, "gate"))

    # replica: out left on Metal4
    x, y0 = strip_x(REP_X, 1), MID * ROW
    via_stack(cell, x - PAD, y0 + OUT_Y[0], x + PAD, y0 + OUT_Y[1], M1, M4)
    ry = y0 + sum(OUT_Y) / 2
    rect(cell, M4, px1, ry - 0.25, x + PAD, ry + 0.25)
    via_stack(cell, px1, ry - 0.5, px1 + 1.5, ry + 0.5, M3, M4)
    pins["replica"] = (M3, pin(cell, M3, px1, ry - 0.5, px1 + 1.0, ry + 0.5, "replica"))

    # vss: pad on the ring's right side, clear of the vout bar and the gate pins
    vss = (px2 - TAP + 0.08, 5.0, px2 - 0.08, 10.0)
    via_stack(cell, *vss, M1, M2)
    pins["vss"] = (M2, pin(cell, M2, *vss, "vss"))
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    cell, _ = draw(layout)
    write(layout, cell, "build/gds/ldo_pass.gds")
