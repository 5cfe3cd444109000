"""Parameters of the real-number model from block simulations at one corner and mismatch sample."""

from farsight import blockdecks, coeffs, held, measure, otabench, spice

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
    """A0 (V/V), unity-gain frequency (Hz), its excess phase (deg) and the single pole that lags as
    the OTA does (Hz) of OTA1 and OTA2 of each path, from the ota bench's gain deck with the real
    virtual-ground load at these codes. Keys a0_1 and gbw_1 are the I path's, a0_1_q and gbw_1_q
    the Q path's."""
    figures = {}
    for path in PATHS:
        suffix = "" if path == "i" else f"_{path}"
        for stage in (1, 2):
            fields = otabench.stage_fields(stage, corner, codes, path)
            make_held = fields.pop("held")
            folder = corner.folder / f"model_ota{stage}{suffix}"
            held.check_hold(held.run(otabench.GAIN.format(held=make_held(ac=0.5), **fields), folder, "gain"))
            freq, (gain,) = measure.read_ac(folder / "gain.txt", 1)
            figures[f"a0_{stage}{suffix}"] = 10 ** (measure.dc_gain_db(freq, gain) / 20)
            unity, excess, equivalent = measure.single_pole_equivalent(freq, gain)
            figures[f"gbw_{stage}{suffix}"] = unity
            figures[f"excess_{stage}{suffix}"] = excess
            figures[f"gbw_eq_{stage}{suffix}"] = equivalent
    return figures


# COMPARATORS
# Each path's threshold from the comparator-offset bench's deck: both comparators behind the clock
# buffer, each loaded by its retiming flip-flop and DAC, found by bisection after a decision of each
# sign and averaged over the two, which takes out the comparator's memory of its last decision.
def offsets(found):
    """Offset of each path at its comparator's input, in V: the negated decision threshold."""
    offsets = {}
    for path in PATHS:
        threshold = found[f"threshold_{path}_mv"] * 1e-3
        if not abs(threshold) < 0.024:
            raise spice.SimulationError(f"comparator threshold of path {path} is {threshold!r} V")
        offsets[f"offset_{path}"] = -threshold
    return offsets


def comparators(corner):
    return offsets(blockdecks.figures(corner, "comparator_offset"))


# OTA OFFSETS
# Each of the four OTAs in resistive feedback, from the OTA offset deck. The offset is the OTA's
# input difference vgin - vgip at zero output, as ota_match prints it for OTA1 of the I path.
OTA_OFFSETS = ("vos_1_i", "vos_1_q", "vos_2_i", "vos_2_q")


def ota_offsets(corner):
    found = blockdecks.figures(corner, "ota_offsets")
    offsets = {}
    for name in OTA_OFFSETS:
        offset = found[f"{name}_mv"] * 1e-3
        if not abs(offset) < 0.02:
            raise spice.SimulationError(f"OTA offset {name} is {offset!r} V")
        offsets[name] = offset
    return offsets


# WHOLE SET
def blocks(corner):
    """Components, comparator and OTA offsets, one deck after the other."""
    return components(corner) | comparators(corner) | ota_offsets(corner)


def parameters(corner, otas_measured, delays, measured):
    """The model's parameter set at this corner and sample, in its own names and SI units.

    MEASURED holds the components and comparator offsets, and OTAS_MEASURED each path's own OTA1
    and OTA2. The model's OTA is one pole, so it takes the single pole that lags as the OTA's gain
    deck does, which the replay of the transistor records follows more closely than one at the
    unity-gain frequency (design notes, model replay).
    """
    values = {"fs_hz": coeffs.FS, "vfs": corner.vrefp - corner.vrefn}
    values.update(measured)
    for path, delay in zip(PATHS, delays):
        suffix = "" if path == "i" else f"_{path}"
        values[f"delay_{path}"] = delay
        for stage in (1, 2):
            values[f"a0_{stage}_{path}"] = otas_measured[f"a0_{stage}{suffix}"]
            values[f"gbw_{stage}_{path}"] = otas_measured[f"gbw_eq_{stage}{suffix}"]
    return values
