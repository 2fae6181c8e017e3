"""Draw a cell's layout as a small PNG for the datasheet.

    python3 doc/plot_layout.py GDS OUT.png [SIZE]

Shows the wells, diffusion, poly, the four metals and the MIM layer of the
top cell, hierarchy flattened, in a square of SIZE pixels (default 900).
"""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer: (colour, stipple), drawn bottom to top
LAYERS = {
    (64, 20): (0x7fbf7f, 5),   # nwell
    (65, 20): (0x00a000, 1),   # diffusion
    (66, 20): (0xd00000, 1),   # poly
    (67, 20): (0x9090ff, 1),   # li
    (68, 20): (0x2040ff, 1),   # metal1
    (69, 20): (0xff40ff, 1),   # metal2
    (70, 20): (0x00c0c0, 1),   # metal3
    (89, 44): (0x606060, 5),   # MIM (capm)
    (71, 20): (0xc08000, 1),   # metal4
}


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        style = LAYERS.get((props.source_layer, props.source_datatype))
        props.visible = style is not None
        if style:
            props.fill_color = props.frame_color = style[0]
            props.dither_pattern = style[1]
        view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(v) for v in sys.argv[3:4]))
