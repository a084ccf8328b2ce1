import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, linalg, optimize

import model
from model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXAMPLE = CASES / "model_params.json"
PERIOD = 4e-9
PS = 1e-12


@pytest.fixture(scope="module")
def parameters():
    return model.load_parameters(EXAMPLE)


@pytest.fixture(scope="module")
def quiet(parameters):
    """The example with no hold leakage, so VC stands still in hold."""
    return parameters.with_hold_leakage(0.0)


def drain(loop, horizon):
    events = []
    while (event := loop.next_event(horizon)) is not None:
        events.append(event)
    return events


def times(events, kind):
    return np.array([time for time, name in events if name == kind])


# FREE RUN AND EDGE STEPS
def test_locked_loop_holds_lock(parameters):
    state = model.lock_state(parameters, 16, 7)
    rises, falls = model.reference_edges(parameters.divider_delay, 200, PERIOD)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + 1e-9, **state)
    assert len(run.fb_rises) == len(rises)
    assert np.all(np.abs(run.phase_error) < 0.1 * PS)


def test_next_event_matches_free_run(parameters):
    state = model.lock_state(parameters, 16, 7)
    rises, falls = model.reference_edges(parameters.divider_delay + 30 * PS, 100, PERIOD)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + 1e-9, **state)
    loop = model.Loop(parameters, **state)
    loop.set_reference(rises, falls)
    events = drain(loop, rises[-1] + 1e-9)
    assert np.array_equal(times(events, "fb_rise"), run.fb_rises)
    assert np.array_equal(times(events, "fb_fall"), run.fb_falls)
    assert np.array_equal(times(events, "ref_rise"), rises)
    assert loop.vc == run.vc[-1] if run.vc.size else True


def test_samples(parameters):
    state = model.lock_state(parameters, 16, 7)
    rises, falls = model.reference_edges(parameters.divider_delay, 20, PERIOD)
    run = model.simulate(parameters, rises, falls, stop=40e-9, sample_period=1e-9, **state)
    assert np.allclose(run.sample_time, np.arange(41) * 1e-9, rtol=0, atol=1e-21)
    assert np.all(np.abs(run.vc - state["vc"]) < 1e-4)


# DETECTOR
def one_pair(parameters, lag):
    """Loop in lock with one reference edge; fb is late by lag."""
    start = 0.2e-9
    loop = model.Loop(parameters, **model.lock_state(parameters, 16, 7), counter_start=start)
    edge = start + parameters.divider_delay - lag
    loop.set_reference([edge], [edge + PERIOD / 2])
    events = drain(loop, 1.5e-9)
    return loop, events


@pytest.mark.parametrize("lag", [20 * PS, -20 * PS, 0.0])
def test_detector_charge(parameters, lag):
    start = model.lock_state(parameters, 16, 7)["vc"]
    loop, events = one_pair(parameters, lag)
    assert loop.up_time == pytest.approx(parameters.reset + max(lag, 0.0), abs=1e-20)
    assert loop.dn_time == pytest.approx(parameters.reset + max(-lag, 0.0), abs=1e-20)
    assert loop.phase_error == pytest.approx(lag, abs=1e-20)
    assert not loop.up and not loop.dn
    if lag > 0:
        assert loop.vc > start + 50e-6       # late feedback: more UP charge, VC rises
    elif lag < 0:
        assert loop.vc < start - 50e-6


def test_detector_reset_in_lock(parameters):
    loop = model.Loop(parameters, **model.lock_state(parameters, 16, 7))
    edge = parameters.divider_delay
    loop.set_reference([edge], [edge + 2e-9])
    assert loop.next_event(1e-9) == (edge, "ref_rise")
    assert loop.next_event(1e-9) == (edge, "fb_rise")
    assert loop.up and loop.dn
    assert loop.next_event(edge + parameters.reset * 0.999) is None
    assert loop.up and loop.dn
    assert loop.next_event(edge + parameters.reset * 1.001) is None
    assert not loop.up and not loop.dn


