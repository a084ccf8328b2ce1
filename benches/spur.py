#!/usr/bin/env python3
"""The spur bench: the reference spur that the detector and pump put on VC in lock, through the ring's gain."""

import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import tetvane  # noqa: E402
from tetvane import BenchError, emit  # noqa: E402

N = 16
TARGET = N * tetvane.REFERENCE_HZ
PERIOD = tetvane.PERIOD

# LOCK POINT
RING_TMAX = 7e-12  # as the refstop bench's ring runs
SEARCH_TOLERANCE = 2e-3  # 0.4 mV of VC, which moves the pump and the ring's gain by nothing that shows
RING_GAIN = 4.6  # relative frequency change per volt of VC, for the first secant step
KVCO_SPAN = 5e-3  # the gain runs lie this far either side of the lock voltage

# SPUR RUNS
TFIRST = 1e-9
RELEASE = TFIRST + 0.3e-9  # after the first pulse, before the earliest window
FULL_PULSES = 4  # the first clears the detector with VC held, the next settles, the last two are analysed
PROBE_PULSES = 2  # a run for the charge alone
WINDOW_AFTER = 0.5e-9  # the analysed cycles end this long after the last pulse
EDGE_WINDOW = (-5e-12, 55e-12)  # around the pulses, from the earlier clock edge to the later one
# After each breakpoint ngspice steps 0.1, 0.2 and 0.4 of the spacing, so 1.5 ps keeps every step
# across the pulses under 0.8 ps.
BREAK_SPACING = 1.5e-12
FALL_BREAK = 10e-12  # one breakpoint this long before each falling edge
TMAX = 50e-12
RETRY_TMAX = 20e-12
EDGE_STEP_MAX = 1e-12
NAMES = ["time", "v(refo)", "v(fb)", "v(vc)", "i(vpump)"]

# BALANCE
PROBE_SHIFT = 0.5e-12  # second probe of the mismatch-free devices, for the charge's slope
SLOPE_STEP = 0.3e-12  # second full run of the mismatch-free devices, for the ripple's slope
PROBE_CLOSE = 30e-18  # C per cycle; a probe this near zero hands over to full runs
# A probe's charge is that of the first cycle after VC is let go, which can lie about 1 aC off the
# charge of later cycles, so two runs nearer than this give no secant.
SECANT_SPAN = 0.05e-12
CHARGE_TOLERANCE = 6e-18  # C per cycle, about 0.04 ps of shift at tt
BALANCE_RUNS = 6
REPEAT_LIMIT = 0.2  # change of the 250 MHz component from cycles 1 and 2 to cycles 2 and 3
REPEAT_FLOOR = 0.01e-6  # V, a change this small passes whatever the ripple


# LOCK POINT

def lock_point(env, preset_level):
    """The band that the search keeps for 4.0 GHz (nearest the target at the preset level), its lock
    voltage, and the ring's gain and current from runs KVCO_SPAN either side of it."""
    choices, measured, cpu = tetvane.preset_choices(env, preset_level, TARGET, RING_TMAX)
    band = min(measured, key=lambda known: abs(measured[known] - TARGET))
    if band not in choices:
        raise BenchError(f"band {band} lies nearest {TARGET / 1e9:.1f} GHz but the search can choose only {choices}")
    vlock, steps, seconds = tetvane.band_lock_level(env, band, preset_level, measured[band], TARGET, RING_TMAX,
                                                    SEARCH_TOLERANCE, RING_GAIN)
    cpu += seconds
    sides = []
    for level in (vlock - KVCO_SPAN, vlock + KVCO_SPAN):
        result = tetvane.ring_run(env, band, round(level, 6), TARGET)
        sides.append(result)
        cpu += result["cpu_s"]
    low, high = sides
    kvco = (high["hertz"] - low["hertz"]) / (2 * KVCO_SPAN)
    if not kvco > 0:
        raise BenchError(f"the ring does not speed up with VC at {vlock:.4f} V: {low['hertz']:.6g}, {high['hertz']:.6g} Hz")
    ring = {"vreg_v": (low["vreg"] + high["vreg"]) / 2, "current_a": (low["ring_a"] + high["ring_a"]) / 2,
            "conductance_s": (high["ring_a"] - low["ring_a"]) / (high["vreg"] - low["vreg"])}
    return {"band": band, "choices": choices, "vc": vlock, "kvco": kvco, "ring": ring,
            "runs": len(measured) + steps + len(sides), "cpu_s": cpu}


