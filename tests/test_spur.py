import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure
import spur
from measure import MeasureError

PERIOD = 4e-9
OMEGA = 2 * np.pi / PERIOD


def ripple(t, amplitude=2e-6, phase=0.7):
    """A lock level with a fundamental of known amplitude and phase, a larger third harmonic and a
    second harmonic."""
    return (0.38 + amplitude * np.cos(OMEGA * t + phase) + 5e-6 * np.cos(3 * OMEGA * t - 0.4)
            + 1e-6 * np.sin(2 * OMEGA * t))


def uneven_times(start, stop, seed=1):
    """Steps from 0.1 to 50 ps, as a run with breakpoints gives."""
    steps = np.random.default_rng(seed).uniform(0.1e-12, 50e-12, int(2 * (stop - start) / 25e-12))
    times = start + np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


# CYCLE_FOURIER

def test_cycle_fourier_known_amplitude_and_phase():
    t = uneven_times(0.0, 13e-9)
    found = measure.cycle_fourier(t, ripple(t), 1e-9, PERIOD, 2)
    assert abs(found) == pytest.approx(2e-6, rel=0.01)
    assert cmath.phase(found) == pytest.approx(0.7, abs=0.01)


def test_cycle_fourier_picks_the_harmonic_asked_for():
    t = uneven_times(0.0, 13e-9)
    assert abs(measure.cycle_fourier(t, ripple(t), 1e-9, PERIOD, 2, harmonic=3)) == pytest.approx(5e-6, rel=0.01)
    assert abs(measure.cycle_fourier(t, ripple(t), 1e-9, PERIOD, 2, harmonic=2)) == pytest.approx(1e-6, rel=0.01)


@pytest.mark.parametrize("start", [0.0, 0.37e-9, 2.5e-9, 4.9e-9])
def test_cycle_fourier_offset_window_keeps_amplitude_and_phase(start):
    t = uneven_times(0.0, 13e-9, seed=2)
    found = measure.cycle_fourier(t, ripple(t, phase=-2.0), start, PERIOD, 2)
    assert abs(found) == pytest.approx(2e-6, rel=0.01)
    assert cmath.phase(found) == pytest.approx(-2.0, abs=0.01)


def test_cycle_fourier_sign_of_the_phase():
    t = np.linspace(0.0, 9e-9, 9001)
    late = measure.cycle_fourier(t, np.cos(OMEGA * (t - PERIOD / 4)), 0.0, PERIOD, 2)
    assert late == pytest.approx(-1j, abs=1e-3)


def test_cycle_fourier_takes_off_a_ramp():
    t = uneven_times(0.0, 13e-9, seed=3)
    ramped = ripple(t) + 30e-6 / PERIOD * t
    assert abs(measure.cycle_fourier(t, ramped, 1e-9, PERIOD, 2)) == pytest.approx(2e-6, rel=0.01)
    # the ramp left in is many times the ripple
    assert abs(measure.cycle_fourier(t, ramped, 1e-9, PERIOD, 2, detrend=False)) > 3e-6


def test_cycle_fourier_one_cycle_without_detrend():
    t = uneven_times(0.0, 6e-9, seed=4)
    assert abs(measure.cycle_fourier(t, ripple(t), 1e-9, PERIOD, 1, detrend=False)) == pytest.approx(2e-6, rel=0.01)


@pytest.mark.parametrize("arguments", [
    {"cycles": 1.5}, {"cycles": 0}, {"cycles": True}, {"cycles": 1}, {"harmonic": 0}, {"harmonic": 1.5},
    {"period": 0.0}, {"period": -PERIOD}, {"start": 6e-9}, {"start": -1e-9}, {"start": "early"},
])
def test_cycle_fourier_rejects(arguments):
    t = np.linspace(0.0, 13e-9, 1301)
    values = dict({"start": 1e-9, "period": PERIOD, "cycles": 2, "harmonic": 1}, **arguments)
    with pytest.raises(MeasureError):
        measure.cycle_fourier(t, ripple(t), **values)


