import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from farsight import demod, held, model, modulator, spice
from farsight.spice import Corner
from tests.synthetic import first_order

FS = modulator.FS


def corner(vdd=1.2):
    return Corner("tt", vdd, 27, 0.9, 0.3, 0.6, "", "", None)


def transient(amplitude=0.5, lag_deg=90.0, low=0.35, high=0.85, supply_ma=5.0):
    """A fake tran.txt record: comparator levels that change on each clock, outputs and currents."""
    count = int(round((modulator.SETTLE + modulator.RECORD) / modulator.PERIOD)) + 1
    n = np.arange(count)
    i_bits = first_order(amplitude * np.cos(2 * np.pi * modulator.TONE_HZ * n / FS))
    q_bits = first_order(amplitude * np.cos(2 * np.pi * modulator.TONE_HZ * n / FS - np.radians(lag_deg)))
    t = np.linspace(0, modulator.FIRST_EDGE + count * modulator.PERIOD, 40 * count)
    index = np.clip(((t - modulator.FIRST_EDGE) // modulator.PERIOD).astype(int), 0, count - 1)
    data = np.zeros((t.size, modulator.CURRENTS + 3))
    data[:, 0] = t
    data[:, 1] = np.where(i_bits[index] > 0, 1.2, 0.0)
    data[:, 2] = np.where(q_bits[index] > 0, 1.2, 0.0)
    for k in range(len(modulator.OUTPUTS)):
        data[:, 3 + k] = 0.6 + 0.1 * np.sin(2 * np.pi * 3e6 * t + k)
    data[:, 3] = np.where(t > modulator.SETTLE, 0.6 + (0.6 - low) * np.sin(2 * np.pi * 1e6 * t), 0.6)
    data[:, 4] = np.where(t > modulator.SETTLE, 0.6 + (high - 0.6) * np.sin(2 * np.pi * 1e6 * t), 0.6)
    data[:, -3] = -supply_ma * 1e-3
    data[:, -2] = -1e-4
    data[:, -1] = 1e-4
    return data


def test_figures_of_a_known_record():
    figures = modulator.figures(transient(), corner(), (9, 33), 50e3)
    assert figures["amp_err_db"] == pytest.approx(0, abs=0.15)
    assert figures["q_lag_deg"] == pytest.approx(90, abs=2)
    assert figures["headroom_mv"] == pytest.approx(350, abs=2)
    # VREFP sources 0.1 mA from a buffer on VDD, and the 0.1 mA that VREFN sinks gives nothing back
    assert figures["power_mw"] == pytest.approx(1.2 * (5 + 0.1), rel=1e-3)


def test_half_amplitude_reads_six_db_low():
    figures = modulator.figures(transient(amplitude=0.25), corner(), (9, 33), 50e3)
    assert figures["amp_err_db"] == pytest.approx(-6.02, abs=0.2)


def test_swapped_paths_read_as_the_image():
    # Q leading I puts the tone at -1 MHz: nothing is left at +1 MHz
    figures = modulator.figures(transient(lag_deg=-90), corner(), (9, 33), 50e3)
    assert figures["q_lag_deg"] == pytest.approx(-90, abs=2)
    assert figures["tone_sign"] == -1
    assert figures["amp_err_db"] < -20


def test_headroom_near_either_rail():
    low = modulator.figures(transient(low=0.08, high=0.9), corner(), (9, 33), 50e3)
    high = modulator.figures(transient(low=0.3, high=1.1), corner(), (9, 33), 50e3)
    assert low["headroom_mv"] == pytest.approx(80, abs=2)
    assert high["headroom_mv"] == pytest.approx(100, abs=2)


def test_truncated_transient_fails():
    data = transient()
    with pytest.raises(demod.BitstreamError, match="truncated"):
        modulator.figures(data[: data.shape[0] * 9 // 10], corner(), (9, 33), 50e3)


def test_undecided_comparator_fails():
    data = transient()
    data[data.shape[0] // 2:, 1] = 0.6
    with pytest.raises(demod.BitstreamError):
        modulator.figures(data, corner(), (9, 33), 50e3)


def test_code_pins():
    names, sources = held.code_pins("c1", 9, 1.2)
    assert names.split() == ["c1_6", "c1_5", "c1_4", "c1_3", "c1_2", "c1_1", "c1_0"]
    assert sources[3] == "vc1_3 c1_3 0 1.2"
    assert sources[4] == "vc1_2 c1_2 0 0"
    assert sources[6] == "vc1_0 c1_0 0 1.2"


def test_rc_geometry_read_from_the_top_netlist():
    text = modulator.TOP_NETLIST.read_text()
    assert spice.instance_geometry(text, "xrcip") == "w=2u l=20.7u b=0 m=1"
    assert spice.instance_geometry(text, "xrinqn") == "w=2.83u l=35.8u b=0 m=1"


def test_rc_geometry_missing_or_garbled_fails():
    with pytest.raises(spice.SimulationError, match="no rppd instance"):
        spice.instance_geometry("xrcin a b VSS rppd w=2u l=20.7u\n", "xrcip")
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.instance_geometry("xrcip a b VSS rppd w=2u l=\n", "xrcip")
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.instance_geometry("xrcip a b VSS rppd\n", "xrcip")


def test_block_deck_takes_the_corner():
    from farsight import blockdecks
    deck = blockdecks.deck(Corner("slow", 1.08, -40, 0.9, 0.3, 0.6, "/h.spice", "/n.spice", None), "loop_delay")
    bench = (spice.ROOT / "benches" / "loop_delay.sp").read_text().splitlines()
    assert deck.splitlines()[:4] == [bench[0], ".include /h.spice", ".include /n.spice", bench[1]]
    with pytest.raises(spice.SimulationError, match="no block deck"):
        blockdecks.deck(Corner("slow", 1.08, -40, 0.9, 0.3, 0.6, "/h.spice", "/n.spice", None), "nodeck")


def test_bitstreams_follow_the_levels():
    data = transient()
    i_bits, q_bits = modulator.bitstreams(data, corner())
    t = data[:, 0]
    at = modulator.FIRST_EDGE + (np.arange(i_bits.size) + 0.5) * modulator.PERIOD
    assert np.array_equal(i_bits > 0, np.interp(at, t, data[:, 1]) > 0.6)
    assert np.array_equal(q_bits > 0, np.interp(at, t, data[:, 2]) > 0.6)
    assert not np.array_equal(i_bits, q_bits)


def test_long_record_expects_its_own_length():
    # a 4 us record judged as a 16 us one is truncated
    with pytest.raises(demod.BitstreamError, match="truncated"):
        modulator.figures(transient(), corner(), (9, 33), 50e3, record=16e-6)


def fake_run(log):
    def run(deck, folder, name):
        assert ".include /h.spice" in deck and name == "loop_delay"
        return log + "delay_ns = 0.7\ndelay_skew_ps = 40\nedges = 4\n"
    return run


def test_loop_delay_of_both_paths(monkeypatch):
    typical = Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "/h.spice", "/n.spice", Path("/nonexistent"))
    monkeypatch.setattr(spice, "run", fake_run("delay_i_ns = 0.7\ndelay_q_ns = 0.66\n"))
    assert modulator.loop_delay(typical) == pytest.approx([0.7e-9, 0.66e-9])
    monkeypatch.setattr(spice, "run", fake_run("delay_q_ns = 0.7\ndelay_i_ns = 0.66\n"))
    assert max(modulator.loop_delay(typical)) == pytest.approx(0.7e-9)


def test_loop_delay_missing_or_absurd_fails(monkeypatch):
    typical = Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "/h.spice", "/n.spice", Path("/nonexistent"))
    monkeypatch.setattr(spice, "run", fake_run("delay_i_ns = 0.7\n"))
    with pytest.raises(spice.SimulationError, match="delay_q_ns printed 0 times"):
        modulator.loop_delay(typical)
    monkeypatch.setattr(spice, "run", fake_run("delay_i_ns = 0.7\ndelay_q_ns = nan\n"))
    with pytest.raises(spice.SimulationError, match="outside"):
        modulator.loop_delay(typical)
    monkeypatch.setattr(spice, "run", fake_run("delay_i_ns = 0.7\ndelay_q_ns = -0.1\n"))
    with pytest.raises(spice.SimulationError, match="outside"):
        modulator.loop_delay(typical)


def test_model_amplitude_follows_the_input_resistors():
    # the deck's 50 Ohm sources add to Rin, so a -6 dBFS tone reads 20 log(3300 / 3350) below
    # -6 dBFS in the ideal loop, and a Rin 10 % higher reads 0.9 dB lower again
    from farsight import coeffs, model
    built = subprocess.run(model.BUILD_COMMAND.split(), cwd=model.ROOT, capture_output=True, text=True)
    assert built.returncode == 0
    design = coeffs.design(1e6, 2e6, count=2048)
    parameters = model.nominal_parameters(design)
    corner = Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "", "", None)
    level = 20 * math.log10(modulator.model_amplitude(parameters, corner, design.codes) / 10 ** (-6 / 20))
    assert level == pytest.approx(20 * math.log10(3300 / 3350), abs=0.15)
    for path in ("i", "q"):
        parameters[f"r_in_{path}"] *= 1.1
    lower = 20 * math.log10(modulator.model_amplitude(parameters, corner, design.codes) / 10 ** (-6 / 20))
    assert lower - level == pytest.approx(20 * math.log10(3350 / (1.1 * 3300 + 50)), abs=0.15)


def test_transient_takes_the_cpu_of_its_own_run(monkeypatch, tmp_path):
    typical = Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "/h.spice", "/n.spice", tmp_path)
    decks = []

    def run_timed(deck, folder, name):
        decks.append(deck)
        return "", 12.5

    monkeypatch.setattr(spice, "run_timed", run_timed)
    monkeypatch.setattr(modulator.measure, "read_wrdata", lambda path, columns: transient())
    data, cpu = modulator.transient(typical, (9, 33), options=modulator.TRAN_OPTIONS)
    assert cpu == 12.5 and data.shape[1] == modulator.CURRENTS + 3
    assert f"tran 0.1n {modulator.SETTLE + modulator.RECORD + modulator.PERIOD} 0 5e-10" in decks[0]
    modulator.transient(typical, (9, 33), max_step=0.2e-9)
    assert " 0 2e-10\n" in decks[1]


def test_supply_high_prints_its_power(monkeypatch, tmp_path, capsys):
    # 5 mA from VDD and 0.1 mA sourced by VREFP, both at 1.32 V
    monkeypatch.setattr(spice.Corner, "from_environment",
                        classmethod(lambda cls: Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "", "", tmp_path)))
    monkeypatch.setattr(modulator, "choose_codes", lambda corner: ((11, 40), {}, {}))
    seen = {}

    def fake_transient(corner, codes, record, options):
        seen.update(vdd=corner.vdd, codes=codes, record=record, folder=corner.folder)
        return transient(), 30.0

    monkeypatch.setattr(modulator, "transient", fake_transient)
    assert modulator.supply_high_main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert seen == {"vdd": 1.32, "codes": (11, 40), "record": modulator.HIGH_RECORD, "folder": tmp_path / "supply_high"}
    assert float(printed["power_high_mw"]) == pytest.approx(1.32 * 5.1, rel=1e-3)
    assert float(printed["tran_cpu_s"]) == 30



