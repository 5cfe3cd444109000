"""Parameters of the real-number model from block simulations at one corner and mismatch sample."""

from farsight import coeffs, held, measure, otabench, spice

BITS = coeffs.CODE_BITS
PATHS = ("i", "q")
LEVEL = 0.15
STEP = 0.05

# COMPONENTS
# One copy of every resistor, capacitor, DAC and bank of the core at the top level's sizes. Each
# differential value is the mean of its two legs: Rin, Rdac1, Rdac2 and Rc from their currents at
# the operating point, C1 and C2 from the plate currents at 1 MHz with the virtual grounds held,
# and each bank bit from a step across it with that bit alone set. Values that outlive an analysis
# are kept as shell variables, because each analysis opens a new plot.
COMPONENTS = """* model parameters: components at {corner}
{preamble}
vvdd VDD 0 {vdd}
vvrefp refp 0 {vrefp}
rrefp refp VREFP 1
vvrefn refn 0 {vrefn}
rrefn refn VREFN 1
vvcm vcmref 0 {vcm}
xbias nbias VDD 0 bias
{bit_sources}

* INPUT AND COUPLING RESISTORS
vsp sp 0 {high}
vsn sn 0 {low}
{resistors}

* DACS, DATA HELD
vdi di 0 {vdd}
vdbi dbi 0 0
vdq dq 0 {vdd}
vdbq dbq 0 0
xdaci di dbi d1ip d1in d2ip d2in VREFP VREFN VDD 0 dac
xdacq dq dbq d1qp d1qn d2qp d2qn VREFP VREFN VDD 0 dac
{dac_ports}

* INTEGRATING CAPACITORS
* The OTA outputs are held at the common mode. Left open, every operating point at slow fell into
* source stepping.
xcint1 vg1ip vg1in vg1qp vg1qn o1ip o1in o1qp o1qn p1ip p1in p1qp p1qn cm1i cm1q cm1i cm1q
+ {bits} nbias vcmref VDD 0 cint1
xcint2 vg2ip vg2in vg2qp vg2qn o2ip o2in o2qp o2qn p2ip p2in p2qp p2qn cm2i cm2q cm2i cm2q
+ {bits} nbias vcmref VDD 0 cint2
{plates}
{output_holds}

* BANKS
* ip and qp step the same way, so each string carries the step of its own direction.
vbp bp 0 {step_high}
vbn bn 0 {step_low}
xbank1 bp bn bp bn g1ip g1in g1qp g1qn {bits} VDD 0 xbank
xbank2 bp bn bp bn g2ip g2in g2qp g2qn {bits} VDD 0 xbank
{bank_grounds}

.control
set num_threads=1
op
{static}
alter vdi dc=0
alter vdbi dc={vdd}
alter vdq dc=0
alter vdbq dc={vdd}
op
{dac_low}
{bank_bits}
ac lin 1 1meg 1meg
{capacitors}
.endc
.end
"""


def leg(source, node, reference):
    """ngspice expression of one leg's conductance: the current in its held end over the voltage across it."""
    return f"abs(i({source}))/abs(v({node}) - v({reference}))"


