#!/usr/bin/env python3
"""The reference-stop bench: how near VC comes to a rail once the reference stops.

Two runs give the row. The transistor run starts the loop deck in lock at N = 16, with the highest code
that the table gives for N = 16 and the lowest lock voltage that the band search can give at this corner,
and with the watchdog in Icarus through d_cosim. After a few reference cycles the reference stops, and
the run goes on until the pump has frozen and LOR is set. It gives VC's closest approach to a rail and
its drift in hold. The clamp run, a DC sweep of the preset block, gives the clamp level on the side to
which VC drifts, where the drift ends. The row is the smaller of the two margins.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
REPO = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import tetvane  # noqa: E402
from tetvane import BenchError, emit  # noqa: E402

N = 16
TARGET = N * tetvane.REFERENCE_HZ
PERIOD = tetvane.PERIOD
LOCK_CYCLES = 3  # reference edges before the stop; the pump is released after the second
LOR_CYCLES = 9  # feedback cycles from the first missing edge until LOR is set
LOR_ALLOWANCE = 0.1  # the ring may run this much slower in hold; the run ends at LOR
RESTART = 3e-9
# Also the ring runs' step, so the lock voltage carries the same step error. At 7 ps the level
# shifter's keepers stopped ring runs at ff_cold, whose retries at half the step then moved the
# lock search's frequencies by about 0.5%.
TMAX = 4e-12
RETRY_TMAX = 3e-12
REFERENCE_HELD = 1  # 1: held high after its last edge, 0: held low
SEARCH_TOLERANCE = 5e-4
RING_GAIN = 4.6  # relative frequency change per volt of VC, for the first secant step
DRIFT_SETTLE_CYCLES = 2  # feedback cycles after the freeze left out of the drift fit
DRIFT_RESOLUTION = 3.0
BRIDGE_LAG = 50e-12  # a logic change to the mid-swing of its analog node
LOGIC_SOURCES = ("benches/refstop_logic.sv", "rtl/tetvane_watchdog.sv")
OUTPUT_CELLS = ("clkswitch", "outbuf", "phasegate")
NAMES = ["time", "v(refo)", "v(fb)", "v(dn)", "v(xdut.vc)", "v(xdut.vc1)", "v(hold)", "v(frozen)", "v(lor)",
         "v(settled)"]
EVENTS = ["dhold", "dfrozen", "dlor", "dsettled"]


# DECK AGAINST THE TOP LEVEL

def design_lines(text, start, stop):
    """The element lines between two marker lines (or the whole subcircuit body), comments left out."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if start(words):
            inside = True
            continue
        if inside and stop(words):
            break
        if inside and not words[0].startswith("*"):
            lines.append(" ".join(words))
    return lines


def check_copy(deck, top):
    """The deck's copy of the top level must be the top level's body without the output cells and the wire
    loads of nets that only they reach."""
    body = design_lines(top, lambda words: words[0].lower() == ".subckt" and words[1] == "tetvane",
                        lambda words: words[0].lower() == ".ends")
    body = [line for line in body if not line.startswith("+")]
    kept = [line for line in body if not (line[0] in "xX" and line.split()[-1] in OUTPUT_CELLS)]
    nets = {net for line in kept if line[0] in "xX" for net in line.split()[1:-1]}
    expected = [line for line in kept if not (line.startswith("Cw_") and line.split()[1] not in nets)]
    copy = design_lines(deck, lambda words: words[:3] == ["*", "BEGIN", "COPY"],
                        lambda words: words[:3] == ["*", "END", "COPY"])
    missing = sorted(set(expected) - set(copy))
    extra = sorted(set(copy) - set(expected))
    if missing or extra or not copy:
        raise BenchError(f"the deck's copy of circuits/tetvane.sp differs: missing {missing[:3]}, extra {extra[:3]}")


# LOCK POINT

def lowest_lock(env, preset_level, tmax):
    """The band and control voltage of the lowest lock voltage that the band search can give for N = 16.

    The fastest band that the search can choose locks lowest.
    """
    choices, measured, cpu = tetvane.preset_choices(env, preset_level, TARGET, tmax)
    fastest = max(choices)
    level, runs, seconds = tetvane.band_lock_level(env, fastest, preset_level, measured[fastest], TARGET, tmax,
                                                   SEARCH_TOLERANCE, RING_GAIN)
    return {"band": fastest, "vc": level, "choices": choices, "preset_hz": measured, "runs": len(measured) + runs,
            "cpu_s": cpu + seconds}


# TRANSISTOR RUN

def compile_logic(env):
    target = env["dir"] / "refstop_logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), *(str(REPO / source) for source in LOGIC_SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return target


