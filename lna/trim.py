import argparse
import json
import math
import numbers
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

DEFAULT_CONSTANTS = Path(__file__).resolve().parent.parent / "trim" / "constants.json"

POSITIVE_KEYS = ("idd_reset_ma", "core_reset_ma", "target_core_ma", "fixed_units")
COUNT_KEYS = ("reset_code", "bits")


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Constants:
    idd_reset_ma: float
    core_reset_ma: float
    target_core_ma: float
    fixed_units: float  # measured, so not a whole number
    reset_code: int
    bits: int
    generator: str

    @property
    def top_code(self):
        return 2**self.bits - 1


@dataclass(frozen=True)
class Trim:
    code: int
    reading_ma: float  # mean of the readings
    process: float  # reading over the typical-corner reading
    exact_code: float
    core_ma: float  # predicted core current at the chosen code


# CONSTANTS

def load_constants(source=None):
    if isinstance(source, Constants):
        return source
    if isinstance(source, dict):
        table = source
        origin = "constants dict"
    else:
        path = Path(DEFAULT_CONSTANTS if source is None else source)
        origin = str(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise TrimError(f"trim constants {origin} cannot be read ({error.strerror})") from error
        try:
            table = json.loads(text)
        except json.JSONDecodeError as error:
            raise TrimError(f"trim constants {origin} is not JSON ({error})") from error
        if not isinstance(table, dict):
            raise TrimError(f"trim constants {origin} holds no JSON object")

    missing = [key for key in POSITIVE_KEYS + COUNT_KEYS + ("generator",) if key not in table]
    if missing:
        raise TrimError(f"trim constants {origin} lack {', '.join(missing)}")

    values = {}
    for key in POSITIVE_KEYS:
        value = table[key]
        if not _is_real(value) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"trim constants {origin}: {key} = {value!r} is not a finite positive number")
        values[key] = float(value)
    for key in COUNT_KEYS:
        value = table[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise TrimError(f"trim constants {origin}: {key} = {value!r} is not a whole number")
        values[key] = value
    generator = table["generator"]
    if not isinstance(generator, str) or not generator.strip():
        raise TrimError(f"trim constants {origin}: generator is not a command line")

    constants = Constants(generator=generator, **values)
    if constants.bits == 0 or constants.reset_code > constants.top_code:
        raise TrimError(f"trim constants {origin}: reset code {constants.reset_code} does not fit {constants.bits} bits")
    return constants


# READINGS

def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _check_reading(value):
    if not _is_real(value):
        raise TrimError(f"reading {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"reading {value!r} is not finite")
    if value <= 0:
        raise TrimError(f"reading {value!r} mA is not positive")
    return float(value)


def mean_reading(readings):
    if _is_real(readings) or isinstance(readings, (str, bytes)) or readings is None:
        readings = [readings]
    try:
        values = list(readings)
    except TypeError:
        raise TrimError(f"reading {readings!r} is not a number") from None
    if not values:
        raise TrimError("no reading given")

    # Sort before summing so that the mean does not hang on the order of the readings.
    checked = sorted(_check_reading(value) for value in values)
    return math.fsum(checked) / len(checked)


# PROCEDURE

def _exact(reading, constants):
    # Exact rational arithmetic keeps round-half-up honest at a half code.
    process = Fraction(reading) / Fraction(constants.idd_reset_ma)
    fixed = Fraction(constants.fixed_units)
    units = fixed + constants.reset_code
    exact = Fraction(constants.target_core_ma) * units / (Fraction(constants.core_reset_ma) * process) - fixed
    return process, exact


def exact_code(readings, constants=None):
    """Unrounded code for the readings, also where it falls outside the range."""
    constants = load_constants(constants)
    return float(_exact(mean_reading(readings), constants)[1])


def trim(readings, constants=None):
    constants = load_constants(constants)
    reading = mean_reading(readings)
    process, exact = _exact(reading, constants)
    fixed = Fraction(constants.fixed_units)
    units = fixed + constants.reset_code
    code = math.floor(exact + Fraction(1, 2))

    if not 0 <= code <= constants.top_code:
        raise TrimError(
            f"reading {reading:.6g} mA needs code {float(exact):.2f}, "
            f"outside 0..{constants.top_code}"
        )

    core = Fraction(constants.core_reset_ma) * process * (fixed + code) / units
    return Trim(
        code=code,
        reading_ma=reading,
        process=float(process),
        exact_code=float(exact),
        core_ma=float(core),
    )


def trim_code(readings, constants=None):
    return trim(readings, constants).code


# COMMAND LINE

def _parse_reading(text):
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"reading {text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.trim",
        description="Trim code from supply-current readings (mA) taken at the reset code, 27 C and 1.2 V.",
    )
    parser.add_argument("readings", nargs="+", metavar="READING")
    parser.add_argument("--constants", default=None, help=f"trim constants (default {DEFAULT_CONSTANTS})")
    arguments = parser.parse_args(argv)

    try:
        readings = [_parse_reading(text) for text in arguments.readings]
        result = trim(readings, arguments.constants)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"core_ma = {result.core_ma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
