import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rajtxclock import settling
from rajtxclock.model.plant import Plant

CASE = Path(__file__).parent / "cases" / "model_params_tt.json"
PS = 1e-12
TAIL, SHIFT = 8, 4


def record(response_ps, locked_ps=0.0, before=2):
    """Errors at every injected edge: `before` locked edges, then the step's response."""
    return (np.array([locked_ps] * before + [locked_ps + value for value in response_ps])) * PS


def measure(errors, before=2):
    return settling.settling(errors, before=before, tail=TAIL, shift=SHIFT)


# STEP RESPONSE
def test_settle_count_of_a_known_response():
    # The last edge 1 ps or more away from the final band is the sixth of the response.
    result = measure(record([-100, -50, 20, -5, 2, -1.5, 0.5, 0.2] + [0.0] * 12))
    assert result["cycles"] == 6
    assert result["settled"]
    assert result["overshoot"] == pytest.approx(20 * PS)
    assert result["first"] == pytest.approx(-100 * PS)
    assert result["final"] == pytest.approx(0.0, abs=1e-18)
    assert result["swing"] == pytest.approx(0.0, abs=1e-18)


def test_settle_count_of_a_decaying_oscillation():
    k = np.arange(60)
    response = -100 * 0.8 ** k * np.cos(0.5 * k)
    expected = int(np.flatnonzero(np.abs(response) >= 1)[-1]) + 1
    result = measure(record(list(response)))
    assert result["cycles"] == expected
    assert result["overshoot"] == pytest.approx(response.max() * PS)


def test_settle_is_taken_against_the_locked_error():
    plain = measure(record([-100, -50, 20, -5, 2, -1.5, 0.5, 0.2] + [0.0] * 12))
    offset = measure(record([-100, -50, 20, -5, 2, -1.5, 0.5, 0.2] + [0.0] * 12, locked_ps=-4.0))
    assert offset["cycles"] == plain["cycles"]
    assert offset["locked"] == pytest.approx(-4 * PS)
    assert offset["overshoot"] == pytest.approx(plain["overshoot"])


def test_settle_counts_beyond_a_limit_cycle():
    # A trim limit cycle of +-0.7 ps: 1.6 ps lies within 1 ps of the band, 1.8 ps does not.
    cycle = [0.7, 0.7, -0.7, -0.7] * 5
    result = measure(record([-100, -40, 1.8, 1.6, 1.6] + cycle))
    assert result["cycles"] == 3
    assert result["settled"]
    assert result["swing"] == pytest.approx(1.4 * PS)


def test_a_drifting_tail_has_not_settled():
    drift = list(0.2 * np.arange(20))
    result = measure(record([-100, -40] + drift))
    assert not result["settled"]


def test_a_response_of_the_wrong_sign_fails():
    with pytest.raises(ValueError):
        measure(record([100, 50, -20, 5, 0, 0, 0, 0] + [0.0] * 12))


@pytest.mark.parametrize("bad", [[], [float("nan")] * 30, [0.0, 0.0], "text", [[0.0, 1.0], [2.0, 3.0]]])
def test_garbled_or_empty_record_fails(bad):
    with pytest.raises(ValueError):
        measure(bad)


def test_a_record_without_the_step_fails():
    with pytest.raises(ValueError):
        measure(record([-3, -2, -1, 0] + [0.0] * 16))


# EDGES FROM THE WAVEFORMS
def square(t, falls, width, vdd=1.8, edge=20e-12):
    """A waveform low for `width` from each fall."""
    level = np.full_like(t, vdd)
    for fall in falls:
        level = np.minimum(level, vdd * np.clip(np.abs(t - fall - width / 2) / edge - width / 2 / edge + 0.5, 0, 1))
    return level


def test_edge_errors_from_the_taps():
    t = np.arange(0, 80e-9, 2e-12)
    ref = settling.TD1 + 0.25e-9 + np.arange(5) * settling.T_REF
    skews = np.array([3.0, -7.0, 12.0, -100.0, 0.5]) * PS
    table = {"time": t, "v(pref)": square(t, ref, settling.T_REF / 2), "v(pa2)": square(t, ref + skews, 0.8e-9),
             "v(trimcode)": np.where(t < 40e-9, 28.0, 27.0)}
    times, errors, codes = settling.edge_errors(table, 1.8)
    assert times == pytest.approx(ref, abs=0.05 * PS)
    assert errors == pytest.approx(skews, abs=0.05 * PS)
    assert list(codes) == [28, 28, 27, 27, 27]


