"""Input noise of the first integrator, estimated from .noise with the clock held."""


import os

import numpy as np

from farsight import held, measure, modulator, spice

BAND = (10e3, 2e6)
SWEEP = "dec 40 1k 10meg"
CENTRES_HZ = (0.5e6, 1e6, 2e6, 4e6)
BANDWIDTH_HZ = modulator.BANDWIDTH_HZ

JOINED = """lbip oip pip 0
lbin oin pin 0
lbqp oqp pqp 0
lbqn oqn pqn 0
vcmi cmfbi cmci 0
vcmq cmfbq cmcq 0
"""

# ngspice has no periodic noise analysis and its devices are silent in transient, so the clock is
# held and the noise of the linearised loop filter is taken as the estimate.
NOISE = """* first-integrator noise at {corner}
{held}
{joined}
.control
set num_threads=1
op
noise v(oip, oin) vip {sweep}
setplot noise1
set wr_singlescale
wrdata noise.txt onoise_spectrum
.endc
.end
"""

GAIN = """* first-integrator gain at {corner}
{held}
{joined}
.control
set num_threads=1
op
ac {sweep}
set wr_singlescale
wrdata gain.txt v(oip, oin)
.endc
.end
"""


# HELD DC PATH
# At bank code 0 an integrator has no DC path with the clock held, which the loop gives it in
# operation, so the sweep puts 20 kOhm (about bank 1 at code 9) in series with 1 MH across each of
# its capacitors. From 10 kHz up the inductor hides the resistor. An inductor alone pinned each
# virtual ground to its output, and the common mode fell to 44 mV.
DC_PATH_OHM = 20e3
DC_PATH_HENRY = 1e6
PLATES = {1: ("pip", "pin", "pqp", "pqn"), 2: ("p2ip", "p2in", "p2qp", "p2qn")}


def dc_paths(codes):
    """Deck lines that hold the DC level of each integrator whose bank code is 0."""
    lines = []
    for stage, code in zip(PLATES, codes):
        if code == 0:
            for plate in PLATES[stage]:
                lines.append(f"rdc{plate} {plate} dc{plate} {DC_PATH_OHM:g}")
                lines.append(f"ldc{plate} dc{plate} xcore.vg{stage}{plate[-2:]} {DC_PATH_HENRY:g}")
    return "".join(line + "\n" for line in lines)


def referred_noise(corner, folder, codes=None):
    """Frequencies and input-referred density squared at these codes, and the worst OTA1 offset."""
    common = dict(corner=corner.name, sweep=SWEEP, joined=JOINED)
    extra = dc_paths(codes) if codes else ""
    held_deck = lambda **sources: held.held_modulator(corner, codes=codes, extra=extra, **sources)
    log = held.run(NOISE.format(held=held_deck(), **common), folder / "noise", "noise")
    worst = held.balance_offset(log)
    data = measure.read_wrdata(folder / "noise" / "noise.txt", 2)
    freq, output = data[:, 0], data[:, 1] ** 2

    # each input leg is driven with half a volt, so the gains are per volt of differential input
    held.run(GAIN.format(held=held_deck(ac_i=0.5), **common), folder / "gain_i", "gain")
    freq_i, (gain_i,) = measure.read_ac(folder / "gain_i" / "gain.txt", 1)
    held.run(GAIN.format(held=held_deck(ac_q=0.5), **common), folder / "gain_q", "gain")
    freq_q, (gain_q,) = measure.read_ac(folder / "gain_q" / "gain.txt", 1)
    if not (np.allclose(freq, freq_i) and np.allclose(freq, freq_q)):
        raise measure.MeasureError("noise and gain sweeps differ")
    return freq, measure.refer_noise(output, gain_i, gain_q), worst


def centre_label(centre):
    return f"fc{centre / 1e6:g}mhz".replace(".", "p")


def centre_density(freq, referred, centre):
    """Input noise in nV/rtHz over the 2 MHz complex band about CENTRE."""
    return measure.complex_band_density(freq, referred, centre, BANDWIDTH_HZ, BAND[0]) * 1e9


def main():
    corner = spice.Corner.from_environment()
    freq, referred, worst = referred_noise(corner, corner.folder)
    figures = {
        "vn_nv": measure.band_density(freq, referred, *BAND) * 1e9,
        "vn_1mhz_nv": float(np.sqrt(np.interp(1e6, freq, referred))) * 1e9,
        "offset_mv": worst * 1e3,
    }

    # CENTRE-FREQUENCY CODES
    before = os.times()
    _, built, otas = modulator.choose_codes(corner)
    for centre in CENTRES_HZ:
        codes = modulator.codes_for(built, otas, fc=centre)
        label = centre_label(centre)
        freq, referred, _ = referred_noise(corner, corner.folder / label, codes)
        figures[f"vn_{label}_nv"] = centre_density(freq, referred, centre)
        figures[f"code1_{label}"], figures[f"code2_{label}"] = codes
    after = os.times()
    figures["sweep_cpu_s"] = after.children_user + after.children_system - before.children_user - before.children_system
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.bench_entry(main, "noise")
