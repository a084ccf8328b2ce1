import math

import numba
import numpy as np

from .parameters import (P_C1, P_C2, P_DELAY, P_NEAR, P_PRESET_LEVEL, P_PRESET_R, P_PUMP_CODE, P_R,
                         P_REGULATOR_W, P_RESET, T_EXCESS, T_HOLD_LEAK, T_HOLD_VC, T_PRESET_LEAK, T_PRESET_VC,
                         T_PUMP_DOWN, T_PUMP_UP, T_PUMP_VC, T_RING, T_SKEW)


def _jit(function):
    # Cache where numba finds a writable folder; compile in memory where it does not.
    try:
        return numba.njit(cache=True, error_model="numpy")(function)
    except (RuntimeError, OSError):
        return numba.njit(error_model="numpy")(function)


INF = math.inf

# FLOAT STATE
F_TIME = 0
F_VC = 1
F_VC1 = 2
F_VREG = 3
F_THETA = 4              # ring cycles since the counter's last rise
F_THETA_TARGET = 5       # ring phase of the counter's next output change
F_UP_SET = 6
F_DN_SET = 7
F_RESET = 8              # pending detector reset
F_NEAR_CLEAR = 9         # end of the window for a lone edge
F_VC_MIN = 10
F_VC_MIN_TIME = 11
F_VC_MAX = 12
F_VC_MAX_TIME = 13
F_UP_TIME = 14
F_DN_TIME = 15
F_PHASE_ERROR = 16       # fb minus ref of the last pair
F_LAST_REF_RISE = 17
F_LAST_REF_FALL = 18
F_COUNTER_START = 19     # first counter rise of a loop started with restart low
F_FIFO = 20              # divider output edges on their way to the detector
FIFO_SIZE = 8
F_SIZE = F_FIFO + FIFO_SIZE

# INTEGER STATE
I_UP = 0
I_DN = 1
I_NEAR = 2
I_FB = 3                 # fb at the detector
I_COUNTER = 4            # counter output before the divider delay
I_N = 5
I_BAND = 6
I_CODE = 7
I_ENABLE = 8
I_PRESET = 9
I_HOLD = 10
I_RESTART = 11
I_COUNTING = 12
I_M = 13
I_M_NEXT = 14
I_REF_RISE = 15          # next reference rise
I_REF_FALL = 16
I_CONTROL = 17           # next control change
I_FIFO_COUNT = 18
I_VC_HINT = 19           # direction of the last breakpoint crossing
I_PAIR_REF = 20          # reference rise that set UP
I_PAIR_DONE = 21         # a pair of edges completed at the last event
I_PAIR_INDEX = 22
I_STEPS = 23             # integration pieces so far
I_FIFO_LEVEL = 24
I_SIZE = I_FIFO_LEVEL + FIFO_SIZE

# EVENTS
NONE, REF_RISE, REF_FALL, FB_RISE, FB_FALL = range(5)
REACHED, CROSSED, COUNTER = range(3)

# CONTROL KEYS
C_N, C_BAND, C_CODE, C_ENABLE, C_PRESET, C_HOLD, C_RESTART = range(7)

VC_TOLERANCE = 1e-12     # V; a VC this close to a breakpoint is on it
THETA_TOLERANCE = 1e-11  # ring cycles, a few zs at the ring's rates
TIME_RESOLUTION = 1e-21  # s
# The ring phase enters the system matrix in units of 1e10 cycles, so that its row does not
# set the norm and with it the number of squarings of the exponential.
PHASE_UNIT = 1e-10
SHORTEST = 1e-12         # s; no ring-segment check below this sub-interval
TAYLOR_ORDER = 18
SIZE = 5                 # VC, VC1, VREG, ring phase, constant input


# TABLES
@_jit
def table(flat, starts, lengths, index):
    start = starts[index]
    return flat[start:start + lengths[index]]


@_jit
def locate(xs, x):
    """Number of entries of the ascending xs at or below x, minus one."""
    low = 0
    high = xs.size
    while low < high:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle + 1
        else:
            high = middle
    return low - 1


@_jit
def interpolate(xs, ys, x):
    n = xs.size
    if x <= xs[0]:
        return ys[0]
    if x >= xs[n - 1]:
        return ys[n - 1]
    k = locate(xs, x)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


