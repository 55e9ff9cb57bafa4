#!/usr/bin/env python3
# ============================================================================
# layout.py : generates layout.png, the routed rx_logic block
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_RUN = ROOT / "build" / "flow"
DESIGN = Path("results") / "asap7" / "rx_logic" / "base"
OUTPUT = Path(__file__).resolve().parent / "layout.png"
PIXELS = 720
LIMIT_BYTES = 200_000

# Layers drawn: M1 to M5 and the vias between them. The rest hides the
# routing under the cells and the power grid above M5.
METALS = {(19, 0): 0x9e9e9e, (20, 0): 0x1f5fbf, (30, 0): 0x2e9e3e, (40, 0): 0xe08a00,
          (50, 0): 0xc8102e}
VIAS = {(21, 0): 0x000000, (25, 0): 0x000000, (35, 0): 0x000000, (45, 0): 0x000000}
CAPTION = (235, 5)


def layer_properties():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("layout.py: FLOW_HOME is not set")
    path = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not path.is_file():
        sys.exit("layout.py: %s is missing" % path)
    return path


def main():
    parser = argparse.ArgumentParser(description="Draw the routed rx_logic from a flow run.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="flow work folder")
    parser.add_argument("--label", default="flow bench run", help="run named in the caption")
    arguments = parser.parse_args()

    gds = Path(arguments.run) / DESIGN / "6_final.gds"
    if not gds.is_file():
        sys.exit("layout.py: %s is missing" % gds)

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    layout = view.cellview(index).layout()
    top = view.cellview(index).cell
    box = top.dbbox()

    # vias must be there, or the GDS was streamed without the kit's LEF
    via_layer = layout.find_layer(db.LayerInfo(21, 0))
    if box.empty() or via_layer is None or top.begin_shapes_rec(via_layer).at_end():
        sys.exit("layout.py: %s has no geometry or no V1 vias" % gds)

    # caption above the block
    caption = layout.layer(db.LayerInfo(*CAPTION))
    text = "rx_logic routed, ASAP7, M1-M5 (%s)" % arguments.label
    top.shapes(caption).insert(db.DText(text, db.DTrans(box.left, box.top + 0.06 * box.height())))

    properties = lay.LayerProperties()
    properties.source = "%d/%d" % CAPTION
    properties.frame_color = 0x000000
    properties.fill_color = 0x000000
    view.insert_layer(view.end_layers(), properties)

    colours = {**METALS, **VIAS}
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key in colours or key == CAPTION
        if key in colours:
            layer.fill_color = colours[key]
            layer.frame_color = colours[key]
            layer.dither_pattern = 0 if key in VIAS else 2
            layer.transparent = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "%g" % (0.02 * box.width()))
    view.max_hier()
    view.zoom_box(db.DBox(box.left - 0.03 * box.width(), box.bottom - 0.03 * box.height(),
                          box.right + 0.03 * box.width(), box.top + 0.12 * box.height()))
    view.save_image_with_options(str(OUTPUT), PIXELS, PIXELS, 0, 1, 0, db.DBox(), False)

    size = OUTPUT.stat().st_size
    if size > LIMIT_BYTES:
        sys.exit("layout.py: %s is %d bytes, over %d" % (OUTPUT, size, LIMIT_BYTES))
    print("wrote %s (%d bytes) from %s" % (OUTPUT, size, gds))


if __name__ == "__main__":
    main()
