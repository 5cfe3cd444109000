import tomllib
from pathlib import Path

import pytest

from farsight import held, spice
from farsight.spice import Corner

CASES = Path(__file__).parent / "cases"


BALANCED = "op_oip = 0.012\nop_oin = -0.031\nop_oqp = 0.004\nop_oqn = -0.002\n"


def test_balance_takes_the_worst_output_in_either_order():
    assert held.balance_offset(BALANCED) == pytest.approx(0.031)
    reordered = "op_oqn = -0.002\nop_oin = -0.031\nop_oqp = 0.004\nop_oip = 0.012\n"
    assert held.balance_offset(reordered) == pytest.approx(0.031)
    assert held.balance_offset(BALANCED.replace("-0.031", "-0.0031").replace("0.004", "0.04")) == pytest.approx(0.04)


def test_balance_passes_and_fails_at_the_limit():
    assert held.check_balance(BALANCED) == pytest.approx(0.031)
    with pytest.raises(spice.SimulationError, match="120 mV"):
        held.check_balance(BALANCED.replace("0.012", "-0.12"))


def test_balance_missing_output_fails():
    with pytest.raises(spice.SimulationError, match="1 OTA1 outputs missing.*op_oqn"):
        held.balance_offset("op_oip = 0.01\nop_oin = 0.01\nop_oqp = 0.01\n")
    with pytest.raises(spice.SimulationError, match="4 OTA1 outputs missing"):
        held.check_balance("")


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf"])
def test_balance_not_a_number_fails(value):
    with pytest.raises(spice.SimulationError, match="not a number"):
        held.check_balance(BALANCED.replace("0.004", value))
    with pytest.raises(spice.SimulationError, match="not a number"):
        held.check_balance(BALANCED.replace("-0.002", value))


@pytest.mark.parametrize("line", ["op_oqp = nan-ish", "op_oqp = ", "op_oqp 0.004", "op_oxx = 0.004"])
def test_balance_garbled_line_fails(line):
    with pytest.raises(spice.SimulationError, match="unparsed"):
        held.check_balance(BALANCED.replace("op_oqp = 0.004", line))


def test_balance_printed_twice_fails():
    with pytest.raises(spice.SimulationError, match="twice"):
        held.check_balance(BALANCED + "op_oip = 0.0\n")


def test_corner_needs_signoff(monkeypatch):
    for name in ("CORNER", "VDD", "TEMP", "VREFP", "VREFN", "VCM", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDD"):
        Corner.from_environment()


def corner():
    return Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "h", "n", Path("/nonexistent"))


def test_held_inputs_cancel_the_held_dac():
    # both comparators hold a one, so each positive input leg sits at VREFP and each negative at VREFN
    deck = held.netlist(corner(), (9, 33), ac_i=0.5)
    assert "vip ipsrc 0 dc 0.9 ac 0.5" in deck
    assert "vin insrc 0 dc 0.3 ac 0.5 180" in deck
    assert "vc1_3 c1_3 0 1.2" in deck and "vc1_0 c1_0 0 1.2" in deck


def test_held_deck_drives_no_latch_output(monkeypatch):
    monkeypatch.setattr(held, "latch_nodesets", lambda corner, codes, extra="": ".nodeset v(douti)=1.2")
    deck = held.held_modulator(corner(), codes=(9, 33))
    assert "vhold" not in deck
    assert not any(line.split()[1:2] in (["DOUTI"], ["xcore.di"]) for line in deck.splitlines() if line[:1] in "vViI")
    assert ".nodeset v(douti)=1.2" in deck
    assert deck.count("echo \"op_o") == 4


def test_node_voltages_read():
    nodes = held.read_nodes(CASES / "nodes_print_all.txt")
    assert nodes["douti"] == pytest.approx(1.2)
    assert nodes["xcore.doutbi"] == pytest.approx(8.5e-7)
    assert not any("#" in name for name in nodes)


@pytest.mark.parametrize("bad", ["douti = nan", "douti = 1.2V?", "douti 1.2"])
def test_node_voltages_garbled_fail(tmp_path, bad):
    path = tmp_path / "nodes.txt"
    path.write_text((CASES / "nodes_print_all.txt").read_text().replace("douti = 1.2000000000e+00", bad))
    with pytest.raises(spice.SimulationError):
        held.read_nodes(path)


def test_node_voltages_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="can't read"):
        held.read_nodes(tmp_path / "nodes.txt")


