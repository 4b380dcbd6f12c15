# Miller network: four cap_cmim units of Cc and the rppd nulling resistor Rz

from kit import M1, M2, M3, M5, TM1, place, rect, via_stack, pin, new_layout, write

CAP = 41.0                # cap_cmim unit, 41 x 41 um
CAP_PITCH = CAP + 1.2     # Metal5 plates (0.6 um around the MIM) abut
SPAN = CAP_PITCH + CAP    # 2 x 2 array of MIM
RX, RY = -9.0, 34.0       # Rz body, left of the array near its middle
RL = 15.0                 # Rz length
STACK = 2.0               # zero's via stack: TopMetal1 wider than 1.64 um
LEFT = -13.0              # block's left edge, past the substrate tie
OUT_W = 3.0               # vout stack past the Metal5 plate
RIGHT = SPAN + 0.8 + OUT_W    # block's right edge


def draw(layout):
    cell = layout.create_cell("ldo_miller")
    pins = {}

    # Cc: four units
    for i in range(2):
        for j in range(2):
            place(cell, "cmim", {"w": "41u", "l": "41u"}, i * CAP_PITCH, j * CAP_PITCH)
    rect(cell, M5, -0.6, -0.6, SPAN + 0.6, SPAN + 0.6)

    # Rz: gate end down
    place(cell, "rppd", {"w": "1u", "l": "15u", "b": "0"}, RX, RY)

    # zero: top plates to Rz
    rect(cell, TM1, 0.34, 0.34, SPAN - 0.34, SPAN - 0.34)
    zy = RY + RL + 1.0
    via_stack(cell, RX - 0.5, zy, RX - 0.5 + STACK, zy + STACK, M1, TM1)
    rect(cell, TM1, RX - 0.5, zy, 1.0, zy + STACK)
    rect(cell, M1, RX + 0.02, RY + RL + 0.13, RX + 0.98, zy + 0.5)

    # gate: Rz out left
    gy = RY - 2.0
    rect(cell, M1, RX + 0.02, gy + 0.5, RX + 0.98, RY - 0.13)
    via_stack(cell, RX, gy, RX + 1.0, gy + 1.0, M1, M2)
    rect(cell, M2, LEFT, gy, RX + 1.0, gy + 1.0)
    pins["gate"] = (M2, pin(cell, M2, LEFT, gy, LEFT + 1.0, gy + 1.0, "gate"))

    # vss: substrate tie beside Rz
    tx, ty = RX - 3.0, RY + 2.0
    place(cell, "ptap1", {"w": "1u", "l": "5u"}, tx, ty)
    via_stack(cell, tx + 0.08, ty + 0.16, tx + 0.92, ty + 4.84, M1, M2)
    rect(cell, M2, LEFT, ty + 1.5, tx + 0.92, ty + 3.5)
    pins["vss"] = (M2, pin(cell, M2, LEFT, ty + 1.5, LEFT + 1.0, ty + 3.5, "vss"))

    # vout: bottom plates out right
    rect(cell, M5, SPAN, -0.6, RIGHT, OUT_W - 0.6)
    via_stack(cell, RIGHT - OUT_W, -0.6, RIGHT, OUT_W - 0.6, M3, M5)
    pins["vout"] = (M3, pin(cell, M3, RIGHT - 1.0, -0.6, RIGHT, OUT_W - 0.6, "vout"))
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    cell, _ = draw(layout)
    write(layout, cell, "build/gds/ldo_miller.gds")
