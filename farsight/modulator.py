"""Whole-modulator bench: the transistor deck at one corner, then demodulation of both bitstreams."""

import math
import os

import numpy as np

from farsight import coeffs, demod, held, measure, spice

CENTRE_HZ = 1e6
BANDWIDTH_HZ = 2e6
TONE_HZ = 1e6
FS = coeffs.FS
PERIOD = 1 / FS
SETTLE = 0.5e-6
RECORD = 4e-6
FIRST_EDGE = 1e-9
AMPLITUDE_DBFS = -6.0
BITS = coeffs.CODE_BITS

BANK_DECK = """* bank conductance against C1
{preamble}
vvdd VDD 0 {vdd}
xbank oip oin oqp oqn vgip vgin vgqp vgqn {codes} VDD 0 xbank
voip oip 0 {high}
voin oin 0 {vcm}
voqp oqp 0 {high}
voqn oqn 0 {vcm}
vvgip vgip 0 {vcm}
vvgin vgin 0 {vcm}
vvgqp vgqp 0 {vcm}
vvgqn vgqn 0 {vcm}
{code_sources}
xc1 cap 0 cap_cmim {c1_size}
vcap cap 0 dc {vcm} ac 1
.control
set num_threads=1
op
echo "bank_g = $&i(vvgip)"
ac lin 1 1e6 1e6
let c1 = -imag(i(vcap)) / (2 * pi * 1e6)
echo "c1_f = $&c1"
.endc
.end
"""

# At reltol 1e-4 the record took 300 s of CPU a microsecond. At 1e-3 both gear and trapezoidal
# integration stopped on a timestep too small at the reference node, whose decoupling cap_cmim
# has a 0.55 ps internal node, unless vntol and abstol are tightened.
TRAN_DECK = """* modulator at {corner}
{preamble}
.options reltol=1e-3 method=gear vntol=1e-5 abstol=1e-10
vvdd VDD 0 {vdd}
vvrefp refp 0 {vrefp}
rrefp refp VREFP 1
vvrefn refn 0 {vrefn}
rrefn refn VREFN 1
vclk clksrc 0 pulse(0 {vdd} {first_edge} 100p 100p {high_time} {period})
rclk clksrc CLK 50

* complex tone at +f: Q lags I by 90 degrees
vip ipsrc 0 sin({vcm} {leg} {tone} 0 0 90)
vin insrc 0 sin({vcm} {leg} {tone} 0 0 -90)
vqp qpsrc 0 sin({vcm} {leg} {tone} 0 0 0)
vqn qnsrc 0 sin({vcm} {leg} {tone} 0 0 180)
rip ipsrc INIP 50
rin insrc ININ 50
rqp qpsrc INQP 50
rqn qnsrc INQN 50

xdut VDD 0 VREFP VREFN CLK INIP ININ INQP INQN DOUTI DOUTQ {codes1} {codes2} qdsm
{code_sources}
cloadi DOUTI 0 10f
cloadq DOUTQ 0 10f

.control
set num_threads=1
save v(douti) v(doutq) {outputs} i(vvdd) i(vvrefp) i(vvrefn)
tran 0.1n {stop} 0 0.5n
set wr_singlescale
wrdata tran.txt v(douti) v(doutq) {outputs} i(vvdd) i(vvrefp) i(vvrefn)
.endc
.end
"""

OUTPUTS = ["xdut.oip", "xdut.oin", "xdut.oqp", "xdut.oqn",
           "xdut.xcore.o2ip", "xdut.xcore.o2in", "xdut.xcore.o2qp", "xdut.xcore.o2qn"]


def parse_figure(log, name):
    for line in log.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=", 1)[1])
    raise spice.SimulationError(f"{name} missing from the log")


