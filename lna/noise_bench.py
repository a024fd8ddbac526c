import sys

import numpy as np

from lna import measure
from lna.testbench import BenchError, corner, fixture, idle, preamble, run, settle_control, tester_trim

T0 = 290.0
BAND = (3.1e9, 6.0e9)
WIDE = (0.1e9, 20e9)  # what the detector integrates


def source(corner_temp):
    """The fixture's 50 ohm source held at 290 K by dtemp (an instance temp= on a resistor is off by 300 K in ngspice 45)."""
    return f"""Vs src 0 dc 0 ac 1
.param source_dtemp={T0 - 273.15 - corner_temp:.3f}
"""


def main():
    env = corner()
    reading_ma, result = tester_trim(env, env["dir"])
    print(f"tester_idd_ma = {reading_ma:.4f}")
    print(f"trim_code = {result.code}")

    deck = "\n".join([
        f"* noise at code {result.code}",
        preamble(env),
        fixture(result.code, "driven"),
        source(env["temp"]),
        ".control",
        settle_control(env),
        "delete all",
        "noise v(rfout,vss) Vs lin 30 3.1g 6g 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw",
        f"noise v(rfout,vss) Vs lin 200 {WIDE[0]:g} {WIDE[1]:g} 1",
        "setplot noise3",
        "write noise_wide.raw",
        ".endc",
        ".end",
    ])
    log = run(deck, env["dir"], "noise")
    currents = idle(log)
    freq, devices, total = measure.read_noise_contributions(env["dir"] / "noise.raw")
    for name in ("rsource", "rload"):
        if name not in devices:
            raise BenchError(f"no noise contribution of {name} in noise.raw")
    nf = measure.noise_figure_db(total, devices["rsource"], devices["rload"], T0)

    # Per-device tables at the band edges, shares of the amplifier's own noise
    table = ["frequency_hz,device,share_of_added_noise"]
    for edge in BAND:
        index = int(np.argmin(np.abs(freq - edge)))
        own = {name: psd[index] for name, psd in devices.items() if name not in ("rsource", "rload")}
        rows = measure.noise_table(own, sum(own.values()))
        table += [f"{freq[index]:.6g},{name},{share:.5f}" for name, share in rows]
    (env["dir"] / "noise_table.csv").write_text("\n".join(table) + "\n")

    print(f"idd_ma = {currents['idd'] * 1e3:.4f}")
    print(f"nf_max_db = {measure.band_max(freq, nf, *BAND):.4f}")
    print(f"nf_3g1_db = {measure.at(freq, nf, BAND[0]):.4f}")
    print(f"nf_6g_db = {measure.at(freq, nf, BAND[1]):.4f}")

    # Output noise the detector sees, less the termination's own
    wide_freq, wide_devices, wide_total = measure.read_noise_contributions(env["dir"] / "noise_wide.raw")
    if "rload" not in wide_devices:
        raise BenchError("no noise contribution of rload in noise_wide.raw")
    if not np.allclose((wide_freq[0], wide_freq[-1]), WIDE, rtol=1e-6, atol=0):
        raise BenchError(f"wide noise sweep spans {wide_freq[0]:g} to {wide_freq[-1]:g} Hz")
    output = wide_total - wide_devices["rload"]

    # The sweep's own end points, which ngspice places a rounding away from WIDE
    whole = measure.band_integral(wide_freq, output, wide_freq[0], wide_freq[-1])
    excess = whole / measure.band_integral(wide_freq, output, *BAND)
    print(f"wideband_noise_excess_db = {10 * np.log10(excess):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)
