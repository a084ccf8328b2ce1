import numpy as np


class HarnessError(Exception):
    """The harness cannot go on with a case."""


def reference_edges(stop, period, first=1e-9, changes=()):
    """Rising and falling reference edges up to `stop`.

    changes holds (time, kind, value): "period" sets a new period from that
    time, "gap" leaves out the edges of the next `value` seconds, and "extra"
    splits the next period in two, which moves the reference a whole cycle
    ahead of the loop.
    """
    changes = sorted(changes)
    rises, t, index, current = [], first, 0, period
    gaps = []
    while t < stop:
        extra = False
        while index < len(changes) and changes[index][0] <= t:
            when, kind, value = changes[index]
            if kind == "period":
                current = value
            elif kind == "gap":
                gaps.append((t, t + value))
            elif kind == "extra":
                extra = True
            else:
                raise HarnessError(f"unknown reference change {kind}")
            index += 1
        if not any(start <= t < end for start, end in gaps):
            rises.append(t)
            if extra:
                rises.append(t + current / 2)
        t += current
    rises = np.array(rises)
    spacing = np.diff(np.append(rises, rises[-1] + current))
    falls = rises + np.minimum(spacing, current) / 2
    return rises, falls


def ring_frequency(raw, band, vc):
    table = raw["ring"]["bands"][band]
    return float(np.interp(vc, table["vc_v"], table["f_hz"]))  # the tables include the regulator


def target_hz(raw, n, target):
    """Ring frequency a case aims at: the nominal, a band at a control voltage, or between two bands."""
    if target is None:
        return n * raw["reference_hz"]
    if "band" in target:
        return ring_frequency(raw, target["band"], target["vc"]) * target.get("factor", 1.0)
    if "between" in target:
        low, high = target["between"]
        level = raw["preset"]["level_v"]
        middle = np.sqrt(ring_frequency(raw, low, level) * ring_frequency(raw, high, level))
        return middle * target.get("factor", 1.0)
    raise HarnessError(f"unknown target {target}")


def expected_bands(raw, ring_hz):
    """Bands the search may pick: the nearest by count, and a neighbour within one count of it."""
    level = raw["preset"]["level_v"]
    counts = [32 * ring_frequency(raw, band, level) / ring_hz for band in range(8)]
    distance = [abs(count - 32) for count in counts]
    best = min(distance)
    return {band for band in range(8) if distance[band] <= best + 1.0}, counts


# Band search limits of the sequencer, in fb edges over 32 reference cycles
COUNT_FLOOR = 18
COUNT_LOW = 25
TRIAL_CYCLES = 512


def search_outcome(raw, ring_hz):
    """What the search should do with band 7's count at the preset: fail, close on trial or close.

    A count within one of a limit may fall on either side of it, so it gives "either".
    """
    _, counts = expected_bands(raw, ring_hz)
    count = counts[7]
    if count < COUNT_FLOOR - 1:
        return "fail", count
    if COUNT_FLOOR + 1 <= count < COUNT_LOW - 1:
        return "trial", count
    if count >= COUNT_LOW + 1:
        return "close", count
    return "either", count


def edges_since(edges, first, stop, period):
    """Edges from the one due at `first` up to and including `stop`; an edge up to half a period early
    still counts as the one due at `first`."""
    edges = np.asarray(edges, float)
    return int(np.count_nonzero((edges > first - period / 2) & (edges <= stop)))


def phase_errors(reference_rises, fb_rises):
    """Each fb rising edge minus the nearest reference rising edge, in seconds."""
    refs = np.asarray(reference_rises, float)
    fbs = np.asarray(fb_rises, float)
    if len(refs) < 2 or len(fbs) == 0:
        return np.array([])

    # An fb edge beyond the recorded reference edges has its partner still to come.
    half = np.median(np.diff(refs)) / 2
    fbs = fbs[(fbs > refs[0] - half) & (fbs < refs[-1] + half)]
    index = np.clip(np.searchsorted(refs, fbs), 1, len(refs) - 1)
    nearest = np.where(np.abs(refs[index] - fbs) < np.abs(refs[index - 1] - fbs), refs[index], refs[index - 1])
    return fbs - nearest
