"""OTA bench: OTA1 and OTA2 of the I path inside the whole held modulator, at the codes in use."""

import argparse
import re
import sys

from farsight import held, measure, spice

SWEEP = "dec 40 10 10g"

# Codes for FC = 4 MHz, BW = 2 MHz at the slow corner (make coeffs with the slow bank LSB of
# 40 kHz), the highest that the product uses and so the heaviest bank load on every OTA.
TOP_CODES = (89, 119)

STAGES = {
    1: dict(prefix="", out=("oip", "oin"), plate=("pip", "pin"), other=("oqp", "oqn", "pqp", "pqn"),
            cmfb=("cmfbi", "cmci"), cmfb_other=("cmfbq", "cmcq"), vg=("xcore.vg1ip", "xcore.vg1in"),
            codes="c1", resistors=("w=2.83u l=35.8u", "w=2.83u l=35.8u")),
    2: dict(prefix="ota2_", out=("o2ip", "o2in"), plate=("p2ip", "p2in"), other=("o2qp", "o2qn", "p2qp", "p2qn"),
            cmfb=("cmfb2i", "cmc2i"), cmfb_other=("cmfb2q", "cmc2q"), vg=("xcore.vg2ip", "xcore.vg2in"),
            codes="c2", resistors=("w=2u l=20.7u", "w=2u l=36.5u")),
}

# COPY OF THE VIRTUAL GROUND
# The plates of the OTA under test close the loop at DC only (1 GH), so at AC the OTA drives a
# separate copy of its integrating capacitor into a copy of its virtual-ground network, and
# v(out)/v(in) is the OTA's own gain, free of the capacitor's feedthrough. The copy carries the
# two resistors into that node, a bank at the same code, the wire load, and a copy of the input
# pair and its replica, read from the OTA's own netlist, with their tails from a reference of
# their own and their drains held at the common mode. The first stage has little gain at the
# unity-gain frequency, so the pair's Miller share is left out.
COPY = """xcopyp copyp {outp} cap_cmim {c1_size}
xcopyn copyn {outn} cap_cmim {c1_size}
xrfirstp copyp vcmcopy 0 rppd {r_first} b=0 m=1
xrfirstn copyn vcmcopy 0 rppd {r_first} b=0 m=1
xrsecondp copyp vcmcopy 0 rppd {r_second} b=0 m=1
xrsecondn copyn vcmcopy 0 rppd {r_second} b=0 m=1
xbankcopy vcmcopy vcmcopy vcmcopy vcmcopy copyp copyn vcmcopy vcmcopy {code_names} VDD 0 xbank
cwirep copyp 0 25f
cwiren copyn 0 25f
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


def stage_fields(stage, corner, codes):
    spec = STAGES[stage]
    code_names, _ = held.code_pins(spec["codes"], codes[stage - 1], corner.vdd)
    fields = dict(stage=stage, corner=corner.name, sweep=SWEEP, vdd=corner.vdd, outp=spec["out"][0], outn=spec["out"][1],
                  platep=spec["plate"][0], platen=spec["plate"][1], oqp=spec["other"][0], oqn=spec["other"][1],
                  pqp=spec["other"][2], pqn=spec["other"][3], cmfb=spec["cmfb"][0], cmc=spec["cmfb"][1],
                  cmfbq=spec["cmfb_other"][0], cmcq=spec["cmfb_other"][1], vgp=spec["vg"][0], vgn=spec["vg"][1],
                  joined=held.FIRST_JOINED if stage == 2 else "")
    fields["copy"] = COPY.format(outp=fields["outp"], outn=fields["outn"], c1_size=held.C1_SIZE,
                                 r_first=spec["resistors"][0], r_second=spec["resistors"][1],
                                 code_names=code_names, vcm=corner.vcm, pair=pair_copy(corner.netlist))
    balance = SECOND_BALANCE.format(rdac2=device_line(corner.netlist, "dac", "XR2", "rppd"))
    fields["held"] = lambda ac_i=0: held.held_modulator(corner, ac_i=ac_i, codes=codes, open_second=stage == 2,
                                                        extra=balance)
    return fields


def measure_stage(stage, corner, codes):
    fields = stage_fields(stage, corner, codes)
    make_held = fields.pop("held")
    folder = corner.folder / f"ota{stage}"

    held.check_hold(held.run(GAIN.format(held=make_held(ac_i=0.5), **fields), folder / "gain", "gain"))
    freq, (gain,) = measure.read_ac(folder / "gain" / "gain.txt", 1)

    held.check_hold(held.run(DIFFERENTIAL.format(held=make_held(), **fields), folder / "dm", "dm"))
    freq_dm, (va, ia, vc, ic) = measure.read_ac(folder / "dm" / "tian.txt", 4)
    loop_dm = measure.tian_loop_gain(va, ia, vc, ic)

    held.check_hold(held.run(COMMON_MODE.format(held=make_held(), **fields), folder / "cm", "cm"))
    freq_cm, (va, ia, vc, ic) = measure.read_ac(folder / "cm" / "tian.txt", 4)
    loop_cm = measure.tian_loop_gain(va, ia, vc, ic)

    prefix = STAGES[stage]["prefix"]
    return {
        f"{prefix}gain_db": measure.dc_gain_db(freq, gain),
        f"{prefix}ugb_mhz": measure.unity_crossing(freq, gain) / 1e6,
        f"{prefix}pm_deg": measure.phase_margin(freq_dm, loop_dm),
        f"{prefix}cm_pm_deg": measure.phase_margin(freq_cm, loop_cm),
        f"{prefix}loop_crossing_mhz": measure.unity_crossing(freq_dm, loop_dm) / 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="otabench")
    parser.add_argument("--codes", choices=("typical", "top"), default="typical")
    args = parser.parse_args(argv)
    corner = spice.Corner.from_environment()
    codes = TOP_CODES if args.codes == "top" else held.nominal_codes()

    figures = {}
    for stage in STAGES:
        figures.update(measure_stage(stage, corner, codes))
    figures["code1"], figures["code2"] = codes
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.bench_entry(lambda: main(sys.argv[1:]), "ota")
