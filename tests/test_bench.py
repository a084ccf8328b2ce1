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
