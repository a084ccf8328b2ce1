import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import spacing  # noqa: E402
from measure import MeasureError  # noqa: E402
from tetvane import BenchError  # noqa: E402

PS = 1e-12
PERIOD = 1 / 3.9e9  # off 4 GHz, so a period taken from anywhere but the signal shows
EDGE = 15 * PS
HIGH = 0.7


def clock(t, rise_at, fall_at, cycles=8):
    """A clock of PERIOD with 15 ps edges whose mid-swing crossings lie at rise_at and fall_at in each cycle."""
    times, levels = [0.0], [0.0]
    for cycle in range(cycles):
        base = cycle * PERIOD
        for at, before, after in ((rise_at, 0.0, HIGH), (fall_at, HIGH, 0.0)):
            times += [base + at - EDGE / 2, base + at + EDGE / 2]
            levels += [before, after]
    order = np.argsort(times, kind="stable")
    return np.interp(t, np.array(times)[order], np.array(levels)[order])


@pytest.fixture
def time():
    return np.arange(0, 8 * PERIOD, 0.5 * PS)


def pair(time, rise_shift, fall_shift):
    lead = clock(time, 20 * PS, 20 * PS + 0.55 * PERIOD)
    lag = clock(time, 20 * PS + PERIOD / 4 + rise_shift, 20 * PS + 0.55 * PERIOD + PERIOD / 4 + fall_shift)
    return lead, lag


# SPACING

def test_spacing_error_of_a_known_offset(time):
    lead, lag = pair(time, 3 * PS, -2 * PS)
    errors = measure.spacing_error(time, lead, lag, HIGH / 2, 0.25, 3, start=PERIOD)
    assert errors["rise"] == pytest.approx(3 * PS, abs=0.02 * PS)
    assert errors["fall"] == pytest.approx(-2 * PS, abs=0.02 * PS)


def test_spacing_error_of_an_eighth(time):
    lead = clock(time, 20 * PS, 20 * PS + PERIOD / 2)
    lag = clock(time, 20 * PS + 5 * PERIOD / 8 - PS, 20 * PS + PERIOD / 8 + 4 * PS)
    errors = measure.spacing_error(time, lead, lag, HIGH / 2, 5 / 8, 3, start=PERIOD)
    assert errors["rise"] == pytest.approx(-PS, abs=0.02 * PS)
    assert errors["fall"] == pytest.approx(4 * PS, abs=0.02 * PS)


def test_spacing_error_of_swapped_clocks(time):
    lead, lag = pair(time, 3 * PS, -2 * PS)
    errors = measure.spacing_error(time, lag, lead, HIGH / 2, 0.25, 3, start=PERIOD)
    assert errors["rise"] == pytest.approx(PERIOD / 2 - 3 * PS, abs=0.02 * PS)
    assert errors["fall"] == pytest.approx(PERIOD / 2 + 2 * PS, abs=0.02 * PS)


def test_spacing_error_uses_cycles_after_start(time):
    lead, lag = pair(time, 3 * PS, -2 * PS)
    late = clock(time, 20 * PS + PERIOD / 4 + 9 * PS, 20 * PS + 0.55 * PERIOD + PERIOD / 4 - 2 * PS, cycles=2)
    lag = np.where(time < 2 * PERIOD, late, lag)
    errors = measure.spacing_error(time, lead, lag, HIGH / 2, 0.25, 3, start=2 * PERIOD)
    assert errors["rise"] == pytest.approx(3 * PS, abs=0.02 * PS)


@pytest.mark.parametrize("change", ["few_cycles", "flat_lag", "double_lag", "nan", "fraction", "cycles"])
def test_spacing_error_rejects(time, change):
    lead, lag = pair(time, 3 * PS, -2 * PS)
    arguments = dict(t=time, lead=lead, lag=lag, level=HIGH / 2, fraction=0.25, cycles=3, start=PERIOD)
    if change == "few_cycles":
        arguments["start"] = 6 * PERIOD
    elif change == "flat_lag":
        arguments["lag"] = np.zeros_like(time)
    elif change == "double_lag":
        arguments["lag"] = clock(time, PERIOD / 4, PERIOD / 2, cycles=8) + clock(time, 3 * PERIOD / 4, PERIOD, cycles=8)
    elif change == "nan":
        arguments["lag"] = np.where(time > 3 * PERIOD, math.nan, lag)
    elif change == "fraction":
        arguments["fraction"] = 1.25
    else:
        arguments["cycles"] = 0
    with pytest.raises(MeasureError):
        measure.spacing_error(**arguments)


