import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from lna import measure, package_sweep, sensitivity, testbench, trim, wide_bench

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
PROJECT = ROOT / "signoff" / "lna_project.toml"
PENDING = ROOT / "signoff" / "pending"
TEMPLATE = ROOT / "doc" / "datasheet.rst.in"
DATASHEET = ROOT / "doc" / "datasheet.rst"
README = ROOT / "README.md"

# RUNS
# Every table names the run that made it; each path here is one of those runs' output.
WHOLE = ROOT / "build" / "signoff" / "lna"
WHOLE_PROJECT = ROOT / "build" / "signoff" / "lna_project"
SCHEMATIC = ROOT / "build" / "schematic_run"
CROSSINGS = ROOT / "build" / "crossings"
NETLISTS = ROOT / "build" / "netlist"
RF_TOP = ROOT / "spice" / "lna_rf.spice"
RECORDS = {
    "code_sweep": ROOT / "build" / "code_sweep" / "tt.md",
    "package_sweep": ROOT / "build" / "package_sweep" / "fast_cold.md",
    "sensitivity": ROOT / "build" / "sensitivity" / "tt.md",
    "code_step_tt": ROOT / "build" / "code_step" / "tt.txt",
    "code_step_slow_cold": ROOT / "build" / "code_step" / "slow_cold.txt",
    "supply_step": ROOT / "build" / "supply_step" / "tt.txt",
    "le_load": ROOT / "build" / "le_load" / "tt.txt",
    "iip3": ROOT / "build" / "model" / "iip3_tt.md",
}
OPERATING_POINTS = {name: ROOT / "build" / "operating_point" / f"{name}.txt" for name in ("tt", "slow_hot", "slow_cold")}
CROSSING_CORNERS = ("slow_highres_hot", "fast_lowres_hot")

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
BAND = (3.1e9, 6.0e9)
T0 = 290.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
RESULTS_BEGIN = "<!-- results: written by make datasheet -->"
RESULTS_END = "<!-- end of results -->"
TIMING_BEGIN = "<!-- serial timing: written by make datasheet -->"
TIMING_END = "<!-- end of serial timing -->"
PROJECT_BEGIN = "<!-- project results: written by make datasheet -->"
PROJECT_END = "<!-- end of project results -->"
TIMES_BEGIN = "<!-- bench times: written by make datasheet -->"
TIMES_END = "<!-- end of bench times -->"

# Run-time budget of each bench at one corner on one thread, seconds
BUDGETS = {"rf": 40, "noise": 20, "pulse": 120, "startup": 60, "model": 300, "logic": 60, "flow": 600}
SDC = ROOT / "flow" / "lna_trim.sdc"
LOGIC_BENCH = ROOT / "benches" / "lna_trim_tb.sv"


class DatasheetError(RuntimeError):
    pass


# READING RUNS

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path} cannot be read ({error.strerror}): run the target that makes it") from None


class Figures(dict):
    """The figures of one log; asking for one it lacks names the log."""

    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        raise DatasheetError(f"{self.path} has no figure {name}")


def figures(path):
    """name = number lines of a log; a line with '=' that is not such a pair fails."""
    found = Figures(path)
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue  # words such as 'corner = tt'
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} = {text} is not finite")
        found[name] = value
    if not found:
        raise DatasheetError(f"{path} holds no figures")
    return found


def read_words(path, name):
    """A 'name = words' line, such as 'codes = 11 to 16'."""
    for line in read_text(path).splitlines():
        key, separator, value = line.partition("=")
        if separator and key.strip() == name and value.strip():
            return value.strip()
    raise DatasheetError(f"{path} has no line {name}")


def figure(path, name):
    found = figures(path)
    if name not in found:
        raise DatasheetError(f"{path} has no figure {name}")
    return found[name]


def spec_values(run):
    """Row -> list of (where, value) from a signoff run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    rows = {}
    for record in csv.DictReader(read_text(path).splitlines()):
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: unreadable record {record}") from None
        rows.setdefault(record["row"], []).append((record["where"], value))
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def limits():
    table = tomllib.loads(read_text(LIMITS))
    return {row["name"]: row for row in table["spec"]}


def project_limits():
    table = tomllib.loads(read_text(PROJECT))
    return {row["name"]: row for row in table["spec"]}


def complete(values, row_limits, run):
    """A whole run's values, failing where a row of its configuration has none (the row errored)."""
    missing = [name for name in row_limits if name not in values]
    if missing:
        raise DatasheetError(f"{run} holds no value of {', '.join(missing)}: see that run's log")
    return values


def corner_of(where):
    return where.split(" sample ")[0]


# THE STAGE
# Values are the kit's nominal ones at 27 C, worked from each device's drawn size in the leaf
# netlists, so that no figure of the design section is typed.

# Sheet resistance (ohm), width added on each side (m) and head resistance times width (ohm m)
RESISTOR_MODELS = {"rppd": (260.0, 0.006e-6, 35e-6), "rsil": (7.0, 0.01e-6, 4.5e-6)}
MIM_AREA = 1.5e-3  # F/m2
MIM_EDGE = 40e-12  # F/m

STAGE_DEVICES = (
    ("lna_gain", "Rf", "feedback resistor"),
    ("lna_gain", "Rs", "emitter resistor, before the straps"),
    ("lna_gain", "Cin", "input DC block"),
    ("lna_gain", "Rst", "input stabiliser"),
    ("lna_gain", "Cst", "input stabiliser"),
    ("lna_gain", "Rlf", "damping across Lf"),
    ("lna_gain", "Cf", "feedback DC block"),
    ("lna_gain", "Rsnub", "collector snubber"),
    ("lna_gain", "Csnub", "collector snubber"),
    ("lna_out", "Cout", "output DC block"),
    ("lna_bias", "Rb", "replica to the core's base"),
    ("lna_bias", "Cdec", "replica node decoupling"),
)
INDUCTORS = (("L2", "collector load"), ("Lf", "series feedback"))


