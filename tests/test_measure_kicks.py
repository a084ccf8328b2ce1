import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure
from measure import MeasureError

PS = 1e-12
FS = 1e-15
PERIOD = 250 * PS


# READ_RAW
# The layout of an ngspice ASCII noise plot, with one device's generators (one name repeated)

NOISE_TEXT = """Title: noise of a held inverter
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.x1.n1\tvoltage-density
\t3\tonoise_n.x1.n1_1overf\tvoltage-density
\t4\tonoise_n.x1.n1_id\tvoltage-density
\t5\tonoise_n.x1.n1_id\tvoltage-density
Values:
 0\t1.000000000000000e+03
\t2.913338259616243e-10
\t5.929933607336776e-13
\t5.503502048444133e-13
\t0.000000000000000e+00
\t2.208070383050973e-13
 1\t4.000000000000000e+09
\t2.733016731284847e-12
\t2.208072771546430e-13
\t2.751751024222067e-16
\t0.000000000000000e+00
\t2.208070383050973e-13
"""


def test_read_raw_noise_output(tmp_path):
    (tmp_path / "noise.raw").write_text(NOISE_TEXT)
    raw = measure.read_raw(tmp_path / "noise.raw")
    assert raw["frequency"] == pytest.approx([1e3, 4e9])
    assert raw["onoise_spectrum"] == pytest.approx([2.913338259616243e-10, 2.733016731284847e-12])
    assert raw["onoise_n.x1.n1_1overf"][0] == pytest.approx(5.503502048444133e-13)
    # the repeated generator name keeps its first vector
    assert raw["onoise_n.x1.n1_id"] == pytest.approx([0.0, 0.0])


@pytest.mark.parametrize("change", [
    ("Values:\n", "Numbers:\n"),
    ("Flags: real", "Flags: complex"),
    ("No. Variables: 6", "No. Variables: 7"),
    ("No. Points: 2", "No. Points: 3"),
    ("\t2.208070383050973e-13\n 1", "\tnan\n 1"),
    ("\t2.208070383050973e-13\n 1", "\tmany\n 1"),
])
def test_read_raw_rejects_garbled_files(tmp_path, change):
    path = tmp_path / "noise.raw"
    assert change[0] in NOISE_TEXT
    path.write_text(NOISE_TEXT.replace(*change, 1))
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")


# KICK SHIFTS

def copies(starts, shifts, sets=4, stop=None, ringing=0.0):
    """Crossing sets of a reference copy on a grid and of a kicked copy that moves by each shift at its kick,
    with ringing of that size in the first 0.5 period after each kick."""
    stop = stop or starts[-1] + 2 * PERIOD
    reference, kicked = [], []
    for index in range(sets):
        grid = np.arange(index * PERIOD / sets, stop, PERIOD)
        moved = grid.copy()
        for start, shift in zip(starts, shifts):
            after = grid >= start
            moved[after] += shift
            near = after & (grid < start + 0.5 * PERIOD)
            moved[near] += ringing
        reference.append(grid)
        kicked.append(moved)
    return kicked, reference


def test_kick_shifts_are_read_in_both_directions():
    starts = np.array([1.0, 2.3, 3.6, 4.9]) * 1e-9
    shifts = np.array([150, -80, 0.0, -320]) * FS
    kicked, reference = copies(starts, shifts, ringing=40 * FS)
    found = measure.kick_shifts(kicked, reference, starts, 0.9 * PERIOD, 10 * FS)
    assert found == pytest.approx(shifts, abs=1e-20)


def test_kick_shifts_fail_where_a_kick_has_not_settled():
    starts = np.array([1.0, 2.3]) * 1e-9
    kicked, reference = copies(starts, [100 * FS, 100 * FS], ringing=40 * FS)
    with pytest.raises(MeasureError, match="still spread"):
        measure.kick_shifts(kicked, reference, starts, 0.3 * PERIOD, 10 * FS)


def test_kick_shifts_fail_without_crossings_after_the_last_kick():
    starts = np.array([1.0, 2.3]) * 1e-9
    kicked, reference = copies(starts, [100 * FS, 100 * FS], sets=1, stop=2.3e-9 + 0.95 * PERIOD)
    with pytest.raises(MeasureError, match="at least 2"):
        measure.kick_shifts(kicked, reference, starts, 0.9 * PERIOD, 10 * FS)


def test_kick_shifts_fail_on_unpaired_copies():
    starts = np.array([1.0, 2.3]) * 1e-9
    kicked, reference = copies(starts, [100 * FS, 100 * FS])
    with pytest.raises(MeasureError):
        measure.kick_shifts(kicked[:-1], reference, starts, 0.9 * PERIOD, 10 * FS)
    kicked[0] = kicked[0][1:]
    kicked[1] = kicked[1][2:]
    with pytest.raises(MeasureError):
        measure.kick_shifts(kicked, reference, starts, 0.9 * PERIOD, 10 * FS)


def test_kick_phases():
    rises = 0.2e-9 + PERIOD * np.arange(10)
    phases = measure.kick_phases(rises[3] + np.array([0.0, 0.25, 0.9]) * PERIOD, rises)
    assert phases == pytest.approx([0.0, 0.25, 0.9])
    with pytest.raises(MeasureError):
        measure.kick_phases([0.1e-9], rises)
