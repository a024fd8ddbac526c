import sys

import numpy as np

from lna import measure, trim
from lna.testbench import (WRDATA_SETUP, NX, OP_AGREEMENT, RESET_CODE, BenchError, corner, fixture, idle, preamble,
                           core_units, run, settle_control, tester_currents, tester_trim, values)

BAND = (3.1e9, 6.0e9)
CENTRE = 4.5e9
ABOVE_BAND = (10e9, 20e9)
STABILITY_CODES = (0, 16, 31)

# Wide-band stability at the inductors' estimated substrate capacitance, half and twice
WIDE = (0.1e9, 100e9)
CAP_SCALES = {"nominal": 1.0, "half": 0.5, "twice": 2.0}  # nominal first, as the netlist reads
RESCALED = [name for name, scale in CAP_SCALES.items() if scale != 1.0]
L2_CAP = "@c.xdut.xl2.ca[capacitance]"

# The DAC's output is the replica node, so its units keep VDD - X
REPLICA_NODE = "v(xdut.xcore.x)"
SUPPLY_NODE = "v(vdd)"


def wide_control(env, code):
    lines = []
    for name, scale in CAP_SCALES.items():
        if name in RESCALED:
            lines += [f"alterparam ind_cap_scale={scale}", "reset", "op",
                      f"let core_op_{name} = {' + '.join(core_units(env))}", f"print core_op_{name}"]
        lines += [f"let l2_cap_{name} = {L2_CAP}", f"print l2_cap_{name}",
                  f"sp dec 100 {WIDE[0]:g} {WIDE[1]:g} 0", f"wrdata sparam_{code}_{name}.dat S_1_1 S_1_2 S_2_1 S_2_2"]
    return lines


def sweep(env, code):
    deck = "\n".join([
        f"* S-parameters at code {code}",
        preamble(env),
        fixture(code),
        ".control",
        settle_control(env, {"replica_node_v": REPLICA_NODE, "supply_v": SUPPLY_NODE}),
        "delete all",
        *WRDATA_SETUP,
        "sp lin 200 0.1g 20g 0",
        f"wrdata sparam_{code}.dat S_1_1 S_1_2 S_2_1 S_2_2",
        *wide_control(env, code),
        ".endc",
        ".end",
    ])
    log = run(deck, env["dir"], f"code_{code}")
    currents = idle(log)
    voltages = values(log, ["replica_node_v", "supply_v"])
    currents["dac_vsd"] = voltages["supply_v"] - voltages["replica_node_v"]

    # alterparam passes over a parameter the netlist lacks without a word.
    caps = values(log, [f"l2_cap_{name}" for name in CAP_SCALES])
    if caps["l2_cap_nominal"] <= 0:
        raise BenchError(f"code {code}: L2 has no terminal capacitance")
    for name, scale in CAP_SCALES.items():
        ratio = caps[f"l2_cap_{name}"] / caps["l2_cap_nominal"]
        if abs(ratio - scale) > 1e-6:
            raise BenchError(f"code {code}: L2 terminal capacitance at {name} is {ratio:g} of nominal, not {scale:g}")

    # reset solves the operating point again, and the capacitance must not move it.
    redone = values(log, [f"core_op_{name}" for name in RESCALED])
    for name in RESCALED:
        core = redone[f"core_op_{name}"]
        if abs(core - currents["core"]) > OP_AGREEMENT * currents["core"]:
            raise BenchError(f"code {code}: core current {core * 1e3:.4f} mA at {name} inductor capacitance "
                             f"differs from the settled {currents['core'] * 1e3:.4f} mA")

    names = ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"]
    data = measure.read_wrdata(env["dir"] / f"sparam_{code}.dat", names)
    wide = {name: measure.read_wrdata(env["dir"] / f"sparam_{code}_{name}.dat", names) for name in CAP_SCALES}
    for name, each in wide.items():
        frequency = np.real(each["frequency"])
        if frequency[0] > WIDE[0] * 1.001 or frequency[-1] < WIDE[1] * 0.999:
            raise BenchError(f"code {code}: {name} sweep spans {frequency[0]:g} to {frequency[-1]:g} Hz")
    return currents, data, wide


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
    currents, data, _ = runs[code]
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
    print(f"mirror_error_pct = {(currents['core'] / (NX * currents['replica']) - 1) * 100:.3f}")

    # RESET CODE, BEFORE TRIM
    _, reset, _ = runs[RESET_CODE]
    print(f"s21_4g5_untrimmed_db = {measure.at(np.real(reset['frequency']), measure.db20(reset['S_2_1']), CENTRE):.4f}")

    # STABILITY AT EVERY CODE
    k_by_code, delta_by_code = {}, {}
    for each, (_, sweep_data, _) in runs.items():
        k_by_code[each], delta_by_code[each] = stability(sweep_data)
    worst_k = measure.worst(k_by_code, "min")
    worst_delta = measure.worst(delta_by_code, "max")
    print(f"k_min = {worst_k[1]:.4f}")
    print(f"k_min_code = {worst_k[0]}")
    print(f"delta_max = {worst_delta[1]:.4f}")
    print(f"delta_max_code = {worst_delta[0]}")

    # WIDE BAND, EVERY CODE AND CAPACITANCE
    k_wide, delta_wide = {}, {}
    for each, (_, _, wide) in runs.items():
        for name, sweep_data in wide.items():
            k_wide[(each, name)], delta_wide[(each, name)] = stability(sweep_data)
    for label, found in (("k_min_wide", measure.worst(k_wide, "min")), ("delta_max_wide", measure.worst(delta_wide, "max"))):
        (worst_code, worst_cap), value = found
        print(f"{label} = {value:.4f}")
        print(f"{label}_code = {worst_code}")
        print(f"{label}_cap_scale = {CAP_SCALES[worst_cap]:g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"rf bench: {error}", file=sys.stderr)
        sys.exit(1)
