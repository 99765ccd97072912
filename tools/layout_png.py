#!/usr/bin/env python3
"""Layout picture: layout_png.py GDS PNG"""
import os
import sys

WIDTH = 600
MAX_BYTES = 150_000


def fail(message):
    sys.exit(f"layout_png: {message}")


def load_klayout():
    try:
        import klayout.db
        import klayout.lay
    except ImportError:
        fail("the klayout module is missing; run with $PYTHON_EXE, which has it")
    return klayout.db, klayout.lay


def read_layout(db, gds):
    if not os.path.isfile(gds):
        fail(f"no such GDS file: {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"can't read {gds} as GDS: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        fail(f"{gds}: top cell {tops[0].name} is empty")
    return tops[0].name, tops[0].dbbox()


def layer_properties():
    pdk = os.environ.get("PDK_ROOT", "")
    path = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if pdk and os.path.isfile(path) else None


def render(gds, png):
    db, lay = load_klayout()
    name, box = read_layout(db, gds)
    height = max(1, round(WIDTH * box.height() / box.width()))
    height = min(height, 2 * WIDTH)
    print(f"layout_png: {name}, {box.width():.2f} x {box.height():.2f} um, {WIDTH} x {height} px")

    # draw every level of the hierarchy in the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, height)

    # check the written picture
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"KLayout wrote no picture to {png}")
    size = os.path.getsize(png)
    if size > MAX_BYTES:
        fail(f"{png} is {size} bytes, more than {MAX_BYTES}")
    print(f"layout_png: wrote {png}, {size} bytes")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    render(argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv)
