#!/usr/bin/env python3
"""Picture of the drawn residue core for the datasheet, from the GDS that Magic writes.

Usage: plot_layout.py LAYOUT.gds OUT.png (run with the Python that has the klayout module)"""
import os
import sys

import klayout.lay as lay


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"no layer properties at {props}")
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 900, 700)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
