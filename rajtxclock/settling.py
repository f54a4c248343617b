import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from rajtxclock import measure, spicedata
from rajtxclock.bench_pfdcp import cpu_seconds
from rajtxclock.model import fit
from rajtxclock.model.plant import A1, A2, C0, C2, Plant, load_params, mode_phases, tuning_terms
from rajtxclock.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))

# TIMING
T_REF = 1 / 75e6
T_CK = T_REF / 8
TD1 = 16e-9            # first REF rise
STEP = 100e-12
BEFORE = 6             # injected edges ahead of the step
CAP = 240              # reference cycles from the step, at most
CHUNK = 16             # cycles between checks of the record
TAIL = 64              # edges that give the final band: four of the background trim's decisions
STEADY = 0.5e-12       # the final band's ends may differ this much from those of the TAIL edges SHIFT earlier
SHIFT = TAIL // 2
SETTLED = 1e-12        # the step's residual beyond the final band
STEPS = 5              # time steps a CK cycle at least; the edges get theirs from the truncation error
HAND_OVER = 14e-9      # the logic's outputs reach the analog side from here on, ahead of the first window

# LOGIC IN TRACKING
TRACKING = 8           # the sequencer's state
MODE = 200
ORDER_GOOD = 6         # ORDER in the 200 degree mode
REVERSALS = 2          # the lock condition's count, as when LOCK rose
SAVED = "v(pref) v(pa2) v(q) v(sref) v(vctrl) v(trimcode) v(alock) v(afault)"


class NotSettled(ValueError):
    pass


# RING AND DIVIDER FROM THE FIT

def ring_terms(params, band, vctrl):
    """The fitted ln f at the band as a cubic in x = VCTRL - VCTRL_mid, and its x terms' sum at vctrl."""
    ring = params["ring"]
    low, high = ring["vctrl_range"]
    center = ring["vctrl_center"]
    x = np.linspace(low, high, 9) - center
    log_f = [float(np.dot(ring["log_f"], tuning_terms(band, value))) for value in x]
    cubic, residual, *_ = np.polyfit(x, log_f, 3, full=True)
    if residual.size and residual[0] > 1e-12:
        raise ValueError("the fitted tuning is not a cubic in VCTRL at a fixed band")
    held = min(max(vctrl, low), high) - center
    poly3, poly2, poly1, _ = (float(c) for c in cubic)
    lock = poly1 * held + poly2 * held ** 2 + poly3 * held ** 3
    return {"poly1": poly1, "poly2": poly2, "poly3": poly3, "polylock": lock, "vmid": center, "vlow": low,
            "vhigh": high}


def window_edges(period=T_CK):
    """SEL's opening before A2's natural fall and its closing after it, from the mode's node phases."""
    phases = mode_phases(MODE)
    fall = phases[A2] + 180.0
    opening = (fall - phases[C2]) % 360.0
    closing = (phases[C0] - fall) % 360.0
    clock = (phases[A1] + 180.0 - fall) % 360.0
    if not abs(clock - 120.0) < 1e-6:
        raise ValueError(f"A1 falls {clock:.1f} degrees after A2, the deck's divider counts from 120")
    return opening / 360.0 * period, closing / 360.0 * period


def injection_share(params, band, vctrl, trim):
    """beta of the fitted ring alone at the band and VCTRL: what the model bench prints as beta_ring."""
    from rajtxclock.bench_model import injection_share as share

    beta, _ = share(params, band, vctrl, trim)
    if not 0.0 < beta < 1.0:
        raise ValueError(f"the fitted ring's injection share is {beta:.3f}")
    return beta


def header_load(netlist):
    """A subcircuit of the CCRO's own devices on VG, the regulator's gate drive, with their rail nodes on VLOC."""
    body = fit.subckt_body(netlist, "ccro")
    nodes = {"VDD": "vdd", "VG": "vg", "VSS": "0", "VLOC": "vloc", "VRL": "vloc"}
    lines = []
    for line in body[1:]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "VG" not in (w.upper() for w in words[1:5]):
            continue
        terminals = [word.upper() for word in words[1:5]]
        if any(node not in nodes for node in terminals):
            raise ValueError(f"{words[0]} on VG reaches {terminals}, which the load cannot hold")
        lines.append(" ".join([f"x{words[0][1:].lower()}", *(nodes[node] for node in terminals), *words[5:]]))
    if not lines:
        raise ValueError("the CCRO has no device on VG")
    return "\n".join([".subckt settling_header vdd vg vloc", *lines, ".ends"])


