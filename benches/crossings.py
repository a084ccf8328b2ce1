#!/usr/bin/env python3
"""Each block's shortest bench once at the four crossings of the corner ranges, tabled against the rows."""

import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
REPO = BENCHES.parent
sys.path.insert(0, str(BENCHES))
from wireload import rows  # noqa: E402

CONFIG = "signoff/tetvane.toml"
OUT = REPO / "build/crossings"
DOC = REPO / "doc/crossings.md"

# Each crossing is a CI corner with some of its values moved to the other end of their range.
CROSSINGS = {
    "slow_cold": ("ss_hot", {"temp": -40}),
    "fast_hot": ("ff_cold", {"vdd": 0.665, "temp": 105}),
    "slow_passives": ("ss_hot", {"rscale": 0.8, "cscale": 0.9}),
    "fast_passives": ("ff_cold", {"rscale": 1.2, "cscale": 1.1}),
}
CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss_hot": {"process": "SS", "vdd": 0.665, "temp": 105, "rscale": 1.2, "cscale": 1.1},
    "ff_cold": {"process": "FF", "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.9},
}

# deck benches run one ngspice each, the command benches two
DECK_BENCHES = ("pump", "preset", "pfd", "regulator")
COMMAND_BENCHES = ("ring", "ringstart", "model", "spacing")
STANDALONE = ("divider", "outputs")
BLOCKS = {
    "pump": "charge pump and bias",
    "preset": "preset follower and clamps",
    "pfd": "reference receiver and detector",
    "regulator": "regulator and bias",
    "ring": "ring, taps and bias",
    "ringstart": "ring start-up in the start sequence",
    "model": "every block measured, then the loop model",
    "spacing": "ring, taps, clock switches, buffers and phase gates at 4.0 GHz, nominal and 20 seeds",
    "divider": "div2 and counter",
    "outputs": "clock switch, phase gates and output buffer",
}
NOT_RUN = {"loop": "whole-loop runs take about 50 CPU minutes a corner; the model bench carries the loop rows here"}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)")
VERDICT = re.compile(r"^row (\S+), (.*?):")


class CrossingError(Exception):
    """A run that did not complete."""


def cpu_of(command, **options):
    """Run a command to its end and return its exit code and the CPU seconds of it and its children."""
    process = subprocess.Popen(command, **options)
    _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


# SIGN-OFF BENCHES

def run_signoff(bench, crossing):
    corner, moved = CROSSINGS[crossing]
    folder = OUT / crossing / bench
    # Every value is named, because a row's own at would otherwise fill in the ones left out.
    moved = {name: dict(CORNERS[corner], **moved)[name] for name in ("vdd", "temp", "rscale", "cscale")}
    folder.parent.mkdir(parents=True, exist_ok=True)
    # signoff will not write into a folder that it did not make
    shutil.rmtree(folder, ignore_errors=True)
    moved, unused = dict(moved), []
    while True:
        command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--out", str(folder)]
        for name, value in moved.items():
            command += ["--at", f"{name}={value}"]
        with open(folder.parent / f"{bench}.log", "w") as log:
            code, cpu = cpu_of(command, cwd=REPO, stdout=log, stderr=subprocess.STDOUT)
        text = (folder.parent / f"{bench}.log").read_text(errors="replace")

        # signoff refuses a parameter that the deck never reads, which then has nothing to move
        refused = re.search(r"never uses \{(\w+)\}", text)
        if code == 2 and refused and refused[1] in moved:
            unused.append(refused[1])
            del moved[refused[1]]
            continue
        break
    return read_signoff(bench, crossing, moved, unused, code, cpu)


