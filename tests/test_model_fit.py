import math

import numpy as np
import pytest

from rajtxclock.model import fit


def test_tuning_fit_recovers_coefficients():
    truth = [20.3, -0.074, 0.27, -0.36, 0.006, 1e-4, 0.05, -0.002, 3e-4]
    points = []
    for band in (0, 5, 10, 15):
        for vctrl in (0.7, 0.85, 1.0, 1.15, 1.3):
            basis = fit.tuning_basis(band, vctrl, 1.0)
            points.append((band, vctrl, math.exp(np.dot(basis, truth))))
    coefficients, residual = fit.fit_tuning(points, 1.0)
    assert coefficients == pytest.approx(truth, abs=1e-9)
    assert residual < 1e-9


def test_tuning_fit_needs_points():
    with pytest.raises(ValueError):
        fit.fit_tuning([(0, 1.0, 1e9)] * 3, 1.175)


def test_slot_periods_of_a_known_signal():
    starts, lengths = [0.0, 20e-9], [20e-9, 30e-9]
    t = np.linspace(0, 50e-9, 200001)
    period = np.where(t < 20e-9, 1.6e-9, 2.5e-9)
    phase = np.cumsum(np.gradient(t) / period)
    v = 0.9 + 0.8 * np.sin(2 * np.pi * phase)
    found = fit.slot_periods(t, v, 0.9, starts, lengths)
    assert found == pytest.approx([1.6e-9, 2.5e-9], rel=2e-3)


def test_slot_periods_fail_on_a_dead_slot():
    t = np.linspace(0, 40e-9, 4001)
    v = np.where(t < 20e-9, 0.9 + 0.8 * np.sin(2 * np.pi * t / 1e-9), 0.0)
    with pytest.raises(ValueError):
        fit.slot_periods(t, v, 0.9, [0.0, 20e-9], [20e-9, 20e-9])


def test_shape_fit_predicts_its_own_period():
    skews = np.linspace(-400e-12, 700e-12, 17)
    delays = fit.node_delay(skews * 1e12, 270.0, 0.18, 350.0, 15.0) * 1e-12
    shape, period, residual = fit.fit_shape(list(zip(skews, delays)))
    assert residual < 0.5e-12
    assert shape["slope"] == pytest.approx(0.18, rel=0.02)
    lag = period / 9
    ramp = shape["offset"] + shape["slope"]
    assert fit.node_delay(1.0, shape["offset"], shape["slope"], shape["late"], shape["knee"]) == pytest.approx(1.5, rel=1e-3)
    assert lag * 1e12 * shape["late"] == pytest.approx(350.0, rel=0.02)
    assert ramp < shape["late"]


def test_shape_fit_rejects_a_falling_delay():
    skews = np.linspace(-400e-12, 700e-12, 17)
    delays = (350.0 - 0.18 * skews * 1e12) * 1e-12
    with pytest.raises(ValueError):
        fit.fit_shape(list(zip(skews, delays)))


def test_edge_means_pair_rising_and_falling_edges():
    points = [(-100e-12, 200e-12), (-110e-12, 100e-12), (50e-12, 300e-12), (40e-12, 260e-12)]
    means, asymmetry = fit.edge_means(points)
    assert [value for point in means for value in point] == pytest.approx([-105e-12, 150e-12, 45e-12, 280e-12])
    assert asymmetry == pytest.approx(100e-12)
    _, swapped = fit.edge_means([points[1], points[0], points[3], points[2]])
    assert swapped == pytest.approx(100e-12)


def test_edge_means_refuse_an_unpaired_edge():
    with pytest.raises(ValueError):
        fit.edge_means([(0.0, 1e-10), (1e-11, 2e-10), (2e-11, 3e-10)])


def test_shape_fit_follows_the_edge_mean_of_a_skewed_stage():
    skews = np.linspace(-400e-12, 700e-12, 17)
    mean = fit.node_delay(skews * 1e12, 270.0, 0.18, 350.0, 15.0) * 1e-12
    points = [point for skew, delay in zip(skews, mean) for point in ((skew, delay + 100e-12), (skew, delay - 100e-12))]
    with pytest.raises(ValueError):
        fit.fit_shape(points)
    shape, _, residual = fit.fit_shape(fit.edge_means(points)[0])
    assert residual < 0.5e-12
    assert shape["slope"] == pytest.approx(0.18, rel=0.02)


def rows(up, dn, zero, sign=1, skews=(-30e-12, 0.0, 30e-12)):
    """Charge into VCTRL of cycles at each skew, zero + sign * I * skew."""
    return [{"skew": s, "charge": zero + sign * (up * s if s > 0 else dn * s)} for s in skews]


@pytest.mark.parametrize("sign", [1, -1])
def test_pump_sides_of_known_currents(sign):
    assert fit.pump_sides(rows(40e-6, 30e-6, -1.5e-15, sign)) == pytest.approx((40e-6, 30e-6, -1.5e-15, sign))
    assert fit.pump_sides(rows(30e-6, 40e-6, 0.5e-15, sign)) == pytest.approx((30e-6, 40e-6, 0.5e-15, sign))


def test_pump_sign_of_a_hand_worked_pump():
    # REF 30 ps first leaves 1.2 - 0.3 = 0.9 fC more in VCTRL than at zero skew, so UP raises VCTRL.
    cycles = [{"skew": -30e-12, "charge": -0.3e-15}, {"skew": 0.0, "charge": 0.3e-15},
              {"skew": 30e-12, "charge": 1.2e-15}]
    assert fit.pump_sides(cycles) == pytest.approx((30e-6, 20e-6, 0.3e-15, 1))


