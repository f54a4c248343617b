"""Model bench: fit the plant at the corner, cold start with the logic, and the loop figures."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from rajtxclock.model import fit, jitter, loop
from rajtxclock.model.interface import T_REF
from rajtxclock.model.plant import Plant, drift_ratio
from rajtxclock.ngspice import SimulationError

STEP = 100e-12
STEP_EDGES = 60
T_CK = T_REF / 8
RJ_BAND = (10e3, 37.5e6)
DRIFT_STEPS = 60
DRIFT_CYCLES = 25         # 1500 reference cycles a move; the plant has no trim to run to its end
FIT_EDGES = 40             # the recursion is fitted while the response is well above the settling noise


def window_margin(record, release, vdd):
    """Least distance of VCTRL from either end of the control window, from reset release on."""
    low, high = fit.WINDOW_LOW, fit.WINDOW_HIGH
    values = [v for t, v in zip(record["time"], record["vctrl"]) if t >= release]
    if not values:
        raise ValueError("the record holds no VCTRL after reset release")
    return min(min(v - low, high - v) for v in values)


def drift_spread(drift, ends):
    """Frequency at the high end of a supply or temperature range less that at the low end, in % of the fit's."""
    low, high = ends
    return 100 * (drift_ratio(drift, high) - drift_ratio(drift, low))


def ring_gain(params, band, vctrl):
    """|dT_CK/dVCTRL| of the fitted ring at the lock point, in s/V.

    A magnitude: through the regulator a higher VCTRL gives a faster ring, so dT_CK/dVCTRL itself is negative.
    """
    plant = Plant(params)
    delta = 5e-3
    return abs(plant.period(band, vctrl + delta) - plant.period(band, vctrl - delta)) / (2 * delta)


def lock_vctrl(params, band, period=T_CK):
    """VCTRL against VSS at which the fitted ring runs at the period (eight reference periods, 600 MHz by default).

    The search stays inside the control window and returns its nearer end when the band can't reach the period.
    """
    from scipy.optimize import brentq

    plant = Plant(params)
    low, high = fit.WINDOW_LOW, fit.WINDOW_HIGH
    error = lambda v: plant.period(band, v) - period
    if error(low) * error(high) > 0:
        return low if abs(error(low)) < abs(error(high)) else high
    return brentq(error, low, high)


def injection_share(params, band, vctrl, trim):
    """beta of the ring alone: the step response with the pump held off."""
    plant, controls = loop.locked_plant(params, band, vctrl, trim)
    for side in ("up", "dn"):
        plant.params["pump"][side] = [0.0] * len(plant.params["pump"][side])
    plant.params["pump"]["overlap_charge"] = [0.0] * len(plant.params["pump"]["codes"])
    response = loop.step_response(params, STEP, 6, band, vctrl, trim, (plant, controls))
    return 1 - response[1] / response[0], response


def random_jitter(params, folder, band, vctrl, beta, gain, kt):
    """Estimate from .noise and the stage sensitivity; ngspice's transient devices are silent."""
    corner = fit.Corner(folder)
    period = T_CK
    plant = Plant(params)
    vloc = jitter_rail(corner, band, vctrl)
    kick_times, sensitivities = fit.kick_run(corner, "kicks", band, vloc, plant.period(band, vctrl))
    integral, square = jitter.sensitivity_terms(kick_times, sensitivities)
    f_stage, stage = fit.stage_noise_run(corner, "stage_noise", vloc)
    f_pump, pump_noise = fit.pump_noise_run(corner, "pump_noise", vctrl)
    f_rail, rail_noise, ring_current = fit.rail_noise_run(corner, "rail_noise", band, vctrl, period)
    weight = jitter.edge_weight(params, band, vctrl)
    white, flicker = jitter.white_and_flicker(f_stage, stage)
    pump_white, pump_flicker = jitter.white_and_flicker(f_pump, pump_noise)
    f = np.geomspace(RJ_BAND[0], RJ_BAND[1], 400)
    capacitance = params["filter"]["c1"] + params["filter"]["c2"]
    duty = params["pfd"]["reset"] / T_REF
    sources = {
        "ring": jitter.ring_psd(f, period, weight, integral, square, white, flicker),
        "pump and bias": jitter.pump_psd(f, pump_white, pump_flicker, duty, capacitance, kt, period),
        "rail from the filter and regulator": jitter.rail_psd(f, f_rail, rail_noise, kt, period),
    }
    total, shaped = jitter.rms_jitter(f, sum(sources.values()), beta, gain)
    for name, psd in sources.items():
        part, _ = jitter.rms_jitter(f, psd, beta, gain)
        print(f"rj_{name.split()[0]}_ps = {part * 1e12:.3f}")
    print(f"rj_edge_weight = {weight:.3f}")
    print(f"rj_stage_white_pa = {math.sqrt(white) * 1e12:.2f}")
    print(f"rj_rail_noise_1mhz_nv = {math.sqrt(float(np.interp(6.0, np.log10(f_rail), rail_noise))) * 1e9:.2f}")
    print(f"rj_ring_current_ma = {ring_current * 1e3:.3f}")
    print("rj_ps is an estimate from .noise and the stage sensitivity, not from a noisy transient")
    print(f"rj_ps = {total * 1e12:.3f}")
    plot_phase_noise(f, sources, shaped, beta, gain, folder / "phase_noise_ss.png")


