import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HIERARCHY = ("spice/lna_ind.spice", "spice/lna_rf.spice")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

TESTER_TEMP = 27
TESTER_VDD = 1.2
RESET_CODE = 16

FIXTURE = ROOT / "benches" / "fixture.inc"

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)", re.IGNORECASE)
FATAL = re.compile(r"fatal|timestep too small|no convergence|simulation\(s\) aborted|"
                   r"could not find|unknown subckt|cannot compute|error on line|undefined|"
                   r"temperature limiting function received nan", re.IGNORECASE)
NAN_RECOVERED = (r"\n*The temperature limiting function received NaN\.\n"
                 r"Please check your power dissipation and improve your heat sink Rth!\n"
                 r" *This message will be shown only once\.\n"
                 r"(?:\n|Note: Starting dynamic gmin stepping\n|"
                 r"OSDI\(debug\) \S+: WARNING: [^\n]* is greater than specified by [vj]max\n)*"
                 r"(?:Note: Dynamic gmin stepping completed\n|"
                 r"Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                 r"Note: True gmin stepping completed\n)")
# Accepted in the op after the settled transient, and in the op that a wide-band run solves again after
# reset, whose gmin-stepped results the benches compare with that transient (idle(), core_op_*)
SETTLED_OP_NAN = re.compile(NAN_RECOVERED + r"(?=\n*No\. of Data Rows : 1\n(?:idd_op|core_op_\w+) = )")
# Accepted at a transient's start from 0 V only where every node and branch solved to zero, the one state without supply
ZERO_SUPPLY_NAN = re.compile(NAN_RECOVERED + r"(?=\n*Initial Transient Solution\n-+\n\n*Node +Voltage\n-+ +-+\n\n*"
                                             r"((?:\S+ +\S+\n)+))")
ZERO_STATE = 1e-9  # V or A


class BenchError(RuntimeError):
    pass


# ENVIRONMENT

def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    return {
        "view": view_of(netlist),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": netlist,
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise BenchError(f"kit OSDI model {kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def preamble(env, temp=None, vdd=None):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / path}" for path in HIERARCHY]

    # These follow the header, so the tester condition wins over the corner's.
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines.append(".option method=gear reltol=1e-4")
    return "\n".join(lines)


# CORNERS OUTSIDE SIGNOFF

CORNER_FILES = (ROOT / "signoff" / "lna.limits.toml", ROOT / "signoff" / "lna_project.toml")
EXTRACTED = ROOT / "build" / "layout" / "lna_core.strapped.spice"


MOVABLE = {"process": ("tt", "ss", "ff"), "res": ("typ", "wcs", "bcs"), "cap": ("typ", "wcs", "bcs"),
           "hbt": ("typ", "wcs", "bcs")}


def standalone_corner(folder, name="tt", temp=None, vdd=None, view="extracted", moves=None):
    """Header and core netlist of a configured corner without mismatch, for runs that signoff does not make.

    view is the drawn core as extracted, or the schematic leaves with their estimated wire loads. moves
    replaces some of the corner's model sections (process, res, cap, hbt), one corner parameter at a time.
    """
    corner = dict(corner_table(name))
    for key, section in (moves or {}).items():
        if section not in MOVABLE.get(key, ()):
            raise BenchError(f"no {key} corner {section!r}")
        corner[key] = section
    return corner_setup(folder, name, corner, temp, vdd, view)


def corner_table(name):
    """A configured corner's process, res, cap, hbt, temp and vdd."""
    corners = {}
    for path in CORNER_FILES:
        try:
            corners.update({each["name"]: each for each in tomllib.loads(path.read_text())["corner"]})
        except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"cannot read the corners of {path}: {error}") from error
    if name not in corners:
        raise BenchError(f"no corner {name} in {', '.join(str(path) for path in CORNER_FILES)}")
    return corners[name]


