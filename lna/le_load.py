import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lna import load_bench, measure, testbench
from lna.testbench import ROOT, BenchError

FROM_CODE = 11  # loaded while idle, five codes under the reset code
TO_CODE = 16
TONE = 4.5e9
SOURCE_DBM = -30.0  # available from the 50 ohm source
SOURCE_OHMS = 50.0

# The tone is on for the load only, since every nanosecond of it costs about 0.8 s of run time.
IDLE_LOAD = testbench.RAMP + 2e-6
TONE_START = testbench.SETTLE_END
TONE_SETTLED = TONE_START + 20e-9  # the coupling capacitors have charged
LOAD = TONE_START + 0.15e-6  # first edge of the load under the tone
END = LOAD + 3e-6

# Amplitude taken over blocks of whole cycles; the settled value is the mean of the last window.
CYCLES = 4
POINTS_PER_CYCLE = 16
REFERENCE = 0.1e-6  # window before the load, and each of the last two windows
BAND_DB = 0.1
SETTLED_DB = 0.02

GATES = ROOT / "build" / "netlist" / "lna_trim_gates.spice"


def source_amplitude(dbm=SOURCE_DBM, ohms=SOURCE_OHMS):
    """Open-circuit peak volts of a source that makes dbm available into a matched load."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def latch_time(start):
    return max(time for time, level in load_bench.load_events(TO_CODE, start)["le"] if level)


# AMPLITUDE

def tone_amplitude(t, v, frequency, start, stop, cycles=CYCLES, points=POINTS_PER_CYCLE):
    """Amplitude of the tone over consecutive blocks of whole cycles, at each block's centre time.

    The record is resampled on a uniform grid, so any DC level or slow drift much slower than a
    block drops out of the mixing product.
    """
    t = measure._time(t, "time")
    v = measure._array(v, "output")
    measure._same_length(time=t, output=v)
    if not frequency > 0 or not stop > start:
        raise ValueError(f"no tone window from {start:g} to {stop:g} s at {frequency:g} Hz")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s reaches outside the record ({t[0]:g} to {t[-1]:g} s)")
    step = 1 / (frequency * points)
    block = cycles * points
    count = int((stop - start) / step) // block
    if count < 2:
        raise ValueError(f"fewer than 2 blocks of {cycles} cycles from {start:g} to {stop:g} s")
    grid = start + np.arange(count * block) * step
    mixed = np.interp(grid, t, v) * np.exp(-2j * np.pi * frequency * grid)
    amplitude = 2 * np.abs(mixed.reshape(count, block).mean(axis=1))
    centres = grid.reshape(count, block).mean(axis=1)
    return centres, amplitude


def disturbance(times, amplitude, load, latch, reference=REFERENCE, band_db=BAND_DB, settled_db=SETTLED_DB):
    """Amplitude before the load and settled after it, the largest dip and rise after the latch edge
    against the settled value, and the time from that edge until the amplitude stays within band_db."""
    times = measure._time(times, "block times")
    amplitude = measure._array(amplitude, "amplitude")
    measure._same_length(times=times, amplitude=amplitude)
    if np.any(amplitude <= 0):
        raise ValueError("amplitude is zero or negative")
    if not times[0] <= load - reference or not load < latch < times[-1] - 2 * reference:
        raise ValueError(f"load at {load:g} s and latch at {latch:g} s leave no reference windows in the record")

    def window(first, last):
        inside = (times >= first) & (times < last)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than 2 blocks from {first:g} to {last:g} s")
        return float(np.mean(amplitude[inside]))

    end = times[-1]
    before = window(load - reference, load)
    early = window(end - 2 * reference, end - reference)
    final = window(end - reference, end + 1)
    drift = 20 * math.log10(final / early)
    if abs(drift) > settled_db:
        raise ValueError(f"output amplitude still moving by {drift:+.3f} dB over the last {reference * 1e6:g} us")

    # While the code shifts in, the old code still holds, so that part is taken against the level before.
    shifting = (times >= load) & (times < latch)
    if np.count_nonzero(shifting) < 1:
        raise ValueError("no block between the first edge of the load and the latch")
    feedthrough = 20 * np.log10(amplitude[shifting] / before)

    after = times >= latch
    level = 20 * np.log10(amplitude / final)
    outside = np.flatnonzero(after & (np.abs(level) > band_db))
    if outside.size and outside[-1] >= len(times) - 2:
        raise ValueError(f"output amplitude is outside {band_db:g} dB at the end of the record")
    back = float(times[outside[-1] + 1] - latch) if outside.size else 0.0
    return {"before": before, "final": final, "dip_db": float(np.min(level[after])),
            "rise_db": float(np.max(level[after])), "back_s": back,
            "feedthrough_db": float(feedthrough[np.argmax(np.abs(feedthrough))])}


# RUN

def logic_include(folder):
    """Gate-level trim register and the kit's cells, which signoff would otherwise supply."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells = kit / "sg13g2_stdcell.spice"
    for path, remedy in ((GATES, "make gates builds it"), (cells, "the kit's standard cells are not installed")):
        if not path.is_file():
            raise BenchError(f"{path} is missing: {remedy}")
    path = Path(folder) / "logic.spice"
    path.write_text(f".include {cells}\n.include {GATES}\n")
    return path


