import pytest

from farsight import datasheet


def write_log(folder, text):
    path = folder / "spec" / "supply_high" / "tt" / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_power_read_from_the_run(tmp_path):
    write_log(tmp_path, "code1 = 11\npower_high_mw = 6.73\ntran_cpu_s = 410\n")
    assert datasheet.supply_high_power(tmp_path) == pytest.approx(6.73)


@pytest.mark.parametrize("text", [
    "code1 = 11\n",                                 # no power
    "power_high_mw = 6.7\npower_high_mw = 6.8\n",   # printed twice
    "power_high_mw = nan\n",
    "power_high_mw = -6.7\n",
    "power_high_mw = 6.7 mW\n",
])
def test_missing_or_garbled_power_fails(tmp_path, text):
    write_log(tmp_path, text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_high_power(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="can't read"):
        datasheet.supply_high_power(tmp_path)
