from pathlib import Path

import pytest

from farsight import held, otabench, spice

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


LOADS = Path(__file__).parent / "cases" / "vg_loads.spice"


SOURCE = (None, "cint1", "vgip", "vgin", "pip", "pin", "oip", "oin")


def test_wire_load_splits_ground_coupling_and_plate():
    lines = otabench.wire_load([SOURCE], LOADS, "oip", "oin").splitlines()
    assert lines == ["cwirep copyp 0 2.1e-13", "cwiren copyn 0 1.5e-13", "cwirepn copyp copyn 6e-14",
                     "cwireplatep copyp oip 4e-14", "cwireplaten copyn oin 3e-14", "cwireoutp oip 0 2e-14",
                     "cwireoutpn oip oin 8e-15"]


def test_wire_params_keep_the_outputs_apart_from_the_plates():
    params = dict(line.split()[1].split("=") for line in otabench.wire_params(LOADS).splitlines())
    assert float(params["cwire_out_ground_p"]) == pytest.approx(9e-15)
    assert float(params["cwire_plate_ground_p"]) == pytest.approx(20e-15)
    assert float(params["cwire_plate_ground_n"]) == 0
    assert float(params["cwire_vg_between"]) == pytest.approx(60e-15)


def test_wire_load_adds_every_source(tmp_path):
    second = tmp_path / "core.spice"
    second.write_text(".subckt core vg2ip vg2in p2ip p2in o2ip o2in\ncw1 vg2ip 0 25f\ncw2 vg2in 0 25f\n.ends\n")
    sources = [SOURCE, (second, "core", "vg2ip", "vg2in", "p2ip", "p2in", "o2ip", "o2in")]
    lines = otabench.wire_load(sources, LOADS, "oip", "oin").splitlines()
    assert lines[:2] == ["cwirep copyp 0 2.35e-13", "cwiren copyn 0 1.75e-13"]


def test_wire_load_fails_without_its_netlist_or_node(tmp_path):
    with pytest.raises(spice.SimulationError, match="can't read"):
        otabench.wire_load([SOURCE], tmp_path / "missing.spice", "oip", "oin")
    with pytest.raises(spice.SimulationError, match="no net vgqp"):
        otabench.wire_load([(None, "cint1", "vgqp", "vgqn", "pqp", "pqn", "oqp", "oqn")], LOADS, "oqp", "oqn")


def test_stage_nets_follow_the_path():
    assert otabench.stage_spec(1, "q")["vg"] == ("xcore.vg1qp", "xcore.vg1qn")
    assert otabench.stage_spec(1, "q")["other"] == ("oip", "oin", "pip", "pin")
    assert otabench.stage_spec(2, "i")["cmfb"] == ("cmfb2i", "cmc2i")
    assert otabench.stage_spec(2, "q")["loads"][1][2:] == ("vg2qp", "vg2qn", "p2qp", "p2qn", "o2qp", "o2qn")


def test_low_codes_cover_the_lowest_centre_frequency_at_fast():
    from farsight import coeffs
    design = coeffs.design(0.5e6, 2e6, lsb_hz=60.6e3, count=2048)
    assert design.codes == (0, otabench.LOW_CODES[1])
    assert otabench.LOW_CODES[0] == 4


SHARE_RUNS = Path(__file__).parent / "cases" / "ota_match_runs"


def test_share_table_groups_samples_and_puts_the_largest_five_sigma_first():
    rows = otabench.share_table(SHARE_RUNS)
    assert [row[0] for row in rows] == ["sf_wcs_high_cold", "ss_wcs_high_cold", "tt_wcs_high_cold"]
    corner, count, mean, sigma, five_sigma, largest, gain = rows[0]
    assert count == 2
    assert mean == pytest.approx(82)
    assert sigma == pytest.approx(8 ** 0.5)
    assert five_sigma == pytest.approx(82 + 5 * 8 ** 0.5)
    assert largest == 84
    assert gain == 210
    assert rows[1][2:6] == pytest.approx((83, 0, 83, 83))
    assert rows[2][1:] == pytest.approx((1, 76.5, 0, 76.5, 76.5, 100))


