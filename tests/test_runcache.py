import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import runcache  # noqa: E402


def run_folder(base, name, deck="deck one\n", model="model one\n"):
    kit = base / "kit"
    kit.mkdir(exist_ok=True)
    (kit / "model.pm").write_text(model)
    folder = base / name
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / "header.spice").write_text(f".include {kit / 'model.pm'}\n")
    return folder


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.VARIABLE, str(tmp_path / "cache"))
    monkeypatch.setattr(runcache, "simulator_version", lambda: "ngspice-45")
    return tmp_path / "cache"


def test_no_cache_without_the_variable(tmp_path, monkeypatch):
    monkeypatch.delenv(runcache.VARIABLE, raising=False)
    folder = run_folder(tmp_path, "a")
    assert runcache.key(folder) is None
    assert runcache.fetch(None, folder, ["wave.txt"]) is False


def test_same_inputs_in_two_folders_share_a_key(tmp_path, cache):
    assert runcache.key(run_folder(tmp_path, "a")) == runcache.key(run_folder(tmp_path, "b"))


def test_a_changed_deck_or_kit_file_changes_the_key(tmp_path, cache):
    first = runcache.key(run_folder(tmp_path, "a"))
    assert runcache.key(run_folder(tmp_path, "b", deck="deck two\n")) != first
    assert runcache.key(run_folder(tmp_path, "c", model="model two\n")) != first


def test_left_out_files_do_not_count(tmp_path, cache):
    folder = run_folder(tmp_path, "a")
    before = runcache.key(folder, ["ngspice.log"])
    (folder / "ngspice.log").write_text("old log\n")
    assert runcache.key(folder, ["ngspice.log"]) == before
    assert runcache.key(folder) != before


def test_a_stored_run_comes_back(tmp_path, cache):
    first = run_folder(tmp_path, "a")
    (first / "wave.txt").write_text("time v(x)\n0 1\n")
    (first / "ngspice.log").write_text("log\n")
    key = runcache.key(first, ["wave.txt", "ngspice.log"])
    runcache.store(key, first, ["wave.txt", "ngspice.log"])
    second = run_folder(tmp_path, "b")
    assert runcache.fetch(runcache.key(second), second, ["wave.txt"])
    assert (second / "wave.txt").read_text() == "time v(x)\n0 1\n"
    assert "Not simulated again" in (second / "ngspice.log").read_text()


def test_an_unfinished_or_short_entry_is_not_used(tmp_path, cache):
    folder = run_folder(tmp_path, "a")
    key = runcache.key(folder)
    (cache / key).mkdir(parents=True)
    (cache / key / "wave.txt").write_text("x\n")
    assert runcache.fetch(key, folder, ["wave.txt"]) is False
    (cache / key / runcache.DONE).write_text("")
    assert runcache.fetch(key, folder, ["wave.txt", "noise.raw"]) is False


def test_a_missing_kit_file_fails(tmp_path, cache):
    folder = run_folder(tmp_path, "a")
    (tmp_path / "kit" / "model.pm").unlink()
    with pytest.raises(FileNotFoundError):
        runcache.key(folder)


CELLS = """* the cells of one bench
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=2
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends buf
.subckt spare a y vdd vss
Rspare a y 1k
.ends spare
"""


def bench_folder(base, name, cells=CELLS, top="xdut in out vdd 0 buf\n"):
    folder = run_folder(base, name, deck=f"title\n.include cells.spice\n{top}")
    (folder / "cells.spice").write_text(cells)
    return folder


def test_a_cell_that_no_line_reaches_does_not_count(tmp_path, cache):
    first = runcache.key(bench_folder(tmp_path, "a"))
    changed = CELLS.replace("Rspare a y 1k", "Rspare a y 2k").replace("the cells of one bench", "other bench")
    assert runcache.key(bench_folder(tmp_path, "b", changed)) == first


@pytest.mark.parametrize("change", [("nfin=2", "nfin=3"), ("x2 m y", "x2 y m")])
def test_a_reached_cell_counts(tmp_path, cache, change):
    first = runcache.key(bench_folder(tmp_path, "a"))
    assert runcache.key(bench_folder(tmp_path, "b", CELLS.replace(*change))) != first


def test_an_unknown_cell_keys_the_whole_folder(tmp_path, cache):
    key = runcache.key(bench_folder(tmp_path, "a", top="xdut in out vdd 0 nocell\n"))
    assert key.startswith("whole-")


def test_instance_of_skips_parameters():
    assert runcache.instance_of("xload t0 vdd 0 tapload") == "tapload"
    assert runcache.instance_of("x1 a b ring w=2 params: n=3 m") == "ring"
    assert runcache.instance_of("x1") is None
