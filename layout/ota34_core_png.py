# =============================================================================
# ota34_core_png.py  picture of the ota34_core layout
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/ota34_core.gds"
PNG = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/ota34_core_layout.png"

# layer, colour, dither pattern
SHOWN = [
    ((31, 0),  0x40a040, 9),    # NWell
    ((1, 0),   0x20c020, 5),    # Activ
    ((5, 0),   0xd02020, 5),    # GatPoly
    ((128, 0), 0x802080, 5),    # PolyRes
    ((8, 0),   0x2040ff, 3),    # Metal1
    ((10, 0),  0xc0a000, 3),    # Metal2
    ((30, 0),  0x00c0c0, 3),    # Metal3
    ((50, 0),  0xff60a0, 3),    # Metal4
    ((67, 0),  0x8080ff, 12),   # Metal5
    ((126, 0), 0xff8000, 12),   # TopMetal1
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(str(GDS), True)
view.max_hier()
for (number, datatype), colour, pattern in SHOWN:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@{index + 1}"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 900, 900)
print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")
