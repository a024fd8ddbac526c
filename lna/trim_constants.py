import json
import sys

from lna import testbench
from lna.testbench import RESET_CODE, ROOT, TESTER_TEMP, TESTER_VDD, BenchError

TARGET_CORE_MA = 9.0
GENERATOR = "make trim-constants (python3 -m lna.trim_constants)"


def main():
    env = testbench.standalone_corner(ROOT / "build" / "trim", "tt", temp=TESTER_TEMP, vdd=TESTER_VDD)
    deck = "\n".join([
        "* trim constants at the reset code",
        testbench.preamble(env),
        testbench.fixture(RESET_CODE),
        ".control",
        testbench.settle_control(),
        ".endc",
        ".end",
    ])
    currents = testbench.idle(testbench.run(deck, env["dir"], "constants"))
    constants = {
        "generator": GENERATOR,
        "note": "generated file: typical corner, 27 C, 1.2 V, reset code, schematic netlist",
        "idd_reset_ma": round(currents["idd"] * 1e3, 5),
        "core_reset_ma": round(currents["core"] * 1e3, 5),
        "target_core_ma": TARGET_CORE_MA,
        "fixed_units": 48,
        "reset_code": RESET_CODE,
        "bits": 5,
    }
    path = ROOT / "trim" / "constants.json"
    path.parent.mkdir(exist_ok=True)
    path.write_text(json.dumps(constants, indent=2) + "\n")
    print(f"idd_reset_ma = {constants['idd_reset_ma']}")
    print(f"core_reset_ma = {constants['core_reset_ma']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim constants: {error}", file=sys.stderr)
        sys.exit(1)
