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