def leaf_devices(path):
    """Instance lines of one subcircuit netlist by lower-case name: nodes, model and parameters."""
    devices = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise DatasheetError(f"{path}: unparsed instance line {line!r}")
        params = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if equals:
                try:
                    params[key.lower()] = testbench.spice_number(value)
                except testbench.BenchError:
                    params[key.lower()] = value
        devices[words[0][1:].lower()] = {"nodes": plain[:-1], "model": plain[-1], "params": params}
    if not devices:
        raise DatasheetError(f"{path} holds no instances")
    return devices


def size(device, name):
    params = device["params"]
    if not all(isinstance(params.get(key), float) and params[key] > 0 for key in ("w", "l")):
        raise DatasheetError(f"{name} has no drawn width and length")
    return params["w"], params["l"]


def resistance(device, name):
    if device["model"] not in RESISTOR_MODELS:
        raise DatasheetError(f"{name} is a {device['model']}, not a resistor of the kit")
    sheet, growth, head = RESISTOR_MODELS[device["model"]]
    width, length = size(device, name)
    return sheet * length / (width + 2 * growth) + 2 * head / width


def capacitance(device, name):
    if device["model"] != "cap_cmim":
        raise DatasheetError(f"{name} is a {device['model']}, not a MIM capacitor")
    width, length = size(device, name)
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def ohms(value):
    if value >= 1e3:
        return f"{value / 1e3:.2f} kohm"
    return f"{value:.2f} ohm" if value < 10 else f"{value:.0f} ohm"


def farads(value):
    return f"{value * 1e12:.2f} pF" if value >= 1e-12 else f"{value * 1e15:.0f} fF"


def microns(value):
    return f"{value * 1e6:g}"


def inductors(path=RF_TOP):
    """lna_ind instances of lna_rf by name, in H."""
    found = {}
    for name, device in leaf_devices(path).items():
        if device["model"] != "lna_ind":
            continue
        value = device["params"].get("l")
        if not isinstance(value, float) or value <= 0:
            raise DatasheetError(f"{path}: X{name} has no inductance")
        found[name] = value
    return found


def replica_chain(devices, path):
    """N of the replica's base chain, Rb1 to RbN in order."""
    links = sorted(int(name[2:]) for name in devices if re.fullmatch(r"rb\d+", name))
    if not links or links != list(range(1, len(links) + 1)):
        raise DatasheetError(f"{path}: the replica's base chain is not Rb1 to RbN")
    return len(links)


def stage(netlists=NETLISTS, top=RF_TOP):
    """The drawn stage: Q1's unit count, the replica's chain and each device's value."""
    netlists = Path(netlists)
    leaves = {leaf: leaf_devices(netlists / f"{leaf}.spice") for leaf in ("lna_gain", "lna_out", "lna_bias")}
    try:
        units = testbench.count_q1(read_text(netlists / "lna_gain.spice"), "schematic")
    except testbench.BenchError as error:
        raise DatasheetError(f"{netlists / 'lna_gain.spice'}: {error}") from None
    chain = replica_chain(leaves["lna_bias"], netlists / "lna_bias.spice")

    rows = []
    values = {}
    for leaf, name, role in STAGE_DEVICES:
        device = leaves[leaf].get(name.lower())
        if device is None:
            raise DatasheetError(f"{netlists / (leaf + '.spice')} has no X{name}")
        width, length = size(device, name)
        if device["model"] == "cap_cmim":
            value = capacitance(device, name)
            text = farads(value)
        else:
            value = resistance(device, name)
            text = ohms(value)
        values[name] = value
        rows.append([name, text, f"{device['model']}, {microns(width)} x {microns(length)} um", leaf, role])

    coils = inductors(top)
    for name, role in INDUCTORS:
        if name.lower() not in coils:
            raise DatasheetError(f"{top} has no X{name}")
        values[name] = coils[name.lower()]
        rows.append([name, f"{values[name] * 1e9:g} nH", "lna_ind, off the core", "lna_rf", role])
    return {"units": units, "chain": chain, "values": values, "rows": rows}


def stage_table(found):
    rows = [["Q1", f"{found['units']} units", "npn13G2, Nx = 1", "lna_gain", "gain stage"],
            ["QR", "1 unit", "npn13G2, Nx = 1", "lna_bias", f"replica, with {found['chain']} Rs and {found['chain']} Rb"]]
    return list_table(["Device", "Value", "Drawn as", "Leaf", "Role"], rows + found["rows"])


# FORMATTING

def number(value, digits=2):
    if value is None:
        return ""
    return f"{value:.{digits}f}"


def digits_for(unit):
    return 3 if unit in ("", "us") else 2


def capital(text):
    """A row's description as the start of a sentence; a symbol such as fT keeps its case."""
    if len(text) > 1 and text[1].isupper():
        return text
    return text[:1].upper() + text[1:]


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = ", ".join(parts) if parts else "none"
    if unit and parts:
        text += f" {unit}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for record in [header] + rows:
        for index, cell in enumerate(record):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines)


def markdown_table(header, rows, align=None):
    align = align or ["---"] * len(header)
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(align) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in record) + " |" for record in rows]
    return "\n".join(lines)


# ELECTRICAL CHARACTERISTICS

