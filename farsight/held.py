"""The modulator with its clock held, for the small-signal benches."""

import dataclasses
import math
import re

from farsight import coeffs, spice

C1_SIZE = "w=105.15u l=105.15u"
RIN_SIZE = "w=2.83u l=35.8u"
BALANCE_LIMIT = 0.1
BALANCE_OUTPUTS = ("oip", "oin", "oqp", "oqn")
HOLD_CURRENT_LIMIT = 1e-6

# Clock held low. Each input leg sits at the reference level that cancels its held DAC1 current
# (0.9 V on the positive leg, 0.3 V on the negative), so that only the integrators' own offsets
# move the first integrator from its common mode.
HELD = """{preamble}
vvdd VDD 0 {vdd}
vvrefp refp 0 {vrefp}
rrefp refp VREFP 1
vvrefn refn 0 {vrefn}
rrefn refn VREFN 1
vclk clksrc 0 0
rclk clksrc CLK 50
vip ipsrc 0 dc {vrefp} ac {ac_i}
vin insrc 0 dc {vrefn} ac {ac_i} 180
vqp qpsrc 0 dc {vrefp} ac {ac_q}
vqn qnsrc 0 dc {vrefn} ac {ac_q} 180
rip ipsrc INIP 50
rin insrc ININ 50
rqp qpsrc INQP 50
rqn qnsrc INQN 50
{code_sources}
"""

FIRST_JOINED = """vj1ip oip pip 0
vj1in oin pin 0
vj1qp oqp pqp 0
vj1qn oqn pqn 0
vj1cmi cmfbi cmci 0
vj1cmq cmfbq cmcq 0
"""

# LATCH STATE
# With the clock low both StrongARM outputs sit high, each SR latch is bistable, and so is each
# retiming flip-flop's output stage on its keeper, while its sense amplifier sits precharged. The
# operating point falls back on gmin stepping, which drops nodesets and lands on the metastable
# point, so a nodeset on the latches alone does not hold. A first operating point therefore holds
# the SR latch outputs and the retimed bits that drive the DACs at one with sources, whose
# currents must come out negligible, and every node voltage of that solution becomes a nodeset of
# the bench's own deck, which has no source on any output and converges on the held state directly.
HOLDS = {"hold_i": "xcore.di", "hold_q": "xcore.dq", "hold_cmp_i": "xcore.cmpi", "hold_cmp_q": "xcore.cmpq"}

HOLD_SOURCES = "".join(f"v{name} {node} 0 {{vdd}}\n" for name, node in HOLDS.items())

HOLD_PRINT = "".join(f"""let {name} = i(v{name})
echo "{name} = $&{name}"
""" for name in HOLDS)

LATCH = """* held latch state at {corner}
{held}
{first_joined}
{second_joined}
""" + HOLD_SOURCES + """.control
set num_threads=1
op
print all > nodes.txt
""" + HOLD_PRINT + """.endc
.end
"""

# Every held deck prints its OTA1 outputs against the common-mode reference at the operating point
# from a control section of its own, ahead of the bench's, for check_balance to read from its log.
# Its plots are destroyed so that the bench's own plots keep their names (ac1, noise1).
BALANCE = """.control
set num_threads=1
op
""" + "".join(f"""let op_{name} = v({name}) - v(xcore.vcm)
echo "op_{name} = $&op_{name}"
""" for name in BALANCE_OUTPUTS) + """destroy all
.endc
"""

CORE = ("xcore VDD 0 VREFP VREFN CLK INIP ININ INQP INQN DOUTI DOUTQ {codes1} {codes2} "
        "oip oin oqp oqn pip pin pqp pqn cmfbi cmfbq cmci cmcq "
        "o2ip o2in o2qp o2qn p2ip p2in p2qp p2qn cmfb2i cmfb2q cmc2i cmc2q qdsm_core")

SECOND_JOINED = """vj2ip o2ip p2ip 0
vj2in o2in p2in 0
vj2qp o2qp p2qp 0
vj2qn o2qn p2qn 0
vj2cmi cmfb2i cmc2i 0
vj2cmq cmfb2q cmc2q 0
"""


def code_pins(prefix, code, vdd):
    bits = range(coeffs.CODE_BITS - 1, -1, -1)
    names = [f"{prefix}_{bit}" for bit in bits]
    sources = [f"v{name} {name} 0 {vdd if code >> bit & 1 else 0}" for name, bit in zip(names, bits)]
    return " ".join(names), sources


def nominal_codes():
    """Codes of the typical design; the small-signal benches don't follow RC."""
    return coeffs.choose_code(422650, coeffs.LSB_HZ, 50, 250e6, 2 / 3.3e3, coeffs.C_INT, [], "bank 1"), \
        coeffs.choose_code(1577350, coeffs.LSB_HZ, 50, 250e6, 1 / 2709 + 1 / 4756, coeffs.C_INT, [], "bank 2")


def netlist(corner, codes, ac_i=0, ac_q=0, extra=""):
    names1, sources1 = code_pins("c1", codes[0], corner.vdd)
    names2, sources2 = code_pins("c2", codes[1], corner.vdd)
    text = HELD.format(preamble=corner.preamble(), vdd=corner.vdd, vrefp=corner.vrefp, vrefn=corner.vrefn,
                       ac_i=ac_i, ac_q=ac_q, code_sources="\n".join(sources1 + sources2))
    return text + CORE.format(codes1=names1, codes2=names2) + "\n" + extra