@_jit
def segment(xs, x, direction, tolerance):
    """Segment holding x: -1 below the table, k for xs[k]..xs[k+1], n-1 above."""
    n = xs.size
    k = locate(xs, x)
    if k >= 0 and x - xs[k] <= tolerance and direction < 0:
        k -= 1
    elif k + 1 <= n - 1 and xs[k + 1] - x <= tolerance and direction > 0:
        k += 1
    return k


@_jit
def bounds(xs, k):
    n = xs.size
    low = xs[k] if k >= 0 else -INF
    high = xs[k + 1] if k + 1 <= n - 1 else INF
    return low, high


@_jit
def affine(xs, ys, k):
    """Slope and intercept of segment k (flat outside the table)."""
    n = xs.size
    if k < 0:
        return 0.0, ys[0]
    if k >= n - 1:
        return 0.0, ys[n - 1]
    slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
    return slope, ys[k] - slope * xs[k]


# MATRIX EXPONENTIAL
@_jit
def multiply(a, b, out):
    for i in range(SIZE):
        for j in range(SIZE):
            total = 0.0
            for k in range(SIZE):
                total += a[i, k] * b[k, j]
            out[i, j] = total


@_jit
def expm(matrix, h, out):
    """exp(matrix * h) by scaling, Taylor series and squaring."""
    n = matrix.shape[0]
    norm = 0.0
    for j in range(n):
        column = 0.0
        for i in range(n):
            column += abs(matrix[i, j])
        norm = max(norm, column)
    norm *= h
    squarings = 0
    scale = h
    while norm > 0.5:
        norm *= 0.5
        scale *= 0.5
        squarings += 1
    # shortest series whose remainder is below 1e-18 of the norm's exponential
    order = 1
    term = norm
    while term > 1e-18 and order < TAYLOR_ORDER:
        order += 1
        term *= norm / order
    scaled = np.empty((n, n))
    work = np.empty((n, n))
    for i in range(n):
        for j in range(n):
            scaled[i, j] = matrix[i, j] * scale
            out[i, j] = 0.0
        out[i, i] = 1.0
    # Horner: I + A (I + A/2 (I + A/3 ...))
    for k in range(order, 0, -1):
        inverse = 1.0 / k
        multiply(scaled, out, work)
        for i in range(n):
            for j in range(n):
                out[i, j] = work[i, j] * inverse
            out[i, i] += 1.0
    for _ in range(squarings):
        multiply(out, out, work)
        for i in range(n):
            for j in range(n):
                out[i, j] = work[i, j]


@_jit
def propagate(matrix, h, z, out):
    """State after h of the linear system dz/dt = matrix z."""
    n = z.size
    if h <= 0.0:
        for i in range(n):
            out[i] = z[i]
        return
    e = np.empty((n, n))
    expm(matrix, h, e)
    for i in range(n):
        total = 0.0
        for j in range(n):
            total += e[i, j] * z[j]
        out[i] = total


# FILTER MODES
# VC and VC1 alone form a 2x2 system with real, distinct eigenvalues, because both couplings
# through R are positive. Its closed form gives VC's extremum and breakpoint crossings exactly.
@_jit
def phi1(x):
    if x == 0.0:
        return 1.0
    return math.expm1(x) / x


@_jit
def modes(a11, a12, a21, a22, b1, b2, vc, vc1, out):
    half = 0.5 * (a11 - a22)
    root = math.sqrt(half * half + a12 * a21)
    trace = a11 + a22
    fast = 0.5 * trace - root
    slow = 0.5 * trace + root
    # the smaller eigenvalue from the determinant, to avoid cancellation
    if abs(fast) >= abs(slow):
        slow = (a11 * a22 - a12 * a21) / fast
    else:
        fast = (a11 * a22 - a12 * a21) / slow
    det = a12 * (fast - slow)
    # eigenvectors (a12, lambda - a11), inverse rows scaled by det
    y1 = ((fast - a11) * vc - a12 * vc1) / det
    y2 = (-(slow - a11) * vc + a12 * vc1) / det
    beta1 = ((fast - a11) * b1 - a12 * b2) / det
    beta2 = (-(slow - a11) * b1 + a12 * b2) / det
    out[0] = slow
    out[1] = fast
    out[2] = y1
    out[3] = y2
    out[4] = beta1
    out[5] = beta2
    out[6] = a12
    out[7] = a11


@_jit
def vc_at(m, s):
    y1 = math.exp(m[0] * s) * m[2] + s * phi1(m[0] * s) * m[4]
    y2 = math.exp(m[1] * s) * m[3] + s * phi1(m[1] * s) * m[5]
    return m[6] * (y1 + y2)


