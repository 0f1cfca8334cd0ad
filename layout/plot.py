# ==============================================================================
# plot.py
# Layout picture of the built core GDS
# ==============================================================================
"""Write a PNG of a GDS file's top cell.

    python3 layout/plot.py LAYOUT.gds OUTPUT.png
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000

# colour of each drawn layer, bottom first
LAYERS = [
    ((65, 20), "diff",  "#2e8b57"),
    ((65, 44), "tap",   "#8fbc8f"),
    ((66, 20), "poly",  "#d62728"),
    ((66, 13), "poly resistor", "#ff7f0e"),
    ((67, 20), "li",    "#9467bd"),
    ((68, 20), "met1",  "#1f77b4"),
    ((69, 20), "met2",  "#e377c2"),
    ((70, 20), "met3",  "#17becf"),
    ((89, 44), "capm",  "#bcbd22"),
    ((71, 20), "met4",  "#7f7f7f"),
]


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        print(f"plot: {source} does not exist", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(source), True)
    layout = view.cellview(index).layout()
    if len(layout.top_cells()) != 1:
        print(f"plot: {source} must hold exactly one top cell", file=sys.stderr)
        return 1

    # one drawn layer each, in the order above
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5
        node.transparent = False
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cells()[0].dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
