#!/usr/bin/env python3
"""Clock-switch bench: runt-free mode changes and known outputs after reset.

The bias, regulator, ring, taps and tap loads, both clock switches, both output
buffers (10 fF plus wire load) and the eight phase gates (1 fF pins) are
transistors, connected as in the top level. The logic's regulator enable drives
the bias and regulator enables through a logic driver's resistance, so the ring
stops when it falls and restarts through its kick when it rises. VC is a fixed
source at the corner's lock voltage for 4.0 GHz at N = 16, found first by the
search on the spacing deck (benches/rings.py), and the runs start with the bias,
regulator, ring and taps in the last state of that search. The reference comes
through the receiver from a 50 ohm source with 20 ps edges. The whole logic
(rtl/tetvane_logic.sv) runs in Icarus through d_cosim, with DN low.

fb is a 250 MHz clock aligned with the reference, as in lock, and both it and
NEAR are gated by running, which follows the real prescaler output: it is
sampled 1 ns after each reference fall and is set after two div2 rises in the
2 ns before. The counter and detector are left out, because without the loop
their fb would not stay aligned with the reference, and the logic's
reference-domain samplers rely on that alignment.

The maximum time step is 4.9 ps, 51 steps a tap cycle, and 1% less for a run
that ngspice stops on a time step too small. The tap period that the shortest
phase is divided by is measured on t0 at the end of every step that shows the
taps.

The logic enters through benches/clockswitch_logic.sv, which shortens its pure
waits so that the runs fit the CPU budget: the preset wait from 64 reference
cycles to 1, the counter restart from 4 to 1, the lock detector's NEAR run
from 64 cycles to 2 and its count window from 32 cycles to 1, and the
watchdog's loss-of-reference count from 8 fb cycles to 3 (fb first runs one
period after the counter's release, and the watchdog counts the first two fb
cycles after a start from reset as missing). The switch control's own
timing (its acknowledge synchronisers and the 16-cycle wait before a forced
clear) is unchanged. The logic bench runs the full waits.

CI runs two sequences at each corner. The first enters bypass with the ring
off (off to reference), then run (reference to off, and off to tap once
locked), hold and run (tap to off and back through the counter restart),
bypass (tap to reference) and run (reference to tap), and asserts RST_N with
the taps running, which clears both tap sides as the ring stops. The second
writes run and then bypass while the ring starts (off to reference), writes
power-down and stops the reference high just after the reference sides'
selects fall, so that the watchdog's LOR releases them. Together they pass
through every change of an output's source that a mode change makes.

With --orders (or CLOCKSWITCH_ORDERS=1) the bench runs every mode change the
logic allows from every state it can reach (power-down, start, run and hold
in lock, bypass with the ring on and off), the reference stopping low as
well as high, and RST_N in bypass, hold and start, as `make
clockswitch-orders`. CI does not run these.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
REPO = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import rings  # noqa: E402
import tetvane  # noqa: E402
from tetvane import BenchError, corner, emit, total_cpu  # noqa: E402

REF_PERIOD = 4e-9
FIRST_EDGE = 2e-9                 # first reference rise, mid-swing at the source
# RST_N starts high and falls just after time zero, because d_cosim passes no
# event for a level held from the start and the fb-side flops stay unknown.
RESET_FALL = 0.2e-9
RESET_OFFSET = 1.1e-9             # RST_N moves this long after a reference rise
RECEIVER_DELAY = 15e-12           # fb rises with refo, not with the source
# The maximum step is 4.9 ps, not 5, so that no delay of the logic or the bridges (1, 10, 20 and 50 ps,
# 1 ns) is a whole number of steps. Ten full steps of 5 ps from an fb edge ended one rounding unit short
# of the logic's output 50 ps later, and ngspice stopped there on a time step too small.
MAX_STEP = 4.9e-12
STEP_RETRY = 0.99
# The tap period is measured on t0 at the end of every step that shows the taps. The ring runs at
# a fixed VC there, so its cycles must agree within PERIOD_TOLERANCE. The 5 ps step alone moves a
# cycle by up to 1.4 ps (ff_cold), with the same mean in every window.
PERIOD_CYCLES = 8
PERIOD_TOLERANCE = 2e-12
STOPPED_VREG = 0.1                # of VDD
UNKNOWN_LIMIT = 50e-12            # more than twice the slowest output edge
CHECK_WINDOW = 3.2e-9             # one reference edge and at least twelve tap cycles
OUTPUTS = ("clk0", "clk90", "ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7")
LOGIC_OUTPUTS = ("regen", "sel0tap", "sel0ref", "clr0tap", "clr0ref", "sel90tap", "sel90ref",
                 "clr90tap", "clr90ref", "lock", "lor", "restart", "running")
PINS = ("rst_n", "dn", "reg_we", "reg_addr1", "reg_addr0", "reg_wdata7", "reg_wdata6", "reg_wdata5",
        "reg_wdata4", "reg_wdata3", "reg_wdata2", "reg_wdata1", "reg_wdata0")
MODES = {"power_down": 0, "start": 1, "run": 2, "hold": 3, "bypass": 4}
BAND_REGISTER = 3
BAND_OVERRIDE = 0x08


# SEQUENCES

@dataclass
class Step:
    action: str                   # reset, mode, band, stop_high or stop_low
    value: object = None
    cycles: int = 1               # reference cycles until the next step
    source: str = "off"           # what every output shows at the step's end: off, tap or ref
    changes: list = field(default_factory=list)


def reset(cycles=1):
    return Step("reset", None, cycles, "off")


def mode(name, cycles, source, *changes):
    return Step("mode", name, cycles, source, list(changes))


def band(value):
    return Step("band", value | BAND_OVERRIDE, 1, "off")


# A step ends when the next one starts, but its outputs are judged until a
# later step can first reach them: two cycles after a register write, which
# the register, the sequencer and the switch control each delay by one.
CI_SEQUENCES = {
    "taps": [
        reset(),
        mode("bypass", 4, "ref", "off>ref"),
        mode("run", 11, "tap", "ref>off", "off>tap"),
        mode("hold", 1, "tap"),
        mode("run", 2, "tap", "tap>off", "off>tap"),
        mode("bypass", 4, "ref", "tap>ref"),
        mode("run", 5, "tap", "ref>tap"),
        Step("reset", None, 2, "off", ["tap>off", "rst_n_in_run", "stopped_ring_release"]),
    ],
    "reference": [
        reset(),
        mode("run", 1, "off"),
        mode("bypass", 4, "ref", "off>ref"),
        mode("power_down", 2, "ref"),
        Step("stop_high", None, 7, "off", ["ref>off", "stopped_ref_release"]),
    ],
}


def orders():
    """Every mode change the logic allows, from every state it can reach, as separate runs.

    These steps leave a cycle or two more than the CI set, so that a run is judged only after
    the slower paths (start goes through the quiet wait) have settled.
    """
    locked_run = [reset(), band(6), mode("run", 12, "tap", "off>tap")]
    locked_start = [reset(), band(6), mode("start", 13, "tap", "off>tap")]
    bypass_off = [reset(), mode("bypass", 4, "ref", "off>ref")]
    runs = {
        "run_to_power_down": locked_run + [mode("power_down", 5, "off", "tap>off")],
        "run_to_start": locked_run + [mode("start", 18, "tap", "tap>off", "off>tap")],
        "run_to_hold_to_bypass": locked_run + [mode("hold", 1, "tap"), mode("bypass", 5, "ref", "tap>ref"),
                                               mode("hold", 6, "tap", "ref>tap")],
        "run_to_hold_to_power_down": locked_run + [mode("hold", 1, "tap"), mode("power_down", 5, "off", "tap>off")],
        "run_to_hold_to_start": locked_run + [mode("hold", 1, "tap"),
                                              mode("start", 18, "tap", "tap>off", "off>tap")],
        "start_to_run_to_bypass": locked_start + [mode("run", 1, "tap"), mode("bypass", 5, "ref", "tap>ref"),
                                                  mode("start", 20, "tap", "ref>off", "off>tap")],
        "start_to_hold_to_run": locked_start + [mode("hold", 1, "tap"),
                                                mode("run", 4, "tap", "tap>off", "off>tap"),
                                                mode("power_down", 5, "off", "tap>off")],
        "start_to_bypass_to_power_down": locked_start + [mode("bypass", 5, "ref", "tap>ref"),
                                                         mode("power_down", 6, "off", "ref>off")],
        "bypass_to_run_to_hold": bypass_off + [mode("run", 12, "tap", "ref>off", "off>tap"),
                                               mode("hold", 1, "tap"), mode("bypass", 5, "ref", "tap>ref"),
                                               mode("run", 7, "tap", "ref>tap")],
        "bypass_to_start": [reset(), band(6), mode("bypass", 4, "ref", "off>ref"),
                            mode("start", 20, "tap", "ref>off", "off>tap")],
        "bypass_to_hold_to_power_down": bypass_off + [mode("hold", 3, "off", "ref>off"),
                                                      mode("bypass", 4, "ref", "off>ref"),
                                                      mode("power_down", 6, "off", "ref>off")],
        "bypass_in_preset_to_run": [reset(), mode("run", 1, "off"), mode("bypass", 4, "ref", "off>ref"),
                                    mode("run", 7, "tap", "ref>tap")],
        "bypass_stop_low": [reset(), mode("run", 1, "off"), mode("bypass", 4, "ref", "off>ref"),
                            mode("power_down", 2, "ref"),
                            Step("stop_low", None, 7, "off", ["ref>off", "stopped_ref_release"])],
        "reset_in_bypass": [reset(), mode("bypass", 6, "ref", "off>ref"),
                            Step("reset", None, 2, "off", ["ref>off", "rst_n_in_bypass"])],
        "reset_in_hold": locked_run + [mode("hold", 1, "tap"),
                                       Step("reset", None, 2, "off", ["tap>off", "rst_n_in_hold"])],
        "reset_in_start": [reset(), band(6), mode("start", 3, "off"),
                           Step("reset", None, 2, "off", ["rst_n_in_start"])],
    }
    runs.update(CI_SEQUENCES)
    return runs


# STIMULUS

def edge_time(cycle):
    return FIRST_EDGE + cycle * REF_PERIOD


def reset_release(start, cycles):
    return edge_time(start + cycles) - REF_PERIOD / 4


def schedule(steps):
    """Start cycle of every step and the cycle at which the run ends."""
    starts, cycle = [], 0
    for step in steps:
        starts.append(cycle)
        cycle += step.cycles
    return starts, cycle


def pin_rows(steps, starts):
    """d_source rows for RST_N, DN and the register port, all changing between reference edges."""
    changes = [(0.0, "rst_n", 1), (RESET_FALL, "rst_n", 0)]
    for step, start in zip(steps, starts):
        if step.action == "reset":
            if start:
                changes.append((edge_time(start) + RESET_OFFSET, "rst_n", 0))
            changes.append((reset_release(start, step.cycles), "rst_n", 1))
        elif step.action in ("mode", "band"):
            address, data = (0, MODES[step.value]) if step.action == "mode" else (BAND_REGISTER, step.value)
            present, remove = edge_time(start) - REF_PERIOD / 4, edge_time(start) + REF_PERIOD / 4
            bits = {"reg_we": 1, "reg_addr1": address >> 1 & 1, "reg_addr0": address & 1}
            bits.update({f"reg_wdata{bit}": data >> bit & 1 for bit in range(8)})
            changes += [(present, name, value) for name, value in bits.items()]
            changes += [(remove, name, 0) for name in bits]
    state = dict.fromkeys(PINS, 0)
    rows = []
    for time in sorted({change[0] for change in changes}):
        for when, name, value in changes:
            if when == time:
                state[name] = value
        rows.append(f"{time:.6e} " + " ".join(f"{state[name]}s" for name in PINS))
    return "\n".join(rows) + "\n"


def reference_source(steps, starts, stop, vdd):
    """PWL points of the reference source: 20 ps edges, held high or low where a step stops it."""
    held = []
    for step, start in zip(steps, starts):
        end = start + step.cycles
        if step.action == "stop_high":
            held.append((edge_time(start) + 1e-12, edge_time(end) - REF_PERIOD / 2 - 1e-12))
        elif step.action == "stop_low":
            held.append((edge_time(start) + REF_PERIOD / 2 + 1e-12, edge_time(end) - 1e-12))
    points, level, cycle = [(0.0, 0.0)], 0.0, 0
    while edge_time(cycle) < stop:
        for middle, target in ((edge_time(cycle), vdd), (edge_time(cycle) + REF_PERIOD / 2, 0.0)):
            if middle < stop and not any(low < middle < high for low, high in held):
                points += [(middle - 10e-12, level), (middle + 10e-12, target)]
                level = target
        cycle += 1
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def feedback_rows(stop):
    rows, cycle = ["0 0s"], 0
    while edge_time(cycle) < stop:
        rise = edge_time(cycle) + RECEIVER_DELAY
        rows += [f"{rise:.6e} 1s", f"{rise + REF_PERIOD / 2:.6e} 0s"]
        cycle += 1
    return "\n".join(rows) + "\n"


def stimulus(steps, stop, vdd, max_step, band, level):
    starts, _ = schedule(steps)
    values = dict(tetvane.band_values(band), vlevel=level, tmax=max_step, tstop=stop)
    text = "".join(f".param {name}={value:.6e}\n" for name, value in values.items())
    return text + f"Vref refsource 0 pwl({reference_source(steps, starts, stop, vdd)})\n"


# SIMULATION

def compile_logic(env):
    target = env["dir"] / "clockswitch_logic"
    sources = sorted(str(path) for path in (REPO / "rtl").glob("tetvane_*.sv"))
    command = ["iverilog", "-g2012", "-I", str(REPO / "rtl"), "-s", "clockswitch_logic", "-o", str(target),
               *sources, str(BENCHES / "clockswitch_logic.sv")]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed: {run.stderr.strip()}")
    return target


def read_events(path):
    """The logic's outputs from eprint: a list of (time, {name: 0, 1 or None}) at each change."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no event print of the logic's outputs ({error})") from None
    rows = []
    for line in lines:
        fields = line.split()
        if len(fields) != len(LOGIC_OUTPUTS) + 1:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        states = {name: {"0": 0, "1": 1}.get(value[0]) for name, value in zip(LOGIC_OUTPUTS, fields[1:])}
        rows.append((time, states))
    if not rows:
        raise BenchError(f"{path}: no events of the logic's outputs")
    return rows


