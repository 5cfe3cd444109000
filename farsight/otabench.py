"""OTA bench: OTA1 of the I path inside cint1, with the whole held modulator as its load."""

from farsight import held, measure, spice

SWEEP = "dec 40 10 10g"

# The integrating capacitors' plates close the loop at DC through 1 GH only, so at AC the OTA drives a
# separate copy of C1 into a copy of its virtual-ground network (Rin, Rdac1 and the estimated 0.5 pF
# of gates, switches and wire) and v(out)/v(in) is the OTA's own gain, free of C1's feedthrough.
GAIN = """* OTA gain at {corner}
{held}
lbip oip pip 1g
lbin oin pin 1g
lbqp oqp pqp 1g
lbqn oqn pqn 1g
vcmi cmfbi cmci 0
vcmq cmfbq cmcq 0
xcopyp oip copyp cap_cmim {c1_size}
xcopyn oin copyn cap_cmim {c1_size}
xrinp copyp vcmcopy 0 rppd {rin_size} b=0 m=1
xrinn copyn vcmcopy 0 rppd {rin_size} b=0 m=1
xrdacp copyp vcmcopy 0 rppd {rin_size} b=0 m=1
xrdacn copyn vcmcopy 0 rppd {rin_size} b=0 m=1
cgatep copyp 0 0.5p
cgaten copyn 0 0.5p
vcopy vcmcopy 0 {vcm}
.control
set num_threads=1
op
ac {sweep}
let gain = v(oip, oin) / v(xcore.vg1in, xcore.vg1ip)
set wr_singlescale
wrdata gain.txt gain
.endc
.end
"""

# Tian probes: a series voltage source with its positive terminal on the return side and a current
# into the driven side. The differential pair is driven odd (+1 on p, -1 on n).
DIFFERENTIAL = """* OTA differential loop at {corner}
{held}
vtp pip oip 0 ac 1
vtn pin oin 0 ac 1 180
itp 0 oip 0 ac 0
itn 0 oin 0 ac 0 180
lbqp oqp pqp 0
lbqn oqn pqn 0
vcmi cmfbi cmci 0
vcmq cmfbq cmcq 0
.control
set num_threads=1
op
ac {sweep}
let va = (v(oip) - v(oin)) / 2
let ia = (i(vtp) - i(vtn)) / 2
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac {sweep}
let vc = (v(oip) - v(oin)) / 2
let ic = (i(vtp) - i(vtn)) / 2
set wr_singlescale
wrdata tian.txt ac1.va ac1.ia vc ic
.endc
.end
"""

COMMON_MODE = """* OTA common-mode loop at {corner}
{held}
lbip oip pip 0
lbin oin pin 0
lbqp oqp pqp 0
lbqn oqn pqn 0
vtc cmci cmfbi 0 ac 1
itc 0 cmfbi 0 ac 0
vcmq cmfbq cmcq 0
.control
set num_threads=1
op
ac {sweep}
let va = v(cmfbi)
let ia = i(vtc)
alter vtc acmag = 0
alter itc acmag = 1
ac {sweep}
let vc = v(cmfbi)
let ic = i(vtc)
set wr_singlescale
wrdata tian.txt ac1.va ac1.ia vc ic
.endc
.end
"""


def main():
    corner = spice.Corner.from_environment()
    common = dict(corner=corner.name, sweep=SWEEP, vcm=corner.vcm,
                  c1_size=held.C1_SIZE, rin_size=held.RIN_SIZE)

    spice.run(GAIN.format(held=held.held_modulator(corner, ac_i=0.5), **common), corner.folder / "gain", "gain")
    freq, (gain,) = measure.read_ac(corner.folder / "gain" / "gain.txt", 1)

    spice.run(DIFFERENTIAL.format(held=held.held_modulator(corner), **common), corner.folder / "dm", "dm")
    freq_dm, (va, ia, vc, ic) = measure.read_ac(corner.folder / "dm" / "tian.txt", 4)
    loop_dm = measure.tian_loop_gain(va, ia, vc, ic)

    spice.run(COMMON_MODE.format(held=held.held_modulator(corner), **common), corner.folder / "cm", "cm")
    freq_cm, (va, ia, vc, ic) = measure.read_ac(corner.folder / "cm" / "tian.txt", 4)
    loop_cm = measure.tian_loop_gain(va, ia, vc, ic)

    figures = {
        "gain_db": measure.dc_gain_db(freq, gain),
        "ugb_mhz": measure.unity_crossing(freq, gain) / 1e6,
        "pm_deg": measure.phase_margin(freq_dm, loop_dm),
        "cm_pm_deg": measure.phase_margin(freq_cm, loop_cm),
        "loop_crossing_mhz": measure.unity_crossing(freq_dm, loop_dm) / 1e6,
    }
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.bench_entry(main, "ota")