# LOGIC

def logic_wrapper(band, trim):
    """The RTL's top in TRACKING with the codes given, LOCK high, and one input and one output vector.

    Every flop is reset at time 0, and the held state is forced over the reset and released 2 ps later, so
    the logic goes on from there on its own inputs. The resets stay released from then on.
    """
    held = {
        "sequencer.state": f"4'd{TRACKING}", "sequencer.band_code": f"4'd{band}", "sequencer.trim_code": f"6'd{trim}",
        "sequencer.osc_en": "1'b1", "sequencer.pll_en": "1'b1", "sequencer.inj_en": "1'b1",
        "sequencer.preset": "1'b0", "sequencer.lock": "1'b1", "sequencer.reversals": f"2'd{REVERSALS}",
        "BAND": f"4'd{band}", "TRIM": f"6'd{trim}", "OSC_EN": "1'b1", "PLL_EN": "1'b1", "INJ_EN": "1'b1",
        "PRESET": "1'b0", "LOCK": "1'b1",
        "monitor_sync.first": f"5'b{ORDER_GOOD:03b}00", "monitor_sync.q": f"5'b{ORDER_GOOD:03b}00",
    }
    forces = "\n".join(f"    force dut.{name} = {value};" for name, value in held.items())
    releases = "\n".join(f"    release dut.{name};" for name in held)
    return f"""`timescale 1ps/1ps
// The logic of rajtxclock in TRACKING, for the settling run.
module settling_logic (
    input  logic [0:4]  in,     // REF, DIV, BB, VLOW, VHIGH
    output logic [0:15] out     // TRIM[0:5], BAND[0:3], OSC_EN, PLL_EN, INJ_EN, PRESET, LOCK, FAULT
);
  logic [3:0] band;
  logic [5:0] trim;
  logic osc_en, pat, pll_en, inj_en, preset, lock, fault, rst_n;

  rajtxclock_logic dut (
      .REF(in[0]), .RST_N(rst_n), .REG_ADDR(4'd0), .REG_WDATA(8'd0), .REG_WE(1'b0), .REG_RDATA(),
      .LOCK(lock), .FAULT(fault), .BAND(band), .TRIM(trim), .OSC_EN(osc_en), .PAT(pat), .PLL_EN(pll_en),
      .INJ_EN(inj_en), .PRESET(preset), .DIV(in[1]), .BB(in[2]), .ORDER(3'd{ORDER_GOOD}), .VLOW(in[3]),
      .VHIGH(in[4]));

  assign out = {{trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], band[0], band[1], band[2], band[3],
                osc_en, pll_en, inj_en, preset, lock, fault}};

  initial begin
    rst_n = 1'b0;
{forces}
    #1;
    force dut.ref_rst_n = 1'b1;
    force dut.div_rst_n = 1'b1;
    rst_n = 1'b1;
    #1;
{releases}
  end
endmodule
"""


