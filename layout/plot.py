# Core layout plot
#
# Generates the PNG of the core layout that the documents show, from the GDS
# that make layout writes. Run it with a Python that has the klayout module:
#   $PYTHON_EXE layout/plot.py build/layout/senbal_core.gds doc/core_layout.png

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype: fill colour, stipple (0 solid, 1 hollow, 5 and 9 hatched)
LAYERS = {
    (64, 20): (0xc8c8f0, 1),    # nwell
    (65, 20): (0x20a020, 0),    # diffusion
    (66, 20): (0xd03030, 0),    # poly
    (66, 13): (0xff9020, 0),    # poly resistor
    (67, 20): (0xa070d0, 0),    # local interconnect
    (68, 20): (0x3050ff, 5),    # metal1
    (69, 20): (0xe040e0, 9),    # metal2
    (70, 20): (0x20c0c0, 5),    # metal3
    (71, 20): (0xc8b820, 9),    # metal4
    (89, 44): (0x806020, 1),    # MIM top plate
}
WIDTH = 1600


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Show only the drawing layers above, in their colours
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        style = LAYERS.get((props.source_layer, props.source_datatype))
        props.visible = style is not None
        if style:
            props.fill_color, props.dither_pattern = style
            props.frame_color = style[0]
        view.set_layer_properties(layer, props)
        layer.next()

    # Fit the top cell and write the image at the cell's aspect ratio
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width()) + 40
    view.save_image(png, WIDTH, height)
    print(f"plot: wrote {png}, {WIDTH} x {height} px, core {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
