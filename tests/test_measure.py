import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
T_REF = 4e-9  # 250 MHz reference


def square(freq, t, high=0.7):
    """Square wave with edges of about a tenth of a period, between 0 and high."""
    return high * np.clip(0.5 + 1.6 * np.sin(2 * np.pi * freq * t), 0, 1)


def ramp(t, times, levels):
    return np.interp(t, times, levels)


# READ_WAVE

def test_read_wave_real_output():
    wave = measure.read_wave(CASES / "wave_ok.txt", names=["time", "V(a)", "i(v1)"])
    assert list(wave) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert wave["time"].tolist() == [0.0, 4e-17, 8e-17, 1.6e-16]
    assert wave["i(v1)"][1] == -2.513274022341e-10


@pytest.mark.parametrize("case", [
    "missing.txt", "empty.txt", "no_header.txt", "one_row.txt", "short_row.txt", "abc.txt",
    "nan.txt", "inf.txt", "backwards.txt", "repeated_time.txt", "two_scales.txt",
])
def test_read_wave_rejects(case):
    with pytest.raises(MeasureError):
        measure.read_wave(CASES / case)


def test_read_wave_drops_a_repeated_stop_time():
    wave = measure.read_wave(CASES / "repeated_stop.txt")
    assert wave["time"].tolist() == [0.0, 4e-17, 8e-17]
    assert wave["v(a)"][-1] == 5.026548245751e-07
    assert wave["i(v1)"][1] == -2.513274022341e-10


def test_read_wave_absent_name():
    with pytest.raises(MeasureError, match="v\\(c\\)"):
        measure.read_wave(CASES / "wave_ok.txt", names=["v(a)", "v(c)"])


# CROSSINGS AND FREQUENCY

def test_crossings_rise_and_fall_on_asymmetric_wave():
    t = np.arange(0, 10.01, 0.1) * 1e-9
    v = ramp(t, [0, 1e-9, 4e-9, 5e-9, 8e-9], [0, 1, 0, 1, 0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25e-9, 4.25e-9], rtol=0, atol=1e-18)
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [3.25e-9, 7.25e-9], rtol=0, atol=1e-18)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(7.0)
    assert measure.crossings(t, [0, 0.5, 1, 0.5, 0, 0.5, 0], 0.5, "rise").tolist() == [1.0]
    assert measure.crossings(t, [0, 0.5, 1, 0.5, 0, 0.5, 0], 0.5, "fall").tolist() == [3.0]
    assert measure.crossings(t, [0, 0.5, 0.5, 0.5, 1, 1, 1], 0.5, "rise").tolist() == [1.0]


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, math.nan, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
])
def test_crossings_rejects(t, v, edge):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, edge)


def test_frequency_of_4ghz_square():
    t = np.arange(0, 10e-9, 1 * PS)
    assert measure.frequency(t, square(4e9, t), 0.35) == pytest.approx(4e9, rel=1e-3)


def test_frequency_window():
    t = np.arange(0, 20e-9, 1 * PS)
    v = np.where(t < 10e-9, square(2e9, t), square(4e9, t))
    assert measure.frequency(t, v, 0.35, stop=10e-9) == pytest.approx(2e9, rel=1e-3)
    assert measure.frequency(t, v, 0.35, start=10.1e-9) == pytest.approx(4e9, rel=1e-3)


def test_frequency_needs_three_crossings():
    t = np.arange(0, 10e-9, 1 * PS)
    with pytest.raises(MeasureError):
        measure.frequency(t, square(4e9, t), 0.35, start=1e-9, stop=1.4e-9)


# EDGE PAIRING

def test_pair_edges_sign_and_swap():
    ref = np.arange(10) * T_REF
    fb = ref + 20 * PS
    t_ref, err = measure.pair_edges(ref, fb, T_REF)
    assert t_ref.tolist() == ref.tolist()
    assert np.allclose(err, 20 * PS)
    assert np.allclose(measure.pair_edges(fb, ref, T_REF)[1], -20 * PS)


