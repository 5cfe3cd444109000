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


@pytest.mark.parametrize("argv", [["--fc", "-1e6", "--bw", "2e6"], ["--fc=-1e6", "--bw=2e6"]])
def test_negative_centre_refused_with_its_own_message(argv, capsys):
    assert coeffs.main(argv) == 2
    error = capsys.readouterr().err
    assert "negative" in error and "swap I with Q" in error


def test_negative_option_values_joined():
    assert coeffs.joined_numbers(["--fc", "-1e6", "--bw", "2e6"]) == ["--fc=-1e6", "--bw", "2e6"]
    assert coeffs.joined_numbers(["--fc", "-x"]) == ["--fc", "-x"]
    assert coeffs.joined_numbers(["--fc=-2e6", "-h"]) == ["--fc=-2e6", "-h"]


def test_robust_search_scales_every_integrator_gain(monkeypatch):
    seen = []

    def record(k, *args, **kwargs):
        seen.append(np.array(k))
        return np.ones(16, complex), np.zeros(2)

    monkeypatch.setattr(coeffs, "simulate", record)
    monkeypatch.setattr(coeffs, "sqnr_db", lambda *args, **kwargs: 0.0)
    k = np.array([1.0, 2.0, 3.0])
    coeffs.robust_feedback_scale(k, [0, 0], 1e6, 2e6, scales=[1.5])
    assert len(seen) == 3
    for vector, gain in zip(seen, (0.8, 1.0, 1.25)):
        assert vector == pytest.approx(gain * np.array([1.0, 2.0, 4.5]))


def test_design_keeps_sqnr_with_every_gain_scaled(nominal):
    for gain in (0.8, 1.25):
        for scaled in ([gain, gain, gain], [gain, 1, 1], [1, gain, gain], [gain, 1 / gain, 1 / gain]):
            bits, peak = coeffs.simulate(nominal.k * np.array(scaled), nominal.zeros_hz, 0.5, 1e6, 8192)
            assert coeffs.sqnr_db(bits, 1e6, 1e6, 2e6) >= 55.0, scaled
            assert peak.max() < 2


def test_measured_delay_reaches_the_fit():
    # 1.13 ns is the loop delay at slow: the fit moves, and the loop keeps its SQNR at that delay
    slow = coeffs.design(1e6, 2e6, delay=1.13e-9, count=4096)
    nominal = coeffs.design(1e6, 2e6, delay=1e-9, count=4096)
    assert slow.delay == 1.13e-9
    assert not np.allclose(slow.k[1:], nominal.k[1:], rtol=1e-3)
    for gain in (0.8, 1.0, 1.25):
        bits, _ = coeffs.simulate(slow.k * gain, slow.zeros_hz, 0.5, 1e6, 8192, delay=1.13e-9)
        assert coeffs.sqnr_db(bits, 1e6, 1e6, 2e6) >= 55.0


def test_pulse_moves_with_the_delay():
    # a bare second integrator's first sample is the part of the pulse left after the delay
    k3 = 0.4 * coeffs.FS
    period = 1 / coeffs.FS
    for delay in (0.67e-9, 1.13e-9):
        first = coeffs.pulse_samples([0, 0, k3], [0, 0], delay=delay, count=4)[1]
        assert first.real == pytest.approx(-k3 * (period - delay))


def test_delay_outside_a_period_refused():
    with pytest.raises(coeffs.RangeError, match="loop delay"):
        coeffs.design(1e6, 2e6, delay=16e-9, count=1024)
    with pytest.raises(coeffs.RangeError, match="loop delay"):
        coeffs.design(1e6, 2e6, delay=-1e-10, count=1024)


def test_built_resistors_move_code2():
    # a weaker second-integrator load lowers the GBW correction, so code 2 can only fall
    ideal = coeffs.choose_code(1577350, 50e3, 50, 250e6, 1 / 2709 + 1 / 4756, 16.6e-12, [], "bank 2")
    built = coeffs.design(1e6, 2e6, count=1024, rc_ohm=1e6, r_dac2_ohm=1e6).codes[1]
    heavy = coeffs.design(1e6, 2e6, count=1024, rc_ohm=300, r_dac2_ohm=300).codes[1]
    assert built <= ideal < heavy


def test_unreadable_resistor_refused():
    with pytest.raises(ValueError, match="rc_ohm"):
        coeffs.design(1e6, 2e6, count=1024, rc_ohm=float("nan"))


def test_report_names_the_delay(capsys):
    assert coeffs.main(["--fc", "1e6", "--bw", "2e6", "--delay", "1.13e-9"]) == 0
    out = capsys.readouterr().out
    assert "delay_ns = 1.13" in out
    assert "code1 = " in out and "code2 = " in out


def test_each_bank_takes_its_own_ota():
    # a slower OTA2 raises code 2 alone, and a slower OTA1 code 1 alone
    base = coeffs.design(2e6, 2e6, count=1024, a0_db=50, gbw_hz=250e6)
    slow_second = coeffs.design(2e6, 2e6, count=1024, a0_db=50, gbw_hz=250e6, a0_2_db=40, gbw_2_hz=80e6)
    slow_first = coeffs.design(2e6, 2e6, count=1024, a0_db=40, gbw_hz=80e6, a0_2_db=50, gbw_2_hz=250e6)
    assert slow_second.codes[0] == base.codes[0] and slow_second.codes[1] > base.codes[1]
    assert slow_first.codes[1] == base.codes[1] and slow_first.codes[0] > base.codes[0]
    with pytest.raises(ValueError, match="gbw_2_hz"):
        coeffs.design(1e6, 2e6, count=1024, gbw_2_hz=-1.0)
