import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "model_params.json"


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def test_lock_point_table():
    result = command(EXAMPLE)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    rows = [line.split() for line in lines[2:] if line.split() and line.split()[0].isdigit()]
    assert len(rows) == 32
    assert {int(row[0]) for row in rows} == {10, 12, 14, 16}
    n16_band7 = next(row for row in rows if row[:2] == ["16", "7"])
    assert float(n16_band7[2]) == pytest.approx(0.3764, abs=1e-4)
    assert int(n16_band7[3]) == 14
    assert any(line.startswith("smallest bandwidth") for line in lines)
    assert any(line.startswith("smallest phase margin") for line in lines)


def test_phase_step_csv(tmp_path):
    path = tmp_path / "step.csv"
    result = command(EXAMPLE, "--phase-step", "20e-12", "--settle", "50", "--cycles", "400",
                     "--csv", path)
    assert result.returncode == 0, result.stderr
    assert "phase step 20 ps" in result.stdout
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 450
    first = next(row for row in rows if row["cycle"] == "0")
    assert float(first["phase_error_s"]) == pytest.approx(-20e-12, abs=0.2e-12)
    assert abs(float(rows[-1]["phase_error_s"])) < 0.5e-12


def test_missing_file_fails(tmp_path):
    result = command(tmp_path / "absent.json")
    assert result.returncode == 1
    assert "no such parameter file" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["--phase-step", "50e-12", "--n", "18", "--code", "14"], "not a ratio the divider sets"),
    (["--phase-step", "1e-6"], "under half a reference period"),
    (["--phase-step=-3e-9"], "under half a reference period"),
    (["--phase-step", "50e-12", "--settle", "5"], "at least 20"),
    (["--phase-step", "50e-12", "--cycles", "5"], "at least 20"),
    (["--phase-step", "50e-12", "--band", "9"], "band 9 does not exist"),
    (["--phase-step", "50e-12", "--band", "-1"], "band -1 does not exist"),
    (["--phase-step", "50e-12", "--code", "0"], "pump code 0"),
    (["--frequency-step=-1"], "between -1 and 1"),
    (["--phase-step", "50e-12", "--tolerance", "-1"], "above zero"),
])
def test_bad_step_options_are_refused(arguments, message):
    result = command(EXAMPLE, *arguments)
    assert result.returncode == 1
    assert message in result.stderr and "Traceback" not in result.stderr
    assert "nan" not in result.stdout


def test_a_step_the_loop_cannot_follow_fails():
    result = command(EXAMPLE, "--frequency-step", "0.5", "--settle", "20", "--cycles", "100")
    assert result.returncode == 1
    assert "lost lock" in result.stderr and "Traceback" not in result.stderr
    assert "nan" not in result.stdout


def test_a_run_that_ends_unsettled_fails():
    result = command(EXAMPLE, "--phase-step", "50e-12", "--settle", "20", "--cycles", "20",
                     "--tolerance", "1e-15")
    assert result.returncode == 1
    assert "raise --cycles" in result.stderr and "Traceback" not in result.stderr
