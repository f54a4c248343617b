"""Edge-by-edge plant of the CCRO MDLL, one reference period a step."""

import copy
import heapq
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .interface import Controls, Outputs, T_REF

# NODES
# Index 3 * ring + stage, rings A, B, C.
NODE_NAMES = [f"{ring}{stage}" for ring in "ABC" for stage in range(3)]
A0, A1, A2, B0, B1, B2, C0, C1, C2 = range(9)
MUXES = (A0, B0, C0)


def main_source(node):
    ring, stage = divmod(node, 3)
    return 3 * ring + (stage - 1) % 3


def coupling_source(node):
    ring, stage = divmod(node, 3)
    if ring > 0:
        return node - 3
    return C0 + (stage - 1) % 3


MAIN_SINKS = [[n for n in range(9) if main_source(n) == m] for m in range(9)]
COUPLING_SINKS = [[n for n in range(9) if coupling_source(n) == m] for m in range(9)]

# Node phases in degrees for the three coupling modes: a coupling hop adds the mode angle.
MODE_ANGLES = (200, 80, 320)


def mode_phases(angle):
    phases = [0.0] * 9
    for stage in range(3):
        base = stage * 240.0
        for ring in range(3):
            phases[3 * ring + stage] = (base + ring * angle) % 360.0
    return phases


def order_code(phases):
    """ORDER[0..2] are B1, C1 and B0 high at A0's rising edge (phase 0)."""
    code = 0
    for bit, node in enumerate((B1, C1, B0)):
        rise = phases[node]
        high = rise > 180.0 and rise != 360.0
        code |= int(high) << bit
    return code


ORDER_BY_MODE = {angle: order_code(mode_phases(angle)) for angle in MODE_ANGLES}


def load_params(source):
    if isinstance(source, dict):
        return copy.deepcopy(source)
    return json.loads(Path(source).read_text())


# NODE DELAY
class NodeDelay:
    """Delay of a node edge from its main input edge, against the coupling input's lag s.

    The shape is dimensionless, D(s) = tau * h(s / tau): a ramp offset + slope x that bends smoothly into `late`
    (coupling still fighting), held above `floor`, the shortest delay the bench measured. tau follows from the
    free-running period, because in the 200 degree mode every node sees s = T/9 and D = T/6.
    """

    def __init__(self, shape):
        self.offset = shape["offset"]
        self.slope_ = shape["slope"]
        self.late = shape["late"]
        self.knee = shape["knee"]
        self.floor = shape["floor"]
        self.x_lock = brentq(lambda x: self.h(x) - 1.5 * x, 1e-3, 10.0)

    def h(self, x):
        ramp = self.offset + self.slope_ * x
        z = (self.late - ramp) / self.knee
        soft = z + math.log1p(math.exp(-z)) if z > 0 else math.log1p(math.exp(z))
        return max(self.late - self.knee * soft, self.floor)

    def slope(self, x, dx=1e-4):
        return (self.h(x + dx) - self.h(x - dx)) / (2 * dx)

    def tau(self, period):
        return period / (9.0 * self.x_lock)


# TUNING
def tuning_terms(band, x):
    """Terms of ln f in the band code and VCTRL less the window's middle."""
    return [1.0, band, x, x * x, band * x, band * band, x ** 3, band * x * x, band * band * x]


def tuning_slopes(band, x):
    """Derivatives of the tuning terms in x."""
    return [0.0, 0.0, 1.0, 2 * x, band, 0.0, 3 * x * x, 2 * band * x, band * band]


def ring_frequency(ring, band, vctrl):
    """Free-running 200 degree mode frequency through the regulator, at the supply and temperature of the fit.

    Outside the fitted range ln f goes on along its slope at the range's end, so the loop keeps its gain there.
    """
    low, high = ring["vctrl_range"]
    end = min(max(vctrl, low), high)
    x = end - ring["vctrl_center"]
    log_f = float(np.dot(ring["log_f"], tuning_terms(band, x)))
    log_f += float(np.dot(ring["log_f"], tuning_slopes(band, x))) * (vctrl - end)
    return math.exp(log_f)


def drift_ratio(drift, value):
    """Frequency at a held VCTRL over the fit's, interpolated between the supplies or temperatures measured."""
    return float(np.interp(value, drift["at"], drift["ratio"]))


