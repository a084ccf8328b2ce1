import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tetvane  # noqa: E402

import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# FILTER VALUES FROM THE CELL NETLIST

@pytest.mark.parametrize("text, expected", [
    ("750", 750.0), ("{750*rscale}", 900.0), ("{190p*cscale}", 209e-12), ("8pF", 8e-12), ("1meg", 1e6),
    ("{(2k + 1k) / 3}", 1e3), ("{-1.5e-3*cscale}", -1.65e-3), ("2.2u", 2.2e-6),
])
def test_spice_value(text, expected):
    assert tetvane.spice_value(text, {"rscale": 1.2, "cscale": 1.1}) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["{750*wscale}", "{__import__('os')}", "{750**2}", "{1/0}", "abc", "{750*}"])
def test_spice_value_rejects(text):
    with pytest.raises(tetvane.BenchError):
        tetvane.spice_value(text, {"rscale": 1.0})


def test_filter_values_of_the_filter_cell():
    cells = (ROOT / "circuits/filter.sp").read_text()
    text = [line for line in cells.splitlines() if line.startswith(("R", "C"))]
    plain = tetvane.filter_values(cells, 1.0, 1.0)
    scaled = tetvane.filter_values(cells, 1.2, 0.9)
    assert len(text) == 3
    assert scaled["r_ohm"] == pytest.approx(1.2 * plain["r_ohm"])
    assert scaled["c1_f"] == pytest.approx(0.9 * plain["c1_f"])
    assert scaled["c2_f"] == pytest.approx(0.9 * plain["c2_f"])
    assert plain["c1_f"] > 10 * plain["c2_f"]


FILTER = """.subckt pump a b
Nx a b vss vss nmos_lvt l=20n nfin=1
.ends pump
.subckt filter vc vc1 vss
* a note
Rzero vc vc1 {375*rscale}
Cint vc1 vss {190p*cscale}
Cint2 vss vc1 {190p*cscale}
Cripple vc vss {16p*cscale}
.ends filter
"""


def test_filter_values_sums_capacitors_and_reads_either_node_order():
    values = tetvane.filter_values(FILTER, 1.0, 1.0)
    assert values == pytest.approx({"r_ohm": 375.0, "c1_f": 380e-12, "c2_f": 16e-12})


@pytest.mark.parametrize("change", [
    ("Rzero vc vc1", "Rzero vc vss"), ("Cripple vc vss", "Cripple vc vc1"), (".subckt filter vc vc1 vss", ".subckt filter a b c"),
    (".subckt filter", ".subckt other"), ("Rzero vc vc1 {375*rscale}\n", "Rzero vc vc1 {375*rscale}\nRtwo vc vc1 1k\n"),
    ("Cripple vc vss {16p*cscale}\n", "Cripple vc vss {16p*cscale}\nLx vc vss 1n\n"), ("Rzero vc vc1 {375*rscale}\n", ""),
    (".ends filter\n", ""),
])
def test_filter_values_rejects(change):
    with pytest.raises(tetvane.BenchError):
        tetvane.filter_values(FILTER.replace(*change), 1.0, 1.0)


# RING STEP LADDER

@pytest.mark.parametrize("step, expected", [
    (8e-12, (1.0, 0.5, 0.25)), (10.3e-12, (0.5, 0.25)), (20e-12, (0.25,)), (19.9e-12, (0.5, 0.25)), (50e-12, (0.25,)),
])
def test_first_shrinks(step, expected):
    assert tetvane.first_shrinks(step, 10e-12, (1.0, 0.5, 0.25)) == expected


@pytest.mark.parametrize("step, safe, shrinks", [
    (0.0, 10e-12, (1.0, 0.5)), (float("nan"), 10e-12, (1.0, 0.5)), (8e-12, -1.0, (1.0, 0.5)), (8e-12, 10e-12, ()),
    (8e-12, 10e-12, (0.5, 1.0)), (8e-12, 10e-12, (1.0, 2.0)), (8e-12, 10e-12, (1.0, 0.0)),
])
def test_first_shrinks_rejects(step, safe, shrinks):
    with pytest.raises(tetvane.BenchError):
        tetvane.first_shrinks(step, safe, shrinks)