def spread(entries, pick):
    """Least, typical and greatest of a row, and where its worst lies."""
    if not entries:
        return None
    values = [value for _, value in entries]
    typical = [value for where, value in entries if corner_of(where) == "tt"]
    worst = min(entries, key=lambda entry: entry[1]) if pick == "min" else max(entries, key=lambda entry: entry[1])
    return {
        "least": min(values),
        "typical": float(np.median(typical)) if typical else None,
        "greatest": max(values),
        "worst_where": worst[0],
        "count": len(values),
    }


def worst_pick(row):
    if "min" in row and "max" not in row:
        return "min"
    return "max"


def whole_numbers(entries):
    return bool(entries) and all(float(value).is_integer() for _, value in entries)


def outside(entries, row):
    """How many values miss the row's limits."""
    return sum(1 for _, value in entries
               if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]))


def status(entries, row):
    if "min" not in row and "max" not in row:
        return "printed"
    missed = outside(entries, row)
    text = "met" if not missed else f"missed, {missed} of {len(entries)} outside"
    return f"{text} (stretch)" if row.get("stretch") else text


def electrical_rows(run_values, row_limits, names):
    rows = []
    for name in names:
        row = row_limits[name]
        unit = row.get("unit", "")
        entries = run_values.get(name, [])
        found = spread(entries, worst_pick(row))
        digits = 0 if whole_numbers(entries) else digits_for(unit)
        if found is None:
            rows.append((name, row, None))
            continue
        rows.append((name, row, {key: (number(value, digits) if isinstance(value, float) else value)
                                  for key, value in found.items()}))
    return rows


def electrical_table(extracted, schematic):
    row_limits = limits()
    names = [name for name in row_limits if name in extracted or name in schematic]
    header = ["Row", "Limit", "Extracted: least", "typical (tt)", "greatest", "worst at", "status",
              "Schematic: least", "typical (tt)", "greatest"]
    rows = []
    for (name, row, found), (_, _, plain) in zip(electrical_rows(extracted, row_limits, names),
                                                 electrical_rows(schematic, row_limits, names)):
        cells = [f"{capital(row['about'])} (``{name}``)", limit_text(row)]
        cells += ([found["least"], found["typical"] or "", found["greatest"], found["worst_where"],
                   status(extracted[name], row)] if found else ["not run", "", "", "", ""])
        cells += ([plain["least"], plain["typical"] or "", plain["greatest"]] if plain
                  else ["not in that run", "", ""])
        rows.append(cells)
    return list_table(header, rows, widths=[30, 12, 8, 8, 8, 12, 10, 8, 8, 8])


def project_table(values):
    row_limits = project_limits()
    header = ["Row", "Limit", "Least", "Typical (tt)", "Greatest", "Worst at", "Status"]
    rows = []
    for name, row, found in electrical_rows(values, row_limits, [name for name in row_limits if name in values]):
        rows.append([f"{capital(row['about'])} (``{name}``)", limit_text(row),
                     found["least"], found["typical"] or "", found["greatest"], found["worst_where"],
                     status(values[name], row)])
    return list_table(header, rows, widths=[36, 12, 8, 8, 8, 14, 10])


# CURVES

def trimmed_code(folder):
    return int(figure(Path(folder) / "command.log", "trim_code"))