def test_pair_edges_nearest_and_dropped():
    ref = np.arange(6) * T_REF
    fb = np.concatenate([ref[:3] + 30 * PS, ref[:3] + 0.4 * T_REF, ref[4:] - 50 * PS])
    t_ref, err = measure.pair_edges(ref, fb, T_REF)
    assert t_ref.tolist() == ref[[0, 1, 2, 4, 5]].tolist()
    assert np.allclose(err / PS, [30, 30, 30, -50, -50])


@pytest.mark.parametrize("fb", [[], 60 * T_REF + np.arange(5) * T_REF])
def test_pair_edges_nothing_pairs(fb):
    with pytest.raises(MeasureError):
        measure.pair_edges(np.arange(5) * T_REF, fb, T_REF)


# LOCK

def loop_edges(offsets_ps):
    ref = np.arange(len(offsets_ps)) * T_REF
    return ref, ref + np.asarray(offsets_ps) * PS


def test_lock_check_locked():
    ref, fb = loop_edges([900, -400, 120] + [10] * 16)
    fb = np.append(fb, fb[-1] + T_REF)
    result = measure.lock_check(ref, fb, T_REF, 50 * PS, 16)
    assert result["locked"] is True
    assert result["fb_count"] == 16
    assert result["mean_err"] == pytest.approx(10 * PS)
    assert result["max_abs_err"] == pytest.approx(10 * PS)


@pytest.mark.parametrize("bad", [3, 18])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_check_one_bad_cycle(bad, sign):
    offsets = [900] * 3 + [10] * 16
    offsets[bad] = sign * 200
    ref, fb = loop_edges(offsets)
    result = measure.lock_check(ref, fb, T_REF, 50 * PS, 16)
    assert result["locked"] is False
    assert result["max_abs_err"] == pytest.approx(200 * PS)
    assert result["mean_err"] == pytest.approx((15 * 10 + sign * 200) / 16 * PS)
    assert result["fb_count"] == 16


def test_lock_check_extra_feedback_edge():
    ref, fb = loop_edges([10] * 20)
    fb = np.append(fb, ref[10] + 0.4 * T_REF)
    result = measure.lock_check(ref, fb, T_REF, 50 * PS, 16)
    assert result["locked"] is False
    assert result["fb_count"] == 17
    assert result["max_abs_err"] == pytest.approx(10 * PS)


def test_lock_check_missing_feedback_edge():
    ref, fb = loop_edges([10] * 20)
    result = measure.lock_check(ref, np.delete(fb, 10), T_REF, 50 * PS, 16)
    assert result["locked"] is False
    assert result["fb_count"] == 15
    assert result["max_abs_err"] == math.inf


def test_lock_check_too_few_reference_edges():
    ref, fb = loop_edges([10] * 15)
    with pytest.raises(MeasureError):
        measure.lock_check(ref, fb, T_REF, 50 * PS, 16)


def test_static_phase_error():
    ref, fb = loop_edges([700, -300] + [10, 20] * 8)
    assert measure.static_phase_error(ref, fb, T_REF, 16) == pytest.approx(15 * PS)
    assert measure.static_phase_error(fb, ref, T_REF, 16) == pytest.approx(-15 * PS)
    assert measure.static_phase_error(ref, fb, T_REF, 17) == pytest.approx((-300 + 15 * 16) / 17 * PS)


def test_static_phase_error_missing_edge():
    ref, fb = loop_edges([10] * 20)
    with pytest.raises(MeasureError):
        measure.static_phase_error(ref, np.delete(fb, 12), T_REF, 16)


# SETTLING

def test_settling_time():
    t_ref = 5e-9 + np.arange(8) * T_REF
    err = np.array([50, 30, -40, 8, -5, 3, 2, 1]) * PS
    assert measure.settling_time(t_ref, err, 10 * PS) == pytest.approx(3 * T_REF)
    assert measure.settling_time(t_ref, err[::-1] * 0.1, 10 * PS) == 0.0


def test_settling_time_late_excursion():
    t_ref = np.arange(8) * T_REF
    err = np.array([50, 5, 5, 5, -12, 5, 5, 5]) * PS
    assert measure.settling_time(t_ref, err, 10 * PS) == pytest.approx(5 * T_REF)


def test_settling_time_never_settled():
    t_ref = np.arange(8) * T_REF
    with pytest.raises(MeasureError):
        measure.settling_time(t_ref, np.array([50, 5, 5, 5, 5, 5, 5, -11]) * PS, 10 * PS)