@_jit
def filter_at(m, s, out):
    """VC and VC1 at s from the closed form, into out[0] and out[1]."""
    y1 = math.exp(m[0] * s) * m[2] + s * phi1(m[0] * s) * m[4]
    y2 = math.exp(m[1] * s) * m[3] + s * phi1(m[1] * s) * m[5]
    out[0] = m[6] * (y1 + y2)
    out[1] = (m[0] - m[7]) * y1 + (m[1] - m[7]) * y2


@_jit
def vc_slope_at(m, s):
    d1 = m[6] * (m[0] * m[2] + m[4])
    d2 = m[6] * (m[1] * m[3] + m[5])
    return d1 * math.exp(m[0] * s) + d2 * math.exp(m[1] * s)


@_jit
def vc_turn(m):
    """Time of VC's single extremum (INF if none)."""
    d1 = m[6] * (m[0] * m[2] + m[4])
    d2 = m[6] * (m[1] * m[3] + m[5])
    if d1 == 0.0 or d2 == 0.0 or (d1 > 0.0) == (d2 > 0.0):
        return INF
    s = math.log(-d2 / d1) / (m[0] - m[1])
    if s <= 0.0:
        return INF
    return s


@_jit
def vc_range(m, a, b, turn):
    va = vc_at(m, a)
    vb = vc_at(m, b)
    low = min(va, vb)
    high = max(va, vb)
    if a < turn < b:
        vt = vc_at(m, turn)
        low = min(low, vt)
        high = max(high, vt)
    return low, high


@_jit
def vc_root(m, a, b, level):
    """Time in [a, b] where the monotone VC meets level."""
    fa = vc_at(m, a) - level
    fb = vc_at(m, b) - level
    rising = fb > fa
    if (rising and fa >= 0.0) or (not rising and fa <= 0.0):
        return a
    s = a + (b - a) * fa / (fa - fb)
    for _ in range(200):
        f = vc_at(m, s) - level
        if abs(f) <= 1e-15:
            return s
        if (f > 0.0) == rising:
            b = s
        else:
            a = s
        slope = vc_slope_at(m, s)
        step = s - f / slope if slope != 0.0 else 0.5 * (a + b)
        if not a < step < b:
            step = 0.5 * (a + b)
        if b - a <= 1e-22 * max(1.0, b):
            return b
        s = step
    return s


@_jit
def vc_crossing(m, length, low, high):
    """First time in (0, length] at which VC leaves [low, high] (INF if it stays)."""
    turn = min(vc_turn(m), length)
    for piece in range(2):
        a = 0.0 if piece == 0 else turn
        b = turn if piece == 0 else length
        if b <= a:
            continue
        va = vc_at(m, a)
        vb = vc_at(m, b)
        if vb > va and vb > high:
            return vc_root(m, a, b, high), 1
        if vb < va and vb < low:
            return vc_root(m, a, b, low), -1
    return INF, 0


# LOOP DYNAMICS
# The pump's sources and the preset follower run from the bias, so with enable low neither
# drives VC, and only the leakage tables act.
@_jit
def pumping(ist):
    return ist[I_ENABLE] == 1 and ist[I_HOLD] == 0 and (ist[I_UP] == 1 or ist[I_DN] == 1)


@_jit
def follower(ist):
    return ist[I_ENABLE] == 1 and ist[I_PRESET] == 1


@_jit
def vc_current(fs, ist, par, flat, starts, lengths, vc):
    """Current into VC from the pump (or its hold leakage) and the preset block."""
    current = 0.0
    if pumping(ist):
        pump_vc = table(flat, starts, lengths, T_PUMP_VC)
        scale = ist[I_CODE] / par[P_PUMP_CODE]
        if ist[I_UP] == 1:
            current += scale * interpolate(pump_vc, table(flat, starts, lengths, T_PUMP_UP), vc)
        if ist[I_DN] == 1:
            current -= scale * interpolate(pump_vc, table(flat, starts, lengths, T_PUMP_DOWN), vc)
    else:
        current += interpolate(table(flat, starts, lengths, T_HOLD_VC), table(flat, starts, lengths, T_HOLD_LEAK), vc)
    if not follower(ist):
        current += interpolate(table(flat, starts, lengths, T_PRESET_VC), table(flat, starts, lengths, T_PRESET_LEAK), vc)
    return current


