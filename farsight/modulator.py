"""Whole-modulator bench: the transistor deck at one corner, then demodulation of both bitstreams."""

import argparse
import dataclasses
import math
import os
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np

from farsight import blockdecks, coeffs, demod, held, measure, model, modelparams, spice

CENTRE_HZ = 1e6
BANDWIDTH_HZ = 2e6
TONE_HZ = 1e6
FS = coeffs.FS
PERIOD = 1 / FS
SETTLE = 0.5e-6
RECORD = 4e-6
FIRST_EDGE = 1e-9
AMPLITUDE_DBFS = -6.0
SOURCE_OHM = 50
BITS = coeffs.CODE_BITS
TOP_NETLIST = spice.ROOT / "spice" / "qdsm.spice"

# The 32 us record stopped at 8.5 us on a timestep too small at VREFP with ten Newton iterations a
# time point. With a hundred the 16 us record runs through at tt (161 s of CPU a simulated us), and
# the bench's own record takes the same option. At slow the record still stopped the same way, at a
# different time for each pair of codes. A 1 TOhm shunt on every node (rshunt) carried the 4.5 us
# records through, where a larger gmin did not. With the shunt a 16 us record at slow still stopped,
# which the step limit in the transient deck mends. Whether the shunt is still needed with that limit
# has not been run.
TRAN_OPTIONS = "itl4=100 rshunt=1e12"
MAX_STEP = 0.5e-9

# Power at the top of the supply range, from a short record of its own for the datasheet
HIGH_VDD = 1.32
HIGH_RECORD = 1e-6

# OTA figures of the first code choice, before the OTAs are measured at those codes
DEFAULT_OTAS = {"a0_1": 10 ** (50 / 20), "gbw_1": 250e6, "a0_2": 10 ** (50 / 20), "gbw_2": 250e6}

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

# Small-signal conductance of Rc (the top level's geometry) and of the DAC's second-integrator port
# with the DAC driving one, both at the common mode
LOADS_DECK = """* second-integrator resistors as built
{preamble}
vvdd VDD 0 {vdd}
vvrefp VREFP 0 {vrefp}
vvrefn VREFN 0 {vrefn}
xrc rca rcb 0 rppd {rc_geometry}
vrca rca 0 dc {vcm} ac 1
vrcb rcb 0 {vcm}
xdac VDD 0 vg1p vg1n vg2p vg2n VREFP VREFN VDD 0 dac
vvg1p vg1p 0 {vcm}
vvg1n vg1n 0 {vcm}
vvg2p vg2p 0 dc {vcm} ac 1
vvg2n vg2n 0 {vcm}
.control
set num_threads=1
op
ac lin 1 1e3 1e3
let rc = -1 / real(i(vrca))
let rdac2 = -1 / real(i(vvg2p))
echo "rc_ohm = $&rc"
echo "r_dac2_ohm = $&rdac2"
.endc
.end
"""

# At reltol 1e-4 the record took 300 s of CPU a microsecond. At 1e-3 both gear and trapezoidal
# integration stopped on a timestep too small at the reference node, whose decoupling cap_cmim
# has a 0.55 ps internal node, unless vntol and abstol are tightened.
# Steps are held to 0.5 ns. With that limit a 16 us record at slow of an earlier core stopped at
# 9.79 us on a timestep too small named at VREFP, where 0.2 and 0.1 ns ran through. The present
# core runs the same record through with 0.5 ns.
TRAN_DECK = """* modulator at {corner}
{preamble}
.options reltol=1e-3 method=gear vntol=1e-5 abstol=1e-10 {options}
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
rip ipsrc INIP {source}
rin insrc ININ {source}
rqp qpsrc INQP {source}
rqn qnsrc INQN {source}

xdut VDD 0 VREFP VREFN CLK INIP ININ INQP INQN DOUTI DOUTQ {codes1} {codes2} qdsm
{code_sources}
cloadi DOUTI 0 10f
cloadq DOUTQ 0 10f

.control
set num_threads=1
save v(douti) v(doutq) {outputs} i(vvdd) i(vvrefp) i(vvrefn)
tran 0.1n {stop} 0 {max_step}
set wr_singlescale
wrdata tran.txt v(douti) v(doutq) {outputs} i(vvdd) i(vvrefp) i(vvrefn)
.endc
.end
"""

OUTPUTS = ["xdut.oip", "xdut.oin", "xdut.oqp", "xdut.oqn",
           "xdut.o2ip", "xdut.o2in", "xdut.o2qp", "xdut.o2qn"]