# DUTY AND INTERVALS

def test_duty_cycles_of_a_known_clock(time):
    lead, _ = pair(time, 0, 0)
    duties = measure.duty_cycles(time, lead, HIGH / 2, 3, start=PERIOD)
    assert duties == pytest.approx([0.55] * 3, abs=1e-4)


def test_duty_cycles_of_the_inverted_clock(time):
    lead, _ = pair(time, 0, 0)
    duties = measure.duty_cycles(time, HIGH - lead, HIGH / 2, 3, start=PERIOD)
    assert duties == pytest.approx([0.45] * 3, abs=1e-4)


def test_duty_cycles_follow_each_cycle(time):
    lead, _ = pair(time, 0, 0)
    shorter = clock(time, 20 * PS, 20 * PS + 0.40 * PERIOD)
    mixed = np.where(time < 2 * PERIOD, lead, shorter)
    duties = measure.duty_cycles(time, mixed, HIGH / 2, 4, start=PERIOD)
    assert duties == pytest.approx([0.55, 0.40, 0.40, 0.40], abs=1e-4)


@pytest.mark.parametrize("change", ["few_cycles", "flat", "glitch", "nan", "cycles"])
def test_duty_cycles_rejects(time, change):
    lead, _ = pair(time, 0, 0)
    arguments = dict(t=time, v=lead, level=HIGH / 2, cycles=3, start=PERIOD)
    if change == "few_cycles":
        arguments["start"] = 6 * PERIOD
    elif change == "flat":
        arguments["v"] = np.full_like(time, HIGH)
    elif change == "glitch":
        notch = HIGH - clock(time, 20 * PS + 0.30 * PERIOD, 20 * PS + 0.35 * PERIOD)
        arguments["v"] = np.minimum(lead, notch)
    elif change == "nan":
        arguments["v"] = np.where(time > 3 * PERIOD, math.nan, lead)
    else:
        arguments["cycles"] = 0
    with pytest.raises(MeasureError):
        measure.duty_cycles(**arguments)


def test_clock_intervals_of_known_edges(time):
    lead, lag = pair(time, 3 * PS, -2 * PS)
    rows = measure.clock_intervals(time, lead, lag, HIGH / 2, 3, start=PERIOD)
    expected = [PERIOD / 4 + 3 * PS, 0.30 * PERIOD - 3 * PS, PERIOD / 4 - 2 * PS, 0.20 * PERIOD + 2 * PS]
    assert rows.shape == (3, 4)
    for row in rows:
        assert row == pytest.approx(expected, abs=0.02 * PS)
        assert row.sum() == pytest.approx(PERIOD, abs=0.02 * PS)


def test_clock_intervals_of_swapped_clocks_fail(time):
    lead, lag = pair(time, 3 * PS, -2 * PS)
    with pytest.raises(MeasureError):
        measure.clock_intervals(time, lag, lead, HIGH / 2, 3, start=PERIOD)


@pytest.mark.parametrize("change", ["few_cycles", "flat_second", "late_second", "nan"])
def test_clock_intervals_rejects(time, change):
    lead, lag = pair(time, 3 * PS, -2 * PS)
    arguments = dict(t=time, first=lead, second=lag, level=HIGH / 2, cycles=3, start=PERIOD)
    if change == "few_cycles":
        arguments["start"] = 6 * PERIOD
    elif change == "flat_second":
        arguments["second"] = np.zeros_like(time)
    elif change == "late_second":
        arguments["second"] = clock(time, 20 * PS + 0.6 * PERIOD, 20 * PS + 0.95 * PERIOD)
    else:
        arguments["second"] = np.where(time > 3 * PERIOD, math.nan, lag)
    with pytest.raises(MeasureError):
        measure.clock_intervals(**arguments)


def test_settled_mean_of_agreeing_cycles():
    rows = [[1.0, 2.0], [1.1, 2.2], [0.9, 2.1]]
    assert measure.settled_mean("x", rows, 0.25) == pytest.approx([1.0, 2.1])
    assert measure.settled_mean("x", [0.5, 0.6], 0.2) == pytest.approx(0.55)


def test_settled_mean_fails_while_cycles_move():
    with pytest.raises(MeasureError, match="still moves"):
        measure.settled_mean("x", [[1.0, 2.0], [1.1, 2.6]], 0.25)
    with pytest.raises(MeasureError, match="still moves"):
        measure.settled_mean("x", [0.5, 0.5, 0.9], 0.2)


