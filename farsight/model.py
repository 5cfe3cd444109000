"""Runs the real-number model of the modulator in Verilator and measures its bitstreams."""

import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import scipy.optimize
import scipy.signal

from farsight import coeffs

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "qdsm_tb"
BUILD_COMMAND = "make -f model/model.mk build/model/qdsm_tb"
BITS = 7
PATHS = ("i", "q")
FULL_SCALE = 0.6                # differential peak per path, volts
BAND_HZ = (0.0, 2e6)
LOBE_BINS = 4                   # half width of the Blackman-Harris main lobe
IDEAL_A0 = 1e7
IDEAL_GBW_HZ = 1e13
MIN_SAMPLES = 1024
NOTCH_DEPTH_DB = 20.0


class ModelError(RuntimeError):
    """The model binary is missing or failed, or its record is short or garbled."""


class RecordError(ValueError):
    """A bitstream or spectrum input that can't be measured."""


# PARAMETERS

def parameter_names():
    names = ["fs_hz", "vfs"]
    for path in PATHS:
        names += [f"{base}_{path}" for base in ("r_in", "r_dac1", "r_c", "r_dac2", "c1", "c2", "a0_1",
                                                 "gbw_1", "a0_2", "gbw_2", "offset", "vos_1", "vos_2", "delay")]
    for bank in ("g1_iq", "g1_qi", "g2_iq", "g2_qi"):
        names += [f"{bank}_b{bit}" for bit in range(BITS)]
    return names


def bank_lsb_hz(design, lsb_hz=None):
    """LSB pole frequency of each bank; by default the one that puts the design's code on its zero."""
    if lsb_hz is not None:
        return np.broadcast_to(np.asarray(lsb_hz, float), (2,)).copy()
    return np.array([zero / code if code > 0 else coeffs.LSB_HZ
                     for zero, code in zip(design.zeros_hz, design.codes)])


def nominal_parameters(design, vfs=FULL_SCALE, fs=coeffs.FS, lsb_hz=None):
    """Ideal parameter set of a coeffs.Design: near-ideal OTAs, no offset, the design's loop delay."""
    lsb = bank_lsb_hz(design, lsb_hz)
    parameters = {"fs_hz": fs, "vfs": vfs}
    for path in PATHS:
        parameters.update({
            f"r_in_{path}": design.r_in, f"r_dac1_{path}": design.r_in,
            f"r_c_{path}": design.rc, f"r_dac2_{path}": design.r_dac2,
            f"c1_{path}": design.c1, f"c2_{path}": design.c2,
            f"a0_1_{path}": IDEAL_A0, f"gbw_1_{path}": IDEAL_GBW_HZ,
            f"a0_2_{path}": IDEAL_A0, f"gbw_2_{path}": IDEAL_GBW_HZ,
            f"offset_{path}": 0.0, f"vos_1_{path}": 0.0, f"vos_2_{path}": 0.0, f"delay_{path}": design.delay})
    for stage, capacitance, lsb_pole in ((1, design.c1, lsb[0]), (2, design.c2, lsb[1])):
        lsb_conductance = 2 * math.pi * lsb_pole * capacitance
        for bit in range(BITS):
            parameters[f"g{stage}_iq_b{bit}"] = lsb_conductance * 2 ** bit
            parameters[f"g{stage}_qi_b{bit}"] = lsb_conductance * 2 ** bit
    return parameters


def scale_capacitors(parameters, factor):
    """Every C multiplied by factor, so every integrator gain moves by 1/factor."""
    scaled = dict(parameters)
    for name in parameters:
        if name.startswith(("c1_", "c2_")):
            scaled[name] = parameters[name] * factor
    return scaled


def write_parameters(parameters, path):
    names = parameter_names()
    missing = [name for name in names if name not in parameters]
    unknown = [name for name in parameters if name not in names]
    if missing or unknown:
        raise ValueError(f"parameter set is wrong: missing {missing}, unknown {unknown}")
    for name in names:
        if not math.isfinite(parameters[name]):
            raise ValueError(f"parameter {name} = {parameters[name]!r} is not finite")
    Path(path).write_text("".join(f"{name} = {float(parameters[name])!r}\n" for name in names))


