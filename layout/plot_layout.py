#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    small PNG of each drawn block
# ----------------------------------------------------------------------------
"""Usage: plot_layout.py [--no-text] LAYOUT.gds [...]   (run with $PYTHON_EXE)

Writes doc/plots/CELL.png from the built layout with the kit's layer colours.
--no-text leaves out the labels, which crowd a picture of the whole macro."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PIXELS = 640


def plot(path, text=True):
    view = lay.LayoutView()
    view.load_layout(str(path), False)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("text-visible", "true" if text else "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(120, round(PIXELS * box.height() / box.width()))
    out = ROOT / "doc/plots" / f"{Path(path).stem}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), PIXELS, min(height, 2 * PIXELS))
    return out


if __name__ == "__main__":
    names = [name for name in sys.argv[1:] if name != "--no-text"]
    if not names:
        raise SystemExit(__doc__.splitlines()[0])
    for name in names:
        print(plot(name, "--no-text" not in sys.argv[1:]))
