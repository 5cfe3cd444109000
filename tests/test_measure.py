import math

import numpy as np
import pytest

from farsight import measure


def one_pole(a0, gbw, freq):
    return a0 / (1 + 1j * freq * a0 / gbw)


def test_one_pole_amplifier():
    freq = np.logspace(1, 10, 901)
    gain = one_pole(1000, 100e6, freq)
    assert measure.dc_gain_db(freq, gain) == pytest.approx(60, abs=0.01)
    assert measure.unity_crossing(freq, gain) == pytest.approx(100e6, rel=0.005)


def test_gain_not_flat_at_start_fails():
    freq = np.logspace(5, 10, 501)
    with pytest.raises(measure.MeasureError, match="not flat"):
        measure.dc_gain_db(freq, one_pole(1000, 100e6, freq))


def test_no_crossing_fails():
    freq = np.logspace(1, 6, 101)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.unity_crossing(freq, one_pole(1000, 100e6, freq))


def miller_ota(freq, feedthrough, gm1=2 * math.pi * 120e6 * 1e-12, cc=1e-12, gm2=10e-3, r1=100e3, r2=5e3,
               c_other=1e-12, c1=16.6e-12, r_vg=1.65e3, c_vg=1e-12):
    """v(out)/v(vg) of a two-stage Miller half circuit with finite output resistance, loaded by C1.

    With feedthrough, C1 joins the output to the driven virtual ground, as in the closed integrator.
    Without it, C1 goes to a copy of the virtual-ground network, as in the ota bench.
    """
    ratio = np.empty(len(freq), complex)
    for n, f in enumerate(freq):
        s = 2j * math.pi * f
        if feedthrough:
            load, drive = s * c1, s * c1
        else:
            load, drive = 1 / (1 / (s * c1) + 1 / (1 / r_vg + s * c_vg)), 0
        # nodes: first-stage output, output; the virtual ground is driven with 1 V
        y = np.array([[1 / r1 + s * cc, -s * cc],
                      [gm2 - s * cc, 1 / r2 + s * (cc + c_other) + load]])
        ratio[n] = np.linalg.solve(y, np.array([-gm1, drive]))[1]
    return ratio


def test_capacitor_feedthrough_misreads_the_ota():
    # an OTA of gm1/(2 pi Cc) = 120 MHz and gm2 = 10 mS: about 0.55 of gain left at 200 MHz
    freq = np.logspace(4, 9.5, 551)
    own = miller_ota(freq, feedthrough=False)
    joined = miller_ota(freq, feedthrough=True)
    assert measure.unity_crossing(freq, own) == pytest.approx(111e6, rel=0.03)
    assert abs(np.interp(200e6, freq, own)) == pytest.approx(0.55, abs=0.03)
    # C1's current through the finite output resistance moves the joined ratio well away from it
    assert abs(np.interp(200e6, freq, joined)) / abs(np.interp(200e6, freq, own)) > 1.1
    assert abs(measure.unity_crossing(freq, joined) / measure.unity_crossing(freq, own) - 1) > 0.3


def test_tian_probe_on_a_known_loop():
    a, zo, zi = 50 * np.exp(-0.7j), 300 + 50j, 2000 - 900j
    true = a * zi / (zi + zo)

    def solve(v_inject, i_inject):
        vx = (i_inject - a * v_inject / zo - v_inject / zi) / ((1 + a) / zo + 1 / zi)
        return vx, -(vx + v_inject) / zi

    (va, ia), (vc, ic) = solve(1, 0), solve(0, 1)
    assert measure.tian_loop_gain(va, ia, vc, ic) == pytest.approx(true)


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(3, 10, 1401)
    s = 2j * math.pi * freq
    wt, wp = 2 * math.pi * 100e6, 2 * math.pi * 200e6
    loop = wt / s / (1 + s / wp)
    crossing = measure.unity_crossing(freq, loop)
    expected = 90 - math.degrees(math.atan(crossing / 200e6))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.3)
    assert 60 < expected < 70


def test_phase_margin_of_loop_rising_from_zero():
    # a loop gain with a zero at the origin (capacitive feedback) starts at +90 degrees
    freq = np.logspace(2, 10, 1601)
    s = 2j * math.pi * freq
    loop = (s / (2 * math.pi * 1e4)) / (1 + s / (2 * math.pi * 1e4)) * 300 / (1 + s / (2 * math.pi * 1e6)) / (
        1 + s / (2 * math.pi * 600e6))
    crossing = measure.unity_crossing(freq, loop)
    expected = 180 + math.degrees(np.angle(np.interp(crossing, freq, loop)))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.5)


