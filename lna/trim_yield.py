import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lna import trim
from lna.testbench import RESET_CODE, BenchError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")
SPARE_CODES = 2  # left at each end of the range


@dataclass(frozen=True)
class Part:
    name: str
    reading_ma: float
    exact_code: float
    code: int | None  # None where the procedure rejects the reading
    error_steps: float | None


# MEASUREMENTS

def natural(name):
    """Sort key that puts sample 9 before sample 10."""
    return [int(piece) if piece.isdigit() else piece for piece in re.split(r"(\d+)", name)]


def steps_off_target(core_ma, code, constants):
    """Core current off the target in steps of the part's own code (its core current over fixed units plus code)."""
    for name, value in (("core current", core_ma), ("fixed units plus code", constants.fixed_units + code)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} {value!r} is not a finite positive number")
    step = core_ma / (constants.fixed_units + code)
    return (core_ma - constants.target_core_ma) / step


def parse_figures(text):
    """The "name = number" lines of a bench printout; other lines are left alone."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {word}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = value
    return found


def part(name, figures):
    """One sample's result from its figures; a rejected part has no code and no error."""
    for key in ("tester_idd_ma", "trim_exact_code", "trim_rejected"):
        if key not in figures:
            raise BenchError(f"{name}: no {key}")
    rejected = figures["trim_rejected"]
    if rejected not in (0, 1):
        raise BenchError(f"{name}: trim_rejected = {rejected:g} is neither 0 nor 1")
    if figures["tester_idd_ma"] <= 0:
        raise BenchError(f"{name}: tester reading {figures['tester_idd_ma']:g} mA is not positive")

    if rejected:
        if "trim_code" in figures or "trim_error_lsb" in figures:
            raise BenchError(f"{name}: a rejected part has a code")
        return Part(name, figures["tester_idd_ma"], figures["trim_exact_code"], None, None)
    for key in ("trim_code", "trim_error_lsb"):
        if key not in figures:
            raise BenchError(f"{name}: no {key}")
    code = figures["trim_code"]
    if code != int(code):
        raise BenchError(f"{name}: trim_code = {code:g} is not a whole code")
    return Part(name, figures["tester_idd_ma"], figures["trim_exact_code"], int(code), figures["trim_error_lsb"])


def summary(parts, top_code):
    """Counts and spreads over the parts of one corner, the same in any order."""
    if not parts:
        raise BenchError("no parts to summarise")
    parts = sorted(parts, key=lambda each: natural(each.name))
    lowest, highest = SPARE_CODES, top_code - SPARE_CODES
    trimmed = [each for each in parts if each.code is not None]
    readings = sorted(each.reading_ma for each in parts)
    mean = math.fsum(readings) / len(readings)
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in readings) / (len(readings) - 1)) if len(readings) > 1 else 0.0
    errors = sorted(each.error_steps for each in trimmed)
    codes = sorted(each.code for each in trimmed)
    exact = sorted(each.exact_code for each in parts)
    return {
        "samples": len(parts),
        "rejected": [each.name for each in parts if each.code is None],
        "outside": [each.name for each in trimmed if not lowest <= each.code <= highest],
        "codes": (codes[0], codes[-1]) if codes else None,
        "exact": (exact[0], exact[-1]),
        "reading": (readings[0], readings[-1], mean, sigma),
        "errors": (errors[0], errors[-1]) if errors else None,
        "off_one_step": [each.name for each in trimmed if abs(each.error_steps) > 1],
    }


# RECORD

def read_run(folder, bench, corners, samples):
    """Every sample's part at every corner from a signoff run folder; a missing or failed sample fails."""
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        raise BenchError(f"{root} is missing")
    found = {}
    for path in root.iterdir():
        match = SAMPLE.match(path.name)
        if match:
            found.setdefault(match["corner"], []).append(int(match["number"]))
    parts = {}
    for name in corners:
        numbers = sorted(found.get(name, []))
        if numbers != list(range(1, samples + 1)):
            raise BenchError(f"{root}: corner {name} holds samples {numbers[:1]}..{numbers[-1:]} "
                             f"({len(numbers)}), not 1..{samples}")
        parts[name] = []
        for number in numbers:
            run = root / f"{name}_sample_{number}"
            try:
                text = (run / "command.log").read_text()
            except OSError as error:
                raise BenchError(f"{run}: no bench printout ({error.strerror})") from error
            try:
                parts[name].append(part(run.name, parse_figures(text)))
            except BenchError as error:
                raise BenchError(f"{run}: {error}") from error
    return parts


