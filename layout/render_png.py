"""Render the drawn core's GDS to a small PNG with KLayout's Python module, headless.

    $PYTHON_EXE layout/render_png.py build/layout/soko_core.gds doc/soko_core_layout.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype, fill colour, frame colour and dither pattern, drawn bottom first
LAYERS = [
    ((64, 18), 0x6070a0, 0x404880, 5),    # deep n-well
    ((64, 20), 0x80a0ff, 0x4060c0, 9),    # n-well
    ((65, 20), 0x40c040, 0x208020, 0),    # diffusion
    ((65, 44), 0xe0e040, 0x909020, 0),    # tap
    ((66, 20), 0xe04040, 0x902020, 0),    # poly
    ((66, 13), 0xb04070, 0x802050, 1),    # poly resistor marker
    ((67, 20), 0x9060c0, 0x604080, 3),    # local interconnect
    ((68, 20), 0x4080ff, 0x2050c0, 2),    # metal1
    ((69, 20), 0xff80c0, 0xc05090, 2),    # metal2
    ((70, 20), 0x40e0e0, 0x20a0a0, 2),    # metal3
    ((89, 44), 0xffa040, 0xc07020, 1),    # MIM capacitor
    ((71, 20), 0xc0c0c0, 0x808080, 1),    # metal4
]


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: render_png.py LAYOUT.gds OUT.png")
    source, target = arguments
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"render_png: cannot read {source}: {error}")
    top = layout.top_cell()
    if top is None:
        sys.exit(f"render_png: {source} has no top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    index = view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = dither
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    box = top.dbbox()
    width = 900
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)
    print(f"render_png: wrote {target} ({width} x {height}) from {source}, cell {top.name}")


if __name__ == "__main__":
    main(sys.argv[1:])