GROUNDS = ["xdut.xcore.vg1ip", "xdut.xcore.vg1in", "xdut.xcore.vg1qp", "xdut.xcore.vg1qn",
           "xdut.xcore.vg2ip", "xdut.xcore.vg2in", "xdut.xcore.vg2qp", "xdut.xcore.vg2qn"]
SAVED = OUTPUTS + GROUNDS
CURRENTS = 3 + len(SAVED)           # first column of i(vvdd), i(vvrefp), i(vvrefn)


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


def second_loads(corner):
    """Rc and the DAC's Rdac2 port resistance, in Ohm, at this corner."""
    geometry = spice.instance_geometry(TOP_NETLIST.read_text(), "xrcip")
    deck = LOADS_DECK.format(preamble=corner.preamble(), vdd=corner.vdd, vrefp=corner.vrefp,
                             vrefn=corner.vrefn, vcm=corner.vcm, rc_geometry=geometry)
    log = spice.run(deck, corner.folder, "loads")
    rc, r_dac2 = parse_figure(log, "rc_ohm"), parse_figure(log, "r_dac2_ohm")
    if not (rc > 0 and r_dac2 > 0):
        raise spice.SimulationError(f"Rc {rc:g} or Rdac2 {r_dac2:g} Ohm not positive")
    return rc, r_dac2


def loop_delay(corner):
    """Clock-to-DAC1 delay of each path, in s, from the loop-delay bench's deck at this corner."""
    found = blockdecks.figures(corner, "loop_delay")
    delays = [found[name] * 1e-9 for name in ("delay_i_ns", "delay_q_ns")]
    if not all(0 < delay < PERIOD / 2 for delay in delays):
        raise spice.SimulationError(f"loop delay {delays} s outside (0, Ts/2)")
    return delays


def transient(corner, codes, record=RECORD, options="", max_step=MAX_STEP):
    names1, sources1 = held.code_pins("c1", codes[0], corner.vdd)
    names2, sources2 = held.code_pins("c2", codes[1], corner.vdd)
    full_scale = corner.vrefp - corner.vrefn
    leg = full_scale * 10 ** (AMPLITUDE_DBFS / 20) / 2
    deck = TRAN_DECK.format(
        corner=corner.name, preamble=corner.preamble(), vdd=corner.vdd, vrefp=corner.vrefp,
        vrefn=corner.vrefn, vcm=corner.vcm, first_edge=FIRST_EDGE, high_time=PERIOD / 2 - 100e-12,
        period=PERIOD, leg=leg, tone=TONE_HZ, codes1=names1, codes2=names2,
        code_sources="\n".join(sources1 + sources2), outputs=" ".join(f"v({n})" for n in SAVED),
        stop=SETTLE + record + PERIOD, options=options, source=SOURCE_OHM, max_step=max_step)
    _, cpu = spice.run_timed(deck, corner.folder, "tran")
    data = measure.read_wrdata(corner.folder / "tran.txt", CURRENTS + 3)
    return data, cpu


def bitstreams(data, corner):
    """Both comparator outputs sampled mid-period, as +1/-1."""
    t = data[:, 0]
    samples = int(round((t[-1] - FIRST_EDGE) / PERIOD)) - 1
    at = FIRST_EDGE + (np.arange(samples) + 0.5) * PERIOD
    return (demod.levels_to_bits(np.interp(at, t, data[:, 1]), corner.vdd),
            demod.levels_to_bits(np.interp(at, t, data[:, 2]), corner.vdd))


def figures(data, corner, codes, lsb_hz, record=RECORD):
    t = data[:, 0]
    expected = int(round((SETTLE + record) / PERIOD)) - 1
    i_bits, q_bits = bitstreams(data, corner)
    settle = int(round(SETTLE / PERIOD))
    tone = demod.demodulate(i_bits, q_bits, TONE_HZ, FS, settle=settle, expected=expected)

    expected_amplitude = 10 ** (AMPLITUDE_DBFS / 20)
    after = t >= SETTLE
    outputs = [data[after, 3 + n] for n in range(len(OUTPUTS))]
    return {
        "amp_err_db": 20 * math.log10(tone.amplitude / expected_amplitude),
        "q_lag_deg": tone.q_lag_deg,
        "headroom_mv": measure.headroom_mv(outputs, corner.vdd),
        "power_mw": 1e3 * drawn_power(data, corner),
        "amp_i_dbfs": 20 * math.log10(tone.amplitude_i),
        "amp_q_dbfs": 20 * math.log10(tone.amplitude_q),
        "image_dbc": -tone.image_rejection_db,
        "tone_sign": tone.sign,
        "code1": codes[0],
        "code2": codes[1],
        "lsb_khz": lsb_hz / 1e3,
    }


