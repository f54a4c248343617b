import json
import os
from pathlib import Path

import cocotb

from rajtxclock.cosim import (BAND, COUNT, CTRL, ENABLE, FAULT_BITS, FAULTS, ID, LOCK_TIME_LIMIT, MANUAL_BAND,
                              MANUAL_TRIM, ORDER, RESTART, STATES, STATUS, TRIM, TRIM_FREEZE, Harness, make_plant)
from rajtxclock.model.fit import WINDOW_HIGH
from rajtxclock.model.interface import T_REF

PARAMS = os.environ["RAJTXCLOCK_PARAMS"]
OUTCOMES = Path(os.environ["RAJTXCLOCK_OUTCOMES"])

START_LIMIT = 1500                  # cycles from reset release to LOCK or FAULT, 20 us
HOLD_CYCLES = 300                   # cycles that LOCK must then hold


class Checks:
    """Collects a case's failed checks and leaves its outcome for the bench."""

    def __init__(self, name):
        self.name = name
        self.failed = []
        self.notes = {}

    def expect(self, condition, text):
        if not condition:
            self.failed.append(text)
            cocotb.log.error(f"{self.name}: {text}")

    def finish(self):
        with OUTCOMES.open("a") as outcomes:
            outcomes.write(json.dumps({"case": self.name, "failed": self.failed, **self.notes}) + "\n")
        assert not self.failed, "; ".join(self.failed)


async def started(dut, **options):
    harness = Harness(dut, make_plant(PARAMS, **options))
    harness.start()
    await harness.reset()
    return harness


async def settle(harness, limit=START_LIMIT):
    await harness.until(lambda: harness.lock or harness.fault, limit)


async def locked(dut, name, **options):
    """A case's checks and a harness whose cold start has ended in LOCK, or that check failed."""
    checks = Checks(name)
    harness = await started(dut, **options)
    await settle(harness)
    checks.expect(harness.lock, "no LOCK after the cold start")
    return checks, harness


async def faults(harness):
    value = await harness.read(FAULTS)
    return {name for name, bit in FAULT_BITS.items() if value >> bit & 1}


async def state(harness):
    return STATES[(await harness.read(STATUS)) >> 4]


async def holds_lock(harness, cycles):
    """Whether LOCK stays high for the given reference cycles."""
    return not await harness.until(lambda: not harness.lock, cycles)


def fast_end_frequency(band=0):
    plant = make_plant(PARAMS)
    return 1.0 / plant.period(band, WINDOW_HIGH)


# NORMAL OPERATION
@cocotb.test()
async def case_cold_start(dut):
    checks = Checks("cold_start")
    harness = await started(dut)
    await settle(harness)
    lock_time = harness.lock_time()
    checks.notes["lock_time_us"] = None if lock_time is None else lock_time * 1e6
    checks.expect(lock_time is not None, "no LOCK")
    checks.expect(lock_time is None or lock_time <= LOCK_TIME_LIMIT, f"lock time {lock_time} s")
    checks.expect(not harness.fault, "FAULT")
    checks.expect(await holds_lock(harness, HOLD_CYCLES), "LOCK dropped")
    checks.expect(not await faults(harness), "sticky fault flags")
    checks.finish()


# BAND SHORT OF 600 MHZ
async def band_short(dut, name, shortfall):
    checks = Checks(name)
    scale = 600e6 * (1 - shortfall) / fast_end_frequency()
    checks.notes["frequency_scale"] = scale
    harness = await started(dut, frequency_scale=scale)
    await settle(harness, 2 * START_LIMIT)
    flags = await faults(harness)
    checks.notes.update(faults=sorted(flags), bands=sorted(set(harness.record["band"])))
    checks.expect(harness.fault, "no FAULT")
    checks.expect(not any(harness.record["lock"]), "LOCK was raised")
    checks.expect("band_range" in flags, "band range flag not set")
    checks.finish()


@cocotb.test()
async def case_band_short_1pct(dut):
    await band_short(dut, "band_short_1pct", 0.01)


