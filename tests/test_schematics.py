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
