import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TOP = "tetvane_logic"
ICARUS_MAJOR = 13
PERIOD = 4e-9

# Reference disturbances come at fixed times, well after a cold start has locked.
DISTURB = 3e-6

CASES = [
    {"name": "reset", "kind": "reset"},
    {"name": "cold_start_n10", "kind": "cold_start", "n": 10},
    {"name": "cold_start_n12", "kind": "cold_start", "n": 12},
    {"name": "cold_start_n14", "kind": "cold_start", "n": 14},
    {"name": "cold_start_n16", "kind": "cold_start", "n": 16},
    {"name": "band0_lower_half", "kind": "cold_start", "n": 16, "target": {"band": 0, "vc": 0.3375}},
    {"name": "between_bands", "kind": "cold_start", "n": 16, "target": {"between": [3, 4]}},
    {"name": "band_edge_low", "kind": "cold_start", "n": 16, "target": {"between": [5, 6], "factor": 0.97}},
    {"name": "band_edge_high", "kind": "cold_start", "n": 16, "target": {"between": [5, 6], "factor": 1.03}},
    {"name": "band_override", "kind": "band_override", "n": 16, "band": 5, "code": 10},
    {"name": "unreachable", "kind": "unreachable", "n": 16, "target": {"band": 7, "vc": 0.45, "factor": 1.3}},
    {"name": "top_band_trial", "kind": "cold_start", "n": 16, "target": {"band": 7, "vc": 0.445}, "trial": True},
    {"name": "unreachable_trial", "kind": "unreachable", "n": 16, "target": {"band": 7, "vc": 0.45, "factor": 1.15}},
    {"name": "unreachable_far", "kind": "unreachable", "n": 16, "target": {"band": 7, "vc": 0.45, "factor": 1.7}},
    {"name": "frequency_error", "kind": "lock_loss", "disturb_s": DISTURB, "length_s": DISTURB + 10e-6,
     "reference_changes": [[DISTURB, "period", PERIOD / 1.005]]},
    {"name": "cycle_slip", "kind": "lock_loss", "disturb_s": DISTURB, "length_s": DISTURB + 10e-6,
     "reference_changes": [[DISTURB, "extra", 0]]},
    {"name": "reference_loss", "kind": "reference_loss", "disturb_s": DISTURB, "missing_cycles": 40,
     "length_s": DISTURB + 10e-6, "reference_changes": [[DISTURB, "gap", 40 * PERIOD]]},
    {"name": "modes", "kind": "modes", "length_s": 20e-6},
    {"name": "mode_walk", "kind": "mode_walk", "length_s": 40e-6},
    {"name": "power_down", "kind": "power_down", "length_s": 20e-6},
    {"name": "power_down_stopped_tap", "kind": "stopped_tap", "length_s": 12e-6},
    {"name": "registers", "kind": "registers"},
    {"name": "aligned", "kind": "aligned", "length_s": 20e-6, "length_run_s": 10e-6},
]


# Cases behind the model's lock and relock times: N = 10 and 16, and targets at
# each end of a band's lock span.
LOCK_TIME_CASES = ("cold_start_n10", "cold_start_n16", "band_edge_low", "band_edge_high")
RELOCK_CASES = ("reference_loss",)


class CosimError(Exception):
    """The logic simulation could not run, or stopped before its last case."""


def run(params_path, cases=CASES, workdir="build/cosim"):
    """Build the logic and run the cases against the model with that parameter file.

    Each case is a dict with a name, a kind and its settings (see CASES). The
    result has an entry per case name with passed, failures and figures.
    CosimError is raised when the simulation cannot run or stops early.
    """
    from cocotb_tools.runner import get_runner

    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise CosimError(f"no parameter file at {params_path}")
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise CosimError("case names repeat")

    icarus = shutil.which("iverilog")
    version = subprocess.run([icarus, "-V"], capture_output=True, text=True).stdout if icarus else ""
    found = re.search(r"version (\d+)\.", version)
    if not found or int(found.group(1)) != ICARUS_MAJOR:
        raise CosimError(f"Icarus Verilog {ICARUS_MAJOR} is needed, found {version.splitlines()[:1] or 'none'}")

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results_path = workdir / "results.json"
    if results_path.exists():
        results_path.unlink()
    settings = {"parameters": str(params_path), "cases": list(cases), "results": str(results_path)}

    try:
        runner = get_runner("icarus")
        runner.build(sources=sorted(RTL.glob("tetvane_*.sv")), includes=[RTL], hdl_toplevel=TOP,
                     build_args=["-g2012"], build_dir=workdir / "build", always=True,
                     log_file=workdir / "build.log")
        # The runner hands the simulator this process's sys.path as PYTHONPATH.
        if str(ROOT) not in sys.path:
            sys.path.insert(0, str(ROOT))
        # One thread each, so that the run keeps to one core.
        threads = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS",
                                          "NUMBA_NUM_THREADS")}
        runner.test(test_module="model.cosim.bench", hdl_toplevel=TOP, build_dir=workdir / "build",
                    test_dir=workdir, extra_env={"TETVANE_COSIM": json.dumps(settings), **threads},
                    log_file=workdir / "sim.log")
    except Exception as error:  # the runner raises several kinds for a missing or failing simulator
        raise CosimError(f"the logic simulation could not run: {error}, see {workdir}") from error

    if not results_path.is_file():
        raise CosimError(f"the simulation wrote no results, see {workdir / 'sim.log'}")
    results = json.loads(results_path.read_text())
    if not results.get("complete") or set(results["cases"]) != set(names):
        raise CosimError(f"the simulation stopped before its last case, see {workdir / 'sim.log'}")
    return results["cases"]


def lock_times(params_path, workdir="build/cosim"):
    """Worst lock time (reset release to LOCK) and relock time (reference return to LOCK), in seconds."""
    wanted = set(LOCK_TIME_CASES) | set(RELOCK_CASES)
    results = run(params_path, [case for case in CASES if case["name"] in wanted], workdir)
    times = {}
    for key, names, figure in (("lock_time_s", LOCK_TIME_CASES, "lock_time_s"),
                               ("relock_time_s", RELOCK_CASES, "relock_time_s")):
        values = [results[name]["figures"].get(figure) for name in names]
        times[key] = None if None in values else max(values)
        times[key.replace("_s", "_cases")] = {name: results[name]["figures"].get(figure) for name in names}
    times["results"] = results
    return times


if __name__ == "__main__":
    outcome = run(sys.argv[1], CASES, sys.argv[2] if len(sys.argv) > 2 else "build/cosim")
    for name, result in outcome.items():
        print(name, "pass" if result["passed"] else "FAIL " + "; ".join(result["failures"]), result["figures"])
