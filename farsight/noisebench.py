"""Input noise of the first integrator, estimated from .noise with the clock held."""


import numpy as np

from farsight import held, measure, spice

BAND = (10e3, 2e6)
SWEEP = "dec 40 1k 10meg"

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


def main():
    corner = spice.Corner.from_environment()
    common = dict(corner=corner.name, sweep=SWEEP, joined=JOINED)

    log = held.run(NOISE.format(held=held.held_modulator(corner), **common), corner.folder / "noise", "noise")
    worst = held.balance_offset(log)
    data = measure.read_wrdata(corner.folder / "noise" / "noise.txt", 2)
    freq, output = data[:, 0], data[:, 1] ** 2

    # each input leg is driven with half a volt, so the gains are per volt of differential input
    held.run(GAIN.format(held=held.held_modulator(corner, ac_i=0.5), **common), corner.folder / "gain_i", "gain")
    freq_i, (gain_i,) = measure.read_ac(corner.folder / "gain_i" / "gain.txt", 1)
    held.run(GAIN.format(held=held.held_modulator(corner, ac_q=0.5), **common), corner.folder / "gain_q", "gain")
    freq_q, (gain_q,) = measure.read_ac(corner.folder / "gain_q" / "gain.txt", 1)
    if not (np.allclose(freq, freq_i) and np.allclose(freq, freq_q)):
        raise measure.MeasureError("noise and gain sweeps differ")

    referred = measure.refer_noise(output, gain_i, gain_q)
    figures = {
        "vn_nv": measure.band_density(freq, referred, *BAND) * 1e9,
        "vn_1mhz_nv": float(np.sqrt(np.interp(1e6, freq, referred))) * 1e9,
        "offset_mv": worst * 1e3,
    }
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.bench_entry(main, "noise")
