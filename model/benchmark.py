import argparse
import platform
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.figures import corner_figures
from model.parameters import ideal_parameters, load_parameters


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="CPU time of the model's figures at one corner")
    parser.add_argument("parameters", nargs="?", help="parameter file (ideal blocks if absent)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    params = load_parameters(args.parameters) if args.parameters else ideal_parameters()
    start_cpu, start_process = cpu_seconds(), time.process_time()
    figures = corner_figures(params, seed=args.seed)
    cpu, process = cpu_seconds() - start_cpu, time.process_time() - start_process

    windows = figures["windows"]
    print("corner %s, seed %d (model)" % (params["corner"], args.seed))
    print("dc error, 64 + 512 clocks at 0.25 FS   %+.3f %% FS" % figures["dc_error_pct"])
    print("dc error over %d windows of %d clocks  mean %+.3f %% FS, spread %.3f %% FS"
          % (windows["windows"], windows["window_clocks"], windows["mean_pct"], windows["spread_pct"]))
    print(figures["tone"].describe())
    print("CPU %.2f s (getrusage), %.2f s (process_time), %s, %s, Python %s"
          % (cpu, process, platform.processor() or platform.machine(), platform.system(), platform.python_version()))


if __name__ == "__main__":
    main()