@pytest.mark.parametrize("values", [[1.0], [], 3.0, [1.0, math.nan], ["a", "b"]])
def test_settled_mean_rejects(values):
    with pytest.raises(MeasureError):
        measure.settled_mean("x", values, 0.1)


# WORST OF THE SEEDS

def test_worst_error_in_both_orders():
    assert measure.worst_error({1: 2 * PS, 2: -3 * PS}) == (2, -3 * PS)
    assert measure.worst_error({2: -3 * PS, 1: 2 * PS}) == (2, -3 * PS)
    assert measure.worst_error({(3, "rise"): 1 * PS, (3, "fall"): 1.5 * PS}) == ((3, "fall"), 1.5 * PS)
    assert measure.worst_error({(3, "fall"): 1.5 * PS, (3, "rise"): 1 * PS}) == ((3, "fall"), 1.5 * PS)


def test_worst_error_tie_is_the_first():
    assert measure.worst_error({4: -2 * PS, 5: 2 * PS}) == (4, -2 * PS)


@pytest.mark.parametrize("errors", [{}, {1: math.nan}, {1: "abc"}, {1: PS, 2: None}])
def test_worst_error_rejects(errors):
    with pytest.raises(MeasureError):
        measure.worst_error(errors)


def test_worst_pin_in_both_orders():
    duties = {f"ph{pin}": 50.0 for pin in range(8)}
    duties.update(ph2=52.5, ph6=46.9)
    assert spacing.worst_pin(duties) == (6, pytest.approx(46.9))
    duties.update(ph2=46.9, ph6=52.5)
    assert spacing.worst_pin(duties) == (2, pytest.approx(46.9))


def test_worst_pin_needs_every_pin():
    with pytest.raises(KeyError):
        spacing.worst_pin({f"ph{pin}": 50.0 for pin in range(7)})


def test_interval_error_in_both_orders():
    quarter = 62.5 * PS
    shape = {"period": 4 * quarter, "intervals": [quarter + 3 * PS, quarter - 5 * PS, quarter + 4 * PS, quarter - 2 * PS]}
    assert spacing.interval_error(shape) == pytest.approx(-5 * PS)
    shape["intervals"] = [quarter - 3 * PS, quarter + 5 * PS, quarter - 4 * PS, quarter + 2 * PS]
    assert spacing.interval_error(shape) == pytest.approx(5 * PS)


# BENCH TIMING AND STATE

T = spacing.PERIOD


@pytest.mark.parametrize("edges, first", [({"rise": 0.1 * T, "fall": 0.75 * T}, 0.75 * T),
                                          ({"rise": 0.6 * T, "fall": 0.9 * T}, 0.6 * T)])
def test_settle_length_puts_the_closer_edge_after_the_settling(edges, first):
    length = spacing.settle_length(edges, T)
    assert length >= spacing.SETTLE_TIME
    # The seed's run starts at length, so that edge comes SEED_SETTLE + GUARD after it, a whole number of periods on.
    assert (first - length) % T == pytest.approx((spacing.SEED_SETTLE + spacing.GUARD) % T, abs=1e-18)


def test_seed_length_covers_both_edges():
    start = spacing.SEED_SETTLE + spacing.GUARD
    edges = {"fall": start, "rise": start + 0.35 * T}
    assert spacing.seed_length(edges, T) == pytest.approx(start + 3.35 * T + spacing.MARGIN, abs=1e-18)
    # The fall comes before SEED_SETTLE, so its first measured cycle starts a period later, after the rise.
    early = {"fall": spacing.SEED_SETTLE - 0.9 * T, "rise": spacing.SEED_SETTLE + 0.05 * T}
    expected = spacing.SEED_SETTLE + 0.1 * T + 3 * T + spacing.MARGIN
    assert spacing.seed_length(early, T) == pytest.approx(expected, abs=1e-18)


def test_seed_length_takes_a_period_more_for_an_edge_near_the_settle_time():
    near = {"fall": spacing.SEED_SETTLE + 0.01 * T, "rise": spacing.SEED_SETTLE + 0.51 * T}
    expected = spacing.SEED_SETTLE + 1.01 * T + 3 * T + spacing.MARGIN
    assert spacing.seed_length(near, T) == pytest.approx(expected, abs=1e-18)
    clear = {"fall": spacing.SEED_SETTLE + 0.04 * T, "rise": spacing.SEED_SETTLE + 0.54 * T}
    assert spacing.seed_length(clear, T) == pytest.approx(spacing.SEED_SETTLE + 3.54 * T + spacing.MARGIN, abs=1e-18)
