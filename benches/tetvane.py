#!/usr/bin/env python3
"""Tetvane's command benches: ring, ringstart, model and loop."""

import argparse
import ast
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
REPO = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(1, str(REPO))
import measure  # noqa: E402
import runcache  # noqa: E402
import model  # noqa: E402
from model import cosim  # noqa: E402
from model.cosim import targets  # noqa: E402

WINDOW = (0.30, 0.45)
BANDS = range(8)
REFERENCE_HZ = 250e6
MISMATCH_SIGMA = 0.010
MISMATCH_SEEDS = range(1, 21)
MATCHED_BLOCKS = ("pfd", "pump", "bias")
OFFSET_FIRST = 1e-9
OFFSET_STEP = 4e-12
OFFSET_MAX_STEP = 5e-12
PERIOD = 1 / REFERENCE_HZ
LOCK_WINDOW = 25e-12
LOCK_CYCLES = 20
RING_LEVELS = (0.30, 0.3375, 0.375, 0.4125, 0.45)
N_VALUES = (10, 12, 14, 16)
COUNT_CYCLES = 32  # reference cycles of one count of the band search
PUMP_CODE = 14


class BenchError(Exception):
    """A simulation that did not run to its end, or a figure it cannot give."""


# SIGN-OFF ENVIRONMENT

def corner():
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "RSCALE", "CSCALE")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise BenchError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is unset, so the OSDI device model cannot be loaded")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"no OSDI model at {osdi}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "cells": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "rscale": float(os.environ["SIGNOFF_RSCALE"]),
        "cscale": float(os.environ["SIGNOFF_CSCALE"]),
        "osdi": osdi,
    }


def run_folder(env, run, deck, stimulus, cells=None):
    """A run's own folder with the deck and everything it includes."""
    folder = env["dir"] / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {env['osdi']}\n")
    (folder / "header.spice").write_text(env["header"])
    (folder / "cells.spice").write_text(env["cells"] if cells is None else cells)
    (folder / "stimulus.spice").write_text(stimulus)
    (folder / deck).write_text((BENCHES / deck).read_text())
    return folder


def run_deck(env, run, deck, stimulus, outputs, cells=None):
    """Run one deck in its own folder: the folder and the CPU seconds, with every named output file
    checked to have been written by this run."""
    folder = run_folder(env, run, deck, stimulus, cells)
    for name in outputs:
        if (folder / name).exists():
            (folder / name).unlink()
    key = runcache.key(folder, ("ngspice.log", *outputs))
    if runcache.fetch(key, folder, outputs):
        return folder, 0.0
    inputs = {path.name for path in folder.iterdir()}
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BenchError(f"{run}: ngspice exit code {code}, see {folder / 'ngspice.log'}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"{run}: ngspice wrote no {', '.join(missing)}, see {folder / 'ngspice.log'}")
    written = sorted({path.name for path in folder.iterdir() if path.is_file()} - inputs | {"ngspice.log", *outputs})
    runcache.store(key, folder, written)
    return folder, usage.ru_utime + usage.ru_stime


def simulate(env, run, deck, stimulus, stop, names, cells=None, scale="time"):
    """Run one deck in its own folder and return its waveforms, checked to reach stop on their scale."""
    folder, cpu = run_deck(env, run, deck, stimulus, ["wave.txt"], cells)
    data = measure.read_wave(folder / "wave.txt", [scale, *names])
    if data[scale][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{run}: ngspice stopped at {data[scale][-1]:.4g} of {stop:.4g} on {scale}")
    data["cpu_s"] = cpu
    return data


def total_cpu():
    """CPU seconds of this bench so far: its own, the simulators' and the logic simulation's."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def emit(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


# RING

RING_SETTLE = 1e-9
RING_CYCLES = 4
SEED_SETTLE = 0.6e-9
SEED_CYCLES = 3
STEPS_PER_CYCLE = 50
# Newton needs over twice the iterations per step on ring edges above about 10 ps
MAX_STEP = 10e-12
RING_BLOCKS = ("bias", "regulator", "ring", "taps")
PRESET_LEVEL = 0.375
DIVIDE_RATIOS = (10, 12, 14, 16)
ENABLE_TIME = 3.5e-9
STARTUP_EDGES = 3
STARTUP_DELAY = 3e-9
# The power-down wait runs at a long step, since nothing switches in it, and the run
# goes on from its state just before the enable.
POWERDOWN_END = 3.4e-9
POWERDOWN_STEP = 50e-12
# A start-up run pauses this often to keep its state, and a run that stops on a time step
# goes on from the last one at half the step rather than from the power-down state. At tt
# most runs stopped at 10 ps between 1 and 6 ns after the enable, while the ring started.
CHECKPOINT = 1e-9
RECOVERY = 1e-9
DRIVEN_NODES = re.compile(r"^(vdd|vddreg|vc|band\d|enable_source)$")
STATE_LINE = re.compile(r"^\.ic v\(([^()\s]+)\) = (\S+)$")
STARTUP_LIMIT = 20e-9
# seed 20 latched at ff, 105 C, 0.665 V while every fixed node capacitor went to ground, and
# seed 5 with the balanced lift and no start-up kick
LATCH_SEEDS = (0, 5, 20)
SEQUENCE_BAND = 4  # the sequencer's first band
SEQUENCE_ENABLE = 0.5e-9
SEQUENCE_LENGTH = 7e-9
SEQUENCE_FIRST_LOOK = 3e-9  # after the enable; no seed has started and settled sooner
SEQUENCE_LOOK = 0.25e-9
# At ff_cold one seed stopped on a time step at 8, 7.2 and 6.5 ps and ran at 5 ps.
SEQUENCE_STEP = 5e-12
SEQUENCE_SHRINK = 0.7
PAUSE_MARK = "@@paused"
SWING_FLOOR = 0.05  # keeps microvolts at VREG = 0 from counting as a swing
MODE_TOLERANCE = 1 / 8  # halfway to the nearest wrong mode, whose r1 lags a quarter period further
# typical frequency of each band at the preset level, only for sizing a run
TYPICAL_HZ = (1.49e9, 1.63e9, 1.85e9, 2.07e9, 2.65e9, 3.10e9, 3.91e9, 4.83e9)


def ring_estimate(band, level):
    return TYPICAL_HZ[band] * max(level - 0.19, 0.02) / (PRESET_LEVEL - 0.19)


def operating_point_retry(log):
    """The option card for a run again after ngspice found no operating point, or nothing.

    The ring's operating point with the level shifters' keepers fails now and then at the cold
    corners, and going straight to gmin stepping found it in every case that failed.
    """
    return ".options noopiter\n" if "initial timepoint" in log else ""


def ring_simulate(env, run, deck, band, level, values, step, names, cells, shrink=0.5):
    """One ring run, repeated with the maximum step times shrink where ngspice gave up on a time step.

    ngspice can fail to converge where a ring node crosses ground or a level shifter's keepers
    flip under a long step, and a finer step passes that point.
    """
    bits = {f"bit{bit}": (band >> bit) & 1 for bit in range(3)}
    stop = values["tstop"]
    extra = ""
    for attempt in range(3):
        merged = dict(values, level=level, tstop=f"{stop * 1e12:.0f}p", tmax=f"{step * 1e12:.3f}p", **bits)
        stimulus = "".join(f".param {name}={value}\n" for name, value in merged.items()) + extra
        try:
            data = simulate(env, run, deck, stimulus, round(stop * 1e12) * 1e-12, names, cells=cells)
        except BenchError:
            log = (env["dir"] / run / "ngspice.log").read_text(errors="replace")
            if "Timestep too small" not in log or attempt == 2:
                raise
            step *= shrink
            extra = extra or operating_point_retry(log)
            continue
        data["retries"] = attempt
        return data


def ring_figures(data, level, settle, cycles=RING_CYCLES):
    """Frequency, VREG and supply currents over the whole cycles after settle, and the frequency the run showed."""
    rises = measure.crossings(data["time"], data["v(r0)"], level / 2, "rise")
    after = rises[rises >= settle]
    if len(after) < cycles + 1:
        return None, (len(rises) - 1) / (rises[-1] - rises[0]) if len(rises) > 2 else None
    figures = {
        "hertz": measure.frequency(data["time"], data["v(r0)"], level / 2, start=settle),
        "vreg": measure.cycle_mean(data["time"], data["v(vreg)"], after),
        "ring_a": measure.cycle_mean(data["time"], data["i(vring)"], after),
        "supply_a": -measure.cycle_mean(data["time"], data["i(vsupply)"], after),
    }
    return figures, figures["hertz"]


def ring_run(env, band, level, expected=None, seed=0, cells=None, settle_time=RING_SETTLE, cycles=RING_CYCLES):
    """The ring started in its running mode by .ic, timed over cycles after settle_time.

    The run is sized for the expected frequency at STEPS_PER_CYCLE steps a cycle. A ring that
    gives too few cycles, or runs so much faster that a cycle gets under 40 steps, is run again
    at the frequency it showed.
    """
    hertz_guess = expected or ring_estimate(band, level)
    run = f"band{band}_vc{level * 1e4:.0f}" + ("" if cells is None else f"_seed{seed}")
    names = ["time", "v(r0)", "v(vreg)", "i(vsupply)", "i(vring)"]
    cpu, retries = 0.0, 0
    for attempt in range(3):
        period = 1 / hertz_guess
        settle = max(settle_time, 2 * period)
        stop = round(settle + (cycles + 1.5) * period, 12)
        step = min(period / STEPS_PER_CYCLE, MAX_STEP)
        data = ring_simulate(env, run, "ring.sp", band, level, {"tstop": stop}, step, names, cells)
        cpu += data["cpu_s"]
        retries += data["retries"]
        figures, shown = ring_figures(data, level, settle, cycles)
        if figures and shown <= 1.25 * hertz_guess:
            return dict(figures, band=band, level=level, seed=seed, cpu_s=cpu, reruns=attempt, retries=retries)
        if figures:
            hertz_guess = shown
        else:
            hertz_guess = 0.9 * min(shown, hertz_guess) if shown else hertz_guess / 3
    raise BenchError(f"{run}: no steady frequency after three runs")


def ring_point(env, band, level, expected=None):
    """One band at one control voltage: the ring's frequency at r0."""
    result = ring_run(env, band, level, expected)
    return band, level, result["hertz"], result["cpu_s"]


def ring_startup(env, band, level, seed, expected, cells):
    """The ring from power-down: supply, IBIAS and enable ramp with no initial condition.

    The ring has started when v(r0) - v(r4) has made STARTUP_EDGES full-swing rises (through
    +VC/2, each after a fall through -VC/2) within STARTUP_LIMIT of the enable. It is then
    timed, with VREG and the supply currents, over SEED_CYCLES from SEED_SETTLE after its last
    start-up edge. The first run allows STARTUP_DELAY for the regulator to come up and the ring
    to leave its common-mode state. A ring that takes longer is run again up to the limit. Every
    run after the enable starts from the same power-down state.
    """
    period = 1 / expected
    run = f"start_band{band}_vc{level * 1e4:.0f}_seed{seed}"
    names = ["time", "v(r0)", "v(r4)", "v(vreg)", "i(vsupply)", "i(vring)"]
    result = {"band": band, "level": level, "seed": seed, "cpu_s": 0.0, "retries": 0}
    # room for seeds up to 15% slower than the nominal ring
    timing = SEED_SETTLE + 1.15 * (SEED_CYCLES + 1.5) * period
    length = STARTUP_DELAY + 1.15 * STARTUP_EDGES * period + timing

    # POWER-DOWN WAIT
    values = {"tenable": f"{ENABLE_TIME * 1e12:.0f}p", "powered": 0, "enabled": 0}
    data, state = powerup_pieces(env, f"{run}_powerdown", band, level, values, "", 0.0, POWERDOWN_END,
                                 POWERDOWN_STEP, names, cells, result)

    for attempt in range(3):
        stop = round(ENABLE_TIME + length, 12)
        values = {"tenable": f"{(ENABLE_TIME - POWERDOWN_END) * 1e12:.0f}p", "powered": 1, "enabled": 0}
        step = min(period / STEPS_PER_CYCLE, MAX_STEP)
        data, _ = powerup_pieces(env, run, band, level, values, state, POWERDOWN_END, stop, step, names, cells,
                                 result)
        swing = measure.full_swing_rises(data["time"], data["v(r0)"] - data["v(r4)"], -level / 2, level / 2)
        result["startup_s"] = measure.time_to_edges(swing, ENABLE_TIME, STARTUP_EDGES)
        result["started"] = result["startup_s"] <= STARTUP_LIMIT
        if result["started"]:
            figures, _ = ring_figures(data, level, ENABLE_TIME + result["startup_s"] + SEED_SETTLE, SEED_CYCLES)
            if figures:
                return dict(result, **figures)
            length = result["startup_s"] + 1.5 * timing
        elif math.isinf(result["startup_s"]) and length < STARTUP_LIMIT:
            length = STARTUP_LIMIT + timing
        else:
            return result
    raise BenchError(f"{run}: the ring started but gave too few cycles to time")


def powerup_pieces(env, run, band, level, values, state, start, stop, step, names, cells, result):
    """The power-up deck from state at time start to stop: its waveforms on the bench's time and its last state.

    A piece that stops on a time step keeps its waveforms up to its last checkpoint. The next
    piece goes on from the state there, with every source at its final value, at half the step
    until RECOVERY past the point of failure, and the run then returns to its own step. A piece
    that fails before its first checkpoint is run again at half the step. The CPU time of every
    piece, failed or not, goes into result.
    """
    bits = {f"bit{bit}": (band >> bit) & 1 for bit in range(3)}
    full, until, kept, extra, name = step, stop, [], "", run
    for attempt in range(12):
        length = until - start
        count = int(length / CHECKPOINT - 0.5 + 1e-6)
        pauses = [round(index * CHECKPOINT, 12) for index in range(1, count + 1)]
        merged = dict(values, level=level, tstop=f"{length * 1e12:.0f}p", tmax=f"{step * 1e12:.3f}p", **bits)
        stimulus = "".join(f".param {key}={value}\n" for key, value in merged.items()) + extra
        folder = env["dir"] / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "state.spice").write_text(state)
        try:
            data = staged_simulate(env, name, "ringpowerup.sp", stimulus, [*pauses, round(length, 12)], names,
                                   lambda data: False, cells, checkpoint="state_end.spice")
        except BenchError as error:
            log = (folder / "ngspice.log").read_text(errors="replace")
            result["cpu_s"] += getattr(error, "cpu_s", 0.0)
            if "Timestep too small" not in log or attempt == 11:
                raise
            result["retries"] += 1
            step *= 0.5
            if getattr(error, "saved", None):
                partial = error.data
                failed = start + float(partial["time"][-1])
                inside = partial["time"] < error.saved - 1e-15
                kept.append({key: partial[key][inside] + (start if key == "time" else 0) for key in names})
                start += error.saved
                until = min(stop, round(failed + RECOVERY, 12))
                state = powerdown_state((folder / "state_end.spice").read_text())
                values = dict(values, powered=1, enabled=1)
                name, extra = f"{run}_from{start * 1e12:.0f}p", ""
            else:
                extra = extra or operating_point_retry(log)
            continue
        result["cpu_s"] += data["cpu_s"]
        state = powerdown_state((folder / "state_end.spice").read_text())
        if until < stop:
            # the next piece starts at the last point of this one
            inside = data["time"] < length - 1e-15
            kept.append({key: data[key][inside] + (start if key == "time" else 0) for key in names})
            start, until, step = until, stop, full
            values = dict(values, powered=1, enabled=1)
            name, extra = f"{run}_from{start * 1e12:.0f}p", ""
            continue
        kept.append({key: data[key] + (start if key == "time" else 0) for key in names})
        return {key: np.concatenate([piece[key] for piece in kept]) for key in names}, state
    raise BenchError(f"{run}: more than 12 pieces")


def state_nodes(text):
    """Node and value of every .ic line of a state that ngspice wrote."""
    nodes = []
    for line in text.splitlines():
        if not line.startswith(".ic"):
            continue
        found = STATE_LINE.match(line)
        if not found:
            raise BenchError(f"cannot read the state line {line!r}")
        nodes.append((found.group(1), line))
    return nodes


def powerdown_state(text):
    """The .ic lines of a state that ngspice wrote, less the nodes that a voltage source sets."""
    kept = [line for node, line in state_nodes(text) if not DRIVEN_NODES.match(node)]
    if len(kept) < 50 or not any(line.startswith(".ic v(r0) ") for line in kept):
        raise BenchError(f"the power-down state holds {len(kept)} nodes, without r0 or too few")
    return "\n".join(kept) + "\n"


def separate_instances(cells, blocks):
    """The cell netlist with a copy of every subcircuit that the named blocks instantiate, one for each instance.

    Returns the netlist and the names of the blocks and of their copies. Offsets drawn on a
    subcircuit that several instances share would repeat in every one of them.
    """
    definitions, headers, inside = {}, {}, None
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
            headers[inside], definitions[inside] = words[2:], []
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside:
            definitions[inside].append(line)
    missing = [block for block in blocks if block not in definitions]
    if missing:
        raise BenchError(f"no subcircuit {', '.join(missing)} in the cell netlist")

    bodies, names = {}, []

    def separate(name, source):
        names.append(name)
        body = []
        for line in definitions[source]:
            words = line.split()
            if words and words[0][0] in "xX":
                position = [index for index, word in enumerate(words) if index and "=" not in word][-1]
                child = words[position]
                if child in definitions:
                    copy = f"{child}_{name}_{words[0].lower()}"
                    separate(copy, child)
                    words[position] = copy
                    line = " ".join(words)
            body.append(line)
        bodies[name] = (source, body)

    for block in blocks:
        separate(block, block)
    lines, inside = [], None
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in blocks:
            inside = words[1]
            lines += [line, *bodies[inside][1]]
        elif inside:
            if words and words[0].lower() == ".ends":
                lines.append(line)
                inside = None
        else:
            lines.append(line)
    for name in names:
        if name not in blocks:
            source, body = bodies[name]
            lines += [f".subckt {name} {' '.join(headers[source])}", *body, f".ends {name}"]
    return "\n".join(lines) + "\n", names


def ring(env, jobs):
    curves = ring_curves(env, jobs)
    seeded = ring_seeds(env, jobs, curves)
    ring_report(env, curves, seeded)
    return curves


def ring_curves(env, jobs):
    """Every band at RING_LEVELS, each run sized from the band's previous point.

    A band's first point is sized from the typical estimate, scaled by what the bands already
    measured at this corner showed against it.
    """
    shown = []

    def sweep(band):
        scale = float(np.exp(np.mean(np.log(shown)))) if shown else 1.0
        done = {PRESET_LEVEL: ring_run(env, band, PRESET_LEVEL, scale * ring_estimate(band, PRESET_LEVEL))}
        shown.append(done[PRESET_LEVEL]["hertz"] / ring_estimate(band, PRESET_LEVEL))
        for direction in (1, -1):
            previous = PRESET_LEVEL
            for level in sorted(RING_LEVELS, key=lambda level: direction * level):
                if direction * (level - PRESET_LEVEL) <= 0:
                    continue
                expected = done[previous]["hertz"] * ring_estimate(band, level) / ring_estimate(band, previous)
                done[level] = ring_run(env, band, level, expected)
                previous = level
        return band, done

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(sweep, BANDS))