@_jit
def assemble(fs, ist, par, flat, starts, lengths, matrix, window):
    """Fill the system matrix for the present state; window gets VC's and VREG's segment bounds.

    State z = [VC, VC1, VREG, ring phase, 1]. Every current into VC, the pump's included, is
    affine in VC within one segment of its table, so the system is linear with a constant input
    until VC leaves [window[0], window[1]]. The pump current is therefore not frozen at its value
    at the start of a pulse: a pulse is integrated as exactly as the gaps between pulses. The
    ring's frequency is affine in VREG within [window[2], window[3]].
    """
    r = par[P_R]
    c1 = par[P_C1]
    c2 = par[P_C2]
    vc = fs[F_VC]
    vc1 = fs[F_VC1]
    driven = follower(ist)
    conductance = 1.0 / par[P_PRESET_R] if driven else 0.0
    level = par[P_PRESET_LEVEL]

    slope = (vc_current(fs, ist, par, flat, starts, lengths, vc) - (vc - vc1) / r
             + conductance * (level - vc)) / c2
    direction = 1 if slope > 0.0 else (-1 if slope < 0.0 else ist[I_VC_HINT])

    # affine currents into VC
    low = -INF
    high = INF
    g = 0.0
    i0 = 0.0
    if pumping(ist):
        pump_vc = table(flat, starts, lengths, T_PUMP_VC)
        scale = ist[I_CODE] / par[P_PUMP_CODE]
        k = segment(pump_vc, vc, direction, VC_TOLERANCE)
        lo, hi = bounds(pump_vc, k)
        low = max(low, lo)
        high = min(high, hi)
        if ist[I_UP] == 1:
            gs, cs = affine(pump_vc, table(flat, starts, lengths, T_PUMP_UP), k)
            g += scale * gs
            i0 += scale * cs
        if ist[I_DN] == 1:
            gs, cs = affine(pump_vc, table(flat, starts, lengths, T_PUMP_DOWN), k)
            g -= scale * gs
            i0 -= scale * cs
    else:
        # no source steered into VC (between pulses, in hold, bias off): the hold leakage flows
        hold_vc = table(flat, starts, lengths, T_HOLD_VC)
        k = segment(hold_vc, vc, direction, VC_TOLERANCE)
        lo, hi = bounds(hold_vc, k)
        low = max(low, lo)
        high = min(high, hi)
        gs, cs = affine(hold_vc, table(flat, starts, lengths, T_HOLD_LEAK), k)
        g += gs
        i0 += cs
    if not driven:
        preset_vc = table(flat, starts, lengths, T_PRESET_VC)
        k = segment(preset_vc, vc, direction, VC_TOLERANCE)
        lo, hi = bounds(preset_vc, k)
        low = max(low, lo)
        high = min(high, hi)
        gs, cs = affine(preset_vc, table(flat, starts, lengths, T_PRESET_LEAK), k)
        g += gs
        i0 += cs

    for i in range(5):
        for j in range(5):
            matrix[i, j] = 0.0
    matrix[0, 0] = (-1.0 / r + g - conductance) / c2
    matrix[0, 1] = 1.0 / (r * c2)
    matrix[0, 4] = (i0 + conductance * level) / c2
    matrix[1, 0] = 1.0 / (r * c1)
    matrix[1, 1] = (-1.0 / r - conductance) / c1
    matrix[1, 4] = conductance * level / c1
    w = par[P_REGULATOR_W]
    matrix[2, 2] = -w
    window[0] = low
    window[1] = high
    window[2] = -INF
    window[3] = INF
    if ist[I_ENABLE] == 1:
        matrix[2, 0] = w
        ring_segment(fs, ist, flat, starts, lengths, matrix, window, 0)


@_jit
def ring_segment(fs, ist, flat, starts, lengths, matrix, window, step):
    """Set the ring-phase row for VREG's segment; step moves to a neighbouring segment."""
    band = ist[I_BAND]
    xs = table(flat, starts, lengths, T_RING + 2 * band)
    ys = table(flat, starts, lengths, T_RING + 2 * band + 1)
    v = fs[F_VREG]
    if step == 0:
        direction = 1 if fs[F_VC] > v else (-1 if fs[F_VC] < v else 0)
        k = segment(xs, v, direction, VC_TOLERANCE)
    else:
        k = int(window[4]) + step
    slope, intercept = affine(xs, ys, k)
    low, high = bounds(xs, k)
    window[2] = low
    window[3] = high
    window[4] = k
    matrix[3, 2] = slope * PHASE_UNIT
    matrix[3, 4] = intercept * PHASE_UNIT


