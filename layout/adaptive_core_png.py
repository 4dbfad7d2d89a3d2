# ============================================================================
# adaptive_core_png.py  PNG of the drawn adaptive core, KLayout in batch
# ============================================================================
# Run with the Python that has the klayout module ($PYTHON_EXE):
#   $PYTHON_EXE layout/adaptive_core_png.py build/gds/adaptive_core.gds doc/adaptive_core.png
import sys

import klayout.db as db
import klayout.lay as lay

# layer: (fill colour, name) for the layers worth seeing at this scale
COLOURS = {
    (64, 20): (0x8c8cff, "nwell"), (65, 20): (0x00cc66, "diff"), (65, 44): (0x99cc00, "tap"),
    (66, 20): (0xff3333, "poly"), (66, 13): (0xff9900, "poly resistor"), (67, 20): (0xcc66ff, "li"),
    (68, 20): (0x3399ff, "met1"), (69, 20): (0xff66cc, "met2"), (70, 20): (0x33cccc, "met3"),
    (89, 44): (0x996633, "capm"), (71, 20): (0x666666, "met4"), (70, 5): (0x000000, "port labels"),
}


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), (colour, name) in COLOURS.items():
        info = layout.find_layer(layer, datatype)
        if info is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (70, 71, 89) else 2
        props.transparent = layer in (70, 71, 89)
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().bbox().to_dtype(layout.dbu)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
