#!/usr/bin/env python3

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
DESIGN = "tetvane_logic"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")
# The power figure is the slow corner's, with the SDC's clocks and an input activity of 0.1.
# fb runs there at its 1 GHz search rate, four times its rate in lock.
POWER_CORNER = "slow"
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}


class FlowError(Exception):
    """A flow run or report that cannot give a figure."""


def emit(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


# REPORT SECTIONS

def sections(text):
    """The blocks of the corner report, by the heading line ('==== NAME') above each."""
    blocks, name = {}, None
    for line in text.splitlines():
        heading = re.fullmatch(r"==== (.+?)\s*", line)
        if heading:
            name = heading.group(1)
            if name in blocks:
                raise FlowError(f"section '{name}' appears twice")
            blocks[name] = []
        elif name is not None:
            blocks[name].append(line)
    if "end" not in blocks:
        raise FlowError("the corner report stops before its end line")
    return {name: "\n".join(lines) for name, lines in blocks.items()}


def section(blocks, name):
    if name not in blocks:
        raise FlowError(f"no section '{name}' in the corner report")
    return blocks[name]


def time_unit_ns(text):
    """Nanoseconds in one time unit of the reports, from report_units."""
    found = re.search(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns)\s*$", text, re.MULTILINE)
    if not found:
        raise FlowError("report_units gives no time unit")
    scale = float(found.group(1)) if found.group(1) else 1.0
    return scale * TIME_UNITS_NS[found.group(2)]


def worst_group_slack(text):
    """The smallest slack over every path group of a 'report_checks -format slack_only' block."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != ["Group", "Slack"] or len(lines) < 2 or set(lines[1].strip()) != {"-"}:
        raise FlowError("a slack block lacks its 'Group Slack' header")
    slacks = []
    for line in lines[2:]:
        row = re.fullmatch(r"\s*(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*", line)
        if not row:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        slacks.append(float(row.group(2)))
    if not slacks:
        raise FlowError("a slack block lists no path group")
    return min(slacks)


def corner_slacks(blocks, check, corners=CORNERS):
    """Worst slack of one check ('setup' or 'hold') at each corner, in report units."""
    return {corner: worst_group_slack(section(blocks, f"{check} {corner}")) for corner in corners}


def total_power_w(text):
    """Total power in watts from a report_power table."""
    if "(Watts)" not in text:
        raise FlowError("the power table does not give watts")
    totals = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise FlowError(f"the power table has {len(totals)} Total lines, not one")
    fields = totals[0].split()
    try:
        return float(fields[4])
    except (IndexError, ValueError):
        raise FlowError(f"unreadable Total line: {totals[0].strip()!r}") from None


def check_setup_clean(text):
    """check_setup -verbose prints nothing for a design whose every path is clocked and constrained."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError("check_setup reports: " + "; ".join(lines[:5]))


# ROUTING

def drc_count(text):
    """Violations in the detailed router's DRC report; an empty report means none."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds text but no 'violation type' entry")
    return count


def router_final_count(log):
    """The last 'Number of violations' of the detailed router, which must have completed."""
    if "Complete detail routing" not in log:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return int(counts[-1])


def antenna_count(log):
    """Nets that break the antenna rule in the last check_antennas of the routing log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not counts:
        raise FlowError("the routing log gives no antenna check")
    return int(counts[-1])


def design_area_um2(log):
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2", log, re.MULTILINE)
    if not found:
        raise FlowError("the final report gives no design area")
    return float(found[-1])


def logic_cells(log):
    """Cells of the final report's cell usage, fill and tap cells left out."""
    table = log.split("Cell type report:", 1)
    if len(table) != 2:
        raise FlowError("the final report gives no cell type report")
    rows = {}
    for line in table[1].splitlines()[1:]:
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+\d+(?:\.\d+)?\s*", line)
        if not row:
            break
        rows[row.group(1)] = int(row.group(2))
    if "Total" not in rows:
        raise FlowError("the cell type report has no Total row")
    return rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# FLOW RUN

def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    log_dir = work / "logs" / PLATFORM / DESIGN / "base"
    target = log_dir / "6_report.log"
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", str(target)]
    with open(work / "make.log", "w") as output:
        status = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = (work / "make.log").read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow stopped (make exit {status}):\n" + "\n".join(tail))


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    blocks = sections(read(reports / "6_corners.rpt"))
    unit = time_unit_ns(section(blocks, "units"))
    check_setup_clean(section(blocks, "check_setup"))
    setup = corner_slacks(blocks, "setup")
    hold = corner_slacks(blocks, "hold")

    route_log = read(logs / "5_2_route.log")
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    final = router_final_count(route_log)
    if final != drc:
        raise FlowError(f"the DRC report lists {drc} violations and the router's log {final}")
    antenna = antenna_count(route_log)

    final_log = read(logs / "6_report.log")
    values = {
        "setup_slack_ns": min(setup.values()) * unit,
        "hold_slack_ns": min(hold.values()) * unit,
        "violations": drc + antenna,
        "power_mw": total_power_w(section(blocks, f"power {POWER_CORNER}")) * 1e3,
        "drc_violations": drc,
        "antenna_violations": antenna,
    }
    values.update({f"setup_slack_{corner}_ns": slack * unit for corner, slack in setup.items()})
    values.update({f"hold_slack_{corner}_ns": slack * unit for corner, slack in hold.items()})
    values["cells"] = logic_cells(final_log)
    values["area_um2"] = design_area_um2(final_log)
    return values


def main():
    parser = argparse.ArgumentParser(description="The logic through the asap7 flow, to routed figures.")
    parser.add_argument("--reports", type=Path, help="read the figures of an earlier run in this folder")
    args = parser.parse_args()

    start = time.monotonic()
    work = args.reports or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")) / "orfs"
    try:
        if not args.reports:
            if not os.environ.get("FLOW_HOME"):
                raise FlowError("FLOW_HOME is not set")
            run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        emit(name, value, "{:d}" if isinstance(value, int) else "{:.4g}")
    if not args.reports:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        emit("cpu_s", usage.ru_utime + usage.ru_stime, "{:.0f}")
        emit("wall_s", time.monotonic() - start, "{:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
