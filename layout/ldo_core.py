# Core: OTA, pass device, Miller network and divider, wired

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

import ldo_divider  # noqa: E402
import ldo_miller  # noqa: E402
import ldo_ota  # noqa: E402
import ldo_pass  # noqa: E402
from kit import M2, M3, M4, TM1, rect, via_stack, pin, new_layout, write  # noqa: E402

COLUMN = 12.6             # routing column between the OTA and the pass device
GAP = 3.0                 # space between blocks
LINE = 1.0                # signal line width in the column
POWER = 4.0               # vin strap on TopMetal1 and vout strap, for 1 mA
STUB = 2.0                # port stubs past the OTA's left edge

# column tracks, Metal3 vertical, left to right
X_FB = 2.0                # fb from the divider up to inp
X_GATE = 5.0              # gate down to the Miller network
X_VSS = 8.0               # vss down to the Miller network
X_REP = 8.0               # replica, above the gate line
X_OUT = 10.6              # OTA's vout pin down to the pass device's vout bar

SPINE = (-5.0, -4.0)      # vss spine on Metal4 under the OTA
OTA_VSS_DROP = (100.0, 104.0)   # vss stub from the OTA's bottom bar
OTA_VIN = (150.0, 178.0)  # vin via stack on the OTA's top bar, clear of its Metal4 and Metal5


def box(pins, net):
    """A pin's box in um, as (x1, y1, x2, y2)."""
    b = pins[net][1]
    return b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001


def moved(pins, dx, dy):
    """Pin boxes of a block placed at (dx, dy)."""
    shift = db.Trans(int(round(dx * 1000)), int(round(dy * 1000)))
    return {net: (layer, b.transformed(shift)) for net, (layer, b) in pins.items()}


def placed(core, cell, x, y):
    core.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(round(x * 1000)), int(round(y * 1000)))))


def middle(b):
    return (b[1] + b[3]) / 2