def complex_integrator(freq, g=1e-3, gc=1e-3, c=None):
    """Passive complex one-pole: each node has G from its input, C to ground and Gc from the other path."""
    h_ii, h_qi = [], []
    for f in np.atleast_1d(freq):
        p = g + 2j * math.pi * f * (c if c is not None else g / (2 * math.pi * 1e6))
        y = np.array([[p, gc], [-gc, p]])
        h_ii.append(np.linalg.solve(y, [g, 0])[0])
        h_qi.append(np.linalg.solve(y, [0, g])[0])
    return np.array(h_ii), np.array(h_qi)


def test_complex_integrator_matches_hand_values():
    # at 1 MHz, wC = G = Gc: H_II = (3 - j)/5 and H_QI = -1/(1 + 2j), worked by hand
    h_ii, h_qi = complex_integrator(1e6)
    assert h_ii[0] == pytest.approx((3 - 1j) / 5)
    assert h_qi[0] == pytest.approx(-1 / (1 + 2j))


def test_independent_input_noise_reads_back():
    density = 20e-9
    freq = np.linspace(10e3, 2e6, 200)
    h_ii, h_qi = complex_integrator(freq)
    output = density ** 2 * (np.abs(h_ii) ** 2 + np.abs(h_qi) ** 2)
    referred = measure.refer_noise(output, h_ii, h_qi)
    assert measure.band_density(freq, referred, 10e3, 2e6) == pytest.approx(density, rel=1e-3)
    # the complex positive-frequency gain would read 0.775 of it at 1 MHz
    complex_gain = h_ii - 1j * h_qi
    at = np.argmin(abs(freq - 1e6))
    assert math.sqrt(output[at] / abs(complex_gain[at]) ** 2) == pytest.approx(0.775 * density, rel=0.01)


def test_band_density():
    freq = np.logspace(3, 7, 401)
    assert measure.band_density(freq, np.full(freq.size, 4e-16), 10e3, 2e6) == pytest.approx(2e-8, rel=1e-4)
    # density rising linearly with f: mean over [0.01, 2] MHz is 1.005e6 * slope
    slope = 1e-22
    assert measure.band_density(freq, slope * freq, 10e3, 2e6) == pytest.approx(
        math.sqrt(slope * 1.005e6), rel=1e-3)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.band_density(freq[freq > 1e5], np.ones((freq > 1e5).sum()), 10e3, 2e6)


def test_headroom_takes_the_worst_in_either_order():
    near_low = np.array([0.15, 0.6, 0.9])
    near_high = np.array([0.3, 0.6, 1.1])
    assert measure.headroom_mv([near_low, near_high], 1.2) == pytest.approx(100)
    assert measure.headroom_mv([near_high, near_low], 1.2) == pytest.approx(100)
    with pytest.raises(measure.MeasureError):
        measure.headroom_mv([np.array([0.5, np.nan])], 1.2)


def test_drawn_power_counts_references_from_vdd():
    time = np.linspace(0, 1e-6, 101)
    source = np.full(101, 1e-3)
    sink = np.full(101, -1e-3)
    assert measure.drawn_power(time, 1.2, np.full(101, 5e-3), [source, sink]) == pytest.approx(7.2e-3)
    assert measure.drawn_power(time, 1.2, np.full(101, 5e-3), [sink, source]) == pytest.approx(7.2e-3)
    assert measure.drawn_power(time, 1.32, np.full(101, 5e-3)) == pytest.approx(6.6e-3)

    # a reference that sources half the time and sinks the other half counts half its peak
    swing = np.where(time < 0.5e-6, 2e-3, -2e-3)
    assert measure.drawn_power(time, 1.0, np.zeros(101), [swing]) == pytest.approx(1e-3, rel=0.02)
    ramp = np.where(time < 0.5e-6, 0.0, 2e-3)
    assert measure.drawn_power(time, 1.0, ramp, start=0.5e-6) == pytest.approx(2e-3)


def test_drawn_power_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="differ"):
        measure.drawn_power(time, 1.2, np.zeros(11), [np.zeros(10)])
    with pytest.raises(measure.MeasureError, match="no samples"):
        measure.drawn_power(time, 1.2, np.zeros(11), start=2e-6)
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.drawn_power(time[::-1], 1.2, np.zeros(11))


