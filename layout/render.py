"""Render a GDS into a PNG with KLayout: $PYTHON_EXE layout/render.py GDS PNG [WIDTH_PX] [x1 y1 x2 y2 in um]."""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, colour, and whether the layer is drawn hatched (the lower layers) or as an outline
LAYERS = [
    ((64, 20), 0x80c080, "nwell", 2), ((65, 20), 0x40c040, "diff", 1), ((65, 44), 0x2080ff, "tap", 1),
    ((66, 20), 0xff4040, "poly", 1), ((67, 20), 0xc080ff, "li", 1), ((68, 20), 0x4060ff, "m1", 1),
    ((69, 20), 0xff80c0, "m2", 1), ((70, 20), 0x20c0c0, "m3", 1), ((89, 44), 0xffc000, "capm", 2),
    ((71, 20), 0xa05020, "m4", 1),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.3")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour, name, style in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5 if style == 1 else 1
        props.transparent = style == 2
        view.insert_layer(view.end_layers(), props)
    labels = lay.LayerPropertiesNode()
    labels.source = "*/5@1"
    view.insert_layer(view.end_layers(), labels)
    if len(sys.argv) > 7:
        x1, y1, x2, y2 = map(float, sys.argv[4:8])
        box = db.DBox(x1, y1, x2, y2)
    else:
        box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    del layout


if __name__ == "__main__":
    main()