def loop_run(env, run, logic, values, stop, reach=None):
    """One run of the deck, which must reach `reach` (by default its stop time) or end when LOR is set."""
    folder = env["dir"] / run
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(logic, folder / logic.name)
    stimulus = tetvane.params_stimulus(dict(values, tstop=f"{stop * 1e12:.0f}p"))
    return tetvane.simulate(env, run, "refstop.sp", stimulus, stop if reach is None else reach, NAMES[1:])


def first_feedback(env, logic, values):
    """The first feedback edge after the restart, from a run with the reference off."""
    stop = round(RESTART + 1.5e-9, 12)
    data = loop_run(env, "probe", logic, dict(values, tfirst="1", tend="2"), stop)
    edges = measure.crossings(data["time"], data["v(fb)"], env["vdd"] / 2, "rise")
    edges = edges[edges > RESTART]
    if len(edges) != 1:
        raise BenchError(f"probe: {len(edges)} feedback edges within 1.5 ns of the restart, one expected")
    return edges[0], data["cpu_s"]


def event_check(env, run, start, data):
    """Every logic output must hold a known level from start to the end of the run, and the bridges must
    pass each of its changes to the analog side."""
    events = measure.read_events(env["dir"] / run / "ngspice.log", EVENTS)
    threshold = env["vdd"] / 2
    for name in EVENTS:
        in_effect = [event for event in events[name] if event[0] <= start][-1:]
        unknown = [time for time, state in in_effect + [event for event in events[name] if event[0] > start]
                   if state not in "01"]
        if unknown:
            raise BenchError(f"{run}: logic output {name} unknown at {unknown[0] * 1e9:.3f} ns")
        changes = np.array([time for (time, state), (_, before) in zip(events[name][1:], events[name])
                            if state != before and time > start])
        node = "v(hold)" if name == "dhold" else f"v({name[1:]})"
        analog = np.sort(np.concatenate([measure.crossings(data["time"], data[node], threshold, edge)
                                         for edge in ("rise", "fall")]))
        analog = analog[analog > start]
        if len(analog) != len(changes) or np.any(np.abs(analog - changes) > BRIDGE_LAG):
            raise BenchError(f"{run}: {name} changes {len(changes)} times in the logic and {len(analog)} times "
                             f"at {node}, or more than {BRIDGE_LAG * 1e12:.0f} ps later")
    return events


# FIGURES

def transistor_figures(env, data, tfirst, receiver):
    threshold = env["vdd"] / 2
    ref = measure.crossings(data["time"], data["v(refo)"], threshold, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], threshold, "rise")
    if len(ref) != LOCK_CYCLES:
        raise BenchError(f"{len(ref)} reference edges at the detector, {LOCK_CYCLES} expected")
    t_ref, error = measure.pair_edges(ref, fb, PERIOD)
    if len(t_ref) != LOCK_CYCLES:
        raise BenchError(f"{len(t_ref)} of {LOCK_CYCLES} reference edges have a feedback edge")
    missing = ref[-1] + PERIOD
    expected = tfirst + LOCK_CYCLES * PERIOD + receiver
    if abs(missing - expected) > 5e-12:
        raise BenchError(f"the reference edges are {(missing - expected) * 1e12:.1f} ps off their source")

    # freeze and LOR
    hold = measure.crossings(data["time"], data["v(hold)"], threshold, "rise")
    released = measure.crossings(data["time"], data["v(hold)"], threshold, "fall")
    lor = measure.crossings(data["time"], data["v(lor)"], threshold, "rise")
    frozen = hold[hold > ref[0]]
    if len(released) != 1 or released[0] > missing:
        raise BenchError(f"the pump was released {len(released)} times before the missing edge, once expected")
    if len(frozen) != 1 or len(lor) != 1:
        raise BenchError(f"{len(frozen)} freezes and {len(lor)} LOR edges after the stop, one each expected")
    if data["v(hold)"][-1] < threshold or data["v(lor)"][-1] < threshold:
        raise BenchError("the pump or LOR was released again before the end of the run")

    after = data["time"] >= ref[-1]
    vc = data["v(xdut.vc)"][after]
    margin, rail = measure.rail_margin(np.min(vc), np.max(vc), env["vdd"])
    return {"ref": ref, "fb": fb, "error": error, "missing": missing, "frozen": frozen[0], "lor": lor[0],
            "released": released[0], "margin": margin, "rail": rail, "vc_min": float(np.min(vc)),
            "vc_max": float(np.max(vc))}