# LONG RECORD AND THE MODEL BESIDE IT

def two_tones(second, samples=None):
    """Settling of large samples, then a tone at 1 MHz and a second at 1.5 MHz SECOND times its level."""
    settle = int(round(modulator.SETTLE / modulator.PERIOD))
    count = samples or int(round(16e-6 / modulator.PERIOD))
    n = np.arange(count)
    stream = 0.5 * np.exp(2j * np.pi * modulator.TONE_HZ * n / FS) + 0.5 * second * np.exp(2j * np.pi * 1.5e6 * n / FS)
    stream = np.concatenate([np.full(settle, 10 + 10j), stream])
    return stream.real, stream.imag


def test_record_sndr_after_settling():
    assert modulator.record_sndr_db(*two_tones(0.5), 16e-6) == pytest.approx(6.02, abs=0.01)
    assert modulator.record_sndr_db(*two_tones(0.25), 16e-6) == pytest.approx(12.04, abs=0.01)
    with pytest.raises(model.RecordError, match="short"):
        modulator.record_sndr_db(*two_tones(0.5, samples=1000), 16e-6)
    with pytest.raises(model.RecordError):
        modulator.record_sndr_db(*two_tones(0.5, samples=512), 8e-6)


def test_model_spread_over_phases(monkeypatch):
    # the second tone's level falls with the phase, so the SNDR rises 6 dB for every doubling
    levels = {0: 0.5, 45: 0.25, 90: 0.125, 135: 0.0625}
    monkeypatch.setattr(modulator, "model_bits", lambda values, corner, codes, record, phase: two_tones(levels[phase]))
    spread = modulator.model_spread({}, corner(), (9, 33), 16e-6, phases=(90, 0, 135, 45))
    assert spread["model_sndr_min_db"] == pytest.approx(6.02, abs=0.01)
    assert spread["model_sndr_max_db"] == pytest.approx(24.08, abs=0.01)
    assert spread["model_sndr_median_db"] == pytest.approx(15.05, abs=0.01)
    assert spread["model_sndr_phase45_db"] == pytest.approx(12.04, abs=0.01)


def test_long_record_runs_the_model_first(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(spice.Corner, "from_environment",
                        classmethod(lambda cls: Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "", "", tmp_path)))
    monkeypatch.setattr(modulator, "choose_codes", lambda corner: ((11, 40), {"delays": [7e-10, 7e-10]}, {}))
    monkeypatch.setattr(modulator.modelparams, "blocks", lambda corner: {})
    monkeypatch.setattr(modulator.modelparams, "parameters", lambda corner, otas, delays, measured: {})
    ran = []
    monkeypatch.setattr(modulator, "transient", lambda *args, **kwargs: ran.append("transient"))

    def failed(values, corner, codes, record, phase):
        raise model.ModelError("model exited with 1")

    monkeypatch.setattr(modulator, "model_bits", failed)
    with pytest.raises(model.ModelError):
        modulator.long_record(16e-6, "", tmp_path / "long")
    assert ran == []
