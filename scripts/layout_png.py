"""Layout pictures of the drawn cells."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Layers shown, as GDS layer/datatype: wells, diffusion, poly, metals and the MIM plate
SHOWN = ["64/18", "64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        shown = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        node.visible = shown
        layers.next()
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to draw, by default every GDS in build/gds")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # Find the cells that have a layout
    gds_dir = Path(args.gds)
    cells = args.cells or sorted(path.stem for path in gds_dir.glob("*.gds"))
    if not cells:
        sys.exit(f"no layout in {gds_dir}")

    # Render each one
    for cell in cells:
        gds = gds_dir / f"{cell}.gds"
        png = Path(args.out) / f"{cell}.png"
        print(f"layout_png: {gds} -> {png}", flush=True)
        render(gds, png, args.width)
        print(f"layout_png: {png} is {png.stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    main()
