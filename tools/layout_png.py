"""Layout picture

Renders the top cells of one or more GDS files side by side to a PNG with
KLayout, with a caption that names the scripts that drew them.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer, purpose, fill colour and stipple of each layer shown, by layer set
LAYER_SETS = {
    "array": [
        ("met2", 69, 20, 0x3060ff, 0),
        ("via2", 69, 44, 0x000000, 0),
        ("met3", 70, 20, 0x20b040, 0),
        ("capm", 89, 44, 0xe0c000, 0),
        ("via3", 70, 44, 0x000000, 0),
        ("met4", 71, 20, 0xd02020, 0),
    ],
    "devices": [
        ("nwell", 64, 20, 0xe8e8e8, 0),
        ("diff", 65, 20, 0x40a040, 0),
        ("tap", 65, 44, 0x90c890, 0),
        ("poly", 66, 20, 0xd03030, 0),
        ("li", 67, 20, 0x8060c0, 0),
        ("met1", 68, 20, 0x3060ff, 0),
        ("met2", 69, 20, 0x30b0d0, 0),
        ("met3", 70, 20, 0x20b040, 0),
        ("capm", 89, 44, 0xe0c000, 0),
    ],
}

# space between cells and the height of their names, in um
GAP_UM = 8.0
NAME_UM = 1.2


def combine(paths):
    """One layout holding the top cell of each file, placed west to east with its name below."""
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("picture")
    text_layer = combined.layer(255, 0)
    x = 0
    for path in paths:
        print(f"layout_png: reading {path}")
        source = db.Layout()
        source.read(str(path))
        cell = source.top_cell()
        if cell is None:
            sys.exit(f"layout_png: {path} holds no cell")
        target = combined.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.bbox()
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - box.left, -box.bottom)))
        if len(paths) > 1:
            name = db.Text(cell.name, db.Trans(x, -int(2 * NAME_UM * 1000)))
            name.size = int(NAME_UM * 1000)
            top.shapes(text_layer).insert(name)
        x += box.width() + int(GAP_UM * 1000)
    return combined, top


def main():
    parser = argparse.ArgumentParser(description="Render GDS cells side by side to a PNG.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--caption", required=True)
    parser.add_argument("--layers", choices=sorted(LAYER_SETS), default="array")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout, top = combine([Path(path) for path in args.gds])
    box = top.bbox()

    # Put the caption under the cells
    caption_layer = layout.layer(255, 0)
    height = max(box.height(), box.width() // 4)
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
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.clear_layers()
    for name, number, purpose, colour, stipple in LAYER_SETS[args.layers]:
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
