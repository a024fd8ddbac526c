import json
import sys

from lna import testbench
from lna.testbench import RESET_CODE, ROOT, TESTER_TEMP, TESTER_VDD, BenchError

TARGET_CORE_MA = 9.0
BITS = 5
TOP_CODE = 2**BITS - 1
GENERATOR = "make trim-constants (python3 -m lna.trim_constants)"


def main():
    env = testbench.standalone_corner(ROOT / "build" / "trim", "tt", temp=TESTER_TEMP, vdd=TESTER_VDD)
    reset, bottom, top = (testbench.tester_currents(env, env["dir"], code, f"code_{code}")
                          for code in (RESET_CODE, 0, TOP_CODE))

    # Fixed units seen by the core, from the two ends of the code range
    step = (top["core"] - bottom["core"]) / TOP_CODE
    if step <= 0:
        raise BenchError(f"core current does not rise with the code ({bottom['core'] * 1e3:.4f} mA at 0, "
                         f"{top['core'] * 1e3:.4f} mA at {TOP_CODE})")
    fixed_units = bottom["core"] / step

    constants = {
        "generator": GENERATOR,
        "note": f"generated file: typical corner, 27 C, 1.2 V, {env['view']} core; fixed_units is measured "
                "from the core currents at codes 0 and 31",
        "idd_reset_ma": round(reset["idd"] * 1e3, 5),
        "core_reset_ma": round(reset["core"] * 1e3, 5),
        "target_core_ma": TARGET_CORE_MA,
        "fixed_units": round(fixed_units, 4),
        "reset_code": RESET_CODE,
        "bits": BITS,
    }
    path = ROOT / "trim" / "constants.json"
    path.parent.mkdir(exist_ok=True)
    path.write_text(json.dumps(constants, indent=2) + "\n")
    for name in ("idd_reset_ma", "core_reset_ma", "fixed_units"):
        print(f"{name} = {constants[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim constants: {error}", file=sys.stderr)
        sys.exit(1)
