"""Random jitter of CK from node noise, stage sensitivity and the loop."""

import math

import numpy as np

from .loop import closed_loop

EDGES_PER_NODE = 2
NODES = 9


def sensitivity_terms(kick_times, sensitivities):
    """Integrals of the stage sensitivity and of its square over the kick times (s^2/C and s^3/C^2)."""
    t = np.asarray(kick_times, dtype=float)
    g = np.asarray(sensitivities, dtype=float)
    if t.ndim != 1 or t.size < 5 or t.size != g.size or not np.all(np.isfinite(g)):
        raise ValueError("the stage sensitivity needs at least five finite kicks")
    if np.any(np.diff(t) <= 0):
        raise ValueError("kick times must rise")
    return float(np.trapezoid(g, t)), float(np.trapezoid(g * g, t))


def white_and_flicker(f, psd, corner=100e6):
    """White level (the PSD at the highest frequency up to corner) and the flicker excess below it."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.size < 3 or f.size != psd.size or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ValueError("the noise spectrum is missing or garbled")
    usable = np.flatnonzero(f <= corner)
    if usable.size == 0:
        raise ValueError("the noise spectrum starts above the white-noise frequency")
    white = float(psd[usable[-1]])
    return white, lambda x: np.maximum(np.interp(np.log(x), np.log(f), psd) - white, 0.0)


def ring_psd(f, period, weight, integral, square, white, flicker):
    """One-sided PSD of the free-running timing error (s^2/Hz) from every node's noise current."""
    f = np.asarray(f, dtype=float)
    edges = NODES * EDGES_PER_NODE
    diffusion = edges * weight ** 2 * (white / 2) * square / period
    thermal = diffusion / (2 * math.pi ** 2 * f ** 2)
    slow = NODES * (EDGES_PER_NODE * weight * integral / period) ** 2 * flicker(f) / (2 * math.pi * f) ** 2
    return thermal + slow


def pump_psd(f, pump_white, pump_flicker, duty, capacitance, ring_gain, period):
    """Timing PSD from the pump's noise current, on only during the PFD's reset pulse, through the filter."""
    f = np.asarray(f, dtype=float)
    current = duty * (pump_white + pump_flicker(f))
    voltage = current / (2 * math.pi * f * capacitance) ** 2
    return (ring_gain / period) ** 2 * voltage / (2 * math.pi * f) ** 2


def rail_psd(f, f_noise, noise, ring_gain, period):
    """Timing PSD from a noise voltage on VCTRL (V^2/Hz over f_noise), which moves the ring's frequency."""
    f = np.asarray(f, dtype=float)
    f_noise = np.asarray(f_noise, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if f_noise.size < 3 or f_noise.size != noise.size or np.any(noise <= 0) or not np.all(np.isfinite(noise)):
        raise ValueError("the rail's noise spectrum is missing or garbled")
    if f[0] < f_noise[0] or f[-1] > f_noise[-1]:
        raise ValueError("the rail's noise spectrum does not cover the jitter band")
    voltage = np.exp(np.interp(np.log(f), np.log(f_noise), np.log(noise)))
    return (ring_gain / period) ** 2 * voltage / (2 * math.pi * f) ** 2


def rms_jitter(f, free_running, beta, gain):
    """Timing rms of CK over f, the free-running PSD shaped by the loop's rejection 1 - H."""
    f = np.asarray(f, dtype=float)
    shaped = np.asarray(free_running) * np.abs(1 - closed_loop(beta, gain, f)) ** 2
    return math.sqrt(float(np.trapezoid(shaped, f))), shaped


def edge_weight(params, band, vctrl, delta=1e-12, settle=10, after=30):
    """Lasting shift of the whole ring per shift of one node's edge, from the free-running plant."""
    import copy

    from .interface import Controls
    from .plant import Plant

    plant = Plant(params)
    controls = Controls(band=band, osc_en=1, preset=0)
    plant._state.filter.hold(vctrl)
    for _ in range(settle):
        plant.step(controls)
    twin = copy.deepcopy(plant)
    state = twin._state
    state.extra_delay[1] = delta
    state.evaluate(1)
    for _ in range(after):
        plant.step(controls)
        twin.step(controls)
    shifts = np.array(twin._state.last_edge) - np.array(plant._state.last_edge)
    period = plant.period(band, vctrl)
    shifts = (shifts + period / 4) % (period / 2) - period / 4
    return float(np.mean(shifts)) / delta
