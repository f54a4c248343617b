import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from rajtxclock.model.interface import T_REF, Controls

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "rajtxclock_logic"

# REF PERIOD IN SIMULATOR STEPS
# The simulator counts whole picoseconds, so REF runs at 13.334 ns in it. The plant keeps its own exact
# 75 MHz time, and the logic sees only the order of edges within each period.
PERIOD_PS = 13334
HALF_PS = PERIOD_PS // 2
MONITOR_PS = 200            # ORDER, VLOW and VHIGH take their new levels this long after REF rises

# REGISTERS
CTRL, STATUS, BAND, TRIM, FAULTS, ORDER, COUNT, ID = range(8)
ENABLE, RESTART, MANUAL_BAND, MANUAL_TRIM, TRIM_FREEZE = (1 << bit for bit in range(5))
FAULT_BITS = {"wrong_mode": 0, "band_range": 1, "pll_timeout": 2, "trim_end": 3, "loss_of_lock": 4}

# SEQUENCER STATES
STATES = ("idle", "preset", "ring_start", "band_search", "pll_mode", "pll_restart", "mdll_mode", "trim_search",
          "tracking", "failed")

RECORD_FIELDS = ("time", "band", "trim", "vctrl", "lock", "fault", "phase_error")
LOCK_TIME_LIMIT = 15e-6


def fault_names(value):
    return [name for name, bit in FAULT_BITS.items() if value >> bit & 1]


# MEASUREMENTS
def check_record(record):
    """Raises ValueError unless every field is there, of one length, and numeric."""
    missing = [name for name in RECORD_FIELDS if name not in record]
    if missing:
        raise ValueError(f"record lacks {', '.join(missing)}")
    lengths = {len(record[name]) for name in RECORD_FIELDS}
    if len(lengths) != 1:
        raise ValueError(f"record fields differ in length: {sorted(lengths)}")
    if not lengths.pop():
        raise ValueError("record is empty")
    for name in RECORD_FIELDS:
        for value in record[name]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise ValueError(f"{name} holds {value!r}")
    times = record["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("record times do not rise")
    return record


def lock_time(record, release):
    """Time from reset release to the first reference edge that sees LOCK high, or None if it never rises."""
    check_record(record)
    if not isinstance(release, (int, float)) or math.isnan(release):
        raise ValueError(f"release time {release!r}")
    if release > record["time"][-1]:
        raise ValueError("reset is released after the record ends")
    for time, lock in zip(record["time"], record["lock"]):
        if time >= release and lock not in (0, 1):
            raise ValueError(f"LOCK is {lock!r} at {time} s")
        if time >= release and lock == 1:
            return time - release
    return None


def write_record(path, record, **extra):
    Path(path).write_text(json.dumps({"record": record, **extra}))


def read_record(path):
    """The record and the figures a cosimulation left in its file, checked."""
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("record"), dict):
        raise ValueError(f"{path}: no record")
    check_record(data["record"])
    return data


