# Draw a small PNG of one cell of a GDS file

import argparse
import os

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                   "klayout", "tech", "sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    parser.add_argument("--height", type=int, default=600, help="image height in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    slot = view.load_layout(args.gds, True)
    layout = view.cellview(slot).layout()
    if not layout.has_cell(args.cell):
        raise SystemExit("%s has no cell %s" % (args.gds, args.cell))
    view.cellview(slot).cell = layout.cell(args.cell)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.output, args.width, args.height)
    print("wrote %s, %d bytes" % (args.output, os.path.getsize(args.output)))


if __name__ == "__main__":
    main()