def test_hold_current_read_once():
    assert held.parse_value("hold_i = -2.4E-09\n", "hold_i") == pytest.approx(-2.4e-9)
    with pytest.raises(spice.SimulationError, match="0 times"):
        held.parse_value("hold_q = 1e-9\n", "hold_i")
    with pytest.raises(spice.SimulationError, match="unparsed"):
        held.parse_value("hold_i = x\n", "hold_i")


def test_held_run_fails_an_unbalanced_log(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: BALANCED)
    assert held.run("deck", tmp_path, "noise") == BALANCED
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: BALANCED.replace("0.004", "nan"))
    with pytest.raises(spice.SimulationError, match="not a number"):
        held.run("deck", tmp_path, "noise")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: BALANCED.replace("-0.031", "0.58"))
    with pytest.raises(spice.SimulationError, match="not balanced"):
        held.run("deck", tmp_path, "noise")


HELD_LOG = "hold_i = 2e-9\nhold_q = -3e-9\nhold_cmp_i = 1e-10\nhold_cmp_q = -4e-10\n"


def test_hold_checks_bits_and_sr_latches():
    held.check_hold(HELD_LOG)
    with pytest.raises(spice.SimulationError, match="hold_cmp_q = 5e-06"):
        held.check_hold(HELD_LOG.replace("-4e-10", "5e-06"))
    with pytest.raises(spice.SimulationError, match="hold_i = -2e-06"):
        held.check_hold(HELD_LOG.replace("2e-9", "-2e-06"))
    with pytest.raises(spice.SimulationError, match="hold_cmp_i printed 0 times"):
        held.check_hold(HELD_LOG.replace("hold_cmp_i = 1e-10\n", ""))


def test_latch_deck_holds_sr_latches_and_retimed_bits():
    deck = held.LATCH.format(corner="tt", held="", first_joined="", second_joined="", vdd=1.2)
    sources = [line.split()[1] for line in deck.splitlines() if line.startswith("vhold")]
    assert sources == ["xcore.di", "xcore.dq", "xcore.cmpi", "xcore.cmpq"]
    assert all(f"i(v{name})" in deck for name in held.HOLDS)


# LOOP-DELAY SWEEP ROWS
ROOT = Path(__file__).parents[1]
SWEEP = ROOT / "benches" / "loop_delay_sweep.sp"
CROSSED_CORNERS = {"ff_wcs_cold", "sf_wcs_cold", "fs_wcs_cold"}


def sweep_rows(name):
    rows = tomllib.loads((ROOT / "signoff" / "rows" / name).read_text())["spec"]
    return {row["figure"]: row for row in rows if row["figure"].startswith("loop_delay_sweep.")}


def test_sweep_prints_every_figure_its_rows_read():
    deck = SWEEP.read_text()
    for name in ("benches.toml", "crossed_loop.toml"):
        for figure in sweep_rows(name):
            value = figure.split(".", 1)[1]
            assert deck.count(f'echo "{value} = $&{value}"') == 1, figure


def test_sweep_counts_a_dropped_decision_and_goes_on():
    deck = SWEEP.read_text()
    branch = deck.split('echo "dropped decision')[1].split("else")[0]
    assert "quit" not in branch
    assert "lost[$point] = lost[$point] + 1" in deck.split('echo "dropped decision')[0][-200:]


def test_sweep_rows_run_cold_and_hot_at_every_corner():
    rows = sweep_rows("benches.toml")
    assert len(rows) == 8
    for figure, row in rows.items():
        assert row["at"] == {"temp": [-40, 85]}, figure
        assert "corners" not in row and row["about"]


def test_crossed_sweep_rows_match_and_run_at_the_crossed_corners():
    config = tomllib.loads((ROOT / "signoff" / "crossed.toml").read_text())
    assert "signoff/rows/crossed_loop.toml" in config["include"]
    assert CROSSED_CORNERS <= {corner["name"] for corner in config["corner"]}
    rows = sweep_rows("benches.toml")
    crossed = sweep_rows("crossed_loop.toml")
    assert set(crossed) == {figure for figure, row in rows.items() if "at" in row}
    for figure, row in crossed.items():
        assert set(row["corners"]) == CROSSED_CORNERS and row["reason"]
        assert (row.get("min"), row.get("max")) == (rows[figure].get("min"), rows[figure].get("max"))
