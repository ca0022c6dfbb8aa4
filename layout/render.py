#!/usr/bin/env python3
# Layout views for the documents
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(cell, width=900):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.exists():
        raise SystemExit(f"render: {gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    out = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(out), width, min(height, 1400))
    print(f"render: {out.relative_to(ROOT)} ({box.width():.1f} x {box.height():.1f} um)")


for name in sys.argv[1:]:
    render(name)
