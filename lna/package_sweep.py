import argparse
import sys

import numpy as np

from lna import wide_bench
from lna.testbench import ROOT, BenchError, standalone_corner

GROUNDS = tuple(step * 0.01e-9 for step in range(11))  # H, 0 to 0.1 nH
K_MARGIN = 1.05


def largest_stable(figures, margin=K_MARGIN):
    """Largest common ground at which K holds the margin, and at every smaller ground of the sweep."""
    largest = None
    for ground in sorted(figures):
        if not figures[ground]["k_min"] >= margin:
            break
        largest = ground
    return largest


def ground_figures(results):
    """Least K and greatest |delta| at each ground, over the inductor-capacitance cases."""
    figures = {}
    for (_, _, ground, _), (k, delta) in results.items():
        k_min, delta_max = float(np.min(k)), float(np.max(delta))
        if not (np.isfinite(k_min) and np.isfinite(delta_max)):
            raise BenchError(f"K or delta is not finite at {ground * 1e9:g} nH")
        each = figures.setdefault(ground, {"k_min": k_min, "delta_max": delta_max})
        each["k_min"] = min(each["k_min"], k_min)
        each["delta_max"] = max(each["delta_max"], delta_max)
    return figures


def table(corner, code, figures):
    largest = largest_stable(figures)
    lines = [f"# Common ground of a test chip at {corner}, code {code}", "",
             f"Both ports on the board, the chip's VSS through the ground model, the inductors' substrate "
             f"capacitance at x{', x'.join(f'{scale:g}' for scale in wide_bench.CAP_SCALES)}, "
             f"{wide_bench.WIDE[0] / 1e9:g} to {wide_bench.WIDE[1] / 1e9:g} GHz.", "",
             "| Ground (nH) | K least | \\|delta\\| greatest |", "|---:|---:|---:|"]
    lines += [f"| {ground * 1e9:.2f} | {each['k_min']:.4f} | {each['delta_max']:.4f} |"
              for ground, each in sorted(figures.items())]
    lines += ["", f"largest_common_ground_nh = {largest * 1e9:.2f}" if largest is not None
              else f"K is under {K_MARGIN:g} at every ground of the sweep."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.package_sweep")
    parser.add_argument("--corner", default="fast_cold")
    parser.add_argument("--code", type=int, default=31)
    arguments = parser.parse_args(argv)

    env = standalone_corner(ROOT / "build" / "package_sweep" / arguments.corner, arguments.corner)
    results = wide_bench.sweep(env, arguments.code, "package", GROUNDS)
    print(table(arguments.corner, arguments.code, ground_figures(results)))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"package sweep: {error}", file=sys.stderr)
        sys.exit(1)
