import re
import sys
from pathlib import Path

Q1_EMITTER = "xgain_emit"
QR_EMITTER = "xbias_qe"
GROUND = "VSS"
METAL_TC1 = 3.53e-3  # aluminium, as the kit's Rparasitic


class StrapError(RuntimeError):
    pass


def read_straps(path):
    straps = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            straps[words[0]] = [float(word) for word in words[1:]]
        except ValueError as error:
            raise StrapError(f"{path}: cannot read '{line}'") from error
    needed = ("q1_strap", "rs_drop", "rs_return", "qr_strap", "rse_return")
    missing = [key for key in needed if key not in straps]
    if missing:
        raise StrapError(f"{path} lacks {', '.join(missing)}")
    if len(straps["rs_drop"]) != len(straps["rs_return"]) or not straps["qr_strap"] or len(straps["rse_return"]) != 1:
        raise StrapError(f"{path}: the drops, returns and replica entries do not pair up")
    if "rs_piece_w" in straps and len(straps["rs_piece_w"]) != len(straps["rs_drop"]):
        raise StrapError(f"{path}: the Rs piece widths do not pair up with the drops")
    return straps


def resistor(name, a, b, ohms):
    if not ohms > 0:
        raise StrapError(f"{name} has {ohms} ohm")
    return f"R{name} {a} {b} {ohms:.6g} tc1={METAL_TC1:g}"


# An odd number of units gives Rs pieces of different widths and returns, so each piece that the
# extraction lists is paired with the table's entry of its own width.
def pair_pieces(lines, rs, straps):
    widths = []
    for n in rs:
        values = dict(word.split("=", 1) for word in lines[n].split() if "=" in word)
        if "w" not in values:
            raise StrapError(f"{lines[n].split()[0]} has no w")
        widths.append(number(values["w"]) * 1e6)
    if "rs_piece_w" not in straps:
        if len(set(round(w, 3) for w in widths)) > 1:
            raise StrapError("the Rs pieces differ in width, and the straps give no widths to pair them by")
        return list(range(len(rs)))
    order, free = [], list(range(len(straps["rs_piece_w"])))
    for w in widths:
        match = next((k for k in free if abs(straps["rs_piece_w"][k] - w) <= 0.005 * w), None)
        if match is None:
            raise StrapError(f"no Rs piece of {w:g} um in the straps")
        free.remove(match)
        order.append(match)
    return order


