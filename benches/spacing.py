#!/usr/bin/env python3
"""Tetvane's spacing bench: the 0 to 90 degree output spacing at 4.0 GHz, nominal and with mismatch seeds."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import rings  # noqa: E402
import tetvane  # noqa: E402
from tetvane import BenchError, emit  # noqa: E402

TARGET_HZ = rings.TARGET_HZ
PERIOD = rings.PERIOD
COARSE_STEP = rings.COARSE_STEP
FINE_STEP = PERIOD / 200
MEASURED_CYCLES = rings.MEASURED_CYCLES
SETTLE_TIME = 2.5e-9
# Seeds start from the settled nominal state. An output edge left the ring well before it reaches
# CLK0, so the first edges after the step in the offsets still carry the nominal timing: a quarter
# period moved a seed's first interval by up to 3 ps against the next. Edges are taken from one
# period on. The settling run ends so that a clk0 edge follows that by GUARD, and each seed runs
# MARGIN beyond the last edge that it needs, as the nominal run predicts it.
# Mismatch moved CLK0's fourth fall about 50 ps past that prediction (seed 15 at tt), so with a
# tenth of a period two to four seeds a corner were run again a period longer. Only the cycles from
# SEED_SETTLE on are measured, and a longer run leaves every figure as it was.
SEED_SETTLE = PERIOD
GUARD = 0.06 * PERIOD
MARGIN = 0.3 * PERIOD
SEEDS = tetvane.MISMATCH_SEEDS
# A seed's run holds MEASURED_CYCLES whole periods of CLK0 after SEED_SETTLE, and at least PIN_CYCLES of every
# PH pin. Interval and duty figures that move by more than these from cycle to cycle have not settled.
PIN_CYCLES = MEASURED_CYCLES - 1
SETTLED_INTERVAL = 0.3e-12
SETTLED_DUTY = 0.002
# The regulator's offset moves the lock voltage, which the loop takes up, so only the clock path draws offsets.
MISMATCH_BLOCKS = ("ring", "taps", "clkswitch0", "clkswitch90", "outbuf0", "outbuf90")


# RUNS

def next_edges(env, data, length, node="v(clk0)"):
    """Times after the end of a run at which a clock next rises and falls, from its last edges, and its period."""
    half = env["vdd"] / 2
    period = 1 / measure.frequency(data["time"], data[node], half, start=length - (MEASURED_CYCLES + 1) * PERIOD)
    edges = {}
    for edge in ("rise", "fall"):
        found = measure.crossings(data["time"], data[node], half, edge)
        if not found.size:
            raise BenchError(f"{node} does not {edge} in the run before the seeds")
        edges[edge] = float((found[-1] - length) % period)
    return edges, period


def settle_length(edges, period):
    """A length of at least SETTLE_TIME after which clk0's next edge comes SEED_SETTLE + GUARD later.

    That edge is the one that the other edge follows more closely, so the seeds' runs are short.
    """
    high = (edges["fall"] - edges["rise"]) % period
    first = edges["rise"] if high < period / 2 else edges["fall"]
    return SETTLE_TIME + (first - SEED_SETTLE - GUARD - SETTLE_TIME) % period


def seed_length(edges, period):
    """Length of a seed's run: up to the end of its last measured cycle on both edges, and MARGIN."""
    # An edge predicted less than GUARD / 2 after SEED_SETTLE can come before it in the finer run, which
    # then needs one more period. Only clk0's edges are placed clear of it by the settling run.
    starts = [time if time >= SEED_SETTLE + GUARD / 2 else time + period for time in edges.values()]
    return max(starts) + MEASURED_CYCLES * period + MARGIN