def logic_state(events, time):
    state = events[0][1]
    for when, states in events:
        if when > time:
            break
        state = states
    return state


def simulate(env, name, steps, max_step, logic, oscillator, again=True):
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    starts, _ = schedule(steps)
    stop = run_end(steps)
    if not again:
        return finished(name, steps, starts, stop, folder, 0.0)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {env['osdi']}\n")
    (folder / "header.spice").write_text(env["header"])
    (folder / "cells.spice").write_text(env["cells"])
    (folder / "state.spice").write_text(oscillator["state"])
    (folder / "pins.txt").write_text(pin_rows(steps, starts))
    (folder / "feedback.txt").write_text(feedback_rows(stop))
    shutil.copy(BENCHES / "clockswitch.sp", folder / "clockswitch.sp")
    shutil.copy(logic, folder / "clockswitch_logic")

    # A run that ngspice still stops on a time step too small is made once more on a grid 1% finer.
    cpu = 0.0
    for attempt, step in enumerate((max_step, max_step * STEP_RETRY)):
        (folder / "stimulus.spice").write_text(stimulus(steps, stop, env["vdd"], step, oscillator["band"],
                                                        oscillator["level"]))
        for old in ("wave.txt", "events.txt"):
            if (folder / old).exists():
                (folder / old).unlink()
        with open(folder / "ngspice.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "clockswitch.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        cpu += usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        if code == 0:
            return finished(name, steps, starts, stop, folder, cpu)
        stopped = re.search(r"Timestep too small; time = (\S+)", (folder / "ngspice.log").read_text(errors="replace"))
        if attempt or not stopped:
            break
        print(f"{name}: time step too small at {float(stopped.group(1)) * 1e9:.3f} ns, run again with a maximum "
              f"step of {max_step * STEP_RETRY * 1e12:.2f} ps", file=sys.stderr, flush=True)
    raise BenchError(f"{name}: ngspice exit code {code}, see {folder / 'ngspice.log'}")


def finished(name, steps, starts, stop, folder, cpu):
    data = measure.read_wave_merged(folder / "wave.txt", ["time", "v(t0)", "v(vreg)",
                                                          *(f"v({output})" for output in OUTPUTS)])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: ngspice stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
    events = read_events(folder / "events.txt")
    return {"name": name, "steps": steps, "starts": starts, "stop": stop, "data": data, "events": events,
            "cpu_s": cpu}


# CHECKS AND FIGURES

def lag(step):
    """How long after a step starts it can first move an output."""
    if step.action in ("mode", "band"):
        return 2 * REF_PERIOD
    return RESET_OFFSET if step.action == "reset" else 0.0


def judged_until(steps, starts, index):
    """End of the window in which step index is judged: before any later step can act."""
    return min([run_end(steps)] + [edge_time(start) + lag(step) for step, start in
                                   zip(steps[index + 1:], starts[index + 1:])])


def run_end(steps):
    return round(edge_time(sum(step.cycles for step in steps)), 15)


def output_source(t, v, vdd, start, stop, period):
    """off, tap, ref or None: what one output shows from start to stop."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples from {start:.4g} to {stop:.4g}")
    edges = np.sort(np.concatenate([measure.crossings(t[inside], v[inside], vdd / 2, edge) for edge in ("rise", "fall")]))
    if edges.size == 0:
        return "off" if np.max(v[inside]) < 0.1 * vdd else None
    if edges.size <= 2 and np.all(np.diff(edges) > REF_PERIOD / 4):
        return "ref"
    gaps = np.diff(np.concatenate([[start], edges, [stop]]))
    return "tap" if np.all(gaps < 0.75 * period) else None


def check_run(env, result, period):
    """Each step against what it should show; raises where the logic or an output did otherwise."""
    vdd, data, events = env["vdd"], result["data"], result["events"]
    steps, starts, t = result["steps"], result["starts"], data["time"]
    selects = {"off": (0, 0), "tap": (1, 0), "ref": (0, 1)}
    reset_acted = next((time for time, state in events if state["clr0tap"] == 1 and state["clr90ref"] == 1), None)
    if reset_acted is None or reset_acted > RESET_FALL + 0.1e-9:
        raise BenchError(f"{result['name']}: the logic's clears never followed RST_N")
    for index, (step, start) in enumerate(zip(steps, starts)):
        stop = judged_until(steps, starts, index)
        begin = stop - CHECK_WINDOW
        state = logic_state(events, begin)
        unknown = [name for name, value in state.items() if value is None]
        if unknown:
            raise BenchError(f"{result['name']}: logic outputs {', '.join(unknown)} unknown at {begin * 1e9:.1f} ns")
        # With the regulator disabled, the ring must have stopped by the judged window.
        if state["regen"] == 0:
            inside = (t >= begin) & (t <= stop)
            if not np.any(inside) or np.max(data["v(vreg)"][inside]) > STOPPED_VREG * vdd:
                raise BenchError(f"{result['name']}: VREG above {STOPPED_VREG:.0%} of VDD from {begin * 1e9:.1f} to "
                                 f"{stop * 1e9:.1f} ns with the regulator disabled")
        want = selects[step.source]
        if (state["sel0tap"], state["sel0ref"]) != want or (state["sel90tap"], state["sel90ref"]) != want:
            raise BenchError(f"{result['name']}: selects at {begin * 1e9:.1f} ns are not those of {step.source} "
                             f"after {step.action} {step.value or ''}")
        for output in OUTPUTS:
            expected = step.source if output.startswith("clk") or step.source != "ref" else "off"
            seen = output_source(t, data[f"v({output})"], vdd, begin, stop, period)
            if seen != expected:
                raise BenchError(f"{result['name']}: {output} shows {seen} and not {expected} from "
                                 f"{begin * 1e9:.1f} to {stop * 1e9:.1f} ns")

        # The stopped reference side must be cleared by LOR while the reference is held.
        if step.action.startswith("stop_"):
            held_until = edge_time(start + step.cycles) - REF_PERIOD / 2
            cleared = [time for time, state in events
                       if edge_time(start) < time < held_until and state["lor"] and state["clr0ref"]
                       and state["clr90ref"]]
            if not cleared:
                raise BenchError(f"{result['name']}: LOR did not clear the reference sides while the reference "
                                 f"was held from {edge_time(start) * 1e9:.1f} to {held_until * 1e9:.1f} ns")
    return reset_acted


def windows(result):
    """Sample windows for known levels: during the power-on reset and at the end of each step."""
    steps, starts = result["steps"], result["starts"]
    spans = [(RESET_FALL + 0.8e-9, reset_release(0, steps[0].cycles))]
    for index in range(len(steps)):
        stop = judged_until(steps, starts, index)
        spans.append((stop - CHECK_WINDOW, stop))
    return spans


def reset_spans(result, period):
    """From each RST_N assertion after the power-on reset to the end of its step."""
    return [(edge_time(start) + RESET_OFFSET - period, edge_time(start + step.cycles))
            for index, (step, start) in enumerate(zip(result["steps"], result["starts"]))
            if index and step.action == "reset"]


def tap_windows(result):
    """The judged windows of the steps that end with the taps on the outputs."""
    steps, starts = result["steps"], result["starts"]
    return [(judged_until(steps, starts, index) - CHECK_WINDOW, judged_until(steps, starts, index))
            for index, step in enumerate(steps) if step.source == "tap"]


def shortest_period(periods):
    """The run and period of the faster tap clock among the runs' measured periods."""
    if not periods:
        raise BenchError("no run shows the taps on its outputs, so the tap period is not measured")
    return min(periods.items(), key=lambda item: item[1])


def figures(env, results):
    """Shortest phase (overall, and away from RST_N), outputs off the rails, the changes run and the tap period."""
    vdd = env["vdd"]
    periods = {result["name"]: measure.settled_period(result["data"]["time"], result["data"]["v(t0)"], vdd / 2,
                                                      tap_windows(result), PERIOD_CYCLES, PERIOD_TOLERANCE)
               for result in results if tap_windows(result)}
    period_run, period = shortest_period(periods)
    print(f"tap period {period * 1e12:.2f} ps, measured in run {period_run}", file=sys.stderr)
    shortest = {"all": (np.inf, None), "no_reset": (np.inf, None)}
    unknown, changes = set(), {}
    for result in results:
        reset_acted = check_run(env, result, period)
        data, spans = result["data"], reset_spans(result, period)
        for output in OUTPUTS:
            v = data[f"v({output})"]
            starts, widths = measure.clock_phases(data["time"], v, vdd, start=reset_acted)
            away = np.array([not any(low <= time <= high for low, high in spans) for time in starts], dtype=bool)
            for key, kept in (("all", np.ones(widths.size, dtype=bool)), ("no_reset", away)):
                if np.any(kept) and widths[kept].min() < shortest[key][0]:
                    index = np.flatnonzero(kept)[np.argmin(widths[kept])]
                    shortest[key] = (widths[index], (result["name"], output, starts[index]))
            for low, high in windows(result):
                if measure.off_rail_time(data["time"], v, vdd, low, high) > UNKNOWN_LIMIT:
                    unknown.add(output)
                    print(f"{result['name']}: {output} off the rails from {low * 1e9:.1f} to {high * 1e9:.1f} ns",
                          file=sys.stderr)
        for step in result["steps"]:
            for change in step.changes:
                changes[change] = changes.get(change, 0) + 1
    if shortest["all"][1] is None:
        raise BenchError("no output made a single phase")
    for key, (width, where) in shortest.items():
        if where is not None:
            print(f"shortest phase ({key}): {width * 1e12:.1f} ps, {result_text(where)}", file=sys.stderr)
    return shortest, unknown, changes, period


def result_text(where):
    name, output, time = where
    return f"{output} in run {name} at {time * 1e9:.3f} ns"


# LOCK POINT

def lock_point(env):
    """Band, control voltage and running state of the ring at 4.0 GHz, from the search on the spacing deck."""
    band, level, hertz, last, _, runs, cpu = rings.search(env, rings.own_copies(env["cells"]), prefix="lock_")
    emit("band", band, "{:d}")
    emit("vc_v", level)
    emit("search_runs", runs, "{:d}")
    emit("search_error_ppm", (hertz / rings.TARGET_HZ - 1) * 1e6)
    emit("search_cpu_min", cpu / 60)
    _, end, _ = last
    return {"band": band, "level": level, "state": rings.oscillator_state(end)}


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--orders", action="store_true", help="every order the logic allows, not the CI set")
    parser.add_argument("--only", help="comma-separated run names")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step in seconds")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("CLOCKSWITCH_JOBS", "2")),
                        help="ngspice runs at once (default CLOCKSWITCH_JOBS or 2)")
    parser.add_argument("--measure-only", action="store_true", help="measure the waveforms of an earlier run")
    args = parser.parse_args()
    every = args.orders or os.environ.get("CLOCKSWITCH_ORDERS", "") not in ("", "0")
    sequences = orders() if every else CI_SEQUENCES
    if args.only:
        wanted = args.only.split(",")
        unknown = [name for name in wanted if name not in sequences]
        if unknown:
            print(f"error: no run {', '.join(unknown)}", file=sys.stderr)
            return 1
        sequences = {name: sequences[name] for name in wanted}
    try:
        env = corner()
        logic = compile_logic(env)
        oscillator = None if args.measure_only else lock_point(env)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda item: simulate(env, item[0], item[1], args.max_step, logic, oscillator,
                                                          not args.measure_only),
                                    sequences.items()))
        shortest, unknown, changes, period = figures(env, results)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    emit("tap_period_ps", period * 1e12)
    emit("min_phase_pct", 100 * shortest["all"][0] / period)
    if shortest["no_reset"][1] is not None:
        emit("min_phase_without_rst_n_pct", 100 * shortest["no_reset"][0] / period)
    emit("unknown_outputs", len(unknown), "{:d}")
    emit("changes", sum(changes.values()), "{:d}")
    for change, count in sorted(changes.items()):
        emit("change_" + change.replace(">", "_to_"), count, "{:d}")
    for result in results:
        emit(f"{result['name']}_cpu_min", result["cpu_s"] / 60)
    emit("cpu_min", total_cpu() / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
