"""Renders the drawn core from build/layout into a small PNG for the docs."""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour
LAYERS = [
    ((64, 18), 0x8080ff),   # deep n-well
    ((64, 20), 0x60a060),   # n-well
    ((65, 20), 0x00c000),   # diffusion
    ((66, 20), 0xff3030),   # poly
    ((67, 20), 0xa040c0),   # li
    ((68, 20), 0x4060ff),   # met1
    ((69, 20), 0xe080e0),   # met2
    ((70, 20), 0x40c0c0),   # met3
    ((89, 44), 0xffd000),   # MIM
    ((71, 20), 0xc08040),   # met4
    ((72, 20), 0x909090),   # met5
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 520, 900)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
