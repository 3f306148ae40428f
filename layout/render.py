#======================================================================
# render.py  layout picture of a drawn block for the docs
#======================================================================

import os
import sys

import klayout.lay as lay


def main(arguments):
    if len(arguments) != 2:
        print("usage: render.py CELL.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, picture = arguments
    if not os.path.isfile(gds):
        print(f"render: {gds} is missing; run signoff extract first", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(picture, 1000, 750)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
