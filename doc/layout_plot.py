"""Draws the datasheet's layout pictures of the drawn core from the GDS that `make layout` writes."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ("lna_core", "squarer")
HEIGHT = 600


def draw(gds, png, height=HEIGHT, margin=2, shown=None):
    """One picture of the top cell; shown, where given, names the only layers drawn."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    if shown is not None:
        layers = view.begin_layers()
        while not layers.at_end():
            layer = layers.current()
            if layer.name.split(".")[0] not in shown:
                layer.visible = False
                view.set_layer_properties(layers, layer)
            layers.next()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(margin, margin)
    width = int(height * box.width() / box.height())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    for cell in CELLS:
        gds = source / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"layout_plot: no {gds}")
        draw(gds, target / f"{cell}_layout.png")


if __name__ == "__main__":
    main()