@_jit
def ring_frequency(fs, ist, flat, starts, lengths):
    if ist[I_ENABLE] == 0:
        return 0.0
    band = ist[I_BAND]
    return interpolate(table(flat, starts, lengths, T_RING + 2 * band),
                       table(flat, starts, lengths, T_RING + 2 * band + 1), fs[F_VREG])


@_jit
def theta_root(matrix, z, h, target, out):
    """Time in (0, h] at which the ring phase reaches target; out gets the state there."""
    a = 0.0
    b = h
    ga = z[3] - target
    gb = out[3] - target
    s = h * (-ga) / (gb - ga)
    for _ in range(100):
        propagate(matrix, s, z, out)
        g = out[3] - target
        if abs(g) <= THETA_TOLERANCE * PHASE_UNIT:
            return s
        if g > 0.0:
            b = s
        else:
            a = s
        rate = matrix[3, 4] + matrix[3, 2] * out[2]
        step = s - g / rate if rate > 0.0 else 0.5 * (a + b)
        if not a < step < b:
            step = 0.5 * (a + b)
        if abs(step - s) <= TIME_RESOLUTION or b - a <= TIME_RESOLUTION:
            break
        s = step
    if out[3] < target:
        s = b
        propagate(matrix, b, z, out)
    return s


@_jit
def vreg_root(matrix, z, h, level, out):
    """Time in (0, h] at which VREG meets level (Illinois regula falsi)."""
    a = 0.0
    b = h
    fa = z[2] - level
    propagate(matrix, h, z, out)
    fb = out[2] - level
    side = 0
    s = b
    for _ in range(100):
        s = (a * fb - b * fa) / (fb - fa)
        propagate(matrix, s, z, out)
        f = out[2] - level
        if abs(f) <= 1e-15 or b - a <= TIME_RESOLUTION:
            break
        if (f > 0.0) == (fb > 0.0):
            b = s
            fb = f
            if side == -1:
                fa *= 0.5
            side = -1
        else:
            a = s
            fa = f
            if side == 1:
                fb *= 0.5
            side = 1
    return s


