"""Demodulation of the I and Q bitstreams at a known tone frequency."""

import math
from dataclasses import dataclass

import numpy as np

MIN_PERIODS = 4


class BitstreamError(ValueError):
    """A bitstream that is truncated, garbled or too short to demodulate."""


@dataclass
class Tone:
    amplitude: float        # complex tone at +f, in full-scale units
    image: float            # complex tone at -f
    amplitude_i: float
    amplitude_q: float
    q_lag_deg: float        # phase of I minus phase of Q
    sign: int               # +1 when the tone sits at positive frequency
    samples: int

    @property
    def image_rejection_db(self):
        return 20 * math.log10(self.amplitude / self.image) if self.image > 0 else math.inf


def levels_to_bits(levels, vdd, margin=0.2):
    """Comparator output levels to +1/-1; any level inside the middle band of the supply is garbled."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise BitstreamError("levels must be a finite, non-empty 1-D record")
    low, high = margin * vdd, (1 - margin) * vdd
    undecided = (levels > low) & (levels < high)
    if undecided.any():
        first = int(np.argmax(undecided))
        raise BitstreamError(f"{undecided.sum()} levels between {low:.3f} and {high:.3f} V, "
                             f"first at sample {first} ({levels[first]:.3f} V)")
    return np.where(levels >= high, 1.0, -1.0)


def as_bits(stream):
    """Accepts 0/1 or -1/+1 records and returns -1/+1; anything else is garbled."""
    stream = np.asarray(stream)
    if stream.ndim != 1 or stream.size == 0:
        raise BitstreamError("a bitstream must be a non-empty 1-D record")
    values = set(np.unique(stream).tolist())
    if values <= {0, 1}:
        return 2.0 * stream - 1.0
    if values <= {-1, 1}:
        return stream.astype(float)
    raise BitstreamError(f"bitstream holds values other than 0/1 or -1/+1: {sorted(values)[:5]}")


def demodulate(i_stream, q_stream, tone_hz, fs, settle=0, expected=None):
    """Amplitude, image and I/Q phase of a complex tone in two bitstreams.

    A whole number of tone periods after `settle` is taken with a Hann window. `expected` is the
    number of samples the simulation should have produced; fewer is a truncated record.
    """
    i_bits, q_bits = as_bits(i_stream), as_bits(q_stream)
    if len(i_bits) != len(q_bits):
        raise BitstreamError(f"I has {len(i_bits)} samples and Q {len(q_bits)}")
    if expected is not None and len(i_bits) < expected:
        raise BitstreamError(f"truncated record: {len(i_bits)} of {expected} samples")
    if tone_hz <= 0 or fs <= 0:
        raise ValueError("tone and sampling frequency must be positive")

    usable = len(i_bits) - settle
    periods = math.floor(usable * tone_hz / fs + 1e-9)
    count = round(periods * fs / tone_hz)
    if periods < MIN_PERIODS or abs(count * tone_hz / fs - periods) > 1e-6:
        raise BitstreamError(f"{usable} samples after settling hold {periods} whole tone periods "
                             f"(at least {MIN_PERIODS} on the sampling grid needed)")
    i_bits = i_bits[settle:settle + count]
    q_bits = q_bits[settle:settle + count]

    window = np.hanning(count + 1)[:count]
    phasor = np.exp(-2j * np.pi * tone_hz * np.arange(count) / fs)
    weight = window.sum()
    complex_signal = i_bits + 1j * q_bits
    positive = np.sum(window * complex_signal * phasor) / weight
    negative = np.sum(window * complex_signal * np.conj(phasor)) / weight
    i_tone = 2 * np.sum(window * i_bits * phasor) / weight
    q_tone = 2 * np.sum(window * q_bits * phasor) / weight

    lag = math.degrees(np.angle(i_tone) - np.angle(q_tone))
    lag = (lag + 180) % 360 - 180
    return Tone(abs(positive), abs(negative), abs(i_tone), abs(q_tone), lag,
                1 if abs(positive) >= abs(negative) else -1, count)