def build_logic(folder, band, trim):
    wrapper = folder / "settling_logic.sv"
    wrapper.write_text(logic_wrapper(band, trim))
    result = subprocess.run(["iverilog", "-g2012", "-o", "logic.vvp", str(wrapper), *map(str, RTL)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on the settling run's logic:\n{result.stdout}")
    return folder / "logic.vvp"


# DECK

def deck(folder, netlist):
    header, cells = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    text = ["* rajtxclock settling run", f'.include "{header}"', f'.include "{cells}"', header_load(netlist)]
    body = (ROOT / "benches/settling.sp").read_text().split("\n", 1)[1]
    path = folder / "settling_run.sp"
    path.write_text("\n".join(text) + "\n" + body)
    return path


def edge_time(k):
    """Reference rise k, counted from 0 at TD1; rises from BEFORE on carry the step."""
    return TD1 + k * T_REF + (STEP if k >= BEFORE else 0.0)


# MEASUREMENT

def edge_errors(table, vdd):
    """PA2's fall less PREF's at every PREF fall, with the trim code each edge saw."""
    t = table["time"]
    ref = measure.crossings(t, table["v(pref)"], vdd / 2, "fall")
    ref = ref[ref > TD1]
    fb = measure.crossings(t, table["v(pa2)"], vdd / 2, "fall")
    if ref.size == 0 or fb.size == 0:
        raise ValueError("the record holds no PREF or no PA2 fall")
    # A PREF fall too near the record's end may lack its PA2 fall, so it waits for the next check.
    ref = ref[ref < t[-1] - T_CK]
    errors = measure.phase_errors(ref, fb, T_CK / 2)
    codes = np.rint(np.interp(ref, t, table["v(trimcode)"])).astype(int)
    return ref, errors, codes


def settling(errors, before=BEFORE, step=STEP, limit=SETTLED, tail=TAIL, steady=STEADY, shift=SHIFT):
    """The step response from the phase error at every injected edge, the step falling after edge `before`.

    The response is each edge's error less that of the last edge ahead of the step. The background trim keeps
    moving the locked error, so the loop ends in a band, not at a point: the final band is the span of the last
    `tail` edges. settle_cycles counts the edges from the step's first through the last one more than `limit`
    outside the final band. The run has settled once the final band's ends lie within `steady` of those of the
    `tail` edges `shift` edges earlier, so the step has left no drift in it.
    """
    if isinstance(before, bool) or int(before) != before or before < 1:
        raise ValueError(f"before must be a positive whole count, got {before}")
    for name, count in (("tail", tail), ("shift", shift)):
        if isinstance(count, bool) or int(count) != count or count < 1:
            raise ValueError(f"{name} must be a positive whole count, got {count}")
    errors = measure._vector(errors, "errors", before + 1)
    step = measure._positive(step, "step")
    limit = measure._positive(limit, "limit")
    steady = measure._positive(steady, "steady")
    locked = errors[before - 1]
    response = errors[before:] - locked
    if not -1.5 * step < response[0] < -0.5 * step:
        raise ValueError(f"the first edge after a +{step * 1e12:.0f} ps step reads {response[0] * 1e12:+.1f} ps")
    last = response[-tail:]
    low, high = float(last.min()), float(last.max())
    outside = np.flatnonzero((response < low - limit) | (response > high + limit))
    cycles = int(outside[-1]) + 1 if outside.size else 0
    earlier = response[-tail - shift:-shift] if response.size >= tail + shift else None
    settled = (earlier is not None and abs(earlier.min() - low) <= steady and abs(earlier.max() - high) <= steady)
    return {
        "cycles": cycles,
        "settled": bool(settled),
        "overshoot": float(max(response.max(), 0.0)),
        "first": float(response[0]),
        "final": float(last.mean()),
        "swing": high - low,
        "locked": float(locked),
        "response": response,
    }


# RUN

def settling_run(folder, params, band, trim, vctrl, cap=CAP):
    """The settling run after the loop bench's cold start and search; prints its figures and returns them.

    folder is the bench's run folder (the fit's benches in folder/model), params the fitted parameters (dict or
    path), band and trim the cold start's codes and vctrl the VCTRL of 600 MHz on transistors. Raises
    SimulationError when a simulation fails and NotSettled, after printing, when the final band has not
    settled within cap cycles.
    """
    started, own = time.monotonic(), time.process_time()
    params = load_params(params)
    folder = Path(folder).resolve()
    work = folder / "settling"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=12\n")
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    beta = injection_share(params, band, vctrl, trim)
    lock_skew = Plant(params).lock_point(trim)
    opening, closing = window_edges()
    injection = params["injection"]
    tau = Plant(params).delay.tau(T_CK)
    values = {
        **ring_terms(params, band, vctrl), "trim": trim, "vctrl0": f"{vctrl:.6f}",
        "beta": f"{beta:.5f}", "lockskew": f"{lock_skew * 1e12:.4f}",
        "dref": f"{injection['rs_delay'] * tau * 1e12:.3f}", "winopen": f"{opening * 1e12:.3f}",
        "winclose": f"{closing * 1e12:.3f}", "windelay": f"{params['divider']['window_delay'] * 1e12:.3f}",
        "divdelay": f"{params['divider']['delay'] * 1e12:.3f}", "td1": f"{TD1:.6e}", "step": f"{STEP * 1e12:.3f}",
        "thand": f"{HAND_OVER:.3e}",
    }
    tstep = TD1 + (BEFORE - 0.75) * T_REF
    tstop = edge_time(BEFORE + cap - 1) + T_REF / 2
    tmax = T_CK / STEPS
    values["tstep"] = f"{tstep:.6e}"
    build_logic(work, band, trim)

    with Session(deck(work, netlist), work) as session:
        cpu = cpu_seconds(session.process.pid)
        session.alter(**{name: f"{value:.9g}" if isinstance(value, float) else value for name, value in values.items()})
        first = edge_time(BEFORE + TAIL + SHIFT) + T_REF / 2
        checks = [stop for stop in np.arange(first, tstop, CHUNK * T_REF)] + [tstop]
        for index, stop in enumerate(checks):
            command = f"stop when time > {stop:.6e}\n" if stop < tstop else ""
            if index == 0:
                command += f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}"
            else:
                command = "delete all\n" + command + "resume"
            session.command(command)
            session.command("let trimcode = (v(at0) + 2*v(at1) + 4*v(at2) + 8*v(at3) + 16*v(at4) + 32*v(at5))"
                            f"/{vdd}\nset wr_singlescale\nset wr_vecnames\nwrdata settling.txt {SAVED}")
            table = spicedata.read_table(work / "settling.txt")
            if table["time"][-1] < stop - tmax:
                raise SimulationError(f"the settling run stopped at {table['time'][-1] * 1e9:.2f} ns, "
                                      f"before {stop * 1e9:.2f} ns")
            times, errors, codes = edge_errors(table, vdd)
            if errors.size >= BEFORE + TAIL + SHIFT and settling(errors)["settled"]:
                break
        cpu = cpu_seconds(session.process.pid) - cpu

    np.savetxt(work / "settle_error.txt", np.column_stack([times, errors, codes]),
               header="ref_edge_s phase_error_s trim_code")
    result = settling(errors)
    final_codes = codes[-TAIL:]
    figures = {
        "settle_cycles": result["cycles"],
        "settle_overshoot_ps": result["overshoot"] * 1e12,
        "settle_final_ps": result["final"] * 1e12,
        "settle_swing_ps": result["swing"] * 1e12,
        "settle_first_ps": result["first"] * 1e12,
        "settle_locked_ps": result["locked"] * 1e12,
        "settle_edges": result["response"].size,
        "settle_settled": int(result["settled"]),
        "settle_trim_min": int(final_codes.min()),
        "settle_trim_max": int(final_codes.max()),
        "settle_trim_moves": int(np.count_nonzero(np.diff(codes))),
        "settle_lock_held": int(np.all(table["v(alock)"][table["time"] > HAND_OVER] > vdd / 2)),
        "settle_beta": beta,
        "settle_cpu_s": cpu + time.process_time() - own,
        "settle_wall_s": time.monotonic() - started,
    }
    print(f"settling run: behavioural CCRO and divider fitted at this corner (beta {beta:.3f}), PFD, pump, filter, "
          f"bias, monitor and BB sampler on transistors, the logic in Icarus by d_cosim; REF +{STEP * 1e12:.0f} ps "
          f"after injected edge {BEFORE}, at most {cap} cycles, reltol 1e-4 and at least {STEPS} steps a CK cycle")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if not figures["settle_settled"]:
        message = (f"settling run: the band of the last {TAIL} edges still moves against that of the {TAIL} "
                   f"edges {SHIFT} earlier after {result['response'].size} cycles")
        print(message, file=sys.stderr)
        raise NotSettled(message)
    return figures


if __name__ == "__main__":
    # By hand: python3 -m rajtxclock.settling FOLDER BAND TRIM VCTRL, with FOLDER/params.json and FOLDER/model
    # from a loop bench's run and the sign-off variables of its corner set.
    try:
        where = Path(sys.argv[1])
        settling_run(where, where / "params.json", int(sys.argv[2]), int(sys.argv[3]), float(sys.argv[4]))
    except (SimulationError, ValueError, KeyError, IndexError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        sys.exit(1)
