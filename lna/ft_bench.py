import argparse
import math
import re
import sys

from lna import testbench
from lna.testbench import ROOT, BenchError

VBE_START, VBE_STOP, VBE_STEP = 0.78, 1.06, 0.005  # V, about 70 uA to 6.5 mA at tt
FREQUENCY = 10e9
SLOPE_FREQUENCY = 5e9
SLOPE_TOLERANCE = 0.05  # between the readings at 5 and 10 GHz, about 1.7% at 10 GHz for one pole
NEAR_PEAK = 0.85  # of the peak fT

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


# DECK
# One device a point, so a single op and ac give the whole sweep. The kit draws an emitter-area
# factor per instance, so the sweep runs only without mismatch.

def points():
    count = round((VBE_STOP - VBE_START) / VBE_STEP) + 1
    return [round(VBE_START + index * VBE_STEP, 6) for index in range(count)]


def names(count):
    return [f"{quantity}_{index}" for index in range(count) for quantity in ("ic", "h21", "h21_slope")]


def deck(header, vce, voltages):
    lines = [f"* fT of one npn13G2 unit at VCE {vce:g} V", f".include {header}"]
    for index, vbe in enumerate(voltages):
        lines += [f"Vc{index} c{index} 0 dc {vce:g}",
                  f"Vb{index} b{index} 0 dc {vbe:g} ac 1",
                  f"XQ{index} c{index} b{index} 0 0 npn13G2 Nx=1"]
    currents = [f"let ic_{index} = -i(vc{index})" for index in range(len(voltages))]

    # The collector source is the AC short, so i(vc)/i(vb) is h21 = y21/y11.
    lines += [".control", "op", *currents, "print " + " ".join(f"ic_{index}" for index in range(len(voltages)))]
    for label, frequency in (("h21", FREQUENCY), ("h21_slope", SLOPE_FREQUENCY)):
        gains = [f"let {label}_{index} = mag(i(vc{index}) / i(vb{index}))" for index in range(len(voltages))]
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let {label}_frequency = real(frequency)", *gains,
                  f"print {label}_frequency " + " ".join(f"{label}_{index}" for index in range(len(voltages)))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def read_figures(log, wanted):
    """Each wanted 'name = number' line exactly once, whole and finite."""
    found = {}
    pattern = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
    for line in log.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(NUMBER, text):
            raise BenchError(f"cannot read {name} = {text}")
        value = float(text)
        if not math.isfinite(value):
            raise BenchError(f"{name} is {text}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    return found


def sweep_table(log, voltages):
    found = read_figures(log, names(len(voltages)) + ["h21_frequency", "h21_slope_frequency"])
    if abs(found["h21_frequency"] - FREQUENCY) > 1 or abs(found["h21_slope_frequency"] - SLOPE_FREQUENCY) > 1:
        raise BenchError(f"the ac points are {found['h21_frequency']:g} and {found['h21_slope_frequency']:g} Hz")
    rows = []
    for index, vbe in enumerate(voltages):
        ic = found[f"ic_{index}"]
        ft = found[f"h21_{index}"] * FREQUENCY
        ft_slope = found[f"h21_slope_{index}"] * SLOPE_FREQUENCY
        if ic <= 0 or ft <= 0:
            raise BenchError(f"point {index} (VBE {vbe:g} V) has Ic {ic:g} A and fT {ft:g} Hz")
        rows.append({"vbe": vbe, "ic": ic, "ft": ft, "ft_slope": ft_slope})
    return rows


def check_slope(rows, best):
    # Past the peak beta falls and 5 GHz leaves the slope first, while 10 GHz still reads within 2%.
    for row in rows[:best + 1]:
        if abs(row["ft_slope"] / row["ft"] - 1) > SLOPE_TOLERANCE:
            raise BenchError(f"at {row['ic'] * 1e3:.3f} mA fT reads {row['ft_slope'] / 1e9:.1f} GHz at 5 GHz and "
                             f"{row['ft'] / 1e9:.1f} GHz at 10 GHz, so 10 GHz is not on the -20 dB/decade slope")


def peak(currents, values):
    """Index of the greatest value, which must have a lower one on either side."""
    if len(currents) != len(values) or len(values) < 3:
        raise BenchError(f"a peak needs three points or more ({len(currents)} currents, {len(values)} values)")
    best = max(range(len(values)), key=lambda index: values[index])
    if best == 0:
        raise BenchError("fT is greatest at the lowest current of the sweep")
    if best == len(values) - 1:
        raise BenchError("fT is greatest at the highest current, so the sweep stops short of the peak")
    return best


def interpolate(currents, values, current):
    """Value at current, linear in the logarithm of current between the neighbouring points."""
    if len(currents) != len(values) or len(currents) < 2:
        raise BenchError(f"{len(currents)} currents against {len(values)} values")
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])) or currents[0] <= 0:
        raise BenchError("the currents are not positive and rising")
    if not currents[0] <= current <= currents[-1]:
        raise BenchError(f"{current * 1e3:.4g} mA is outside the sweep, {currents[0] * 1e3:.4g} to "
                         f"{currents[-1] * 1e3:.4g} mA")
    upper = next(index for index in range(1, len(currents)) if currents[index] >= current)
    low, high = currents[upper - 1], currents[upper]
    share = math.log(current / low) / math.log(high / low)
    return values[upper - 1] + share * (values[upper] - values[upper - 1])


