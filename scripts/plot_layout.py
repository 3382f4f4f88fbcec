import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# DRAWING ORDER AND COLOURS
LAYERS = [
    ((31, 0), "#b8d8b8", "NWell"),
    ((1, 0), "#3c9a3c", "Activ"),
    ((14, 0), "#d8b070", "pSD"),
    ((5, 0), "#c83232", "GatPoly"),
    ((8, 0), "#3050c8", "Metal1"),
    ((10, 0), "#8a8a8a", "Metal2"),
    ((30, 0), "#d06ad0", "Metal3"),
    ((50, 0), "#e08a20", "Metal4"),
    ((67, 0), "#20a0a0", "Metal5"),
    ((36, 0), "#f0e040", "MIM"),
    ((126, 0), "#805030", "TopMetal1"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="integrator1")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=1000)
    options = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(options.gds, True)
    layout = view.cellview(index).layout()
    view.cellview(index).set_cell_name(options.cell)
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0 if number in (31, 36) else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(options.png, options.width, options.height)
    bbox = layout.cell(options.cell).dbbox()
    print(f"{options.png}: {bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    main()