def jitter_rail(corner, band, vctrl):
    """Mean local rail of the ring at the lock point, from a short tuning run."""
    _, rails = fit.tuning_run(corner, "rail", vctrl, [band])
    return rails[0]


def plot_phase_noise(f, sources, shaped, beta, gain, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    carrier = 1 / T_CK
    def ssb(psd):
        return 10 * np.log10((2 * math.pi * carrier) ** 2 * np.asarray(psd) / 2)
    rejection = np.abs(1 - loop.closed_loop(beta, gain, f)) ** 2
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for name, psd in sources.items():
        axes.semilogx(f, ssb(psd * rejection), lw=0.9, label=f"{name}, in loop")
    axes.semilogx(f, ssb(shaped), "k", lw=1.2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("CK phase noise at ss, model estimate", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_cold_start(record, release, vdd, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = (np.array(record["time"]) - release) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(t, record["vctrl"], lw=0.8)
    for level in (fit.WINDOW_LOW, fit.WINDOW_HIGH):
        top.axhline(level, color="gray", lw=0.6, ls="--")
    top.set_ylabel("VCTRL (V)")
    bottom.plot(t, np.array(record["phase_error"]) * 1e12, lw=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time from reset release (us)")
    top.set_title(f"Cold start at {corner}, model fitted at the corner, with the logic")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # FIT
    params = fit.fit_at_corner(folder)
    params_path = folder / "params.json"
    fit.write_params(params, params_path)
    figures(params, params_path, folder, corner, vdd)


def figures(params, params_path, folder, corner, vdd):
    from rajtxclock import cosim

    report = params["report"]
    print(f"fit_runs = {report['fit_runs']}")
    print(f"fit_cpu_s = {report['fit_cpu_s']:.1f}")
    print(f"tuning_residual_pct = {report['tuning_residual_pct']:.2f}")
    print(f"slice_period_ratio = {report['slice_period_ratio']:.3f}")
    print(f"edge_asymmetry_ps = {report['edge_asymmetry_ps']:.1f}")
    print(f"band_600 = {params['band_600']}")
    ring = params["ring"]
    print(f"supply_drift_pct = {drift_spread(ring['supply'], fit.SUPPLY_ENDS):.2f}")
    print(f"temperature_drift_pct = {drift_spread(ring['temperature'], fit.TEMPERATURE_ENDS):.2f}")
    print(f"vloc_mid_v = {report['vloc_mid']:.3f}")
    print(f"pump_sign = {params['pump']['sign']}")
    pump = params["pump"]
    middle = pump["codes"].index(32)
    print(f"icp_ua = {(pump['up'][middle] + pump['dn'][middle]) / 2 * 1e6:.2f}")
    print(f"icp_pll_ua = {(pump['pll']['up'] + pump['pll']['dn']) / 2 * 1e6:.3f}")
    print(f"pfd_reset_ps = {params['pfd']['reset'] * 1e12:.1f}")
    print(f"bb_offset_ps = {params['bb']['offset'] * 1e12:.2f}")
    lock_32 = Plant(params).lock_point(32)
    print(f"lock_point_c32_ps = {lock_32 * 1e12:.2f}")
    filter_params = params["filter"]
    print(f"filter_r_kohm = {filter_params['r'] / 1e3:.2f}")
    print(f"filter_c1_pf = {filter_params['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {filter_params['c2'] * 1e12:.3f}")
    print(f"vlow_v = {params['vmon']['low']:.3f}")
    print(f"vhigh_v = {params['vmon']['high']:.3f}")
    print(f"vpre_v = {filter_params['vpre']:.3f}")

    # COLD START WITH THE LOGIC
    result = cosim.cold_start(params_path, folder / "cold_start")
    release = result["release"]
    margin = window_margin(result, release, vdd)
    band, trim, vctrl = result["band"][-1], result["trim"][-1], result["vctrl"][-1]
    print(f"vctrl_margin_mv = {margin * 1e3:.1f}")
    print(f"start_band = {band}")
    print(f"start_trim = {trim}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    if result["faults"]:
        print(f"cold start faults: {', '.join(result['faults'])}", file=sys.stderr)
    plot_cold_start(result, release, vdd, folder / f"cold_start_{corner}.png", corner)
    # A cold start that never locks prints no lock time, so its row fails while the other rows still read.
    locked = result["lock_time"] is not None
    print(f"cold_start_locked = {int(locked)}")
    if locked:
        print(f"lock_time_us = {result['lock_time'] * 1e6:.2f}")
    else:
        band, trim = params["band_600"], 32

    # MDLL LOOP AT THE SETTLED CODES
    # Without lock the loop is taken at the fit's 600 MHz band and the middle code. VCTRL is the fitted ring's
    # 600 MHz point at the band, so the figures stand even where the cold start failed.
    vctrl = lock_vctrl(params, band)
    response = loop.step_response(params, STEP, STEP_EDGES, band, vctrl, trim)
    beta, gain = loop.recursion(response[:FIT_EDGES])
    ring_beta, _ = injection_share(params, band, vctrl, trim)
    kt = ring_gain(params, band, vctrl)
    up, dn, _ = Plant(params).pump_side(trim, 1)
    gain_formula = 8 * kt * (up + dn) / 2 / (filter_params["c1"] + filter_params["c2"])
    print(f"beta = {beta:.3f}")
    print(f"beta_ring = {ring_beta:.3f}")
    print(f"gain = {gain:.4f}")
    print(f"gain_formula = {gain_formula:.4f}")
    print(f"ring_gain_ps_per_v = {kt * 1e12:.1f}")
    print(f"damping = {loop.damping(beta, gain):.3f}")
    print(f"bandwidth_mhz = {loop.bandwidth(beta, gain) / 1e6:.3f}")
    settle = np.flatnonzero(np.abs(response) >= 1e-12)
    print(f"step_settle_cycles = {int(settle[-1]) + 1 if settle.size else 0}")

    # PLL MODE
    pll = pump["pll"]
    icp_pll = (pll["up"] + pll["dn"]) / 2
    zeta, natural = loop.pll_damping(kt, icp_pll, filter_params["r"], filter_params["c1"], filter_params["c2"])
    print(f"pll_damping = {zeta:.3f}")
    print(f"pll_natural_mhz = {natural / 1e6:.3f}")
    kick = filter_params["r"] * icp_pll
    print(f"pll_r_icp_v = {kick:.3f}")
    print(f"pll_kick_pct = {100 * kick * kt / T_CK:.2f}")

    # RANDOM JITTER AT THE SLOW CORNER
    if corner == "ss":
        random_jitter(params, folder, band, vctrl, beta, gain, kt)

    # DRIFT AT A FIXED BAND
    # The ring's speed at a held VCTRL is interpolated between the supply and temperature ends measured.
    for name, start, end in (("cold_high", (1.89, -40.0), (1.71, 125.0)), ("hot_low", (1.71, 125.0), (1.89, -40.0))):
        # No row reads these, so a start that no band can lock is reported and the bench goes on.
        try:
            drift_band, _, drift_margin = loop.drift(params, trim, start, end, steps=DRIFT_STEPS, cycles=DRIFT_CYCLES)
        except ValueError as error:
            print(f"drift from {name}: {error}", file=sys.stderr)
            continue
        print(f"drift_from_{name}_band = {drift_band}")
        print(f"drift_from_{name}_margin_mv = {drift_margin * 1e3:.1f}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
