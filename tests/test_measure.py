import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna import measure

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def run_ngspice(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(
        [ngspice, "-b", str(CASES / deck)],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stderr.lower(), result.stderr
    return result


@pytest.fixture(scope="module")
def series_sp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("series_sp")
    run_ngspice("series_50ohm_sp.cir", folder)
    return folder / "series_50ohm_sp.txt"


@pytest.fixture(scope="module")
def lowpass_ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lowpass_ac")
    run_ngspice("rc_lowpass_ac.cir", folder)
    return folder / "rc_lowpass_ac.txt"


@pytest.fixture(scope="module")
def matched_noise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matched_noise")
    run_ngspice("matched_noise.cir", folder)
    return folder


# LEVELS

def test_db20():
    assert measure.db20(2.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.db20(-0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.db20(np.array([1j, 0.1])) == pytest.approx([0.0, -20.0])


@pytest.mark.parametrize("bad", [[], [1.0, np.nan], [np.inf], 0.0, "3", None])
def test_db20_bad_input(bad):
    with pytest.raises(ValueError):
        measure.db20(bad)


# WRDATA

def test_series_resistor_sp(series_sp):
    vectors = measure.read_wrdata(series_sp, ["S_1_1", "S_2_1", "S_1_2", "S_2_2"])
    assert vectors["frequency"] == pytest.approx([1e8, 5.075e9, 1.005e10, 1.5025e10, 2e10])
    assert np.iscomplexobj(vectors["S_2_1"])
    assert vectors["S_2_1"] == pytest.approx(np.full(5, 2 / 3), abs=1e-9)
    assert vectors["S_1_1"] == pytest.approx(np.full(5, 1 / 3), abs=1e-9)
    assert measure.db20(vectors["S_2_1"]) == pytest.approx(np.full(5, -3.5218), abs=1e-4)

    k, delta = measure.rollett(vectors["S_1_1"], vectors["S_1_2"], vectors["S_2_1"], vectors["S_2_2"])
    assert k == pytest.approx(np.ones(5), abs=1e-8)  # lossless in the sense of K: a passive reciprocal line
    assert delta == pytest.approx(np.full(5, 1 / 3), abs=1e-9)


def test_complex_columns_real_then_imaginary(lowpass_ac):
    vectors = measure.read_wrdata(lowpass_ac, ["v(out)", "v(in)"])
    assert measure.at(vectors["frequency"], vectors["v(out)"], 1e3) == pytest.approx(0.5 - 0.5j, abs=1e-6)
    assert vectors["v(out)"][0] == pytest.approx(0.8 - 0.4j, abs=1e-6)
    assert vectors["v(in)"] == pytest.approx(np.ones(3))


def test_wrdata_missing_vector(series_sp):
    with pytest.raises(ValueError, match="S_3_1 missing"):
        measure.read_wrdata(series_sp, ["S_2_1", "S_3_1"])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "change",
    ["garble", "drop_column", "no_header", "header_only", "empty", "nan", "blank_inside", "repeated_name"],
)
def test_wrdata_garbled(series_sp, tmp_path, change):
    lines = series_sp.read_text().splitlines()
    if change == "garble":
        lines[2] = lines[2].replace("e-01", "e-0l", 1)
    elif change == "drop_column":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif change == "no_header":
        lines = lines[1:]
    elif change == "header_only":
        lines = lines[:1]
    elif change == "empty":
        lines = []
    elif change == "nan":
        lines[2] = lines[2].replace("6.666666667e-01", "nan", 1)
    elif change == "blank_inside":
        lines.insert(3, "")
    elif change == "repeated_name":
        lines[0] = lines[0].replace("S_2_2", "S_2_1")
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


# STABILITY

def test_rollett_matched_attenuator():
    k, delta = measure.rollett([0.0], [0.5], [0.5], [0.0])  # 6 dB pad
    assert k == pytest.approx([2.125])
    assert delta == pytest.approx([0.25])


def test_rollett_hand_worked():
    # delta = 0.25 - 0.2 = 0.05, K = (1 - 0.25 - 0.25 + 0.0025) / 0.4; a plus sign in delta gives 1.75625
    k, delta = measure.rollett([0.5], [0.1], [2.0], [0.5])
    assert k == pytest.approx([1.25625])
    assert delta == pytest.approx([0.05])

    # delta = 0.12 - 0.3j, K = (1 - 0.09 - 0.16 + 0.1044) / 0.6
    k, delta = measure.rollett([0.3j], [0.1], [3j], [-0.4j])
    assert k == pytest.approx([1.424])
    assert delta == pytest.approx([math.hypot(0.12, 0.3)])


def test_rollett_unilateral_is_inf():
    k, delta = measure.rollett([0.0, 0.2], [0.0, 0.0], [4.0, 4.0], [0.0, 0.3])
    assert np.all(np.isposinf(k))
    assert delta == pytest.approx([0.0, 0.06])


def test_rollett_unilateral_with_active_port_is_minus_inf():
    k, _ = measure.rollett([1.5], [0.0], [4.0], [0.0])  # reflection gain at the input
    assert np.isneginf(k[0])


@pytest.mark.parametrize(
    "arguments",
    [
        ([], [], [], []),
        ([0.1, 0.2], [0.1], [2.0], [0.1]),
        ([np.nan], [0.1], [2.0], [0.1]),
        (["a"], [0.1], [2.0], [0.1]),
    ],
)
def test_rollett_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.rollett(*arguments)


# FREQUENCY BANDS

FREQ = np.array([1e9, 2e9, 3e9, 4e9, 5e9, 6e9, 7e9])
GAIN = np.array([9.0, 11.0, 12.0, 14.0, 13.0, 12.5, 8.0])


def test_band_and_extremes():
    assert measure.band(FREQ, GAIN, 3.1e9, 6e9) == pytest.approx([14.0, 13.0, 12.5])
    assert measure.band_min(FREQ, GAIN, 3.1e9, 6e9) == 12.5
    assert measure.band_max(FREQ, GAIN, 3.1e9, 6e9) == 14.0
    assert measure.band_min(FREQ, GAIN, 1e9, 7e9) == 8.0


def test_at_interpolates():
    assert measure.at(FREQ, GAIN, 4.5e9) == pytest.approx(13.5)
    assert measure.at(FREQ, GAIN, 1e9) == 9.0
    assert measure.at(FREQ, GAIN, 3.1e9) == pytest.approx(12.2)


@pytest.mark.parametrize(
    "call",
    [
        lambda: measure.band(FREQ, GAIN, 3.5e9, 4.5e9),
        lambda: measure.band(FREQ, GAIN, 6e9, 3e9),
        lambda: measure.band(FREQ, GAIN[:-1], 3e9, 6e9),
        lambda: measure.band(FREQ[::-1], GAIN, 3e9, 6e9),
        lambda: measure.band_min(FREQ, GAIN + 1j, 3e9, 6e9),
        lambda: measure.at(FREQ, GAIN, 0.5e9),
        lambda: measure.at(FREQ, GAIN, 7.5e9),
        lambda: measure.at(FREQ, np.where(GAIN > 13, np.nan, GAIN), 2e9),
        lambda: measure.at([], [], 2e9),
    ],
)
def test_band_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_band_integral_known():
    freq = np.array([0.0, 1e9, 2e9, 3e9, 4e9])
    assert measure.band_integral(freq, np.full(5, 2e-18), 1e9, 3e9) == pytest.approx(4e-9)
    # a density rising as f, cut between grid points: (3.5^2 - 1.5^2) / 2 GHz^2
    assert measure.band_integral(freq, freq * 1e-27, 1.5e9, 3.5e9) == pytest.approx(5e-9)


def test_band_integral_from_ngspice(matched_noise):
    frequency, _, total = measure.read_noise_contributions(matched_noise / "matched_noise_290k.raw")
    share = 4 * BOLTZMANN * 290 * 50 / 9
    assert measure.band_integral(frequency, total, 1e9, 6e9) == pytest.approx(3 * share * 5e9, rel=1e-5)
    assert measure.band_integral(frequency, total, 3.1e9, 6e9) == pytest.approx(3 * share * 2.9e9, rel=1e-5)


@pytest.mark.parametrize(
    "call",
    [
        lambda: measure.band_integral(FREQ, GAIN, 6e9, 3e9),
        lambda: measure.band_integral(FREQ, GAIN, 0.5e9, 3e9),
        lambda: measure.band_integral(FREQ, GAIN, 3e9, 7.5e9),
        lambda: measure.band_integral(FREQ, -GAIN, 3e9, 6e9),
        lambda: measure.band_integral(FREQ[::-1], GAIN, 3e9, 6e9),
        lambda: measure.band_integral(FREQ, GAIN[:-1], 3e9, 6e9),
        lambda: measure.band_integral(FREQ, np.where(GAIN > 13, np.nan, GAIN), 3e9, 6e9),
        lambda: measure.band_integral(FREQ, GAIN + 1j, 3e9, 6e9),
    ],
)
def test_band_integral_bad_input(call):
    with pytest.raises(ValueError):
        call()


# WORST CASE

def test_worst_any_order():
    runs = {0: [1.4, 1.2], 16: [1.1, 1.3], 31: [0.95, 1.5], "trimmed": [1.05]}
    assert measure.worst(runs, "min") == (31, 0.95)
    assert measure.worst(dict(reversed(list(runs.items()))), "min") == (31, 0.95)
    assert measure.worst(runs, "max") == (31, 1.5)
    assert measure.worst(list(reversed(list(runs.items()))), "max") == (31, 1.5)


def test_worst_two_unequal_both_orders():
    assert measure.worst({"a": -13.2, "b": -9.8}, "max") == ("b", -9.8)
    assert measure.worst({"b": -9.8, "a": -13.2}, "max") == ("b", -9.8)
    assert measure.worst({"a": -13.2, "b": -9.8}, "min") == ("a", -13.2)
    assert measure.worst({"b": -9.8, "a": -13.2}, "min") == ("a", -13.2)


def test_worst_tie_is_order_free():
    assert measure.worst({16: 1.0, 0: 1.0}) == measure.worst({0: 1.0, 16: 1.0}) == (0, 1.0)


@pytest.mark.parametrize(
    "runs, pick",
    [({}, "min"), ({"a": []}, "min"), ({"a": [np.nan]}, "min"), ({"a": 1.0}, "worst"), ([("a", 1.0), ("a", 2.0)], "min")],
)
def test_worst_bad_input(runs, pick):
    with pytest.raises(ValueError):
        measure.worst(runs, pick)


# NOISE

def test_noise_figure_amplifier_equal_to_source():
    source = 1e-18
    load = 3e-18
    assert measure.noise_figure_db(2 * source + load, source, load, 290.0) == pytest.approx(3.0103, abs=1e-4)
    assert measure.noise_figure_db(4 * source + load, source, load, 290.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.noise_figure_db(source + load, source, load, 290.0) == pytest.approx(0.0, abs=1e-12)


def test_noise_figure_hot_source_referred_to_290k():
    amplifier = 1e-18  # equal to the source share at 290 K
    source_290 = 1e-18
    source_350 = source_290 * 350 / 290
    load = 0.5e-18
    cold = measure.noise_figure_db(source_290 + amplifier + load, source_290, load, 290.0)
    hot = measure.noise_figure_db(source_350 + amplifier + load, source_350, load, 350.0)
    assert hot == pytest.approx(cold, abs=1e-9)
    assert hot >= cold - 1e-9
    unreferred = measure.noise_figure_db(source_350 + amplifier + load, source_350, load, 290.0)
    assert unreferred == pytest.approx(10 * math.log10(1 + 290 / 350), abs=1e-9)  # what the referral must undo


def test_noise_figure_from_ngspice(matched_noise):
    frequency, cold_devices, cold_total = measure.read_noise_contributions(matched_noise / "matched_noise_290k.raw")
    assert frequency == pytest.approx([1e9, 3.5e9, 6e9])
    assert set(cold_devices) == {"rsource", "rshunt", "rload"}
    share = 4 * BOLTZMANN * 290 * 50 / 9  # 4kTR through a divider of 1/3
    assert cold_devices["rsource"] == pytest.approx(np.full(3, share), rel=1e-5)
    assert cold_total == pytest.approx(np.full(3, 3 * share), rel=1e-5)
    cold = measure.noise_figure_db(cold_total, cold_devices["rsource"], cold_devices["rload"], 290.0)
    assert cold == pytest.approx(np.full(3, 3.0103), abs=1e-4)

    _, hot_devices, hot_total = measure.read_noise_contributions(matched_noise / "matched_noise_350k.raw")
    assert hot_devices["rsource"] == pytest.approx(cold_devices["rsource"] * 350 / 290, rel=1e-5)
    hot = measure.noise_figure_db(hot_total, hot_devices["rsource"], hot_devices["rload"], 350.0)
    assert np.all(hot >= cold - 1e-6)
    assert hot == pytest.approx(cold, abs=1e-4)


@pytest.mark.parametrize(
    "arguments",
    [
        (1e-18, 2e-18, 0.0, 290.0),  # total below the source share
        (3e-18, 0.0, 1e-18, 290.0),
        (3e-18, 1e-18, 1e-18, 0.0),
        (3e-18, 1e-18, 1e-18, math.nan),
        ([3e-18, 3e-18], [1e-18], [1e-18, 1e-18], 290.0),
        ([], [], [], 290.0),
    ],
)
def test_noise_figure_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.noise_figure_db(*arguments)


def test_noise_density_file_gives_psd(matched_noise):
    _, squared, squared_total = measure.read_noise_contributions(matched_noise / "matched_noise_350k.raw")
    _, density, density_total = measure.read_noise_contributions(matched_noise / "matched_noise_350k_density.raw")
    assert density_total == pytest.approx(squared_total, rel=1e-9)
    assert density["rsource"] == pytest.approx(np.full(3, 4 * BOLTZMANN * 350 * 50 / 9), rel=1e-5)


def test_noise_table_sorted():
    rows = measure.noise_table({"rst": 0.05, "q1": 0.6, "rf": 0.35}, 1.0)
    assert [name for name, _ in rows] == ["q1", "rf", "rst"]
    assert [share for _, share in rows] == pytest.approx([0.6, 0.35, 0.05])
    assert measure.noise_table({"rf": 0.35, "rst": 0.05, "q1": 0.6}, 1.0) == rows


def test_noise_table_from_ngspice(matched_noise):
    frequency, devices, total = measure.read_noise_contributions(matched_noise / "matched_noise_350k.raw")
    at_band = {name: measure.at(frequency, psd, 3.1e9) for name, psd in devices.items()}
    rows = measure.noise_table(at_band, measure.at(frequency, total, 3.1e9))
    assert rows[0][0] == "rsource"
    assert rows[0][1] == pytest.approx(350 / (350 + 290 + 290), rel=1e-5)
    assert sorted(name for name, _ in rows[1:]) == ["rload", "rshunt"]


@pytest.mark.parametrize(
    "contributions, total",
    [({}, 1.0), ({"q1": 0.6, "rf": 0.2}, 1.0), ({"q1": 0.6, "rf": 0.4}, 0.0), ({"q1": -0.1, "rf": 1.1}, 1.0), ({"q1": math.nan}, 1.0)],
)
def test_noise_table_bad_input(contributions, total):
    with pytest.raises(ValueError):
        measure.noise_table(contributions, total)


def raw_lines(matched_noise):
    return (matched_noise / "matched_noise_290k.raw").read_text().splitlines()


@pytest.mark.parametrize("change", ["garble", "drop_value", "name_clash", "no_values", "complex", "density_twice"])
def test_noise_file_garbled(matched_noise, tmp_path, change):
    lines = raw_lines(matched_noise)
    values = lines.index("Values:")
    if change == "garble":
        lines[values + 3] = "\t8.8975x-20"
    elif change == "drop_value":
        del lines[values + 3]
    elif change == "name_clash":
        # rload_a reads as a noise source of rload, so the devices no longer add up to onoise_spectrum
        lines = [line.replace("onoise_rshunt", "onoise_rload_a") for line in lines]
    elif change == "no_values":
        lines = lines[:values]
    elif change == "complex":
        lines = [line.replace("Flags: real", "Flags: complex") for line in lines]
    elif change == "density_twice":
        lines = [line.replace("voltage^2-density", "voltage") for line in lines]
    path = tmp_path / "garbled.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        measure.read_noise_contributions(path)


def test_noise_file_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        measure.read_noise_contributions(tmp_path / "absent.raw")


# PULSE

def burst_record():
    # Dense steps only where the output burst sits, as a simulator would take them.
    coarse = np.arange(0.0, 2e-9, 2e-12)
    fine = np.arange(2e-9, 4e-9, 0.2e-12)
    t = np.concatenate((coarse, fine))
    sigma = 0.15e-9
    carrier = 2 * np.pi * 4.5e9
    source = np.exp(-((t - 1e-9) ** 2) / (2 * sigma**2)) * np.cos(carrier * t)
    delayed = np.exp(-((t - 3e-9) ** 2) / (2 * sigma**2)) * np.cos(carrier * (t - 2e-9))
    return t, source, delayed


def test_energy_gain_through_and_double():
    t, source, delayed = burst_record()
    assert measure.energy_gain_db(t, source, 50.0, 0.5 * delayed, 50.0) == pytest.approx(0.0, abs=0.01)
    assert measure.energy_gain_db(t, source, 50.0, delayed, 50.0) == pytest.approx(6.0206, abs=0.01)


def test_energy_gain_resistances():
    t, source, delayed = burst_record()
    # 1 V across 2 ohm from a 50 ohm source: 10 log10(4 * 50 / 2 * 0.25) = 13.98 dB
    assert measure.energy_gain_db(t, source, 50.0, 0.5 * delayed, 2.0) == pytest.approx(13.979, abs=0.01)
    assert measure.energy_gain_db(t, source, 2.0, 0.5 * delayed, 50.0) == pytest.approx(-13.979, abs=0.01)


@pytest.mark.parametrize(
    "change",
    ["empty", "short_output", "nan", "backwards", "silent_output", "zero_resistance"],
)
def test_energy_gain_bad_input(change):
    t, source, delayed = burst_record()
    r_load = 50.0
    if change == "empty":
        t, source, delayed = [], [], []
    elif change == "short_output":
        delayed = delayed[:-1]
    elif change == "nan":
        delayed = delayed.copy()
        delayed[5] = np.nan
    elif change == "backwards":
        t = t[::-1]
    elif change == "silent_output":
        delayed = np.zeros_like(delayed)
    elif change == "zero_resistance":
        r_load = 0.0
    with pytest.raises(ValueError):
        measure.energy_gain_db(t, source, 50.0, delayed, r_load)


# SETTLING

def exponential_record(level=9.0, tau=1e-6, start=2e-6):
    t = np.concatenate((np.linspace(0, start, 50), start + tau * np.geomspace(1e-4, 25, 4000)))
    y = np.where(t > start, level * (1 - np.exp(-(t - start) / tau)), 0.0)
    return t, y


def test_settling_exponential():
    t, y = exponential_record()
    assert measure.settling_time(t, y, 2e-6, 9.0) == pytest.approx(1e-6 * math.log(20), rel=1e-3)
    assert measure.settling_time(t, y, 2e-6, 9.0, tolerance=0.01) == pytest.approx(1e-6 * math.log(100), rel=1e-3)


def test_settling_falling_exponential():
    t, y = exponential_record(level=-1.0e-3, tau=10e-6)
    assert measure.settling_time(t, y, 2e-6, -1.0e-3) == pytest.approx(10e-6 * math.log(20), rel=1e-3)


def test_settling_from_later_start():
    t, y = exponential_record()
    assert measure.settling_time(t, y, 3e-6, 9.0) == pytest.approx(1e-6 * (math.log(20) - 1), rel=1e-3)
    assert measure.settling_time(t, y, 10e-6, 9.0) == 0.0


def test_dead_reference_fails():
    t, y = exponential_record(level=0.01)
    with pytest.raises(ValueError, match="never started"):
        measure.settling_time(t, y, 2e-6, 9.0)


@pytest.mark.parametrize(
    "change",
    ["no_samples_after", "cut_short", "step_at_last_sample", "nan", "short", "zero_reference", "start_before_record", "bad_tolerance"],
)
def test_settling_bad_input(change):
    t, y = exponential_record()
    start, reference, tolerance = 2e-6, 9.0, 0.05
    if change == "no_samples_after":
        start = t[-1]
    elif change == "cut_short":
        keep = t < 2e-6 + 2.5e-6
        t, y = t[keep], y[keep]
    elif change == "step_at_last_sample":
        t, y, start = np.array([0.0, 1e-6, 2e-6, 3e-6]), np.array([0.0, 0.0, 0.0, 9.0]), 0.5e-6
    elif change == "nan":
        y = y.copy()
        y[100] = np.nan
    elif change == "short":
        y = y[:-1]
    elif change == "zero_reference":
        reference = 0.0
    elif change == "start_before_record":
        start = -1e-6
    elif change == "bad_tolerance":
        tolerance = 1.5
    with pytest.raises(ValueError):
        measure.settling_time(t, y, start, reference, tolerance)
