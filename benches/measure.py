import io
import itertools
import math
import re
import warnings
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or argument that cannot give a true figure."""


# INPUT CHECKS

def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, not {value}")
    return value


def _non_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise MeasureError(f"{name} must not be negative, not {value}")
    return value


def _count(name, value):
    try:
        whole = int(value)
    except (TypeError, ValueError, OverflowError):
        whole = None
    if isinstance(value, bool) or whole is None or whole != value or whole < 1:
        raise MeasureError(f"{name} must be a whole number of at least 1, not {value!r}")
    return whole


def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds nan or inf at index {np.flatnonzero(~np.isfinite(array))[0]}")
    return array


def _samples(x_name, x, y_name, y, minimum):
    x, y = _vector(x_name, x), _vector(y_name, y)
    if x.size != y.size:
        raise MeasureError(f"{x_name} has {x.size} samples and {y_name} has {y.size}")
    if x.size < minimum:
        raise MeasureError(f"{x.size} samples, at least {minimum} needed")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{x_name} is not strictly increasing")
    return x, y


def _edges(name, values):
    return np.sort(_vector(name, values))


# WAVEFORM FILES

def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _data_lines(text):
    numbered = ((number, line.split()) for number, line in enumerate(text.splitlines(), 1))
    return itertools.islice(((number, fields) for number, fields in numbered if fields), 1, None)


def _rows(path, text, body, width):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")  # loadtxt warns on a file with no rows
        try:
            data = np.loadtxt(io.StringIO(body), comments=None, ndmin=2)
        except ValueError:
            data = None
    if data is not None:
        if data.size == 0:
            return np.empty((0, width))
        if data.shape[1] == width and np.all(np.isfinite(data)):
            return data

    # loadtxt does not say which row is bad, so scan the lines for the message
    for number, fields in _data_lines(text):
        if len(fields) != width:
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {width}")
        if not all(_is_number(field) for field in fields):
            raise MeasureError(f"{path} line {number}: field that is not a number")
        if not all(math.isfinite(float(field)) for field in fields):
            raise MeasureError(f"{path} line {number}: nan or inf")
    raise MeasureError(f"{path}: rows cannot be parsed")


def read_wave(path, names=None):
    """Read an ngspice wrdata file into columns keyed by lower-case vector name."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    stripped = text.lstrip()
    if not stripped:
        raise MeasureError(f"{path}: empty file")
    first_line, _, body = stripped.partition("\n")

    header = [field.lower() for field in first_line.split()]
    if any(_is_number(field) for field in header):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")

    # Without wr_singlescale ngspice writes a time column before every vector
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated name in header (set wr_singlescale)")

    data = _rows(path, text, body, len(header))
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")
    wave = {name: np.ascontiguousarray(data[:, column]) for column, name in enumerate(header)}

    if "time" in wave:
        # ngspice can write its stop time twice when the stop lies on its own step grid, the two
        # rows differing below the printed digits. The earlier one is dropped.
        times = wave["time"]
        if times.size > 2 and times[-1] == times[-2] and np.all(np.diff(times[:-1]) > 0):
            wave = {name: np.delete(column, -2) for name, column in wave.items()}
        stalled = np.flatnonzero(np.diff(wave["time"]) <= 0)
        if stalled.size:
            number, _ = next(itertools.islice(_data_lines(text), stalled[0] + 1, None))
            raise MeasureError(f"{path} line {number}: time does not increase")

    if isinstance(names, str):
        names = [names]
    missing = [name for name in names or () if name.lower() not in wave]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (has {', '.join(header)})")
    return wave


# EDGES AND FREQUENCY

