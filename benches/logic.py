#!/usr/bin/env python3

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cosim  # noqa: E402

PARAMETERS = ROOT / "model/params/tt.json"
LOCK_CASES = {"cold_start_n10": "n10", "cold_start_n12": "n12", "cold_start_n14": "n14", "cold_start_n16": "n16",
              "band_edge_low": "edge_low", "band_edge_high": "edge_high"}


class BenchError(Exception):
    """A result the bench cannot judge."""


def emit(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def figures(results):
    """The bench's figures from the cases' results; every case that fails counts once."""
    if "reset" not in results or "reset_unknowns" not in results["reset"]["figures"]:
        raise BenchError("the reset case gave no count of unknown outputs")
    values = {
        "failures": sum(1 for result in results.values() if not result["passed"]),
        "reset_unknowns": results["reset"]["figures"]["reset_unknowns"],
    }
    for case, label in LOCK_CASES.items():
        lock_time = results.get(case, {}).get("figures", {}).get("lock_time_s")
        if lock_time is not None:
            values[f"lock_time_{label}_us"] = lock_time * 1e6
    relock = results.get("reference_loss", {}).get("figures", {}).get("relock_time_s")
    if relock is not None:
        values["relock_time_us"] = relock * 1e6
    return values


def main():
    parser = argparse.ArgumentParser(description="The logic in Icarus, closed around the loop model.")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="model parameter file")
    parser.add_argument("--cases", help="comma-separated case names (default: all)")
    args = parser.parse_args()

    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")) / "cosim"
    cases = cosim.CASES
    if args.cases:
        wanted = args.cases.split(",")
        cases = [case for case in cosim.CASES if case["name"] in wanted]
        if len(cases) != len(wanted):
            print(f"error: unknown case in {args.cases}", file=sys.stderr)
            return 1
    try:
        results = cosim.run(args.parameters, cases, workdir)
        values = figures(results)
    except (cosim.CosimError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, result in results.items():
        state = "pass" if result["passed"] else "FAIL: " + "; ".join(result["failures"])
        print(f"{name}: {state}", file=sys.stderr)
    for name, value in values.items():
        emit(name, value, "{:d}" if isinstance(value, int) else "{:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", usage.ru_utime + usage.ru_stime, "{:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
