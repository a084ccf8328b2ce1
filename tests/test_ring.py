import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import tetvane  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9


# FULL-SWING EDGES

def test_full_swing_rises_of_a_sine():
    t = np.arange(0, 5.0001, 0.0005) * NS
    rises = measure.full_swing_rises(t, np.sin(2 * np.pi * 1e9 * t), -0.5, 0.5)
    assert rises == pytest.approx((np.arange(1, 5) + 1 / 12) * NS, abs=1e-3 * NS)


def test_full_swing_rises_of_the_inverted_sine():
    t = np.arange(0, 5.0001, 0.0005) * NS
    rises = measure.full_swing_rises(t, -np.sin(2 * np.pi * 1e9 * t), -0.5, 0.5)
    assert rises == pytest.approx((np.arange(5) + 7 / 12) * NS, abs=1e-3 * NS)


def test_full_swing_rises_needs_the_low_side_in_between():
    t = np.arange(8.0)
    v = [0, -1, 1, 0, 1, -1, 1, 0]
    assert measure.full_swing_rises(t, v, -0.5, 0.5).tolist() == [1.75, 5.75]


def test_full_swing_rises_ignores_a_small_swing():
    t = np.arange(0, 5, 0.001) * NS
    assert measure.full_swing_rises(t, 0.3 * np.sin(2 * np.pi * 1e9 * t), -0.5, 0.5).size == 0


@pytest.mark.parametrize("t, v, low, high", [
    ([0, 1, 2], [0, 1, 0], 0.5, -0.5),
    ([0, 1, 2], [0, 1], -0.5, 0.5),
    ([0, 1, 2], [0, math.nan, 0], -0.5, 0.5),
    ([0, 2, 1], [0, 1, 0], -0.5, 0.5),
])
def test_full_swing_rises_rejects(t, v, low, high):
    with pytest.raises(MeasureError):
        measure.full_swing_rises(t, v, low, high)


# START-UP TIME

def test_time_to_edges():
    assert measure.time_to_edges([4.0, 1.0, 3.0, 2.0], 1.5, 2) == 1.5
    assert measure.time_to_edges([1.0, 2.0, 3.0, 4.0], 1.5, 3) == 2.5
    assert measure.time_to_edges([1.0, 2.0, 3.0, 4.0], 1.5, 4) == math.inf
    assert measure.time_to_edges([], 0.0, 1) == math.inf


@pytest.mark.parametrize("edges, start, count", [([1.0, 2.0], 0.0, 0), ([1.0, math.nan], 0.0, 1), ([1.0], "x", 1)])
def test_time_to_edges_rejects(edges, start, count):
    with pytest.raises(MeasureError):
        measure.time_to_edges(edges, start, count)


# MEAN OVER WHOLE CYCLES

def test_cycle_mean_of_a_rippled_supply():
    t = np.arange(0, 10.0001, 0.001) * NS
    v = 0.4 + 0.05 * np.sin(2 * np.pi * 1e9 * t) + 0.02 * np.sin(4 * np.pi * 1e9 * t)
    assert measure.cycle_mean(t, v, [1 * NS, 4 * NS, 8 * NS]) == pytest.approx(0.4, abs=1e-6)


def test_cycle_mean_of_a_ramp():
    t = np.linspace(0, 10, 101)
    assert measure.cycle_mean(t, 2 * t, [6.0, 2.0]) == pytest.approx(8.0)


@pytest.mark.parametrize("edges", [[1.0], [1.0, 20.0], [-1.0, 2.0]])
def test_cycle_mean_rejects(edges):
    with pytest.raises(MeasureError):
        measure.cycle_mean(np.linspace(0, 10, 11), np.ones(11), edges)


# TUNING CURVES

CURVE_X = [0.30, 0.35, 0.40, 0.45]


def exponential(x):
    return 1e9 * np.exp(6 * (np.asarray(x) - 0.30))


@pytest.mark.parametrize("at", [0.30, 0.33, 0.41, 0.45, 0.27, 0.48])
def test_log_interpolate_follows_an_exponential(at):
    assert measure.log_interpolate(CURVE_X, exponential(CURVE_X), at) == pytest.approx(float(exponential(at)), rel=1e-12)


def test_log_interpolate_between_points_of_a_line():
    assert measure.log_interpolate([0.3, 0.4], [1e9, 4e9], 0.35) == pytest.approx(2e9)
    assert measure.log_interpolate([0.4, 0.3], [4e9, 1e9], 0.35) == pytest.approx(2e9)


@pytest.mark.parametrize("target", [1.0e9, 1.2e9, 2.3e9, 0.8e9, 3.5e9])
def test_log_level_inverts_log_interpolate(target):
    level = measure.log_level(CURVE_X, exponential(CURVE_X), target)
    assert level == pytest.approx(0.30 + math.log(target / 1e9) / 6, abs=1e-12)
    assert measure.log_interpolate(CURVE_X, exponential(CURVE_X), level) == pytest.approx(target)


@pytest.mark.parametrize("x, y", [
    ([0.3, 0.4, 0.4], [1e9, 2e9, 3e9]),
    ([0.3, 0.4, 0.5], [1e9, 3e9, 2e9]),
    ([0.3, 0.4, 0.5], [0.0, 2e9, 3e9]),
    ([0.3], [1e9]),
    ([0.3, 0.4], [1e9, 2e9, 3e9]),
    ([0.3, 0.4], [1e9, math.nan]),
])
def test_curves_reject(x, y):
    with pytest.raises(MeasureError):
        measure.log_interpolate(x, y, 0.35)
    with pytest.raises(MeasureError):
        measure.log_level(x, y, 1.5e9)


