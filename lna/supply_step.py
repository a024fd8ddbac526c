import argparse
import math
import sys
from pathlib import Path

import numpy as np

from lna import measure, testbench
from lna.testbench import ROOT, BenchError

LOW = 1.08
HIGH = 1.32
EDGE = 100e-9
UP = testbench.SETTLE_END
HOLD = 5e-6
DOWN = UP + HOLD
END = DOWN + HOLD
WINDOW = 1e-6
TOLERANCE = 0.05
CODE = testbench.RESET_CODE

# Hann-shaped tone bursts, short enough that each output has died away within its record
TONE = 4.5e9
AMPLITUDE = 0.01  # open-circuit volts, small signal
BURST = 4e-9
TAIL = 3e-9
POINTS_PER_CYCLE = 16
REFERENCES = (-300e-9, -200e-9, -100e-9)  # before each edge
FAST = (0, 200e-9, 10e-9)  # through the edge and just after it
SLOW = (200e-9, 1.5e-6, 100e-9)


def burst_offsets():
    offsets = list(REFERENCES)
    for first, last, spacing in (FAST, SLOW):
        offsets += [first + index * spacing for index in range(round((last - first) / spacing))]
    return offsets


def burst_starts():
    return [edge + offset for edge in (UP, DOWN) for offset in burst_offsets()]


def tone_points():
    period = 1 / TONE
    count = round(BURST / period) * POINTS_PER_CYCLE
    points = [(0.0, 0.0)]
    for start in burst_starts():
        for index in range(count + 1):
            offset = index * BURST / count
            window = math.sin(math.pi * offset / BURST) ** 2
            points.append((start + offset, AMPLITUDE * window * math.sin(2 * math.pi * TONE * offset)))
    return points


def write_tone(path):
    points = tone_points()
    for (before, _), (after, _) in zip(points, points[1:]):
        if not after > before:
            raise BenchError(f"tone PWL time {after!r} does not follow {before!r}")
    lines = ["Vtone src 0 pwl("] + [f"+ {t:.12e} {v:.6e}" for t, v in points] + ["+ )"]
    Path(path).write_text("\n".join(lines) + "\n")


def step_deck(env, tone):
    supply = [(0, 0), (testbench.RAMP, LOW), (UP, LOW), (UP + EDGE, HIGH), (DOWN, HIGH), (DOWN + EDGE, LOW)]
    if tone:
        termination, source = "driven", "* 4.5 GHZ BURSTS\n.include tone.inc"
        saves, outputs, name = "v(src) v(rfout) v(vss)", [testbench.DETECTOR], "supply_tone"
    else:
        termination, source = "terminated", ""
        saves, outputs, name = "", [], "supply_step"
    return "\n".join([
        f"* supply step {LOW:g} to {HIGH:g} V and back at {env['name']}",
        testbench.preamble(env, vdd=LOW),
        testbench.fixture_lines(termination),
        f"""
* AMPLIFIER AT CODE {CODE}
Xdut vdd vss rfin rfout {testbench.trim_pins(CODE)} lna_rf

{source}
""",
        ".control",
        f"alter @vsup[pwl] = [ {' '.join(f'{time:.12e} {level:g}' for time, level in supply)} ]",
        f"save {saves} {' '.join(testbench.core_units(env))}",
        f"tran 10n {END:.12e} 0",
        testbench.core_sum(env),
        *testbench.WRDATA_SETUP,
        *outputs,
        f"wrdata {name}.dat {testbench.CORE} {'v(src) detector' if tone else ''}",
        ".endc",
        ".end",
    ])


def mean(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"only {np.count_nonzero(inside)} samples from {start * 1e6:g} to {stop * 1e6:g} us")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def settled(t, y, end, label):
    early = mean(t, y, end - 2 * WINDOW, end - WINDOW)
    late = mean(t, y, end - WINDOW, end)
    if abs(early - late) > testbench.SETTLED_DRIFT * abs(late):
        raise BenchError(f"core current still moving {label} ({early * 1e3:.4f} then {late * 1e3:.4f} mA)")
    return late


