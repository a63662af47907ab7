# Layout picture

import os
import sys

import klayout.lay as lay

WIDTH = 800


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no GDS at {gds}")

    # load the layout with the kit's colours where they exist
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    else:
        print(f"plot_layout: {properties} not found, using default colours")

    # show every level of the hierarchy, the whole cell in view
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"plot_layout: {gds} is empty")
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(png, WIDTH, height)
    print(f"plot_layout: wrote {png}, {WIDTH} x {height} px, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