@pytest.mark.parametrize("sign", [1, -1])
def test_near_window(parameters, sign):
    inside, _ = one_pair(parameters, sign * (parameters.near_window - 1 * PS))
    outside, _ = one_pair(parameters, sign * (parameters.near_window + 1 * PS))
    assert inside.near
    assert not outside.near


@pytest.mark.parametrize("sign", [1, -1])
def test_near_clears_without_a_partner(parameters, sign):
    # first pair aligned (NEAR high), second with the edges 100 ps apart
    loop = model.Loop(parameters, **model.lock_state(parameters, 16, 7))
    delay = parameters.divider_delay
    rises = np.array([delay, delay + PERIOD - sign * 100 * PS])
    loop.set_reference(rises, rises + 2e-9)
    drain(loop, PERIOD - 200 * PS)
    assert loop.near
    first = delay + PERIOD - (100 * PS if sign > 0 else 0.0)
    drain(loop, first + parameters.near_window - 1 * PS)
    assert loop.near
    drain(loop, first + parameters.near_window + 1 * PS)
    assert not loop.near
    drain(loop, 2 * PERIOD)
    assert not loop.near


# DIVIDER AND RING
def free_ring(quiet, n=16, band=4, vc=0.40):
    """Ring at a fixed VC (hold, no leakage), counter held, reference absent."""
    return model.Loop(quiet, n=n, band=band, vc=vc, vc1=vc, enable=True, hold=True, restart=True)


