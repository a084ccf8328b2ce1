import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"


def synthesise(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    sources = " ".join(str(path) for path in sorted(RTL.glob("tetvane_*.sv")))
    script = (f"read_slang -I {RTL} {sources}; synth -top tetvane_logic; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    run = subprocess.run([yosys, "-p", script], cwd=tmp_path, env=environment, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def test_logic_synthesises_without_latches(tmp_path):
    status, log = synthesise(tmp_path)
    assert status == 0, log[-3000:]
    assert not re.search(r"^\s*ERROR", log, re.MULTILINE), log[-3000:]
    counts = re.findall(r"^\s+(\d+) cells$", log, re.MULTILINE)
    assert counts, "no cell count in the Yosys log"
    print(f"tetvane_logic: {counts[-1]} cells")
    assert int(counts[-1]) > 100


def test_a_latch_is_caught(tmp_path):
    latch = tmp_path / "latch.sv"
    latch.write_text("module latch(input logic g, d, output logic q);\n"
                     "  always_latch if (g) q = d;\nendmodule\n")
    run = subprocess.run([shutil.which("yosys"), "-p", f"read_slang {latch}; synth -top latch; "
                          "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*"],
                         cwd=tmp_path, env=dict(os.environ, TMPDIR=str(tmp_path)), capture_output=True, text=True)
    assert run.returncode != 0