@cocotb.test()
async def case_band_short_3pct(dut):
    await band_short(dut, "band_short_3pct", 0.03)


# CALIBRATION THAT CAN'T SUCCEED
# The pump's offset is moved by the smaller shift that puts the lock point of every trim code on one side of the
# reference, with 20 ps to spare.
@cocotb.test()
async def case_trim_out_of_reach(dut):
    checks = Checks("trim_out_of_reach")
    plant = make_plant(PARAMS)
    # Codes where one pump side no longer acts have no balance, and their lock points run off to either side.
    points = [plant.lock_point(code) for code in range(64) if min(plant.pump_side(code, 1)[:2]) > 0]
    offset = min(-max(points) - 20e-12, -min(points) + 20e-12, key=abs)
    checks.notes["extra_offset_ps"] = offset * 1e12
    harness = await started(dut, extra_offset_s=offset)
    await settle(harness, 2 * START_LIMIT)
    checks.expect(harness.fault, "no FAULT")
    checks.expect(not any(harness.record["lock"]), "LOCK was raised")
    checks.expect("trim_end" in await faults(harness), "end-code flag not set")
    checks.expect(int(dut.TRIM.value) in (0, 63), f"TRIM ends at {int(dut.TRIM.value)}")
    checks.finish()


# WRONG COUPLING MODE
@cocotb.test()
async def case_wrong_first_start(dut):
    checks = Checks("wrong_first_start")
    harness = await started(dut, start_modes=[80, 200])
    await settle(harness)
    checks.expect(harness.lock and not harness.fault, "no LOCK after the retry")
    order = await harness.read(ORDER)
    checks.expect(order >> 4 == 1, f"retries read {order >> 4}")
    checks.expect(order & 2, f"last order code {order & 7:03b} is not the 200 degree mode")
    checks.expect("wrong_mode" in await faults(harness), "wrong mode flag not set")
    checks.finish()


@cocotb.test()
async def case_three_wrong_starts(dut):
    checks = Checks("three_wrong_starts")
    harness = await started(dut, start_modes=[80, 320, 80])
    await settle(harness)
    checks.expect(harness.fault, "no FAULT")
    checks.expect(not any(harness.record["lock"]), "LOCK was raised")
    checks.expect(sum(1 for a, b in zip(harness.record["band"], harness.record["band"][1:]) if a != b) == 0,
                  "a band search ran")
    checks.expect((await harness.read(ORDER)) >> 4 == 3, "retries do not read 3")
    checks.expect(await state(harness) == "failed", "sequencer not in its failed state")
    checks.finish()


# PLL-MODE BOUNDARY
# VLOW is held high from the first count of 64 in PLL mode on, so the count alone would move on to MDLL mode.
# VLOW marks the window's slow end, so the band must step one code slower.
@cocotb.test()
async def case_pll_count_64_vlow(dut):
    checks = Checks("pll_count_64_vlow")
    harness = await started(dut)
    await harness.until(lambda: int(dut.PLL_EN.value), START_LIMIT)
    dut.REG_ADDR.value = COUNT
    await harness.cycles(8)
    seen = await harness.until(lambda: harness.peek() == 64 and int(dut.PLL_EN.value), START_LIMIT)
    checks.expect(seen, "no count of 64 in PLL mode")
    band = int(dut.BAND.value)
    harness.force["VLOW"] = 1
    stepped = await harness.until(lambda: int(dut.BAND.value) != band, 200)
    count = harness.peek()
    del harness.force["VLOW"]
    checks.notes.update(band_before=band, band_after=int(dut.BAND.value), count=count)
    checks.expect(stepped, "BAND did not step")
    checks.expect(int(dut.BAND.value) == band + 1, f"BAND stepped from {band} to {int(dut.BAND.value)}")
    checks.expect(count == 64, f"the step came at a count of {count}")
    checks.expect(not int(dut.INJ_EN.value), "MDLL mode entered")
    checks.finish()