# SPUR RUNS

def pulse_times(pulses):
    return TFIRST + PERIOD * np.arange(pulses)


def breakpoints(shift, pulses):
    """Vmark's corners: every BREAK_SPACING across each pair of rising edges and one ahead of each
    falling edge. Returns the source line and the window around the pulses."""
    early, late = min(0.0, shift) + EDGE_WINDOW[0], max(0.0, shift) + EDGE_WINDOW[1]
    count = int(np.ceil((late - early) / BREAK_SPACING)) + 1
    times = []
    for edge in pulse_times(pulses):
        times += list(edge + early + BREAK_SPACING * np.arange(count))
        times.append(edge + PERIOD / 2 + min(0.0, shift) - FALL_BREAK)
    corners = " ".join(f"{time * 1e12:.3f}p 0" for time in sorted(times))
    return f"Vmark mark 0 pwl({corners})\n", (early, early + (count - 1) * BREAK_SPACING)


def simulate_shift(env, run, cells, values, shift, pulses):
    """One run of the spur deck, checked for its clock edges and for its steps across the pulses."""
    marker, (early, late) = breakpoints(shift, pulses)
    stop = round(pulse_times(pulses)[-1] + WINDOW_AFTER + 0.1e-9, 12)
    merged = dict(values, shift=f"{shift * 1e12:.4f}p", tstop=f"{stop * 1e12:.0f}p")
    try:
        data = tetvane.simulate(env, run, "spur.sp", tetvane.params_stimulus(dict(merged, tmax=f"{TMAX * 1e12:.0f}p"),
                                                                            marker), stop, NAMES, cells=cells)
    except BenchError:
        log = (env["dir"] / run / "ngspice.log").read_text(errors="replace")
        if "Timestep too small" not in log:
            raise
        data = tetvane.simulate(env, run, "spur.sp",
                                tetvane.params_stimulus(dict(merged, tmax=f"{RETRY_TMAX * 1e12:.0f}p"), marker),
                                stop, NAMES, cells=cells)
        data["retried"] = True

    threshold = env["vdd"] / 2
    for name, lag in (("v(refo)", 0.0), ("v(fb)", shift)):
        edges = measure.crossings(data["time"], data[name], threshold, "rise")
        expected = pulse_times(pulses) + lag
        if len(edges) != pulses or np.any(np.abs(edges - expected) > 20e-12):
            raise BenchError(f"{run}: {name} rises at {np.round(edges * 1e9, 4).tolist()} ns, "
                             f"{pulses} edges near {np.round(expected * 1e9, 4).tolist()} ns expected")
    # the window's ends are left out, since the step that lands on its first corner starts outside it
    data["step"] = measure.largest_step(data["time"], pulse_times(pulses) + early + 0.5 * BREAK_SPACING,
                                        pulse_times(pulses) + late - 0.5 * BREAK_SPACING)
    if data["step"] > EDGE_STEP_MAX:
        raise BenchError(f"{run}: a step of {data['step'] * 1e12:.2f} ps across a pulse, "
                         f"at most {EDGE_STEP_MAX * 1e12:.0f} expected")
    return data


def spur_run(env, run, cells, values, shift, full=True):
    """The charge into VC per cycle over the last two cycles (the last one alone in a probe), and for a
    full run the 250 MHz component of VC over them and over the two cycles before the last."""
    pulses = FULL_PULSES if full else PROBE_PULSES
    data = simulate_shift(env, run, cells, values, shift, pulses)
    time, vc, current = data["time"], data["v(vc)"], data["i(vpump)"]
    stop = pulse_times(pulses)[-1] + WINDOW_AFTER
    cycles = 2 if full else 1
    result = {"shift": shift, "charge": measure.charge(time, current, stop - cycles * PERIOD, stop) / cycles,
              "full": full, "step": data["step"], "retried": data.get("retried", False), "cpu_s": data["cpu_s"]}
    if full:
        earlier = stop - PERIOD
        result["amplitude"] = measure.cycle_fourier(time, vc, stop - 2 * PERIOD, PERIOD, 2)
        result["earlier_charge"] = measure.charge(time, current, earlier - 2 * PERIOD, earlier) / 2
        result["earlier_amplitude"] = measure.cycle_fourier(time, vc, earlier - 2 * PERIOD, PERIOD, 2)
    return result


