import argparse
import importlib.util
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

EXTRACTED = ROOT / "build" / "extracted" / "sp_int1.spice"
BUILD = ROOT / "build" / "sweeps"


# The model bench is a script, not a package, so it is loaded from its path
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
load_module = model_bench.load_module

from measure.spice_io import read_figures  # noqa: E402
from measure.trim import pick_code, x1_wiring_pf  # noqa: E402


# SELF-HEATING OF THE NETLISTS A RUN READS
def self_heating(extracted=None):
    """npn13G2 lines of the schematics and of the extracted integrator that set selft=0, as a note."""
    def count(paths):
        lines = [line.lower() for path in paths for line in Path(path).read_text().splitlines()
                 if "npn13g2" in line.lower() and not line.lstrip().startswith("*")
                 and line.split()[0].lower().startswith(("x", "q"))]
        return sum("selft=0" in line for line in lines), len(lines)

    schematics = [path for path in sorted((ROOT / "spice").glob("*.spice"))
                  if not (extracted and path.name == "sp_int1.spice")]
    off, total = count(schematics)
    note = f"schematics: {off} of {total} npn13G2 with selft=0"
    if extracted:
        off, total = count([extracted])
        note += f"; extracted sp_int1: {off} of {total} with selft=0"
    return note


def write_self_heating(folder, extracted=None):
    (Path(folder) / "self_heating.txt").write_text(self_heating(extracted) + "\n")


# MODEL PARAMETERS OF ONE CORNER
# The block decks run as the model bench runs them by hand, with every block as its
# schematic.
def parameter_path(corner):
    return BUILD / "params" / corner / "model_parameters.json"


def corner_parameters(corner, options=None):
    """Block decks of the model bench at one corner, and the parameter file they give."""
    run_dir = (BUILD / "params" / corner).resolve()
    header, netlist = model_bench.trim.hand_setup(corner, run_dir)
    if options:
        header.write_text(header.read_text() + f".option {options}\n")
        print(f"header_options = {options}")
    write_self_heating(run_dir)
    runs = model_bench.Runs(run_dir, header, netlist)
    params = model_bench.block_parameters(runs, corner)
    path = run_dir / "model_parameters.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    model_bench.print_parameters(params)
    for name, seconds in runs.cpu_s.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return path


def trim_count(corner):
    """Replica count of the parameter run, which the trim code of a transistor run starts from."""
    text = (BUILD / "params" / f"{corner}.log").read_text()
    return read_figures(text, ["trim_count"])["trim_count"]


def extracted_code(corner, extracted=EXTRACTED):
    """Trim code that the model bench picks with the extracted first integrator's wiring."""
    return int(pick_code(trim_count(corner), wiring_pf=x1_wiring_pf(extracted)))


def main():
    parser = argparse.ArgumentParser(description="Model parameters of one corner from the model bench's block decks.")
    parser.add_argument("corner")
    parser.add_argument("--options", help="an .option line added to the decks' header")
    args = parser.parse_args()
    print(f"{args.corner}: {corner_parameters(args.corner, args.options)}")


if __name__ == "__main__":
    main()
