#!/usr/bin/env python3
"""Write doc/plots/layout.png, the drawn blocks side by side from their GDS in build/layout, drawn with KLayout."""
import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["pa_core", "preamp", "bias_mirror", "trim_comparator", "bb_ladder", "bb_buffer"]
GAP_UM = 20
NAME_LAYER = (255, 0)

# GDS layer, colour, stipple (0 solid, 1 hollow, 5 dotted)
LAYERS = [
    ((64, 18), 0x8080ff, 1),   # deep n-well
    ((64, 20), 0x40a040, 1),   # n-well
    ((65, 20), 0x00c000, 0),   # diffusion
    ((65, 44), 0xc08000, 0),   # tap
    ((66, 20), 0xff0000, 0),   # poly
    ((66, 13), 0xff8000, 1),   # poly resistor marker
    ((68, 20), 0x4040ff, 5),   # metal 1
    ((69, 20), 0xff40ff, 5),   # metal 2
    ((70, 20), 0x00c0c0, 5),   # metal 3
    ((71, 20), 0xc0c000, 5),   # metal 4
    ((72, 20), 0x808080, 5),   # metal 5
    ((89, 44), 0x804000, 1),   # MIM
    (NAME_LAYER, 0x000000, 1),  # block names
]


def side_by_side(gds_folder, blocks):
    """One layout holding every block's GDS in a row, bottoms aligned, each named below."""
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("blocks")
    names = sheet.layer(*NAME_LAYER)
    x = 0.0
    for block in blocks:
        source = db.Layout()
        source.read(str(gds_folder / f"{block}.gds"))
        cell = sheet.create_cell(block)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        label = db.DText(block, db.DTrans(x + box.width() / 2, -12))
        label.size = 8
        top.shapes(names).insert(label)
        x += box.width() + GAP_UM
    return sheet


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=ROOT / "build/layout", type=Path, help="folder of the built GDS")
    parser.add_argument("--out", default=ROOT / "doc/plots/layout.png", type=Path)
    parser.add_argument("--width", default=1400, type=int)
    args = parser.parse_args()

    sheet = side_by_side(args.gds, BLOCKS)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "8")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(sheet)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, pattern in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.width, height)


if __name__ == "__main__":
    main()