def ring_seeds(env, jobs, curves):
    """Start-up of the slowest band at the bottom of the window and the fastest band at the top, nominal and with every seed.

    Every device of the bias, regulator, ring and taps carries its own threshold offset. The
    slowest band starts from power-down, and the fastest from its running mode, since a
    power-up of the fastest band costs three times the CPU time.
    """
    low, high = WINDOW
    separated, names = separate_instances(env["cells"], RING_BLOCKS)

    def one(task):
        kind, seed = task
        cells = mismatched(separated, seed, blocks=names)
        if kind == "startup":
            return kind, ring_startup(env, 0, low, seed, curves[0][low]["hertz"], cells)
        return kind, ring_run(env, 7, high, 0.9 * curves[7][high]["hertz"], seed, cells, SEED_SETTLE, SEED_CYCLES)

    tasks = [(kind, seed) for seed in [0, *MISMATCH_SEEDS] for kind in ("startup", "top")]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, tasks))
    return {kind: {result["seed"]: result for name, result in results if name == kind} for kind in ("startup", "top")}


def staged_simulate(env, run, deck, stimulus, pauses, names, finished, cells=None, checkpoint=None):
    """One run in ngspice's pipe mode that pauses at each of the times in pauses, the last of them
    the stop time, and ends at the first pause where finished(data) holds.

    Returns the waveforms so far, with the CPU seconds, whether the run ended early or not. With
    a checkpoint file name, ngspice writes its node voltages there at every pause. A run that
    falls short of a pause raises BenchError with the log's reason, its CPU seconds, its
    waveforms so far and the time of its last checkpoint (None before the first).
    """
    folder = run_folder(env, run, deck, stimulus, cells)
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        def command(text):
            process.stdin.write(f"{text}\necho {PAUSE_MARK}\n")
            process.stdin.flush()
            for line in process.stdout:
                log.write(line)
                if line.strip() == PAUSE_MARK:
                    return
            raise BenchError(f"{run}: ngspice quit during {text.splitlines()[0]!r}, see {folder / 'ngspice.log'}")

        data, failure, saved = None, None, None
        try:
            command("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
            for index, pause in enumerate(pauses):
                # ngspice pauses at its first time point past the stop time, which it does not make a breakpoint
                last = index == len(pauses) - 1
                command("delete all" if last else f"delete all\nstop when time > {pause:.6e}")
                command("run" if index == 0 else "resume")
                command(f"wrdata {wave.name} {' '.join(names[1:])}")
                if not wave.is_file():
                    failure = f"{run}: ngspice wrote no {wave.name}, see {folder / 'ngspice.log'}"
                    break
                data = measure.read_wave(wave, names)
                if data["time"][-1] < pause * (1 - 1e-6):
                    failure = (f"{run}: ngspice stopped at {data['time'][-1]:.4g} of {pause:.4g}, "
                               f"see {folder / 'ngspice.log'}")
                    break
                if checkpoint:
                    command(f"wrnodev {checkpoint}")
                    saved = float(data["time"][-1])
                if finished(data):
                    break
            process.stdin.write("quit\n")
            process.stdin.close()
        finally:
            if process.stdin and not process.stdin.closed:
                process.stdin.close()
            for line in process.stdout:
                log.write(line)
            _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    if failure is None and os.waitstatus_to_exitcode(status) != 0:
        failure = f"{run}: ngspice exit code {os.waitstatus_to_exitcode(status)}, see {folder / 'ngspice.log'}"
    if failure:
        error = BenchError(failure)
        error.cpu_s, error.data, error.saved = cpu, data, saved
        raise error
    data["cpu_s"] = cpu
    return data


def sequence_figures(data, result):
    """Start-up figures of a start-sequence run so far into result, and whether they are final.

    The ring has started when v(r0) - v(r4) has made STARTUP_EDGES full-swing rises within
    STARTUP_LIMIT of the enable, each through half of the VREG at that instant. It must then run
    in its own mode, node rK lagging r0 by K eighths of a period to within MODE_TOLERANCE over
    SEED_CYCLES from SEED_SETTLE after its last start-up edge. Every figure depends only on the
    waveform up to the time it is taken, so a longer run gives the same figures.
    """
    nodes = [f"v(r{index})" for index in range(8)]
    time, vreg = data["time"], data["v(vreg)"]
    swing = measure.tracking_swing_rises(time, data["v(r0)"] - data["v(r4)"], vreg, 0.5, SWING_FLOOR)
    result["startup_s"] = measure.time_to_edges(swing, SEQUENCE_ENABLE, STARTUP_EDGES)
    result["started"] = result["startup_s"] <= STARTUP_LIMIT
    if not result["started"]:
        return not math.isinf(result["startup_s"]) or time[-1] >= (SEQUENCE_ENABLE + STARTUP_LIMIT) * (1 - 1e-9)

    started = SEQUENCE_ENABLE + result["startup_s"]
    result["vreg_v"] = float(np.interp(started, time, vreg))
    result["kick_mv"] = float(np.max(vreg - data["v(xring.xkick.kick)"])) * 1e3
    settle = started + SEED_SETTLE
    rises = measure.crossings(time, data["v(r0)"] - vreg / 2, 0.0, "rise")
    if np.count_nonzero(rises >= settle) <= SEED_CYCLES:
        return False
    waves = [data[name] for name in nodes]
    result["mode_error"] = measure.ring_mode_error(time, waves, vreg, settle, SEED_CYCLES)
    result["started"] = result["mode_error"] <= MODE_TOLERANCE
    return True


def sequence_startup(env, seed, cells, step):
    """The ring started as the sequencer starts it: regen raised with VC already preset, at band 4.

    The run pauses every SEQUENCE_LOOK from SEQUENCE_FIRST_LOOK after the enable and ends once
    sequence_figures are final, at the latest SEQUENCE_LENGTH after STARTUP_LIMIT. A run that
    stops on a time step is run again at SEQUENCE_SHRINK of the step, and its CPU time is counted.
    """
    run = f"sequence_seed{seed}"
    nodes = [f"v(r{index})" for index in range(8)]
    names = ["time", *nodes, "v(vc)", "v(vreg)", "v(xring.xkick.kick)"]
    stop = round(SEQUENCE_ENABLE + STARTUP_LIMIT + SEQUENCE_LENGTH, 12)
    first = SEQUENCE_ENABLE + SEQUENCE_FIRST_LOOK
    count = int((stop - first) / SEQUENCE_LOOK + 0.5)
    pauses = [round(first + index * SEQUENCE_LOOK, 12) for index in range(count)] + [stop]
    bits = {f"bit{bit}": (SEQUENCE_BAND >> bit) & 1 for bit in range(3)}
    result = {"seed": seed, "cpu_s": 0.0, "retries": 0}
    extra = ""
    for attempt in range(3):
        values = dict(tenable=f"{SEQUENCE_ENABLE * 1e12:.0f}p", tstop=f"{stop * 1e12:.0f}p", level=PRESET_LEVEL,
                      tmax=f"{step * 1e12:.3f}p", **bits)
        stimulus = "".join(f".param {name}={value}\n" for name, value in values.items()) + extra
        try:
            data = staged_simulate(env, run, "ringstart.sp", stimulus, pauses, names,
                                   lambda data: sequence_figures(data, {"seed": seed}), cells)
        except BenchError as error:
            result["cpu_s"] += getattr(error, "cpu_s", 0.0)
            log = (env["dir"] / run / "ngspice.log").read_text(errors="replace")
            if "Timestep too small" not in log or attempt == 2:
                raise
            step *= SEQUENCE_SHRINK
            extra = extra or operating_point_retry(log)
            result["retries"] += 1
            continue
        result["cpu_s"] += data["cpu_s"]
        result["stop_s"] = float(data["time"][-1])
        if not sequence_figures(data, result):
            raise BenchError(f"{run}: the ring started but gave too few cycles to time by {stop:.4g} s")
        return result


def ringstart(env, jobs):
    """The start sequence at band 4, nominal and with seeds: every seed at ff_cold and its crossings, LATCH_SEEDS elsewhere."""
    separated, names = separate_instances(env["cells"], RING_BLOCKS)
    seeds = [0, *MISMATCH_SEEDS] if env["name"] == "ff_cold" else list(LATCH_SEEDS)

    def one(seed):
        return sequence_startup(env, seed, mismatched(separated, seed, blocks=names), SEQUENCE_STEP)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, seeds))
    failed = [result["seed"] for result in results if not result["started"]]
    emit("startup_runs", len(results), "{:d}")
    emit("startup_failures", len(failed), "{:d}")
    for result in results:
        print(f"seed {result['seed']}: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items()
                                                   if key not in ("seed", "started")), file=sys.stderr)
    if failed:
        print(f"ring did not start in its own mode: seeds {failed}", file=sys.stderr)
    else:
        emit("startup_slowest_ns", max(result["startup_s"] for result in results) * 1e9)
        emit("startup_vreg_lowest_v", min(result["vreg_v"] for result in results))
        emit("startup_mode_error_pct", max(result["mode_error"] for result in results) * 100)
    emit("step_retries", sum(result["retries"] for result in results), "{:d}")
    emit("cpu_min", sum(result["cpu_s"] for result in results) / 60)


def ring_report(env, curves, seeded):
    low, high = WINDOW
    levels = sorted(RING_LEVELS)
    hertz = {band: [curves[band][level]["hertz"] for level in levels] for band in BANDS}
    spans = [(curves[band][low]["hertz"], curves[band][high]["hertz"]) for band in BANDS]
    cpu = sum(point["cpu_s"] for band in BANDS for point in curves[band].values())

    # NOMINAL RANGE
    emit("f_min_ghz", min(span[0] for span in spans) / 1e9)
    emit("f_max_ghz", max(span[1] for span in spans) / 1e9)
    emit("overlap_min_pct", min(measure.band_overlap_pct(spans)))
    for band in BANDS:
        emit(f"f0375_band{band}_ghz", curves[band][PRESET_LEVEL]["hertz"] / 1e9)
        emit(f"kvco0375_band{band}_ghz_per_v", measure.slope_at(levels, hertz[band], PRESET_LEVEL) / 1e9)
    emit("bank_span", curves[7][PRESET_LEVEL]["hertz"] / curves[0][PRESET_LEVEL]["hertz"])
    emit("window_span_min", min(span[1] / span[0] for span in spans))
    emit("curve_reruns", sum(point["reruns"] for band in BANDS for point in curves[band].values()), "{:d}")
    emit("step_retries", sum(point["retries"] for band in BANDS for point in curves[band].values())
         + sum(result["retries"] for kind in seeded.values() for result in kind.values()), "{:d}")

    # LOCK POINTS
    preset = [curves[band][PRESET_LEVEL]["hertz"] for band in BANDS]
    for n in DIVIDE_RATIOS:
        target = n * REFERENCE_HZ
        band = min(measure.search_bands(preset, target), key=lambda band: abs(preset[band] - target))
        vlock = measure.log_level(levels, hertz[band], target)
        emit(f"lock_n{n}_band", band, "{:d}")
        emit(f"lock_n{n}_vc_v", vlock)
        emit(f"lock_n{n}_kvco_ghz_per_v", measure.slope_at(levels, hertz[band], vlock) / 1e9)
        if n == 16:
            ring_a = np.interp(vlock, levels, [curves[band][level]["ring_a"] for level in levels])
            supply_a = np.interp(vlock, levels, [curves[band][level]["supply_a"] for level in levels])
            emit("lock_n16_ring_ma", ring_a * 1e3)
            emit("lock_n16_regulator_ma", supply_a * 1e3)
            emit("lock_n16_power_mw", supply_a * env["vdd"] * 1e3)

    # START-UP
    startup, top = seeded["startup"], seeded["top"]
    cpu += sum(result["cpu_s"] for kind in seeded.values() for result in kind.values())
    failed = [seed for seed, result in startup.items() if not result["started"]]
    emit("startup_runs", len(startup), "{:d}")
    emit("startup_failures", len(failed), "{:d}")
    if failed:
        print(f"ring did not start: seeds {failed}", file=sys.stderr)
    else:
        emit("startup_slowest_ns", max(result["startup_s"] for result in startup.values()) * 1e9)

        # WORST REGULATOR SEED
        seeds = list(MISMATCH_SEEDS)
        offset_low = np.array([startup[seed]["vreg"] - low for seed in seeds])
        offset_high = np.array([top[seed]["vreg"] - high for seed in seeds])
        nominal_low, nominal_high = startup[0]["vreg"] - low, top[0]["vreg"] - high
        emit("f_min_worst_seed_ghz", max(startup[seed]["hertz"] for seed in seeds) / 1e9)
        emit("f_max_worst_seed_ghz", min(top[seed]["hertz"] for seed in seeds) / 1e9)
        emit("regulator_offset_030_nominal_mv", nominal_low * 1e3)
        emit("regulator_offset_045_nominal_mv", nominal_high * 1e3)
        emit("regulator_offset_sigma_mv", max(np.std(offset_low), np.std(offset_high)) * 1e3)
        emit("regulator_offset_worst_mv", max([*offset_low, *offset_high], key=abs) * 1e3)
        shifts = [(0.0, 0.0)] + [(offset_low[index] - nominal_low, offset_high[index] - nominal_high)
                                for index in range(len(seeds))]
        overlaps = []
        for shift_low, shift_high in shifts:
            shifted = [(measure.log_interpolate(levels, hertz[band], low + shift_low),
                        measure.log_interpolate(levels, hertz[band], high + shift_high)) for band in BANDS]
            overlaps.append(min(measure.band_overlap_pct(shifted)))
        emit("overlap_min_worst_seed_pct", min(overlaps))

        # Each seed moves every curve along VC by its own offset. The search counts at the
        # preset level, so it sees the shifted curves there too.
        margins = []
        for shift_low, shift_high in shifts:
            shift = (shift_low + shift_high) / 2
            at_preset = [measure.log_interpolate(levels, hertz[band], PRESET_LEVEL + shift) for band in BANDS]
            for n in DIVIDE_RATIOS:
                for band in measure.search_bands(at_preset, n * REFERENCE_HZ):
                    vlock = measure.log_level(levels, hertz[band], n * REFERENCE_HZ) - shift
                    margins.append((min(vlock - low, high - vlock), n, band))
        margin, n, band = min(margins)
        emit("lock_margin_mv", margin * 1e3)
        emit("lock_margin_n", n, "{:d}")
        emit("lock_margin_band", band, "{:d}")

    emit("cpu_min", cpu / 60)
    rows = [(band, level, curves[band][level]["hertz"]) for band in BANDS for level in levels]
    np.savetxt(env["dir"] / "curves.csv", rows, header="band vc_v f_hz", fmt=["%d", "%.4f", "%.6e"])
    seeds_rows = [(seed, result["startup_s"], result.get("hertz", np.nan), result.get("vreg", np.nan),
                   top[seed]["hertz"], top[seed]["vreg"]) for seed, result in sorted(startup.items())]
    np.savetxt(env["dir"] / "seeds.csv", seeds_rows, fmt="%.6e",
               header="seed startup_s f_band0_030_hz vreg_030_v f_band7_045_hz vreg_045_v")


