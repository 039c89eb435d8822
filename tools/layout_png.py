"""Layout picture

Renders a GDS cell to a PNG with KLayout, one colour for each layer of the
capacitor array, and a caption that names the script that drew the cell.
"""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, purpose, fill colour and stipple of each layer shown
LAYERS = [
    ("met2", 69, 20, 0x3060ff, 0),
    ("via2", 69, 44, 0x000000, 0),
    ("met3", 70, 20, 0x20b040, 0),
    ("capm", 89, 44, 0xe0c000, 0),
    ("via3", 70, 44, 0x000000, 0),
    ("met4", 71, 20, 0xd02020, 0),
]


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--caption", required=True)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    print(f"layout_png: reading {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"layout_png: {args.gds} holds no cell")
    box = top.bbox()

    # Put the caption under the cell
    caption_layer = layout.layer(255, 0)
    height = box.height()
    caption = db.Text(args.caption, db.Trans(box.left, box.bottom - height // 12))
    caption.size = height // 30
    top.shapes(caption_layer).insert(caption)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "1")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for name, number, purpose, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{purpose}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"255/0@{index + 1}"
    props.name = "caption"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)

    whole = top.dbbox()
    view.zoom_box(whole.enlarged(whole.width() * 0.02, whole.height() * 0.02))
    ratio = whole.height() / whole.width() * 1.04
    view.save_image(args.png, args.width, int(args.width * ratio))
    print(f"layout_png: wrote {args.png}")


if __name__ == "__main__":
    main()