# FILTER
class Filter:
    """C1 behind R and C2 on VCTRL; w is VCTRL and w1 the C1 node, both against VSS."""

    def __init__(self, params, vdd):
        self.c1 = params["c1"]
        self.c2 = params["c2"]
        self.r = params["r"]
        self.w = params["vpre"]
        self.w1 = self.w
        self.current = 0.0
        self.time = 0.0
        self.bypass = False
        self.ceiling = vdd

    def clamp(self, vdd):
        """The pump output can't leave the supply, so VCTRL stops at either rail."""
        self.ceiling = vdd
        self.w = min(max(self.w, 0.0), vdd)
        self.w1 = min(max(self.w1, 0.0), vdd)

    def advance(self, time):
        dt = time - self.time
        if dt <= 0.0:
            return
        self.time = time
        c1, c2, i = self.c1, self.c2, self.current
        if self.bypass:
            self.w += i * dt / (c1 + c2)
            self.w1 = self.w
            self.w = self.w1 = min(max(self.w, 0.0), self.ceiling)
            return

        # Charge on both capacitors, and the difference across R relaxing with R*C1*C2/(C1+C2).
        charge = c1 * self.w1 + c2 * self.w + i * dt
        series = self.r * c1 * c2 / (c1 + c2)
        final = i * self.r * c1 / (c1 + c2)
        difference = final + (self.w - self.w1 - final) * math.exp(-dt / series)
        self.w = (charge + c1 * difference) / (c1 + c2)
        self.w1 = self.w - difference
        self.w = min(max(self.w, 0.0), self.ceiling)

    def set_bypass(self, bypass):
        if bypass and not self.bypass:
            self.w = self.w1 = (self.c1 * self.w1 + self.c2 * self.w) / (self.c1 + self.c2)
        self.bypass = bypass

    def hold(self, w):
        self.w = self.w1 = w


# PLANT
class Plant:
    def __init__(self, params, *, frequency_scale=1.0, extra_offset_s=0.0, start_modes=None, vdd=None, temp=None):
        self.params = load_params(params)
        p = self.params
        self.ring = p["ring"]
        self.delay = NodeDelay(self.ring["shape"])
        self.frequency_scale = frequency_scale
        self.extra_offset = extra_offset_s
        self.start_modes = list(start_modes or [])
        self.vdd = p["vdd"] if vdd is None else vdd
        self.temp = p["temp"] if temp is None else temp
        self.records = []
        self._state = _State(self)
        self._snapshot = None
        self._assumed = None

    # PROTOCOL
    def step(self, controls: Controls) -> Outputs:
        state = self._state
        if self._snapshot is not None and controls != self._assumed:
            # The controls changed on the last REF fall, so that half period runs again with them.
            # The logic has already seen its outputs, which assumed no change.
            state = self._state = self._snapshot
            state.plant = self
            state.apply(controls)
            state.run_until(state.ref_rise + T_REF)
            state.ref_rise += T_REF
        state.begin_step()
        state.apply(controls)
        state.run_until(state.ref_rise + T_REF / 2)
        # The state is copied without its plant, whose records grow every step, or each copy would take longer.
        state.plant = None
        self._snapshot = copy.deepcopy(state)
        state.plant = self
        self._assumed = copy.copy(controls)
        state.run_until(state.ref_rise + T_REF)
        outputs = state.end_step()
        state.ref_rise += T_REF
        self.records.append(outputs)
        return outputs

    def shift_reference(self, seconds):
        """Moves every REF edge still to come."""
        state = self._state
        state.events = [(t + seconds, n, kind, data) if kind == "ref" else (t, n, kind, data)
                        for t, n, kind, data in state.events]
        heapq.heapify(state.events)
        self._drop_snapshot()

    def set_environment(self, vdd, temp):
        state = self._state
        state.filter.advance(state.now)
        if self.params["filter"]["reference"] == "vdd":
            # Capacitors on VDD carry VCTRL with the supply.
            state.filter.w += vdd - self.vdd
            state.filter.w1 += vdd - self.vdd
        state.filter.clamp(vdd)
        self.vdd = vdd
        self.temp = temp
        self._drop_snapshot()

    def _drop_snapshot(self):
        self._snapshot = None
        self._assumed = None

    # RING AND LOOP FIGURES
    def vctrl(self):
        return self._state.filter.w

    def period(self, band, vctrl):
        ring = self.ring
        f = ring_frequency(ring, band, vctrl)
        f *= drift_ratio(ring["supply"], self.vdd) * drift_ratio(ring["temperature"], self.temp)
        return 1.0 / (f * self.frequency_scale)

    def pump_side(self, trim, inj_en):
        """UP and DN currents and the charge of the overlap at a trim code, interpolated between fitted codes."""
        pump = self.params["pump"]
        if not inj_en:
            pll = pump["pll"]
            return pll["up"], pll["dn"], pll["overlap_charge"]
        codes = pump["codes"]
        up = float(np.interp(trim, codes, pump["up"]))
        dn = float(np.interp(trim, codes, pump["dn"]))
        overlap = float(np.interp(trim, codes, pump["overlap_charge"]))
        if self.extra_offset:
            lock = balance(up, dn, overlap, pump["sign"]) + self.extra_offset
            overlap = -pump["sign"] * lock * (up if lock >= 0 else dn)
        return up, dn, overlap

    def lock_point(self, trim, inj_en=1):
        """Tap skew (feedback less reference) of zero net pump charge."""
        return balance(*self.pump_side(trim, inj_en), self.params["pump"]["sign"])


