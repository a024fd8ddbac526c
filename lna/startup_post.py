import os
import sys
from pathlib import Path

from lna import measure

CURRENT = "core_ic"  # sum of the Q1 units
RAMPS = (("ramp_10us.dat", 10e-6), ("ramp_1ms.dat", 1e-3))
TOLERANCE = 0.05


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR unset")
    folder = Path(folder)

    # Conducting state of this corner and sample, from the run with the kick
    forced = measure.read_wrdata(folder / "forced.dat", ["time", CURRENT])
    reference = forced[CURRENT][-1]
    if reference <= 0:
        raise ValueError(f"forced start ends at {reference:.4g} A of core current")
    print(f"core_forced_ma = {reference * 1e3:.4f}")

    # Each ramp must end in that state; settling_time fails otherwise
    times = []
    for name, ramp_end in RAMPS:
        data = measure.read_wrdata(folder / name, ["time", CURRENT])
        settle = measure.settling_time(data["time"], data[CURRENT], ramp_end, reference, TOLERANCE)
        label = name.removesuffix(".dat")
        print(f"core_{label}_ma = {data[CURRENT][-1] * 1e3:.4f}")
        print(f"t_settle_{label}_us = {settle * 1e6:.4f}")
        times.append(settle)
    print(f"t_settle_us = {max(times) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