def read_signoff(bench, crossing, moved, unused, code, cpu):
    """The figures and verdicts of one signoff sim run from what it printed and its run's own log."""
    corner = CROSSINGS[crossing][0]
    folder = OUT / crossing / bench
    log = folder.parent / f"{bench}.log"
    text = log.read_text(errors="replace")

    # The run's line names the bench, corner and moved values, then its figures, cut short after 25.
    summary = [line for line in text.splitlines() if where(line, bench, corner) == moved]
    if not summary:
        raise CrossingError(f"{bench} at {crossing}: signoff printed no figures (exit {code}), see {log.name}")
    first = summary[0].split(": ", 1)[1].split(", ")[0]
    if not re.fullmatch(r"[a-z][a-z0-9_]*=\S+", first):
        raise CrossingError(f"{bench} at {crossing}: {summary[0].split(': ', 1)[1]}")
    folder_name = corner + "".join(f"_{name}_{float(value)}" for name, value in sorted(moved.items()))
    # a deck's run keeps ngspice's output, a command's its own
    run_log = folder / "spec" / bench / folder_name / ("command.log" if bench in COMMAND_BENCHES else "run.log")
    if not run_log.is_file():
        raise CrossingError(f"{bench} at {crossing}: no run log at {run_log}")
    figures = printed(run_log.read_text(errors="replace"))
    verdicts = {match[1]: match[2] for match in map(VERDICT.match, text.splitlines()) if match}

    # A command bench prints cpu_min last, so a run without it stopped early.
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if bench in COMMAND_BENCHES and ("cpu_min" not in figures or errors):
        raise CrossingError(f"{bench} at {crossing}: the bench did not finish: {' '.join(errors) or 'no cpu_min'}")
    if bench in DECK_BENCHES and errors:
        raise CrossingError(f"{bench} at {crossing}: {' '.join(errors)}")
    return {"figures": figures, "verdicts": verdicts, "cpu_s": cpu, "exit": code, "unused": unused}


