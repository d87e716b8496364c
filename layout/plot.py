"""Renders the drawn core's GDS to a PNG (metal and device layers)."""
import sys

import klayout.lay as lay


LAYERS = [
    ("nwell", 64, 20, "#d0d0ff"),
    ("diff", 65, 20, "#60c060"),
    ("tap", 65, 44, "#a0e0a0"),
    ("poly", 66, 20, "#ff4040"),
    ("li1", 67, 20, "#a0a0ff"),
    ("met1", 68, 20, "#4060ff"),
    ("met2", 69, 20, "#ff60ff"),
    ("met3", 70, 20, "#00c0c0"),
    ("capm", 89, 44, "#ffa000"),
    ("met4", 71, 20, "#c0a000"),
    ("met5", 72, 20, "#808080"),
]


def main(gds, png, width=1600, height=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py GDS PNG [WIDTH HEIGHT]")
    main(sys.argv[1], sys.argv[2], *[int(v) for v in sys.argv[3:5]])
