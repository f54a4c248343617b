import json
from pathlib import Path

import numpy as np
import pytest

from rajtxclock.bench_model import window_margin
from rajtxclock.model import loop
from rajtxclock.model.interface import T_REF, Controls
from rajtxclock.model.plant import ORDER_BY_MODE, Filter, Plant, mode_phases

PARAMS = json.loads((Path(__file__).resolve().parents[1] / "tests/cases/model_params_tt.json").read_text())


def run(plant, count, **controls):
    return [plant.step(Controls(**controls)) for _ in range(count)]


def run_locked(plant, controls, count):
    for _ in range(count):
        assert abs(plant.step(controls).phase_error) < 100e-12


def test_free_ring_runs_at_the_fitted_frequency():
    plant = Plant(PARAMS)
    run(plant, 2, band=6, osc_en=0, preset=1)
    outputs = run(plant, 40, band=6, osc_en=1, preset=1)
    edges = [t + k * T_REF for k, o in enumerate(outputs[20:]) for t, level in o.div_edges if level == 1]
    measured = np.mean(np.diff(edges)) / 8
    assert measured == pytest.approx(plant.period(6, plant.vctrl()), rel=2e-3)
    assert outputs[-1].order == ORDER_BY_MODE[200]


class UncopiedList(list):
    def __deepcopy__(self, memo):
        raise AssertionError("the plant's record was copied")


def test_step_copy_leaves_the_plant_and_its_record_out():
    plant = Plant(PARAMS)
    plant.records = UncopiedList()
    run(plant, 30, band=6, osc_en=1, preset=1)
    assert len(plant.records) == 30
    assert plant._snapshot.plant is None
    assert plant._state.plant is plant


def test_frequency_scale_slows_the_ring():
    slow = Plant(PARAMS, frequency_scale=0.9)
    assert slow.period(6, 0.6) == pytest.approx(Plant(PARAMS).period(6, 0.6) / 0.9)


def test_order_codes_tell_the_modes_apart():
    assert ORDER_BY_MODE == {200: 0b110, 80: 0b001, 320: 0b101}
    assert sorted(mode_phases(200)) == [40.0 * k for k in range(9)]


def test_forced_start_mode_reads_its_order_code():
    plant = Plant(PARAMS, start_modes=[80])
    run(plant, 2, band=6, osc_en=0, preset=1)
    outputs = run(plant, 3, band=6, osc_en=1, preset=1)
    assert outputs[0].order == ORDER_BY_MODE[80]


def test_mdll_lock_sits_at_the_pump_lock_point():
    plant, controls = loop.locked_plant(PARAMS, 6, 1.175, 32)
    error = plant.step(controls).phase_error
    assert error == pytest.approx(plant.lock_point(32), abs=0.5e-12)


def test_extra_offset_moves_the_lock_point():
    base = Plant(PARAMS).lock_point(32)
    assert Plant(PARAMS, extra_offset_s=20e-12).lock_point(32) == pytest.approx(base + 20e-12, abs=1e-15)


def test_reference_step_follows_the_loop_recursion():
    response = loop.step_response(PARAMS, 100e-12, 40, 6, 1.175, 32)
    assert response[0] == pytest.approx(-100e-12, abs=1e-12)
    beta, gain = loop.recursion(response)
    # The pump answers the stepped edge itself, so u[0] = -G p[0].
    p, worst = response[0], 0.0
    u = -gain * p
    for measured in response[1:]:
        p = (1 - beta) * p + u
        u -= gain * p
        worst = max(worst, abs(p - measured))
    assert 0.1 < beta < 0.6 and 0 < gain < 0.2
    assert worst < 5e-12


def test_filter_in_pll_mode_charges_both_capacitors():
    parameters = {"c1": 2e-12, "c2": 0.2e-12, "r": 200e3, "vpre": 0.6}
    filt = Filter(parameters, 1.8)
    filt.current = 1e-6
    filt.advance(1e-6)
    total = (filt.w - 0.6) * 2.2e-12 - (filt.w - filt.w1) * 2e-12
    assert total == pytest.approx(1e-12, rel=1e-6)
    assert filt.w - filt.w1 == pytest.approx(1e-6 * 200e3 * 2 / 2.2, rel=1e-6)


@pytest.mark.parametrize("current, rail", [(-1e-3, 0.0), (1e-3, 1.8)])
def test_filter_stops_at_the_rails(current, rail):
    filt = Filter({"c1": 2e-12, "c2": 0.2e-12, "r": 20e3, "vpre": 0.6}, 1.8)
    filt.set_bypass(True)
    filt.current = current
    filt.advance(1e-6)
    assert filt.w == rail


def test_supply_step_leaves_vctrl_on_vss_and_moves_it_on_vdd():
    plant = Plant(PARAMS)
    before = plant.vctrl()
    plant.set_environment(1.71, 27.0)
    assert plant.vctrl() == pytest.approx(before)
    params = dict(PARAMS, filter=dict(PARAMS["filter"], reference="vdd"))
    plant = Plant(params)
    before = plant.vctrl()
    plant.set_environment(1.71, 27.0)
    assert plant.vctrl() == pytest.approx(before - 0.09)


# The hand-set ring: ln f = 20.64564 - 0.0722 band + 2.5 (VCTRL - 1.175) fitted over 0.95 to 1.30 V, 0.995 of its
# speed at 1.71 V and 1.004 at 1.89 V, 1.055 at -40 C and 0.92 at 125 C, all at a held VCTRL.
def test_higher_vctrl_is_faster():
    plant = Plant(PARAMS)
    assert 1 / plant.period(6, 1.175) == pytest.approx(600.0e6, rel=1e-5)
    assert plant.period(6, 1.275) / plant.period(6, 1.175) == pytest.approx(0.778801, rel=1e-5)