# LOOP

PHASE_STEP = 50e-12
# A 0.1% step of the reference gives a peak phase error near 27 ps at tt in the
# model: inside the NEAR window (about 60 ps) and the detector's linear range,
# and some 20 times the cycle-to-cycle scatter of the transistor runs.
FREQUENCY_STEP = 1e-3
STEP_CYCLES = 20  # cycles in lock before the frequency step
RESPONSE_CYCLES = 20
RESTART = 25e-9
LOOP_TMAX = 5e-12  # maximum step of the loop and settling decks
SEARCH_TOLERANCE = 1e-4
NEAR_SETTLE = 2.5e-9
NEAR_OFFSETS = (-0.04, -0.02, 0.0, 0.02, 0.04)
LOOP_NAMES = ["time", "v(refo)", "v(fb)", "v(xdut.vc)", "v(xdut.vc1)", "v(xdut.vreg)", "v(near)", "v(clk0)",
              "v(clk90)", "v(xdut.up)", "v(dn)", "i(bdd)"]
LOOP_FILES = {"tetvane.spice": "circuits/tetvane.sp"}
SETTLING_NAMES = ["time", "v(refo)", "v(fb)", "v(vc)", "v(vc1)", "i(bdd)"]
SETTLING_FILES = {"oscillator.spice": "circuits/behavioural/oscillator.sp"}


def control_params(band, code, n=16):
    msel = n // 2 - 5
    values = {"msel0": msel & 1, "msel1": msel >> 1}
    values.update({f"band{bit}": (band >> bit) & 1 for bit in range(3)})
    values.update({f"icp{bit}": (code >> bit) & 1 for bit in range(5)})
    return values


# Loop runs in parallel threads all need the receiver delay. It is run once per corner, under a lock,
# because two runs in the one receiver folder let a thread read a wave file that the other was writing.
RECEIVER_LOCK = threading.Lock()


def receiver_delay(env):
    """Reference source edge to the detector input, through the receiver with its loads.

    The second and later calls at a corner return the first call's delay and no CPU time.
    """
    with RECEIVER_LOCK:
        if "receiver_delay_s" in env:
            return env["receiver_delay_s"], 0.0
        data = simulate(env, "receiver", "receiver.sp", "", 4e-9, ["time", "v(refsource)", "v(refo)"])
        half = env["vdd"] / 2
        source = measure.crossings(data["time"], data["v(refsource)"], half, "rise")
        detector = measure.crossings(data["time"], data["v(refo)"], half, "rise")
        if len(source) != 1 or len(detector) != 1:
            raise BenchError(f"receiver run: {len(source)} source and {len(detector)} detector edges, one each expected")
        env["receiver_delay_s"] = detector[0] - source[0]
        return env["receiver_delay_s"], data["cpu_s"]


def copy_files(env, folder, files):
    (env["dir"] / folder).mkdir(parents=True, exist_ok=True)
    for name, source in files.items():
        (env["dir"] / folder / name).write_text((REPO / source).read_text())


def loop_stimulus(values, tfirst, thold, stop, after_first=None, find_edge=None):
    """The deck's parameters. find_edge = (lag, receiver delay, length) lets the loop deck place the
    reference itself, lag behind its first feedback edge after the restart."""
    merged = {"tmax": f"{LOOP_TMAX * 1e12:.0f}p", "fstep": 0, "tstep": "0", **values}
    merged.update({name: f"{(tfirst + delay) * 1e12:.2f}p" for name, delay in (after_first or {}).items()})
    merged.update(tfirst=f"{tfirst * 1e12:.2f}p", thold=f"{thold * 1e12:.2f}p", tstop=f"{stop * 1e12:.0f}p")
    lag, receiver, length = find_edge or (0.0, 0.0, 0.0)
    control = {"findedge": int(find_edge is not None), "lag": f"{lag:.6e}", "receiver": f"{receiver:.6e}",
               "length": f"{length:.6e}"}
    return params_stimulus(merged, "".join(f".csparam {name}={value}\n" for name, value in control.items()))


def closed_loop(env, run, deck, files, names, values, start, lag=PHASE_STEP, length=None, first_edge=None,
                after_first=None):
    """Rerun a deck with the reference lag behind its first feedback edge after start.

    The first edge comes from a probe run of the same deck, unless first_edge
    gives it. The pump is held until 0.5 ns after that edge, so the first
    reference edge clears the detector and the loop starts from a phase error of
    minus lag. The run ends at 400 ns, or length after the first reference edge.
    after_first names parameters set to a time after the first reference edge.
    """
    copy_files(env, run, files)
    receiver, cpu = receiver_delay(env)
    if first_edge is None:
        first_edge, seconds = probe_edge(env, run + "_probe", deck, files, names, values, start)
        cpu += seconds
    tfirst = first_edge + lag - receiver
    thold = first_edge + 0.5e-9
    stop = 400e-9 if length is None else round(tfirst + length, 12)
    data = simulate(env, run, deck, loop_stimulus(values, tfirst, thold, stop, after_first), stop, names)
    data["cpu_s"] += cpu
    data.update(tfirst=tfirst, thold=thold, first_edge=first_edge)
    return data, receiver


EDGE_MARGIN = 15e-12  # the reference source must still be off when the run finds its feedback edge
REFERENCE_OFF = 1e-6  # first reference edge and end of the hold of a run that holds the loop open


def own_edge_loop(env, run, values, start, lag, length):
    """The whole deck with the reference lag behind its first feedback edge after start, found by the
    run itself, so no probe repeats the restart. The run stops length after the first reference edge."""
    copy_files(env, run, LOOP_FILES)
    receiver, cpu = receiver_delay(env)
    if lag - receiver < EDGE_MARGIN:
        raise BenchError(f"{run}: a lag of {lag * 1e12:.1f} ps behind a receiver of {receiver * 1e12:.1f} ps "
                         f"starts the reference before the run can find its feedback edge")
    stop = round(start + 2e-9 + lag + length + 0.1e-9, 12)
    stimulus = loop_stimulus(values, REFERENCE_OFF, REFERENCE_OFF, stop, find_edge=(lag, receiver, length))
    data = simulate(env, run, "loop.sp", stimulus, 0.0, [*LOOP_NAMES[1:], "v(firstedge)", "v(holdend)"])
    data["cpu_s"] += cpu

    # the deck's own placing, checked against the feedback edge in its waveform
    edges = measure.crossings(data["time"], data["v(fb)"], env["vdd"] / 2, "rise")
    edges = edges[edges > start]
    if not len(edges) or edges[0] > start + 2e-9:
        raise BenchError(f"{run}: no feedback edge within 2 ns of the restart")
    first_edge = edges[0]
    tfirst, thold = (float(data[name][-1]) * 1e-9 + REFERENCE_OFF for name in ("v(firstedge)", "v(holdend)"))
    before = data["time"] < first_edge
    if not np.all(data["v(firstedge)"][before] == 0.0):
        raise BenchError(f"{run}: the reference was placed before the first feedback edge")
    if abs(tfirst - (first_edge + lag - receiver)) > 0.05e-12 or abs(thold - (first_edge + 0.5e-9)) > 0.05e-12:
        raise BenchError(f"{run}: the deck placed the reference at {tfirst * 1e12:.2f} ps and the hold's end at "
                         f"{thold * 1e12:.2f} ps for a feedback edge at {first_edge * 1e12:.2f} ps")
    if data["time"][-1] < tfirst + length:
        raise BenchError(f"{run}: ngspice stopped at {data['time'][-1]:.4g} of {tfirst + length:.4g} s")
    data.update(tfirst=tfirst, thold=thold, first_edge=first_edge)
    return data, receiver


def probe_edge(env, run, deck, files, names, values, start):
    """The first feedback edge after start in a short run with the reference off and the pump held.

    Up to that edge a loop run is the same circuit from the same state.
    """
    copy_files(env, run, files)
    stop = round(start + 2e-9, 12)
    probe = simulate(env, run, deck, loop_stimulus(values, REFERENCE_OFF, REFERENCE_OFF, stop), stop, names)
    edges = measure.crossings(probe["time"], probe["v(fb)"], env["vdd"] / 2, "rise")
    edges = edges[edges > start]
    if len(edges) != 1:
        raise BenchError(f"{run}: {len(edges)} feedback edges within 2 ns of the restart, one expected")
    return edges[0], probe["cpu_s"]


def next_level(volts, hertz, target, slope):
    """Next control voltage of a lock search: along `slope` from the first point, then by the secant."""
    if len(volts) != len(hertz) or not volts:
        raise BenchError("the search needs one frequency for each voltage")
    if len(volts) > 1:
        slope = (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
    if not slope > 0:
        raise BenchError(f"the ring does not speed up with VC in the search: {list(zip(volts, hertz))}")
    return round(volts[-1] + (target - hertz[-1]) / slope, 6)


def whole_lock_search(env, band, code, guess, kvco, target):
    """The control voltage at which the whole transistor deck runs at the target, with the pump held.

    Each run releases the counter at RESTART and times three fb periods. The first
    step uses the ring's slope, the later ones the secant. The last run is also
    the probe of the loop runs: up to the first feedback edge it is the same.
    """
    values = dict(control_params(band, code), trestart=f"{RESTART * 1e9:.0f}n")
    stop = RESTART + 3.5 * PERIOD + 0.5e-9
    volts, hertz, cpu = [], [], 0.0
    level = guess
    for attempt in range(5):
        values["vlock"] = f"{level:.6f}"
        run = f"lock_search{attempt}"
        copy_files(env, run, LOOP_FILES)
        data = simulate(env, run, "loop.sp", loop_stimulus(values, REFERENCE_OFF, REFERENCE_OFF, stop), stop, ["v(fb)"])
        cpu += data["cpu_s"]
        edges = measure.crossings(data["time"], data["v(fb)"], env["vdd"] / 2, "rise")
        edges = edges[edges > RESTART]
        if len(edges) < 4:
            raise BenchError(f"{run}: {len(edges)} feedback edges after the restart, 4 needed")
        measured = 16 * 3 / (edges[3] - edges[0])
        volts.append(level)
        hertz.append(measured)
        emit(f"search{attempt}_error_ppm", (measured / target - 1) * 1e6)
        if abs(measured / target - 1) < SEARCH_TOLERANCE:
            return level, edges[0], list(zip(volts, hertz)), cpu
        level = next_level(volts, hertz, target, kvco)
        if not WINDOW[0] <= level <= WINDOW[1]:
            raise BenchError(f"lock search left the window at {level} V: {list(zip(volts, hertz))}")
    raise BenchError(f"no whole-deck lock voltage within {SEARCH_TOLERANCE:.0e}: {list(zip(volts, hertz))}")


def lock_band_fit(env, jobs, band, coarse, target, tmax):
    """Ring points of the lock band near its lock voltage, the lock voltage and the cubic through them.

    The points settle for NEAR_SETTLE, and two lie 1.5 mV either side of the lock
    voltage, so the table the model reads is good to about 1e-4 there. No point
    is kept within 0.5 mV of it: the model steps its ring phase in 1 ps pieces
    while VC sits on a breakpoint of the ring table, which makes a long run in
    lock take minutes.
    """
    levels, hertz = coarse
    estimate = float(np.interp(target, hertz, levels))

    def measure_levels(points):
        def one(level):
            guess = 0.9 * float(np.interp(level, levels, hertz))
            return ring_level(env, band, level, guess, tmax=tmax, settle=NEAR_SETTLE,
                              run=f"near_band{band}_vc{level * 1000:.2f}")
        with ThreadPoolExecutor(jobs) as pool:
            return list(pool.map(one, points))

    def cubic(results, centre):
        offsets = np.array([result[1] - centre for result in results])
        found = np.array([result[2] for result in results])
        coefficients = np.polyfit(offsets, found, 3)
        residual = np.max(np.abs(np.polyval(coefficients, offsets) / found - 1))
        if residual > 1e-3:
            raise BenchError(f"cubic fit of band {band} misses a point by {residual:.2%}")
        roots = [root.real for root in np.roots(coefficients - [0, 0, 0, target])
                 if abs(root.imag) < 1e-12 and offsets.min() <= root.real <= offsets.max()]
        if len(roots) != 1:
            raise BenchError(f"band {band} meets {target / 1e9:.3f} GHz {len(roots)} times near {centre:.4f} V")
        return centre + roots[0], coefficients

    first = measure_levels([round(estimate + offset, 5) for offset in NEAR_OFFSETS])
    vlock, _ = cubic(first, estimate)
    second = measure_levels([round(vlock + offset, 6) for offset in (-0.0015, 0.0015)])
    results = sorted([result for result in first if abs(result[1] - vlock) > 0.0005] + second,
                     key=lambda result: result[1])
    vlock, _ = cubic(results, vlock)
    vlock = round(vlock, 6)
    _, (k3, k2, k1, f0) = cubic(results, vlock)
    fit = {"f0": f0, "k1": k1, "k2": k2, "k3": k3, "v0": vlock}
    near = ([result[1] for result in results], [result[2] for result in results])
    return near, vlock, fit, sum(result[-1] for result in results)


def merged_table(coarse, near):
    """A band's table from coarse levels with the near-lock points put in their place."""
    low, high = min(near[0]), max(near[0])
    points = [(v, f) for v, f in zip(*coarse) if v < low - 1e-9 or v > high + 1e-9] + list(zip(*near))
    points.sort()
    volts, hertz = [point[0] for point in points], [point[1] for point in points]
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"the merged ring table does not rise with VC: {points}")
    return volts, hertz


def loop_blocks(env, jobs, tmax):
    """The model's parameters for the loop comparison: every block, each band at the window's ends and the
    preset level, and the lock band of N = 16 near its lock voltage."""
    cells_filter = filter_values(env["cells"], env["rscale"], env["cscale"])
    with ThreadPoolExecutor(jobs) as pool:
        detector_job = pool.submit(detector_block, env)
        preset_job = pool.submit(preset_block, env)
        pump_job = pool.submit(pump_block, env, 1)
        detector, charge, detector_cpu = detector_job.result()
        preset, _, preset_cpu = preset_job.result()
        pump, _, pump_cpu = pump_job.result()
    levels = sorted({WINDOW[0], round(preset["level_v"], 3), WINDOW[1]})
    rings, ring_cpu = ring_tables(env, jobs, levels)
    target = 16 * REFERENCE_HZ
    band, _ = search_lock(rings, preset["level_v"], target)
    near, vlock, fit, near_cpu = lock_band_fit(env, jobs, band, rings[band], target, tmax)
    rings[band] = merged_table(rings[band], near)
    with ThreadPoolExecutor(jobs) as pool:
        regulator_job = pool.submit(regulator_block, env, band, vlock)
        divider_job = pool.submit(divider_block, env, band, vlock, target)
        regulator, regulator_cpu = regulator_job.result()
        divider, divider_cpu = divider_job.result()
    run = f"loop bench, {env['name']}, schematic, for the comparison"
    detector.update(detector_excess(detector, charge, pump))
    content = model_parameters(env, run, cells_filter, pump, detector, preset, regulator, rings, divider, code_table())
    path = write_parameters(env["dir"] / f"loop_model_{env['name']}.json", content)
    cpu = detector_cpu + preset_cpu + pump_cpu + ring_cpu + near_cpu + regulator_cpu + divider_cpu
    parameters = model.load_parameters(path)
    emit_charge(charge, parameters)
    return parameters, band, vlock, fit, cpu


