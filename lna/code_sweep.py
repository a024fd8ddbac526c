import argparse
import math
import sys
from pathlib import Path

from lna import testbench, trim
from lna.testbench import RESET_CODE, ROOT, BenchError

BASE = "v(xdut.xcore.base)"
REPLICA_NODE = "v(xdut.xcore.x)"
SUPPLY_NODE = "v(vdd)"
SUPPLY_RANGE = (1.32, 1.08)
SPARE_CODES = 2

# Parts of a corner trim up to the code that a reading this far below its nominal part's asks for.
# Over 200 samples at each trim crossing (make trim-yield) the lowest reading was 0.877 of the
# nominal part's.
LOWEST_READING = 0.85


def dac_devices(env):
    """The OSDI instances of the DAC's diode (MD) and fixed units (MF), with their widths in um."""
    if env["view"] == "schematic":
        text = Path(env["netlist"]).read_text()
        found = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() in ("xmd", "xmf"):
                width = next((word[2:] for word in words if word.lower().startswith("w=")), None)
                if width is None:
                    raise BenchError(f"{words[0]} has no width")
                found[words[0].lower()[1:]] = (f"@n.xdut.xcore.xdac.{words[0].lower()}.nsg13_lv_pmos",
                                               testbench.spice_number(width) * 1e6)
        if set(found) != {"md", "mf"}:
            raise BenchError("the netlist holds no XMD and XMF")
        return found

    from lna.mismatch_share import DAC_GATE_LINE, REPLICA_NODE as X, devices

    found = {}
    for _, name, nets, model, parameters in devices(Path(env["netlist"]).read_text()):
        if model != "sg13_lv_pmos" or nets[1] != DAC_GATE_LINE:
            continue
        ends = {nets[0], nets[2]}
        role = "md" if ends == {"vdd", DAC_GATE_LINE} else "mf" if ends == {"vdd", X} else None
        if role is None:
            continue
        if role in found:
            raise BenchError(f"two devices look like the DAC's {role}")
        found[role] = (f"@n.xdut.xcore.{name}.nsg13_lv_pmos", testbench.spice_number(parameters["w"]) * 1e6)
    if set(found) != {"md", "mf"}:
        raise BenchError("the extracted core holds no DAC diode and fixed units on the gate line")
    return found


def sweep_code(env, code, vdd=None):
    dac = dac_devices(env)
    probes = [f"{dac[role][0]}[{quantity}]" for role in ("md", "mf") for quantity in ("ids", "vdss")]
    deck = "\n".join([
        f"* core current and VBE at code {code}",
        testbench.preamble(env, vdd=vdd),
        testbench.fixture(code),
        ".control",
        testbench.settle_control(env, {"vbase": BASE, "vemit": f"v(xdut.xcore.{testbench.inner(env, 'gain', 'emit')})",
                                      "vx": REPLICA_NODE, "vdd": SUPPLY_NODE}, saves=probes),
        # The device quantities are those of the operating point, which the settled transient checks.
        f"let md_ids = {probes[0]}",
        f"let mf_ids = {probes[2]}",
        f"let mf_vdss = {probes[3]}",
        "print md_ids mf_ids mf_vdss",
        ".endc",
        ".end",
    ])
    log = testbench.run(deck, env["dir"], f"code_{code}" if vdd is None else f"code_{code}_{vdd:g}v")
    currents = testbench.idle(log)
    voltages = testbench.values(log, ["vbase", "vemit", "vx", "vdd", "md_ids", "mf_ids", "mf_vdss"])

    # A fixed unit against a diode unit, per um of width
    voltages["unit_error"] = (voltages["mf_ids"] / dac["mf"][1]) / (voltages["md_ids"] / dac["md"][1]) - 1
    return currents, voltages


