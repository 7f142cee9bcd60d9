# ============================================================================
# plot.py                 picture of the drawn limiting cell
# ============================================================================
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {28, 32, 40, 51, 52, 111, 128}
WIDTH = 480


def main(gds, png):
    view = klay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Markers that only the decks read would hide the devices.
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if properties.source_layer in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()

    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main(*sys.argv[1:3])