def model_response(parameters, data, vc_name, vc1_name, band, code, threshold):
    """The model from the run's state at its first feedback edge, fed with the run's own reference edges:
    its reference edges and phase error per cycle."""
    ref_rises = measure.crossings(data["time"], data["v(refo)"], threshold, "rise")
    ref_falls = measure.crossings(data["time"], data["v(refo)"], threshold, "fall")
    start = data["first_edge"] - parameters.divider_delay
    vc, vc1 = (float(np.interp(start, data["time"], data[name])) for name in (vc_name, vc1_name))
    run = model.simulate(parameters, ref_rises, ref_falls, stop=float(data["time"][-1]),
                         controls=[(data["thold"], {"hold": False})], n=16, band=band, code=code, vc=vc, vc1=vc1,
                         vreg=vc, enable=True, preset=False, hold=True, restart=False, time=start)
    paired = np.isfinite(run.phase_error)
    return run.ref_rises[paired], run.phase_error[paired]


def transistor_response(env, data):
    threshold = env["vdd"] / 2
    ref = measure.crossings(data["time"], data["v(refo)"], threshold, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], threshold, "rise")
    return measure.pair_edges(ref, fb, PERIOD)


def step_run(env, kind, values, first_edge, length, lag, after_first=None):
    """One closed-loop run at this corner: the whole deck at tt, the behavioural settling deck elsewhere."""
    if env["name"] == "tt":
        data, _ = closed_loop(env, kind, "loop.sp", LOOP_FILES, LOOP_NAMES, values, RESTART, lag=lag,
                              length=length, first_edge=first_edge, after_first=after_first)
        data.update(vc_name="v(xdut.vc)", vc1_name="v(xdut.vc1)")
    else:
        data, _ = closed_loop(env, kind, "settling.sp", SETTLING_FILES, SETTLING_NAMES, values, RESTART, lag=lag,
                              length=length, first_edge=first_edge, after_first=after_first)
        data.update(vc_name="v(vc)", vc1_name="v(vc1)")
    return data


def settle_cycles(parameters, band, code):
    """Reference cycles after a PHASE_STEP step until the model's phase error stays within half the lock
    window. The model starts at its own lock voltage, so that its run is a pure phase step as the circuit's
    is: started at the circuit's lock voltage, the model's ring table (600 ppm off there at tt) adds a
    frequency step and about 20 cycles."""
    state = model.lock_state(parameters, 16, band, code)
    rises, falls = model.reference_edges(parameters.divider_delay, 100, PERIOD, step_index=1,
                                         phase_step=PHASE_STEP)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + PERIOD / 4, **state)
    outside = np.flatnonzero(~(np.abs(run.phase_error) <= LOCK_WINDOW / 2))
    if len(outside) and outside[-1] >= len(rises) - 1:
        raise BenchError("the model does not settle within 100 cycles of a phase step")
    return int(outside[-1]) + 1 if len(outside) else 1


def loop(env, jobs):
    target = 16 * REFERENCE_HZ
    parameters, band, vlock, fit, cpu = loop_blocks(env, jobs, LOOP_TMAX)
    code = parameters.code(16, band)
    emit("lock_band", band, "{:d}")
    emit("lock_vc_v", vlock)
    emit("pump_code", code, "{:d}")
    emit("kvco_lock_ghz_per_v", fit["k1"] / 1e9)
    values = control_params(band, code)
    values["trestart"] = f"{RESTART * 1e9:.0f}n"

    if env["name"] == "tt":
        vlock, first_edge, steps, seconds = whole_lock_search(env, band, code, vlock, fit["k1"], target)
        emit("whole_lock_vc_v", vlock)
        emit("whole_lock_runs", len(steps), "{:d}")
        emit("lock_search_cpu_min", seconds / 60)
        values["vlock"] = f"{vlock:.6f}"
        run_name, prefix = "whole transistor loop", ""
    else:
        values.update(fit, vlock=f"{vlock:.6f}", tstart=f"{RESTART * 1e9:.0f}n")
        first_edge, seconds = probe_edge(env, "settling_probe", "settling.sp", SETTLING_FILES, SETTLING_NAMES,
                                         values, RESTART)
        run_name = "behavioural settling run (detector, pump, filter and preset on transistors)"
        prefix = "behavioural_"
    cpu += seconds

    # Both runs start from vlock: the phase step from a 50 ps lag, the frequency step from aligned edges.
    cycles = settle_cycles(parameters, band, code) + LOCK_CYCLES + 2
    emit("phase_step_cycles", cycles, "{:d}")
    frequency_length = (STEP_CYCLES + RESPONSE_CYCLES) * PERIOD - PERIOD / 4
    values_step = dict(values, fstep=FREQUENCY_STEP * REFERENCE_HZ)
    with ThreadPoolExecutor(min(jobs, 2)) as pool:
        phase_job = pool.submit(step_run, env, "phase_step", values, first_edge, cycles * PERIOD - PERIOD / 4,
                                PHASE_STEP)
        frequency_job = pool.submit(step_run, env, "frequency_step", values_step, first_edge, frequency_length,
                                    0.0, {"tstep": (STEP_CYCLES - 0.5) * PERIOD})
        phase, frequency = phase_job.result(), frequency_job.result()
    cpu += phase["cpu_s"] + frequency["cpu_s"]

    # lock from the phase step, static phase error from the cycles before the frequency step
    locked, _ = settle_figures(env, phase, phase["vc_name"], prefix)
    t_ref, error = transistor_response(env, frequency)
    before = t_ref < frequency["tfirst"] + (STEP_CYCLES - 0.5) * PERIOD
    final = measure.static_phase_error(t_ref[before], t_ref[before] + error[before], PERIOD, LOCK_CYCLES)
    print(f"phase step run: {run_name}", flush=True)
    emit("phase_step_run_cpu_min", phase["cpu_s"] / 60)
    print(f"frequency step run: {run_name}", flush=True)
    emit("frequency_step_run_cpu_min", frequency["cpu_s"] / 60)
    emit("static_phase_error_nominal_ps", final * 1e12)

    # model against transistors
    threshold = env["vdd"] / 2
    step_at = frequency["tfirst"] + (STEP_CYCLES - 0.5) * PERIOD
    emit("phase_step_error_pct", comparison(env, parameters, phase, band, code, threshold, "phase_step"))
    raw, relative = comparison(env, parameters, frequency, band, code, threshold, "frequency_step", step_at=step_at)
    emit("frequency_step_error_pct", relative)
    emit("frequency_step_error_raw_pct", raw)

    if env["name"] == "tt":
        emit("transistor_locked", locked, "{:d}")
    else:
        cycles_right, seconds = ten_cycles(env, control_params(band, code) | {"vlock": f"{vlock:.6f}",
                                                                              "trestart": values["trestart"]})
        print("ten cycles run: whole transistor loop", flush=True)
        emit("ten_cycles_run_cpu_min", seconds / 60)
        cpu += seconds
        locked = int(locked and cycles_right)
    emit("locked", locked, "{:d}")
    emit("cpu_min", cpu / 60)

    # detector and pump offsets of the mismatch seeds
    nominal, shifts, seconds = offsets(env, jobs, vlock, code)
    emit("offset_nominal_ps", nominal * 1e12)
    emit("offset_shift_sigma_ps", np.std(shifts) * 1e12)
    if locked:
        # the static phase error of the worst seed: the closed-loop figure moved by that seed's offset
        worst = max((final + shift for shift in shifts), key=abs)
        emit("static_phase_error_ps", worst * 1e12)
    emit("total_cpu_min", total_cpu() / 60)
    return locked


WHOLE_CYCLES = 60  # fixed length: this run has no model to size it


def whole_loop(env, jobs):
    """The whole transistor loop at N = 16 from its own lock voltage with a 50 ps phase step: lock, static
    phase error and power, without the model. It needs no detector figure, so it runs where the detector's
    lock pulses stay under VDD/2 and the loop bench cannot time them (wire loads doubled at tt)."""
    target = 16 * REFERENCE_HZ
    preset, _, cpu = preset_block(env)
    rings, seconds = ring_tables(env, jobs, sorted({WINDOW[0], round(preset["level_v"], 3), WINDOW[1]}))
    band, _ = search_lock(rings, preset["level_v"], target)
    _, vlock, fit, near_cpu = lock_band_fit(env, jobs, band, rings[band], target, LOOP_TMAX)
    table = code_table()
    code = table["code"][table["n"].index(16)][band]
    emit("lock_band", band, "{:d}")
    emit("pump_code", code, "{:d}")
    vlock, first_edge, steps, search_cpu = whole_lock_search(env, band, code, vlock, fit["k1"], target)
    emit("whole_lock_vc_v", vlock)
    values = dict(control_params(band, code), vlock=f"{vlock:.6f}", trestart=f"{RESTART * 1e9:.0f}n")
    data = step_run(env, "phase_step", values, first_edge, WHOLE_CYCLES * PERIOD - PERIOD / 4, PHASE_STEP)
    print("phase step run: whole transistor loop", flush=True)
    locked, final = settle_figures(env, data, data["vc_name"], "")
    emit("locked", locked, "{:d}")
    if locked:
        emit("static_phase_error_nominal_ps", final * 1e12)
    emit("cpu_min", (cpu + seconds + near_cpu + search_cpu + data["cpu_s"]) / 60)
    return locked


def ten_cycles(env, values):
    """Ten reference cycles on transistors from the lock voltage: the count and the sign of the correction."""
    data, _ = own_edge_loop(env, "ten", values, 25e-9, PHASE_STEP, 10 * PERIOD - 1e-9)
    threshold = env["vdd"] / 2
    ref = measure.crossings(data["time"], data["v(refo)"], threshold, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], threshold, "rise")
    inside = fb[(fb >= ref[0] - PERIOD / 2) & (fb < ref[-1] + PERIOD / 2)]
    t_ref, error = measure.pair_edges(ref, fb, PERIOD)
    count_right = len(ref) == 10 and len(inside) == 10 and len(t_ref) == 10

    # Every cycle whose error is clearly off zero must pump toward it: up longer while feedback is late.
    # The first cycle is left out, because its reference edge clears what the detector held from power-up.
    up = measure.pulses(data["time"], data["v(xdut.up)"], threshold)
    down = measure.pulses(data["time"], data["v(dn)"], threshold)
    net = np.concatenate(([np.nan], measure.net_pulse(t_ref[1:], up, down, PERIOD)))
    judged = np.abs(error) >= 10e-12
    judged[0] = False
    sign_right = bool(np.any(judged)) and bool(np.all(np.sign(net[judged]) == np.sign(error[judged])))
    change = measure.drift_corrected_change(data["time"], data["v(xdut.vc1)"], data["tfirst"], data["time"][-1], 10e-9)

    emit("ten_reference_edges", len(ref), "{:d}")
    emit("ten_feedback_edges", len(inside), "{:d}")
    emit("ten_first_error_ps", error[0] * 1e12)
    emit("ten_last_error_ps", error[-1] * 1e12)
    emit("ten_cycles_judged", int(np.count_nonzero(judged)), "{:d}")
    emit("ten_sign_right", int(sign_right), "{:d}")
    emit("ten_correction_uv", change * 1e6)
    np.savetxt(env["dir"] / "ten_cycles.csv", np.column_stack([t_ref, error, net]), header="t_ref_s error_s net_pulse_s",
               fmt="%.6e")
    return bool(count_right and sign_right), data["cpu_s"]


def mismatched(cells, seed, sigma=MISMATCH_SIGMA, blocks=MATCHED_BLOCKS):
    """The cell netlist with a threshold offset drawn for every device of the named blocks."""
    if seed == 0:
        return cells
    draw = np.random.default_rng(seed)
    lines, inside = [], None
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside in blocks and line.startswith("N"):
            body, mark, comment = line.partition(" $ ")
            line = f"{body} delvtrand={draw.normal(0.0, sigma):.5e}{mark}{comment}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def offset_seed(env, seed, vlock, code, centre=0.0):
    """Phase offset (feedback minus reference) at which the detector and pump put no net charge on VC.

    Three cycles from the operating point, with the feedback OFFSET_STEP before, at and after
    centre, and the zero of the parabola through their charges. A zero that lands more than
    two steps from centre is measured again around itself.
    """
    cpu = 0.0
    for _ in range(2):
        shifts = [centre - OFFSET_STEP, centre, centre + OFFSET_STEP]
        stop = round(OFFSET_FIRST + 2 * PERIOD + 3e-9, 12)
        values = dict(control_params(0, code), vlock=vlock, tfirst=f"{OFFSET_FIRST * 1e12:.0f}p",
                      tmax=f"{OFFSET_MAX_STEP * 1e12:.0f}p", tstop=f"{stop * 1e12:.0f}p",
                      shift0=f"{shifts[0] * 1e12:.4f}p", step1=f"{OFFSET_STEP * 1e12:.4f}p",
                      step2=f"{OFFSET_STEP * 1e12:.4f}p")
        stimulus = "".join(f".param {name}={value}\n" for name, value in values.items())
        data = simulate(env, f"offset_seed{seed}", "offset.sp", stimulus, stop, ["time", "i(vc)"],
                        cells=mismatched(env["cells"], seed))
        cpu += data["cpu_s"]

        # each cycle from 1 ns before its rising edges to 1 ns after its falling edges
        charges = [measure.charge(data["time"], data["i(vc)"], round(edge - 1e-9, 12), round(edge + 3e-9, 12))
                   for edge in OFFSET_FIRST + PERIOD * np.arange(3)]
        offset = measure.balance_shift(shifts, charges)
        if abs(offset - centre) <= 2 * OFFSET_STEP:
            return seed, offset, cpu
        centre = offset
    raise BenchError(f"offset seed {seed}: no zero of the charge within {2 * OFFSET_STEP * 1e12:.0f} ps of {centre * 1e12:.2f} ps")


def offsets(env, jobs, vlock, code):
    """The balance offset without mismatch, and each seed's offset less it."""
    _, nominal, cpu = offset_seed(env, 0, vlock, code)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda seed: offset_seed(env, seed, vlock, code, nominal), MISMATCH_SEEDS))
    shifts = [offset - nominal for _, offset, _ in results]
    cpu += sum(result[-1] for result in results)
    emit("offset_worst_shift_ps", max(shifts, key=abs) * 1e12)
    emit("offset_cpu_min", cpu / 60)
    return nominal, shifts, cpu


def settle_figures(env, data, vc_name, prefix):
    """Lock verdict, static phase error, settling and power of a closed-loop run."""
    threshold = env["vdd"] / 2
    ref = measure.crossings(data["time"], data["v(refo)"], threshold, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], threshold, "rise")
    verdict = measure.lock_check(ref, fb, PERIOD, LOCK_WINDOW, LOCK_CYCLES)
    locked = int(verdict["locked"])
    t_ref, error = measure.pair_edges(ref, fb, PERIOD)
    power = measure.mean_power(data["time"], data["i(bdd)"], env["vdd"], ref[-LOCK_CYCLES - 1], ref[-1])

    final = None
    if locked:
        final = measure.static_phase_error(ref, fb, PERIOD, LOCK_CYCLES)
        emit(prefix + "settling_ns", measure.settling_time(t_ref, error - final, 5e-12) * 1e9)
    if prefix:
        emit(prefix + "locked", locked, "{:d}")
    emit(prefix + "initial_error_ps", error[0] * 1e12)
    emit(prefix + "max_abs_error_last_ps", verdict["max_abs_err"] * 1e12)
    emit(prefix + "fb_count_last", verdict["fb_count"], "{:d}")
    emit(prefix + "power_mw", power * 1e3)
    np.savetxt(env["dir"] / f"{prefix}phase_error.csv", np.column_stack([t_ref, error]), header="t_ref_s error_s", fmt="%.6e")
    keep = np.linspace(0, len(data["time"]) - 1, 4000).astype(int)
    np.savetxt(env["dir"] / f"{prefix}control.csv", np.column_stack([data["time"][keep], data[vc_name][keep]]), header="time_s vc_v", fmt="%.6e")
    return locked, final