# RUNNING

def parse_bits(text, expected):
    """Lines of two bits ('1 0') into -1/+1 arrays of I and Q; garbled or short records raise."""
    lines = text.splitlines()
    if len(lines) < expected:
        raise ModelError(f"model wrote {len(lines)} samples of {expected}")
    bits = np.empty((expected, 2))
    for number, line in enumerate(lines[:expected]):
        words = line.split()
        if len(words) != 2 or any(word not in ("0", "1") for word in words):
            raise ModelError(f"sample {number} is not two bits: {line!r}")
        bits[number] = [1.0 if word == "1" else -1.0 for word in words]
    return bits[:, 0], bits[:, 1]


def _execute(parameters, folder, arguments, binary, timeout):
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"model binary {binary} is missing: build it with `{BUILD_COMMAND}`")
    parameter_file = Path(folder) / "parameters.txt"
    write_parameters(parameters, parameter_file)
    command = [str(binary), f"+params={parameter_file}"] + arguments
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"model run timed out after {timeout} s") from error
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-8:])
        raise ModelError(f"model exited with {result.returncode}:\n{tail}")


def _stimulus(amplitude, tone_hz, samples, codes, settle, phase_deg):
    return [f"+amplitude={float(amplitude)!r}", f"+tone_hz={float(tone_hz)!r}", f"+phase_deg={float(phase_deg)!r}",
            f"+samples={int(samples)}", f"+settle={int(settle)}", f"+code1={int(codes[0])}", f"+code2={int(codes[1])}"]


def run(parameters, amplitude, tone_hz, samples, codes, settle=4096, phase_deg=0.0, binary=BINARY,
        timeout=600):
    """One model run; returns the I and Q bitstreams (-1/+1) after settling."""
    with tempfile.TemporaryDirectory(prefix="qdsm_model_") as folder:
        out_file = Path(folder) / "bits.txt"
        _execute(parameters, folder, [f"+out={out_file}"] + _stimulus(amplitude, tone_hz, samples, codes, settle,
                                                                       phase_deg), binary, timeout)
        if not out_file.is_file():
            raise ModelError("model wrote no bitstream file")
        return parse_bits(out_file.read_text(), samples)


# REPLAY
# A record holds, for each clock edge, the decisions of I and Q at that edge and the eight states
# just before it: x and o (differential virtual ground and OTA output, in V) of 1I, 1Q, 2I and 2Q.
# The model's outputs are y = -o, and o = -A x at DC.
STATES = 8
FIRST_OUTPUTS = (1, 3)
SECOND_OUTPUTS = (5, 7)
RESTART = 16


def format_record(bits_i, bits_q, states):
    bits_i, bits_q, states = np.asarray(bits_i), np.asarray(bits_q), np.asarray(states, float)
    if not (bits_i.shape == bits_q.shape == states.shape[:1] and states.ndim == 2 and states.shape[1] == STATES):
        raise RecordError("a record needs one decision of each path and eight states at every edge")
    if not np.all(np.isfinite(states)):
        raise RecordError("record holds NaN or infinite states")
    lines = []
    for bit_i, bit_q, row in zip(bits_i > 0, bits_q > 0, states):
        lines.append(f"{int(bit_i)} {int(bit_q)} " + " ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n"


def parse_record(text, expected):
    """Record lines (two bits, eight states) into -1/+1 bits and an edges by eight array."""
    lines = text.splitlines()
    if len(lines) != expected:
        raise ModelError(f"record has {len(lines)} edges of {expected}")
    bits, states = np.empty((expected, 2)), np.empty((expected, STATES))
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) != 2 + STATES or any(word not in ("0", "1") for word in words[:2]):
            raise ModelError(f"record edge {number} is not two bits and eight states: {line!r}")
        bits[number] = [1.0 if word == "1" else -1.0 for word in words[:2]]
        try:
            states[number] = [float(word) for word in words[2:]]
        except ValueError as error:
            raise ModelError(f"record edge {number} has an unparsed state: {line!r}") from error
    if not np.all(np.isfinite(states)):
        raise ModelError("record holds NaN or infinite states")
    return bits[:, 0], bits[:, 1], states


