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


# FULL-SWING EDGES ON A RISING SUPPLY

def rising_supply(t):
    return 0.1 + 0.3 * np.minimum(t / (4 * NS), 1.0)


def test_tracking_swing_rises_follow_the_supply():
    t = np.arange(0, 8.0001, 0.0005) * NS
    supply = rising_supply(t)
    rises = measure.tracking_swing_rises(t, supply * np.sin(2 * np.pi * 1e9 * t), supply, 0.5, 0.05)
    assert rises == pytest.approx((np.arange(1, 8) + 1 / 12) * NS, abs=2e-3 * NS)


def test_tracking_swing_rises_of_the_inverted_wave():
    t = np.arange(0, 8.0001, 0.0005) * NS
    supply = rising_supply(t)
    rises = measure.tracking_swing_rises(t, -supply * np.sin(2 * np.pi * 1e9 * t), supply, 0.5, 0.05)
    assert rises == pytest.approx((np.arange(8) + 7 / 12) * NS, abs=2e-3 * NS)


def test_tracking_swing_rises_ignore_a_swing_under_the_fraction():
    t = np.arange(0, 8.0001, 0.0005) * NS
    supply = rising_supply(t)
    wave = 0.45 * supply * np.sin(2 * np.pi * 1e9 * t)
    assert measure.tracking_swing_rises(t, wave, supply, 0.5, 0.05).size == 0
    assert measure.tracking_swing_rises(t, wave, supply, 0.25, 0.05).size == 7


def test_tracking_swing_rises_ignore_microvolts_under_the_floor():
    t = np.arange(0, 8.0001, 0.0005) * NS
    supply = np.full(t.size, 1e-6)
    assert measure.tracking_swing_rises(t, supply * np.sin(2 * np.pi * 1e9 * t), supply, 0.5, 0.05).size == 0


@pytest.mark.parametrize("t, v, supply, fraction, floor", [
    ([0, 1, 2], [0, 1, 0], [1, 1], 0.5, 0.05),
    ([0, 1, 2], [0, 1, 0], [1, math.nan, 1], 0.5, 0.05),
    ([0, 1, 2], [0, 1, 0], [1, 1, 1], 0.0, 0.05),
    ([0, 1, 2], [0, 1, 0], [1, 1, 1], 0.5, -0.05),
    ([0, 2, 1], [0, 1, 0], [1, 1, 1], 0.5, 0.05),
])
def test_tracking_swing_rises_reject(t, v, supply, fraction, floor):
    with pytest.raises(MeasureError):
        measure.tracking_swing_rises(t, v, supply, fraction, floor)


# RING MODE

def ring_nodes(t, lags, supply=0.3, hertz=1e9):
    return [0.5 * supply * (1 + np.sin(2 * np.pi * (hertz * t - lag))) for lag in lags]


def test_ring_mode_error_of_the_running_mode():
    t = np.arange(0, 6.0001, 0.0005) * NS
    nodes = ring_nodes(t, [0, 0.25, 0.5, 0.75])
    assert measure.ring_mode_error(t, nodes, np.full(t.size, 0.3), 0.2 * NS, 3) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("lags, error", [
    ([0, 0.30, 0.5, 0.75], 0.05),
    ([0, 0.25, 0.5, 0.70], 0.05),
    ([0, 0.25, 0.44, 0.78], 0.06),
    ([0, 0.28, 0.5, 0.66], 0.09),
])
def test_ring_mode_error_takes_the_worst_node(lags, error):
    t = np.arange(0, 6.0001, 0.0005) * NS
    nodes = ring_nodes(t, lags)
    assert measure.ring_mode_error(t, nodes, np.full(t.size, 0.3), 0.2 * NS, 3) == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("lags", [[0, 0.75, 0.5, 0.25], [0, 0.25, 0.0, 0.75]])
def test_ring_mode_error_of_a_wrong_mode(lags):
    t = np.arange(0, 6.0001, 0.0005) * NS
    nodes = ring_nodes(t, lags)
    assert measure.ring_mode_error(t, nodes, np.full(t.size, 0.3), 0.2 * NS, 3) == pytest.approx(0.5, abs=1e-3)


def test_ring_mode_error_follows_a_rising_supply():
    t = np.arange(0, 8.0001, 0.0005) * NS
    supply = 0.2 + 0.02 * t / NS
    nodes = ring_nodes(t, [0, 0.25, 0.5, 0.75], supply)
    assert measure.ring_mode_error(t, nodes, supply, 1.2 * NS, 4) == pytest.approx(0, abs=2e-3)


