import types

import numpy as np
import pytest

from rajtxclock import bench_pfdcp
from rajtxclock.ngspice import Session, SimulationError

PS = 1e-12
NS = 1e-9
FC = 1e-15


def pulse_train(rises, falls, end, step=1 * PS, edge=40 * PS):
    """0..1 waveform with linear edges centred on the given times."""
    corners_t, corners_v = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    corners_t.append(end)
    corners_v.append(0.0)
    t = np.arange(0.0, end, step)
    return t, np.interp(t, corners_t, corners_v)


# SINGLE EDGE

def test_single_edge_finds_the_one_edge_in_the_span():
    t, v = pulse_train([1 * NS, 3 * NS], [2 * NS, 4 * NS], 5 * NS)
    assert bench_pfdcp.single_edge(t, v, 0.5, "rise", 2.5 * NS, 3.5 * NS) == pytest.approx(3 * NS, abs=0.01 * PS)
    assert bench_pfdcp.single_edge(t, v, 0.5, "fall", 1.5 * NS, 2.5 * NS) == pytest.approx(2 * NS, abs=0.01 * PS)


def test_single_edge_tells_rise_from_fall():
    t, v = pulse_train([1 * NS], [1.3 * NS], 2 * NS)
    assert bench_pfdcp.single_edge(t, v, 0.5, "fall", 0.5 * NS, 1.5 * NS) == pytest.approx(1.3 * NS, abs=0.01 * PS)


def test_single_edge_reads_the_level_given():
    t, v = pulse_train([1 * NS], [2 * NS], 3 * NS, edge=100 * PS)
    # A 100 ps edge crosses 0.25 a quarter of the way up, 25 ps before its middle.
    assert bench_pfdcp.single_edge(t, v, 0.25, "rise", 0.5 * NS, 1.5 * NS) == pytest.approx(975 * PS, abs=0.01 * PS)


def test_single_edge_fails_on_two_edges_or_none():
    t, v = pulse_train([1 * NS, 3 * NS], [2 * NS, 4 * NS], 5 * NS)
    with pytest.raises(ValueError, match="2 rise edges"):
        bench_pfdcp.single_edge(t, v, 0.5, "rise", 0.5 * NS, 3.5 * NS)
    with pytest.raises(ValueError, match="0 rise edges"):
        bench_pfdcp.single_edge(t, v, 0.5, "rise", 1.5 * NS, 2.5 * NS)


def test_single_edge_fails_on_garbled_input():
    t, v = pulse_train([1 * NS], [2 * NS], 3 * NS)
    with pytest.raises(ValueError):
        bench_pfdcp.single_edge(t, v[:-1], 0.5, "rise", 0, 3 * NS)
    with pytest.raises(ValueError):
        bench_pfdcp.single_edge(t[::-1], v, 0.5, "rise", 0, 3 * NS)
    with pytest.raises(ValueError):
        bench_pfdcp.single_edge(t, np.where(t > 1.5 * NS, np.nan, v), 0.5, "rise", 0, 3 * NS)


# CYCLE CHARGE

def test_cycle_charge_of_two_pulses_of_opposite_sign():
    # 40 uA sourced for 250 ps and 40 uA sunk for 200 ps leave 2 fC.
    t = np.linspace(0, 10 * NS, 20001)
    i = np.where((t >= 2 * NS) & (t < 2.25 * NS), 40e-6, 0.0) - np.where((t >= 5 * NS) & (t < 5.2 * NS), 40e-6, 0.0)
    assert bench_pfdcp.cycle_charge(t, i, 1 * NS, 9 * NS) == pytest.approx(2 * FC, rel=0.01)
    assert bench_pfdcp.cycle_charge(t, -i, 1 * NS, 9 * NS) == pytest.approx(-2 * FC, rel=0.01)


def test_cycle_charge_counts_only_the_span_and_cuts_inside_a_step():
    t = np.array([0.0, 1 * NS, 3 * NS])
    i = np.array([1e-6, 1e-6, 1e-6])
    assert bench_pfdcp.cycle_charge(t, i, 0.5 * NS, 2.5 * NS) == pytest.approx(2e-15, rel=1e-9)
    ramp = np.array([0.0, 1e-6, 3e-6])
    # The ramp's charge from 0.5 to 2 ns: 0.5 * (0.5 + 1) uA * 0.5 ns + 0.5 * (1 + 2) uA * 1 ns.
    assert bench_pfdcp.cycle_charge(t, ramp, 0.5 * NS, 2 * NS) == pytest.approx(1.875e-15, rel=1e-9)


