import math
from pathlib import Path

import numpy as np
import pytest

from farsight import datasheet, measure, modulator, noisebench, spice
from farsight.spice import Corner

ROOT = Path(__file__).parents[1]
CODES = {0.5e6: (0, 22), 1e6: (9, 33), 2e6: (30, 54), 4e6: (72, 96)}
FREQ = np.logspace(3, 7, 161)


def noise_rows():
    rows = [row for table in datasheet.config_tables(ROOT / "signoff" / "qdsm.toml") for row in table.get("spec", [])]
    return {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith("noise.")}


def flat_noise(corner, folder, codes=None):
    """A flat density that tells the codes apart: (code1 + 10) nV/rtHz, the nominal codes at 20."""
    density = 20e-9 if codes is None else (codes[0] + 10) * 1e-9
    return FREQ, np.full(FREQ.size, density ** 2), 0.05


def run_main(monkeypatch, capsys, referred=flat_noise):
    corner = Corner("tt", 1.2, 85, 0.9, 0.3, 0.6, "h", "n", Path("/nonexistent"))
    monkeypatch.setattr(spice.Corner, "from_environment", classmethod(lambda cls: corner))
    monkeypatch.setattr(noisebench, "referred_noise", referred)
    monkeypatch.setattr(modulator, "choose_codes", lambda corner: ((9, 33), {"built": True}, {"otas": True}))
    monkeypatch.setattr(modulator, "codes_for", lambda built, otas, fc: CODES[fc])
    assert noisebench.main() == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in lines}


def test_each_centre_reads_its_own_codes(monkeypatch, capsys):
    figures = run_main(monkeypatch, capsys)
    assert figures["vn_nv"] == pytest.approx(20)
    assert figures["offset_mv"] == pytest.approx(50)
    for centre, codes in CODES.items():
        label = noisebench.centre_label(centre)
        assert figures[f"vn_{label}_nv"] == pytest.approx(codes[0] + 10)
        assert (figures[f"code1_{label}"], figures[f"code2_{label}"]) == codes


def test_every_noise_row_has_its_figure(monkeypatch, capsys):
    figures = run_main(monkeypatch, capsys)
    rows = noise_rows()
    assert {"vn_fc0p5mhz_nv", "vn_fc1mhz_nv", "vn_fc2mhz_nv", "vn_fc4mhz_nv", "vn_nv"} <= set(rows)
    assert set(rows) <= set(figures)
    assert not rows["vn_nv"].get("stretch") and all(rows[name]["stretch"] for name in rows if name != "vn_nv")


def test_centre_band_is_two_megahertz_about_the_centre():
    slope = 1e-31
    assert noisebench.centre_density(FREQ, slope * FREQ, 4e6) == pytest.approx(math.sqrt(slope * 4e6) * 1e9, rel=1e-3)
    assert noisebench.centre_label(0.5e6) == "fc0p5mhz" and noisebench.centre_label(4e6) == "fc4mhz"


def test_sweep_short_of_the_top_band_fails(monkeypatch, capsys):
    short = FREQ[FREQ < 4.5e6]
    with pytest.raises(measure.MeasureError, match="does not cover"):
        run_main(monkeypatch, capsys, lambda corner, folder, codes=None: (short, np.full(short.size, 1e-16), 0.05))


def test_dc_path_only_at_code_zero():
    assert noisebench.dc_paths((9, 33)) == ""
    lines = noisebench.dc_paths((0, 22)).splitlines()
    assert len(lines) == 8 and "ldcpip dcpip xcore.vg1ip 1e+06" in lines and "rdcpqn pqn dcpqn 20000" in lines
    both = noisebench.dc_paths((0, 0))
    assert "ldcp2qn dcp2qn xcore.vg2qn 1e+06" in both and both.endswith("\n")
