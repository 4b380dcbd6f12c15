# Output capacitor array: 25 cap_cmim units of 52 x 52 um in 9 x 3 places

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from kit import M5, TM1, place, rect, via_stack, pin, new_layout, write  # noqa: E402

CAP = 52.0                # cap_cmim unit, 52 x 52 um (MIM.g: 75 x 75 at most)
COLS, ROWS = 9, 3         # places under the full width of the macro
COL_PITCH = 58.0          # 6 um between units spreads the array over 520 um
ROW_PITCH = CAP + 1.2     # Metal5 plates (0.6 um around the MIM) abut
FREE = {(0, 1), (COLS - 1, 1)}   # middle row's ends: both straps keep a unit at every place along them
WIDTH = 520.0             # top row of the macro: bias, boost and the core
X0 = (WIDTH - (COLS - 1) * COL_PITCH - CAP) / 2   # first unit's left edge, array centred
STRAP = 10.0              # vss and vout straps on TopMetal1, 10 um for the macro's 1 mA rails
Y0 = STRAP + 2.0          # first row: 2 um to the vss strap (TM1.b 1.64, MIM.e 0.6)
TOP = Y0 + (ROWS - 1) * ROW_PITCH + CAP    # top edge of the last row's MIM
HEIGHT = TOP + 0.6 + STRAP   # vout strap above the last row, 0.6 um clear of its MIM (MIM.e)
PLATE = 0.17              # TopMetal1 top plate inset in the MIM, as the PCell draws it
ENC = 0.6                 # Metal5 around the MIM (MIM.c)


def unit_box(col, row):
    """MIM of one place, as (x1, y1, x2, y2) in um."""
    x, y = X0 + col * COL_PITCH, Y0 + row * ROW_PITCH
    return x, y, x + CAP, y + CAP


def draw(layout):
    cell = layout.create_cell("ldo_cout")
    pins = {}
    left, right = X0, X0 + (COLS - 1) * COL_PITCH + CAP

    # units: top plate TopMetal1, bottom plate Metal5
    for col in range(COLS):
        for row in range(ROWS):
            if (col, row) not in FREE:
                x1, y1, _, _ = unit_box(col, row)
                place(cell, "cmim", {"w": "52u", "l": "52u"}, x1, y1)

    # vss: bottom plates joined in one Metal5 sheet, down to the strap
    rect(cell, M5, left - ENC, 0.0, right + ENC, TOP + ENC)
    # vout: top plates joined in one TopMetal1 sheet, up to the strap
    rect(cell, TM1, left + PLATE, Y0 + PLATE, right - PLATE, HEIGHT)

    # free places: no sheet over them, edges kept on the neighbours' plates
    for col, row in FREE:
        inner = col + (1 if col == 0 else -1)
        ix1, _, ix2, _ = unit_box(inner, row)
        below = unit_box(col, row - 1)[3]
        above = unit_box(col, row + 1)[1]
        if col == 0:
            cut_m5 = (left - ENC, below + ENC, ix1 - ENC, above - ENC)
            cut_tm = (left - ENC, below - PLATE, ix1 + PLATE, above + PLATE)
        else:
            cut_m5 = (ix2 + ENC, below + ENC, right + ENC, above - ENC)
            cut_tm = (ix2 - PLATE, below - PLATE, right + ENC, above + PLATE)
        cut(cell, M5, cut_m5)
        cut(cell, TM1, cut_tm)

    # vss strap: TopMetal1 on Metal5 along the bottom edge, one TopVia1 field
    via_stack(cell, 0.0, 0.0, WIDTH, STRAP, M5, TM1)
    pins["vss"] = (TM1, pin(cell, TM1, 0.0, 0.0, WIDTH, STRAP, "vss"))

    # vss from above: label the Metal5 sheet's top edge, which Metal5 reaches under the vout strap
    pins["vss_m5"] = (M5, pin(cell, M5, left - ENC, TOP - 2.0, right + ENC, TOP + ENC, "vss"))

    # vout strap: TopMetal1 along the top edge, from above for the pass device and the boost
    rect(cell, TM1, 0.0, HEIGHT - STRAP, WIDTH, HEIGHT)
    pins["vout"] = (TM1, pin(cell, TM1, 0.0, HEIGHT - STRAP, WIDTH, HEIGHT, "vout"))
    return cell, pins


def cut(cell, layer, box):
    """Take a box (um) out of a layer's shapes drawn in the cell itself."""
    layout = cell.layout()
    index = layout.layer(*layer)
    region = db.Region(cell.shapes(index))
    region -= db.Region(db.DBox(*box).to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


if __name__ == "__main__":
    layout = new_layout()
    cell, _ = draw(layout)
    write(layout, cell, "build/gds/ldo_cout.gds")