def fake_ring_runs(tmp_path, monkeypatch, failures):
    """ring_level against a stand-in for ngspice: each call takes the next log line of failures (None
    passes with a 2 GHz ring at r0) and the stimuli are returned."""
    stimuli = []

    def simulate(env, run, deck, stimulus, stop, names, cells=None, scale="time"):
        stimuli.append(stimulus)
        (tmp_path / run).mkdir(exist_ok=True)
        failure = failures[len(stimuli) - 1]
        if failure is not None:
            (tmp_path / run / "ngspice.log").write_text(failure)
            raise tetvane.BenchError("stand-in failure")
        time = np.arange(0, stop, 1e-12)
        return {"time": time, "v(r0)": 0.2 * (1 + np.sin(2 * np.pi * 2e9 * time)), "v(vreg)": 0 * time, "cpu_s": 1.0}

    monkeypatch.setattr(tetvane, "simulate", simulate)
    return stimuli


MID_RUN = "doAnalyses: TRAN:  Timestep too small; time = 1e-10: trouble with node ibias"
NO_START = "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node ibias"


def test_ring_level_starts_a_coarse_run_at_the_safe_step(tmp_path, monkeypatch):
    stimuli = fake_ring_runs(tmp_path, monkeypatch, [MID_RUN, None])
    band, level, hertz, cpu = tetvane.ring_level({"dir": tmp_path}, 0, 0.4, 1e9)
    assert hertz == pytest.approx(2e9, rel=1e-3)
    assert "tmax=7.69p" in stimuli[0] and "tmax=3.85p" in stimuli[1] and cpu == 1.0


def test_ring_level_retries_a_missing_operating_point_at_the_last_step(tmp_path, monkeypatch):
    stimuli = fake_ring_runs(tmp_path, monkeypatch, [MID_RUN, NO_START, None])
    tetvane.ring_level({"dir": tmp_path}, 0, 0.4, 1e9)
    assert "tmax=3.85p" in stimuli[1] and "tmax=3.85p" in stimuli[2]
    assert ".options noopiter" not in stimuli[1] and ".options noopiter" in stimuli[2]


def test_ring_level_stops_after_the_last_retry(tmp_path, monkeypatch):
    fake_ring_runs(tmp_path, monkeypatch, [MID_RUN, NO_START, NO_START])
    with pytest.raises(tetvane.BenchError):
        tetvane.ring_level({"dir": tmp_path}, 0, 0.4, 1e9)


def test_ring_level_keeps_other_failures(tmp_path, monkeypatch):
    fake_ring_runs(tmp_path, monkeypatch, ["Error: no such vector v(r0)"])
    with pytest.raises(tetvane.BenchError):
        tetvane.ring_level({"dir": tmp_path}, 0, 0.4, 1e9)


# RING LEVELS AND CODE TABLE

@pytest.mark.parametrize("low, high", [(0.2929, 0.5240), (0.281, 0.469), (0.30, 0.45)])
def test_ring_levels(low, high):
    levels = tetvane.ring_levels(low, high)
    assert levels == sorted(levels)
    assert levels[0] <= low and levels[0] > low - 0.005
    assert levels[-1] >= high and levels[-1] < high + 0.005
    assert 0.30 in levels and 0.45 in levels
    assert max(np.diff(levels)) <= 0.04 + 1e-9


