import argparse
import math
import re
import sys
from pathlib import Path

from lna.testbench import RESET_CODE, BenchError, spice_number

# DEVICE GROUPS OF THE EXTRACTED CORE
# The kit's npn13G2, MOS, rppd, rsil and cap_cmim take their mismatch draw only where the instance
# has mm_ok=1, their default. Groups are told apart by model, size and nets, since the extraction
# numbers its devices.
GROUPS = ("reference_pair", "reference_mirror", "reference_resistor", "dac", "replica", "q1", "rb_rse", "rest")
KIT_DEVICES = ("npn13g2", "sg13_lv_pmos", "sg13_lv_nmos", "rppd", "rsil", "cap_cmim")
EXPECTED = {"reference_pair": 2, "reference_resistor": 1, "dac": 7, "replica": 1, "q1": 9}
REFERENCE_GATE = "iref_gate"
DAC_GATE_LINE = "iref"
REPLICA_NODE = "x"
REPLICA_BASE = "xbias_qb"
REPLICA_EMITTER = "xbias_qe"
CORE_BASE = "base"
STOPS = {"vdd", "vss", CORE_BASE}


def devices(text):
    """Kit devices of a flat netlist as (line index, name, nets, model, parameters)."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [position for position, word in enumerate(words) if word.lower() in KIT_DEVICES]
        if not models:
            continue
        position = models[0]
        parameters = {}
        for word in words[position + 1:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise BenchError(f"unparsed parameter {word!r} of {words[0]}")
            parameters[key.lower()] = value.lower()
        found.append((index, words[0].lower(), [net.lower() for net in words[1:position]], words[position].lower(),
                      parameters))
    return found


def rb_string(found):
    """The rppd units from the replica node through the base string to QB, and Rb to the core's base."""
    resistors = {name: nets[:2] for _, name, nets, model, _ in found if model == "rppd"}
    members, frontier, seen = set(), [REPLICA_NODE], {REPLICA_NODE}
    while frontier:
        net = frontier.pop()
        for name, ends in resistors.items():
            if net not in ends or name in members:
                continue
            members.add(name)
            for other in ends:
                if other not in seen and other not in STOPS and other != REPLICA_BASE:
                    seen.add(other)
                    frontier.append(other)
    return members


def dac_unit(nets, parameters):
    # The extraction may swap drain and source, and the gate switches are short.
    ends = {nets[0], nets[2]}
    return ("vdd" in ends and ends - {"vdd"} <= {REPLICA_NODE, DAC_GATE_LINE}
            and spice_number(parameters.get("l", "0")) >= 0.5e-6)


def classify(text):
    """Group of every kit device in the extracted core; a group that comes out short fails."""
    found = devices(text)
    rb = rb_string(found)
    groups = {}
    for index, name, nets, model, parameters in found:
        if model == "npn13g2":
            group = "q1" if "xq1_" in name else "replica" if name.endswith("xqr") else "rest"
        elif model == "sg13_lv_pmos" and nets[1] == REFERENCE_GATE:
            group = "reference_pair"
        elif model == "sg13_lv_nmos" and any(net.startswith("xiref_") for net in nets) and "xiref_su" not in nets:
            group = "reference_mirror"
        elif model == "sg13_lv_pmos" and dac_unit(nets, parameters):
            group = "dac"
        elif model == "rppd" and "xiref_nr" in nets:
            group = "reference_resistor"
        elif model == "rppd" and name in rb or model == "rsil" and REPLICA_EMITTER in nets:
            group = "rb_rse"
        else:
            group = "rest"
        groups[index] = group

    counts = {group: sum(1 for each in groups.values() if each == group) for group in GROUPS}
    for group, count in EXPECTED.items():
        if counts[group] != count:
            raise BenchError(f"group {group} holds {counts[group]} devices, not {count}")
    if counts["reference_mirror"] == 0 or counts["rb_rse"] < 3:
        raise BenchError(f"the reference mirror ({counts['reference_mirror']}) or the base string "
                         f"({counts['rb_rse']}) was not found")
    return groups


def keep_only(text, groups, group):
    """The netlist with mm_ok=0 on every kit device outside the group; None keeps every draw."""
    lines = text.splitlines()
    for index, each in groups.items():
        if group is None or each == group:
            continue
        if re.search(r"\bmm_ok\s*=", lines[index], re.IGNORECASE):
            raise BenchError(f"line {index + 1} already sets mm_ok")
        lines[index] += " mm_ok=0"
    return "\n".join(lines) + "\n"


# SHARES

def spread(values):
    values = sorted(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise BenchError("a spread needs two or more finite values")
    mean = math.fsum(values) / len(values)
    return mean, math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))