def crossings(t, v, level, edge):
    """Times at which v crosses level going up ("rise") or down ("fall")."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _samples("t", t, "v", v, minimum=0)
    level = _number("level", level)

    # Samples exactly at the level take no side. A touch that returns to the
    # same side is not a crossing, and a run at the level is timed at its
    # first sample, so it counts once.
    side = np.sign(v - level)
    known = np.flatnonzero(side)
    before, after = known[:-1], known[1:]
    direction = 1 if edge == "rise" else -1
    hits = (side[before] == -direction) & (side[after] == direction)
    before, after = before[hits], after[hits]

    times = t[before] + (level - v[before]) * (t[after] - t[before]) / (v[after] - v[before])
    resting = after > before + 1
    times[resting] = t[before[resting] + 1]
    return times


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    rises = crossings(t, v, level, "rise")
    if start is not None:
        rises = rises[rises >= _number("start", start)]
    if stop is not None:
        rises = rises[rises <= _number("stop", stop)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising crossings of {level} in the window, at least 3 needed")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


# LOOP FIGURES

def _nearest(ref, fb, period):
    err = np.full(ref.size, np.nan)
    if fb.size == 0:
        return err

    # Equally near feedback edges on both sides resolve to the earlier one
    index = np.searchsorted(fb, ref)
    left = fb[np.maximum(index - 1, 0)]
    right = fb[np.minimum(index, fb.size - 1)]
    err = np.where(ref - left <= right - ref, left, right) - ref

    # An edge exactly half a period away belongs to neither neighbour
    err[np.abs(err) >= period / 2] = np.nan
    return err


def pair_edges(ref, fb, period):
    """Pair each reference edge with the nearest feedback edge, err = t_fb - t_ref."""
    ref, fb = _edges("ref", ref), _edges("fb", fb)
    period = _positive("period", period)

    err = _nearest(ref, fb, period)
    paired = ~np.isnan(err)
    if not paired.any():
        raise MeasureError("no reference edge has a feedback edge within half a period")
    return ref[paired], err[paired]


def _last_edges(ref, cycles):
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} reference edges, {cycles} needed")
    return ref[-cycles:]


def lock_check(ref, fb, period, window, cycles):
    """Lock verdict and phase errors over the last `cycles` reference edges."""
    ref, fb = _edges("ref", ref), _edges("fb", fb)
    period = _positive("period", period)
    window = _non_negative("window", window)
    cycles = _count("cycles", cycles)
    last = _last_edges(ref, cycles)

    err = _nearest(last, fb, period)
    paired = ~np.isnan(err)
    inside = (fb >= last[0] - period / 2) & (fb < last[-1] + period / 2)
    fb_count = int(np.count_nonzero(inside))
    locked = bool(paired.all() and np.all(np.abs(err) <= window) and fb_count == cycles)

    # An edge with no partner makes the worst error infinite, so a limit on it fails
    max_abs_err = float(np.max(np.abs(err))) if paired.all() else math.inf
    mean_err = float(np.mean(err[paired])) if paired.any() else math.nan
    return {"locked": locked, "max_abs_err": max_abs_err, "mean_err": mean_err, "fb_count": fb_count}


def static_phase_error(ref, fb, period, cycles):
    """Mean of t_fb - t_ref over the last `cycles` reference edges."""
    ref, fb = _edges("ref", ref), _edges("fb", fb)
    period = _positive("period", period)
    cycles = _count("cycles", cycles)

    err = _nearest(_last_edges(ref, cycles), fb, period)
    unpaired = int(np.count_nonzero(np.isnan(err)))
    if unpaired:
        raise MeasureError(f"{unpaired} of the last {cycles} reference edges have no feedback edge within half a period")
    return float(np.mean(err))


def settling_time(t_ref, err, window):
    """Time from t_ref[0] after which |err| stays within window."""
    t_ref, err = _samples("t_ref", t_ref, "err", err, minimum=1)
    window = _non_negative("window", window)

    outside = np.flatnonzero(np.abs(err) > window)
    if outside.size == 0:
        return 0.0
    if outside[-1] == err.size - 1:
        raise MeasureError(f"error {err[-1]:.6g} is outside the window {window:.6g} at the last edge, never settled")
    return float(t_ref[outside[-1] + 1] - t_ref[0])


# RING AND SUPPLY FIGURES

def band_overlap_pct(spans):
    """Overlap of adjacent bands in percent of the slower band's span, slowest pair first."""
    spans = list(spans)
    if len(spans) < 2:
        raise MeasureError(f"{len(spans)} bands, at least 2 needed")
    try:
        bands = np.array(spans, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("spans must be (f_low, f_high) pairs of numbers") from None
    if bands.ndim != 2 or bands.shape[1] != 2:
        raise MeasureError("spans must be (f_low, f_high) pairs")
    if not np.all(np.isfinite(bands)):
        raise MeasureError("spans hold nan or inf")
    if np.any(bands[:, 1] <= bands[:, 0]):
        raise MeasureError("every band needs f_high above f_low")

    bands = bands[np.lexsort((bands[:, 1], bands[:, 0]))]
    slower, faster = bands[:-1], bands[1:]
    overlap = 100 * (slower[:, 1] - faster[:, 0]) / (slower[:, 1] - slower[:, 0])
    return [float(value) for value in overlap]


def slope_at(x, y, at):
    """dy/dx at `at` from the quadratic through the three points nearest it."""
    x, y = _vector("x", x), _vector("y", y)
    if x.size != y.size:
        raise MeasureError(f"x has {x.size} points and y has {y.size}")
    if x.size < 3:
        raise MeasureError(f"{x.size} points, at least 3 needed")
    at = _number("at", at)
    if not x.min() <= at <= x.max():
        raise MeasureError(f"{at} lies outside [{x.min()}, {x.max()}]")

    nearest = np.argsort(np.abs(x - at), kind="stable")[:3]
    (x0, x1, x2), (y0, y1, y2) = x[nearest], y[nearest]
    if len({x0, x1, x2}) < 3:
        raise MeasureError(f"repeated x among the three points nearest {at}")

    return float(
        y0 * (2 * at - x1 - x2) / ((x0 - x1) * (x0 - x2))
        + y1 * (2 * at - x0 - x2) / ((x1 - x0) * (x1 - x2))
        + y2 * (2 * at - x0 - x1) / ((x2 - x0) * (x2 - x1))
    )


def charge(t, i, start, stop):
    """Integral of i over [start, stop], by the trapezoid rule with the end points interpolated."""
    t, i = _samples("t", t, "i", i, minimum=2)
    start, stop = _number("start", start), _number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] is not inside the record [{t[0]:.6g}, {t[-1]:.6g}]")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    current = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum(np.diff(times) * (current[1:] + current[:-1]) / 2))


def mean_power(t, i, volts, start, stop):
    """Mean power delivered by a source at `volts` over [start, stop] from its current i."""
    volts = _number("volts", volts)

    # ngspice gives a source's current as negative while it delivers power
    return float(-volts * charge(t, i, start, stop) / (stop - start))


def drift_corrected_change(t, v, start, stop, before):
    """Change of v from start to stop, less the drift that v had over the `before` seconds ahead of start."""
    t, v = _samples("t", t, "v", v, minimum=2)
    start, stop, before = _number("start", start), _number("stop", stop), _positive("before", before)
    if not (t[0] <= start - before and start < stop <= t[-1]):
        raise MeasureError(f"window [{start - before:.6g}, {stop:.6g}] is not inside the record [{t[0]:.6g}, {t[-1]:.6g}]")
    early, at_start, at_stop = np.interp([start - before, start, stop], t, v)
    drift = (at_start - early) / before
    return float(at_stop - at_start - drift * (stop - start))