def table(parts, top_code):
    lowest, highest = SPARE_CODES, top_code - SPARE_CODES
    lines = [f"| Crossing | Samples | Rejected | Code outside {lowest}..{highest} | Codes | Exact codes | "
             "Reading (mA) | Reading sigma | After trim (steps) | Beyond 1 step |",
             "|---|---:|---:|---:|---|---|---|---:|---|---:|"]
    notes = []
    for name, each in parts.items():
        result = summary(each, top_code)
        low, high, mean, sigma = result["reading"]
        codes = "none" if result["codes"] is None else f"{result['codes'][0]} to {result['codes'][1]}"
        errors = "none" if result["errors"] is None else f"{result['errors'][0]:+.2f} to {result['errors'][1]:+.2f}"
        lines.append(f"| {name} | {result['samples']} | {len(result['rejected'])} | {len(result['outside'])} | "
                     f"{codes} | {result['exact'][0]:.2f} to {result['exact'][1]:.2f} | {low:.3f} to {high:.3f} | "
                     f"{sigma / mean * 100:.2f} % | {errors} | {len(result['off_one_step'])} |")
        for key, label in (("rejected", "rejected"), ("outside", "trimmed outside 2..29"),
                           ("off_one_step", "beyond one step after trim")):
            if result[key]:
                notes.append(f"- {name}, {label}: {', '.join(result[key])}")
    return "\n".join(lines + ([""] + notes if notes else []))


# BENCH

def bench():
    from lna.testbench import corner, tester_currents

    env = corner()
    constants = trim.load_constants()

    # The readings are taken from the settled transients alone. The operating point that other benches
    # compare with them guards small-signal runs, which this bench has none of, and for some draws it
    # lands on the reference's dead state (slow_highres_hot, sample 50).
    reading_ma = tester_currents(env, env["dir"], RESET_CODE, "tester", op=False)["idd"] * 1e3
    print(f"tester_idd_ma = {reading_ma:.4f}")
    print(f"trim_exact_code = {trim.exact_code(reading_ma, constants):.4f}")
    try:
        result = trim.trim(reading_ma, constants)
    except trim.TrimError as error:
        # A rejected part is a result of the run, so the bench ends normally.
        print(f"rejected: {error}")
        print("trim_rejected = 1")
        return
    print("trim_rejected = 0")
    print(f"trim_code = {result.code}")

    core_ma = tester_currents(env, env["dir"], result.code, "tester_trimmed", op=False)["core"] * 1e3
    print(f"core_tester_ma = {core_ma:.4f}")
    print(f"trim_error_lsb = {steps_off_target(core_ma, result.code, constants):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.trim_yield")
    parser.add_argument("--record", metavar="RUN", help="write the table of a signoff run folder")
    parser.add_argument("--bench", default="trim")
    parser.add_argument("--corner", default="slow_highres_hot,fast_lowres_hot")
    parser.add_argument("--samples", type=int, default=200)
    arguments = parser.parse_args(argv)

    if arguments.record is None:
        bench()
        return
    constants = trim.load_constants()
    parts = read_run(arguments.record, arguments.bench, arguments.corner.split(","), arguments.samples)
    print(f"Tester trim under mismatch, extracted core, {arguments.samples} fixed-seed samples a crossing "
          f"(signoff sim benches/trim_yield.toml {arguments.bench}), trim constants {constants.generator}.")
    print()
    print(table(parts, constants.top_code))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError) as error:
        print(f"trim yield: {error}", file=sys.stderr)
        sys.exit(1)
