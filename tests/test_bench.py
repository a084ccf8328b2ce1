import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tetvane  # noqa: E402

CELLS = """.subckt pump a b vss
.param ad=7.3e-16 pd=5.4e-8
Nup a b vss vss nmos_lvt l=40n nfin=4 $ 4 fins: unit
Ndn b a vss vss nmos_lvt l=40n nfin=2
Cw_a a vss {0.15f*cscale*wscale}
.ends pump
.subckt ring a vss
Nkeep a a vss vss nmos_slvt l=20n nfin=8 $ keeper
.ends ring
"""


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_mismatch_only_on_named_blocks():
    text = tetvane.mismatched(CELLS, 3, blocks=("pump",))
    lines = text.splitlines()
    assert "delvtrand=" in lines[2] and "delvtrand=" in lines[3]
    assert "delvtrand=" not in lines[7]
    assert lines[2].endswith("$ 4 fins: unit")
    assert lines[4] == "Cw_a a vss {0.15f*cscale*wscale}"


def test_mismatch_fixed_by_seed():
    assert offsets(tetvane.mismatched(CELLS, 5)) == offsets(tetvane.mismatched(CELLS, 5))
    assert offsets(tetvane.mismatched(CELLS, 5)) != offsets(tetvane.mismatched(CELLS, 6))
    assert tetvane.mismatched(CELLS, 0) == CELLS


def test_mismatch_sigma():
    many = "".join(f"Nd{index} a b vss vss nmos_lvt l=20n nfin=1\n" for index in range(4000))
    text = tetvane.mismatched(f".subckt pump a b vss\n{many}.ends pump\n", 1, sigma=0.010, blocks=("pump",))
    values = np.array(offsets(text))
    assert len(values) == 4000
    assert np.std(values) == pytest.approx(0.010, rel=0.05)
    assert abs(np.mean(values)) < 0.001


# RECEIVER DELAY

def receiver_wave(source_edge, detector_edges):
    time = np.linspace(0, 4e-9, 4001)
    detector = np.zeros_like(time)
    for edge in detector_edges:
        detector = np.maximum(detector, 0.7 * (time >= edge))
    return {"time": time, "v(refsource)": 0.7 * (time >= source_edge), "v(refo)": detector, "cpu_s": 2.0}


def test_receiver_delay_runs_once_a_corner(monkeypatch):
    calls = []

    def simulate(env, run, deck, stimulus, stop, names):
        calls.append(run)
        return receiver_wave(1.0e-9, [1.015e-9])

    monkeypatch.setattr(tetvane, "simulate", simulate)
    env = {"vdd": 0.7}
    delay, cpu = tetvane.receiver_delay(env)
    assert delay == pytest.approx(15e-12, abs=1.5e-12)
    assert cpu == 2.0
    again, cpu = tetvane.receiver_delay(env)
    assert again == delay and cpu == 0.0
    assert calls == ["receiver"]


def test_receiver_delay_keeps_its_sign(monkeypatch):
    monkeypatch.setattr(tetvane, "simulate", lambda *args: receiver_wave(2.0e-9, [1.97e-9]))
    delay, _ = tetvane.receiver_delay({"vdd": 0.7})
    assert delay == pytest.approx(-30e-12, abs=1.5e-12)


def test_receiver_delay_needs_one_edge_each(monkeypatch):
    def two_edges(*args):
        wave = receiver_wave(1.0e-9, [1.02e-9])
        wave["v(refo)"] = 0.7 * ((wave["time"] >= 1.02e-9) & (wave["time"] < 2e-9) | (wave["time"] >= 3e-9))
        return wave

    monkeypatch.setattr(tetvane, "simulate", two_edges)
    with pytest.raises(tetvane.BenchError):
        tetvane.receiver_delay({"vdd": 0.7})