def test_share_table_ranks_by_spread_whichever_corner_reads_first(tmp_path):
    for name, share in (("a_low_mean_wide_sample_1", 70), ("a_low_mean_wide_sample_2", 90),
                        ("b_high_mean_narrow_sample_1", 84), ("b_high_mean_narrow_sample_2", 86)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(f"first_gain = 100\ncancelled_pct = {share}\n")
    assert [row[0] for row in otabench.share_table(tmp_path)] == ["a_low_mean_wide", "b_high_mean_narrow"]
    for name, share in (("a_low_mean_wide_sample_1", 84), ("a_low_mean_wide_sample_2", 86),
                        ("b_high_mean_narrow_sample_1", 70), ("b_high_mean_narrow_sample_2", 90)):
        (tmp_path / name / "run.log").write_text(f"first_gain = 100\ncancelled_pct = {share}\n")
    assert [row[0] for row in otabench.share_table(tmp_path)] == ["b_high_mean_narrow", "a_low_mean_wide"]


@pytest.mark.parametrize("log, message", [
    ("first_gain = 100\n", "cancelled_pct printed 0 times"),
    ("first_gain = 100\ncancelled_pct = 80\ncancelled_pct = 81\n", "printed 2 times"),
    ("first_gain = 100\ncancelled_pct = eighty\n", "unparsed cancelled_pct"),
    ("first_gain = nan\ncancelled_pct = 80\n", "first_gain is nan"),
])
def test_share_table_fails_on_a_garbled_run(tmp_path, log, message):
    (tmp_path / "sf_wcs_high_cold").mkdir()
    (tmp_path / "sf_wcs_high_cold" / "run.log").write_text(log)
    with pytest.raises(spice.SimulationError, match=message):
        otabench.share_table(tmp_path)


def test_share_table_fails_without_runs(tmp_path):
    with pytest.raises(spice.SimulationError, match="no ota_match runs"):
        otabench.share_table(tmp_path)


HEADER = Path(__file__).parent / "cases" / "header_mismatch.spice"
HOLD_LOG = "hold_i = 1e-11\nhold_q = 1e-11\nhold_cmp_i = 2e-11\nhold_cmp_q = 2e-11\n"


def test_nominal_header_swaps_every_mismatch_section_alone():
    text = HEADER.read_text()
    nominal = held.nominal_header(text)
    libraries = [line.split()[-1] for line in nominal.splitlines() if line.startswith(".lib")]
    assert libraries == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert nominal.replace("mos_ss\n", "mos_ss_mismatch\n").replace("wcs\n", "wcs_mismatch\n") == text
    assert held.nominal_header(nominal) is None


def latch_runs(monkeypatch, tmp_path, header):
    runs = []

    def run(deck, folder, name):
        runs.append((deck, Path(folder)))
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "nodes.txt").write_text(f"xcore.cmpi = {len(runs)}\noip = 0.6\n")
        return HOLD_LOG

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(held, "_nodesets", {})
    corner = spice.Corner("slow", 1.08, -40, 0.9, 0.3, 0.6, str(header), "cells.spice", tmp_path)
    return held.latch_nodesets(corner, (89, 119)), runs


def test_sample_latch_starts_from_the_nominal_solution(monkeypatch, tmp_path):
    nodesets, runs = latch_runs(monkeypatch, tmp_path, HEADER)
    (nominal_deck, nominal_folder), (sample_deck, sample_folder) = runs
    assert f".include {tmp_path / 'header_nominal.spice'}" in nominal_deck
    assert "_mismatch" not in (tmp_path / "header_nominal.spice").read_text()
    assert ".nodeset" not in nominal_deck
    assert f".include {HEADER}" in sample_deck
    assert ".nodeset v(xcore.cmpi)=1\n" in sample_deck
    assert nominal_folder == sample_folder / "nominal"
    assert nodesets == ".nodeset v(oip)=0.6\n.nodeset v(xcore.cmpi)=2"


def test_nominal_latch_runs_once_without_mismatch(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(held.nominal_header(HEADER.read_text()))
    nodesets, runs = latch_runs(monkeypatch, tmp_path, header)
    assert len(runs) == 1
    assert ".nodeset" not in runs[0][0]
    assert nodesets == ".nodeset v(oip)=0.6\n.nodeset v(xcore.cmpi)=1"


def test_missing_header_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError, match="can't read the header"):
        latch_runs(monkeypatch, tmp_path, tmp_path / "missing.spice")
