import math
from dataclasses import dataclass

import numpy as np

from . import kernel as k
from .parameters import ModelError, Parameters

KINDS = {k.REF_RISE: "ref_rise", k.REF_FALL: "ref_fall", k.FB_RISE: "fb_rise", k.FB_FALL: "fb_fall"}
CONTROLS = {"n": k.C_N, "band": k.C_BAND, "code": k.C_CODE, "enable": k.C_ENABLE,
            "preset": k.C_PRESET, "hold": k.C_HOLD, "restart": k.C_RESTART}
EMPTY = np.zeros(0)
CHUNK = 1 << 16


@dataclass
class Simulation:
    """Result of a free run."""

    ref_rises: np.ndarray      # reference rises processed, at the detector
    phase_error: np.ndarray    # fb minus ref rise for each of them (nan without a partner)
    fb_rises: np.ndarray
    fb_falls: np.ndarray
    sample_time: np.ndarray
    vc: np.ndarray
    vc1: np.ndarray
    vreg: np.ndarray
    vc_min: float              # extremes of VC over the run, exact between samples too
    vc_max: float
    vc_min_time: float
    vc_max_time: float

    def hold_margin(self, vdd):
        """Closest approach of VC to either rail."""
        return min(self.vc_min, vdd - self.vc_max)