# BALANCE

def next_shift(runs, gain):
    """The secant step through the run nearest zero charge and the nearest of those at least SECANT_SPAN
    from it, or Newton's step on gain (charge per second of shift) where there is none."""
    nearest = sorted(runs, key=lambda run: abs(run["charge"]))
    apart = [run for run in nearest[1:] if abs(run["shift"] - nearest[0]["shift"]) >= SECANT_SPAN]
    slope = gain
    if apart:
        slope = (apart[0]["charge"] - nearest[0]["charge"]) / (apart[0]["shift"] - nearest[0]["shift"])
    if slope is None or not slope > 0:
        raise BenchError(f"the charge per cycle does not rise with the feedback shift: "
                         f"{[(run['shift'], run['charge']) for run in runs]}")
    return nearest[0]["shift"] - nearest[0]["charge"] / slope


def seek_balance(env, name, cells, values, shifts, gain=None):
    """Runs stepped toward zero charge per cycle: probes from the shifts given until one lies within
    PROBE_CLOSE of zero, then full runs until one lies within CHARGE_TOLERANCE."""
    runs = []
    for attempt in range(BALANCE_RUNS):
        shift = shifts[attempt] if attempt < len(shifts) else next_shift(runs, gain)
        close = any(not run["full"] and abs(run["charge"]) <= PROBE_CLOSE for run in runs)
        runs.append(spur_run(env, f"{name}_run{attempt}", cells, values, shift, full=close and attempt >= len(shifts)))
        if runs[-1]["full"] and abs(runs[-1]["charge"]) <= CHARGE_TOLERANCE:
            return runs
    raise BenchError(f"{name}: no full run within {CHARGE_TOLERANCE * 1e18:.0f} aC per cycle of zero in "
                     f"{BALANCE_RUNS}: {[(run['shift'], run['charge']) for run in runs]}")


def at_balance(best, runs, slope, gain):
    """Figures of a full run moved to zero charge along slope, the ripple's change per unit of charge:
    the 250 MHz component, its change from the earlier pair of cycles, and the balance offset on gain."""
    amplitude = best["amplitude"] - slope * best["charge"]
    earlier = best["earlier_amplitude"] - slope * best["earlier_charge"]
    return {"amplitude": abs(amplitude), "phase": float(np.angle(amplitude)), "repeat": abs(amplitude - earlier),
            "offset": best["shift"] - best["charge"] / gain, "residual": best["charge"], "runs": len(runs),
            "probes": sum(not run["full"] for run in runs), "retries": sum(run["retried"] for run in runs),
            "step": max(run["step"] for run in runs), "cpu_s": sum(run["cpu_s"] for run in runs)}


def nominal_balance(env, values):
    """The mismatch-free devices at balance, with a second full run SLOPE_STEP away that gives the
    slopes of the charge and the ripple against the shift: (figures, ripple per unit of charge, charge
    per second of shift)."""
    runs = seek_balance(env, "nominal", None, values, [0.0, PROBE_SHIFT])
    best = runs[-1]
    other = spur_run(env, "nominal_slope", None, values, best["shift"] + SLOPE_STEP)
    gain = (other["charge"] - best["charge"]) / SLOPE_STEP
    if not gain > 0:
        raise BenchError(f"the charge per cycle falls from {best['charge']:.4g} to {other['charge']:.4g} C as the "
                         f"feedback is delayed by {SLOPE_STEP * 1e12:.1f} ps")
    slope = (other["amplitude"] - best["amplitude"]) / (other["charge"] - best["charge"])
    return at_balance(best, runs + [other], slope, gain), slope, gain


def worst(results):
    """The case with the highest spur, the first on a tie."""
    return measure.extreme(results, key=lambda result: result["spur_dbc"], pick="max")


# MAIN

