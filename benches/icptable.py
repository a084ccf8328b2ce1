#!/usr/bin/env python3
"""Pump code table by N and band, from the ring bench's tuning curves at tt."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tetvane  # noqa: E402
from tetvane import model  # noqa: E402

WINDOW = (0.30, 0.45)
REFERENCE_HZ = 250e6
DIVIDERS = (10, 12, 14, 16)
BANDS = range(8)
DESIGN_N = 16
DESIGN_BAND = 5
DESIGN_CODE = 14
TOLERANCE = 0.08
# The pump meets its mismatch rows at every corner from CODE_MIN to CODE_MAX (pump bench)
CODE_MIN = 6
CODE_MAX = 20
# Loop gain budget of the architecture, as fractions of the tt design point
GAIN_FLOOR = 0.65
GAIN_CEILING = 1.70


class TableError(Exception):
    """A curves file that cannot give a table, or a table outside its tolerance."""


# CURVES

def read_curves(path):
    """Frequency against VC for each band, from the ring bench's curves.csv (band, vc_v, f_hz)."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot be read ({error})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].replace(",", " ").split()
        if not fields:
            continue
        if len(fields) != 3:
            raise TableError(f"{path} line {number}: {len(fields)} fields, band, vc_v and f_hz expected")
        try:
            band, level, hertz = float(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise TableError(f"{path} line {number}: field that is not a number") from None
        if not (math.isfinite(level) and math.isfinite(hertz)) or band != int(band) or int(band) not in BANDS:
            raise TableError(f"{path} line {number}: band {fields[0]}, vc {fields[1]}, f {fields[2]} is not a curve point")
        if hertz <= 0:
            raise TableError(f"{path} line {number}: frequency {hertz} is not positive")
        rows.append((int(band), level, hertz))

    curves = {}
    for band in BANDS:
        points = sorted((level, hertz) for index, level, hertz in rows if index == band)
        if len(points) < 3:
            raise TableError(f"{path}: band {band} has {len(points)} points, at least 3 needed")
        levels, hertz = np.array(points).T
        if np.any(np.diff(levels) <= 0):
            raise TableError(f"{path}: band {band} repeats a control voltage")
        if np.any(np.diff(hertz) <= 0):
            raise TableError(f"{path}: band {band} does not rise with VC")
        if levels[0] > WINDOW[0] or levels[-1] < WINDOW[1]:
            raise TableError(f"{path}: band {band} spans {levels[0]} to {levels[-1]} V, not the window {WINDOW}")
        curves[band] = (levels, hertz)
    return curves


def _local_quadratic(levels, hertz, level):
    nearest = np.sort(np.argsort(np.abs(levels - level), kind="stable")[:3])
    return np.polyfit(levels[nearest], hertz[nearest], 2)


def frequency_at(curve, level):
    levels, hertz = curve
    return float(np.polyval(_local_quadratic(levels, hertz, level), level))


def lock_point(curve, target):
    """Control voltage at which the band gives target, and the slope there, or None outside the window."""
    levels, hertz = curve
    if not frequency_at(curve, WINDOW[0]) <= target <= frequency_at(curve, WINDOW[1]):
        return None

    # the quadratic through the three points nearest the crossing, solved for target
    guess = float(np.interp(target, hertz, levels))
    for _ in range(3):
        a, b, c = _local_quadratic(levels, hertz, guess)
        roots = np.roots([a, b, c - target])
        roots = roots[np.isreal(roots)].real
        if not roots.size:
            raise TableError(f"no crossing of {target / 1e9:.4g} GHz near {guess:.4f} V")
        guess = float(roots[np.argmin(np.abs(roots - guess))])
    slope = 2 * a * guess + b
    if slope <= 0:
        raise TableError(f"slope {slope:.4g} Hz/V at {guess:.4f} V is not positive")
    return guess, float(slope)


# TABLE

def build(curves):
    """Code, lock point, gain error and use of every (N, band) entry."""
    design = lock_point(curves[DESIGN_BAND], DESIGN_N * REFERENCE_HZ)
    if design is None:
        raise TableError(f"band {DESIGN_BAND} does not reach {DESIGN_N * REFERENCE_HZ / 1e9:.2f} GHz in the window")
    design_gain = DESIGN_CODE * design[1] / DESIGN_N

    table = {}
    for n in DIVIDERS:
        for band in BANDS:
            point = lock_point(curves[band], n * REFERENCE_HZ)
            if point is None:
                table[n, band] = {"code": None, "used": False}
                continue
            level, slope = point
            exact = design_gain * n / slope
            code = min(max(int(math.floor(exact + 0.5)), CODE_MIN), CODE_MAX)
            error = code * slope / n / design_gain - 1
            table[n, band] = {"code": code, "used": True, "vc": level, "kvco": slope, "exact": exact, "error": error}

        # An entry that the search never loads takes the code of the nearest band that reaches N.
        used = [band for band in BANDS if table[n, band]["used"]]
        if not used:
            raise TableError(f"no band reaches {n * REFERENCE_HZ / 1e9:.2f} GHz in the window")
        for band in BANDS:
            if not table[n, band]["used"]:
                nearest = min(used, key=lambda other: (abs(other - band), other))
                table[n, band]["code"] = table[n, nearest]["code"]
    return table, design


# OTHER CORNERS
# Slow silicon chooses a higher band for the same N than tt does, where the
# ring's gain and the pump's unit current are both lower. The band is the only
# process sense the logic has, so an entry is raised for a corner whose lock
# points on it fall under the budget's floor, and no code is ever lowered.

def read_corner(path):
    """A model parameter file of one corner or crossing, named by the file's stem."""
    try:
        return Path(path).stem, model.load_parameters(path)
    except model.ModelError as error:
        raise TableError(str(error)) from None


def corner_gains(name, parameters):
    """Every lock point the corner's search can give, with its Icp Kvco / N per code over the design point."""
    gains = []
    for point in tetvane.search_points(parameters):
        unit = parameters.icp(point.vc, 1) * parameters.kvco(point.band, point.vc) / point.n
        if not unit > 0:
            raise TableError(f"{name}: no loop gain at {point}")
        gains.append((point, unit / tetvane.DESIGN_GAIN))
    return gains


def raise_for_corners(table, corners):
    """Raise every entry whose lock points at a corner fall under GAIN_FLOOR, then check that no corner's
    point on a raised entry lies over GAIN_CEILING."""
    gains = {name: corner_gains(name, parameters) for name, parameters in corners}
    if len(gains) != len(corners):
        raise TableError("two corner files have the same name")
    for corner, points in gains.items():
        for point, unit in points:
            entry = table[point.n, point.band]
            needed = math.ceil(GAIN_FLOOR / unit - 1e-9)
            if needed <= entry["code"]:
                continue
            if needed > CODE_MAX:
                raise TableError(f"{corner}, N = {point.n}, band {point.band}: code {needed} needed at "
                                 f"{point.vc:.4f} V, above {CODE_MAX}")
            entry["code"] = needed
            entry["raised"] = corner

    for corner, points in gains.items():
        for point, unit in points:
            entry = table[point.n, point.band]
            if "raised" not in entry:
                continue
            gain = entry["code"] * unit
            if gain > GAIN_CEILING:
                raise TableError(f"{corner}, N = {point.n}, band {point.band}: the raised code {entry['code']} "
                                 f"gives {gain:.2f} of the design point at {point.vc:.4f} V")
            if corner == entry["raised"] and gain < entry.get("raised_gain", math.inf):
                entry["raised_gain"], entry["raised_vc"] = gain, point.vc
    return table


def check(table):
    """Entries whose loop gain at tt misses the tolerance, as messages. A raised entry is judged at its
    own corner instead."""
    misses = []
    for (n, band), entry in sorted(table.items()):
        if entry["used"] and "raised" not in entry and abs(entry["error"]) > TOLERANCE:
            misses.append(f"N = {n}, band {band}: code {entry['code']} gives {entry['error']:+.1%} "
                          f"(exact {entry['exact']:.2f}, allowed codes {CODE_MIN} to {CODE_MAX})")
    return misses


def note(source, corners=()):
    text = f"Generated by benches/icptable.py from the ring bench at tt ({source})"
    if corners:
        text += " and the model bench at " + ", ".join(f"{corner} ({path})" for corner, path in corners)
    return text + "; do not edit."


def verilog(table, source, corners=()):
    lines = [f"// {note(source, corners)}",
             "function automatic [4:0] icp_table(input [4:0] n, input [2:0] band);",
             "  case ({n, band})"]
    for (n, band), entry in sorted(table.items()):
        if "raised" in entry:
            remark = (f"raised for {entry['raised']}: gain {entry['raised_gain'] - 1:+.1%} "
                      f"at VC {entry['raised_vc']:.3f} V")
        elif entry["used"]:
            remark = f"VC {entry['vc']:.3f} V, Kvco {entry['kvco'] / 1e9:.2f} GHz/V, gain {entry['error']:+.1%}"
        else:
            remark = f"unused: {n * REFERENCE_HZ / 1e9:.2f} GHz lies outside band {band}'s window"
        lines.append(f"    {{5'd{n}, 3'd{band}}}: icp_table = 5'd{entry['code']};  // {remark}")
    lines += [f"    default: icp_table = 5'd{DESIGN_CODE};", "  endcase", "endfunction", ""]
    return "\n".join(lines)


def csv(table, source, corners=()):
    lines = [f"# {note(source, corners)}", "n,band,code"]
    lines += [f"{n},{band},{entry['code']}" for (n, band), entry in sorted(table.items())]
    return "\n".join(lines) + "\n"


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", help="curves.csv written by the ring bench at tt")
    parser.add_argument("--corner", action="append", default=[], type=Path,
                        help="parameter file written by the model bench at a corner or crossing, named by its "
                             "stem (repeatable)")
    parser.add_argument("--svh", default=ROOT / "rtl/icp_table.svh", type=Path)
    parser.add_argument("--csv", default=ROOT / "model/icp_table.csv", type=Path)
    args = parser.parse_args()
    try:
        table, design = build(read_curves(args.curves))
        corners = [read_corner(path) for path in args.corner]
        raise_for_corners(table, corners)
        misses = check(table)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"design point: band {DESIGN_BAND}, VC {design[0]:.4f} V, Kvco {design[1] / 1e9:.2f} GHz/V")
    for (n, band), entry in sorted(table.items()):
        if "raised" in entry:
            print(f"N = {n:2d} band {band}: code {entry['code']:2d}, raised for {entry['raised']}, "
                  f"gain {entry['raised_gain'] - 1:+.1%} at VC {entry['raised_vc']:.3f} V")
        elif entry["used"]:
            print(f"N = {n:2d} band {band}: code {entry['code']:2d} (exact {entry['exact']:5.2f}), "
                  f"VC {entry['vc']:.3f} V, gain {entry['error']:+.1%}")
    if misses:
        print("error: loop gain outside the tolerance of " + f"{TOLERANCE:.0%}:\n  " + "\n  ".join(misses), file=sys.stderr)
        return 1

    source = shown(args.curves)
    named = [(name, shown(path)) for (name, _), path in zip(corners, args.corner)]
    args.svh.parent.mkdir(parents=True, exist_ok=True)
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    args.svh.write_text(verilog(table, source, named))
    args.csv.write_text(csv(table, source, named))
    print(f"wrote {args.svh} and {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