# BAND OVERLAP

@pytest.mark.parametrize("spans, expected", [
    ([(1.0, 2.0), (1.8, 3.0), (2.9, 4.1)], [20.0, 100 * 0.1 / 1.2]),
    ([(1.0, 2.0), (1.95, 3.0), (2.5, 4.0)], [5.0, 100 * 0.5 / 1.05]),
    ([(1.0, 2.0), (2.2, 3.0)], [-20.0]),
])
def test_band_overlap_pct(spans, expected):
    for shuffled in itertools.permutations(spans):
        overlap = measure.band_overlap_pct(shuffled)
        assert overlap == pytest.approx(expected)
        assert min(overlap) == pytest.approx(min(expected))


@pytest.mark.parametrize("spans", [[(1.0, 2.0)], [(1.0, 2.0), (2.5, 2.5)], [(1.0, 2.0), (3.0, 2.5)]])
def test_band_overlap_pct_rejects(spans):
    with pytest.raises(MeasureError):
        measure.band_overlap_pct(spans)


# SLOPE AND POWER

def test_slope_at_unsorted():
    x = np.array([0.6, 0.1, 0.4, 0.0, 0.3, 0.5, 0.2])
    y = x**2 - 3 * x
    assert measure.slope_at(x, y, 0.5) == pytest.approx(-2.0)
    assert measure.slope_at(x, y, 0.37) == pytest.approx(2 * 0.37 - 3)
    assert measure.slope_at(x, y, 0.0) == pytest.approx(-3.0)


@pytest.mark.parametrize("x, at", [([0.0, 0.1, 0.2], 0.25), ([0.0, 0.1, 0.2], -0.01), ([0.0, 0.1], 0.05)])
def test_slope_at_rejects(x, at):
    with pytest.raises(MeasureError):
        measure.slope_at(x, np.square(x), at)


def test_mean_power():
    t = np.linspace(0, 10e-9, 11)
    i = -(1e-3 + 0.2e-3 * t / 1e-9)
    assert measure.mean_power(t, i, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(0.7 * 2e-3)
    assert measure.mean_power(t, -i, 0.7, 0, 10e-9) == pytest.approx(-0.7 * 2e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9)])
def test_mean_power_window_outside(start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.full(11, -1e-3), 0.7, start, stop)


def test_drift_corrected_change_removes_drift():
    t = np.linspace(0, 60e-9, 601)
    drift = 2e3 * t
    step = np.where(t > 20e-9, 1e-4 * (t - 20e-9) / 40e-9, 0.0)
    assert measure.drift_corrected_change(t, drift + step, 20e-9, 60e-9, 10e-9) == pytest.approx(1e-4, rel=1e-6)
    assert measure.drift_corrected_change(t, drift - step, 20e-9, 60e-9, 10e-9) == pytest.approx(-1e-4, rel=1e-6)


def test_drift_corrected_change_sees_a_factor_of_two():
    t = np.linspace(0, 60e-9, 601)
    v = np.where(t > 20e-9, 2e-4 * (t - 20e-9) / 40e-9, 0.0)
    assert measure.drift_corrected_change(t, v, 20e-9, 60e-9, 10e-9) == pytest.approx(2e-4, rel=1e-6)


@pytest.mark.parametrize("start, stop, before", [(5e-9, 60e-9, 10e-9), (20e-9, 70e-9, 10e-9), (20e-9, 10e-9, 5e-9), (20e-9, 60e-9, 0.0)])
def test_drift_corrected_change_rejects(start, stop, before):
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(measure.MeasureError):
        measure.drift_corrected_change(t, t, start, stop, before)


def _pulse_train(t, starts, widths):
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        v[(t >= start) & (t < start + width)] = 0.7
    return v


def test_pulses_widths():
    t = np.arange(0, 10e-9, 1e-12)
    v = _pulse_train(t, [1e-9, 5e-9], [90e-12, 40e-12])
    found = measure.pulses(t, v, 0.35)
    assert found[:, 0] == pytest.approx([1e-9, 5e-9], abs=1e-12)
    assert found[:, 1] == pytest.approx([90e-12, 40e-12], abs=2e-12)