def drawn_power(data, corner):
    """Power drawn from VDD after settling, the references counted as buffers on VDD."""
    currents = -data[:, CURRENTS:]
    return measure.drawn_power(data[:, 0], corner.vdd, currents[:, 0], [currents[:, 1], currents[:, 2]],
                               start=SETTLE)


def built_values(corner):
    """Bank LSB, C1, loop delay and second-integrator resistors as built at this corner."""
    lsb_hz, c1 = bank_lsb(corner)
    delays = loop_delay(corner)
    rc, r_dac2 = second_loads(corner)
    return {"lsb_hz": lsb_hz, "c1_pf": c1 * 1e12, "delay_ns": max(delays) * 1e9, "delays": delays,
            "rc_ohm": rc, "r_dac2_ohm": r_dac2}


def codes_for(built, otas, fc=CENTRE_HZ, bandwidth=BANDWIDTH_HZ):
    """Codes from the coefficient tool with the values as built and each OTA's gain and unity gain."""
    design = coeffs.design(fc, bandwidth, delay=built["delay_ns"] * 1e-9, lsb_hz=built["lsb_hz"],
                           a0_db=20 * math.log10(otas["a0_1"]), gbw_hz=otas["gbw_1"],
                           a0_2_db=20 * math.log10(otas["a0_2"]), gbw_2_hz=otas["gbw_2"],
                           count=2048, rc_ohm=built["rc_ohm"], r_dac2_ohm=built["r_dac2_ohm"])
    return design.codes


def choose_codes(corner):
    """Codes for this corner from the measured bank LSB, loop delay, second-integrator resistors and
    OTAs. The OTAs are measured at the codes that the tool's default OTA gives, and the codes are
    then chosen again with the I path's figures. Both paths' figures are kept."""
    built = built_values(corner)
    guess = codes_for(built, DEFAULT_OTAS)
    otas = modelparams.otas(corner, guess)
    codes = codes_for(built, otas)
    for suffix in ("", "_q"):
        for stage in (1, 2):
            built[f"a0_{stage}{suffix}_db"] = 20 * math.log10(otas[f"a0_{stage}{suffix}"])
            built[f"gbw_{stage}{suffix}_mhz"] = otas[f"gbw_{stage}{suffix}"] / 1e6
    return codes, built, otas


# THE MODEL UNDER THE DECK'S STIMULUS
# The deck's 50 Ohm sources add to each Rin, and the model's edges fall where the deck's clock
# edges do, so the tone's phase at its first edge is that of the deck.
DECK_PHASE_DEG = 360 * TONE_HZ * FIRST_EDGE


def deck_parameters(values):
    parameters = dict(values)
    for path in modelparams.PATHS:
        parameters[f"r_in_{path}"] += SOURCE_OHM
    return parameters


def deck_amplitude(corner):
    return (corner.vrefp - corner.vrefn) * 10 ** (AMPLITUDE_DBFS / 20)


def model_bits(values, corner, codes, record, phase_deg=0.0):
    """I and Q bits of the real-number model under the transistor deck's stimulus, the tone's phase
    at the first edge moved by phase_deg."""
    samples = int(round((SETTLE + record) / PERIOD)) + 1
    return model.run(deck_parameters(values), deck_amplitude(corner), TONE_HZ, samples, codes, settle=0,
                     phase_deg=DECK_PHASE_DEG + phase_deg)


def model_amplitude(values, corner, codes, record=RECORD):
    """Demodulated tone of the real-number model under the transistor deck's stimulus and record."""
    i_bits, q_bits = model_bits(values, corner, codes, record)
    expected = int(round((SETTLE + record) / PERIOD)) - 1
    tone = demod.demodulate(i_bits, q_bits, TONE_HZ, FS, settle=int(round(SETTLE / PERIOD)), expected=expected)
    return tone.amplitude


# REPLAY
# The model's states are differential x (virtual ground) and o (OTA output) of 1I, 1Q, 2I and 2Q,
# with o = -A x at DC. The first integrator's OTA drives oip from its inverting input vg1ip, and
# the second integrator enters the model with the opposite sign, because the comparator reads
# o2ip - o2in where the model reads -o.
STATE_NODES = (("vg1ip", "vg1in", 1), ("oip", "oin", 1), ("vg1qp", "vg1qn", 1), ("oqp", "oqn", 1),
               ("vg2ip", "vg2in", -1), ("o2ip", "o2in", -1), ("vg2qp", "vg2qn", -1), ("o2qp", "o2qn", -1))
