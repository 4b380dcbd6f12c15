#!/usr/bin/env python3
"""Write the LEF 5.8 abstract of a drawn block from its GDS.

The macro is the cell's bounding box, moved so that its lower left corner is
the origin (ORIGIN 0 0; FOREIGN gives where the GDS structure's own origin
lands). A port is a text on datatype 25 of a metal; its PIN holds the pin
shapes on datatype 2 of the same metal that contain such a text, cut to the
metal under them. Every other piece of metal of the flattened cell is written
under OBS on its layer, as merged rectangles.
"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# LEF name and GDS layer of each metal, as in the kit's sg13g2_tech.lef and layer map
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50),
          ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)]
DRAWING, PIN, TEXT = 0, 2, 25        # datatypes of metal, pin shapes and port texts
LEF_UNITS = 1000                     # DATABASE MICRONS of the kit's technology LEF
GDS_HEADER = b"\x00\x06\x00\x02"     # a GDS file's first record


class LefError(Exception):
    pass


def read_cell(path, name):
    """Read a GDS file; return its layout and the named cell."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise LefError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path}: no cell {name}")
    if cell.bbox().empty():
        raise LefError(f"{path}: cell {name} is empty")
    return layout, cell


def region(layout, cell, layer, datatype, flat):
    """Merged shapes of one layer: the cell's own, or flattened with its children's."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index)) if flat else db.Region(cell.shapes(index))
    return shapes.merged()


def find_pins(layout, cell):
    """Labelled ports of the top cell: {net: [(LEF layer, region)]}, one item a pin shape."""
    pins = {}
    for lef_layer, layer in METALS:
        index = layout.find_layer(layer, TEXT)
        texts = [] if index is None else [s.text for s in cell.shapes(index).each() if s.is_text()]
        shapes = list(region(layout, cell, layer, PIN, flat=False).each())
        metal = region(layout, cell, layer, DRAWING, flat=True)
        owner = {}
        for text in sorted(texts, key=lambda t: (t.string, t.x, t.y)):
            point = db.Point(text.x, text.y)
            where = f"{text.string} on {lef_layer} at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) um"
            under = [k for k, shape in enumerate(shapes) if shape.inside(point)]
            if not under:
                raise LefError(f"cell {cell.name}: label {where} lies in no pin shape ({layer}/{PIN})")
            for k in under:
                if owner.setdefault(k, text.string) != text.string:
                    raise LefError(f"cell {cell.name}: one pin shape on {lef_layer} holds the labels "
                                   f"{owner[k]} and {text.string}")
        for k, shape in enumerate(shapes):
            if k not in owner:
                box = shape.bbox()
                raise LefError(f"cell {cell.name}: pin shape on {lef_layer} at ({box.left * layout.dbu:g}, "
                               f"{box.bottom * layout.dbu:g}) um carries no label ({layer}/{TEXT})")
            net = owner[k]
            piece = db.Region(shape) & metal
            if piece.is_empty():
                raise LefError(f"cell {cell.name}: pin shape of {net} on {lef_layer} covers no metal ({layer}/{DRAWING})")
            pins.setdefault(net, []).append((lef_layer, piece))
    if not pins:
        raise LefError(f"cell {cell.name}: no labelled port (a text on datatype {TEXT} of a metal "
                       f"in a pin shape on datatype {PIN})")
    return pins


def obstructions(layout, cell, pins):
    """Metal of the flattened cell outside the pins: [(LEF layer, region)]."""
    result = []
    for lef_layer, layer in METALS:
        rest = region(layout, cell, layer, DRAWING, flat=True)
        for ports in pins.values():
            for port_layer, piece in ports:
                if port_layer == lef_layer:
                    rest -= piece
        if not rest.is_empty():
            result.append((lef_layer, rest.merged()))
    return result


def microns(value, layout):
    """A length in database units as the LEF writes it in um."""
    units = value * layout.dbu * LEF_UNITS
    if abs(units - round(units)) > 1e-6:
        raise LefError(f"coordinate {value * layout.dbu} um is off the LEF's 1/{LEF_UNITS} um grid")
    text = f"{round(units) / LEF_UNITS:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def geometry(shapes, layout, shift, indent):
    """RECT lines (POLYGON where a piece is no box) of a region, moved by shift, bottom to top."""
    pieces = shapes.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    lines = []
    for piece in sorted(pieces.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        piece = piece.moved(shift)
        if piece.is_box():
            box = piece.bbox()
            coords = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(microns(c, layout) for c in coords)} ;")
        else:
            coords = [microns(c, layout) for p in piece.each_point_hull() for c in (p.x, p.y)]
            lines.append(f"{indent}POLYGON {' '.join(coords)} ;")
    return lines


def lef_text(layout, cell, power=(), ground=(), inputs=(), outputs=()):
    """The LEF of one cell."""
    pins = find_pins(layout, cell)
    power, ground, inputs, outputs = set(power), set(ground), set(inputs), set(outputs)
    for option, nets in (("--power", power), ("--ground", ground), ("--input", inputs), ("--output-pin", outputs)):
        for net in sorted(nets - set(pins)):
            raise LefError(f"cell {cell.name}: {option} names {net}, which has no labelled port")
    for net in sorted(power & ground):
        raise LefError(f"{net} is named by both --power and --ground")
    for net in sorted(inputs & outputs):
        raise LefError(f"{net} is named by both --input and --output-pin")

    box = cell.bbox()
    shift = db.Vector(-box.left, -box.bottom)
    name = cell.name
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             "UNITS", f"  DATABASE MICRONS {LEF_UNITS} ;", "END UNITS", "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} {microns(shift.x, layout)} {microns(shift.y, layout)} ;",
             f"  SIZE {microns(box.width(), layout)} BY {microns(box.height(), layout)} ;",
             "  SYMMETRY X Y ;"]
    for net, ports in pins.items():
        use = "POWER" if net in power else "GROUND" if net in ground else "SIGNAL"
        direction = "INPUT" if net in inputs else "OUTPUT" if net in outputs else "INOUT"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for lef_layer, piece in ports:
            lines += ["    PORT", f"      LAYER {lef_layer} ;"]
            lines += geometry(piece, layout, shift, "        ")
            lines.append("    END")
        lines.append(f"  END {net}")
    obs = obstructions(layout, cell, pins)
    if obs:
        lines.append("  OBS")
        for lef_layer, shapes in obs:
            lines.append(f"    LAYER {lef_layer} ;")
            lines += geometry(shapes, layout, shift, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_whole(path, text):
    """Write the file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0], allow_abbrev=False)
    parser.add_argument("gds", help="GDS file of the block")
    parser.add_argument("--cell", required=True, help="cell to abstract")
    parser.add_argument("-o", "--output", help="LEF file to write (default build/lef/CELL.lef)")
    parser.add_argument("--power", nargs="+", action="extend", default=[], metavar="NET",
                        help="ports written USE POWER")
    parser.add_argument("--ground", nargs="+", action="extend", default=[], metavar="NET",
                        help="ports written USE GROUND")
    parser.add_argument("--input", nargs="+", action="extend", default=[], metavar="NET",
                        help="ports written DIRECTION INPUT (the rest INOUT)")
    parser.add_argument("--output-pin", nargs="+", action="extend", default=[], metavar="NET",
                        help="ports written DIRECTION OUTPUT")
    arguments = parser.parse_args(argv)
    output = arguments.output or f"build/lef/{arguments.cell}.lef"
    try:
        layout, cell = read_cell(arguments.gds, arguments.cell)
        write_whole(output, lef_text(layout, cell, arguments.power, arguments.ground,
                                             arguments.input, arguments.output_pin))
    except (LefError, OSError) as error:
        print(f"write_lef: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}: {arguments.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