def pulses(t, v, level):
    """Rise times and widths of every complete high pulse of v above level."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0] - rise))
    return np.array(found).reshape(-1, 2)


def net_pulse(ref, up, down, period):
    """For each reference edge, the up pulse width less the down pulse width that start within half a period of it."""
    ref = _edges("ref", ref)
    period = _positive("period", period)
    up, down = np.asarray(up, dtype=float).reshape(-1, 2), np.asarray(down, dtype=float).reshape(-1, 2)
    net = []
    for edge in ref:
        widths = []
        for train in (up, down):
            near = train[np.abs(train[:, 0] - edge) < period / 2]
            if len(near) != 1:
                raise MeasureError(f"{len(near)} pulses within half a period of the reference edge at {edge:.6g} s, one expected")
            widths.append(near[0, 1])
        net.append(widths[0] - widths[1])
    return np.array(net)


def balance_shift(shifts, charges):
    """Shift of the feedback at which the per-cycle charge is zero, from the parabola through three points."""
    shifts, charges = _vector("shifts", shifts), _vector("charges", charges)
    if shifts.size != 3 or charges.size != 3:
        raise MeasureError(f"{shifts.size} shifts and {charges.size} charges, three of each needed")
    order = np.argsort(shifts)
    shifts, charges = shifts[order], charges[order]
    if np.any(np.diff(shifts) <= 0):
        raise MeasureError("repeated shift")

    # Scaled to the middle point and the spread, so the fit is well conditioned at ps and aC.
    scale = shifts[2] - shifts[0]
    x = (shifts - shifts[1]) / scale
    a, b, c = np.polyfit(x, charges, 2)
    roots = np.roots([a, b, c])
    roots = roots[np.isreal(roots)].real
    # a zero further out than twice the spread is not trusted
    rising = roots[(2 * a * roots + b > 0) & (np.abs(roots) <= 2)]
    if rising.size == 0:
        raise MeasureError(f"charge has no rising zero near the shifts {shifts.tolist()} (charges {charges.tolist()})")
    return float(shifts[1] + scale * rising[np.argmin(np.abs(rising))])


# OSCILLATOR START-UP AND TUNING CURVES

def full_swing_rises(t, v, low, high):
    """Times at which v rises through high having been below low since the previous one."""
    t, v = _samples("t", t, "v", v, minimum=0)
    low, high = _number("low", low), _number("high", high)
    if not low < high:
        raise MeasureError(f"low ({low}) must lie below high ({high})")
    return _armed_rises(crossings(t, v, high, "rise"), crossings(t, v, low, "fall"), v.size > 0 and v[0] < low)


def tracking_swing_rises(t, v, supply, fraction, floor):
    """Full-swing rises of v through plus and minus fraction of a supply that moves, never of less than floor."""
    t, v = _samples("t", t, "v", v, minimum=0)
    _, supply = _samples("t", t, "supply", supply, minimum=0)
    fraction, floor = _positive("fraction", fraction), _positive("floor", floor)
    threshold = fraction * np.maximum(supply, floor)
    above, below = v - threshold, v + threshold
    return _armed_rises(crossings(t, above, 0.0, "rise"), crossings(t, below, 0.0, "fall"),
                        v.size > 0 and below[0] < 0)


def _armed_rises(rises, falls, armed):
    found = []
    for rise in rises:
        if not armed:
            armed = bool(np.any((falls < rise) & (falls > (found[-1] if found else -np.inf))))
        if armed:
            found.append(float(rise))
            armed = False
    return np.array(found)


def ring_mode_error(t, nodes, supply, start, cycles):
    """Largest distance, in periods, of node k's lag behind node 0 from k / len(nodes) of the period.

    Each node is timed where it rises through half the supply, over the first whole cycles of
    node 0 after start. A node that does not rise within one of those cycles gives infinity.
    """
    t, supply = _samples("t", t, "supply", supply, minimum=2)
    if len(nodes) < 2:
        raise MeasureError(f"{len(nodes)} nodes, at least 2 needed")
    waves = [_samples("t", t, f"node {index}", node, minimum=2)[1] for index, node in enumerate(nodes)]
    start, cycles = _number("start", start), _count("cycles", cycles)
    rises = [crossings(t, wave - supply / 2, 0.0, "rise") for wave in waves]
    first = rises[0][rises[0] >= start]
    if first.size < cycles + 1:
        raise MeasureError(f"{first.size} rises of node 0 after {start:.4g}, {cycles + 1} needed")
    worst = 0.0
    for begin, end in zip(first[:cycles], first[1:cycles + 1]):
        for index in range(1, len(nodes)):
            inside = rises[index][(rises[index] >= begin) & (rises[index] < end)]
            if inside.size == 0:
                return math.inf
            distance = abs((inside[0] - begin) / (end - begin) - index / len(nodes))
            worst = max(worst, min(distance, 1 - distance))
    return worst


def time_to_edges(edges, start, count):
    """Time from start to the count-th edge after it, or infinity if there are fewer."""
    edges = _edges("edges", edges)
    start, count = _number("start", start), _count("count", count)
    after = edges[edges > start]
    return float(after[count - 1] - start) if after.size >= count else math.inf


def cycle_mean(t, v, edges):
    """Mean of v over the whole cycles between the first and the last edge."""
    edges = _edges("edges", edges)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges, at least 2 needed")
    return charge(t, v, edges[0], edges[-1]) / (edges[-1] - edges[0])


def _curve(x, y):
    x, y = _vector("x", x), _vector("y", y)
    if x.size != y.size:
        raise MeasureError(f"x has {x.size} points and y has {y.size}")
    if x.size < 2:
        raise MeasureError(f"{x.size} points, at least 2 needed")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("repeated x")
    if np.any(y <= 0):
        raise MeasureError("y must be positive")
    if np.any(np.diff(y) <= 0):
        raise MeasureError("y does not rise with x")
    return x, np.log(y)


def log_interpolate(x, y, at):
    """y at x = at, linear in log(y) between the points and along the end segments beyond them."""
    x, logy = _curve(x, y)
    at = _number("at", at)
    segment = int(np.clip(np.searchsorted(x, at) - 1, 0, x.size - 2))
    slope = (logy[segment + 1] - logy[segment]) / (x[segment + 1] - x[segment])
    return float(np.exp(logy[segment] + slope * (at - x[segment])))


def log_level(x, y, target):
    """The x at which y reaches target, linear in log(y) between the points and along the end segments beyond them."""
    x, logy = _curve(x, y)
    target = math.log(_positive("target", target))
    segment = int(np.clip(np.searchsorted(logy, target) - 1, 0, x.size - 2))
    slope = (logy[segment + 1] - logy[segment]) / (x[segment + 1] - x[segment])
    return float(x[segment] + (target - logy[segment]) / slope)


def search_bands(frequencies, target, counts=32):
    """Bands whose count at the preset level lies within one count of the nearest one's distance from target.

    A count of counts feedback edges in counts reference cycles is on target, so a band at
    frequency f counts counts * f / target.
    """
    frequencies = _vector("frequencies", frequencies)
    if frequencies.size < 1:
        raise MeasureError("no bands")
    if np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive")
    target, counts = _positive("target", target), _count("counts", counts)
    distance = np.abs(counts * frequencies / target - counts)
    return [int(band) for band in np.flatnonzero(distance <= distance.min() + 1)]


# BLOCK FIGURES FOR THE LOOP MODEL

def ring_run_length(hertz, cycles, settle):
    """Length of a ring run that settles for `settle` and then gives `cycles` periods at `hertz`."""
    hertz = _positive("hertz", hertz)
    cycles = _count("cycles", cycles)
    settle = _non_negative("settle", settle)
    return settle + cycles / hertz


def ring_estimate(level, levels, hertz, threshold, exponent):
    """A low guess of a band's frequency at `level` from the level nearest it among those measured.

    The ring runs near threshold, so its frequency is taken to fall as (V - threshold)
    to the power `exponent`. Both are chosen to fall faster than the ring does, so
    the run that the guess sizes is long enough.
    """
    levels, hertz = _vector("levels", levels), _vector("hertz", hertz)
    if levels.size == 0 or levels.size != hertz.size:
        raise MeasureError(f"{levels.size} levels and {hertz.size} frequencies")
    if np.any(hertz <= 0):
        raise MeasureError("frequencies must be positive")
    level, threshold = _number("level", level), _number("threshold", threshold)
    exponent = _positive("exponent", exponent)
    nearest = int(np.argmin(np.abs(levels - level)))
    if level >= levels[nearest]:
        return float(hertz[nearest])
    if level <= threshold:
        raise MeasureError(f"level {level} V is at or below the assumed threshold {threshold} V")
    return float(hertz[nearest] * ((level - threshold) / (levels[nearest] - threshold)) ** exponent)


def moving_mean(t, v, window, times):
    """Mean of v over the `window` seconds before each of `times`."""
    t, v = _samples("t", t, "v", v, minimum=2)
    window = _positive("window", window)
    times = _vector("times", times)
    if times.size == 0 or times.min() - window < t[0] or times.max() > t[-1]:
        raise MeasureError("the averaging windows lie outside the record")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return (np.interp(times, t, integral) - np.interp(times - window, t, integral)) / window


def step_bandwidth(t, v, start, settled=None, low=0.2, high=0.9):
    """-3 dB frequency of a first-order step response that begins at `start`.

    The response is normalised between its mean before `start` and its last
    value, and log(1 - s) is fitted against time over the samples from `settled`
    on where s lies between `low` and `high`. A moving average keeps the time
    constant, so the fit works on one too if `settled` is a window after the step.
    """
    t, v = _samples("t", t, "v", v, minimum=4)
    start = _number("start", start)
    settled = start if settled is None else _number("settled", settled)
    before, after = v[t < start], v[t >= start]
    if before.size < 1 or after.size < 3:
        raise MeasureError("the record needs samples before and after the step")
    initial, final = float(np.mean(before)), float(after[-1])
    if final == initial:
        raise MeasureError("the response does not move")
    shape = (v - initial) / (final - initial)
    inside = (t >= settled) & (shape > low) & (shape < high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{np.count_nonzero(inside)} samples between {low} and {high} of the step, at least 3 needed")
    slope, _ = np.polyfit(t[inside], np.log(1 - shape[inside]), 1)
    if slope >= 0:
        raise MeasureError("the response moves away from its final value")
    return float(-slope / (2 * math.pi))


def overlap(first, second):
    """Length of time for which two (start, width) pulses are both high, or 0."""
    (a_start, a_width), (b_start, b_width) = first, second
    return max(0.0, min(a_start + a_width, b_start + b_width) - max(a_start, b_start))


def line_near_zero(x, y, span):
    """Intercept and slope of the straight line through the points with |x| within span."""
    x, y = _vector("x", x), _vector("y", y)
    if x.size != y.size:
        raise MeasureError(f"x has {x.size} points and y has {y.size}")
    span = _positive("span", span)
    inside = np.abs(x) <= span
    if not (np.any(x[inside] < 0) and np.any(x[inside] >= 0)):
        raise MeasureError(f"points within {span:.3g} of zero are needed on both sides")
    if np.count_nonzero(inside) < 3:
        raise MeasureError("at least 3 points are needed near zero")
    slope, intercept = np.polyfit(x[inside], y[inside], 1)
    return float(intercept), float(slope)


def window_edges(skews, flags):
    """Half-widths of a phase window from flags (true inside) at a set of skews: (early, late).

    Each edge lies half way between the outermost skew inside and the nearest skew
    beyond it. Every skew nearer zero than an edge must be inside, and every skew
    further out must be outside.
    """
    skews = _vector("skews", skews)
    flags = np.asarray(flags)
    if flags.shape != skews.shape or flags.dtype != bool:
        raise MeasureError("flags must be one boolean for each skew")
    edges = []
    for side in (-1, 1):
        chosen = side * skews > 0
        distance, inside = side * skews[chosen], flags[chosen]
        order = np.argsort(distance)
        distance, inside = distance[order], inside[order]
        if not (inside.any() and (~inside).any()):
            raise MeasureError(f"the {'early' if side < 0 else 'late'} edge of the window is not bracketed")
        last_in = int(np.flatnonzero(inside)[-1])
        first_out = int(np.flatnonzero(~inside)[0])
        if first_out != last_in + 1:
            raise MeasureError(f"the flag on the {'early' if side < 0 else 'late'} side is not one window")
        edges.append(float((distance[last_in] + distance[first_out]) / 2))
    return edges[0], edges[1]


# LOCK POINTS OF THE BAND SEARCH

def _band_frequencies(preset_hz):
    hertz = _vector("preset_hz", preset_hz)
    if hertz.size < 2:
        raise MeasureError(f"{hertz.size} bands, at least 2 needed")
    if np.any(hertz <= 0) or np.any(np.diff(hertz) <= 0):
        raise MeasureError("band frequencies at the preset level must be positive and rise with the band")
    return hertz


def search_choices(preset_hz, target_hz, counts):
    """Bands that the search can choose for a target, from each band's frequency at the preset level.

    The search keeps the band whose count in `counts` reference cycles lies nearest
    the target, so the boundary between two bands is the mean of their frequencies.
    The neighbour is also possible where the target lies within one count of that
    boundary, since a count can be one off.
    """
    hertz = _band_frequencies(preset_hz)
    target_hz = _positive("target_hz", target_hz)
    counts = _count("counts", counts)
    nearest = int(np.argmin(np.abs(hertz - target_hz)))
    chosen = [nearest]
    for neighbour in (nearest - 1, nearest + 1):
        if 0 <= neighbour < hertz.size:
            boundary = (hertz[nearest] + hertz[neighbour]) / 2
            if abs(target_hz - boundary) <= target_hz / counts:
                chosen.append(neighbour)
    return sorted(chosen)


def lock_span(band, preset_hz, levels, hertz, window):
    """Ends of a band's lock span: the control voltages at which the band meets the boundaries to its
    neighbours (the means of their frequencies at the preset level), clipped to the window."""
    bands = _band_frequencies(preset_hz)
    if not 0 <= band < bands.size:
        raise MeasureError(f"no band {band}")
    levels, hertz = _vector("levels", levels), _vector("hertz", hertz)
    if levels.size < 2 or levels.size != hertz.size:
        raise MeasureError(f"{levels.size} levels and {hertz.size} frequencies")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(hertz) <= 0):
        raise MeasureError("the band's frequency must rise with its control voltage")
    low, high = (_number("window low", window[0]), _number("window high", window[1]))
    if not levels[0] <= low < high <= levels[-1]:
        raise MeasureError(f"window [{low}, {high}] is not inside the measured levels")

    ends = []
    for neighbour, clip in ((band - 1, low), (band + 1, high)):
        if 0 <= neighbour < bands.size:
            boundary = (bands[band] + bands[neighbour]) / 2
            level = float(np.interp(boundary, hertz, levels))
            ends.append(min(max(level, low), high))
        else:
            ends.append(clip)
    if ends[0] >= ends[1]:
        raise MeasureError(f"band {band} has no lock span inside the window")
    return ends[0], ends[1]


def extreme(points, key, pick):
    """The point with the smallest (pick "min") or largest ("max") key, the first one on a tie."""
    points = list(points)
    if not points:
        raise MeasureError("no points to pick from")
    if pick not in ("min", "max"):
        raise MeasureError(f"pick must be 'min' or 'max', not {pick!r}")
    values = [_number("key", key(point)) for point in points]
    index = int(np.argmin(values) if pick == "min" else np.argmax(values))
    return points[index]


# MODEL AGAINST TRANSISTORS

def agreement_pct(reference, transistor, model_reference, model, period):
    """Largest |model - transistor| phase error over the reference cycles, in percent of the largest
    |transistor| error. Cycles are matched by their reference edge, which both runs must have."""
    reference, transistor = _samples("reference", reference, "transistor", transistor, minimum=2)
    model_reference, model = _samples("model_reference", model_reference, "model", model, minimum=2)
    period = _positive("period", period)
    index = np.clip(np.searchsorted(model_reference, reference), 1, model_reference.size - 1)
    nearer = np.where(np.abs(model_reference[index - 1] - reference) <= np.abs(model_reference[index] - reference),
                      index - 1, index)
    unmatched = np.abs(model_reference[nearer] - reference) > period / 4
    if np.any(unmatched):
        raise MeasureError(f"{np.count_nonzero(unmatched)} transistor cycles have no model cycle")
    peak = float(np.max(np.abs(transistor)))
    if peak == 0:
        raise MeasureError("the transistor response is zero")
    return float(100 * np.max(np.abs(model[nearer] - transistor)) / peak)


def rail_margin(low, high, vdd):
    """Closest approach to either rail of a voltage that stayed within [low, high]: (margin, rail)."""
    low, high, vdd = _number("low", low), _number("high", high), _positive("vdd", vdd)
    if low > high:
        raise MeasureError(f"low {low} is above high {high}")
    return (low, "ground") if low <= vdd - high else (vdd - high, "vdd")


def zero_crossing(x, y):
    """The x at which y, changing sign exactly once, crosses zero (linear between samples)."""
    x, y = _samples("x", x, "y", y, minimum=2)
    known = np.flatnonzero(y != 0)
    side = np.sign(y[known])
    changes = np.flatnonzero(side[1:] != side[:-1])
    if changes.size != 1:
        raise MeasureError(f"y changes sign {changes.size} times, once expected")
    before, after = known[changes[0]], known[changes[0] + 1]
    if after > before + 1:
        return float(x[before + 1])
    return float(x[before] - y[before] * (x[after] - x[before]) / (y[after] - y[before]))


# OUTPUT SPACING

def spacing_error(t, lead, lag, level, fraction, cycles, start=0.0):
    """Spacing of lag behind lead less `fraction` of the period, for rising and falling edges: {"rise": s, "fall": s}.

    Each of the first `cycles` edges of lead after start is paired with the next like edge of lag,
    which must be the only one before lead's next edge. The delays are averaged and the period is
    lead's own over the same edges.
    """
    fraction = _number("fraction", fraction)
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction must lie between 0 and 1, not {fraction}")
    cycles = _count("cycles", cycles)
    start = _number("start", start)
    errors = {}
    for edge in ("rise", "fall"):
        leads = crossings(t, lead, level, edge)
        lags = crossings(t, lag, level, edge)
        leads = leads[leads >= start][:cycles + 1]
        if leads.size < cycles + 1:
            raise MeasureError(f"{leads.size} {edge} edges of the first signal after {start:.6g} s, {cycles + 1} needed")
        delays = []
        for first, second in zip(leads[:-1], leads[1:]):
            between = lags[(lags > first) & (lags < second)]
            if between.size != 1:
                raise MeasureError(f"{between.size} {edge} edges of the lagging signal between {first:.6g} and {second:.6g} s, one expected")
            delays.append(between[0] - first)
        period = (leads[-1] - leads[0]) / cycles
        errors[edge] = float(np.mean(delays) - fraction * period)
    return errors


def worst_error(errors):
    """The (key, value) of a mapping whose value is largest in magnitude, the first one on a tie."""
    items = list(dict(errors).items())
    if not items:
        raise MeasureError("no errors to pick from")
    magnitudes = [abs(_number(f"error of {key}", value)) for key, value in items]
    return items[int(np.argmax(magnitudes))]


def _whole_periods(t, v, level, cycles, start, name):
    start = _number("start", start)
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= start][:cycles + 1]
    if rises.size < cycles + 1:
        raise MeasureError(f"{rises.size} rising edges of {name} after {start:.6g} s, {cycles + 1} needed")
    return rises


def _only_edge(times, begin, end, what):
    inside = times[(times > begin) & (times < end)]
    if inside.size != 1:
        raise MeasureError(f"{inside.size} {what} between {begin:.6g} and {end:.6g} s, one expected")
    return inside[0]


def duty_cycles(t, v, level, cycles, start=0.0):
    """High time over the period in each of the first `cycles` periods of v after start, rise to rise.

    A glitch splits a period in two, so periods more than 10% from their median fail.
    """
    cycles = _count("cycles", cycles)
    rises = _whole_periods(t, v, level, cycles, start, "the clock")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.1):
        raise MeasureError(f"periods from {periods.min():.4g} to {periods.max():.4g} s: a glitch or a missing edge")
    falls = crossings(t, v, level, "fall")
    duties = [(_only_edge(falls, first, second, "falling edges") - first) / (second - first)
              for first, second in zip(rises[:-1], rises[1:])]
    return np.array(duties)


def clock_intervals(t, first, second, level, cycles, start=0.0):
    """The four intervals into which the edges of two clocks a quarter period apart cut each period of the first.

    Row k holds, for the k-th period of first after start: first's rise to second's rise, second's
    rise to first's fall, first's fall to second's fall, and second's fall to first's next rise.
    Each edge must come once in the period and in that order.
    """
    cycles = _count("cycles", cycles)
    rises = _whole_periods(t, first, level, cycles, start, "the first clock")
    falls = crossings(t, first, level, "fall")
    second_rises, second_falls = crossings(t, second, level, "rise"), crossings(t, second, level, "fall")
    rows = []
    for begin, end in zip(rises[:-1], rises[1:]):
        marks = [begin,
                 _only_edge(second_rises, begin, end, "rising edges of the second clock"),
                 _only_edge(falls, begin, end, "falling edges of the first clock"),
                 _only_edge(second_falls, begin, end, "falling edges of the second clock"),
                 end]
        if not marks[1] < marks[2] < marks[3]:
            raise MeasureError(f"the edges between {begin:.6g} and {end:.6g} s are not in the order rise, second's "
                               f"rise, fall, second's fall")
        rows.append(np.diff(marks))
    return np.array(rows)


def settled_mean(name, values, tolerance):
    """Mean over cycles (the first axis) of figures that must agree from cycle to cycle within tolerance.

    A figure that still moves is not settled, so it fails, as do fewer than two cycles.
    """
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None
    tolerance = _positive("tolerance", tolerance)
    if values.ndim == 0 or values.shape[0] < 2:
        raise MeasureError(f"{name}: at least two cycles are needed to show that it has settled")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds nan or inf")
    spread = np.ptp(values, axis=0)
    if np.any(spread > tolerance):
        raise MeasureError(f"{name} still moves from cycle to cycle by {np.max(spread):.4g}, over {tolerance:.4g}")
    return values.mean(axis=0)

# REFERENCE STOP

_EVENT_STATE = re.compile(r"^[01U][srzu]$")


def read_events(path, names):
    """The table that ngspice's eprint writes for the named event nodes: each name's (time, level) pairs,
    the level one of "0", "1" and "U" (unknown)."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    names = [name.lower() for name in names]
    if not names:
        raise MeasureError("no event nodes named")
    starts = [index for index, line in enumerate(lines) if line.strip() == "Time or Step"]
    if len(starts) != 1:
        raise MeasureError(f"{path}: {len(starts)} eprint tables, one expected")
    header = [line.strip().lower() for line in lines[starts[0] + 1:starts[0] + 1 + len(names)]]
    if header != names:
        raise MeasureError(f"{path}: eprint table of {header}, not {names}")

    events = {name: [] for name in names}
    previous = -math.inf
    for number, line in enumerate(lines[starts[0] + 1 + len(names):], starts[0] + 2 + len(names)):
        fields = line.split()
        if not fields:
            if previous > -math.inf:
                break
            continue
        if len(fields) != len(names) + 1 or not _is_number(fields[0]):
            raise MeasureError(f"{path} line {number}: not a time and {len(names)} event levels")
        time = float(fields[0])
        if not math.isfinite(time) or time < previous:
            raise MeasureError(f"{path} line {number}: time {fields[0]} out of order")
        previous = time
        for name, field in zip(names, fields[1:]):
            if not _EVENT_STATE.match(field):
                raise MeasureError(f"{path} line {number}: {field!r} is not an event level")
            events[name].append((time, field[0]))
    if previous == -math.inf:
        raise MeasureError(f"{path}: the eprint table has no rows")
    return events


