import json
from pathlib import Path

import numpy as np
import pytest

import model
from model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
EXAMPLE = CASES / "model_params.json"


def example():
    return json.loads(EXAMPLE.read_text())


def written(tmp_path, data, text=None):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data) if text is None else text)
    return path


def test_example_loads():
    parameters = model.load_parameters(EXAMPLE)
    assert parameters.r == 375 and parameters.c1 == 380e-12 and parameters.c2 == 16e-12
    assert parameters.icp(0.40, 14) == pytest.approx(70e-6)
    assert parameters.icp(0.40, 7) == pytest.approx(35e-6)
    assert parameters.ring_hz(5, 0.40) == pytest.approx(4.29e9)
    assert parameters.code(16, 7) == 14


def test_kvco_is_the_table_slope():
    parameters = model.load_parameters(EXAMPLE)
    table = parameters.ring[5]
    slope = (table.value[12] - table.value[11]) / (table.vc[12] - table.vc[11])
    assert parameters.kvco(5, 0.395) == pytest.approx(slope, rel=1e-12)
    assert parameters.kvco(5, 0.60) == 0.0


def test_lock_voltage_inverts_the_table():
    parameters = model.load_parameters(EXAMPLE)
    vc = parameters.lock_voltage(16, 5)
    assert parameters.ring_hz(5, vc) == pytest.approx(4.0e9, rel=1e-12)
    with pytest.raises(ModelError, match="cannot reach"):
        parameters.lock_voltage(40, 0)