def test_cycle_charge_fails_outside_the_data_or_on_garbled_input():
    t = np.linspace(0, 10 * NS, 101)
    i = np.zeros_like(t)
    with pytest.raises(ValueError, match="outside"):
        bench_pfdcp.cycle_charge(t, i, 1 * NS, 11 * NS)
    with pytest.raises(ValueError, match="not after"):
        bench_pfdcp.cycle_charge(t, i, 5 * NS, 4 * NS)
    with pytest.raises(ValueError):
        bench_pfdcp.cycle_charge(t, i[:-3], 1 * NS, 2 * NS)
    with pytest.raises(ValueError):
        bench_pfdcp.cycle_charge(t, np.full_like(t, np.inf), 1 * NS, 2 * NS)


# FLIP BRACKET

def test_flip_bracket_in_any_order():
    skews = [-4 * PS, -1 * PS, 2 * PS, 6 * PS, -2 * PS]
    decisions = [False, False, True, True, False]
    assert bench_pfdcp.flip_bracket(skews, decisions) == (pytest.approx(-1 * PS), pytest.approx(2 * PS))
    order = [3, 0, 4, 2, 1]
    assert bench_pfdcp.flip_bracket([skews[k] for k in order], [decisions[k] for k in order]) == (
        pytest.approx(-1 * PS), pytest.approx(2 * PS))


def test_flip_bracket_with_one_side_missing():
    assert bench_pfdcp.flip_bracket([1 * PS, 3 * PS], [True, True]) == (None, pytest.approx(1 * PS))
    assert bench_pfdcp.flip_bracket([1 * PS, 3 * PS], [False, False]) == (pytest.approx(3 * PS), None)


def test_flip_bracket_fails_on_a_reversed_or_garbled_record():
    with pytest.raises(ValueError, match="not monotonic"):
        bench_pfdcp.flip_bracket([-1 * PS, 1 * PS], [True, False])
    with pytest.raises(ValueError, match="decisions"):
        bench_pfdcp.flip_bracket([-1 * PS, 1 * PS], [True])
    with pytest.raises(ValueError, match="not True or False"):
        bench_pfdcp.flip_bracket([-1 * PS, 1 * PS], [0, 1])
    with pytest.raises(ValueError):
        bench_pfdcp.flip_bracket([], [])


# SEARCH HELPERS

def test_guess_lock_follows_the_codes_found():
    assert bench_pfdcp.guess_lock({}, 40) == 0.0
    one = bench_pfdcp.guess_lock({32: 6 * PS}, 36)
    assert one == pytest.approx(6 * PS - 4 * bench_pfdcp.LSB_GUESS)
    # Two codes 32 apart with 40 ps between them: 1.25 ps a code, falling with the code.
    assert bench_pfdcp.guess_lock({32: 6 * PS, 0: 46 * PS}, 40) == pytest.approx(-4 * PS)


def test_mapping_places_ref_for_a_skew_and_learns_the_delays():
    mapping = bench_pfdcp.Mapping(pref=300 * PS, pa2=200 * PS)
    assert mapping.offset(5 * PS) == pytest.approx(-105 * PS)
    # PREF moves 0.8 ps a picosecond of REF offset: 210 ps at -100 and 194 ps at -120.
    rows = [{"pref": 210 * PS, "pa2": 205 * PS}, {"pref": 194 * PS, "pa2": 203 * PS}]
    mapping.learn(rows, [-100 * PS, -120 * PS])
    assert mapping.gain == pytest.approx(0.8)
    assert mapping.delay == pytest.approx(290 * PS)
    assert mapping.pa2 == pytest.approx(204 * PS)
    assert mapping.offset(4 * PS) == pytest.approx(-112.5 * PS)


def test_mapping_with_one_offset_keeps_unit_gain():
    mapping = bench_pfdcp.Mapping(pref=300 * PS, pa2=200 * PS)
    mapping.learn([{"pref": 210 * PS, "pa2": 206 * PS}], [-100 * PS])
    assert mapping.gain == 1.0
    assert mapping.offset(6 * PS) == pytest.approx(-110 * PS)