# HARNESS
class Harness:
    """Drives REF, steps the plant once a reference period and applies its outputs to the logic."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.record = {name: [] for name in RECORD_FIELDS}
        self.outputs = None
        self.release = None
        self.force = {}             # input name to a level held against the plant's
        self.cycle = 0
        dut.REF.value = 0
        dut.RST_N.value = 0
        dut.REG_ADDR.value = 0
        dut.REG_WDATA.value = 0
        dut.REG_WE.value = 0
        for name in ("DIV", "BB", "ORDER", "VLOW", "VHIGH"):
            getattr(dut, name).value = 0

    def start(self):
        return cocotb.start_soon(self._drive())

    def controls(self):
        dut = self.dut
        return Controls(band=int(dut.BAND.value), trim=int(dut.TRIM.value), osc_en=int(dut.OSC_EN.value),
                        pat=int(dut.PAT.value), pll_en=int(dut.PLL_EN.value), inj_en=int(dut.INJ_EN.value),
                        preset=int(dut.PRESET.value))

    def _input(self, name, level):
        getattr(self.dut, name).value = self.force.get(name, level)

    async def _drive(self):
        dut = self.dut
        await Timer(1, unit="ps")
        while True:
            controls = self.controls()
            lock, fault = int(dut.LOCK.value), int(dut.FAULT.value)
            dut.REF.value = 1
            now = get_sim_time("ps") * 1e-12
            outputs = self.outputs = self.plant.step(controls)
            self.cycle += 1
            for name, value in zip(RECORD_FIELDS, (now, controls.band, controls.trim, outputs.vctrl, lock, fault,
                                                   outputs.phase_error)):
                self.record[name].append(value)

            events = [(self._place(time), "DIV", level) for time, level in outputs.div_edges]
            events.append((self._place(outputs.bb_time), "BB", outputs.bb))
            events += [(MONITOR_PS, "ORDER", outputs.order), (MONITOR_PS, "VLOW", outputs.vlow),
                       (MONITOR_PS, "VHIGH", outputs.vhigh), (HALF_PS, "REF", 0), (PERIOD_PS, None, None)]
            elapsed = 0
            for time, name, level in sorted(events, key=lambda event: event[0]):
                if time > elapsed:
                    await Timer(time - elapsed, unit="ps")
                    elapsed = time
                if name is not None:
                    self._input(name, level)

    @staticmethod
    def _place(seconds):
        """An edge time within the period in whole picoseconds, kept off both REF edges."""
        time = min(max(round(seconds * 1e12), 1), PERIOD_PS - 1)
        return time + 1 if time == HALF_PS else time

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.REF)

    async def until(self, predicate, limit):
        """Reference cycles until predicate() holds, at most limit; returns whether it held."""
        for _ in range(limit):
            await RisingEdge(self.dut.REF)
            if predicate():
                return True
        return False

    async def reset(self, cycles=4):
        await FallingEdge(self.dut.REF)
        self.dut.RST_N.value = 0
        for _ in range(cycles - 1):
            await FallingEdge(self.dut.REF)
        await Timer(1000, unit="ps")
        self.dut.RST_N.value = 1
        self.release = get_sim_time("ps") * 1e-12

    async def write(self, address, data):
        await FallingEdge(self.dut.REF)
        self.dut.REG_ADDR.value = address
        self.dut.REG_WDATA.value = data
        self.dut.REG_WE.value = 1
        await FallingEdge(self.dut.REF)
        self.dut.REG_WE.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.REF)
        self.dut.REG_ADDR.value = address
        await Timer(1000, unit="ps")
        return int(self.dut.REG_RDATA.value)

    def peek(self, address):
        """Readback without waiting, for an address already set."""
        return int(self.dut.REG_RDATA.value)

    @property
    def lock(self):
        return int(self.dut.LOCK.value)

    @property
    def fault(self):
        return int(self.dut.FAULT.value)

    def lock_time(self):
        return lock_time(self.record, self.release)


# PLANT
def make_plant(params_path, **options):
    from rajtxclock.model.plant import Plant
    return Plant(params_path, **options)


# COLD START
COLD_START_CYCLES = 1500            # 20 us, past the specification's lock time
COLD_START_HOLD = 200               # cycles kept after LOCK to show that it holds


@cocotb.test()
async def cold_start_test(dut):
    options = json.loads(os.environ["RAJTXCLOCK_PLANT_OPTIONS"])
    harness = Harness(dut, make_plant(os.environ["RAJTXCLOCK_PARAMS"], **options))
    harness.start()
    await harness.reset()
    await harness.until(lambda: harness.lock or harness.fault, COLD_START_CYCLES)
    if harness.lock:
        await harness.cycles(COLD_START_HOLD)
    faults = await harness.read(FAULTS)
    write_record(os.environ["RAJTXCLOCK_RECORD"], harness.record, release=harness.release,
                 lock_time=harness.lock_time(), faults=fault_names(faults), lock=harness.lock, fault=harness.fault)


def simulate(test_module, workdir, environment, testcase=None, test_dir=None):
    """Builds the logic for Icarus in workdir and runs cocotb tests on it; returns (tests, failed)."""
    from cocotb_tools.runner import get_results, get_runner

    workdir = Path(workdir).resolve()
    build = workdir / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                 log_file=workdir / "build.log")
    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    for folder in filter(None, (test_dir, ROOT)):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    results = runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build, test_dir=workdir,
                          testcase=testcase, results_xml=str(workdir / "results.xml"), seed=1,
                          extra_env=environment,
                          log_file=workdir / "sim.log")
    return get_results(results)


def cold_start(params_path, workdir, **plant_options):
    """Cold start of the logic with a plant built from params_path, from reset release.

    Returns the record (time, band, trim, vctrl, lock, fault, phase_error at each reference edge), the release
    time, lock_time in seconds (None if LOCK never rose), the sticky fault names and the final LOCK and FAULT.
    Raises RuntimeError when the simulation does not run to its end.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    record_path = workdir / "cold_start.json"
    record_path.unlink(missing_ok=True)
    environment = {"RAJTXCLOCK_PARAMS": str(Path(params_path).resolve()),
                   "RAJTXCLOCK_PLANT_OPTIONS": json.dumps(plant_options),
                   "RAJTXCLOCK_RECORD": str(record_path)}
    tests, failed = simulate("rajtxclock.cosim", workdir, environment, testcase="cold_start_test")
    if tests != 1 or failed or not record_path.exists():
        raise RuntimeError(f"cold start did not run: {tests} tests, {failed} failed, see {workdir / 'sim.log'}")
    data = read_record(record_path)
    record = data.pop("record")
    return {**record, **data}

