import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

FORMAT = "tetvane-model-2"
BANDS = 8


class ModelError(Exception):
    """A parameter file, a control or a run that the model cannot take."""


# FILE LAYOUT
# Each entry is a key with its kind: "text", "number", "positive", "nonnegative", "integer",
# "table" (list of numbers) or a nested layout. Ring bands and the code table are checked apart.
LAYOUT = {
    "format": "text",
    "corner": "text",
    "run": "text",
    "generator": "text",
    "vdd_v": "positive",
    "reference_hz": "positive",
    "filter": {"r_ohm": "positive", "c1_f": "positive", "c2_f": "positive"},
    "pump": {
        "code": "integer",
        "vc_v": "table",
        "up_a": "table",
        "down_a": "table",
        "hold_vc_v": "table",
        "hold_leak_a": "table",
    },
    "detector": {"reset_s": "nonnegative", "near_window_s": "nonnegative", "vc_v": "number", "skew_s": "table",
                 "excess_c": "table"},
    "preset": {"level_v": "number", "r_ohm": "positive", "vc_v": "table", "leak_a": "table"},
    "regulator": {"offset_v": "number", "bandwidth_hz": "positive"},
    "ring": {"bands": "bands"},
    "divider": {"delay_s": "nonnegative"},
    "table": {"n": "codes", "code": "codes"},
}


@dataclass(frozen=True)
class Table:
    """Piecewise-linear table against VC, held at its end values outside."""

    vc: np.ndarray
    value: np.ndarray

    def __call__(self, vc):
        return np.interp(vc, self.vc, self.value)

    def slope(self, vc):
        """Slope at vc; at a breakpoint the mean of the two sides, zero outside the table."""
        vc = float(vc)
        slopes = np.diff(self.value) / np.diff(self.vc)
        if vc < self.vc[0] or vc > self.vc[-1]:
            return 0.0
        index = int(np.searchsorted(self.vc, vc, side="right")) - 1
        index = min(index, len(slopes) - 1)
        if vc == self.vc[index] and 0 < index:
            return 0.5 * (slopes[index - 1] + slopes[index])
        return float(slopes[index])


@dataclass(frozen=True)
class Parameters:
    """One corner's loop, as read from a parameter file."""

    source: str
    corner: str
    run: str
    generator: str
    vdd: float
    reference_hz: float
    r: float
    c1: float
    c2: float
    pump_code: int
    up: Table
    down: Table
    hold_leak: Table
    reset: float
    near_window: float
    excess_vc: float
    excess_skew: np.ndarray
    excess_charge: np.ndarray
    preset_level: float
    preset_r: float
    preset_leak: Table
    regulator_offset: float
    regulator_hz: float
    ring: tuple
    divider_delay: float
    table_n: tuple
    table_code: tuple
    packed: tuple = field(default=None, repr=False, compare=False)

    # PUMP AND RING
    def icp(self, vc, code):
        """Up current of the pump at vc and code."""
        return float(self.up(vc)) * code / self.pump_code

    def excess(self, skew, vc, code):
        """Charge beyond the ideal pulses in a cycle of the given skew (fb minus ref).

        The measured curve is scaled by the pump's mean current at vc and code over its value in the
        detector run.
        """
        measured = float(np.interp(skew, self.excess_skew, self.excess_charge))
        return measured * self.mean_current(vc, code) / self.mean_current(self.excess_vc, self.pump_code)

    def mean_current(self, vc, code):
        """Mean of the pump's up and down currents at vc and code."""
        return 0.5 * (float(self.up(vc)) + float(self.down(vc))) * code / self.pump_code

    def ring_hz(self, band, vc):
        return float(self.ring[band](vc))

    def kvco(self, band, vc):
        """Slope of the band's table at vc in Hz/V."""
        return self.ring[band].slope(vc)

    def code(self, n, band):
        """Pump code of the table for n and band."""
        if n not in self.table_n:
            raise ModelError(f"{self.source}: n = {n} is not in the code table {list(self.table_n)}")
        return self.table_code[self.table_n.index(n)][band]

    def reaches(self, n, band):
        """True when the band's table spans n times the reference."""
        table = self.ring[band]
        target = n * self.reference_hz
        return float(np.min(table.value)) <= target <= float(np.max(table.value))

    def lock_voltage(self, n, band):
        """VC at which the band runs at n times the reference."""
        table = self.ring[band]
        target = n * self.reference_hz
        if not self.reaches(n, band):
            raise ModelError(
                f"band {band} spans {table.value[0] / 1e9:.3f} to {table.value[-1] / 1e9:.3f} GHz "
                f"and cannot reach {target / 1e9:.3f} GHz")
        if np.any(np.diff(table.value) <= 0):
            raise ModelError(f"band {band}: frequency does not rise with VC, so the lock voltage is not unique")
        return float(np.interp(target, table.value, table.vc))

    def with_hold_leakage(self, leak_a):
        """Copy with the pump's hold leakage replaced by a constant current into VC."""
        vc = self.hold_leak.vc[[0, -1]]
        table = Table(vc.copy(), np.array([float(leak_a), float(leak_a)]))
        return _packed(replace(self, hold_leak=table, packed=None))