def corner_setup(folder, name, corner, temp=None, vdd=None, view="extracted"):
    """Header and core netlist of a corner given by its process, res, cap, hbt, temp and vdd, without mismatch."""
    process = corner["process"]
    sections = (("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}"))
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    temp = corner["temp"] if temp is None else temp
    vdd = corner["vdd"] if vdd is None else vdd

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}, no mismatch"]
    for library, section in sections:
        if not (models / library).is_file():
            raise BenchError(f"kit model file {models / library} is missing")
        lines.append(f".lib {models / library} {section}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")

    views = {"extracted": EXTRACTED, "schematic": ROOT / "build" / "netlist" / "lna_core_loaded.spice"}
    if view not in views:
        raise BenchError(f"no view {view}")
    if not views[view].is_file():
        raise BenchError(f"{views[view]} is missing: make builds it")
    (folder / "cells.spice").write_text(views[view].read_text())
    return {"view": view, "header": folder / "header.spice", "netlist": folder / "cells.spice", "dir": folder,
            "name": name, "temp": temp, "vdd": vdd, "seed": ""}


# FIXTURE

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def fixture_parameters(text):
    """The .param values of the fixture, as numbers where written as numbers and as text where expressions."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for assignment in words[1:]:
            name, equals, value = assignment.partition("=")
            if not equals or not name or not value:
                raise BenchError(f"unparsed .param assignment {assignment!r} in the fixture")
            if name.lower() in found:
                raise BenchError(f"fixture parameter {name} set twice")
            found[name.lower()] = value if value.startswith("{") else spice_number(value)
    return found


def fixture_text():
    try:
        return FIXTURE.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the fixture {FIXTURE}: {error.strerror}") from error


def fixture_parameter(name):
    value = fixture_parameters(fixture_text()).get(name)
    if not isinstance(value, float):
        raise BenchError(f"the fixture gives no number for {name} ({value!r})")
    return value


# Supply ramp, then settling, both in seconds; the mean of the last microsecond is the idle state.
RAMP = fixture_parameter("ramp")
SETTLE_END = 20e-6
SETTLED_DRIFT = 1e-3
OP_AGREEMENT = 0.01


def trim_pins(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} outside 0..31")
    return " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(5))


TERMINATIONS = ("ports", "terminated", "driven", "package")
BRANCH = re.compile(r"^\.(if|elseif|else|endif)\b\s*(?:\(\s*termination\s*==\s*(\w+)\s*\))?\s*$", re.IGNORECASE)


def fixture_sections(text=None):
    """The fixture by part: the board (every line outside the terminations) and each termination's lines."""
    found, current = {"board": []}, "board"
    for line in (fixture_text() if text is None else text).splitlines():
        match = BRANCH.match(line.strip())
        if not match:
            found[current].append(line)
            continue
        keyword, name = match.group(1).lower(), (match.group(2) or "").lower()
        if keyword in ("if", "elseif"):
            if not name or (keyword == "if") != (current == "board"):
                raise BenchError(f"unparsed fixture line {line.strip()!r}")
            if name in found:
                raise BenchError(f"fixture termination {name} written twice")
            found[name], current = [], name
        elif keyword == "endif" and current != "board":
            current = "board"
        else:
            raise BenchError(f"unparsed fixture line {line.strip()!r}")
    if current != "board":
        raise BenchError("the fixture's terminations have no .endif")
    for name in ("board",) + TERMINATIONS:
        if name not in found:
            raise BenchError(f"the fixture has no termination {name}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def fixture_lines(termination):
    """Lines that bring in the shared fixture with one of its terminations."""
    if termination not in TERMINATIONS:
        raise BenchError(f"no termination {termination!r} in the fixture")
    fixture_sections()
    return f".param termination={{{termination}}}\n.include {FIXTURE}\n"


def fixture(code, termination="ports"):
    """The shared fixture with lna_rf at a static code."""
    return fixture_lines(termination) + f"""
* AMPLIFIER AT CODE {code}
Xdut vdd vss rfin rfout {trim_pins(code)} lna_rf
"""


# PROBES
# The extraction is flat, so a leaf's device or net x1/n of the schematic is x1_n there.

CORE = "core_ic"  # the Q1 collector currents summed

# The detector's input, which returns on the chip's VSS
DETECTOR = "let detector = v(rfout) - v(vss)"

# wrdata with one scale column, vector names and full precision
WRDATA_SETUP = ("set wr_singlescale", "set wr_vecnames", "option numdgt=9")


def view_of(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the cell netlist {netlist}: {error.strerror}") from error
    if re.search(r"^\.subckt\s+lna_gain\b", text, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    if re.search(r"^xgain_xq1_1\s", text, re.MULTILINE | re.IGNORECASE):
        return "extracted"
    raise BenchError(f"{netlist} holds neither the schematic leaves nor the extracted core")


def count_q1(text, view):
    """Number of Q1 unit instances in a core netlist of either view."""
    if view == "schematic":
        block = re.search(r"^\.subckt\s+lna_gain\b.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not block:
            raise BenchError("the netlist has no lna_gain subcircuit")
        text, prefix = block.group(0), "xq1_"
    elif view == "extracted":
        prefix = "xgain_xq1_"
    else:
        raise BenchError(f"no view {view}")
    units = set()
    for line in text.splitlines():
        words = line.lower().split()
        if not words or not re.fullmatch(rf"{prefix}\d+", words[0]):
            continue
        if "npn13g2" not in words or "nx=1" not in words:
            raise BenchError(f"{words[0]} is not an npn13G2 unit with Nx = 1")
        if words[0] in units:
            raise BenchError(f"{words[0]} appears twice")
        units.add(words[0])
    if not units:
        raise BenchError("the netlist has no Q1 unit")
    return len(units)


def q1_count(env):
    """N, the Q1 units of the core that env simulates; QR is one of them."""
    if "units" not in env:
        try:
            text = Path(env["netlist"]).read_text()
        except OSError as error:
            raise BenchError(f"cannot read the cell netlist {env['netlist']}: {error.strerror}") from error
        env["units"] = count_q1(text, env["view"])
    return env["units"]


def inner(env, leaf, name):
    """Node or device name of a leaf inside lna_core, as the view spells it."""
    return f"x{leaf}{'.' if env['view'] == 'schematic' else '_'}{name}"


def q1_units(env):
    return [f"@q.xdut.xcore.{inner(env, 'gain', f'xq1_{unit}')}.qnpn13g2" for unit in range(1, q1_count(env) + 1)]


def core_units(env):
    return [f"{unit}[ic]" for unit in q1_units(env)]


def core_sum(env):
    return f"let {CORE} = {' + '.join(core_units(env))}"


def replica(env):
    return f"@q.xdut.xcore.{inner(env, 'bias', 'xqr')}.qnpn13g2[ic]"


def settle_control(env, voltages=None, saves=(), op=True):
    """Ramp from 0 V and measure the idle currents, then solve the operating point for comparison.

    voltages maps a measure name to a node voltage averaged over the same settled window. op=False
    leaves the operating point out, for a run whose currents feed no small-signal analysis.
    """
    voltages = voltages or {}
    window = (SETTLE_END - 2e-6, SETTLE_END - 1e-6, SETTLE_END)

    # The operating point, and the small-signal runs after it, start from gmin stepping. For some
    # draws the plain first Newton attempt sent gmin and source stepping astray, and the op failed or
    # landed on the reference's dead state (slow_hot sample 13 at code 16).
    extra = "".join(f"meas tran {name} avg {node} from={window[1]} to={window[2]}\n"
                    for name, node in voltages.items())
    units = core_units(env)
    return f"""save i(vsup) {" ".join(units)} {replica(env)} {' '.join(voltages.values())} {' '.join(saves)}
tran 10n {SETTLE_END} 0
{core_sum(env)}
meas tran idd_early avg i(vsup) from={window[0]} to={window[1]}
meas tran idd_tran avg i(vsup) from={window[1]} to={window[2]}
meas tran core_tran avg {CORE} from={window[1]} to={window[2]}
meas tran replica_tran avg {replica(env)} from={window[1]} to={window[2]}
{extra}""" + (f"""option noopiter
op
let idd_op = i(vsup)
let core_op = {" + ".join(units)}
let replica_op = {replica(env)}
print idd_op core_op replica_op
""" if op else "")


# RUNNING

def zero_state(table):
    try:
        return all(abs(float(line.split()[1])) < ZERO_STATE for line in table.splitlines())
    except ValueError:
        return False


def fatal_lines(log):
    match = SETTLED_OP_NAN.search(log)
    if not match:
        match = ZERO_SUPPLY_NAN.search(log)
        if match and not zero_state(match.group(1)):
            match = None
    if match:
        log = log[:match.start()] + "\n" + log[match.end():]
    return [line for line in log.splitlines() if FATAL.search(line)]


def run(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)

    # ngspice's own log keeps its output and its messages in order, which the NaN context needs.
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log_path.name, path.name], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    if not log_path.is_file():
        raise BenchError(f"{name}: ngspice wrote no log (exit {result.returncode})")
    log = log_path.read_text() + result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log_path}")

    bad = fatal_lines(log)
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()} (see {folder / name}.log)")
    return log


def values(log, names):
    found = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    for name, value in found.items():
        if value != value or abs(value) == float("inf"):
            raise BenchError(f"{name} is {value}")
    return found


def idle(log, op=True):
    """Supply, core and replica currents (A) of a settled transient, checked against the operating point."""
    names = ["idd_early", "idd_tran", "core_tran", "replica_tran"]
    found = values(log, names + (["idd_op", "core_op", "replica_op"] if op else []))
    idd, core, replica = -found["idd_tran"], found["core_tran"], found["replica_tran"]
    if abs(found["idd_early"] - found["idd_tran"]) > SETTLED_DRIFT * abs(found["idd_tran"]):
        raise BenchError(f"supply current still moving at {SETTLE_END * 1e6:g} us "
                         f"({-found['idd_early'] * 1e3:.4f} then {idd * 1e3:.4f} mA)")
    if not op:
        for label, tran in (("supply", idd), ("core", core), ("replica", replica)):
            if tran <= 0:
                raise BenchError(f"{label} current of the settled transient is {tran * 1e3:.4f} mA")
        return {"idd": idd, "core": core, "replica": replica}
    for label, tran, solved in (("supply", idd, -found["idd_op"]), ("core", core, found["core_op"]),
                                ("replica", replica, found["replica_op"])):
        if tran <= 0 or abs(solved - tran) > OP_AGREEMENT * tran:
            raise BenchError(f"{label} current of the operating point {solved * 1e3:.4f} mA differs from "
                             f"the settled transient {tran * 1e3:.4f} mA by more than 1%")
    return {"idd": idd, "core": core, "replica": replica}


def terminated_currents(env, code, name):
    """Settled currents at a static code with both ports terminated in 50 ohm."""
    deck = "\n".join([
        f"* settled currents at code {code}",
        preamble(env),
        fixture(code, "terminated"),
        ".control",
        settle_control(env),
        ".endc",
        ".end",
    ])
    return idle(run(deck, env["dir"], name))


# TESTER TRIM

def tester_currents(env, folder, code, name, op=True):
    """Settled currents at 27 C and 1.2 V with the corner's process and this sample's mismatch."""
    deck = "\n".join([
        f"* tester condition at code {code}",
        preamble(env, temp=TESTER_TEMP, vdd=TESTER_VDD),
        fixture(code),
        ".control",
        settle_control(env, op=op),
        ".endc",
        ".end",
    ])
    return idle(run(deck, folder, name), op)


def tester_trim(env, folder):
    """Reset-code supply current at the tester condition, and the code the production procedure picks."""
    from lna import trim

    reading_ma = tester_currents(env, folder, RESET_CODE, "tester")["idd"] * 1e3
    try:
        result = trim.trim(reading_ma)
    except trim.TrimError as error:
        raise BenchError(f"trim procedure rejected the tester reading: {error}") from error
    return reading_ma, result
