#!/usr/bin/env python3
# Khaviq array picture

import sys

import klayout.db as db
import klayout.lay as lay

# Draw the layers that show the floorplan, not every implant
SHOWN = [(64, 20), (66, 20), (65, 20), (68, 20), (69, 20), (70, 20), (71, 20)]


def main():
    if len(sys.argv) != 3:
        print("usage: plot_array.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    source, target = sys.argv[1:]
    print(f"plot_array: reading {source}", file=sys.stderr)
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    layout = view.cellview(0).layout()
    view.clear_layers()
    for layer, datatype in SHOWN:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        view.init_layer_properties(properties)
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(target, 900, 860)
    print(f"plot_array: wrote {target}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
