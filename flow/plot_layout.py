import os
import re
import sys
from pathlib import Path

import klayout.lay as lay

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
WIDTH = 800                  # px, square like the core
SHOWN = re.compile(r"\b(M[2-9]|V[1-8]) drawing")


def main(results, target):
    layout = Path(results) / "6_final.gds"
    if not layout.is_file():
        print(f"no routed layout at {layout}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(layout), True)
    view.load_layer_props(str(PLATFORM / "KLayout" / "asap7.lyp"))
    view.max_hier()

    # The cells' own layers hide the routing, so only the routing layers are drawn.
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = bool(SHOWN.search(properties.name))
        properties.dither_pattern = 0
        properties.transparent = False
        view.set_layer_properties(layers, properties)
        layers.next()

    view.zoom_fit()
    view.save_image(str(target), WIDTH, WIDTH)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