def parse_states(text, expected):
    lines = text.splitlines()
    if len(lines) != expected:
        raise ModelError(f"replay wrote {len(lines)} edges of {expected}")
    try:
        states = np.array([[float(word) for word in line.split()] for line in lines])
    except ValueError as error:
        raise ModelError(f"replay wrote an unparsed state: {error}") from error
    if states.shape != (expected, STATES) or not np.all(np.isfinite(states)):
        raise ModelError("replay wrote states that are not eight finite numbers an edge")
    return states


def run_record(parameters, amplitude, tone_hz, samples, codes, settle=4096, phase_deg=0.0, binary=BINARY,
               timeout=600):
    """A free model run that also keeps its states: bits (-1/+1) of I and Q and the states at each edge."""
    with tempfile.TemporaryDirectory(prefix="qdsm_model_") as folder:
        out_file, states_file = Path(folder) / "bits.txt", Path(folder) / "states.txt"
        _execute(parameters, folder, [f"+out={out_file}", f"+states={states_file}"]
                 + _stimulus(amplitude, tone_hz, samples, codes, settle, phase_deg), binary, timeout)
        if not states_file.is_file():
            raise ModelError("model wrote no state record")
        return parse_record(states_file.read_text(), samples)


def replay(parameters, amplitude, tone_hz, codes, bits_i, bits_q, states, settle, phase_deg=0.0, restart=RESTART,
           binary=BINARY, timeout=600):
    """The model's own states at each edge of a record, its decisions forced to the record's and its
    states set to the record's at the first edge and every RESTART edges. SETTLE is the record's first
    edge counted from the tone's phase origin."""
    if restart < 1:
        raise ValueError("restart must be at least one edge")
    with tempfile.TemporaryDirectory(prefix="qdsm_replay_") as folder:
        record_file, out_file = Path(folder) / "record.txt", Path(folder) / "replay.txt"
        record_file.write_text(format_record(bits_i, bits_q, states))
        _execute(parameters, folder, [f"+out={out_file}", f"+replay={record_file}", f"+restart={int(restart)}"]
                 + _stimulus(amplitude, tone_hz, len(states), codes, settle, phase_deg), binary, timeout)
        if not out_file.is_file():
            raise ModelError("replay wrote no states")
        return parse_states(out_file.read_text(), len(states))


def replay_error(predicted, recorded, outputs=SECOND_OUTPUTS, restart=RESTART, vfs=FULL_SCALE):
    """Rms error of the replay's predictions against the record at the given outputs, as a share of
    full scale. The first window is left out, because the model's DAC levels before the record's first
    edge are not in the record; every later edge is a prediction made from a restart at most RESTART
    edges before it."""
    predicted, recorded = np.asarray(predicted, float), np.asarray(recorded, float)
    if predicted.shape != recorded.shape or predicted.ndim != 2 or predicted.shape[1] != STATES:
        raise RecordError("predicted and recorded states must both be edges by eight")
    if len(predicted) < 2 * restart + 1:
        raise RecordError(f"a replay needs at least {2 * restart + 1} edges")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(recorded))):
        raise RecordError("states hold NaN or infinite values")
    rows = slice(restart + 1, None)
    error = predicted[rows][:, list(outputs)] - recorded[rows][:, list(outputs)]
    return float(np.sqrt(np.mean(error ** 2)) / vfs)


# MEASUREMENTS