def components_deck(corner):
    top = (spice.ROOT / "spice" / "qdsm.spice").read_text()
    bit_names = " ".join(f"b{bit}" for bit in range(BITS - 1, -1, -1))
    bit_sources = "\n".join(f"vb{bit} b{bit} 0 0" for bit in range(BITS))

    # resistors: positive legs from sp, negative from sn, each into a held virtual ground
    resistors, static = [], []
    for kind, prefix in (("r_in", "xrin"), ("r_c", "xrc")):
        for path in PATHS:
            for side, source in (("p", "sp"), ("n", "sn")):
                name = f"{kind}{path}{side}"
                geometry = spice.instance_geometry(top, f"{prefix}{path}{side}")
                resistors.append(f"x{name} {source} {name} 0 rppd {geometry}")
                resistors.append(f"v{name} {name} 0 {corner.vcm}")
            static.append(f"let {kind}_{path} = 2/({leg(f'v{kind}{path}p', 'sp', 'vcmref')}"
                          f" + {leg(f'v{kind}{path}n', 'sn', 'vcmref')})")
            static.append(f"echo \"{kind}_{path} = $&{kind}_{path}\"")

    # DACs: data high takes VREFP into the p port, low into the n port
    dac_ports, dac_low = [], []
    for stage in (1, 2):
        for path in PATHS:
            for side in ("p", "n"):
                dac_ports.append(f"vd{stage}{path}{side} d{stage}{path}{side} 0 {corner.vcm}")
            high = (f"{leg(f'vd{stage}{path}p', 'VREFP', 'vcmref')}"
                    f" + {leg(f'vd{stage}{path}n', 'VREFN', 'vcmref')}")
            static.append(f"let dac{stage}{path}_high = {high}")
            static.append(f"set dac{stage}{path}_high = $&dac{stage}{path}_high")
            low = (f"{leg(f'vd{stage}{path}p', 'VREFN', 'vcmref')}"
                   f" + {leg(f'vd{stage}{path}n', 'VREFP', 'vcmref')}")
            dac_low.append(f"let r_dac{stage}_{path} = 4/($dac{stage}{path}_high + {low})")
            dac_low.append(f"echo \"r_dac{stage}_{path} = $&r_dac{stage}_{path}\"")

    # capacitors: plates driven at 1 MHz, virtual grounds and OTA outputs held
    plates, output_holds, capacitors = [], [], []
    for stage in (1, 2):
        for path in PATHS:
            for side in ("p", "n"):
                plates.append(f"vg{stage}{path}{side} vg{stage}{path}{side} 0 {corner.vcm}")
                plates.append(f"vp{stage}{path}{side} p{stage}{path}{side} 0 dc {corner.vcm} ac 1")
                output_holds.append(f"vo{stage}{path}{side} o{stage}{path}{side} 0 {corner.vcm}")
            capacitors.append(f"let c{stage}_{path} = real(abs(imag(i(vg{stage}{path}p)) + imag(i(vg{stage}{path}n)))"
                              f"/(4*pi*frequency))")
            capacitors.append(f"echo \"c{stage}_{path} = $&c{stage}_{path}\"")

    # banks: each bit alone; I to Q is the step on bp and bn into the Q virtual grounds
    bank_grounds, bank_bits = [], []
    for stage in (1, 2):
        for node in ("ip", "in", "qp", "qn"):
            bank_grounds.append(f"vg{stage}{node}b g{stage}{node} 0 {corner.vcm}")
    for bit in range(BITS):
        bank_bits.append(f"alter vb{bit} dc={corner.vdd}")
        bank_bits.append("op")
        for stage in (1, 2):
            iq = f"({leg(f'vg{stage}qnb', 'bp', 'vcmref')} + {leg(f'vg{stage}qpb', 'bn', 'vcmref')})/2"
            qi = f"({leg(f'vg{stage}ipb', 'bp', 'vcmref')} + {leg(f'vg{stage}inb', 'bn', 'vcmref')})/2"
            for direction, expression in (("iq", iq), ("qi", qi)):
                name = f"g{stage}_{direction}_b{bit}"
                bank_bits.append(f"let {name} = {expression}")
                bank_bits.append(f"echo \"{name} = $&{name}\"")
        bank_bits.append(f"alter vb{bit} dc=0")

    return COMPONENTS.format(
        corner=corner.name, preamble=corner.preamble(), vdd=corner.vdd, vrefp=corner.vrefp, vrefn=corner.vrefn,
        vcm=corner.vcm, high=corner.vcm + LEVEL, low=corner.vcm - LEVEL, step_high=corner.vcm + STEP,
        step_low=corner.vcm - STEP, bits=bit_names, bit_sources=bit_sources, resistors="\n".join(resistors),
        dac_ports="\n".join(dac_ports), plates="\n".join(plates),
        output_holds="\n".join(output_holds), bank_grounds="\n".join(bank_grounds),
        static="\n".join(static), dac_low="\n".join(dac_low), bank_bits="\n".join(bank_bits),
        capacitors="\n".join(capacitors))


def component_names():
    names = []
    for path in PATHS:
        names += [f"r_in_{path}", f"r_c_{path}", f"r_dac1_{path}", f"r_dac2_{path}", f"c1_{path}", f"c2_{path}"]
    for stage in (1, 2):
        for direction in ("iq", "qi"):
            names += [f"g{stage}_{direction}_b{bit}" for bit in range(BITS)]
    return names


