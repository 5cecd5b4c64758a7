# Generates doc/array_layout.png from the built GDS: run with $PYTHON_EXE (it needs the klayout module).
import argparse

import klayout.db as db
import klayout.lay as lay

# layer, colour and KLayout stipple, from the bottom up
LAYERS = [
    ((65, 20), 0x3fa34d, 0, "diffusion"),
    ((65, 44), 0x8fd19e, 0, "tap"),
    ((66, 20), 0xd62728, 0, "poly"),
    ((67, 20), 0x9467bd, 2, "local interconnect"),
    ((68, 20), 0x1f77b4, 2, "metal 1"),
    ((69, 20), 0xe377c2, 2, "metal 2"),
    ((70, 20), 0x17becf, 2, "metal 3"),
    ((71, 20), 0xbcbd22, 3, "metal 4"),
]


def main():
    parser = argparse.ArgumentParser(description="Draw the array's layout as a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.remove_unused_layers()
    view.zoom_fit()

    box = view.cellview(index).cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