def drift_slope(t, v, edges):
    """Slope of v and its standard error, from a straight line through v's means over each interval
    between consecutive edges. Whole periods of a ripple average out of the means."""
    t, v = _samples("t", t, "v", v, minimum=2)
    edges = _edges("edges", edges)
    if edges.size < 4:
        raise MeasureError(f"{edges.size} edges, at least 4 needed for three intervals")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("the edges lie outside the record")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("repeated edge")
    centres = (edges[:-1] + edges[1:]) / 2
    means = np.array([charge(t, v, start, stop) / (stop - start) for start, stop in zip(edges[:-1], edges[1:])])
    slope, intercept = np.polyfit(centres - centres.mean(), means, 1)
    residual = means - (slope * (centres - centres.mean()) + intercept)
    spread = np.sum((centres - centres.mean()) ** 2)
    error = math.sqrt(np.sum(residual ** 2) / max(centres.size - 2, 1) / spread)
    return float(slope), float(error)


def clamp_margin(slope, error, clamp_low, clamp_high, vdd, resolution):
    """Margin to the rail on the side that v drifts to, where a clamp stops it: (margin, side).

    A slope within resolution standard errors of zero gives no side, and the nearer clamp counts.
    """
    slope, error = _number("slope", slope), _non_negative("error", error)
    clamp_low, clamp_high = _number("clamp_low", clamp_low), _number("clamp_high", clamp_high)
    vdd, resolution = _positive("vdd", vdd), _positive("resolution", resolution)
    if not 0 < clamp_low < clamp_high < vdd:
        raise MeasureError(f"clamps at {clamp_low} and {clamp_high} V do not lie in order between the rails")
    if abs(slope) <= resolution * error:
        return min(clamp_low, vdd - clamp_high), "either"
    return (clamp_low, "ground") if slope < 0 else (vdd - clamp_high, "vdd")

