# Layout kit for the LOMITA-RAIL blocks on IHP SG13G2

import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[0:0] = [os.path.join(KLAYOUT, "python"),
                 os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

sys.modules.setdefault("pya", db)
# The kit's PCell library writes and deletes fixed file names in the temporary folder while it
# loads, so two scripts that draw at once would delete each other's: each gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="lomita-pycell-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# Layers (layer, datatype)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]  # Via1 to Via4, TopVia1

# Via size, space (array rule) and enclosure by the metals on both sides
VIA_RULE = {(19, 0): (0.19, 0.29, 0.05), (29, 0): (0.19, 0.29, 0.05),
            (49, 0): (0.19, 0.29, 0.05), (66, 0): (0.19, 0.29, 0.05),
            (125, 0): (0.42, 0.42, 0.42)}


def rect(cell, layer, x1, y1, x2, y2):
    """Draw a box given in um and return it in database units."""
    box = db.DBox(x1, y1, x2, y2).to_itype(cell.layout().dbu)
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def place(cell, name, params, x, y, rot=0, mirror=False):
    """Place one SG13_dev PCell with its origin at (x, y) um; return the instance."""
    device = cell.layout().create_cell(name, "SG13_dev", params)
    trans = db.DCplxTrans(1.0, rot, mirror, x, y)
    return cell.insert(db.DCellInstArray(device.cell_index(), trans))


def gate_contact(cell, x, y):
    """Draw a gate contact centred at (x, y) um on poly: Cont, 0.07 poly and Metal1 around it."""
    rect(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via_stack(cell, x1, y1, x2, y2, bottom, top):
    """Fill the box (um) with metal from layer bottom to top and arrays of vias between them."""
    lo, hi = METALS.index(bottom), METALS.index(top)
    for level in range(lo, hi + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(lo, hi):
        via = VIAS[level]
        size, space, enclosure = VIA_RULE[via]
        pitch = size + space
        nx = int((abs(x2 - x1) - 2 * enclosure + space) / pitch + 1e-6)
        ny = int((abs(y2 - y1) - 2 * enclosure + space) / pitch + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError("box too small for %s: %.3f x %.3f um" % (via, x2 - x1, y2 - y1))
        # centre the array on the 5 nm grid
        x0 = round((min(x1, x2) + (abs(x2 - x1) - (nx * pitch - space)) / 2) / 0.005) * 0.005
        y0 = round((min(y1, y2) + (abs(y2 - y1) - (ny * pitch - space)) / 2) / 0.005) * 0.005
        for i in range(nx):
            for j in range(ny):
                vx, vy = x0 + i * pitch, y0 + j * pitch
                rect(cell, via, vx, vy, vx + size, vy + size)


def pin(cell, layer, x1, y1, x2, y2, net):
    """Label a port: pin shape (datatype 2) and text (datatype 25) on a metal; return the box."""
    box = rect(cell, (layer[0], 2), x1, y1, x2, y2)
    text = db.Text(net, db.Trans(box.center().x, box.center().y))
    cell.shapes(cell.layout().layer(layer[0], 25)).insert(text)
    return box


def ring(cell, name, x1, y1, x2, y2):
    """Ring of 1 um tap PCells (ntap1 or ptap1) with its Activ inside (x1, y1, x2, y2), Metal1 ring over it."""
    tap, corner = 1.0, 0.4   # ntap1 width (NBL.a); Activ gap at the corners (Cont.b, pSD.b)
    place(cell, name, {"w": "1u", "l": "%gu" % round(y2 - y1, 3)}, x1, y1)
    place(cell, name, {"w": "1u", "l": "%gu" % round(y2 - y1, 3)}, x2 - tap, y1)
    length = "%gu" % round(x2 - x1 - 2 * tap - 2 * corner, 3)
    place(cell, name, {"w": "1u", "l": length}, x2 - tap - corner, y1, rot=90)
    place(cell, name, {"w": "1u", "l": length}, x2 - tap - corner, y2 - tap, rot=90)
    e = 0.08  # Metal1 inset of the PCell
    rect(cell, M1, x1 + e, y1 + e, x2 - e, y1 + tap - e)
    rect(cell, M1, x1 + e, y2 - tap + e, x2 - e, y2 - e)
    rect(cell, M1, x1 + e, y1 + e, x1 + tap - e, y2 - e)
    rect(cell, M1, x2 - tap + e, y1 + e, x2 - e, y2 - e)


def new_layout():
    """Return an empty layout for technology sg13g2, dbu 0.001."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, cell, path):
    """Write one cell and its children to a GDS file."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(path, options)
