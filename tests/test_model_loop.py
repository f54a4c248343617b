import math

import numpy as np
import pytest

from rajtxclock.model import loop
from rajtxclock.model.interface import F_REF


def response(beta, gain, count=40, start=-100e-12):
    p, u = [start], 0.0
    for _ in range(count - 1):
        nxt = (1 - beta) * p[-1] + u
        u -= gain * nxt
        p.append(nxt)
    return np.array(p)


def test_recursion_recovers_beta_and_gain():
    beta, gain = loop.recursion(response(0.25, 0.05))
    assert beta == pytest.approx(0.25, abs=1e-6)
    assert gain == pytest.approx(0.05, abs=1e-6)


def test_recursion_tells_beta_from_gain():
    beta, gain = loop.recursion(response(0.05, 0.25))
    assert beta == pytest.approx(0.05, abs=1e-6)
    assert gain == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("bad", [[1.0, 2.0, 3.0], [1.0, float("nan"), 0.5, 0.2, 0.1], [[1.0, 2.0], [3.0, 4.0]]])
def test_recursion_rejects_short_or_garbled(bad):
    with pytest.raises(ValueError):
        loop.recursion(bad)


def test_bandwidth_of_injection_alone():
    # With G = 0, |beta / (z - 1 + beta)| = 1/sqrt(2) has a closed form in cos(wT).
    beta = 0.2
    a = 1 - beta
    cosine = (1 + a * a - 2 * beta * beta) / (2 * a)
    expected = math.acos(cosine) * F_REF / (2 * math.pi)
    assert loop.bandwidth(beta, 0.0) == pytest.approx(expected, rel=0.005)
    assert loop.bandwidth(0.1, 0.0) < 0.55 * loop.bandwidth(0.2, 0.0)


def test_damping_of_real_and_complex_poles():
    assert loop.damping(0.5, 0.01) == 1.0
    low, high = loop.damping(0.25, 0.08), loop.damping(0.25, 0.03)
    assert 0 < low < high < 1
    radius = abs(loop.poles(0.25, 0.05)[0])
    assert radius == pytest.approx(math.sqrt(0.75), rel=1e-9)


def test_pll_damping_matches_second_order_with_small_c2():
    kt, icp, r, c1 = 400e-12, 1e-6, 200e3, 2e-12
    f_ck = 8 * F_REF
    k = 2 * math.pi * kt * f_ck ** 2 * icp / (2 * math.pi * 8)
    omega = math.sqrt(k / c1)
    zeta, natural = loop.pll_damping(kt, icp, r, c1, 1e-16)
    assert zeta == pytest.approx(r * c1 * omega / 2, rel=0.02)
    assert natural == pytest.approx(omega / (2 * math.pi), rel=0.02)
    assert loop.pll_damping(kt, icp, 1.5 * r, c1, 1e-16)[0] == pytest.approx(1.5 * zeta, rel=0.03)


# RESPONSE ALIGNED ON THE STEP
@pytest.mark.parametrize("lead", [0, 1, 2])
def test_response_starts_at_the_stepped_edge(lead):
    response = [0.0] * lead + [-100e-12, -70e-12, -49e-12]
    assert list(loop.from_step(response, 100e-12)) == pytest.approx([-100e-12, -70e-12, -49e-12])


def test_response_of_a_step_that_never_arrived_fails():
    with pytest.raises(ValueError):
        loop.from_step([0.0, -10e-12, -20e-12], 100e-12)