def tone_near(frequency, samples, fs=coeffs.FS):
    """Frequency of the prime-numbered FFT bin nearest a frequency.

    A tone on a short period of the clock (1 MHz is fs/64) can lock the loop into a periodic
    pattern whose in-band noise is far below that of a real input, so the record's tone is
    moved to a prime bin, which shares no period with the record or the clock.
    """
    target = round(frequency / fs * samples)
    for distance in range(samples):
        for candidate in (target - distance, target + distance):
            if candidate > 1 and all(candidate % d for d in range(2, math.isqrt(candidate) + 1)):
                return candidate * fs / samples
    raise RecordError(f"no prime bin near {frequency:g} Hz")


def _complex_record(stream):
    stream = np.asarray(stream)
    if stream.ndim != 1 or stream.size < MIN_SAMPLES:
        raise RecordError(f"a record must be 1-D with at least {MIN_SAMPLES} samples")
    if not np.all(np.isfinite(stream)):
        raise RecordError("record holds NaN or infinite samples")
    return stream.astype(complex)


def _spectrum(stream):
    window = scipy.signal.windows.blackmanharris(len(stream), sym=False)
    return np.abs(np.fft.fft(stream * window)) ** 2


def lobe_bins(count, frequency, fs):
    """Bins of the window's main lobe around a frequency (which may be negative)."""
    centre = frequency / fs * count
    bins = np.arange(math.ceil(centre - LOBE_BINS), math.floor(centre + LOBE_BINS) + 1)
    return bins % count


def sndr_db(stream, tone_hz, fs=coeffs.FS, band=BAND_HZ, keep_dc=True):
    """SNDR of a complex bitstream I + jQ, noise and distortion over the band (positive frequencies).

    With keep_dc false the main lobe at DC is left out of the noise, as the tone's own is.
    """
    stream = _complex_record(stream)
    if not band[0] <= tone_hz <= band[1]:
        raise RecordError(f"tone at {tone_hz:g} Hz is outside the band {band}")
    count = len(stream)
    power = _spectrum(stream)
    freqs = np.fft.fftfreq(count, 1 / fs)
    tone = np.zeros(count, bool)
    tone[lobe_bins(count, tone_hz, fs)] = True
    counted = (freqs >= band[0]) & (freqs <= band[1]) & ~tone
    if not keep_dc:
        counted[lobe_bins(count, 0.0, fs)] = False
    return 10 * math.log10(power[tone].sum() / power[counted].sum())


def dc_dbfs(stream):
    """DC level of a complex bitstream I + jQ in dBFS, where a complex magnitude of one is full scale.

    The level is the power in the window's main lobe at DC, so it is read as a tone's would be.
    """
    stream = _complex_record(stream)
    window = scipy.signal.windows.blackmanharris(len(stream), sym=False)
    level = _spectrum(stream)[lobe_bins(len(stream), 0.0, 1.0)].sum() / (len(stream) * np.sum(window ** 2))
    if level <= 0:
        raise RecordError("record holds no power at DC")
    return 10 * math.log10(level)


def tone_and_image(stream, tone_hz, fs=coeffs.FS):
    """Main-lobe powers of the tone at +f and of its image at -f in a complex bitstream I + jQ."""
    stream = _complex_record(stream)
    if tone_hz == 0:
        raise RecordError("a tone at 0 Hz has no image")
    count = len(stream)
    power = _spectrum(stream)
    return power[lobe_bins(count, tone_hz, fs)].sum(), power[lobe_bins(count, -tone_hz, fs)].sum()


def image_rejection_db(stream, tone_hz, fs=coeffs.FS):
    """Tone at +f over its image at -f of a complex bitstream I + jQ."""
    tone, image = tone_and_image(stream, tone_hz, fs)
    return 10 * math.log10(tone / image)


def phase_image_rejection_db(streams, tone_hz, fs=coeffs.FS):
    """Image rejection from the tone and image powers summed over records of one tone at several
    phases, and the lowest figure of any one record."""
    if len(streams) < 2:
        raise RecordError(f"{len(streams)} records given, where the average needs two or more")
    powers = np.array([tone_and_image(stream, tone_hz, fs) for stream in streams])
    if len({len(stream) for stream in streams}) != 1:
        raise RecordError("records of unequal length")
    if np.any(powers <= 0):
        raise RecordError("a record holds no power at the tone or its image")
    tone, image = powers.sum(axis=0)
    return 10 * math.log10(tone / image), float(np.min(10 * np.log10(powers[:, 0] / powers[:, 1])))


