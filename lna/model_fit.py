import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_TEMP_K = 290.0
GIGA = 1e9


# INPUT CHECKS

def _real(values, name, least=1):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric ({error})") from None
    if array.dtype.kind not in ("i", "u", "f"):
        raise ValueError(f"{name} is not a real number array (dtype {array.dtype})")
    array = np.atleast_1d(array).astype(float)
    if array.ndim != 1:
        raise ValueError(f"{name} has {array.ndim} dimensions, expected one")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} points, fewer than {least}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _complex(values, name, least=1):
    try:
        array = np.atleast_1d(np.asarray(values))
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric ({error})") from None
    if array.dtype.kind not in ("i", "u", "f", "c") or array.ndim != 1:
        raise ValueError(f"{name} is not a one-dimensional numeric array")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} points, fewer than {least}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array.astype(complex)


def _positive(value, name):
    value = _real(value, name)
    if value.size != 1 or value[0] <= 0:
        raise ValueError(f"{name} must be one positive number")
    return float(value[0])


# BAND SHAPE
# The model's S21 in the bench fixture: input resistance against the source, the inverting gain
# with its high-pass pole and resonant low-pass, and the output resistance into 50 ohm and the detector.

@dataclass(frozen=True)
class Band:
    a1: float  # open-circuit voltage gain ahead of the band shape
    fhp: float  # Hz
    f0: float  # Hz
    q: float


def shape(freq, fhp, f0, q):
    s = 1j * np.asarray(freq, dtype=float)
    highpass = s / (s + fhp)
    lowpass = 1 / (1 + s / (q * f0) + (s / f0) ** 2)
    return highpass * lowpass


def fixture_s21(freq, band, rin=50.0, rout=50.0, z0=50.0, cload=0.0):
    freq = _real(freq, "frequency")
    omega = 2 * np.pi * freq
    load = z0 / (1 + 1j * omega * z0 * cload)
    return (2 * rin / (rin + z0)) * (-band.a1) * shape(freq, band.fhp, band.f0, band.q) * load / (rout + load)


def _levenberg_marquardt(residual, start, iterations=300):
    p = np.array(start, dtype=float)
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for index in range(p.size):
            step = 1e-6 * max(1.0, abs(p[index]))
            up, down = p.copy(), p.copy()
            up[index] += step
            down[index] -= step
            jacobian[:, index] = (residual(up) - residual(down)) / (2 * step)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                return p, cost, False
            trial = p + delta
            trial_r = residual(trial)
            trial_cost = float(trial_r @ trial_r)
            if np.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 10
            if damping > 1e12:
                return p, cost, True
        improvement = cost - trial_cost
        p, r, cost = trial, trial_r, trial_cost
        damping = max(damping / 10, 1e-12)
        if improvement < 1e-14 * max(cost, 1e-30) or np.max(np.abs(delta)) < 1e-10:
            return p, cost, True
    return p, cost, False


def fit_band(freq, s21, rin=50.0, rout=50.0, z0=50.0, cload=0.0):
    """Gain, high-pass pole, resonance and Q that best give the measured complex S21.

    The residual is the complex logarithm of model over measurement, so magnitude (nepers) and
    phase (radians) weigh alike at every frequency given.
    """
    freq = _real(freq, "frequency", least=5)
    s21 = _complex(s21, "S21", least=5)
    if freq.size != s21.size:
        raise ValueError(f"{freq.size} frequencies for {s21.size} S21 points")
    if np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(s21 == 0):
        raise ValueError("S21 is zero at some frequency")

    def band_of(p):
        return Band(math.exp(p[0]), math.exp(p[1]) * GIGA, math.exp(p[2]) * GIGA, math.exp(p[3]))

    def residual(p):
        if np.any(np.abs(p) > 50):
            return np.full(2 * freq.size, np.inf)
        ratio = np.log(fixture_s21(freq, band_of(p), rin, rout, z0, cload) / s21)
        return np.concatenate((ratio.real, np.angle(np.exp(1j * ratio.imag))))

    # Start from a coarse grid, since the resonance can sit well above the data.
    gain = math.log(2 * float(np.median(np.abs(s21))))
    best = None
    for fhp in (0.3, 1.0, 3.0):
        for f0 in (5.0, 15.0, 40.0):
            for q in (0.4, 0.8, 2.0):
                p, cost, converged = _levenberg_marquardt(residual, [gain, math.log(fhp), math.log(f0), math.log(q)])
                if converged and np.isfinite(cost) and (best is None or cost < best[1]):
                    best = (p, cost)
    if best is None:
        raise ValueError("band fit did not converge from any start")
    p, cost = best
    band = band_of(p)
    error_db = 20 * np.log10(np.abs(fixture_s21(freq, band, rin, rout, z0, cload) / s21))
    return band, float(np.sqrt(np.mean(error_db ** 2)))