def rising_crossing(currents, values, level):
    """Lowest current at which the values first reach level, interpolated as above."""
    if values[0] >= level:
        raise BenchError(f"the sweep starts above {level / 1e9:.1f} GHz")
    upper = next((index for index, value in enumerate(values) if value >= level), None)
    if upper is None:
        raise BenchError(f"fT never reaches {level / 1e9:.1f} GHz")
    low, high = currents[upper - 1], currents[upper]
    share = (level - values[upper - 1]) / (values[upper] - values[upper - 1])
    return low * (high / low) ** share


def run_sweep(env, vce):
    if re.search(r"hbt_\w*mismatch", env["header"].read_text(), re.IGNORECASE):
        raise BenchError("the fT sweep gives every point its own device, so it runs without mismatch")
    voltages = points()
    log = testbench.run(deck(env["header"].resolve(), vce, voltages), env["dir"], "ft_sweep")
    rows = sweep_table(log, voltages)
    currents = [row["ic"] for row in rows]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise BenchError("the collector current does not rise with VBE")
    values = [row["ft"] for row in rows]
    best = peak(currents, values)
    check_slope(rows, best)
    return rows, best, rising_crossing(currents, values, NEAR_PEAK * values[best])


def print_table(env, vce, rows, best):
    print(f"fT of one npn13G2 unit (Nx = 1), corner {env['name']}, {env['temp']:g} C, VCE {vce:g} V, "
          f"from |h21| at {FREQUENCY / 1e9:g} GHz")
    print()
    print("| VBE (V) | Ic (mA) | fT (GHz) | fT at 5 GHz (GHz) | Over peak |")
    print("|---:|---:|---:|---:|---:|")
    for row in rows:
        print(f"| {row['vbe']:.3f} | {row['ic'] * 1e3:.4f} | {row['ft'] / 1e9:.1f} | {row['ft_slope'] / 1e9:.1f} | "
              f"{row['ft'] / rows[best]['ft']:.3f} |")
    print()


def q1_vce(env, code):
    """Q1's collector to emitter voltage in the fixture at a static code, from the settled transient."""
    nodes = {"coll_v": "v(xdut.coll)", "emit_v": f"v(xdut.xcore.{testbench.inner(env, 'gain', 'emit')})"}
    deck = "\n".join([f"* Q1 operating point at code {code}", testbench.preamble(env), testbench.fixture(code),
                       ".control", testbench.settle_control(env, nodes), ".endc", ".end"])
    log = testbench.run(deck, env["dir"], "q1_vce")
    testbench.idle(log)
    found = testbench.values(log, list(nodes))
    return found["coll_v"] - found["emit_v"]


def measure(env, vce=None, table=False):
    """fT of one unit at Q1's own VCE after the tester trim, against the peak at the same VCE."""
    reading_ma, result = testbench.tester_trim(env, env["dir"])
    if vce is None:
        vce = q1_vce(env, result.code)
    if not 0 < vce <= 1.6:
        raise BenchError(f"VCE {vce:g} V is outside the model's range")
    print(f"q1_vce_v = {vce:.4f}")

    rows, best, near_peak = run_sweep(env, vce)
    if table:
        print_table(env, vce, rows, best)
    print(f"ft_peak_ghz = {rows[best]['ft'] / 1e9:.2f}")
    print(f"ft_peak_ma = {rows[best]['ic'] * 1e3:.4f}")
    print(f"ft_85pct_ma = {near_peak * 1e3:.4f}")

    core = testbench.tester_currents(env, env["dir"], result.code, "tester_trimmed")["core"]
    units = testbench.q1_count(env)
    per_emitter = core / units
    ft_trim = interpolate([row["ic"] for row in rows], [row["ft"] for row in rows], per_emitter)
    print(f"tester_idd_ma = {reading_ma:.4f}")
    print(f"trim_code = {result.code}")
    print(f"q1_units = {units}")
    print(f"ft_trim_ma_per_emitter = {per_emitter * 1e3:.4f}")
    print(f"ft_trim_ghz = {ft_trim / 1e9:.2f}")
    print(f"ft_ratio = {ft_trim / rows[best]['ft']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.ft_bench")
    parser.add_argument("--vce", type=float, help="in place of Q1's own VCE in the fixture")
    parser.add_argument("--table", metavar="CORNER", help="print the sweep as a table at a configured corner, outside signoff")
    arguments = parser.parse_args(argv)
    if arguments.table:
        measure(testbench.standalone_corner(ROOT / "build" / "ft" / arguments.table, arguments.table), arguments.vce,
                table=True)
    else:
        measure(testbench.corner(), arguments.vce)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ft bench: {error}", file=sys.stderr)
        sys.exit(1)
