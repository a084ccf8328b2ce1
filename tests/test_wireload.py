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


def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrange_low,tt,0.86,GHz,schematic\nrange_low,ss_hot,0.76,GHz,schematic\n")
    values = wireload.read_values(path)
    assert values[("range_low", "tt")] == pytest.approx(0.86)
    assert values[("range_low", "ss_hot")] == pytest.approx(0.76)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrange_low,tt,fast,GHz,schematic\n")
    with pytest.raises(wireload.WireloadError):
        wireload.read_values(path)


def test_table_gives_each_scale_its_own_column():
    rows = {"power": {"name": "power", "max": 20, "unit": "mW"}}
    results = {1: {("power", "tt"): 2.5}, 2: {("power", "tt"): 3.0}}
    line = wireload.table(rows, results, ["tt"]).splitlines()[-1]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[:8] == ["power", "tt", "<= 20 mW", "2.5", "3", "17.5", "17", "-0.5"]


def test_a_missing_doubled_figure_is_shown():
    rows = {"power": {"name": "power", "max": 20}}
    results = {1: {("power", "tt"): 2.5}, 2: {}}
    assert "no figure" in wireload.table(rows, results, ["tt"])


def test_datasheet_without_markers_fails(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("# Datasheet\n")
    with pytest.raises(wireload.WireloadError):
        wireload.write_datasheet(path, "table")


def test_datasheet_table_is_replaced(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"head\n{wireload.BEGIN}\nold\n{wireload.END}\ntail\n")
    wireload.write_datasheet(path, "new")
    assert path.read_text() == f"head\n{wireload.BEGIN}\nnew\n{wireload.END}\ntail\n"


def test_the_scale_is_taken_off_the_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt wscale=2.0,3.0,mW,schematic\n"
                    "leak,ss_hot temp=-40 wscale=2.0,0.5,nA,schematic\n")
    values = wireload.read_values(path)
    assert values[("power", "tt")] == pytest.approx(3.0)
    assert values[("leak", "ss_hot temp=-40")] == pytest.approx(0.5)
