#!/usr/bin/env python3
"""Picture of the drawn array for the design notes."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {"1/0", "8/0", "10/0", "30/0", "50/0"}  # Activ, Metal1 to Metal4


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=800)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
    view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.size, arguments.size)


if __name__ == "__main__":
    main()
