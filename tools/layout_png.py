"""Write a PNG of a GDS file with the kit's layer colours."""

import argparse
import os

import klayout.lay as lay

# layers worth showing at this scale: wells, diffusion, poly, metals, vias and the MIM plate
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (68, 44), (69, 44), (70, 44), (71, 44), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    shown = view.begin_layers()
    while not shown.at_end():
        properties = shown.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        shown.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(args.out, args.width, args.height)


if __name__ == "__main__":
    main()
