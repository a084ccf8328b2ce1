#!/usr/bin/env python3
"""Tetvane's command benches: ring, ringstart and loop."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BENCHES = Path(__file__).resolve().parent
WINDOW = (0.30, 0.45)
BANDS = range(8)
REFERENCE_HZ = 250e6
MISMATCH_SIGMA = 0.010
MISMATCH_SEEDS = range(1, 21)
MATCHED_BLOCKS = ("pfd", "pump", "bias")
PERIOD = 1 / REFERENCE_HZ
LOCK_WINDOW = 25e-12
LOCK_CYCLES = 20
RING_LEVELS = (0.30, 0.3375, 0.375, 0.4125, 0.45)


class BenchError(Exception):
    """A simulation that did not run to its end, or a figure it cannot give."""


# SIGN-OFF ENVIRONMENT

def corner():
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "CSCALE")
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
        "osdi": osdi,
    }


def simulate(env, run, deck, stimulus, stop, names, cells=None):
    """Run one deck in its own folder and return its waveforms, checked to reach stop."""
    folder = env["dir"] / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {env['osdi']}\n")
    (folder / "header.spice").write_text(env["header"])
    (folder / "cells.spice").write_text(env["cells"] if cells is None else cells)
    (folder / "stimulus.spice").write_text(stimulus)
    (folder / deck).write_text((BENCHES / deck).read_text())
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BenchError(f"{run}: ngspice exit code {code}, see {folder / 'ngspice.log'}")
    data = measure.read_wave(wave, names)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{run}: ngspice stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
    data["cpu_s"] = usage.ru_utime + usage.ru_stime
    return data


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
STARTUP_LIMIT = 20e-9
# seed 20 latched at ff, 105 C, 0.665 V while every fixed node capacitor went to ground
LATCH_SEEDS = (0, 20)
# typical frequency of each band at the preset level, only for sizing a run
TYPICAL_HZ = (1.49e9, 1.63e9, 1.85e9, 2.07e9, 2.65e9, 3.10e9, 3.91e9, 4.83e9)


def ring_estimate(band, level):
    return TYPICAL_HZ[band] * max(level - 0.19, 0.02) / (PRESET_LEVEL - 0.19)


def ring_simulate(env, run, deck, band, level, values, step, names, cells):
    """One ring run, repeated with a 10% shorter maximum step where ngspice gave up on a time step.

    ngspice can fail to converge where a ring node crosses ground under a long step, and
    another step grid passes that point.
    """
    bits = {f"bit{bit}": (band >> bit) & 1 for bit in range(3)}
    stop = values["tstop"]
    for attempt in range(3):
        merged = dict(values, level=level, tstop=f"{stop * 1e12:.0f}p", tmax=f"{step * 1e12:.3f}p", **bits)
        stimulus = "".join(f".param {name}={value}\n" for name, value in merged.items())
        try:
            data = simulate(env, run, deck, stimulus, round(stop * 1e12) * 1e-12, names, cells=cells)
        except BenchError:
            log = (env["dir"] / run / "ngspice.log").read_text(errors="replace")
            if "Timestep too small" not in log or attempt == 2:
                raise
            step *= 0.9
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
    to leave its common-mode state. A ring that takes longer is run again up to the limit.
    """
    period = 1 / expected
    run = f"start_band{band}_vc{level * 1e4:.0f}_seed{seed}"
    names = ["time", "v(r0)", "v(r4)", "v(vreg)", "i(vsupply)", "i(vring)"]
    result = {"band": band, "level": level, "seed": seed, "cpu_s": 0.0, "retries": 0}
    # room for seeds up to 15% slower than the nominal ring
    timing = SEED_SETTLE + 1.15 * (SEED_CYCLES + 1.5) * period
    length = STARTUP_DELAY + 1.15 * STARTUP_EDGES * period + timing
    for attempt in range(3):
        stop = round(ENABLE_TIME + length, 12)
        values = {"tenable": f"{ENABLE_TIME * 1e12:.0f}p", "tstop": stop}
        step = min(period / STEPS_PER_CYCLE, MAX_STEP)
        data = ring_simulate(env, run, "ringstart.sp", band, level, values, step, names, cells)
        result["cpu_s"] += data["cpu_s"]
        result["retries"] += data["retries"]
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


def ringstart(env, jobs):
    """Start-up runs alone, for the cases in which the ring once latched."""
    low = WINDOW[0]
    nominal = ring_run(env, 0, low)
    separated, names = separate_instances(env["cells"], RING_BLOCKS)

    def one(seed):
        return ring_startup(env, 0, low, seed, nominal["hertz"], mismatched(separated, seed, blocks=names))

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, LATCH_SEEDS))
    failed = [result["seed"] for result in results if not result["started"]]
    emit("startup_runs", len(results), "{:d}")
    emit("startup_failures", len(failed), "{:d}")
    if failed:
        print(f"ring did not start: seeds {failed}", file=sys.stderr)
    else:
        emit("startup_slowest_ns", max(result["startup_s"] for result in results) * 1e9)
    emit("cpu_min", (nominal["cpu_s"] + sum(result["cpu_s"] for result in results)) / 60)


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

