"""OTA bench: OTA1 and OTA2 of the I path inside the whole held modulator, at the codes in use."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from farsight import extracted, held, measure, spice

SWEEP = "dec 40 10 10g"

# Codes for FC = 4 MHz, BW = 2 MHz at the slow corner (make coeffs with the slow bank LSB of
# 40 kHz), the highest that the product uses and so the heaviest bank load on every OTA.
TOP_CODES = (89, 119)

# Codes for FC = 0.5 MHz, BW = 2 MHz at the fast corner (bank LSB of 60.6 kHz), the lowest that
# the product uses: the lightest bank load leaves the most feedback at the crossing. Bank 1 takes
# code 4 in place of the tool's 0, because at code 0 the held first integrators have no DC path
# and an OTA1 output sat 649 mV off the common mode at fast, -40 C. Four LSBs add about 21 uS
# beside the 0.6 mS of Rin and Rdac1.
LOW_CODES = (4, 18)


def stage_spec(stage, path):
    """Nets of OTA1 or OTA2 on the I or Q path, and where the wire load of its virtual grounds is read.

    Each load source is (file, cell, then the p and n virtual grounds, C1 plates and outputs); a
    file of None is the bench's own cell netlist, which holds the extraction of cint1.
    """
    other = "q" if path == "i" else "i"
    if stage == 1:
        return dict(prefix="", out=(f"o{path}p", f"o{path}n"), plate=(f"p{path}p", f"p{path}n"),
                    other=(f"o{other}p", f"o{other}n", f"p{other}p", f"p{other}n"),
                    cmfb=(f"cmfb{path}", f"cmc{path}"), cmfb_other=(f"cmfb{other}", f"cmc{other}"),
                    vg=(f"xcore.vg1{path}p", f"xcore.vg1{path}n"), codes="c1",
                    resistors=("w=2.83u l=35.8u", "w=2.83u l=35.8u"),
                    loads=[(None, "cint1", f"vg{path}p", f"vg{path}n", f"p{path}p", f"p{path}n", f"o{path}p", f"o{path}n")])
    return dict(prefix="ota2_", out=(f"o2{path}p", f"o2{path}n"), plate=(f"p2{path}p", f"p2{path}n"),
                other=(f"o2{other}p", f"o2{other}n", f"p2{other}p", f"p2{other}n"),
                cmfb=(f"cmfb2{path}", f"cmc2{path}"), cmfb_other=(f"cmfb2{other}", f"cmc2{other}"),
                vg=(f"xcore.vg2{path}p", f"xcore.vg2{path}n"), codes="c2",
                resistors=("w=2u l=20.7u", "w=2u l=36.5u"),
                loads=[(spice.ROOT / "spice/cint2.spice", "cint2", f"vg{path}p", f"vg{path}n", f"p{path}p", f"p{path}n",
                        f"o{path}p", f"o{path}n"),
                       (spice.ROOT / "spice/qdsm.spice", "qdsm_core", f"vg2{path}p", f"vg2{path}n",
                        f"p2{path}p", f"p2{path}n", f"o2{path}p", f"o2{path}n")])


# COPY OF THE VIRTUAL GROUND
# The plates of the OTA under test close the loop at DC only (1 GH), so at AC the OTA drives a
# separate copy of its integrating capacitor into a copy of its virtual-ground network, and
# v(out)/v(in) is the OTA's own gain, free of the capacitor's feedthrough. The copy carries the
# two resistors into that node, a bank at the same code, the wire load, and a copy of the input
# pair and its replica, read from the OTA's own netlist, with their tails from a reference of
# their own and their drains held at the common mode. The first stage has little gain at the
# unity-gain frequency, so the pair's Miller share is left out.
# The wire load is read from the netlists as the bench runs, for OTA1 from the extraction of
# cint1. Coupling between the two virtual grounds stays between the copy's two nodes, coupling
# to a node's own C1 plate goes beside the copy of C1, and the rest goes to ground. The plates'
# own wire load, which the 1 GH holds apart at AC, goes on the outputs.
COPY = """xcopyp copyp {outp} cap_cmim {c1_size}
xcopyn copyn {outn} cap_cmim {c1_size}
xrfirstp copyp vcmcopy 0 rppd {r_first} b=0 m=1
xrfirstn copyn vcmcopy 0 rppd {r_first} b=0 m=1
xrsecondp copyp vcmcopy 0 rppd {r_second} b=0 m=1
xrsecondn copyn vcmcopy 0 rppd {r_second} b=0 m=1
xbankcopy vcmcopy vcmcopy vcmcopy vcmcopy copyp copyn vcmcopy vcmcopy {code_names} VDD 0 xbank
{wire}
xbiascopy nbiascopy VDD 0 bias
{pair}
vcopy vcmcopy 0 {vcm}
"""

# input pair, replica pair and their tails; inp takes the negative-side virtual ground
PAIR_DEVICES = {"XM1": ("vcmcopy", "copyn", "tailcopy", "0"),
                "XM2": ("vcmcopy", "copyp", "tailcopy", "0"),
                "XM11": ("vcmcopy", "copyn", "rtailcopy", "0"),
                "XM12": ("vcmcopy", "copyp", "rtailcopy", "0"),
                "XM3": ("tailcopy", "nbiascopy", "0", "0"),
                "XM10": ("rtailcopy", "nbiascopy", "0", "0")}


def device_line(netlist, cell, name, model):
    """Model and size of one device of a subcircuit in the netlist: 'sg13_lv_nmos w=... l=...'."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise spice.SimulationError(f"can't read the netlist {netlist}: {error}") from error
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise spice.SimulationError(f"no {cell} subcircuit in {netlist}")
    device = re.search(rf"^{name} (\S+ )+?({model} .*)$", body.group(0), re.M)
    if not device:
        raise spice.SimulationError(f"{cell} device {name} not found in {netlist}")
    return device.group(2)


