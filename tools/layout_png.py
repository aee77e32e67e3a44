"""Render a GDS cell to a PNG with KLayout in batch: python3 tools/layout_png.py GDS CELL PNG [WIDTH]."""

import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layer numbers and the colours used for them
LAYERS = [
    ((31, 0), "#ddddff", "NWell"),
    ((1, 0), "#33aa33", "Activ"),
    ((5, 0), "#dd3333", "GatPoly"),
    ((8, 0), "#3355dd", "Metal1"),
    ((10, 0), "#cc55cc", "Metal2"),
    ((30, 0), "#ddaa22", "Metal3"),
    ((50, 0), "#22aaaa", "Metal4"),
    ((67, 0), "#888888", "Metal5"),
    ((36, 0), "#aa6633", "MIM"),
    ((126, 0), "#55aa55", "TopMetal1"),
]


def render(gds, cell, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    view.max_hier()
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell).cell_index(), index)
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) > 4 else 1200)