def read_nodes(path):
    """Node voltages from ngspice's 'print all'; branch currents and device-internal nodes are left out."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise spice.SimulationError(f"can't read {path}: {error}") from error
    nodes = {}
    for line in lines:
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        name = name.strip()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not separator or not name or not math.isfinite(number):
            raise spice.SimulationError(f"{path}: unparsed line {line!r}")
        if "#" not in name:
            nodes[name] = number
    if not nodes:
        raise spice.SimulationError(f"{path} holds no node voltages")
    return nodes


# MISMATCH STARTING POINT
# With mismatch at slow, -40 C the held operating point fails Newton, gmin and source stepping
# alike, and the transient operating point that ngspice falls back on stops before the integrators
# settle (an OTA1 output 301 mV off, after 9 CPU-min). Seeded with the nominal held solution, the
# sample's own operating point converges directly. So a sample first solves the held state with
# its header's mismatch sections swapped for the nominal ones.
MISMATCH_LIB = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.I | re.M)


def nominal_header(text):
    """The header with each '_mismatch' library section swapped for its nominal section, or None
    when it has no mismatch section."""
    nominal, count = MISMATCH_LIB.subn(r"\1", text)
    return nominal if count else None


def nominal_corner(corner):
    """The corner with a nominal copy of its header beside the run, or None without mismatch."""
    try:
        text = open(corner.header).read()
    except OSError as error:
        raise spice.SimulationError(f"can't read the header {corner.header}: {error}") from error
    nominal = nominal_header(text)
    if nominal is None:
        return None
    corner.folder.mkdir(parents=True, exist_ok=True)
    path = corner.folder / "header_nominal.spice"
    path.write_text(nominal)
    return dataclasses.replace(corner, header=str(path))


def nodeset_lines(nodes):
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in sorted(nodes.items()))


def solve_latch(corner, codes, extra, folder, start=""):
    deck = LATCH.format(corner=corner.name, held=netlist(corner, codes, extra=extra) + start, vdd=corner.vdd,
                        first_joined=FIRST_JOINED, second_joined=SECOND_JOINED)
    check_hold(spice.run(deck, folder, "latch"))
    return read_nodes(folder / "nodes.txt")


_nodesets = {}


def latch_nodesets(corner, codes, extra=""):
    """Nodeset lines that start both latches at one, from an operating point with the outputs held."""
    key = (corner.name, corner.vdd, corner.temp, str(corner.folder), tuple(codes), extra)
    if key not in _nodesets:
        folder = corner.folder / f"latch_{codes[0]}_{codes[1]}"
        start = ""
        nominal = nominal_corner(corner)
        if nominal is not None:
            start = nodeset_lines(solve_latch(nominal, codes, extra, folder / "nominal")) + "\n"
        _nodesets[key] = nodeset_lines(solve_latch(corner, codes, extra, folder, start))
    return _nodesets[key]


def check_hold(log):
    """Fails a deck whose latch-hold sources carry current, that is, hold a state against the latch."""
    for name in HOLDS:
        current = parse_value(log, name)
        if not abs(current) <= HOLD_CURRENT_LIMIT:
            raise spice.SimulationError(f"{name} = {current:g} A: the held latch state is not its own")


def parse_value(log, name):
    values = [line.split("=", 1)[1] for line in log.splitlines() if line.startswith(f"{name} = ")]
    if len(values) != 1:
        raise spice.SimulationError(f"{name} printed {len(values)} times in the log")
    try:
        return float(values[0])
    except ValueError as error:
        raise spice.SimulationError(f"{name}: unparsed value {values[0]!r}") from error


def held_modulator(corner, ac_i=0, ac_q=0, codes=None, open_second=False, extra=""):
    """Deck lines of the held modulator, both latches at one, with its balance printed at the operating point.

    The first integrator's loop-break pairs are left for the caller, and so are the second's
    when open_second is set. EXTRA lines join both the deck and its latch operating point.
    """
    codes = tuple(codes or nominal_codes())
    text = netlist(corner, codes, ac_i, ac_q, extra)
    if not open_second:
        text += SECOND_JOINED
    return text + latch_nodesets(corner, codes, extra) + "\n" + BALANCE


def balance_offset(log):
    """Largest distance of an OTA1 output from the common-mode reference at the operating point.

    Every output must be printed exactly once with a finite value.
    """
    values = {}
    for line in log.splitlines():
        if not line.startswith("op_o"):
            continue
        name, separator, value = line.partition("=")
        name = name.strip()
        if not separator or name[3:] not in BALANCE_OUTPUTS:
            raise spice.SimulationError(f"unparsed operating-point line: {line!r}")
        if name in values:
            raise spice.SimulationError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise spice.SimulationError(f"unparsed operating-point line: {line!r}") from error
        if not math.isfinite(number):
            raise spice.SimulationError(f"{name} is not a number ({value.strip()})")
        values[name] = abs(number)
    missing = [f"op_{name}" for name in BALANCE_OUTPUTS if f"op_{name}" not in values]
    if missing:
        raise spice.SimulationError(f"operating point of {len(missing)} OTA1 outputs missing from the log: "
                                    + ", ".join(missing))
    return max(values.values())


def run(deck, folder, name):
    """Runs a held deck and fails it unless its operating point is balanced; returns the log."""
    log = spice.run(deck, folder, name)
    check_balance(log)
    return log


def check_balance(log, limit=BALANCE_LIMIT):
    """Fails a held bench whose first integrator is not balanced; returns the worst offset."""
    worst = balance_offset(log)
    if not worst <= limit:
        raise spice.SimulationError(f"an OTA1 output sits {worst * 1e3:.0f} mV from the common mode "
                                    f"(limit {limit * 1e3:.0f} mV): the held loop is not balanced")
    return worst
