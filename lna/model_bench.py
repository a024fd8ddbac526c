import argparse
import math
import re
import subprocess
import sys

import numpy as np

from lna import measure, model_fit
from lna.testbench import (CORE, DETECTOR, ROOT, WRDATA_SETUP, BenchError, core_sum, core_units, corner,
                           fixture, fixture_lines, fixture_sections, idle, preamble, run, settle_control,
                           standalone_corner, tester_trim, values)

CENTRE = 4.5e9
COMPARED = (0, 16, 31)  # with the trimmed code
CODES = range(32)
# The laws in code and current are smooth, so nine transistor runs spread over the range fit them;
# the compared codes and the trimmed one run besides, for the comparison alone.
FIT_CODES = (1, 4, 7, 10, 13, 19, 22, 25, 28)

# Band fit from 2.5 to 9 GHz in 50 MHz steps, with 4.0 to 5.0 GHz left out
SWEEP = "sp lin 131 2.5g 9g 0"
EXCLUDED = 0.5e9
CURRENT_DEGREE = 2
SHAPE_DEGREE = 2

# Large signal at three codes spread over the range; a neighbour stands in for a compared code.
LARGE_SIGNAL = (3, 14, 27)
LEVELS_DBM = (-30.0, -15.0)  # available power of the single tone
TONE_START, TONE_STOP = 1e-9, 3e-9  # nine periods after the tone has settled
NOISE_BAND = (3.1e9, 6.0e9)

# Two tones with products at 4.35 and 4.65 GHz, whole periods of 50 MHz after 2 ns
TWO_TONE = (4.45e9, 4.55e9)
TWO_TONE_DBM = -30.0  # each tone, model
RECORD_DBM = -20.0  # each tone, transistors and model in the recorded comparison
TWO_TONE_WINDOW = (2e-9, 22e-9)

SOURCE_OHMS = 50.0
VA = ROOT / "model" / "lna.va"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# FIXTURE PIECES
# The model runs in the transistors' own fixture and detector load. It is fitted to transistor runs
# through the ground model, so it stands for the IP with its ground, and its decks set that to zero.

