import sys

from lna import testbench
from lna.testbench import ROOT, BenchError

BASE = "v(xdut.xcore.base)"
EMITTER = "v(xdut.xcore.xgain.emit)"
REPLICA_NODE = "v(xdut.xcore.x)"


def sweep_code(env, code):
    deck = "\n".join([
        f"* core current and VBE at code {code}",
        testbench.preamble(env),
        testbench.fixture(code),
        ".control",
        testbench.settle_control({"vbase": BASE, "vemit": EMITTER, "vx": REPLICA_NODE}),
        ".endc",
        ".end",
    ])
    log = testbench.run(deck, env["dir"], f"code_{code}")
    currents = testbench.idle(log)
    voltages = testbench.values(log, ["vbase", "vemit", "vx"])
    return currents, voltages


def main():
    env = testbench.standalone_corner(ROOT / "build" / "code_sweep", "tt")
    print("| Code | Replica (mA) | Core (mA) | Supply (mA) | VBE of Q1 (mV) | X (mV) |")
    print("|---:|---:|---:|---:|---:|---:|")
    for code in range(32):
        currents, voltages = sweep_code(env, code)
        print(f"| {code} | {currents['replica'] * 1e3:.3f} | {currents['core'] * 1e3:.3f} | "
              f"{currents['idd'] * 1e3:.3f} | {(voltages['vbase'] - voltages['vemit']) * 1e3:.1f} | "
              f"{voltages['vx'] * 1e3:.1f} |")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"code sweep: {error}", file=sys.stderr)
        sys.exit(1)