@_jit
def integrate(fs, ist, par, flat, starts, lengths, stop):
    """Advance the analog state toward stop.

    Ends at stop, at a breakpoint crossing of VC (which changes the system), or at the ring
    phase of the counter's next output change, whichever comes first. Within that span the
    state, the ring phase included, comes from one matrix exponential per ring segment, so it is
    exact to rounding. Breakpoint crossings of VC come from its closed form. The ring's segment
    changes when VREG crosses a breakpoint of the band's table; the crossing is found to 1e-21 s,
    and a sub-interval over which VREG could cross and come back, or cross both bounds, is halved
    down to 1 ps. The counter's edge is found to 1e-11 ring cycles.
    """
    matrix = np.zeros((5, 5))
    window = np.zeros(5)
    assemble(fs, ist, par, flat, starts, lengths, matrix, window)
    m = np.empty(8)
    modes(matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1], matrix[0, 4], matrix[1, 4],
          fs[F_VC], fs[F_VC1], m)
    length = stop - fs[F_TIME]
    crossing, direction = vc_crossing(m, length, window[0], window[1])
    span = min(length, crossing)
    turn = vc_turn(m)

    z = np.empty(5)
    z[0] = fs[F_VC]
    z[1] = fs[F_VC1]
    z[2] = fs[F_VREG]
    z[3] = fs[F_THETA] * PHASE_UNIT
    z[4] = 1.0
    end = np.empty(5)
    target = fs[F_THETA_TARGET] * PHASE_UNIT if ist[I_COUNTING] == 1 else INF
    running = ist[I_ENABLE] == 1
    s = 0.0
    reason = REACHED if span == length else CROSSED
    while s < span:
        h = span - s
        whole = True
        outside = False
        if running:
            # VREG is an average of its start and of VC over the sub-interval, so it stays within
            # their range; only a range that reaches a ring breakpoint needs a closer look.
            while True:
                # VREG' = w (VC - VREG), so over h VREG moves from its start toward VC's range by at
                # most the share 1 - exp(-w h) of the distance
                low, high = vc_range(m, s, s + h, turn)
                reach = 1.0 - math.exp(matrix[2, 2] * h)
                low = z[2] - max(0.0, z[2] - low) * reach
                high = z[2] + max(0.0, high - z[2]) * reach
                if low >= window[2] - VC_TOLERANCE and high <= window[3] + VC_TOLERANCE:
                    propagate(matrix, h, z, end)
                    break
                propagate(matrix, h, z, end)
                if end[2] < window[2] - VC_TOLERANCE or end[2] > window[3] + VC_TOLERANCE:
                    up = end[2] > window[3]
                    bound = window[3] if up else window[2]
                    other = low < window[2] - VC_TOLERANCE if up else high > window[3] + VC_TOLERANCE
                    if h > SHORTEST and (abs(z[2] - bound) <= VC_TOLERANCE or other):
                        # The root is the first crossing only if VREG leaves here and nowhere else:
                        # from the bound itself it went in and comes back (the root would be the
                        # start, and the segments would swap for ever), and a range that reaches
                        # the other bound may cross that one first.
                        h *= 0.5
                        whole = False
                        continue
                    outside = True
                    break
                if h <= SHORTEST:
                    break
                h *= 0.5
                whole = False
        else:
            propagate(matrix, h, z, end)

        if outside:
            up = end[2] > window[3]
            level = window[3] if up else window[2]
            h = vreg_root(matrix, z, h, level, end)
            whole = False
        if end[3] >= target:
            h = theta_root(matrix, z, h, target, end)
            s += h
            # the closed form keeps VC and VC1 exact over long spans, where the
            # exponential's squarings lose a few digits
            filter_at(m, s, end)
            copy(end, z)
            reason = COUNTER
            break
        s = span if whole else s + h
        filter_at(m, s, end)
        copy(end, z)
        if outside:
            fs[F_VREG] = z[2]
            ring_segment(fs, ist, flat, starts, lengths, matrix, window, 1 if up else -1)

    # extremes of VC, exactly, over the part advanced
    t0 = fs[F_TIME]
    extremes(fs, fs[F_VC], t0)
    extremes(fs, vc_at(m, s), t0 + s)
    if 0.0 < turn < s:
        extremes(fs, vc_at(m, turn), t0 + turn)
    if ist[I_UP] == 1:
        fs[F_UP_TIME] += s
    if ist[I_DN] == 1:
        fs[F_DN_TIME] += s

    fs[F_VC] = z[0]
    fs[F_VC1] = z[1]
    fs[F_VREG] = z[2]
    fs[F_THETA] = z[3] / PHASE_UNIT
    if reason == REACHED:
        fs[F_TIME] = stop
        ist[I_VC_HINT] = 0
    else:
        fs[F_TIME] = t0 + s
        if reason == CROSSED:
            ist[I_VC_HINT] = direction
    ist[I_STEPS] += 1
    return reason


@_jit
def copy(source, target):
    for i in range(source.size):
        target[i] = source[i]


@_jit
def extremes(fs, vc, t):
    if vc < fs[F_VC_MIN]:
        fs[F_VC_MIN] = vc
        fs[F_VC_MIN_TIME] = t
    if vc > fs[F_VC_MAX]:
        fs[F_VC_MAX] = vc
        fs[F_VC_MAX_TIME] = t


# DIVIDER
@_jit
def fifo_push(fs, ist, time, level):
    count = ist[I_FIFO_COUNT]
    if count == FIFO_SIZE:
        raise RuntimeError("divider edge queue overflow")
    fs[F_FIFO + count] = time
    ist[I_FIFO_LEVEL + count] = level
    ist[I_FIFO_COUNT] = count + 1


@_jit
def fifo_pop(fs, ist):
    level = ist[I_FIFO_LEVEL]
    count = ist[I_FIFO_COUNT]
    for i in range(count - 1):
        fs[F_FIFO + i] = fs[F_FIFO + i + 1]
        ist[I_FIFO_LEVEL + i] = ist[I_FIFO_LEVEL + i + 1]
    ist[I_FIFO_COUNT] = count - 1
    return level


