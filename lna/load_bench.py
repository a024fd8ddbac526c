import math
import sys

from lna import measure, testbench
from lna.testbench import ROOT, BenchError

CODES = (1, 2, 4, 8, 16)  # one bit each, so a swapped or dead TRIM line moves at least one unit
BITS = 5

# Host lines
# The edges are raised cosines, as a driver gives them. With straight ramps the replica's HBT
# self-heating model returned NaN at a corner of the ramp and the transient stopped.
DRIVE_OHMS = 100
EDGE = 2e-9
EDGE_POINTS = 8
SCK_PERIOD = 100e-9
RELEASE = testbench.RAMP + 1e-6  # RST_N rises this long after the supply ramp

# Schedule: power-up at the reset code, then one slot a code; each slot ends settled
FIRST_LOAD = testbench.SETTLE_END
SLOT = 6e-6
WINDOW = 1e-6

TOP = ROOT / "spice" / "kobuwb_lna.spice"


# STIMULUS

def sdi_bits(code):
    """Bits that SDI carries for one code, MSB first."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < 2**BITS:
        raise BenchError(f"code {code!r} is not one of 0..{2**BITS - 1}")
    return [code >> bit & 1 for bit in reversed(range(BITS))]


def load_events(code, start):
    """Level changes of SCK, SDI and LE that load one code from start on.

    SDI changes a quarter period before each rising SCK edge, and LE is raised half a period after
    the last falling SCK edge, so SCK is idle low while the holding register loads.
    """
    quarter = SCK_PERIOD / 4
    events = {"sck": [], "sdi": [], "le": []}
    for index, bit in enumerate(sdi_bits(code)):
        slot = start + index * SCK_PERIOD
        events["sdi"].append((slot, bit))
        events["sck"] += [(slot + quarter, 1), (slot + 3 * quarter, 0)]
    latch = start + BITS * SCK_PERIOD
    events["le"] += [(latch + quarter, 1), (latch + 3 * quarter, 0)]
    events["sdi"].append((latch + SCK_PERIOD, 0))
    return events


def edge_shape():
    return [(1 - math.cos(math.pi * index / EDGE_POINTS)) / 2 for index in range(EDGE_POINTS + 1)]


def level_text(fraction):
    if fraction == 0:
        return "0"
    return "{vdd}" if fraction == 1 else f"{{{fraction:.6f}*vdd}}"


def pwl(events):
    """PWL points of a line that starts low and moves by an EDGE-long raised-cosine edge at each event."""
    points = [(0.0, 0.0)]
    level = 0
    last = -EDGE
    for time, new in sorted(events):
        if new not in (0, 1):
            raise BenchError(f"level {new!r} at {time:g} s is not 0 or 1")
        if time <= last + EDGE:
            raise BenchError(f"line changes at {time:g} s, before its last edge has ended")
        last = time
        if new == level:
            continue
        points += [(time + index * EDGE / EDGE_POINTS, level + (new - level) * fraction)
                   for index, fraction in enumerate(edge_shape())]
        level = new
    return " ".join(f"{time:.12e} {level_text(value)}" for time, value in points)


def host_lines(loads, release=RELEASE):
    """RST_N, SCK, SDI and LE through their drivers, for loads given as (code, start time)."""
    events = {"sck": [], "sdi": [], "le": []}
    for code, start in loads:
        for line, changes in load_events(code, start).items():
            events[line] += changes
    lines = [f"Vrst rst_drive 0 pwl({pwl([(release, 1)])})",
             f"Rrst rst_drive rst_n {DRIVE_OHMS}"]
    for line in ("sck", "sdi", "le"):
        lines += [f"V{line} {line}_drive 0 pwl({pwl(events[line])})",
                  f"R{line} {line}_drive {line} {DRIVE_OHMS}"]
    return "\n".join(lines)


def schedule():
    """Start of each load and the end of its settled slot."""
    return [(code, FIRST_LOAD + index * SLOT, FIRST_LOAD + (index + 1) * SLOT) for index, code in enumerate(CODES)]


# PROBES

def top_level(probe):
    """A probe of lna_rf as the fixture names it (instance xdut), one level down inside kobuwb_lna."""
    if not probe.startswith("@") or ".xdut." not in probe:
        raise BenchError(f"{probe} is not a device of the instance xdut")
    return probe.replace(".xdut.", ".xdut.xrf.", 1)


# FIGURES

def settled(early, late, label):
    """The later of two neighbouring window means, if it has stopped moving."""
    for name, value in (("early", early), ("late", late)):
        if not isinstance(value, (int, float)) or value != value or value <= 0:
            raise BenchError(f"{label}: {name} window mean {value!r} is not a positive current")
    if abs(late - early) > testbench.SETTLED_DRIFT * late:
        raise BenchError(f"{label}: replica current still moving ({early * 1e3:.5f} then {late * 1e3:.5f} mA)")
    return late


def load_error_pct(through_logic, direct):
    """Worst |difference| of the replica current over the codes, in percent of the direct run."""
    if not through_logic or set(through_logic) != set(direct):
        raise BenchError(f"codes differ between the runs ({sorted(through_logic)} and {sorted(direct)})")
    errors = {}
    for code, reference in direct.items():
        if not reference > 0:
            raise BenchError(f"direct replica current at code {code} is {reference!r}")
        errors[code] = abs(through_logic[code] - reference) / reference * 100
    return measure.worst(errors, "max")


# RUNS

def logic_deck(env):
    probe = top_level(testbench.replica(env))
    measures = []
    first = schedule()[0][1]
    for label, end in [("reset", first)] + [(f"code{code}", end) for code, _, end in schedule()]:
        measures += [f"meas tran replica_{label}_early avg {probe} from={end - 2 * WINDOW:.9e} to={end - WINDOW:.9e}",
                     f"meas tran replica_{label} avg {probe} from={end - WINDOW:.9e} to={end:.9e}"]
    return "\n".join([
        f"* codes {', '.join(map(str, CODES))} loaded through the trim register at {env['name']}",
        testbench.preamble(env),
        f".include {TOP}",
        f"""
