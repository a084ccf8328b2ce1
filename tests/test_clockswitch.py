import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clockswitch
import measure
from measure import MeasureError
from tetvane import BenchError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 0.7


def clock(high, low, cycles, edge=10 * PS, step=1 * PS, lead=200 * PS):
    """A clock low for lead, then cycles of high and low phases (mid-swing widths), then low."""
    times, levels, now = [0.0], [0.0], lead
    for _ in range(cycles):
        times += [now - edge / 2, now + edge / 2, now + high - edge / 2, now + high + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
        now += high + low
    times.append(now + lead)
    levels.append(0.0)
    t = np.arange(0, times[-1], step)
    return t, np.interp(t, times, levels)


# CLOCK PHASES

def test_phases_of_unequal_high_and_low():
    t, v = clock(100 * PS, 150 * PS, 4)
    starts, widths = measure.clock_phases(t, v, VDD)
    assert widths.size == 7
    assert np.allclose(widths[0::2], 100 * PS, atol=0.1 * PS)
    assert np.allclose(widths[1::2], 150 * PS, atol=0.1 * PS)
    assert starts[0] == pytest.approx(200 * PS, abs=0.1 * PS)


def test_phases_leave_out_the_partial_phases_at_each_end():
    t, v = clock(100 * PS, 150 * PS, 1)
    starts, widths = measure.clock_phases(t, v, VDD)
    assert widths.tolist() == pytest.approx([100 * PS], abs=0.1 * PS)

    rising = np.interp(t := np.arange(0, 1e-9, PS), [0, 500 * PS, 510 * PS, 1e-9], [0, 0, VDD, VDD])
    assert measure.clock_phases(t, rising, VDD)[1].size == 0


def test_phases_after_start():
    t, v = clock(100 * PS, 150 * PS, 4)
    starts, widths = measure.clock_phases(t, v, VDD, start=700 * PS)
    assert starts[0] > 700 * PS
    assert widths.size == 3


@pytest.mark.parametrize("peak, runts", [(0.30, 1), (0.06, 0), (0.40, 0)])
def test_a_runt_from_low_is_a_phase_of_zero(peak, runts):
    t = np.arange(0, 1e-9, PS)
    v = np.interp(t, [0, 400 * PS, 420 * PS, 440 * PS, 1e-9], [0, 0, peak, 0, 0])
    starts, widths = measure.clock_phases(t, v, VDD)
    assert np.count_nonzero(widths == 0) == runts
    if peak >= VDD / 2:
        assert widths.size == 1 and widths[0] > 0
    if runts:
        assert starts[0] == pytest.approx(404.7 * PS, abs=1 * PS)


@pytest.mark.parametrize("dip, runts", [(0.45, 1), (0.65, 0)])
def test_a_runt_from_high_is_a_phase_of_zero(dip, runts):
    t = np.arange(0, 1e-9, PS)
    v = np.interp(t, [0, 400 * PS, 420 * PS, 440 * PS, 1e-9], [VDD, VDD, dip, VDD, VDD])
    assert np.count_nonzero(measure.clock_phases(t, v, VDD)[1] == 0) == runts


def test_a_short_phase_between_full_phases():
    t, v = clock(100 * PS, 150 * PS, 3)
    v = np.where((t > 230 * PS) & (t < 250 * PS), 0.0, v)
    widths = measure.clock_phases(t, v, VDD)[1]
    assert widths.min() == pytest.approx(20 * PS, abs=2 * PS)
    assert np.count_nonzero(widths < 90 * PS) == 3


@pytest.mark.parametrize("t, v, vdd", [
    ([0, 1, 2], [0, 1], VDD),
    ([0, 1, 2], [0, np.nan, 0], VDD),
    ([0, 2, 1], [0, 1, 0], VDD),
    ([0, 1, 2], [0, 1, 0], -VDD),
    ([], [], VDD),
])
def test_phases_reject(t, v, vdd):
    with pytest.raises(MeasureError):
        measure.clock_phases(t, v, vdd)


def test_phases_reject_a_start_after_the_record():
    t, v = clock(100 * PS, 150 * PS, 1)
    with pytest.raises(MeasureError):
        measure.clock_phases(t, v, VDD, start=1e-6)


# LEVELS OFF THE RAILS

def test_off_rail_time_of_a_level_at_mid_swing():
    t = np.arange(0, 4e-9, PS)
    v = np.interp(t, [0, 1e-9, 1.01e-9, 2e-9, 2.01e-9], [0, 0, VDD / 2, VDD / 2, 0])
    # from 10% on the way up (1.002 ns) to 10% on the way down (2.008 ns)
    assert measure.off_rail_time(t, v, VDD, 0.5e-9, 3.5e-9) == pytest.approx(1.006e-9, abs=2 * PS)


@pytest.mark.parametrize("first, second", [(200 * PS, 600 * PS), (600 * PS, 200 * PS)])
def test_off_rail_time_takes_the_longest_stretch(first, second):
    t = np.arange(0, 4e-9, PS)
    v = np.where((t > 0.5e-9) & (t < 0.5e-9 + first), VDD / 2, 0.0)
    v = np.where((t > 2e-9) & (t < 2e-9 + second), 0.3, v)
    assert measure.off_rail_time(t, v, VDD, 0, 3.9e-9) == pytest.approx(max(first, second), abs=2 * PS)


def test_off_rail_time_of_a_clean_clock_is_its_edges():
    t, v = clock(100 * PS, 150 * PS, 8)
    assert measure.off_rail_time(t, v, VDD, 0, t[-1]) < 10 * PS


def test_off_rail_time_is_cut_at_the_window():
    t = np.arange(0, 4e-9, PS)
    v = np.full(t.size, VDD / 2)
    assert measure.off_rail_time(t, v, VDD, 1e-9, 1.5e-9) == pytest.approx(0.5e-9, abs=PS)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (1e-9, 5e-9), (2e-9, 1e-9)])
