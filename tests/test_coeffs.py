import math

import numpy as np
import pytest

from farsight import coeffs


def test_second_order_zeros_recovered():
    offsets = coeffs.optimal_zero_offsets(2, 2e6)
    expected = 2e6 / (2 * math.sqrt(3))
    assert offsets == pytest.approx([-expected, expected], rel=1e-4)


def test_third_order_zeros_recovered():
    offsets = coeffs.optimal_zero_offsets(3, 2e6)
    expected = math.sqrt(3 / 5) * 2e6 / 2
    assert offsets == pytest.approx([-expected, 0, expected], rel=1e-4, abs=50)


def test_pulse_response_of_bare_second_integrator():
    # k1 = k2 = 0 and no poles: the quantiser input ramps by k3 over the pulse, which starts after the delay
    k3 = 0.4 * coeffs.FS
    samples = coeffs.pulse_samples([0, 0, k3], [0, 0], delay=2e-9, count=5)
    period = 1 / coeffs.FS
    assert samples[0] == 0
    assert samples[1].real == pytest.approx(-k3 * (period - 2e-9))
    assert samples[2].real == pytest.approx(-k3 * period)
    assert samples[4].real == pytest.approx(-k3 * period)


def test_code_follows_measured_lsb():
    # RC 25 % slow: the bank's LSB pole drops from 50 to 40 kHz, and the code rises to match
    notes = []
    nominal = coeffs.choose_code(422650, 50e3, 200, 1e15, 0, 16.6e-12, notes, "bank")
    slow = coeffs.choose_code(422650, 40e3, 200, 1e15, 0, 16.6e-12, notes, "bank")
    assert nominal == 8
    assert slow == 11


def test_code_corrected_for_bandwidth():
    notes = []
    ideal = coeffs.choose_code(1.5e6, 50e3, 200, 1e15, 0, 16.6e-12, notes, "bank")
    real = coeffs.choose_code(1.5e6, 50e3, 40, 100e6, 1 / 1.65e3, 16.6e-12, notes, "bank")
    assert ideal == 30
    assert real > ideal


def test_negative_zero_clamps_to_zero_code():
    notes = []
    assert coeffs.choose_code(-77e3, 50e3, 50, 250e6, 0, 16.6e-12, notes, "bank 1") == 0
    assert "clamped to code 0" in notes[0]


def test_code_never_wraps():
    with pytest.raises(coeffs.RangeError, match="above the bank"):
        coeffs.choose_code(128.4 * 50e3, 50e3, 200, 1e15, 0, 16.6e-12, [], "bank 2")
    assert coeffs.choose_code(127.4 * 50e3, 50e3, 200, 1e15, 0, 16.6e-12, [], "bank 2") == 127


@pytest.fixture(scope="module")
def nominal():
    return coeffs.design(1e6, 2e6)


def test_default_design(nominal):
    assert nominal.zeros_hz == pytest.approx([422650, 1577350], rel=1e-4)
    assert 7 <= nominal.codes[0] <= 10
    assert 30 <= nominal.codes[1] <= 35
    assert nominal.k[0] / coeffs.FS == pytest.approx(0.285, rel=0.01)


def test_default_design_stable_over_gain_spread(nominal):
    for gain, least in ((1.0, 57.0), (0.8, 55.0), (1.25, 55.0)):
        bits, peak = coeffs.simulate(nominal.k * gain, nominal.zeros_hz, 0.5, 1e6, 8192)
        assert coeffs.sqnr_db(bits, 1e6, 1e6, 2e6) >= least
        assert peak.max() < 2


def test_low_centre_clamps():
    design = coeffs.design(0.5e6, 2e6, count=2048)
    assert design.codes[0] == 0
    assert any("below 0 Hz" in note for note in design.notes)


def test_high_centre_in_range():
    design = coeffs.design(4e6, 2e6, count=2048)
    assert 60 < design.codes[0] < design.codes[1] <= 127


def test_out_of_range_refused(capsys):
    assert coeffs.main(["--fc", "6.5e6", "--bw", "2e6"]) == 2
    assert "above the bank" in capsys.readouterr().err