@pytest.mark.parametrize("n", [10, 12, 14, 16])
def test_counter_period_and_high_time(quiet, n):
    loop = free_ring(quiet, n)
    f = quiet.ring_hz(4, 0.40)
    release = 1.234e-9
    assert loop.next_event(release) is None
    loop.set_controls(release, restart=False)
    events = drain(loop, release + 4 * n / f)
    first = 2 * (math.floor(release * f / 2) + 1) / f + quiet.divider_delay
    rises = times(events, "fb_rise")
    falls = times(events, "fb_fall")
    assert rises[0] == pytest.approx(first, abs=1e-18)
    assert np.allclose(np.diff(rises), n / f, rtol=0, atol=1e-18)
    assert np.allclose(falls - rises[:falls.size], 2 * (n // 2 // 2) / f, rtol=0, atol=1e-18)


def test_restart_holds_fb_low(quiet):
    loop = free_ring(quiet)
    loop.set_controls(0.0, restart=False)
    events = drain(loop, 0.6e-9)
    assert times(events, "fb_rise").size == 1 and loop.fb
    loop.set_controls(loop.time, restart=True)
    events = drain(loop, 20e-9)
    assert [name for _, name in events] == ["fb_fall"]
    assert events[0][0] == pytest.approx(0.6e-9 + quiet.divider_delay, abs=1e-20)


def test_ratio_change_at_the_next_counter_cycle(quiet):
    loop = free_ring(quiet, 16)
    f = quiet.ring_hz(4, 0.40)
    loop.set_controls(0.0, restart=False)
    events = drain(loop, 1e-9)
    loop.set_controls(loop.time, n=12)
    events += drain(loop, 60 / f)
    rises = times(events, "fb_rise")
    assert np.allclose(np.diff(rises)[:3], np.array([16, 12, 12]) / f, rtol=0, atol=1e-18)


def test_band_change_at_once(quiet):
    loop = free_ring(quiet, 16, band=4)
    fa = quiet.ring_hz(4, 0.40)
    fb = quiet.ring_hz(6, 0.40)
    loop.set_controls(0.0, restart=False)
    first = times(drain(loop, 1e-9), "fb_rise")[0]
    change = 3e-9
    drain(loop, change)
    loop.set_controls(change, band=6)
    rise = times(drain(loop, 8e-9), "fb_rise")[0]
    start = first - quiet.divider_delay
    expected = change + (16 - fa * (change - start)) / fb + quiet.divider_delay
    assert rise == pytest.approx(expected, abs=1e-18)


def test_enable_low_stops_the_ring(quiet):
    loop = free_ring(quiet)
    loop.set_controls(0.0, restart=False)
    drain(loop, 5e-9)
    loop.set_controls(5e-9, enable=False)
    events = drain(loop, 100e-9)
    assert all(name == "fb_fall" for _, name in events)
    w = 2 * math.pi * quiet.regulator_hz
    assert loop.vreg == pytest.approx(0.40 * math.exp(-w * 95e-9), rel=1e-9, abs=1e-30)
    assert loop.ring_hz == 0.0


# EXACT INTEGRATION
def vc_equations(parameters, enable, preset, hold_leak=True):
    """Right-hand side of VC, VC1, VREG and the ring phase with the pump idle, for solve_ivp."""
    w = 2 * math.pi * parameters.regulator_hz
    driven = enable and preset

    def rhs(t, y, band):
        vc, vc1, v, theta = y
        current = float(parameters.hold_leak(vc)) if hold_leak else 0.0
        if not driven:
            current += float(parameters.preset_leak(vc))
        else:
            current += (parameters.preset_level - vc) / parameters.preset_r
        through = (vc - vc1) / parameters.r
        into_c1 = through + ((parameters.preset_level - vc1) / parameters.preset_r if driven else 0.0)
        return [(current - through) / parameters.c2, into_c1 / parameters.c1,
                w * (vc - v) if enable else -w * v,
                parameters.ring_hz(band, v) if enable else 0.0]
    return rhs


def test_clamp_crossing_matches_ode(parameters):
    # preset block alone: -2.5 uA above 0.48 V, a ramp to 0 at 0.47 V
    loop = model.Loop(parameters, vc=0.50, vc1=0.49, enable=False, hold=True)
    rhs = vc_equations(parameters, enable=False, preset=False)
    horizons = [5e-9, 20e-9, 60e-9, 400e-9, 3e-6]
    solution = integrate.solve_ivp(rhs, (0, horizons[-1]), [0.50, 0.49, 0.0, 0.0], args=(4,),
                                   method="LSODA", rtol=1e-12, atol=1e-15, dense_output=True,
                                   max_step=2e-9)
    for horizon in horizons:
        assert loop.next_event(horizon) is None
        expected = solution.sol(horizon)
        assert loop.vc == pytest.approx(expected[0], abs=2e-10)
        assert loop.vc1 == pytest.approx(expected[1], abs=2e-10)
    assert 0.47 < loop.vc < 0.48


def test_preset_follower(parameters):
    # the follower alone drives both nodes to its level; VC and VC1 start apart
    loop = model.Loop(parameters, vc=0.30, vc1=0.32, enable=True, preset=True, hold=True)
    rhs = vc_equations(parameters, enable=True, preset=True)
    solution = integrate.solve_ivp(rhs, (0, 100e-9), [0.30, 0.32, 0.30, 0.0], args=(4,),
                                   method="LSODA", rtol=1e-12, atol=1e-15, dense_output=True,
                                   max_step=1e-9)
    for horizon in (1e-9, 10e-9, 50e-9, 100e-9):
        loop.next_event(horizon)
        expected = solution.sol(horizon)
        assert loop.vc == pytest.approx(expected[0], abs=1e-10)
        assert loop.vc1 == pytest.approx(expected[1], abs=1e-10)
        assert loop.vreg == pytest.approx(expected[2], abs=1e-10)


def test_ring_phase_matches_ode(parameters):
    # VC driven from 0.30 V toward the preset level, VREG crossing the band's breakpoints
    band = 7
    loop = model.Loop(parameters, band=band, vc=0.30, vc1=0.30, enable=True, preset=True,
                      hold=True, restart=True)
    loop.set_controls(0.0, restart=False)
    events = drain(loop, 40e-9)
    rhs = vc_equations(parameters, enable=True, preset=True)
    targets = []
    for k in range(12):
        targets += [2 + 16 * k, 2 + 16 * k + 8]

    def crossing(target):
        def event(t, y, band):
            return y[3] - target
        event.terminal = False
        return event
    solution = integrate.solve_ivp(rhs, (0, 40e-9), [0.30, 0.30, 0.30, 0.0], args=(band,),
                                   method="LSODA", rtol=1e-12, atol=1e-14, max_step=0.2e-9,
                                   events=[crossing(target) for target in targets])
    expected = np.array([hit[0] for hit in solution.t_events if hit.size]) + parameters.divider_delay
    expected = expected[expected <= 40e-9]
    got = np.array([time for time, name in events if name in ("fb_rise", "fb_fall")])
    assert got.size == expected.size > 10
    assert np.allclose(got, expected, rtol=0, atol=2e-15)


BREAKPOINT_RUN = """
import json, sys
import model
parameters = model.load_parameters(sys.argv[1])
loop = model.Loop(parameters, band=7, vc=0.3720, vc1=0.3680, vreg=0.3695, enable=True, hold=True, restart=True)
assert loop.next_event(12e-9) is None
print(json.dumps({"vc": loop.vc, "vc1": loop.vc1, "vreg": loop.vreg}))
"""


def test_vreg_crossing_a_breakpoint_and_coming_back(parameters):
    # VREG starts under band 7's breakpoint at 0.37 V with VC above it, crosses into the upper
    # segment, and comes back under the breakpoint as VC falls toward VC1, all within one span
    # (the counter is held). A crossing root taken from the breakpoint itself swapped the two
    # segments for ever, so the run is a separate process with a time limit.
    assert 0.37 in json.loads(EXAMPLE.read_text())["ring"]["bands"][7]["vc_v"]
    done = subprocess.run([sys.executable, "-c", BREAKPOINT_RUN, str(EXAMPLE)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    got = json.loads(done.stdout)
    rhs = vc_equations(parameters, enable=True, preset=False)
    solution = integrate.solve_ivp(rhs, (0, 12e-9), [0.3720, 0.3680, 0.3695, 0.0], args=(7,), method="LSODA",
                                   rtol=1e-12, atol=1e-15, max_step=0.05e-9, dense_output=True)
    vreg = solution.sol(np.linspace(0, 12e-9, 2401))[2]
    assert vreg.max() > 0.37 + 1e-4 and 0.36 < vreg[-1] < 0.37 - 1e-3
    for index, name in enumerate(("vc", "vc1", "vreg")):
        assert got[name] == pytest.approx(solution.sol(12e-9)[index], abs=1e-10)


def test_extremum_inside_an_interval(quiet):
    # VC1 above VC: VC first rises by charge sharing, then falls under -1 nA of leakage
    parameters = quiet.with_hold_leakage(-1e-9)
    loop = model.Loop(parameters, vc=0.40, vc1=0.41, enable=True, hold=True)
    assert loop.next_event(200e-9) is None
    c2 = parameters.c2
    matrix = np.array([[-1 / (parameters.r * c2), 1 / (parameters.r * c2), -1e-9 / c2],
                       [1 / (parameters.r * parameters.c1), -1 / (parameters.r * parameters.c1), 0.0],
                       [0.0, 0.0, 0.0]])

    def vc(t):
        return (linalg.expm(matrix * t) @ np.array([0.40, 0.41, 1.0]))[0]
    best = optimize.minimize_scalar(lambda t: -vc(t), bounds=(1e-9, 150e-9), method="bounded",
                                    options={"xatol": 1e-15})
    assert best.x < 150e-9 and vc(best.x) > max(vc(0.0), vc(200e-9))
    assert loop.vc_max == pytest.approx(vc(best.x), abs=1e-13)
    assert loop.vc == pytest.approx(vc(200e-9), abs=1e-13)


# HOLD
@pytest.mark.parametrize("leak", [10e-9, -10e-9])
def test_hold_margin(parameters, leak):
    run = model.hold_run(parameters, 0.375, 20e-3, leak_a=leak)
    # the clamp ramps 2.5 uA over 10 mV, so VC settles where it cancels the leakage
    if leak > 0:
        settled = 0.47 + leak / 2.5e-6 * 0.01
        assert run.vc_max == pytest.approx(settled, abs=1e-9)
        assert run.hold_margin(parameters.vdd) == pytest.approx(parameters.vdd - settled, abs=1e-9)
        assert run.vc_min == pytest.approx(0.375, abs=1e-12)
    else:
        settled = 0.28 + leak / 2.5e-6 * 0.01
        assert run.vc_min == pytest.approx(settled, abs=1e-9)
        assert run.hold_margin(parameters.vdd) == pytest.approx(settled, abs=1e-9)
        assert run.vc_max == pytest.approx(0.375, abs=1e-12)
    # and the same from an ODE solver
    held = parameters.with_hold_leakage(leak)
    rhs = vc_equations(held, enable=True, preset=False)
    solution = integrate.solve_ivp(lambda t, y: rhs(t, y, 4)[:2] + [0, 0], (0, 20e-3),
                                   [0.375, 0.375, 0.375, 0.0], method="LSODA", rtol=1e-10, atol=1e-14)
    extreme = np.max(solution.y[0]) if leak > 0 else np.min(solution.y[0])
    assert (run.vc_max if leak > 0 else run.vc_min) == pytest.approx(extreme, abs=1e-8)


def test_hold_margin_of_the_example(parameters):
    run = model.hold_run(parameters, 0.375, 5e-3)
    # -0.05 nA on 396 pF for 5 ms: about 0.63 mV down
    assert run.vc_min == pytest.approx(0.375 - 0.05e-9 * 5e-3 / 396e-12, rel=0.05, abs=0)
    assert run.vc_max == 0.375
    assert run.hold_margin(parameters.vdd) == parameters.vdd - 0.375


# LOOP RESPONSES
def test_frequency_step(parameters):
    n, band = 16, 7
    state = model.lock_state(parameters, n, band)
    ratio = 0.002
    settle, cycles = 300, 1500
    rises, falls = model.reference_edges(parameters.divider_delay, settle + cycles, PERIOD,
                                         step_index=settle, frequency_step=ratio)
    loop = model.Loop(parameters, **state)
    loop.set_reference(rises, falls)
    vc = []
    for time, kind in drain_iter(loop, rises[-1] + 1e-9):
        if kind == "ref_rise":
            vc.append(loop.vc)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + 1e-9, **state)
    error = run.phase_error
    before = np.mean(error[settle - 20:settle])
    after = np.mean(error[-20:])
    assert np.max(np.abs(error[settle:])) > 10 * PS      # the step shows
    assert after == pytest.approx(before, abs=0.01 * PS)   # and leaves no static error
    assert np.all(np.abs(error[-50:] - after) < 0.01 * PS)
    # the lock voltage moves by the step over the table's slope (both in one segment)
    kvco = parameters.kvco(band, state["vc"])
    moved = np.mean(vc[-20:]) - np.mean(vc[settle - 20:settle])
    assert moved == pytest.approx(n * parameters.reference_hz * ratio / kvco, rel=1e-3)


def with_excess(skews, charges):
    data = json.loads(EXAMPLE.read_text())
    data["detector"].update(skew_s=list(skews), excess_c=list(charges))
    return model.parameters_from_dict(data)


def settled_error(parameters, n=16, band=7, cycles=1500):
    state = model.lock_state(parameters, n, band)
    rises, falls = model.reference_edges(parameters.divider_delay, cycles, PERIOD)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + 1e-9, **state)
    return np.mean(run.phase_error[-20:]), state


@pytest.mark.parametrize("charge", [0.35e-15, -0.2e-15])
def test_constant_excess_moves_the_static_error(charge):
    # Extra charge at each reset is balanced by a longer opposite pulse: fb moves by -q / I.
    plain, state = settled_error(with_excess([-1e-10, 1e-10], [0.0, 0.0]))
    loaded = with_excess([-1e-10, 1e-10], [charge, charge])
    charged, _ = settled_error(loaded)
    current = float(loaded.down(state["vc"])) * state["code"] / loaded.pump_code
    assert charged - plain == pytest.approx(-charge / current, rel=0.02, abs=0)


def ideal_pulse_run(parameters):
    state = model.lock_state(parameters, 16, 7)
    rises, falls = model.reference_edges(parameters.divider_delay, 200, PERIOD, step_index=20, phase_step=50 * PS)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + PERIOD / 2, sample_period=PERIOD, **state)
    return run.phase_error, run.vc


def test_zero_excess_is_the_ideal_pulse_model(parameters):
    lines = [line for line in (CASES / "model_ideal_pulses.csv").read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == "phase_error_s,vc_v"
    stored = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    error, vc = ideal_pulse_run(parameters)
    assert len(stored) == 200
    assert np.array_equal(error, stored[:, 0])
    assert np.array_equal(vc, stored[:, 1])


def charge_at_reset(parameters, lag, code):
    """Charge on the filter just after the reset of one pair, fb late by lag, and the pair's VC."""
    start = 0.2e-9
    state = dict(model.lock_state(parameters, 16, 7), code=code)
    loop = model.Loop(parameters, **state, counter_start=start)
    edge = start + parameters.divider_delay - lag
    loop.set_reference([edge], [edge + PERIOD / 2])
    drain(loop, max(edge, edge + lag) + parameters.reset * 0.999)
    assert loop.up and loop.dn
    vc = loop.vc
    drain(loop, max(edge, edge + lag) + parameters.reset + 1e-18)
    assert not loop.up and not loop.dn
    return parameters.c1 * loop.vc1 + parameters.c2 * loop.vc, vc


@pytest.mark.parametrize("lag, code", [(20 * PS, 14), (-20 * PS, 14), (20 * PS, 7), (-30 * PS, 9)])
def test_known_excess_lands_at_the_reset(parameters, lag, code):
    # a curve with unequal values at +lag and -lag, so that a swapped skew shows
    loaded = with_excess([-40 * PS, 0.0, 40 * PS], [-0.3e-15, 0.1e-15, 0.5e-15])
    plain, _ = charge_at_reset(parameters, lag, code)
    charged, vc = charge_at_reset(loaded, lag, code)
    expected = loaded.excess(lag, vc, code)
    measured = 0.5 * (float(loaded.up(vc)) + float(loaded.down(vc))) / 70.0375e-6
    assert expected == pytest.approx((0.1e-15 + 0.4e-15 * lag / (40 * PS)) * measured * code / 14, rel=1e-12, abs=0)
    assert charged - plain == pytest.approx(expected, rel=1e-6, abs=0)


def drain_iter(loop, horizon):
    while (event := loop.next_event(horizon)) is not None:
        yield event


def phase_step_deviation(parameters, code, step):
    state = model.lock_state(parameters, 16, 7, code=code)
    settle, cycles = 1000, 1500
    rises, falls = model.reference_edges(parameters.divider_delay, settle + cycles, PERIOD,
                                         step_index=settle, phase_step=step)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + 1e-9, **state)
    static = np.mean(run.phase_error[settle - 50:settle])
    return rises[settle:] - rises[settle], run.phase_error[settle:] - static, state


def test_phase_step_against_the_linear_loop(parameters):
    # code 6 puts Icp Kvco / N of the example near the design point (about 7 MHz)
    step = 5 * PS
    elapsed, deviation, state = phase_step_deviation(parameters, 6, step)
    loop = model.linear.loop_at(parameters, model.linear.LockPoint(16, 7, state["vc"], 6))
    plain = model.linear.LinearLoop(loop.icp, loop.kvco, loop.n, loop.r, loop.c1, loop.c2,
                                    reference_hz=None, regulator_hz=loop.regulator_hz)
    # the first pulse carries the error of the cycle centred on its edge, so the continuous step
    # sits half a period before the first moved edge
    peak = np.max(np.abs(deviation))
    with_delay = loop.step_error(elapsed + PERIOD / 2, step)
    without = plain.step_error(elapsed + PERIOD / 2, step)
    assert peak == pytest.approx(step, rel=1e-6)
    assert np.max(np.abs(deviation - with_delay)) < 0.05 * peak
    assert np.max(np.abs(deviation - without)) < 0.015 * peak


# CHECKS
def test_controls_in_the_past_fail(parameters):
    loop = model.Loop(parameters)
    loop.next_event(10e-9)
    with pytest.raises(ModelError, match="earlier than the state"):
        loop.set_controls(5e-9, hold=False)
    with pytest.raises(ModelError, match="unknown control"):
        loop.set_controls(10e-9, pump=3)
    with pytest.raises(ModelError, match="even ratio"):
        loop.set_controls(10e-9, n=13)
    with pytest.raises(ModelError, match="finite horizon"):
        loop.next_event(math.inf)
    with pytest.raises(ModelError, match="ascending"):
        loop.set_reference([2e-8, 1e-8], [])


def test_reference_edges_in_the_past_are_skipped(parameters):
    loop = model.Loop(parameters)
    loop.next_event(10e-9)
    loop.set_reference([5e-9, 12e-9], [7e-9, 14e-9])
    assert loop.next_event(20e-9) == (12e-9, "ref_rise")
    loop.set_reference([5e-9, 12e-9, 16e-9], [7e-9, 14e-9])
    assert loop.next_event(20e-9) == (14e-9, "ref_fall")
    assert loop.next_event(20e-9) == (16e-9, "ref_rise")


def test_run_in_stretches_matches_one_run(parameters, monkeypatch):
    state = model.lock_state(parameters, 16, 7)
    rises, falls = model.reference_edges(parameters.divider_delay + 20 * PS, 300, PERIOD)
    whole = model.simulate(parameters, rises, falls, stop=1.2e-6, sample_period=1e-9, **state)
    monkeypatch.setattr(model.loop, "CHUNK", 50)
    pieces = model.simulate(parameters, rises, falls, stop=1.2e-6, sample_period=1e-9, **state)
    assert np.array_equal(whole.fb_rises, pieces.fb_rises)
    assert np.array_equal(whole.sample_time, pieces.sample_time)
    assert np.array_equal(whole.vc, pieces.vc)
    assert np.array_equal(whole.phase_error, pieces.phase_error, equal_nan=True)


def test_long_hold_is_one_step(parameters):
    # reference stopped, counter held: 5 ms of hold take a handful of integration pieces
    loop = model.Loop(parameters, vc=0.375, vc1=0.375, enable=True, hold=True, restart=True)
    assert loop.next_event(5e-3) is None
    assert loop.time == 5e-3
    assert loop._is[model.kernel.I_STEPS] < 10


@pytest.mark.parametrize("h", [1e-12, 35e-12, 2e-9, 10e-9])
def test_matrix_exponential(parameters, h):
    # the system matrix of a locked loop with UP on, against scipy's exponential
    loop = model.Loop(parameters, **model.lock_state(parameters, 16, 7))
    loop._is[model.kernel.I_UP] = 1
    matrix = np.zeros((5, 5))
    window = np.zeros(5)
    par, flat, starts, lengths = parameters.packed
    model.kernel.assemble(loop._fs, loop._is, par, flat, starts, lengths, matrix, window)
    got = np.zeros((5, 5))
    model.kernel.expm(matrix, h, got)
    expected = linalg.expm(matrix * h)
    assert np.allclose(got, expected, rtol=1e-13, atol=1e-15 * np.max(np.abs(expected)))


@pytest.mark.parametrize("h", [1e-9, 1e-6, 1e-3])
def test_filter_closed_form(parameters, h):
    # VC and VC1 over long spans with UP on, against scipy's exponential of the 2 by 2 system
    loop = model.Loop(parameters, **model.lock_state(parameters, 16, 7))
    loop._is[model.kernel.I_UP] = 1
    matrix = np.zeros((5, 5))
    par, flat, starts, lengths = parameters.packed
    model.kernel.assemble(loop._fs, loop._is, par, flat, starts, lengths, matrix, np.zeros(5))
    modes = np.zeros(8)
    model.kernel.modes(matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1], matrix[0, 4],
                       matrix[1, 4], 0.376, 0.377, modes)
    got = np.zeros(2)
    model.kernel.filter_at(modes, h, got)
    small = np.zeros((3, 3))
    small[:2, :2] = matrix[:2, :2]
    small[:2, 2] = matrix[:2, 4]
    expected = (linalg.expm(small * h) @ np.array([0.376, 0.377, 1.0]))[:2]
    assert np.allclose(got, expected, rtol=1e-11, atol=0)
    assert model.kernel.vc_at(modes, h) == got[0]
