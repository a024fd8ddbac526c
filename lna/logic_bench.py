import os
import re
import subprocess
import sys
from pathlib import Path

from lna.testbench import ROOT, BenchError

SOURCES = ("rtl/lna_trim.sv", "benches/lna_dac_model.sv", "benches/lna_trim_tb.sv")
LOADS_TOP = "lna_trim_tb"
RESET_TOP = "lna_trim_reset_tb"
TOP_COUNTS = {
    LOADS_TOP: ("checks", "failures"),
    RESET_TOP: ("checks", "failures", "unknown_outputs"),
}
COUNT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def counts(log, names):
    """The counts that a testbench printed as 'name = N', each exactly once."""
    found = {}
    for line in log.splitlines():
        match = COUNT_LINE.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled count: {line.strip()!r}")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    if found.get("checks") == 0:
        raise BenchError("the testbench made no check")
    return found


def call(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    return result.returncode, result.stdout + result.stderr


def simulate(folder, top, sources=SOURCES):
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
               *[str(ROOT / source) for source in sources]]
    status, log = call(command, folder)
    (folder / f"{top}.compile.log").write_text(log)
    if status != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top}:\n{log}")

    status, log = call(["vvp", "-n", str(image)], folder)
    (folder / f"{top}.log").write_text(log)
    if status != 0:
        raise BenchError(f"vvp exited {status} on {top}:\n{log[-2000:]}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for top, names in TOP_COUNTS.items():
        log = simulate(folder, top)
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"{top}: {line}", file=sys.stderr)
        results[top] = counts(log, names)

    print(f"checks = {results[LOADS_TOP]['checks'] + results[RESET_TOP]['checks']}")
    print(f"failures = {results[LOADS_TOP]['failures'] + results[RESET_TOP]['failures']}")
    print(f"unknown_outputs = {results[RESET_TOP]['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
