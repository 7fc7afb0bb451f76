"""Render build/layout/CELL.gds to doc/CELL_layout.png with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# well, diffusion and metals only, so the plot reads at this size
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", help="a cell drawn by make layout, such as atitherm_core")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=520)
    arguments = parser.parse_args()

    gds = Path("build/layout") / f"{arguments.cell}.gds"
    png = Path("doc") / f"{arguments.cell.removeprefix('atitherm_')}_layout.png"
    if not gds.is_file():
        print(f"{gds} is missing; run make layout", file=sys.stderr)
        return 1

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    view.save_image(str(png), arguments.width, arguments.height)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
