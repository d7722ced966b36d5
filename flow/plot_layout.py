import os
import re
import sys
from pathlib import Path

import klayout.lay as lay

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
WIDTH = 800                  # px, square like the core
SHOWN = re.compile(r"\b(M[2-9]) drawing")
# the kit's own colours are pale and wash out on a small picture
COLOURS = {"M2": 0x3f7fff, "M3": 0xff4040, "M4": 0x40d040, "M5": 0xffb000, "M6": 0xd040d0, "M7": 0x40d0d0,
           "M8": 0xa0a0a0, "M9": 0xffffff}


def main(results, target):
    layout = Path(results) / "6_final.gds"
    if not layout.is_file():
        print(f"no routed layout at {layout}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(layout), True)
    view.load_layer_props(str(PLATFORM / "KLayout" / "asap7.lyp"))
    view.max_hier()

    # The cells' own layers hide the routing, so only the routing layers are drawn.
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        shown = SHOWN.search(properties.name)
        properties.visible = bool(shown)
        properties.dither_pattern = 0
        properties.transparent = False
        if shown:
            properties.fill_color = properties.frame_color = COLOURS[shown[1]]
        view.set_layer_properties(layers, properties)
        layers.next()

    view.zoom_fit()
    view.save_image(str(target), WIDTH, WIDTH)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
