import math
import shutil
import subprocess

import numpy as np
import pytest

from lna import measure, model_fit
from lna.model_fit import Band

BOLTZMANN = 1.380649e-23
CLOAD = 150e-15
TYPICAL = Band(a1=11.4, fhp=2.66e9, f0=25.4e9, q=0.355)


def fit_frequencies():
    freq = np.linspace(2.5e9, 9e9, 131)
    return freq[np.abs(freq - 4.5e9) >= 0.5e9]


# FIXTURE RESPONSE

def test_flat_amplifier_is_half_its_open_circuit_gain_and_inverts():
    flat = Band(a1=4.0, fhp=1e-3, f0=1e18, q=0.7)
    assert model_fit.fixture_s21([4.5e9], flat)[0] == pytest.approx(-2.0, abs=1e-6)
    assert model_fit.fixture_s21([4.5e9], flat, rin=150.0)[0] == pytest.approx(-3.0, abs=1e-6)


def test_detector_pole_at_twenty_five_ohms():
    flat = Band(a1=2.0, fhp=1e-3, f0=1e18, q=0.7)
    corner = 1 / (2 * math.pi * 25.0 * CLOAD)
    assert abs(model_fit.fixture_s21([corner], flat, cload=CLOAD)[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


# BAND FIT

def test_band_fit_returns_the_poles_it_was_given():
    freq = np.linspace(1e9, 20e9, 200)
    given = Band(a1=9.0, fhp=1.8e9, f0=14e9, q=0.9)
    band, rms = model_fit.fit_band(freq, model_fit.fixture_s21(freq, given, cload=CLOAD), cload=CLOAD)
    assert rms < 1e-6
    for name in ("a1", "fhp", "f0", "q"):
        assert getattr(band, name) == pytest.approx(getattr(given, name), rel=1e-3)


def test_band_fit_predicts_the_point_it_left_out():
    freq = fit_frequencies()
    band, _ = model_fit.fit_band(freq, model_fit.fixture_s21(freq, TYPICAL, cload=CLOAD), cload=CLOAD)
    predicted = model_fit.fixture_s21([4.5e9], band, cload=CLOAD)[0]
    expected = model_fit.fixture_s21([4.5e9], TYPICAL, cload=CLOAD)[0]
    assert measure.db20(predicted) == pytest.approx(measure.db20(expected), abs=1e-4)


def test_band_fit_sees_a_response_that_does_not_invert():
    freq = fit_frequencies()
    _, rms = model_fit.fit_band(freq, -model_fit.fixture_s21(freq, TYPICAL, cload=CLOAD), cload=CLOAD)
    _, clean = model_fit.fit_band(freq, model_fit.fixture_s21(freq, TYPICAL, cload=CLOAD), cload=CLOAD)
    assert clean < 1e-4 < rms


@pytest.mark.parametrize("s21", [[], [1.0, np.nan, 1.0, 1.0, 1.0], np.zeros(5), "12 dB"])
def test_band_fit_bad_input(s21):
    with pytest.raises(ValueError):
        model_fit.fit_band(np.linspace(3e9, 6e9, 5), s21)


def test_band_fit_lengths_must_agree():
    with pytest.raises(ValueError, match="frequencies"):
        model_fit.fit_band(np.linspace(3e9, 6e9, 6), np.ones(5))


# BAND LAW OVER CODES

def banded(current):
    u = (current - 9.65e-3) / 2.35e-3
    return Band(a1=11.4 * math.exp(0.05 * u - 0.01 * u ** 2), fhp=2.66e9 * math.exp(-0.02 * u),
                f0=25.4e9 * math.exp(0.01 * u), q=0.355 * math.exp(0.06 * u + 0.01 * u ** 2))


def test_band_law_predicts_a_current_it_was_not_fitted_at():
    freq = fit_frequencies()
    currents = np.linspace(7.3e-3, 12.0e-3, 12)
    records = [model_fit.fixture_s21(freq, banded(current), cload=CLOAD) for current in currents]
    law, worst = model_fit.fit_band_law(currents, freq, records, 2, cload=CLOAD)
    assert worst < 1e-4
    for current in (7.13e-3, 9.75e-3, 12.16e-3):
        predicted = model_fit.fixture_s21([4.5e9], law(current), cload=CLOAD)[0]
        expected = model_fit.fixture_s21([4.5e9], banded(current), cload=CLOAD)[0]
        assert measure.db20(predicted) == pytest.approx(measure.db20(expected), abs=1e-3)


def test_band_law_needs_a_record_for_each_current():
    freq = fit_frequencies()
    records = [model_fit.fixture_s21(freq, TYPICAL, cload=CLOAD)] * 3
    with pytest.raises(ValueError, match="records"):
        model_fit.fit_band_law([8e-3, 9e-3, 10e-3, 11e-3], freq, records, 2)
    with pytest.raises(ValueError, match="repeat"):
        model_fit.fit_band_law([9e-3, 9e-3, 9e-3, 9e-3], freq, records + records[:1], 2)


# LAWS

def test_law_returns_its_polynomial():
    codes = np.arange(1, 31)
    current = 7.1e-3 + 0.163e-3 * codes - 0.4e-6 * codes ** 2
    law = model_fit.fit_law(codes, current, 2)
    assert law(0) == pytest.approx(7.1e-3, rel=1e-9)
    assert law(31) == pytest.approx(7.1e-3 + 0.163e-3 * 31 - 0.4e-6 * 961, rel=1e-9)


@pytest.mark.parametrize("x, y", [([1, 2], [1.0, 2.0]), ([1, 2, 3], [1.0, np.nan, 3.0]), ([1, 2, 3], ["a", "b", "c"]),
                                  ([1, 2, 3], [1.0, 2.0])])
def test_law_bad_input(x, y):
    with pytest.raises(ValueError):
        model_fit.fit_law(x, y, 1)


# CUBIC TERM

def fundamental_gain(a1, a3, amplitude):
    return a1 - 0.75 * a3 * amplitude ** 2


def test_cubic_ratio_known_answer():
    a1, a3 = 9.0, 60.0
    ratio = model_fit.cubic_ratio(0.01, fundamental_gain(a1, a3, 0.01), 0.05, fundamental_gain(a1, a3, 0.05))
    assert ratio == pytest.approx(a3 / a1, rel=1e-9)


def test_cubic_ratio_wants_the_levels_in_order():
    a1, a3 = 9.0, 60.0
    with pytest.raises(ValueError, match="not above"):
        model_fit.cubic_ratio(0.05, fundamental_gain(a1, a3, 0.05), 0.01, fundamental_gain(a1, a3, 0.01))


def test_cubic_ratio_refuses_expansion():
    with pytest.raises(ValueError, match="no compression"):
        model_fit.cubic_ratio(0.01, 9.0, 0.05, 9.1)


@pytest.mark.parametrize("bad", [0.0, -1.0, np.nan, None])
def test_cubic_ratio_bad_gain(bad):
    with pytest.raises(ValueError):
        model_fit.cubic_ratio(0.01, 9.0, 0.05, bad)


def test_iip3_of_the_cubic():
    # sqrt(4/3 x 9/100) = 0.3464 V into 50 ohm is 1.2 mW
    assert model_fit.iip3_dbm(9.0, 100.0) == pytest.approx(10 * math.log10(1.2), abs=1e-9)
    assert model_fit.iip3_dbm(9.0, 200.0) == pytest.approx(10 * math.log10(0.6), abs=1e-9)


def test_dbm_amplitude():
    assert model_fit.dbm_amplitude(10.0) == pytest.approx(1.0, rel=1e-12)
    assert model_fit.dbm_amplitude(-20.0) == pytest.approx(0.0316228, rel=1e-5)


# TONES

def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def test_tone_amplitude_and_phase():
    t = uneven_time(4e-9, 8000)
    y = 0.3 * np.cos(2 * np.pi * 4.5e9 * t - 0.7) + 0.1 * np.cos(2 * np.pi * 9e9 * t) + 0.05
    found = model_fit.tone(t, y, 4.5e9, 1e-9, 3e-9)
    assert abs(found) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(found) == pytest.approx(-0.7, abs=1e-3)


def test_tone_needs_whole_periods():
    t = np.linspace(0, 4e-9, 4001)
    with pytest.raises(ValueError, match="whole"):
        model_fit.tone(t, np.cos(2 * np.pi * 4.5e9 * t), 4.5e9, 1e-9, 3.1e-9)
    with pytest.raises(ValueError, match="outside"):
        model_fit.tone(t, np.cos(2 * np.pi * 4.5e9 * t), 4.5e9, 1e-9, 5e-9)


def test_tone_garbled_record():
    t = np.linspace(0, 4e-9, 4001)
    y = np.cos(2 * np.pi * 4.5e9 * t)
    with pytest.raises(ValueError, match="increasing"):
        model_fit.tone(t[::-1], y, 4.5e9, 1e-9, 3e-9)
    y[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        model_fit.tone(t, y, 4.5e9, 1e-9, 3e-9)


def two_tone_record(a1, a3, amplitude):
    t = np.linspace(0, 22e-9, 88001)
    x = amplitude * (np.cos(2 * np.pi * 4.45e9 * t) + np.cos(2 * np.pi * 4.55e9 * t))
    return t, a1 * x - a3 * x ** 3


def test_two_tone_iip3_of_a_cubic():
    a1, a3 = 9.0, 100.0
    amplitude = model_fit.dbm_amplitude(-30.0)
    t, y = two_tone_record(a1, a3, amplitude)
    iip3, sides = model_fit.two_tone_iip3(t, y, 4.45e9, 4.55e9, -30.0, 2e-9, 22e-9)
    assert iip3 == pytest.approx(model_fit.iip3_dbm(a1, a3), abs=0.03)
    assert sides["low"] == pytest.approx(sides["high"], abs=1e-6)


@pytest.mark.parametrize("stronger", [4.35e9, 4.65e9])
def test_two_tone_takes_the_worse_side(stronger):
    t, y = two_tone_record(9.0, 100.0, model_fit.dbm_amplitude(-30.0))
    y = y - 1e-4 * np.cos(2 * np.pi * stronger * t)  # in phase with the cubic product
    iip3, sides = model_fit.two_tone_iip3(t, y, 4.45e9, 4.55e9, -30.0, 2e-9, 22e-9)
    worse = "low" if stronger < 4.5e9 else "high"
    assert iip3 == sides[worse] < sides["high" if worse == "low" else "low"] - 1.0


def test_two_tone_without_products_fails():
    t = np.linspace(0, 22e-9, 88001)
    y = np.cos(2 * np.pi * 4.45e9 * t) + np.cos(2 * np.pi * 4.55e9 * t)
    y[0] = 0.0
    with pytest.raises(ValueError):
        model_fit.two_tone_iip3(t, y * 0, 4.45e9, 4.55e9, -30.0, 2e-9, 22e-9)
    with pytest.raises(ValueError, match="order"):
        model_fit.two_tone_iip3(t, y, 4.55e9, 4.45e9, -30.0, 2e-9, 22e-9)


# INPUT NOISE

def test_input_noise_of_a_3_db_amplifier():
    # F = 2 from a matched 50 ohm source: the port sees kT0 R from the source, and as much again
    assert model_fit.input_noise([2.0, 2.0]) ** 2 == pytest.approx(BOLTZMANN * 290 * 50, rel=1e-12)
    assert model_fit.input_noise([1.5, 2.5]) == pytest.approx(model_fit.input_noise([2.0]), rel=1e-12)


@pytest.mark.parametrize("bad", [[0.9], [], [np.inf], "2"])
def test_input_noise_bad_input(bad):
    with pytest.raises(ValueError):
        model_fit.input_noise(bad)


# MODEL CARDS

CARD = {"rin": 50.0, "rout": 50.0, "a1": 11.4, "a3": 90.0, "fhp": 2.66e9, "f0": 25.4e9, "q": 0.355, "vnoise": 5e-10}


def test_card_line():
    assert model_fit.card("lna_code16", CARD) == (".model lna_code16 lna rin=50 rout=50 a1=11.4 a3=90 fhp=2.66e+09 "
                                                  "f0=2.54e+10 q=0.355 vnoise=5e-10")


@pytest.mark.parametrize("change", [{"a1": -1.0}, {"q": 0.0}, {"f0": math.nan}, {"a3": "90"}])
def test_card_bad_value(change):
    with pytest.raises(ValueError):
        model_fit.card("lna_code16", {**CARD, **change})


def test_card_missing_value():
    with pytest.raises(ValueError, match="lacks vnoise"):
        model_fit.card("lna_code16", {key: value for key, value in CARD.items() if key != "vnoise"})


# THE VERILOG-A MODEL
# Compiled and run as the model bench runs it, the model must give the equations that the fit assumes.

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    from lna.model_bench import VA

    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("lna_va")
    subprocess.run(["openvaf", str(VA), "-o", str(folder / "lna.osdi")], check=True, capture_output=True, timeout=120)
    (folder / "lna_cards.spice").write_text(model_fit.card("lna_test", CARD) + "\n")
    return folder


def run_model(folder, name, circuit, control):
    deck = "\n".join([f"* {name}", ".include lna_cards.spice", *circuit, ".control", "pre_osdi lna.osdi",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=9", *control, ".endc", ".end"])
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()


def test_model_s21_is_the_fitted_response(compiled):
    circuit = ["Nlna rfin rfout 0 lna_test", "Cdet rfout 0 150f", "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
               "V2 rfout 0 dc 0 ac 0 portnum 2 z0 50"]
    run_model(compiled, "sparam", circuit, ["sp lin 14 2.5g 9g 0", "wrdata sparam.dat S_1_1 S_2_1"])
    data = measure.read_wrdata(compiled / "sparam.dat", ["S_1_1", "S_2_1"])
    freq = np.real(data["frequency"])
    band = Band(CARD["a1"], CARD["fhp"], CARD["f0"], CARD["q"])
    assert data["S_2_1"] == pytest.approx(model_fit.fixture_s21(freq, band, cload=CLOAD), rel=1e-6)
    assert np.abs(data["S_1_1"]) == pytest.approx(np.zeros(freq.size), abs=1e-9)


def test_model_intercept_and_noise(compiled):
    amplitude = 2 * model_fit.dbm_amplitude(-30.0)
    circuit = [f"Vtone1 src mid dc 0 ac 1 sin(0 {amplitude:.9g} 4.45g)", f"Vtone2 mid 0 dc 0 sin(0 {amplitude:.9g} 4.55g)",
               "Rsrc src rfin 50", "Nlna rfin rfout 0 lna_test", "Rload rfout 0 50", ".temp 16.85"]
    control = ["tran 1p 22n 0 1p", "wrdata tone.dat v(rfout)", "noise v(rfout) Vtone1 lin 3 4g 5g 1", "setplot noise1",
               "set filetype=ascii", "write noise.raw"]
    run_model(compiled, "two_tone", circuit, control)

    data = measure.read_wrdata(compiled / "tone.dat", ["v(rfout)"])
    iip3, _ = model_fit.two_tone_iip3(data["time"], data["v(rfout)"], 4.45e9, 4.55e9, -30.0, 2e-9, 22e-9)
    assert iip3 == pytest.approx(model_fit.iip3_dbm(CARD["a1"], CARD["a3"]), abs=0.05)

    _, devices, total = measure.read_noise_contributions(compiled / "noise.raw")
    nf = measure.noise_figure_db(total, devices["rsrc"], devices["rload"], 290.0)
    factor = 1 + CARD["vnoise"] ** 2 / (BOLTZMANN * 290 * 50)
    assert nf == pytest.approx(np.full(3, 10 * math.log10(factor)), abs=1e-3)


# BENCH PIECES

def test_detector_load_read_from_the_fixture():
    from lna.model_bench import detector_farads

    assert detector_farads() == pytest.approx(150e-15, rel=1e-12)


def test_stand_in_codes():
    from lna.model_bench import stand_in
    from lna.testbench import BenchError

    assert stand_in(14, [0, 16, 31, 11]) == 14
    assert stand_in(14, [0, 16, 31, 14]) == 15
    assert stand_in(31, [31, 30]) == 29
    with pytest.raises(BenchError):
        stand_in(2, [0, 1, 2, 3, 4])