def test_missing_file(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_json():
    with pytest.raises(ModelError, match="bad JSON"):
        model.load_parameters(CASES / "model_garbled.json")


def test_missing_key(tmp_path):
    data = example()
    del data["pump"]["down_a"]
    with pytest.raises(ModelError, match=r"missing key pump\.down_a"):
        model.load_parameters(written(tmp_path, data))


def test_extra_key(tmp_path):
    data = example()
    data["filter"]["r2_ohm"] = 100.0
    with pytest.raises(ModelError, match=r"unknown key filter\.r2_ohm"):
        model.load_parameters(written(tmp_path, data))


def test_nan(tmp_path):
    text = EXAMPLE.read_text().replace('"r_ohm": 375.0', '"r_ohm": NaN')
    with pytest.raises(ModelError, match=r"filter\.r_ohm is not a finite number"):
        model.load_parameters(written(tmp_path, None, text))


def test_infinite_table_entry(tmp_path):
    data = example()
    data["pump"]["up_a"][2] = float("inf")
    with pytest.raises(ModelError, match=r"pump\.up_a\[2\] is not a finite number"):
        model.load_parameters(written(tmp_path, data))


def test_table_not_ascending(tmp_path):
    data = example()
    data["ring"]["bands"][3]["vc_v"][4], data["ring"]["bands"][3]["vc_v"][5] = \
        data["ring"]["bands"][3]["vc_v"][5], data["ring"]["bands"][3]["vc_v"][4]
    with pytest.raises(ModelError, match=r"ring\.bands\[3\]\.vc_v is not ascending at index 5"):
        model.load_parameters(written(tmp_path, data))


def test_lengths_disagree(tmp_path):
    data = example()
    data["preset"]["leak_a"].append(0.0)
    with pytest.raises(ModelError, match=r"preset\.leak_a has 5 values for 4"):
        model.load_parameters(written(tmp_path, data))


def test_band_count(tmp_path):
    data = example()
    data["ring"]["bands"].pop()
    with pytest.raises(ModelError, match="must list 8 bands"):
        model.load_parameters(written(tmp_path, data))


def test_wrong_format(tmp_path):
    data = example()
    data["format"] = "tetvane-model-1"
    with pytest.raises(ModelError, match="format"):
        model.load_parameters(written(tmp_path, data))


def test_negative_capacitor(tmp_path):
    data = example()
    data["filter"]["c2_f"] = -16e-12
    with pytest.raises(ModelError, match=r"filter\.c2_f must be positive"):
        model.load_parameters(written(tmp_path, data))


def test_code_table_shape(tmp_path):
    data = example()
    data["table"]["code"][1] = data["table"]["code"][1][:7]
    with pytest.raises(ModelError, match=r"table\.code\[1\] must list 8 codes"):
        model.load_parameters(written(tmp_path, data))


def test_hold_leakage_replaced():
    parameters = model.load_parameters(EXAMPLE).with_hold_leakage(-10e-9)
    assert np.all(parameters.hold_leak(np.array([0.0, 0.3, 0.7])) == -10e-9)
    scalars, flat, starts, lengths = parameters.packed
    assert lengths[4] == 2 and np.all(flat[starts[4]:starts[4] + 2] == -10e-9)


# DETECTOR EXCESS
def test_excess_follows_the_curve_and_the_current():
    data = example()
    data["detector"].update(skew_s=[-40e-12, 0.0, 40e-12], excess_c=[-0.3e-15, 0.1e-15, 0.5e-15])
    parameters = model.parameters_from_dict(data)
    assert parameters.excess(20e-12, 0.375, 14) == pytest.approx(0.3e-15, rel=1e-12, abs=0)
    assert parameters.excess(-20e-12, 0.375, 14) == pytest.approx(-0.1e-15, rel=1e-12, abs=0)
    assert parameters.excess(-90e-12, 0.375, 14) == pytest.approx(-0.3e-15, rel=1e-12, abs=0)
    assert parameters.excess(20e-12, 0.375, 7) == pytest.approx(0.15e-15, rel=1e-12, abs=0)
    # mean current 70.025 uA at 0.40 V against 70.0375 uA at 0.375 V
    assert parameters.excess(20e-12, 0.40, 14) == pytest.approx(0.3e-15 * 70.025 / 70.0375, rel=1e-12, abs=0)


def test_old_format_with_a_constant_charge(tmp_path):
    data = example()
    del data["detector"]["skew_s"], data["detector"]["excess_c"], data["detector"]["vc_v"]
    data["detector"]["charge_c"] = 0.2e-15
    with pytest.raises(ModelError, match=r"missing key detector\.vc_v, detector\.skew_s, detector\.excess_c"):
        model.load_parameters(written(tmp_path, data))


@pytest.mark.parametrize("edit, message", [
    (lambda detector: detector.update(skew_s=[1e-10, -1e-10]), r"detector\.skew_s is not ascending at index 1"),
    (lambda detector: detector.update(skew_s=[-1e-10, -1e-10]), r"detector\.skew_s is not ascending"),
    (lambda detector: detector.update(excess_c=[0.0, 0.0, 0.0]), r"detector\.excess_c has 3 values for 2"),
    (lambda detector: detector.update(excess_c=[0.0, float("nan")]), r"detector\.excess_c\[1\] is not a finite"),
    (lambda detector: detector.update(excess_c=[0.0]), r"detector\.excess_c must be a list of at least two"),
    (lambda detector: detector.update(excess_c="0.0 0.0"), r"detector\.excess_c must be a list"),
    (lambda detector: detector.update(vc_v=0.6), r"detector\.vc_v \(0\.6\) lies outside the pump's table"),
])
def test_garbled_excess_curve(tmp_path, edit, message):
    data = example()
    edit(data["detector"])
    with pytest.raises(ModelError, match=message):
        model.load_parameters(written(tmp_path, data))


def test_excess_needs_a_pump_current(tmp_path):
    data = example()
    data["pump"]["up_a"] = [0.0] * len(data["pump"]["vc_v"])
    data["pump"]["down_a"] = [0.0] * len(data["pump"]["vc_v"])
    with pytest.raises(ModelError, match="no current at detector.vc_v"):
        model.load_parameters(written(tmp_path, data))