class Loop:
    """The loop's state, advanced from one clock edge to the next.

    With restart=False at construction the counter is running, and its output rises at
    counter_start (default `time`, a div2 edge there), so fb rises at the detector
    divider.delay_s later.
    """

    def __init__(self, parameters, *, n=16, band=4, code=14, vc=0.0, vc1=0.0, vreg=None,
                 enable=False, preset=False, hold=True, restart=True, time=0.0, counter_start=None):
        if not isinstance(parameters, Parameters):
            raise ModelError("Loop needs Parameters from model.load_parameters")
        self.parameters = parameters
        self._par, self._flat, self._starts, self._lengths = parameters.packed
        self._fs = np.zeros(k.F_SIZE)
        self._is = np.zeros(k.I_SIZE, dtype=np.int64)
        fs = self._fs
        ist = self._is
        for name, value in (("time", time), ("vc", vc), ("vc1", vc1)):
            _finite(value, name)
        fs[k.F_TIME] = time
        fs[k.F_VC] = vc
        fs[k.F_VC1] = vc1
        if vreg is None:
            vreg = vc if enable else 0.0
        _finite(vreg, "vreg")
        fs[k.F_VREG] = vreg
        fs[k.F_THETA] = 0.0
        fs[k.F_THETA_TARGET] = math.inf
        fs[k.F_UP_SET] = -math.inf
        fs[k.F_DN_SET] = -math.inf
        fs[k.F_RESET] = math.inf
        fs[k.F_NEAR_CLEAR] = math.inf
        fs[k.F_PHASE_ERROR] = math.nan
        fs[k.F_LAST_REF_RISE] = -math.inf
        fs[k.F_LAST_REF_FALL] = -math.inf
        fs[k.F_COUNTER_START] = math.inf
        self.clear_extremes()
        ist[k.I_N] = _ratio(n)
        ist[k.I_M] = ist[k.I_M_NEXT] = n // 2
        ist[k.I_BAND] = _band(band)
        ist[k.I_CODE] = _code(code)
        ist[k.I_ENABLE] = bool(enable)
        ist[k.I_PRESET] = bool(preset)
        ist[k.I_HOLD] = bool(hold)
        ist[k.I_RESTART] = bool(restart)
        ist[k.I_PAIR_REF] = -1
        if not restart:
            counter_start = time if counter_start is None else counter_start
            _finite(counter_start, "counter_start")
            if counter_start < time:
                raise ModelError("counter_start must not be earlier than the state's time")
            ist[k.I_COUNTING] = 1
            fs[k.F_COUNTER_START] = counter_start
        self._rises = EMPTY
        self._falls = EMPTY
        self._controls = np.zeros((0, 3))

    # REFERENCE AND CONTROLS
    def set_reference(self, rises, falls):
        """Reference rising and falling edge times at the detector; earlier edges are ignored."""
        self._rises = _edges(rises, "rises")
        self._falls = _edges(falls, "falls")
        self._is[k.I_REF_RISE] = _pending(self._rises, self.time, self._fs[k.F_LAST_REF_RISE])
        self._is[k.I_REF_FALL] = _pending(self._falls, self.time, self._fs[k.F_LAST_REF_FALL])

    def set_controls(self, time, **changes):
        """Change controls at `time` (not earlier than the state's time)."""
        _finite(time, "time")
        if time < self.time:
            raise ModelError(f"control change at {time:.6e} s is earlier than the state at {self.time:.6e} s")
        rows = []
        for name, value in changes.items():
            if name not in CONTROLS:
                raise ModelError(f"unknown control {name!r} (known: {', '.join(CONTROLS)})")
            if name == "n":
                value = _ratio(value)
            elif name == "band":
                value = _band(value)
            elif name == "code":
                value = _code(value)
            else:
                value = int(bool(value))
            rows.append((time, CONTROLS[name], value))
        pending = self._controls[self._is[k.I_CONTROL]:]
        merged = np.concatenate((pending, np.array(rows, dtype=float).reshape(-1, 3)))
        order = np.argsort(merged[:, 0], kind="stable")
        self._controls = np.ascontiguousarray(merged[order])
        self._is[k.I_CONTROL] = 0
        k.apply_due_controls(self._fs, self._is, self._par, self._controls)

    # EDGES
    def next_event(self, horizon):
        """Advance to the next clock edge at or before horizon: (time, kind), or None at horizon."""
        horizon = float(horizon)
        if not math.isfinite(horizon):
            raise ModelError("next_event needs a finite horizon")
        if horizon < self.time:
            raise ModelError(f"horizon {horizon:.6e} s is earlier than the state at {self.time:.6e} s")
        event = k.advance(self._fs, self._is, self._par, self._flat, self._starts, self._lengths,
                          self._rises, self._falls, self._controls, horizon)
        if event == k.NONE:
            return None
        return float(self._fs[k.F_TIME]), KINDS[event]

    def run(self, stop, sample_period=None):
        """Free run to stop in one compiled loop; the state continues from there."""
        stop = float(stop)
        if not math.isfinite(stop) or stop < self.time:
            raise ModelError(f"run needs a finite stop after the state's time, not {stop}")
        period = 0.0 if sample_period is None else float(sample_period)
        if period < 0 or not math.isfinite(period):
            raise ModelError(f"sample period must be positive, not {sample_period}")
        first = self._is[k.I_REF_RISE]
        phase_error = np.full(self._rises.size, math.nan)
        # buffers for one stretch of the run; the kernel returns when one is full
        fastest = max(float(np.max(band.value)) for band in self.parameters.ring)
        span = stop - self.time
        edges = min(int(span * fastest / 4) + 16, CHUNK)
        count = min(int(span / period) + 2, CHUNK) if period > 0 else 1
        rises, falls, samples = [], [], []
        start = self.time
        taken = 0
        while True:
            fb_rises = np.empty(edges)
            fb_falls = np.empty(edges)
            buffer = np.empty((count, 4))
            n_rise, n_fall, n_sample, done = k.run(
                self._fs, self._is, self._par, self._flat, self._starts, self._lengths,
                self._rises, self._falls, self._controls, stop, period, start, taken,
                phase_error, fb_rises, fb_falls, buffer)
            rises.append(fb_rises[:n_rise])
            falls.append(fb_falls[:n_fall])
            samples.append(buffer[:n_sample])
            taken += n_sample
            if done:
                break
        last = self._is[k.I_REF_RISE]
        sampled = np.concatenate(samples)
        return Simulation(
            ref_rises=self._rises[first:last].copy(),
            phase_error=phase_error[first:last],
            fb_rises=np.concatenate(rises),
            fb_falls=np.concatenate(falls),
            sample_time=sampled[:, 0],
            vc=sampled[:, 1],
            vc1=sampled[:, 2],
            vreg=sampled[:, 3],
            vc_min=self.vc_min,
            vc_max=self.vc_max,
            vc_min_time=self._fs[k.F_VC_MIN_TIME],
            vc_max_time=self._fs[k.F_VC_MAX_TIME],
        )

    def clear_extremes(self):
        """Restart the record of VC's extremes from the present state."""
        fs = self._fs
        fs[k.F_VC_MIN] = fs[k.F_VC_MAX] = fs[k.F_VC]
        fs[k.F_VC_MIN_TIME] = fs[k.F_VC_MAX_TIME] = fs[k.F_TIME]

    # STATE
    time = property(lambda self: float(self._fs[k.F_TIME]))
    vc = property(lambda self: float(self._fs[k.F_VC]))
    vc1 = property(lambda self: float(self._fs[k.F_VC1]))
    vreg = property(lambda self: float(self._fs[k.F_VREG]))
    up = property(lambda self: bool(self._is[k.I_UP]))
    dn = property(lambda self: bool(self._is[k.I_DN]))
    near = property(lambda self: bool(self._is[k.I_NEAR]))
    fb = property(lambda self: bool(self._is[k.I_FB]))
    n = property(lambda self: int(self._is[k.I_N]))
    band = property(lambda self: int(self._is[k.I_BAND]))
    code = property(lambda self: int(self._is[k.I_CODE]))
    enable = property(lambda self: bool(self._is[k.I_ENABLE]))
    preset = property(lambda self: bool(self._is[k.I_PRESET]))
    hold = property(lambda self: bool(self._is[k.I_HOLD]))
    restart = property(lambda self: bool(self._is[k.I_RESTART]))
    vc_min = property(lambda self: float(self._fs[k.F_VC_MIN]))
    vc_max = property(lambda self: float(self._fs[k.F_VC_MAX]))
    up_time = property(lambda self: float(self._fs[k.F_UP_TIME]), doc="total time UP was high")
    dn_time = property(lambda self: float(self._fs[k.F_DN_TIME]), doc="total time DN was high")
    phase_error = property(lambda self: float(self._fs[k.F_PHASE_ERROR]),
                           doc="fb minus ref rise of the last pair of detector edges")

    @property
    def ring_hz(self):
        return float(k.ring_frequency(self._fs, self._is, self._flat, self._starts, self._lengths))

    def __repr__(self):
        return (f"Loop(time={self.time:.6e}, vc={self.vc:.6f}, vc1={self.vc1:.6f}, vreg={self.vreg:.6f}, "
                f"up={self.up:d}, dn={self.dn:d}, near={self.near:d}, fb={self.fb:d}, ring_hz={self.ring_hz:.6e})")


