import math

import numpy as np
import pytest

from rajtxclock.model import jitter


def test_sensitivity_terms_of_a_known_shape():
    t = np.linspace(0, 100e-12, 101)
    g = np.full_like(t, 2e3)
    integral, square = jitter.sensitivity_terms(t, g)
    assert integral == pytest.approx(2e3 * 100e-12)
    assert square == pytest.approx(4e6 * 100e-12)


@pytest.mark.parametrize("times, values", [([0, 1, 2], [1, 2, 3]), ([0, 1, 1, 2, 3], [1] * 5),
                                           ([0, 1, 2, 3, 4], [1, 2, float("nan"), 1, 1])])
def test_sensitivity_terms_reject_garbled_kicks(times, values):
    with pytest.raises(ValueError):
        jitter.sensitivity_terms(times, values)


def test_white_and_flicker_split():
    f = np.geomspace(1e3, 1e9, 61)
    psd = 1e-24 + 1e-24 * 1e6 / f
    white, flicker = jitter.white_and_flicker(f, psd, corner=1e9)
    assert white == pytest.approx(1e-24 * 1.001, rel=1e-3)
    assert flicker(1e4) == pytest.approx(1e-24 * 100, rel=0.01)


def test_white_and_flicker_reject_a_garbled_spectrum():
    with pytest.raises(ValueError):
        jitter.white_and_flicker([1e3, 1e4], [1.0, 2.0])
    with pytest.raises(ValueError):
        jitter.white_and_flicker([1e3, 1e4, 1e5], [1.0, -1.0, 1.0])


def test_ring_psd_of_white_noise_is_a_random_walk():
    f = np.array([1e5, 2e5])
    psd = jitter.ring_psd(f, 1.6e-9, 0.5, 0.0, 1e-30, 1e-24, lambda x: np.zeros_like(x))
    diffusion = 18 * 0.25 * 0.5e-24 * 1e-30 / 1.6e-9
    assert psd[0] == pytest.approx(diffusion / (2 * math.pi ** 2 * 1e10))
    assert psd[0] / psd[1] == pytest.approx(4.0)


def test_pump_psd_falls_with_capacitance():
    f = np.array([1e6])
    zero = lambda x: np.zeros_like(x)
    small = jitter.pump_psd(f, 1e-22, zero, 0.02, 1e-12, 400e-12, 1.6e-9)
    large = jitter.pump_psd(f, 1e-22, zero, 0.02, 2e-12, 400e-12, 1.6e-9)
    assert small / large == pytest.approx(4.0)


def test_rms_jitter_of_a_flat_spectrum_far_above_the_loop():
    f = np.linspace(30e6, 37.5e6, 2001)
    total, _ = jitter.rms_jitter(f, np.full_like(f, 1e-30), 1e-4, 0.0)
    assert total == pytest.approx(math.sqrt(1e-30 * 7.5e6), rel=0.01)


def test_rail_psd_of_a_known_voltage_noise():
    f_noise = np.geomspace(1e3, 1e9, 61)
    noise = np.full_like(f_noise, 1e-16)
    psd = jitter.rail_psd(np.array([1e6, 2e6]), f_noise, noise, 2e-9, 1.6e-9)
    assert psd[0] == pytest.approx(1.25 ** 2 * 1e-16 / (2 * math.pi * 1e6) ** 2, rel=1e-6)
    assert psd[0] / psd[1] == pytest.approx(4.0)
    doubled = jitter.rail_psd(np.array([1e6]), f_noise, noise, 4e-9, 1.6e-9)
    assert doubled[0] / psd[0] == pytest.approx(4.0)


def test_rail_psd_follows_a_sloped_spectrum():
    f_noise = np.geomspace(1e3, 1e9, 61)
    psd = jitter.rail_psd(np.array([1e4, 1e5]), f_noise, 1e-12 / f_noise, 1.6e-9, 1.6e-9)
    assert psd[0] / psd[1] == pytest.approx(1000.0, rel=1e-3)


@pytest.mark.parametrize("f_noise, noise", [([1e3, 1e9], [1e-16, 1e-16]), ([1e3, 1e6, 1e9], [1e-16, 0.0, 1e-16]),
                                            ([1e3, 1e6, 1e9], [1e-16, float("nan"), 1e-16]),
                                            ([1e5, 1e6, 1e9], [1e-16, 1e-16, 1e-16])])
def test_rail_psd_rejects_a_garbled_or_short_spectrum(f_noise, noise):
    with pytest.raises(ValueError):
        jitter.rail_psd(np.array([1e4, 1e6]), f_noise, noise, 2e-9, 1.6e-9)
