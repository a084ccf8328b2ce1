import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
EVENTS = ["dhold", "dfrozen", "dlor", "dsettled"]


# READ_EVENTS

def test_read_events_real_table():
    events = measure.read_events(CASES / "eprint_ok.txt", EVENTS)
    assert events["dhold"] == [(0.0, "0"), (1e-10, "1"), (7.1335e-09, "0"), (2.31335e-08, "1"), (5.71135e-08, "1")]
    assert [state for _, state in events["dlor"]] == ["0", "0", "0", "0", "1"]
    assert events["dfrozen"][3] == (2.31335e-08, "1")


def test_read_events_keeps_unknown():
    events = measure.read_events(CASES / "eprint_unknown.txt", EVENTS)
    assert events["dfrozen"][3] == (2.31335e-08, "U")


def test_read_events_names_in_order():
    with pytest.raises(MeasureError):
        measure.read_events(CASES / "eprint_ok.txt", ["dfrozen", "dhold", "dlor", "dsettled"])


@pytest.mark.parametrize("case", [
    "missing.txt", "eprint_no_table.txt", "eprint_short_row.txt", "eprint_bad_level.txt", "eprint_backwards.txt",
])
def test_read_events_rejects(case):
    with pytest.raises(MeasureError):
        measure.read_events(CASES / case, EVENTS)


# DRIFT_SLOPE

def drifting(slope, ripple=0.0, period=4e-9, cycles=8):
    t = np.linspace(0, cycles * period, cycles * 400 + 1)
    v = 0.3 + slope * t + ripple * np.sin(2 * np.pi * t / period) ** 3
    edges = np.arange(cycles + 1) * period
    return t, v, edges


@pytest.mark.parametrize("slope", [-2e3, 5e2])
def test_drift_slope_known_answer_through_ripple(slope):
    t, v, edges = drifting(slope, ripple=1e-3)
    found, error = measure.drift_slope(t, v, edges)
    assert found == pytest.approx(slope, rel=1e-3)
    assert error < 1e-2 * abs(slope)


def test_drift_slope_error_grows_with_noise():
    t, v, edges = drifting(1e3)
    v = v + 1e-6 * np.random.default_rng(1).standard_normal(t.size)
    _, error = measure.drift_slope(t, v, edges)
    assert 1e-2 < error < 1e2


@pytest.mark.parametrize("edges", [[0, 4e-9, 8e-9], [0, 4e-9, 4e-9, 8e-9, 12e-9], [0, 4e-9, 8e-9, 40e-9]])
def test_drift_slope_rejects_edges(edges):
    t, v, _ = drifting(1e3)
    with pytest.raises(MeasureError):
        measure.drift_slope(t, v, edges)


def test_drift_slope_rejects_nan():
    t, v, edges = drifting(1e3)
    v[10] = math.nan
    with pytest.raises(MeasureError):
        measure.drift_slope(t, v, edges)


# CLAMP_MARGIN

def test_clamp_margin_follows_the_drift():
    assert measure.clamp_margin(-1.0, 0.1, 0.29, 0.49, 0.7, 3) == (0.29, "ground")
    assert measure.clamp_margin(1.0, 0.1, 0.29, 0.49, 0.7, 3) == (pytest.approx(0.21), "vdd")


@pytest.mark.parametrize("low, high, margin", [(0.29, 0.49, 0.21), (0.15, 0.49, 0.15)])
def test_clamp_margin_unresolved_takes_the_nearer_clamp(low, high, margin):
    assert measure.clamp_margin(0.2, 0.1, low, high, 0.7, 3) == (pytest.approx(margin), "either")
    assert measure.clamp_margin(-0.2, 0.1, low, high, 0.7, 3) == (pytest.approx(margin), "either")


@pytest.mark.parametrize("arguments", [
    (1.0, 0.1, 0.49, 0.29, 0.7, 3), (1.0, 0.1, 0.29, 0.75, 0.7, 3), (1.0, -0.1, 0.29, 0.49, 0.7, 3),
    (math.nan, 0.1, 0.29, 0.49, 0.7, 3), (1.0, 0.1, 0.29, 0.49, 0.7, 0), ("fast", 0.1, 0.29, 0.49, 0.7, 3),
])
def test_clamp_margin_rejects(arguments):
    with pytest.raises(MeasureError):
        measure.clamp_margin(*arguments)
