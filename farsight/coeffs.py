"""Loop coefficients, component values and cross-coupling codes of the quadrature modulator."""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg
import scipy.optimize
import scipy.signal

FS = 64e6
LOOP_DELAY = 1e-9
CODE_BITS = 7
LSB_HZ = 50e3
R_IN = 3.3e3
R_DAC1 = 3.3e3
C_INT = 16.6e-12


class RangeError(ValueError):
    """The bank can't reach the requested centre frequency or bandwidth."""


# ZERO PLACEMENT

def inband_noise(offsets, bw):
    """Integrated |NTF|^2 over the band for zeros at the given offsets (low-frequency approximation)."""
    x = np.linspace(-bw / 2, bw / 2, 2001)
    power = np.ones_like(x)
    for zero in offsets:
        power *= (x - zero) ** 2
    return np.trapezoid(power, x)


def optimal_zero_offsets(order, bw):
    """Zero offsets from the centre that minimise in-band noise, found numerically."""
    start = np.linspace(-0.3, 0.35, order) * bw
    scale = bw / 2

    result = scipy.optimize.minimize(
        lambda z: inband_noise(z * scale, bw) / scale ** (2 * order + 1),
        start / scale, method="Nelder-Mead",
        options={"xatol": 1e-10, "fatol": 1e-14, "maxiter": 20000})
    if not result.success:
        raise RuntimeError(f"zero minimisation failed: {result.message}")
    return np.sort(result.x * scale)


# NOISE TRANSFER FUNCTION

def dt_ntf(zeros_hz, fc, fs=FS, obg=2.5):
    """Zeros and poles (z plane) of the complex NTF: a lowpass prototype rotated to fc."""
    theta = 2 * np.pi * (np.asarray(zeros_hz) - fc) / fs
    zeros = np.exp(1j * theta)
    grid = np.exp(1j * np.linspace(-np.pi, np.pi, 4097))
    low, high = 1e-4, 0.99
    for _ in range(60):
        cutoff = (low + high) / 2
        _, a = scipy.signal.butter(len(zeros), cutoff, "high")
        poles = np.roots(a)
        gain = np.abs(np.prod([grid - z for z in zeros], 0) / np.prod([grid - p for p in poles], 0)).max()
        if gain > obg:
            high = cutoff
        else:
            low = cutoff
    rotation = np.exp(2j * np.pi * fc / fs)
    return zeros * rotation, poles * rotation


# CONTINUOUS-TIME LOOP

def loop_matrix(k, poles_hz, tone_hz=0.0):
    """State matrix of [x1, x2, u, v]: two complex integrators, input tone and held DAC level."""
    k1, k2, k3 = k
    w1, w2 = 2 * np.pi * np.asarray(poles_hz)
    return np.array([
        [1j * w1, 0, k1, -k1],
        [k2, 1j * w2, 0, -k3],
        [0, 0, 2j * np.pi * tone_hz, 0],
        [0, 0, 0, 0]], dtype=complex)


def pulse_samples(k, poles_hz, fs=FS, delay=LOOP_DELAY, count=24):
    """Quantiser-input samples after one NRZ DAC pulse of +1, delayed by the loop delay."""
    period = 1 / fs
    matrix = loop_matrix(k, poles_hz)
    held = scipy.linalg.expm(matrix * delay)
    rest = scipy.linalg.expm(matrix * (period - delay))
    state = np.zeros(4, complex)
    samples = [0j]

    state[3] = 1
    state = rest @ state
    samples.append(state[1])
    state = held @ state
    state[3] = 0
    state = rest @ state
    samples.append(state[1])
    whole = rest @ held
    for _ in range(count - 3):
        state = whole @ state
        samples.append(state[1])
    return np.array(samples)


def fit_loop(zeros, poles, poles_hz, fs=FS, delay=LOOP_DELAY, count=24):
    """Real k1, k2, k3 (in 1/s) whose sampled pulse response best matches the DT loop filter."""
    numerator = np.poly(poles) - np.poly(zeros)
    impulse = np.zeros(count)
    impulse[0] = 1
    target = scipy.signal.lfilter(numerator, np.poly(zeros), impulse.astype(complex))

    def residual(scaled):
        error = pulse_samples(scaled * fs, poles_hz, fs, delay, count) + target
        return np.concatenate([error.real, error.imag])

    result = scipy.optimize.least_squares(residual, [1.0, 0.5, 1.0])
    return result.x * fs


def simulate(k, poles_hz, amplitude, tone_hz, count, fs=FS, delay=LOOP_DELAY, settle=512):
    """Ideal CT loop with 1-bit I and Q quantisers; returns the complex bitstream and peak states."""
    period = 1 / fs
    matrix = loop_matrix(k, poles_hz, tone_hz)
    held = scipy.linalg.expm(matrix * delay)
    rest = scipy.linalg.expm(matrix * (period - delay))
    state = np.array([0, 0, amplitude, 1 + 1j], complex)
    bits = np.empty(count + settle, complex)
    peak = np.zeros(2)

    for n in range(count + settle):
        y = state[1]
        level = (1.0 if y.real >= 0 else -1.0) + 1j * (1.0 if y.imag >= 0 else -1.0)
        bits[n] = level
        state = held @ state
        state[3] = level
        state = rest @ state
        if n >= settle:
            peak = np.maximum(peak, [max(abs(state[0].real), abs(state[0].imag)),
                                     max(abs(state[1].real), abs(state[1].imag))])
    return bits[settle:], peak