def test_cycle_fourier_rejects_garbled_samples():
    t = np.linspace(0.0, 13e-9, 1301)
    v = ripple(t)
    with pytest.raises(MeasureError):
        measure.cycle_fourier(t, np.where(t > 5e-9, np.nan, v), 1e-9, PERIOD, 2)
    with pytest.raises(MeasureError):
        measure.cycle_fourier(t, v[:-1], 1e-9, PERIOD, 2)
    with pytest.raises(MeasureError):
        measure.cycle_fourier(t[::-1], v, 1e-9, PERIOD, 2)
    with pytest.raises(MeasureError):
        measure.cycle_fourier([], [], 1e-9, PERIOD, 2)
    with pytest.raises(MeasureError):
        measure.cycle_fourier(t, ["x"] * t.size, 1e-9, PERIOD, 2)


# FM_SPUR_DBC

def test_fm_spur_known_answer():
    # 20 GHz/V and 1 uV give 20 kHz of deviation, an index of 8e-5 at 250 MHz
    assert measure.fm_spur_dbc(20e9, 1e-6, 250e6) == pytest.approx(20 * math.log10(4e-5), abs=1e-9)


def test_fm_spur_rises_6_db_for_twice_the_ripple():
    assert measure.fm_spur_dbc(20e9, 2e-6, 250e6) - measure.fm_spur_dbc(20e9, 1e-6, 250e6) == pytest.approx(
        20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (0.0, 1e-6, 250e6), (-20e9, 1e-6, 250e6), (20e9, 0.0, 250e6), (20e9, -1e-6, 250e6), (20e9, 1e-6, 0.0),
    (20e9, math.nan, 250e6), (None, 1e-6, 250e6), (20e9, 0.01, 250e6),
])
def test_fm_spur_rejects(arguments):
    with pytest.raises(MeasureError):
        measure.fm_spur_dbc(*arguments)


# AT_ZERO_CHARGE

def test_at_zero_charge_between_runs():
    assert measure.at_zero_charge([10.0, -30.0], [1 + 1j, 5 - 3j]) == pytest.approx(2 + 0j)


def test_at_zero_charge_uses_the_two_nearest_zero():
    assert measure.at_zero_charge([200.0, -30.0, 10.0], [99.0, 5 - 3j, 1 + 1j]) == pytest.approx(2 + 0j)


def test_at_zero_charge_short_extrapolation():
    assert measure.at_zero_charge([10.0, 30.0], [1.0, 3.0]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("charges, values", [
    ([10.0], [1.0]), ([10.0, 10.0], [1.0, 2.0]), ([10.0, 12.0], [1.0, 2.0]), ([10.0, math.nan], [1.0, 2.0]),
    ([10.0, -10.0], [1.0, math.nan]), ([10.0, -10.0, 3.0], [1.0, 2.0]), (["a", -10.0], [1.0, 2.0]),
])
def test_at_zero_charge_rejects(charges, values):
    with pytest.raises(MeasureError):
        measure.at_zero_charge(charges, values)


# LARGEST_STEP

def test_largest_step_inside_windows_only():
    t = np.array([0.0, 5.0, 5.5, 6.0, 6.8, 20.0, 21.0, 21.3, 40.0])
    assert measure.largest_step(t, [5.0, 20.5], [6.5, 21.2]) == pytest.approx(1.0)
    assert measure.largest_step(t, [5.2], [5.9]) == pytest.approx(0.5)


@pytest.mark.parametrize("starts, stops", [([], []), ([5.0], [4.0]), ([5.0], [50.0]), ([5.0, 6.0], [6.5])])
def test_largest_step_rejects(starts, stops):
    with pytest.raises(MeasureError):
        measure.largest_step(np.arange(41.0), starts, stops)


# WORST CASE

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_worst_takes_the_highest_spur(order):
    results = [{"seed": 0, "spur_dbc": -98.0}, {"seed": 7, "spur_dbc": -91.5}, {"seed": 12, "spur_dbc": -104.0}]
    assert spur.worst([results[index] for index in order])["seed"] == 7


def test_worst_rejects_a_missing_figure():
    with pytest.raises(MeasureError):
        spur.worst([{"seed": 0, "spur_dbc": -98.0}, {"seed": 3, "spur_dbc": math.nan}])
    with pytest.raises(MeasureError):
        spur.worst([])