def parse_positive(log, names):
    """Each name printed exactly once in the log as a finite positive number."""
    values = {}
    for name in names:
        value = held.parse_value(log, name)
        if not value > 0 or value == float("inf"):
            raise spice.SimulationError(f"{name} = {value!r} is not a positive number")
        values[name] = value
    return values


def components(corner):
    log = spice.run(components_deck(corner), corner.folder / "model_components", "components")
    return parse_positive(log, component_names())


# OTAS
def otas(corner, codes):
    """A0 (V/V) and unity-gain frequency (Hz) of OTA1 and OTA2 of the I path, from the ota bench's
    gain deck with the real virtual-ground load at these codes."""
    figures = {}
    for stage in (1, 2):
        fields = otabench.stage_fields(stage, corner, codes)
        make_held = fields.pop("held")
        folder = corner.folder / f"model_ota{stage}"
        held.check_hold(held.run(otabench.GAIN.format(held=make_held(ac=0.5), **fields), folder, "gain"))
        freq, (gain,) = measure.read_ac(folder / "gain.txt", 1)
        figures[f"a0_{stage}"] = 10 ** (measure.dc_gain_db(freq, gain) / 20)
        figures[f"gbw_{stage}"] = measure.unity_crossing(freq, gain)
    return figures


# COMPARATORS
# The comparator-offset bench's ramps, one comparator a path on its own clock phase, each loaded
# by its retiming flip-flop and DAC, in one pass of 1 mV a period, since half a millivolt of offset
# moves no figure of the model. The threshold is the differential input at the last clock edge
# before each flip, averaged over the up and the down ramp. The Q ramp starts two periods later, so
# that the two comparators never meet their thresholds at the same edge. The deck takes the
# modulator transient's options, without which it stopped at slow on a timestep too small.
RAMP_HOLD = {"i": 4, "q": 6}

COMPARATORS = """* model parameters: comparator thresholds at {corner}
.param tclk=15.625n periods=24 span=24m
{preamble}
.options vntol=1e-5 abstol=1e-10 rshunt=1e12
vvdd VDD 0 {vdd}
vvrefp refp 0 {vrefp}
rrefp refp VREFP 1
vvrefn refn 0 {vrefn}
rrefn refn VREFN 1
xcrefp VREFP 0 cap_cmim w=81.6u l=81.6u
xcrefn VREFN 0 cap_cmim w=81.6u l=81.6u
vvcm vcmref 0 {vcm}
vclk clks 0 pulse(0 {vdd} 2n 100p 100p {{tclk/2-100p}} {{tclk}})
rclk clks clk 50
xclk clk clki clkq clkdi clkdq VDD 0 clkbuf
cwclki clki 0 10f
cwclkq clkq 0 10f
cwclkdi clkdi 0 10f
cwclkdq clkdq 0 10f
{paths}
.control
set num_threads=1
save v(clki) v(clkq) v(qi) v(qq) v(inpsi) v(innsi) v(inpsq) v(innsq) v(vdd)
set periods = 24
let period = 15.625e-9
let stop = ({last_hold} + 4 + 2*$periods + 1)*period
tran 0.2n $&stop
let period = 15.625e-9
{measures}
{prints}
.endc
.end
"""

PATH_LINES = """vinp{path} inps{path} 0 pwl(0 {{vcm-span/2}} {{{hold}*tclk}} {{vcm-span/2}} {{({hold}+periods)*tclk}} {{vcm+span/2}} {{({hold}+4+periods)*tclk}} {{vcm+span/2}} {{({hold}+4+2*periods)*tclk}} {{vcm-span/2}})
vinn{path} inns{path} 0 pwl(0 {{vcm+span/2}} {{{hold}*tclk}} {{vcm+span/2}} {{({hold}+periods)*tclk}} {{vcm-span/2}} {{({hold}+4+periods)*tclk}} {{vcm-span/2}} {{({hold}+4+2*periods)*tclk}} {{vcm+span/2}})
xrinp{path} inps{path} inp{path} 0 rppd w=2u l=7.7u b=0 m=1
xrinn{path} inns{path} inn{path} 0 rppd w=2u l=7.7u b=0 m=1
cwinp{path} inp{path} 0 40f
cwinn{path} inn{path} 0 40f
x{path} inp{path} inn{path} {clock} q{path} qb{path} VDD 0 comparator
xretime{path} q{path} qb{path} clkd{path} d{path} db{path} pin{path} VDD 0 retime
xdac{path} d{path} db{path} vcmref vcmref vcmref vcmref VREFP VREFN VDD 0 dac
cwq{path} q{path} 0 10f
cwqb{path} qb{path} 0 10f
"""