def lock_point(env, jobs, target):
    """The band the search would pick for target, and the control voltage that gives it."""
    with ThreadPoolExecutor(jobs) as pool:
        centre = list(pool.map(lambda band: ring_point(env, band, 0.40), BANDS))
    band = min(centre, key=lambda result: abs(np.log(result[2] / target)))[0]
    cpu = sum(result[-1] for result in centre)
    volts, hertz = [0.40], [dict((r[0], r[2]) for r in centre)[band]]
    for _ in range(4):
        if len(volts) == 1:
            guess = volts[0] + np.log(target / hertz[0]) / 5.0
        else:
            guess = volts[-1] + (target - hertz[-1]) * (volts[-1] - volts[-2]) / (hertz[-1] - hertz[-2])
        guess = round(float(guess), 4)
        _, _, measured, seconds = ring_point(env, band, guess)
        volts.append(guess)
        hertz.append(measured)
        cpu += seconds
        if abs(measured / target - 1) < 3e-4:
            break
    else:
        raise BenchError(f"no lock voltage found in band {band}: {list(zip(volts, hertz))}")
    if not WINDOW[0] <= volts[-1] <= WINDOW[1]:
        raise BenchError(f"lock voltage {volts[-1]} V lies outside the control window")
    return band, volts[-1], cpu


def control_params(band, code, n=16):
    msel = n // 2 - 5
    values = {"msel0": msel & 1, "msel1": msel >> 1}
    values.update({f"band{bit}": (band >> bit) & 1 for bit in range(3)})
    values.update({f"icp{bit}": (code >> bit) & 1 for bit in range(5)})
    return values


def receiver_delay(env):
    """Reference source edge to the detector input, through the receiver with its loads."""
    data = simulate(env, "receiver", "receiver.sp", "", 4e-9, ["time", "v(refsource)", "v(refo)"])
    half = env["vdd"] / 2
    source = measure.crossings(data["time"], data["v(refsource)"], half, "rise")
    detector = measure.crossings(data["time"], data["v(refo)"], half, "rise")
    if len(source) != 1 or len(detector) != 1:
        raise BenchError(f"receiver run: {len(source)} source and {len(detector)} detector edges, one each expected")
    return detector[0] - source[0], data["cpu_s"]


def closed_loop(env, run, deck, files, names, values, start, lag=50e-12, length=None):
    """Probe the first feedback edge after start, then rerun with the reference lag behind it.

    The pump is held until 0.5 ns after that edge, so the first reference edge clears the
    detector and the loop starts from a phase error of minus lag. The run ends at 400 ns,
    or length after the first reference edge.
    """
    for folder in (run + "_probe", run):
        (env["dir"] / folder).mkdir(parents=True, exist_ok=True)
        for name, source in files.items():
            (env["dir"] / folder / name).write_text((BENCHES.parent / source).read_text())
    receiver, cpu = receiver_delay(env)

    def stimulus(tfirst, thold, stop):
        merged = dict(values, tfirst=f"{tfirst * 1e12:.2f}p", thold=f"{thold * 1e12:.2f}p", tstop=f"{stop * 1e12:.0f}p",
                      tmax="5p")
        return "".join(f".param {name}={value}\n" for name, value in merged.items())

    # Up to the first feedback edge the two runs are the same circuit from the same state.
    probe_stop = round(start + 2e-9, 12)
    probe = simulate(env, run + "_probe", deck, stimulus(1.0, 1.0, probe_stop), probe_stop, names)
    edges = measure.crossings(probe["time"], probe["v(fb)"], env["vdd"] / 2, "rise")
    edges = edges[edges > start]
    if len(edges) != 1:
        raise BenchError(f"{run} probe: {len(edges)} feedback edges within 2 ns of the restart, one expected")
    tfirst = edges[0] + lag - receiver
    stop = 400e-9 if length is None else round(tfirst + length, 12)
    data = simulate(env, run, deck, stimulus(tfirst, edges[0] + 0.5e-9, stop), stop, names)
    data["cpu_s"] += cpu + probe["cpu_s"]
    data["tfirst"] = tfirst
    return data, receiver


LOOP_NAMES = ["time", "v(refo)", "v(fb)", "v(xdut.vc)", "v(xdut.vc1)", "v(xdut.vreg)", "v(near)", "v(clk0)",
              "v(clk90)", "v(xdut.up)", "v(dn)", "i(bdd)"]
LOOP_FILES = {"tetvane.spice": "circuits/tetvane.sp"}