def test_off_rail_time_rejects_a_window_outside_the_record(start, stop):
    t = np.arange(0, 4e-9, PS)
    with pytest.raises(MeasureError):
        measure.off_rail_time(t, np.zeros(t.size), VDD, start, stop)


# WAVEFORMS WITH EVENT ROWS

def test_read_wave_merged_keeps_the_last_row_at_one_time(tmp_path):
    shutil.copy(CASES / "event_rows.txt", tmp_path)
    wave = measure.read_wave_merged(tmp_path / "event_rows.txt", ["time", "v(clk0)"])
    assert wave["time"].tolist() == [0.0, 4.6061e-08, 4.606600000001e-08, 4.6071e-08]
    assert wave["v(ph0)"][2] == 1.406177025279e-05


@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "abc.txt", "short_row.txt", "nan.txt"])
def test_read_wave_merged_rejects(tmp_path, case):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path)
    with pytest.raises(MeasureError):
        measure.read_wave_merged(tmp_path / case)


def test_read_wave_merged_rejects_time_going_back(tmp_path):
    shutil.copy(CASES / "backwards.txt", tmp_path)
    with pytest.raises(MeasureError):
        measure.read_wave_merged(tmp_path / "backwards.txt", resolution=1e-18)


# TAP PERIOD

def test_settled_period_of_a_known_clock():
    t, v = clock(130 * PS, 130 * PS, 20)
    assert measure.settled_period(t, v, VDD / 2, [(300 * PS, 3000 * PS)], 8, 0.5 * PS) == pytest.approx(260 * PS, abs=0.1 * PS)


def test_settled_period_over_two_windows():
    t, v = clock(100 * PS, 150 * PS, 40)
    windows = [(300 * PS, 2800 * PS), (5000 * PS, 7500 * PS)]
    assert measure.settled_period(t, v, VDD / 2, windows, 8, 0.5 * PS) == pytest.approx(250 * PS, abs=0.1 * PS)


def test_settled_period_fails_while_the_clock_slows():
    first, v_first = clock(125 * PS, 125 * PS, 8, lead=200 * PS)
    second, v_second = clock(130 * PS, 130 * PS, 8, lead=0)
    t = np.concatenate([first, first[-1] + PS + second])
    v = np.concatenate([v_first, v_second])
    with pytest.raises(MeasureError):
        measure.settled_period(t, v, VDD / 2, [(0, t[-1])], 8, 1 * PS)


@pytest.mark.parametrize("windows, cycles", [([], 8), ([(300 * PS, 1500 * PS)], 8), ([(300 * PS, 9e-9)], 8),
                                             ([(300 * PS, 3000 * PS)], 0)])
def test_settled_period_rejects(windows, cycles):
    t, v = clock(130 * PS, 130 * PS, 20)
    with pytest.raises(MeasureError):
        measure.settled_period(t, v, VDD / 2, windows, cycles, 0.5 * PS)


def test_settled_period_rejects_garbled_samples():
    t, v = clock(130 * PS, 130 * PS, 20)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        measure.settled_period(t, v, VDD / 2, [(300 * PS, 3000 * PS)], 8, 0.5 * PS)


@pytest.mark.parametrize("periods", [{"taps": 249 * PS, "reference": 251 * PS}, {"reference": 251 * PS, "taps": 249 * PS}])
def test_shortest_period_in_both_orders(periods):
    assert clockswitch.shortest_period(periods) == ("taps", 249 * PS)


def test_shortest_period_needs_a_run():
    with pytest.raises(BenchError):
        clockswitch.shortest_period({})