def test_ring_mode_error_of_a_stuck_node():
    t = np.arange(0, 6.0001, 0.0005) * NS
    nodes = ring_nodes(t, [0, 0.25, 0.5, 0.75])
    nodes[2] = np.zeros(t.size)
    assert measure.ring_mode_error(t, nodes, np.full(t.size, 0.3), 0.2 * NS, 3) == math.inf


def test_ring_mode_error_needs_whole_cycles():
    t = np.arange(0, 3.0001, 0.0005) * NS
    nodes = ring_nodes(t, [0, 0.25, 0.5, 0.75])
    with pytest.raises(MeasureError):
        measure.ring_mode_error(t, nodes, np.full(t.size, 0.3), 0.2 * NS, 3)


@pytest.mark.parametrize("case", ["one node", "short node", "nan", "cycles", "supply"])
def test_ring_mode_error_rejects(case):
    t = np.arange(0, 6.0001, 0.0005) * NS
    nodes, supply, cycles = ring_nodes(t, [0, 0.25, 0.5, 0.75]), np.full(t.size, 0.3), 3
    if case == "one node":
        nodes = nodes[:1]
    elif case == "short node":
        nodes[1] = nodes[1][:-1]
    elif case == "nan":
        nodes[3][100] = math.nan
    elif case == "cycles":
        cycles = 0
    else:
        supply = supply[:-1]
    with pytest.raises(MeasureError):
        measure.ring_mode_error(t, nodes, supply, 0.2 * NS, cycles)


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


# START SEQUENCE

def sequence_wave(stop, stage_lag=1 / 8, running=True, hertz=2.5e9):
    t = np.arange(0, stop + 0.5e-12, 1e-12)
    vreg = 0.35 * np.clip((t - 0.5 * NS) / NS, 0.0, 1.0)
    data = {"time": t, "v(vreg)": vreg, "v(vc)": np.full(t.size, 0.35), "v(xring.xkick.kick)": vreg - 0.1, "cpu_s": 1.0,
            "retries": 0}
    swing = np.where(t > NS, 1.0, 0.0) if running else np.zeros(t.size)
    for index in range(8):
        data[f"v(r{index})"] = 0.5 * vreg * (1 + swing * np.sin(2 * np.pi * (hertz * t - index * stage_lag)))
    return data


@pytest.fixture
def sequence_runs(monkeypatch):
    stops = []

    def fake(env, run, deck, stimulus, pauses, names, finished, cells=None):
        assert deck == "ringstart.sp" and ".param tenable=500p" in stimulus and ".param bit2=1" in stimulus
        for pause in pauses:
            data = sequence_wave(pause, **fake.wave)
            if finished(data):
                break
        stops.append(data["time"][-1])
        return data

    fake.wave = {}
    monkeypatch.setattr(tetvane, "staged_simulate", fake)
    return fake, stops


def test_sequence_startup_of_a_running_ring(sequence_runs):
    _, stops = sequence_runs
    result = tetvane.sequence_startup({}, 0, "", 5e-12)
    # r0 - r4 falls first from 1 ns, so the rises come 7/12 of a cycle into each 2.5 GHz cycle
    third = 1 * NS + (2 + 7 / 12) / 2.5e9
    assert result["started"]
    assert result["startup_s"] == pytest.approx(third - 0.5 * NS, abs=3e-12)
    assert result["mode_error"] == pytest.approx(0, abs=0.01)
    assert result["kick_mv"] == pytest.approx(100, abs=0.1)
    # settled at 2.63 ns, and the fourth rise of r0 after that comes at 4.0 ns
    assert stops == pytest.approx([4.25 * NS])


def test_sequence_startup_of_a_slow_ring_runs_on_to_its_cycles(sequence_runs):
    fake, stops = sequence_runs
    fake.wave = {"hertz": 1e9}
    result = tetvane.sequence_startup({}, 0, "", 5e-12)
    assert result["started"] and result["mode_error"] == pytest.approx(0, abs=0.01)
    # third start-up rise at 3.58 ns, settled at 4.18 ns, fourth rise of r0 after it at 8.0 ns
    assert stops == pytest.approx([8.25 * NS])


