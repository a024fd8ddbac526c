import sys

import numpy as np

from lna import measure, trim
from lna.testbench import (WRDATA_SETUP, RESET_CODE, BenchError, corner, fixture, idle, preamble, q1_count, run,
                           settle_control, tester_currents, tester_trim, values)

BAND = (3.1e9, 6.0e9)
CENTRE = 4.5e9
ABOVE_BAND = (10e9, 20e9)
STABILITY_CODES = (0, 16, 31)
SPARAMETERS = ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"]

# The DAC's output is the replica node, so its units keep VDD - X
REPLICA_NODE = "v(xdut.xcore.x)"
SUPPLY_NODE = "v(vdd)"


def sweep(env, code, lbond=None, low_band=None, lgnd=None):
    """Settled currents and the S-parameter sweeps at one code ("band", and "low" over low_band if asked).

    The fixture's supply bond and ground return are replaced by lbond and lgnd (H) where given.
    """
    name = f"code_{code}"
    name += "" if lbond is None else f"_bond_{lbond * 1e12:.0f}p"
    name += "" if lgnd is None else f"_ground_{lgnd * 1e12:.0f}p"
    bond = [] if lbond is None else [f".param lbond={lbond:.6g}"]
    bond += [] if lgnd is None else [f".param lgnd={lgnd:.6g}"]
    low = [] if low_band is None else [f"sp dec 200 {low_band[0]:g} {low_band[1]:g} 0",
                                       f"wrdata sparam_{name}_low.dat S_1_1 S_1_2 S_2_1 S_2_2"]
    deck = "\n".join([
        f"* S-parameters at code {code}",
        preamble(env),
        fixture(code),
        *bond,
        ".control",
        settle_control(env, {"replica_node_v": REPLICA_NODE, "supply_v": SUPPLY_NODE}),
        "let bond_h = @lbond[inductance]",
        "let ground_h = @lgnd[inductance]",
        "print bond_h ground_h",
        "delete all",
        *WRDATA_SETUP,
        "sp lin 200 0.1g 20g 0",
        f"wrdata sparam_{name}.dat S_1_1 S_1_2 S_2_1 S_2_2",
        *low,
        ".endc",
        ".end",
    ])
    log = run(deck, env["dir"], name)
    currents = idle(log)
    voltages = values(log, ["replica_node_v", "supply_v", "bond_h", "ground_h"])
    currents["dac_vsd"] = voltages["supply_v"] - voltages["replica_node_v"]
    if lbond is not None and abs(voltages["bond_h"] - lbond) > 1e-6 * lbond:
        raise BenchError(f"code {code}: the supply bond is {voltages['bond_h']:g} H, not {lbond:g} H")
    if lgnd is not None and abs(voltages["ground_h"] - lgnd) > 1e-6 * max(lgnd, 1e-12):
        raise BenchError(f"code {code}: the ground return is {voltages['ground_h']:g} H, not {lgnd:g} H")

    sweeps = {"band": measure.read_wrdata(env["dir"] / f"sparam_{name}.dat", SPARAMETERS)}
    if low_band is not None:
        sweeps["low"] = measure.read_wrdata(env["dir"] / f"sparam_{name}_low.dat", SPARAMETERS)
    return currents, sweeps


def stability(sweep_data):
    k, delta = measure.rollett(sweep_data["S_1_1"], sweep_data["S_1_2"], sweep_data["S_2_1"], sweep_data["S_2_2"])
    return float(np.min(k)), float(np.max(delta))


def main():
    env = corner()
    reading_ma, result = tester_trim(env, env["dir"])
    code = result.code
    print(f"tester_idd_ma = {reading_ma:.4f}")
    print(f"trim_code = {code}")

    # Back at the tester condition with the chosen code, in steps of this part's own code
    constants = trim.load_constants()
    core_tester_ma = tester_currents(env, env["dir"], code, "tester_trimmed")["core"] * 1e3
    step_ma = core_tester_ma / (constants.fixed_units + code)
    print(f"core_tester_ma = {core_tester_ma:.4f}")
    print(f"trim_error_lsb = {(core_tester_ma - constants.target_core_ma) / step_ma:.4f}")

    runs = {}
    for each in dict.fromkeys((code,) + STABILITY_CODES):
        runs[each] = sweep(env, each)

    # TRIMMED
    currents, sweeps = runs[code]
    data = sweeps["band"]
    freq = np.real(data["frequency"])
    s21 = measure.db20(data["S_2_1"])
    s11 = measure.db20(data["S_1_1"])
    print(f"s21_min_db = {measure.band_min(freq, s21, *BAND):.4f}")
    print(f"s11_max_db = {measure.band_max(freq, s11, *BAND):.4f}")
    print(f"s21_4g5_db = {measure.at(freq, s21, CENTRE):.4f}")
    print(f"s21_10g_db = {measure.at(freq, s21, ABOVE_BAND[0]):.4f}")
    print(f"s21_20g_db = {measure.at(freq, s21, ABOVE_BAND[1]):.4f}")
    print(f"idd_ma = {currents['idd'] * 1e3:.4f}")
    print(f"core_ma = {currents['core'] * 1e3:.4f}")
    print(f"dac_vsd_mv = {currents['dac_vsd'] * 1e3:.1f}")
    print(f"mirror_error_pct = {(currents['core'] / (q1_count(env) * currents['replica']) - 1) * 100:.3f}")

    # RESET CODE, BEFORE TRIM
    reset = runs[RESET_CODE][1]["band"]
    print(f"s21_4g5_untrimmed_db = {measure.at(np.real(reset['frequency']), measure.db20(reset['S_2_1']), CENTRE):.4f}")

    # STABILITY AT EVERY CODE
    k_by_code, delta_by_code = {}, {}
    for each, (_, sweeps) in runs.items():
        k_by_code[each], delta_by_code[each] = stability(sweeps["band"])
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