def test_mapping_ignores_a_fitted_gain_far_from_one():
    mapping = bench_pfdcp.Mapping(pref=300 * PS, pa2=200 * PS)
    rows = [{"pref": 210 * PS, "pa2": 200 * PS}, {"pref": 209 * PS, "pa2": 200 * PS}]
    mapping.learn(rows, [-100 * PS, -120 * PS])
    assert mapping.gain == 1.0
    assert mapping.delay == pytest.approx(319.5 * PS)


def test_next_probe_uses_the_given_slope_first():
    # Skew falls 1 ps a picosecond of offset: 0.6 ps short of the wanted skew means 0.6 ps less offset.
    assert bench_pfdcp.next_probe(-100 * PS, 0.36 * PS, -0.24 * PS, None, -1.0) == pytest.approx(-99.4 * PS)


def test_next_probe_takes_the_secant_of_two_probes():
    # The last probe moved the skew by only 0.26 ps for 0.6 ps of offset, a slope of -0.433.
    step = bench_pfdcp.next_probe(-99.4 * PS, 0.10 * PS, -0.75 * PS, (-100 * PS, 0.36 * PS), -1.0)
    assert step == pytest.approx(-99.4 * PS + 0.85 * PS / (0.26 / 0.6))
    # A secant outside -1.5 to -0.3 is noise, so the slope given is kept; in the other order too.
    assert bench_pfdcp.next_probe(-99.4 * PS, 0.10 * PS, -0.75 * PS, (-100 * PS, 0.12 * PS), -1.0) == \
        pytest.approx(-98.55 * PS)
    assert bench_pfdcp.next_probe(-100 * PS, 0.12 * PS, -0.75 * PS, (-99.4 * PS, 0.10 * PS), -0.8) == \
        pytest.approx(-100 * PS + 0.87 * PS / 0.8)


def test_next_probe_fails_on_a_slope_of_the_wrong_sign():
    with pytest.raises(ValueError, match="slope"):
        bench_pfdcp.next_probe(-100 * PS, 0.36 * PS, -0.24 * PS, None, 1.0)


def test_flip_bracket_takes_the_middle_of_a_narrow_overlap():
    skews = [1 * PS, 3 * PS, 2 * PS, 6 * PS]
    decisions = [True, False, True, True]
    assert bench_pfdcp.flip_bracket(skews, decisions, hysteresis=3 * PS) == (pytest.approx(2 * PS), pytest.approx(2 * PS))
    with pytest.raises(ValueError, match="not monotonic"):
        bench_pfdcp.flip_bracket(skews, decisions, hysteresis=1 * PS)


# LOCK POINTS

def test_lock_fit_finds_zero_charge_and_the_slope():
    # 10 uA of pump current: the charge rises by 0.1 fC over 10 ps, through zero 3 ps above the first cycle.
    first, second = {"skew": -5 * PS, "charge": -0.03 * FC}, {"skew": 5 * PS, "charge": 0.07 * FC}
    lock, slope = bench_pfdcp.lock_fit(first, second)
    assert lock == pytest.approx(-2 * PS)
    assert slope == pytest.approx(10e-6)


def test_lock_fit_fails_on_a_wrong_slope_or_close_cycles():
    with pytest.raises(ValueError, match="fC/ps"):
        bench_pfdcp.lock_fit({"skew": -5 * PS, "charge": 0.05 * FC}, {"skew": 5 * PS, "charge": -0.05 * FC})
    with pytest.raises(ValueError, match="fC/ps"):
        bench_pfdcp.lock_fit({"skew": -5 * PS, "charge": -0.2 * FC}, {"skew": 5 * PS, "charge": 1 * FC})
    with pytest.raises(ValueError, match="apart"):
        bench_pfdcp.lock_fit({"skew": -1 * PS, "charge": -0.01 * FC}, {"skew": 1 * PS, "charge": 0.01 * FC})


def test_interpolate_reads_between_and_beyond_two_cycles():
    first, second = {"skew": -5 * PS, "a0": 910 * PS}, {"skew": 5 * PS, "a0": 894 * PS}
    assert bench_pfdcp.interpolate(first, second, 0.0, "a0") == pytest.approx(902 * PS)
    assert bench_pfdcp.interpolate(second, first, 2.5 * PS, "a0") == pytest.approx(898 * PS)
    assert bench_pfdcp.interpolate(first, second, 10 * PS, "a0") == pytest.approx(886 * PS)


# DECK