# CLOCK OUTPUTS ACROSS MODE CHANGES

def clock_phases(t, v, vdd, start=None):
    """Every high and low phase of a clock output after start: (start times, widths).

    Phases run between mid-swing crossings, so the partial phases before the
    first crossing and after the last one are left out. An excursion that
    leaves the bottom 10% of vdd (or the top 10%) and returns without reaching
    mid-swing is a runt, and counts as a phase of zero width.
    """
    t, v = _samples("t", t, "v", v, minimum=2)
    vdd = _positive("vdd", vdd)
    if start is not None:
        kept = t >= _number("start", start)
        t, v = t[kept], v[kept]
        if t.size < 2:
            raise MeasureError(f"fewer than 2 samples after {start}")

    # crossings in time order, each opening a phase
    rises, falls = crossings(t, v, vdd / 2, "rise"), crossings(t, v, vdd / 2, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    starts, widths = list(edges[:-1]), list(np.diff(edges))

    # Bands 0 to 3 from the bottom rail up. A run through band 1 between two
    # runs in band 0, or through band 2 between runs in band 3, never
    # reached mid-swing.
    band = np.digitize(v, [0.1 * vdd, 0.5 * vdd, 0.9 * vdd])
    change = np.flatnonzero(np.diff(band)) + 1
    runs = np.concatenate([[0], change])
    levels = band[runs]
    for index in range(1, levels.size - 1):
        if (levels[index - 1], levels[index], levels[index + 1]) in ((0, 1, 0), (3, 2, 3)):
            starts.append(t[runs[index]])
            widths.append(0.0)

    order = np.argsort(starts, kind="stable")
    return np.asarray(starts, dtype=float)[order], np.asarray(widths, dtype=float)[order]


def settled_period(t, v, level, windows, cycles, tolerance):
    """Mean period of a running clock from its rising edges inside each window.

    Each window must hold at least `cycles` whole periods, and every period must agree with the
    others within tolerance.
    """
    t, v = _samples("t", t, "v", v, minimum=2)
    cycles = _count("cycles", cycles)
    windows = list(windows)
    if not windows:
        raise MeasureError("no window to measure the period in")
    rises, periods = crossings(t, v, level, "rise"), []
    for start, stop in windows:
        start, stop = _number("start", start), _number("stop", stop)
        if not t[0] <= start < stop <= t[-1]:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} is not inside the record {t[0]:.4g} to {t[-1]:.4g}")
        inside = rises[(rises >= start) & (rises <= stop)]
        if inside.size < cycles + 1:
            raise MeasureError(f"{inside.size} rising edges from {start:.4g} to {stop:.4g} s, {cycles + 1} needed")
        periods.extend(np.diff(inside))
    return float(settled_mean("the period", periods, tolerance))


