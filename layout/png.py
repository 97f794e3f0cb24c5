import sys

import klayout.lay as lay

# LAYERS
# (layer, datatype, fill colour, dither pattern), drawn bottom first
LAYERS = [
    (31, 0, 0x80c0ff, 1),   # NWell
    (1, 0, 0x00c000, 0),    # Activ
    (5, 0, 0xff0000, 0),    # GatPoly
    (8, 0, 0x0000ff, 5),    # Metal1
    (10, 0, 0xc000c0, 5),   # Metal2
    (30, 0, 0xe08000, 5),   # Metal3
    (50, 0, 0x00a0a0, 5),   # Metal4
    (67, 0, 0x806000, 5),   # Metal5
    (36, 0, 0xff60a0, 3),   # MIM
    (126, 0, 0x606060, 9),  # TopMetal1
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(200, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