@dataclass(frozen=True)
class BandLaw:
    """Logarithms of a1, fhp, f0 and q, each a polynomial in the core current."""
    coefficients: tuple  # one tuple a parameter, highest power first
    centre: float
    scale: float

    def __call__(self, current):
        u = (float(current) - self.centre) / self.scale
        a1, fhp, f0, q = (math.exp(np.polyval(row, u)) for row in self.coefficients)
        return Band(a1, fhp, f0, q)


def _log_band(band):
    return [math.log(band.a1), math.log(band.fhp / GIGA), math.log(band.f0 / GIGA), math.log(band.q)]


def fit_band_law(currents, freq, s21_by_code, degree, rin=50.0, rout=50.0, z0=50.0, cload=0.0):
    """One law for all codes at once, since a gentle band shape leaves a single code's poles loosely tied.

    currents and s21_by_code are in the same order, and every code has S21 at the frequencies freq.
    """
    currents = _real(currents, "core currents", least=degree + 2)
    freq = _real(freq, "frequency", least=5)
    if len(s21_by_code) != currents.size:
        raise ValueError(f"{currents.size} currents for {len(s21_by_code)} S21 records")
    if np.unique(currents).size < degree + 1:
        raise ValueError("core currents repeat")
    measured = np.array([_complex(s21, "S21", least=freq.size) for s21 in s21_by_code])
    if measured.shape[1] != freq.size:
        raise ValueError(f"S21 records have {measured.shape[1]} points for {freq.size} frequencies")
    if np.any(measured == 0):
        raise ValueError("S21 is zero at some frequency")
    centre = float(np.mean(currents))
    scale = float(np.ptp(currents)) / 2
    powers = np.vander((currents - centre) / scale, degree + 1)

    # Start from the code nearest the centre, with flat laws.
    middle = int(np.argmin(np.abs(currents - centre)))
    start_band, _ = fit_band(freq, measured[middle], rin, rout, z0, cload)
    start = np.zeros((4, degree + 1))
    start[:, -1] = _log_band(start_band)

    def residual(p):
        logs = powers @ p.reshape(4, degree + 1).T
        if np.any(np.abs(logs) > 50):
            return np.full(2 * measured.size, np.inf)
        parts = []
        for row, record in zip(np.exp(logs), measured):
            band = Band(row[0], row[1] * GIGA, row[2] * GIGA, row[3])
            ratio = np.log(fixture_s21(freq, band, rin, rout, z0, cload) / record)
            parts += [ratio.real, np.angle(np.exp(1j * ratio.imag))]
        return np.concatenate(parts)

    p, cost, converged = _levenberg_marquardt(residual, start.ravel())
    if not converged or not np.isfinite(cost):
        raise ValueError("band law fit did not converge")
    coefficients = p.reshape(4, degree + 1)
    coefficients[1:3, -1] += math.log(GIGA)  # fitted in GHz
    law = BandLaw(tuple(tuple(float(value) for value in row) for row in coefficients), centre, scale)
    worst = 0.0
    for current, record in zip(currents, measured):
        error_db = 20 * np.log10(np.abs(fixture_s21(freq, law(current), rin, rout, z0, cload) / record))
        worst = max(worst, float(np.sqrt(np.mean(error_db ** 2))))
    return law, worst


# LAWS

@dataclass(frozen=True)
class Law:
    """Polynomial in x, centred and scaled on the points it was fitted to."""
    coefficients: tuple
    centre: float
    scale: float

    def __call__(self, x):
        return np.polyval(self.coefficients, (np.asarray(x, dtype=float) - self.centre) / self.scale)


def fit_law(x, y, degree):
    x = _real(x, "law abscissa")
    y = _real(y, "law values")
    if x.size != y.size:
        raise ValueError(f"{x.size} abscissae for {y.size} values")
    if degree < 0 or x.size < degree + 2:
        raise ValueError(f"{x.size} points are too few for a degree {degree} law with a residual")
    if np.unique(x).size < degree + 1:
        raise ValueError("law points repeat the same abscissa")
    centre = float(np.mean(x))
    scale = float(np.ptp(x)) / 2 or 1.0
    coefficients = np.polyfit((x - centre) / scale, y, degree)
    return Law(tuple(float(value) for value in coefficients), centre, scale)