def test_sequence_figures_do_not_change_with_a_longer_run():
    short, long = {}, {}
    assert tetvane.sequence_figures(sequence_wave(4.25 * NS), short)
    assert tetvane.sequence_figures(sequence_wave(9 * NS), long)
    assert short["startup_s"] == long["startup_s"] and short["mode_error"] == long["mode_error"]


def test_sequence_figures_wait_for_the_cycles():
    result = {}
    assert not tetvane.sequence_figures(sequence_wave(2.5 * NS), result)
    assert result["started"] and "mode_error" not in result


def test_sequence_startup_of_a_wrong_mode(sequence_runs):
    fake, _ = sequence_runs
    fake.wave = {"stage_lag": 3 / 8}
    result = tetvane.sequence_startup({}, 0, "", 5e-12)
    assert not result["started"]
    assert result["mode_error"] == pytest.approx(0.5, abs=0.01)


def test_sequence_startup_of_a_latched_ring_runs_to_the_limit(sequence_runs):
    fake, stops = sequence_runs
    fake.wave = {"running": False}
    result = tetvane.sequence_startup({}, 0, "", 5e-12)
    assert not result["started"] and result["startup_s"] == math.inf
    assert stops == pytest.approx([0.5 * NS + tetvane.STARTUP_LIMIT])


def test_sequence_startup_of_a_late_ring(sequence_runs):
    fake, _ = sequence_runs
    fake.wave = {"hertz": 0.1e9}
    result = tetvane.sequence_startup({}, 0, "", 5e-12)
    assert not result["started"] and result["startup_s"] > tetvane.STARTUP_LIMIT


def test_sequence_startup_rejects_a_garbled_wave(monkeypatch):
    def fake(env, run, deck, stimulus, pauses, names, finished, cells=None):
        data = sequence_wave(7.5 * NS)
        data["v(vreg)"][3000] = math.nan
        finished(data)
        return data

    monkeypatch.setattr(tetvane, "staged_simulate", fake)
    with pytest.raises(MeasureError):
        tetvane.sequence_startup({}, 0, "", 5e-12)


def test_operating_point_retry_only_after_a_failed_operating_point():
    failed = 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "ibias"\n'
    assert tetvane.operating_point_retry(failed) == ".options noopiter\n"
    later = 'doAnalyses: TRAN:  Timestep too small; time = 3.29698e-10, timestep = 1.25e-23: trouble with node "ibias"\n'
    assert tetvane.operating_point_retry(later) == ""
    assert tetvane.operating_point_retry("") == ""


# POWER-DOWN STATE

def powerdown_text(nodes=60):
    lines = ["* Intermediate Transient Solution", ".ic v(vdd) = 0.7", ".ic v(vc) = 0.3", ".ic v(band2) = 0",
             ".ic v(enable_source) = 0", ".ic v(en) = 0.000104", ".ic v(r0) = 1.5e-05"]
    lines += [f".ic v(xring.n{index}) = {index * 1e-3}" for index in range(nodes)]
    return "\n".join(lines) + "\n"


def test_powerdown_state_leaves_out_the_driven_nodes():
    state = tetvane.powerdown_state(powerdown_text())
    assert ".ic v(en) = 0.000104" in state and ".ic v(r0) = 1.5e-05" in state
    assert "v(vdd)" not in state and "v(vc)" not in state and "v(band2)" not in state
    assert "enable_source" not in state and "Intermediate" not in state
    assert len(state.splitlines()) == 62


def test_powerdown_state_rejects_a_garbled_line():
    with pytest.raises(tetvane.BenchError):
        tetvane.powerdown_state(powerdown_text() + ".ic v(r4) 0.3\n")


def test_powerdown_state_rejects_a_short_state():
    with pytest.raises(tetvane.BenchError):
        tetvane.powerdown_state(powerdown_text(nodes=5))


# START-UP PIECES

def powerup_wave(start, stop):
    t = np.arange(0, stop - start + 0.5e-12, 1e-12)
    return {"time": t, "v(r0)": np.sin(2 * np.pi * 1e9 * (t + start)), "cpu_s": 2.0}


