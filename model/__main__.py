import argparse
import csv
import sys

import numpy as np

from . import linear
from .loop import Loop, lock_state, reference_edges
from .parameters import FORMAT, ModelError, load_parameters

DESCRIPTION = """\
Run the Tetvane loop model from a parameter file.

Without a step option it prints, for every N of the code table and every band whose
table reaches N times the reference, the lock voltage, the table's pump code,
Icp*Kvco/N, the crossover, the -3 dB bandwidth (output phase over reference phase)
and the phase margin of the linear loop, then the lock points that give the smallest
and largest bandwidth and the smallest margin. The linear loop includes the
regulator's pole and half a reference period of sampling delay, and takes Kvco as the
slope of the band's table at the lock voltage.

With --phase-step or --frequency-step it starts the edge model in lock (VC and C1
at the lock voltage, feedback and reference edges aligned), lets it settle for
--settle reference cycles, steps the reference and runs --cycles more. It prints the
step response's peak and settling, and writes the phase error of every reference
cycle (feedback minus reference rise at the detector) to --csv.
"""

EPILOG = """\
examples:
  python -m model model/params/tt.json
  python -m model model/params/tt.json --phase-step 50e-12 --csv phase_step.csv
  python -m model model/params/tt.json --frequency-step 0.002 --n 16 --band 5
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("parameters", help=f"parameter file (format {FORMAT})")
    step = parser.add_mutually_exclusive_group()
    step.add_argument("--phase-step", type=float, metavar="SECONDS",
                      help="move the reference edges later by this time")
    step.add_argument("--frequency-step", type=float, metavar="RATIO",
                      help="raise the reference frequency by this fraction")
    parser.add_argument("--n", type=int, default=16, help="feedback ratio of the step run (default 16)")
    parser.add_argument("--band", type=int,
                        help="band of the step run (default: the band whose lock voltage is nearest the preset level)")
    parser.add_argument("--code", type=int, help="pump code of the step run (default: the table's)")
    parser.add_argument("--settle", type=int, default=500, help="reference cycles before the step, at least 20 (default 500)")
    parser.add_argument("--cycles", type=int, default=1500, help="reference cycles after the step, at least 20 (default 1500)")
    parser.add_argument("--tolerance", type=float, default=1e-12, metavar="SECONDS",
                        help="settled when the error stays within this of its final value (default 1 ps)")
    parser.add_argument("--csv", help="write cycle, time, phase error and VC of every reference cycle here")
    options = parser.parse_args(argv)

    try:
        parameters = load_parameters(options.parameters)
        if options.phase_step is None and options.frequency_step is None:
            print_lock_points(parameters)
        else:
            step_run(parameters, options)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def print_lock_points(parameters):
    points = linear.lock_points(parameters)
    evaluation = linear.evaluate(parameters, points)
    print(f"{parameters.source}: corner {parameters.corner}, {parameters.run}")
    print(f"{'N':>3} {'band':>4} {'VC (V)':>8} {'code':>4} {'Icp*Kvco/N (A/s)':>16} "
          f"{'crossover (MHz)':>15} {'bandwidth (MHz)':>15} {'margin (deg)':>12}")
    for item in evaluation.figures:
        point = item.point
        print(f"{point.n:>3} {point.band:>4} {point.vc:>8.4f} {point.code:>4} {item.gain:>16.4e} "
              f"{item.crossover_hz / 1e6:>15.2f} {item.bandwidth_hz / 1e6:>15.2f} {item.phase_margin_deg:>12.1f}")
    print(f"smallest bandwidth {evaluation.bandwidth_min.bandwidth_hz / 1e6:.2f} MHz at {evaluation.bandwidth_min.point}")
    print(f"largest bandwidth {evaluation.bandwidth_max.bandwidth_hz / 1e6:.2f} MHz at {evaluation.bandwidth_max.point}")
    print(f"smallest phase margin {evaluation.phase_margin_min.phase_margin_deg:.1f} deg "
          f"at {evaluation.phase_margin_min.point}")


CODE_RANGE = (1, 31)  # five code bits; code 0 gives the pump no current
EDGE_CYCLES = 20  # cycles averaged before the step and at the end of the run


def check_step_options(parameters, options):
    """Refuse a step run that the loop or the divider cannot make, before it starts."""
    period = 1 / parameters.reference_hz
    if options.n not in parameters.table_n:
        raise ModelError(f"N = {options.n} is not a ratio the divider sets; the code table has "
                         f"{', '.join(map(str, parameters.table_n))}")
    if options.band is not None and not 0 <= options.band < len(parameters.ring):
        raise ModelError(f"band {options.band} does not exist; the bands are 0 to {len(parameters.ring) - 1}")
    if options.code is not None and not CODE_RANGE[0] <= options.code <= CODE_RANGE[1]:
        raise ModelError(f"pump code {options.code} is outside {CODE_RANGE[0]} to {CODE_RANGE[1]}")
    if options.settle < EDGE_CYCLES or options.cycles < EDGE_CYCLES:
        raise ModelError(f"--settle and --cycles must each be at least {EDGE_CYCLES}, the cycles that the "
                         f"static phase error is averaged over")
    if not options.tolerance > 0:
        raise ModelError(f"--tolerance must be above zero, not {options.tolerance:g}")
    if options.phase_step is not None and not abs(options.phase_step) < period / 2:
        raise ModelError(f"a phase step must be under half a reference period ({period / 2 * 1e9:g} ns), "
                         f"since a larger one slips a cycle")
    if options.frequency_step is not None and not -1 < options.frequency_step < 1:
        raise ModelError(f"a frequency step must lie between -1 and 1, not {options.frequency_step:g}")


def step_run(parameters, options):
    check_step_options(parameters, options)
    n = options.n
    if options.band is None:
        bands = [band for band in range(len(parameters.ring)) if parameters.reaches(n, band)]
        if not bands:
            raise ModelError(f"no band reaches N = {n}")
        band = min(bands, key=lambda item: abs(parameters.lock_voltage(n, item) - parameters.preset_level))
    else:
        band = options.band
    state = lock_state(parameters, n, band, options.code)
    period = 1 / parameters.reference_hz
    count = options.settle + options.cycles
    rises, falls = reference_edges(parameters.divider_delay, count, period, step_index=options.settle,
                                   phase_step=options.phase_step or 0.0,
                                   frequency_step=options.frequency_step or 0.0)

    # one sample of VC at every reference rise, before its pump pulse
    loop = Loop(parameters, **state)
    loop.set_reference(rises, falls)
    errors = np.full(count, np.nan)
    vc = np.full(count, np.nan)
    index = 0
    stop = rises[-1] + period / 2
    while (event := loop.next_event(stop)) is not None:
        time, kind = event
        if kind == "ref_rise":
            vc[index] = loop.vc
            index += 1
        if (kind == "ref_rise" or kind == "fb_rise") and loop.up and loop.dn:
            errors[index - 1] = loop.phase_error

    missing = np.flatnonzero(~np.isfinite(errors) | ~np.isfinite(vc))
    if missing.size:
        raise ModelError(f"the loop lost lock: no phase error in {missing.size} reference cycles, the first of them "
                         f"{missing[0] - options.settle} cycles after the step, so the loop cannot follow this step")
    before = errors[options.settle - EDGE_CYCLES:options.settle]
    after = errors[options.settle:]
    final = float(np.mean(errors[-EDGE_CYCLES:]))
    deviation = after - final
    outside = np.nonzero(np.abs(deviation) > options.tolerance)[0]
    if outside.size and outside[-1] == len(after) - 1:
        raise ModelError(f"the error is still more than {options.tolerance * 1e12:g} ps from its final value at "
                         f"the end of the run; raise --cycles")
    settled = rises[options.settle + outside[-1] + 1] - rises[options.settle] if outside.size else 0.0
    peak = int(np.argmax(np.abs(after - np.mean(before))))
    kind = (f"phase step {options.phase_step * 1e12:g} ps" if options.phase_step is not None
            else f"frequency step {options.frequency_step * 100:g} %")
    print(f"{kind} at N = {n}, band {band}, code {state['code']}, lock VC {state['vc']:.4f} V")
    print(f"static phase error before the step {np.mean(before) * 1e12:.3f} ps, after {final * 1e12:.3f} ps")
    print(f"largest excursion {(after[peak] - np.mean(before)) * 1e12:.3f} ps at cycle {peak}")
    print(f"settled within {options.tolerance * 1e12:g} ps after {settled * 1e9:.1f} ns")
    moved = np.mean(vc[-EDGE_CYCLES:]) - np.mean(vc[options.settle - EDGE_CYCLES:options.settle])
    print(f"VC moved {moved * 1e3:.4f} mV")
    if outside.size and outside[-1] >= len(after) - EDGE_CYCLES:
        print("warning: the run ends before the error settles; raise --cycles")

    if options.csv:
        with open(options.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["cycle", "time_s", "phase_error_s", "vc_v"])
            for cycle in range(count):
                writer.writerow([cycle - options.settle, f"{rises[cycle]:.15e}", f"{errors[cycle]:.6e}",
                                 f"{vc[cycle]:.9f}"])


if __name__ == "__main__":
    sys.exit(main())