def deck(env):
    amplitude = source_amplitude()
    host = load_bench.host_lines([(FROM_CODE, IDLE_LOAD), (TO_CODE, LOAD)])
    return "\n".join([
        f"* code {FROM_CODE} to {TO_CODE} loaded through LE under a {TONE / 1e9:g} GHz tone at {env['name']}",
        testbench.preamble(env),
        f".include {logic_include(env['dir'])}",
        f".include {load_bench.TOP}",
        testbench.fixture_lines("driven"),
        f"""
* HOST LINES: CODE {FROM_CODE} WHILE IDLE, CODE {TO_CODE} UNDER THE TONE
{host}

* {SOURCE_DBM:g} DBM TONE THROUGH THE FIXTURE'S 50 OHM
Vtone src 0 sin(0 {amplitude:.6e} {TONE:g} {TONE_START:.9e})
Xdut vdd vss rfin rfout rst_n sck sdi le kobuwb_lna
""",
        ".control",
        "save v(src) v(rfout) v(vss)",
        f"tran 10n {END:.9e} 0",
        *testbench.WRDATA_SETUP,
        testbench.DETECTOR,
        "wrdata le_load.dat v(src) detector",
        ".endc",
        ".end",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.le_load")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    env = testbench.standalone_corner(ROOT / "build" / "le_load" / arguments.corner, arguments.corner)
    testbench.run(deck(env), env["dir"], "le_load")
    try:
        data = measure.read_wrdata(env["dir"] / "le_load.dat", ["time", "v(src)", "detector"])
    except ValueError as error:
        raise BenchError(str(error)) from error

    times, output = tone_amplitude(data["time"], data["detector"], TONE, TONE_SETTLED, END)
    _, source = tone_amplitude(data["time"], data["v(src)"], TONE, TONE_SETTLED, END)
    latch = latch_time(LOAD)
    figures = disturbance(times, output, LOAD, latch)
    gain = float(np.mean(source))

    print(f"corner = {arguments.corner}")
    print(f"codes = {FROM_CODE} to {TO_CODE}")
    print(f"tone_dbm = {SOURCE_DBM:g}")
    print(f"gain_before_db = {measure.db20(figures['before'] / gain):.3f}")  # rfout over the open-circuit source
    print(f"gain_after_db = {measure.db20(figures['final'] / gain):.3f}")
    print(f"dip_db = {figures['dip_db']:.3f}")
    print(f"rise_db = {figures['rise_db']:.3f}")
    print(f"t_within_{BAND_DB:g}db_us = {figures['back_s'] * 1e6:.4f}")
    print(f"shift_feedthrough_db = {figures['feedthrough_db']:.3f}")  # SCK and SDI edges before the latch


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"le load: {error}", file=sys.stderr)
        sys.exit(1)
