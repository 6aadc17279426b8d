# Layout pictures
import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LONG_SIDE = 600
MOST_BYTES = 150_000

# Show the layers that tell the drawing apart; implants and markers only cloud it
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0)}


def picture(gds, png):
    """Write one PNG of the top cell of a GDS file, its long side LONG_SIDE pixels."""
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    size = top.dbbox()
    if size.empty():
        raise RuntimeError(f"{gds}: the top cell {top.name} is empty")

    # Load the kit's colours and hide the other layers
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()

    # Size the picture to the cell's outline
    scale = LONG_SIDE / max(size.width(), size.height())
    width, height = round(size.width() * scale), round(size.height() * scale)
    view.zoom_box(size)
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise RuntimeError(f"no picture was written to {png}")
    if os.path.getsize(png) > MOST_BYTES:
        raise RuntimeError(f"{png} has {os.path.getsize(png)} bytes, more than {MOST_BYTES}")
    return top.name, size, width, height


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py GDS_FOLDER PICTURE_FOLDER")
    source, target = sys.argv[1:]
    files = sorted(glob.glob(os.path.join(source, "*.gds")))
    if not files:
        sys.exit(f"picture.py: no GDS file in {source}")
    os.makedirs(target, exist_ok=True)
    for gds in files:
        name = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(target, f"{name}_layout.png")
        try:
            top, size, width, height = picture(gds, png)
        except Exception as error:
            sys.exit(f"picture.py: {gds}: {error}")
        print(f"{png}: {top}, {size.width():.2f} by {size.height():.2f} um, {width} by {height} pixels, "
              f"{os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main()