def test_band_instances_tie_the_lines_for_the_code():
    ports = ["NODE", "G1", "G2", "G3", "GB1", "GB2", "GB3", "VLOC", "VSS"]
    lines = bench_pfdcp.band_instances(ports, ["a2", "rs"], 2)
    assert lines == ["xbanda2 a2 vloc vloc 0 0 0 vloc vloc 0 ccro_band", "xbandrs rs vloc vloc 0 0 0 vloc vloc 0 ccro_band"]
    assert bench_pfdcp.band_instances(ports, ["a0"], 0) == ["xbanda0 a0 0 0 0 vloc vloc vloc vloc 0 ccro_band"]


def test_band_instances_fail_on_an_unknown_port_or_code():
    with pytest.raises(ValueError, match="port BIAS"):
        bench_pfdcp.band_instances(["NODE", "G1", "BIAS", "VSS"], ["a0"], 1)
    with pytest.raises(ValueError, match="outside"):
        bench_pfdcp.band_instances(["NODE", "G1", "VSS"], ["a0"], 16)


def test_every_ring_node_of_the_slice_carries_a_band():
    text = (bench_pfdcp.Path(__file__).parents[1] / "benches/pfdcp.sp").read_text().lower()
    deck = text.split("\n.subckt", 1)[0].splitlines()
    loaded = {line.split()[1] for line in deck if line.startswith("x") and line.split()[-1] in
              ("pfdcp_ringload", "pfdcp_stageload")}
    wired = {line.split()[1] for line in deck if line.startswith("cw") and line.split()[-1] == "22f"}
    assert loaded and wired
    assert loaded | wired <= set(bench_pfdcp.BAND_NODES)


def test_every_process_has_a_band_inside_the_code_range():
    assert set(bench_pfdcp.BANDS) == {"tt", "ss", "ff"}
    assert all(0 <= band <= 15 for band in bench_pfdcp.BANDS.values())
    assert bench_pfdcp.BANDS["ss"] < bench_pfdcp.BANDS["tt"] < bench_pfdcp.BANDS["ff"]


def test_subckt_ports_reads_the_named_subcircuit():
    netlist = ".subckt ccro_stage IN OUT VLOC VSS\nXM1 OUT IN VSS VSS nfet\n.ends\n.SUBCKT ccro_band node g1 vss w=1\n.ends\n"
    assert bench_pfdcp.subckt_ports(netlist, "ccro_band") == ["NODE", "G1", "VSS"]
    with pytest.raises(ValueError, match="no subcircuit"):
        bench_pfdcp.subckt_ports(netlist, "ccro_tap")


def test_session_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(SimulationError):
        with Session(tmp_path / "missing.sp", tmp_path):
            pass


# RAIL SETTING

def ring(volts, lead, c1_shift, knee=bench_pfdcp.RAIL_KNEE):
    """C1 rise, A2 fall and stage delay of a ring that gives the 600 MHz stage delay at 1.6 V, with latencies from
    the sources of three and two and a half stage delays."""
    delay = bench_pfdcp.STAGE * (1.6 - knee) / (volts - knee)
    a_source = bench_pfdcp.T0 - bench_pfdcp.T_CK / 2 + lead
    c_source = a_source + bench_pfdcp.T_CK / 9 + c1_shift
    return c_source + 2.5 * delay, a_source + 3 * delay, delay


def test_next_setting_lands_on_the_stage_delay_and_the_edge_times_in_one_step():
    c1, a2, delay = ring(1.5, 0.0, 0.0)
    rail, lead, shift = bench_pfdcp.next_setting([(1.5, delay)], 0.0, 0.0, c1, a2, 1.8)
    assert rail == pytest.approx(1.6, abs=1e-9)
    c1, a2, delay = ring(rail, lead, shift)
    assert delay == pytest.approx(bench_pfdcp.STAGE, abs=0.01 * PS)
    assert a2 == pytest.approx(bench_pfdcp.T0, abs=0.01 * PS)
    assert a2 - c1 == pytest.approx(bench_pfdcp.COUPLE_LEAD, abs=0.01 * PS)


def test_next_setting_refits_the_knee_from_two_rails():
    tried = [(volts, ring(volts, 0.0, 0.0, knee=0.6)[2]) for volts in (1.45, 1.5)]
    c1, a2, _ = ring(1.5, 20 * PS, -5 * PS, knee=0.6)
    rail, lead, shift = bench_pfdcp.next_setting(tried, 20 * PS, -5 * PS, c1, a2, 1.8)
    assert rail == pytest.approx(1.6, abs=1e-9)
    c1, a2, _ = ring(rail, lead, shift, knee=0.6)
    assert a2 == pytest.approx(bench_pfdcp.T0, abs=0.01 * PS)
    assert a2 - c1 == pytest.approx(bench_pfdcp.COUPLE_LEAD, abs=0.01 * PS)