EDGE_MID = 50e-12                   # the clock pin's 100 ps edge crosses half supply


def edge_states(data):
    """The model's eight states just before each clock edge, from the transistor record."""
    t = data[:, 0]
    edges = int(round((t[-1] - FIRST_EDGE) / PERIOD)) - 1
    at = FIRST_EDGE + EDGE_MID + np.arange(edges) * PERIOD
    column = {name.split(".")[-1]: 3 + k for k, name in enumerate(SAVED)}
    return np.column_stack([sign * (np.interp(at, t, data[:, column[plus]]) - np.interp(at, t, data[:, column[minus]]))
                            for plus, minus, sign in STATE_NODES])


def replay(values, corner, codes, data, restart=model.RESTART):
    """The model's loop filter driven by the transistors' own decisions, restarted from their
    sampled states every RESTART edges after settling. Returns the rms error of its prediction at
    the second and at the first integrator's outputs, each as a share of full scale."""
    i_bits, q_bits = bitstreams(data, corner)
    states = edge_states(data)
    settle = int(round(SETTLE / PERIOD))
    count = min(len(states), len(i_bits))
    recorded = states[settle:count]
    predicted = model.replay(deck_parameters(values), deck_amplitude(corner), TONE_HZ, codes,
                             i_bits[settle:count], q_bits[settle:count], recorded, settle=settle,
                             phase_deg=DECK_PHASE_DEG, restart=restart)
    full_scale = corner.vrefp - corner.vrefn
    return (model.replay_error(predicted, recorded, model.SECOND_OUTPUTS, restart, full_scale),
            model.replay_error(predicted, recorded, model.FIRST_OUTPUTS, restart, full_scale))


def main():
    corner = spice.Corner.from_environment()

    # Run one ngspice at a time, so that signoff's -j counts every simulator of this bench
    codes, built, otas = choose_codes(corner)
    data, cpu_s = transient(corner, codes, options=TRAN_OPTIONS)
    values = modelparams.parameters(corner, otas, built["delays"], modelparams.blocks(corner))
    model.write_parameters(values, corner.folder / "model_parameters.txt")

    result = figures(data, corner, codes, built["lsb_hz"])
    result.update({name: built[name] for name in ("c1_pf", "delay_ns", "rc_ohm", "r_dac2_ohm",
                                                  "a0_1_db", "gbw_1_mhz", "a0_2_db", "gbw_2_mhz")})
    model_db = 20 * math.log10(model_amplitude(values, corner, codes) / 10 ** (AMPLITUDE_DBFS / 20))
    result["model_amp_err_db"] = model_db
    result["model_delta_db"] = abs(model_db - result["amp_err_db"])
    second, first = replay(values, corner, codes, data)
    result["replay_err_pct"] = 100 * second
    result["replay_err1_pct"] = 100 * first
    result["tran_cpu_s"] = cpu_s
    spice.print_figures(result)
    return 0


# SUPPLY AT 1.32 V
# No row reads the power at the top of the supply range, so the datasheet runs it once at tt
def supply_high_main():
    corner = spice.Corner.from_environment()
    codes, _, _ = choose_codes(corner)
    high = dataclasses.replace(corner, vdd=HIGH_VDD, folder=corner.folder / "supply_high")
    data, cpu_s = transient(high, codes, record=HIGH_RECORD, options=TRAN_OPTIONS)
    spice.print_figures({"power_high_mw": 1e3 * drawn_power(data, high), "vdd_high": HIGH_VDD,
                         "code1": codes[0], "code2": codes[1], "tran_cpu_s": cpu_s})
    return 0


# LONG RECORD
# Outside signoff the corner's models, cells and OSDI devices are set up here, at tt only.
KIT_MODELS = ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
              "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt")
KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
CELLS = ("ota", "cmfb", "xbank", "comparator", "retime", "dac", "bias", "clkbuf")

# Over one record of 1,024 samples the model's SNDR at tt moves by about 6 dB with the tone's phase,
# so the model runs at eight phases beside the transistors' one.
LONG_PHASES_DEG = tuple(range(0, 360, 45))


