"""Model bench: the real-number model with parameters from block simulations of its own corner and sample."""

import json
import os

from farsight import model, modelparams, modulator, spice

SAMPLES = 2 ** 17
SETTLE = 4096
LEVEL_DBFS = -6.0
BANDWIDTH_HZ = modulator.BANDWIDTH_HZ
SWEEP_HZ = (0.5e6, 1e6, 2e6, 3e6, 4e6)
PHASES_DEG = (0, 90, 180, 270)


def record(values, codes, centre_hz, amplitude, phase_deg=0.0):
    """Complex bitstream of a tone on the prime bin nearest the centre, and that tone's frequency."""
    tone = model.tone_near(centre_hz, SAMPLES)
    i_bits, q_bits = model.run(values, amplitude, tone, SAMPLES, codes, settle=SETTLE, phase_deg=phase_deg)
    return i_bits + 1j * q_bits, tone


def cpu_seconds(before, after):
    return after.children_user + after.children_system - before.children_user - before.children_system


def main():
    corner = spice.Corner.from_environment()
    codes, built, otas = modulator.choose_codes(corner)
    values = modelparams.parameters(corner, otas, built["delays"], modelparams.blocks(corner))
    model.write_parameters(values, corner.folder / "model_parameters.txt")
    record_file = corner.folder / "built.json"
    record_file.write_text(json.dumps({"codes": codes, "built": built, "otas": otas, "parameters": values}, indent=1))
    amplitude = values["vfs"] * 10 ** (LEVEL_DBFS / 20)

    # SNDR AND IMAGE AT THE CODES IN USE
    # One record's image figure moves by about 2 dB with the tone's phase at the record's start, so
    # the tone and image powers are summed over four phases. SNDR is read at phase 0 alone.
    before = os.times()
    streams = {}
    for phase in PHASES_DEG:
        streams[phase], tone = record(values, codes, modulator.CENTRE_HZ, amplitude, phase)
    cpu = cpu_seconds(before, os.times())
    stream = streams[0]
    irr, irr_min = model.phase_image_rejection_db(list(streams.values()), tone)
    figures = {"sndr_db": model.sndr_db(stream, tone), "sndr_nodc_db": model.sndr_db(stream, tone, keep_dc=False),
               "dc_dbfs": model.dc_dbfs(stream), "irr_db": irr, "irr_min_db": irr_min}
    for phase in PHASES_DEG:
        figures[f"irr_phase{phase}_db"] = model.image_rejection_db(streams[phase], tone)

    # CENTRE-FREQUENCY CODES
    # Each centre takes the codes that the coefficient tool gives with this corner's values. The OTAs
    # keep the figures measured at the codes in use, although the bank loads them more at the top codes.
    # Only the corners run the sweep, because its row has no mismatch samples.
    if not os.environ.get("SIGNOFF_SEED"):
        sweep = {}
        for centre in SWEEP_HZ:
            centre_codes = modulator.codes_for(built, otas, fc=centre)
            centre_stream, centre_tone = record(values, centre_codes, centre, amplitude)
            band = (centre - BANDWIDTH_HZ / 2, centre + BANDWIDTH_HZ / 2)
            sweep[centre] = model.sndr_db(centre_stream, centre_tone, band=band)
            figures[f"sndr_fc{centre / 1e6:g}mhz_db".replace(".", "p")] = sweep[centre]
        figures["sndr_spread_db"] = max(sweep.values()) - min(sweep.values())

    figures.update({
        "code1": codes[0],
        "code2": codes[1],
        "a0_1_db": built["a0_1_db"],
        "gbw_1_mhz": built["gbw_1_mhz"],
        "a0_2_db": built["a0_2_db"],
        "gbw_2_mhz": built["gbw_2_mhz"],
        "a0_1_q_db": built["a0_1_q_db"],
        "gbw_1_q_mhz": built["gbw_1_q_mhz"],
        "a0_2_q_db": built["a0_2_q_db"],
        "gbw_2_q_mhz": built["gbw_2_q_mhz"],
        "gbw_eq_1_mhz": values["gbw_1_i"] / 1e6,
        "gbw_eq_2_mhz": values["gbw_2_i"] / 1e6,
        "gbw_eq_1_q_mhz": values["gbw_1_q"] / 1e6,
        "gbw_eq_2_q_mhz": values["gbw_2_q"] / 1e6,
        "offset_i_mv": 1e3 * values["offset_i"],
        "offset_q_mv": 1e3 * values["offset_q"],
        "vos_1_i_mv": 1e3 * values["vos_1_i"],
        "vos_1_q_mv": 1e3 * values["vos_1_q"],
        "vos_2_i_mv": 1e3 * values["vos_2_i"],
        "vos_2_q_mv": 1e3 * values["vos_2_q"],
        "delay_i_ns": 1e9 * values["delay_i"],
        "delay_q_ns": 1e9 * values["delay_q"],
        "model_cpu_s": cpu,
        "model_cpu_s_per_us": cpu / (len(PHASES_DEG) * (SAMPLES + SETTLE) / modulator.FS * 1e6),
    })
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    spice.bench_entry(main, "model")
