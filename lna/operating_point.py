import argparse
import math
import re
import sys

from lna import testbench
from lna.testbench import RAMP, ROOT, BenchError

NODES = {
    "vdd": "v(vdd)",
    "coll": "v(xdut.coll)",
    "base": "v(xdut.xcore.base)",
    "x": "v(xdut.xcore.x)",
}
RE_ONE_EMITTER = 28.52  # ohm, the kit's re of npn13G2 at Nx = 1, typical corner, 27 C
MATCH = 50.0**2
SOURCE_OHMS = 50.0
CENTRE = 4.5e9
MIRROR_TEMPS = (-20, 85)  # C, beside the corner's own


def resistor_geometry(cell, name):
    text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
    match = re.search(rf"^X{name} \S+ \S+ \S+ (rppd|rsil) w=(\S+) l=(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no resistor X{name} in {cell}")
    return match.groups()


def input_level_dbm(vcb, gain):
    """Available power from a 50 ohm source whose collector swing, at the given gain from the source EMF, peaks at vcb."""
    if vcb <= 0:
        raise BenchError(f"VCB is {vcb * 1e3:.1f} mV, so the collector-base junction is forward-biased at rest")
    if not gain > 0:
        raise BenchError(f"gain {gain} from the source to the collector")
    emf = vcb / gain
    return 10 * math.log10(emf**2 / (8 * SOURCE_OHMS) / 1e-3)


# OPERATING POINT

def operating_point(corner, code, view):
    env = testbench.standalone_corner(ROOT / "build" / "operating_point" / f"{corner}_{view}", corner, view=view)
    if code is None:
        _, result = testbench.tester_trim(env, env["dir"])
        code = result.code
    units = testbench.q1_count(env)

    # The Rf copy's source ramps with the supply. A transient from 0 V then starts with every node at zero,
    # the one starting state where the NaN filter accepts the HBT model's message.
    model, width, length = resistor_geometry("lna_gain", "Rf")
    probes = testbench.q1_units(env)
    nodes = {**NODES, "emit": f"v(xdut.xcore.{testbench.inner(env, 'gain', 'emit')})"}
    deck = "\n".join([
        f"* operating point at {corner}, code {code}",
        testbench.preamble(env),
        testbench.fixture(code, "driven"),
        "Vsource src 0 dc 0 ac 1",
        f"XRcopy rcopy 0 0 {model} w={width} l={length} m=1 b=0",
        f"Vrcopy rcopy 0 dc 1 pwl(0 0 {RAMP} 1)",
        ".control",
        testbench.settle_control(env, nodes, saves=[f"{unit}[{name}]" for unit in probes for name in ("gm", "ie")]
                                 + ["i(vrcopy)", "v(src)"]),
        "let gm = " + " + ".join(f"{unit}[gm]" for unit in probes),
        "let ie = -(" + " + ".join(f"{unit}[ie]" for unit in probes) + ")",
        "let rf = -1/i(vrcopy)",
        "print gm ie rf",
        f"ac lin 1 {CENTRE:g} {CENTRE:g}",
        "let coll_gain = mag(v(xdut.coll) / v(src))",  # from the source EMF
        "print coll_gain",
        ".endc",
        ".end",
    ])
    log = testbench.run(deck, env["dir"], "op")
    currents = testbench.idle(log)
    found = testbench.values(log, list(nodes) + ["gm", "ie", "rf", "coll_gain"])

    core = currents["core"]
    rs = found["emit"] / found["ie"]
    vcb = found["coll"] - found["base"]
    print(f"corner = {corner}")
    print(f"view = {view}")
    print(f"code = {code}")
    print(f"core_ma = {core * 1e3:.3f}")
    print(f"core_per_emitter_ma = {core * 1e3 / units:.3f}")
    print(f"vce_q1_v = {found['coll'] - found['emit']:.3f}")
    print(f"vbe_q1_v = {found['base'] - found['emit']:.4f}")
    print(f"vcb_q1_mv = {vcb * 1e3:.1f}")
    print(f"dac_vsd_mv = {(found['vdd'] - found['x']) * 1e3:.1f}")
    print(f"rs_ohm = {rs:.3f}")
    print(f"inverse_gm_ohm = {1 / found['gm']:.3f}")
    print(f"rf_ohm = {found['rf']:.1f}")
    print(f"match_emitter_side_ohm = {MATCH / found['rf']:.3f}")

    # A small-signal estimate, which takes the collector swing as linear until its peak cancels VCB
    print(f"coll_gain_4g5 = {found['coll_gain']:.3f}")
    print(f"cb_forward_input_estimate_dbm = {input_level_dbm(vcb, found['coll_gain']):.1f}")

    # RE is the kit's typical value at 27 C, so the sum is printed at tt only.
    if corner == "tt":
        re_core = RE_ONE_EMITTER / units
        print(f"re_ohm = {re_core:.3f}")
        print(f"emitter_side_ohm = {rs + re_core + 1 / found['gm']:.3f}")


# MIRROR ERROR

def mirror_error(view):
    """Core over N times the replica current, less 1, at the trimmed code at tt and at the same code cold and hot."""
    folder = ROOT / "build" / "mirror_error" / view
    env = testbench.standalone_corner(folder / "tt", "tt", view=view)
    _, result = testbench.tester_trim(env, env["dir"])
    units = testbench.q1_count(env)

    errors = {}
    for temp in (env["temp"], *MIRROR_TEMPS):
        each = testbench.standalone_corner(folder / f"tt_{temp:g}", "tt", temp=temp, view=view)
        currents = testbench.terminated_currents(each, result.code, "mirror")
        errors[temp] = (currents["core"] / (units * currents["replica"]) - 1) * 100

    nominal = errors[env["temp"]]
    print(f"view = {view}")
    print(f"code = {result.code}")
    print(f"mirror_error_pct = {nominal:.3f}")
    for temp in MIRROR_TEMPS:
        label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        print(f"mirror_error_{label}c_pct = {errors[temp]:.3f}")
        print(f"mirror_drift_{label}c_pct = {errors[temp] - nominal:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.operating_point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, help="default: the code of the corner's own tester trim")
    parser.add_argument("--view", choices=("extracted", "schematic"), default="extracted")
    parser.add_argument("--mirror", action="store_true", help="print the mirror error at tt and its drift instead")
    arguments = parser.parse_args(argv)
    if arguments.mirror and arguments.corner != "tt":
        parser.error("the mirror error is taken at tt")
    if arguments.mirror:
        mirror_error(arguments.view)
    else:
        operating_point(arguments.corner, arguments.code, arguments.view)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"operating point: {error}", file=sys.stderr)
        sys.exit(1)
