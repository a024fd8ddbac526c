import re
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist"
CASES = Path(__file__).parent / "cases"

END = Decimal("0.34e-6")  # diffusion at either end of the finger row
INNER = Decimal("0.38e-6")  # diffusion between two gates
SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6}
JUNCTION = ("as", "ad", "ps", "pd")


def junction(width, fingers):
    finger = width / fingers
    if fingers % 2:
        source = [END] + [INNER] * ((fingers - 1) // 2)
        drain = list(source)
    else:
        source = [END, END] + [INNER] * (fingers // 2 - 1)
        drain = [INNER] * (fingers // 2)
    return {
        "as": sum(finger * length for length in source),
        "ad": sum(finger * length for length in drain),
        "ps": sum(2 * (finger + length) for length in source),
        "pd": sum(2 * (finger + length) for length in drain),
    }


def number(text):
    """Value of a SPICE number and half a unit of its last printed digit."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    mantissa = Decimal(match.group(1))
    exponent = SCALE.get(match.group(2), 0)
    return mantissa.scaleb(exponent), Decimal(5).scaleb(mantissa.as_tuple().exponent + exponent - 1)


def wrong_values(line):
    words = line.split()
    values = dict(word.split("=", 1) for word in words if "=" in word)
    missing = [key for key in ("w", "ng") + JUNCTION if key not in values]
    if missing:
        raise ValueError(f"{words[0]}: no {', '.join(missing)}")
    fingers = int(values["ng"])
    if fingers < 1:
        raise ValueError(f"{words[0]}: ng={fingers}")
    expected = junction(number(values["w"])[0], fingers)
    wrong = []
    for key in JUNCTION:
        value, half_unit = number(values[key])
        if abs(value - expected[key]) > half_unit:
            wrong.append(f"{words[0]} {key}={values[key]}, rule gives {expected[key]:.6g}")
    return wrong


def mos_lines(text):
    return [line for line in text.splitlines()
            if line[:1] in "xXmM" and re.search(r"\ssg13_lv_[np]mos\s", line)]


# RULE

def test_rule_known_answers():
    assert junction(Decimal("360e-6"), 18) == {
        "as": Decimal("74.4e-12"), "ad": Decimal("68.4e-12"), "ps": Decimal("407.44e-6"), "pd": Decimal("366.84e-6")}
    assert junction(Decimal("720e-6"), 36) == {
        "as": Decimal("142.8e-12"), "ad": Decimal("136.8e-12"), "ps": Decimal("774.28e-6"), "pd": Decimal("733.68e-6")}


def test_odd_fingers_share_the_ends():
    assert junction(Decimal("1e-6"), 1) == {
        "as": Decimal("0.34e-12"), "ad": Decimal("0.34e-12"), "ps": Decimal("2.68e-6"), "pd": Decimal("2.68e-6")}
    three = junction(Decimal("6e-6"), 3)
    assert three["as"] == three["ad"] == Decimal("1.44e-12")


# CASES

def test_case_lines():
    lines = mos_lines((CASES / "schematics_junctions.spice").read_text())
    assert len(lines) == 7
    failing = {line.split()[0] for line in lines if wrong_values(line)}
    assert failing == {"XMSWAPPED", "XMDOUBLE"}


def test_swapped_source_and_drain_named():
    line = [line for line in mos_lines((CASES / "schematics_junctions.spice").read_text())
            if line.startswith("XMSWAPPED ")][0]
    assert [problem.split()[1].split("=")[0] for problem in wrong_values(line)] == list(JUNCTION)


@pytest.mark.parametrize("garbled", [
    "XM1 D G S B sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u",
    "XM1 D G S B sg13_lv_pmos w=1x l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
    "XM1 D G S B sg13_lv_pmos w=1u l=0.13u ng=0 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
    "XM1 D G S B sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as={0.34p} ad=0.34p ps=2.68u pd=2.68u",
])
def test_garbled_line_fails(garbled):
    with pytest.raises(ValueError):
        wrong_values(garbled)


# NETLISTS

def test_netlists_follow_the_rule():
    for leaf in ("lna_dac", "lna_iref"):
        assert (NETLIST / f"{leaf}.spice").is_file(), f"{leaf} not netlisted, run make netlist"
    lines = [line for path in sorted(NETLIST.glob("*.spice")) for line in mos_lines(path.read_text())]
    assert lines
    wrong = [problem for line in lines for problem in wrong_values(line)]
    assert not wrong, "\n".join(wrong)


# REPLICA LEG
# The kit's rsil at the typical corner: the sheet over the drawn squares, 10 nm wider than drawn,
# and a contact resistance at each end that scales with 1/w.

RSIL_SHEET = 7.0  # ohm per square
RSIL_END = 4.5e-6  # ohm m, each end
RSIL_WIDENING = 0.01e-6
GEOMETRY = ("w", "l", "b", "m")


def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    devices = {}
    for line in match.group(0).splitlines()[1:-1]:
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ValueError(f"{name}: continued line '{line}'")
        words = line.split()
        key = words[0].lower()
        if key in devices:
            raise ValueError(f"{name}: {words[0]} twice")
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 3:
            raise ValueError(f"{name}: cannot read '{line}'")
        values = dict(word.split("=", 1) for word in words if "=" in word)
        devices[key] = {"name": words[0], "nodes": positional[:-1], "model": positional[-1].lower(),
                        "values": {name.lower(): text for name, text in values.items()}}
    return devices


def value(device, key):
    if key not in device["values"]:
        raise ValueError(f"{device['name']}: no {key}")
    return float(number(device["values"][key])[0])


def geometry(device):
    values = device["values"]
    return (device["model"],) + tuple(number(values[key])[0] if key in values else None for key in GEOMETRY)


def rsil_ohms(device):
    if device["model"] != "rsil":
        raise ValueError(f"{device['name']} is {device['model']}, not rsil")
    if value(device, "b") != 0:
        raise ValueError(f"{device['name']}: bends are not handled")
    width = value(device, "w")
    ohms = RSIL_SHEET * value(device, "l") / (width + RSIL_WIDENING) + 2 * RSIL_END / width
    return ohms / value(device, "m")


def emitter_resistance(devices, emitter, ground, cell):
    pieces = [device for device in devices.values()
              if device["model"] == "rsil" and sorted(device["nodes"][:2]) == sorted([emitter, ground])]
    if not pieces:
        raise ValueError(f"{cell}: no rsil from {emitter} to {ground}")
    return 1 / sum(1 / rsil_ohms(piece) for piece in pieces)


def unit(device):
    if device["model"] != "npn13g2" or device["values"].get("nx") != "1":
        raise ValueError(f"{device['name']} is not an npn13G2 unit with Nx = 1")
    return device


def replica_problems(gain_text, bias_text):
    """What keeps the replica leg from following the gain stage: N Rs in Rse and N times Rb to QR's base."""
    gain, bias = subckt(gain_text, "lna_gain"), subckt(bias_text, "lna_bias")
    units = [unit(device) for key, device in gain.items() if re.fullmatch(r"xq1_\d+", key)]
    if not units:
        raise ValueError("lna_gain has no Q1 unit")
    emitters = {device["nodes"][2] for device in units}
    if len(emitters) != 1:
        raise ValueError(f"the Q1 units have emitters {sorted(emitters)}")
    count = len(units)
    if "xqr" not in bias or "xrb" not in bias:
        raise ValueError("lna_bias has no QR or no Rb")
    collector, base, emitter, ground = unit(bias["xqr"])["nodes"][:4]

    problems = []
    rs = emitter_resistance(gain, emitters.pop(), units[0]["nodes"][3], "lna_gain")
    rse = emitter_resistance(bias, emitter, ground, "lna_bias")

    # The drawn Rse takes in the emitter straps, which the schematic lacks, so it sits a few percent
    # over N Rs. Half an Rs more or less moves the core by about half a code.
    if abs(rse / rs - count) >= 0.5:
        problems.append(f"Rse is {rse / rs:.2f} Rs, for {count} Q1 units")

    string = {key: device for key, device in bias.items() if re.fullmatch(r"xrb\d+", key)}
    if len(string) != count:
        problems.append(f"{len(string)} Rb in the replica's string, for {count} Q1 units")
    problems += [f"{device['name']} differs from Rb" for device in string.values()
                 if geometry(device) != geometry(bias["xrb"])]

    # Walk the string from X to QR's base, one resistor at each node.
    node, left = collector, dict(string)
    while left:
        steps = [key for key, device in left.items() if node in device["nodes"][:2]]
        if len(steps) != 1:
            break
        nodes = left.pop(steps[0])["nodes"][:2]
        node = nodes[1] if nodes[0] == node else nodes[0]
    if left or node != base:
        problems.append(f"the Rb string does not run from {collector} to QR's base {base} through every Rb")
    return problems


def leaf_netlists():
    for leaf in ("lna_gain", "lna_bias"):
        assert (NETLIST / f"{leaf}.spice").is_file(), f"{leaf} not netlisted, run make netlist"
    return (NETLIST / "lna_gain.spice").read_text(), (NETLIST / "lna_bias.spice").read_text()


def nine_units():
    text = (CASES / "replica_nine_units.spice").read_text()
    return text, text


def drop_last_rb(gain, bias):
    """The string one Rb short, with its ends joined."""
    last = max((key for key in subckt(bias, "lna_bias") if re.fullmatch(r"xrb\d+", key)), key=lambda key: int(key[3:]))
    line = next(line for line in bias.splitlines() if line.lower().startswith(last + " "))
    near, far = line.split()[1:3]
    bias = bias.replace(line + "\n", "")
    return gain, re.sub(rf"(?<=\s){re.escape(near)}(?=\s)", far, bias)


def cut_rb2(gain, bias):
    return gain, "\n".join(line for line in bias.splitlines() if not line.lower().startswith("xrb2 "))


def rse_resized(step):
    """Rse drawn for N + step units, its width scaled by N / (N + step)."""
    def edit(gain, bias):
        count = sum(1 for key in subckt(gain, "lna_gain") if re.fullmatch(r"xq1_\d+", key))
        line = next(line for line in bias.splitlines() if line.lower().startswith("xrse "))
        width = float(number(re.search(r"\bw=(\S+)", line).group(1))[0])
        return gain, bias.replace(line, re.sub(r"\bw=\S+", f"w={width * count / (count + step):.4g}", line))
    return edit


def q1_added(gain, bias):
    line = next(line for line in gain.splitlines() if line.lower().startswith("xq1_1 "))
    return gain.replace(line, line + "\n" + line.replace("XQ1_1 ", "XQ1_99 ", 1)), bias


def rb1_longer(gain, bias):
    line = next(line for line in bias.splitlines() if line.lower().startswith("xrb1 "))
    return gain, bias.replace(line, re.sub(r"\bl=(\S+)", lambda match: f"l={float(number(match.group(1))[0]) * 1.1:.4g}", line))


EDITS = {
    "drop_last_rb": (drop_last_rb, "Rb in the replica's string"),
    "cut_rb2": (cut_rb2, "does not run from"),
    "rse_for_one_more": (rse_resized(1), "Rse is"),
    "rse_for_one_fewer": (rse_resized(-1), "Rse is"),
    "q1_added": (q1_added, "Rb in the replica's string"),
    "rb1_longer": (rb1_longer, "XRb1 differs from Rb"),
}


def test_replica_follows_the_gain_stage():
    assert replica_problems(*leaf_netlists()) == []


def test_replica_of_nine_units():
    gain, bias = nine_units()
    assert len([key for key in subckt(gain, "lna_gain") if key.startswith("xq1_")]) == 9
    assert replica_problems(gain, bias) == []


@pytest.mark.parametrize("source", [leaf_netlists, nine_units], ids=["netlists", "nine_units"])
@pytest.mark.parametrize("edit, reason", EDITS.values(), ids=EDITS.keys())
def test_replica_edit_fails(source, edit, reason):
    gain, bias = source()
    edited = edit(gain, bias)
    assert edited != (gain, bias)
    problems = replica_problems(*edited)
    assert any(reason in problem for problem in problems), problems


def test_rsil_known_answers():
    rs = {"name": "XRs", "model": "rsil", "nodes": [], "values": {"w": "10.4e-6", "l": "0.5e-6", "m": "1", "b": "0"}}
    rse = {"name": "XRse", "model": "rsil", "nodes": [], "values": {"w": "1.26e-6", "l": "0.5e-6", "m": "1", "b": "0"}}
    assert rsil_ohms(rs) == pytest.approx(3.5 / 10.41 + 9 / 10.4)
    assert rsil_ohms(rse) == pytest.approx(3.5 / 1.27 + 9 / 1.26)
    assert rsil_ohms({**rs, "values": {**rs["values"], "m": "2"}}) == pytest.approx(rsil_ohms(rs) / 2)


@pytest.mark.parametrize("change", [
    ("XQ1_2 COLL BASE EMIT VSS npn13G2 Nx=1", "XQ1_2 COLL BASE EMIT VSS npn13G2 Nx=2"),
    ("XQ1_2 COLL BASE EMIT VSS npn13G2 Nx=1", "XQ1_2 COLL BASE EMIT2 VSS npn13G2 Nx=1"),
    ("XRs EMIT VSS VSS rsil w=10.4e-6 l=0.5e-6 m=1 b=0", "XRs EMIT VSS VSS rsil w=10.4e-6 l=0.5e-6 m=1 b=2"),
    ("XRs EMIT VSS VSS rsil w=10.4e-6 l=0.5e-6 m=1 b=0", "XRs EMIT VSS VSS rsil w=10.4x l=0.5e-6 m=1 b=0"),
    ("XRse QE VSS VSS rsil", "XRse QE VSS VSS rppd"),
    (".subckt lna_bias X BASE VSS", ".subckt lna_biasing X BASE VSS"),
])
def test_garbled_replica_case_fails(change):
    text = (CASES / "replica_nine_units.spice").read_text()
    assert change[0] in text
    text = text.replace(change[0], change[1])
    with pytest.raises(ValueError):
        replica_problems(text, text)
