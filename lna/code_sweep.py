import argparse
import sys

from lna import testbench
from lna.testbench import ROOT, BenchError

BASE = "v(xdut.xcore.base)"
REPLICA_NODE = "v(xdut.xcore.x)"
SUPPLY_NODE = "v(vdd)"


def sweep_code(env, code):
    deck = "\n".join([
        f"* core current and VBE at code {code}",
        testbench.preamble(env),
        testbench.fixture(code),
        ".control",
        testbench.settle_control(env, {"vbase": BASE, "vemit": f"v(xdut.xcore.{testbench.inner(env, 'gain', 'emit')})",
                                      "vx": REPLICA_NODE, "vdd": SUPPLY_NODE}),
        ".endc",
        ".end",
    ])
    log = testbench.run(deck, env["dir"], f"code_{code}")
    currents = testbench.idle(log)
    voltages = testbench.values(log, ["vbase", "vemit", "vx", "vdd"])
    return currents, voltages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.code_sweep")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    env = testbench.standalone_corner(ROOT / "build" / "code_sweep" / arguments.corner, arguments.corner)
    print(f"corner {arguments.corner}, {env['vdd']:g} V, {env['temp']:g} C, {env['view']} core")
    print()
    print("| Code | Replica (mA) | Core (mA) | Supply (mA) | VBE of Q1 (mV) | X (mV) | DAC VSD (mV) | Step (uA) | Step over first |")
    print("|---:|---:|---:|---:|---:|---:|---:|---:|---:|")

    # Every step of the replica current against the first one, where the units have the most headroom
    first_step = previous = None
    for code in range(32):
        currents, voltages = sweep_code(env, code)
        replica = currents["replica"]
        step = "" if previous is None else f"{(replica - previous) * 1e6:.2f}"
        ratio = ""
        if previous is not None:
            first_step = first_step or replica - previous
            ratio = f"{(replica - previous) / first_step:.3f}"
        previous = replica
        print(f"| {code} | {replica * 1e3:.4f} | {currents['core'] * 1e3:.3f} | {currents['idd'] * 1e3:.3f} | "
              f"{(voltages['vbase'] - voltages['vemit']) * 1e3:.1f} | {voltages['vx'] * 1e3:.1f} | "
              f"{(voltages['vdd'] - voltages['vx']) * 1e3:.1f} | {step} | {ratio} |", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"code sweep: {error}", file=sys.stderr)
        sys.exit(1)