def strap(text, straps):
    lines = text.splitlines()
    header = re.match(r"\* (lna_core\w*), extracted by Magic", lines[0]) if lines else None
    if not header:
        raise StrapError("the input is not signoff's extraction of lna_core")
    ends = next((n for n, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise StrapError("the extraction has no .ends")

    q1, rs, qr, rse, added = [], [], [], [], []
    for n, line in enumerate(lines[:ends]):
        words = line.split()
        if len(words) < 5 or not words[0].upper().startswith("X"):
            continue
        model = [word for word in words if "=" not in word][-1].lower()
        if model.startswith("npn13g2") and words[3] == Q1_EMITTER:
            q1.append(n)
        elif model.startswith("npn13g2") and words[3] == QR_EMITTER:
            qr.append(n)
        elif model == "rsil" and words[1] == Q1_EMITTER and words[2] == GROUND:
            rs.append(n)
        elif model == "rsil" and words[1] == QR_EMITTER and words[2] == GROUND:
            rse.append(n)

    counts = {"Q1 units": (q1, len(straps["q1_strap"])), "Rs pieces": (rs, len(straps["rs_drop"])),
              "replicas": (qr, len(straps["qr_strap"])), "Rse": (rse, 1)}
    wrong = [f"{what}: {len(found)} in the extraction, {want} in the straps" for what, (found, want) in counts.items() if len(found) != want]
    if wrong:
        raise StrapError("; ".join(wrong))

    # Q1 units are alike but for their straps, so each takes the next one; the schematic's names keep probes working.
    for unit, (n, ohms) in enumerate(zip(q1, straps["q1_strap"]), start=1):
        words = lines[n].split()
        node = f"{Q1_EMITTER}_strap{unit}"
        words[0], words[3] = f"Xgain_XQ1_{unit}", node
        lines[n] = " ".join(words)
        added.append(resistor(f"strap_q1_{unit}", node, Q1_EMITTER, ohms))
    for piece, (n, entry) in enumerate(zip(rs, pair_pieces(lines, rs, straps)), start=1):
        drop, back = straps["rs_drop"][entry], straps["rs_return"][entry]
        words = lines[n].split()
        top, bottom = f"{Q1_EMITTER}_drop{piece}", f"xgain_rs_return{piece}"
        words[1], words[2] = top, bottom
        lines[n] = " ".join(words)
        added += [resistor(f"drop_rs_{piece}", Q1_EMITTER, top, drop), resistor(f"return_rs_{piece}", bottom, GROUND, back)]
    for unit, (n, ohms) in enumerate(zip(qr, straps["qr_strap"]), start=1):
        words = lines[n].split()
        words[3] = f"{QR_EMITTER}_strap{unit}"
        if len(qr) > 1:
            words[0] = f"Xbias_XQR_{unit}"
        lines[n] = " ".join(words)
        added.append(resistor(f"strap_qr_{unit}", words[3], QR_EMITTER, ohms))
    words = lines[rse[0]].split()
    words[2] = "xbias_rse_return"
    lines[rse[0]] = " ".join(words)
    added.append(resistor("return_rse", words[2], GROUND, straps["rse_return"][0]))

    body, merged = merge_fingers(lines[1:ends])
    head = [f"* {header.group(1)}, extracted by Magic, with the emitter straps and ground returns of layout/lna_core.tcl,",
            "* and the parallel MOS fingers joined"]
    return "\n".join(head + body + ["* MOS, PARALLEL FINGERS JOINED"] + merged
                     + ["* EMITTER STRAPS AND GROUND RETURNS"] + added + lines[ends:]) + "\n"


# PARALLEL FINGERS
# Magic gives every finger of the DAC array its own device, some 2300 in all, which makes each
# transient minutes long. Fingers on the same four nets with the same length are one device of
# the schematic's form (total w, ng fingers, summed junctions). A dummy MOS or HBT with every
# terminal on one net carries no current and goes, since its floating inner nodes leave the
# operating point a singular matrix. Capacitances are untouched.

MOS = re.compile(r"^(sg13_(?:lv|hv)_[np]mos)$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([munpf]?)", text)
    if not match:
        raise StrapError(f"cannot read the value '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def merge_fingers(lines):
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        names = [word for word in words[1:] if "=" not in word]
        if words and words[0].upper().startswith("X") and len(names) == 5 and len(set(names[:4])) == 1:
            continue
        if not words or not words[0].upper().startswith("X") or len(names) != 5 or not MOS.match(names[4]):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = names
        values = dict(word.split("=", 1) for word in words if "=" in word)
        missing = [key for key in ("w", "l") + AREAS if key not in values]
        if missing:
            raise StrapError(f"{words[0]} lacks {', '.join(missing)}")
        finger = {key: number(values[key]) for key in ("w", "l") + AREAS}
        fingers = number(values.get("ng", "1"))
        extra = " ".join(f"{name}={value}" for name, value in sorted(values.items())
                         if name not in ("w", "l", "ng") + AREAS)
        if drain > source:
            drain, source = source, drain
            finger["ad"], finger["as"], finger["pd"], finger["ps"] = finger["as"], finger["ad"], finger["ps"], finger["pd"]
        key = (model.lower(), drain, gate, source, bulk, round(finger["l"] * 1e9), extra)
        if key not in groups:
            groups[key] = {"name": words[0], "ng": 0, "w": 0.0, **{area: 0.0 for area in AREAS}}
            order.append(key)
        group = groups[key]
        group["ng"] += fingers
        for name in ("w",) + AREAS:
            group[name] += finger[name]
        group["l"] = finger["l"]

    merged = []
    for key in order:
        model, drain, gate, source, bulk, _, extra = key
        group = groups[key]
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u "
                      f"l={group['l'] * 1e6:.6g}u ng={group['ng']:g} ad={group['ad'] * 1e12:.6g}p "
                      f"as={group['as'] * 1e12:.6g}p pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {extra}".rstrip())
    return kept, merged


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: straps.py EXTRACTED.spice STRAPS OUT.spice")
    source, straps, target = argv
    try:
        text = strap(Path(source).read_text(), read_straps(straps))
    except (OSError, StrapError) as error:
        sys.exit(f"straps.py: {error}")
    Path(target).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
