# pelosc core picture

import argparse
import os
import pathlib

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


# Write the picture of the core. doc/pelosc_core.png is generated from the GDS by
# `make plot` and is never edited by hand.
def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of the core layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    arguments = parser.parse_args()

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(arguments.gds, True)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect ratio that of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    output = pathlib.Path(arguments.png)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), arguments.width, height)
    print(f"plot_core: {output} written, {arguments.width} x {height} pixels, generated from {arguments.gds}")


if __name__ == "__main__":
    main()
