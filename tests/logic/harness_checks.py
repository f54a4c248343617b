import os

import cocotb

from rajtxclock.cosim import COUNT, PERIOD_PS, STATES, Harness
from rajtxclock.model.interface import T_REF, Outputs

RATIO = float(os.environ["HARNESS_DIV_RATIO"])


class TinyPlant:
    """DIV at RATIO times the reference once OSC_EN is high, every other output still."""

    def __init__(self, ratio):
        self.half = T_REF / ratio / 2
        self.next_edge = 0.25 * T_REF     # kept off the REF edges
        self.level = 0

    def step(self, controls):
        edges = []
        if controls.osc_en:
            while self.next_edge < T_REF:
                self.level = 1 - self.level
                edges.append((self.next_edge, self.level))
                self.next_edge += self.half
            self.next_edge -= T_REF
        return Outputs(div_edges=edges, order=0b110)

    def shift_reference(self, seconds):
        pass

    def set_environment(self, vdd, temp):
        pass


@cocotb.test()
async def first_count(dut):
    harness = Harness(dut, TinyPlant(RATIO))
    harness.start()
    await harness.reset()
    dut.REG_ADDR.value = COUNT
    searching = await harness.until(lambda: STATES[int(dut.sequencer.state.value)] == "band_search", 100)
    assert searching, "band search never started"
    counted = await harness.until(lambda: harness.peek() != 0, 200)
    assert counted, "no count"
    times = harness.record["time"]
    steps = {round((later - earlier) * 1e12) for earlier, later in zip(times, times[1:])}
    assert steps == {PERIOD_PS}, f"reference edges {steps} ps apart"
    print(f"first_count = {harness.peek()}")
