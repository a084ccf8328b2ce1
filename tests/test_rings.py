import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import rings  # noqa: E402
from tetvane import BenchError  # noqa: E402


# CELLS AND STATE

CELLS = """.subckt clkswitch tap out vdd vss
Na out tap vss vss nmos_lvt l=20n nfin=1 $ one
.ends
.subckt outbuf in out vdd vss
Nb out in vss vss nmos_lvt l=20n nfin=2 $ two
.ends outbuf
"""


def test_own_copies_adds_one_copy_per_instance():
    cells = rings.own_copies(CELLS)
    for copy, device in (("clkswitch0", "Na"), ("clkswitch90", "Na"), ("outbuf0", "Nb"), ("outbuf90", "Nb")):
        body = cells.split(f".subckt {copy} ")[1].split(f".ends {copy}\n")[0]
        assert body.count("\nN") == 1 and f"\n{device} " in body
    assert cells.startswith(CELLS)


def test_own_copies_needs_both_cells():
    with pytest.raises(BenchError):
        rings.own_copies(CELLS.split(".subckt outbuf")[0])


STATE = "* header\n" + "".join(f".ic v(node{k}) = 0.{k}\n" for k in range(100)) + (
    ".ic v(vdd) = 0.7\n.ic v(vc) = 0.38\n.ic v(band1) = 0.7\n.ic v(xring.xbank3.bot2) = 0.3\n")


def test_carried_state_leaves_out_driven_and_band_nodes():
    kept = rings.carried_state(STATE, new_band=False)
    assert ".ic v(vdd)" not in kept and ".ic v(vc)" not in kept
    assert ".ic v(band1) = 0.7" in kept and ".ic v(node7) = 0.7" in kept
    moved = rings.carried_state(STATE, new_band=True)
    assert "band1" not in moved and "bot2" not in moved and moved.count(".ic") == 100


@pytest.mark.parametrize("text", [STATE + ".ic v(node) = \n", "".join(f".ic v(n{k}) = 0\n" for k in range(20))])
def test_carried_state_rejects(text):
    with pytest.raises(BenchError):
        rings.carried_state(text, new_band=False)


OSCILLATOR = "".join(f".ic v({node}) = 0.{k}\n" for k, node in enumerate(
    ["vreg", "vbn", "vbpcp", "vbncp", "d2", "xring.xkick.kick", "xdiv2.a", "xload3.b"]
    + [f"r{k}" for k in range(8)] + [f"t{k}" for k in range(8)]
    + [f"xtaps.xshift{k % 4}.n{k}" for k in range(90)]))
OTHERS = ".ic v(vdd) = 0.7\n.ic v(clk0) = 0.7\n.ic v(xswitch0.acktap) = 0.7\n.ic v(ibias) = 0.3\n.ic v(refo) = 0\n"


@pytest.mark.parametrize("text", [OSCILLATOR + OTHERS, OTHERS + OSCILLATOR])
def test_oscillator_state_keeps_the_oscillator_alone(text):
    kept = rings.oscillator_state(text)
    assert kept.count(".ic") == OSCILLATOR.count(".ic")
    assert ".ic v(vreg) = 0.0" in kept and ".ic v(t7) = 0.2" in kept and ".ic v(xload3.b) = 0.7" in kept
    for node in ("vdd", "clk0", "xswitch0.acktap", "ibias", "refo"):
        assert f"v({node})" not in kept


@pytest.mark.parametrize("text", [OSCILLATOR.replace("v(vreg)", "v(other)"), OSCILLATOR.replace("v(t4)", "v(t44)"),
                                  OTHERS, OSCILLATOR + ".ic v(vdd) =\n", ""])
def test_oscillator_state_rejects(text):
    with pytest.raises(BenchError):
        rings.oscillator_state(text)