def sqnr_db(bits, tone_hz, fc, bw, fs=FS):
    """In-band SQNR of a complex bitstream, Hann window, three bins each side for the tone."""
    count = len(bits)
    spectrum = np.abs(np.fft.fft(bits * np.hanning(count))) ** 2
    freqs = np.fft.fftfreq(count, 1 / fs)
    tone_bin = int(round(tone_hz / fs * count)) % count
    tone = np.zeros(count, bool)
    tone[[(tone_bin + i) % count for i in range(-3, 4)]] = True
    band = (freqs > fc - bw / 2) & (freqs < fc + bw / 2)
    return 10 * np.log10(spectrum[tone].sum() / spectrum[band & ~tone].sum())


def robust_feedback_scale(k, zeros_hz, fc, bw, fs=FS, delay=LOOP_DELAY, count=8192,
                          scales=np.arange(0.8, 3.01, 0.2), spread=(0.8, 1.0, 1.25)):
    """Scale on k3 with the best worst-case SQNR over integrator gains scaled by 0.8, 1 and 1.25.

    The least-squares fit to the DT target leaves the loop near its stability edge, so the
    inner feedback is raised until the loop keeps its SQNR at both ends of the gain spread.
    Every integrator gain moves with RC, so k1, k2 and k3 are scaled together.
    """
    tone = fc if fc > 0 else bw / 4
    best, best_scale = -np.inf, 1.0
    for scale in scales:
        worst = min(sqnr_db(simulate(k * gain * np.array([1, 1, scale]), zeros_hz, 0.5, tone, count,
                                     fs, delay)[0], tone, fc, bw, fs) for gain in spread)
        if worst > best:
            best, best_scale = worst, scale
    return best_scale


# COMPONENTS AND CODES

@dataclass
class Design:
    fc: float
    bw: float
    zeros_hz: np.ndarray
    k: np.ndarray                 # k1 k2 k3 in 1/s after scaling
    r_in: float
    c1: float
    rc: float
    c2: float
    r_dac2: float
    codes: tuple
    notes: list = field(default_factory=list)
    delay: float = LOOP_DELAY


def effective_pole_factor(a0_db, gbw_hz, g_total, c):
    """Factor by which finite OTA gain and bandwidth lower a complex integrator's pole."""
    a0 = 10 ** (a0_db / 20)
    return 1 + 1 / a0 + g_total / (2 * np.pi * gbw_hz * c)


def choose_code(pole_hz, lsb_hz, a0_db, gbw_hz, g_fixed, c, notes, name):
    """Code whose effective pole lands nearest the target; clamps below 0 Hz, refuses above range."""
    top = 2 ** CODE_BITS - 1
    if pole_hz < 0:
        notes.append(f"{name}: zero at {pole_hz / 1e3:.1f} kHz is below 0 Hz, clamped to code 0")
        return 0
    code = round(pole_hz / lsb_hz)
    for _ in range(4):
        g_bank = code * 2 * np.pi * lsb_hz * c
        factor = effective_pole_factor(a0_db, gbw_hz, g_fixed + g_bank, c)
        code = round(pole_hz * factor / lsb_hz)
    if code > top:
        raise RangeError(f"{name}: zero at {pole_hz / 1e6:.3f} MHz needs code {code}, "
                         f"above the bank's {top} (LSB {lsb_hz / 1e3:.1f} kHz)")
    return code


