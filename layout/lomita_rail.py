# Macro: bias, boost and core in a row over the output array, joined by straight routes

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from kit import M2, M3, M4, M5, TM1, METALS, rect, via_stack, pin, new_layout, write  # noqa: E402

H = 139.83                # row height, the core's
GAP = 0.7                 # array to row: TM1.b 1.64 from the vout strap to the Miller's gate plates, 0.94 um inside the core
RAIL = 10.0               # vin, vout and vss on TopMetal1: 0.9 mV at 1 mA over 513 um
LINE = 0.2                # gate and fb lines, M4.a and M5.a: least load on the gate
PAD = 0.4                 # one Via3 or Via4 on a line
STACK = (1.0, 9.6)        # via fields under the array's vout strap, from its lower edge (M5 1 um over the vss sheet)
AREA = 170000.0           # outline budget, um^2
BAND = (92.0, 109.5)      # Metal4 that the boost keeps free for the lines to the core, but for its two stubs

# places in the core's own coordinates (layout/ldo_core.py)
DROP = 193.0              # gate and fb step from Metal5 to Metal4 here, short of the divider's Cff plate (x 195.8)
CORE_VSS = (100.0, 104.0)       # vss from the spine pin straight down, clear of the divider
CORE_VOUT_M5 = (248.4, 332.5)   # Miller's Metal5 bottom plates (vout) at the core's lower edge
CORE_VOUT_M3 = (333.0, 339.0)   # pass device's vout strap on Metal3 at the core's lower edge
SENSE_X = (224.0, 225.0)        # sense down on Metal2, 0.6 um clear of the divider's fb pad (x 223.4)


def read(layout, folder, name):
    """Read one leaf into the layout, renaming its subcells where names clash; return the cell."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    path = os.path.join(folder, name + ".gds")
    if not os.path.isfile(path):
        raise SystemExit("%s is missing: draw it with layout/%s.py" % (path, name))
    layout.read(path, options)
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit("%s holds no cell %s" % (path, name))
    return cell


def ports(cell, dx, dy):
    """Labelled ports of a leaf placed at (dx, dy): {net: [(metal, DBox)]}."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        texts, shapes = layout.find_layer(metal[0], 25), layout.find_layer(metal[0], 2)
        if texts is None or shapes is None:
            continue
        boxes = [s.dbbox() for s in cell.shapes(shapes).each()]
        for text in cell.shapes(texts).each():
            if not text.is_text():
                continue
            at = text.dtext.position()
            for b in boxes:
                if b.contains(at):
                    found.setdefault(text.text_string, []).append((metal, b.moved(dx, dy)))
    return found


def one(found, net, metal, leaf):
    """The one pin of a net on a metal."""
    boxes = [b for m, b in found.get(net, []) if m == metal]
    if len(boxes) != 1:
        raise SystemExit("%s: %d pins %s on layer %d, one expected" % (leaf, len(boxes), net, metal[0]))
    return boxes[0]


def span(a, b, width, net):
    """Straight line of a width through the y overlap of two pins: (y1, y2)."""
    low, high = max(a.bottom, b.bottom), min(a.top, b.top)
    if high - low < width - 1e-6:
        raise SystemExit("%s: pins at y %.2f and %.2f do not face each other" % (net, a.bottom, b.bottom))
    mid = round((low + high) / 2 / 0.005) * 0.005
    return mid - width / 2, mid + width / 2


