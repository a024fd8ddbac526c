import math
from collections.abc import Mapping
from pathlib import Path

import numpy as np

REFERENCE_TEMP_K = 290.0


# INPUT CHECKS

def _array(values, name, complex_ok=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric ({error})") from None
    if array.dtype.kind not in ("i", "u", "f", "c"):
        raise ValueError(f"{name} is not numeric (dtype {array.dtype})")
    if array.dtype.kind == "c" and not complex_ok:
        raise ValueError(f"{name} is complex where a real quantity is needed")
    if array.ndim > 1:
        raise ValueError(f"{name} has {array.ndim} dimensions, expected one")
    array = np.atleast_1d(array)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ValueError(f"lengths differ ({listed})")


def _scalar(value, name):
    array = _array(value, name)
    if array.size != 1:
        raise ValueError(f"{name} must be one number")
    return float(array[0])


def _axis(values, name):
    axis = _array(values, name)
    if axis.size < 2:
        raise ValueError(f"{name} has fewer than 2 points")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return axis


def _time(values, name):
    axis = _array(values, name)
    if axis.size < 2:
        raise ValueError(f"{name} has fewer than 2 points")
    if np.any(np.diff(axis) < 0):
        raise ValueError(f"{name} runs backwards")
    if axis[-1] <= axis[0]:
        raise ValueError(f"{name} spans no time")
    return axis


def _like_input(result, original):
    return float(result[0]) if np.ndim(original) == 0 else result


# LEVELS

def db20(x):
    magnitude = np.abs(_array(x, "db20 input", complex_ok=True))
    if np.any(magnitude == 0):
        raise ValueError("db20 of zero")
    return _like_input(20 * np.log10(magnitude), x)


# NGSPICE FILES

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Vectors from `wrdata` written with wr_singlescale and wr_vecnames set.

    A complex vector fills two neighbouring columns under the same name (real, then
    imaginary part), so a real vector must not be listed twice in a row.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty")

    header = lines[0].split()
    if len(header) < 2 or any(_is_number(name) for name in header):
        raise ValueError(f"{path}: first line is no list of vector names (is wr_vecnames set?)")

    # column groups
    groups = []
    index = 1
    while index < len(header):
        run = 1
        while index + run < len(header) and header[index + run] == header[index]:
            run += 1
        if run > 2:
            raise ValueError(f"{path}: {header[index]} fills {run} columns in a row")
        groups.append((header[index], index, run == 2))
        index += run
    seen = [header[0]]
    for name, _, _ in groups:
        if name in seen:
            raise ValueError(f"{path}: vector {name} appears twice")
        seen.append(name)

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: value that is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")

    table = np.array(rows)
    vectors = {header[0]: table[:, 0]}
    for name, column, is_complex in groups:
        if is_complex:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]

    for name in names or ():
        if name not in vectors:
            raise ValueError(f"{path}: vector {name} missing (has {', '.join(vectors)})")
    return vectors


