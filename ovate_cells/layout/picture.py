import os
import sys

import pya

PIXELS = 800


def fail(message):
    sys.stderr.write(f"ERROR: picture: {message}\n")
    sys.exit(1)


def main(gds, png):
    if not os.path.isfile(gds):
        fail(f"{gds} is missing")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    if not os.path.isfile(properties):
        fail(f"the kit's layer properties {properties} are missing")

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(PIXELS * box.height() / box.width())) if box.width() > 0 else PIXELS
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, PIXELS, min(height, 2 * PIXELS))
    print(f"picture: wrote {png}")


if __name__ == "__main__":
    if "gds" not in globals() or "png" not in globals():
        fail("give -rd gds=CELL.gds -rd png=CELL.png")
    main(gds, png)  # noqa: F821 (set by -rd)