def draw(layout):
    core = layout.create_cell("ldo_core")

    # blocks
    ota, ota_pins = ldo_ota.draw(layout)
    pas, pass_pins = ldo_pass.draw(layout)
    miller, miller_pins = ldo_miller.draw(layout)
    divider, divider_pins = ldo_divider.draw(layout)
    ota_box, pass_box = ota.dbbox(), pas.dbbox()
    miller_box, divider_box = miller.dbbox(), divider.dbbox()

    # OTA at the origin, pass device right of the column with its gate on the OTA's out
    left = ota_box.right + COLUMN
    pass_x = left - pass_box.left
    pass_y = middle(box(ota_pins, "out")) - middle(box(pass_pins, "gate"))
    miller_x = left - miller_box.left
    miller_y = pass_y + pass_box.bottom - GAP - miller_box.top
    divider_x = ota_box.right - divider_box.right
    divider_y = ota_box.bottom - GAP - divider_box.top
    placed(core, ota, 0.0, 0.0)
    placed(core, pas, pass_x, pass_y)
    placed(core, miller, miller_x, miller_y)
    placed(core, divider, divider_x, divider_y)
    ota_at = moved(ota_pins, 0.0, 0.0)
    pass_at = moved(pass_pins, pass_x, pass_y)
    miller_at = moved(miller_pins, miller_x, miller_y)
    divider_at = moved(divider_pins, divider_x, divider_y)
    edge = ota_box.right
    column = lambda offset: (edge + offset - LINE / 2, edge + offset + LINE / 2)  # noqa: E731

    # gate: OTA out to the pass gate on Metal4, down the column to the Miller network
    out, gate = box(ota_at, "out"), box(pass_at, "gate")
    rect(core, M4, out[0], out[1], gate[2], out[3])
    via_stack(core, *gate, M2, M4)
    gx = column(X_GATE)
    cc_gate = box(miller_at, "gate")
    gy = middle(cc_gate)
    via_stack(core, gx[0], out[1] - 0.35, gx[1], out[3] + 0.35, M3, M4)
    rect(core, M3, gx[0], gy - LINE / 2, gx[1], out[3] + 0.35)
    via_stack(core, gx[0], gy - LINE / 2, gx[1], gy + LINE / 2, M3, M4)
    rect(core, M4, gx[0], gy - LINE / 2, cc_gate[2], gy + LINE / 2)
    via_stack(core, *cc_gate, M2, M4)
    pin(core, M3, gx[0], gy + 2.0, gx[1], gy + 3.0, "gate")

    # replica: OTA replica pin to the pass device's replica, down the column
    rep_out, rep_in = box(ota_at, "replica"), box(pass_at, "replica")
    rx = column(X_REP)
    rect(core, M4, rep_out[0], rep_out[1], rx[1], rep_out[3])
    via_stack(core, rx[0], rep_out[1] - 0.35, rx[1], rep_out[3] + 0.35, M3, M4)
    rect(core, M3, rx[0], rep_in[1], rx[1], rep_out[3] + 0.35)
    rect(core, M3, rx[0], rep_in[1], rep_in[2], rep_in[3])

    # vout: OTA pin to the pass device's vout bar, Miller network's vout up its right side
    out_pin, bar = box(ota_at, "vout"), box(pass_at, "vout")
    ox = column(X_OUT)
    rect(core, M4, out_pin[0], out_pin[1], ox[1], out_pin[3])
    via_stack(core, ox[0], out_pin[1] - 0.35, ox[1], out_pin[3] + 0.35, M3, M4)
    rect(core, M3, ox[0], bar[1], ox[1], out_pin[3] + 0.35)
    rect(core, M3, ox[0], bar[1], bar[0] + 1.0, bar[3])
    cc_out = box(miller_at, "vout")
    strap = (cc_out[0], cc_out[1], cc_out[0] + POWER, bar[3])
    rect(core, M3, *strap)
    rect(core, M4, bar[2] - POWER, bar[1], strap[2], bar[3])
    via_stack(core, bar[2] - POWER, bar[1], bar[2], bar[3], M3, M4)
    via_stack(core, strap[0], bar[1], strap[2], bar[3], M3, M4)
    pin(core, M4, strap[0], bar[1], strap[2], bar[3], "vout")

    # fb: divider's fb up the column to the OTA's inp
    inp, fb = box(ota_at, "inp"), box(divider_at, "fb")
    fx = column(X_FB)
    rect(core, M4, inp[0], inp[1], fx[1], inp[3])
    via_stack(core, fx[0], inp[1] - 0.35, fx[1], inp[3] + 0.35, M3, M4)
    rect(core, M3, fx[0], fb[1], fx[1], inp[3] + 0.35)
    via_stack(core, *fb, M2, M3)
    rect(core, M3, fb[0], fb[1], fx[1], fb[3])
    pin(core, M3, fx[0], middle(fb) + 6.0, fx[1], middle(fb) + 7.0, "fb")

    # sense: the divider's top, labelled at its pin
    sense = box(divider_at, "sense")
    rect(core, M2, sense[0], sense[1], sense[2] + 1.0, sense[3])
    pin(core, M2, sense[2], sense[1], sense[2] + 1.0, sense[3], "sense")

    # bias, reference and ready: stubs left of the OTA
    for net, port in (("ibias_n", "ibias_n"), ("ibias_p", "ibias_p"), ("ibias_b", "ibias_b"),
                      ("ready", "ready"), ("inn", "vref")):
        b = box(ota_at, net)
        rect(core, M4, b[0] - STUB, b[1], b[2], b[3])
        pin(core, M4, b[0] - STUB, b[1], b[0] - STUB + 1.0, b[3], port)

    # vss: spine under the OTA to the divider, the Miller network and the pass device's ring
    ota_vss = box(ota_at, "vss")
    rect(core, M4, OTA_VSS_DROP[0], SPINE[0], pass_x + pass_box.right, SPINE[1])
    rect(core, M3, OTA_VSS_DROP[0], SPINE[0], OTA_VSS_DROP[1], ota_vss[3])
    via_stack(core, OTA_VSS_DROP[0], SPINE[0], OTA_VSS_DROP[1], SPINE[1], M3, M4)
    div_vss = box(divider_at, "vss")
    dx = (div_vss[0] - 3.0, div_vss[0] - 2.0)
    via_stack(core, dx[0], SPINE[0], dx[1], SPINE[1], M3, M4)
    rect(core, M3, dx[0], div_vss[1], dx[1], SPINE[1])
    rect(core, M3, dx[0], div_vss[1], div_vss[2], div_vss[3])
    via_stack(core, *div_vss, M2, M3)
    cc_vss = box(miller_at, "vss")
    vx = column(X_VSS)
    via_stack(core, vx[0], SPINE[0], vx[1], SPINE[1], M3, M4)
    rect(core, M3, vx[0], cc_vss[1], vx[1], SPINE[1])
    rect(core, M3, vx[0], cc_vss[1], cc_vss[2], cc_vss[3])
    via_stack(core, *cc_vss, M2, M3)
    ring = box(pass_at, "vss")
    via_stack(core, *ring, M2, M3)
    rect(core, M3, ring[0], SPINE[0], ring[2], ring[3])
    via_stack(core, ring[0], SPINE[0], ring[2], SPINE[1], M3, M4)
    pin(core, M4, OTA_VSS_DROP[0], SPINE[0], OTA_VSS_DROP[1], SPINE[1], "vss")

    # vin: TopMetal1 from the OTA's top bar to the pass device's top bar
    ota_vin, pass_vin = box(ota_at, "vin"), box(pass_at, "vin")
    pass_bar = (pass_vin[0] + 3.0, pass_vin[3] - 4.2, pass_vin[2] - 3.0, pass_vin[3] - 0.2)
    via_stack(core, OTA_VIN[0], ota_vin[3] - 1.9, OTA_VIN[1], ota_vin[3] - 0.05, M3, TM1)
    via_stack(core, *pass_bar, M3, TM1)
    strap_x = (middle((0, pass_bar[0], 0, pass_bar[2])) - POWER, middle((0, pass_bar[0], 0, pass_bar[2])) + POWER)
    rect(core, TM1, OTA_VIN[0], ota_vin[3] - POWER, strap_x[1], ota_vin[3])
    rect(core, TM1, strap_x[0], pass_bar[1], strap_x[1], ota_vin[3])
    pin(core, TM1, OTA_VIN[0], ota_vin[3] - POWER, OTA_VIN[0] + 4.0, ota_vin[3], "vin")
    return core


if __name__ == "__main__":
    layout = new_layout()
    core = draw(layout)
    path = "build/gds/ldo_core.gds"
    write(layout, core, path)
    print("wrote %s, %.1f x %.1f um" % (path, core.dbbox().width(), core.dbbox().height()))