def loop(env, jobs):
    target = 16 * REFERENCE_HZ
    code = 14
    band, vlock, cpu = lock_point(env, jobs, target)
    emit("lock_band", band, "{:d}")
    emit("lock_vc_v", vlock)
    emit("pump_code", code, "{:d}")
    values = dict(control_params(band, code), vlock=vlock, trestart="25n")

    # detector and pump offsets of the mismatch seeds, alongside the loop runs
    side = ThreadPoolExecutor(1)
    pending_offsets = side.submit(offsets, env, jobs, vlock, code)

    if env["name"] == "tt":
        # the whole loop on transistors
        data, receiver = closed_loop(env, "loop", "loop.sp", LOOP_FILES, LOOP_NAMES, values, 25e-9)
        cpu += data["cpu_s"]
        locked, final = settle_figures(env, data, "v(xdut.vc)", "")
        emit("transistor_locked", locked, "{:d}")
        emit("receiver_delay_ps", receiver * 1e12)
        emit("run_cpu_min", data["cpu_s"] / 60)
    else:
        # behavioural oscillator and dividers for the settling, ten transistor cycles for the count
        locked, final, seconds = settling_run(env, jobs, band, vlock, values, "behavioural_")
        cycles_right, seconds_ten = ten_cycles(env, values)
        cpu += seconds + seconds_ten
        locked = int(locked and cycles_right)
    nominal, shifts, seconds = pending_offsets.result()
    side.shutdown()
    cpu += seconds
    emit("locked", locked, "{:d}")
    emit("offset_nominal_ps", nominal * 1e12)
    emit("offset_shift_sigma_ps", np.std(shifts) * 1e12)
    if locked:
        # the static phase error of the worst seed: the closed-loop figure moved by that seed's offset
        worst = max((final + shift for shift in shifts), key=abs)
        emit("static_phase_error_nominal_ps", final * 1e12)
        emit("static_phase_error_ps", worst * 1e12)
    emit("cpu_min", cpu / 60)
    return locked


def ten_cycles(env, values):
    """Ten reference cycles on transistors from the lock voltage: the count and the sign of the correction."""
    data, _ = closed_loop(env, "ten", "loop.sp", LOOP_FILES, LOOP_NAMES, values, 25e-9,
                          length=10 * PERIOD - 1e-9)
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


def offset_seed(env, seed, vlock, code):
    """Phase offset (feedback minus reference) at which the detector and pump put no net charge on VC."""
    tfirst = 25e-9
    stop = tfirst + 31e-9
    values = dict(control_params(0, code), vlock=vlock, tfirst="25n", tshift="0", tstop=f"{stop * 1e12:.0f}p")
    stimulus = "".join(f".param {name}={value}\n" for name, value in values.items())
    data = simulate(env, f"offset_seed{seed}", "offset.sp", stimulus, stop, ["time", "i(vc)"],
                    cells=mismatched(env["cells"], seed))
    # three cycles at the set shift, then three with the feedback 20 ps later
    per_cycle = [measure.charge(data["time"], data["i(vc)"], tfirst + start, tfirst + start + 3 * PERIOD) / 3
                 for start in (2e-9, 18e-9)]
    return seed, measure.balance_offset(per_cycle[0], per_cycle[1], 20e-12), data["cpu_s"]


def offsets(env, jobs, vlock, code):
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda seed: offset_seed(env, seed, vlock, code), [0, *MISMATCH_SEEDS]))
    nominal = results[0][1]
    shifts = [offset - nominal for _, offset, _ in results[1:]]
    return nominal, shifts, sum(result[-1] for result in results)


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
            emit(prefix + "static_phase_error_ps", final * 1e12)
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


def ring_fit(env, jobs, band, vlock):
    """Cubic of the band's frequency around the lock voltage, for the behavioural oscillator."""
    levels = [round(vlock + step, 4) for step in (-0.04, -0.02, 0.0, 0.02, 0.04)]
    with ThreadPoolExecutor(jobs) as pool:
        points = list(pool.map(lambda level: ring_point(env, band, level), levels))
    offsets = np.array([point[1] - vlock for point in points])
    hertz = np.array([point[2] for point in points])
    k3, k2, k1, f0 = np.polyfit(offsets, hertz, 3)
    residual = np.max(np.abs(np.polyval([k3, k2, k1, f0], offsets) / hertz - 1))
    if residual > 1e-3:
        raise BenchError(f"cubic fit of band {band} misses a point by {residual:.2%}")
    return {"f0": f0, "k1": k1, "k2": k2, "k3": k3, "v0": vlock}, sum(point[-1] for point in points)


def settling_run(env, jobs, band, vlock, values, prefix):
    """The loop with the detector, pump, filter and preset on transistors, oscillator and divider behavioural."""
    fit, cpu = ring_fit(env, jobs, band, vlock)
    emit(prefix + "kvco_ghz_per_v", fit["k1"] / 1e9)
    merged = dict(values, **fit, tstart="25n")
    files = {"oscillator.spice": "circuits/behavioural/oscillator.sp"}
    names = ["time", "v(refo)", "v(fb)", "v(vc)", "i(bdd)"]
    data, _ = closed_loop(env, "settling", "settling.sp", files, names, merged, 25e-9)
    locked, final = settle_figures(env, data, "v(vc)", prefix)
    emit(prefix + "run_cpu_min", data["cpu_s"] / 60)
    return locked, final, cpu + data["cpu_s"]

# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ring", "ringstart", "loop"])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once within this bench")
    args = parser.parse_args()
    try:
        env = corner()
        {"ring": ring, "ringstart": ringstart, "loop": loop}[args.bench](env, args.jobs)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
