import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wireload  # noqa: E402


def test_margin_of_a_maximum():
    assert wireload.margin({"max": 15}, 4.0) == pytest.approx(11.0)
    assert wireload.margin({"max": 15}, 19.0) == pytest.approx(-4.0)


def test_margin_of_a_minimum():
    assert wireload.margin({"min": 100}, 148.0) == pytest.approx(48.0)
    assert wireload.margin({"min": 100}, 52.0) == pytest.approx(-48.0)


@pytest.mark.parametrize("value, expected", [(-4.0, 1.0), (4.5, 0.5)])
def test_margin_of_both_takes_the_nearer_limit(value, expected):
    assert wireload.margin({"min": -5, "max": 5}, value) == pytest.approx(expected)


def test_margin_without_a_limit_fails():
    with pytest.raises(ValueError):
        wireload.margin({}, 1.0)


def test_rows_follow_includes(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "x.a"\nmax = 1\n')
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "b"\nfigure = "x.b"\nmin = 2\n')
    monkeypatch.chdir(tmp_path)
    found = wireload.rows("main.toml")
    assert found["a"]["max"] == 1 and found["b"]["min"] == 2
