from pathlib import Path

import pytest

from farsight import otabench, spice

CELLS = Path(__file__).parent / "cases" / "copy_cells.spice"


def test_pair_copy_takes_every_size_from_the_ota():
    lines = otabench.pair_copy(CELLS).splitlines()
    assert "xm1copy vcmcopy copyn tailcopy 0 sg13_lv_nmos w=200u l=0.75u ng=20 m=1" in lines
    assert "xm12copy vcmcopy copyp rtailcopy 0 sg13_lv_nmos w=20u l=0.75u ng=2 m=1" in lines
    assert "xm3copy tailcopy nbiascopy 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=12" in lines
    assert len(lines) == 6


def test_device_line_reads_the_named_cell_only():
    assert otabench.device_line(CELLS, "dac", "XR2", "rppd") == "rppd w=2e-6 l=36.5e-6 m=1 b=0"
    with pytest.raises(spice.SimulationError, match="ota device XR2 not found"):
        otabench.device_line(CELLS, "ota", "XR2", "rppd")


def test_missing_cell_or_device_fails(tmp_path):
    broken = tmp_path / "cells.spice"
    broken.write_text(CELLS.read_text().replace("XM3 tail", "XM33 tail"))
    with pytest.raises(spice.SimulationError, match="XM3 not found"):
        otabench.pair_copy(broken)
    with pytest.raises(spice.SimulationError, match="no cmfb subcircuit"):
        otabench.device_line(CELLS, "cmfb", "XM1", "sg13_lv_nmos")
    with pytest.raises(spice.SimulationError, match="can't read"):
        otabench.pair_copy(tmp_path / "missing.spice")


def test_top_codes_cover_the_highest_centre_frequency_at_slow():
    from farsight import coeffs
    design = coeffs.design(4e6, 2e6, lsb_hz=40e3, count=2048)
    assert design.codes == otabench.TOP_CODES
