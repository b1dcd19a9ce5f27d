"""Generates doc/ccca_layout.png, the CCCA layout plot, from the built GDS.

Run by `make layout-plot`: layout/plot_ccca.py build/layout/gostrel_ccca.gds doc/ccca_layout.png
"""
import os
import sys

import klayout.lay as lay

# Layers shown, GDS layer/datatype and colour
LAYERS = [
    ("nwell", 64, 20, 0x9ec5e8),
    ("diff", 65, 20, 0x2e8b57),
    ("tap", 65, 44, 0x6b8e23),
    ("poly", 66, 20, 0xd62728),
    ("li", 67, 20, 0x8c564b),
    ("metal1", 68, 20, 0x1f77b4),
    ("metal2", 69, 20, 0xe377c2),
    ("metal3", 70, 20, 0x17becf),
    ("capm", 89, 44, 0xbcbd22),
    ("metal4", 71, 20, 0x9467bd),
    ("metal5", 72, 20, 0xff7f0e),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]

    # Load the layout
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Set the layer colours
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("nwell", "capm") else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    # Write a small image with the layout's own aspect ratio
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = 560
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot: wrote {png}, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main()