def fine_run(env, name, cells, band, level, state, shift, length, pins=False):
    """A run at 200 steps a cycle: the spacing errors, intervals and duties of its cycles after SEED_SETTLE, and its
    waveforms. A seed that runs slower than the margin allows is run once more, a period longer."""
    spent = 0.0
    for attempt in range(2):
        data, _, _ = rings.run(env, name, cells, band, level, state, shift, length + attempt * PERIOD, FINE_STEP)
        spent += data["cpu_s"]
        data["cpu_s"] = spent
        try:
            errors = measure.spacing_error(data["time"], data["v(clk0)"], data["v(clk90)"], env["vdd"] / 2, 0.25,
                                           MEASURED_CYCLES, start=SEED_SETTLE)
            figures = output_figures(env, data)
        except measure.MeasureError:
            if attempt:
                raise
            continue
        return errors, figures, data


def output_figures(env, data):
    """The four intervals of CLK0 and CLK90 (s), the duty of CLK0, CLK90 and every PH pin (%), from settled cycles."""
    half = env["vdd"] / 2
    rows = measure.clock_intervals(data["time"], data["v(clk0)"], data["v(clk90)"], half, MEASURED_CYCLES,
                                   start=SEED_SETTLE)
    intervals = measure.settled_mean("the intervals of CLK0 and CLK90", rows, SETTLED_INTERVAL)
    period = intervals.sum()
    duties = {"clk0": 100 * (intervals[0] + intervals[1]) / period, "clk90": 100 * (intervals[1] + intervals[2]) / period}
    for pin in range(8):
        cycles = measure.duty_cycles(data["time"], data[f"v(ph{pin})"], half, PIN_CYCLES, start=SEED_SETTLE)
        duties[f"ph{pin}"] = 100 * measure.settled_mean(f"the duty of PH{pin}", cycles, SETTLED_DUTY)
    return {"intervals": intervals, "period": period, "duty": duties}


def worst_pin(duties):
    """The PH pin whose duty lies furthest from 50%, and that duty."""
    pin, offset = measure.worst_error({pin: duties[f"ph{pin}"] - 50 for pin in range(8)})
    return pin, 50 + offset


def pin_errors(env, data):
    """Each PH pin's spacing behind PH0 less its share of the period, pin / 8."""
    errors = {}
    for pin in range(1, 8):
        found = measure.spacing_error(data["time"], data["v(ph0)"], data[f"v(ph{pin})"], env["vdd"] / 2, pin / 8,
                                      MEASURED_CYCLES, start=SEED_SETTLE)
        errors.update({(pin, edge): value for edge, value in found.items()})
    return errors


# BENCH

def interval_error(shape):
    """The interval furthest from a quarter of the period, less that quarter."""
    return measure.worst_error({index: value - shape["period"] / 4
                                for index, value in enumerate(shape["intervals"])})[1]


def emit_shape(prefix, shape):
    for index, value in enumerate(shape["intervals"]):
        emit(f"{prefix}interval{index + 1}_ps", value * 1e12)
    emit(f"{prefix}duty_clk0_pct", shape["duty"]["clk0"])
    emit(f"{prefix}duty_clk90_pct", shape["duty"]["clk90"])


