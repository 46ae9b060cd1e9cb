"""Krevo macro layout picture"""
import sys

import klayout.db as db
import klayout.lay as lay

# Draw the metals and devices only, with each layer's colour
LAYERS = [
    ("Activ", 1, 0, 0x00ff00), ("GatPoly", 5, 0, 0xbf4026), ("NWell", 31, 0, 0x268c6b),
    ("Metal1", 8, 0, 0x39bfff), ("Metal2", 10, 0, 0xccccd9), ("Metal3", 30, 0, 0xd80000),
    ("RES", 24, 0, 0xffe6bf), ("SalBlock", 28, 0, 0x9bbf00),
]


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(int(width * box.height() / box.width()), 100)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"layout_plot: wrote {png}, {width} by {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