@pytest.fixture
def powerup_runs(monkeypatch, tmp_path):
    calls = []

    def fake(env, run, deck, stimulus, pauses, names, finished, cells=None, checkpoint=None):
        found = re.search(r"from(\d+)p", run)
        start = float(found.group(1)) * 1e-12 if found else 3.4e-9
        calls.append((run, stimulus, pauses))
        (env["dir"] / run / checkpoint).write_text(powerdown_text())
        data = powerup_wave(start, start + pauses[-1])
        if fake.fail_at and start < fake.fail_at < start + pauses[-1] and len(calls) <= fake.failures:
            (env["dir"] / run / "ngspice.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
            saved = max([pause for pause in pauses if start + pause < fake.fail_at], default=None)
            error = tetvane.BenchError("stopped")
            error.cpu_s, error.saved = 1.0, saved
            error.data = {key: value[data["time"] <= fake.fail_at - start] for key, value in data.items()
                          if key != "cpu_s"}
            raise error
        return data

    fake.fail_at, fake.failures = None, 9
    monkeypatch.setattr(tetvane, "staged_simulate", fake)
    return fake, calls, {"dir": tmp_path}


def test_powerup_pieces_of_a_clean_run(powerup_runs):
    fake, calls, env = powerup_runs
    result = {"cpu_s": 0.0, "retries": 0}
    data, state = tetvane.powerup_pieces(env, "start", 0, 0.3, {"powered": 1, "enabled": 0}, "", 3.4e-9, 7.4e-9,
                                         1e-11, ["time", "v(r0)"], "", result)
    assert len(calls) == 1 and calls[0][2] == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9])
    assert data["time"][0] == pytest.approx(3.4e-9) and data["time"][-1] == pytest.approx(7.4e-9)
    assert result == {"cpu_s": 2.0, "retries": 0} and ".ic v(r0)" in state


def test_powerup_pieces_go_on_from_the_last_checkpoint(powerup_runs):
    fake, calls, env = powerup_runs
    fake.fail_at, fake.failures = 5.9e-9, 1
    result = {"cpu_s": 0.0, "retries": 0}
    data, _ = tetvane.powerup_pieces(env, "start", 0, 0.3, {"powered": 1, "enabled": 0}, "", 3.4e-9, 7.4e-9,
                                     1e-11, ["time", "v(r0)"], "", result)
    # the first piece stopped after its pause at 2 ns (5.4 ns on the bench's time), the second
    # runs at half the step to 1 ns past the failure, and the third at the run's own step
    assert [call[0] for call in calls] == ["start", "start_from5400p", "start_from6900p"]
    assert ".param tmax=5.000p" in calls[1][1] and ".param enabled=1" in calls[1][1]
    assert calls[1][2] == pytest.approx([1e-9, 1.5e-9])
    assert ".param tmax=10.000p" in calls[2][1] and calls[2][2] == pytest.approx([0.5e-9])
    assert (env["dir"] / "start_from5400p" / "state.spice").read_text().startswith(".ic v(en)")
    assert np.all(np.diff(data["time"]) > 0) and data["time"][-1] == pytest.approx(7.4e-9)
    assert data["v(r0)"] == pytest.approx(np.sin(2 * np.pi * 1e9 * data["time"]), abs=1e-9)
    assert result == {"cpu_s": 5.0, "retries": 1}


def test_powerup_pieces_rerun_a_piece_that_failed_before_its_first_pause(powerup_runs):
    fake, calls, env = powerup_runs
    fake.fail_at, fake.failures = 3.9e-9, 1
    result = {"cpu_s": 0.0, "retries": 0}
    data, _ = tetvane.powerup_pieces(env, "start", 0, 0.3, {"powered": 1, "enabled": 0}, "", 3.4e-9, 7.4e-9,
                                     1e-11, ["time", "v(r0)"], "", result)
    assert [call[0] for call in calls] == ["start", "start"] and ".param tmax=5.000p" in calls[1][1]
    assert data["time"][0] == pytest.approx(3.4e-9) and result["retries"] == 1


def test_powerup_pieces_stop_on_another_error(powerup_runs, monkeypatch):
    fake, calls, env = powerup_runs

    def broken(*args, **kwargs):
        (env["dir"] / "start").mkdir(exist_ok=True)
        (env["dir"] / "start" / "ngspice.log").write_text("Error: no such vector\n")
        raise tetvane.BenchError("no wave")

    monkeypatch.setattr(tetvane, "staged_simulate", broken)
    with pytest.raises(tetvane.BenchError):
        tetvane.powerup_pieces(env, "start", 0, 0.3, {"powered": 1}, "", 3.4e-9, 7.4e-9, 1e-11, ["time", "v(r0)"],
                               "", {"cpu_s": 0.0, "retries": 0})