def load_parameters(path):
    """Read and check a parameter file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such parameter file") from None
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: bad JSON at line {error.lineno} column {error.colno} ({error.msg})") from None
    return parameters_from_dict(data, source=str(path))


def parameters_from_dict(data, source="parameters"):
    """Check a parameter dictionary (the JSON file's content) and build Parameters."""
    check = _Checker(source)
    check.layout(data, LAYOUT, "")
    if data["format"] != FORMAT:
        check.fail(f"format is {data['format']!r}, expected {FORMAT!r}")

    pump = data["pump"]
    check.vc_table(pump, "pump", "vc_v", ("up_a", "down_a"))
    check.vc_table(pump, "pump", "hold_vc_v", ("hold_leak_a",))
    check.vc_table(data["preset"], "preset", "vc_v", ("leak_a",))
    check.vc_table(data["detector"], "detector", "skew_s", ("excess_c",))
    if pump["code"] < 1:
        check.fail(f"pump.code is {pump['code']}, must be at least 1")
    for key in ("up_a", "down_a"):
        if min(pump[key]) < 0:
            check.fail(f"pump.{key} holds a negative current (magnitudes are expected)")
    if not pump["vc_v"][0] <= data["detector"]["vc_v"] <= pump["vc_v"][-1]:
        check.fail(f"detector.vc_v ({data['detector']['vc_v']}) lies outside the pump's table")

    rings = []
    for band, entry in enumerate(data["ring"]["bands"]):
        name = f"ring.bands[{band}]"
        check.vc_table(entry, name, "vc_v", ("f_hz",))
        if min(entry["f_hz"]) <= 0:
            check.fail(f"{name}.f_hz holds a frequency that is not positive")
        rings.append(Table(_array(entry["vc_v"]), _array(entry["f_hz"])))

    table = data["table"]
    ns = table["n"]
    codes = table["code"]
    if len(codes) != len(ns):
        check.fail(f"table.code has {len(codes)} rows for {len(ns)} values of table.n")
    for n in ns:
        if n < 4 or n % 2:
            check.fail(f"table.n holds {n}, which is not an even ratio of at least 4")
    if len(set(ns)) != len(ns):
        check.fail("table.n repeats a value")
    for row, entry in enumerate(codes):
        if not isinstance(entry, list) or len(entry) != BANDS:
            check.fail(f"table.code[{row}] must list {BANDS} codes, band 0 first")
        for code in entry:
            if not 0 <= code <= 31:
                check.fail(f"table.code[{row}] holds {code}, outside the pump's codes 0 to 31")

    parameters = Parameters(
        source=source,
        corner=data["corner"],
        run=data["run"],
        generator=data["generator"],
        vdd=float(data["vdd_v"]),
        reference_hz=float(data["reference_hz"]),
        r=float(data["filter"]["r_ohm"]),
        c1=float(data["filter"]["c1_f"]),
        c2=float(data["filter"]["c2_f"]),
        pump_code=int(pump["code"]),
        up=Table(_array(pump["vc_v"]), _array(pump["up_a"])),
        down=Table(_array(pump["vc_v"]), _array(pump["down_a"])),
        hold_leak=Table(_array(pump["hold_vc_v"]), _array(pump["hold_leak_a"])),
        reset=float(data["detector"]["reset_s"]),
        near_window=float(data["detector"]["near_window_s"]),
        excess_vc=float(data["detector"]["vc_v"]),
        excess_skew=_array(data["detector"]["skew_s"]),
        excess_charge=_array(data["detector"]["excess_c"]),
        preset_level=float(data["preset"]["level_v"]),
        preset_r=float(data["preset"]["r_ohm"]),
        preset_leak=Table(_array(data["preset"]["vc_v"]), _array(data["preset"]["leak_a"])),
        regulator_offset=float(data["regulator"]["offset_v"]),
        regulator_hz=float(data["regulator"]["bandwidth_hz"]),
        ring=tuple(rings),
        divider_delay=float(data["divider"]["delay_s"]),
        table_n=tuple(int(n) for n in ns),
        table_code=tuple(tuple(int(code) for code in row) for row in codes),
    )
    if parameters.mean_current(parameters.excess_vc, parameters.pump_code) <= 0:
        check.fail("the pump carries no current at detector.vc_v, so the excess charge cannot be scaled")
    return _packed(parameters)


def _array(values):
    return np.array(values, dtype=float)


# CHECKS
class _Checker:
    def __init__(self, source):
        self.source = source

    def fail(self, message):
        raise ModelError(f"{self.source}: {message}")

    def layout(self, data, layout, prefix):
        if not isinstance(data, dict):
            self.fail(f"{prefix.rstrip('.') or 'the file'} must be an object")
        missing = [key for key in layout if key not in data]
        if missing:
            self.fail("missing key " + ", ".join(prefix + key for key in missing))
        extra = [key for key in data if key not in layout]
        if extra:
            self.fail("unknown key " + ", ".join(prefix + key for key in extra))
        for key, kind in layout.items():
            name = prefix + key
            value = data[key]
            if isinstance(kind, dict):
                self.layout(value, kind, name + ".")
            elif kind == "text":
                if not isinstance(value, str):
                    self.fail(f"{name} must be a string")
            elif kind == "table":
                if not isinstance(value, list) or len(value) < 2:
                    self.fail(f"{name} must be a list of at least two numbers")
                for index, item in enumerate(value):
                    self.number(item, f"{name}[{index}]")
            elif kind == "bands":
                self.bands(value, name)
            elif kind == "codes":
                self.codes(value, name)
            else:
                self.number(value, name, kind)

    def number(self, value, name, kind="number"):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{name} must be a number, not {value!r}")
        if not math.isfinite(value):
            self.fail(f"{name} is not a finite number ({value})")
        if kind == "positive" and value <= 0:
            self.fail(f"{name} must be positive, not {value}")
        if kind == "nonnegative" and value < 0:
            self.fail(f"{name} must not be negative, not {value}")
        if kind == "integer" and value != int(value):
            self.fail(f"{name} must be a whole number, not {value}")

    def bands(self, value, name):
        if not isinstance(value, list) or len(value) != BANDS:
            self.fail(f"{name} must list {BANDS} bands, band 0 first")
        for band, entry in enumerate(value):
            self.layout(entry, {"vc_v": "table", "f_hz": "table"}, f"{name}[{band}].")

    def codes(self, value, name):
        if not isinstance(value, list) or not value:
            self.fail(f"{name} must be a non-empty list")
        rows = value if isinstance(value[0], list) else [value]
        for row in rows:
            if not isinstance(row, list):
                self.fail(f"{name} mixes lists and numbers")
            for item in row:
                self.number(item, name, "integer")

    def vc_table(self, data, name, vc_key, value_keys):
        vc = data[vc_key]
        for index in range(1, len(vc)):
            if not vc[index] > vc[index - 1]:
                self.fail(f"{name}.{vc_key} is not ascending at index {index} ({vc[index]} after {vc[index - 1]})")
        for key in value_keys:
            if len(data[key]) != len(vc):
                self.fail(f"{name}.{key} has {len(data[key])} values for {len(vc)} in {name}.{vc_key}")


# KERNEL ARRAYS
# Scalars in one vector, every table in one flat vector with its start and length.
# The excess charge goes in as a time, the charge over the pump's mean current in the detector run,
# so that the kernel scales it with the current of each cycle.
P_R, P_C1, P_C2, P_RESET, P_NEAR, P_PRESET_LEVEL, P_PRESET_R, P_REGULATOR_W, P_DELAY, P_VDD, P_PUMP_CODE = range(11)
P_SIZE = 11
(T_PUMP_VC, T_PUMP_UP, T_PUMP_DOWN, T_HOLD_VC, T_HOLD_LEAK, T_PRESET_VC, T_PRESET_LEAK, T_SKEW, T_EXCESS,
 T_RING) = range(10)


def _packed(parameters):
    scalars = np.zeros(P_SIZE)
    scalars[P_R] = parameters.r
    scalars[P_C1] = parameters.c1
    scalars[P_C2] = parameters.c2
    scalars[P_RESET] = parameters.reset
    scalars[P_NEAR] = parameters.near_window
    scalars[P_PRESET_LEVEL] = parameters.preset_level
    scalars[P_PRESET_R] = parameters.preset_r
    scalars[P_REGULATOR_W] = 2 * math.pi * parameters.regulator_hz
    scalars[P_DELAY] = parameters.divider_delay
    scalars[P_VDD] = parameters.vdd
    scalars[P_PUMP_CODE] = parameters.pump_code

    measured = parameters.mean_current(parameters.excess_vc, parameters.pump_code)
    pieces = [parameters.up.vc, parameters.up.value, parameters.down.value,
              parameters.hold_leak.vc, parameters.hold_leak.value,
              parameters.preset_leak.vc, parameters.preset_leak.value,
              parameters.excess_skew, parameters.excess_charge / measured]
    for band in parameters.ring:
        pieces += [band.vc, band.value]
    lengths = np.array([len(piece) for piece in pieces], dtype=np.int64)
    starts = np.concatenate(([0], np.cumsum(lengths)[:-1])).astype(np.int64)
    flat = np.ascontiguousarray(np.concatenate(pieces), dtype=float)
    object.__setattr__(parameters, "packed", (scalars, flat, starts, lengths))
    return parameters