def test_wrdata_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 2 3\n2 4 5\n")
    assert measure.read_wrdata(good, 3).shape == (2, 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\n2 x 5\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_wrdata(bad, 3)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n2 4\n")
    with pytest.raises(measure.MeasureError, match="unequal"):
        measure.read_wrdata(short, 3)
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.read_wrdata(tmp_path / "missing.txt", 3)


def test_phase_margin_past_an_unresolved_resonance():
    # a sharp resonance at 2.5 MHz, sampled coarsely, must not add a turn to the margin at 200 MHz
    freq = np.logspace(4, 10, 241)
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * 2.5e6
    resonance = (s ** 2 + s * w0 / 2 + w0 ** 2) / (s ** 2 + s * w0 / 500 + w0 ** 2)
    loop = 2 * math.pi * 200e6 / s / (1 + s / (2 * math.pi * 600e6)) * resonance
    crossing = measure.unity_crossing(freq, loop)
    expected = 180 + math.degrees(np.angle(2 * math.pi * 200e6 / (2j * math.pi * crossing)
                                           / (1 + crossing / 600e6 * 1j)))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.5)
    assert 65 < expected < 75


def test_phase_lead_at_crossing_fails():
    freq = np.logspace(4, 10, 241)
    loop = -(2 * math.pi * 200e6 / (2j * math.pi * freq))
    assert measure.phase_margin(freq, loop) < 0


def test_complex_band_reads_below_zero_at_the_mirrored_frequency():
    freq = np.logspace(3, 7, 401)
    slope = 1e-22
    # FC = 0.5 MHz: 10 kHz to 1.5 MHz and, mirrored, 10 kHz to 0.5 MHz
    power = slope / 2 * ((1.5e6 ** 2 - 1e8) + (0.5e6 ** 2 - 1e8))
    expected = math.sqrt(power / (1.49e6 + 0.49e6))
    assert measure.complex_band_density(freq, slope * freq, 0.5e6, 2e6, 10e3) == pytest.approx(expected, rel=1e-3)
    assert measure.complex_band_density(freq, slope * freq, 4e6, 2e6, 10e3) == pytest.approx(
        math.sqrt(slope * 4e6), rel=1e-3)


def test_complex_band_at_one_megahertz_is_the_real_band():
    freq = np.logspace(3, 7, 401)
    psd = 1e-16 * (1 + (1e5 / freq) + (freq / 3e6) ** 2)
    assert measure.complex_band_density(freq, psd, 1e6, 2e6, 10e3) == pytest.approx(
        measure.band_density(freq, psd, 10e3, 2e6), rel=1e-9)
    assert measure.complex_band_density(freq, np.full(freq.size, 4e-16), 0.5e6, 2e6, 10e3) == pytest.approx(2e-8)


@pytest.mark.parametrize("centre, bandwidth, floor", [(4e6, 2e6, 10e3), (0.5e6, 0, 10e3), (-2e6, 2e6, 10e3),
                                                     (1e6, 2e6, 0)])
def test_complex_band_outside_the_sweep_fails(centre, bandwidth, floor):
    freq = np.logspace(3, np.log10(4.5e6), 301)
    with pytest.raises(measure.MeasureError):
        measure.complex_band_density(freq, np.ones(freq.size), centre, bandwidth, floor)


def test_complex_band_negative_density_fails():
    freq = np.logspace(3, 7, 401)
    psd = np.ones(freq.size)
    psd[100] = -1
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.complex_band_density(freq, psd, 0.5e6, 2e6, 10e3)


def two_pole(a0, f1, f2, freq):
    s = 1j * freq
    return -a0 / ((1 + s / f1) * (1 + s / f2))


def test_single_pole_equivalent_of_two_poles():
    freq = np.logspace(1, 10, 901)
    # a0 1000 with poles at 300 kHz and 500 MHz: unity near 261 MHz, excess phase atan(fu / f2)
    unity, excess, equivalent = measure.single_pole_equivalent(freq, two_pole(1000, 3e5, 5e8, freq))
    assert excess == pytest.approx(np.degrees(np.arctan(unity / 5e8)), abs=0.2)
    assert equivalent == pytest.approx(unity / (1 + unity / 5e8), rel=0.01)
    # one pole only: no excess, the unity-gain frequency itself
    unity, excess, equivalent = measure.single_pole_equivalent(freq, two_pole(1000, 3e5, 1e15, freq))
    assert excess == pytest.approx(0, abs=0.2) and equivalent == pytest.approx(3e8, rel=0.01)


def test_single_pole_equivalent_refuses_three_poles_or_no_crossing():
    freq = np.logspace(1, 10, 901)
    with pytest.raises(measure.MeasureError):
        measure.single_pole_equivalent(freq, two_pole(1000, 3e5, 3e7, freq) / (1 + 1j * freq / 3e7))
    with pytest.raises(measure.MeasureError):
        measure.single_pole_equivalent(freq, two_pole(0.5, 3e5, 5e8, freq))