def test_pump_sides_fail_without_a_zero_skew_or_a_moving_charge():
    with pytest.raises(ValueError):
        fit.pump_sides(rows(40e-6, 40e-6, 0.0, skews=(-30e-12, 30e-12)))
    with pytest.raises(ValueError):
        fit.pump_sides(rows(40e-6, -40e-6, 0.0))


def test_drift_table_of_hand_worked_periods():
    # 1.005 ns at 1.71 V and 0.996 ns at 1.89 V against 1.000 ns at 1.8 V: slower at the low supply.
    table = fit.drift_table([(1.8, 1.0e-9), (1.89, 0.996e-9), (1.71, 1.005e-9)], 1.0e-9)
    assert table["at"] == [1.71, 1.8, 1.89]
    assert table["ratio"] == pytest.approx([0.995025, 1.0, 1.004016], abs=1e-6)


def test_bb_offset_is_the_middle_of_the_flip():
    decisions = [{"skew": s * 1e-12, "bb": s > 2} for s in (-30, -6, -3, -1, 0, 1, 3, 6, 30)]
    assert fit.bb_offset(decisions) == pytest.approx(2e-12)
    decisions = [{"skew": s * 1e-12, "bb": s > -4} for s in (30, 6, 3, 1, 0, -1, -3, -6, -30)]
    assert fit.bb_offset(decisions) == pytest.approx(-4.5e-12)


def test_bb_offset_fails_without_a_flip():
    with pytest.raises(ValueError):
        fit.bb_offset([{"skew": s * 1e-12, "bb": True} for s in (-3, 0, 3)])


PORTS = ["VDD", "VSS", "VCTRL", "INJ_EN", "PRESET", "VPRE"]


def devices(rail="VDD"):
    return [("XRZ", fit.RESISTOR, ["NZ", "VCTRL", "VSS"], ""),
            ("XC1A", fit.CAPACITOR, ["NZ", rail], ""), ("XC1B", fit.CAPACITOR, ["NZ", rail], ""),
            ("XC2", fit.CAPACITOR, ["VCTRL", rail], "")]


def test_filter_values_from_devices():
    values = {"XRZ": 200e3, "XC1A": 1e-12, "XC1B": 1.5e-12, "XC2": 0.2e-12}
    found = fit.filter_values(PORTS, devices(), values)
    assert found == pytest.approx({"r": 200e3, "c1": 2.5e-12, "c2": 0.2e-12}) or found["reference"] == "vdd"
    assert (found["r"], found["c1"], found["c2"], found["reference"]) == (200e3, pytest.approx(2.5e-12), 0.2e-12, "vdd")
    assert fit.filter_values(PORTS, devices("VSS"), values)["reference"] == "vss"


def test_filter_values_fail_on_mixed_rails_or_a_loose_resistor():
    values = {"XRZ": 200e3, "XC1A": 1e-12, "XC1B": 1.5e-12, "XC2": 0.2e-12}
    mixed = devices()
    mixed[3] = ("XC2", fit.CAPACITOR, ["VCTRL", "VSS"], "")
    with pytest.raises(ValueError):
        fit.filter_values(PORTS, mixed, values)
    loose = devices()
    loose[0] = ("XRZ", fit.RESISTOR, ["NZ", "NX", "VSS"], "")
    with pytest.raises(ValueError):
        fit.filter_values(PORTS, loose, values)


def test_filter_devices_read_from_a_netlist():
    text = "\n".join([".subckt loopfilter VDD VSS VCTRL INJ_EN PRESET VPRE",
                      "XRZ NZ VCTRL VSS sky130_fd_pr__res_xhigh_po W=1 L=94 mult=1 m=1",
                      "XC1 NZ VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10", "+ MF=1 m=1",
                      "XM1 VCTRL INJ_EN NZ VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2", ".ends"])
    ports, found = fit.filter_devices(text)
    assert [d[0] for d in found] == ["XRZ", "XC1"]
    assert found[1][3].endswith("MF=1 m=1")
    with pytest.raises(ValueError):
        fit.filter_devices(text.replace("loopfilter", "other"))


class RailCorner:
    """Stands in for a corner: returns a fixed ngspice output and noise table."""

    def __init__(self, folder, output):
        self.vdd = 1.8
        self.folder = folder
        self.output = output
        (folder / "rail_noise.txt").write_text("frequency inoise_spectrum\n1e3 3e-7\n1e6 2e-8\n1e9 1.7e-8\n")

    def simulate(self, name, template, stimulus, control):
        assert template == "rail_noise.sp" and "alterparam rload" in control and "vb2 bd2 0 1.8" in stimulus
        return self.output

    def table(self, name):
        from rajtxclock import spicedata
        return spicedata.read_table(self.folder / name)


def test_rail_noise_run_reads_the_ring_current_and_spectrum(tmp_path):
    corner = RailCorner(tmp_path, "iring               =  -9.742e-04 from= 1.5e-08 to= 3e-08\nrl = 1.38e+03\n")
    f, noise, current = fit.rail_noise_run(corner, "rail_noise", 4, 1.2, 1.667e-9)
    assert current == pytest.approx(0.9742e-3)
    assert noise[1] == pytest.approx(4e-16)
    assert f[-1] == pytest.approx(1e9)


@pytest.mark.parametrize("output", ["rl = 1.38e+03\n", "iring = -9.7e-04\n", "iring = 9.7e-04\nrl = -1.38e+03\n"])
def test_rail_noise_run_fails_without_the_ring_current(tmp_path, output):
    with pytest.raises(ValueError):
        fit.rail_noise_run(RailCorner(tmp_path, output), "rail_noise", 4, 1.2, 1.667e-9)