@pytest.mark.parametrize("vctrl, ratio", [(0.85, 0.778801), (1.40, 1.284025)])
def test_tuning_goes_on_along_its_slope_past_the_fitted_range(vctrl, ratio):
    # 0.1 V past either end of the range moves ln f by 0.25 from its value at that end.
    plant = Plant(PARAMS)
    end = 0.95 if vctrl < 0.95 else 1.30
    assert plant.period(6, end) / plant.period(6, vctrl) == pytest.approx(ratio, rel=1e-5)


@pytest.mark.parametrize("vdd, temp, ratio", [(1.71, 27.0, 0.995), (1.89, 27.0, 1.004), (1.8, -40.0, 1.055),
                                               (1.8, 125.0, 0.92), (1.755, 76.0, 0.9975 * 0.96)])
def test_supply_and_temperature_at_a_held_vctrl(vdd, temp, ratio):
    assert Plant(PARAMS).period(6, 1.0) / Plant(PARAMS, vdd=vdd, temp=temp).period(6, 1.0) == pytest.approx(ratio)


# Lock at 1.8 V and 27 C at band 6 and 1.175 V, then move. Hot and low the ring is 0.995 * 0.92 = 0.9154 of its
# speed, so VCTRL must rise by ln(1 / 0.9154) / 2.5 = 35.4 mV; cold and high it is 1.004 * 1.055 = 1.0592 and VCTRL
# falls by ln(1.0592) / 2.5 = 23.0 mV.
@pytest.mark.parametrize("vdd, temp, moved", [(1.71, 125.0, 0.0354), (1.89, -40.0, -0.0230)])
def test_vctrl_follows_the_drift_the_right_way(vdd, temp, moved):
    plant, controls = loop.locked_plant(PARAMS, 6, 1.175, 32)
    start = plant.vctrl()
    for k in range(1, 101):
        plant.set_environment(1.8 + k / 100 * (vdd - 1.8), 27.0 + k / 100 * (temp - 27.0))
        run_locked(plant, controls, 10)
    run_locked(plant, controls, 200)
    assert plant.vctrl() - start == pytest.approx(moved, abs=1e-3)


def test_window_margin_picks_the_nearer_end_in_either_order():
    record = {"time": [0.0, 1.0, 2.0, 3.0], "vctrl": [0.1, 1.09, 1.2, 1.15]}
    assert window_margin(record, 1.0, 1.8) == pytest.approx(0.04)
    record["vctrl"] = [0.1, 1.15, 1.2, 1.09]
    assert window_margin(record, 1.0, 1.8) == pytest.approx(0.04)
    record["vctrl"] = [0.1, 1.15, 1.28, 1.12]
    assert window_margin(record, 1.0, 1.8) == pytest.approx(0.02)


def test_window_margin_needs_values_after_release():
    with pytest.raises(ValueError):
        window_margin({"time": [0.0, 1.0], "vctrl": [0.5, 0.5]}, 2.0, 1.8)


def flat(params):
    flat_ring = {"at": [0.0, 200.0], "ratio": [1.0, 1.0]}
    return dict(params, ring=dict(params["ring"], supply={"at": [1.0, 2.0], "ratio": [1.0, 1.0]},
                                  temperature=flat_ring))


def test_drift_without_sensitivity_keeps_the_lock_point():
    band, vctrl, margin = loop.drift(flat(PARAMS), 32, (1.8, 27.0), (1.8, 27.0), steps=3, cycles=5)
    assert margin == pytest.approx(min(vctrl - 1.05, 1.30 - vctrl), abs=5e-3)


def test_drift_with_a_strong_supply_term_leaves_the_window():
    params = flat(PARAMS)
    params["ring"]["supply"] = {"at": [1.71, 1.89], "ratio": [0.5, 1.0]}
    _, _, margin = loop.drift(params, 32, (1.89, 27.0), (1.71, 27.0), steps=20, cycles=5)
    assert margin < 0


def pll_pull_in(ring_scale, cycles=300):
    params = json.loads(json.dumps(PARAMS))
    params["pump"]["pll"] = {"up": 1e-6, "dn": 1e-6, "overlap_charge": 0.0}
    vpre = params["filter"]["vpre"]
    exact = Plant(params).period(6, vpre) / (T_REF / 8)
    plant = Plant(params, frequency_scale=exact * ring_scale)
    run(plant, 4, band=6, osc_en=1, preset=1)
    outputs = run(plant, cycles, band=6, osc_en=1, preset=0, pll_en=1, inj_en=0)
    return vpre, plant, outputs


# A ring at 0.96 of the speed it needs runs VCTRL up by ln(1 / 0.96) / 2.5 = 16.3 mV, one at 1.05 down by 19.5 mV.
@pytest.mark.parametrize("ring_scale, moved", [(0.96, 0.0163), (1.05, -0.0195)])
def test_pll_mode_pulls_in_from_either_side(ring_scale, moved):
    vpre, plant, outputs = pll_pull_in(ring_scale)
    assert plant.vctrl() - vpre == pytest.approx(moved, abs=1e-3)
    assert plant.period(6, plant.vctrl()) == pytest.approx(T_REF / 8, rel=2e-3)
    assert max(o.vctrl for o in outputs) - min(o.vctrl for o in outputs) < 0.5