* SUPPLY THROUGH THE BOND WIRE
Vsup vsup 0 dc {{vdd}} pwl(0 0 {testbench.RAMP} {{vdd}})
Lbond vsup vbond 1n
Rbond vbond vdd 0.2

* HOST LINES
{host_lines([(code, start) for code, start, _ in schedule()])}

* IP, TERMINATED, DETECTOR LOAD
Xdut vdd 0 rfin rfout rst_n sck sdi le kobuwb_lna
Rsource rfin 0 50
Rload rfout 0 50
Cdet rfout 0 150f
""",
        ".control",
        f"save {probe}",
        f"tran 10n {schedule()[-1][2]:.9e} 0",
        *measures,
        ".endc",
        ".end",
    ])


def direct_replica(env, code):
    """lna_rf with the code on its TRIM pins."""
    return testbench.terminated_currents(env, code, f"direct_{code}")["replica"]


def main():
    env = testbench.corner()
    log = testbench.run(logic_deck(env), env["dir"], "through_logic")
    labels = ["reset"] + [f"code{code}" for code in CODES]
    found = testbench.values(log, [f"replica_{label}{part}" for label in labels for part in ("", "_early")])
    logic = {label: settled(found[f"replica_{label}_early"], found[f"replica_{label}"], label) for label in labels}
    direct = {code: direct_replica(env, code) for code in CODES}

    through = {code: logic[f"code{code}"] for code in CODES}
    for code in CODES:
        print(f"replica_logic_code{code}_ma = {through[code] * 1e3:.5f}")
        print(f"replica_direct_code{code}_ma = {direct[code] * 1e3:.5f}")
    reset_error = abs(logic["reset"] - direct[testbench.RESET_CODE]) / direct[testbench.RESET_CODE] * 100
    print(f"replica_reset_ma = {logic['reset'] * 1e3:.5f}")
    print(f"reset_error_pct = {reset_error:.5f}")
    worst_code, worst = load_error_pct(through, direct)
    print(f"load_error_pct = {worst:.5f}")
    print(f"load_error_code = {worst_code}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"load bench: {error}", file=sys.stderr)
        sys.exit(1)