def notch_hz(stream, guess_hz, fs=coeffs.FS, segment=2 ** 14, span_bins=24, min_depth_db=NOTCH_DEPTH_DB):
    """Frequency of a noise-transfer zero near guess_hz.

    The averaged Blackman-Harris periodogram of non-overlapping segments is fitted, by the
    periodogram's likelihood, with a(d^2 + e^2)exp(c d) in bins d from the zero. A fit whose zero
    leaves the span, or which is less than min_depth_db deep, raises.
    """
    stream = _complex_record(stream)
    segments = len(stream) // segment
    if segments < 2:
        raise RecordError(f"{len(stream)} samples hold fewer than two segments of {segment}")
    window = scipy.signal.windows.blackmanharris(segment, sym=False)
    blocks = stream[:segments * segment].reshape(segments, segment)
    power = np.mean(np.abs(np.fft.fft(blocks * window, axis=1)) ** 2, axis=0)
    step = fs / segment
    centre = round(guess_hz / step)
    bins = np.arange(centre - span_bins, centre + span_bins + 1)
    observed = power[bins % segment]
    observed = observed / observed.mean()

    def shape(p):
        log_level, zero, log_floor, tilt = p
        distance = bins - zero
        return np.exp(log_level + tilt * distance / span_bins) * (distance ** 2 + np.exp(2 * log_floor))

    def cost(p):
        with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
            expected = shape(p)
            return np.sum(np.log(expected) + observed / expected)

    best = None
    for start in np.linspace(-span_bins / 2, span_bins / 2, 5):
        result = scipy.optimize.minimize(
            cost, [math.log(1.0 / span_bins ** 2), centre + start, 0.0, 0.0], method="Nelder-Mead",
            options={"xatol": 1e-4, "fatol": 1e-7, "maxiter": 2000})
        if np.isfinite(result.fun) and (best is None or result.fun < best.fun):
            best = result
    if best is None:
        raise RecordError(f"no fit near {guess_hz:g} Hz")
    zero = best.x[1]
    if abs(zero - centre) > span_bins - 2:
        raise RecordError(f"no noise notch within {span_bins} bins of {guess_hz:g} Hz")
    fitted = shape(best.x)
    floor = math.exp(best.x[0] + 2 * best.x[2])
    depth = 10 * math.log10(0.5 * (fitted[0] + fitted[-1]) / floor)
    if depth < min_depth_db:
        raise RecordError(f"spectrum near {guess_hz:g} Hz dips only {depth:.1f} dB")
    return zero * step


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="model", description=__doc__)
    parser.add_argument("--fc", type=float, default=1e6)
    parser.add_argument("--bw", type=float, default=2e6)
    parser.add_argument("--level-dbfs", type=float, default=-6.0)
    parser.add_argument("--samples", type=int, default=2 ** 17)
    parser.add_argument("--settle", type=int, default=4096)
    parser.add_argument("--lsb-hz", type=float, help="bank LSB pole frequency (default: code on zero)")
    args = parser.parse_args(argv)

    design = coeffs.design(args.fc, args.bw)
    parameters = nominal_parameters(design, lsb_hz=args.lsb_hz)
    amplitude = FULL_SCALE * 10 ** (args.level_dbfs / 20)
    tone = tone_near(args.fc, args.samples)
    i_bits, q_bits = run(parameters, amplitude, tone, args.samples, design.codes, args.settle)
    stream = i_bits + 1j * q_bits
    print(f"codes = {design.codes[0]} {design.codes[1]}")
    print(f"tone_hz = {tone:.1f}")
    print(f"sndr_db = {sndr_db(stream, tone):.2f}")
    print(f"image_rejection_db = {image_rejection_db(stream, tone):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
