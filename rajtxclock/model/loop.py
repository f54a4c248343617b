"""Loop figures of the plant: lock, the reference step, and the recursion fitted to it."""

import cmath
import math

import numpy as np

from .fit import WINDOW_HIGH, WINDOW_LOW
from .interface import F_REF, T_REF, Controls
from .plant import Plant, load_params

PULL_IN_CYCLES = 600
PULL_IN_LIMIT = 3000
PULLED_IN = 5e-12
PULL_IN_SPAN = 100
SETTLE_CYCLES = 1500
SETTLE_SPAN = 20
SETTLED = 0.02e-12
LOCKED = 300e-12


def recursion(p):
    """beta and G of p[k+1] = (1 - beta) p[k] + u[k], u[k+1] = u[k] - G p[k+1], fitted to a response.

    Eliminating u gives p[k+2] = (2 - beta - G) p[k+1] - (1 - beta) p[k].
    """
    p = np.asarray(p, dtype=float)
    if p.ndim != 1 or p.size < 4 or not np.all(np.isfinite(p)):
        raise ValueError("the response needs at least four finite values")
    rows = np.column_stack([p[1:-1], p[:-2]])
    (a1, a2), *_ = np.linalg.lstsq(rows, p[2:], rcond=None)
    beta = 1.0 + a2
    gain = 2.0 - beta - a1
    return float(beta), float(gain)


def poles(beta, gain):
    a1, a2 = 2.0 - beta - gain, -(1.0 - beta)
    root = cmath.sqrt(a1 * a1 + 4 * a2)
    return (a1 + root) / 2, (a1 - root) / 2


def damping(beta, gain):
    """Damping of the dominant pole pair, mapped to s by z = exp(s T_REF)."""
    z = max(poles(beta, gain), key=abs)
    s = cmath.log(z)
    if abs(s.imag) < 1e-12:
        return 1.0 if s.real < 0 else 0.0
    return -s.real / abs(s)


