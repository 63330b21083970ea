"""Routed logic layout: generates doc/img/logic_layout.png from the flow's final GDS"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7"
PIXELS = 640
LIMIT_BYTES = 200_000

# Layers drawn and their colours: the routing metals, with the cells' own layers left out so the wires show
COLOURS = {"M2": 0x4060d0, "M3": 0x30a050, "M4": 0xd04040, "M5": 0xd0a020, "M6": 0x9040c0, "M7": 0x20a0b0}


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow" / "results" / "asap7" / "ranzel"
               / "base" / "6_final.gds")
    image = ROOT / "doc" / "img" / "logic_layout.png"
    properties = PLATFORM / "KLayout" / "asap7.lyp"
    for path in (gds, properties):
        if not path.is_file():
            sys.exit(f"flow-plot: {path} is missing")

    # Load the layout with the kit's layer colours
    print(f"flow-plot: drawing {gds}", file=sys.stderr)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Hide the cells' inner layers
    # The kit names each entry as "20 / 0 M2 drawing"
    for node in view.each_layer():
        words = node.name.split()
        shown = len(words) >= 5 and words[3] in COLOURS and words[4] == "drawing"
        node.visible = shown
        if shown:
            node.fill_color = node.frame_color = COLOURS[words[3]]
            node.dither_pattern = 0
    view.zoom_fit()

    # Write the image and check its size
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), PIXELS, PIXELS)
    size = image.stat().st_size
    print(f"flow-plot: wrote {image} ({size} bytes)", file=sys.stderr)
    if size > LIMIT_BYTES:
        sys.exit(f"flow-plot: {image} is {size} bytes, over {LIMIT_BYTES}")


if __name__ == "__main__":
    main()
