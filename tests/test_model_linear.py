import math
from pathlib import Path

import numpy as np
import pytest

import model
from model import ModelError, linear

CASES = Path(__file__).resolve().parent / "cases"

# TEXTBOOK TYPE-II LOOP
# C2 = 0, no sampling delay, no regulator pole: L(s) = K (1 + s tau) / s^2 with K = Icp Kvco / (N C1)
ICP = 70e-6
KVCO = 18.5e9
N = 16
R = 375.0
C1 = 380e-12


def textbook(icp=ICP, kvco=KVCO):
    return linear.LinearLoop(icp=icp, kvco=kvco, n=N, r=R, c1=C1, c2=0.0)


def closed_form(icp=ICP, kvco=KVCO):
    k = icp * kvco / (N * C1)
    tau = R * C1
    wc = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    wn = math.sqrt(k)
    zeta = tau * wn / 2
    a = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(a + math.sqrt(a * a + 1))
    return wc / (2 * math.pi), math.degrees(math.atan(wc * tau)), w3 / (2 * math.pi)


def test_textbook_crossover_and_margin():
    loop = textbook()
    crossover, margin, bandwidth = closed_form()
    assert loop.crossover() == pytest.approx(crossover, rel=1e-9)
    assert loop.phase_margin() == pytest.approx(margin, abs=1e-7)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=1e-7)


@pytest.mark.parametrize("icp, kvco", [(2 * ICP, KVCO), (ICP, 2 * KVCO), (ICP / 2, KVCO)])
def test_textbook_follows_the_gain(icp, kvco):
    loop = textbook(icp, kvco)
    crossover, margin, bandwidth = closed_form(icp, kvco)
    assert loop.crossover() == pytest.approx(crossover, rel=1e-9)
    assert loop.phase_margin() == pytest.approx(margin, abs=1e-7)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=1e-7)
    # a factor of 2 in the gain must show
    assert abs(loop.crossover() / textbook().crossover() - 1) > 0.3


def test_textbook_numbers():
    # K = 70 uA * 18.5 GHz/V / (16 * 380 pF) = 2.130e14 /s^2, tau = 142.5 ns, so
    # wc^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2 = 9.68e14 /s^2
    assert textbook().crossover() == pytest.approx(4.952e6, rel=1e-3)
    assert textbook().phase_margin() == pytest.approx(77.2, abs=0.1)


def test_phase_is_the_angle_of_the_gain():
    loop = linear.LinearLoop(icp=ICP, kvco=KVCO, n=N, r=R, c1=C1, c2=16e-12,
                             reference_hz=250e6, regulator_hz=600e6)
    f = np.geomspace(1e5, 1e8, 50)
    angle = np.degrees(np.unwrap(np.angle(loop.gain(f))))
    angle -= 360 * np.round((angle[0] - loop.phase(f[0])) / 360)
    assert np.allclose(loop.phase(f), angle, atol=1e-9)


def test_delay_and_regulator_lower_the_margin():
    plain = linear.LinearLoop(icp=ICP, kvco=KVCO, n=N, r=R, c1=C1, c2=16e-12)
    full = linear.LinearLoop(icp=ICP, kvco=KVCO, n=N, r=R, c1=C1, c2=16e-12,
                             reference_hz=250e6, regulator_hz=600e6)
    crossover = full.crossover()
    expected = math.degrees(math.pi * crossover / 250e6 + math.atan(crossover / 600e6))
    assert plain.phase(crossover) - full.phase(crossover) == pytest.approx(expected, abs=1e-9)
    assert full.phase_margin() < plain.phase_margin()


def test_step_error_starts_at_the_step_and_decays():
    loop = linear.LinearLoop(icp=ICP, kvco=KVCO, n=N, r=R, c1=C1, c2=16e-12,
                             reference_hz=250e6, regulator_hz=600e6)
    error = loop.step_error(np.array([-1e-9, 0.0, 1e-6, 20e-6]), step=10e-12)
    assert error[0] == 0.0
    assert error[1] == pytest.approx(-10e-12, rel=1e-6)
    assert abs(error[3]) < 1e-15


@pytest.mark.parametrize("r", [R, R / 4])
def test_textbook_step_error(r):
    # reference minus output is s / (s^2 + K tau s + K) for a unit step; with poles p1, p2
    # it is (p1 exp(p1 t) - p2 exp(p2 t)) / (p1 - p2), overdamped at R and underdamped at R/4
    loop = linear.LinearLoop(icp=ICP, kvco=KVCO, n=N, r=r, c1=C1, c2=0.0)
    k = ICP * KVCO / (N * C1)
    p1, p2 = np.roots([1.0, k * r * C1, k]).astype(complex)
    times = np.linspace(0, 1e-6, 11)
    expected = -np.real((p1 * np.exp(p1 * times) - p2 * np.exp(p2 * times)) / (p1 - p2))
    assert np.allclose(loop.step_error(times, 1.0), expected, atol=1e-9)


# WORST LOCK POINTS
@pytest.fixture(scope="module")
def parameters():
    return model.load_parameters(CASES / "model_params.json")


def test_evaluate_uses_the_table_slope_and_code(parameters):
    point = linear.LockPoint(16, 5, 0.395, 15)
    item = linear.evaluate(parameters, [point]).figures[0]
    assert item.kvco == pytest.approx(parameters.kvco(5, 0.395))
    assert item.icp == pytest.approx(float(parameters.up(0.395)) * 15 / 14)
    assert item.gain == pytest.approx(item.icp * item.kvco / 16)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_points_in_both_orders(parameters, reverse):
    low = linear.LockPoint(16, 7, 0.3764, 8)     # little current: narrow
    high = linear.LockPoint(16, 7, 0.3764, 20)   # much current: wide
    middle = linear.LockPoint(16, 7, 0.3764, 14)
    points = [low, middle, high]
    if reverse:
        points.reverse()
    evaluation = linear.evaluate(parameters, points)
    assert evaluation.bandwidth_min.point == low
    assert evaluation.bandwidth_max.point == high
    margins = {item.point: item.phase_margin_deg for item in evaluation.figures}
    assert evaluation.phase_margin_min.point == min(margins, key=margins.get)
    assert evaluation.bandwidth_min.bandwidth_hz < evaluation.bandwidth_max.bandwidth_hz


@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_margin_in_both_orders(parameters, reverse):
    # the margin falls with gain past its peak: code 31 has less than code 14 here
    points = [linear.LockPoint(16, 7, 0.3764, 14), linear.LockPoint(16, 7, 0.3764, 31)]
    if reverse:
        points.reverse()
    evaluation = linear.evaluate(parameters, points)
    assert evaluation.phase_margin_min.point.code == 31
    assert evaluation.phase_margin_min.phase_margin_deg < min(
        item.phase_margin_deg for item in evaluation.figures if item.point.code == 14)


def test_lock_points_cover_the_reachable_bands(parameters):
    points = linear.lock_points(parameters)
    assert len(points) == 4 * 8
    for point in points:
        assert parameters.ring_hz(point.band, point.vc) == pytest.approx(point.n * 250e6, rel=1e-12)
        assert point.code == parameters.code(point.n, point.band)


def test_no_points_fails(parameters):
    with pytest.raises(ModelError):
        linear.evaluate(parameters, [])
    with pytest.raises(ModelError):
        linear.LinearLoop(icp=0.0, kvco=KVCO, n=N, r=R, c1=C1, c2=0.0)