def test_next_setting_fails_outside_the_header_range():
    # A stage twice too slow at 1.7 V asks for more than VDD less the least header drop.
    c1, a2, _ = ring(1.7, 0.0, 0.0)
    with pytest.raises(ValueError, match="outside"):
        bench_pfdcp.next_setting([(1.7, 2 * bench_pfdcp.STAGE)], 0.0, 0.0, c1, a2, 1.8)


def test_newton_iterations_reads_rusage():
    assert bench_pfdcp.newton_iterations("ngspice 12 -> rusage totiter\nTotal iterations = 4631\n") == 4631
    with pytest.raises(ValueError, match="Newton"):
        bench_pfdcp.newton_iterations("Total iterations = \n")


# BB DECISIONS

def bang_bang(skews, decisions):
    record = bench_pfdcp.BangBang(None, None)
    record.record([{"skew": skew, "bb": decision} for skew, decision in zip(skews, decisions)])
    return record


def test_decided_from_the_bracket_and_from_a_cycle_within_the_tolerance():
    record = bang_bang([-6 * PS, -4 * PS], [False, True])
    assert record.decided(-7 * PS) is False
    assert record.decided(-3 * PS) is True
    assert record.decided(-5.7 * PS) is False
    assert record.decided(-4.3 * PS) is True
    assert record.decided(-5 * PS) is None


def test_estimate_of_the_bb_flip():
    assert bang_bang([-6 * PS, -4 * PS], [False, True]).estimate() == pytest.approx(-5 * PS)
    # Past one side by 4 ps near the tie, and by the side's distance from the tie further out.
    assert bang_bang([-2 * PS], [True]).estimate() == pytest.approx(-6 * PS)
    assert bang_bang([-10 * PS], [True]).estimate() == pytest.approx(-20 * PS)
    assert bang_bang([6 * PS], [True]).estimate() == pytest.approx(0.0)
    assert bang_bang([-8 * PS], [False]).estimate() == pytest.approx(0.0)
    assert bang_bang([3 * PS], [False]).estimate() == pytest.approx(7 * PS)
    assert bang_bang([], []).estimate() == 0.0


def test_expected_lock_between_and_beyond_the_codes_found():
    locks = {32: -12 * PS, 28: -7 * PS, 0: 29 * PS}
    assert bench_pfdcp.expected_lock(locks, 28) == pytest.approx(-7 * PS)
    assert bench_pfdcp.expected_lock(locks, 30) == pytest.approx(-9.5 * PS)
    assert bench_pfdcp.expected_lock(locks, 14) == pytest.approx(11 * PS)
    assert bench_pfdcp.expected_lock(locks, 40) == pytest.approx(bench_pfdcp.guess_lock(locks, 40))
    assert bench_pfdcp.expected_lock({32: -12 * PS}, 30) == pytest.approx(-12 * PS + 2 * bench_pfdcp.LSB_GUESS)


# TRIM SEARCH ON A MODEL SLICE

class ModelSlice:
    """Cycles of a slice whose lock skew falls 1.3 ps a code from -12 ps at code 32, whose pump moves 10.5 uA per
    unit of skew, whose BB flips at flip_skew, and whose A0 moves 0.9 ps against a picosecond of skew with SEL
    high and sits at 306 ps with SEL low. REF reaches PREF 660 ps after its offset, and PA2 falls at 180 ps."""

    def __init__(self, folder, flip_skew=-7.2 * PS, slope=10.5e-6, rising=False):
        self.session = types.SimpleNamespace(folder=folder)
        self.flip_skew, self.slope, self.rising = flip_skew, slope, rising
        self.code, self.runs, self.cycles_run = 32, 0, 0

    def lock(self, code):
        return -12 * PS + 1.3 * PS * (32 - code)

    def trim(self, code):
        self.code = code

    def transient(self, name, refs, selects, stop=None):
        self.runs += 1
        self.cycles_run += len(refs)
        return self.code, refs, selects

    def cycles(self, data, count):
        code, refs, selects = data
        rows = []
        for offset, selected in zip(refs, selects):
            pref, pa2 = 660 * PS + offset, 180 * PS
            skew = pa2 - pref
            rows.append({"skew": skew, "pa2": pa2, "pref": pref, "charge": self.slope * (skew - self.lock(code)),
                         "bb": (skew < self.flip_skew) if self.rising else (skew >= self.flip_skew),
                         "a0": 300 * PS - 0.9 * skew if selected else 306 * PS})
        return rows