def design(fc=1e6, bw=2e6, fs=FS, delay=LOOP_DELAY, obg=2.5, lsb_hz=LSB_HZ,
           a0_db=50.0, gbw_hz=250e6, swing=(1.0, 0.5), count=8192, rc_ohm=None, r_dac2_ohm=None,
           a0_2_db=None, gbw_2_hz=None):
    """Whole design: zeros, CT coefficients, component values and both codes.

    rc_ohm and r_dac2_ohm are the second integrator's resistors as built; when given, bank 2's
    code is corrected for them instead of for the values computed here. a0_db and gbw_hz are
    OTA1's, and OTA2 takes them too unless a0_2_db and gbw_2_hz are given.
    """
    a0_2_db = a0_db if a0_2_db is None else a0_2_db
    gbw_2_hz = gbw_hz if gbw_2_hz is None else gbw_2_hz
    if not 0 < bw < fs / 8:
        raise RangeError(f"bandwidth {bw:g} Hz is outside (0, fs/8)")
    if fc < 0:
        raise RangeError(f"centre frequency {fc:g} Hz is negative: the banks set a positive centre "
                         f"only, so design for {-fc:g} Hz and swap I with Q at the inputs and at the outputs")
    if not 0 < fc < fs / 8:
        raise RangeError(f"centre frequency {fc:g} Hz is outside (0, fs/8)")
    if not 0 <= delay < 1 / fs:
        raise RangeError(f"loop delay {delay:g} s is outside [0, Ts)")
    for name, value in (("a0_db", a0_db), ("gbw_hz", gbw_hz), ("a0_2_db", a0_2_db), ("gbw_2_hz", gbw_2_hz),
                        ("rc_ohm", rc_ohm), ("r_dac2_ohm", r_dac2_ohm)):
        if value is not None and not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} is not a positive number")
    notes = []
    zeros_hz = fc + optimal_zero_offsets(2, bw)

    zeros, poles = dt_ntf(zeros_hz, fc, fs, obg)
    k = fit_loop(zeros, poles, zeros_hz, fs, delay)
    k1_wanted = 1 / (R_IN * C_INT)
    k = np.array([k1_wanted, k[0] * k[1] / k1_wanted, k[2]])
    k = k * np.array([1, 1, robust_feedback_scale(k, zeros_hz, fc, bw, fs, delay, count)])

    # scale the second integrator for its swing
    tone = fc if fc > 0 else bw / 4
    _, peak = simulate(k, zeros_hz, 0.5, tone, count, fs, delay)
    k = k * np.array([1, swing[1] / peak[1], swing[1] / peak[1]])
    rc = 1 / (k[1] * C_INT)
    r_dac2 = 1 / (k[2] * C_INT)
    g_second = 1 / (rc_ohm or rc) + 1 / (r_dac2_ohm or r_dac2)

    codes = (
        choose_code(zeros_hz[0], lsb_hz, a0_db, gbw_hz, 1 / R_IN + 1 / R_DAC1, C_INT, notes, "bank 1"),
        choose_code(zeros_hz[1], lsb_hz, a0_2_db, gbw_2_hz, g_second, C_INT, notes, "bank 2"),
    )
    return Design(fc, bw, zeros_hz, k, R_IN, C_INT, rc, C_INT, r_dac2, codes, notes, delay)


def report(d, fs=FS):
    period = 1 / fs
    lines = [
        f"zero1_hz = {d.zeros_hz[0]:.6g}",
        f"zero2_hz = {d.zeros_hz[1]:.6g}",
        f"delay_ns = {d.delay * 1e9:.4g}",
        f"k1_ts = {d.k[0] * period:.4f}",
        f"k2_ts = {d.k[1] * period:.4f}",
        f"k3_ts = {d.k[2] * period:.4f}",
        f"r_in_ohm = {d.r_in:.4g}",
        f"c1_f = {d.c1:.4g}",
        f"rc_ohm = {d.rc:.4g}",
        f"c2_f = {d.c2:.4g}",
        f"r_dac2_ohm = {d.r_dac2:.4g}",
        f"code1 = {d.codes[0]}",
        f"code2 = {d.codes[1]}",
    ]
    return "\n".join(lines + [f"note: {n}" for n in d.notes])


def joined_numbers(argv):
    """Options with their values joined, so that a negative value such as -1e6 is not an option."""
    joined = []
    for arg in argv:
        if joined and joined[-1].startswith("--") and "=" not in joined[-1] and arg.startswith("-"):
            try:
                float(arg)
            except ValueError:
                pass
            else:
                joined[-1] = f"{joined[-1]}={arg}"
                continue
        joined.append(arg)
    return joined


def main(argv=None):
    argv = joined_numbers(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="coeffs", description=__doc__)
    parser.add_argument("--fc", type=float, default=1e6)
    parser.add_argument("--bw", type=float, default=2e6)
    parser.add_argument("--lsb-hz", type=float, default=LSB_HZ, help="measured bank LSB pole frequency")
    parser.add_argument("--a0-db", type=float, default=50.0)
    parser.add_argument("--gbw-hz", type=float, default=250e6)
    parser.add_argument("--a0-2-db", type=float, help="OTA2's gain, if not OTA1's")
    parser.add_argument("--gbw-2-hz", type=float, help="OTA2's unity-gain frequency, if not OTA1's")
    parser.add_argument("--delay", type=float, default=LOOP_DELAY, help="measured clock-to-DAC delay in s")
    parser.add_argument("--rc-ohm", type=float, help="Rc as built, for bank 2's code")
    parser.add_argument("--r-dac2-ohm", type=float, help="Rdac2 as built, for bank 2's code")
    args = parser.parse_args(argv)
    try:
        d = design(args.fc, args.bw, delay=args.delay, lsb_hz=args.lsb_hz, a0_db=args.a0_db,
                   gbw_hz=args.gbw_hz, rc_ohm=args.rc_ohm, r_dac2_ohm=args.r_dac2_ohm,
                   a0_2_db=args.a0_2_db, gbw_2_hz=args.gbw_2_hz)
    except RangeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(d))
    return 0


if __name__ == "__main__":
    sys.exit(main())
