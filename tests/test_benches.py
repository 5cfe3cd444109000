import pytest

from farsight import held, noisebench, spice
from farsight.spice import Corner


def test_offset_takes_the_worst_output_in_either_order():
    log = "op_oip = 0.012\nop_oin = -0.031\nop_oqp = 0.004\nop_oqn = -0.002\n"
    assert noisebench.offset(log) == pytest.approx(0.031)
    reordered = "op_oqn = -0.002\nop_oin = -0.031\nop_oqp = 0.004\nop_oip = 0.012\n"
    assert noisebench.offset(reordered) == pytest.approx(0.031)


def test_offset_missing_output_fails():
    with pytest.raises(spice.SimulationError, match="1 OTA1 outputs missing"):
        noisebench.offset("op_oip = 0.01\nop_oin = 0.01\nop_oqp = 0.01\n")


def test_offset_garbled_value_fails():
    with pytest.raises(ValueError):
        noisebench.offset("op_oip = nan-ish\nop_oin = 0\nop_oqp = 0\nop_oqn = 0\n")


def test_corner_needs_signoff(monkeypatch):
    for name in ("CORNER", "VDD", "TEMP", "VREFP", "VREFN", "VCM", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDD"):
        Corner.from_environment()


def test_held_inputs_cancel_the_held_dac():
    # both comparators hold a one, so each positive input leg sits at VREFP and each negative at VREFN
    deck = held.held_modulator(Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "h", "n", None), ac_i=0.5)
    assert "vip ipsrc 0 dc 0.9 ac 0.5" in deck
    assert "vin insrc 0 dc 0.3 ac 0.5 180" in deck
    assert "vholdi DOUTI 0 1.2" in deck
    assert "vc1_3 c1_3 0 1.2" in deck and "vc1_0 c1_0 0 1.2" in deck