def wire_capacitance(sources, netlist):
    """Wire load of a pair of virtual grounds, their C1 plates and their OTA outputs, from the
    capacitors in each source (file, cell, then the p and n nets of each). Keys: vg_ground_p,
    vg_between, vg_beside_p (beside C1), plate_ground_p, plate_between, out_ground_p,
    out_between, and the same for n. A virtual ground's coupling to its own plate or output goes
    beside C1, and to any other net but its partner to ground. Plates and outputs leave out
    coupling within their side and to the virtual grounds, which those count. Coupling between
    the two sides is split evenly between its two ends."""
    load = dict.fromkeys(("vg_ground_p", "vg_ground_n", "vg_between", "vg_beside_p", "vg_beside_n",
                          "plate_ground_p", "plate_ground_n", "plate_between",
                          "out_ground_p", "out_ground_n", "out_between"), 0.0)
    for path, cell, *nets in sources:
        path = path or netlist
        try:
            text = open(path).read()
        except OSError as error:
            raise spice.SimulationError(f"can't read the netlist {path}: {error}") from error
        vg, plate, out = dict(p=nets[0], n=nets[1]), dict(p=nets[2], n=nets[3]), dict(p=nets[4], n=nets[5])
        for side, other_side in (("p", "n"), ("n", "p")):
            own = {vg[side].lower(), plate[side].lower(), out[side].lower()}
            opposite = {vg[other_side].lower(), plate[other_side].lower(), out[other_side].lower()}
            for group, node in (("vg", vg[side]), ("plate", plate[side]), ("out", out[side])):
                try:
                    loads = extracted.node_capacitance(text, cell, node)
                except extracted.NetlistError as error:
                    raise spice.SimulationError(f"{path}: {error}") from error
                for other, farads in loads.items():
                    if group == "vg" and other == vg[other_side].lower():
                        load["vg_between"] += farads / 2
                    elif group == "vg" and other in own:
                        load[f"vg_beside_{side}"] += farads
                    elif group == "vg":
                        load[f"vg_ground_{side}"] += farads
                    elif other in own or other in (vg["p"].lower(), vg["n"].lower()):
                        continue
                    elif other in opposite:
                        load[f"{group}_between"] += farads / 2
                    else:
                        load[f"{group}_ground_{side}"] += farads
    return load


