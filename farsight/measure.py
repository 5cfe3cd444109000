"""Figures taken from ngspice results: OTA gain, bandwidth and margins, noise, headroom and power."""

import math

import numpy as np


class MeasureError(ValueError):
    """A result that can't give the figure: missing, garbled or out of the swept range."""


# DATA FILES

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (x y pairs, one pair per vector); complex as re, im pairs."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} is empty")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() < columns:
        raise MeasureError(f"{path}: rows of unequal width or fewer than {columns} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def read_ac(path, vectors):
    """Frequency and complex vectors of an .ac run written by wrdata with wr_singlescale."""
    data = read_wrdata(path, 1 + 2 * vectors)
    return data[:, 0], [data[:, 1 + 2 * n] + 1j * data[:, 2 + 2 * n] for n in range(vectors)]


# AMPLIFIER FIGURES

def _check_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 3 or freq.shape != values.shape:
        raise MeasureError("a sweep needs at least three points and matching vectors")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    return freq, values


def dc_gain_db(freq, gain, flatness_db=0.1):
    """Gain at the lowest swept frequency, which must lie on the flat part of the response."""
    freq, gain = _check_sweep(freq, gain)
    first, second = 20 * np.log10(np.abs(gain[:2]))
    if abs(first - second) > flatness_db:
        raise MeasureError(f"gain not flat at {freq[0]:g} Hz ({first:.2f} then {second:.2f} dB)")
    return float(first)


def unity_crossing(freq, gain):
    """Highest frequency at which |gain| falls through 1, interpolated on log axes."""
    freq, gain = _check_sweep(freq, gain)
    magnitude = np.log10(np.abs(gain))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError("|gain| never falls through 1 in the sweep")
    n = falls[-1]
    share = magnitude[n] / (magnitude[n] - magnitude[n + 1])
    return float(10 ** (np.log10(freq[n]) + share * (np.log10(freq[n + 1]) - np.log10(freq[n]))))


def single_pole_equivalent(freq, gain):
    """Unity-gain frequency, excess phase there (deg) and the single-pole bandwidth with the same
    lag. A second pole at fu / tan(excess) adds its time constant to the first's, so a single pole
    at fu / (1 + tan(excess)) lags a step as the two do."""
    freq, gain = _check_sweep(freq, gain)
    unity = unity_crossing(freq, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    lag = phase[0] - np.interp(np.log10(unity), np.log10(freq), phase)
    excess = lag - 90.0
    if not -1.0 <= excess < 90.0:
        raise MeasureError(f"phase at unity gain lags {lag:.1f} deg: not one dominant pole and a second")
    excess = max(excess, 0.0)
    return unity, float(excess), float(unity / (1 + np.tan(np.radians(excess))))


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from a Tian probe.

    The probe is a voltage source in series with the loop (positive terminal on the return side)
    and a current source into the driven side. Run one excites the voltage source and run two the
    current source; v_ is the voltage of the driven side and i_ the current of the voltage source
    as ngspice reports it. T is positive for negative feedback at low frequency.
    """
    a, b, c, d = (np.asarray(x, dtype=complex) for x in (v_voltage, i_voltage, v_current, i_current))
    cross = 2 * (a * d - b * c) + a + d
    return -cross / (cross + 1)


def phase_margin(freq, loop):
    """Phase margin at the highest frequency where |T| falls through 1, in degrees.

    The phase at the crossing is taken in (-360, 0] degrees and interpolated on the wrapped
    vector near the crossing only, because the coupled I/Q loop has a resonance at a few MHz
    that no practical sweep resolves, and unwrapping through it can add a whole turn. A phase
    lead at the crossing reads as a negative margin, which fails.
    """
    freq, loop = _check_sweep(freq, loop)
    crossing = unity_crossing(freq, loop)
    n = int(np.searchsorted(freq, crossing))
    below, above = (np.angle(loop[n - 1], deg=True), np.angle(loop[n], deg=True))
    if above - below > 180:
        above -= 360
    elif below - above > 180:
        above += 360
    share = (np.log10(crossing) - np.log10(freq[n - 1])) / (np.log10(freq[n]) - np.log10(freq[n - 1]))
    phase = below + share * (above - below)
    phase = -((-phase) % 360)
    return float(180 + phase)


# NOISE

def refer_noise(output_psd, gain_from_i, gain_from_q):
    """Input-referred density squared for equal, independent noise at the I and Q inputs.

    Both inputs reach the I output, so their powers add: the output noise is divided by
    |H_I|^2 + |H_Q|^2, not by the complex (positive-frequency) gain.
    """
    power = np.abs(np.asarray(gain_from_i)) ** 2 + np.abs(np.asarray(gain_from_q)) ** 2
    if np.any(power <= 0):
        raise MeasureError("zero gain from the inputs")
    return np.asarray(output_psd, dtype=float) / power


def band_density(freq, psd, low, high):
    """Power average of a density over [low, high], linear in frequency; returns V/rtHz."""
    return float(math.sqrt(_band_power(freq, psd, low, high) / (high - low)))


def _band_power(freq, psd, low, high):
    freq, psd = _check_sweep(freq, psd)
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty or reaches zero")
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(psd < 0):
        raise MeasureError("negative noise density")
    grid = np.linspace(low, high, 4001)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, 1e-300))))
    return float(np.trapezoid(values, grid))


def complex_band_density(freq, psd, centre, bandwidth, floor):
    """Power average of an even density over the complex band centre ± bandwidth/2; returns V/rtHz.

    A band that reaches below zero is read at |f| there. Frequencies within FLOOR of zero are left
    out of the band and of its width, because a .noise sweep can't start at zero.
    """
    low, high = centre - bandwidth / 2, centre + bandwidth / 2
    if not (bandwidth > 0 and floor > 0 and high > floor):
        raise MeasureError(f"band {low:g} to {high:g} Hz holds nothing above {floor:g} Hz")
    spans = [(max(low, floor), high)]
    if low < -floor:
        spans.append((floor, -low))
    power = sum(_band_power(freq, psd, start, stop) for start, stop in spans)
    return float(math.sqrt(power / sum(stop - start for start, stop in spans)))


# TRANSIENT FIGURES

def headroom_mv(waves, vdd):
    """Least distance of any of the waves from either rail, in mV."""
    if not waves:
        raise MeasureError("no waves")
    worst = math.inf
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.size == 0 or not np.all(np.isfinite(wave)):
            raise MeasureError("empty or non-finite wave")
        worst = min(worst, wave.min(), vdd - wave.max())
    return 1000 * worst


def drawn_power(time, vdd, supply_current, reference_currents=(), start=None):
    """Mean power drawn from VDD over [start, end], each current flowing out of its source.

    A reference pin is fed by a buffer on VDD: what it sources comes from VDD, and what it sinks
    goes to ground and gives nothing back, so each reference current counts only while positive.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise and hold two points")
    keep = time >= (time[0] if start is None else start)
    if keep.sum() < 2:
        raise MeasureError("no samples after the start time")
    currents = [np.asarray(supply_current, dtype=float)]
    currents += [np.clip(np.asarray(current, dtype=float), 0, None) for current in reference_currents]
    if any(current.shape != time.shape for current in currents):
        raise MeasureError("current and time differ in length")
    span = time[keep][-1] - time[keep][0]
    return vdd * sum(np.trapezoid(current[keep], time[keep]) for current in currents) / span