def comparison(env, parameters, data, band, code, threshold, name, step_at=None):
    """Agreement of the model with a run, in percent of the run's largest phase error. With step_at, the
    raw figure and the one in which each response is taken from its own mean over the LOCK_CYCLES cycles
    before the step."""
    t_ref, error = transistor_response(env, data)
    model_ref, model_error = model_response(parameters, data, data["vc_name"], data["vc1_name"], band, code,
                                            threshold)
    index = np.searchsorted(model_ref, t_ref).clip(0, len(model_ref) - 1)
    matched = np.where(np.abs(model_ref[index] - t_ref) < PERIOD / 4, model_error[index], np.nan)
    np.savetxt(env["dir"] / f"{name}_comparison.csv", np.column_stack([t_ref, error, matched]),
               header="t_ref_s transistor_s model_s", fmt="%.6e")
    raw = measure.agreement_pct(t_ref, error, model_ref, model_error, PERIOD)
    if step_at is None:
        return raw
    before = (t_ref < step_at) & (t_ref >= step_at - LOCK_CYCLES * PERIOD)
    model_before = (model_ref < step_at) & (model_ref >= step_at - LOCK_CYCLES * PERIOD)
    relative = measure.agreement_pct(t_ref, error - np.mean(error[before]), model_ref,
                                     model_error - np.mean(model_error[model_before]), PERIOD)
    return raw, relative


# BLOCKS
# Block figures for the loop model, measured through each subcircuit's ports.
# The model and loop benches share these functions.

SWEEP = (0.20, 0.60)  # VC range of the DC tables
CLAMP_CURRENT = 10e-9  # clamp level: where the preset block drives this much into VC
RING_STEPS = 50  # time steps per ring period
RING_SETTLE = 0.5e-9
RING_CYCLES = 3
RING_STEP_MAX = 20e-12
RING_STEP_SAFE = 10e-12
RING_SHRINKS = (1.0, 0.5, 0.25)
RING_FIRST_GUESS_HZ = 2e9
RING_THRESHOLD = 0.20  # with RING_EXPONENT, a frequency law steeper than the ring's
RING_EXPONENT = 3.0
# Skews 2.5 ps apart out to 25 ps. The model takes its charge per cycle against the skew from these
# cycles, and the runt pulses bend that curve most within 20 ps of alignment. At ss_hot the receiver
# puts the reference 7 ps late, and only the cycles within about 10 ps of alignment give both pulses
# at mid-swing for the on-time fit.
DETECTOR_SKEWS_NEAR_PS = (0, 0, *(sign * 2.5 * step for step in range(1, 11) for sign in (-1, 1)))
DETECTOR_SKEWS_PS = (*DETECTOR_SKEWS_NEAR_PS, *(sign * skew for skew in range(30, 151, 10) for sign in (1, -1)))
REGULATOR_STEP = 5e-3


def params_stimulus(values, extra=""):
    return "".join(f".param {name}={value}\n" for name, value in values.items()) + extra


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text, names):
    """A SPICE value or {expression} of numbers with suffixes, names, + - * / and parentheses."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    pattern = r"(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*"

    def number(match):
        value = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
        return repr(value)

    python = re.sub(pattern, number, expression.lower())
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise BenchError(f"cannot read the value {text!r}") from None

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = evaluate(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = evaluate(node.left), evaluate(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.nan}[type(node.op)]
        raise BenchError(f"cannot read the value {text!r}")

    value = evaluate(tree)
    if not math.isfinite(value):
        raise BenchError(f"the value {text!r} is not finite")
    return value


def filter_values(cells, rscale, cscale, wscale=1.0):
    """R, C1 and C2 of the filter cell (ports vc vc1 vss) as the cell netlist gives them at this corner."""
    lines, inside, ports = [], False, None
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "filter":
            inside, ports = True, [word.lower() for word in words[2:]]
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and not words[0].startswith("*"):
            lines.append(words)
    else:
        if not inside:
            raise BenchError("the cell netlist has no filter subcircuit")
        raise BenchError("the filter subcircuit has no .ends")
    if ports != ["vc", "vc1", "vss"]:
        raise BenchError(f"the filter's ports are {ports}, not vc vc1 vss")

    names = {"rscale": rscale, "cscale": cscale, "wscale": wscale}
    values = {"r": 0.0, "c1": 0.0, "c2": 0.0}
    for words in lines:
        kind = words[0][0].lower()
        if words[0].lower() == ".param":
            continue
        if kind not in "rc" or len(words) < 4:
            raise BenchError(f"the filter holds an element that is not a resistor or capacitor: {' '.join(words)}")
        nodes = frozenset(word.lower() for word in words[1:3])
        value = spice_value(words[3], names)
        if kind == "r" and nodes == {"vc", "vc1"}:
            if values["r"]:
                raise BenchError("the filter holds more than one resistor")
            values["r"] = value
        elif kind == "c" and nodes == {"vc1", "vss"}:
            values["c1"] += value
        elif kind == "c" and nodes == {"vc", "vss"}:
            values["c2"] += value
        else:
            raise BenchError(f"the filter element {words[0]} is not R from vc to vc1 or C to vss")
    missing = [name for name, value in values.items() if value <= 0]
    if missing:
        raise BenchError(f"the filter has no {', '.join(missing)}")
    return {"r_ohm": values["r"], "c1_f": values["c1"], "c2_f": values["c2"]}


def dc_run(env, run, deck, values, sweep, step, names):
    low, high = sweep
    stimulus = params_stimulus(values, f".dc {'vvc' if deck == 'pumpdc.sp' else 'vsweep'} {low} {high} {step}\n")
    data = simulate(env, run, deck, stimulus, high, names, scale="v-sweep")
    expected = round((high - low) / step) + 1
    if len(data["v-sweep"]) != expected:
        raise BenchError(f"{run}: {len(data['v-sweep'])} sweep points, {expected} expected")
    return data


def preset_block(env):
    """Preset level and output resistance, and the current into VC with preset off, clamps included."""
    off = dc_run(env, "preset_off", "presetdc.sp", {"pre": 0}, SWEEP, 0.002, ["i(vvc)", "i(vvc1)"])
    on = dc_run(env, "preset_on", "presetdc.sp", {"pre": 1}, SWEEP, 0.001, ["i(vvc)", "i(vvc1)"])
    volts = off["v-sweep"]
    leak = off["i(vvc)"] + off["i(vvc1)"]

    # follower level and the resistance into VC1, which sets the time constant with C1
    level = measure.zero_crossing(on["v-sweep"], on["i(vvc)"] + on["i(vvc1)"])
    near = np.abs(on["v-sweep"] - level) <= 0.003
    slope, _ = np.polyfit(on["v-sweep"][near], on["i(vvc1)"][near], 1)
    if slope >= 0:
        raise BenchError("the preset follower does not pull VC1 toward its level")

    # clamp levels, where the block drives CLAMP_CURRENT into VC
    inside = (volts >= WINDOW[0]) & (volts <= WINDOW[1])
    if np.any(np.abs(leak[inside]) >= CLAMP_CURRENT):
        raise BenchError("a clamp conducts inside the control window")
    below, above = volts <= WINDOW[0], volts >= WINDOW[1]
    low = measure.zero_crossing(volts[below], leak[below] - CLAMP_CURRENT)
    high = measure.zero_crossing(volts[above], leak[above] + CLAMP_CURRENT)
    figures = {"level_v": level, "r_ohm": -1 / slope, "vc_v": volts, "leak_a": leak}
    return figures, (low, high), off["cpu_s"] + on["cpu_s"]


def pump_block(env, jobs, code=PUMP_CODE):
    """Up and down currents at a code, and the leakage into VC in hold for every up and down state."""
    bits = {f"icp{bit}": (code >> bit) & 1 for bit in range(5)}
    states = {"up": (1, 0, 0), "down": (0, 1, 0)}
    states.update({f"hold{up}{down}": (up, down, 1) for up in (0, 1) for down in (0, 1)})

    def one(name):
        up, down, hold = states[name]
        values = dict(bits, up=up, dn=down, hold=hold)
        return name, dc_run(env, f"pump_{name}", "pumpdc.sp", values, SWEEP, 0.01, ["i(vvc)"])

    with ThreadPoolExecutor(jobs) as pool:
        runs = dict(pool.map(one, states))
    volts = runs["up"]["v-sweep"]
    up, down = runs["up"]["i(vvc)"], -runs["down"]["i(vvc)"]
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("the pump's up or down current has the wrong sign somewhere in the sweep")
    inside = (volts >= WINDOW[0] - 1e-9) & (volts <= WINDOW[1] + 1e-9)
    hold_worst = max(float(np.max(np.abs(runs[name]["i(vvc)"][inside]))) for name in states if name.startswith("hold"))

    # A stopped reference leaves DN on, so the table is that state's leakage.
    figures = {"code": code, "vc_v": volts, "up_a": up, "down_a": down,
               "hold_vc_v": volts, "hold_leak_a": runs["hold01"]["i(vvc)"]}
    return figures, hold_worst, sum(run["cpu_s"] for run in runs.values())


def skew_function(skews, first, period):
    """ngspice function shift(t): the feedback offset of each cycle, stepped between cycles."""
    terms, previous = [], 0.0
    for cycle, skew in enumerate(skews):
        change = skew - previous
        if change:
            terms.append(f"{change:.6e} * 0.5 * (1 + tanh((t - {first + (cycle - 0.25) * period:.6e}) / 50p))")
        previous = skew
    return ".func shift(t) = " + (" + ".join(terms) if terms else "0") + "\n"


def detector_block(env, skews_ps=DETECTOR_SKEWS_PS):
    """Detector on-time with the clocks aligned, the half-width of its NEAR window, and the charge that the
    pump puts on VC in a cycle against the skew of the clocks (at the pump's code 14 and VC held)."""
    first = 20e-9
    skews = [skew * 1e-12 for skew in skews_ps]
    stop = first + len(skews) * PERIOD
    names = ["v(refo)", "v(fb)", "v(up)", "v(dn)", "v(near)", "i(vvc)"]
    # The run takes the loop decks' step, because the runt pulses' charge depends on it: at ss_hot the
    # charge near 20 ps of skew lay 0.2 to 0.3 fC further from the ideal pulses' at 10 ps than at 5 ps,
    # and 2.5 ps agreed with 5 ps within 0.01 fC. The offset runs' tighter tolerances keep the step from
    # collapsing at IBIAS (5 ps alone stopped there at 68 ns at ff_cold).
    values = {"tfirst": f"{first * 1e9:.0f}n", "vlevel": sum(WINDOW) / 2, "tstop": f"{stop * 1e12:.0f}p",
              "tmax": f"{LOOP_TMAX * 1e12:.0f}p"}
    data = simulate(env, "detector", "detector.sp", skew_function(skews, first, PERIOD) + params_stimulus(values)
                    + ".options abstol=1e-13 chgtol=1e-17\n", stop, names)
    threshold = env["vdd"] / 2
    ref = measure.crossings(data["time"], data["v(refo)"], threshold, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], threshold, "rise")
    t_ref, skew = measure.pair_edges(ref, fb, PERIOD)
    if len(t_ref) != len(skews):
        raise BenchError(f"detector run: {len(t_ref)} paired cycles, {len(skews)} expected")
    up = measure.pulses(data["time"], data["v(up)"], threshold)
    down = measure.pulses(data["time"], data["v(dn)"], threshold)

    # The first cycle clears what the detector held from power-up and is left out.
    # The lock pulses are runts, so near 20 ps of skew the later side's pulse may
    # not reach VDD/2; such a cycle gives no overlap, but its charge still counts.
    overlap_skews, overlaps, near, charges = [], [], [], []
    for edge, cycle_skew in zip(t_ref[1:], skew[1:]):
        pair = []
        for train in (up, down):
            found = train[np.abs(train[:, 0] - edge) < PERIOD / 4]
            if len(found) > 1:
                raise BenchError(f"detector run: {len(found)} pulses at the reference edge at {edge:.4g} s")
            pair.append(found[0] if len(found) else None)
        if all(pulse is not None for pulse in pair):
            overlap_skews.append(cycle_skew)
            overlaps.append(measure.overlap(*pair))
        elif abs(cycle_skew) < 5e-12:
            raise BenchError(f"detector run: no pulse pair at the aligned reference edge at {edge:.4g} s")
        near.append(bool(np.interp(edge + 0.9 * PERIOD, data["time"], data["v(near)"]) > threshold))
        charges.append(measure.charge(data["time"], data["i(vvc)"], edge - PERIOD / 4,
                                      min(edge + 0.75 * PERIOD, data["time"][-1])))
    reset, _ = measure.line_near_zero(overlap_skews, overlaps, 30e-12)
    early, late = measure.window_edges(skew[1:], near)
    offset, gain = measure.line_near_zero(skew[1:], charges, 35e-12)
    np.savetxt(env["dir"] / "detector.csv", np.column_stack([skew[1:], near, charges]),
               header="skew_s near charge_c", fmt="%.6e")
    extra = {"near_early_s": early, "near_late_s": late, "charge_offset_c": offset, "charge_gain_a": gain,
             "skew_s": skew[1:], "charge_c": np.array(charges)}
    return {"reset_s": reset, "near_window_s": (early + late) / 2}, extra, data["cpu_s"]


def detector_excess(detector, extra, pump):
    """The detector run's charge per cycle beyond the model's ideal pulses, against the skew.

    With the feedback late by s, the model's UP pulse lasts s plus the reset time and its DN pulse the
    reset time (the other way round with the feedback early), at the pump's currents at the run's VC.
    Near aligned clocks the later pulse is a runt and the transistor charge departs from that most.
    """
    level = sum(WINDOW) / 2
    up = float(np.interp(level, pump["vc_v"], pump["up_a"]))
    down = float(np.interp(level, pump["vc_v"], pump["down_a"]))
    skew = np.asarray(extra["skew_s"], dtype=float)
    reset = detector["reset_s"]
    ideal = up * (reset + np.maximum(skew, 0.0)) - down * (reset + np.maximum(-skew, 0.0))
    order = np.argsort(skew)
    if np.any(np.diff(skew[order]) <= 0):
        raise BenchError("detector run: two cycles have the same skew, so the excess charge is not a function of it")
    excess = np.asarray(extra["charge_c"], dtype=float) - ideal
    return {"vc_v": level, "skew_s": skew[order], "excess_c": excess[order]}


def band_values(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(3)}


def first_shrinks(step, safe, shrinks):
    """The shrinks of a step still to try, from the first that brings the step under safe (or the last)."""
    if not step > 0 or not safe > 0 or not shrinks or any(not 0 < shrink <= 1 for shrink in shrinks) \
            or list(shrinks) != sorted(shrinks, reverse=True):
        raise BenchError(f"no step ladder from step {step!r}, safe {safe!r} and shrinks {shrinks!r}")
    for index, shrink in enumerate(shrinks):
        if step * shrink < safe:
            return tuple(shrinks[index:])
    return tuple(shrinks[-1:])


def ring_level(env, band, level, guess, tmax=None, settle=RING_SETTLE, cycles=RING_CYCLES, run=None):
    """The band's ring frequency at one control voltage, with a run sized from a guess of it.

    The step allows for a ring up to 1.3 times faster than the guess. A run that
    shows too few edges, or fewer than 0.6 of RING_STEPS steps a period, is
    repeated with the frequency it found.
    """
    run = run or f"ring_band{band}_vc{level * 1000:.1f}"
    cpu = 0.0
    for _ in range(4):
        step = tmax or min(1 / (1.3 * guess * RING_STEPS), RING_STEP_MAX)
        stop = round(measure.ring_run_length(guess, cycles + 1, settle), 12)
        values = dict(band_values(band), vlevel=level, vstep=0, tstep="1", tstop=f"{stop * 1e12:.1f}p",
                      tmax=f"{step * 1e12:.2f}p")
        # A trapezoidal run can end in "timestep too small" at a bias or enable node, at
        # steps down to 10 ps with the level shifter's keepers, and a finer step passes.
        # A run whose step is over RING_STEP_SAFE starts at the shrink that brings it under,
        # because at tt every such run failed part way and passed at that shrink.
        # At the last step, a run with no operating point is run once more with the retry's options.
        extra = ""
        shrinks = list(first_shrinks(step, RING_STEP_SAFE, RING_SHRINKS))
        while True:
            values["tmax"] = f"{step * shrinks[0] * 1e12:.2f}p"
            try:
                data = simulate(env, run, "ringlevel.sp", params_stimulus(values, extra), stop,
                                ["v(r0)", "v(vreg)"])
                break
            except BenchError:
                log = (env["dir"] / run / "ngspice.log").read_text(errors="replace")
                retry = operating_point_retry(log)
                if "Timestep too small" not in log or (len(shrinks) == 1 and (extra or not retry)):
                    raise
                if len(shrinks) > 1:
                    shrinks.pop(0)
                extra = extra or retry
        cpu += data["cpu_s"]
        edges = measure.crossings(data["time"], data["v(r0)"], level / 2, "rise")
        edges = edges[edges >= settle]
        if len(edges) >= 2:
            hertz = (len(edges) - 1) / (edges[-1] - edges[0])
        else:
            hertz = guess / 4
        coarse = tmax is None and step < RING_STEP_MAX and hertz * step > 1 / (0.6 * RING_STEPS)
        if len(edges) >= cycles + 1 and not coarse:
            return band, level, float(hertz), cpu
        guess = hertz
    raise BenchError(f"{run}: no run gave {cycles} ring periods at the step asked for")