def typical_corner(folder):
    limits = tomllib.loads((spice.ROOT / "signoff" / "qdsm.limits.toml").read_text())
    options = tomllib.loads((spice.ROOT / "signoff" / "qdsm.toml").read_text())["spice"]["options"]
    typical = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    params = typical["params"]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)

    header = [f"* tt temp={typical['temp']}"]
    header += [f".lib {kit / 'models' / line}" for line in KIT_MODELS]
    header += [f".include {kit / 'models' / 'sg13g2_bondpad.lib'}", f".option {options}", f".temp {typical['temp']}",
               f".param vdd={typical['vdd']}"] + [f".param {name}={value}" for name, value in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")

    cells = [spice.ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS] + [spice.ROOT / "spice" / "cint1.spice"]
    missing = [str(path) for path in cells if not path.exists()]
    if missing:
        raise spice.SimulationError("netlists missing (make netlists): " + ", ".join(missing))
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n" for path in cells))

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {kit / 'osdi' / name}.osdi" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return spice.Corner("tt", typical["vdd"], typical["temp"], params["vrefp"], params["vrefn"], params["vcm"],
                        str(folder / "header.spice"), str(folder / "cells.spice"), folder)


def record_sndr_db(i_bits, q_bits, record):
    """SNDR of the record after settling, in the model bench's band."""
    start = int(round(SETTLE / PERIOD))
    count = int(round(record / PERIOD))
    if min(len(i_bits), len(q_bits)) < start + count:
        raise model.RecordError(f"{min(len(i_bits), len(q_bits))} samples, short of the {start + count} "
                                "of settling and record")
    return model.sndr_db(i_bits[start:start + count] + 1j * q_bits[start:start + count], TONE_HZ)


def model_spread(values, corner, codes, record, phases=LONG_PHASES_DEG):
    """The model's SNDR over a record as long as the transistors', at each tone phase."""
    sndr = {phase: record_sndr_db(*model_bits(values, corner, codes, record, phase), record) for phase in phases}
    result = {"model_sndr_min_db": min(sndr.values()), "model_sndr_median_db": statistics.median(sndr.values()),
              "model_sndr_max_db": max(sndr.values())}
    result.update({f"model_sndr_phase{phase}_db": value for phase, value in sndr.items()})
    return result


def long_record(record, options, folder, max_step=MAX_STEP):
    # with signoff's variables set, as in a run folder, the record takes their corner
    if os.environ.get("SIGNOFF_CORNER"):
        folder.mkdir(parents=True, exist_ok=True)
        corner = dataclasses.replace(spice.Corner.from_environment(), folder=folder)
    else:
        corner = typical_corner(folder)
    codes, built, otas = choose_codes(corner)

    # The model runs first, so that a failure there stops the bench before the long transient
    values = modelparams.parameters(corner, otas, built["delays"], modelparams.blocks(corner))
    spread = model_spread(values, corner, codes, record)

    data, cpu_s = transient(corner, codes, record=record, options=options, max_step=max_step)
    i_bits, q_bits = bitstreams(data, corner)
    np.savetxt(folder / "bits_i.txt", (i_bits > 0).astype(int), fmt="%d")
    np.savetxt(folder / "bits_q.txt", (q_bits > 0).astype(int), fmt="%d")
    result = figures(data, corner, codes, built["lsb_hz"], record=record)
    result["sndr_db"] = record_sndr_db(i_bits, q_bits, record)
    result.update(spread)
    result.update({name: value for name, value in built.items() if name != "delays"})
    result["record_us"] = record * 1e6
    result["max_step_ns"] = max_step * 1e9
    result["tran_cpu_s"] = cpu_s
    result["cpu_s_per_us"] = cpu_s / ((SETTLE + record + PERIOD) * 1e6)
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in result.items()))
    spice.print_figures(result)
    return 0


def long_main(argv):
    parser = argparse.ArgumentParser(prog="modulator", description="whole modulator at tt over a long record")
    parser.add_argument("--record-us", type=float, default=16.0)
    parser.add_argument("--options", default=TRAN_OPTIONS, help="ngspice options added to the transient")
    parser.add_argument("--max-step-ns", type=float, default=MAX_STEP * 1e9)
    parser.add_argument("--out", type=Path, default=spice.ROOT / "build" / "long")
    args = parser.parse_args(argv)
    return long_record(args.record_us * 1e-6, args.options, args.out.resolve(), args.max_step_ns * 1e-9)


if __name__ == "__main__":
    if sys.argv[1:] == ["--supply-high"]:
        spice.bench_entry(supply_high_main, "supply_high")
    if len(sys.argv) > 1:
        spice.bench_entry(lambda: long_main(sys.argv[1:]), "modulator")
    spice.bench_entry(main, "modulator")