def closed_loop(beta, gain, f):
    """Ring phase over reference phase at frequency f: L / (z - 1 + L), L = beta + G z / (z - 1)."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) * T_REF)
    loop = beta + gain * z / (z - 1)
    return loop / (z - 1 + loop)


def bandwidth(beta, gain):
    """-3 dB frequency of the closed loop, in Hz."""
    f = np.geomspace(1e3, F_REF / 2, 4000)
    magnitude = np.abs(closed_loop(beta, gain, f))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("the closed loop stays above -3 dB up to half the reference frequency")
    k = below[0]
    if k == 0:
        raise ValueError("the closed loop is below -3 dB at the lowest frequency")
    return float(np.interp(1 / math.sqrt(2), [magnitude[k], magnitude[k - 1]], [f[k], f[k - 1]]))


def pll_damping(kt, icp, r, c1, c2, divide=8):
    """Damping of PLL mode (injection off), from the continuous-time loop with R, C1 and C2.

    kt is |dT_CK/dVCTRL| in s/V; the VCO gain in rad/s/V is 2 pi kt f_CK^2. The third-order loop's dominant pair
    is found from the roots of s^3 R C1 C2 + s^2 (C1 + C2) + K (1 + s R C1), with K = Kvco ICP / (2 pi N).
    """
    f_ck = divide * F_REF
    kvco = 2 * math.pi * kt * f_ck ** 2
    k = kvco * icp / (2 * math.pi * divide)
    roots = np.roots([r * c1 * c2, c1 + c2, k * r * c1, k])
    pair = [root for root in roots if abs(root.imag) > 1e-9 * abs(root)]
    if not pair:
        return 1.0, float(max(abs(root) for root in roots)) / (2 * math.pi)
    root = max(pair, key=lambda value: value.imag)
    return float(-root.real / abs(root)), float(abs(root)) / (2 * math.pi)


# LOCK AND STEP
def locked_plant(params, band, vctrl, trim, pull_in_limit=PULL_IN_CYCLES, **options):
    """A plant pulled into MDLL lock at the given band, trim and VCTRL.

    The ring frequency is scaled so that the fitted tuning gives exactly eight reference periods at vctrl,
    because vctrl comes from a transistor search that the fit meets only to its residual.
    """
    params = load_params(params)
    probe = Plant(params, **options)
    scale = probe.period(band, vctrl) / (T_REF / 8)
    plant = Plant(params, frequency_scale=scale * options.pop("frequency_scale", 1.0), **options)
    plant._state.filter.hold(vctrl)

    base = dict(band=band, trim=trim, osc_en=1, preset=0, pll_en=1)
    for _ in range(4):
        plant.step(Controls(band=band, trim=trim, osc_en=0, preset=0))
        plant._state.filter.hold(vctrl)

    # The pull-in uses a PLL-mode pump with R * I of 0.1 V, because only the lock it reaches matters here and the
    # design's own PLL mode may not reach it.
    pll = plant.params["pump"]["pll"]
    real = dict(pll)
    weak = 0.1 / plant.params["filter"]["r"]
    pll.update(up=weak, dn=weak, overlap_charge=0.0)
    # A ring with a weak slope at its lock point pulls in over some thousands of cycles, slipping cycles first, so
    # a caller may let the pull-in go on past PULL_IN_CYCLES until the error has stayed small.
    near = 0
    for cycle in range(pull_in_limit):
        near = near + 1 if abs(plant.step(Controls(**base, inj_en=0)).phase_error) < PULLED_IN else 0
        if cycle + 1 >= PULL_IN_CYCLES and near >= PULL_IN_SPAN:
            break
    pll.update(real)
    # A single small change is no test, because the response passes its turning points slowly.
    history = []
    for _ in range(SETTLE_CYCLES):
        history.append(plant.step(Controls(**base, inj_en=1)).phase_error)
        recent = history[-SETTLE_SPAN:]
        if len(recent) == SETTLE_SPAN and max(recent) - min(recent) < SETTLED:
            break
    else:
        raise ValueError("the plant did not settle in MDLL mode")
    if not abs(history[-1]) < LOCKED:
        raise ValueError(f"the plant settled with a phase error of {history[-1] * 1e12:.0f} ps, not in lock")
    return plant, Controls(**base, inj_en=1)


def from_step(changes, step_s):
    """The changes of p from the first one that holds most of the step on.

    Where the window closes after the next REF rise (the slow corner), the plant reports the stepped edge one period
    later, so the response is aligned on the edge itself.
    """
    changes = np.asarray(changes, dtype=float)
    moved = np.flatnonzero(np.abs(changes) > abs(step_s) / 2)
    if moved.size == 0:
        raise ValueError("the reference step never reached the phase error")
    return changes[moved[0]:]


def step_response(params, step_s, edges, band, vctrl, trim, plant_and_controls=None):
    """p[k] at each reference edge after a reference step of step_s from lock, less the locked p."""
    plant, controls = plant_and_controls or locked_plant(params, band, vctrl, trim)
    locked = plant.step(controls).phase_error
    plant.shift_reference(step_s)
    return from_step([plant.step(controls).phase_error - locked for _ in range(edges + 2)], step_s)[:edges]


def drift(params, trim, start, end, steps=100, cycles=10, window=(WINDOW_LOW, WINDOW_HIGH)):
    """VCTRL through a slow move of supply and temperature from start to end, (vdd, temp) pairs, from lock.

    The band is the one whose 600 MHz point sits nearest the middle of the control window at the start, as the band
    search would pick it there. The plant locks at that point, then the supply and temperature move in even steps
    with `cycles` reference periods at each. Returns the band, the starting VCTRL and the least distance of VCTRL
    from either end of the window over the move.
    """
    from scipy.optimize import brentq

    probe = Plant(params, vdd=start[0], temp=start[1])
    low, high = window
    middle = (low + high) / 2
    points = {}
    for band in range(16):
        error = lambda v: probe.period(band, v) - T_REF / 8
        if error(low) * error(high) < 0:
            points[band] = brentq(error, low, high)
    if not points:
        raise ValueError(f"no band reaches 600 MHz at {start[0]} V and {start[1]} C")
    band = min(points, key=lambda b: abs(points[b] - middle))
    plant, controls = locked_plant(params, band, points[band], trim, PULL_IN_LIMIT, vdd=start[0], temp=start[1])
    margin = float("inf")
    for k in range(1, steps + 1):
        share = k / steps
        vdd = start[0] + share * (end[0] - start[0])
        plant.set_environment(vdd, start[1] + share * (end[1] - start[1]))
        for _ in range(cycles):
            plant.step(controls)
            vctrl = plant.vctrl()
            margin = min(margin, vctrl - low, high - vctrl)
    return band, points[band], margin