def off_rail_time(t, v, vdd, start, stop):
    """Longest stretch within [start, stop] that v spends more than 10% of vdd away from both rails."""
    t, v = _samples("t", t, "v", v, minimum=2)
    vdd = _positive("vdd", vdd)
    start, stop = _number("start", start), _number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} is not inside the record {t[0]:.4g} to {t[-1]:.4g}")

    # samples at the window's ends are interpolated, so a stretch is cut there
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, v)
    off = (values > 0.1 * vdd) & (values < 0.9 * vdd)
    longest, begun = 0.0, None
    for index, away in enumerate(off):
        if away and begun is None:
            begun = times[index]
        elif not away and begun is not None:
            longest = max(longest, times[index] - begun)
            begun = None
    if begun is not None:
        longest = max(longest, times[-1] - begun)
    return float(longest)


def read_wave_merged(path, names=None, resolution=1e-15):
    """read_wave for a run with XSPICE events, in which ngspice writes several rows at one time.

    Of rows less than resolution apart in time, the last is kept: the solution that the event
    iterations settled on. The merged rows go to a file beside the original.
    """
    path = Path(path)
    resolution = _positive("resolution", resolution)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    kept, last = [], None
    for line in lines:
        fields = line.split()
        time = float(fields[0]) if fields and _is_number(fields[0]) else None
        if time is not None and last is not None and kept and abs(time - last) < resolution:
            kept[-1] = line
            continue
        if time is not None:
            last = time
        kept.append(line)
    merged = path.with_name(path.stem + "_merged" + path.suffix)
    merged.write_text("\n".join(kept) + "\n")
    return read_wave(merged, names)


