import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "sp_int1.gds"
PNG = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "sp_int1_layout.png"

# LAYERS SHOWN, BOTTOM TO TOP
SHOWN = [
    ((1, 0), 0x80c080, "Activ"),
    ((5, 0), 0xd04040, "GatPoly"),
    ((128, 0), 0xe0a040, "PolyRes"),
    ((8, 0), 0x4060d0, "Metal1"),
    ((10, 0), 0x40a0d0, "Metal2"),
    ((30, 0), 0x60c0a0, "Metal3"),
    ((50, 0), 0xa060c0, "Metal4"),
    ((67, 0), 0x909090, "Metal5"),
    ((36, 0), 0xc0c040, "MIM"),
    ((134, 0), 0xd080a0, "TopMetal2"),
]

if not GDS.is_file():
    sys.exit(f"{GDS} is missing; run make layout first")
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.max_hier()
for (layer, datatype), colour, name in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 700, 900)
print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")
