#!/usr/bin/env python3
# Layout picture in the PDK's colours

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800
MAX_BYTES = 200_000


def plot(gds, png):
    layer_properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not Path(gds).is_file():
        raise SystemExit(f"{gds} does not exist")
    if not layer_properties.is_file():
        raise SystemExit(f"{layer_properties} does not exist")

    # load the layout with every level of hierarchy shown
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # leave a margin for labels on the edge, and keep the cell's aspect ratio
    box = view.box()
    if box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"{gds} has no shapes")
    margin = 0.04 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    view.zoom_box(box)
    height = max(100, min(2 * WIDTH, round(WIDTH * box.height() / box.width())))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)

    size = Path(png).stat().st_size
    print(f"wrote {png}: {WIDTH} x {height} px, {size} bytes")
    if size > MAX_BYTES:
        raise SystemExit(f"{png} is {size} bytes, over {MAX_BYTES}")


def main(arguments):
    if len(arguments) < 2 or len(arguments) % 2:
        print("usage: plot.py LAYOUT.gds PICTURE.png [LAYOUT.gds PICTURE.png ...]", file=sys.stderr)
        return 2
    for gds, png in zip(arguments[0::2], arguments[1::2]):
        plot(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
