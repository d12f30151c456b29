#!/usr/bin/env python3
"""Writes doc/layout.png from build/layout/rotor_ota.gds (make layout_png)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "rotor_ota.gds"
PNG = ROOT / "doc" / "layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# drawn layers only, so that implants and markers do not hide the wiring
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.add_missing_layers()
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    bbox = layout.top_cell().dbbox()
    height = 900
    width = int(height * bbox.width() / bbox.height())
    view.save_image(str(PNG), width, height)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