def drift(env, data, figures):
    """Drift of the charge-weighted filter voltage in hold, over whole feedback cycles after the freeze.

    C1 and C2 share their charge through R after the freeze, which moves VC for tens of ns, but their
    charge changes only with the current into the filter.
    """
    filter_values = tetvane.filter_values(env["cells"], env["rscale"], env["cscale"])
    c1, c2 = filter_values["c1_f"], filter_values["c2_f"]
    held = (c1 * data["v(xdut.vc1)"] + c2 * data["v(xdut.vc)"]) / (c1 + c2)
    edges = figures["fb"][figures["fb"] > figures["frozen"]][DRIFT_SETTLE_CYCLES:]
    return measure.drift_slope(data["time"], held, edges)


def main():
    try:
        env = tetvane.corner()
        check_copy((BENCHES / "refstop.sp").read_text(), (REPO / "circuits/tetvane.sp").read_text())
        logic = compile_logic(env)

        # CLAMP RUN
        preset, (clamp_low, clamp_high), _ = tetvane.preset_block(env)
        emit("preset_level_v", preset["level_v"])
        emit("clamp_low_v", clamp_low)
        emit("clamp_high_v", clamp_high)

        # LOCK POINT
        lock = lowest_lock(env, preset["level_v"], TMAX)
        code = max(tetvane.code_table()["code"][tetvane.N_VALUES.index(N)])
        print(f"bands the search can choose for {TARGET / 1e9:.1f} GHz: {lock['choices']}", flush=True)
        emit("lock_band", lock["band"], "{:d}")
        emit("pump_code", code, "{:d}")
        emit("lock_vc_v", lock["vc"])
        emit("ring_runs", lock["runs"], "{:d}")
        emit("ring_cpu_min", lock["cpu_s"] / 60)

        # TRANSISTOR RUN
        values = dict(tetvane.control_params(lock["band"], code, N), vlock=f"{lock['vc']:.6f}",
                      trestart=f"{RESTART * 1e12:.0f}p", tmax=f"{TMAX * 1e12:.0f}p", refheld=REFERENCE_HELD)
        receiver, _ = tetvane.receiver_delay(env)
        retries, run_cpu = 0, 0.0
        for step in (TMAX, RETRY_TMAX):
            values["tmax"] = f"{step * 1e12:.0f}p"
            first, seconds = first_feedback(env, logic, values)
            run_cpu += seconds
            tfirst = first - receiver
            quarter = 0.25 if REFERENCE_HELD else 0.75
            tend = tfirst + (LOCK_CYCLES - 1 + quarter) * PERIOD
            lor_due = first + (LOCK_CYCLES + LOR_CYCLES) * PERIOD
            values.update(tfirst=f"{tfirst * 1e12:.2f}p", tend=f"{tend * 1e12:.2f}p")
            try:
                data = loop_run(env, "stop", logic, values,
                                round(lor_due + LOR_ALLOWANCE * LOR_CYCLES * PERIOD, 12), reach=lor_due - PERIOD)
                break
            except BenchError:
                # At ff_cold the 7 ps run stopped on the first reference edge, where the detector, the
                # bridges and the feedback edge all switch within a few ps; 5 ps passes there.
                log = (env["dir"] / "stop" / "ngspice.log").read_text(errors="replace")
                if "simulation(s) aborted" not in log or step == RETRY_TMAX:
                    raise
                retries += 1
        run_cpu += data["cpu_s"]
        event_check(env, "stop", 1.5e-9, data)
        figures = transistor_figures(env, data, tfirst, receiver)
        slope, error = drift(env, data, figures)

        print("transistor run: whole loop on transistors (output cells left out), watchdog in Icarus", flush=True)
        emit("lock_error_first_ps", figures["error"][0] * 1e12)
        emit("lock_error_last_ps", figures["error"][-1] * 1e12)
        emit("release_ns", (figures["released"] - first) * 1e9)
        emit("freeze_ns", (figures["frozen"] - figures["missing"]) * 1e9)
        emit("lor_ns", (figures["lor"] - figures["missing"]) * 1e9)
        emit("run_vc_min_v", figures["vc_min"])
        emit("run_vc_max_v", figures["vc_max"])
        emit("run_min_margin_mv", figures["margin"] * 1e3)
        emit("drift_mv_per_us", slope * 1e-3)
        emit("drift_error_mv_per_us", error * 1e-3)
        emit("step_retries", retries, "{:d}")
        emit("run_cpu_min", run_cpu / 60)

        # HAND-OVER
        print("clamp run: preset block at DC, 10 nA into VC", flush=True)
        clamp, side = measure.clamp_margin(slope, error, clamp_low, clamp_high, env["vdd"], DRIFT_RESOLUTION)
        print(f"VC drifts toward {side}", flush=True)
        emit("clamp_margin_mv", clamp * 1e3)
        emit("rail_margin_mv", min(figures["margin"], clamp) * 1e3)
        emit("cpu_min", tetvane.total_cpu() / 60)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
