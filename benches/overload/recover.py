import subprocess
import sys
from pathlib import Path

# Same measurement as the dc bench, after 128 clocks at full scale and 128 to recover
sys.exit(subprocess.call([sys.executable, str(Path(__file__).resolve().parents[1] / "dc" / "mean.py"),
                          "--settle", "256", "--count", "512", "--input", "0.25",
                          "--name", "recover_error"] + sys.argv[1:]))
