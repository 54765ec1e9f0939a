import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
MARGIN = 0.02           # of the layout's size, on each side
LIMIT = 200 * 1024      # bytes: the picture is committed


def main(arguments):
    if len(arguments) != 2:
        print("usage: layout_png.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    source, image = arguments
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # The picture takes the layout's proportions, so that it has no empty bands.
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"layout_png: {source} has {len(tops)} top cells, expected one", file=sys.stderr)
        return 2
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0:
        print(f"layout_png: {source} is empty", file=sys.stderr)
        return 2
    height = max(100, round(WIDTH * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * MARGIN, box.height() * MARGIN))

    # Every cell drawn down to its devices, with the kit's colours and fills.
    view.save_image(image, WIDTH, height)
    size = os.path.getsize(image)
    if size > LIMIT:
        print(f"layout_png: {image} is {size // 1024} kB, over {LIMIT // 1024} kB", file=sys.stderr)
        return 1
    print(f"layout_png: wrote {image}, {WIDTH} x {height}, {size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
