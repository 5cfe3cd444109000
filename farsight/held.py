"""The modulator with its clock held, for the small-signal benches."""

from farsight import coeffs

C1_SIZE = "w=105.15u l=105.15u"
RIN_SIZE = "w=2u l=25.27u"

# Clock held low and both comparator outputs held at one by the bench, because the SR latches
# are bistable and an operating point leaves them metastable. Each input leg sits at the reference
# level that cancels its held DAC1 current (0.9 V on the positive leg, 0.3 V on the negative), so
# that only the integrators' own offsets move the first integrator from its common mode.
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
vholdi DOUTI 0 {vdd}
vholdq DOUTQ 0 {vdd}
"""

CORE = ("xcore VDD 0 VREFP VREFN CLK INIP ININ INQP INQN DOUTI DOUTQ {codes1} {codes2} "
        "oip oin oqp oqn pip pin pqp pqn cmfbi cmfbq cmci cmcq qdsm_core")


def code_pins(prefix, code, vdd):
    bits = range(coeffs.CODE_BITS - 1, -1, -1)
    names = [f"{prefix}_{bit}" for bit in bits]
    sources = [f"v{name} {name} 0 {vdd if code >> bit & 1 else 0}" for name, bit in zip(names, bits)]
    return " ".join(names), sources


def nominal_codes():
    """Codes of the typical design; the small-signal benches don't follow RC."""
    return coeffs.choose_code(422650, coeffs.LSB_HZ, 50, 250e6, 2 / 3.3e3, coeffs.C_INT, [], "bank 1"), \
        coeffs.choose_code(1577350, coeffs.LSB_HZ, 50, 250e6, 1 / 2709 + 1 / 4756, coeffs.C_INT, [], "bank 2")


def held_modulator(corner, ac_i=0, ac_q=0):
    """Deck lines of the held modulator; the core's loop-break pairs are left for the caller."""
    codes = nominal_codes()
    names1, sources1 = code_pins("c1", codes[0], corner.vdd)
    names2, sources2 = code_pins("c2", codes[1], corner.vdd)
    text = HELD.format(preamble=corner.preamble(), vdd=corner.vdd, vrefp=corner.vrefp, vrefn=corner.vrefn,
                       ac_i=ac_i, ac_q=ac_q, code_sources="\n".join(sources1 + sources2))
    return text + CORE.format(codes1=names1, codes2=names2) + "\n"
