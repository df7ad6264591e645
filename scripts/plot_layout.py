#!/usr/bin/env python3
"""Write doc/plots/pa_core_layout.png, a view of build/layout/pa_core.gds drawn with KLayout."""
import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# GDS layer, colour, stipple (0 solid, 1 hollow, 5 dotted)
LAYERS = [
    ((64, 18), 0x8080ff, 1),   # deep n-well
    ((64, 20), 0x40a040, 1),   # n-well
    ((65, 20), 0x00c000, 0),   # diffusion
    ((65, 44), 0xc08000, 0),   # tap
    ((66, 20), 0xff0000, 0),   # poly
    ((68, 20), 0x4040ff, 5),   # metal 1
    ((69, 20), 0xff40ff, 5),   # metal 2
    ((70, 20), 0x00c0c0, 5),   # metal 3
    ((71, 20), 0xc0c000, 5),   # metal 4
    ((89, 44), 0x804000, 1),   # MIM
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=ROOT / "build/layout/pa_core.gds", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/plots/pa_core_layout.png", type=Path)
    parser.add_argument("--width", default=1000, type=int)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), False)
    layout = view.cellview(0).layout()
    for (layer, datatype), colour, pattern in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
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