def read_raw_ascii(path):
    """Scale and vectors of one real plot in an ngspice ASCII raw file (`set filetype=ascii`, `write`)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None

    fields = {}
    body = None
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if line == "Variables:":
            body = number + 1
            break
        if colon:
            fields[key.strip()] = value.strip()
    if body is None:
        raise ValueError(f"{path}: no Variables section (not an ngspice raw file)")
    if fields.get("Flags", "").split() != ["real"]:
        raise ValueError(f"{path}: plot flags {fields.get('Flags')!r}, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: variable or point count missing") from None
    if count < 2 or points < 1:
        raise ValueError(f"{path}: {count} variables and {points} points")

    # Names may hold spaces (the kit's r3_cmc noise sources do), so split on tabs only.
    names = []
    kinds = []
    for offset in range(count):
        number = body + offset
        parts = lines[number].split("\t") if number < len(lines) else []
        if len(parts) < 4 or parts[0] != "" or parts[1] != str(offset) or not parts[2]:
            raise ValueError(f"{path}:{number + 1}: garbled variable line")
        names.append(parts[2])
        kinds.append(parts[3])
    values_line = body + count
    if values_line >= len(lines) or lines[values_line] != "Values:":
        raise ValueError(f"{path}: no Values section after {count} variables")

    # Each point starts with its index, then one value a line.
    numbers = []
    for number, line in enumerate(lines[values_line + 1:], start=values_line + 2):
        if not line.strip():
            continue
        parts = line.split("\t")
        starts_point = len(numbers) % count == 0
        index = parts[0].strip()
        if len(parts) != 2 or bool(index) != starts_point or (index and index != str(len(numbers) // count)):
            raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            numbers.append(float(parts[1]))
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values where {count} x {points} are due")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value that is not finite")
    return names, kinds, table


def read_noise_contributions(path, tolerance=0.01):
    """Output noise PSD (V^2/Hz or A^2/Hz) per device from the .noise spectral plot.

    ngspice lists per-device output noise only when the noise analysis gets its points-per-summary
    argument. Each device gives onoise_<device> and one onoise_<device>_<source> per noise source.
    """
    names, kinds, table = read_raw_ascii(path)
    if names[0] != "frequency":
        raise ValueError(f"{path}: scale is {names[0]}, not frequency")
    if "onoise_spectrum" not in names:
        raise ValueError(f"{path}: no onoise_spectrum (not a .noise spectral plot)")
    frequency = table[:, 0]

    columns = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        if not name.startswith("onoise_"):
            continue
        if kind.endswith("^2-density"):
            psd = table[:, column]
        elif kind.endswith("-density"):
            psd = table[:, column] ** 2
        else:
            raise ValueError(f"{path}: {name} is {kind}, not a noise density")
        columns.setdefault(name, psd)
    total = columns.pop("onoise_spectrum")
    if not columns:
        raise ValueError(f"{path}: no per-device noise (give the noise analysis its points-per-summary argument)")

    # A name that extends another by _<source> is one noise source of that device.
    devices = {
        name[len("onoise_"):]: psd
        for name, psd in columns.items()
        if not any(name.startswith(other + "_") for other in columns if other != name)
    }
    _check_sum(devices, total, tolerance, f"{path}: device noise")
    return frequency, devices, total


def _check_sum(contributions, total, tolerance, what):
    ratio = np.atleast_1d(sum(contributions.values()) / np.maximum(total, np.finfo(float).tiny))
    worst_point = np.argmax(np.abs(ratio - 1))
    if abs(ratio[worst_point] - 1) > tolerance:
        raise ValueError(f"{what}: the parts add up to {ratio[worst_point]:.4g} of the total (a device missing or counted twice)")


# STABILITY

def rollett(s11, s12, s21, s22):
    s11 = _array(s11, "S11", complex_ok=True)
    s12 = _array(s12, "S12", complex_ok=True)
    s21 = _array(s21, "S21", complex_ok=True)
    s22 = _array(s22, "S22", complex_ok=True)
    _same_length(S11=s11, S12=s12, S21=s21, S22=s22)

    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    coupling = 2 * np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(coupling > 0, numerator / np.where(coupling > 0, coupling, 1), np.inf)
    # With no feedback K is +inf unless the ports themselves are active.
    k = np.where((coupling == 0) & (numerator <= 0), -np.inf, k)
    return k, np.abs(delta)


# FREQUENCY BANDS

def band(freq, values, f_lo, f_hi):
    freq = _axis(freq, "frequency")
    values = _array(values, "values", complex_ok=True)
    _same_length(frequency=freq, values=values)
    f_lo = _scalar(f_lo, "f_lo")
    f_hi = _scalar(f_hi, "f_hi")
    if f_hi <= f_lo:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is empty")
    inside = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 points within {f_lo:g} to {f_hi:g} Hz")
    return values[inside]


def band_min(freq, values, f_lo, f_hi):
    return float(np.min(_array(band(freq, values, f_lo, f_hi), "values")))


def band_max(freq, values, f_lo, f_hi):
    return float(np.max(_array(band(freq, values, f_lo, f_hi), "values")))


def at(freq, values, f):
    freq = _axis(freq, "frequency")
    values = _array(values, "values", complex_ok=True)
    _same_length(frequency=freq, values=values)
    f = _scalar(f, "f")
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:g} lies outside the data ({freq[0]:g} to {freq[-1]:g})")
    result = np.interp(f, freq, values)
    return complex(result) if np.iscomplexobj(values) else float(result)


def band_integral(freq, psd, f_lo, f_hi):
    """Trapezoidal integral of a noise density over f_lo to f_hi, the edges interpolated."""
    freq = _axis(freq, "frequency")
    psd = _array(psd, "noise density")
    _same_length(frequency=freq, density=psd)
    if np.any(psd < 0):
        raise ValueError("noise density is negative")
    f_lo = _scalar(f_lo, "f_lo")
    f_hi = _scalar(f_hi, "f_hi")
    if f_hi <= f_lo:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is empty")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz reaches outside the data ({freq[0]:g} to {freq[-1]:g})")
    inside = (freq > f_lo) & (freq < f_hi)
    points = np.concatenate(([f_lo], freq[inside], [f_hi]))
    return float(np.trapezoid(np.interp(points, freq, psd), points))


# WORST CASE

def worst(values_by_name, pick="min"):
    if pick not in ("min", "max"):
        raise ValueError(f"pick is {pick!r}, expected 'min' or 'max'")
    pairs = list(values_by_name.items()) if isinstance(values_by_name, Mapping) else list(values_by_name)
    if not pairs:
        raise ValueError("no runs to pick from")

    reduced = []
    names = set()
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"{pair!r} is not a (name, value) pair")
        name, values = pair
        if name in names:
            raise ValueError(f"run {name!r} given twice")
        names.add(name)
        array = _array(values, f"run {name!r}")
        reduced.append((name, float(array.min() if pick == "min" else array.max())))

    # Ties go to the name that sorts first as text so that the order of the runs does not matter.
    sign = 1 if pick == "min" else -1
    return min(reduced, key=lambda item: (sign * item[1], str(item[0])))


# NOISE

def noise_figure_db(total_psd, source_psd, load_psd, source_temp_k):
    total = _array(total_psd, "total noise")
    source = _array(source_psd, "source noise")
    load = _array(load_psd, "load noise")
    _same_length(total=total, source=source, load=load)
    temperature = _scalar(source_temp_k, "source temperature")
    if temperature <= 0:
        raise ValueError(f"source temperature {temperature:g} K is not positive")
    if np.any(source <= 0) or np.any(load < 0):
        raise ValueError("source noise must be positive and load noise not negative")

    added = total - load - source
    if np.any(added < -1e-9 * total):
        raise ValueError("total noise is below the source and load shares (arguments swapped?)")
    reference = source * REFERENCE_TEMP_K / temperature
    factor = (np.maximum(added, 0) + reference) / reference
    return _like_input(10 * np.log10(factor), total_psd)


def noise_table(contributions, total, tolerance=0.01):
    if not isinstance(contributions, Mapping) or not contributions:
        raise ValueError("no noise contributions")
    whole = _scalar(total, "total noise")
    if whole <= 0:
        raise ValueError("total noise is not positive")
    shares = {}
    for name, value in contributions.items():
        psd = _scalar(value, f"noise of {name}")
        if psd < 0:
            raise ValueError(f"noise of {name} is negative")
        shares[name] = psd
    _check_sum(shares, whole, tolerance, "noise contributions")
    rows = [(name, psd / whole) for name, psd in shares.items()]
    return sorted(rows, key=lambda row: (-row[1], str(row[0])))


# PULSE

def energy_gain_db(t, v_source, r_source, v_out, r_load):
    t = _time(t, "time")
    v_source = _array(v_source, "source voltage")
    v_out = _array(v_out, "output voltage")
    _same_length(time=t, source=v_source, output=v_out)
    r_source = _scalar(r_source, "source resistance")
    r_load = _scalar(r_load, "load resistance")
    if r_source <= 0 or r_load <= 0:
        raise ValueError("resistances must be positive")

    energy_out = np.trapezoid(v_out**2, t) / r_load
    energy_available = np.trapezoid(v_source**2, t) / (4 * r_source)
    if energy_available <= 0:
        raise ValueError("source delivers no energy")
    if energy_out <= 0:
        raise ValueError("output carries no energy")
    return float(10 * np.log10(energy_out / energy_available))


# SETTLING

def settling_time(t, y, t_start, reference, tolerance=0.05):
    t = _time(t, "time")
    y = _array(y, "signal")
    _same_length(time=t, signal=y)
    t_start = _scalar(t_start, "t_start")
    reference = _scalar(reference, "reference")
    tolerance = _scalar(tolerance, "tolerance")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance {tolerance:g} is not a fraction")
    if reference == 0:
        raise ValueError("reference value is zero")

    final = y[-1]
    if abs(final - reference) > tolerance * abs(reference):
        raise ValueError(f"final value {final:.6g} is not within {tolerance:g} of the reference {reference:.6g} (never started?)")

    if t_start < t[0]:
        raise ValueError(f"t_start {t_start:g} lies before the record")
    after = t > t_start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"fewer than 2 samples after {t_start:g}")
    times = np.concatenate(([t_start], t[after]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[after]))
    limit = tolerance * abs(final)
    outside = np.flatnonzero(np.abs(values - final) > limit)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= len(values) - 2:
        raise ValueError("signal enters the band only at the last sample (record too short)")

    # Place the entry between the last sample outside the band and the next one.
    error_out = abs(values[last] - final)
    error_in = abs(values[last + 1] - final)
    fraction = (error_out - limit) / (error_out - error_in)
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - t_start)