@_jit
def counter_step(fs, ist, par):
    """Counter output change at the ring phase target (a div2 rising edge)."""
    t = fs[F_TIME]
    if ist[I_COUNTER] == 0:
        ist[I_COUNTER] = 1
        fifo_push(fs, ist, t + par[P_DELAY], 1)
        # count ring cycles from this rise; the target is even, so div2's phase is kept
        fs[F_THETA] -= fs[F_THETA_TARGET]
        ist[I_M] = ist[I_M_NEXT]
        fs[F_THETA_TARGET] = 2.0 * (ist[I_M] // 2)
    else:
        ist[I_COUNTER] = 0
        fifo_push(fs, ist, t + par[P_DELAY], 0)
        fs[F_THETA_TARGET] = 2.0 * ist[I_M]


@_jit
def apply_control(fs, ist, par, key, value):
    t = fs[F_TIME]
    if key == C_N:
        # a running counter finishes its cycle and takes the new ratio from its next rise
        ist[I_N] = value
        ist[I_M_NEXT] = value // 2
        if ist[I_COUNTING] == 0:
            ist[I_M] = value // 2
    elif key == C_BAND:
        ist[I_BAND] = value
    elif key == C_CODE:
        ist[I_CODE] = value
    elif key == C_ENABLE:
        ist[I_ENABLE] = value
    elif key == C_PRESET:
        ist[I_PRESET] = value
    elif key == C_HOLD:
        ist[I_HOLD] = value
    elif key == C_RESTART:
        if value == 1 and ist[I_RESTART] == 0:
            ist[I_COUNTING] = 0
            fs[F_THETA_TARGET] = INF
            fs[F_COUNTER_START] = INF
            if ist[I_COUNTER] == 1:
                ist[I_COUNTER] = 0
                fifo_push(fs, ist, t + par[P_DELAY], 0)
        elif value == 0 and ist[I_RESTART] == 1:
            # first div2 rising edge after the release
            ist[I_COUNTING] = 1
            ist[I_M] = ist[I_M_NEXT]
            fs[F_THETA_TARGET] = 2.0 * math.floor(fs[F_THETA] / 2.0) + 2.0
        ist[I_RESTART] = value


# DETECTOR
@_jit
def excess_charge(fs, ist, par, flat, starts, lengths):
    """Charge beyond the ideal pulses of the pair just reset, from the detector run's curve against skew.

    The curve is stored as a time at the pump's mean current, so the charge follows the current of the
    present VC and code.
    """
    pump_vc = table(flat, starts, lengths, T_PUMP_VC)
    vc = fs[F_VC]
    current = 0.5 * (interpolate(pump_vc, table(flat, starts, lengths, T_PUMP_UP), vc)
                     + interpolate(pump_vc, table(flat, starts, lengths, T_PUMP_DOWN), vc))
    time = interpolate(table(flat, starts, lengths, T_SKEW), table(flat, starts, lengths, T_EXCESS),
                       fs[F_PHASE_ERROR])
    return time * current * ist[I_CODE] / par[P_PUMP_CODE]


@_jit
def detector_edge(fs, ist, par, reference, index):
    t = fs[F_TIME]
    mine = I_UP if reference else I_DN
    other = I_DN if reference else I_UP
    if ist[mine] == 1:
        return
    ist[mine] = 1
    if reference:
        fs[F_UP_SET] = t
        ist[I_PAIR_REF] = index
    else:
        fs[F_DN_SET] = t
    if ist[other] == 1:
        fs[F_RESET] = t + par[P_RESET]
        fs[F_NEAR_CLEAR] = INF
        first = fs[F_DN_SET] if reference else fs[F_UP_SET]
        ist[I_NEAR] = 1 if t - first <= par[P_NEAR] else 0
        fs[F_PHASE_ERROR] = fs[F_DN_SET] - fs[F_UP_SET]
        ist[I_PAIR_DONE] = 1
        ist[I_PAIR_INDEX] = ist[I_PAIR_REF]
    else:
        fs[F_NEAR_CLEAR] = t + par[P_NEAR]


@_jit
def advance(fs, ist, par, flat, starts, lengths, rises, falls, controls, horizon):
    """Run to the next clock edge at or before horizon; NONE leaves the state at horizon."""
    ist[I_PAIR_DONE] = 0
    stalls = 0
    while True:
        t = fs[F_TIME]
        ir = ist[I_REF_RISE]
        jf = ist[I_REF_FALL]
        ic = ist[I_CONTROL]
        t_rise = rises[ir] if ir < rises.size else INF
        t_fall = falls[jf] if jf < falls.size else INF
        t_control = controls[ic, 0] if ic < controls.shape[0] else INF
        t_fifo = fs[F_FIFO] if ist[I_FIFO_COUNT] > 0 else INF
        t_reset = fs[F_RESET]
        t_near = fs[F_NEAR_CLEAR]
        t_start = fs[F_COUNTER_START]
        t_next = min(min(t_rise, t_fall), min(t_control, t_fifo))
        t_next = min(min(t_next, t_reset), min(min(t_near, t_start), horizon))

        if t_next > t:
            reason = integrate(fs, ist, par, flat, starts, lengths, t_next)
            if reason == COUNTER:
                counter_step(fs, ist, par)
                stalls = 0
                continue
            if reason == CROSSED:
                stalls = stalls + 1 if fs[F_TIME] == t else 0
                if stalls > 100:
                    raise RuntimeError("VC stalls at a table breakpoint")
                continue
        t = fs[F_TIME]

        if t_control <= t:
            apply_control(fs, ist, par, int(controls[ic, 1]), int(controls[ic, 2]))
            ist[I_CONTROL] = ic + 1
            continue
        if t_start <= t:
            fs[F_COUNTER_START] = INF
            fs[F_THETA] = 0.0
            fs[F_THETA_TARGET] = 0.0
            counter_step(fs, ist, par)
            continue
        if t_reset <= t:
            # The runt pulses' and switches' charge beyond the ideal pulses lands on C2 at once.
            if ist[I_ENABLE] == 1 and ist[I_HOLD] == 0:
                fs[F_VC] += excess_charge(fs, ist, par, flat, starts, lengths) / par[P_C2]
                extremes(fs, fs[F_VC], t)
            ist[I_UP] = 0
            ist[I_DN] = 0
            fs[F_RESET] = INF
            continue
        if t_near <= t:
            ist[I_NEAR] = 0
            fs[F_NEAR_CLEAR] = INF
            continue
        if t_rise <= t:
            ist[I_REF_RISE] = ir + 1
            fs[F_LAST_REF_RISE] = t
            detector_edge(fs, ist, par, True, ir)
            return REF_RISE
        if t_fall <= t:
            ist[I_REF_FALL] = jf + 1
            fs[F_LAST_REF_FALL] = t
            return REF_FALL
        if t_fifo <= t:
            level = fifo_pop(fs, ist)
            ist[I_FB] = level
            if level == 1:
                detector_edge(fs, ist, par, False, -1)
                return FB_RISE
            return FB_FALL
        return NONE


@_jit
def apply_due_controls(fs, ist, par, controls):
    """Apply the control changes due at the present time (no integration)."""
    while ist[I_CONTROL] < controls.shape[0] and controls[ist[I_CONTROL], 0] <= fs[F_TIME]:
        ic = ist[I_CONTROL]
        apply_control(fs, ist, par, int(controls[ic, 1]), int(controls[ic, 2]))
        ist[I_CONTROL] = ic + 1


@_jit
def sample_time(first, index, period, stop):
    if period <= 0.0:
        return INF
    time = first + index * period
    # a sample due at stop but rounded past it is taken at stop
    if stop < time < stop + 1e-6 * period:
        return stop
    return time


@_jit
def run(fs, ist, par, flat, starts, lengths, rises, falls, controls, stop, sample_period,
        first, taken, phase_error, fb_rises, fb_falls, samples):
    """Free run to stop; returns the counts recorded, or stops early when a buffer is full.

    Samples fall at first + k sample_period; taken of them are already recorded.
    """
    n_rise = 0
    n_fall = 0
    n_sample = 0
    next_sample = sample_time(first, taken, sample_period, stop)
    while True:
        if n_rise >= fb_rises.size or n_fall >= fb_falls.size or n_sample >= samples.shape[0]:
            return n_rise, n_fall, n_sample, False
        t = fs[F_TIME]
        if next_sample <= t:
            samples[n_sample, 0] = t
            samples[n_sample, 1] = fs[F_VC]
            samples[n_sample, 2] = fs[F_VC1]
            samples[n_sample, 3] = fs[F_VREG]
            n_sample += 1
            next_sample = sample_time(first, taken + n_sample, sample_period, stop)
            continue
        if t >= stop:
            return n_rise, n_fall, n_sample, True
        event = advance(fs, ist, par, flat, starts, lengths, rises, falls, controls,
                        min(stop, next_sample))
        if ist[I_PAIR_DONE] == 1 and ist[I_PAIR_INDEX] >= 0:
            phase_error[ist[I_PAIR_INDEX]] = fs[F_PHASE_ERROR]
        if event == FB_RISE:
            fb_rises[n_rise] = fs[F_TIME]
            n_rise += 1
        elif event == FB_FALL:
            fb_falls[n_fall] = fs[F_TIME]
            n_fall += 1