def wire_load(sources, netlist, outp, outn):
    """Deck lines for the copy's wire load: its virtual grounds and the plates of the OTA's C1,
    which the gain deck holds apart from the outputs at AC."""
    load = wire_capacitance(sources, netlist)
    lines = [f"cwirep copyp 0 {load['vg_ground_p']:.6g}", f"cwiren copyn 0 {load['vg_ground_n']:.6g}"]
    optional = (("cwirepn copyp copyn", "vg_between"), (f"cwireplatep copyp {outp}", "vg_beside_p"),
                (f"cwireplaten copyn {outn}", "vg_beside_n"), (f"cwireoutp {outp} 0", "plate_ground_p"),
                (f"cwireoutn {outn} 0", "plate_ground_n"), (f"cwireoutpn {outp} {outn}", "plate_between"))
    lines += [f"{element} {load[key]:.6g}" for element, key in optional if load[key]]
    return "\n".join(lines)


def wire_params(netlist):
    """.param lines of OTA1's wire load on the I path, for decks that can't read the extraction."""
    load = wire_capacitance(stage_spec(1, "i")["loads"], netlist)
    return "\n".join(f".param cwire_{name}={farads:.6g}" for name, farads in load.items())


def pair_copy(netlist):
    """Deck lines copying the OTA's input pairs and tails, sizes taken from the ota subcircuit."""
    return "\n".join(f"{name.lower()}copy {' '.join(nodes)} {device_line(netlist, 'ota', name, 'sg13_lv_nmos')}"
                     for name, nodes in PAIR_DEVICES.items())


# SECOND INTEGRATOR AT ITS COMMON MODE
# With both bits held at one, DAC2 pushes about 60 uA into each second-integrator virtual ground
# that only the other path's output can take through bank 2, which sets OTA2's outputs 0.37 V off
# the common mode at code 33 and leaves a pMOS in triode at 1.08 V. A copy of Rdac2 from the
# opposite reference cancels that current, so OTA2 is measured at the common mode about which it
# swings in the loop. The copy also stays at AC, where its 4.8 kOhm beside the 0.3 kOhm of the
# virtual ground's capacitance at 200 MHz turns the feedback factor by about half a degree. Behind
# 1 GH it would be DC only, but the operating point then fails at ss, -40 C.
SECOND_BALANCE = """xrbalip VREFN xcore.vg2ip 0 {rdac2}
xrbalin VREFP xcore.vg2in 0 {rdac2}
xrbalqp VREFN xcore.vg2qp 0 {rdac2}
xrbalqn VREFP xcore.vg2qn 0 {rdac2}
"""

GAIN = """* OTA{stage} gain at {corner}
{held}
{joined}
lbp {outp} {platep} 1g
lbn {outn} {platen} 1g
vjqp {oqp} {pqp} 0
vjqn {oqn} {pqn} 0
vjcm {cmfb} {cmc} 0
vjcmq {cmfbq} {cmcq} 0
{copy}
""" + held.HOLD_SOURCES + """.control
set num_threads=1
op
""" + held.HOLD_PRINT + """ac {sweep}
let gain = v({outp}, {outn}) / v({vgn}, {vgp})
set wr_singlescale
wrdata gain.txt gain
.endc
.end
"""

# LATCH HOLD
# Without sources on the latch outputs the operating point at ss, -40 C and the top codes does not
# converge from the held modulator's nodesets, and gmin stepping then lands on the metastable
# latch. Each deck therefore keeps the held state's sources and fails unless both carry under
# 1 uA, which shows that the latches hold that state by themselves.
# Tian probes: a series voltage source with its positive terminal on the return side and a current
# into the driven side. The differential pair is driven odd (+1 on p, -1 on n).
DIFFERENTIAL = """* OTA{stage} differential loop at {corner}
{held}
{joined}
vtp {platep} {outp} 0 ac 1
vtn {platen} {outn} 0 ac 1 180
itp 0 {outp} 0 ac 0
itn 0 {outn} 0 ac 0 180
vjqp {oqp} {pqp} 0
vjqn {oqn} {pqn} 0
vjcm {cmfb} {cmc} 0
vjcmq {cmfbq} {cmcq} 0
""" + held.HOLD_SOURCES + """.control
set num_threads=1
op
""" + held.HOLD_PRINT + """ac {sweep}
let va = (v({outp}) - v({outn})) / 2
let ia = (i(vtp) - i(vtn)) / 2
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac {sweep}
let vc = (v({outp}) - v({outn})) / 2
let ic = (i(vtp) - i(vtn)) / 2
set wr_singlescale
wrdata tian.txt ac1.va ac1.ia vc ic
.endc
.end
"""

