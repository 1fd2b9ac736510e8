import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.noise import integrated_rms_uv
from measure.spice_io import read_wrdata

run = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
if not run.name:
    sys.exit("no run folder: set SIGNOFF_DIR or give it as the argument")
((frequency, density),) = read_wrdata(run / "input_noise.txt", pairs=1)
print(f"input_uv = {integrated_rms_uv(frequency, density):.3f}")
