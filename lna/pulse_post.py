import os
import sys
from pathlib import Path

import numpy as np

from lna import measure
from lna.stimulus import START

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR unset")
    data = measure.read_wrdata(Path(folder) / "pulse.dat", ["time", "v(src)", "detector"])
    t = data["time"]
    window = t >= START
    if np.count_nonzero(window) < 100:
        raise ValueError(f"only {np.count_nonzero(window)} samples in the pulse record")

    # Remove what is left of the power-up settling at the output.
    baseline = np.interp(START, t, data["detector"])
    out = data["detector"][window] - baseline
    gain = measure.energy_gain_db(t[window], data["v(src)"][window], SOURCE_OHMS, out, LOAD_OHMS)
    print(f"gain_db = {gain:.4f}")
    print(f"baseline_mv = {baseline * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"pulse: {error}", file=sys.stderr)
        sys.exit(1)