def tone_gain(t, source, output, start):
    """Voltage gain at the tone frequency over one burst's record, the output's slow drift taken out."""
    inside = (t >= start) & (t <= start + BURST + TAIL)
    if np.count_nonzero(inside) < 2 * POINTS_PER_CYCLE:
        raise BenchError(f"only {np.count_nonzero(inside)} samples in the burst at {start * 1e6:.4f} us")
    time = t[inside]
    drift = np.interp(time, time[[0, -1]], output[inside][[0, -1]])
    phase = np.exp(-2j * np.pi * TONE * time)
    spectrum_in = np.trapezoid(source[inside] * phase, time)
    spectrum_out = np.trapezoid((output[inside] - drift) * phase, time)
    return abs(spectrum_out / spectrum_in)


def edge_figures(t, core, edge, end, final):
    during = (t >= edge) & (t <= end)
    try:
        recovery = measure.settling_time(t[during], core[during], edge, final, TOLERANCE)
    except ValueError as error:
        raise BenchError(f"core current after the edge at {edge * 1e6:g} us: {error}") from error
    return float(np.max(core[during])), float(np.min(core[during])), recovery


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.supply_step")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    env = testbench.standalone_corner(ROOT / "build" / "supply_step" / arguments.corner, arguments.corner)
    write_tone(env["dir"] / "tone.inc")
    testbench.run(step_deck(env, tone=False), env["dir"], "supply_step")
    testbench.run(step_deck(env, tone=True), env["dir"], "supply_tone")
    try:
        data = measure.read_wrdata(env["dir"] / "supply_step.dat", ["time", testbench.CORE])
        toned = measure.read_wrdata(env["dir"] / "supply_tone.dat", ["time", "v(src)", "detector"])
    except ValueError as error:
        raise BenchError(str(error)) from error
    t, core = data["time"], data[testbench.CORE]

    # CORE CURRENT, FROM THE RUN WITHOUT THE TONE
    low = settled(t, core, UP, f"at {LOW:g} V before the step")
    high = settled(t, core, DOWN, f"at {HIGH:g} V")
    back = settled(t, core, END, f"at {LOW:g} V after the step")
    up_peak, _, up_recovery = edge_figures(t, core, UP, DOWN, high)
    _, down_dip, down_recovery = edge_figures(t, core, DOWN, END, back)

    # TONE
    gains = np.array([tone_gain(toned["time"], toned["v(src)"], toned["detector"], start) for start in burst_starts()])
    gains = gains.reshape(2, len(burst_offsets()))
    reference = np.mean(gains[0, :len(REFERENCES)])
    settled_high = np.mean(gains[1, :len(REFERENCES)])
    change = measure.db20(gains.ravel() / reference)

    if abs(back - low) > testbench.OP_AGREEMENT * low:
        raise BenchError(f"core current back at {LOW:g} V is {back * 1e3:.4f} mA, not the {low * 1e3:.4f} mA before")

    print(f"corner = {arguments.corner}")
    print(f"code = {CODE}")
    print(f"core_low_ma = {low * 1e3:.4f}")
    print(f"core_high_ma = {high * 1e3:.4f}")
    print(f"core_back_ma = {back * 1e3:.4f}")
    print(f"core_up_peak_ma = {up_peak * 1e3:.4f}")
    print(f"core_up_peak_pct = {(up_peak / high - 1) * 100:.2f}")
    print(f"t_recover_up_us = {up_recovery * 1e6:.4f}")
    print(f"core_down_dip_ma = {down_dip * 1e3:.4f}")
    print(f"core_down_dip_pct = {(down_dip / back - 1) * 100:.2f}")
    print(f"t_recover_down_us = {down_recovery * 1e6:.4f}")
    print(f"tone_gain_low_db = {measure.db20(reference):.4f}")  # rfout over the open-circuit source
    print(f"tone_change_high_settled_db = {measure.db20(settled_high / reference):.4f}")
    print(f"tone_change_min_db = {np.min(change):.4f}")
    print(f"tone_change_max_db = {np.max(change):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"supply step: {error}", file=sys.stderr)
        sys.exit(1)
