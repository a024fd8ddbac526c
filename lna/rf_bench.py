import sys

import numpy as np

from lna import measure
from lna.testbench import (NX, RESET_CODE, BenchError, corner, fixture, idle, preamble, run, settle_control,
                           tester_trim)

BAND = (3.1e9, 6.0e9)
CENTRE = 4.5e9
STABILITY_CODES = (0, 16, 31)


def sweep(env, code):
    deck = "\n".join([
        f"* S-parameters at code {code}",
        preamble(env),
        fixture(code),
        ".control",
        settle_control(),
        "delete all",
        "sp lin 200 0.1g 20g 0",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata sparam_{code}.dat S_1_1 S_1_2 S_2_1 S_2_2",
        ".endc",
        ".end",
    ])
    log = run(deck, env["dir"], f"code_{code}")
    data = measure.read_wrdata(env["dir"] / f"sparam_{code}.dat", ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"])
    return idle(log), data


def main():
    env = corner()
    reading_ma, result = tester_trim(env, env["dir"])
    code = result.code
    print(f"tester_idd_ma = {reading_ma:.4f}")
    print(f"trim_code = {code}")

    runs = {}
    for each in dict.fromkeys((code,) + STABILITY_CODES):
        runs[each] = sweep(env, each)

    # TRIMMED
    currents, data = runs[code]
    freq = np.real(data["frequency"])
    s21 = measure.db20(data["S_2_1"])
    s11 = measure.db20(data["S_1_1"])
    print(f"s21_min_db = {measure.band_min(freq, s21, *BAND):.4f}")
    print(f"s11_max_db = {measure.band_max(freq, s11, *BAND):.4f}")
    print(f"s21_4g5_db = {measure.at(freq, s21, CENTRE):.4f}")
    print(f"idd_ma = {currents['idd'] * 1e3:.4f}")
    print(f"core_ma = {currents['core'] * 1e3:.4f}")
    print(f"mirror_error_pct = {(currents['core'] / (NX * currents['replica']) - 1) * 100:.3f}")

    # RESET CODE, BEFORE TRIM
    _, reset = runs[RESET_CODE]
    print(f"s21_4g5_untrimmed_db = {measure.at(np.real(reset['frequency']), measure.db20(reset['S_2_1']), CENTRE):.4f}")

    # STABILITY AT EVERY CODE
    k_by_code, delta_by_code = {}, {}
    for each, (_, sweep_data) in runs.items():
        k, delta = measure.rollett(sweep_data["S_1_1"], sweep_data["S_1_2"], sweep_data["S_2_1"], sweep_data["S_2_2"])
        k_by_code[each] = float(np.min(k))
        delta_by_code[each] = float(np.max(delta))
    worst_k = measure.worst(k_by_code, "min")
    worst_delta = measure.worst(delta_by_code, "max")
    print(f"k_min = {worst_k[1]:.4f}")
    print(f"k_min_code = {worst_k[0]}")
    print(f"delta_max = {worst_delta[1]:.4f}")
    print(f"delta_max_code = {worst_delta[0]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"rf bench: {error}", file=sys.stderr)
        sys.exit(1)