def trimmed_codes(env):
    """The nominal part's reading and code, and the highest code that a part of this corner trims to."""
    tester = testbench.corner_setup(env["dir"] / "tester", env["name"], env["corner"], testbench.TESTER_TEMP,
                                    testbench.TESTER_VDD, env["view"])
    reading_ma = testbench.tester_currents(tester, tester["dir"], RESET_CODE, "tester")["idd"] * 1e3
    try:
        code = trim.trim(reading_ma).code
    except trim.TrimError as error:
        raise BenchError(f"the nominal part is rejected: {error}") from error
    highest = min(31, max(code, math.floor(trim.exact_code(reading_ma * LOWEST_READING) + 0.5)))
    return reading_ma, code, highest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.code_sweep")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    env = testbench.standalone_corner(ROOT / "build" / "code_sweep" / arguments.corner, arguments.corner)
    env["corner"] = testbench.corner_table(arguments.corner)
    print(f"corner {arguments.corner}, {env['vdd']:g} V, {env['temp']:g} C, {env['view']} core")
    print()
    print("| Code | Replica (mA) | Core (mA) | Supply (mA) | VBE of Q1 (mV) | X (mV) | DAC VSD (mV) | "
          "Unit VDSAT (mV) | Margin (mV) | Unit off diode (%) | Step (uA) | Step over first |")
    print("|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|")

    # Every step of the replica current against the first one, where the units have the most headroom
    first_step = previous = None
    margins = {}
    for code in range(32):
        currents, voltages = sweep_code(env, code)
        replica = currents["replica"]
        step = "" if previous is None else f"{(replica - previous) * 1e6:.2f}"
        ratio = ""
        if previous is not None:
            first_step = first_step or replica - previous
            ratio = f"{(replica - previous) / first_step:.3f}"
        previous = replica
        vsd = voltages["vdd"] - voltages["vx"]
        vdsat = abs(voltages["mf_vdss"])
        margins[code] = (vsd - vdsat, voltages["unit_error"])
        print(f"| {code} | {replica * 1e3:.4f} | {currents['core'] * 1e3:.3f} | {currents['idd'] * 1e3:.3f} | "
              f"{(voltages['vbase'] - voltages['vemit']) * 1e3:.1f} | {voltages['vx'] * 1e3:.1f} | "
              f"{vsd * 1e3:.1f} | {vdsat * 1e3:.1f} | {(vsd - vdsat) * 1e3:.1f} | "
              f"{voltages['unit_error'] * 100:+.2f} | {step} | {ratio} |", flush=True)

    # Headroom over the codes that this corner's parts and the procedure may pick
    reading_ma, code, highest = trimmed_codes(env)
    print()
    for first, last, label in ((code, highest, f", the highest that a part of this corner trims to (a reading "
                                                f"{LOWEST_READING:g} of the nominal part's)"),
                               (SPARE_CODES, 31 - SPARE_CODES, ", the procedure's range")):
        worst = min(range(first, last + 1), key=lambda each: margins[each][0])
        print(f"Least margin from code {first} to {last}{label}: {margins[worst][0] * 1e3:.1f} mV at code {worst}, "
              f"where a fixed unit carries {margins[worst][1] * 100:+.2f} % against the diode.")

    # The supply's pull on the core at the trimmed code
    core = {vdd: sweep_code(env, code, vdd)[0]["core"] for vdd in SUPPLY_RANGE}
    change = (core[SUPPLY_RANGE[1]] / core[SUPPLY_RANGE[0]] - 1) * 100
    print(f"Trimmed code {code} (tester reading {reading_ma:.4f} mA). Core current at {env['temp']:g} C: "
          f"{core[SUPPLY_RANGE[0]] * 1e3:.4f} mA at {SUPPLY_RANGE[0]:g} V, {core[SUPPLY_RANGE[1]] * 1e3:.4f} mA at "
          f"{SUPPLY_RANGE[1]:g} V, a change of {change:+.2f} %.")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"code sweep: {error}", file=sys.stderr)
        sys.exit(1)
