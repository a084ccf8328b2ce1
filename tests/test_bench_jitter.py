import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tetvane  # noqa: E402

PS = 1e-12


# DEVICE NOISE FROM .NOISE

def noise_raw(white_a, flicker_a, frequencies=(1e3, 4e9), slope=1.0):
    """A .noise result of one device with white density white_a (A/rtHz) and flicker flicker_a (A/rtHz at
    1 kHz) falling as 1/f^slope in power."""
    f = np.array(frequencies)
    flicker = flicker_a * (1e3 / f) ** (slope / 2)
    total = np.sqrt(white_a ** 2 + flicker ** 2)
    return {"frequency": f, "onoise_spectrum": total, "onoise_n.xring.xstage1.ninvp_p": total,
            "onoise_n.xring.xstage1.ninvp_p_1overf": flicker}


def test_device_noise_splits_white_and_flicker():
    white, coefficients = tetvane.device_noise(noise_raw(1e-11, 3e-10), "test")
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert coefficients == {"n.xring.xstage1.ninvp_p": pytest.approx(9e-20 * 1e3)}


@pytest.mark.parametrize("raw", [
    {"frequency": np.array([1e3, 4e9]), "onoise_spectrum": np.array([1e-10, 1e-11])},
    noise_raw(1e-11, 3e-10, slope=1.2),
    noise_raw(1e-11, 3e-10, frequencies=(1e3,)),
    {"frequency": np.array([1e3, 4e9])},
])
def test_device_noise_fails_on_missing_or_odd_output(raw):
    with pytest.raises(tetvane.BenchError):
        tetvane.device_noise(raw, "test")


# RING SYMMETRY

def ring_case(direction):
    """A cos(2 pi theta) sensitivity at r0, and snapshots in which node k's white density is 1 + cos 2 phi and
    its one device's flicker (1 + cos phi)^2, phi = theta + direction k / 8."""
    phases = np.arange(400) / 400
    kicks = {"phases": phases, "h": np.cos(2 * np.pi * phases)}
    snapshots = []
    for snapshot in range(tetvane.SNAPSHOTS):
        nodes = []
        for node in range(tetvane.RING_NODES):
            phase = 2 * np.pi * (snapshot / tetvane.SNAPSHOTS + direction * node / tetvane.RING_NODES)
            nodes.append((1 + math.cos(2 * phase), {f"device{node}": (1 + math.cos(phase)) ** 2}))
        snapshots.append(nodes)
    return tetvane.ring_frequency_noise(kicks, snapshots)


def test_ring_noise_moves_each_node_by_its_place_in_the_ring():
    # Node k runs k/8 of a cycle behind r0, so with the noise at its own phase each node
    # gives mean(cos^2 (1 + cos 2)) = 3/4 of white noise and mean(cos (1 + cos))^2 = 1/4 of
    # flicker: 6 and 2 over eight nodes.
    white, flicker, by_device = ring_case(-1)
    assert white == pytest.approx(6.0, rel=1e-3)
    assert flicker == pytest.approx(2.0, rel=1e-3)
    assert by_device["device3"] == pytest.approx(0.25, rel=1e-3)


def test_ring_noise_in_the_wrong_direction_gives_less():
    white, flicker, _ = ring_case(1)
    assert white == pytest.approx(4.0, rel=1e-3)
    assert flicker == pytest.approx(1.0, rel=1e-3)


# KICKS

def test_kick_stimulus_puts_the_charge_in_each_pulse():
    starts, signs = [1e-9, 1.3e-9, 1.6e-9], [1.0, -1.0, 1.0]
    text = tetvane.kick_stimulus(6, 0.38, 0.38, 2e-9, 1.25e-12, starts, signs)
    values = [float(word) for word in re.search(r"Ikick 0 r0 pwl\((.*)\)", text).group(1).split()]
    times, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    for start, sign in zip(starts, signs):
        inside = (times >= start - 1e-15) & (times <= start + 2 * tetvane.KICK_WIDTH + 1e-15)
        assert np.trapezoid(current[inside], times[inside]) == pytest.approx(sign * tetvane.KICK_CHARGE)
    assert "band1=1" in text and "band0=0" in text and "vregref=0.380000" in text
    assert "Ikick 0 r0 pwl(0 0)" in tetvane.kick_stimulus(6, 0.38, 0.385, 2e-9, 5e-12)