def test_code_table_reads_the_file(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    rows = ["# note", "n,band,code"] + [f"{n},{band},{n + band}" for n in (10, 12, 14, 16) for band in range(8)]
    (tmp_path / "model/icp_table.csv").write_text("\n".join(rows) + "\n")
    monkeypatch.setattr(tetvane, "REPO", tmp_path)
    table = tetvane.code_table()
    assert table["n"] == [10, 12, 14, 16]
    assert table["code"][1] == [12 + band for band in range(8)]


@pytest.mark.parametrize("edit", [
    lambda rows: rows[:-1], lambda rows: rows + ["16,7,20"], lambda rows: rows[:2] + ["10,0,x"] + rows[3:],
    lambda rows: rows[:2] + ["10,0,40"] + rows[3:], lambda rows: rows[2:], lambda rows: [],
])
def test_code_table_rejects(tmp_path, monkeypatch, edit):
    (tmp_path / "model").mkdir()
    rows = ["# note", "n,band,code"] + [f"{n},{band},{n}" for n in (10, 12, 14, 16) for band in range(8)]
    (tmp_path / "model/icp_table.csv").write_text("\n".join(edit(rows)) + "\n")
    monkeypatch.setattr(tetvane, "REPO", tmp_path)
    with pytest.raises(tetvane.BenchError):
        tetvane.code_table()


# PARAMETER FILE

def example_content():
    return json.loads((CASES / "model_params.json").read_text())


def test_write_parameters_round_trip(tmp_path):
    content = example_content()
    rings = {band: (entry["vc_v"], entry["f_hz"]) for band, entry in enumerate(content["ring"]["bands"])}
    env = {"name": "ss_hot", "vdd": 0.665}
    built = tetvane.model_parameters(
        env, "model bench, ss_hot, schematic", content["filter"],
        {**content["pump"], "vc_v": np.array(content["pump"]["vc_v"])}, content["detector"], content["preset"],
        content["regulator"], rings, content["divider"], content["table"])
    path = tetvane.write_parameters(tmp_path / "ss_hot.json", built)
    parameters = model.load_parameters(path)
    assert parameters.corner == "ss_hot"
    assert parameters.vdd == 0.665
    assert parameters.generator == "benches/tetvane.py model"
    assert parameters.r == content["filter"]["r_ohm"]
    assert parameters.reset == content["detector"]["reset_s"]
    assert np.array_equal(parameters.up.value, content["pump"]["up_a"])
    assert np.array_equal(parameters.hold_leak.value, content["pump"]["hold_leak_a"])
    assert np.array_equal(parameters.ring[6].value, content["ring"]["bands"][6]["f_hz"])
    assert parameters.code(12, 3) == content["table"]["code"][1][3]


@pytest.mark.parametrize("edit", [
    lambda content: content["detector"].update(reset_s=math.nan),
    lambda content: content["pump"].update(up_a=content["pump"]["up_a"][:-1]),
    lambda content: content["ring"]["bands"].pop(),
    lambda content: content["preset"].update(vc_v=content["preset"]["vc_v"][::-1]),
])
def test_write_parameters_refuses_a_bad_file(tmp_path, edit):
    content = example_content()
    edit(content)
    with pytest.raises(model.ModelError):
        tetvane.write_parameters(tmp_path / "bad.json", content)
    assert not (tmp_path / "bad.json").exists()


# DETECTOR EXCESS

PUMP = {"vc_v": np.array([0.30, 0.45]), "up_a": [72e-6, 66e-6], "down_a": [70e-6, 68e-6]}  # 69 and 69 uA at 0.375 V


def test_detector_excess_of_known_charges():
    # up 69 uA and down 69 uA at 0.375 V, reset 8 ps: ideal charge 69 uA times the skew
    skew = np.array([10e-12, -20e-12, 0.0, 40e-12, -5e-12])
    extra_charge = np.array([0.5e-15, -0.3e-15, 0.2e-15, 0.1e-15, -0.1e-15])
    extra = {"skew_s": skew, "charge_c": 69e-6 * skew + extra_charge}
    excess = tetvane.detector_excess({"reset_s": 8e-12}, extra, PUMP)
    order = np.argsort(skew)
    assert excess["vc_v"] == 0.375
    assert np.array_equal(excess["skew_s"], skew[order])
    assert np.allclose(excess["excess_c"], extra_charge[order], rtol=0, atol=1e-22)


def test_detector_excess_counts_the_reset_on_both_pulses():
    # unequal currents: the reset time's mismatch charge is the model's own, and not excess
    pump = {"vc_v": np.array([0.30, 0.45]), "up_a": [80e-6, 80e-6], "down_a": [60e-6, 60e-6]}
    skew = np.array([-10e-12, 10e-12])
    charge = np.array([80e-6 * 8e-12 - 60e-6 * 18e-12, 80e-6 * 18e-12 - 60e-6 * 8e-12])
    excess = tetvane.detector_excess({"reset_s": 8e-12}, {"skew_s": skew, "charge_c": charge}, pump)
    assert np.allclose(excess["excess_c"], 0.0, rtol=0, atol=1e-22)


def test_detector_excess_refuses_a_repeated_skew():
    extra = {"skew_s": np.array([0.0, 5e-12, 0.0]), "charge_c": np.zeros(3)}
    with pytest.raises(tetvane.BenchError, match="same skew"):
        tetvane.detector_excess({"reset_s": 8e-12}, extra, PUMP)


# LOCK POINTS AND THE WORST OF THEM

@pytest.fixture(scope="module")
def parameters():
    return model.load_parameters(CASES / "model_params.json")


def test_search_points_cover_every_n(parameters):
    points = tetvane.search_points(parameters)
    assert sorted({point.n for point in points}) == [10, 12, 14, 16]
    for point in points:
        assert 0.30 <= point.vc <= 0.45
        assert point.code == parameters.code(point.n, point.band)
    for n in (10, 12, 14, 16):
        ends = [point.vc for point in points if point.n == n]
        assert len(ends) % 2 == 0 and len(ends) >= 2


def test_search_points_band_meets_its_boundaries(parameters):
    at_preset = [parameters.ring_hz(band, parameters.preset_level) for band in range(8)]
    for point in tetvane.search_points(parameters):
        hertz = parameters.ring_hz(point.band, point.vc)
        boundaries = [(at_preset[point.band] + at_preset[other]) / 2 for other in (point.band - 1, point.band + 1)
                      if 0 <= other < 8]
        at_edge = point.vc in (0.30, 0.45)
        assert at_edge or min(abs(hertz / boundary - 1) for boundary in boundaries) < 1e-9


def test_loop_dynamics_names_the_worst_points(parameters, capsys):
    evaluation = tetvane.loop_dynamics(parameters)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    bandwidths = [figure.bandwidth_hz for figure in evaluation.figures]
    margins = [figure.phase_margin_deg for figure in evaluation.figures]
    assert float(printed["bandwidth_min_mhz"]) == pytest.approx(min(bandwidths) / 1e6, rel=1e-3)
    assert float(printed["bandwidth_max_mhz"]) == pytest.approx(max(bandwidths) / 1e6, rel=1e-3)
    assert float(printed["phase_margin_min_deg"]) == pytest.approx(min(margins), rel=1e-3)
    lowest = evaluation.figures[int(np.argmin(bandwidths))].point
    assert int(printed["bandwidth_min_n"]) == lowest.n
    assert int(printed["bandwidth_min_band"]) == lowest.band


# HOLD MARGIN

def test_hold_margin_picks_the_nearer_rail(parameters):
    (margin, sign, rail), duration = tetvane.hold_margin(parameters, 0.40, 1e-9)
    assert duration > 0.1
    assert rail == "vdd" and sign == 1
    assert margin == pytest.approx(0.7 - 0.47, abs=2e-3)


def test_hold_margin_of_a_low_clamp(parameters):
    content = example_content()
    content["preset"]["leak_a"] = [2.5e-6, 0.0, 0.0, -2.5e-6]
    content["preset"]["vc_v"] = [0.11, 0.12, 0.55, 0.56]
    low = model.parameters_from_dict(content)
    (margin, sign, rail), _ = tetvane.hold_margin(low, 0.40, 1e-9)
    assert (sign, rail) == (-1, "ground")
    assert margin == pytest.approx(0.12, abs=2e-3)


# LOOP RUNS

def test_next_level_first_along_the_slope_then_by_secant():
    assert tetvane.next_level([0.40], [3.9e9], 4.0e9, 20e9) == pytest.approx(0.405)
    assert tetvane.next_level([0.40, 0.405], [3.9e9, 4.01e9], 4.0e9, 20e9) == pytest.approx(0.405 - 0.01 / 22, abs=1e-6)
    assert tetvane.next_level([0.40], [4.1e9], 4.0e9, 20e9) == pytest.approx(0.395)


@pytest.mark.parametrize("volts, hertz, slope", [([], [], 1e9), ([0.4], [4e9, 4.1e9], 1e9), ([0.4], [3.9e9], -1e9),
                                                 ([0.40, 0.41], [4.0e9, 3.9e9], 1e9)])
def test_next_level_rejects(volts, hertz, slope):
    with pytest.raises(tetvane.BenchError):
        tetvane.next_level(volts, hertz, 4e9, slope)


def test_merged_table_puts_near_points_in_place():
    coarse = ([0.30, 0.40, 0.45], [2.0e9, 3.5e9, 4.5e9])
    near = ([0.38, 0.41, 0.42], [3.1e9, 3.7e9, 3.9e9])
    volts, hertz = tetvane.merged_table(coarse, near)
    assert volts == [0.30, 0.38, 0.41, 0.42, 0.45]
    assert hertz == [2.0e9, 3.1e9, 3.7e9, 3.9e9, 4.5e9]
    with pytest.raises(tetvane.BenchError):
        tetvane.merged_table(coarse, ([0.38, 0.41], [3.1e9, 4.6e9]))


def test_loop_stimulus_places_times_after_the_first_edge():
    text = tetvane.loop_stimulus({"vlock": 0.42, "fstep": 250e3}, 26e-9, 26.5e-9, 200e-9, {"tstep": 78e-9})
    values = dict(line.split()[1].split("=") for line in text.splitlines())
    assert values["tstep"] == "104000.00p"
    assert values["tfirst"] == "26000.00p" and values["thold"] == "26500.00p" and values["tstop"] == "200000p"
    assert values["fstep"] == "250000.0" and values["tmax"] == "5p"
    assert tetvane.loop_stimulus({}, 26e-9, 26.5e-9, 200e-9).count("fstep=0") == 1


def test_skew_function_steps_between_cycles():
    skews = [0, 0, -10e-12, 10e-12, 30e-12, -30e-12]
    text = tetvane.skew_function(skews, 5e-9, 4e-9)
    body = text.split("=", 1)[1].replace("50p", "50e-12").replace("tanh", "math.tanh")
    for cycle, skew in enumerate(skews):
        edge = 5e-9 + cycle * 4e-9
        assert eval(body, {"math": math, "t": edge}) == pytest.approx(skew, abs=1e-15)


def test_settle_cycles_of_the_example_loop(parameters):
    cycles = tetvane.settle_cycles(parameters, 7, 14)
    state = model.lock_state(parameters, 16, 7)
    rises, falls = model.reference_edges(parameters.divider_delay, 100, 4e-9, step_index=1, phase_step=50e-12)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + 1e-9, **state)
    assert 2 < cycles < 60
    assert np.all(np.abs(run.phase_error[cycles:]) <= 12.5e-12)
    assert abs(run.phase_error[cycles - 1]) > 12.5e-12


