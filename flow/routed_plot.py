"""Routed logic picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

RESULTS = Path("results/asap7/hacklet/base")
SIZE = 900
LIMIT_BYTES = 200_000

# metal layers M2 to M7 (GDS numbers of the ASAP7 layer map)
SHOWN = {20, 30, 40, 50, 60, 70}


def main(argv):
    if len(argv) != 3:
        print("usage: routed_plot.py RUN_FOLDER OUTPUT.png")
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    gds = run / RESULTS / "6_final.gds"
    properties = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/asap7/KLayout/asap7.lyp"
    for path in (gds, properties):
        if not path.is_file():
            print(f"error: {path} is missing")
            return 1

    # load the layout with the kit's colours
    print(f"drawing {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(properties))
    view.max_hier()

    # keep only the routing metals, drawn solid
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        visible = node.source_layer in SHOWN and node.source_datatype == 0
        node.visible = visible
        if visible:
            node.dither_pattern = 0
            shown += 1
        layers.next()
    if shown == 0:
        print("error: no routing layer found in the layer properties")
        return 1

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), SIZE, SIZE)

    size = output.stat().st_size
    print(f"wrote {output}, {size // 1000} kB, {shown} layers", flush=True)
    if size > LIMIT_BYTES:
        print(f"error: {output} is over {LIMIT_BYTES // 1000} kB")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
