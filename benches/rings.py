"""Ring runs on the spacing deck and the search for the band and control voltage that give 4.0 GHz."""

import math
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import tetvane  # noqa: E402
from tetvane import BenchError, emit  # noqa: E402

TARGET_HZ = 16 * tetvane.REFERENCE_HZ
PERIOD = 1 / TARGET_HZ
PRESET_LEVEL = 0.375  # middle of the control window, where the band search counts
FIRST_BAND = 6
RATIO_SPREAD = 0.05
FREQUENCY_TOLERANCE = 5e-3
SEARCH_RUNS = 7
COARSE_STEP = PERIOD / 50
# The bank's off plates take several ns to settle after a band change, and the frequency drifts
# with them. A run in a new band settles FIRST_SETTLE, one that follows another at a new
# control voltage NEXT_SETTLE.
FIRST_SETTLE = 2e-9
POWER_UP = 0.5e-9  # supply ramp of a run from the ring's start state
POWER_ON = -5e-9  # and of a run that continues from a state
NEXT_SETTLE = 1e-9
MEASURED_CYCLES = 3
COPIES = {"clkswitch": ("clkswitch0", "clkswitch90"), "outbuf": ("outbuf0", "outbuf90")}
DECK = "spacing.sp"
NAMES = ["time", "v(clk0)", "v(clk90)", "v(t0)", "v(t2)", *(f"v(ph{k})" for k in range(8))]
# nodes that a source sets, and those that follow the band
DRIVEN = re.compile(r"^(vdd|vc|en|refsource|selectsource|offsource|band\dsource)$")
BAND_NODES = re.compile(r"^(band\d|xring\.en\d|xring\.xbank\d\.bot\d)$")
# the bias, regulator, ring, taps and the loads on the taps, named alike in every deck that runs them
OSCILLATOR_NODES = re.compile(r"^(vbn|vbpcp|vbncp|vreg|r\d|t\d|d2|x(bias|regulator|ring|taps|div2|load\d|switchload\d)\..+)$")


# CELLS AND STATE

def own_copies(cells):
    """The cell netlist with a copy of the clock switch and the buffer for each of their instances."""
    added = []
    for cell, copies in COPIES.items():
        found = re.search(rf"^\.subckt {cell} .*?^\.ends\b[^\n]*\n", cells, flags=re.M | re.S)
        if not found:
            raise BenchError(f"no subcircuit {cell} in the cell netlist")
        for copy in copies:
            text = re.sub(rf"^\.subckt {cell} ", f".subckt {copy} ", found.group(0), flags=re.M)
            added.append(re.sub(r"^\.ends\b[^\n]*", f".ends {copy}", text, flags=re.M))
    return cells.rstrip("\n") + "\n" + "".join(added)


def ring_start(level):
    """The ring in its running mode, with its start-up kick already let go."""
    return f".ic v(r0)=0 v(r4)={level} v(r1)=0 v(r5)={level} v(xring.xkick.kick)={level}\n"


def plates(level, band):
    """The bank's bottom plates: at VC for the band's off capacitors, at ground for the others."""
    lines = []
    for node in range(8):
        values = " ".join(f"v(xring.xbank{node}.bot{bit})={level if (band >> bit) & 1 else 0}" for bit in range(3))
        lines.append(f".ic {values}\n")
    return "".join(lines)


def carried_state(text, new_band):
    """A run's last node voltages as .ic lines, less the nodes that a source sets and, for a new band, those
    that follow the band."""
    kept = [line for node, line in tetvane.state_nodes(text)
            if not (DRIVEN.match(node) or (new_band and BAND_NODES.match(node)))]
    if len(kept) < 100:
        raise BenchError(f"only {len(kept)} node voltages in the state")
    return "\n".join(kept) + "\n"


def oscillator_state(text):
    """The .ic lines of a state for the bias, regulator, ring, taps and tap loads alone."""
    nodes = tetvane.state_nodes(text)
    kept = [line for node, line in nodes if OSCILLATOR_NODES.match(node)]
    missing = [node for node in ("vreg", "vbn", "r0", "r4", "t0", "t4", "xring.xkick.kick")
               if node not in {name for name, _ in nodes}]
    if missing or len(kept) < 60:
        raise BenchError(f"the state holds {len(kept)} oscillator nodes and lacks {', '.join(missing) or 'none'}")
    return "\n".join(kept) + "\n"


# RUNS

