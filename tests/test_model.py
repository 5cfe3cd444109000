import math
import subprocess

import numpy as np
import pytest
import scipy.linalg
import scipy.signal

from farsight import coeffs, model

FS = coeffs.FS
RECORD = 2 ** 17
SEGMENT = 2 ** 14               # notch record: eight averaged segments, bins of 3906.25 Hz
SETTLE = 4096
SNDR_TOLERANCE_DB = 0.75


@pytest.fixture(scope="module")
def binary():
    result = subprocess.run(model.BUILD_COMMAND.split(), cwd=model.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"model build failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    assert model.BINARY.is_file()
    return model.BINARY


@pytest.fixture(scope="module")
def design():
    return coeffs.design(1e6, 2e6)


@pytest.fixture(scope="module")
def ideal(design):
    return model.nominal_parameters(design)


def run_raw(binary, parameter_text, tmp_path):
    parameter_file = tmp_path / "parameters.txt"
    parameter_file.write_text(parameter_text)
    command = [str(binary), f"+params={parameter_file}", f"+out={tmp_path / 'bits.txt'}",
               "+amplitude=0.3", "+tone_hz=1e6", "+samples=64", "+settle=0", "+code1=9", "+code2=33"]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def parameter_text(parameters):
    return "".join(f"{name} = {float(value)!r}\n" for name, value in parameters.items())


def reference_bits(parameters, codes, in_i, in_q):
    """The model's equations stepped in Python, with one exponential from edge to edge."""
    p = parameters
    matrix = np.zeros((14, 14))

    def bank(name, code):
        return sum(p[f"{name}_b{bit}"] for bit in range(model.BITS) if code >> bit & 1)

    def source(n, column, gain, conductance, capacitance):
        matrix[2 * n, column] += gain * conductance / capacitance
        matrix[2 * n, 2 * n] -= conductance / capacitance

    def ota(n, a0, gbw):
        for row in (2 * n, 2 * n + 1):
            matrix[row, 2 * n] -= 2 * math.pi * gbw
            matrix[row, 2 * n + 1] -= 2 * math.pi * gbw / a0

    # states x, o of 1I 1Q 2I 2Q, then u_i u_q, their slopes and the two DAC levels
    for path, n, other, sign in (("i", 0, 3, 1), ("q", 1, 1, -1)):
        direction = "qi" if path == "i" else "iq"
        source(n, 8 + n, 1, 1 / p[f"r_in_{path}"], p[f"c1_{path}"])
        source(n, 12 + n, 1, 1 / p[f"r_dac1_{path}"], p[f"c1_{path}"])
        source(n, other, sign, bank(f"g1_{direction}", codes[0]), p[f"c1_{path}"])
        source(n + 2, 2 * n + 1, -1, 1 / p[f"r_c_{path}"], p[f"c2_{path}"])
        source(n + 2, 12 + n, 1, 1 / p[f"r_dac2_{path}"], p[f"c2_{path}"])
        source(n + 2, other + 4, sign, bank(f"g2_{direction}", codes[1]), p[f"c2_{path}"])
        ota(n, p[f"a0_1_{path}"], p[f"gbw_1_{path}"])
        ota(n + 2, p[f"a0_2_{path}"], p[f"gbw_2_{path}"])
    matrix[8, 10] = matrix[9, 11] = 1

    period = 1 / p["fs_hz"]
    delays = (p["delay_i"], p["delay_q"])
    order = np.argsort(delays)
    times = [0.0, delays[order[0]], delays[order[1]], period]
    spans = [scipy.linalg.expm(matrix * (times[k + 1] - times[k])) for k in range(3)]
    state = np.zeros(14)
    state[12:14] = -p["vfs"]
    decided = [True, True]
    bits = np.empty((len(in_i), 2))
    for n in range(len(in_i)):
        if n > 0:
            state[8:12] = [in_i[n - 1], in_q[n - 1], (in_i[n] - in_i[n - 1]) / period,
                           (in_q[n] - in_q[n - 1]) / period]
            for k in range(3):
                state = spans[k] @ state
                if k < 2:
                    state[12 + order[k]] = -p["vfs"] if decided[order[k]] else p["vfs"]
        decided = [p["offset_i"] - state[5] >= 0, p["offset_q"] - state[7] >= 0]
        bits[n] = np.where(decided, 1.0, -1.0)
    return bits[:, 0], bits[:, 1]


# MEASUREMENTS ON SIGNALS WITH A KNOWN ANSWER

def complex_tone(amplitude, frequency, count=2 ** 16, phase=0.0):
    return amplitude * np.exp(1j * (2 * np.pi * frequency * np.arange(count) / FS + phase))


def test_sndr_of_two_tones():
    # a second tone at -6 dB in the band, and others at -1.5 MHz and 3 MHz that lie outside it
    tone = 1000 * FS / 2 ** 16
    stream = (complex_tone(0.5, tone) + complex_tone(0.25, 1500 * FS / 2 ** 16)
              + complex_tone(0.5, -1500 * FS / 2 ** 16) + complex_tone(0.5, 3000 * FS / 2 ** 16))
    assert model.sndr_db(stream, tone) == pytest.approx(20 * math.log10(2), abs=0.01)


def test_sndr_of_tone_in_white_noise():
    rng = np.random.default_rng(7)
    count = 2 ** 16
    tone = 1021 * FS / count
    sigma = 0.01                # complex noise power sigma^2 over all of fs
    noise = sigma / math.sqrt(2) * (rng.standard_normal(count) + 1j * rng.standard_normal(count))
    expected = 10 * math.log10(0.25 / (sigma ** 2 * 2e6 / FS))
    assert model.sndr_db(complex_tone(0.5, tone, count) + noise, tone) == pytest.approx(expected, abs=0.3)


def test_image_rejection_sign_and_value():
    tone = 1021 * FS / 2 ** 16
    stream = complex_tone(0.5, tone) + complex_tone(0.005, -tone, phase=1.0)
    assert model.image_rejection_db(stream, tone) == pytest.approx(40.0, abs=0.01)
    assert model.image_rejection_db(np.conj(stream), tone) == pytest.approx(-40.0, abs=0.01)


def test_image_rejection_over_phases_in_either_order():
    # images of 0.005 and 0.01 beside tones of 0.5: 40 and 34 dB alone, 10 log(0.5 / 1.25e-4) summed
    tone = 1021 * FS / 2 ** 16
    lower = complex_tone(0.5, tone) + complex_tone(0.005, -tone, phase=1.0)
    higher = complex_tone(0.5, tone, phase=2.0) + complex_tone(0.01, -tone, phase=0.3)
    for streams in ([lower, higher], [higher, lower]):
        average, lowest = model.phase_image_rejection_db(streams, tone)
        assert average == pytest.approx(10 * math.log10(4000), abs=0.01)
        assert lowest == pytest.approx(20 * math.log10(50), abs=0.01)


@pytest.mark.parametrize("streams", [[], [complex_tone(0.5, 1e6)],
                                     [complex_tone(0.5, 1e6), complex_tone(0.5, 1e6, count=2 ** 15)],
                                     [complex_tone(0.5, 1e6), np.full(2 ** 16, np.nan)],
                                     [complex_tone(0.5, 1e6), np.zeros(2 ** 16)]])
def test_image_over_phases_refuses_bad_records(streams):
    with pytest.raises(model.RecordError):
        model.phase_image_rejection_db(streams, 1e6)


def test_dc_level_in_dbfs():
    tone = 1021 * FS / 2 ** 16
    assert model.dc_dbfs(complex_tone(0.5, tone) + 0.01 * np.exp(0.7j)) == pytest.approx(-40.0, abs=0.01)
    assert model.dc_dbfs(complex_tone(0.5, tone) + 0.02) == pytest.approx(-33.98, abs=0.01)
    assert model.dc_dbfs(complex_tone(0.5, tone) + 0.1j) == pytest.approx(-20.0, abs=0.01)


def test_sndr_without_dc():
    # a second tone at -6 dB sets the SNDR; DC at -20 dB counts in sndr_db only
    tone = 1000 * FS / 2 ** 16
    stream = complex_tone(0.5, tone) + complex_tone(0.25, 1500 * FS / 2 ** 16)
    assert model.sndr_db(stream, tone, keep_dc=False) == pytest.approx(model.sndr_db(stream, tone), abs=0.01)
    # sndr_db counts the lobe at DC from bin 0 up, which holds this share of its power
    lobe = np.abs(np.fft.fft(scipy.signal.windows.blackmanharris(2 ** 16, sym=False))) ** 2
    share = lobe[:model.LOBE_BINS + 1].sum() / (lobe[:model.LOBE_BINS + 1].sum() + lobe[-model.LOBE_BINS:].sum())
    with_dc = stream + 0.1
    expected = 10 * math.log10(0.25 / (0.0625 + 0.01 * share))
    assert model.sndr_db(with_dc, tone) == pytest.approx(expected, abs=0.01)
    assert model.sndr_db(with_dc, tone, keep_dc=False) == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("stream", [np.ones(100), np.full(4096, np.nan), np.ones((2, 4096)), []])
def test_measurements_refuse_bad_records(stream):
    with pytest.raises(model.RecordError):
        model.sndr_db(stream, 1e6)
    with pytest.raises(model.RecordError):
        model.sndr_db(stream, 1e6, keep_dc=False)
    with pytest.raises(model.RecordError):
        model.image_rejection_db(stream, 1e6)
    with pytest.raises(model.RecordError):
        model.dc_dbfs(stream)


def test_notch_of_filtered_noise():
    rng = np.random.default_rng(3)
    zeros = (422650.0, 1577350.0)
    taps = np.convolve([1, -np.exp(2j * np.pi * zeros[0] / FS)], [1, -np.exp(2j * np.pi * zeros[1] / FS)])
    noise = rng.standard_normal(RECORD + 2) + 1j * rng.standard_normal(RECORD + 2)
    stream = np.convolve(noise, taps, mode="valid")
    step = FS / SEGMENT
    for zero in zeros:
        assert model.notch_hz(stream, zero + 5e3, segment=SEGMENT) == pytest.approx(zero, abs=0.3 * step)
        with pytest.raises(model.RecordError):
            model.notch_hz(np.conj(stream), zero, segment=SEGMENT)
        with pytest.raises(model.RecordError):
            model.notch_hz(stream, 2 * zero, segment=SEGMENT)


def test_tone_on_prime_bin():
    tone = model.tone_near(1e6, RECORD)
    assert tone / FS * RECORD == 2053


# RUNNER

def test_bits_parsed_in_order():
    i_bits, q_bits = model.parse_bits("1 0\n0 0\n1 1\n", 3)
    assert list(i_bits) == [1, -1, 1]
    assert list(q_bits) == [-1, -1, 1]


@pytest.mark.parametrize("text", ["1 0\n0 1\n", "1 0\n0 x\n1 1\n", "1 0\n0\n1 1\n", "1 0\n0 1 1\n1 1\n", ""])
def test_short_or_garbled_bits_raise(text):
    with pytest.raises(model.ModelError):
        model.parse_bits(text, 3)


def test_missing_binary_raises(ideal, tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.run(ideal, 0.3, 1e6, 64, (9, 33), binary=tmp_path / "nothing")


def test_nominal_parameters_follow_the_design(design, ideal):
    k1, k2, k3 = design.k
    assert 1 / (ideal["r_in_i"] * ideal["c1_i"]) == pytest.approx(k1, rel=1e-9)
    assert 1 / (ideal["r_dac1_q"] * ideal["c1_q"]) == pytest.approx(k1, rel=1e-9)
    assert 1 / (ideal["r_c_i"] * ideal["c2_i"]) == pytest.approx(k2, rel=1e-9)
    assert 1 / (ideal["r_dac2_q"] * ideal["c2_q"]) == pytest.approx(k3, rel=1e-9)
    for stage, code, zero in ((1, design.codes[0], design.zeros_hz[0]), (2, design.codes[1], design.zeros_hz[1])):
        for direction in ("iq", "qi"):
            bank = sum(ideal[f"g{stage}_{direction}_b{bit}"] for bit in range(model.BITS) if code >> bit & 1)
            assert bank / (2 * math.pi * ideal[f"c{stage}_i"]) == pytest.approx(zero, rel=1e-9)


# THE MODEL

def test_garbled_parameter_files_stop_the_run(binary, ideal, tmp_path):
    good = parameter_text(ideal)
    assert run_raw(binary, good, tmp_path).returncode == 0
    cases = {
        "unparsed": good.replace("c1_i = ", "c1_i = pF "),
        "trailing text": good.replace("\nvfs = 0.6\n", "\nvfs = 0.6 V\n"),
        "not a number": good.replace("\nvfs = 0.6\n", "\nvfs = nan\n"),
        "missing": good.replace("delay_q", "# delay_q"),
        "unknown": good + "c3_i = 1e-12\n",
        "repeated": good + "c1_i = 1e-12\n",
    }
    assert all(case != good for case in cases.values())
    for name, text in cases.items():
        result = run_raw(binary, text, tmp_path)
        assert result.returncode != 0, f"{name}: the run went on"
        assert "qdsm_model" in result.stdout + result.stderr, name


def test_runner_raises_when_the_model_stops(binary, ideal):
    late = dict(ideal, delay_i=1 / FS)
    with pytest.raises(model.ModelError, match="delay"):
        model.run(late, 0.3, 1e6, 64, (9, 33), binary=binary)


def test_non_finite_state_stops_the_run(binary, design, ideal):
    with pytest.raises(model.ModelError, match="state"):
        model.run(ideal, 1e308, 1e6, 64, design.codes, settle=0, binary=binary)


def test_loop_equals_coefficient_tool(binary, design, ideal):
    # a held complex input makes the first-order hold exact, so the bitstreams match bit for bit
    level = 0.2 * np.exp(1j * math.radians(30))
    i_bits, q_bits = model.run(ideal, 0.2 * model.FULL_SCALE, 0.0, 4096, design.codes, settle=0,
                               phase_deg=30, binary=binary)
    bits, _ = coeffs.simulate(design.k, design.zeros_hz, level, 0.0, 4096, settle=0)
    assert np.array_equal(i_bits, bits.real)
    assert np.array_equal(q_bits, bits.imag)


MISMATCH = {
    "delays in one substep": dict(a0_1_i=300.0, gbw_1_i=250e6, a0_1_q=320.0, gbw_1_q=240e6, a0_2_i=400.0,
                                  gbw_2_i=300e6, a0_2_q=350.0, gbw_2_q=280e6, delay_i=0.61e-9, delay_q=0.65e-9),
    "delays apart, offsets": dict(a0_1_i=300.0, gbw_1_i=250e6, delay_i=0.0, delay_q=7e-9, offset_i=5e-3,
                                  offset_q=-8e-3, c1_q=16.8e-12, r_in_q=3.31e3, r_dac2_i=4.7e3,
                                  g1_iq_b0=5.3e-6, g2_qi_b5=1.7e-4),
}


@pytest.mark.parametrize("case", MISMATCH)
def test_model_equals_reference_with_mismatch(binary, design, case):
    parameters = dict(model.nominal_parameters(design, lsb_hz=50e3), **MISMATCH[case])
    count, amplitude, tone, phase = 3000, 0.3, 1.0244e6, math.radians(20)
    angle = 2 * np.pi * tone * np.arange(count) / FS + phase
    expected = reference_bits(parameters, design.codes, amplitude * np.cos(angle), amplitude * np.sin(angle))
    i_bits, q_bits = model.run(parameters, amplitude, tone, count, design.codes, settle=0, phase_deg=20,
                               binary=binary)
    assert np.array_equal(i_bits, expected[0])
    assert np.array_equal(q_bits, expected[1])


def test_image_of_input_gain_mismatch(binary, design, ideal):
    # Rin of Q 4 % high leaves an image of (1 - 1/1.04)/2 of the tone at the input. The loop's
    # signal transfer differs at -f and +f, so that ratio is measured first with single tones.
    count = 2 ** 16
    tone = model.tone_near(design.fc, count)
    window = scipy.signal.windows.blackmanharris(count, sym=False)

    def lobe_power(parameters, amplitude, frequency):
        i_bits, q_bits = model.run(parameters, amplitude, frequency, count, design.codes, settle=SETTLE,
                                   binary=binary)
        power = np.abs(np.fft.fft((i_bits + 1j * q_bits) * window)) ** 2
        return power[model.lobe_bins(count, frequency, FS)].sum()

    transfer_db = 10 * math.log10(lobe_power(ideal, 0.02, -tone) / lobe_power(ideal, 0.02, tone))
    expected = -20 * math.log10((1 - 1 / 1.04) / 2) - transfer_db
    parameters = dict(ideal, r_in_q=ideal["r_in_q"] * 1.04)
    i_bits, q_bits = model.run(parameters, 0.5 * model.FULL_SCALE, tone, count, design.codes,
                               settle=SETTLE, binary=binary)
    assert model.image_rejection_db(i_bits + 1j * q_bits, tone) == pytest.approx(expected, abs=0.3)


def test_ntf_zeros_at_tool_frequencies(binary, design, ideal):
    tone = model.tone_near(design.fc, RECORD)
    i_bits, q_bits = model.run(ideal, 0.01 * model.FULL_SCALE, tone, RECORD, design.codes,
                               settle=SETTLE, binary=binary)
    stream = i_bits + 1j * q_bits
    step = FS / SEGMENT
    for zero in design.zeros_hz:
        assert model.notch_hz(stream, zero, segment=SEGMENT) == pytest.approx(zero, abs=step)
        with pytest.raises(model.RecordError):
            model.notch_hz(stream, -zero, segment=SEGMENT)


def test_sndr_agrees_with_coefficient_tool(binary, design, ideal):
    tone = model.tone_near(design.fc, RECORD)
    i_bits, q_bits = model.run(ideal, 0.5 * model.FULL_SCALE, tone, RECORD, design.codes,
                               settle=SETTLE, binary=binary)
    bits, _ = coeffs.simulate(design.k, design.zeros_hz, 0.5, tone, RECORD, settle=SETTLE)
    ours = model.sndr_db(i_bits + 1j * q_bits, tone)
    tool = coeffs.sqnr_db(bits, tone, design.fc, design.bw)
    assert ours == pytest.approx(tool, abs=SNDR_TOLERANCE_DB)
    assert ours > 54


@pytest.mark.parametrize("gain", [0.8, 1.25])
def test_stable_with_integrator_gain_spread(binary, design, ideal, gain):
    tone = model.tone_near(design.fc, RECORD)
    parameters = model.scale_capacitors(ideal, 1 / gain)
    i_bits, q_bits = model.run(parameters, 0.5 * model.FULL_SCALE, tone, RECORD, design.codes,
                               settle=SETTLE, binary=binary)
    assert model.sndr_db(i_bits + 1j * q_bits, tone) > 40
