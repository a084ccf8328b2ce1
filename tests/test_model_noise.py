import math

import numpy as np
import pytest

from model import ModelError, linear, noise

F0 = 4e9
PHASES = np.arange(64) / 64


def loop():
    return linear.LinearLoop(icp=70e-6, kvco=18.5e9, n=16, r=375.0, c1=380e-12, c2=16e-12,
                             reference_hz=250e6, regulator_hz=400e6)


# OSCILLATOR

def test_white_frequency_noise_falls_20_db_a_decade():
    s_phi = noise.frequency_to_phase([1e5, 1e6], F0, 1e-16)
    assert 10 * math.log10(s_phi[0] / s_phi[1]) == pytest.approx(20.0)
    # (4e9 / 1e6)^2 1e-16 = 1.6e-9 rad^2/Hz, so L = -91.0 dBc/Hz
    assert noise.single_sideband_dbc(s_phi[1]) == pytest.approx(10 * math.log10(0.8e-9))


def test_white_frequency_noise_integrates_to_its_closed_form():
    # sigma^2 = S_y (1 / f1 - 1 / f2) / (2 pi)^2, independent of f0
    low, high, s_y = 1e4, 1.25e8, 3e-17
    f = np.geomspace(low, high, 2001)
    expected = math.sqrt(s_y * (1 / low - 1 / high)) / (2 * math.pi)
    assert noise.integrated_jitter(f, noise.frequency_to_phase(f, F0, s_y), F0) == pytest.approx(expected, rel=1e-4)


def test_gamma_of_a_sine():
    h = np.sin(2 * math.pi * PHASES) / (2 * math.pi * F0 * 50e-15)
    values = noise.gamma(h, 50e-15, F0)
    assert noise.gamma_rms(values) == pytest.approx(1 / math.sqrt(2))
    assert noise.gamma_dc(values) == pytest.approx(0.0, abs=1e-12)
    assert noise.gamma_dc(values + 0.3) == pytest.approx(0.3)


def test_white_noise_weighs_the_sensitivity_where_the_noise_is():
    h = np.cos(2 * math.pi * PHASES)
    assert noise.white_frequency_noise(h, np.ones(64)) == pytest.approx(0.5)
    # noise only while cos > 0: half the cycle, half the sum
    assert noise.white_frequency_noise(h, (h > 0).astype(float)) == pytest.approx(0.25)


def test_flicker_upconverts_only_through_the_mean():
    h = np.sin(2 * math.pi * PHASES)
    assert noise.flicker_frequency_noise(h, np.full(64, 4.0)) == pytest.approx(0.0, abs=1e-24)
    # sqrt(K) = 1 + sin: mean(sin + sin^2)^2 = 0.25
    assert noise.flicker_frequency_noise(h, (1 + h) ** 2) == pytest.approx(0.25)
    assert noise.flicker_frequency_noise(-h, (1 + h) ** 2) == pytest.approx(0.25)
    with pytest.raises(ModelError):
        noise.flicker_frequency_noise(h, np.full(64, -1.0))


def test_periodic_wraps_around_the_cycle():
    assert noise.periodic([0.1, 0.5, 0.9], [1.0, 2.0, 3.0], 0.0) == pytest.approx(2.0)
    assert noise.periodic([0.5, 0.1, 0.9], [2.0, 1.0, 3.0], [0.3, 1.3]) == pytest.approx([1.5, 1.5])
    with pytest.raises(ModelError):
        noise.periodic([0.1, 0.5], [1.0, 2.0], 0.3)


# LOOP

def test_loop_transfers_at_dc_and_high_frequency():
    shape = loop()
    crossover = shape.crossover()
    low, high = crossover / 1e3, crossover * 1e3
    assert abs(noise.oscillator_transfer(shape, low)) < 1e-4
    assert abs(noise.oscillator_transfer(shape, high)) == pytest.approx(1.0, rel=1e-3)
    assert abs(noise.reference_transfer(shape, low)) == pytest.approx(1.0, rel=1e-4)
    assert abs(noise.reference_transfer(shape, high)) < 1e-3
    f = np.geomspace(1e4, 1e9, 50)
    np.testing.assert_allclose(noise.oscillator_transfer(shape, f) + noise.reference_transfer(shape, f), 1.0)


