import math
from pathlib import Path

import numpy as np
import pytest

from farsight import held, measure, modelparams, otabench, spice


COMPARATOR_LOG = "threshold_i_mv = 2.5\nthreshold_q_mv = -1.0\nhysteresis_q_mv = -0.6\noffset_mv = 2.5\nhysteresis_mv = -0.7\n"


def from_log(monkeypatch, log, measure):
    """MEASURE at a corner whose block deck prints LOG."""
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: log)
    return measure(spice.Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "/h.spice", "/n.spice", Path("/nonexistent")))


def comparators_from(monkeypatch, log):
    return from_log(monkeypatch, log, modelparams.comparators)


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
    measured |= set(modelparams.OTA_OFFSETS)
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
    monkeypatch.setattr(modelparams, "ota_offsets", lambda corner: {"vos_1_i": 2e-4})
    assert modelparams.blocks(None) == {"r_in_i": 3300.0, "offset_i": 1e-3, "vos_1_i": 2e-4}

    def failed(corner):
        raise spice.SimulationError("comparators: ngspice failed")

    monkeypatch.setattr(modelparams, "comparators", failed)
    with pytest.raises(spice.SimulationError):
        modelparams.blocks(None)


# OTAS
# Each gain deck is faked as a single pole, its A0 and unity gain keyed by the path and stage it names
OTA_FIGURES = {("i", 1): (400.0, 250e6), ("i", 2): (300.0, 310e6), ("q", 1): (250.0, 200e6), ("q", 2): (600.0, 280e6)}


def fake_otas(monkeypatch, figures):
    def stage_fields(stage, corner, codes, path="i"):
        return {"held": lambda ac=0: f"{path} {stage}"}

    monkeypatch.setattr(otabench, "stage_fields", stage_fields)
    monkeypatch.setattr(otabench, "GAIN", "{held}")
    monkeypatch.setattr(held, "check_hold", lambda log: None)
    seen = {}

    def read_ac(path, vectors):
        path_name, stage = seen[Path(path).parent]
        a0, gbw = figures[path_name, int(stage)]
        freq = np.logspace(1, 10, 361)
        return freq, [a0 / (1 + 1j * freq * a0 / gbw)]

    def run(deck, folder, name):
        seen[Path(folder)] = deck.split()
        return deck

    monkeypatch.setattr(held, "run", run)
    monkeypatch.setattr(measure, "read_ac", read_ac)
    corner = spice.Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "/h.spice", "/n.spice", Path("/nonexistent"))
    return modelparams.otas(corner, (9, 33))


def test_each_path_takes_its_own_otas(monkeypatch):
    found = fake_otas(monkeypatch, OTA_FIGURES)
    for (path, stage), (a0, gbw) in OTA_FIGURES.items():
        suffix = "" if path == "i" else "_q"
        assert found[f"a0_{stage}{suffix}"] == pytest.approx(a0, rel=1e-3)
        assert found[f"gbw_{stage}{suffix}"] == pytest.approx(gbw, rel=1e-2)
    values = modelparams.parameters(spice.Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "", "", None), found,
                                    (0.7e-9, 0.66e-9), {})
    for (path, stage), (a0, gbw) in OTA_FIGURES.items():
        assert values[f"a0_{stage}_{path}"] == pytest.approx(a0, rel=1e-3)
        # one pole: no excess phase, and the model's bandwidth is the unity-gain frequency
        assert values[f"gbw_{stage}_{path}"] == pytest.approx(gbw, rel=1e-2)


def test_model_takes_the_single_pole_that_lags_as_the_ota(monkeypatch):
    found = fake_otas(monkeypatch, OTA_FIGURES)
    found["gbw_eq_2_q"] = 0.6 * found["gbw_2_q"]
    values = modelparams.parameters(spice.Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "", "", None), found,
                                    (0.7e-9, 0.66e-9), {})
    assert values["gbw_2_q"] == pytest.approx(0.6 * 280e6, rel=1e-2)
    assert values["gbw_2_i"] == pytest.approx(310e6, rel=1e-2)


def test_swapped_paths_swap_the_otas(monkeypatch):
    swapped = {(("q" if path == "i" else "i"), stage): value for (path, stage), value in OTA_FIGURES.items()}
    found = fake_otas(monkeypatch, swapped)
    assert found["a0_1"] == pytest.approx(250, rel=1e-3) and found["a0_1_q"] == pytest.approx(400, rel=1e-3)
    assert found["gbw_2"] == pytest.approx(280e6, rel=1e-2) and found["gbw_2_q"] == pytest.approx(310e6, rel=1e-2)


def test_otas_missing_a_path_fail():
    found = {"a0_1": 400.0, "gbw_1": 250e6, "gbw_eq_1": 200e6, "a0_2": 300.0, "gbw_2": 310e6, "gbw_eq_2": 250e6}
    corner = spice.Corner("tt", 1.2, 27, 0.9, 0.3, 0.6, "", "", None)
    with pytest.raises(KeyError, match="a0_1_q"):
        modelparams.parameters(corner, found, (0.7e-9, 0.66e-9), {})


OTA_LOG = "vos_1_i_mv = 0.25\nvos_1_q_mv = -0.5\nvos_2_i_mv = 1.0\nvos_2_q_mv = -2.0\n"


def ota_offsets_from(monkeypatch, log):
    return from_log(monkeypatch, log, modelparams.ota_offsets)


def test_ota_offsets_in_volts_each_its_own(monkeypatch):
    assert ota_offsets_from(monkeypatch, OTA_LOG) == pytest.approx(
        {"vos_1_i": 0.25e-3, "vos_1_q": -0.5e-3, "vos_2_i": 1e-3, "vos_2_q": -2e-3})


@pytest.mark.parametrize("log", [
    OTA_LOG.replace("vos_2_q_mv = -2.0\n", ""),                 # missing
    OTA_LOG.replace("-2.0", "nan"),                             # not a number
    OTA_LOG.replace("-2.0", "25"),                              # beyond any OTA's reach
    OTA_LOG + "vos_1_i_mv = 0.3\n",                             # printed twice
])
def test_bad_ota_offsets_fail(monkeypatch, log):
    with pytest.raises(spice.SimulationError):
        ota_offsets_from(monkeypatch, log)
