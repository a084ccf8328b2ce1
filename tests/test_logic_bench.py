import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cosim  # noqa: E402
from model.cosim import targets  # noqa: E402

PERIOD = 4e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def ring_table():
    """Two bands, the second 1.25 times the first, linear in VC."""
    bands = [{"vc_v": [0.30, 0.45], "f_hz": [2e9 * scale, 3.5e9 * scale]} for scale in (1.0, 1.25)]
    return {"reference_hz": 250e6, "preset": {"level_v": 0.375}, "regulator": {"offset_v": 0.0},
            "ring": {"bands": bands + [{"vc_v": [0.30, 0.45], "f_hz": [30e9, 40e9]}] * 6}}


# REFERENCE EDGES

def test_plain_reference():
    rises, falls = targets.reference_edges(100e-9, PERIOD)
    assert len(rises) == 25
    assert np.allclose(np.diff(rises), PERIOD)
    assert np.allclose(falls - rises, PERIOD / 2)


def test_gap_leaves_out_edges():
    rises, _ = targets.reference_edges(200e-9, PERIOD, changes=[(40e-9, "gap", 10 * PERIOD)])
    assert len(rises) == 50 - 10
    assert np.isclose(np.max(np.diff(rises)), 11 * PERIOD)


def test_extra_edge_moves_reference_a_cycle_ahead():
    plain, _ = targets.reference_edges(200e-9, PERIOD)
    slipped, falls = targets.reference_edges(200e-9, PERIOD, changes=[(40e-9, "extra", 0)])
    assert len(slipped) == len(plain) + 1
    assert np.isclose(np.min(np.diff(slipped)), PERIOD / 2)
    assert np.all(falls[:-1] < slipped[1:])
    later = slipped > 60e-9
    assert np.allclose(slipped[later], plain[plain > 60e-9])


def test_period_change():
    rises, _ = targets.reference_edges(400e-9, PERIOD, changes=[(200e-9, "period", PERIOD / 2)])
    assert np.isclose(np.diff(rises)[0], PERIOD)
    assert np.isclose(np.diff(rises)[-1], PERIOD / 2)


def test_unknown_change_fails():
    with pytest.raises(targets.HarnessError):
        targets.reference_edges(100e-9, PERIOD, changes=[(10e-9, "wobble", 1)])


# TARGETS

def test_targets_from_the_ring_table():
    raw = ring_table()
    assert targets.target_hz(raw, 12, None) == pytest.approx(3e9)
    assert targets.target_hz(raw, 16, {"band": 0, "vc": 0.30}) == pytest.approx(2e9)
    assert targets.target_hz(raw, 16, {"band": 1, "vc": 0.45, "factor": 2}) == pytest.approx(8.75e9)
    middle = np.sqrt(2.75e9 * 2.75e9 * 1.25)
    assert targets.target_hz(raw, 16, {"between": [0, 1]}) == pytest.approx(middle)
    with pytest.raises(targets.HarnessError):
        targets.target_hz(raw, 16, {"nowhere": 1})


def test_expected_band_is_the_nearest_count():
    raw = ring_table()
    bands, counts = targets.expected_bands(raw, 2.75e9)
    assert counts[0] == pytest.approx(32)
    assert counts[1] == pytest.approx(40)
    assert bands == {0}
    bands, _ = targets.expected_bands(raw, 2.75e9 * 1.25)
    assert bands == {1}


def test_search_outcome_follows_band_7_count():
    raw = ring_table()
    level = 32 * 35e9  # band 7 runs at 35 GHz at the preset level
    for count, outcome in ((12, "fail"), (16.5, "fail"), (17.5, "either"), (19, "trial"), (23.9, "trial"),
                           (24.5, "either"), (25.5, "either"), (26.5, "close"), (40, "close")):
        found, measured = targets.search_outcome(raw, level / count)
        assert measured == pytest.approx(count)
        assert found == outcome, count