def draw(layout, folder):
    cout = read(layout, folder, "ldo_cout")
    bias = read(layout, folder, "ldo_bias")
    boost = read(layout, folder, "ldo_boost")
    core = read(layout, folder, "ldo_core")
    top = layout.create_cell("lomita_rail")

    # places: the array at the origin, the row above it with bias, boost and core abutted
    array, core_box = cout.dbbox(), core.dbbox()
    width = array.right
    row = array.top + GAP
    bias_w, boost_w = bias.dbbox().right, boost.dbbox().right
    core_x, core_y = bias_w + boost_w - core_box.left, row - core_box.bottom
    for leaf in (bias, boost):
        b = leaf.dbbox()
        if b.left < -1e-6 or b.bottom < -1e-6 or b.top > H + 1e-6:
            raise SystemExit("%s: outline %s leaves 0 <= y <= %.2f" % (leaf.name, b, H))
    if core_x + core_box.right > width + 1e-6:
        raise SystemExit("row ends at x %.2f, past the array's %.2f" % (core_x + core_box.right, width))
    for leaf, x, y in ((cout, 0.0, 0.0), (bias, 0.0, row), (boost, bias_w, row), (core, core_x, core_y)):
        top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(x, y)))
    at_cout, at_bias = ports(cout, 0.0, 0.0), ports(bias, 0.0, row)
    at_boost, at_core = ports(boost, bias_w, row), ports(core, core_x, core_y)
    bottom = row                                  # lower edge of the core, in the macro
    cx = lambda x: core_x + x                     # noqa: E731  core x in the macro
    vout_strap = one(at_cout, "vout", TM1, "ldo_cout")
    vss_sheet = one(at_cout, "vss", M5, "ldo_cout")
    field = (vout_strap.bottom + STACK[0], vout_strap.bottom + STACK[1])

    # ibias_n, ibias_p, ready: Metal4 from the bias block's edge across the boost to the core
    for net in ("ibias_n", "ibias_p", "ready"):
        a, b = one(at_bias, net, M4, "ldo_bias"), one(at_core, net, M4, "ldo_core")
        if abs(a.center().y - b.center().y) > 0.05:
            raise SystemExit("%s: bias pin at y %.2f, core pin at y %.2f" % (net, a.bottom, b.bottom))
        rect(top, M4, a.left, min(a.bottom, b.bottom), b.right, max(a.top, b.top))

    # the band across the boost: nothing on Metal4 but the vref and ibias_b stubs
    band = db.Region(db.DBox(bias_w, row + BAND[0], bias_w + boost_w, row + BAND[1]).to_itype(layout.dbu))
    band &= db.Region(boost.begin_shapes_rec(layout.layer(*M4))).transformed(db.DTrans(bias_w, row).to_itype(layout.dbu))
    for net in ("vref", "ibias_b"):
        band -= db.Region(one(at_boost, net, M4, "ldo_boost").to_itype(layout.dbu))
    for piece in band.each():
        b = piece.bbox().to_dtype(layout.dbu)
        raise SystemExit("ldo_boost: Metal4 at (%.2f, %.2f; %.2f, %.2f) in its own coordinates lies in the band kept "
                         "for the lines to the core" % (b.left - bias_w, b.bottom - row, b.right - bias_w, b.top - row))

    # vref, ibias_b: the boost's stubs abut the core's pins
    for net in ("vref", "ibias_b"):
        a, b = one(at_boost, net, M4, "ldo_boost"), one(at_core, net, M4, "ldo_core")
        rect(top, M4, a.left, min(a.bottom, b.bottom), b.right, max(a.top, b.top))

    # gate, fb: the boost's Metal5 pins straight along Metal5, Metal4 past the Cff plate, up to the core's Metal3 pins
    for net in ("gate", "fb"):
        a, b = one(at_boost, net, M5, "ldo_boost"), one(at_core, net, M3, "ldo_core")
        y1, y2 = span(a, b, LINE, net)
        x = cx(DROP)
        rect(top, M5, a.left, y1, x + PAD / 2, y2)
        via_stack(top, x - PAD / 2, (y1 + y2 - PAD) / 2, x + PAD / 2, (y1 + y2 + PAD) / 2, M4, M5)
        rect(top, M4, x - PAD / 2, y1, b.right, y2)
        via_stack(top, b.left, b.bottom, b.right, b.top, M3, M4)

    # vin: one strap over the row's top edge
    vin = (0.0, row + H - RAIL, width, row + H)
    rect(top, TM1, *vin)
    pin(top, TM1, *vin, "vin")

    # vss: the row's Metal5 straps and the core's spine down to the array's Metal5 sheet, under the vout strap
    strap_top = max(one(at_bias, "vss", M5, "ldo_bias").top, one(at_boost, "vss", M5, "ldo_boost").top)
    rect(top, M5, vss_sheet.left, vss_sheet.bottom, bias_w + boost_w, strap_top)
    spine = one(at_core, "vss", M4, "ldo_core")
    x1, x2 = cx(CORE_VSS[0]), cx(CORE_VSS[1])
    rect(top, M4, x1, bottom, x2, spine.top)
    via_stack(top, x1, bottom, x2, bottom + 4.0, M4, M5)
    rect(top, M5, x1, vss_sheet.bottom, x2, bottom + 4.0)

    # vout: the boost's TopMetal1 strap down onto the array's vout strap
    strap = one(at_boost, "vout", TM1, "ldo_boost")
    rect(top, TM1, strap.left, vout_strap.bottom, strap.right, strap.top)
    # vout: the Miller's bottom plates and the pass device's strap down to via fields under the vout strap
    x1, x2 = cx(CORE_VOUT_M5[0]), cx(CORE_VOUT_M5[1])
    rect(top, M5, x1, field[0], cx(CORE_VOUT_M3[1]), bottom + 1.0)
    via_stack(top, x1, field[0], x2, field[1], M5, TM1)
    x1, x2 = cx(CORE_VOUT_M3[0]), cx(CORE_VOUT_M3[1])
    rect(top, M3, x1, field[0], x2, bottom + 1.0)
    via_stack(top, x1, field[0], x2, field[1], M3, TM1)

    # sense: from the divider's top down to the vout strap, apart from the pass device's current
    sense = one(at_core, "sense", M2, "ldo_core")
    x1, x2 = cx(SENSE_X[0]), cx(SENSE_X[1])
    rect(top, M2, sense.left, sense.bottom, x2, sense.top)
    rect(top, M2, x1, field[0], x2, sense.top)
    via_stack(top, x1 - 0.5, field[0], x2 + 0.5, field[1], M2, TM1)

    # ports: vout at both ends of the array's strap, vss on its bottom strap, vref and pd on the row's top edge
    for x in (0.0, width - RAIL):
        rect(top, TM1, x, vout_strap.bottom, x + RAIL, vout_strap.top)
        pin(top, TM1, x, vout_strap.bottom, x + RAIL, vout_strap.top, "vout")
    vss = one(at_cout, "vss", TM1, "ldo_cout")
    pin(top, TM1, vss.left, vss.bottom, vss.right, vss.top, "vss")
    for net, found, leaf in (("vref", at_boost, "ldo_boost"), ("pd", at_bias, "ldo_bias")):
        b = [b for m, b in found.get(net, []) if m == M3 and abs(b.top - (row + H)) < 1e-3]
        if len(b) != 1:
            raise SystemExit("%s: no Metal3 pin %s on the top edge" % (leaf, net))
        rect(top, M3, b[0].left, b[0].bottom, b[0].right, b[0].top)
        pin(top, M3, b[0].left, b[0].bottom, b[0].right, b[0].top, net)

    outline = top.dbbox()
    if outline.width() * outline.height() > AREA:
        raise SystemExit("outline %.1f x %.1f um is over %.0f um^2" % (outline.width(), outline.height(), AREA))
    return top


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Join the four leaves into lomita_rail.")
    parser.add_argument("--leaves", default="build/gds", help="folder of the leaves' GDS files")
    parser.add_argument("-o", "--output", default="build/gds/lomita_rail.gds")
    args = parser.parse_args()
    layout = new_layout()
    top = draw(layout, args.leaves)
    write(layout, top, args.output)
    box = top.dbbox()
    print("wrote %s, %.2f x %.2f um, %.0f um^2" % (args.output, box.width(), box.height(), box.width() * box.height()))