def balance(up, dn, overlap, sign):
    """Skew s of zero charge, overlap + sign * I * s = 0, with I the UP side for s > 0 (REF first)."""
    if sign * overlap <= 0:
        return -sign * overlap / up
    return -sign * overlap / dn


# STATE
class _State:
    def __init__(self, plant):
        self.plant = plant
        p = plant.params
        self.filter = Filter(p["filter"], plant.vdd)
        self.now = 0.0
        self.events = []
        self.sequence = 0
        self.controls = Controls()
        self.level = [0] * 9
        self.last_edge = [-1.0] * 9
        self.pending = [None] * 9
        self.extra_delay = [0.0] * 9    # added to a node's next edge only
        self.mux_level = 0
        self.mux_time = -1.0
        self.running = False
        self.starts = 0
        self.ref_rise = 0.0
        self.ref_level = 0
        self.rs_level = 1
        self.rs_time = -1.0

        # divider
        self.count = 0
        self.sync1 = 0
        self.sync2 = 0
        self.pll_retimed = 0
        self.en = 0
        self.ens = 0
        self.win = 0
        self.sel = 0
        self.div = 1

        # detectors
        self.up = 0
        self.dn = 0
        self.window_open = None
        self.ref_in_window = None
        self.fb_in_window = None
        self.bb = 0
        self.bb_time = 0.0
        self.order = 0
        self.vlow = 0
        self.vhigh = 0

        # step outputs
        self.div_edges = []
        self.phase_error = 0.0
        self.hold_pattern(0)
        self.schedule(0.0, "ref", 1)

    # EVENTS
    def schedule(self, time, kind, data=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, kind, data))
        return self.sequence

    def run_until(self, end):
        while self.events and self.events[0][0] < end:
            time, token, kind, data = heapq.heappop(self.events)
            self.now = max(self.now, time)
            if kind == "node":
                node, expected = data
                if self.pending[node] == expected:
                    self.pending[node] = None
                    self.flip(node)
            elif kind == "ref":
                self.ref_edge(data)
            elif kind == "rs":
                self.rs_edge(data)
            elif kind == "reset":
                self.pfd_reset()
            elif kind == "window":
                self.window_change()
        self.now = end
        self.filter.advance(end)

    def begin_step(self):
        self.div_edges = []

    def end_step(self):
        plant = self.plant
        start = self.ref_rise
        vctrl = self.filter.w
        self.update_vmon(vctrl)
        period = plant.period(self.controls.band, vctrl)
        outputs = Outputs(
            div_edges=[(time - start, level) for time, level in self.div_edges],
            bb=self.bb,
            bb_time=max(self.bb_time - start, 0.0),
            order=self.order,
            vlow=self.vlow,
            vhigh=self.vhigh,
            vctrl=vctrl,
            phase_error=self.phase_error,
            period=period,
        )
        return outputs

    # CONTROLS
    def apply(self, controls):
        self.controls = copy.copy(controls)
        self.filter.advance(self.now)
        if controls.preset:
            self.filter.hold(self.plant.params["filter"]["vpre"])
        self.filter.set_bypass(bool(controls.inj_en))
        if not controls.pll_en:
            self.up = self.dn = 0
            self.set_pump()
        if not controls.osc_en:
            self.hold_pattern(controls.pat)
        elif not self.running:
            self.release()
        self.set_pump()

    def hold_pattern(self, pattern):
        """OSC_EN low: muxes hold A0 = C0 = not B0 and the divider is reset."""
        self.running = False
        for node in range(9):
            self.pending[node] = None
        self.events = [event for event in self.events if event[2] != "node"]
        heapq.heapify(self.events)
        head = (pattern, 1 - pattern, pattern)
        for ring in range(3):
            for stage in range(3):
                self.level[3 * ring + stage] = head[ring] ^ (stage & 1)
        for node in range(9):
            self.last_edge[node] = self.now - 1e-6
        self.mux_level = self.level[A2]
        self.mux_time = self.now - 1e-6
        self.count = self.sync1 = self.sync2 = self.pll_retimed = 0
        self.en = self.ens = 0
        self.update_window()

    def release(self):
        plant = self.plant
        self.running = True
        modes = plant.start_modes
        mode = modes[self.starts] if self.starts < len(modes) else None
        self.starts += 1
        if mode is not None:
            self.place_mode(mode)
        for node in range(9):
            self.evaluate(node)

    def place_mode(self, angle):
        """Start with the ring already in a coupling mode, edges placed at its phases."""
        plant = self.plant
        period = plant.period(self.controls.band, plant.vctrl())
        now = self.now
        for node, phase in enumerate(mode_phases(angle)):
            # Most recent edge at or before now; rising at the node's phase.
            t_rise = phase / 360.0 * period
            cycles = math.floor((now - t_rise) / (period / 2))
            self.last_edge[node] = t_rise + cycles * period / 2
            self.level[node] = 1 if cycles % 2 == 0 else 0
        self.mux_level = self.level[A2]
        self.mux_time = self.last_edge[A2]

    # RING
    def tau(self):
        plant = self.plant
        self.filter.advance(self.now)
        return plant.delay.tau(plant.period(self.controls.band, self.filter.w))

    def main_input(self, node):
        if node == A0:
            return self.mux_level, self.mux_time
        source = main_source(node)
        return self.level[source], self.last_edge[source]

    def evaluate(self, node):
        if not self.running:
            return
        main_level, t_main = self.main_input(node)
        if main_level != self.level[node]:
            self.pending[node] = None
            return
        coupling = coupling_source(node)
        tau = self.tau()
        delay = self.plant.delay
        if self.level[coupling] == self.level[node]:
            skew = self.last_edge[coupling] - t_main
            time = t_main + tau * delay.h(skew / tau)
        else:
            time = t_main + tau * delay.late
        time += self.extra_delay[node]
        # A later evaluation replaces the token, which cancels this edge.
        self.sequence += 1
        token = self.sequence
        heapq.heappush(self.events, (max(time, self.now), token, "node", (node, token)))
        self.pending[node] = token

    def flip(self, node):
        now = self.now
        self.level[node] ^= 1
        self.last_edge[node] = now
        self.extra_delay[node] = 0.0
        level = self.level[node]

        if node == A0 and level == 1:
            self.sample_order()
        if node == A1 and level == 0:
            self.divider_clock()
        if node == A2:
            self.a2_edge(level)
        if node in (C2, C0):
            self.update_window()

        for sink in MAIN_SINKS[node]:
            if sink == A0:
                continue
            self.evaluate(sink)
        for sink in COUPLING_SINKS[node]:
            self.evaluate(sink)

    def set_mux(self, level, time):
        if level != self.mux_level:
            self.mux_level = level
            self.mux_time = time
            self.evaluate(A0)

    def update_mux(self):
        if self.sel:
            self.set_mux(self.rs_level, max(self.rs_time + self.plant.params["injection"]["offset"], self.now))
        else:
            self.set_mux(self.level[A2], self.now)

    # REFERENCE
    def ref_edge(self, level):
        self.ref_level = level
        tau = self.tau()
        self.schedule(self.now + tau * self.plant.params["injection"]["rs_delay"], "rs", 1 - level)
        if level == 1:
            self.pll_retimed = self.controls.pll_en
        self.schedule(self.now + T_REF / 2, "ref", 1 - level)

    def rs_edge(self, level):
        self.rs_level = level
        self.rs_time = self.now
        if level == 0:
            self.ref_tap_fall()
        if self.sel:
            self.update_mux()

    def a2_edge(self, level):
        if not self.sel:
            self.set_mux(level, self.now)
        if level == 0:
            self.fb_tap_fall()

    # DIVIDER
    def divider_clock(self):
        now = self.now
        old = self.count
        load = self.sync1 and not self.sync2
        self.count = 0 if load else (old + 1) % 8
        self.sync2 = self.sync1
        self.sync1 = self.pll_retimed
        decode = old == 5 and not load
        self.en = int(decode)
        self.ens = int(decode and self.controls.inj_en)
        div = 0 if self.count in (4, 5, 6, 7) else 1
        if div != self.div:
            self.div = div
            self.div_edges.append((now + self.plant.params["divider"]["delay"], div))
        self.update_window()

    def update_window(self):
        x = self.level[C2]
        y = self.level[C0]
        gate = int(bool(x or not y))
        win = int(self.en and gate)
        sel = int(self.ens and gate)
        if win != self.win:
            self.win = win
            self.schedule(self.now + self.plant.params["divider"]["window_delay"], "window", None)
        if sel != self.sel:
            self.sel = sel
            self.update_mux()

    def window_change(self):
        if self.win and self.window_open is None:
            self.window_open = self.now
            self.ref_in_window = None
            self.fb_in_window = None
            if self.rs_level == 0:
                self.ref_tap_fall(opening=True)
            if self.level[A2] == 0:
                self.fb_tap_fall()
        elif not self.win and self.window_open is not None:
            self.window_close()

    # DETECTORS
    def pll_gate(self):
        """The PFD's REF gate is held open while INJ_EN is low, so PLL mode compares REF with the divided clock."""
        return self.controls.pll_en and not self.controls.inj_en

    def ref_tap_fall(self, opening=False):
        if self.pll_gate() and not opening and not self.up:
            self.up = 1
            self.pfd_update()
        if self.window_open is None or self.ref_in_window is not None:
            return
        self.ref_in_window = self.now
        if self.controls.pll_en and not self.pll_gate() and not self.up:
            self.up = 1
            self.pfd_update()
        self.decide_bb()

    def fb_tap_fall(self):
        if self.window_open is None or self.fb_in_window is not None:
            return
        self.fb_in_window = self.now
        if self.controls.pll_en and not self.dn:
            self.dn = 1
            self.pfd_update()
        self.decide_bb()

    def decide_bb(self):
        ref, fb = self.ref_in_window, self.fb_in_window
        if ref is None or fb is None:
            return
        offset = self.plant.params["bb"]["offset"]
        self.bb = int(ref + offset < fb)
        self.bb_time = max(ref, fb) + self.plant.params["bb"]["delay"]
        self.phase_error = fb - ref

    def window_close(self):
        ref, fb = self.ref_in_window, self.fb_in_window
        if (ref is None) != (fb is None):
            self.bb = int(ref is not None)
            self.bb_time = self.now + self.plant.params["bb"]["delay"]
        self.window_open = None

    def pfd_update(self):
        if self.up and self.dn:
            self.schedule(self.now + self.plant.params["pfd"]["reset"], "reset", None)
        self.set_pump()

    def pfd_reset(self):
        self.up = self.dn = 0
        self.set_pump()

    def set_pump(self):
        plant = self.plant
        pump = plant.params["pump"]
        controls = self.controls
        self.filter.advance(self.now)
        if not controls.pll_en:
            self.filter.current = 0.0
            return
        up, dn, overlap = plant.pump_side(controls.trim, controls.inj_en)
        scale = pump.get("code_scale", [1.0, 1.0, 1.0, 1.0])[controls.pump_code]

        # The fitted sign says which way UP moves VCTRL. The charge of the overlap carries the pump's offset and
        # the trim.
        current = pump["sign"] * (up * self.up - dn * self.dn)
        if self.up and self.dn:
            current = overlap / plant.params["pfd"]["reset"]
        self.filter.current = current * scale

    def sample_order(self):
        code = 0
        for bit, node in enumerate((B1, C1, B0)):
            code |= self.level[node] << bit
        self.order = code

    def update_vmon(self, vctrl):
        # The monitor reads C1, behind R, so the pump's pulses don't reach it.
        vctrl = self.filter.w1
        vmon = self.plant.params["vmon"]
        low, high = vmon["low"], vmon["high"]
        if self.vlow:
            self.vlow = int(vctrl < low + vmon["low_hysteresis"])
        else:
            self.vlow = int(vctrl < low)
        if self.vhigh:
            self.vhigh = int(vctrl > high - vmon["high_hysteresis"])
        else:
            self.vhigh = int(vctrl > high)
