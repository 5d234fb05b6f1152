"""Picture of a layout for the datasheet: the drawn tx_final, or the routed logic of the flow."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

HIDDEN = {(63, 0), (40, 0), (51, 0), (52, 0)}   # PCell texts and device markers


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/tx_final.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/tx_final-layout.png")
    parser.add_argument("--size", default="1400x740", help="width x height in pixels")
    args = parser.parse_args()
    width, height = (int(part) for part in args.size.split("x"))
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                              / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, width, height)


if __name__ == "__main__":
    main()
