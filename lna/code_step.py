import argparse
import sys

import numpy as np

from lna import measure, testbench
from lna.testbench import ROOT, BenchError

FROM_CODE = 15
TO_CODE = 16
STEP = testbench.SETTLE_END
EDGE = 100e-12
END = STEP + 10e-6
WINDOW = 1e-6
TOLERANCE = 0.01
SETTLE_LIMIT = 2e-6

GATE_LINE = "v(xdut.xcore.iref)"  # the DAC's IIN, gate of every PMOS unit


def trim_source(bit):
    """PWL for one TRIM pin, following the supply ramp while high and switching at STEP."""
    before = FROM_CODE >> bit & 1
    after = TO_CODE >> bit & 1
    points = [(0, "0"), (testbench.RAMP, "{vdd}" if before else "0")]
    if before != after:
        points += [(STEP, "{vdd}" if before else "0"), (STEP + EDGE, "{vdd}" if after else "0")]
    text = " ".join(f"{time:.12e} {level}" for time, level in points)
    return f"Vtrim{bit} trim{bit} vss pwl({text})"


def step_deck(env):
    sources = "\n".join(trim_source(bit) for bit in range(5))
    return "\n".join([
        f"* code step from {FROM_CODE} to {TO_CODE} at {env['name']}",
        testbench.preamble(env),
        testbench.fixture_lines("terminated"),
        f"""
* TRIM PINS, {EDGE * 1e12:g} PS EDGES
{sources}

* AMPLIFIER, TERMINATED BY THE FIXTURE
Xdut vdd vss rfin rfout trim0 trim1 trim2 trim3 trim4 lna_rf
""",
        ".control",
        f"save v(vdd) {GATE_LINE} {' '.join(testbench.core_units(env))}",
        f"tran 10n {END:.12e} 0",
        testbench.core_sum(env),
        *testbench.WRDATA_SETUP,
        f"wrdata code_step.dat {testbench.CORE} v(vdd) {GATE_LINE}",
        ".endc",
        ".end",
    ])


def static_core(env):
    return testbench.terminated_currents(env, TO_CODE, f"code_{TO_CODE}")["core"]


def mean(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"only {np.count_nonzero(inside)} samples from {start * 1e6:g} to {stop * 1e6:g} us")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.code_step")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    env = testbench.standalone_corner(ROOT / "build" / "code_step" / arguments.corner, arguments.corner)
    final = static_core(env)
    testbench.run(step_deck(env), env["dir"], "code_step")
    try:
        data = measure.read_wrdata(env["dir"] / "code_step.dat", ["time", testbench.CORE, "v(vdd)", GATE_LINE])
    except ValueError as error:
        raise BenchError(str(error)) from error
    t, core = data["time"], data[testbench.CORE]
    gate_drive = data["v(vdd)"] - data[GATE_LINE]

    # SETTLED BEFORE THE STEP
    early = mean(t, core, STEP - 2 * WINDOW, STEP - WINDOW)
    before = mean(t, core, STEP - WINDOW, STEP)
    if abs(early - before) > testbench.SETTLED_DRIFT * before:
        raise BenchError(f"core current still moving before the step ({early * 1e3:.4f} then {before * 1e3:.4f} mA)")
    gate_before = mean(t, gate_drive, STEP - WINDOW, STEP)

    # AFTER THE STEP
    after = t >= STEP
    dip = float(np.min(core[after]))
    dip_time = float(t[after][np.argmin(core[after])])
    gate_low = float(np.min(gate_drive[after]))
    try:
        settle = measure.settling_time(t, core, STEP, final, TOLERANCE)
    except ValueError as error:
        raise BenchError(f"core current after the step: {error}") from error
    end_value = mean(t, core, END - WINDOW, END)

    print(f"corner = {arguments.corner}")
    print(f"core_code{FROM_CODE}_ma = {before * 1e3:.4f}")
    print(f"core_code{TO_CODE}_static_ma = {final * 1e3:.4f}")
    print(f"core_end_ma = {end_value * 1e3:.4f}")
    print(f"core_dip_ma = {dip * 1e3:.4f}")
    print(f"core_dip_pct = {(dip / final - 1) * 100:.2f}")
    print(f"core_dip_after_ns = {(dip_time - STEP) * 1e9:.1f}")
    print(f"t_settle_1pct_us = {settle * 1e6:.4f}")
    print(f"gate_drive_before_mv = {gate_before * 1e3:.1f}")
    print(f"gate_line_dip_mv = {(gate_before - gate_low) * 1e3:.1f}")

    if settle > SETTLE_LIMIT:
        raise BenchError(f"code step settles in {settle * 1e6:.3f} us, beyond {SETTLE_LIMIT * 1e6:g} us")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"code step: {error}", file=sys.stderr)
        sys.exit(1)
