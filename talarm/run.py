#!/usr/bin/env python3
"""Frozen-code lane IIP3 after the die cools, for the host's talarm threshold; writes doc/talarm.md."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "talarm/niktailcal_talarm.toml"
BENCH = "talarm"
PROCESSES = [("tt", "nominal"), ("ss", "high"), ("ff", "low")]
HOLD_TEMPS = [27, 125]
# die temperatures below each hold temperature
DIE_TEMPS = {27: [0, -20, -40], 125: [100, 75, 50, 0, -20, -40]}
ALL_DIE_TEMPS = sorted({temp for temps in DIE_TEMPS.values() for temp in temps}, reverse=True)
LANES = 4
AIM_DBM = 1.0

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def corner_name(process, temp):
    return "%s_1v62_%s" % (process, "%dc" % temp if temp >= 0 else "m%dc" % -temp)


class Run:
    def __init__(self, process, die, hold, out):
        self.process = process
        self.die = die
        self.hold = hold
        self.corner = corner_name(process, die)
        self.out = out / ("%s_hold_%d" % (self.corner, hold))
        self.command = ["signoff", "sim", CONFIG, BENCH, "--corner", self.corner, "--samples", "0", "-j", "1",
                        "--out", str(self.out), "--at", "hold_temp=%d" % hold, "--at", "frozen_only=1"]
        self.status = None
        self.output = ""
        self.code = None
        self.lanes = []
        self.problems = []


def figures(path):
    values = {}
    if not path.is_file():
        return values
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                pass
    return values


def execute(run, collect=False):
    if collect:
        run.status = 0
    else:
        result = subprocess.run(run.command, capture_output=True, text=True)
        run.status = result.returncode
        run.output = result.stdout + result.stderr
    if run.status != 0:
        run.problems.append("signoff sim exited %d" % run.status)

    folders = sorted(run.out.glob("spec/%s/*/run.log" % BENCH))
    if len(folders) != 1:
        run.problems.append("expected one run folder, found %d" % len(folders))
        return run
    folder = folders[0].parent
    deck = figures(folder / "run.log")
    post = figures(folder / "post.log")
    codes = deck.get("code_held", [])
    if len(codes) != 1:
        run.problems.append("no single code_held in %s" % (folder / "run.log"))
    else:
        run.code = codes[0]
    run.lanes = post.get("iip3_frozen_dbm", [])
    if len(run.lanes) != LANES:
        run.problems.append("%d lane figures in %s, expected %d" % (len(run.lanes), folder / "post.log", LANES))
        run.lanes = []
    return run


def worst(run):
    return min(run.lanes) if run.lanes else None


def largest_fall(runs, hold):
    """Bracket of the largest fall from the hold temperature that keeps the aim: lower, upper (None if
    every point keeps it) and the linear crossing between them (None without a point on each side)."""
    points = sorted(((hold - run.die, worst(run)) for run in runs), key=lambda point: point[0])
    below = [index for index, (_, value) in enumerate(points) if value < AIM_DBM]
    if not below:
        return points[-1][0], None, None
    first = below[0]
    if first == 0:
        return 0, points[0][0], None
    (fall_a, value_a), (fall_b, value_b) = points[first - 1], points[first]
    crossing = fall_a + (value_a - AIM_DBM) * (fall_b - fall_a) / (value_a - value_b)
    return fall_a, fall_b, crossing


def bracket(lower, upper, crossing):
    if upper is None:
        return "at least %d C" % lower
    if crossing is not None:
        return "at least %d C, less than %d C (about %.0f C, interpolated)" % (lower, upper, crossing)
    if lower > 0:
        return "at least %d C, less than %d C" % (lower, upper)
    return "less than %d C" % upper


def combined(found):
    """The fall that every hold temperature keeps, from the brackets of each."""
    lower = min(lower for lower, _, _ in found)
    limits = [(crossing if crossing is not None else upper, crossing is not None)
              for _, upper, crossing in found if upper is not None]
    if not limits:
        return "at least %d C" % lower
    limit, interpolated = min(limits)
    if interpolated:
        text = "at most about %.0f C (interpolated)" % limit
    else:
        text = "less than %d C" % limit
    return ("at least %d C, " % lower + text) if lower > 0 else text


def commit(doc):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    # the record itself does not count as a change
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!%s" % doc],
                             capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def dbm(value):
    return "%+.2f dBm" % value


def write_doc(path, runs, revision, collected):
    lines = [
        "# Frozen code after the die cools",
        "",
        "Generated by `make talarm` (talarm/run.py) on commit %s. Edit the script, not this file." % revision,
        "",
        "A held code keeps the lane tails where the last search or pass left them, while the lane",
        "pair's law moves with temperature, so the lanes lose IIP3 as the die cools. These runs power",
        "up at the hold temperature, restore that code through load at a colder die temperature and",
        "measure the lanes with the code frozen (the recal bench with frozen_only=1 and hold_temp set).",
        "Every run is at 1.62 V, the low end of the supply, with the passives at the process's own",
        "corner (tt nominal, ss high, ff low). trim_dac and replica are simulated from their extracted",
        "netlists, and the rest from schematics.",
        "",
        "## Lane IIP3 with the code frozen",
        "",
        "Worst of the four lanes. The held code is the one that the power-up at the hold temperature holds.",
        "",
        "| Process | Held at | Held code | " + " | ".join("Die at %d C" % temp for temp in ALL_DIE_TEMPS) + " |",
        "|---|---|---|" + "---|" * len(ALL_DIE_TEMPS),
    ]
    for process, _ in PROCESSES:
        for hold in HOLD_TEMPS:
            group = {run.die: run for run in runs if run.process == process and run.hold == hold}
            codes = sorted({group[temp].code for temp in DIE_TEMPS[hold]})
            code = " or ".join("%g" % value for value in codes)
            cells = [dbm(worst(group[temp])) if temp in group else "" for temp in ALL_DIE_TEMPS]
            lines.append("| %s | %d C | %s | %s |" % (process, hold, code, " | ".join(cells)))

    lines += [
        "",
        "## Largest fall in die temperature",
        "",
        "The fall is counted from the temperature of the last search or pass, and the figure is the",
        "largest fall that still keeps every lane at %+.0f dBm or above. Between two measured points the" % AIM_DBM,
        "crossing is interpolated linearly in temperature, and the measured bracket is given with it.",
        "The last column holds for both hold temperatures, and the host should raise talarm before",
        "the die has cooled by that much.",
        "",
        "| Process | Passives | Held at 27 C | Held at 125 C | Both |",
        "|---|---|---|---|---|",
    ]
    for process, passives in PROCESSES:
        found = [largest_fall([run for run in runs if run.process == process and run.hold == hold], hold)
                 for hold in HOLD_TEMPS]
        both = combined(found)
        lines.append("| %s | %s | %s | %s | %s |" % (process, passives, bracket(*found[0]), bracket(*found[1]), both))

    lines += ["", "## Runs", ""]
    if collected:
        lines += ["The runs below were made by talarm/run.py, and this file was written from their records",
                  "by `talarm/run.py --collect`.", ""]
    lines += ["| Command | Exit |", "|---|---|"]
    for run in runs:
        lines.append("| `%s` | %s |" % (" ".join(run.command), "read back" if collected else run.status))
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/talarm")
    parser.add_argument("--doc", default="doc/talarm.md")
    parser.add_argument("--collect", action="store_true", help="read the runs already in --out, simulate nothing")
    arguments = parser.parse_args()
    os.chdir(Path(__file__).resolve().parent.parent)

    out = Path(arguments.out) / "runs"
    runs = [Run(process, die, hold, out) for process, _ in PROCESSES for hold in HOLD_TEMPS for die in DIE_TEMPS[hold]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for run in pool.map(lambda run: execute(run, arguments.collect), runs):
            lanes = " ".join("%.4f" % value for value in run.lanes) or "none"
            print("%-14s hold %3d C  code %s  lanes %s  exit %d" % (
                run.corner, run.hold, "none" if run.code is None else "%g" % run.code, lanes, run.status), flush=True)

    failures = ["%s, held at %d C: %s" % (run.corner, run.hold, problem) for run in runs for problem in run.problems]
    if failures:
        for run in runs:
            if run.problems:
                print(run.output.strip()[-2000:], file=sys.stderr)
        for failure in failures:
            print("FAILED: " + failure, file=sys.stderr)
        print("%s left as it was" % arguments.doc, file=sys.stderr)
        return 1
    write_doc(Path(arguments.doc), runs, commit(arguments.doc), arguments.collect)
    print("wrote %s" % arguments.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
