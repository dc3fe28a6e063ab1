"""Small PNG of a GDS for the README: python3 layout/plot_layout.py IN.gds OUT.png"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer: (fill colour, dither pattern); drawn bottom to top
LAYERS = {
    (31, 0): (0xC8E6C9, 1),   # NWell
    (1, 0): (0x2E7D32, 0),    # Activ
    (5, 0): (0xD32F2F, 0),    # GatPoly
    (8, 0): (0x1565C0, 2),    # Metal1
    (10, 0): (0x6A1B9A, 3),   # Metal2
    (30, 0): (0xEF6C00, 5),   # Metal3
    (50, 0): (0x00838F, 9),   # Metal4
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), (colour, pattern) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 240)


if __name__ == "__main__":
    main(*sys.argv[1:3])