# EDGE PATHS

def test_edge_chain_walks_back_through_the_stages_that_drove_each_other():
    time = np.arange(0, 200) * PS
    nets = {
        "v(a)": np.interp(time, [0, 9 * PS, 11 * PS], [0.0, 0.0, 0.7]),   # rises at 10 ps
        "v(b)": np.interp(time, [0, 19 * PS, 21 * PS, 31 * PS, 33 * PS], [0.7, 0.7, 0.0, 0.0, 0.7]),  # 20, 32
        "v(c)": np.interp(time, [0, 29 * PS, 31 * PS], [0.0, 0.0, 0.7]),   # rises at 30 ps
    }
    times = tetvane.edge_chain(time, nets, ["v(a)", "v(b)", "v(c)"], 30 * PS, 0.35)
    assert times == pytest.approx([10 * PS, 20 * PS, 30 * PS])
    with pytest.raises(tetvane.BenchError):
        tetvane.edge_chain(time, {**nets, "v(a)": np.zeros(200)}, ["v(a)", "v(b)", "v(c)"], 30 * PS, 0.35)


def test_operating_value(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" dn                  i(vsense)          \n 5.000000000000e-06 -5.307507692225e-05 \n")
    assert tetvane.operating_value(path, "i(vsense)") == pytest.approx(-5.307507692225e-05)
    path.write_text(" dn i(vsense)\n 5e-06 nan\n")
    with pytest.raises(tetvane.BenchError):
        tetvane.operating_value(path, "i(vsense)")
    path.write_text(" dn\n 5e-06\n")
    with pytest.raises(tetvane.BenchError):
        tetvane.operating_value(path, "i(vsense)")


def write_detector_nets(folder, up_low, down_low):
    """A detector run's nets with clock edges at 1 and 5 ns and upb and dnb low for the given times after the
    second edges."""
    time = np.arange(0, 8000) * PS
    clock = np.interp(time % 4e-9, [0, 0.99e-9, 1.01e-9, 2.99e-9, 3.01e-9], [0, 0, 0.7, 0.7, 0])
    upb = np.interp(time, [0, 5.005e-9, 5.006e-9, 5.006e-9 + up_low, 5.007e-9 + up_low], [0.7, 0.7, 0, 0, 0.7])
    dnb = np.interp(time, [0, 5.005e-9, 5.006e-9, 5.006e-9 + down_low, 5.007e-9 + down_low], [0.7, 0.7, 0, 0, 0.7])
    (folder / "detector").mkdir()
    with open(folder / "detector" / "nets.txt", "w") as handle:
        handle.write("time v(ref) v(fb) v(upb) v(dnb)\n")
        for row in zip(time, clock, clock, upb, dnb):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("up_low, down_low", [(15 * PS, 21 * PS), (21 * PS, 15 * PS)])
def test_switch_times_read_each_side(tmp_path, up_low, down_low):
    write_detector_nets(tmp_path, up_low, down_low)
    times = tetvane.switch_times({"dir": tmp_path, "vdd": 0.7})
    assert times["up"] == pytest.approx(up_low + 1 * PS, abs=0.01 * PS)
    assert times["down"] == pytest.approx(down_low + 1 * PS, abs=0.01 * PS)


def test_switch_times_fail_on_a_stuck_switch(tmp_path):
    write_detector_nets(tmp_path, 15 * PS, 3e-9)
    with pytest.raises(tetvane.BenchError):
        tetvane.switch_times({"dir": tmp_path, "vdd": 0.7})