# LOSS OF LOCK
async def loss_of_lock(dut, name, disturb, limit):
    checks, harness = await locked(dut, name)
    disturb(harness.plant, checks.notes)
    dropped = await harness.until(lambda: not harness.lock, limit)
    checks.notes["vctrl_end"] = harness.record["vctrl"][-1]
    checks.expect(dropped, "LOCK held")
    checks.expect("loss_of_lock" in await faults(harness), "loss-of-lock flag not set")
    checks.finish()


@cocotb.test()
async def case_reference_jump(dut):
    def jump(plant, notes):
        notes["jump_ns"] = T_REF / 2 * 1e9
        plant.shift_reference(T_REF / 2)
    await loss_of_lock(dut, "reference_jump", jump, 400)


# The ring slows over 400 cycles until even the window's fast end leaves it 5 % short of 600 MHz, so VCTRL runs to
# that end. The regulator holds the ring against a supply step, which no longer serves.
# LOCK may fall on the held BB before VCTRL gets there, so the run goes on after the drop until VHIGH is seen.
@cocotb.test()
async def case_vctrl_window_end(dut):
    checks, harness = await locked(dut, "vctrl_window_end")
    plant = harness.plant
    band = int(dut.BAND.value)
    target = 0.95 * plant.period(band, WINDOW_HIGH) / plant.period(band, harness.record["vctrl"][-1])
    checks.notes["frequency_scale"] = target
    start = plant.frequency_scale
    for k in range(1, 401):
        plant.frequency_scale = start * (1 + k / 400 * (target - 1))
        await harness.cycles(1)
        if not harness.lock:
            break
    dropped = not harness.lock or await harness.until(lambda: not harness.lock, 400)
    checks.notes["vctrl_drop"] = harness.record["vctrl"][-1]
    seen = await harness.until(lambda: plant.records[-1].vhigh, 800)
    checks.notes["vctrl_end"] = harness.record["vctrl"][-1]
    checks.notes["vhigh_seen"] = int(seen)
    checks.expect(dropped, "LOCK held")
    checks.expect(checks.notes["vhigh_seen"], "VCTRL did not reach VHIGH's level")
    checks.expect("loss_of_lock" in await faults(harness), "loss-of-lock flag not set")
    checks.finish()


# The ring is read in the 80 degree mode from the lock on, so LOCK must fall and stay low.
@cocotb.test()
async def case_wrong_order_in_lock(dut):
    checks, harness = await locked(dut, "wrong_order_in_lock")
    harness.force["ORDER"] = 0b001
    dropped = await harness.until(lambda: not harness.lock, 10)
    checks.expect(dropped, "LOCK held 10 cycles after the wrong order")
    checks.expect(not await harness.until(lambda: harness.lock, 300), "LOCK rose again with the wrong order")
    checks.expect("loss_of_lock" in await faults(harness), "loss-of-lock flag not set")
    checks.finish()


# With the trim frozen, a BB held high must drop LOCK after 256 cycles and not before. BB is driven low first,
# because the plant's own BB may already have been high for some cycles and the count runs from its last change.
@cocotb.test()
async def case_bb_held(dut):
    checks, harness = await locked(dut, "bb_held")
    await harness.write(CTRL, ENABLE | TRIM_FREEZE)
    harness.force["BB"] = 0
    await harness.cycles(4)
    harness.force["BB"] = 1
    start = len(harness.record["lock"])
    dropped = await harness.until(lambda: not harness.lock, 300)
    held = len(harness.record["lock"]) - start
    checks.notes["cycles_to_drop"] = held
    checks.expect(dropped, "LOCK held 300 cycles with BB high")
    checks.expect(250 <= held <= 262, f"LOCK fell {held} cycles after BB was held")
    checks.expect("loss_of_lock" in await faults(harness), "loss-of-lock flag not set")
    checks.finish()


