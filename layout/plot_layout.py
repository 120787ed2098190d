import sys

import klayout.lay as lay

# IHP layer, colour
LAYERS = [
    ((31, 0), "#c8c8c8"),   # NWell
    ((1, 0), "#3cb043"),    # Activ
    ((5, 0), "#d03030"),    # GatPoly
    ((128, 0), "#ff9000"),  # PolyRes
    ((8, 0), "#3060ff"),    # Metal1
    ((10, 0), "#a040ff"),   # Metal2
    ((30, 0), "#00b0b0"),   # Metal3
    ((50, 0), "#e0c000"),   # Metal4
    ((67, 0), "#ff60a0"),   # Metal5
    ((36, 0), "#806040"),   # MIM
    ((126, 0), "#707070"),  # TopMetal1
    ((134, 0), "#404040"),  # TopMetal2
]


def main(gds, png, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if layer in (126, 134) else 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, pixels, int(pixels * box.height() / box.width()))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 800)