# CUBIC TERM
# y = a1 x - a3 x^3 gives a1 A - 3/4 a3 A^3 at the fundamental, so the ratio of the gains at two
# amplitudes gives a3/a1, and the input intercept in amplitude is sqrt(4/3 a1/a3).

def cubic_ratio(amplitude_low, gain_low, amplitude_high, gain_high):
    low = _positive(amplitude_low, "low amplitude")
    high = _positive(amplitude_high, "high amplitude")
    g_low = _positive(gain_low, "gain at the low amplitude")
    g_high = _positive(gain_high, "gain at the high amplitude")
    if high <= low:
        raise ValueError(f"high amplitude {high:g} V is not above the low one {low:g} V")
    ratio = g_high / g_low
    result = (1 - ratio) / (0.75 * (high ** 2 - ratio * low ** 2))
    if not result > 0:
        raise ValueError(f"gain rises from {g_low:.6g} to {g_high:.6g}: no compression to fit a cubic term to")
    return float(result)


def iip3_dbm(a1, a3, rin=50.0):
    """Input intercept of y = a1 x - a3 x^3 with x the input port voltage, as power into rin."""
    a1 = _positive(a1, "a1")
    a3 = _positive(a3, "a3")
    amplitude = math.sqrt(4 * a1 / (3 * a3))
    return 10 * math.log10(amplitude ** 2 / (2 * _positive(rin, "rin")) / 1e-3)


def dbm_amplitude(power_dbm, resistance=50.0):
    """Peak voltage of a sine of this power in the resistance."""
    return math.sqrt(2 * _positive(resistance, "resistance") * 1e-3 * 10 ** (float(power_dbm) / 10))


# TONES

def tone(t, y, frequency, start, stop):
    """Complex amplitude of one frequency by projection over [start, stop], which must hold whole periods."""
    t = _real(t, "time", least=3)
    y = _real(y, "signal", least=3)
    if t.size != y.size:
        raise ValueError(f"{t.size} times for {y.size} samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    frequency = _positive(frequency, "tone frequency")
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"window holds {periods:.6f} periods of {frequency:g} Hz, not a whole number")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.interp(times, t, y)
    if times.size < 8 * round(periods):
        raise ValueError(f"{times.size} samples for {round(periods)} periods")
    phasor = samples * np.exp(-2j * np.pi * frequency * times)
    return complex(2 * np.trapezoid(phasor, times) / (stop - start))


def two_tone_iip3(t, y, f_low, f_high, input_dbm, start, stop):
    """Worse of the two sides: fundamental at f1 against 2 f1 - f2, and at f2 against 2 f2 - f1."""
    f_low = _positive(f_low, "lower tone")
    f_high = _positive(f_high, "upper tone")
    if f_high <= f_low:
        raise ValueError("tones are not in order")
    sides = {}
    for label, fundamental, product in (("low", f_low, 2 * f_low - f_high), ("high", f_high, 2 * f_high - f_low)):
        if product <= 0:
            raise ValueError("tones too far apart for an in-band product")
        carrier = abs(tone(t, y, fundamental, start, stop))
        distortion = abs(tone(t, y, product, start, stop))
        if carrier == 0 or distortion == 0:
            raise ValueError(f"no {'tone' if carrier == 0 else 'third-order product'} on the {label} side")
        sides[label] = float(input_dbm) + 10 * math.log10(carrier / distortion)
    return min(sides.values()), sides


# INPUT NOISE

def input_noise(noise_factor, rin=50.0, source_ohms=50.0):
    """Input noise density (V/sqrt(Hz)) at the input port that gives this noise factor from a 290 K source."""
    factor = _real(noise_factor, "noise factor")
    if np.any(factor < 1):
        raise ValueError("noise factor below 1")
    rin = _positive(rin, "rin")
    source_ohms = _positive(source_ohms, "source resistance")
    source_at_port = 4 * BOLTZMANN * REFERENCE_TEMP_K * source_ohms * (rin / (rin + source_ohms)) ** 2
    return float(np.sqrt((np.mean(factor) - 1) * source_at_port))


# MODEL CARDS

CARD_KEYS = ("rin", "rout", "a1", "a3", "fhp", "f0", "q", "vnoise")


def card(name, parameters):
    missing = [key for key in CARD_KEYS if key not in parameters]
    if missing:
        raise ValueError(f"model card {name} lacks {', '.join(missing)}")
    for key in CARD_KEYS:
        value = parameters[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"model card {name}: {key} = {value!r}")
        if value == 0 and key not in ("a3", "vnoise"):
            raise ValueError(f"model card {name}: {key} is zero")
    fields = " ".join(f"{key}={parameters[key]:.9g}" for key in CARD_KEYS)
    return f".model {name} lna {fields}"
