import math

import pytest

from farsight import modelparams, spice


def test_offset_is_the_negated_threshold_of_each_path():
    log = "threshold_i = 2.5E-03\nthreshold_q = -1.0E-03\n"
    assert modelparams.offsets(log) == {"offset_i": -2.5e-3, "offset_q": 1.0e-3}


@pytest.mark.parametrize("log", [
    "threshold_i = 2.5E-03\n",                                      # Q missing
    "threshold_i = 2.5E-03\nthreshold_q = nan\n",                   # not a number
    "threshold_i = 2.5E-03\nthreshold_q = 0.2\n",                   # off the ramp
    "threshold_i = 1e-3\nthreshold_i = 2e-3\nthreshold_q = 0\n",    # printed twice
])
def test_bad_threshold_fails(log):
    with pytest.raises(spice.SimulationError):
        modelparams.offsets(log)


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
