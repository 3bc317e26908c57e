# Layout picture for the README

import sys

import klayout.db as db
import klayout.lay as lay

# Show the drawing layers, not the implants and markers
SHOWN = {(64, 20): "#c8b400", (65, 20): "#2e8b57", (65, 44): "#6b8e23", (66, 20): "#d03030",
         (67, 20): "#7b68ee", (68, 20): "#1e6fd9", (69, 20): "#d96f1e", (70, 20): "#8a2be2",
         (71, 20): "#00a0a0", (89, 44): "#505050", (66, 13): "#ff69b4"}


def main(gds, png):
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key in SHOWN
        if layer.visible:
            layer.fill_color = layer.frame_color = int(SHOWN[key][1:], 16)
            layer.dither_pattern = 5
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    width = 900
    view.save_image(png, width, int(width * box.height() / box.width()))
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/gds/putrail.gds", "doc/putrail_layout.png")))
