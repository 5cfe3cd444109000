import math
from pathlib import Path

import pytest

from farsight import modelparams, spice


COMPARATOR_LOG = "threshold_i_mv = 2.5\nthreshold_q_mv = -1.0\nhysteresis_q_mv = -0.6\noffset_mv = 2.5\nhysteresis_mv = -0.7\n"


def comparators_from(monkeypatch, log):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: log)
    corner = spice.Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "/h.spice", "/n.spice", Path("/nonexistent"))
    return modelparams.comparators(corner)


def test_offset_is_the_negated_threshold_of_each_path(monkeypatch):
    assert comparators_from(monkeypatch, COMPARATOR_LOG) == pytest.approx({"offset_i": -2.5e-3, "offset_q": 1.0e-3})
    swapped = COMPARATOR_LOG.replace("threshold_i_mv = 2.5", "threshold_i_mv = -1.0", 1).replace(
        "threshold_q_mv = -1.0", "threshold_q_mv = 2.5", 1)
    assert comparators_from(monkeypatch, swapped) == pytest.approx({"offset_i": 1.0e-3, "offset_q": -2.5e-3})


@pytest.mark.parametrize("log", [
    COMPARATOR_LOG.replace("threshold_q_mv = -1.0\n", ""),                        # Q missing
    COMPARATOR_LOG.replace("threshold_q_mv = -1.0", "threshold_q_mv = nan"),       # not a number
    COMPARATOR_LOG.replace("threshold_q_mv = -1.0", "threshold_q_mv = 30"),        # off the search range
    COMPARATOR_LOG + "threshold_i_mv = 2.0\n",                                    # printed twice
    COMPARATOR_LOG.replace("threshold_i_mv = 2.5", "threshold_i_mv = 2.5.1"),     # garbled
])
def test_bad_threshold_fails(monkeypatch, log):
    with pytest.raises(spice.SimulationError):
        comparators_from(monkeypatch, log)


def test_components_must_be_positive_and_present():
    names = ["r_in_i", "c1_q"]
    assert modelparams.parse_positive("r_in_i = 3300\nc1_q = 1.66e-11\n", names) == {"r_in_i": 3300, "c1_q": 1.66e-11}
    for log in ("r_in_i = 3300\n", "r_in_i = -3300\nc1_q = 1e-11\n", "r_in_i = 0\nc1_q = 1e-11\n",
                "r_in_i = inf\nc1_q = 1e-11\n"):
        with pytest.raises(spice.SimulationError):
            modelparams.parse_positive(log, names)


def test_every_model_parameter_has_a_source():
    from farsight import model
    measured = set(modelparams.component_names()) | {"fs_hz", "vfs"}
    measured |= {f"{name}_{path}" for path in modelparams.PATHS
                 for name in ("offset", "delay", "a0_1", "gbw_1", "a0_2", "gbw_2")}
    assert measured == set(model.parameter_names())


def test_component_deck_reads_the_top_level_geometry():
    corner = spice.Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "header.spice", "cells.spice", None)
    deck = modelparams.components_deck(corner)
    assert "xr_inip sp r_inip 0 rppd w=2.83u l=35.8u b=0 m=1" in deck
    assert "xr_cqn sn r_cqn 0 rppd w=2u l=20.7u b=0 m=1" in deck
    assert deck.count("alter vb") == 2 * 7
    assert math.isclose(float(deck.split("vsp sp 0 ")[1].split()[0]), 0.75)


def test_component_deck_holds_every_ota_output():
    corner = spice.Corner("slow", 1.08, -40, 0.9, 0.3, 0.55, "header.spice", "cells.spice", None)
    lines = modelparams.components_deck(corner).splitlines()
    outputs = [f"o{stage}{path}{side}" for stage in (1, 2) for path in "iq" for side in "pn"]
    for node in outputs:
        assert f"vo{node[1:]} {node} 0 0.55" in lines
    instances = " ".join(line for line in lines if line.startswith(("xcint", "+ ")))
    assert all(f" {node} " in instances for node in outputs)
    # every output is held once, and the plates and virtual grounds keep their own sources
    assert sum(line.split()[1] in outputs for line in lines if line.startswith("v") and len(line.split()) > 1) == 8
    assert sum(line.startswith(("vp1", "vp2")) for line in lines) == 8
    assert sum(line.startswith(("vg1", "vg2")) and "b " not in line for line in lines) == 8


def test_blocks_join_components_and_offsets(monkeypatch):
    monkeypatch.setattr(modelparams, "components", lambda corner: {"r_in_i": 3300.0})
    monkeypatch.setattr(modelparams, "comparators", lambda corner: {"offset_i": 1e-3})
    assert modelparams.blocks(None) == {"r_in_i": 3300.0, "offset_i": 1e-3}

    def failed(corner):
        raise spice.SimulationError("comparators: ngspice failed")

    monkeypatch.setattr(modelparams, "comparators", failed)
    with pytest.raises(spice.SimulationError):
        modelparams.blocks(None)