def run(env, name, cells, band, level, state, shift, length, step, power=POWER_ON):
    """One run of the spacing deck from state, with the reference shift seconds on and the supply ramp at
    power: its waveforms and its last state. A run that powers up starts with no operating point."""
    # whole picoseconds, because ngspice may stop a few fs short of a finer stop time
    length = math.ceil(length * 1e12 - 1e-6) * 1e-12
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "state.spice").write_text(state)
    end = folder / "state_end.spice"
    if end.exists():
        end.unlink()
    values = dict(tetvane.band_values(band), vlevel=f"{level:.6f}", tshift=f"{shift * 1e12:.3f}p",
                  tpower=f"{power * 1e12:.0f}p", fromzero=int(power > 0), tstop=f"{length * 1e12:.0f}p",
                  tmax=f"{step * 1e12:.4f}p")
    data = tetvane.simulate(env, name, DECK, tetvane.params_stimulus(values), length, NAMES, cells=cells)
    if not end.is_file():
        raise BenchError(f"{name}: ngspice wrote no end state")
    return data, end.read_text(), length


def frequency(env, data, settle):
    return measure.frequency(data["time"], data["v(t0)"], env["vdd"] / 2, start=settle)


def coarse_length(settle, hertz):
    return settle + (MEASURED_CYCLES + 1.5) / hertz


def search(env, cells, prefix=""):
    """The band that the search keeps for N = 16 and the control voltage at which it gives 4.0 GHz.

    The band is the one nearest the target at the middle of the window, the rule of the band
    search. Each run continues from the state of the one before, so the bank settles along the
    way; a new band starts from its plates at VC.
    """
    cpu, runs, shown = 0.0, 0, {}
    state, shift, band = ring_start(PRESET_LEVEL) + plates(PRESET_LEVEL, FIRST_BAND), 0.0, FIRST_BAND
    hertz = TARGET_HZ

    # BAND
    # A neighbour is run only if its frequency, scaled from this band's by the typical ratio of the
    # two, could lie nearer the target. The ratios move under 1% over the corners.
    while True:
        length = coarse_length(FIRST_SETTLE, hertz)
        data, end, length = run(env, f"{prefix}search_band{band}_vc{PRESET_LEVEL * 1e4:.0f}", cells, band,
                                PRESET_LEVEL, state, shift, length, COARSE_STEP, POWER_ON if shown else POWER_UP)
        cpu, runs, shift = cpu + data["cpu_s"], runs + 1, shift + length
        hertz = frequency(env, data, FIRST_SETTLE)
        shown[band] = (hertz, (data, end, length), shift)
        emit(f"band{band}_preset_ghz", hertz / 1e9)
        neighbour = band + (1 if hertz < TARGET_HZ else -1)
        if not 0 <= neighbour < 8 or neighbour in shown:
            break
        guess = hertz * tetvane.TYPICAL_HZ[neighbour] / tetvane.TYPICAL_HZ[band]
        if abs(guess - TARGET_HZ) > abs(hertz - TARGET_HZ) + RATIO_SPREAD * TARGET_HZ:
            break
        state = carried_state(end, new_band=True) + plates(PRESET_LEVEL, neighbour)
        band = neighbour
    band = min(shown, key=lambda tried: abs(shown[tried][0] - TARGET_HZ))
    hertz, (data, end, length), shift = shown[band]

    # CONTROL VOLTAGE
    volts, found = [PRESET_LEVEL], [hertz]
    slope = hertz / (PRESET_LEVEL - 0.19)  # the ring's frequency rises about as VC - 0.19 V
    while abs(found[-1] / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        if runs >= SEARCH_RUNS:
            raise BenchError(f"no control voltage within {FREQUENCY_TOLERANCE:.0e} of 4.0 GHz in band {band} after "
                             f"{runs} runs: {list(zip(volts, found))}")
        level = tetvane.next_level(volts, found, TARGET_HZ, slope)
        if not tetvane.WINDOW[0] <= level <= tetvane.WINDOW[1]:
            raise BenchError(f"band {band} needs {level:.4f} V for 4.0 GHz, outside the control window")
        length = coarse_length(NEXT_SETTLE, found[-1])
        data, end, length = run(env, f"{prefix}search_band{band}_vc{level * 1e4:.1f}", cells, band, level,
                                carried_state(end, new_band=False), shift, length, COARSE_STEP)
        cpu, runs, shift = cpu + data["cpu_s"], runs + 1, shift + length
        volts.append(level)
        found.append(frequency(env, data, NEXT_SETTLE))
    return band, volts[-1], found[-1], (data, end, length), shift, runs, cpu
