import numpy as np
import pytest

from tests.synthetic import first_order

from farsight.demod import BitstreamError, demodulate, levels_to_bits

FS = 64e6


def stream(amplitude, tone, count=64 * 40, lag_deg=90.0):
    t = np.arange(count) / FS
    i = first_order(amplitude * np.cos(2 * np.pi * tone * t))
    q = first_order(amplitude * np.cos(2 * np.pi * tone * t - np.radians(lag_deg)))
    return i, q


def test_amplitude_and_positive_frequency():
    i, q = stream(0.5, 1e6)
    tone = demodulate(i, q, 1e6, FS, settle=64)
    assert 20 * np.log10(tone.amplitude / 0.5) == pytest.approx(0, abs=0.1)
    assert tone.sign == 1
    assert tone.q_lag_deg == pytest.approx(90, abs=1.5)
    assert tone.image_rejection_db > 30


def test_half_amplitude_reads_half():
    i, q = stream(0.25, 1e6)
    tone = demodulate(i, q, 1e6, FS, settle=64)
    assert tone.amplitude == pytest.approx(0.25, rel=0.02)


def test_negative_frequency_and_lead():
    i, q = stream(0.5, 1e6, lag_deg=-90)
    tone = demodulate(i, q, 1e6, FS, settle=64)
    assert tone.sign == -1
    assert tone.q_lag_deg == pytest.approx(-90, abs=1.5)
    assert tone.image == pytest.approx(0.5, rel=0.02)


def test_phase_error_seen():
    i, q = stream(0.5, 1e6, lag_deg=84)
    assert demodulate(i, q, 1e6, FS, settle=64).q_lag_deg == pytest.approx(84, abs=1.5)


def test_zero_one_streams_accepted():
    i, q = stream(0.5, 1e6)
    tone = demodulate((i + 1) / 2, (q + 1) / 2, 1e6, FS, settle=64)
    assert tone.amplitude == pytest.approx(0.5, rel=0.02)


def test_truncated_record_rejected():
    i, q = stream(0.5, 1e6)
    with pytest.raises(BitstreamError, match="truncated"):
        demodulate(i[:-100], q[:-100], 1e6, FS, expected=len(i))


def test_unequal_lengths_rejected():
    i, q = stream(0.5, 1e6)
    with pytest.raises(BitstreamError, match="I has"):
        demodulate(i, q[:-1], 1e6, FS)


def test_short_record_rejected():
    i, q = stream(0.5, 1e6, count=64 * 3)
    with pytest.raises(BitstreamError, match="whole tone periods"):
        demodulate(i, q, 1e6, FS)


def test_garbled_values_rejected():
    i, q = stream(0.5, 1e6)
    i[10] = 0.5
    with pytest.raises(BitstreamError, match="values other than"):
        demodulate(i, q, 1e6, FS)


def test_undecided_level_rejected():
    levels = np.array([0.0, 1.2, 0.6, 1.2])
    with pytest.raises(BitstreamError, match="first at sample 2"):
        levels_to_bits(levels, 1.2)
    assert list(levels_to_bits(np.array([0.05, 1.15]), 1.2)) == [-1, 1]