def spacing(env, jobs):
    cells = rings.own_copies(env["cells"])
    band, level, hertz, last, shift, runs, cpu = rings.search(env, cells)
    emit("band", band, "{:d}")
    emit("vc_v", level)
    emit("search_runs", runs, "{:d}")
    emit("search_error_ppm", (hertz / TARGET_HZ - 1) * 1e6)

    # SETTLING
    data, end, length = last
    edges, period = next_edges(env, data, length)
    length = settle_length(edges, period)
    data, end, length = rings.run(env, "settle", cells, band, level, rings.carried_state(end, new_band=False), shift,
                                  length, COARSE_STEP)
    cpu, shift = cpu + data["cpu_s"], shift + length
    state = rings.carried_state(end, new_band=False)
    settled = length
    edges, period = next_edges(env, data, settled)
    length = seed_length(edges, period)
    emit("seed_run_ns", length * 1e9)

    # NOMINAL
    # long enough for PH0 as well, which leads the phase pins
    pin_edges, _ = next_edges(env, data, settled, "v(ph0)")
    nominal_length = max(length, seed_length(pin_edges, period))
    nominal, shape, data = fine_run(env, "seed0", cells, band, level, state, shift, nominal_length)
    cpu += data["cpu_s"]
    emit("before_seeds_cpu_min", cpu / 60)
    hertz = measure.frequency(data["time"], data["v(clk0)"], env["vdd"] / 2, start=SEED_SETTLE)
    emit("frequency_ghz", hertz / 1e9)
    if abs(hertz / TARGET_HZ - 1) > 0.01:
        raise BenchError(f"the nominal run gives {hertz / 1e9:.4f} GHz, over 1% from the target")
    emit("nominal_rise_ps", nominal["rise"] * 1e12)
    emit("nominal_fall_ps", nominal["fall"] * 1e12)
    pins = pin_errors(env, data)
    for (pin, edge), value in sorted(pins.items()):
        emit(f"ph{pin}_{edge}_ps", value * 1e12)
    emit("ph_error_max_ps", abs(measure.worst_error(pins)[1]) * 1e12)
    emit_shape("", shape)
    for pin in range(8):
        emit(f"duty_ph{pin}_pct", shape["duty"][f"ph{pin}"])
    pin, duty = worst_pin(shape["duty"])
    emit("duty_ph_worst_pin", pin, "{:d}")
    emit("duty_ph_worst_pct", duty)

    # SEEDS
    separated, names = tetvane.separate_instances(cells, MISMATCH_BLOCKS)

    def seeded(seed):
        errors, shape, data = fine_run(env, f"seed{seed}", tetvane.mismatched(separated, seed, blocks=names), band,
                                       level, state, shift, length)
        return seed, errors, shape, data["cpu_s"]

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(seeded, SEEDS))
    seconds = sum(result[3] for result in results)
    cpu += seconds
    emit("seeds_cpu_min", seconds / 60)
    errors = {(seed, edge): value for seed, found, _, _ in results for edge, value in found.items()}
    shapes = {seed: shape for seed, _, shape, _ in results}
    for edge in ("rise", "fall"):
        emit(f"sigma_{edge}_ps", np.std([errors[seed, edge] for seed in SEEDS]) * 1e12)
    (seed, edge), worst = measure.worst_error(errors)
    emit("worst_seed", seed, "{:d}")
    emit("worst_error_ps", worst * 1e12)
    print(f"worst seed {seed}, {'rising' if edge == 'rise' else 'falling'} edges", flush=True)
    emit("error_max_ps", abs(worst) * 1e12)

    # DUTY AND INTERVALS OVER THE SEEDS
    for output in ("clk0", "clk90"):
        seed, offset = measure.worst_error({seed: shapes[seed]["duty"][output] - 50 for seed in SEEDS})
        emit(f"duty_{output}_worst_seed", seed, "{:d}")
        emit(f"duty_{output}_worst_seed_pct", 50 + offset)
    seed, offset = measure.worst_error({seed: worst_pin(shapes[seed]["duty"])[1] - 50 for seed in SEEDS})
    emit("duty_ph_worst_seed", seed, "{:d}")
    emit("duty_ph_worst_seed_pct", 50 + offset)
    seed, offset = measure.worst_error({seed: interval_error(shapes[seed]) for seed in SEEDS})
    emit("interval_worst_seed", seed, "{:d}")
    emit("interval_error_max_ps", abs(offset) * 1e12)
    emit_shape("worst_seed_", shapes[seed])
    table = [(seed, errors[seed, "rise"], errors[seed, "fall"], *shapes[seed]["intervals"],
              shapes[seed]["duty"]["clk0"], shapes[seed]["duty"]["clk90"], worst_pin(shapes[seed]["duty"])[1])
             for seed in SEEDS]
    np.savetxt(env["dir"] / "seeds.csv", table,
               header="seed rise_error_s fall_error_s interval1_s interval2_s interval3_s interval4_s duty_clk0_pct "
                      "duty_clk90_pct duty_ph_worst_pct", fmt=["%d"] + ["%.6e"] * 9)
    print("runs: schematic, every block on transistors", flush=True)
    emit("cpu_min", cpu / 60)
    emit("total_cpu_min", tetvane.total_cpu() / 60)


def main():
    try:
        spacing(tetvane.corner(), 2)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
