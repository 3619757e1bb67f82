"""Metal layers of the routed control logic as a PNG: $PYTHON_EXE flow/plot.py GDS PNG."""

import sys

import klayout.lay as lay

SIZE = 640

# sky130 drawing layers, bottom to top: colour and klayout dither pattern (0 solid, 1 hollow)
LAYERS = {
    (68, 20): ("met1", 0x90caf9, 0),
    (69, 20): ("met2", 0xfb8c00, 0),
    (70, 20): ("met3", 0x2e7d32, 0),
    (71, 20): ("met4", 0x8e24aa, 1),
    (72, 20): ("met5", 0xe53935, 1),
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    view.clear_layers()
    for (layer, datatype), (name, colour, dither) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, SIZE, SIZE, 0, 0, 0, view.box(), False)


if __name__ == "__main__":
    main(*sys.argv[1:])