MEASURES = """  let up_start = {hold}*period
  let down_start = ({hold} + 4 + $periods)*period
  let down_end = ({hold} + 4 + 2*$periods + 1)*period
  let half = v(vdd)[0]/2
  let vdiff = v(inps{path}) - v(inns{path})
  meas tran q_start_{path} find v(q{path}) at=$&up_start
  meas tran q_top_{path} find v(q{path}) at=$&down_start
  if q_start_{path} > half
    echo "q{path} was high below the up ramp: threshold below the ramp"
    quit 1
  end
  if q_top_{path} < half
    echo "q{path} was low above the down ramp: threshold above the ramp"
    quit 1
  end
  let t_rise = 0
  let t_fall = 0
  meas tran t_rise when v(q{path})=$&half rise=1 from=$&up_start to=$&down_start
  meas tran t_fall when v(q{path})=$&half fall=1 from=$&down_start to=$&down_end
  if t_rise < up_start
    echo "q{path} never rose on the up ramp"
    quit 1
  end
  if t_fall < down_start
    echo "q{path} never fell on the down ramp"
    quit 1
  end
  let rise_window = t_rise - period
  let fall_window = t_fall - period
  meas tran edge_up when v({clock})=$&half rise=last from=$&rise_window to=$&t_rise
  meas tran edge_down when v({clock})=$&half rise=last from=$&fall_window to=$&t_fall
  meas tran level_up find vdiff at=$&edge_up
  meas tran level_down find vdiff at=$&edge_down
  let threshold_{path} = (level_up + level_down)/2
  set threshold_{path} = $&threshold_{path}
"""


def comparators_deck(corner):
    clocks = {"i": "clki", "q": "clkq"}
    paths = "".join(PATH_LINES.format(path=path, clock=clocks[path], hold=RAMP_HOLD[path]) for path in PATHS)
    measures = "".join(MEASURES.format(path=path, clock=clocks[path], hold=RAMP_HOLD[path]) for path in PATHS)
    prints = "\n".join(f"echo \"threshold_{path} = $threshold_{path}\"" for path in PATHS)
    return COMPARATORS.format(corner=corner.name, preamble=corner.preamble(), vdd=corner.vdd, vrefp=corner.vrefp,
                              vrefn=corner.vrefn, vcm=corner.vcm, paths=paths, measures=measures, prints=prints,
                              last_hold=max(RAMP_HOLD.values()))


def offsets(log):
    """Offset of each path at its comparator's input, in V: the negated decision threshold."""
    found = {}
    for path in PATHS:
        threshold = held.parse_value(log, f"threshold_{path}")
        if not abs(threshold) < 0.05:
            raise spice.SimulationError(f"comparator threshold of path {path} is {threshold!r} V")
        found[f"offset_{path}"] = -threshold
    return found


def comparators(corner):
    return offsets(spice.run(comparators_deck(corner), corner.folder / "model_comparators", "comparators"))


# WHOLE SET
def blocks(corner):
    """Components and comparator offsets, one deck after the other."""
    return components(corner) | comparators(corner)


def parameters(corner, otas_measured, delays, measured):
    """The model's parameter set at this corner and sample, in its own names and SI units.

    MEASURED holds the components and comparator offsets. OTA1 and OTA2 are measured on the I path,
    and the Q path takes the same figures.
    """
    values = {"fs_hz": coeffs.FS, "vfs": corner.vrefp - corner.vrefn}
    values.update(measured)
    for path, delay in zip(PATHS, delays):
        values[f"delay_{path}"] = delay
        for stage in (1, 2):
            values[f"a0_{stage}_{path}"] = otas_measured[f"a0_{stage}"]
            values[f"gbw_{stage}_{path}"] = otas_measured[f"gbw_{stage}"]
    return values