# REGISTERS
@cocotb.test()
async def case_registers(dut):
    checks = Checks("registers")
    harness = await started(dut, start_modes=[80])
    checks.expect(await harness.read(ID) == 0x01, "ID")
    checks.expect(await harness.read(CTRL) == ENABLE, "CTRL after reset")
    await settle(harness)
    checks.expect(harness.lock, "no LOCK")

    # sticky flags, write 1 to clear
    checks.expect(await faults(harness) == {"wrong_mode"}, "FAULTS after one wrong start")
    await harness.write(FAULTS, 1 << FAULT_BITS["wrong_mode"])
    checks.expect("wrong_mode" not in await faults(harness), "wrong mode flag not cleared")

    # trim freeze
    await harness.write(CTRL, ENABLE | TRIM_FREEZE)
    checks.expect(await harness.read(CTRL) == ENABLE | TRIM_FREEZE, "CTRL readback")
    trim = int(dut.TRIM.value)
    await harness.cycles(10 * 16)
    checks.expect(all(code == trim for code in harness.record["trim"][-150:]), "TRIM moved while frozen")

    # manual band and trim
    await harness.write(BAND, 5)
    await harness.write(TRIM, 20)
    await harness.write(CTRL, ENABLE | MANUAL_BAND | MANUAL_TRIM)
    await harness.cycles(2)
    checks.expect(int(dut.BAND.value) == 5 and int(dut.TRIM.value) == 20, "manual codes not on the pins")
    checks.expect(await harness.read(BAND) == 5 and await harness.read(TRIM) == 20, "manual codes readback")

    # disable and restart
    await harness.write(CTRL, 0)
    await harness.cycles(2)
    checks.expect(await state(harness) == "idle" and not int(dut.OSC_EN.value), "enable low does not stop")
    await harness.write(CTRL, ENABLE | RESTART)
    checks.expect(await harness.read(CTRL) == ENABLE, "restart bit does not clear itself")
    await settle(harness)
    checks.expect(harness.lock and not harness.fault, "no LOCK after restart")
    checks.finish()


# SUPPLY AND TEMPERATURE DRIFT
# Each move takes 5000 reference cycles (67 us), still far quicker than a die warms. The pump lags a ramp by its
# rate over G and the background trim takes that lag up, so a much quicker move runs the trim to an end code.
DRIFT_CYCLES = 5000
DRIFT_HOLD = 200
COLD_HIGH = (1.89, -40.0)
HOT_LOW = (1.71, 125.0)


async def drift(dut, name, start, end):
    checks = Checks(name)
    harness = await started(dut, vdd=start[0], temp=start[1])
    await settle(harness)
    checks.expect(harness.lock, f"no LOCK at {start[0]} V and {start[1]:.0f} C")
    if harness.lock:
        held = True
        locked_at = harness.record["vctrl"][-1]
        for k in range(1, DRIFT_CYCLES + 1):
            share = k / DRIFT_CYCLES
            harness.plant.set_environment(start[0] + share * (end[0] - start[0]),
                                          start[1] + share * (end[1] - start[1]))
            await harness.cycles(1)
            held = held and harness.lock
        held = held and await holds_lock(harness, DRIFT_HOLD)
        moved = harness.record["vctrl"][-DRIFT_CYCLES - DRIFT_HOLD:]
        checks.notes["vctrl_locked"] = locked_at
        checks.notes["vctrl_range"] = [min(moved), max(moved)]
        checks.notes["vctrl_end"] = moved[-1]
        checks.expect(held, "LOCK dropped during the drift")
    checks.notes.update(faults=sorted(await faults(harness)), bands=sorted(set(harness.record["band"])))
    checks.expect(not checks.notes["faults"], "sticky fault flags")
    checks.finish()


@cocotb.test()
async def case_drift(dut):
    await drift(dut, "drift", COLD_HIGH, HOT_LOW)


@cocotb.test()
async def case_drift_from_hot(dut):
    await drift(dut, "drift_from_hot", HOT_LOW, COLD_HIGH)
