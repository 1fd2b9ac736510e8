# Generates doc/plots/timer_layout.png from the GDS of the last flow run.
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
RUN = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
GDS = RUN / "orfs" / "results" / "ihp-sg13g2" / "sp_trim_timer" / "base" / "6_final.gds"
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
PNG = ROOT / "doc" / "plots" / "timer_layout.png"

for path in (GDS, LAYER_PROPERTIES):
    if not path.is_file():
        sys.exit(f"{path} is missing; run python3 benches/flow/flow.py first")

view = lay.LayoutView()
view.load_layout(str(GDS), str(LAYER_PROPERTIES), True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 800, 800)
print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")
