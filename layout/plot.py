# ==============================================================================
# plot.py
# Layout picture of the built core GDS
# ==============================================================================
"""Write a PNG of a GDS file's top cell with its pin names and a scale bar.

    python3 layout/plot.py LAYOUT.gds OUTPUT.png
"""

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# the caption names the commit the GDS was drawn from
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from taigate.stamp import commit  # noqa: E402

RENDER = 1600
WIDTH  = 10.0
DPI    = 110
SCALE  = 20
SPREAD = 0.15
COLOURS = 64

# colour of each drawn layer, bottom first
LAYERS = [
    ((65, 20), "diff",          "#2e8b57"),
    ((65, 44), "tap",           "#8fbc8f"),
    ((66, 20), "poly",          "#d62728"),
    ((66, 13), "poly resistor", "#ff7f0e"),
    ((67, 20), "li",            "#9467bd"),
    ((68, 20), "met1",          "#1f77b4"),
    ((69, 20), "met2",          "#e377c2"),
    ((70, 20), "met3",          "#17becf"),
    ((89, 44), "capm",          "#bcbd22"),
    ((71, 20), "met4",          "#7f7f7f"),
]

# drawn as an outline only
OUTLINES = [((81, 53), "VSS2 substrate", "#000000")]

LABEL_DATATYPE = 5


def render(source, box, pixels):
    """KLayout's picture of the layers above, as an RGB array."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(source), True)
    view.clear_layers()
    outlines = {source for source, _, _ in OUTLINES}
    for (layer, datatype), name, colour in LAYERS + OUTLINES:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.frame_color = int(colour[1:], 16)
        node.fill_color = int(colour[1:], 16)
        outline = (layer, datatype) in outlines
        node.dither_pattern = 1 if outline else 5
        node.width = 2 if outline else 1
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box)
    height = int(pixels * box.height() / box.width())
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "layout.png"
        view.save_image(str(path), pixels, height)
        return plt.imread(str(path))


def pins(layout, cell):
    """Each label in the top cell with its position."""
    found = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp * layout.dbu
                found.append((shape.text.string, point.x, point.y))
    return found


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        print(f"plot: {source} does not exist", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(source))
    if len(layout.top_cells()) != 1:
        print(f"plot: {source} must hold exactly one top cell",
              file=sys.stderr)
        return 1
    cell = layout.top_cells()[0]
    box = cell.dbbox()
    image = render(source, box, RENDER)

    # layout
    # The figure leaves a margin round the block for the pin names.
    margin = 0.12 * box.width()
    aspect = (box.height() + 2 * margin) / (box.width() + 2 * margin)
    figure, axes = plt.subplots(figsize=(WIDTH, WIDTH * aspect))
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top),
                interpolation="antialiased")
    axes.set_xlim(box.left - margin, box.right + margin)
    axes.set_ylim(box.bottom - margin, box.top + margin)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title(f"{cell.name} as drawn, {box.width():.2f} x "
                   f"{box.height():.2f} um")

    # pin names
    # Each name stands outside the edge nearest its label, upright on the
    # north and south edges so that neighbouring pins stay readable. Names
    # closer than a line of text are spread along their edge, and a leader
    # runs from each label to its name.
    gap = 0.01 * box.width()
    spacing = SPREAD * (box.width() + 2 * margin) / WIDTH
    sides = {}
    for name, x, y in pins(layout, cell):
        edges = {"west": x - box.left, "east": box.right - x,
                 "south": y - box.bottom, "north": box.top - y}
        edge = min(edges, key=edges.get)
        along = x if edge in ("north", "south") else y
        sides.setdefault(edge, []).append((along, name, x, y))
    for edge, found in sides.items():
        found.sort()
        spots = [along for along, _, _, _ in found]
        for k in range(1, len(spots)):
            spots[k] = max(spots[k], spots[k - 1] + spacing)
        shift = (spots[-1] - found[-1][0] + spots[0] - found[0][0]) / 2
        spots = [spot - max(shift, 0) for spot in spots]
        for spot, (_, name, x, y) in zip(spots, found):
            place = {
                "west":  dict(x=box.left - gap, y=spot, ha="right",
                              va="center"),
                "east":  dict(x=box.right + gap, y=spot, ha="left",
                              va="center"),
                "south": dict(x=spot, y=box.bottom - gap, ha="center",
                              va="top", rotation=90),
                "north": dict(x=spot, y=box.top + gap, ha="center",
                              va="bottom", rotation=90),
            }[edge]
            axes.text(s=name, fontsize=8, **place)
            axes.plot([x, place["x"]], [y, place["y"]], color="#000000",
                      linewidth=0.5)

    # scale bar
    x0, y0 = box.left, box.bottom - 0.6 * margin
    axes.plot([x0, x0 + SCALE], [y0, y0], color="#000000", linewidth=3)
    axes.text(x0 + SCALE / 2, y0 - 0.02 * box.width(), f"{SCALE} um",
              ha="center", va="top", fontsize=8)

    axes.text(box.left, y0 - 0.07 * box.width(), f"taigate {commit()}, {source} built by "
              f"make layout from layout/taigate_core.py", ha="left", va="top",
              fontsize=6.5, color="0.35")

    # The hatching compresses poorly in full colour, so the picture is
    # stored with a palette.
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI, bbox_inches="tight")
    plt.close(figure)
    with Image.open(output) as picture:
        small = picture.convert("RGB").quantize(colors=COLOURS)
    small.save(output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
