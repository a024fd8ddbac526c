import itertools
import sys

import numpy as np

from lna import measure
from lna.rf_bench import SPARAMETERS
from lna.testbench import (OP_AGREEMENT, RESET_CODE, WRDATA_SETUP, BenchError, core_units, corner, fixture, idle,
                           preamble, run, settle_control, tester_trim, values)

WIDE = (0.1e9, 100e9)
STABILITY_CODES = (0, RESET_CODE, 31)
GROUNDS = (0.0, 0.1e-9, 0.2e-9)  # H, the ground return between the chip's VSS and the board
CAP_SCALES = (0.5, 1.0, 2.0)  # the inductors' substrate capacitance against its estimate

# A test chip in a package has both ports on the board, so the load shares the ground return with
# the source. make package-sweep finds K under 1.05 from 0.01 nH of common ground up, between 18
# and 100 GHz, so the datasheet allows a test fixture none: the ports' grounds land on the chip.
PACKAGE_GROUND = 0.0  # H

L2_CAP = "@c.xdut.xl2.ca[capacitance]"
GROUND = "@lgnd[inductance]"


def tag(ground, scale):
    return f"g{round(ground * 1e12)}_c{round(scale * 100)}"


def cases(grounds=GROUNDS):
    return list(itertools.product(grounds, CAP_SCALES))


def case_control(env, code, grounds=GROUNDS, label=""):
    lines = []
    for ground, scale in cases(grounds):
        name = tag(ground, scale)
        lines += [f"alterparam lgnd={ground:g}", f"alterparam ind_cap_scale={scale:g}", "reset", "op",
                  f"let core_op_{name} = {' + '.join(core_units(env))}",
                  f"let l2_cap_{name} = {L2_CAP}",
                  f"let ground_h_{name} = {GROUND}",
                  f"print core_op_{name} l2_cap_{name} ground_h_{name}",
                  f"sp dec 100 {WIDE[0]:g} {WIDE[1]:g} 0",
                  f"wrdata sparam_{code}{label}_{name}.dat S_1_1 S_1_2 S_2_1 S_2_2"]
    return lines


def check_cases(found, settled_core, nominal_cap, label, grounds=GROUNDS):
    """Every alterparam must have taken, and none may move the operating point.

    alterparam passes over a parameter that the netlist lacks without a word, so each case prints
    the values that its devices hold.
    """
    if not nominal_cap > 0:
        raise BenchError(f"{label}: L2 has no terminal capacitance ({nominal_cap!r})")
    for ground, scale in cases(grounds):
        name = tag(ground, scale)
        for key in (f"core_op_{name}", f"l2_cap_{name}", f"ground_h_{name}"):
            if key not in found:
                raise BenchError(f"{label}: no {key} printed")
        ratio = found[f"l2_cap_{name}"] / nominal_cap
        if abs(ratio - scale) > 1e-6:
            raise BenchError(f"{label}: L2 terminal capacitance at {name} is {ratio:g} of nominal, not {scale:g}")
        if abs(found[f"ground_h_{name}"] - ground) > 1e-6 * max(ground, 1e-12):
            raise BenchError(f"{label}: the ground return at {name} is {found[f'ground_h_{name}']:g} H, not {ground:g} H")
        core = found[f"core_op_{name}"]
        if abs(core - settled_core) > OP_AGREEMENT * settled_core:
            raise BenchError(f"{label}: core current {core * 1e3:.4f} mA at {name} differs from the settled "
                             f"{settled_core * 1e3:.4f} mA")


def sweep(env, code, termination="ports", grounds=GROUNDS):
    """Settled currents at the nominal fixture, then K and delta over the wide band for every case.

    Results are keyed by (code, termination, ground, scale).
    """
    label = "" if termination == "ports" else f"_{termination}"
    deck = "\n".join([
        f"* wide-band S-parameters at code {code}, {termination}",
        preamble(env),
        fixture(code, termination),
        ".control",
        settle_control(env),
        f"let l2_cap_nominal = {L2_CAP}",
        "print l2_cap_nominal",
        "delete all",
        *WRDATA_SETUP,
        *case_control(env, code, grounds, label),
        ".endc",
        ".end",
    ])
    log = run(deck, env["dir"], f"wide_{code}{label}")
    currents = idle(log)
    names = ["l2_cap_nominal"] + [f"{kind}_{tag(*case)}" for case in cases(grounds)
                                  for kind in ("core_op", "l2_cap", "ground_h")]
    found = values(log, names)
    check_cases(found, currents["core"], found["l2_cap_nominal"], f"code {code}, {termination}", grounds)

    results = {}
    for ground, scale in cases(grounds):
        data = measure.read_wrdata(env["dir"] / f"sparam_{code}{label}_{tag(ground, scale)}.dat", SPARAMETERS)
        frequency = np.real(data["frequency"])
        if frequency[0] > WIDE[0] * 1.001 or frequency[-1] < WIDE[1] * 0.999:
            raise BenchError(f"code {code}: sweep at {tag(ground, scale)} spans {frequency[0]:g} to {frequency[-1]:g} Hz")
        k, delta = measure.rollett(data["S_1_1"], data["S_1_2"], data["S_2_1"], data["S_2_2"])
        results[(code, termination, ground, scale)] = (k, delta)
    return results


def worst_cases(results):
    """Least K and greatest |delta| over every (code, ground, scale) case, with the case that sets each."""
    if not results:
        raise BenchError("no wide-band cases to pick from")
    k_case, k_min = measure.worst({case: k for case, (k, _) in results.items()}, "min")
    delta_case, delta_max = measure.worst({case: delta for case, (_, delta) in results.items()}, "max")
    return {"k_min_wide": (k_min, k_case), "delta_max_wide": (delta_max, delta_case)}


def main():
    env = corner()
    reading_ma, result = tester_trim(env, env["dir"])
    print(f"tester_idd_ma = {reading_ma:.4f}")
    print(f"trim_code = {result.code}")

    # The application's fixture over the ground sweep, and the test chip at its stated common ground
    results = {}
    for code in dict.fromkeys((result.code,) + STABILITY_CODES):
        results.update(sweep(env, code))
        results.update(sweep(env, code, "package", (PACKAGE_GROUND,)))

    for label, (value, (code, termination, ground, scale)) in worst_cases(results).items():
        print(f"{label} = {value:.4f}")
        print(f"{label}_code = {code}")
        print(f"{label}_package = {int(termination == 'package')}")
        print(f"{label}_lgnd_nh = {ground * 1e9:g}")
        print(f"{label}_cap_scale = {scale:g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"wide bench: {error}", file=sys.stderr)
        sys.exit(1)
