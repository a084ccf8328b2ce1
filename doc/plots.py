#!/usr/bin/env python3
"""Draw the datasheet plots from the ring, loop and model bench runs at the typical corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent


def newest(build, bench, name):
    found = sorted(Path(build).glob(f"*/spec/{bench}/tt/{name}"), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"error: no {bench}/tt/{name} under {build}; run the {bench} bench at tt first")
    return found[-1]


def tuning(curves, out):
    data = np.loadtxt(curves)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in range(8):
        rows = data[data[:, 0] == band]
        rows = rows[np.argsort(rows[:, 1])]
        axes.plot(rows[:, 1], rows[:, 2] / 1e9, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(2.5, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("VC (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Tuning curves, ring bench, tt, schematic", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(phase, control, out):
    error = np.loadtxt(phase)
    vc = np.loadtxt(control)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=110, sharex=True)
    top.plot(vc[:, 0] * 1e9, vc[:, 1] * 1e3, linewidth=0.8)
    top.set_ylabel("VC (mV)")
    top.grid(alpha=0.3)
    bottom.plot(error[:, 0] * 1e9, error[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.8)
    bottom.axhspan(-25, 25, color="0.9", zorder=0)
    bottom.set_ylabel("feedback - reference (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title("Lock transient, loop bench, tt, schematic (whole loop on transistors)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def model_lock(control, phase, bands, out):
    vc = np.loadtxt(control)
    error = np.loadtxt(phase)
    changes = np.loadtxt(bands, ndmin=2)
    with open(bands) as handle:
        events = dict(field.split("=") for field in handle.readline().lstrip("# ").split()[2:])
    closed, locked = float(events["close_s"]), float(events["lock_s"])
    end = vc[-1, 0]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5, 5.4), dpi=110, sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 1.2, 3]})
    top.plot(vc[:, 0] * 1e6, vc[:, 1] * 1e3, linewidth=0.8)
    top.set_ylabel("VC (mV)")
    steps = np.vstack([changes, [end, changes[-1, 1]]])
    middle.step(steps[:, 0] * 1e6, steps[:, 1], where="post", linewidth=0.8)
    middle.set_ylabel("band")
    middle.set_ylim(-0.5, 7.5)
    middle.set_yticks([0, 2, 4, 6])

    # The phase error means something only once the loop is closed.
    after = error[:, 0] >= closed
    bottom.plot(error[after, 0] * 1e6, error[after, 1] * 1e12, marker=".", markersize=2, linewidth=0.6)
    bottom.axhspan(-25, 25, color="0.9", zorder=0)
    bottom.set_ylabel("feedback - reference (ps)")
    bottom.set_xlabel("time from reset release (us), LOCK at the dashed line")
    for axes in (top, middle, bottom):
        axes.axvline(locked * 1e6, color="0.5", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3)
    top.set_title("Cold start at N = 16, loop model with the logic, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(table, out):
    with open(table) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    names = lines[0].strip().split(",")
    data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    columns = dict(zip(names, data.T))
    labels = {"ring": "ring", "regulator": "regulator (VREG)", "resistor": "filter resistor",
              "pump": "pump", "reference_path": "receiver, detector, dividers"}
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    axes.semilogx(columns["f_hz"], columns["ring_free"], color="0.6", linestyle=":", linewidth=1,
                  label="ring, free-running")
    for name, label in labels.items():
        axes.semilogx(columns["f_hz"], columns[name], linewidth=1, label=label)
    axes.semilogx(columns["f_hz"], columns["total"], color="k", linewidth=1.6, label="total")
    axes.set_xlim(columns["f_hz"][0], columns["f_hz"][-1])
    axes.set_ylim(max(np.min(columns["total"]) - 40, -180), np.max(columns["ring_free"][columns["f_hz"] >= 1e5]) + 10)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at 4.0 GHz by source, model bench, tt (estimate)", fontsize=9)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="folder holding the sign-off runs, e.g. build/signoff")
    parser.add_argument("plots", nargs="*", default=["tuning", "lock"], help="tuning, lock or model")
    args = parser.parse_args()
    for name in args.plots:
        if name == "tuning":
            tuning(newest(args.build, "ring", "curves.csv"), HERE / "tuning_tt.png")
        elif name == "lock":
            lock(newest(args.build, "loop", "phase_error.csv"), newest(args.build, "loop", "control.csv"),
                 HERE / "lock_tt.png")
        elif name == "model":
            model_lock(newest(args.build, "model", "model_lock.csv"), newest(args.build, "model", "model_lock_phase.csv"),
                       newest(args.build, "model", "model_lock_band.csv"), HERE / "model_lock_tt.png")
            phase_noise(newest(args.build, "model", "phase_noise.csv"), HERE / "phase_noise_tt.png")
        else:
            sys.exit(f"error: no plot named {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
