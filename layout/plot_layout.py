# ==============================================================================
# plot_layout.py  PNG picture of a drawn GDS cell
# ==============================================================================

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A",
                                "libs.tech", "klayout", "tech", "sky130A.lyp")


def render(gds, png, width=1000):
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no GDS at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).cell.dbbox()
    height = max(200, round(width * box.height() / box.width() * 1.1))

    # Labels, pins and the boundary layers only clutter a small picture
    hidden = ("label", "pin", "text", "boundary", "prBoundary", "areaid")
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if any(word in node.source_name.lower() or word in node.name.lower()
               for word in (h.lower() for h in hidden)):
            node.visible = False
        iterator.next()

    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    sys.exit(main())