def detector_farads():
    lines = [line for line in fixture_sections()["board"].splitlines() if line.split()[:1] == ["Cdet"]]
    if len(lines) != 1:
        raise BenchError("the fixture's board holds no single Cdet")
    (line,) = lines
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([fpnum]?)", line.split()[3], re.IGNORECASE)
    if not match:
        raise BenchError(f"cannot read the detector capacitance in {line!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


# The transistor decks start their tones at zero and alter them after settling, since the 20 us
# settling transient would otherwise follow every cycle of a 4.5 GHz tone.
def tone_source():
    return [f"Vs src 0 dc 0 ac 1 sin(0 0 {CENTRE:g})"]


def two_tone_source(amplitude=0.0):
    return [f"Vtone1 src mid dc 0 ac 1 sin(0 {amplitude:.9g} {TWO_TONE[0]:g})",
            f"Vtone2 mid 0 dc 0 sin(0 {amplitude:.9g} {TWO_TONE[1]:g})"]


def from_settled(env):
    """Control lines that start a transient from the settled bias."""
    # The supply holds its settled value from the start, or each run would ramp it from 0 V again.
    return ["delete all", f"alter @vsup[pwl] = [ 0 {env['vdd']:g} 1 {env['vdd']:g} ]",
            f"save v(rfout) v(vss) {' '.join(core_units(env))}"]


def check_start(log, names, core, code):
    """A transient solves its own operating point, which must be the settled one."""
    for name, value in values(log, names).items():
        if abs(value - core) > 0.01 * core:
            raise BenchError(f"code {code}: {name} {value * 1e3:.4f} mA against the settled {core * 1e3:.4f} mA")


def start_current(env, label):
    return [core_sum(env), f"let core_start_{label} = {CORE}[0]", f"print core_start_{label}"]


# TRANSISTOR RUNS

def small_signal(env, code):
    deck = "\n".join([
        f"* S-parameters at code {code}",
        preamble(env),
        fixture(code),
        ".control",
        settle_control(env),
        "delete all",
        *WRDATA_SETUP,
        SWEEP,
        f"wrdata sparam_{code}.dat S_2_1",
        ".endc",
        ".end",
    ])
    currents = idle(run(deck, env["dir"], f"code_{code}"))
    data = measure.read_wrdata(env["dir"] / f"sparam_{code}.dat", ["S_2_1"])
    return currents["core"], np.real(data["frequency"]), data["S_2_1"]


def large_signal(env, code):
    """Settled bias, .noise, then a 4.5 GHz tone at two levels, each transient from that bias."""
    amplitudes = [2 * model_fit.dbm_amplitude(level, SOURCE_OHMS) for level in LEVELS_DBM]
    tones = []
    for label, amplitude in zip(("low", "high"), amplitudes):
        tones += [f"alter @vs[sin] = [ 0 {amplitude:.9g} {CENTRE:g} ]", f"tran 2p {TONE_STOP:g}",
                  *start_current(env, label), DETECTOR, f"wrdata tone_{code}_{label}.dat detector"]
    deck = "\n".join([
        f"* noise and large signal at code {code}",
        preamble(env),
        fixture(code, "driven"),
        *tone_source(),
        ".control",
        settle_control(env),
        "delete all",
        *WRDATA_SETUP,
        f"noise v(rfout,vss) Vs lin 30 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        f"write noise_{code}.raw",
        *from_settled(env),
        *tones,
        ".endc",
        ".end",
    ])
    log = run(deck, env["dir"], f"large_{code}")
    core = idle(log)["core"]
    check_start(log, ["core_start_low", "core_start_high"], core, code)

    gains = []
    for label, amplitude in zip(("low", "high"), amplitudes):
        data = measure.read_wrdata(env["dir"] / f"tone_{code}_{label}.dat", ["detector"])
        output = model_fit.tone(data["time"], data["detector"], CENTRE, TONE_START, TONE_STOP)
        gains.append(abs(output) / (amplitude / 2))
    ratio = model_fit.cubic_ratio(amplitudes[0] / 2, gains[0], amplitudes[1] / 2, gains[1])

    freq, devices, total = measure.read_noise_contributions(env["dir"] / f"noise_{code}.raw")
    for name in ("rsource", "rload"):
        if name not in devices:
            raise BenchError(f"code {code}: no noise contribution of {name}")
    nf = measure.noise_figure_db(total, devices["rsource"], devices["rload"], env["temp"] + 273.15)
    return core, ratio, model_fit.input_noise(10 ** (nf / 10), source_ohms=SOURCE_OHMS)


def transistor_two_tone(env, code, level_dbm):
    amplitude = 2 * model_fit.dbm_amplitude(level_dbm, SOURCE_OHMS)
    deck = "\n".join([
        f"* two tones at code {code}",
        preamble(env),
        fixture(code, "driven"),
        *two_tone_source(),
        ".control",
        settle_control(env),
        *WRDATA_SETUP,
        *from_settled(env),
        f"alter @vtone1[sin] = [ 0 {amplitude:.9g} {TWO_TONE[0]:g} ]",
        f"alter @vtone2[sin] = [ 0 {amplitude:.9g} {TWO_TONE[1]:g} ]",
        f"tran 1p {TWO_TONE_WINDOW[1]:g} 0 1p",
        *start_current(env, "two_tone"),
        DETECTOR,
        "wrdata two_tone.dat detector",
        ".endc",
        ".end",
    ])
    log = run(deck, env["dir"], "two_tone")
    check_start(log, ["core_start_two_tone"], idle(log)["core"], code)
    data = measure.read_wrdata(env["dir"] / "two_tone.dat", ["detector"])
    iip3, _ = model_fit.two_tone_iip3(data["time"], data["detector"], *TWO_TONE, level_dbm, *TWO_TONE_WINDOW)
    return iip3


def stand_in(code, excluded):
    for offset in (0, 1, -1, 2, -2):
        if 0 <= code + offset <= 31 and code + offset not in excluded:
            return code + offset
    raise BenchError(f"no free code near {code}")


# MODEL RUNS

def compile_model(env):
    target = env["dir"] / "lna.osdi"
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(VA), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError("openvaf is not installed") from error
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {VA}: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def model_deck(env, title, circuit, control):
    return "\n".join([f"* {title}", ".include lna_cards.spice", f".temp {env['temp']:g}", f".param vdd={env['vdd']:g}",
                      *circuit, ".param lgnd=0", ".control",
                      "pre_osdi lna.osdi", *WRDATA_SETUP, *control,
                      ".endc", ".end"])


def model_s21(env, code):
    circuit = [fixture_lines("ports"), f"Nlna rfin rfout vss lna_code{code}"]
    run(model_deck(env, f"model S-parameters at code {code}", circuit,
                   [SWEEP, f"wrdata model_sparam_{code}.dat S_2_1"]), env["dir"], f"model_code_{code}")
    data = measure.read_wrdata(env["dir"] / f"model_sparam_{code}.dat", ["S_2_1"])
    return measure.at(np.real(data["frequency"]), measure.db20(data["S_2_1"]), CENTRE)


def model_two_tone(env, code, level_dbm):
    amplitude = 2 * model_fit.dbm_amplitude(level_dbm, SOURCE_OHMS)
    circuit = [fixture_lines("driven"), *two_tone_source(amplitude), f"Nlna rfin rfout vss lna_code{code}"]
    control = [f"tran 1p {TWO_TONE_WINDOW[1]:g} 0 1p", DETECTOR, "wrdata model_two_tone.dat detector",
               f"noise v(rfout,vss) Vtone1 lin 3 {CENTRE - 0.5e9:g} {CENTRE + 0.5e9:g} 1", "setplot noise1",
               "set filetype=ascii", "write model_noise.raw"]
    run(model_deck(env, f"model two-tone and noise at code {code}", circuit, control), env["dir"], "model_two_tone")

    data = measure.read_wrdata(env["dir"] / "model_two_tone.dat", ["detector"])
    iip3, _ = model_fit.two_tone_iip3(data["time"], data["detector"], *TWO_TONE, level_dbm, *TWO_TONE_WINDOW)
    freq, devices, total = measure.read_noise_contributions(env["dir"] / "model_noise.raw")
    nf = measure.noise_figure_db(total, devices["rsource"], devices["rload"], env["temp"] + 273.15)
    return iip3, measure.at(freq, nf, CENTRE)


# FIT

def build(env):
    """Tester trim, transistor runs and fits at the corner; writes one model card a code."""
    reading_ma, result = tester_trim(env, env["dir"])
    trimmed = result.code
    compared = list(dict.fromkeys(COMPARED + (trimmed,)))
    fitting = [code for code in FIT_CODES if code not in compared]

    core, s21_centre, records = {}, {}, {}
    for code in sorted(set(fitting + compared)):
        core[code], freq, records[code] = small_signal(env, code)
        s21_centre[code] = measure.at(freq, measure.db20(records[code]), CENTRE)

    # The compared codes take their core current from a law over the other codes, not from their
    # own runs, so that a code that does not give the current its neighbours promise is a miss.
    current_law = model_fit.fit_law(fitting, [core[code] for code in fitting], CURRENT_DEGREE)
    kept = np.abs(freq - CENTRE) >= EXCLUDED
    band_law, fit_rms = model_fit.fit_band_law([core[code] for code in fitting], freq[kept],
                                               [records[code][kept] for code in fitting], SHAPE_DEGREE,
                                               cload=detector_farads())

    large = {}
    for wanted in LARGE_SIGNAL:
        code = stand_in(wanted, compared + list(large))
        large[code] = large_signal(env, code)
    large_currents = [large[code][0] for code in large]
    cubic_law = model_fit.fit_law(large_currents, [large[code][1] for code in large], 1)
    noise_law = model_fit.fit_law(large_currents, [large[code][2] ** 2 for code in large], 1)

    # CARDS, ONE A CODE
    cards = {}
    for code in CODES:
        current = float(current_law(code))
        band = band_law(current)
        ratio, noise = float(cubic_law(current)), float(noise_law(current))
        if ratio <= 0 or noise <= 0:
            raise BenchError(f"code {code}: the cubic or noise law falls to zero at {current * 1e3:.3f} mA")
        cards[code] = {"rin": SOURCE_OHMS, "rout": SOURCE_OHMS, "a1": band.a1, "a3": band.a1 * ratio,
                       "fhp": band.fhp, "f0": band.f0, "q": band.q,
                       "vnoise": math.sqrt(noise), "core": current}
    lines = [f"* generated by python3 -m lna.model_bench at corner {env['name']}, one card a trim code"]
    lines += [model_fit.card(f"lna_code{code}", cards[code]) for code in CODES]
    (env["dir"] / "lna_cards.spice").write_text("\n".join(lines) + "\n")
    compile_model(env)
    return {"reading_ma": reading_ma, "trimmed": trimmed, "compared": compared, "core": core,
            "s21_centre": s21_centre, "fit_rms": fit_rms, "cards": cards}


# BENCH

def bench():
    env = corner()
    model = build(env)
    trimmed, cards = model["trimmed"], model["cards"]
    print(f"tester_idd_ma = {model['reading_ma']:.4f}")
    print(f"trim_code = {trimmed}")

    errors = {}
    for code in model["compared"]:
        transistor_db = model["s21_centre"][code]
        model_db = model_s21(env, code)
        errors[code] = abs(model_db - transistor_db)
        print(f"s21_transistor_code{code}_db = {transistor_db:.4f}")
        print(f"s21_model_code{code}_db = {model_db:.4f}")
        print(f"s21_error_code{code}_db = {errors[code]:.4f}")
        print(f"core_law_error_code{code}_pct = {(cards[code]['core'] / model['core'][code] - 1) * 100:.3f}")
    worst_code, worst = measure.worst(errors, "max")
    print(f"s21_error_db = {worst:.4f}")
    print(f"s21_error_worst_code = {worst_code}")
    print(f"band_fit_rms_db = {model['fit_rms']:.4f}")

    iip3, nf = model_two_tone(env, trimmed, TWO_TONE_DBM)
    card = cards[trimmed]
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"iip3_card_dbm = {model_fit.iip3_dbm(card['a1'], card['a3']):.3f}")
    print(f"nf_model_db = {nf:.3f}")

    # TRIMMED CARD
    print(f"card_a1 = {card['a1']:.5f}")
    print(f"card_a3 = {card['a3']:.4f}")
    print(f"card_fhp_ghz = {card['fhp'] / 1e9:.4f}")
    print(f"card_f0_ghz = {card['f0'] / 1e9:.4f}")
    print(f"card_q = {card['q']:.4f}")
    print(f"card_vnoise_nv = {card['vnoise'] * 1e9:.4f}")
    print(f"card_core_ma = {card['core'] * 1e3:.4f}")


