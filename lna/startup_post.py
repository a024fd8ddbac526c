import os
import sys
from pathlib import Path

from lna import measure, trim

CURRENT = "core_ic"  # sum of the Q1 units
RAMPS = (("ramp_10us", 10e-6), ("ramp_1ms", 1e-3))
TOLERANCE = 0.05

# The kick starts the reference whatever its own start-up does, but a reference that cannot conduct
# at all leaves every run at leakage, and three leakage currents can agree within the settling band.
# The forced run must therefore end above a floor taken from the typical part's settled core current
# at the reset code, the code the deck powers up at. A quarter of it is well under the least part
# found at that code (6.10 mA, fast_cold, rf bench over 10 samples) and far above the 4.5 uA that the
# core drew at tt with a reference unable to conduct.
CONDUCTING_FLOOR = 0.25


def conducting_floor(constants=None):
    """Least core current (A) at the reset code of a part whose reference conducts."""
    return CONDUCTING_FLOOR * trim.load_constants(constants).core_reset_ma * 1e-3


def read_core(path):
    data = measure.read_wrdata(path, ["time", CURRENT])
    return data["time"], data[CURRENT]


def slowest(settle_times):
    return measure.worst(settle_times, "max")


def figures(folder, constants=None):
    """Figures of one startup run in folder, in the order printed; ValueError when a run fails."""
    folder = Path(folder)
    floor = conducting_floor(constants)
    results = {"core_floor_ma": floor * 1e3}

    # FORCED START
    _, forced = read_core(folder / "forced.dat")
    reference = forced[-1]
    if not reference >= floor:
        raise ValueError(f"forced start ends at {reference * 1e3:.4g} mA of core current, below the "
                         f"conducting floor of {floor * 1e3:.4g} mA (reference dead?)")
    results["core_forced_ma"] = reference * 1e3

    # RAMPS, EACH INTO THE FORCED STATE
    settle_times = {}
    for label, ramp_end in RAMPS:
        time, core = read_core(folder / f"{label}.dat")
        settle = measure.settling_time(time, core, ramp_end, reference, TOLERANCE)
        results[f"core_{label}_ma"] = core[-1] * 1e3
        results[f"t_settle_{label}_us"] = settle * 1e6
        settle_times[label] = settle
    results["t_settle_us"] = slowest(settle_times)[1] * 1e6
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR unset")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
