"""Picture of the drawn tx_final for the datasheet, from the GDS that the Makefile builds."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

HIDDEN = {(63, 0), (40, 0), (51, 0), (52, 0)}   # PCell texts and device markers


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/tx_final.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/tx_final-layout.png")
    args = parser.parse_args()
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                              / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, 1400, 740)


if __name__ == "__main__":
    main()