def model_search(slice_):
    mapping = bench_pfdcp.Mapping(660 * PS, 180 * PS)
    return bench_pfdcp.Search(slice_, mapping, bench_pfdcp.BangBang(slice_, mapping))


def test_trim_search_finds_the_flip_code_and_the_offsets(tmp_path):
    # Code 28 locks at -6.8 ps, above the BB flip, and code 29 at -8.1 ps, below it.
    slice_ = ModelSlice(tmp_path)
    search = model_search(slice_)
    flip = bench_pfdcp.trim_search(search)
    assert flip == 29
    assert search.locks[29] == pytest.approx(-8.1 * PS, abs=0.01 * PS)
    assert search.locks[32] == pytest.approx(-12 * PS, abs=0.01 * PS)
    assert search.locks[0] == pytest.approx(29.6 * PS, abs=0.01 * PS)
    spo, untrimmed = bench_pfdcp.offsets_at(search, [flip, 32])
    assert spo == pytest.approx(300 * PS + 0.9 * 8.1 * PS - 306 * PS, abs=0.01 * PS)
    assert untrimmed == pytest.approx(300 * PS + 0.9 * 12 * PS - 306 * PS, abs=0.01 * PS)
    assert search.settling == pytest.approx(0.0, abs=1e-21)
    # The bisection alone ran seven lock points of two cycles, and the search here fewer than half the cycles.
    assert slice_.cycles_run <= 9


def test_trim_search_with_the_flip_above_code_32(tmp_path):
    # The BB flip at -20 ps puts the flip between code 38 (-19.8 ps) and code 39 (-21.1 ps).
    search = model_search(ModelSlice(tmp_path, flip_skew=-20 * PS))
    assert bench_pfdcp.trim_search(search) == 39


def test_trim_search_reaches_a_far_flip_in_few_runs(tmp_path):
    # At -40 ps the flip lies between code 53 (-39.3 ps) and code 54 (-40.6 ps).
    slice_ = ModelSlice(tmp_path, flip_skew=-40 * PS)
    assert bench_pfdcp.trim_search(model_search(slice_)) == 54
    assert slice_.runs <= 10


def test_trim_search_fails_on_a_pump_of_the_wrong_sign(tmp_path):
    with pytest.raises(ValueError, match="fC/ps"):
        bench_pfdcp.trim_search(model_search(ModelSlice(tmp_path, slope=-10.5e-6)))


def test_trim_search_fails_on_reversed_bb_decisions(tmp_path):
    with pytest.raises(ValueError, match="not monotonic"):
        bench_pfdcp.trim_search(model_search(ModelSlice(tmp_path, rising=True)))


def test_sign_of_a_code_not_run_follows_the_codes_run():
    search = model_search(None)
    search.bang_bang.record([{"skew": -6 * PS, "bb": True}, {"skew": -7 * PS, "bb": False}])
    search.locks = {0: 29 * PS, 27: -5.5 * PS, 28: -7.5 * PS, 32: -12 * PS}
    assert search.sign(10) is True
    assert search.sign(30) is False
    assert search.sign(45) is False
    assert search.sign(27) is True
    assert search.sign(28) is False


def test_edge_at_lock_moves_a_one_cycle_point_along_the_slopes():
    # The cycle fell at -7 ps and the lock skew is -7.5 ps: 0.5 ps less skew takes 0.625 ps more REF offset at a
    # gain of 0.8, and 0.45 ps more A0 at -0.9 ps a picosecond.
    search = model_search(None)
    search.mapping.gain = 0.8
    search.a0_slope = -0.9
    search.locks[29] = -7.5 * PS
    search.singles[29] = {"skew": -7 * PS, "offset": -487 * PS, "a0": 306.3 * PS}
    offset, a0 = bench_pfdcp.edge_at_lock(search, 29)
    assert offset == pytest.approx(-486.375 * PS)
    assert a0 == pytest.approx(306.75 * PS)
    del search.singles[29]["a0"]
    with pytest.raises(ValueError, match="A0 did not rise"):
        bench_pfdcp.edge_at_lock(search, 29)
