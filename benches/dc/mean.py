import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.bitstream import codes_from_run, first_valid_clock, mean_error
from measure.spice_io import read_figures

FIRST_EDGE_S = 11e-9          # CLK source: 10 ns delay plus half of the 2 ns edge
PERIOD_S = 781.25e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--input", type=float, required=True, help="DC input in units of full scale")
    parser.add_argument("--name", default="mean_error")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.dir:
        sys.exit("no run folder: set SIGNOFF_DIR or give --dir")
    run = Path(args.dir)

    vdd = read_figures((run / "run.log").read_text(), ["vdd_v"])["vdd_v"]
    record = codes_from_run(run / "codes.txt", FIRST_EDGE_S, PERIOD_S, args.settle + args.count, vdd)
    codes = record[args.settle:]
    error = mean_error(codes, args.input)
    print(f"{args.name}_pct = {abs(error):.4f}")
    print(f"{args.name}_signed_pct = {error:.4f}")
    print(f"mean_code = {codes.mean():.5f}")

    # Time from the first clock edge to the first clock of the converting loop
    first = first_valid_clock(record, args.input)
    if first is None:
        print("the code does not follow the input within the record")
        print("first_valid_us = 1000")
    else:
        print(f"first_valid_us = {first * PERIOD_S * 1e6:.3f}")


if __name__ == "__main__":
    main()
