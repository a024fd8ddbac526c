"""Fail on a net of the extracted core that reaches no device: floating metal, poly or well.

signoff writes every net that holds only capacitors with an 'Rfloat' of 1e15 ohm to ground, and
names an unlabelled net by a place on it, 'net_X_Y' (n for a minus sign, _ for the point) with the
Magic plane of that place after it ('net_n20_200_m2' is a piece of Metal2 from (-20, 200)). A
poly resistor's body, under PolyRes (128/0), is a net of its own in Magic's extraction, on the
active plane (no plane in the name) and named by its lower left corner: given the layout's GDS,
such a net is known as the body of its resistor and passes. Any other net that reaches no
device, no port and no wire to either fails.

usage: floating.py EXTRACTED.spice [LAYOUT.gds]
"""

import re
import sys
from pathlib import Path

BODY_LAYER = (128, 0)  # PolyRes: the body of an rppd, rsil or rhigh
TIE_OHMS = 1e12  # a resistor at least this large is signoff's tie of a floating net, not a wire
SNAP = 0.006  # um, about the 5 nm grid
UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class FloatingError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt]?)\w*", text.lower())
    if not match:
        raise FloatingError(f"cannot read the value '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def cards(text):
    """The subcircuit's ports and its element lines, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise FloatingError("the netlist is not one subcircuit with its .subckt and .ends")
    head = lines[heads[0]].split()
    if len(head) < 2:
        raise FloatingError("the .subckt line has no name")
    body = [line.split() for line in lines[heads[0] + 1:ends[0]]]
    return head[2:], [words for words in body if words and not words[0].startswith(("*", "."))]


def netlist(text):
    """(ports, nets on devices, wires as (a, b), capacitors as (a, b, farads))."""
    ports, elements = cards(text)
    on_devices, wires, capacitors = set(), [], []
    for words in elements:
        letter = words[0][0].upper()
        nodes = [word for word in words[1:] if "=" not in word]
        if letter in "RCL" and len(nodes) >= 3 and re.match(r"[-+.\d]", nodes[2]):
            value = number(nodes[2])
            if letter == "C":
                capacitors.append((nodes[0], nodes[1], value))
            elif letter == "L" or value < TIE_OHMS:
                wires.append((nodes[0], nodes[1]))
        elif letter in "RCLXMQDJ" and len(nodes) >= 3:
            # a device: the last word is its model or subcircuit, unless M, Q, D or J give their count of terminals
            count = {"M": 4, "Q": 4, "D": 2, "J": 3}.get(letter, len(nodes) - 1)
            on_devices.update(nodes[:min(count, len(nodes) - 1)])
        else:
            raise FloatingError(f"cannot read '{' '.join(words)[:80]}'")
    if not on_devices:
        raise FloatingError("the netlist holds no device")
    return ports, on_devices, wires, capacitors


def loose(text):
    """{net: [(other net, farads)]} of every net that no wire joins to a device or a port."""
    ports, on_devices, wires, capacitors = netlist(text)
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for a, b in wires:
        parent[root(a)] = root(b)
    live = {root(net) for net in {*on_devices, *ports, "0", "gnd", "GND"}}
    found = {}
    for a, b, farads in capacitors:
        for net, other in ((a, b), (b, a)):
            if root(net) not in live:
                found.setdefault(net, []).append((other, farads))
    return found


def places(net):
    """The points that signoff's name of an unplaced net can stand for, and the Magic plane named after them."""
    words = net.rstrip("_").split("_")
    if len(words) < 3 or words[0] not in ("net", "well"):
        return [], None
    words = words[1:]
    plane = words.pop() if re.fullmatch(r"[a-z]\w*", words[-1]) else ""
    if not all(re.fullmatch(r"n?\d+", word) for word in words):
        return [], plane

    def value(parts):
        if len(parts) == 2 and parts[1].startswith("n"):
            return None
        sign = -1.0 if parts[0].startswith("n") else 1.0
        return sign * float(parts[0].lstrip("n") + ("." + parts[1] if len(parts) == 2 else ""))

    points = []
    for cut in range(1, len(words)):
        x, y = words[:cut], words[cut:]
        if len(x) <= 2 and len(y) <= 2 and None not in (value(x), value(y)):
            points.append((value(x), value(y)))
    return points, plane


def on_box(point, box):
    x, y = point
    x1, y1, x2, y2 = box
    return x1 - SNAP <= x <= x2 + SNAP and y1 - SNAP <= y <= y2 + SNAP


def check(text, bodies=()):
    """(resistor bodies, floating nets): each a sorted list of (net, [(other, farads)])."""
    bodies_found, floating = [], []
    for net, caps in sorted(loose(text).items()):
        points, plane = places(net)
        if net.startswith("net_") and plane == "" and any(on_box(point, box) for point in points for box in bodies):
            bodies_found.append((net, caps))
        else:
            floating.append((net, caps))
    return bodies_found, floating


def bodies_of(gds):
    """The boxes of the resistor bodies in the GDS's top cell, flattened, in um."""
    import pya  # KLayout's module, in $PYTHON_EXE as for outline.py

    layout = pya.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FloatingError(f"{gds} has {len(tops)} top cells")
    index = layout.find_layer(*BODY_LAYER)
    if index is None:
        return []
    region = pya.Region(tops[0].begin_shapes_rec(index)).merged()
    boxes = []
    for polygon in region.each():
        # One box per rectangle of a body, so that a bent one is covered too
        for piece in pya.Region(polygon).decompose_convex():
            box = piece.bbox().to_dtype(layout.dbu)
            boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def describe(net, caps):
    total = sum(farads for _, farads in caps)
    near = sorted(caps, key=lambda pair: -pair[1])[:4]
    return f"{net}: {total * 1e15:.3g} fF, " + ", ".join(f"{farads * 1e15:.3g} fF to {other}" for other, farads in near)


def main(argv):
    if len(argv) not in (1, 2):
        sys.exit("usage: floating.py EXTRACTED.spice [LAYOUT.gds]")
    try:
        text = Path(argv[0]).read_text()
        bodies = bodies_of(argv[1]) if len(argv) == 2 else []
        found, floating = check(text, bodies)
    except (OSError, FloatingError) as error:
        sys.exit(f"floating.py: {error}")
    except ImportError:
        sys.exit("floating.py: reading the GDS needs KLayout's pya module, as $PYTHON_EXE has it")
    if floating:
        count = f"1 net of {argv[0]} reaches" if len(floating) == 1 else f"{len(floating)} nets of {argv[0]} reach"
        print(f"floating.py: {count} no device:")
        for net, caps in floating:
            print("  " + describe(net, caps))
        sys.exit(1)
    print(f"FLOATING: none in {argv[0]}; {len(found)} nets are resistor bodies, each under its PolyRes")


if __name__ == "__main__":
    main(sys.argv[1:])
