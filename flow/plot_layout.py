#!/usr/bin/env python3
"""Plot of a routed ASAP7 layout (GDS): cell boundaries and metals M1 to M7."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer of the kit's layer map and colour, lowest first so upper metals are drawn on top
LAYERS = [
    ("boundary", 100, "#404040"),
    ("M1", 19, "#1f77b4"),
    ("M2", 20, "#2ca02c"),
    ("M3", 30, "#d62728"),
    ("M4", 40, "#9467bd"),
    ("M5", 50, "#ff7f0e"),
    ("M6", 60, "#17becf"),
    ("M7", 70, "#e377c2"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True, help="layout to draw")
    parser.add_argument("--output", required=True, help="PNG to write")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    arguments = parser.parse_args()

    if not os.path.isfile(arguments.gds):
        print(f"plot_layout: no {arguments.gds}", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(arguments.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"plot_layout: {arguments.gds} has {len(tops)} top cells, not one", file=sys.stderr)
        return 1
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        print(f"plot_layout: {arguments.gds} draws nothing", file=sys.stderr)
        return 1
    drawn = [layer for _, layer, _ in LAYERS if layout.find_layer(layer, 0) is not None]
    if not drawn:
        print(f"plot_layout: {arguments.gds} has none of the plotted layers", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, False)
    view.clear_layers()
    for name, layer, colour in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/0@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 1 if name == "boundary" else 0
        node.transparent = name != "boundary"
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    # the image keeps the layout's aspect
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image(arguments.output, arguments.width, height)
    if not os.path.isfile(arguments.output) or os.path.getsize(arguments.output) == 0:
        print(f"plot_layout: no image written to {arguments.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