def ring_tables(env, jobs, levels, bands=BANDS, name="ring_tables.csv"):
    """f(VC) of every band at every level. Each run is sized from the next slower band at the same level,
    and the slowest band from its own level above, so the bands run as a wave from the top left."""
    levels = sorted(levels, reverse=True)
    found = {band: {} for band in bands}
    rows = []
    pending = {}
    with ThreadPoolExecutor(jobs) as pool:
        while True:
            for band in bands:
                done = found[band]
                if band in pending.values() or len(done) == len(levels):
                    continue
                level = levels[len(done)]
                if band != bands[0]:
                    if level not in found[band - 1]:
                        continue
                    guess = found[band - 1][level]
                elif done:
                    known = sorted(done)
                    guess = measure.ring_estimate(level, known, [done[v] for v in known], RING_THRESHOLD, RING_EXPONENT)
                else:
                    guess = RING_FIRST_GUESS_HZ
                pending[pool.submit(ring_level, env, band, level, guess)] = band
            if not pending:
                break
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                band, level, hertz, seconds = future.result()
                del pending[future]
                found[band][level] = hertz
                rows.append((band, level, hertz, seconds))
    tables = {}
    for band in bands:
        volts = sorted(found[band])
        hertz = [found[band][volt] for volt in volts]
        if np.any(np.diff(hertz) <= 0):
            raise BenchError(f"band {band} does not speed up with VC: {list(zip(volts, hertz))}")
        tables[band] = (volts, hertz)
    np.savetxt(env["dir"] / name, sorted(rows), header="band vc_v f_hz cpu_s", fmt=["%d", "%.4f", "%.6e", "%.2f"])
    return tables, sum(row[-1] for row in rows)


def regulator_block(env, band, level):
    """Regulator offset (VREG - VC) and closed-loop bandwidth from a small step of VC, with the ring as load.

    VREG is averaged over one ring period, which removes its ripple and keeps the
    time constant of the response.
    """
    step_at = 2e-9
    stop = step_at + 3e-9
    values = dict(band_values(band), vlevel=level, vstep=REGULATOR_STEP, tstep=f"{step_at * 1e12:.0f}p",
                  tstop=f"{stop * 1e12:.0f}p", tmax="2p")
    data = simulate(env, "regulator", "ringlevel.sp", params_stimulus(values), stop, ["v(r0)", "v(vc)", "v(vreg)"])
    edges = measure.crossings(data["time"], data["v(r0)"], level / 2, "rise")
    if np.count_nonzero(edges > step_at) < 3 or np.count_nonzero((edges > 0.5e-9) & (edges < step_at)) < 4:
        raise BenchError("regulator run: too few ring periods around the step")
    period = float(np.median(np.diff(edges[edges > 0.5e-9])))
    times = np.arange(1e-9, stop, period / 8)
    vreg = measure.moving_mean(data["time"], data["v(vreg)"], period, times)
    vc = measure.moving_mean(data["time"], data["v(vc)"], period, times)
    before = times < step_at
    offset = float(np.mean(vreg[before][-8:] - vc[before][-8:]))
    bandwidth = measure.step_bandwidth(times, vreg, step_at, settled=step_at + period)
    return {"offset_v": offset, "bandwidth_hz": bandwidth}, data["cpu_s"]


def divider_block(env, band, level, hertz):
    """Delay from the prescaler's clock tap (t4) rising to fb rising, at counter ratio 5."""
    restart = 4e-9
    stop = restart + 12 / hertz + 0.3e-9
    values = dict(band_values(band), vlevel=level, trestart=f"{restart * 1e12:.0f}p", tstop=f"{stop * 1e12:.0f}p",
                  tmax="4p")
    data = simulate(env, "divider", "divdelay.sp", params_stimulus(values), stop, ["v(t4)", "v(fb)"])
    threshold = env["vdd"] / 2
    taps = measure.crossings(data["time"], data["v(t4)"], threshold, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], threshold, "rise")
    fb = fb[fb > restart]
    if len(fb) < 2:
        raise BenchError(f"divider run: {len(fb)} fb edges after the restart, at least 2 needed")
    period = float(np.median(np.diff(taps)))
    delays = []
    for edge in fb[1:]:
        before = taps[taps < edge]
        delay = edge - before[-1]
        if delay > 0.8 * period:
            raise BenchError(f"divider run: fb lags its tap edge by {delay * 1e12:.0f} ps, over 0.8 of a ring period")
        delays.append(delay)
    return {"delay_s": float(np.mean(delays))}, data["cpu_s"]


def ring_levels(low, high, spacing=0.04):
    """Ring levels from the lower to the upper clamp level (rounded outward to 5 mV), with the window's
    ends and no gap wider than spacing."""
    ends = [math.floor(low * 200) / 200, math.ceil(high * 200) / 200]
    anchors = sorted({round(value, 4) for value in (*ends, *WINDOW)})
    levels = []
    for left, right in zip(anchors[:-1], anchors[1:]):
        pieces = max(1, math.ceil((right - left) / spacing - 1e-9))
        levels += [round(left + (right - left) * piece / pieces, 3) for piece in range(pieces)]
    return levels + [anchors[-1]]


def code_table():
    """Pump codes by N and band from model/icp_table.csv (lines starting with # are notes)."""
    path = REPO / "model/icp_table.csv"
    try:
        lines = [line.strip() for line in path.read_text().splitlines()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows or rows[0].replace(" ", "") != "n,band,code":
        raise BenchError(f"{path}: the first row must be the header n,band,code")
    table = {}
    for number, row in enumerate(rows[1:], 2):
        try:
            n, band, code = (int(field) for field in row.split(","))
        except ValueError:
            raise BenchError(f"{path}: row {number} is not three whole numbers: {row!r}") from None
        if n not in N_VALUES or band not in BANDS or not 0 <= code <= 31 or (n, band) in table:
            raise BenchError(f"{path}: row {number} ({row}) is out of range or repeated")
        table[n, band] = code
    missing = [(n, band) for n in N_VALUES for band in BANDS if (n, band) not in table]
    if missing:
        raise BenchError(f"{path}: no code for {missing[:3]}")
    return {"n": list(N_VALUES), "code": [[table[n, band] for band in BANDS] for n in N_VALUES]}


def model_parameters(env, run, filter_figures, pump, detector, preset, regulator, rings, divider, table):
    """The parameter file's content, in the model's format."""
    def listed(values):
        return [float(value) for value in values]

    return {
        "format": model.parameters.FORMAT,
        "corner": env["name"],
        "run": run,
        "generator": "benches/tetvane.py model",
        "vdd_v": env["vdd"],
        "reference_hz": REFERENCE_HZ,
        "filter": {key: float(value) for key, value in filter_figures.items()},
        "pump": {"code": int(pump["code"]), "vc_v": listed(pump["vc_v"]), "up_a": listed(pump["up_a"]),
                 "down_a": listed(pump["down_a"]), "hold_vc_v": listed(pump["hold_vc_v"]),
                 "hold_leak_a": listed(pump["hold_leak_a"])},
        "detector": {"reset_s": float(detector["reset_s"]), "near_window_s": float(detector["near_window_s"]),
                     "vc_v": float(detector["vc_v"]), "skew_s": listed(detector["skew_s"]),
                     "excess_c": listed(detector["excess_c"])},
        "preset": {"level_v": float(preset["level_v"]), "r_ohm": float(preset["r_ohm"]),
                   "vc_v": listed(preset["vc_v"]), "leak_a": listed(preset["leak_a"])},
        "regulator": {key: float(value) for key, value in regulator.items()},
        "ring": {"bands": [{"vc_v": listed(rings[band][0]), "f_hz": listed(rings[band][1])} for band in BANDS]},
        "divider": {key: float(value) for key, value in divider.items()},
        "table": table,
    }


def write_parameters(path, parameters):
    """Write a parameter file, checked by the model's own reader first."""
    model.parameters_from_dict(parameters, source=str(path))
    text = json.dumps(parameters, indent=1)
    text = re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda found: "[" + " ".join(found.group(1).split()) + "]", text)
    Path(path).write_text(text + "\n")
    return path


def measure_blocks(env, jobs, run, ring_bands=BANDS):
    """Every block figure of the model at this corner: (parameter content, extra figures, CPU seconds)."""
    cells_filter = filter_values(env["cells"], env["rscale"], env["cscale"])
    with ThreadPoolExecutor(jobs) as pool:
        detector_job = pool.submit(detector_block, env)
        preset_job = pool.submit(preset_block, env)
        pump_job = pool.submit(pump_block, env, 1)
        detector, window, detector_cpu = detector_job.result()
        preset, clamps, preset_cpu = preset_job.result()
        pump, hold_worst, pump_cpu = pump_job.result()
    levels = ring_levels(*clamps)
    rings, ring_cpu = ring_tables(env, jobs, levels, ring_bands)

    # regulator and divider at the lock point of N = 16
    band, vlock = search_lock(rings, preset["level_v"], 16 * REFERENCE_HZ)
    with ThreadPoolExecutor(jobs) as pool:
        regulator_job = pool.submit(regulator_block, env, band, vlock)
        divider_job = pool.submit(divider_block, env, band, vlock, 16 * REFERENCE_HZ)
        regulator, regulator_cpu = regulator_job.result()
        divider, divider_cpu = divider_job.result()

    detector.update(detector_excess(detector, window, pump))
    content = model_parameters(env, run, cells_filter, pump, detector, preset, regulator, rings, divider, code_table())
    extra = dict(window, clamp_low_v=clamps[0], clamp_high_v=clamps[1], hold_leak_max_a=hold_worst, lock_band=band,
                 lock_vc_v=vlock)
    cpu = detector_cpu + preset_cpu + pump_cpu + ring_cpu + regulator_cpu + divider_cpu
    return content, extra, cpu


def search_lock(rings, preset_level, target):
    """The band the search keeps for a target and the control voltage at which it gives it."""
    at_preset = np.array([float(np.interp(preset_level, *rings[band])) for band in BANDS])
    band = int(np.argmin(np.abs(at_preset - target)))
    volts, hertz = rings[band]
    if not hertz[0] <= target <= hertz[-1]:
        raise BenchError(f"band {band} does not reach {target / 1e9:.3f} GHz between the clamps")
    return band, float(np.interp(target, hertz, volts))


def preset_choices(env, preset_level, target, tmax):
    """The bands that the band search can choose for a target, from ring runs at the preset level alone:
    (choices, frequency of each band timed, CPU seconds).

    Bands are timed outward from the typical guess until two of them bracket the target, and then the
    nearest one's other neighbour, which is all that the search's choice depends on.
    """
    measured, cpu = {}, 0.0

    def time_band(band):
        nonlocal cpu
        guess = 0.9 * ring_estimate(band, preset_level)
        _, _, hertz, seconds = ring_level(env, band, preset_level, guess, tmax=tmax, run=f"preset_band{band}")
        measured[band] = hertz
        cpu += seconds

    band = int(np.argmin([abs(hertz - target) for hertz in TYPICAL_HZ]))
    time_band(band)
    step = 1 if measured[band] < target else -1
    while 0 <= band + step < len(BANDS) and (measured[band] < target) == (step > 0):
        band += step
        time_band(band)
    nearest = min(measured, key=lambda known: abs(measured[known] - target))
    for neighbour in (nearest - 1, nearest + 1):
        if 0 <= neighbour < len(BANDS) and neighbour not in measured:
            time_band(neighbour)
    first = min(measured)
    preset_hz = [measured[known] for known in range(first, max(measured) + 1)]
    choices = [first + index for index in measure.search_choices(preset_hz, target, COUNT_CYCLES)]
    return choices, measured, cpu


def band_lock_level(env, band, preset_level, preset_hz, target, tmax, tolerance, gain):
    """The control voltage at which a band runs at the target within a relative tolerance, by secant
    steps from the preset level: (voltage, runs, CPU seconds). gain (relative frequency change per volt)
    sizes the first step.

    A ring run reads about 0.3% slow after the default 0.5 ns of settling, so the steps settle as long as
    the loop bench's lock fit does, and the preset-level run only gives the first step.
    """
    level = next_level([preset_level], [preset_hz], target, gain * target)
    volts, hertz, cpu = [], [], 0.0
    for attempt in range(4):
        _, _, found, seconds = ring_level(env, band, level, 0.9 * target, tmax=tmax, settle=NEAR_SETTLE,
                                          run=f"lock_band{band}_step{attempt}")
        cpu += seconds
        volts.append(level)
        hertz.append(found)
        if abs(found / target - 1) < tolerance:
            return level, attempt + 1, cpu
        level = next_level(volts, hertz, target, gain * target)
    raise BenchError(f"no lock voltage of band {band} within {tolerance:.0e}: {list(zip(volts, hertz))}")


# MODEL

DESIGN_GAIN = 70e-6 * 18.5e9 / 16  # Icp Kvco / N of the tt design point (A Hz/V)
HOLD_TIME_MIN = 1e-3


def search_points(parameters):
    """Lock points that the band search can give: for each N, every band it can choose, at both ends of
    that band's lock span, with the table's code.

    At the preset level the search keeps the band whose count lies nearest the
    target, or its neighbour where the target is within one count of the boundary
    between them (measure.search_choices). A band's lock span runs between the
    control voltages at which it meets the boundaries to its neighbours, the
    means of their frequencies at the preset level, clipped to the window
    (measure.lock_span).
    """
    at_preset = [parameters.ring_hz(band, parameters.preset_level) for band in BANDS]
    points = []
    for n in N_VALUES:
        for band in measure.search_choices(at_preset, n * REFERENCE_HZ, COUNT_CYCLES):
            table = parameters.ring[band]
            for vc in measure.lock_span(band, at_preset, table.vc, table.value, WINDOW):
                points.append(model.linear.LockPoint(n, band, vc, parameters.code(n, band)))
    return points


def emit_charge(extra, parameters):
    """The detector and pump's charge per cycle near aligned clocks: its slope against the skew, and the
    charge at zero skew."""
    emit("detector_charge_gain_ua", extra["charge_gain_a"] * 1e6)
    emit("detector_charge_offset_fc", extra["charge_offset_c"] * 1e15)
    emit("detector_offset_ps", -extra["charge_offset_c"] / extra["charge_gain_a"] * 1e12)
    emit("pump_gain_ratio", extra["charge_gain_a"] / (parameters.icp(sum(WINDOW) / 2, PUMP_CODE)))


def emit_point(name, point):
    emit(f"{name}_n", point.n, "{:d}")
    emit(f"{name}_band", point.band, "{:d}")
    emit(f"{name}_vc_v", point.vc)


def loop_dynamics(parameters):
    evaluation = model.linear.evaluate(parameters, search_points(parameters))
    low, high, margin = evaluation.bandwidth_min, evaluation.bandwidth_max, evaluation.phase_margin_min
    emit("bandwidth_min_mhz", low.bandwidth_hz / 1e6)
    emit_point("bandwidth_min", low.point)
    emit("bandwidth_max_mhz", high.bandwidth_hz / 1e6)
    emit_point("bandwidth_max", high.point)
    emit("phase_margin_min_deg", margin.phase_margin_deg)
    emit_point("phase_margin_min", margin.point)
    gains = [figure.gain / DESIGN_GAIN for figure in evaluation.figures]
    emit("gain_min_ratio", min(gains))
    emit("gain_max_ratio", max(gains))
    emit("lock_points", len(evaluation.figures), "{:d}")
    return evaluation


