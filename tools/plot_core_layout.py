"""Render build/layout/atitherm_core.gds to doc/core_layout.png with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/atitherm_core.gds")
PNG = Path("doc/core_layout.png")
WIDTH = 1600
HEIGHT = 520

# well, diffusion and metals only, so the plot reads at this size
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not GDS.is_file():
        print(f"{GDS} is missing; run make layout", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS))
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    view.save_image(str(PNG), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
