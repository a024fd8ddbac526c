import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from lna.testbench import ROOT, BenchError

SCRIPT = ROOT / "flow" / "lna_trim.sh"
RUN = Path("ihp-sg13g2") / "lna_trim" / "base"
CORNERS = ("slow", "fast")

ROUTE_METRICS = {
    "route_drc_errors": "detailedroute__route__drc_errors",
    "antenna_nets": "detailedroute__antenna__violating__nets",
}
SLACK_LINE = re.compile(r"(\w+) setup_ns (\S+) hold_ns (\S+)")
UNCONSTRAINED_NS = 1e3  # OpenSTA's slack where no path is timed is about 1e21 ns


def corner_slacks(text, corners=CORNERS):
    """Setup and hold slack in ns of each corner, from the flow's corner slack report."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled slack line: {line.strip()!r}")
        corner = match[1]
        if corner not in corners:
            raise BenchError(f"slack of an unknown corner {corner}")
        if corner in found:
            raise BenchError(f"corner {corner} reported twice")
        try:
            slack = {"setup": float(match[2]), "hold": float(match[3])}
        except ValueError as error:
            raise BenchError(f"garbled slack line: {line.strip()!r}") from error
        for check, value in slack.items():
            if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                raise BenchError(f"{check} slack {value} ns at {corner}: no path was timed")
        found[corner] = slack

    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise BenchError(f"no slack for {', '.join(missing)}")
    return found


def worst(slacks, check):
    corner = min(slacks, key=lambda name: slacks[name][check])
    return corner, slacks[corner][check]


def route_violations(metrics):
    """Detailed-route DRC errors and antenna nets from the route stage's metrics."""
    if not isinstance(metrics, dict):
        raise BenchError("route metrics are not a table")
    counts = {}
    for name, key in ROUTE_METRICS.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BenchError(f"route metric {key} is {value!r}, not a count")
        counts[name] = value
    return counts


def read(path):
    if not path.is_file():
        raise BenchError(f"the flow wrote no {path}")
    return path.read_text()


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"

    # signoff's own time-out (the bench's minutes) bounds the run.
    result = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the flow failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")

    try:
        metrics = json.loads(read(work / "logs" / RUN / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise BenchError(f"route metrics unreadable: {error}") from error
    violations = route_violations(metrics)
    slacks = corner_slacks(read(work / "reports" / RUN / "6_corner_slack.rpt"))

    print(f"route_violations = {sum(violations.values())}")
    for name, count in violations.items():
        print(f"{name} = {count}")
    for check in ("setup", "hold"):
        print(f"{check}_slack_ns = {worst(slacks, check)[1]:.4f}")
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner][check]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