COMMON_MODE = """* OTA{stage} common-mode loop at {corner}
{held}
{joined}
vjp {outp} {platep} 0
vjn {outn} {platen} 0
vjqp {oqp} {pqp} 0
vjqn {oqn} {pqn} 0
vtc {cmc} {cmfb} 0 ac 1
itc 0 {cmfb} 0 ac 0
vjcmq {cmfbq} {cmcq} 0
""" + held.HOLD_SOURCES + """.control
set num_threads=1
op
""" + held.HOLD_PRINT + """ac {sweep}
let va = v({cmfb})
let ia = i(vtc)
alter vtc acmag = 0
alter itc acmag = 1
ac {sweep}
let vc = v({cmfb})
let ic = i(vtc)
set wr_singlescale
wrdata tian.txt ac1.va ac1.ia vc ic
.endc
.end
"""


def stage_fields(stage, corner, codes, path="i"):
    spec = stage_spec(stage, path)
    code_names, _ = held.code_pins(spec["codes"], codes[stage - 1], corner.vdd)
    fields = dict(stage=stage, corner=corner.name, sweep=SWEEP, vdd=corner.vdd, outp=spec["out"][0], outn=spec["out"][1],
                  platep=spec["plate"][0], platen=spec["plate"][1], oqp=spec["other"][0], oqn=spec["other"][1],
                  pqp=spec["other"][2], pqn=spec["other"][3], cmfb=spec["cmfb"][0], cmc=spec["cmfb"][1],
                  cmfbq=spec["cmfb_other"][0], cmcq=spec["cmfb_other"][1], vgp=spec["vg"][0], vgn=spec["vg"][1],
                  joined=held.FIRST_JOINED if stage == 2 else "", prefix=spec["prefix"])
    fields["copy"] = COPY.format(outp=fields["outp"], outn=fields["outn"], c1_size=held.C1_SIZE,
                                 r_first=spec["resistors"][0], r_second=spec["resistors"][1],
                                 code_names=code_names, vcm=corner.vcm, pair=pair_copy(corner.netlist),
                                 wire=wire_load(spec["loads"], corner.netlist, fields["outp"], fields["outn"]))
    balance = SECOND_BALANCE.format(rdac2=device_line(corner.netlist, "dac", "XR2", "rppd"))
    fields["held"] = lambda ac=0: held.held_modulator(corner, ac_i=ac if path == "i" else 0,
                                                      ac_q=ac if path == "q" else 0, codes=codes,
                                                      open_second=stage == 2, extra=balance)
    return fields


def measure_stage(stage, corner, codes, path="i"):
    fields = stage_fields(stage, corner, codes, path)
    make_held = fields.pop("held")
    folder = corner.folder / f"ota{stage}"

    held.check_hold(held.run(GAIN.format(held=make_held(ac=0.5), **fields), folder / "gain", "gain"))
    freq, (gain,) = measure.read_ac(folder / "gain" / "gain.txt", 1)

    held.check_hold(held.run(DIFFERENTIAL.format(held=make_held(), **fields), folder / "dm", "dm"))
    freq_dm, (va, ia, vc, ic) = measure.read_ac(folder / "dm" / "tian.txt", 4)
    loop_dm = measure.tian_loop_gain(va, ia, vc, ic)

    held.check_hold(held.run(COMMON_MODE.format(held=make_held(), **fields), folder / "cm", "cm"))
    freq_cm, (va, ia, vc, ic) = measure.read_ac(folder / "cm" / "tian.txt", 4)
    loop_cm = measure.tian_loop_gain(va, ia, vc, ic)

    prefix = fields["prefix"]
    return {
        f"{prefix}gain_db": measure.dc_gain_db(freq, gain),
        f"{prefix}ugb_mhz": measure.unity_crossing(freq, gain) / 1e6,
        f"{prefix}pm_deg": measure.phase_margin(freq_dm, loop_dm),
        f"{prefix}cm_pm_deg": measure.phase_margin(freq_cm, loop_cm),
        f"{prefix}loop_crossing_mhz": measure.unity_crossing(freq_dm, loop_dm) / 1e6,
    }