def sparam_curves(run):
    curves = {}
    for name in CORNERS:
        folder = Path(run) / "spec" / "rf" / name
        code = trimmed_code(folder)
        data = measure.read_wrdata(folder / f"sparam_code_{code}.dat",
                                   ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"])
        curves[name] = {"code": code, "frequency": np.real(data["frequency"]),
                        "s21": measure.db20(data["S_2_1"]), "s11": measure.db20(data["S_1_1"])}
    return curves


def noise_curves(run):
    curves = {}
    for name in CORNERS:
        folder = Path(run) / "spec" / "noise" / name
        frequency, devices, total = measure.read_noise_contributions(folder / "noise_wide.raw")
        for device in ("rsource", "rload"):
            if device not in devices:
                raise DatasheetError(f"{folder / 'noise_wide.raw'} has no contribution of {device}")
        curves[name] = {"frequency": frequency,
                        "nf": measure.noise_figure_db(total, devices["rsource"], devices["rload"], T0)}
    return curves


def plot_curves(run, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    sparams = sparam_curves(run)
    noise = noise_curves(run)
    figure_, axes = pyplot.subplots(3, 1, figsize=(6.4, 7.6), sharex=True)
    for name in CORNERS:
        label = f"{name}, code {sparams[name]['code']}"
        axes[0].plot(sparams[name]["frequency"] / 1e9, sparams[name]["s21"], label=label)
        axes[1].plot(sparams[name]["frequency"] / 1e9, sparams[name]["s11"], label=label)
        axes[2].plot(noise[name]["frequency"] / 1e9, noise[name]["nf"], label=label)
    for axis, title in zip(axes, ("S21 (dB)", "S11 (dB)", "NF (dB)")):
        axis.set_ylabel(title)
        axis.axvspan(*(edge / 1e9 for edge in BAND), color="0.9")
        axis.grid(True, color="0.8")
    axes[0].set_ylim(0, 16)
    axes[1].set_ylim(-30, 0)
    axes[2].set_ylim(0, 10)
    axes[2].set_xlim(0, 20)
    axes[2].set_xlabel("Frequency (GHz)")
    axes[0].legend(fontsize=7, ncol=2)
    figure_.tight_layout()
    figure_.savefig(path, dpi=90)
    pyplot.close(figure_)


def code_sweep_rows(path):
    """The table that lna.code_sweep prints, as (code, replica, core, supply) in mA."""
    rows = []
    for line in read_text(path).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 4 or not cells[0].isdigit():
            continue
        try:
            rows.append(tuple([int(cells[0])] + [float(cell) for cell in cells[1:4]]))
        except ValueError:
            raise DatasheetError(f"{path}: unreadable row {line!r}") from None
    if [row[0] for row in rows] != list(range(32)):
        raise DatasheetError(f"{path} does not hold codes 0 to 31 in order")
    return rows


def plot_code_sweep(path_in, path_out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = code_sweep_rows(path_in)
    codes = [row[0] for row in rows]
    figure_, axis = pyplot.subplots(figsize=(6.4, 3.4))
    axis.plot(codes, [row[2] for row in rows], "o-", markersize=3, label="core (Q1)")
    axis.plot(codes, [row[3] for row in rows], "s-", markersize=3, label="supply")
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Current (mA)")
    axis.set_xlim(0, 31)
    axis.grid(True, color="0.8")
    axis.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path_out, dpi=90)
    pyplot.close(figure_)


def code_sweep_table(path):
    rows = code_sweep_rows(path)
    shown = [row for row in rows if row[0] % 4 == 0 or row[0] == 31]
    return list_table(["Code", "Replica (mA)", "Core (mA)", "Supply (mA)"],
                      [[str(code), f"{replica:.3f}", f"{core:.3f}", f"{supply:.3f}"]
                       for code, replica, core, supply in shown])


# NOISE CONTRIBUTIONS

def device_nets(netlist):
    nets = {}
    for line in read_text(netlist).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Xx":
            nets[words[0].lower()] = [word for word in words[1:] if "=" not in word]
    return nets


def device_group(name, nets, chain):
    """The schematic's name for one extracted device's noise source; chain is N of the replica's Rb."""
    parts = name.split(".")
    if parts == ["rbond"]:
        return "supply bond wire of the fixture"
    if parts == ["rgnd"]:
        return "ground return of the fixture"
    coils = {"xl2": "L2 loss", "xlf": "Lf loss"}
    if parts[1:2] == ["xdut"] and len(parts) > 2 and parts[2] in coils:
        return coils[parts[2]]
    instance = parts[3] if len(parts) > 3 else ""
    if instance.startswith("xgain_xq1_"):
        return "Q1"
    if instance.startswith("xbias_xqr"):
        return "QR"
    if re.match(r"r(strap|drop|return)_", instance):
        return "emitter straps and returns"
    if instance.startswith("rfloat"):
        return "ties of floating extracted nets"
    terminals = nets.get(instance, [])
    pair = set(terminals[:2])
    model = terminals[-1] if terminals else ""
    known = [({"base", "LF_B"}, "Rf"), ({"x", "base"}, "Rb"), ({"base", "xgain_st"}, "Rst"),
             ({"LF_A", "LF_B"}, "Rlf"), ({"COLL", "xgain_snub"}, "Rsnub"), ({"VDD", "xiref_nr"}, "R1 of the reference"),
             ({"VDD", "xdecap_damp"}, "decap damping")]
    for nodes, label in known:
        if pair == nodes:
            return label
    if model == "rsil" and any(net.startswith("xgain_emit") for net in pair):
        return "Rs"
    if model == "rsil":
        return "Rse"
    if model == "rppd":
        return f"replica's base chain ({chain} Rb)"
    if model == "cap_cmim":
        return "Cout" if pair == {"COLL", "RFOUT"} else "other MIM capacitors"
    if model.startswith("sg13_lv_pmos") and "x" in terminals[:3]:
        return "DAC units"
    if model.startswith("sg13_lv"):
        return "reference and switches"
    raise DatasheetError(f"noise source {name} belongs to no known device")


def noise_shares(folder, chain):
    folder = Path(folder)
    nets = device_nets(folder / "cells.spice")
    shares = {}
    for record in csv.DictReader(read_text(folder / "noise_table.csv").splitlines()):
        try:
            frequency = float(record["frequency_hz"])
            share = float(record["share_of_added_noise"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{folder / 'noise_table.csv'}: unreadable record {record}") from None
        group = device_group(record["device"], nets, chain)
        shares.setdefault(frequency, {}).setdefault(group, 0.0)
        shares[frequency][group] += share
    if len(shares) != 2:
        raise DatasheetError(f"{folder / 'noise_table.csv'} holds {len(shares)} frequencies, not the two band edges")
    return shares


def worst_corner(entries):
    """Corner of the greatest value; a tie goes to the first corner in name order."""
    if not entries:
        raise DatasheetError("the whole run holds no noise_figure values")
    greatest = max(value for _, value in entries)
    return min(corner_of(where) for where, value in entries if value == greatest)


def noise_table(run, worst, chain):
    columns = []
    for name in ("tt", worst):
        for frequency, groups in sorted(noise_shares(Path(run) / "spec" / "noise" / name, chain).items()):
            columns.append((f"{name}, {frequency / 1e9:.1f} GHz", groups))
    order = sorted(columns[0][1], key=lambda group: -columns[0][1][group])
    main = [group for group in order if max(column[1].get(group, 0) for column in columns) >= 0.005]
    rows = [[group] + [f"{column[1].get(group, 0) * 100:.1f}%" for column in columns] for group in main]
    rows.append(["all others"] + [f"{sum(share for group, share in column[1].items() if group not in main) * 100:.1f}%"
                                  for column in columns])
    return list_table(["Device"] + [column[0] for column in columns], rows)


# GROUND, SENSITIVITY AND COLLECTOR-BASE MARGIN

# K of an unstable case can be negative, so its column takes a sign
PACKAGE_ROW = re.compile(r"^\|\s*(\d+\.\d+)\s*\|\s*(-?\d+\.\d+)\s*\|\s*(\d+\.\d+)\s*\|$")


def package_record(path):
    """Least K and greatest |delta| at each common ground (nH), and the largest ground the record allows."""
    text = read_text(path)
    lines = [line.strip() for line in text.splitlines()]
    title = re.match(r"^# Common ground of a test chip at (\w+), code (\d+)$", lines[0] if lines else "")
    if not title:
        raise DatasheetError(f"{path} does not begin with the sweep's corner and code")
    header = "| Ground (nH) | K least | \\|delta\\| greatest |"
    if header not in lines:
        raise DatasheetError(f"{path} has no ground table")
    start = lines.index(header)
    if start + 1 >= len(lines) or not lines[start + 1] or not set(lines[start + 1]) <= set("|-:"):
        raise DatasheetError(f"{path}: no separator under the ground table's header")
    rows = {}
    for line in lines[start + 2:]:
        if not line:
            break
        match = PACKAGE_ROW.match(line)
        if not match:
            raise DatasheetError(f"{path}: unreadable row {line!r}")
        ground, k, delta = (float(value) for value in match.groups())
        if ground in rows:
            raise DatasheetError(f"{path}: ground {ground:g} nH appears twice")
        rows[ground] = (k, delta)
    if not rows:
        raise DatasheetError(f"{path}: the ground table is empty")

    largest = [line for line in lines if line.startswith("largest_common_ground_nh")]
    none = [line for line in lines if line.startswith("K is under")]
    if len(largest) + len(none) != 1:
        raise DatasheetError(f"{path} states no single largest common ground")
    allowed = figure(path, "largest_common_ground_nh") if largest else None

    # The stated ground must follow from the record's own table.
    expected = package_sweep.largest_stable({ground: {"k_min": k} for ground, (k, _) in rows.items()})
    if allowed != expected:
        raise DatasheetError(f"{path} states {allowed} nH where its table gives {expected} nH")
    return {"rows": rows, "largest_nh": allowed, "corner": title.group(1), "code": int(title.group(2))}


def fixture_ground(found, wide_ground=wide_bench.PACKAGE_GROUND):
    """The sentence on the common ground a test fixture may have."""
    largest = found["largest_nh"]
    grounds = sorted(found["rows"])
    if largest is None:
        raise DatasheetError(f"no common ground from {grounds[0]:g} to {grounds[-1]:g} nH holds K at the margin, "
                             "so the datasheet can allow a test fixture none")
    if largest < wide_ground * 1e9 - 1e-9:
        raise DatasheetError(f"the wide-band row runs a common ground of {wide_ground * 1e9:g} nH, above the "
                             f"{largest:g} nH that the package sweep allows")
    following = [ground for ground in grounds if ground > largest]
    where = (f"K falls under the margin from {following[0]:g} nH (least K {found['rows'][following[0]][0]:.3f})"
             if following else f"the sweep ends at {grounds[-1]:g} nH")
    rule = ("A test fixture may have no common ground, so the ports' grounds must land on the chip." if largest == 0
            else f"A test fixture may have at most {largest:g} nH of common ground.")
    return rule, where


def package_table(found):
    rows = [[f"{ground:.2f}", f"{k:.3f}", f"{delta:.3f}"] for ground, (k, delta) in sorted(found["rows"].items())]
    return list_table(["Common ground (nH)", "K, least", "\\|delta\\|, greatest"], rows)


def sensitivity_table(path):
    try:
        found = sensitivity.read_table(read_text(path))
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    header = ["Case", "Code", "Core (mA)"]
    for frequency in sensitivity.FREQUENCIES:
        header.append(f"Change at {frequency / 1e9:g} GHz (dB)")
    rows = []
    for label in sensitivity.LABELS:
        if label not in found:
            continue
        each = found[label]
        cells = ["nothing moved" if label == sensitivity.BASE else label, str(each["code"]), f"{each['core_ma']:.3f}"]
        if label == sensitivity.BASE:
            cells += [f"{each['s21_db'][frequency]:.2f} (S21)" for frequency in sensitivity.FREQUENCIES]
        else:
            cells += [f"{each['change_db'][frequency]:+.2f}" for frequency in sensitivity.FREQUENCIES]
        rows.append(cells)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds no moved case")
    return list_table(header, rows)


def collector_base(paths=None):
    """The operating-point record whose input level forward-biases Q1's collector-base junction first."""
    paths = paths or OPERATING_POINTS
    records = []
    for name, path in paths.items():
        found = figures(path)
        for key in ("cb_forward_input_estimate_dbm", "vcb_q1_mv", "code"):
            if key not in found:
                raise DatasheetError(f"{path} has no figure {key}")
        if read_words(path, "corner") != name:
            raise DatasheetError(f"{path} is not the record of {name}")
        records.append({"corner": name, "view": read_words(path, "view"), "code": int(found["code"]),
                        "vcb_mv": found["vcb_q1_mv"], "level_dbm": found["cb_forward_input_estimate_dbm"]})
    if not records:
        raise DatasheetError("no operating-point record is named")
    return min(records, key=lambda record: (record["level_dbm"], record["corner"]))


def crossing_rf_table(values):
    """The specification's rf rows at the two trim crossings, from the project's whole run."""
    row_limits = project_limits()
    names = [name for name, row in row_limits.items()
             if set(row.get("corners", [])) == set(CROSSING_CORNERS)]
    if not names:
        raise DatasheetError(f"{PROJECT} has no rows at the trim crossings")
    rows = []
    for name in names:
        row = row_limits[name]
        unit = row.get("unit", "")
        cells = [f"{capital(row['about'])} (``{name}``)", limit_text(row)]
        for corner in CROSSING_CORNERS:
            entries = [(where, value) for where, value in values.get(name, []) if corner_of(where) == corner]
            if not entries:
                raise DatasheetError(f"the project's run holds no {name} at {corner}")
            digits = 0 if whole_numbers(entries) else digits_for(unit)
            found = spread(entries, worst_pick(row))
            text = (number(found["least"], digits) if found["count"] == 1
                    else f"{number(found['least'], digits)} to {number(found['greatest'], digits)}")
            cells.append(f"{text} {unit}".strip())
        cells.append(status([entry for entry in values[name] if corner_of(entry[0]) in CROSSING_CORNERS], row))
        rows.append(cells)
    return list_table(["Row", "Limit"] + list(CROSSING_CORNERS) + ["Status"], rows, widths=[40, 14, 14, 14, 10])


# TRIM, CROSSINGS, STEPS

def trim_constants_table():
    constants = trim.load_constants()
    rows = [["Supply current at the reset code, typical part", f"{constants.idd_reset_ma:.3f} mA"],
            ["Core current at the reset code, typical part", f"{constants.core_reset_ma:.3f} mA"],
            ["Target core current", f"{constants.target_core_ma:.2f} mA"],
            ["Fixed DAC units, measured from codes 0 and 31", f"{constants.fixed_units:.2f}"],
            ["Reset code", str(constants.reset_code)],
            ["Typical part's code", str(trim.trim(constants.idd_reset_ma, constants).code)]]
    return list_table(["Constant", "Value"], rows)


def crossings_table(run):
    config = tomllib.loads(read_text(ROOT / "benches" / "crossings.toml"))
    header = ["Crossing", "Code", "S21 min (dB)", "S21 4.5 GHz (dB)", "S11 max (dB)", "K min to 100 GHz",
              "NF max (dB)", "Pulse gain (dB)", "Start-up (us)", "DAC VSD (mV)"]
    rows = []
    for each in config["corner"]:
        name = each["name"]
        rf = figures(Path(run) / "spec" / "rf" / name / "command.log")
        noise = figures(Path(run) / "spec" / "noise" / name / "command.log")
        wide = figures(Path(run) / "spec" / "wide" / name / "command.log")
        pulse = figures(Path(run) / "spec" / "pulse" / name / "post.log")
        startup = figures(Path(run) / "spec" / "startup" / name / "post.log")
        described = (f"{each['process']}, res {each.get('res', 'typ')}, cap {each.get('cap', 'typ')}, "
                     f"hbt {each.get('hbt', 'typ')}, {each['temp']:g} C, {each['vdd']:g} V")
        rows.append([described, f"{rf['trim_code']:.0f}", number(rf["s21_min_db"]), number(rf["s21_4g5_db"]),
                     number(rf["s11_max_db"]), number(wide["k_min_wide"], 3), number(noise["nf_max_db"]),
                     number(pulse["gain_db"]), number(startup["t_settle_us"]), f"{rf['dac_vsd_mv']:.0f}"])
    return list_table(header, rows)


def steps_table():
    tt = figures(RECORDS["code_step_tt"])
    cold = figures(RECORDS["code_step_slow_cold"])
    supply = figures(RECORDS["supply_step"])
    rows = [
        ["Code step 15 to 16, core dip", f"{tt['core_dip_pct']:.1f}%", f"{cold['core_dip_pct']:.1f}%"],
        ["Code step 15 to 16, settled within 1%", f"{tt['t_settle_1pct_us']:.2f} us", f"{cold['t_settle_1pct_us']:.2f} us"],
        ["Supply step 1.08 to 1.32 V, core overshoot", f"{supply['core_up_peak_pct']:.1f}%", ""],
        ["Supply step up, back within 5%", f"{supply['t_recover_up_us']:.2f} us", ""],
        ["Supply step 1.32 to 1.08 V, core dip", f"{supply['core_down_dip_pct']:.1f}%", ""],
        ["Supply step down, back within 5%", f"{supply['t_recover_down_us']:.2f} us", ""],
        ["Output tone change during the steps", f"{supply['tone_change_min_db']:+.2f} to {supply['tone_change_max_db']:+.2f} dB", ""],
    ]
    return list_table(["Run", "tt", "slow_cold"], rows)


# MODEL

def model_table(run):
    header = ["Corner", "Code", "a1", "a3 (1/V2)", "fhp (GHz)", "f0 (GHz)", "Q", "vnoise (nV/rtHz)", "S21 error (dB)",
              "IIP3 (dBm)", "NF (dB)"]
    rows = []
    for name in CORNERS:
        found = figures(Path(run) / "spec" / "model" / name / "command.log")
        rows.append([name, f"{found['trim_code']:.0f}", f"{found['card_a1']:.3f}", f"{found['card_a3']:.3f}",
                     f"{found['card_fhp_ghz']:.3f}", f"{found['card_f0_ghz']:.3f}", f"{found['card_q']:.3f}",
                     f"{found['card_vnoise_nv']:.3f}", f"{found['s21_error_db']:.3f}", f"{found['iip3_dbm']:.2f}",
                     f"{found['nf_model_db']:.2f}"])
    return list_table(header, rows)


def iip3_record_table(path):
    """The comparison that make iip3-transistor writes, one markdown row a corner."""
    rows = []
    for line in read_text(path).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 5 or cells[0] not in CORNERS:
            continue
        try:
            rows.append([cells[0], cells[1]] + [f"{float(cell):.2f}" for cell in cells[2:]])
        except ValueError:
            raise DatasheetError(f"{path}: unreadable row {line!r}") from None
    if not rows:
        raise DatasheetError(f"{path} holds no comparison")
    return list_table(["Corner", "Code", "IIP3, transistors (dBm)", "IIP3, model (dBm)", "Model less transistors (dB)"],
                      rows)


def le_load_table(path):
    found = figures(path)
    rows = [["Output gain before and after the load", f"{found['gain_before_db']:.2f} and {found['gain_after_db']:.2f} dB"],
            ["Largest dip of the tone", f"{found['dip_db']:.2f} dB"],
            ["Largest rise of the tone", f"{found['rise_db']:+.2f} dB"],
            ["Back within 0.1 dB after LE", f"{found['t_within_0.1db_us']:.2f} us"],
            ["Change while the bits are shifted in", f"{found['shift_feedthrough_db']:.3f} dB"]]
    return list_table(["Figure", "tt"], rows)


# SERIAL TIMING
# The flow's SDC holds the spacings that it times; the testbench holds the two that no timing
# path covers, and runs every spacing at its limit.

def sdc_settings(path=SDC):
    found = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^set\s+(\w+)\s+([0-9.]+)\s*(;#.*)?$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def testbench_times(path=LOGIC_BENCH):
    found = {}
    for match in re.finditer(r"localparam\s+time\s+(T_\w+)\s*=\s*([0-9.]+)\s*;", read_text(path)):
        found.setdefault(match.group(1), float(match.group(2)))
    return found


def timing_rows(sdc_path=SDC, bench_path=LOGIC_BENCH):
    sdc = sdc_settings(sdc_path)
    bench = testbench_times(bench_path)
    needed = ("clk_period", "sck_high", "sdi_setup", "sdi_hold", "sck_to_le", "le_high", "reset_recovery",
              "reset_removal")
    missing = [name for name in needed if name not in sdc] + [name for name in ("T_RESET", "T_LE_LOW")
                                                               if name not in bench]
    if missing:
        raise DatasheetError(f"serial timing lacks {', '.join(missing)} in {sdc_path} or {bench_path}")
    return [
        ("SCK period", sdc["clk_period"], "flow"),
        ("SCK high", sdc["sck_high"], "flow"),
        ("SCK low", sdc["clk_period"] - sdc["sck_high"], "flow"),
        ("SDI setup before SCK rising", sdc["sdi_setup"], "flow"),
        ("SDI hold after SCK rising", sdc["sdi_hold"], "flow"),
        ("Last SCK rising to LE rising", sdc["sck_to_le"], "flow"),
        ("LE rising to next SCK rising", sdc["clk_period"] - sdc["sck_to_le"], "flow"),
        ("LE high", sdc["le_high"], "flow"),
        ("LE low", bench["T_LE_LOW"], "testbench"),
        ("RST_N low", bench["T_RESET"], "testbench"),
        ("RST_N release to next SCK or LE rising (recovery)", sdc["reset_recovery"], "flow"),
        ("Last SCK or LE rising to RST_N release (removal)", sdc["reset_removal"], "flow"),
    ]


def timing_table():
    return list_table(["Parameter", "Least (ns)", "Checked by"],
                      [[name, f"{value:g}", "flow (slow and fast, 5% derate) and testbench" if where == "flow"
                        else "testbench only"] for name, value, where in timing_rows()])


def timing_markdown():
    return markdown_table(["Parameter", "Least (ns)", "Checked by"],
                          [[name, f"{value:g}", "flow and testbench" if where == "flow" else "testbench only"]
                           for name, value, where in timing_rows()], ["---", "---:", "---"])


def pending_rows():
    rows = []
    for line in read_text(PENDING).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        rows.append([f"``{key}``", reason.strip()])
    return list_table(["Item", "Figure or reason"], rows)


# README RESULTS

def summary_text(entries, row):
    """The worst value and where it lies for a one-sided row, else the whole spread."""
    if not entries:
        return "not in that run"
    unit = row.get("unit", "")
    digits = 0 if whole_numbers(entries) else digits_for(unit)
    found = spread(entries, worst_pick(row))
    one_sided = ("min" in row) != ("max" in row)
    if one_sided:
        value = found["least"] if "min" in row else found["greatest"]
        text = f"{number(value, digits)} {unit}".strip()
        return f"{text}, {found['worst_where']}"
    text = f"{number(found['least'], digits)} to {number(found['greatest'], digits)} {unit}".strip()
    return f"{text} over {found['count']} values" if found["count"] > 1 else text


def cell(text):
    return str(text).replace("|", "\\|")


def readme_results(extracted, schematic):
    row_limits = limits()
    header = ["Figure", "Limit", "Extracted, tt", "Extracted, all corners", "Schematic, all corners", "Status",
              "Bench"]
    rows = []
    for name, row in row_limits.items():
        if name not in extracted:
            continue
        unit = row.get("unit", "")
        entries = extracted[name]
        typical = [(where, value) for where, value in entries if corner_of(where) == "tt"]
        rows.append([cell(capital(row["about"])), limit_text(row), summary_text(typical, row),
                     summary_text(entries, row), summary_text(schematic.get(name, []), row), status(entries, row),
                     row["figure"].split(".")[0]])
    return markdown_table(header, rows)


def project_markdown(values):
    row_limits = project_limits()
    rows = []
    for name, row in row_limits.items():
        if name not in values:
            continue
        rows.append([cell(capital(row["about"])), limit_text(row),
                     summary_text(values[name], row), status(values[name], row)])
    return markdown_table(["Row", "Limit", "Result", "Status"], rows)


def bench_seconds(run, bench):
    """Span of the file times in one bench's tt folder of a whole run."""
    folder = Path(run) / "spec" / bench / "tt"
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise DatasheetError(f"{folder} holds too few files to time the bench")
    return max(times) - min(times)


def bench_times_markdown(run):
    rows = []
    for bench, budget in BUDGETS.items():
        rows.append([bench, f"{bench_seconds(run, bench):.1f} s", f"{budget} s"])
    return markdown_table(["Bench", "Time", "Budget"], rows, ["---", "---:", "---:"])


def between(text, begin, end, table):
    if begin not in text or end not in text:
        raise DatasheetError(f"{README} lacks the marker {begin}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{table}\n{end}{tail}"


def readme_text(results):
    text = between(read_text(README), RESULTS_BEGIN, RESULTS_END, results)
    project = complete(spec_values(WHOLE_PROJECT), project_limits(), WHOLE_PROJECT)
    text = between(text, PROJECT_BEGIN, PROJECT_END, project_markdown(project))
    text = between(text, TIMING_BEGIN, TIMING_END, timing_markdown())
    return between(text, TIMES_BEGIN, TIMES_END, bench_times_markdown(WHOLE))


# DATASHEET

def blocks():
    """Every value of the template, and the README's results; every missing or garbled run is named at once."""
    found, failures = {}, []

    def take(keys, make):
        try:
            made = make()
        except DatasheetError as error:
            failures.append(str(error))
            return
        found.update(zip(keys, made) if len(keys) > 1 else [(keys[0], made)])

    def whole():
        return complete(spec_values(WHOLE), limits(), WHOLE)

    def whole_project():
        return complete(spec_values(WHOLE_PROJECT), project_limits(), WHOLE_PROJECT)

    def design():
        drawn = stage()
        return (stage_table(drawn), str(drawn["units"]), str(drawn["chain"]),
                *(f"{drawn['values'][name] * 1e9:g}" for name, _ in INDUCTORS))

    def noise():
        extracted = whole()
        worst = worst_corner(extracted.get("noise_figure", []))
        return noise_table(WHOLE, worst, stage()["chain"]), worst

    def ground():
        record = package_record(RECORDS["package_sweep"])
        rule, where = fixture_ground(record)
        grounds = [f"{ground * 1e9:g}" for ground in wide_bench.GROUNDS]
        return (f"{testbench.fixture_parameter('lgnd') * 1e9:g}", f"{testbench.fixture_parameter('lbond') * 1e9:g}",
                rule, where, ", ".join(grounds[:-1]) + f" and {grounds[-1]}", package_table(record),
                record["corner"], str(record["code"]), f"{package_sweep.K_MARGIN:g}")

    def junction():
        worst = collector_base()
        names = list(OPERATING_POINTS)
        return (worst["corner"], str(worst["code"]), f"{worst['vcb_mv']:.0f}", f"{worst['level_dbm']:.1f}",
                worst["view"], ", ".join(names[:-1]) + f" and {names[-1]}")

    take(["STAGE", "Q1_UNITS", "CHAIN", "L2_NH", "LF_NH"], design)
    take(["ELECTRICAL"], lambda: electrical_table(whole(), spec_values(SCHEMATIC)))
    take(["PROJECT_ROWS"], lambda: project_table(whole_project()))
    take(["CROSSING_RF"], lambda: crossing_rf_table(whole_project()))
    take(["NOISE_TABLE", "NOISE_WORST"], noise)
    take(["GROUND_IN_USE", "SUPPLY_BOND", "FIXTURE_RULE", "FIXTURE_BEYOND", "WIDE_GROUNDS", "PACKAGE_SWEEP",
          "PACKAGE_CORNER", "PACKAGE_CODE", "PACKAGE_MARGIN"], ground)
    take(["SENSITIVITY"], lambda: sensitivity_table(RECORDS["sensitivity"]))
    take(["CB_CORNER", "CB_CODE", "CB_VCB", "CB_LEVEL", "CB_VIEW", "CB_CORNERS"], junction)
    take(["TRIM_CONSTANTS"], trim_constants_table)
    take(["CODE_SWEEP"], lambda: code_sweep_table(RECORDS["code_sweep"]))
    take(["CROSSINGS"], lambda: crossings_table(CROSSINGS))
    take(["STEPS"], steps_table)
    take(["TIMING"], timing_table)
    take(["MODEL"], lambda: model_table(WHOLE))
    take(["IIP3_RECORD"], lambda: iip3_record_table(RECORDS["iip3"]))
    take(["LE_LOAD", "LE_LOAD_CODES", "LE_LOAD_TONE"],
         lambda: (le_load_table(RECORDS["le_load"]), read_words(RECORDS["le_load"], "codes"),
                  f"{figure(RECORDS['le_load'], 'tone_dbm'):g}"))
    take(["PENDING"], pending_rows)
    take(["README"], lambda: readme_results(whole(), spec_values(SCHEMATIC)))
    if failures:
        raise DatasheetError("\n".join(dict.fromkeys(failures)))
    return found, found.pop("README")


def fill(template, values):
    def replace(match):
        key = match.group(1)
        if key not in values:
            raise DatasheetError(f"{TEMPLATE}: no value for @{key}@")
        return values[key]

    text = re.sub(r"@([A-Z][A-Z0-9_]*)@", replace, template)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.datasheet")
    parser.add_argument("--plots-only", action="store_true")
    arguments = parser.parse_args(argv)

    if not arguments.plots_only:
        values, results = blocks()
        sheet = fill(read_text(TEMPLATE), values)
        readme = readme_text(results)
    plot_curves(WHOLE, ROOT / "doc" / "datasheet_curves.png")
    plot_code_sweep(RECORDS["code_sweep"], ROOT / "doc" / "datasheet_code_sweep.png")
    if arguments.plots_only:
        return
    DATASHEET.write_text(sheet)
    README.write_text(readme)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