def test_edges_since_counts_from_the_due_edge_to_the_event():
    fbs = np.arange(20) * PERIOD
    assert targets.edges_since(fbs, 5 * PERIOD, 14 * PERIOD, PERIOD) == 10
    assert targets.edges_since(fbs, 5 * PERIOD, 13 * PERIOD, PERIOD) == 9
    assert targets.edges_since(fbs, 5 * PERIOD, 14 * PERIOD - 1e-12, PERIOD) == 9
    assert targets.edges_since(fbs, 6 * PERIOD, 14 * PERIOD, PERIOD) == 9


def test_edges_since_keeps_an_early_edge_and_drops_the_one_before():
    # fb leads the reference by 30 ps in lock
    fbs = np.arange(20) * PERIOD - 30e-12
    assert targets.edges_since(fbs, 5 * PERIOD, fbs[14], PERIOD) == 10
    late = np.arange(20) * PERIOD + 30e-12
    assert targets.edges_since(late, 5 * PERIOD, late[14], PERIOD) == 10


def test_edges_since_without_edges():
    assert targets.edges_since([], 5 * PERIOD, 14 * PERIOD, PERIOD) == 0
    assert targets.edges_since(np.arange(20) * PERIOD, 14 * PERIOD, 5 * PERIOD, PERIOD) == 0


def test_phase_errors_leave_out_an_edge_beyond_the_record():
    # the record stops between an fb edge and its reference edge 4 ps later
    refs = np.arange(10) * 4e-9
    fbs = np.append(refs[1:] - 4e-12, 40e-9 - 4e-12)
    assert np.allclose(targets.phase_errors(refs, fbs), -4e-12)
    assert len(targets.phase_errors(refs, fbs)) == 9


def test_phase_errors_keep_their_sign():
    refs = np.arange(10) * PERIOD
    late = refs[2:5] + 30e-12
    early = refs[2:5] - 20e-12
    assert np.allclose(targets.phase_errors(refs, late), 30e-12)
    assert np.allclose(targets.phase_errors(refs, early), -20e-12)
    assert len(targets.phase_errors(refs[:1], late)) == 0


# BENCH FIGURES

def result(passed, **figures):
    return {"passed": passed, "failures": [] if passed else ["broken"], "figures": figures}


def test_figures_count_failed_cases_and_carry_lock_times():
    bench = load_bench()
    results = {"reset": result(True, reset_unknowns=0), "cold_start_n10": result(True, lock_time_s=1.5e-6),
               "cold_start_n16": result(False, lock_time_s=2.5e-6), "unreachable": result(False),
               "reference_loss": result(True, relock_time_s=0.4e-6)}
    values = bench.figures(results)
    assert values["failures"] == 2
    assert values["reset_unknowns"] == 0
    assert values["lock_time_n10_us"] == pytest.approx(1.5)
    assert values["lock_time_n16_us"] == pytest.approx(2.5)
    assert values["relock_time_us"] == pytest.approx(0.4)


def test_figures_need_the_reset_count():
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.figures({"cold_start_n16": result(True)})
    with pytest.raises(bench.BenchError):
        bench.figures({"reset": result(False)})


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.run(tmp_path / "nothing.json", cosim.CASES[:1], tmp_path)


def test_repeated_case_names_fail(tmp_path):
    parameters = tmp_path / "p.json"
    parameters.write_text(json.dumps({}))
    with pytest.raises(cosim.CosimError):
        cosim.run(parameters, [cosim.CASES[0], cosim.CASES[0]], tmp_path)


def test_wrong_icarus_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "iverilog"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Icarus Verilog version 12.0 (stable) ()'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    parameters = tmp_path / "p.json"
    parameters.write_text("{}")
    with pytest.raises(cosim.CosimError, match="Icarus Verilog 13"):
        cosim.run(parameters, cosim.CASES[:1], tmp_path / "work")
