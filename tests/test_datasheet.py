from pathlib import Path

import numpy as np
import pytest

from farsight import datasheet

CASES = "tests/cases/"
CASES_PATH = Path(__file__).parent / "cases"


def row(name, low=None, high=None):
    return datasheet.Row(name, name, "dB", low, high, False)


def test_values_by_row():
    values = datasheet.read_values(CASES + "datasheet_values.csv")
    assert len(values["ota_gain"]) == 3 and values["model_sndr"] == [(57.7, "tt", "schematic")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    values = datasheet.read_values(CASES + "datasheet_values.csv")
    gain = datasheet.worst(row("ota_gain", low=45), values["ota_gain"][::order], ())
    assert (gain.worst, gain.where, gain.source) == (50.8, "slow temp=85", "extracted layout")
    tone = datasheet.worst(row("tone_amplitude", -1.5, 1.5), values["tone_amplitude"][::order], ())
    assert (tone.worst, tone.where) == (1.1, "slow")
    upper = datasheet.worst(row("ota_gain", high=60), values["ota_gain"][::order], ())
    assert upper.worst == 64.74


def test_model_rows_name_the_model():
    values = datasheet.read_values(CASES + "datasheet_values.csv")
    assert datasheet.worst(row("model_sndr", low=54), values["model_sndr"], ("model_sndr",)).source == "model"


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n",
                                  "row,where,value,unit,netlist\nota_gain,tt,nan,dB,layout\n",
                                  "row,where,value,unit,netlist\nota_gain,tt,fifty,dB,layout\n",
                                  "row,where,value\nota_gain,tt,50\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_spectrum_puts_a_full_scale_tone_at_zero_and_its_sign():
    count = 4096
    bin_index = 64
    n = np.arange(count)
    freqs, power = datasheet.spectrum_dbfs(np.exp(2j * np.pi * bin_index * n / count))
    peak = np.argmax(power)
    assert abs(power[peak]) < 0.01
    assert freqs[peak] == pytest.approx(bin_index * datasheet.coeffs.FS / count)
    freqs, power = datasheet.spectrum_dbfs(0.5 * np.exp(-2j * np.pi * bin_index * n / count))
    assert power.max() == pytest.approx(-6.02, abs=0.01) and freqs[np.argmax(power)] < 0


def test_rows_follow_includes():
    names = [spec.name for spec in datasheet.rows(datasheet.ROOT / "signoff" / "qdsm.toml")]
    assert "tone_amplitude" in names and "ota_gain_top" in names and "comparator_offset_mismatch" in names
    assert len(names) == len(set(names))


def test_benches_on_the_extracted_block_are_named():
    mixed = datasheet.extracted_benches(datasheet.ROOT / "signoff" / "qdsm.toml")
    assert {"modulator", "ota", "ota_top", "noise", "model"} <= mixed
    assert "startup" not in mixed and "xbank_block" not in mixed
    values = datasheet.read_values(CASES + "datasheet_values.csv")
    tone = datasheet.Row("tone_amplitude", "tone", "dB", -1.5, 1.5, False, "modulator")
    assert datasheet.worst(tone, [(1.1, "slow", "schematic")], (), mixed).source.startswith("extracted cint1")
    gain = datasheet.Row("ota_gain", "gain", "dB", 45, None, False, "ota_block")
    assert datasheet.worst(gain, values["ota_gain"], (), mixed).source == "extracted layout"


def test_averaged_spectrum_keeps_the_tone_level():
    count, segment = 8192, 1024
    n = np.arange(count)
    freqs, power = datasheet.spectrum_dbfs(0.5 * np.exp(2j * np.pi * 32 * n / segment), segment)
    assert len(freqs) == segment and power.max() == pytest.approx(-6.02, abs=0.01)
    assert freqs[np.argmax(power)] == pytest.approx(32 * datasheet.coeffs.FS / segment)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spectrum_dbfs(np.ones(100), segment)


def test_logic_rows_name_their_source():
    row = datasheet.Row("flow_setup_slack", "setup", "ns", 0, None, False, "flow")
    figure = datasheet.worst(row, [(1.6, "tt", "configured")], ())
    assert (figure.source, figure.where) == ("routed logic", "slow and fast Liberty")


# INPUT NOISE AGAINST CENTRE FREQUENCY
def test_noise_curves_by_place_and_centre():
    curves = datasheet.noise_curves(datasheet.read_values(CASES + "noise_centre_values.csv"))
    assert list(curves) == ["tt temp=85.0", "slow temp=85.0"]
    assert curves["slow temp=85.0"] == {0.5e6: 24.89, 1e6: 24.64, 2e6: 25.12, 4e6: 31.11}
    assert list(curves["tt temp=85.0"]) == [0.5e6, 1e6, 2e6, 4e6]


@pytest.mark.parametrize("order", [1, -1])
def test_noisiest_place_in_either_order(order):
    curves = dict(list({"tt": {1e6: 23.0, 4e6: 27.3}, "slow": {1e6: 24.6, 4e6: 31.1},
                        "fast": {1e6: 25.5, 4e6: 26.0}}.items())[::order])
    assert datasheet.noisiest(curves) == {1e6: (25.5, "fast"), 4e6: (31.1, "slow")}


def test_noise_sentence_names_kept_and_missed_centres():
    curves = datasheet.noise_curves(datasheet.read_values(CASES + "noise_centre_values.csv"))
    text = datasheet.noise_sentence(curves, 25)
    assert "keeps 25 nV/rtHz at FC = 0.5 and 1 MHz" in text
    assert "2 MHz (25.1 nV/rtHz at slow, 85 C) and 4 MHz (31.1 nV/rtHz at slow, 85 C)" in text
    assert datasheet.noise_sentence(curves, 32) == "Every corner shown keeps 32 nV/rtHz at FC = 0.5, 1, 2 and 4 MHz."
    assert datasheet.noise_sentence(curves, 20).startswith("The input noise exceeds 20 nV/rtHz at every centre")


def test_noise_plot_is_drawn(tmp_path):
    curves = datasheet.noise_curves(datasheet.read_values(CASES + "noise_centre_values.csv"))
    datasheet.plot_noise_centres(curves, 25, tmp_path / "noise.png")
    assert (tmp_path / "noise.png").read_bytes()[:4] == b"\x89PNG"
    assert "31.1" in datasheet.noise_table(curves)


@pytest.mark.parametrize("drop", ["input_noise_fc4mhz,tt", "input_noise_fc"])
def test_noise_curves_with_a_centre_missing_fail(tmp_path, drop):
    lines = (CASES_PATH / "noise_centre_values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith(drop)) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.noise_curves(datasheet.read_values(path))


def test_noise_curves_with_a_centre_twice_fail(tmp_path):
    text = (CASES_PATH / "noise_centre_values.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text(text + "input_noise_fc2mhz,tt temp=85.0,22.5,nV/rtHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.noise_curves(datasheet.read_values(path))
