#!/usr/bin/env python3
"""Runs the shortest benches at the crossings of the specification's ranges and writes one summary."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "crossings/niktailcal_crossings.toml"
LIMITS = "signoff/niktailcal.limits.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "ff_hot_lowv", "ss_hot_passives_low", "ff_cold_passives_high"]

MARGINS = [
    "replica_a_margin_v", "replica_b_margin_v", "mirror_lane_margin_v", "cascode_lane_margin_v",
    "mirror_replica_margin_v", "cascode_replica_margin_v", "lane_pair_margin_v",
]

# bench, --at, more options, figures that the bench must print
# Whole-circuit benches come first so that the short ones fill in behind them.
BENCHES = [
    ("iip3", None, [], ["code", "done_us", "iip3_dbm"]),
    ("powerup", "tramp=1u", [], ["cal_time_us", "idd_ua", "code"]),
    ("settle", None, [], ["settle_error_mv", "closest_decision_mv", "decisions_differ"]),
    ("margins", None, ["--schematic"], MARGINS + ["lane_to_replica_ratio"]),
    ("noise", None, [], ["code", "inoise_pct"]),
    ("iip3_uncal", None, [], ["iip3_dbm"]),
    ("match", None, [], ["mismatch_pct"]),
    ("startup", "tramp=1u", [], ["start_us"]),
    ("startup", "tramp=100u", [], ["start_us"]),
    ("por", None, [], ["por_trip_rise_v", "por_trip_fall_v", "por_hysteresis_mv"]),
]

ROW_LINE = re.compile(r"^(stretch )?row (\w+), (met|missed)\b")
MARGIN_AIM = 0.05
SETTLE_AIM_MV = 0.1
CODE_LOW = 2
CODE_HIGH = 61
POR_LOW = 0.9
POR_HIGH = 1.2


class Run:
    def __init__(self, bench, corner, at, options, figures):
        self.bench = bench
        self.corner = corner
        self.at = at
        self.figures = figures
        name = "_".join([bench, corner] + ([at.replace("=", "_")] if at else []))
        self.out = Path("build/crossings/runs") / name
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                        "-j", "1", "--out", str(self.out)] + options
        if at:
            self.command += ["--at", at]
        self.values = {}
        self.rows = []
        self.seconds = 0.0
        self.status = 0
        self.output = ""

    def label(self):
        return self.corner + (" " + self.at if self.at else "")


def execute(run):
    start = time.monotonic()
    result = subprocess.run(run.command, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    run.status = result.returncode
    run.output = result.stdout + result.stderr

    # signoff prints each run's figures on one line: "BENCH CORNER [AT]: name=value, ...",
    # and its verdict on each row that the run feeds: "row NAME, met on ...: text"
    prefix = "%s %s" % (run.bench, run.corner)
    for line in result.stdout.splitlines():
        verdict = ROW_LINE.match(line)
        if verdict:
            run.rows.append((verdict.group(2), bool(verdict.group(1)), verdict.group(3), line.split(":", 1)[1].strip()))
        elif line.startswith(prefix) and ":" in line:
            for pair in line.split(":", 1)[1].split(","):
                if "=" in pair:
                    key, value = pair.strip().split("=", 1)
                    try:
                        run.values[key] = float(value)
                    except ValueError:
                        pass
    return run


def judge(run, figure, value):
    """Aim and status of one figure: the project's own aims, or signoff's verdicts on its rows."""
    if figure == "code":
        verdict = "in range" if CODE_LOW < value < CODE_HIGH else "out of range"
        return "%d < code < %d" % (CODE_LOW, CODE_HIGH), verdict
    if figure in ("por_trip_rise_v", "por_trip_fall_v"):
        return "0.9 to 1.2 V", "in window" if POR_LOW <= value <= POR_HIGH else "outside window"
    if figure == "settle_error_mv":
        return "aim 0.1 mV", "at aim" if value < SETTLE_AIM_MV else "above aim"
    if figure == "decisions_differ":
        return "0", "same decisions" if value == 0 else "decisions differ"
    if figure in MARGINS:
        if value < 0:
            return "aim 50 mV", "triode"
        return "aim 50 mV", "at aim" if value >= MARGIN_AIM else "below aim"
    return "no row of its own", "reported"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--summary", default="build/crossings/summary.md")
    arguments = parser.parse_args()
    os.chdir(Path(__file__).resolve().parent.parent)

    # signoff sim does not say which rows are stretch rows, which gate nothing
    stretch_rows = {row["name"] for row in tomllib.loads(Path(LIMITS).read_text()).get("spec", [])
                    if row.get("stretch")}
    runs = [Run(bench, corner, at, options, figures)
            for bench, at, options, figures in BENCHES for corner in CORNERS]

    # at most --jobs ngspice processes: one bench at one corner per signoff sim
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for run in pool.map(execute, runs):
            print("%-10s %-32s %6.0f s  exit %d" % (run.bench, run.label(), run.seconds, run.status),
                  flush=True)

    failures = []
    lines = ["# Crossing runs", "",
             "Simulations of %s through signoff sim, one corner a run, no mismatch, with the cells" % CONFIG,
             "as signoff/niktailcal.toml gives them (trim_dac and replica extracted). Rows are judged by",
             "signoff sim itself; code range and margins are the project's own aims.", "",
             "| Bench | Corner | Figure | Value | Limit or aim | Status |",
             "|---|---|---|---|---|---|"]
    for run in runs:
        if run.status != 0:
            failures.append("%s at %s: signoff sim exited %d" % (run.bench, run.label(), run.status))
        for figure in run.figures:
            if figure not in run.values:
                failures.append("%s at %s: no %s" % (run.bench, run.label(), figure))
                lines.append("| %s | %s | %s | missing | | failed |" % (run.bench, run.label(), figure))
                continue
            value = run.values[figure]
            limit, verdict = judge(run, figure, value)
            if verdict in ("missed", "out of range", "triode", "decisions differ"):
                failures.append("%s at %s: %s = %g, %s" % (run.bench, run.label(), figure, value, verdict))
            lines.append("| %s | %s | %s | %.4g | %s | %s |" % (
                run.bench, run.label(), figure, value, limit, verdict))

    lines += ["", "## Rows, as signoff sim judged them", "", "| Bench | Corner | Row | Verdict |", "|---|---|---|---|"]
    for run in runs:
        for name, stretch, verdict, text in run.rows:
            stretch = stretch or name in stretch_rows
            if verdict == "missed" and not stretch:
                failures.append("%s at %s: row %s missed" % (run.bench, run.label(), name))
            lines.append("| %s | %s | %s%s | %s: %s |" % (run.bench, run.label(), name, " (stretch)" if stretch else "", verdict, text))

    lines += ["", "## Runs", "", "| Command | Time | Exit |", "|---|---|---|"]
    for run in runs:
        lines.append("| `%s` | %.0f s | %d |" % (" ".join(run.command), run.seconds, run.status))

    lines += ["", "## Failures", ""]
    lines += ["- " + failure for failure in failures] or ["None."]

    # logs of failed runs, for the reader of the summary
    for run in runs:
        if run.status != 0:
            lines += ["", "### %s at %s" % (run.bench, run.label()), "", "```", run.output.strip()[-3000:], "```"]

    Path(arguments.summary).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.summary).write_text("\n".join(lines) + "\n")
    print("summary in %s" % arguments.summary)
    for failure in failures:
        print("FAILED: " + failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