# NOISE ANALYSIS FILES

def read_raw(path):
    """Read an ngspice ASCII raw file of one real plot into vectors keyed by lower-case name.

    ngspice gives some noise generators of one device the same name; such a name keeps its
    first vector.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    head, mark, body = text.partition("\nValues:\n")
    if not mark:
        raise MeasureError(f"{path}: no Values section (write it with filetype=ascii)")
    fields = {}
    lines = head.splitlines()
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if colon and key.strip() in ("Flags", "No. Variables", "No. Points"):
            fields[key.strip()] = value.strip()
        if line.strip() == "Variables:":
            listed = lines[number + 1:]
            break
    else:
        raise MeasureError(f"{path}: no Variables section")
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no count of variables or points") from None
    names = [line.split()[1].lower() for line in listed if len(line.split()) >= 2]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared")
    try:
        numbers = np.array([float(word) for word in body.split()])
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    if numbers.size != points * (count + 1) or points < 1:
        raise MeasureError(f"{path}: {numbers.size} numbers for {points} points of {count} variables")
    table = numbers.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: points out of order, or nan or inf")
    vectors = {}
    for column, name in enumerate(names, 1):
        vectors.setdefault(name, np.ascontiguousarray(table[:, column]))
    return vectors


# CHARGE KICKS

def kick_shifts(kicked, reference, starts, settle, tolerance):
    """Shift in time of a kicked oscillator's edges against an unkicked copy, for each kick.

    kicked and reference hold the crossing times of the same nodes and edges of the two copies,
    one array for each, in the same order. A kick's shift is the mean of kicked minus reference
    over the crossings from settle after its start to the next kick's start, less that mean over
    the same span before it. A kick fails where a span holds under two crossings, or where the
    differences after it still spread by more than tolerance.
    """
    if len(kicked) != len(reference) or not kicked:
        raise MeasureError(f"{len(kicked)} kicked and {len(reference)} reference crossing sets")
    starts = _vector("starts", starts)
    settle, tolerance = _positive("settle", settle), _positive("tolerance", tolerance)
    if starts.size < 1 or np.any(np.diff(starts) <= settle):
        raise MeasureError("kicks must come in order, each more than settle after the last")
    times, differences = [], []
    for index, (moved, still) in enumerate(zip(kicked, reference)):
        moved, still = _edges("kicked crossings", moved), _edges("reference crossings", still)
        if abs(moved.size - still.size) > 1:
            raise MeasureError(f"crossing set {index}: {moved.size} kicked and {still.size} reference crossings")
        count = min(moved.size, still.size)
        times.append(still[:count])
        differences.append(moved[:count] - still[:count])
    times, differences = np.concatenate(times), np.concatenate(differences)
    span = np.median(np.abs(np.diff(np.sort(times)))) if times.size > 1 else 0.0
    if times.size and np.max(np.abs(differences)) > 10 * max(span, tolerance):
        raise MeasureError("kicked and reference crossings do not pair: a copy skipped an edge")

    def window(low, high):
        inside = (times >= low) & (times < high)
        return differences[inside]

    shifts = []
    for index, start in enumerate(starts):
        low = starts[index - 1] + settle if index else -np.inf
        high = starts[index + 1] if index + 1 < starts.size else np.inf
        before, after = window(low, start), window(start + settle, high)
        if before.size < 2 or after.size < 2:
            raise MeasureError(f"kick {index} at {start:.6g} s: {before.size} crossings before and "
                               f"{after.size} after it, at least 2 each needed")
        if np.ptp(after) > tolerance:
            raise MeasureError(f"kick {index} at {start:.6g} s: the edges still spread by "
                               f"{np.ptp(after):.3g} s after settling, over {tolerance:.3g} s")
        shifts.append(float(np.mean(after) - np.mean(before)))
    return np.array(shifts)


def kick_phases(times, rises):
    """Phase (0 to 1) of each time in the cycle that begins at the last rising edge before it."""
    times, rises = _vector("times", times), _edges("rises", rises)
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges, at least 2 needed")
    period = float(np.median(np.diff(rises)))
    last = np.searchsorted(rises, times, side="right") - 1
    if np.any(last < 0):
        raise MeasureError("a kick comes before the first rising edge")
    return ((times - rises[last]) / period) % 1.0


# REFERENCE SPUR

def _window(t, v, start, stop):
    """Samples of v over [start, stop], the ends interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} is not inside the record {t[0]:.6g} to {t[-1]:.6g}")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    return times, np.interp(times, t, v)