def record(corner_name):
    """Two tones on the extracted core against the model built at the same corner, outside sign-off."""
    folder = ROOT / "build" / "model"
    env = standalone_corner(folder / f"iip3_{corner_name}", corner_name)
    model = build(env)
    trimmed = model["trimmed"]
    transistor = transistor_two_tone(env, trimmed, RECORD_DBM)
    modelled, _ = model_two_tone(env, trimmed, RECORD_DBM)
    text = "\n".join([
        f"Two tones at {TWO_TONE[0] / 1e9:g} and {TWO_TONE[1] / 1e9:g} GHz, {RECORD_DBM:g} dBm each, "
        f"corner {corner_name}, {env['view']} core, trimmed code {trimmed} (python3 -m lna.model_bench --record {corner_name})",
        "",
        "| Corner | Code | IIP3, transistors (dBm) | IIP3, model (dBm) | Model less transistors (dB) |",
        "|---|---:|---:|---:|---:|",
        f"| {corner_name} | {trimmed} | {transistor:.2f} | {modelled:.2f} | {modelled - transistor:+.2f} |",
    ])
    (folder / f"iip3_{corner_name}.md").write_text(text + "\n")
    print(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.model_bench")
    parser.add_argument("--record", metavar="CORNER", help="two-tone comparison outside sign-off")
    arguments = parser.parse_args(argv)
    if arguments.record:
        record(arguments.record)
    else:
        bench()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
