# Layout pictures for the datasheet

import os
import sys

import klayout.lay as lay

PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"render: wrote {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