def hold_margin(parameters, vc, leak):
    """VC's closest approach to a rail in a long hold, with the pump's hold leakage replaced by +leak and
    by -leak: (margin, leakage sign, rail).

    The hold lasts until VC has had time to cross the whole supply at the leakage
    current. The regulator is left off in the model, which changes nothing at VC
    and spares the model integrating the ring phase over seconds.
    """
    capacitance = parameters.c1 + parameters.c2
    duration = max(HOLD_TIME_MIN, 2 * capacitance * parameters.vdd / leak)
    results = []
    for sign in (1, -1):
        loop = model.Loop(parameters.with_hold_leakage(sign * leak), band=4, vc=vc, vc1=vc, enable=False,
                          hold=True, restart=True)
        if loop.next_event(loop.time + duration) is not None:
            raise BenchError("a clock edge came during the hold, which has no reference and a held counter")
        margin, rail = measure.rail_margin(loop.vc_min, loop.vc_max, parameters.vdd)
        results.append((margin, sign, rail))
    return measure.extreme(results, key=lambda result: result[0], pick="min"), duration


def model_bench(env, jobs):
    run = f"model bench, {env['name']}, schematic"
    content, extra, cpu = measure_blocks(env, jobs, run)
    path = write_parameters(env["dir"] / f"{env['name']}.json", content)
    parameters = model.load_parameters(path)
    emit("lock_band", extra["lock_band"], "{:d}")
    emit("lock_vc_v", extra["lock_vc_v"])
    emit("pump_up_ua", parameters.up(extra["lock_vc_v"]) * 1e6)
    emit("pump_down_ua", parameters.down(extra["lock_vc_v"]) * 1e6)
    emit("detector_reset_ps", parameters.reset * 1e12)
    emit("near_window_ps", parameters.near_window * 1e12)
    emit_charge(extra, parameters)
    emit("preset_level_v", parameters.preset_level)
    emit("preset_r_ohm", parameters.preset_r)
    emit("clamp_low_v", extra["clamp_low_v"])
    emit("clamp_high_v", extra["clamp_high_v"])
    emit("regulator_offset_mv", parameters.regulator_offset * 1e3)
    emit("regulator_bandwidth_mhz", parameters.regulator_hz / 1e6)
    emit("divider_delay_ps", parameters.divider_delay * 1e12)
    emit("kvco_lock_ghz_per_v", parameters.kvco(extra["lock_band"], extra["lock_vc_v"]) / 1e9)
    emit("block_cpu_min", cpu / 60)

    loop_dynamics(parameters)

    leak = extra["hold_leak_max_a"]
    (margin, sign, rail), duration = hold_margin(parameters, extra["lock_vc_v"], leak)
    emit("hold_leak_max_na", leak * 1e9)
    emit("hold_time_ms", duration * 1e3)
    emit("hold_rail_margin_mv", margin * 1e3)
    print(f"hold rail margin: leakage {'+' if sign > 0 else '-'}L, toward {rail}", flush=True)

    jitter(env, parameters, extra, jobs)

    logic_figures(env, path)
    emit("cpu_min", total_cpu() / 60)


def logic_figures(env, path):
    """Lock and relock times with the logic closed around the model in cocotb, and the cold start at N = 16
    for the plot."""
    wanted = (*cosim.LOCK_TIME_CASES, *cosim.RELOCK_CASES)
    cases = [dict(case, trace=True) if case["name"] == "cold_start_n16" else case
             for case in cosim.CASES if case["name"] in wanted]
    if sorted(case["name"] for case in cases) != sorted(wanted):
        raise BenchError(f"the cosim harness lacks some of the cases {wanted}")
    try:
        results = cosim.run(path, cases, env["dir"] / "cosim")
    except cosim.CosimError as error:
        raise BenchError(str(error)) from None
    failed = [name for name in wanted if not results[name]["passed"]]
    for name in failed:
        print(f"cosim case {name} failed: {'; '.join(results[name]['failures'])}", flush=True)
    emit("cosim_failed_cases", len(failed), "{:d}")

    figures = {}
    for key, names in (("lock_time_s", cosim.LOCK_TIME_CASES), ("relock_time_s", cosim.RELOCK_CASES)):
        found = [(name, results[name]["figures"].get(key)) for name in names]
        missing = [name for name, value in found if value is None]
        if missing:
            raise BenchError(f"no {key} from the cosim cases {', '.join(missing)}")
        for name, value in found:
            emit(f"{key[:-2]}_{name}_us", value * 1e6)
        figures[key] = measure.extreme(found, key=lambda item: item[1], pick="max")
    emit("lock_time_us", figures["lock_time_s"][1] * 1e6)
    print(f"lock time: worst case {figures['lock_time_s'][0]}", flush=True)
    emit("relock_time_us", figures["relock_time_s"][1] * 1e6)
    cold_start_trace(env, path, results["cold_start_n16"])


def cold_start_trace(env, path, result):
    """Replay the cosim cold start on the model from the logic's recorded outputs: VC, band and phase error
    against time, written to model_lock.csv and model_lock_band.csv."""
    parameters = model.load_parameters(path)
    raw = json.loads(Path(path).read_text())
    period = 1 / raw["reference_hz"]
    rises, falls = targets.reference_edges(1500 * period + 4e-6, period)
    outputs = {"en": 0, "regen": 0}
    controls, bands, closed = [], [], None
    for time, name, value in result["trace"]:
        if name == "pre" and value == 0:
            closed = time
        change = {}
        if name == "msel":
            change["n"] = 2 * (value + 5)
        elif name == "band":
            change["band"] = value
            bands.append((time, value))
        elif name == "icp":
            change["code"] = value
        elif name in ("en", "regen"):
            outputs[name] = value
            change["enable"] = bool(outputs["en"] and outputs["regen"])
        elif name in ("pre", "hold", "restart"):
            change[{"pre": "preset"}.get(name, name)] = bool(value)
        if change:
            controls.append((time, change))
    stop = result["figures"]["sim_time_s"]
    run = model.simulate(parameters, rises[rises < stop], falls[falls < stop], stop=stop, sample_period=2e-9,
                         controls=controls, n=16, band=4, code=14, enable=False, preset=False, hold=True,
                         restart=True, time=0.0)
    locked = result["figures"]["lock_time_s"]
    if closed is None or closed > locked:
        raise BenchError("the cold start shows no release of the preset before LOCK")
    replayed = float(np.interp(locked, run.sample_time, run.vc))
    emit("cold_start_replay_error_uv", (replayed - result["figures"]["vc_at_lock_v"]) * 1e6)
    if abs(replayed - result["figures"]["vc_at_lock_v"]) > 1e-4:
        raise BenchError(f"the replayed cold start has VC = {replayed:.4f} V at LOCK, the cosim "
                         f"{result['figures']['vc_at_lock_v']:.4f} V")
    np.savetxt(env["dir"] / "model_lock.csv", np.column_stack([run.sample_time, run.vc]), header="time_s vc_v",
               fmt="%.6e")
    np.savetxt(env["dir"] / "model_lock_phase.csv", np.column_stack([run.ref_rises, run.phase_error]),
               header="t_ref_s error_s", fmt="%.6e")
    if not bands or bands[0][0] > 0:
        bands.insert(0, (0.0, 4))
    np.savetxt(env["dir"] / "model_lock_band.csv", np.array(bands),
               header=f"time_s band close_s={closed:.6e} lock_s={locked:.6e}", fmt=["%.6e", "%d"])


# JITTER
# Random jitter is an estimate from simulated sensitivities and device noise: ngspice has no
# periodic noise analysis and its devices are silent in transient. The ring's sensitivity
# comes from charge kicks in one transient, each source's noise from .noise at its bias
# points, and the linear loop shapes every source on its own path (model.noise).

JITTER_BAND = (10e3, 125e6)
JITTER_POINTS = 2001
JITTER_STEPS = 200  # time steps per ring cycle for the kicks
KICKS = 30
KICK_STRIDE = 7  # each kick lands KICK_STRIDE / KICKS of a cycle later in the cycle than the last
KICK_CHARGE = 0.5e-15  # about 1% of a node's charge swing
KICK_WIDTH = 2e-12  # half the base of each triangular pulse
KICK_LEAD_CYCLES = 3
KICK_SETTLE_CYCLES = 0.9
KICK_TOLERANCE = 10e-15
SNAPSHOTS = 16
SUPPLY_STEP = 5e-3
SUPPLY_CYCLES = 8
RING_NODES = 8
RING_NAMES = [f"v(r{node})" for node in range(RING_NODES)] + [f"v(ref{node})" for node in range(RING_NODES)] + \
    ["i(vreg)", "i(vregref)"]
EDGE_REACH = 150e-12  # how far back an edge path looks for the stage that drove the next one
EDGE_LEAD = 3e-12  # a stage may cross mid-supply just before the stage that drives it
# Stages whose crossings time the pump's switches: the reference through the receiver to upb,
# the feedback edge to dnb, and the ring's 180 degree tap through the prescaler and counter to fb.
EDGE_PATHS = (
    ("detector", "reference", ("v(xrefrx.mid)", "v(refo)", "v(xpfd.yu)", "v(xpfd.pu)", "v(upb)")),
    ("detector", "feedback", ("v(xpfd.yd)", "v(xpfd.pd)", "v(dnb)")),
    ("divider", "divided", ("v(xtaps.xshift0.xb)", "v(t4)", "v(xdiv2.eval)", "v(xdiv2.qb)", "v(xdiv2.qn)",
                            "v(d2)", "v(xcounter.q1n)", "v(fb)")),
)
JITTER_SOURCES = ("ring", "regulator", "resistor", "pump", "reference_path")


def kick_stimulus(band, vreg, vregref, stop, step, starts=(), signs=()):
    values = dict(band_values(band), vreg=f"{vreg:.6f}", vregref=f"{vregref:.6f}", tstop=f"{stop * 1e12:.1f}p",
                  tmax=f"{step * 1e12:.4f}p")
    points = ["0 0"]
    for start, sign in zip(starts, signs):
        peak = sign * KICK_CHARGE / KICK_WIDTH
        points.append(f"{start:.6e} 0 {start + KICK_WIDTH:.6e} {peak:.6e} {start + 2 * KICK_WIDTH:.6e} 0")
    return params_stimulus(values, f"Ikick 0 r0 pwl({' '.join(points)})\n")


def ring_kicks(env, band, vreg, hertz):
    """The ring's timing sensitivity h (s/C) to charge at r0 over its cycle.

    KICKS triangular pulses of alternating sign go into r0 of one copy in one transient at
    JITTER_STEPS steps a cycle, each KICK_SETTLE_CYCLES after the last has settled and landing
    a little further into the cycle. Each kick's shift is read from the crossings of all
    eight nodes against the unkicked copy, which runs on the same time points. The node's
    capacitance comes from the step that a kick leaves where the node rests at a rail. The
    reference copy also gives the frequency, the current from VREG and the node voltages at
    SNAPSHOTS instants of one cycle.
    """
    period = 1 / hertz
    starts = KICK_LEAD_CYCLES * period + (1 + KICK_STRIDE / KICKS) * period * np.arange(KICKS)
    signs = np.where(np.arange(KICKS) % 2, -1.0, 1.0)
    stop = starts[-1] + (KICK_SETTLE_CYCLES + 0.6) * period
    stimulus = kick_stimulus(band, vreg, vreg, stop, period / JITTER_STEPS, starts, signs)
    data = simulate(env, "ring_kicks", "ringkick.sp", stimulus, stop, RING_NAMES)
    time, level = data["time"], vreg / 2
    kicked = [measure.crossings(time, data[f"v(r{node})"], level, edge)
              for node in range(RING_NODES) for edge in ("rise", "fall")]
    reference = [measure.crossings(time, data[f"v(ref{node})"], level, edge)
                 for node in range(RING_NODES) for edge in ("rise", "fall")]
    try:
        shifts = measure.kick_shifts(kicked, reference, starts, KICK_SETTLE_CYCLES * period, KICK_TOLERANCE)
    except measure.MeasureError as error:
        raise BenchError(f"ring kicks: {error}") from None
    centres = starts + KICK_WIDTH
    phases = measure.kick_phases(centres, kicked[0])
    h = -shifts / (signs * KICK_CHARGE)

    # node capacitance from the step a kick leaves, where the node rests at a rail
    ends = centres + KICK_WIDTH
    steps = np.interp(ends, time, data["v(r0)"]) - np.interp(ends, time, data["v(ref0)"])
    resting = np.abs(h) < 0.25 * np.max(np.abs(h))
    if np.count_nonzero(resting) < 2 or np.any(signs[resting] * steps[resting] <= 0):
        raise BenchError("ring kicks: no clean voltage step from the kicks where r0 rests at a rail")
    capacitance = float(np.median(KICK_CHARGE / (signs[resting] * steps[resting])))

    rises = measure.crossings(time, data["v(ref0)"], level, "rise")
    rises = rises[rises >= (KICK_LEAD_CYCLES - 1) * period]
    measured = measure.frequency(time, data["v(ref0)"], level, start=rises[0])
    moments = rises[0] + np.arange(SNAPSHOTS) / SNAPSHOTS / measured
    snapshots = [[float(np.interp(moment, time, data[f"v(ref{node})"])) for node in range(RING_NODES)]
                 for moment in moments]
    return {"phases": phases, "h": h, "hertz": measured, "capacitance": capacitance,
            "current": -measure.cycle_mean(time, data["i(vregref)"], rises), "snapshots": snapshots,
            "cpu_s": data["cpu_s"]}


def ring_supply(env, band, vreg, hertz):
    """The held ring's frequency and current at vreg and SUPPLY_STEP above it, both copies side by side without
    kicks over SUPPLY_CYCLES cycles at STEPS_PER_CYCLE steps a cycle: the frequency per volt of VREG and the
    ring's load on the regulator (current and slope)."""
    period = 1 / hertz
    stop = (KICK_LEAD_CYCLES + SUPPLY_CYCLES + 0.5) * period
    stimulus = kick_stimulus(band, vreg, vreg + SUPPLY_STEP, stop, period / STEPS_PER_CYCLE)
    data = simulate(env, "ring_supply", "ringkick.sp", stimulus, stop, RING_NAMES)
    figures = []
    for node, source, supply in (("v(r0)", "i(vreg)", vreg), ("v(ref0)", "i(vregref)", vreg + SUPPLY_STEP)):
        rises = measure.crossings(data["time"], data[node], supply / 2, "rise")
        rises = rises[rises >= KICK_LEAD_CYCLES * period]
        figures.append((measure.frequency(data["time"], data[node], supply / 2, start=rises[0]),
                        -measure.cycle_mean(data["time"], data[source], rises)))
    (low_hz, low_a), (high_hz, high_a) = figures
    if not high_hz > low_hz or not high_a > low_a:
        raise BenchError(f"ring supply run: the ring does not speed up and draw more with VREG ({figures})")
    return {"kvreg": (high_hz - low_hz) / SUPPLY_STEP, "current": low_a, "slope": (high_a - low_a) / SUPPLY_STEP,
            "vreg": vreg, "cpu_s": data["cpu_s"]}


def noise_vectors(raw, where, points):
    """Frequencies and total output density (V/rtHz) of a .noise run, checked."""
    frequency, total = raw.get("frequency"), raw.get("onoise_spectrum")
    if frequency is None or total is None:
        raise BenchError(f"{where}: no frequency or onoise_spectrum in the .noise output")
    if frequency.size != points or np.any(np.diff(frequency) <= 0) or np.any(total <= 0):
        raise BenchError(f"{where}: {frequency.size} frequencies ({points} expected) or a density that is not positive")
    return frequency, total


def device_noise(raw, where):
    """White density (A^2/Hz) at the higher of two frequencies, and each device's flicker coefficient K (A^2,
    the density being K / f) from the lower, from a .noise run that lists each device's share."""
    frequency, total = noise_vectors(raw, where, 2)
    flicker = {name[len("onoise_"):-len("_1overf")]: vector for name, vector in raw.items()
               if name.startswith("onoise_") and name.endswith("_1overf")}
    if not flicker:
        raise BenchError(f"{where}: no device flicker noise in the .noise output")
    coefficients = {name: float(vector[0] ** 2 * frequency[0]) for name, vector in flicker.items()}
    largest = max(coefficients.values())
    for name, vector in flicker.items():
        if coefficients[name] > 1e-6 * largest and \
                abs(vector[1] ** 2 * frequency[1] / coefficients[name] - 1) > 0.05:
            raise BenchError(f"{where}: the flicker noise of {name} does not fall as 1/f")
    white = float(total[1] ** 2 - sum(vector[1] ** 2 for vector in flicker.values()))
    if not white > 0:
        raise BenchError(f"{where}: no white noise left at {frequency[1]:.3g} Hz")
    return white, coefficients


