# Generates doc/gumbal_core_layout.png from build/layout/gumbal_core.gds, and
# doc/gumbal_cal_layout.png from the routed calibration logic.
# ---------------------------------------------------------------------------
# layout_png.py    Pictures of drawn blocks for the documents
# ---------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS    = "build/layout/gumbal_core.gds"
PNG    = "doc/gumbal_core_layout.png"
WIDTH  = 900
HEIGHT = 700

# Layers drawn, with their colours, bottom first. The rest make the
# picture noisy and large.
LAYERS = [
    ((65, 20), "#3cb44b", "diff"),
    ((66, 20), "#e6194b", "poly"),
    ((66, 13), "#f58231", "poly resistor"),
    ((67, 20), "#911eb4", "li"),
    ((68, 20), "#4363d8", "met1"),
    ((69, 20), "#f032e6", "met2"),
    ((70, 20), "#9a6324", "met3"),
    ((89, 44), "#808000", "capm"),
    ((71, 20), "#008080", "met4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--png", default=PNG)
    parser.add_argument("--width", type=int, default=WIDTH)
    parser.add_argument("--height", type=int, default=HEIGHT)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        print(f"no {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.max_hier()
    view.clear_layers()

    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 2
        view.insert_layer(view.end_layers(), node)

    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"wrote {args.png}, {os.path.getsize(args.png)} bytes")


if __name__ == "__main__":
    sys.exit(main())