def bank_lsb(corner):
    """LSB pole frequency of the bank, with its switches, against C1 at this corner."""
    top = 2 ** BITS - 1
    names, sources = held.code_pins("c", top, corner.vdd)
    deck = BANK_DECK.format(preamble=corner.preamble(), vdd=corner.vdd, vcm=corner.vcm,
                            high=corner.vcm + 0.01, codes=names, code_sources="\n".join(sources),
                            c1_size=held.C1_SIZE)
    log = spice.run(deck, corner.folder, "bank")
    conductance = parse_figure(log, "bank_g") / 0.01
    c1 = parse_figure(log, "c1_f")
    if not (conductance > 0 and c1 > 0):
        raise spice.SimulationError(f"bank conductance {conductance:g} S or C1 {c1:g} F not positive")
    return conductance / top / (2 * math.pi * c1), c1


def transient(corner, codes):
    names1, sources1 = held.code_pins("c1", codes[0], corner.vdd)
    names2, sources2 = held.code_pins("c2", codes[1], corner.vdd)
    full_scale = corner.vrefp - corner.vrefn
    leg = full_scale * 10 ** (AMPLITUDE_DBFS / 20) / 2
    deck = TRAN_DECK.format(
        corner=corner.name, preamble=corner.preamble(), vdd=corner.vdd, vrefp=corner.vrefp,
        vrefn=corner.vrefn, vcm=corner.vcm, first_edge=FIRST_EDGE, high_time=PERIOD / 2 - 100e-12,
        period=PERIOD, leg=leg, tone=TONE_HZ, codes1=names1, codes2=names2,
        code_sources="\n".join(sources1 + sources2), outputs=" ".join(f"v({n})" for n in OUTPUTS),
        stop=SETTLE + RECORD + PERIOD)
    before = os.times()
    spice.run(deck, corner.folder, "tran")
    after = os.times()
    data = measure.read_wrdata(corner.folder / "tran.txt", 3 + len(OUTPUTS) + 3)
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return data, cpu


def figures(data, corner, codes, lsb_hz):
    t = data[:, 0]
    samples = int(round((t[-1] - FIRST_EDGE) / PERIOD)) - 1
    expected = int(round((SETTLE + RECORD) / PERIOD)) - 1
    at = FIRST_EDGE + (np.arange(samples) + 0.5) * PERIOD
    i_bits = demod.levels_to_bits(np.interp(at, t, data[:, 1]), corner.vdd)
    q_bits = demod.levels_to_bits(np.interp(at, t, data[:, 2]), corner.vdd)
    settle = int(round(SETTLE / PERIOD))
    tone = demod.demodulate(i_bits, q_bits, TONE_HZ, FS, settle=settle, expected=expected)

    expected_amplitude = 10 ** (AMPLITUDE_DBFS / 20)
    after = t >= SETTLE
    outputs = [data[after, 3 + n] for n in range(len(OUTPUTS))]
    currents = data[:, 3 + len(OUTPUTS):]
    power = measure.average_power(t, [(corner.vdd, -currents[:, 0]), (corner.vrefp, -currents[:, 1]),
                                      (corner.vrefn, -currents[:, 2])], start=SETTLE)
    return {
        "amp_err_db": 20 * math.log10(tone.amplitude / expected_amplitude),
        "q_lag_deg": tone.q_lag_deg,
        "headroom_mv": measure.headroom_mv(outputs, corner.vdd),
        "power_mw": 1e3 * power,
        "amp_i_dbfs": 20 * math.log10(tone.amplitude_i),
        "amp_q_dbfs": 20 * math.log10(tone.amplitude_q),
        "image_dbc": -tone.image_rejection_db,
        "tone_sign": tone.sign,
        "code1": codes[0],
        "code2": codes[1],
        "lsb_khz": lsb_hz / 1e3,
    }


def main():
    corner = spice.Corner.from_environment()
    lsb_hz, c1 = bank_lsb(corner)
    design = coeffs.design(CENTRE_HZ, BANDWIDTH_HZ, lsb_hz=lsb_hz, count=2048)
    data, cpu_s = transient(corner, design.codes)
    result = figures(data, corner, design.codes, lsb_hz)
    result["c1_pf"] = c1 * 1e12
    result["tran_cpu_s"] = cpu_s
    spice.print_figures(result)
    return 0


if __name__ == "__main__":
    spice.bench_entry(main, "modulator")