def test_net_pulse_sign_follows_the_late_edge():
    t = np.arange(0, 10e-9, 1e-12)
    ref = [1e-9, 5e-9]
    up = measure.pulses(t, _pulse_train(t, [1e-9, 5e-9], [90e-12, 40e-12]), 0.35)
    down = measure.pulses(t, _pulse_train(t, [1.05e-9, 4.97e-9], [40e-12, 73e-12]), 0.35)
    net = measure.net_pulse(ref, up, down, 4e-9)
    assert net == pytest.approx([50e-12, -33e-12], abs=3e-12)
    assert measure.net_pulse(ref, down, up, 4e-9) == pytest.approx(-net)


def test_net_pulse_missing_pulse_fails():
    t = np.arange(0, 10e-9, 1e-12)
    up = measure.pulses(t, _pulse_train(t, [1e-9], [90e-12]), 0.35)
    down = measure.pulses(t, _pulse_train(t, [1.05e-9, 5e-9], [40e-12, 40e-12]), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.net_pulse([1e-9, 5e-9], up, down, 4e-9)


def test_charge_of_a_pulse_train():
    t = np.arange(0, 12e-9, 1e-12)
    i = np.where((t % 4e-9) < 50e-12, 35e-6, 0.0)
    assert measure.charge(t, i, 2e-9, 10e-9) == pytest.approx(2 * 35e-6 * 50e-12, rel=0.03)
    assert measure.charge(t, -i, 2e-9, 10e-9) == pytest.approx(-2 * 35e-6 * 50e-12, rel=0.03)


def test_balance_shift_known_parabola():
    # charge rises 100 aC/ps at the zero, which lies 1.5 ps before the middle shift
    shifts = np.array([-4e-12, 0.0, 4e-12]) + 1e-12
    charges = [100e-6 * (shift + 0.5e-12) + 2e6 * (shift + 0.5e-12) ** 2 for shift in shifts]
    assert measure.balance_shift(shifts, charges) == pytest.approx(-0.5e-12, abs=1e-16)
    assert measure.balance_shift(shifts[::-1], charges[::-1]) == pytest.approx(-0.5e-12, abs=1e-16)


def test_balance_shift_takes_the_rising_zero():
    # a parabola with two zeros: the one where charge rises with the shift is the balance
    shifts = [-6e-12, 0.0, 6e-12]
    charges = [-50e-6 * (shift - 2e-12) * (shift - 9e-12) for shift in shifts]
    assert measure.balance_shift(shifts, charges) == pytest.approx(2e-12, abs=1e-16)


def test_balance_shift_falling_charge_fails():
    with pytest.raises(measure.MeasureError):
        measure.balance_shift([-4e-12, 0.0, 4e-12], [300e-18, 0.0, -300e-18])


@pytest.mark.parametrize("shifts, charges", [
    ([-4e-12, 0.0], [1e-16, 2e-16]),
    ([-4e-12, 0.0, 0.0], [1e-16, 2e-16, 3e-16]),
    ([-4e-12, 0.0, 4e-12], [1e-16, float("nan"), 3e-16]),
    ([-4e-12, 0.0, 4e-12], [5e-16, 6e-16, 7e-16]),
])
def test_balance_shift_rejects(shifts, charges):
    with pytest.raises(measure.MeasureError):
        measure.balance_shift(shifts, charges)


# RING RUNS

def test_ring_run_length_grows_for_slow_rings():
    assert measure.ring_run_length(4e9, 4, 0.5e-9) == pytest.approx(1.5e-9)
    assert measure.ring_run_length(0.5e9, 4, 0.5e-9) == pytest.approx(8.5e-9)


@pytest.mark.parametrize("hertz, cycles, settle", [(0, 4, 1e-9), (-1e9, 4, 1e-9), (1e9, 0, 1e-9), (1e9, 2.5, 1e-9),
                                                   (1e9, 4, -1e-9), (math.nan, 4, 1e-9)])
def test_ring_run_length_rejects(hertz, cycles, settle):
    with pytest.raises(MeasureError):
        measure.ring_run_length(hertz, cycles, settle)


def test_ring_estimate_is_low_for_a_near_threshold_ring():
    def ring(volts):
        return 4e9 * ((volts - 0.17) / 0.25) ** 2.4

    levels = [0.52, 0.48, 0.44]
    for level in (0.40, 0.33, 0.29):
        guess = measure.ring_estimate(level, levels, [ring(v) for v in levels], 0.20, 3.0)
        assert 0.3 * ring(level) < guess < ring(level)
        levels.append(level)
    assert measure.ring_estimate(0.44, [0.44, 0.48], [ring(0.44), ring(0.48)], 0.2, 3.0) == pytest.approx(ring(0.44))


@pytest.mark.parametrize("level, levels, hertz", [(0.19, [0.3], [1e9]), (0.3, [], []), (0.3, [0.4, 0.5], [1e9]),
                                                  (0.3, [0.4], [-1e9])])
def test_ring_estimate_rejects(level, levels, hertz):
    with pytest.raises(MeasureError):
        measure.ring_estimate(level, levels, hertz, 0.2, 3.0)


# MOVING MEAN AND STEP RESPONSE

def test_moving_mean_removes_ripple_of_its_period():
    t = np.arange(0, 5e-9, 0.5 * PS)
    v = 0.4 + 0.002 * t / 1e-9 + 0.03 * np.sin(2 * np.pi * 4e9 * t)
    times = np.array([1e-9, 2.3e-9, 4e-9])
    expected = 0.4 + 0.002 * (times - 0.125e-9) / 1e-9
    assert measure.moving_mean(t, v, 0.25e-9, times) == pytest.approx(expected, abs=2e-7)


@pytest.mark.parametrize("times", [[0.1e-9], [6e-9], []])
def test_moving_mean_rejects_windows_outside(times):
    t = np.linspace(0, 5e-9, 101)
    with pytest.raises(MeasureError):
        measure.moving_mean(t, t, 0.25e-9, times)


def first_order(t, start, tau, initial, final):
    return np.where(t < start, initial, final + (initial - final) * np.exp(-np.clip(t - start, 0, None) / tau))


@pytest.mark.parametrize("tau", [0.2e-9, 0.4e-9])
@pytest.mark.parametrize("direction", [1, -1])
def test_step_bandwidth_of_a_first_order_step(tau, direction):
    t = np.arange(0, 6e-9, 2 * PS)
    v = first_order(t, 2e-9, tau, 0.40, 0.40 + direction * 0.005)
    assert measure.step_bandwidth(t, v, 2e-9) == pytest.approx(1 / (2 * np.pi * tau), rel=1e-3)


def test_step_bandwidth_through_a_moving_mean():
    t = np.arange(0, 6e-9, 1 * PS)
    tau, period = 0.22e-9, 0.25e-9
    v = first_order(t, 2e-9, tau, 0.40, 0.405) + 0.01 * np.sin(2 * np.pi * t / period * 8)
    times = np.arange(1e-9, 6e-9, period / 8)
    means = measure.moving_mean(t, v, period, times)
    bandwidth = measure.step_bandwidth(times, means, 2e-9, settled=2e-9 + period)
    assert bandwidth == pytest.approx(1 / (2 * np.pi * tau), rel=0.02)


def test_step_bandwidth_rejects():
    t = np.arange(0, 6e-9, 2 * PS)
    with pytest.raises(MeasureError):
        measure.step_bandwidth(t, np.full(t.size, 0.4), 2e-9)
    with pytest.raises(MeasureError):
        measure.step_bandwidth(t, first_order(t, 2e-9, 0.2e-9, 0.4, 0.405), 7e-9)
    with pytest.raises(MeasureError):
        measure.step_bandwidth(t, first_order(t, 2e-9, 50e-12, 0.4, 0.405)[::40], 2e-9)


def test_step_bandwidth_rejects_a_short_record():
    t = np.arange(0, 6e-9, 2 * PS)
    with pytest.raises(MeasureError):
        measure.step_bandwidth(t[::200], first_order(t, 2e-9, 0.2e-9, 0.4, 0.405)[::200], 2e-9)


# DETECTOR FIGURES

def test_overlap_of_pulses():
    assert measure.overlap((1.0, 3.0), (2.0, 5.0)) == pytest.approx(2.0)
    assert measure.overlap((2.0, 5.0), (1.0, 3.0)) == pytest.approx(2.0)
    assert measure.overlap((1.0, 0.5), (2.0, 1.0)) == 0.0
    assert measure.overlap((1.0, 4.0), (2.0, 1.0)) == pytest.approx(1.0)


def test_line_near_zero():
    x = np.array([-25, -5, 0, 12, 24, 80]) * PS
    y = 40 * PS + 0.1 * x
    y[-1] = 0
    assert measure.line_near_zero(x, y, 30 * PS) == pytest.approx((40 * PS, 0.1))
    assert measure.line_near_zero(x, -y, 30 * PS) == pytest.approx((-40 * PS, -0.1))


@pytest.mark.parametrize("x", [[5, 10, 20], [-5, -10, 20], [-5, 10]])
def test_line_near_zero_needs_points_on_both_sides(x):
    x = np.array(x) * PS
    with pytest.raises(MeasureError):
        measure.line_near_zero(x, x, 15 * PS)


def test_window_edges():
    skews = np.array([-6, -26, 14, 24, -46, 44, -56, 54, -66, 64, -76, 74]) * PS
    flags = np.abs(skews) < 60 * PS
    flags[skews == 54 * PS] = False
    early, late = measure.window_edges(skews, flags)
    assert early == pytest.approx(61 * PS)
    assert late == pytest.approx(49 * PS)
    assert measure.window_edges(-skews, flags) == pytest.approx((late, early))


@pytest.mark.parametrize("flags", [
    [True, True, True, True, True, True],
    [True, False, True, True, False, False],
    [True, True, False, False, True, False],
])
def test_window_edges_rejects(flags):
    skews = np.array([-10, -50, -90, 10, 50, 90]) * PS
    with pytest.raises(MeasureError):
        measure.window_edges(skews, np.array(flags))


def test_window_edges_needs_booleans():
    with pytest.raises(MeasureError):
        measure.window_edges([-1.0, 1.0], [1, 0])


# BAND SEARCH

BANDS_HZ = [2.0e9, 2.4e9, 2.9e9, 3.4e9, 3.9e9, 4.5e9, 5.1e9, 5.8e9]


@pytest.mark.parametrize("target, expected", [
    (2.0e9, [0]), (3.4e9, [3]), (4.0e9, [4]), (4.2e9, [4, 5]), (4.25e9, [4, 5]), (4.3e9, [4, 5]),
    (4.4e9, [5]), (6.5e9, [7]), (1.0e9, [0]),
])
def test_search_choices(target, expected):
    assert measure.search_choices(BANDS_HZ, target, 32) == expected


@pytest.mark.parametrize("hertz", [[2e9], [2e9, 1.9e9, 3e9], [0, 1e9]])
def test_search_choices_rejects(hertz):
    with pytest.raises(MeasureError):
        measure.search_choices(hertz, 2e9, 32)


def test_lock_span_ends():
    levels = np.linspace(0.28, 0.48, 21)
    hertz = 3.9e9 * ((levels - 0.17) / 0.23) ** 2.4
    low, high = measure.lock_span(4, BANDS_HZ, levels, hertz, (0.30, 0.45))
    assert np.interp(low, levels, hertz) == pytest.approx(3.65e9, rel=1e-3)
    assert np.interp(high, levels, hertz) == pytest.approx(4.2e9, rel=1e-3)
    assert 0.30 < low < 0.40 < high < 0.45


def test_lock_span_clipped_to_the_window():
    levels = np.linspace(0.28, 0.48, 21)
    hertz = 5.8e9 * ((levels - 0.17) / 0.23) ** 2.4
    assert measure.lock_span(7, BANDS_HZ, levels, hertz, (0.30, 0.45))[1] == 0.45
    hertz = 2.0e9 * ((levels - 0.17) / 0.23) ** 2.4
    assert measure.lock_span(0, BANDS_HZ, levels, hertz, (0.30, 0.45))[0] == 0.30
    assert measure.lock_span(0, BANDS_HZ, levels, hertz * 3, (0.30, 0.45))[0] == 0.30


def test_lock_span_rejects():
    levels = np.linspace(0.28, 0.48, 21)
    hertz = 3.9e9 * ((levels - 0.17) / 0.23) ** 2.4
    with pytest.raises(MeasureError):
        measure.lock_span(4, BANDS_HZ, levels, hertz[::-1], (0.30, 0.45))
    with pytest.raises(MeasureError):
        measure.lock_span(4, BANDS_HZ, levels, hertz, (0.25, 0.45))
    with pytest.raises(MeasureError):
        measure.lock_span(8, BANDS_HZ, levels, hertz, (0.30, 0.45))
    with pytest.raises(MeasureError):
        measure.lock_span(4, BANDS_HZ, levels, hertz * 6, (0.30, 0.45))


@pytest.mark.parametrize("values", [[5.0, 3.0, 9.0], [9.0, 3.0, 5.0], [3.0, 9.0, 5.0]])
def test_extreme_in_every_order(values):
    points = [{"name": f"p{value}", "value": value} for value in values]
    assert measure.extreme(points, lambda point: point["value"], "min")["name"] == "p3.0"
    assert measure.extreme(points, lambda point: point["value"], "max")["name"] == "p9.0"


def test_extreme_rejects():
    with pytest.raises(MeasureError):
        measure.extreme([], lambda point: point, "min")
    with pytest.raises(MeasureError):
        measure.extreme([1.0], lambda point: point, "worst")
    with pytest.raises(MeasureError):
        measure.extreme([1.0, math.nan], lambda point: point, "min")


# MODEL AGAINST TRANSISTORS

def step_response(count):
    ref = 10e-9 + np.arange(count) * T_REF
    return ref, -50 * PS * np.exp(-np.arange(count) / 8) * np.cos(np.arange(count) / 6)


def test_agreement_pct_known_scale():
    ref, error = step_response(60)
    assert measure.agreement_pct(ref, error, ref, 1.1 * error, T_REF) == pytest.approx(10.0)
    assert measure.agreement_pct(ref, 1.1 * error, ref, error, T_REF) == pytest.approx(100 * 0.1 / 1.1)
    assert measure.agreement_pct(ref, error, ref, -error, T_REF) == pytest.approx(200.0)


def test_agreement_pct_matches_cycles_by_edge():
    ref, error = step_response(60)
    model_ref = np.concatenate(([ref[0] - T_REF], ref + 3 * PS, [ref[-1] + T_REF]))
    model = np.concatenate(([1.0], error + 2 * PS, [1.0]))
    assert measure.agreement_pct(ref, error, model_ref, model, T_REF) == pytest.approx(100 * 2 / 50)


def test_agreement_pct_rejects():
    ref, error = step_response(60)
    with pytest.raises(MeasureError):
        measure.agreement_pct(ref, error, ref[:-5], error[:-5], T_REF)
    with pytest.raises(MeasureError):
        measure.agreement_pct(ref, np.zeros(60), ref, error, T_REF)
    with pytest.raises(MeasureError):
        measure.agreement_pct(ref, error, ref, np.where(np.arange(60) == 7, np.nan, error), T_REF)


@pytest.mark.parametrize("low, high, expected", [
    (0.29, 0.38, (0.29, "ground")), (0.35, 0.52, (0.7 - 0.52, "vdd")), (0.29, 0.42, (0.7 - 0.42, "vdd")),
])
def test_rail_margin(low, high, expected):
    margin, rail = measure.rail_margin(low, high, 0.7)
    assert margin == pytest.approx(expected[0])
    assert rail == expected[1]


def test_rail_margin_rejects():
    with pytest.raises(MeasureError):
        measure.rail_margin(0.5, 0.4, 0.7)


def test_zero_crossing():
    x = np.linspace(0.35, 0.45, 11)
    assert measure.zero_crossing(x, 1e-3 * (0.402 - x)) == pytest.approx(0.402)
    assert measure.zero_crossing(x, 1e-3 * (x - 0.402)) == pytest.approx(0.402)
    assert measure.zero_crossing(x, np.round(x - 0.40, 6)) == pytest.approx(0.40)


@pytest.mark.parametrize("y", [np.ones(11), np.cos(np.arange(11))])
def test_zero_crossing_rejects(y):
    with pytest.raises(MeasureError):
        measure.zero_crossing(np.arange(11.0), y)
