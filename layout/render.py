"""Render a GDS to a small PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=520, height=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py FILE.gds FILE.png")
    main(sys.argv[1], sys.argv[2])
