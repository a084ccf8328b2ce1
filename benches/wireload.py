#!/usr/bin/env python3
"""Each bench's rows at one corner with the estimated wire loads as drawn and doubled."""

import argparse
import csv
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

BENCHES = ("ring", "regulator", "pump", "preset")


def rows(config):
    """Limits of every row, from the configuration and the files it includes."""
    found = {}
    pending = [Path(config)]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        for row in data.get("spec", []):
            found[row["name"]] = row
    return found


def run(config, bench, corner, wscale):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"wscale={wscale}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"error: {' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    found = sorted(Path("build/signoff").glob(f"*.sim.{bench}/spec/values.csv"), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"error: {' '.join(command)} left no values.csv")
    kept = Path("build/wireload") / f"{bench}_{corner}_w{wscale}.csv"
    kept.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(found[-1], kept)
    with open(kept) as handle:
        values = {line["row"]: float(line["value"]) for line in csv.DictReader(handle)}
    if not values:
        sys.exit(f"error: {' '.join(command)} measured no row")
    return values


def margin(row, value):
    """Distance to the nearer limit, positive when met."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("corner")
    parser.add_argument("--bench", action="append", help="bench to run (default: ring, pump, preset)")
    args = parser.parse_args()
    limits = rows(args.config)
    print(f"{'row':28} {'wscale 1':>12} {'wscale 2':>12} {'margin 1':>12} {'margin 2':>12}")
    for bench in args.bench or BENCHES:
        plain = run(args.config, bench, args.corner, 1)
        doubled = run(args.config, bench, args.corner, 2)
        for name in plain:
            if name not in doubled:
                sys.exit(f"error: row {name} was measured with wscale 1 but not 2")
            row = limits[name]
            print(f"{name:28} {plain[name]:12.4g} {doubled[name]:12.4g} "
                  f"{margin(row, plain[name]):12.4g} {margin(row, doubled[name]):12.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
