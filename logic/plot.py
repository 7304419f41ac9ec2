"""Draws the routed rx_sync block from the GDS that logic/flow.sh copies out of the flow."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 500
SHOWN = ("prBoundary", "li1", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


def draw(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        layer = layers.current()
        if layer.name.split(".")[0] not in SHOWN:
            layer.visible = False
            view.set_layer_properties(layers, layer)
        layers.next()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1, 1)
    view.resize(SIZE, SIZE)
    view.zoom_box(box)
    view.save_image(str(png), SIZE, SIZE)


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/logic/rx_sync.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/logic.png")
    if not gds.is_file():
        raise SystemExit(f"plot: no {gds}")
    draw(gds, png)


if __name__ == "__main__":
    main()
