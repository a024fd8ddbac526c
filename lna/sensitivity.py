import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lna import measure, rf_bench, testbench
from lna.testbench import ROOT, BenchError

FREQUENCIES = (1e9, 4.5e9, 10e9)
BASE = "none"

# One corner parameter moved at a time: model sections, then temperature, supply and ground return
CASES = (
    (BASE, {}),
    ("HBT wcs", {"hbt": "wcs"}),
    ("HBT bcs", {"hbt": "bcs"}),
    ("resistor wcs", {"res": "wcs"}),
    ("resistor bcs", {"res": "bcs"}),
    ("MIM wcs", {"cap": "wcs"}),
    ("MIM bcs", {"cap": "bcs"}),
    ("MOS ss", {"process": "ss"}),
    ("MOS ff", {"process": "ff"}),
    ("-20 C", {"temp": -20.0}),
    ("85 C", {"temp": 85.0}),
    ("1.08 V", {"vdd": 1.08}),
    ("1.32 V", {"vdd": 1.32}),
    ("ground 0 nH", {"lgnd": 0.0}),
    ("ground 0.2 nH", {"lgnd": 0.2e-9}),
)
LABELS = [label for label, _ in CASES]


def folder_name(label):
    return re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_") or "base"


def run_case(corner, label, moves, jobs_folder):
    """Tester trim with the case's own process, then S21 at the trimmed code at the corner's condition."""
    sections = {key: value for key, value in moves.items() if key in testbench.MOVABLE}
    env = testbench.standalone_corner(jobs_folder / folder_name(label), corner, temp=moves.get("temp"),
                                      vdd=moves.get("vdd"), moves=sections)
    _, result = testbench.tester_trim(env, env["dir"])
    currents, sweeps = rf_bench.sweep(env, result.code, lgnd=moves.get("lgnd"))
    data = sweeps["band"]
    freq = np.real(data["frequency"])
    s21 = measure.db20(data["S_2_1"])
    return {"code": result.code, "core_ma": currents["core"] * 1e3,
            "s21_db": {frequency: measure.at(freq, s21, frequency) for frequency in FREQUENCIES}}


# TABLE

def changes(figures, base=BASE):
    """S21 of every case less the unmoved one, at each frequency."""
    if base not in figures:
        raise ValueError(f"no unmoved case {base!r}")
    reference = figures[base]["s21_db"]
    found = {}
    for label, each in figures.items():
        if set(each["s21_db"]) != set(reference):
            raise ValueError(f"{label}: frequencies differ from the unmoved case")
        for frequency, value in each["s21_db"].items():
            if not math.isfinite(value):
                raise ValueError(f"{label}: S21 at {frequency:g} Hz is {value}")
        found[label] = {frequency: value - reference[frequency] for frequency, value in each["s21_db"].items()}
    return found


def ghz(frequency):
    return f"{frequency / 1e9:g}"


def header():
    columns = ["Case", "Code", "Core (mA)"]
    for frequency in FREQUENCIES:
        columns += [f"S21 at {ghz(frequency)} GHz (dB)", f"Change at {ghz(frequency)} GHz (dB)"]
    return "| " + " | ".join(columns) + " |"


def table(corner, figures, ground_nh):
    """Markdown table in the order of CASES, whatever order figures come in."""
    unknown = [label for label in figures if label not in LABELS]
    if unknown:
        raise ValueError(f"unknown cases {', '.join(unknown)}")
    moved = changes(figures)
    lines = [f"# One corner parameter at a time at {corner}",
             "",
             f"Run: make sensitivity (python3 -m lna.sensitivity --corner {corner}). Extracted core in the "
             f"application's fixture, ground return {ground_nh:g} nH unless moved. Each case runs the tester trim "
             f"at 27 C and 1.2 V with its own process and is then simulated at {corner}'s temperature and supply "
             f"with one parameter moved. Changes are against the case with nothing moved.",
             "",
             header(),
             "|---|---:|---:|" + "---:|---:|" * len(FREQUENCIES)]
    for label in LABELS:
        if label not in figures:
            continue
        each = figures[label]
        cells = [label, str(each["code"]), f"{each['core_ma']:.3f}"]
        for frequency in FREQUENCIES:
            cells += [f"{each['s21_db'][frequency]:.2f}", f"{moved[label][frequency]:+.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def read_table(text):
    """The figures of a recorded table, keyed by case; a line that does not parse fails."""
    lines = [line.strip() for line in text.splitlines()]
    try:
        start = lines.index(header())
    except ValueError:
        raise ValueError("no sensitivity table header") from None
    rows = lines[start + 2:]
    if start + 1 >= len(lines) or not set(lines[start + 1]) <= set("|-:"):
        raise ValueError("no separator under the table header")

    figures = {}
    for line in rows:
        if not line:
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or not line.endswith("|") or len(cells) != 3 + 2 * len(FREQUENCIES):
            raise ValueError(f"unparsed table line {line!r}")
        label = cells[0]
        if label not in LABELS:
            raise ValueError(f"unknown case {label!r}")
        if label in figures:
            raise ValueError(f"case {label!r} appears twice")
        try:
            code = int(cells[1])
            numbers = [float(cell) for cell in cells[2:]]
        except ValueError:
            raise ValueError(f"unparsed table line {line!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"a figure is not finite in {line!r}")
        figures[label] = {"code": code, "core_ma": numbers[0],
                          "s21_db": dict(zip(FREQUENCIES, numbers[1::2])),
                          "change_db": dict(zip(FREQUENCIES, numbers[2::2]))}
    if BASE not in figures:
        raise ValueError(f"the table has no unmoved case {BASE!r}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.sensitivity")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        raise BenchError("--jobs must be at least 1")

    folder = ROOT / "build" / "sensitivity" / arguments.corner
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {label: pool.submit(run_case, arguments.corner, label, moves, folder) for label, moves in CASES}
        figures = {label: future.result() for label, future in futures.items()}
    print(table(arguments.corner, figures, testbench.fixture_parameter("lgnd") * 1e9))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        sys.exit(1)