def test_resistor_reaches_vc_through_the_capacitor_divider():
    shape = loop()
    assert abs(noise.resistor_to_control(shape, 1.0)) == pytest.approx(380 / 396, rel=1e-9)
    pole = 1 / (2 * math.pi * 375 * 380e-12 * 16e-12 / 396e-12)
    assert abs(noise.resistor_to_control(shape, pole)) == pytest.approx(380 / 396 / math.sqrt(2), rel=1e-9)


def test_control_and_current_paths():
    shape = loop()
    assert abs(noise.control_to_phase(20e9, 1e6)) == pytest.approx(2e4)
    assert abs(noise.control_to_phase(20e9, 4e8, regulator_hz=4e8)) == pytest.approx(50 / math.sqrt(2))
    s = 2j * math.pi * 1e6
    assert noise.current_to_control(shape, 1e6) == pytest.approx(shape.impedance(s))


def test_resistor_density():
    # 4 k T R at 300 K and 375 ohm: 6.21e-18 V^2/Hz, 2.49 nV/rtHz
    assert math.sqrt(noise.resistor_density(375, 300)) == pytest.approx(2.4929e-9, rel=1e-4)
    with pytest.raises(ModelError):
        noise.resistor_density(-1, 300)


# SWITCHED AND EDGE SOURCES

def test_window_passes_duty_of_white_and_duty_squared_of_slow_noise():
    duty, rate = 0.01, 250e6
    flat = noise.windowed_density([1e6], [1e3, 1e12], [1e-22, 1e-22], duty, rate)
    assert flat[0] == pytest.approx(duty * 1e-22, rel=0.01)
    # all of the noise below rate / 2: only the window's mean passes
    slow = noise.windowed_density([1e6], [1e3, 1e8, 1.25e8, 1e12], [1e-20, 1e-20, 1e-40, 1e-40], duty, rate)
    assert slow[0] == pytest.approx(duty ** 2 * 1e-20, rel=1e-6)
    with pytest.raises(ModelError):
        noise.windowed_density([1e6], [1e3, 1e12], [1e-22, 1e-22], 0.0, rate)


def test_edge_variance_is_voltage_noise_over_slew_rate():
    density, current, window, capacitance = 1e-23, 100e-6, 10e-12, 1e-15
    sigma_v = math.sqrt(density * window / 2) / capacitance
    slew = current / capacitance
    assert math.sqrt(noise.edge_variance(density, current, window)) == pytest.approx(sigma_v / slew)
    assert math.sqrt(noise.edge_variance(density, current, window)) == pytest.approx(7.0711e-14, rel=1e-4)
    assert noise.edge_flicker(1e-15, current, window) == pytest.approx((1e-7) ** 2 * 1e-15)
    with pytest.raises(ModelError):
        noise.edge_variance(density, 0.0, window)


def test_sampled_white_integrates_back_to_its_variance():
    density = noise.sampled_white(4e-26, 250e6)
    assert density * 125e6 == pytest.approx(4e-26)


# FIGURES

def test_integrated_jitter_rejects_bad_spectra():
    f = np.geomspace(1e4, 1e8, 10)
    with pytest.raises(ModelError):
        noise.integrated_jitter(f, -np.ones(10), F0)
    with pytest.raises(ModelError):
        noise.integrated_jitter(f, np.ones(9), F0)
    with pytest.raises(ModelError):
        noise.integrated_jitter(f[::-1], np.ones(10), F0)
    with pytest.raises(ModelError):
        noise.integrated_jitter(f, np.full(10, np.nan), F0)


def test_jitter_fom():
    assert noise.jitter_fom_db(1e-12, 1e-3) == pytest.approx(-240.0)
    assert noise.jitter_fom_db(2e-12, 2.52e-3) == pytest.approx(-240 + 20 * math.log10(2) + 10 * math.log10(2.52))
    with pytest.raises(ModelError):
        noise.jitter_fom_db(0.0, 1e-3)