def test_edge_errors_without_feedback_edges_fail():
    t = np.arange(0, 40e-9, 2e-12)
    table = {"time": t, "v(pref)": square(t, [16.25e-9, 29.6e-9], 5e-9), "v(pa2)": np.full_like(t, 1.8),
             "v(trimcode)": np.full_like(t, 28.0)}
    with pytest.raises(ValueError):
        settling.edge_errors(table, 1.8)


# RING AND DIVIDER FROM THE FIT
@pytest.mark.parametrize("vctrl", [1.0, 1.15, 1.28])
def test_ring_terms_follow_the_fitted_period(vctrl):
    params = json.loads(CASE.read_text())
    band, held = 6, 1.18
    terms = settling.ring_terms(params, band, held)
    x = vctrl - terms["vmid"]
    poly = terms["poly1"] * x + terms["poly2"] * x ** 2 + terms["poly3"] * x ** 3 - terms["polylock"]
    plant = Plant(params)
    expected = settling.T_CK * plant.period(band, vctrl) / plant.period(band, held)
    assert settling.T_CK / math.exp(poly) == pytest.approx(expected, rel=1e-9)


def test_window_edges_of_the_200_degree_mode():
    opening, closing = settling.window_edges(1.8e-9)
    assert opening == pytest.approx(1.8e-9 * 140 / 360)
    assert closing == pytest.approx(1.8e-9 * 100 / 360)


CCRO = """.subckt ccro VDD VSS VG VLOC REF
XMH VLOC VG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=80 nf=40
+ mult=1 m=1
XMHR VRL VG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.6 nf=1
XMD VSS VLOC VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=5
.ends
"""


def test_header_load_takes_the_devices_on_vg():
    load = settling.header_load(CCRO)
    lines = load.splitlines()
    assert lines[0] == ".subckt settling_header vdd vg vloc"
    assert lines[1].startswith("xmh vloc vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=80 nf=40")
    assert lines[1].endswith("mult=1 m=1")
    assert lines[2].startswith("xmhr vloc vg vdd vdd")
    assert len(lines) == 4


def test_header_load_refuses_a_device_it_cannot_hold():
    with pytest.raises(ValueError):
        settling.header_load(CCRO.replace("XMHR VRL VG", "XMHR SEL VG"))
    with pytest.raises(ValueError):
        settling.header_load(".subckt ccro VDD VG\nR1 VDD VG 1k\n.ends\n")


# LOGIC IN TRACKING
BENCH = """`timescale 1ps/1ps
module bench;
  logic [0:4] in;
  logic [0:15] out;
  settling_logic dut (.in(in), .out(out));
  integer k;
  initial begin
    in = 5'b00000;
    in[2] = BB;
    for (k = 0; k < 20; k = k + 1) begin
      #6667 in[0] = 1'b1;
      #6667 in[0] = 1'b0;
      $display("%0d %0d %0d", k, {out[5], out[4], out[3], out[2], out[1], out[0]}, out[14]);
    end
    $finish;
  end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("bb, moved", [(0, 27), (1, 29)])
def test_logic_tracks_from_the_code_given(tmp_path, bb, moved):
    # In TRACKING the trim takes one step after 16 reference cycles, against the BB sign.
    (tmp_path / "wrapper.sv").write_text(settling.logic_wrapper(6, 28))
    (tmp_path / "bench.sv").write_text(BENCH.replace("= BB;", f"= 1'b{bb};"))
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "wrapper.sv", "bench.sv", *map(str, settling.RTL)],
                   cwd=tmp_path, check=True)
    lines = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True,
                           text=True).stdout.split("\n")
    rows = [tuple(int(word) for word in line.split()) for line in lines if line.strip()[:1].isdigit()]
    trims = [trim for _, trim, _ in rows]
    assert trims[:15] == [28] * 15
    assert trims[-1] == moved
    assert all(lock == 1 for _, _, lock in rows)