# CANCELLED SHARE
# ota_match prints each figure twice, once from .meas with padding and once from echo as
# "name = value", and only the echoed line is read.
SHARE_FIGURES = ("cancelled_pct", "first_gain")


def share_figures(log_path):
    """cancelled_pct and first_gain of one ota_match run, each echoed exactly once."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise spice.SimulationError(f"can't read {log_path}: {error}") from error
    figures = {}
    for name in SHARE_FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise spice.SimulationError(f"{log_path}: {name} printed {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError as error:
            raise spice.SimulationError(f"{log_path}: unparsed {name} {values[0]!r}") from error
        if not math.isfinite(figures[name]):
            raise spice.SimulationError(f"{log_path}: {name} is {values[0]}")
    return figures


def share_table(folder):
    """Rows (corner, runs, mean share, sigma, mean + 5 sigma, largest share, largest gain) from the
    ota_match runs in FOLDER, one folder a run, samples grouped by corner, largest mean + 5 sigma
    first. A corner with one run has a sigma of zero."""
    runs = {}
    for log_path in sorted(Path(folder).glob("*/run.log")):
        corner = re.sub(r"_sample_\d+$", "", log_path.parent.name)
        runs.setdefault(corner, []).append(share_figures(log_path))
    if not runs:
        raise spice.SimulationError(f"no ota_match runs in {folder}")
    rows = []
    for corner, figures in runs.items():
        shares = [run["cancelled_pct"] for run in figures]
        mean = statistics.fmean(shares)
        sigma = statistics.stdev(shares) if len(shares) > 1 else 0.0
        rows.append((corner, len(shares), mean, sigma, mean + 5 * sigma, max(shares),
                     max(run["first_gain"] for run in figures)))
    return sorted(rows, key=lambda row: row[4], reverse=True)


def print_share_table(folder):
    print(f"{'corner':<20} {'runs':>4} {'share %':>8} {'sigma %':>8} {'+5 sigma %':>10} {'largest %':>9} "
          f"{'gain V/V':>9}")
    for corner, count, mean, sigma, five_sigma, largest, gain in share_table(folder):
        print(f"{corner:<20} {count:>4} {mean:>8.2f} {sigma:>8.2f} {five_sigma:>10.2f} {largest:>9.2f} {gain:>9.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="otabench")
    parser.add_argument("--codes", choices=("typical", "top", "low"), default="typical")
    parser.add_argument("--path", choices=("i", "q"), default="i")
    parser.add_argument("--wire-params", metavar="NETLIST",
                        help="print OTA1's wire load read from NETLIST as .param lines, and stop")
    parser.add_argument("--share-table", metavar="FOLDER",
                        help="print the cancelled share of the ota_match runs in FOLDER, and stop")
    args = parser.parse_args(argv)
    if args.share_table:
        print_share_table(args.share_table)
        return 0
    if args.wire_params:
        print(f"* OTA1's wire load, generated by python3 -m farsight.otabench from {args.wire_params}")
        print(wire_params(args.wire_params))
        return 0
    corner = spice.Corner.from_environment()
    codes = {"top": TOP_CODES, "low": LOW_CODES}.get(args.codes) or held.nominal_codes()

    figures = {}
    for stage in (1, 2):
        figures.update(measure_stage(stage, corner, codes, args.path))
    figures["code1"], figures["code2"] = codes
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.bench_entry(lambda: main(sys.argv[1:]), "ota")