def shares(readings):
    """Each group's sigma (% of its mean) and its share of the groups' summed variance.

    The sigma with every draw at once comes back beside the groups' root sum square, as a check
    that the groups are independent.
    """
    if "all" not in readings:
        raise BenchError("no readings with every draw on")
    mean, total = spread(readings["all"])
    if total <= 0:
        raise BenchError("the readings with every draw on do not spread")
    sigmas = {}
    for group in GROUPS:
        if group not in readings:
            raise BenchError(f"no readings of {group}")
        group_mean, sigma = spread(readings[group])
        sigmas[group] = sigma / group_mean * 100
    summed = math.fsum(value**2 for value in sigmas.values())
    rows = {group: (sigma, sigma**2 / summed * 100) for group, sigma in sigmas.items()}
    return mean, total / mean * 100, math.sqrt(summed), rows


# BENCH

def bench():
    from lna.testbench import corner, tester_currents

    env = corner()
    text = env["netlist"].read_text()
    if env["view"] != "extracted":
        raise BenchError("the groups are those of the extracted core")
    groups = classify(text)

    # Each configuration simulates its own copy of the cells, so the product's netlist is never touched.
    # A device with mm_ok=0 takes no draw and moves the draws of every device after it, so each
    # group is run with its draws alone rather than left out of the whole. The reading is the settled
    # transient's, as in lna.trim_yield.
    for configuration in ("all",) + GROUPS:
        folder = env["dir"] / configuration
        folder.mkdir(exist_ok=True)
        copy = folder / "cells.spice"
        copy.write_text(keep_only(text, groups, None if configuration == "all" else configuration))
        reading = tester_currents({**env, "netlist": copy}, folder, RESET_CODE, "tester", op=False)["idd"] * 1e3
        print(f"reading_{configuration}_ma = {reading:.5f}", flush=True)


def record(folder, corners, samples):
    from lna.trim_yield import SAMPLE, parse_figures

    root = Path(folder) / "spec" / "share"
    lines = []
    for name in corners:
        runs = sorted((path for path in root.glob(f"{name}_sample_*") if SAMPLE.match(path.name)),
                      key=lambda path: int(SAMPLE.match(path.name)["number"]))
        if [int(SAMPLE.match(path.name)["number"]) for path in runs] != list(range(1, samples + 1)):
            raise BenchError(f"{root}: corner {name} does not hold samples 1..{samples}")
        readings = {}
        for run in runs:
            try:
                figures = parse_figures((run / "command.log").read_text())
            except OSError as error:
                raise BenchError(f"{run}: no bench printout ({error.strerror})") from error
            for configuration in ("all",) + GROUPS:
                key = f"reading_{configuration}_ma"
                if key not in figures:
                    raise BenchError(f"{run}: no {key}")
                readings.setdefault(configuration, []).append(figures[key])
        mean, total, summed, rows = shares(readings)
        lines.append(f"{name}, {samples} samples: reading {mean:.3f} mA, sigma {total:.2f} % with every draw "
                     f"at once, {summed:.2f} % as the root sum square of the groups")
        lines.append("")
        lines.append("| Group with its draws alone | Sigma of the reading | Share of the variance |")
        lines.append("|---|---:|---:|")
        for group, (sigma, share) in rows.items():
            lines.append(f"| {group} | {sigma:.2f} % | {share:.1f} % |")
        lines.append("")
    return "\n".join(lines)


# PROCESS
# One corner library at a time against the typical part, at the tester condition, no mismatch

PROCESS_CASES = (
    ("typical", {}),
    ("rppd low (res bcs)", {"res": "bcs"}),
    ("rppd high (res wcs)", {"res": "wcs"}),
    ("MOS ss", {"process": "ss"}),
    ("MOS ff", {"process": "ff"}),
    ("HBT wcs", {"hbt": "wcs"}),
    ("HBT bcs", {"hbt": "bcs"}),
    ("slow_highres_hot", {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs"}),
    ("fast_lowres_hot", {"process": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs"}),
)


def process_spread():
    from lna.testbench import ROOT, TESTER_TEMP, TESTER_VDD, corner_setup, tester_currents

    lines = ["| Models | Reading (mA) | Reading | Replica | Core |", "|---|---:|---:|---:|---:|"]
    typical = None
    for number, (label, changes) in enumerate(PROCESS_CASES):
        folder = ROOT / "build" / "trim_yield" / "process" / f"case_{number}"
        env = corner_setup(folder, label, {"process": "tt", **changes}, TESTER_TEMP, TESTER_VDD)
        currents = tester_currents(env, folder, RESET_CODE, "tester")
        typical = typical or currents
        ratios = " | ".join(f"{currents[key] / typical[key]:.4f}" for key in ("idd", "replica", "core"))
        lines.append(f"| {label} | {currents['idd'] * 1e3:.4f} | {ratios} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.mismatch_share")
    parser.add_argument("--record", metavar="RUN")
    parser.add_argument("--corner", default="slow_highres_hot,fast_lowres_hot")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--process", action="store_true", help="print the reading at one corner library at a time")
    arguments = parser.parse_args(argv)
    if arguments.process:
        print(process_spread())
    elif arguments.record is None:
        bench()
    else:
        print(record(arguments.record, arguments.corner.split(","), arguments.samples))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"mismatch share: {error}", file=sys.stderr)
        sys.exit(1)
