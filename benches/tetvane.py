#!/usr/bin/env python3
"""Tetvane's command benches: ring and loop."""

import argparse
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
OFFSET_FIRST = 1e-9
OFFSET_STEP = 4e-12
OFFSET_MAX_STEP = 5e-12
PERIOD = 1 / REFERENCE_HZ
LOCK_WINDOW = 25e-12
LOCK_CYCLES = 20
RING_LEVELS = (0.30, 0.35, 0.40, 0.45, 0.50)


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

def ring_point(env, band, level):
    """One band at one control voltage: the ring's frequency at r0."""
    bank_ratio = 3.2 ** ((7 - band) / 7)
    slowest = 0.65 * (2.85e9 + (level - 0.30) * 25e9) / bank_ratio
    settle = 0.6e-9
    stop = round(settle + 5 / slowest, 12)
    bits = [(band >> bit) & 1 for bit in range(3)]
    stimulus = (
        f".param vstart={level} tstop={stop * 1e12:.0f}p tmax=2p\n"
        f"Vc vc 0 {level}\n"
        + "".join(f"Vband{bit} band{bit} 0 {bits[bit] * env['vdd']}\n" for bit in range(3))
    )
    run = f"band{band}_vc{level * 1000:.0f}"
    data = simulate(env, run, "ring.sp", stimulus, stop, ["time", "v(r0)", "v(vc)", "v(vreg)", "i(vdd)"])
    edges = measure.crossings(data["time"], data["v(r0)"], level / 2, "rise")
    if np.count_nonzero(edges >= settle) < 4:
        raise BenchError(f"{run}: fewer than 4 ring edges after {settle * 1e9} ns")
    return band, level, measure.frequency(data["time"], data["v(r0)"], level / 2, start=settle), data["cpu_s"]


def ring(env, jobs):
    points = [(band, level) for band in BANDS for level in RING_LEVELS]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda point: ring_point(env, *point), points))
    curves = {band: {} for band in BANDS}
    for band, level, hertz, _ in results:
        curves[band][level] = hertz
    low, high = WINDOW
    spans = [(curves[band][low], curves[band][high]) for band in BANDS]
    overlaps = measure.band_overlap_pct(spans)

    emit("f_min_ghz", min(span[0] for span in spans) / 1e9)
    emit("f_max_ghz", max(span[1] for span in spans) / 1e9)
    emit("overlap_min_pct", min(overlaps))
    for band in BANDS:
        levels = sorted(curves[band])
        hertz = [curves[band][level] for level in levels]
        emit(f"f040_band{band}_ghz", curves[band][0.40] / 1e9)
        emit(f"kvco040_band{band}_ghz_per_v", measure.slope_at(levels, hertz, 0.40) / 1e9)
    emit("bank_span", curves[7][0.40] / curves[0][0.40])
    emit("window_span_min", min(curves[band][high] / curves[band][low] for band in BANDS))
    emit("cpu_s", sum(result[-1] for result in results), "{:.0f}")
    rows = [(band, level, hertz) for band, level, hertz, _ in results]
    np.savetxt(env["dir"] / "curves.csv", rows, header="band vc_v f_hz", fmt=["%d", "%.4f", "%.6e"])
    return curves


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
    parser.add_argument("bench", choices=["ring", "loop"])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once within this bench")
    args = parser.parse_args()
    try:
        env = corner()
        {"ring": ring, "loop": loop}[args.bench](env, args.jobs)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
