import argparse
import re
import sys

from lna import testbench
from lna.testbench import ROOT, BenchError

NODES = {
    "vdd": "v(vdd)",
    "coll": "v(xdut.coll)",
    "base": "v(xdut.xcore.base)",
    "x": "v(xdut.xcore.x)",
}
RE_ONE_EMITTER = 28.52  # ohm, the kit's re of npn13G2 at Nx = 1, typical corner, 27 C
MATCH = 50.0**2


def resistor_geometry(cell, name):
    text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
    match = re.search(rf"^X{name} \S+ \S+ \S+ (rppd|rsil) w=(\S+) l=(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no resistor X{name} in {cell}")
    return match.groups()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.operating_point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=16)
    arguments = parser.parse_args(argv)

    env = testbench.standalone_corner(ROOT / "build" / "operating_point" / arguments.corner, arguments.corner)
    model, width, length = resistor_geometry("lna_gain", "Rf")
    units = testbench.q1_units(env)
    nodes = {**NODES, "emit": f"v(xdut.xcore.{testbench.inner(env, 'gain', 'emit')})"}
    deck = "\n".join([
        f"* operating point at {arguments.corner}, code {arguments.code}",
        testbench.preamble(env),
        testbench.fixture(arguments.code),
        f"XRcopy rcopy 0 0 {model} w={width} l={length} m=1 b=0",
        "Vrcopy rcopy 0 1",
        ".control",
        testbench.settle_control(env, nodes, saves=[f"{unit}[{name}]" for unit in units for name in ("gm", "ie")]
                                 + ["i(vrcopy)"]),
        "let gm = " + " + ".join(f"{unit}[gm]" for unit in units),
        "let ie = -(" + " + ".join(f"{unit}[ie]" for unit in units) + ")",
        "let rf = -1/i(vrcopy)",
        "print gm ie rf",
        ".endc",
        ".end",
    ])
    log = testbench.run(deck, env["dir"], "op")
    currents = testbench.idle(log)
    found = testbench.values(log, list(nodes) + ["gm", "ie", "rf"])

    core = currents["core"]
    rs = found["emit"] / found["ie"]
    print(f"corner = {arguments.corner}")
    print(f"code = {arguments.code}")
    print(f"core_ma = {core * 1e3:.3f}")
    print(f"core_per_emitter_ma = {core * 1e3 / testbench.NX:.3f}")
    print(f"vce_q1_v = {found['coll'] - found['emit']:.3f}")
    print(f"vbe_q1_v = {found['base'] - found['emit']:.4f}")
    print(f"dac_vsd_mv = {(found['vdd'] - found['x']) * 1e3:.1f}")
    print(f"rs_ohm = {rs:.3f}")
    print(f"inverse_gm_ohm = {1 / found['gm']:.3f}")
    print(f"rf_ohm = {found['rf']:.1f}")
    print(f"match_emitter_side_ohm = {MATCH / found['rf']:.3f}")

    # RE is the kit's typical value at 27 C, so the sum is printed at tt only.
    if arguments.corner == "tt":
        re_core = RE_ONE_EMITTER / testbench.NX
        print(f"re_ohm = {re_core:.3f}")
        print(f"emitter_side_ohm = {rs + re_core + 1 / found['gm']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"operating point: {error}", file=sys.stderr)
        sys.exit(1)