# BAND SEARCH

def test_search_bands_picks_the_nearest_count():
    assert measure.search_bands([2.0e9, 2.4e9, 2.9e9], 2.5e9) == [1]
    assert measure.search_bands([2.9e9, 2.4e9, 2.0e9], 2.5e9) == [1]
    assert measure.search_bands([2.0e9, 2.4e9, 2.9e9], 2.8e9) == [2]


def test_search_bands_keeps_a_neighbour_within_one_count():
    # counts 30.48 and 33.52 lie 1.52 either side of 32
    assert measure.search_bands([3.0e9, 3.3e9, 4.0e9], 3.15e9) == [0, 1]
    # counts 30.97 and 34.06 lie 1.03 and 2.06 away
    assert measure.search_bands([3.0e9, 3.3e9, 4.0e9], 3.1e9) == [0]
    assert measure.search_bands([4.0e9, 3.3e9, 3.0e9], 3.1e9) == [2]


@pytest.mark.parametrize("frequencies, target", [([], 3e9), ([3e9, -1e9], 3e9), ([3e9], 0.0), ([3e9, math.inf], 3e9)])
def test_search_bands_rejects(frequencies, target):
    with pytest.raises(MeasureError):
        measure.search_bands(frequencies, target)


# SEPARATE INSTANCES FOR MISMATCH

CELLS = """.subckt inner a vss
.param ad=7.3e-16 pd=5.4e-8
Nlow a a vss vss nmos_lvt l=20n nfin=2
.ends inner
.subckt stage a b vss
Nstage a b vss vss nmos_lvt l=20n nfin=4
xinner a vss inner
.ends stage
.subckt top a b c vss
x1 a b vss stage
x2 b c vss stage
.ends top
.subckt other a vss
Nother a a vss vss nmos_lvt l=20n nfin=1
.ends other
"""


def offsets_of(text, subcircuit):
    body = text.split(f".subckt {subcircuit} ", 1)[1].split(f".ends {subcircuit}", 1)[0]
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", body)]


def test_separate_instances_gives_every_instance_its_own_offsets():
    text, names = tetvane.separate_instances(CELLS, ("top",))
    assert names == ["top", "stage_top_x1", "inner_stage_top_x1_xinner", "stage_top_x2", "inner_stage_top_x2_xinner"]
    assert "x1 a b vss stage_top_x1" in text and "x2 b c vss stage_top_x2" in text
    assert "xinner a vss inner_stage_top_x2_xinner" in text
    drawn = tetvane.mismatched(text, 4, blocks=names)
    first, second = offsets_of(drawn, "stage_top_x1"), offsets_of(drawn, "stage_top_x2")
    assert len(first) == len(second) == 1 and first != second
    assert offsets_of(drawn, "inner_stage_top_x1_xinner") != offsets_of(drawn, "inner_stage_top_x2_xinner")
    assert offsets_of(drawn, "other") == [] and offsets_of(drawn, "stage") == []


def test_separate_instances_keeps_the_devices():
    text, _ = tetvane.separate_instances(CELLS, ("top",))
    assert text.count("Nstage a b vss vss nmos_lvt l=20n nfin=4") == 3
    assert text.count("Nlow a a vss vss nmos_lvt l=20n nfin=2") == 3
    assert text.count(".param ad=7.3e-16 pd=5.4e-8") == 3


def test_separate_instances_needs_the_block():
    with pytest.raises(tetvane.BenchError):
        tetvane.separate_instances(CELLS, ("nokit",))


# RING FIGURES

def test_ring_figures_of_a_known_ring():
    t = np.arange(0, 6.0001, 0.002) * NS
    level = 0.4
    data = {
        "time": t,
        "v(r0)": level * np.clip(0.5 + 2 * np.sin(2 * np.pi * 2.5e9 * t), 0, 1),
        "v(vreg)": level + 0.003 + 0.01 * np.sin(2 * np.pi * 20e9 * t),
        "i(vring)": np.full(t.size, 2e-3),
        "i(vsupply)": np.full(t.size, -3e-3),
    }
    figures, shown = tetvane.ring_figures(data, level, 1.5 * NS)
    assert figures["hertz"] == pytest.approx(2.5e9, rel=1e-4) and shown == figures["hertz"]
    assert figures["vreg"] == pytest.approx(level + 0.003, abs=1e-4)
    assert figures["ring_a"] == pytest.approx(2e-3) and figures["supply_a"] == pytest.approx(3e-3)


def test_ring_figures_of_a_short_run():
    t = np.arange(0, 3.0001, 0.002) * NS
    level = 0.4
    v = level * np.clip(0.5 + 2 * np.sin(2 * np.pi * 2.5e9 * t), 0, 1)
    data = {"time": t, "v(r0)": v, "v(vreg)": np.full(t.size, level), "i(vring)": np.zeros(t.size),
            "i(vsupply)": np.zeros(t.size)}
    figures, shown = tetvane.ring_figures(data, level, 1.5 * NS)
    assert figures is None and shown == pytest.approx(2.5e9, rel=1e-3)
