# BHARS layout picture

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour, stipple; drawn bottom first
STYLE = [
    (64, 20, "nwell", 0xb8e0b0, 0),
    (65, 20, "diff", 0x2e9e3e, 0),
    (65, 44, "tap", 0x7a5a00, 0),
    (66, 20, "poly", 0xd62728, 0),
    (66, 44, "licon", 0x202020, 0),
    (67, 20, "li1", 0x9467bd, 5),
    (67, 44, "mcon", 0x404040, 0),
    (68, 20, "met1", 0x1f77b4, 9),
    (68, 44, "via", 0x000000, 0),
    (69, 20, "met2", 0xff7f0e, 10),
    (70, 20, "met3", 0x17becf, 11),
    (71, 20, "met4", 0x8c564b, 12),
    (72, 20, "met5", 0xe377c2, 13),
    (68, 5, "met1 label", 0x000000, 1),
    (235, 4, "boundary", 0x000000, 1),
]

LONG_SIDE = 1400
MAX_BYTES = 150_000


def draw(gds, png):
    """Draw the top cell of gds into png, headless."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    # layers in their own colours
    view.clear_layers()
    for number, datatype, name, colour, stipple in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = stipple not in (0, 1)

        # labels of the top cell only, since a placed standard cell would bury the picture in its own
        if datatype == 5:
            node.lower_hier_level = 0
            node.upper_hier_level = 0
        view.insert_layer(view.end_layers(), node)

    # fit the long side to LONG_SIDE pixels, smaller until the file fits
    box = top.dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    while True:
        width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
        view.save_image_with_options(str(png), width, height, 0, 1, 0, box.enlarged(0.2, 0.2), False)
        size = Path(png).stat().st_size
        print(f"{png}: {top.name}, {box.width():.2f} x {box.height():.2f} um, {width} x {height} px, {size} bytes")
        if size < MAX_BYTES or scale < 1:
            return size < MAX_BYTES
        scale *= 0.8


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    gds, png = map(Path, sys.argv[1:])
    png.parent.mkdir(parents=True, exist_ok=True)
    if not draw(gds, png):
        sys.exit(f"{png} is still over {MAX_BYTES} bytes")


if __name__ == "__main__":
    main()