def cycle_fourier(t, v, start, period, cycles, harmonic=1, detrend=True):
    """Complex amplitude of one harmonic of v over whole cycles from start, its phase taken at t = 0.

    A cos(2 pi h t / period + phi) gives A exp(j phi), wherever the window starts. The samples are
    joined by straight lines and every piece is integrated exactly, so uneven steps cost nothing. With
    detrend, the line through the means of the first and last cycles is taken off first: charge left
    over in each cycle ramps the filter, and a ramp has a component at every harmonic.
    """
    t, v = _samples("t", t, "v", v, minimum=2)
    start, period = _number("start", start), _positive("period", period)
    cycles, harmonic = _count("cycles", cycles), _count("harmonic", harmonic)
    if detrend and cycles < 2:
        raise MeasureError("the drift of a single cycle cannot be told from its ripple; detrend needs two cycles")
    stop = start + cycles * period
    times, values = _window(t, v, start, stop)
    values = values - values[0]
    if detrend:
        first = charge(times, values, start, start + period) / period
        last = charge(times, values, stop - period, stop) / period
        values = values - (last - first) / ((cycles - 1) * period) * (times - start)

    # each straight piece f(t) = fa + s (t - a) against exp(k t), k = -j omega
    k = -2j * np.pi * harmonic / period
    kernel = np.exp(k * times)
    slopes = np.diff(values) / np.diff(times)
    integral = (values[-1] * kernel[-1] - values[0] * kernel[0]) / k - np.sum(slopes * np.diff(kernel)) / k**2
    return complex(2 * integral / (cycles * period))


def fm_spur_dbc(kvco, amplitude, reference):
    """Sideband of a ripple of amplitude (V) at the reference frequency (Hz) on a VCO of gain kvco (Hz/V),
    in dB below the carrier, by narrow-band FM: 20 log10(kvco amplitude / (2 reference))."""
    kvco, reference = _positive("kvco", kvco), _positive("reference", reference)
    amplitude = _positive("amplitude", amplitude)
    index = kvco * amplitude / reference
    # J1/J0 departs from index/2 by 0.3 dB at an index of 0.5
    if index > 0.5:
        raise MeasureError(f"modulation index {index:.3g} is beyond narrow-band FM")
    return float(20 * math.log10(index / 2))


def at_zero_charge(charges, values):
    """Linear interpolation of values (complex allowed) to zero charge, through the two runs nearest it.

    Zero may lie outside the pair by no more than their spacing.
    """
    charges = _vector("charges", charges)
    values = np.asarray(values, dtype=complex)
    if values.shape != charges.shape:
        raise MeasureError(f"{charges.size} charges and {values.size} values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold nan or inf")
    if charges.size < 2:
        raise MeasureError(f"{charges.size} runs, at least 2 needed")
    near, other = np.argsort(np.abs(charges), kind="stable")[:2]
    spacing = charges[other] - charges[near]
    if spacing == 0:
        raise MeasureError(f"the two runs nearest zero have the same charge {charges[near]:.6g}")
    if abs(charges[near]) > abs(spacing) and np.sign(charges[near]) == np.sign(charges[other]):
        raise MeasureError(f"zero lies more than the spacing beyond charges {charges[near]:.6g} and {charges[other]:.6g}")
    return complex(values[near] - charges[near] * (values[other] - values[near]) / spacing)


def largest_step(t, starts, stops):
    """Largest time step of a record that overlaps any of the windows [starts[i], stops[i]]."""
    t = _vector("t", t)
    starts, stops = _vector("starts", starts), _vector("stops", stops)
    if starts.size != stops.size or starts.size == 0 or np.any(stops <= starts):
        raise MeasureError("windows need one stop after each start")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("t must hold at least 2 strictly increasing samples")
    if starts.min() < t[0] or stops.max() > t[-1]:
        raise MeasureError("a window lies outside the record")
    steps = np.diff(t)
    inside = np.zeros(steps.size, dtype=bool)
    for start, stop in zip(starts, stops):
        inside |= (t[1:] > start) & (t[:-1] < stop)
    return float(steps[inside].max())