def simulate(parameters, rises, falls=None, *, stop, sample_period=None, controls=(), **state):
    """Free run of a new Loop (keywords as Loop's) with the given reference and control changes.

    controls is a sequence of (time, {name: value}) applied in time order.
    """
    loop = Loop(parameters, **state)
    rises = np.asarray(rises, dtype=float)
    if falls is None:
        falls = EMPTY
    loop.set_reference(rises, falls)
    for time, changes in sorted(controls, key=lambda item: item[0]):
        loop.set_controls(time, **changes)
    return loop.run(stop, sample_period)


def reference_edges(first, count, period, *, step_index=None, phase_step=0.0, frequency_step=0.0):
    """Rising and falling reference edges, 50% duty.

    From rise step_index on the edges move by phase_step (s), and the period becomes
    period / (1 + frequency_step).
    """
    periods = np.full(count, float(period))
    shift = np.zeros(count)
    if step_index is not None:
        periods[step_index:] = period / (1.0 + frequency_step)
        shift[step_index:] = phase_step
    starts = first + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    rises = starts + shift
    return rises, rises + 0.5 * periods


def lock_state(parameters, n, band, code=None):
    """Loop keywords for a locked start: VC and C1 at the lock voltage, loop closed."""
    vc = parameters.lock_voltage(n, band)
    return dict(n=n, band=band, code=parameters.code(n, band) if code is None else code,
                vc=vc, vc1=vc, vreg=vc, enable=True, preset=False, hold=False, restart=False)


def hold_run(parameters, vc, duration, *, vc1=None, leak_a=None, band=4, sample_period=None):
    """VC in hold with the reference stopped and the counter held, for duration.

    leak_a replaces the pump's hold leakage by a constant current into VC; the preset block's
    table stays in. The result's hold_margin(vdd) is VC's closest approach to either rail.
    """
    if leak_a is not None:
        parameters = parameters.with_hold_leakage(leak_a)
    loop = Loop(parameters, band=band, vc=vc, vc1=vc if vc1 is None else vc1, enable=True,
                hold=True, restart=True)
    return loop.run(loop.time + duration, sample_period)


# CHECKS
def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
            or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")


def _ratio(n):
    if int(n) != n or n < 4 or n % 2:
        raise ModelError(f"n must be an even ratio of at least 4, not {n}")
    return int(n)


def _band(band):
    if int(band) != band or not 0 <= band <= 7:
        raise ModelError(f"band must be 0 to 7, not {band}")
    return int(band)


def _code(code):
    if int(code) != code or not 0 <= code <= 31:
        raise ModelError(f"code must be 0 to 31, not {code}")
    return int(code)


def _edges(times, name):
    times = np.ascontiguousarray(np.asarray(times, dtype=float).ravel())
    if not np.all(np.isfinite(times)):
        raise ModelError(f"reference {name} must be finite times")
    if np.any(np.diff(times) <= 0):
        raise ModelError(f"reference {name} must be ascending")
    return times


def _pending(times, now, last_done):
    index = int(np.searchsorted(times, now, side="left"))
    while index < times.size and times[index] <= last_done:
        index += 1
    return index
