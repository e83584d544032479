"""Draw a drawn block's GDS as a small PNG for the datasheet.

    $PYTHON_EXE layout/plot_layout.py build/layout/flonda_damped.gds doc/img/layout_damped.png

Uses KLayout's Python module. Only the layers that show the plan are drawn:
wells, diffusion, poly, metal1 to metal5 and the MIM capacitor.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer/datatype, fill colour and name
LAYERS = [
    ((64, 18), 0x7a5cff, "dnwell"),
    ((64, 20), 0xb0a060, "nwell"),
    ((65, 20), 0x20a020, "diff"),
    ((65, 44), 0x60c060, "tap"),
    ((66, 20), 0xd02020, "poly"),
    ((67, 20), 0x6060a0, "li1"),
    ((68, 20), 0x3070ff, "met1"),
    ((69, 20), 0xd0a000, "met2"),
    ((70, 20), 0x20c0c0, "met3"),
    ((89, 44), 0xff60ff, "capm"),
    ((71, 20), 0x909090, "met4"),
    ((72, 20), 0x505050, "met5"),
]

WIDTH = 1000


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = int(WIDTH * box.height() / box.width()) if box.width() else WIDTH
    view.save_image(png, WIDTH, max(height, 100))
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