def main():
    try:
        env = tetvane.corner()

        # LOCK POINT
        preset, _, preset_cpu = tetvane.preset_block(env)
        lock = lock_point(env, preset["level_v"])
        table = tetvane.code_table()
        code = table["code"][table["n"].index(N)][lock["band"]]
        print(f"bands the search can choose for {TARGET / 1e9:.1f} GHz: {lock['choices']}", flush=True)
        emit("preset_level_v", preset["level_v"])
        emit("lock_band", lock["band"], "{:d}")
        emit("pump_code", code, "{:d}")
        emit("lock_vc_v", lock["vc"])
        emit("kvco_ghz_per_v", lock["kvco"] / 1e9)
        emit("ring_ma", lock["ring"]["current_a"] * 1e3)
        emit("ring_runs", lock["runs"], "{:d}")
        emit("ring_cpu_s", lock["cpu_s"] + preset_cpu)

        # SPUR RUNS
        ring = lock["ring"]
        values = dict(tetvane.control_params(lock["band"], code, N), vlock=f"{lock['vc']:.6f}",
                      tfirst=f"{TFIRST * 1e12:.0f}p", trelease=f"{RELEASE * 1e12:.0f}p",
                      vring=f"{ring['vreg_v']:.6f}", iring=f"{ring['current_a']:.6e}",
                      gring=f"{ring['conductance_s']:.6e}")
        nominal, slope, gain = nominal_balance(env, values)
        results = [dict(nominal, seed=0)]
        for seed in tetvane.MISMATCH_SEEDS:
            cells = tetvane.mismatched(env["cells"], seed)
            runs = seek_balance(env, f"seed{seed}", cells, values, [nominal["offset"]], gain)
            results.append(dict(at_balance(runs[-1], runs, slope, gain), seed=seed))

        for result in results:
            result["spur_dbc"] = measure.fm_spur_dbc(lock["kvco"], result["amplitude"], tetvane.REFERENCE_HZ)
        rows = [(result["seed"], result["offset"], result["residual"], result["amplitude"], result["phase"],
                 result["spur_dbc"], result["repeat"], result["runs"]) for result in results]
        np.savetxt(env["dir"] / "spur_seeds.csv", rows, fmt=["%d", "%.6e", "%.3e", "%.6e", "%.4f", "%.3f", "%.3e", "%d"],
                   header="seed offset_s residual_c ripple_v phase_rad spur_dbc repeat_v runs")
        for result in results:
            if result["repeat"] > max(REPEAT_LIMIT * result["amplitude"], REPEAT_FLOOR):
                name = f"seed {result['seed']}" if result["seed"] else "mismatch-free devices"
                raise BenchError(f"{name}: the 250 MHz component moves by {result['repeat'] * 1e6:.4f} uV "
                                 f"from cycles 1 and 2 to cycles 2 and 3, against {result['amplitude'] * 1e6:.4f} uV")

        # FIGURES
        seeds = results[1:]
        worst_seed, worst_case = worst(seeds), worst(results)
        print("spur runs: detector, pump and bias on transistors into the filter and the regulator, "
              "the ring's current as the regulator's load", flush=True)
        emit("balance_offset_ps", nominal["offset"] * 1e12)
        emit("charge_gain_ua", gain * 1e6)
        emit("ripple_slope_uv_per_fc", abs(slope) * 1e6 * 1e-15)
        emit("ripple_nominal_uv", nominal["amplitude"] * 1e6)
        emit("reference_spur_nominal_dbc", results[0]["spur_dbc"])
        emit("offset_worst_shift_ps", max((seed["offset"] - nominal["offset"] for seed in seeds), key=abs) * 1e12)
        emit("worst_seed", worst_seed["seed"], "{:d}")
        emit("reference_spur_worst_seed_dbc", worst_seed["spur_dbc"])
        emit("ripple_uv", worst_case["amplitude"] * 1e6)
        emit("reference_spur_dbc", worst_case["spur_dbc"])
        emit("ripple_repeat_max_uv", max(result["repeat"] for result in results) * 1e6)
        emit("spur_runs", sum(result["runs"] for result in results), "{:d}")
        emit("spur_probe_runs", sum(result["probes"] for result in results), "{:d}")
        emit("step_retries", sum(result["retries"] for result in results), "{:d}")
        emit("pulse_step_max_ps", max(result["step"] for result in results) * 1e12)
        emit("spur_cpu_s", sum(result["cpu_s"] for result in results))
        emit("cpu_s", tetvane.total_cpu())
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
