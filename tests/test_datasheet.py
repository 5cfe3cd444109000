import numpy as np
import pytest

from farsight import datasheet

CASES = "tests/cases/"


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
