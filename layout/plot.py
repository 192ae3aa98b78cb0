# ==============================================================================
# plot.py  Picture of the drawn core for the datasheet
# ==============================================================================
import os
import sys

import klayout.lay as lay

# layers shown, bottom to top: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x9ab0d0),  # nwell
    (65, 20, 0x3c9a3c),  # diffusion
    (66, 20, 0xd03c3c),  # poly
    (67, 20, 0x9c6ad6),  # local interconnect
    (68, 20, 0x4a7ae8),  # metal1
    (69, 20, 0xe0a030),  # metal2
    (70, 20, 0x30b0b0),  # metal3
    (71, 20, 0xc060a0),  # metal4
    (72, 20, 0x808080),  # metal5
]


def main(gds, png, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png}, {box.width():.0f} by {box.height():.0f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3 or not os.path.exists(sys.argv[1]):
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