def ring_noise(env, band, vreg, index, voltages):
    """Noise into each ring node with every node held at one snapshot: [(white, {device: K})] by node."""
    values = dict(band_values(band), vreg=f"{vreg:.6f}", **{f"v{node}": f"{volts:.6f}"
                                                            for node, volts in enumerate(voltages)})
    run = f"ring_noise{index}"
    outputs = [f"noise{node}.raw" for node in range(RING_NODES)]
    folder, cpu = run_deck(env, run, "ringnoise.sp", params_stimulus(values), outputs)
    return [device_noise(measure.read_raw(folder / name), f"{run} r{node}") for node, name in enumerate(outputs)], cpu


def ring_frequency_noise(kicks, snapshots):
    """The ring's fractional frequency noise S_y = white + flicker / f (model.noise), summed over its eight nodes.

    Only r0 is kicked. The ring is four pseudo-differential stages, so node k runs k/8 of a cycle
    behind r0 and its sensitivity is r0's moved by that much. A snapshot taken s/SNAPSHOTS into
    r0's cycle finds node k at s/SNAPSHOTS - k/8 of its own.
    """
    white, flicker = 0.0, 0.0
    by_device = {}
    for node in range(RING_NODES):
        phases = np.arange(SNAPSHOTS) / SNAPSHOTS - node / RING_NODES
        h = model.noise.periodic(kicks["phases"], kicks["h"], phases)
        white += model.noise.white_frequency_noise(h, [snapshot[node][0] for snapshot in snapshots])
        for device in sorted({name for snapshot in snapshots for name in snapshot[node][1]}):
            share = model.noise.flicker_frequency_noise(h, [snapshot[node][1].get(device, 0.0)
                                                            for snapshot in snapshots])
            flicker += share
            by_device[device] = by_device.get(device, 0.0) + share
    return white, flicker, by_device


def regulator_noise(env, vc, supply):
    """Noise density at VREG (V^2/Hz) against frequency, with the ring as a resistor of its slope and current."""
    resistance = 1 / supply["slope"]
    values = {"vlevel": f"{vc:.6f}", "rload": f"{resistance:.6g}",
              "vload": f"{supply['vreg'] - supply['current'] * resistance:.6g}"}
    folder, cpu = run_deck(env, "regulator_noise", "regnoise.sp", params_stimulus(values), ["noise.raw"])
    frequency, total = noise_vectors(measure.read_raw(folder / "noise.raw"), "regulator noise", 61)
    return frequency, total ** 2, cpu


def pump_noise(env, vc, code, side):
    """Output current noise density (A^2/Hz) into VC against frequency of one side of the pump ("up" or
    "down") switched to VC, as while its switch conducts in lock."""
    values = dict({f"icp{bit}": (code >> bit) & 1 for bit in range(5)}, up=int(side == "up"), dn=int(side == "down"),
                  hold=0, vlevel=f"{vc:.6f}")
    folder, cpu = run_deck(env, f"pump_noise_{side}", "pumpnoise.sp", params_stimulus(values), ["noise.raw"])
    frequency, total = noise_vectors(measure.read_raw(folder / "noise.raw"), f"pump noise, {side}", 81)
    return frequency, total ** 2, cpu


def switch_times(env):
    """How long the pump's up and down switches conduct in the detector run's aligned cycle: upb and dnb below
    mid-supply (the up switch is a pmos on upb, the down switch a transmission gate on dn and dnb)."""
    level = env["vdd"] / 2
    nets = measure.read_wave(env["dir"] / "detector" / "nets.txt", ["time", "v(ref)", "v(fb)", "v(upb)", "v(dnb)"])
    time = nets["time"]
    times = {}
    for side, clock, gate in (("up", "v(ref)", "v(upb)"), ("down", "v(fb)", "v(dnb)")):
        rises = measure.crossings(time, nets[clock], level, "rise")
        if rises.size < 2:
            raise BenchError(f"detector run: {rises.size} edges of {clock}, 2 needed")
        falls = measure.crossings(time, nets[gate], level, "fall")
        falls = falls[falls > rises[1] - EDGE_LEAD]
        if not falls.size:
            raise BenchError(f"detector run: {gate} does not fall after the aligned {clock} edge")
        back = measure.crossings(time, nets[gate], level, "rise")
        back = back[back > falls[0]]
        if not back.size or back[0] - falls[0] > PERIOD / 4:
            raise BenchError(f"detector run: {gate} does not return within a quarter cycle of its fall")
        times[side] = float(back[0] - falls[0])
    return times


def edge_chain(time, nets, nodes, end, level):
    """Crossing times of a path of stages, from the last stage's crossing at end back through each stage that
    drove the next: the last crossing of each within EDGE_REACH before the next, or failing that the first
    within EDGE_LEAD after it."""
    times = [end]
    for node in reversed(nodes[:-1]):
        found = np.concatenate([measure.crossings(time, nets[node], level, edge) for edge in ("rise", "fall")])
        before = found[(found >= times[0] - EDGE_REACH) & (found <= times[0])]
        after = found[(found > times[0]) & (found <= times[0] + EDGE_LEAD)]
        if not before.size and not after.size:
            raise BenchError(f"edge path: {node} does not cross {level:.3f} V within "
                             f"{EDGE_REACH * 1e12:.0f} ps before the stage it drives")
        times.insert(0, float(before.max() if before.size else after.min()))
    return times


def path_end(name, time, nets, last, level):
    """The crossing of a path's last stage that the model's lock point stands for: on the detector's second,
    aligned cycle (its first clears the power-up state), or at the divider run's last feedback edge."""
    if name == "divided":
        rises = measure.crossings(time, nets["v(fb)"], level, "rise")
        if not rises.size:
            raise BenchError("edge path divided: no feedback edge in the divider run")
        return float(rises[-1])
    rises = measure.crossings(time, nets["v(ref)" if name == "reference" else "v(fb)"], level, "rise")
    if rises.size < 2:
        raise BenchError(f"edge path {name}: {rises.size} clock edges in the detector run, 2 needed")
    found = np.concatenate([measure.crossings(time, nets[last], level, edge) for edge in ("rise", "fall")])
    found = found[found > rises[1] - EDGE_LEAD]
    if not found.size:
        raise BenchError(f"edge path {name}: {last} does not cross {level:.3f} V after its clock edge")
    return float(found.min())


def edge_points(env):
    """Every stage crossing on the edge paths, from the detector and divider runs of the block measurements:
    (path, node, time, slew, every net's voltage at that time)."""
    level = env["vdd"] / 2
    points = []
    for run, name, nodes in EDGE_PATHS:
        nets = measure.read_wave(env["dir"] / run / "nets.txt", ["time", "v(ref)" if run == "detector" else "v(fb)",
                                                                  "v(fb)", *nodes])
        time = nets["time"]
        end = path_end(name, time, nets, nodes[-1], level)
        for node, moment in zip(nodes, edge_chain(time, nets, nodes, end, level)):
            index = int(np.clip(np.searchsorted(time, moment), 1, time.size - 1))
            slew = abs(nets[node][index] - nets[node][index - 1]) / (time[index] - time[index - 1])
            voltages = {net[2:-1]: float(np.interp(moment, time, nets[net])) for net in nets if net.startswith("v(")}
            points.append((name, node[2:-1], moment, slew, voltages))
    return points


def operating_value(path, name):
    """One vector of an operating point written by wrdata (a line of names and a line of values)."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or name not in [word.lower() for word in lines[0]]:
        raise BenchError(f"{path}: not one operating point with {name}")
    try:
        value = float(lines[1][[word.lower() for word in lines[0]].index(name)])
    except ValueError:
        raise BenchError(f"{path}: {name} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} is not finite")
    return value


def edge_noise(env, index, point):
    """Current and noise into one stage's node with every net of the path held as it crossed: (current, white
    A^2/Hz, flicker K)."""
    path, node, _, _, voltages = point
    lines = []
    for number, (net, volts) in enumerate(sorted(voltages.items())):
        source = "Vsense" if net == node else f"Vhold{number}"
        lines.append(f"{source} {net} 0 {volts:.6f}\n")
    run = f"edge_noise{index}"
    deck = "detectornoise.sp" if path in ("reference", "feedback") else "dividernoise.sp"
    folder, cpu = run_deck(env, run, deck, "".join(lines), ["op.txt", "noise.raw"])
    current = abs(operating_value(folder / "op.txt", "i(vsense)"))
    frequency, total = noise_vectors(measure.read_raw(folder / "noise.raw"), run, 2)
    density = total ** 2
    flicker = (density[0] - density[1]) / (1 / frequency[0] - 1 / frequency[1])
    white = density[1] - flicker / frequency[1]
    if not current > 0 or not white > 0 or flicker < 0:
        raise BenchError(f"{run} ({node}): current {current:.3g} A, white {white:.3g} A^2/Hz, flicker {flicker:.3g}")
    return current, white, flicker, cpu


def edge_timing(env, points, noises):
    """Timing noise density of the edges into the detector (s^2/Hz) as white + flicker / f, summed over the
    stages, and a table of the stages. A stage's switching node gathers noise charge over the time it takes to
    slew from its rail to mid-supply, and that charge over the node's capacitance, over the slew rate, moves
    the edge."""
    white, flicker, rows = 0.0, 0.0, []
    for (path, node, moment, slew, _), (current, density, coefficient, _) in zip(points, noises):
        window = env["vdd"] / (2 * slew)
        variance = model.noise.edge_variance(density, current, window)
        white += model.noise.sampled_white(variance, REFERENCE_HZ)
        flicker += model.noise.edge_flicker(coefficient, current, window)
        rows.append((path, node, moment, slew, current, current / slew, math.sqrt(variance)))
    return white, flicker, rows


def jitter(env, parameters, extra, jobs):
    """The random jitter estimate at 4.0 GHz (N = 16 at the corner's lock point), by source."""
    print("jitter: an estimate from simulated sensitivities and device noise (charge kicks for the ring's "
          "impulse sensitivity, .noise at bias points for the sources, the linear loop for their shaping); "
          "ngspice has no periodic noise analysis and its devices are silent in transient", flush=True)
    band, vc = extra["lock_band"], extra["lock_vc_v"]
    output_hz = 16 * REFERENCE_HZ
    vreg = vc + parameters.regulator_offset
    code = parameters.code(16, band)
    points = edge_points(env)
    conduct = switch_times(env)

    with ThreadPoolExecutor(jobs) as pool:
        kicks_job = pool.submit(ring_kicks, env, band, vreg, output_hz)

        def rest():
            supply = ring_supply(env, band, vreg, output_hz)
            regulator = regulator_noise(env, vc, supply)
            pump = {side: pump_noise(env, vc, code, side) for side in ("up", "down")}
            edges = [edge_noise(env, index, point) for index, point in enumerate(points)]
            return supply, regulator, pump, edges

        supply, regulator, pump, edges = pool.submit(rest).result()
        kicks = kicks_job.result()
        snapshot_jobs = [pool.submit(ring_noise, env, band, vreg, index, voltages)
                         for index, voltages in enumerate(kicks["snapshots"])]
        snapshots = [job.result() for job in snapshot_jobs]
    cpu = kicks["cpu_s"] + supply["cpu_s"] + regulator[2] + sum(side[2] for side in pump.values()) + \
        sum(edge[-1] for edge in edges) + sum(snapshot[1] for snapshot in snapshots)

    # SOURCES
    noise = model.noise
    loop = model.linear.loop_at(parameters, model.linear.LockPoint(16, band, vc, code))
    f = np.geomspace(*JITTER_BAND, JITTER_POINTS)
    closed = np.abs(noise.oscillator_transfer(loop, f)) ** 2
    control = noise.control_to_phase(loop.kvco, f, parameters.regulator_hz)

    ring_white, ring_flicker, by_device = ring_frequency_noise(kicks, [snapshot[0] for snapshot in snapshots])
    free_ring = noise.frequency_to_phase(f, output_hz, ring_white + ring_flicker / f)
    supply_gain = np.abs(noise.control_to_phase(supply["kvreg"], f)) ** 2
    regulator_density = np.exp(np.interp(np.log(f), np.log(regulator[0]), np.log(regulator[1])))
    resistor_density = noise.resistor_density(parameters.r, env["temp"] + 273.15)
    pump_density = sum(noise.windowed_density(f, *pump[side][:2], conduct[side] * REFERENCE_HZ, REFERENCE_HZ)
                       for side in ("up", "down"))
    edge_white, edge_flicker, edge_rows = edge_timing(env, points, edges)
    spectra = {
        "ring": free_ring * closed,
        "regulator": supply_gain * regulator_density * closed,
        "resistor": np.abs(control * noise.resistor_to_control(loop, f)) ** 2 * resistor_density * closed,
        "pump": np.abs(control * noise.current_to_control(loop, f)) ** 2 * pump_density * closed,
        "reference_path": noise.timing_to_phase(output_hz, edge_white + edge_flicker / f)
        * np.abs(noise.reference_transfer(loop, f)) ** 2,
    }
    total = sum(spectra.values())
    ring_flicker_only = noise.frequency_to_phase(f, output_hz, ring_flicker / f) * closed

    # FIGURES
    jitter_s = noise.integrated_jitter(f, total, output_hz)
    emit("jitter_ps", jitter_s * 1e12)
    for name in JITTER_SOURCES:
        emit(f"jitter_{name}_ps", noise.integrated_jitter(f, spectra[name], output_hz) * 1e12)
    emit("jitter_ring_flicker_ps", noise.integrated_jitter(f, ring_flicker_only, output_hz) * 1e12)
    q_max = kicks["capacitance"] * vreg
    gammas = noise.gamma(kicks["h"], q_max, kicks["hertz"])
    uniform = noise.gamma(noise.periodic(kicks["phases"], kicks["h"], np.arange(1000) / 1000), q_max, kicks["hertz"])
    emit("ring_gamma_rms", noise.gamma_rms(uniform))
    emit("ring_gamma_dc", noise.gamma_dc(uniform))
    emit("ring_gamma_peak", float(np.max(np.abs(gammas))))
    emit("ring_kicks", len(kicks["h"]), "{:d}")
    emit("ring_node_ff", kicks["capacitance"] * 1e15)
    emit("ring_held_ghz", kicks["hertz"] / 1e9)
    emit("ring_held_ma", kicks["current"] * 1e3)
    emit("ring_flicker_corner_khz", ring_flicker / ring_white / 1e3)
    emit("ring_free_1mhz_dbc", float(noise.single_sideband_dbc(
        noise.frequency_to_phase(1e6, output_hz, ring_white + ring_flicker / 1e6))))
    emit("kvreg_ghz_per_v", supply["kvreg"] / 1e9)
    emit("regulator_vreg_1mhz_nv", math.sqrt(float(np.interp(1e6, regulator[0], regulator[1]))) * 1e9)
    for side in ("up", "down"):
        emit(f"pump_{side}_noise_1mhz_pa", math.sqrt(float(np.interp(1e6, pump[side][0], pump[side][1]))) * 1e12)
        emit(f"pump_{side}_conducts_ps", conduct[side] * 1e12)
    emit("loop_bandwidth_mhz", loop.bandwidth() / 1e6)
    emit("jitter_cpu_min", cpu / 60)
    worst = max(by_device, key=by_device.get)
    print(f"jitter: largest ring flicker share {by_device[worst] / ring_flicker:.1%} from {worst}", flush=True)

    columns = ["f_hz", *JITTER_SOURCES, "total", "ring_free"]
    table = np.column_stack([f, *(noise.single_sideband_dbc(spectra[name]) for name in JITTER_SOURCES),
                             noise.single_sideband_dbc(total), noise.single_sideband_dbc(free_ring)])
    np.savetxt(env["dir"] / "phase_noise.csv", table[::10], delimiter=",", fmt="%.6g", comments="",
               header="# L(f) in dBc/Hz by source at 4.0 GHz in the closed loop, and the free-running ring; "
                      "an estimate from simulated sensitivities and device noise\n" + ",".join(columns))
    np.savetxt(env["dir"] / "ring_isf.csv", np.column_stack([kicks["phases"], kicks["h"], gammas]), delimiter=",",
               fmt="%.6g", comments="", header="phase,h_s_per_c,gamma")
    with open(env["dir"] / "edges.csv", "w") as handle:
        handle.write("path,node,time_s,slew_v_per_s,current_a,capacitance_f,sigma_s\n")
        for row in edge_rows:
            handle.write(",".join([row[0], row[1], *(f"{value:.6g}" for value in row[2:])]) + "\n")
    return jitter_s


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ring", "ringstart", "model", "loop", "whole"])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once within this bench")
    args = parser.parse_args()
    try:
        env = corner()
        benches = {"ring": ring, "ringstart": ringstart, "model": model_bench, "loop": loop, "whole": whole_loop}
        benches[args.bench](env, args.jobs)
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
