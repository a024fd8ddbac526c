import argparse
import sys

import numpy as np

from lna import measure, rf_bench, testbench
from lna.testbench import ROOT, BenchError

BONDS = (0.5e-9, 0.75e-9, 1e-9, 1.5e-9, 2e-9)
LOW_BAND = (0.3e9, 3e9)
NEAR = 1e9

# A plateau is a dip of the slope of S21 under PLATEAU_SLOPE between parts that rise at least twice as fast.
PLATEAU_WINDOW = (0.5e9, 2e9)
PLATEAU_SLOPE = 1.0  # dB per octave


def plateau(freq, s21_db, low=PLATEAU_WINDOW[0], high=PLATEAU_WINDOW[1], limit=PLATEAU_SLOPE):
    """Whether S21 flattens inside low to high, with the frequency and slope (dB per octave) of its flattest point."""
    freq = measure._axis(freq, "frequency")
    s21_db = measure._array(s21_db, "S21")
    measure._same_length(frequency=freq, s21=s21_db)
    if freq[0] <= 0:
        raise ValueError("frequency is not positive")

    middle = np.sqrt(freq[1:] * freq[:-1])
    slope = np.diff(s21_db) / np.log2(freq[1:] / freq[:-1])
    inside = np.flatnonzero((middle >= low) & (middle <= high))
    if inside.size < 3:
        raise ValueError(f"fewer than 3 points from {low:g} to {high:g} Hz")
    flattest = inside[np.argmin(slope[inside])]
    below = slope[inside[inside < flattest]]
    above = slope[inside[inside > flattest]]
    found = bool(slope[flattest] < limit and below.size and above.size
                 and below.max() >= 2 * limit and above.max() >= 2 * limit)
    return found, float(middle[flattest]), float(slope[flattest])


def bond_figures(runs, code):
    """S21 and S11 of the trimmed code and the least K over every code, from one bond's runs."""
    band = runs[code][1]["band"]
    freq = np.real(band["frequency"])
    s21 = measure.db20(band["S_2_1"])
    low = runs[code][1]["low"]
    low_freq = np.real(low["frequency"])
    low_s21 = measure.db20(low["S_2_1"])
    k_by_code = {each: rf_bench.stability(sweeps["band"])[0] for each, (_, sweeps) in runs.items()}
    k_code, k_min = measure.worst(k_by_code, "min")
    found, where, slope = plateau(low_freq, low_s21)
    return {"s21_min_db": measure.band_min(freq, s21, *rf_bench.BAND),
            "s21_4g5_db": measure.at(freq, s21, rf_bench.CENTRE),
            "s21_1g_db": measure.at(low_freq, low_s21, NEAR),
            "s11_max_db": measure.band_max(freq, measure.db20(band["S_1_1"]), *rf_bench.BAND),
            "k_min": k_min, "k_min_code": k_code,
            "plateau": found, "plateau_ghz": where / 1e9, "plateau_slope": slope}


def table(corner, code, figures):
    lines = [f"# Supply bond sweep at {corner}",
             "",
             f"Extracted core, trimmed at the tester condition to code {code}, ground return "
             f"{testbench.fixture_parameter('lgnd') * 1e9:g} nH. S21 and S11 are at the trimmed code, K is the least "
             f"from 0.1 to 20 GHz over codes {', '.join(map(str, sorted(set((code,) + rf_bench.STABILITY_CODES))))}. "
             f"The flattest slope of S21 from {PLATEAU_WINDOW[0] / 1e9:g} to {PLATEAU_WINDOW[1] / 1e9:g} GHz is a "
             f"plateau when it falls under {PLATEAU_SLOPE:g} dB per octave between parts that rise at least twice as fast.",
             "",
             "| Bond (nH) | S21 least 3.1 to 6 GHz (dB) | S21 at 4.5 GHz (dB) | S21 at 1 GHz (dB) | S11 greatest (dB) "
             "| K least (code) | Flattest S21 slope (dB/octave, GHz) | Plateau |",
             "|---:|---:|---:|---:|---:|---:|---:|---|"]
    for bond, each in figures.items():
        lines.append(f"| {bond * 1e9:g} | {each['s21_min_db']:.2f} | {each['s21_4g5_db']:.2f} | {each['s21_1g_db']:.2f} "
                     f"| {each['s11_max_db']:.2f} | {each['k_min']:.4f} ({each['k_min_code']}) "
                     f"| {each['plateau_slope']:.2f} at {each['plateau_ghz']:.3f} | {'yes' if each['plateau'] else 'no'} |")
    with_plateau = [f"{bond * 1e9:g}" for bond, each in figures.items() if each["plateau"]]
    lines += ["", f"S21 has a plateau near 1 GHz with a bond of {', '.join(with_plateau)} nH." if with_plateau
              else "S21 has no plateau near 1 GHz at any bond."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.bond_sweep")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    env = testbench.standalone_corner(ROOT / "build" / "bond_sweep" / arguments.corner, arguments.corner)
    _, result = testbench.tester_trim(env, env["dir"])
    code = result.code
    figures = {}
    for bond in BONDS:
        runs = {each: rf_bench.sweep(env, each, lbond=bond, low_band=LOW_BAND if each == code else None)
                for each in dict.fromkeys((code,) + rf_bench.STABILITY_CODES)}
        figures[bond] = bond_figures(runs, code)
    print(table(arguments.corner, code, figures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"bond sweep: {error}", file=sys.stderr)
        sys.exit(1)