def test_loop_stimulus_lets_the_deck_find_its_edge():
    text = tetvane.loop_stimulus({}, tetvane.REFERENCE_OFF, tetvane.REFERENCE_OFF, 70e-9,
                                 find_edge=(50e-12, 22e-12, 39e-9))
    assert ".csparam findedge=1\n" in text and ".csparam lag=5.000000e-11\n" in text
    assert ".csparam receiver=2.200000e-11\n" in text and ".csparam length=3.900000e-08\n" in text
    assert ".csparam findedge=0\n" in tetvane.loop_stimulus({}, 26e-9, 26.5e-9, 200e-9)


def own_edge_wave(first_edge, placed, held):
    """A run whose fb rises at first_edge, and whose deck set its edge nodes to placed and held there."""
    time = np.arange(0, 66e-9, 1e-12)
    fb = np.where((time > 1e-9) & (time < 1.5e-9) | (time > first_edge), 0.7, 0.0)
    node = lambda value: np.where(time < first_edge + 2e-12, 0.0, (value - tetvane.REFERENCE_OFF) * 1e9)
    return {"time": time, "v(fb)": fb, "v(firstedge)": node(placed), "v(holdend)": node(held), "cpu_s": 1.0}


@pytest.mark.parametrize("shift, passes", [(0.0, True), (2e-12, False), (-2e-12, False)])
def test_own_edge_loop_checks_the_deck_placing(tmp_path, monkeypatch, shift, passes):
    edge, lag, receiver = 25.1895e-9 - 0.5e-12, 50e-12, 22e-12
    wave = own_edge_wave(edge + 0.5e-12, edge + 0.5e-12 + lag - receiver + shift, edge + 0.5e-12 + 0.5e-9)
    monkeypatch.setattr(tetvane, "receiver_delay", lambda env: (receiver, 0.0))
    monkeypatch.setattr(tetvane, "copy_files", lambda env, folder, files: None)
    monkeypatch.setattr(tetvane, "simulate", lambda *args, **kwargs: dict(wave))
    env = {"vdd": 0.7, "dir": tmp_path}
    if passes:
        data, _ = tetvane.own_edge_loop(env, "ten", {}, 25e-9, lag, 39e-9)
        assert data["first_edge"] == pytest.approx(25.1895e-9, abs=1e-15)
        assert data["tfirst"] - data["first_edge"] == pytest.approx(lag - receiver, abs=1e-15)
    else:
        with pytest.raises(tetvane.BenchError, match="placed the reference"):
            tetvane.own_edge_loop(env, "ten", {}, 25e-9, lag, 39e-9)


def test_own_edge_loop_refuses_a_reference_before_the_edge(tmp_path, monkeypatch):
    monkeypatch.setattr(tetvane, "receiver_delay", lambda env: (40e-12, 0.0))
    with pytest.raises(tetvane.BenchError, match="before the run can find"):
        tetvane.own_edge_loop({"vdd": 0.7, "dir": tmp_path}, "ten", {}, 25e-9, 50e-12, 39e-9)


def test_own_edge_loop_refuses_a_run_with_no_edge(tmp_path, monkeypatch):
    wave = own_edge_wave(60e-9, 60e-9, 60e-9)
    monkeypatch.setattr(tetvane, "receiver_delay", lambda env: (22e-12, 0.0))
    monkeypatch.setattr(tetvane, "copy_files", lambda env, folder, files: None)
    monkeypatch.setattr(tetvane, "simulate", lambda *args, **kwargs: dict(wave))
    with pytest.raises(tetvane.BenchError, match="no feedback edge"):
        tetvane.own_edge_loop({"vdd": 0.7, "dir": tmp_path}, "ten", {}, 25e-9, 50e-12, 39e-9)