def printed(text):
    """Every figure a run printed as name = number, a repeated one as low..high."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and number(match[2]) is not None:
            values.setdefault(match[1], []).append(number(match[2]))
    return {name: found[0] if min(found) == max(found) else f"{min(found):.4g}..{max(found):.4g}"
            for name, found in values.items()}


def where(line, bench, corner):
    """The values that a summary line of signoff sim says were moved, or None for another line."""
    head, colon, _ = line.partition(": ")
    words = head.split()
    if not colon or words[:2] != [bench, corner]:
        return None
    moved = {}
    for word in words[2:]:
        name, equals, value = word.partition("=")
        if not equals or number(value) is None:
            return None
        moved[name] = number(value)
    return moved


# STANDALONE DECKS

def standalone_deck(bench, crossing):
    """The development deck with the crossing's model card, temperature, supply and passive spread."""
    corner, moved = CROSSINGS[crossing]
    values = dict(CORNERS[corner], **moved)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = []
    for line in (BENCHES / f"{bench}.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and words[1].endswith("_TT.pm"):
            line = f".include {pdk}/asap7/models/ngspice/7nm_{values['process']}.pm"
        elif words and words[0].lower() == ".include":
            line = f".include {(BENCHES / words[1]).resolve()}"
        elif words and words[0].lower() == ".temp":
            line = f".temp {values['temp']}"
        elif words[:2] == [".param", "vdd=0.7"]:
            line = f".param vdd={values['vdd']} rscale={values['rscale']} cscale={values['cscale']} wscale=1"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    for marker in ("7nm_TT", ".temp 25", "vdd=0.7 "):
        if marker in text:
            raise CrossingError(f"{bench}: the deck still holds {marker!r} after the corner was set")
    return text, pdk


def run_standalone(bench, crossing):
    folder = OUT / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    text, pdk = standalone_deck(bench, crossing)
    (folder / f"{bench}.sp").write_text(text)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    with open(folder / "ngspice.log", "w") as log:
        code, cpu = cpu_of(["ngspice", "-b", f"{bench}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / "ngspice.log").read_text(errors="replace")
    if code != 0:
        raise CrossingError(f"{bench} at {crossing}: ngspice exit code {code}, see {folder / 'ngspice.log'}")
    figures = printed(log)
    problems = deck_problems(bench, figures, log)
    if problems:
        raise CrossingError(f"{bench} at {crossing}: {'; '.join(problems)}, see {folder / 'ngspice.log'}")
    return {"figures": figures, "verdicts": {}, "cpu_s": cpu, "exit": code, "unused": []}


def deck_problems(bench, figures, log):
    """What keeps a standalone run from counting: its own run checks, and a divider that divides wrongly."""
    problems = []
    if bench == "outputs":
        for name in ("sim_complete", "measures_ok", "clr_release"):
            if figures.get(name) != 1:
                problems.append(f"{name} = {figures.get(name)}")
    if bench == "divider":
        # 424 input cycles at 4 GHz
        if figures.get("sim_end_ns", 0) < 105.999:
            problems.append(f"the run stopped at {figures.get('sim_end_ns')} ns of 106")
        # ratio_mM is the whole division from the ring tap, 2M
        for ratio in (5, 6, 7, 8):
            value = figures.get(f"ratio_m{ratio}")
            if value is None or abs(value - 2 * ratio) > 0.01:
                problems.append(f"ratio_m{ratio} = {value}")
        failed = [line for line in log.splitlines()
                  if "Error: measure" in line or (line.lstrip().startswith("meas ") and "failed" in line)]
        if failed:
            problems.append(f"a measure failed ({failed[0].strip()})")
    return problems


# TABLE

def limits_by_figure():
    """Rows by figure. A row with its own at is a case at one crossing, judged by CI, and is left out."""
    found = {}
    for row in rows(REPO / CONFIG).values():
        if "at" not in row:
            found.setdefault(row["figure"], []).append(row)
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def status(row, value):
    if value is None:
        return "no figure"
    values = [float(part) for part in value.split("..")] if isinstance(value, str) else [value]
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    return "pass" if all(low <= value <= high for value in values) else "miss"


def table(results, incomplete):
    limits = limits_by_figure()
    lines = []
    crossings = list(CROSSINGS)
    head = "| figure | row | limit | " + " | ".join(crossings) + " |"
    rule = "|---|---|---|" + "---|" * len(crossings)
    misses = []
    for bench in [*DECK_BENCHES, *COMMAND_BENCHES, *STANDALONE]:
        done = {crossing: results[crossing][bench] for crossing in crossings if bench in results.get(crossing, {})}
        if not done:
            continue
        cpu = " / ".join(f"{done[crossing]['cpu_s'] / 60:.1f}" if crossing in done else "none"
                         for crossing in crossings)
        made = ", ".join(sorted({result["commit"] for result in done.values()}))
        lines += ["", f"### {bench} ({BLOCKS[bench]})", "", f"CPU minutes at each crossing: {cpu}. Run at commit {made}."]
        unused = sorted({name for result in done.values() for name in result.get("unused", [])})
        if unused:
            moved = [crossing for crossing, result in done.items() if result.get("unused")]
            lines.append(f"The deck reads no {' or '.join(unused)}, so {' and '.join(moved)} moved the rest alone.")
        lines += ["", head, rule]
        names = list(dict.fromkeys(name for result in done.values() for name in result["figures"]))
        ruled = [row for row in limits.values() for row in row if row["figure"].split(".")[0] == bench]
        for row in ruled:
            if row["figure"].split(".", 1)[1] not in names:
                names.append(row["figure"].split(".", 1)[1])
        for name in sorted(names, key=lambda name: (f"{bench}.{name}" not in limits, names.index(name))):
            for row in limits.get(f"{bench}.{name}", [None]):
                cells = []
                for crossing in crossings:
                    if crossing not in done:
                        cells.append("did not complete" if bench in incomplete.get(crossing, {}) else "not run")
                        continue
                    value = done[crossing]["figures"].get(name)
                    shown = "" if value is None else value if isinstance(value, str) else f"{value:.4g}"
                    if row is None:
                        cells.append(shown or "-")
                        continue
                    verdict = status(row, value)
                    if verdict == "miss" and not row.get("stretch"):
                        misses.append((crossing, row["name"], shown))
                    cells.append(f"**{shown} {verdict}**" if verdict == "miss" else f"{shown} {verdict}".strip())
                label = row["name"] if row else "(information)"
                limit = f"{limit_text(row)} {row.get('unit', '')}".strip() if row else ""
                lines.append(f"| {name} | {label} | {limit} | " + " | ".join(cells) + " |")
    return lines, misses


def write_table(results, incomplete):
    every = [result for found in (results, incomplete) for crossing in found.values() for result in crossing.values()]
    commits = sorted({result["commit"] for result in every})
    dates = sorted({result["date"] for result in every})
    body, misses = table(results, incomplete)
    setting = ["| crossing | corner it starts from | moved |", "|---|---|---|"]
    for name, (corner, moved) in CROSSINGS.items():
        setting.append(f"| {name} | {corner} | " + ", ".join(f"{key} = {value}" for key, value in moved.items()) + " |")
    total = sum(result["cpu_s"] for crossing in results.values() for result in crossing.values()) / 60
    text = [
        "# Crossing runs",
        "",
        f"Generated by benches/crossings.py (`make crossings`) from runs made on {', '.join(dates)} "
        f"at commit {', '.join(commits)}. Do not edit by hand.",
        "",
        "Each block's shortest bench was run once, outside CI, at the four crossings of the corner ranges below. "
        "The values not named under moved are the corner's own. The sign-off benches ran through `signoff sim` "
        "with --at, and the divider and output development decks ran as copies with the crossing's model card, "
        "temperature, supply, rscale and cscale.",
        "",
        *setting,
        "",
        "Every figure that a bench printed is listed. A figure with a row of the configuration is shown against "
        "that row's limit, and a figure with no row is information. Rows that carry their own temperature, supply "
        "or passive values are the cases kept from these runs, which CI judges, so they are not repeated here. "
        f"The runs that completed took {total:.1f} CPU minutes in all.",
        "",
        "Not run: " + "; ".join(f"the {bench} bench ({reason})" for bench, reason in NOT_RUN.items()) + ".",
        "",
        "## Rows missed",
        "",
    ]
    if misses:
        text += ["| crossing | row | figure |", "|---|---|---|"]
        text += [f"| {crossing} | {row} | {value} |" for crossing, row, value in misses]
    else:
        text.append("No row was missed at any crossing.")
    text += ["", "## Runs that did not complete", ""]
    if incomplete:
        text += ["| crossing | bench | commit | what stopped it |", "|---|---|---|---|"]
        for crossing in CROSSINGS:
            for bench, failure in incomplete.get(crossing, {}).items():
                error = failure["error"].replace(str(REPO) + "/", "").replace("|", "/")
                text.append(f"| {crossing} | {bench} | {failure['commit']} | {error} |")
    else:
        text.append("Every run completed.")
    text += ["", "## Figures", *body, ""]
    return "\n".join(text), misses


# MAIN

def commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                          text=True).stdout.strip()


def record(bench, crossing, runner):
    result = runner(bench, crossing)
    result.update(commit=commit(), date=datetime.date.today().isoformat())
    (OUT / crossing / f"{bench}.json").write_text(json.dumps(result, indent=1))
    print(f"{bench} at {crossing}: {len(result['figures'])} figures, {result['cpu_s'] / 60:.2f} CPU minutes",
          flush=True)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=[*DECK_BENCHES, *COMMAND_BENCHES, *STANDALONE],
                        help="run only these benches (default: all)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="run only these crossings")
    parser.add_argument("--table-only", action="store_true", help="table the runs already in build/crossings")
    parser.add_argument("--slots", type=int, choices=(1, 2), default=2, help="ngspice runs at once")
    args = parser.parse_args()
    benches = args.bench or [*DECK_BENCHES, *STANDALONE, *COMMAND_BENCHES]
    crossings = args.crossing or list(CROSSINGS)
    failures = []

    def attempt(task):
        bench, crossing = task
        runner = run_standalone if bench in STANDALONE else run_signoff
        failed = OUT / crossing / f"{bench}.failed"
        try:
            record(bench, crossing, runner)
            failed.unlink(missing_ok=True)
        except CrossingError as error:
            failures.append(str(error))
            print(f"error: {error}", file=sys.stderr, flush=True)
            (OUT / crossing / f"{bench}.json").unlink(missing_ok=True)
            failed.parent.mkdir(parents=True, exist_ok=True)
            failed.write_text(json.dumps({"error": str(error), "commit": commit(),
                                          "date": datetime.date.today().isoformat()}))

    if not args.table_only:
        # The model bench goes first, since it reads every block; then the single-ngspice runs
        # side by side, then the ring benches. The command benches run two ngspice each.
        tasks = [(bench, crossing) for bench in benches for crossing in crossings]
        for task in [task for task in tasks if task[0] == "model"]:
            attempt(task)
        with ThreadPoolExecutor(args.slots) as pool:
            list(pool.map(attempt, [task for task in tasks if task[0] not in COMMAND_BENCHES]))
        for task in [task for task in tasks if task[0] in COMMAND_BENCHES and task[0] != "model"]:
            attempt(task)

    results, incomplete = {}, {}
    for path in sorted(OUT.glob("*/*.json")):
        results.setdefault(path.parent.name, {})[path.stem] = json.loads(path.read_text())
    for path in sorted(OUT.glob("*/*.failed")):
        incomplete.setdefault(path.parent.name, {})[path.stem] = json.loads(path.read_text())
    if not results and not incomplete:
        sys.exit("error: no crossing runs in build/crossings")
    text, misses = write_table(results, incomplete)
    (OUT / "crossings.md").write_text(text)
    DOC.write_text(text)
    total = sum(result["cpu_s"] for crossing in results.values() for result in crossing.values())
    print(f"cpu_min = {total / 60:.4g}")
    print(f"{len(misses)} rows missed; table in {DOC.relative_to(REPO)} and {(OUT / 'crossings.md').relative_to(REPO)}")
    if failures:
        print(f"{len(failures)} runs did not complete", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
